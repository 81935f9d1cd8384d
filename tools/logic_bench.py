#!/usr/bin/env python3
"""Run the logic testbench and the reset test of spf_ctrl in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "spf_ctrl.sv"
BENCHES = ROOT / "benches" / "logic"

# figure, sources after the RTL, prefix of each line the figure counts
RUNS = [
    ("failures", ["spf_neuron_model.sv", "spf_ctrl_tb.sv"], "FAIL at "),
    ("unknown_outputs", ["spf_ctrl_reset_tb.sv"], "UNKNOWN at "),
]


class BenchError(Exception):
    pass


def final_count(text, figure, marker):
    """Count from the bench's closing line, checked against its own report lines."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    lines = [line for line in lines if "$finish called" not in line]
    if not lines:
        raise BenchError(f"no output, so no '{figure} = N' line")
    found = re.fullmatch(rf"{figure} = (\d+)", lines[-1])
    if not found:
        raise BenchError(f"last line is not '{figure} = N': {lines[-1]!r}")
    count = int(found.group(1))
    reported = sum(line.startswith(marker) for line in lines)
    if reported != count:
        raise BenchError(f"{figure} = {count}, but {reported} lines start with '{marker.strip()}'")
    return count


def run_bench(figure, sources, marker, out_dir):
    image = out_dir / f"{figure}.vvp"
    files = [str(RTL)] + [str(BENCHES / name) for name in sources]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + files,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog stopped with exit {compiled.returncode}:\n"
                         f"{compiled.stdout}{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=out_dir)
    (out_dir / f"{figure}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp stopped with exit {result.returncode}, see {figure}.log")
    return final_count(result.stdout, figure, marker)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    out_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    counts = [(figure, run_bench(figure, sources, marker, out_dir))
              for figure, sources, marker in RUNS]
    for figure, count in counts:
        print(f"{figure} = {count}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
