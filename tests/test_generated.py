"""Generated cells match their generators."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("cell", ["idac", "idac_array", "idac_steer"])
def test_idac_matches_its_generator(tmp_path, cell):
    subprocess.run([sys.executable, str(ROOT / "cells" / "gen_idac.py"), str(tmp_path)], check=True)
    assert (tmp_path / f"{cell}.spice").read_text() == (ROOT / "cells" / f"{cell}.spice").read_text()


def test_electrode_noise_matches_its_generator(tmp_path):
    target = tmp_path / "electrode_noise.spice"
    subprocess.run([sys.executable, str(ROOT / "benches" / "gen_electrode_noise.py"), str(target)], check=True)
    assert target.read_text() == (ROOT / "benches" / "electrode_noise.spice").read_text()
