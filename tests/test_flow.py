# ---------------------------------------------------------------------------
# test_flow.py  tests of the flow's figures and script
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "figures.py"


def reports(directory, final=None, route=None):
    if final:
        shutil.copy(CASES / final, directory / "6_report.json")
    if route:
        shutil.copy(CASES / route, directory / "5_2_route.json")
    return directory


def run(directory):
    return subprocess.run([sys.executable, str(SCRIPT), str(directory)],
                          capture_output=True, text=True)


# ---------------------------------------------------------------------------
# Figures read exactly
# ---------------------------------------------------------------------------

def test_clean_run(tmp_path):
    result = run(reports(tmp_path, "flow_final.json", "flow_route.json"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 28.415",
        "hold_slack_ns = 0.189753",
        "route_violations = 0",
    ]
    assert result.stderr == ""


def test_negative_slack_and_violations(tmp_path):
    result = run(reports(tmp_path, "flow_final_negative.json", "flow_route_violations.json"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = -0.00125",
        "hold_slack_ns = -0.0417",
        "route_violations = 3",
    ]


# ---------------------------------------------------------------------------
# Reports that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("final, route, message", [
    ("flow_final_no_hold.json", "flow_route.json", "no finish__timing__hold__ws"),
    ("flow_final_text_slack.json", "flow_route.json", "not a number"),
    ("flow_final_garbled.json", "flow_route.json", "not JSON"),
    ("flow_final.json", "flow_route_iterations_only.json", "no detailedroute__route__drc_errors"),
    ("flow_final.json", "flow_final_garbled.json", "not JSON"),
    ("flow_final.json", None, "5_2_route.json"),
    (None, "flow_route.json", "6_report.json"),
])
def test_bad_report(tmp_path, final, route, message):
    result = run(reports(tmp_path, final, route))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
    assert result.stderr.startswith("error: ")


# ---------------------------------------------------------------------------
# Script around a stand-in flow
# ---------------------------------------------------------------------------
# flow.sh finds the project from its own place, so a copy of flow/ in a
# temporary folder runs against a stand-in Makefile and leaves build/ alone.

STAND_IN = """\
all:
\t@echo "stand-in flow for $(DESIGN_CONFIG)"
\t@echo "threads $(NUM_CORES)"
{recipe}
"""


def project(tmp_path, recipe):
    shutil.copytree(ROOT / "flow", tmp_path / "project" / "flow")
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(STAND_IN.format(recipe=recipe))
    return tmp_path / "project", flow_home


def run_script(directory, flow_home):
    environment = dict(os.environ, FLOW_HOME=str(flow_home))
    return subprocess.run(["sh", "flow/flow.sh"], cwd=directory, env=environment,
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    reports = "$(WORK_HOME)/logs/ihp-sg13g2/ppf_ctrl/base"
    recipe = (f"\tmkdir -p {reports}\n"
              f"\tcp {CASES}/flow_final.json {reports}/6_report.json\n"
              f"\tcp {CASES}/flow_route.json {reports}/5_2_route.json")
    directory, flow_home = project(tmp_path, recipe)
    result = run_script(directory, flow_home)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 28.415",
        "hold_slack_ns = 0.189753",
        "route_violations = 0",
    ]
    log = (directory / "build" / "flow" / "flow.log").read_text()
    assert "stand-in flow for" in log
    assert "threads 2" in log


def test_script_flow_fails(tmp_path):
    directory, flow_home = project(tmp_path, "\t@echo routing stopped; exit 1")
    result = run_script(directory, flow_home)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error: the flow stopped" in result.stderr
    assert "routing stopped" in result.stderr


def test_script_no_reports(tmp_path):
    directory, flow_home = project(tmp_path, "\t@echo done")
    result = run_script(directory, flow_home)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "6_report.json" in result.stderr


def test_script_needs_flow(tmp_path):
    directory, flow_home = project(tmp_path, "")
    result = run_script(directory, tmp_path / "nothing")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error: FLOW_HOME" in result.stderr
