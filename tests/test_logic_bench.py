"""Tests of the logic bench, loopctl's reset test and its elaboration check."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOOPCTL = ROOT / "rtl" / "loopctl.sv"
RESET_TB = ROOT / "benches" / "reset_tb.sv"
FAULT = ROOT / "tests" / "faults" / "loopctl_dwa_step.patch"
MESSAGE = "FAST_CYCLES must exceed WAIT_CYCLES"


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_logic_bench_passes(tmp_path):
    # the whole bench, as the sign-off runs it: about half a minute, mostly the Verilator build
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_bench.py")], cwd=ROOT,
                            env=os.environ | {"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    print(result.stderr[-6000:])
    assert result.returncode == 0
    values = figures(result.stdout)
    assert set(values) == {"failures", "reset_unknowns", "cpu_bench_s"}
    assert values["failures"] == 0
    assert values["reset_unknowns"] == 0
    assert values["cpu_bench_s"] > 0


def run_reset_test(tmp_path, source):
    binary = tmp_path / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(RESET_TB), str(source)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                            check=True)
    print(result.stdout)
    return figures(result.stdout)


def test_reset_test_finds_a_register_left_out_of_the_reset(tmp_path):
    # chop without a reset value stays unknown; code reset to 15 is a wrong value
    text = LOOPCTL.read_text()
    unreset = tmp_path / "unreset.sv"
    unreset.write_text(re.sub(r"(?m)^\s*chop\s*<= 1'b0;\n", "", text, count=1))
    wrong = tmp_path / "wrong.sv"
    wrong.write_text(text.replace("code          <= 5'd16;", "code          <= 5'd15;"))
    assert unreset.read_text() != text and wrong.read_text() != text

    good = run_reset_test(tmp_path, LOOPCTL)
    assert good["reset_unknowns"] == 0 and good["failures"] == 0
    assert run_reset_test(tmp_path, unreset)["reset_unknowns"] > 0
    assert run_reset_test(tmp_path, wrong)["failures"] > 0


@pytest.mark.parametrize("fast", [None, 65, 64, 63])
def test_elaboration_refuses_a_release_within_the_wait(tmp_path, fast):
    # FAST_CYCLES at or below WAIT_CYCLES (64) must stop Icarus, Verilator and read_slang
    refused = fast is not None and fast <= 64
    commands = {
        "icarus": ["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "loopctl.vvp")]
                  + ([f"-Ploopctl.FAST_CYCLES={fast}"] if fast else []) + [str(LOOPCTL)],
        "verilator": ["verilator", "--cc", "--top-module", "loopctl", "-Mdir",
                      str(tmp_path / "verilated")]
                     + ([f"-GFAST_CYCLES={fast}"] if fast else []) + [str(LOOPCTL)],
        "slang": ["yosys", "-p",
                  f"read_slang {f'-G FAST_CYCLES={fast} ' if fast else ''}{LOOPCTL}; "
                  "hierarchy -top loopctl"],
    }
    for tool, command in commands.items():
        if shutil.which(command[0]) is None:
            pytest.fail(f"{command[0]} is not on PATH, so the {tool} build cannot run")
        result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
        output = result.stdout + result.stderr
        print(f"{tool}, FAST_CYCLES {fast}: exit {result.returncode}\n{output[-600:]}")
        if refused:
            assert result.returncode != 0, f"{tool} built loopctl with FAST_CYCLES {fast}"
            assert MESSAGE in output
        else:
            assert result.returncode == 0, f"{tool} refused FAST_CYCLES {fast}"
            assert MESSAGE not in output


def test_dwa_fault_patch_applies(tmp_path):
    # the planted fault says what it is and still applies to the current loopctl
    text = FAULT.read_text()
    assert text.startswith("Deliberate test bug:")
    (tmp_path / "rtl").mkdir()
    shutil.copy(LOOPCTL, tmp_path / "rtl" / "loopctl.sv")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path, check=True)
    patched = (tmp_path / "rtl" / "loopctl.sv").read_text()
    assert "wrap_pointer(6'(pointer) + 6'(code))" in patched
