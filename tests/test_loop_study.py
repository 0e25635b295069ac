"""The loop study locks with the design values and not with the old DAC step."""

import subprocess
import sys
from pathlib import Path

STUDY = Path(__file__).resolve().parents[1] / "model" / "loop_study.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(STUDY), *arguments], capture_output=True, text=True)


def test_every_corner_locks():
    result = run()
    print(result.stdout)
    assert result.returncode == 0
    assert result.stdout.count(" yes") == 4


def test_old_step_runs_off_the_end_at_cold():
    result = run("--step-mv", "7.1", "--corners", "ss_cold")
    print(result.stdout)
    assert result.returncode == 1
    assert "not locked: 100 mV" in result.stdout
