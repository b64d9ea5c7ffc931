import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from meas import flow
from meas.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def work_folder(tmp_path, report="flow_finish.rpt", route="flow_route.json"):
    """A flow work folder holding the two files that meas.flow reads."""
    for case, kind, name in ((report, "reports", "6_finish.rpt"), (route, "logs", "5_2_route.json")):
        if case is None:
            continue
        folder = tmp_path / kind / flow.STAGE
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, folder / name)
    return tmp_path


def run(folder):
    return subprocess.run([sys.executable, "-m", "meas.flow", str(folder)], cwd=ROOT, capture_output=True, text=True)


# known answers

def test_worst_slacks_known_answer():
    slacks = flow.worst_slacks(CASES / "flow_finish.rpt")
    assert slacks["setup"] == (pytest.approx(1999.35, abs=1e-9), "fast")
    assert slacks["hold"] == (pytest.approx(0.13, abs=1e-9), "slow")


def test_worst_slacks_either_order():
    # flow_finish.rpt has the worse setup path first and the worse hold path second; the reversed copy the other way
    assert flow.worst_slacks(CASES / "flow_finish_reversed.rpt") == flow.worst_slacks(CASES / "flow_finish.rpt")


def test_unconstrained_section_is_not_read():
    assert flow.worst_slacks(CASES / "flow_finish.rpt")["hold"][0] > 0.1


def test_violations_stay_negative():
    slacks = flow.worst_slacks(CASES / "flow_violated.rpt")
    assert slacks["setup"][0] == pytest.approx(-0.42)
    # printed as -0.00, it must still fail a bar at zero
    assert slacks["hold"][0] == pytest.approx(-0.01)


def test_route_violations_final_count():
    assert flow.route_violations(CASES / "flow_route.json") == 3


def test_command_prints_figures(tmp_path):
    done = run(work_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "route_violations = 3" in lines
    assert "setup_slack_ns = 1999.35" in lines
    assert "hold_slack_ns = 0.13" in lines


# inputs that must fail

def test_garbled_slack_fails():
    with pytest.raises(MeasurementError, match="unread slack"):
        flow.worst_slacks(CASES / "flow_garbled.rpt")


def test_unfinished_route_fails():
    with pytest.raises(MeasurementError):
        flow.route_violations(CASES / "flow_route_unfinished.json")


def test_empty_report_fails(tmp_path):
    (tmp_path / "empty.rpt").write_text("")
    with pytest.raises(MeasurementError):
        flow.worst_slacks(tmp_path / "empty.rpt")


def test_report_without_hold_section_fails(tmp_path):
    text = (CASES / "flow_finish.rpt").read_text().replace("report_checks -path_delay min", "report_checks -path_delay mid")
    (tmp_path / "no_hold.rpt").write_text(text)
    with pytest.raises(MeasurementError, match="no hold paths"):
        flow.worst_slacks(tmp_path / "no_hold.rpt")


@pytest.mark.parametrize("missing", ["report", "route"])
def test_command_fails_on_missing_file(tmp_path, missing):
    done = run(work_folder(tmp_path, **{missing: None}))
    assert done.returncode != 0
    assert done.stdout == ""


def test_command_fails_on_garbled_report(tmp_path):
    done = run(work_folder(tmp_path, report="flow_garbled.rpt"))
    assert done.returncode != 0
    assert done.stdout == ""
