"""Tests of the real-number channel model, built once in Verilator."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import run_model  # noqa: E402
import settle  # noqa: E402
import spectrum  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "params_tt.txt"
TONE_HZ = 1000.9765625
RECORD_CYCLES = (8 + 4096) * 512


@pytest.fixture(scope="session")
def binary(tmp_path_factory):
    return run_model.build(tmp_path_factory.mktemp("model_build"))


def read_params(path=PARAMS):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            values[words[0]] = words[1:]
    return values


def write_params(path, **changes):
    """Copy the hand-made file with some lines replaced or dropped (None)."""
    lines = []
    for line in PARAMS.read_text().splitlines():
        name = line.split()[0] if line.split() else ""
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name} {changes[name]}"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def balance_mv(vin):
    """Decoded input at which the mean DAC current meets gm1's current, from the file."""
    p = {name: np.array(words, dtype=float) for name, words in read_params().items()
         if name != "corner"}
    current = np.interp(vin, p["gm1_vid"], p["gm1_i"]) * (1 - p["gm1_chop_loss"][0])
    current += p["gm1_offset_a"][0] - p["dac_switch_error_a"][0]
    current += (p["gm1_leak_s"][0] - p["dac_switch_slope_s"][0]) * p["int2_v1_zero_v"][0]
    return current / (2 * p["dac_unit"].mean()) * 10.0


def run(binary, tmp_path, cycles, vin_dc, **options):
    params = options.pop("params", PARAMS)
    stream = tmp_path / f"stream_{vin_dc}_{options.get('tone_vpp', 0)}.txt"
    summary = run_model.run_record(binary, params, stream, cycles, vin_dc, **options)
    return summary, run_model.read_codes(stream)


def record_sndr(binary, params, stream, noise=True):
    """SNDR of a full 20 mVpp record on 0 mV, through the CIC script."""
    run_model.run_record(binary, params, stream, RECORD_CYCLES, 0.0, 0.020, TONE_HZ, noise=noise)
    return spectrum.analyse(spectrum.decimate(spectrum.read_stream(stream)), TONE_HZ, 8)["sndr_db"]


