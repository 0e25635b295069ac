"""Tests of the CIC and FFT script."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "model" / "spectrum.py"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(CASES))
import gen_spectrum_cases as cases  # noqa: E402
import spectrum  # noqa: E402

CLOCK_HZ = 10.24e6
RATIO = 512
OUTPUT_HZ = CLOCK_HZ / RATIO
POINTS = 4096
LOW_BIN = 62
HIGH_BIN = 2048
TONE_BIN = 205
TONE_HZ = 1000.9765625


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    return result


def cic_power(frequency):
    angle = np.pi * np.asarray(frequency, dtype=float) / CLOCK_HZ
    return (np.sin(RATIO * angle) / (RATIO * np.sin(angle))) ** 6


def record(tmp_path_factory, name, amplitude, center, sigma, harmonic=0.0, seed=1):
    """Write a full synthetic record, read it back and analyse it."""
    codes, clipped = cases.tone_stream(amplitude, center, sigma, harmonic, seed=seed)
    path = cases.write_stream(tmp_path_factory.mktemp(name) / f"{name}.txt", codes)
    read = spectrum.read_stream(path)
    assert np.array_equal(read, codes)
    decimated = spectrum.decimate(read)
    result = spectrum.analyse(decimated, TONE_HZ, skip=8)
    print(f"{name}: {codes.size} codes, {clipped} clipped, sndr {result['sndr_db']:.2f} dB, "
          f"thd {result['thd_pct']:.3f} %, tone {result['tone_mv']:.2f} mV, "
          f"mean {result['mean_mv']:.2f} mV")
    return dict(path=path, clipped=clipped, decimated=decimated, result=result,
                amplitude=amplitude, center=center, sigma=sigma)


@pytest.fixture(scope="module")
def noisy(tmp_path_factory):
    """90 mV tone on +40 mV with white noise, near 55 dB."""
    return record(tmp_path_factory, "noisy", amplitude=9.0, center=19.5, sigma=0.25)


@pytest.fixture(scope="module")
def distorted(tmp_path_factory):
    """80 mV tone on -40 mV with 1 % second harmonic and little noise."""
    return record(tmp_path_factory, "distorted", amplitude=8.0, center=11.5, sigma=0.05,
                  harmonic=0.01, seed=2)


def test_cic_is_exact_and_has_unit_gain():
    print("CIC against integrators and combs in Python integers, and constant codes")
    rng = np.random.default_rng(3)
    codes = rng.integers(0, 32, 40 * RATIO)

    # integrate, pick every 512th sum, comb
    sums = np.array([int(code) for code in codes], dtype=object)
    for _ in range(3):
        sums = np.cumsum(sums)
    sums = sums[RATIO - 1::RATIO]
    for _ in range(3):
        sums = sums - np.concatenate(([0], sums[:-1]))
    expected = np.array([value / RATIO ** 3 for value in sums])
    assert np.array_equal(spectrum.decimate(codes), expected)

    for code in (0, 15, 31):
        decimated = spectrum.decimate(np.full(10 * RATIO, code))
        assert np.all(decimated[2:] == code)
    full = spectrum.decimate(np.full(cases.FULL_CYCLES, 31))
    assert full.size == 8 + POINTS and np.all(full[2:] == 31)


def test_sndr_of_white_noise_reads_true_only_with_cic_correction(noisy):
    print("SNDR of a tone in white noise, with and without the CIC correction")
    assert noisy["clipped"] == 0
    signal = noisy["amplitude"] ** 2 / 2

    # expect white noise through the CIC's aliases, then referred back
    # The CIC folds noise from 10 kHz to 20 kHz onto the band at nearly full
    # weight near 10 kHz, so white noise reads 0.35 dB above its in-band share.
    # Rounding adds nothing in band because the generator shapes it away.
    bins = np.array([index for index in range(LOW_BIN, HIGH_BIN + 1) if index != TONE_BIN])
    frequency = bins * OUTPUT_HZ / POINTS
    folded = sum(cic_power(frequency + alias * OUTPUT_HZ) for alias in range(-256, 256))
    weight = np.where(bins == POINTS // 2, 0.5, 1.0)
    density = 2 * noisy["sigma"] ** 2 / (RATIO * POINTS)
    expected = 10 * np.log10(signal / (density * np.sum(weight * folded / cic_power(frequency))))
    in_band = 10 * np.log10(signal / (noisy["sigma"] ** 2 * 9700 / (CLOCK_HZ / 2)))

    # sum the bins without correction
    record = noisy["decimated"][8:8 + POINTS]
    power = np.abs(np.fft.rfft(record)) ** 2
    uncorrected = 10 * np.log10(power[TONE_BIN] / (power[LOW_BIN:HIGH_BIN + 1].sum()
                                                   - power[TONE_BIN]))

    measured = noisy["result"]["sndr_db"]
    print(f"expected {expected:.2f} dB (in-band share alone {in_band:.2f} dB), "
          f"read {measured:.2f} dB, uncorrected {uncorrected:.2f} dB")
    assert 54 < expected < 56
    assert abs(measured - expected) < 0.3
    assert abs(uncorrected - expected) > 0.3


def test_tone_amplitude_is_referred_to_the_input(noisy, distorted):
    print("tone amplitude in mV peak against the generated amplitude")
    for case in (noisy, distorted):
        known = case["amplitude"] * 10.0
        print(f"known {known:.1f} mV, read {case['result']['tone_mv']:.3f} mV")
        assert case["result"]["tone_mv"] == pytest.approx(known, rel=0.02)


def test_mean_follows_the_sign_of_the_offset(noisy, distorted):
    print("mean of the record in mV above and below mid-scale")
    for case in (noisy, distorted):
        known = (case["center"] - 15.5) * 10.0
        print(f"known {known:+.1f} mV, read {case['result']['mean_mv']:+.3f} mV")
        assert case["result"]["mean_mv"] == pytest.approx(known, abs=0.5)
    assert noisy["result"]["mean_mv"] > 0 > distorted["result"]["mean_mv"]


def test_thd_of_one_percent_second_harmonic(distorted):
    print("THD of a tone with 1 % second harmonic")
    assert distorted["clipped"] == 0
    assert distorted["result"]["harmonic_bins"] == [order * TONE_BIN for order in range(2, 10)]
    assert distorted["result"]["thd_pct"] == pytest.approx(1.0, rel=0.1)


def test_command_line_prints_every_figure(noisy, tmp_path):
    print("command line on a full record: progress, five figures and the spectrum file")
    table = tmp_path / "spectrum.csv"
    result = run(noisy["path"], "--tone-hz", TONE_HZ, "--write-spectrum", table)
    assert result.returncode == 0
    assert "read 2101248 codes" in result.stdout
    assert "decimated to 4104 samples" in result.stdout
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert sorted(figures) == sorted(spectrum.FIGURES)
    for name, value in figures.items():
        assert float(value) == pytest.approx(noisy["result"][name], rel=1e-5)
    rows = table.read_text().splitlines()
    assert len(rows) == 1 + POINTS // 2 + 1
    assert rows[1 + TONE_BIN].endswith(",tone")


BAD_FILES = {
    "spectrum_truncated.txt": "truncated: header says 1500 codes, file holds 1200",
    "spectrum_garbled_word.txt": "line 701 is not an integer: '17.5'",
    "spectrum_garbled_code.txt": "line 901: code 40 is outside 0 to 31",
    "spectrum_no_header.txt": "has no header",
    "spectrum_bad_header.txt": "malformed header",
    "missing.txt": "no such file",
}


@pytest.mark.parametrize("name", BAD_FILES)
def test_bad_file_fails_in_function(name):
    print(f"read_stream refuses {name}")
    with pytest.raises(spectrum.SpectrumError, match=re.escape(BAD_FILES[name])):
        spectrum.read_stream(CASES / name)


@pytest.mark.parametrize("name", ["spectrum_truncated.txt", "spectrum_garbled_word.txt",
                                  "spectrum_garbled_code.txt"])
def test_bad_file_fails_on_command_line(name):
    print(f"command line exits non-zero on {name}")
    result = run(CASES / name, "--tone-hz", TONE_HZ)
    assert result.returncode == 1
    assert result.stderr.startswith("spectrum: ")
    assert BAD_FILES[name] in result.stderr
    assert " = " not in result.stdout


def test_longer_file_than_its_header_fails(tmp_path):
    print("read_stream refuses more codes than the header says")
    path = cases.write_stream(tmp_path / "long.txt", np.full(600, 16), cycles=500)
    with pytest.raises(spectrum.SpectrumError, match="too long: header says 500 codes, file holds 600"):
        spectrum.read_stream(path)


def test_short_record_fails():
    print("a valid stream too short for 8 + 4096 decimated samples")
    codes = spectrum.read_stream(CASES / "spectrum_short.txt")
    with pytest.raises(spectrum.SpectrumError, match="record too short"):
        spectrum.analyse(spectrum.decimate(codes), TONE_HZ)
    result = run(CASES / "spectrum_short.txt", "--tone-hz", TONE_HZ)
    assert result.returncode == 1
    assert "spectrum: record too short" in result.stderr


@pytest.mark.parametrize("tone_hz, message", [
    (1000.0, "not coherent"),
    (TONE_HZ + 1e-4, "not coherent"),
    (996.09375, "even bin 204"),
    (61 * OUTPUT_HZ / POINTS, "outside"),
])
def test_tone_off_a_coherent_odd_bin_fails(noisy, tone_hz, message):
    print(f"tone at {tone_hz} Hz is refused ({message})")
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.analyse(noisy["decimated"], tone_hz)


def test_tone_off_bin_fails_on_command_line():
    print("command line exits non-zero for a 1000 Hz tone")
    result = run(CASES / "spectrum_short.txt", "--tone-hz", 1000)
    assert result.returncode == 1
    assert "spectrum: tone 1000.0 Hz is not coherent" in result.stderr
