"""Distortion measurement against sampled tones with known harmonics."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))  # the package runs from the source tree

from fogquadsdm import distortion  # noqa: E402
from fogquadsdm.spectrum import RecordError  # noqa: E402

CASES = ROOT / "tests" / "cases"
N = 32
TONE = 9  # 4.5 MHz at 16 MHz


def sampled(hd2_dbc=None, hd3_dbc=None, amplitude=0.3, length=N, tone_bin=TONE, phase=0.4):
    angle = 2 * np.pi * tone_bin * np.arange(length) / length + phase
    samples = amplitude * np.sin(angle)
    if hd2_dbc is not None:
        samples += amplitude * 10 ** (hd2_dbc / 20) * np.cos(2 * angle + 0.3)
    if hd3_dbc is not None:
        samples += amplitude * 10 ** (hd3_dbc / 20) * np.sin(3 * angle + 1.1)
    return samples


def run(*arguments, folder=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder or CASES))
    return subprocess.run([sys.executable, "-m", "fogquadsdm.distortion", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


# known harmonics

def test_third_harmonic_at_minus_70():
    result = distortion.measure(sampled(hd2_dbc=-85, hd3_dbc=-70), TONE)
    assert result["hd3_dbc"] == pytest.approx(-70, abs=0.5)
    assert result["hd2_dbc"] == pytest.approx(-85, abs=0.5)
    assert result["tone_v"] == pytest.approx(0.3, rel=1e-3)


def test_twice_the_harmonic_reads_6_db_higher():
    once = distortion.measure(sampled(hd3_dbc=-70), TONE)["hd3_dbc"]
    twice = distortion.measure(sampled(hd3_dbc=-70 + 20 * np.log10(2)), TONE)["hd3_dbc"]
    assert twice - once == pytest.approx(6.02, abs=0.05)


def test_second_harmonic_is_not_read_as_third():
    result = distortion.measure(sampled(hd2_dbc=-70), TONE)
    assert result["hd3_dbc"] < -200
    assert result["hd2_dbc"] == pytest.approx(-70, abs=0.5)


def test_folded_third_harmonic_on_another_record():
    # bin 19 of 64: the third harmonic folds from 57 to bin 7
    result = distortion.measure(sampled(hd3_dbc=-80, length=64, tone_bin=19), 19)
    assert result["hd3_dbc"] == pytest.approx(-80, abs=0.5)


def test_clean_tone_reads_far_below():
    assert distortion.measure(sampled(), TONE)["hd3_dbc"] < -200


# wrong bins

def test_swapped_bin_fails():
    # the third harmonic folds onto bin 5, so bin 5 must not pass as the tone
    with pytest.raises(RecordError):
        distortion.measure(sampled(hd3_dbc=-70), distortion.fold(3, TONE, N))


@pytest.mark.parametrize("tone_bin", [8, 0, 16, 20])
def test_bin_without_coherent_phases_fails(tone_bin):
    with pytest.raises(RecordError):
        distortion.measure(sampled(tone_bin=TONE), tone_bin)


# the command on recorded cases

def test_command_reads_the_case_record():
    result = run("--bin", TONE, "--record", CASES / "distortion_hd3.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["hd3_dbc"] == pytest.approx(-70, abs=0.5)
    assert values["hd2_dbc"] == pytest.approx(-85, abs=0.5)


def test_command_reads_signoff_dir(tmp_path):
    (tmp_path / distortion.RECORD).write_text((CASES / "distortion_hd3.txt").read_text())
    result = run("--bin", TONE, folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["hd3_dbc"] == pytest.approx(-70, abs=0.5)


@pytest.mark.parametrize("case", ["distortion_garbled.txt", "distortion_missing_column.txt",
                                  "distortion_skipped_edge.txt", "no_such_record.txt"])
def test_bad_record_fails(case):
    result = run("--bin", TONE, "--record", CASES / case)
    assert result.returncode != 0
    assert figures(result.stdout)["hd3_dbc"] > -75
    assert "distortion:" in result.stderr


def test_missing_record_in_signoff_dir_fails(tmp_path):
    result = run("--bin", TONE, folder=tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout)["hd3_dbc"] > -75


def test_failed_edge_measurement_fails():
    # the deck writes -1 for an edge it could not find
    instants = 1e-6 + np.arange(N) / 16e6
    instants[7] = -1
    with pytest.raises(RecordError):
        distortion.check_instants(instants)