def welch(values, rate, points):
    """One-sided density (unit^2/Hz), Hann window, half overlap."""
    window = np.hanning(points)
    spectra = []
    for start in range(0, values.size - points + 1, points // 2):
        segment = values[start:start + points]
        spectra.append(np.abs(np.fft.rfft((segment - segment.mean()) * window)) ** 2)
    density = np.mean(spectra, axis=0) * 2 / (rate * (window ** 2).sum())
    return np.fft.rfftfreq(points, 1 / rate), density


def test_dc_inputs_decode_at_the_table_balance(binary, tmp_path):
    # 40 mV and -60 mV lock and decode within 0.5 mV of the balance of the file's currents
    for vin in (0.040, -0.060):
        summary, codes = run(binary, tmp_path, 8192, vin)
        decoded = (codes[2048:].mean() - 15.5) * 10.0
        print(f"{vin * 1e3:.0f} mV: decoded {decoded:.3f} mV, balance {balance_mv(vin):.3f} mV")
        assert summary["captured"] == 1
        assert abs(decoded - balance_mv(vin)) < 0.5
        assert np.sign(decoded) == np.sign(vin)


def test_tone_has_its_amplitude_and_sign(binary, tmp_path):
    # a 20 mVpp sine on 40 mV comes out in phase with 10 mV peak times gm1's local slope
    cycles = 2 ** 19
    _, codes = run(binary, tmp_path, cycles, 0.040, tone_vpp=0.020)
    time = (np.arange(cycles) + 0.5) * run_model.PERIOD
    phase = 2 * np.pi * TONE_HZ * time
    keep = slice(4096, None)
    basis = np.column_stack([np.ones(cycles), np.sin(phase), np.cos(phase)])[keep]
    (_, in_phase, quadrature), *_ = np.linalg.lstsq(basis, codes[keep] * 10.0, rcond=None)
    slope = (balance_mv(0.045) - balance_mv(0.035)) / 10.0
    print(f"in phase {in_phase:.3f} mV, quadrature {quadrature:.3f} mV, expected {10 * slope:.3f}")
    assert in_phase == pytest.approx(10.0 * slope, rel=0.02)
    assert abs(quadrature) < 0.05 * in_phase


def test_noise_off_gives_a_much_higher_sndr(binary, tmp_path):
    # on 0 mV gm1's cubic adds no second harmonic, so the noiseless record keeps only the
    # loop's own quantisation and its odd harmonics (about 2.5 uVrms against 8 with noise)
    sndr = {}
    for noise in (True, False):
        sndr[noise] = record_sndr(binary, PARAMS, tmp_path / f"noise_{noise}.txt", noise)
    print(f"SNDR with noise {sndr[True]:.1f} dB, without {sndr[False]:.1f} dB")
    assert sndr[True] > 50
    assert sndr[False] > sndr[True] + 8


def test_flicker_density_matches_from_300_hz_to_10_khz(binary, tmp_path):
    # the unchopped part alone, 30 times larger, read back from the codes within 20 %
    density, corner = 3e-7, 3000.0
    params = write_params(tmp_path / "flicker.txt", noise_chopped_v_rthz="0", comp_noise_vrms="0",
                          noise_unchopped_v_rthz=f"{density}",
                          noise_flicker_corner_hz=f"{corner}")
    _, codes = run(binary, tmp_path, 2 ** 21, 0.040, params=params)
    frequency, measured = welch((codes[4096:] - 15.5) * 10e-3, 10.24e6, 2 ** 17)
    for low, high in ((300, 600), (600, 1200), (1200, 2500), (2500, 5000), (5000, 10000)):
        band = (frequency >= low) & (frequency < high)
        expected = density ** 2 * (1 + corner / frequency[band])
        ratio = np.sqrt(measured[band].mean() / expected.mean())
        print(f"{low} to {high} Hz: density ratio {ratio:.3f}")
        assert 0.8 < ratio < 1.2


def test_bad_parameter_files_fail_with_a_message(binary, tmp_path):
    # a missing name and a wrong count of values stop the model with their reason
    cases = {"missing": (write_params(tmp_path / "missing.txt", c1_f=None), "missing: c1_f"),
             "count": (write_params(tmp_path / "count.txt", rz1_ohm="200e3 1"),
                       "'rz1_ohm' has 2 values, expected 1")}
    for params, message in cases.values():
        with pytest.raises(run_model.ModelError, match=message):
            run_model.run_record(binary, params, tmp_path / "bad.txt", 100, 0.0)


def test_decoded_dc_follows_the_transistor_bench(binary, tmp_path):
    # same cycle count, wake and final window as settle.py reads from the channel deck
    tstop = 37.5e-6
    stream = tmp_path / "dc.txt"
    decoded = run_model.decoded_dc(binary, PARAMS, 0.040, tstop, stream=stream)
    codes = run_model.read_codes(stream)
    edges = np.arange(0.0, tstop, settle.PERIOD)
    assert codes.size == edges.size - 1

    # pd falls at 1 us: two synchroniser edges, the 64-cycle wait, then the first step
    assert (codes[:76] == 16).all() and codes[76] != 16

    # the deck's waveform: reset code 16, then each code from its falling edge on
    times, values = [0.0], [16.0]
    for index, code in enumerate(codes):
        edge = (index + 0.5) * settle.PERIOD
        times += [edge, edge + 1e-9]
        values += [values[-1], float(code)]
    times.append(tstop)
    values.append(values[-1])
    sampled_edges, sampled = settle.sample_codes(np.array(times), np.array(values))
    _, final = settle.settle_time(sampled_edges, sampled, 1e-6)
    print(f"decoded {decoded:.3f} mV, settle.py {(final - 15.5) * 10:.3f} mV")
    assert decoded == pytest.approx((final - 15.5) * 10.0, abs=1e-9)
    assert abs(decoded - balance_mv(0.040)) < 1.0


def test_int2_output_conductance_costs_in_band_gain(binary, tmp_path):
    # with int1 free of leaks, a DC gain of int2 of 10 leaves the noiseless record much
    # worse than none at all, and a negative conductance is refused
    sndr = {}
    for name, conductance in (("none", "0"), ("leaky", "92e-09")):
        params = write_params(tmp_path / f"go_{name}.txt", int2_go_s=conductance,
                              gm1_leak_s="0", dac_switch_slope_s="0")
        sndr[name] = record_sndr(binary, params, tmp_path / f"go_{name}_stream.txt", noise=False)
    print(f"noiseless SNDR without int2 conductance {sndr['none']:.1f} dB, "
          f"with gm2/10 {sndr['leaky']:.1f} dB")
    assert sndr["leaky"] < sndr["none"] - 3
    bad = write_params(tmp_path / "go_negative.txt", int2_go_s="-1e-09")
    with pytest.raises(run_model.ModelError, match="int2_go_s"):
        run_model.run_record(binary, bad, tmp_path / "bad.txt", 100, 0.0)
