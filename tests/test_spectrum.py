"""Spectrum measurement against records with known answers."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))  # the package runs from the source tree

from fogquadsdm import spectrum  # noqa: E402

CASES = ROOT / "tests" / "cases"
N = 8192
TONE = 2081  # 4.0645 MHz
IMAGE = N // 2 - TONE


def tone(amplitude, bin_, length=N, phase=0.0):
    """Complex tone as I and Q levels; a negative bin is a negative frequency."""
    angle = 2 * np.pi * bin_ * np.arange(length) / length + phase
    return amplitude * np.cos(angle), amplitude * np.sin(angle)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "fogquadsdm.spectrum", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


# levels and codes

def test_code_mapping():
    assert np.allclose(spectrum.code_to_level([0, 3, 4, 7]), [-1, -1 / 7, 1 / 7, 1])


@pytest.mark.parametrize("codes", [[0, 8], [-1, 3], [2.5, 3]])
def test_codes_out_of_range_fail(codes):
    with pytest.raises(spectrum.RecordError):
        spectrum.code_to_level(codes)


# tones of known level

def test_minus_6_dbfs_tone():
    result = spectrum.measure_levels(*tone(0.5, TONE), TONE)
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)
    assert result["sndr_db"] > 150


def test_full_scale_tone_off_bin_centre_phase():
    result = spectrum.measure_levels(*tone(1.0, TONE, phase=1.1), TONE)
    assert result["signal_dbfs"] == pytest.approx(0.0, abs=0.01)


def test_negative_frequency_is_not_the_signal():
    i, q = tone(0.5, -TONE)
    assert spectrum.measure_levels(i, q, TONE)["signal_dbfs"] < -100


def test_swapped_i_and_q_is_not_the_signal():
    i, q = tone(0.5, TONE)
    assert spectrum.measure_levels(q, i, TONE)["signal_dbfs"] < -100


def test_image_tone_sets_image_rejection_and_sndr():
    i, q = tone(0.5, TONE)
    image_i, image_q = tone(0.5 * 10 ** (-40 / 20), IMAGE, phase=0.7)
    result = spectrum.measure_levels(i + image_i, q + image_q, TONE)
    assert result["image_rejection_db"] == pytest.approx(40.0, abs=0.01)
    assert result["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)


def test_tone_at_negative_image_is_not_the_image():
    i, q = tone(0.5, TONE)
    mirror_i, mirror_q = tone(0.05, -IMAGE)
    result = spectrum.measure_levels(i + mirror_i, q + mirror_q, TONE)
    assert result["image_rejection_db"] > 150


def test_out_of_band_tone_is_not_noise():
    i, q = tone(0.5, TONE)
    other_i, other_q = tone(0.5, N // 4 + 600)  # 5.17 MHz
    assert spectrum.measure_levels(i + other_i, q + other_q, TONE)["sndr_db"] > 100


def test_image_left_out_when_it_meets_the_tone():
    result = spectrum.measure_levels(*tone(0.5, 65, length=256), 65)
    assert "image_rejection_db" not in result
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)


def test_tone_outside_band_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.measure_levels(*tone(0.5, 1000), 1000)


# shaped noise

def test_shaped_noise_sndr():
    """White noise through (1 - j z^-1)^2, whose mean |NTF|^2 over the band is known in closed form."""
    length = 65536
    rng = np.random.default_rng(20261219)
    sigma = 0.1
    white = sigma / np.sqrt(2) * (rng.standard_normal(length + 2) + 1j * rng.standard_normal(length + 2))
    shaped = white[2:] - 2j * white[1:-1] - white[:-2]
    i, q = tone(0.5, 16649, length)  # 4.0647 MHz

    half_width = np.pi / 16  # 0.5 MHz at 16 MHz, as an angle from fs/4
    mean_gain = 6 - 8 * np.sin(half_width) / half_width + np.sin(2 * half_width) / half_width
    noise = sigma**2 * mean_gain / 16  # the band is one sixteenth of fs
    expected = 10 * np.log10(0.25 / noise)

    result = spectrum.measure_levels(i + shaped.real, q + shaped.imag, 16649)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.3)


def test_white_noise_sndr():
    length = 65536
    rng = np.random.default_rng(7)
    sigma = 0.01
    i, q = tone(0.5, 16649, length)
    i = i + sigma / np.sqrt(2) * rng.standard_normal(length)
    q = q + sigma / np.sqrt(2) * rng.standard_normal(length)
    expected = 10 * np.log10(0.25 / (sigma**2 / 16))
    assert spectrum.measure_levels(i, q, 16649)["sndr_db"] == pytest.approx(expected, abs=0.2)


# overload

def test_overload_count():
    values = [1.0, 1.15, -1.2, 8 / 7, -1.14]
    assert spectrum.overload_count(values) == 2
    assert spectrum.overload_count([0.69, -0.68, 0.3], full_scale=0.6) == 1


# records and the command line

def test_command_line_on_a_good_record():
    result = run(CASES / "spectrum_tone.txt", "--bin", 65, "--skip", 16, "--samples", 256, "--overload", "vi", "vq")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["signal_dbfs"] == pytest.approx(-6.02, abs=0.5)
    assert values["overload_count"] == 0
    assert set(values) == {"sndr_db", "signal_dbfs", "overload_count"}


@pytest.mark.parametrize("case", ["spectrum_garbled.txt", "spectrum_missing_column.txt", "spectrum_short.txt", "spectrum_absent.txt"])
def test_command_line_fails_on_a_bad_record(case):
    result = run(CASES / case, "--bin", 65, "--skip", 16, "--samples", 256)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("case, message", [
    ("spectrum_garbled.txt", "not a number"),
    ("spectrum_missing_column.txt", "no column doutq"),
    ("spectrum_short.txt", "at least 272"),
    ("spectrum_absent.txt", "no such file"),
])
def test_reader_errors(case, message):
    with pytest.raises(spectrum.RecordError, match=message):
        spectrum.read_record(CASES / case, ["douti", "doutq"], 272)


def test_command_line_needs_a_bin():
    assert run(CASES / "spectrum_tone.txt").returncode != 0
