# ---------------------------------------------------------------------------
# test_logic.py  tests of the controller testbench and its counts
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tb" / "logic.sh"
sys.path.insert(0, str(ROOT / "tb"))

import figures  # noqa: E402

LOG = """\
tb: tap 1 swap 0, pads -0.41 dB 12.0 deg, image -180.2 dB
tb: 425 checks
failures = 3
ppf_logic_tb.sv:446: $finish called at 83230000 (1ps)
"""


def run_script(tmp_path, **environment):
    return subprocess.run(["bash", "-e", "-o", "pipefail", str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run"), **environment})


def icarus_reset_count(tmp_path, rtl, table=ROOT / "design" / "band_table.csv"):
    binary = tmp_path / "reset.vvp"
    memory = tmp_path / "band_table.mem"
    with open(memory, "w") as handle:
        subprocess.run(["awk", "-f", str(ROOT / "tb" / "band_table.awk"), str(table)], check=True, stdout=handle)
    subprocess.run(["iverilog", "-g2012", "-s", "ppf_reset_tb", "-o", str(binary), str(ROOT / "rtl" / "ppf_band.sv"),
                    str(rtl), str(ROOT / "tb" / "ppf_reset_tb.sv")], check=True, capture_output=True)
    log = subprocess.run(["vvp", "-n", str(binary), f"+band_table={memory}"], check=True, capture_output=True,
                         text=True).stdout
    return figures.figure(log, "reset_unknowns")


# ---------------------------------------------------------------------------
# Counts read from a log
# ---------------------------------------------------------------------------

def test_count_is_read_from_its_own_line():
    assert figures.figure(LOG, "failures") == 3
    assert figures.figure("reset_unknowns = 0\n", "reset_unknowns") == 0


@pytest.mark.parametrize("text", [
    "",
    "tb: 425 checks\n",
    "failures\n",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 2 checks\n",
    "failures = 0\nfailures = 0\n",
])
def test_missing_garbled_or_repeated_count_fails(text):
    with pytest.raises(figures.FigureError):
        figures.figure(text, "failures")


def test_command_line_prints_the_count_or_nothing(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert figures.main([str(log), "failures"]) == 0
    assert capsys.readouterr().out == "failures = 3\n"

    log.write_text(LOG.replace("failures = 3", "failures = three"))
    assert figures.main([str(log), "failures"]) == 2
    assert figures.main([str(tmp_path / "absent.log"), "failures"]) == 2
    assert capsys.readouterr().out == ""


# ---------------------------------------------------------------------------
# Bench script
# ---------------------------------------------------------------------------

def test_script_fails_without_a_model(tmp_path):
    result = run_script(tmp_path, PPF_MODEL_SOURCES=str(tmp_path / "absent.f"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not compile" in result.stderr


def test_script_fails_when_the_simulation_prints_no_count(tmp_path):
    result = run_script(tmp_path, IVERILOG="true", VVP="true")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "printed no failures" in result.stderr


def test_script_fails_on_a_garbled_band_table(tmp_path):
    table = tmp_path / "band_table.csv"
    table.write_text((ROOT / "design" / "band_table.csv").read_text().replace("setting,", "band,", 1))
    result = run_script(tmp_path, PPF_BAND_TABLE=str(table))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "the band table cannot be read" in result.stderr


def test_script_passes_on_the_clean_controller_and_model(tmp_path):
    assert (ROOT / "model" / "ppf_model.sv").is_file(), "the real-number model is missing"
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "reset_unknowns = 0"]


# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------

def test_reset_test_passes_on_the_controller(tmp_path):
    assert icarus_reset_count(tmp_path, ROOT / "rtl" / "ppf_ctrl.sv") == 0


@pytest.mark.parametrize("reset, kept", [
    ("readback <= 7'd0;", "readback <= readback;"),
    ("swap <= 1'b0;\n            sel  <= 3'b000;", "swap <= sdi;\n            sel  <= 3'b000;"),
    ("trim <= TRIM_NOMINAL;", "trim <= trim;"),
    ("band_en <= ppf_band::band_enables(3'd0);", "band_en <= band_en;"),
])
def test_reset_test_counts_an_output_left_unknown(tmp_path, reset, kept):
    text = (ROOT / "rtl" / "ppf_ctrl.sv").read_text()
    assert reset in text
    rtl = tmp_path / "ppf_ctrl.sv"
    rtl.write_text(text.replace(reset, kept, 1))
    assert icarus_reset_count(tmp_path, rtl) > 0


def test_reset_test_counts_a_wrong_trim_code(tmp_path):
    text = (ROOT / "rtl" / "ppf_ctrl.sv").read_text()
    assert "localparam logic [3:0] TRIM_NOMINAL = 4'd6;" in text
    rtl = tmp_path / "ppf_ctrl.sv"
    rtl.write_text(text.replace("TRIM_NOMINAL = 4'd6;", "TRIM_NOMINAL = 4'd9;", 1))
    assert icarus_reset_count(tmp_path, rtl) > 0


def test_reset_test_counts_wrong_band_enables(tmp_path):
    text = (ROOT / "rtl" / "ppf_ctrl.sv").read_text()
    reset = "band_en <= ppf_band::band_enables(3'd0);"
    assert reset in text
    rtl = tmp_path / "ppf_ctrl.sv"
    rtl.write_text(text.replace(reset, "band_en <= ppf_band::band_enables(3'd1);", 1))
    assert icarus_reset_count(tmp_path, rtl) > 0


def test_reset_test_holds_band_en_to_the_table(tmp_path):
    lines = (ROOT / "design" / "band_table.csv").read_text().splitlines()
    fields = lines[2].split(",")
    assert fields[0] == "0"
    element = next(index for index in range(3, len(fields)) if fields[index])
    fields[element] = "10"[int(fields[element][0])] + fields[element][1:]
    table = tmp_path / "band_table.csv"
    table.write_text("\n".join(lines[:2] + [",".join(fields)] + lines[3:]) + "\n")
    assert icarus_reset_count(tmp_path, ROOT / "rtl" / "ppf_ctrl.sv", table) > 0
