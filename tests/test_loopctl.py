"""The loop logic's own testbench in Icarus."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_loopctl_bench(tmp_path):
    binary = tmp_path / "loopctl_tb"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary),
                    str(ROOT / "tests" / "loopctl_tb.sv"), str(ROOT / "rtl" / "loopctl.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    print(result.stdout)
    failures = re.search(r"^failures = (\d+)$", result.stdout, re.M)
    assert failures, "the bench printed no failure count"
    assert int(failures.group(1)) == 0
