import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_trim_sequence_in_icarus(tmp_path):
    image = tmp_path / "ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/spf_ctrl.sv"),
                    str(ROOT / "tests/cases/ctrl_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert "failures = 0" in lines, result.stdout
