import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "tools"))

import logic_bench  # noqa: E402


def count(name, figure="failures", marker="FAIL at "):
    return logic_bench.final_count((CASES / name).read_text(), figure, marker)


def test_closing_line_is_read():
    assert count("logic_bench_pass.txt") == 0
    assert count("logic_bench_fail.txt") == 2
    assert count("logic_reset_pass.txt", "unknown_outputs", "UNKNOWN at ") == 0


@pytest.mark.parametrize("name", ["logic_bench_truncated.txt", "logic_bench_miscounted.txt",
                                  "logic_bench_garbled.txt"])
def test_broken_output_fails(name):
    with pytest.raises(logic_bench.BenchError):
        count(name)


def test_wrong_figure_fails():
    with pytest.raises(logic_bench.BenchError):
        count("logic_bench_pass.txt", "unknown_outputs", "UNKNOWN at ")


@pytest.mark.parametrize("source", ["logic_syntax_error.sv", "logic_fatal.sv"])
def test_compile_error_and_crash_fail(source, tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "BENCHES", CASES)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_bench("failures", [source], "FAIL at ", tmp_path)


def test_missing_out_dir_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "tools/logic_bench.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0


# The whole bench in Icarus takes a few seconds
def test_logic_bench_passes(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "tools/logic_bench.py")], env=env,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
