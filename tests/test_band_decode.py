# ---------------------------------------------------------------------------
# test_band_decode.py  BAND decode package and the testbench's table reader
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MIXED = CASES / "band_table_mixed.csv"
sys.path.insert(0, str(ROOT / "rtl"))

import band_decode  # noqa: E402

# band_en of each setting of the mixed table, worked out by hand from its
# group counts (1, 0, 4, 2, 3, 4): stage2_c1 starts at bit 1, stage2_c2 at 5,
# stage3_c1 at 7 and stage3_c2 at 10
MIXED_LINES = 14
MIXED_ENABLES = [0x3FFF, 1 << 1, 1 << 13, 1 << 0, 1 << 6 | 1 << 9]

PROBE = """\
module probe;
    initial begin
        $display("lines %0d", ppf_band::BAND_LINES);
        for (int setting = 0; setting < 8; setting++)
            $display("setting %0d %0d", setting, ppf_band::band_enables(setting));
    end
endmodule
"""


def icarus_enables(tmp_path, package):
    """BAND_LINES and band_enables of settings 0 to 7 as Icarus evaluates them."""
    (tmp_path / "probe.sv").write_text(PROBE)
    binary = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "probe", "-o", str(binary), str(package),
                    str(tmp_path / "probe.sv")], check=True, capture_output=True)
    words = [line.split() for line in subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                                                     text=True).stdout.splitlines()]
    lines = [int(fields[1]) for fields in words if fields[0] == "lines"]
    enables = [int(fields[2]) for fields in words if fields[0] == "setting"]
    return lines, enables


def awk_rows(table):
    return subprocess.run(["awk", "-f", str(ROOT / "tb" / "band_table.awk"), str(table)],
                          capture_output=True, text=True)


def garbled(tmp_path, old, new):
    text = MIXED.read_text()
    assert old in text
    table = tmp_path / "band_table.csv"
    table.write_text(text.replace(old, new, 1))
    return table


# Each edit breaks the mixed table in one way.
GARBLES = [
    ("# band table", "band table"),
    ("stage3_c1,stage3_c2", "stage3_c2,stage3_c1"),
    ("setting,low_hz", "band,low_hz"),
    ("4,4000000,12000000,0,,0000,01,001,0000\n", ""),
    ("4,4000000,12000000,0,,0000,01,001,0000\n", "4,4000000,12000000,0,,0000,01,001,0000\n"
                                                 "5,8000000,24000000,0,,0000,00,000,0000\n"),
    ("2,1000000", "3,1000000"),
    ("1,500000,1500000,0,,1000", "1,500000,1500000,0,,1200"),
    ("1,500000,1500000,0,,1000", "1,500000,1500000,0,,100"),
    ("3,2000000,6000000,1,,0000,00,000,0000", "3,2000000,6000000,1,,0000,00,000,0000,1"),
    ("3,2000000,6000000,1,,0000,00,000,0000", "3,2000000,6000000,1,0000,00,000,0000"),
]


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_mixed_table_decodes_to_the_hand_values(tmp_path):
    package = tmp_path / "ppf_band.sv"
    assert band_decode.main([str(MIXED), str(package)]) == 0
    lines, enables = icarus_enables(tmp_path, package)
    assert lines == [MIXED_LINES]
    assert enables == MIXED_ENABLES + [0, 0, 0]


def test_awk_reader_gives_the_hand_values():
    result = awk_rows(MIXED)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"{value:0{MIXED_LINES}b}" for value in MIXED_ENABLES]


def test_four_groups_each_put_stage3_c2_on_top(tmp_path):
    header = "setting,low_hz,high_hz," + ",".join(band_decode.ELEMENTS)
    rows = ["0,1,2,1000,0000,0000,0000,0000,0000",
            "1,1,2,0000,0000,0100,0000,0000,0000",
            "2,1,2,0000,0000,0000,0000,0000,0001",
            "3,1,2,0000,0001,0000,0000,0000,0000",
            "4,1,2,0000,0000,0000,0010,1000,0000"]
    table = tmp_path / "band_table.csv"
    table.write_text("\n".join(["# four groups each", header, *rows]) + "\n")
    package = tmp_path / "ppf_band.sv"
    assert band_decode.main([str(table), str(package)]) == 0
    lines, enables = icarus_enables(tmp_path, package)
    assert lines == [24]
    assert enables[:5] == [1 << 0, 1 << 9, 1 << 23, 1 << 7, 1 << 14 | 1 << 16]
    assert awk_rows(table).stdout.splitlines() == [f"{value:024b}" for value in enables[:5]]


# ---------------------------------------------------------------------------
# Committed package
# ---------------------------------------------------------------------------

def test_committed_package_is_the_generated_one():
    table = band_decode.read_table(ROOT / "design" / "band_table.csv")
    assert (ROOT / "rtl" / "ppf_band.sv").read_text() == band_decode.package_text(table)


def test_package_says_it_is_generated():
    first = (ROOT / "rtl" / "ppf_band.sv").read_text().splitlines()[0]
    assert first.startswith("// Generated by make rtl (python3 rtl/band_decode.py)")


# ---------------------------------------------------------------------------
# Tables that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", GARBLES)
def test_garbled_table_fails(tmp_path, old, new):
    with pytest.raises(band_decode.BandTableError):
        band_decode.read_table(garbled(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("0,290000,13350000", "0,290000,x"),
    ("0,290000,13350000", "0,13350000,290000"),
    ("0,290000,13350000", "0,-1,13350000"),
])
def test_table_without_a_band_fails(tmp_path, old, new):
    with pytest.raises(band_decode.BandTableError):
        band_decode.read_table(garbled(tmp_path, old, new))


def test_table_without_groups_fails(tmp_path):
    header = "setting,low_hz,high_hz," + ",".join(band_decode.ELEMENTS)
    table = tmp_path / "band_table.csv"
    table.write_text("\n".join(["# no groups", header] + [f"{setting},1,2,,,,,," for setting in range(5)]) + "\n")
    with pytest.raises(band_decode.BandTableError, match="no element"):
        band_decode.read_table(table)


@pytest.mark.parametrize("text", ["", "# comment only\n"])
def test_empty_table_fails(tmp_path, text):
    table = tmp_path / "band_table.csv"
    table.write_text(text)
    with pytest.raises(band_decode.BandTableError):
        band_decode.read_table(table)


def test_command_line_writes_nothing_on_a_bad_table(tmp_path, capsys):
    package = tmp_path / "ppf_band.sv"
    assert band_decode.main([str(tmp_path / "absent.csv"), str(package)]) == 2
    assert band_decode.main([str(garbled(tmp_path, "2,1000000", "3,1000000")), str(package)]) == 2
    assert not package.exists()
    assert "band_decode.py:" in capsys.readouterr().err


@pytest.mark.parametrize("old, new", GARBLES)
def test_awk_reader_refuses_a_garbled_table(tmp_path, old, new):
    result = awk_rows(garbled(tmp_path, old, new))
    assert result.returncode != 0
    assert "band_table.awk:" in result.stderr


def test_awk_reader_refuses_a_missing_table(tmp_path):
    assert awk_rows(tmp_path / "absent.csv").returncode != 0
