import importlib.util
import os
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools/cost.py"
spec = importlib.util.spec_from_file_location("cost", SCRIPT)
cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cost)

# Seconds that each log of tests/cases/cost is given after its copy is made.
DURATIONS = {
    "spec/dc/typ/run.log": 100,
    "spec/dc/typ_sample_1/run.log": 30,
    "spec/wake/typ/run.log": 50,
    "spec/model/typ/command.log": 70,
    "faults/slow_miller/build.log": 2,
    "faults/slow_miller/run/spec/wake/slow/run.log": 60,
}


def created_ns(path):
    done = subprocess.run(["stat", "--format=%.9W", str(path)], capture_output=True, text=True, check=True)
    return int(Decimal(done.stdout.strip()) * 1_000_000_000)


@pytest.fixture
def case(tmp_path):
    """A copy of the small sign-off folder, each log finished the given seconds after its creation."""
    folder = tmp_path / "cost"
    shutil.copytree(ROOT / "tests/cases/cost", folder)
    for name, seconds in DURATIONS.items():
        finished = created_ns(folder / name) + seconds * 1_000_000_000
        os.utime(folder / name, ns=(finished, finished))
    return folder


def test_known_answer(case):
    rows = cost.configuration_rows(case)
    assert [(label, runs, round(seconds, 3), source) for label, runs, seconds, source in rows] == [
        ("dc", 2, 130, cost.LOGS),
        ("model", 1, 70, cost.LOGS),
        ("wake (fault slow_miller)", 1, 60, cost.LOGS),
        ("wake", 1, 50, cost.LOGS),
        ("drc", None, 12, cost.REPORT),
        ("build (fault slow_miller)", 1, 2, cost.LOGS),
        ("lock", None, 0.1, cost.REPORT),
    ]
    text, total = cost.table([case])
    assert total == pytest.approx(324.1, abs=1e-3)
    assert "| cost | dc | 2 | 130 | log file times |" in text.splitlines()
    assert text.splitlines()[-1] == "| all | total | | 324 | |"


def test_command_prints_the_table(case):
    done = subprocess.run([sys.executable, str(SCRIPT), str(case)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "| Configuration | Bench or check | Runs | Seconds | From |"


@pytest.mark.parametrize("name", ["report.json", "spec/wake/typ/run.log", "spec/model/typ/command.log",
                                  "faults/slow_miller/run/report.json"])
def test_a_missing_file_fails(case, name):
    (case / name).unlink()
    with pytest.raises(ValueError, match="missing"):
        cost.configuration_rows(case)


@pytest.mark.parametrize("text", ["{\"checks\": {\"drc\": ", "{\"checks\": [1, 2]}", "{\"name\": \"cost\"}",
                                  "{\"checks\": {\"drc\": {\"seconds\": \"eleven\"}}}"])
def test_a_garbled_report_fails(case, text):
    (case / "report.json").write_text(text)
    with pytest.raises(ValueError, match="report.json"):
        cost.configuration_rows(case)


def test_command_fails_on_a_garbled_report(case):
    (case / "report.json").write_text("not json")
    done = subprocess.run([sys.executable, str(SCRIPT), str(case)], capture_output=True, text=True)
    assert done.returncode == 1 and "garbled" in done.stderr and not done.stdout
