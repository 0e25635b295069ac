"""Tests of the check on the noise deck's gm1 device classes."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise_classes  # noqa: E402

NETLIST = """* two blocks
.subckt other a b
xq1 a b a a sg13_lv_nmos w=1u l=1u
.ends other
.subckt gm1 vdd vss a b
* a comment line
xm1 a b vss vss sg13_lv_nmos w=1u l=1u
xr1 a b vss rppd w=1u l=10u
xc1 a b cap_cmim w=10u l=10u
.ends gm1
"""

DECK = """title
.control
set gm1_inside = ( xm1.nsg13_lv_nmos xr1.nr1 )
set gm1_capacitor = ( xc1 )
.endc
"""


def test_project_deck_covers_every_gm1_device():
    devices = noise_classes.gm1_devices((ROOT / "cells" / "gm1.spice").read_text())
    classes = noise_classes.deck_classes((ROOT / "benches" / "noise.sp").read_text())
    assert len(devices) > 10
    assert noise_classes.problems(devices, classes) == []


def test_complete_classes_pass():
    devices = noise_classes.gm1_devices(NETLIST)
    assert devices == ["xm1", "xr1", "xc1"]
    assert noise_classes.problems(devices, noise_classes.deck_classes(DECK)) == []


def test_device_in_no_class_fails():
    deck = DECK.replace(" xr1.nr1", "")
    found = noise_classes.problems(noise_classes.gm1_devices(NETLIST), noise_classes.deck_classes(deck))
    assert found == ["xr1 is in no noise class"]


def test_device_in_two_classes_fails():
    deck = DECK.replace("( xc1 )", "( xc1 xm1 )")
    found = noise_classes.problems(noise_classes.gm1_devices(NETLIST), noise_classes.deck_classes(deck))
    assert found == ["xm1 is in more than one noise class: inside, capacitor"]


def test_entry_that_is_no_gm1_device_fails():
    # xq1 belongs to the other block, so it cannot stand in for a gm1 device
    deck = DECK.replace("( xc1 )", "( xc1 xq1 )")
    found = noise_classes.problems(noise_classes.gm1_devices(NETLIST), noise_classes.deck_classes(deck))
    assert found == ["xq1 of class capacitor is not a gm1 device"]


def test_truncated_netlist_fails():
    with pytest.raises(ValueError):
        noise_classes.gm1_devices(NETLIST.replace(".ends gm1", ""))


def test_deck_without_classes_fails():
    with pytest.raises(ValueError):
        noise_classes.deck_classes("title\n.control\nop\n.endc\n")


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise_classes.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_script_passes_and_fails_by_exit_code(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "run.sp").write_text(DECK)
    assert run_script(tmp_path).returncode == 0
    (tmp_path / "run.sp").write_text(DECK.replace(" xr1.nr1", ""))
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "xr1 is in no noise class" in result.stdout


def test_script_fails_without_its_files(tmp_path):
    assert run_script(tmp_path).returncode == 1
