# ---------------------------------------------------------------------------
# test_devices.py  device count of the core netlist
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import devices  # noqa: E402


def test_hierarchy_and_fingers_count():
    totals = devices.count((CASES / "devices_core.spice").read_text())
    assert totals == {"cap_cmim": 4, "rppd": 4, "nmos": 7, "pmos": 6}


def test_extracted_cards_count_and_wiring_is_left_out():
    totals = devices.count((CASES / "devices_extracted.spice").read_text())
    assert totals == {"cap_cmim": 1, "rppd": 1, "nmos": 2, "pmos": 1}


def test_main_prints_the_total(capsys):
    assert devices.main([str(CASES / "devices_core.spice")]) == 0
    assert "core_devices = 21" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("old, new, match", [
    ("cap_cmim w=10u", "cap_mim w=10u", "no device"),
    ("ng=1", "ng=x", "ng reads"),
    ("ng=1", "ng=0", "ng=0"),
    (".ends stage", "", "inside"),
    (".subckt core", ".subckt kernel", "no subcircuit core"),
    ("xmn_tie vss", "mn_tie vss", "no instance"),
])
def test_garbled_netlist_fails(old, new, match):
    text = (CASES / "devices_core.spice").read_text()
    assert old in text
    with pytest.raises(devices.DevicesError, match=match):
        devices.count(text.replace(old, new, 1))


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert devices.main([str(tmp_path / "none.spice")]) == 1
    assert devices.main([]) == 2


def test_empty_core_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt core a vss\n.ends core\n")
    assert devices.main([str(path)]) == 1
