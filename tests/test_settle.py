"""Tests of the wake-settling measure."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import settle  # noqa: E402

PERIOD = settle.PERIOD
ROOT = Path(__file__).resolve().parents[1]


def waveform(codes):
    """Piecewise-constant code that changes at each falling edge, 1 ns steps."""
    times, values = [0.0], [codes[0]]
    for k in range(1, len(codes)):
        edge = (k - 0.5) * PERIOD
        times += [edge, edge + 1e-9]
        values += [codes[k - 1], codes[k]]
    times.append(len(codes) * PERIOD)
    values.append(codes[-1])
    return np.array(times), np.array(values, dtype=float)


def ramp_then_pattern(start, pattern, ramp_cycles, total):
    """Step up one code a cycle from start, then repeat pattern."""
    codes = [start + min(k, ramp_cycles) for k in range(ramp_cycles)]
    while len(codes) < total:
        codes += pattern
    return codes[:total]


def test_settles_on_the_16_cycle_mean():
    # mean 21.7 with visits 1.3 steps away, reached after a six-cycle ramp from 16
    pattern = [21, 22, 23, 22, 21, 22, 23, 22, 21, 21] * 2
    codes = ramp_then_pattern(16, pattern, 6, 480)
    edges, sampled = settle.sample_codes(*waveform(codes))
    time, final = settle.settle_time(edges, sampled, release=0.0)
    assert final == pytest.approx(np.mean(codes[-256:]))
    assert 10 * PERIOD < time < 25 * PERIOD


def test_late_step_moves_the_settle_time():
    # the causal 16-cycle mean of a 4-code step comes within one code 11 cycles later
    early = [16] * 40 + [20] * 440
    late = [16] * 200 + [20] * 280
    early_time, _ = settle.settle_time(*settle.sample_codes(*waveform(early)), release=0.0)
    late_time, _ = settle.settle_time(*settle.sample_codes(*waveform(late)), release=0.0)
    assert early_time == pytest.approx(51 * PERIOD, abs=0.01 * PERIOD)
    assert late_time == pytest.approx(211 * PERIOD, abs=0.01 * PERIOD)


def test_step_down_settles_like_step_up():
    down = [20] * 40 + [16] * 440
    time, final = settle.settle_time(*settle.sample_codes(*waveform(down)), release=0.0)
    assert final == 16
    assert time == pytest.approx(51 * PERIOD, abs=0.01 * PERIOD)


def test_release_time_is_subtracted():
    codes = [16] * 100 + [20] * 380
    edges, sampled = settle.sample_codes(*waveform(codes))
    time, _ = settle.settle_time(edges, sampled, release=50 * PERIOD)
    assert time == pytest.approx(61 * PERIOD, abs=0.01 * PERIOD)


def test_drifting_code_never_settles():
    codes = [16 + k // 20 for k in range(480)]
    edges, sampled = settle.sample_codes(*waveform(codes))
    time, _ = settle.settle_time(edges, sampled, release=0.0)
    assert time == pytest.approx(edges[-1])


def test_decoded_sign_and_scale(tmp_path):
    codes = [16] * 40 + [19, 20] * 220
    times, values = waveform(codes)
    path = tmp_path / "code.txt"
    np.savetxt(path, np.column_stack([times, values]), header="time code", comments="")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "settle.py"), str(path),
                             "--release-us", "0"], capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["decoded_mv"]) == pytest.approx(40.0, abs=0.01)
    assert float(figures["settle_us"]) == pytest.approx(51 * PERIOD * 1e6, abs=0.01)


@pytest.mark.parametrize("text", ["", "time code\n", "time code\n1e-9 16\n2e-9 abc\n"])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "code.txt"
    path.write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "settle.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "decoded_mv" not in result.stdout


def test_missing_waveform_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "settle.py"),
                             str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert result.returncode != 0


def test_short_run_fails():
    codes = [16] * 100
    edges, sampled = settle.sample_codes(*waveform(codes))
    with pytest.raises(ValueError):
        settle.settle_time(edges, sampled, release=0.0)


def test_final_cycles_sets_the_final_window(tmp_path):
    # 200 cycles at 16 then 200 at 17: the last 160 cycles give 17, the last 256 give 16.78
    codes = [16] * 200 + [17] * 200
    path = tmp_path / "code.txt"
    times, values = waveform(codes)
    np.savetxt(path, np.column_stack([times, values]), header="time code", comments="")
    for cycles, decoded in ((160, 15.0), (256, 12.812)):
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "settle.py"), str(path),
                                 "--release-us", "0", "--final-cycles", str(cycles)],
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        assert f"decoded_mv = {decoded:.3f}" in result.stdout


def test_final_window_longer_than_the_run_fails():
    codes = [16] * 300
    edges, sampled = settle.sample_codes(*waveform(codes))
    with pytest.raises(ValueError):
        settle.settle_time(edges, sampled, release=0.0, final_cycles=290)
