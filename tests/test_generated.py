"""Generated cells match their generators."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_idac_matches_its_generator(tmp_path):
    target = tmp_path / "idac.spice"
    subprocess.run([sys.executable, str(ROOT / "cells" / "gen_idac.py"), str(target)], check=True)
    assert target.read_text() == (ROOT / "cells" / "idac.spice").read_text()
