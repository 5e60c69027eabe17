import json
import os
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / ".ci"))

import phase_times  # noqa: E402

REPORT = ROOT / "tests/cases/signoff_report.json"


def fresh_copy(tmp_path, change=None):
    report = json.loads(REPORT.read_text())
    if change:
        change(report)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def test_spec_and_faults_keep_their_own_seconds(tmp_path):
    seconds = phase_times.check_seconds(fresh_copy(tmp_path), time.time() - 60)
    assert seconds == {"spec": 612.4, "faults": 784.0}
    assert phase_times.lines("gasket_steer", 1400.04, seconds) == [
        "time gasket_steer spec: 612.4 s",
        "time gasket_steer faults: 784.0 s",
        "time gasket_steer whole run: 1400.0 s",
    ]


def test_pytest_phase_has_one_line():
    assert phase_times.lines("pytest", 12.26) == ["time pytest: 12.3 s"]


def test_wall_time_counts_from_the_start(capsys):
    assert phase_times.main(["pytest", "--started", str(time.time() - 5)]) == 0
    wall = float(capsys.readouterr().out.split()[-2])
    assert 5.0 <= wall < 6.0


def test_missing_report_fails(tmp_path, capsys):
    started = str(time.time() - 5)
    assert phase_times.main(["unit_array", "--started", started, "--report", str(tmp_path / "report.json")]) == 1
    assert "no sign-off report" in capsys.readouterr().err


def test_report_from_an_earlier_run_fails(tmp_path):
    path = fresh_copy(tmp_path)
    os.utime(path, (time.time() - 120, time.time() - 120))
    with pytest.raises(phase_times.ReportError, match="before this run"):
        phase_times.check_seconds(path, time.time() - 60)


@pytest.mark.parametrize("change", [
    lambda report: report["checks"].pop("faults"),
    lambda report: report["checks"]["spec"].pop("seconds"),
    lambda report: report["checks"]["spec"].update(seconds="slow"),
    lambda report: report.pop("checks"),
])
def test_report_without_both_times_fails(tmp_path, change):
    with pytest.raises(phase_times.ReportError, match="gives no seconds"):
        phase_times.check_seconds(fresh_copy(tmp_path, change), time.time() - 60)


def test_truncated_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(REPORT.read_text()[:100])
    with pytest.raises(phase_times.ReportError, match="gives no seconds"):
        phase_times.check_seconds(path, time.time() - 60)
