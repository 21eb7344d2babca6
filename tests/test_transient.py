"""Reset flips and reference error against synthetic records with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))  # the package runs from the source tree

from fogquadsdm import spectrum, transient  # noqa: E402

PERIOD = 62.5e-9
STEP = 0.05e-9
CLOCKS = 12
VDD = 1.2
# CMPB is low, the comparators evaluating, from 2 ns to 9 ns of every clock
WINDOW = (2e-9, 9e-9)


def clock_record():
    time = np.arange(0, CLOCKS * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    clock_bar = np.where((phase > WINDOW[0]) & (phase < WINDOW[1]), 0.0, VDD)
    return time, clock_bar


def output_with_edges(time, edges, start_high=False):
    """A logic output that toggles at each listed instant, with 0.1 ns edges."""
    wave = np.full_like(time, VDD if start_high else 0.0)
    level = start_high
    for edge in edges:
        level = not level
        ramp = np.clip((time - edge) / 0.1e-9 + 0.5, 0, 1)
        wave = np.where(time >= edge - 0.05e-9, VDD * ramp if level else VDD * (1 - ramp), wave)
    return wave


def in_window(clock, at):
    return clock * PERIOD + at


# crossings

def test_crossings_of_a_sine_in_each_direction():
    time = np.arange(10e-9, 1e-6, 1e-10)
    wave = np.sin(2 * np.pi * 4e6 * time)
    rises = transient.crossings(time, wave, 0.0, "rise")
    falls = transient.crossings(time, wave, 0.0, "fall")
    assert falls[:2] == pytest.approx([125e-9, 375e-9], abs=1e-12)
    assert rises[:2] == pytest.approx([250e-9, 500e-9], abs=1e-12)


def test_windows_follow_cmpb_low():
    time, clock_bar = clock_record()
    windows = transient.evaluation_windows(time, clock_bar, VDD / 2)
    assert len(windows) == CLOCKS
    start, end = windows[3]
    assert start == pytest.approx(3 * PERIOD + WINDOW[0], abs=STEP)
    assert end == pytest.approx(3 * PERIOD + WINDOW[1], abs=STEP)


# reset flips

def test_decisions_inside_windows_are_not_flips():
    time, clock_bar = clock_record()
    outputs = {"ci0": output_with_edges(time, [in_window(clock, 4e-9) for clock in range(1, CLOCKS, 2)])}
    rises, falls, events = transient.reset_flips(time, outputs, clock_bar, VDD / 2, 0.0, time[-1])
    assert (rises, falls, events) == (0, 0, [])


def test_known_flips_in_each_direction():
    time, clock_bar = clock_record()
    # one rise and two falls in reset, beside decisions in the windows
    ci3 = output_with_edges(time, [in_window(1, 3e-9), in_window(2, 30e-9), in_window(5, 40e-9)])
    cq5 = output_with_edges(time, [in_window(3, 5e-9), in_window(7, 20e-9)])
    rises, falls, events = transient.reset_flips(time, {"ci3": ci3, "cq5": cq5}, clock_bar, VDD / 2, 0.0, time[-1])
    assert (rises, falls) == (1, 2)
    assert [(name, direction) for name, _, direction in events] == [("ci3", "fall"), ("ci3", "rise"), ("cq5", "fall")]
    assert events[0][1] == pytest.approx(in_window(2, 30e-9), abs=STEP)


def test_inverted_outputs_swap_the_directions():
    time, clock_bar = clock_record()
    edges = [in_window(1, 3e-9), in_window(2, 30e-9), in_window(4, 4e-9), in_window(6, 40e-9), in_window(8, 50e-9)]
    rises, falls, _ = transient.reset_flips(time, {"ci3": output_with_edges(time, edges)}, clock_bar, VDD / 2,
                                            0.0, time[-1])
    assert (rises, falls) == (1, 2)
    rises, falls, _ = transient.reset_flips(time, {"ci3": output_with_edges(time, edges, start_high=True)},
                                            clock_bar, VDD / 2, 0.0, time[-1])
    assert (rises, falls) == (2, 1)


def test_flips_outside_the_span_are_not_counted():
    time, clock_bar = clock_record()
    ci0 = output_with_edges(time, [in_window(0, 30e-9), in_window(9, 30e-9)])
    rises, falls, _ = transient.reset_flips(time, {"ci0": ci0}, clock_bar, VDD / 2, PERIOD, 8 * PERIOD)
    assert (rises, falls) == (0, 0)


def test_span_beyond_a_truncated_record_fails():
    time, clock_bar = clock_record()
    cut = time < 5 * PERIOD
    with pytest.raises(spectrum.RecordError):
        transient.reset_flips(time[cut], {"ci0": np.zeros(np.count_nonzero(cut))}, clock_bar[cut], VDD / 2,
                              0.0, 8 * PERIOD)


def test_record_without_a_comparator_clock_fails():
    time, _ = clock_record()
    with pytest.raises(spectrum.RecordError):
        transient.reset_flips(time, {"ci0": np.zeros_like(time)}, np.full_like(time, VDD), VDD / 2, 0.0, time[-1])


def test_garbled_record_fails(tmp_path):
    time, clock_bar = clock_record()
    path = tmp_path / "modulator.txt"
    np.savetxt(path, np.column_stack([time, clock_bar]), header="time v(xdut.cmpb)", comments="", fmt="%.9e")
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spectrum.RecordError):
        spectrum.read_record(path, ["time", "v(xdut.cmpb)"], minimum=10)


# reference error

def test_drift_is_the_error_and_clock_ripple_is_not():
    time = np.arange(0, 64 * PERIOD, STEP)
    instants = np.arange(64) * PERIOD + 20e-9
    ripple = 2e-3 * np.sin(2 * np.pi * time / PERIOD)
    traces = {"vcmi": 0.3 + ripple,
              "vcmc": 0.35 - 4e-3 * np.exp(-time / 200e-9) + ripple}
    errors = transient.reference_error(time, traces, instants, 16)
    assert errors["vcmi"] == pytest.approx(0.0, abs=1e-9)
    assert errors["vcmc"] == pytest.approx(4e-3 * np.exp(-20e-9 / 200e-9), rel=1e-3)


def test_sampling_beyond_the_record_fails():
    time = np.arange(0, 8 * PERIOD, STEP)
    with pytest.raises(spectrum.RecordError):
        transient.reference_error(time, {"vcmi": np.full_like(time, 0.3)}, np.arange(12) * PERIOD, 4)


def test_too_few_instants_fail():
    time = np.arange(0, 8 * PERIOD, STEP)
    with pytest.raises(spectrum.RecordError):
        transient.reference_error(time, {"vcmi": np.full_like(time, 0.3)}, np.arange(4) * PERIOD, 4)
