import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "tools"))

import flow  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def test_last_violation_count_is_taken():
    assert flow.route_violations(text("flow_route.log")) == 0
    assert flow.route_violations_json(text("flow_route.json")) == 0


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(text("flow_route_unfinished.log"))
    with pytest.raises(flow.FlowError):
        flow.route_violations_json(text("flow_route_nokey.json"))


def test_worst_slacks_are_read():
    assert flow.worst_slacks(text("flow_sta.log")) == (599.5389, 0.2955)


@pytest.mark.parametrize("name", ["flow_sta_no_hold.log", "flow_sta_untimed.log",
                                  "flow_sta_ps.log", "flow_route.log"])
def test_broken_timing_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text(name))


def test_missing_out_dir_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "tools/flow.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
