"""Bias start-up measurement against synthetic traces with known answers."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))  # the package runs from the source tree

from fogquadsdm import startup  # noqa: E402

STEP = 5e-9
END = 20e-6
VDD = 1.2
FINAL = 10e-6
TAU = 0.4e-6
LN20 = np.log(20)

# Enabling instants at 99% of VDD on the synthetic controls below
FAST_START = 1e-6 + 0.99 * 1e-6
SLOW_START = 1e-6 + 0.99 * 10e-6
TOGGLE_START = 6e-6 + 0.99 * 0.1e-6
POWERUP_START = 1e-6 + 0.99 * 10e-9
LN1000 = np.log(1000)
REFERENCE_LEVELS = {"vcmi": 0.3, "vrefh": 0.3, "vcmc": 0.35}


def ramp(time, begin, length, high=VDD):
    return high * np.clip((time - begin) / length, 0, 1)


def approach(time, start, tau, final=FINAL):
    """Zero before start, then an exponential approach to final."""
    return np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)


def record(fast_tau=TAU, slow_tau=TAU, toggle_tau=TAU, reference_tau=80e-9, **replace):
    time = np.arange(0, END + STEP / 2, STEP)
    enable = VDD - ramp(time, 1e-6, 0.1e-6) + ramp(time, 6e-6, 0.1e-6)
    columns = {
        "time": time,
        "supply_fast": ramp(time, 1e-6, 1e-6),
        "supply_slow": ramp(time, 1e-6, 10e-6),
        "enable": enable,
        "reference_vcmi": np.full_like(time, 0.3),
        "reference_vrefh": np.full_like(time, 0.3),
        "reference_vcmc": np.full_like(time, 0.35),
        "reference_supply_current": np.full_like(time, 24e-6),
        "supply_powerup": ramp(time, 1e-6, 10e-9),
    }
    for name, level in REFERENCE_LEVELS.items():
        columns[f"powerup_{name}"] = approach(time, POWERUP_START, reference_tau, final=level)
    for output in startup.OUTPUTS:
        columns[f"fast_{output}"] = approach(time, FAST_START, fast_tau)
        columns[f"slow_{output}"] = approach(time, SLOW_START, slow_tau)
        # running before EN falls, 5 nA of leakage while it is low
        toggle = approach(time, TOGGLE_START, toggle_tau)
        toggle[time < 1e-6] = FINAL
        toggle[(time >= 1e-6) & (time <= TOGGLE_START)] = 5e-9
        columns[f"toggle_{output}"] = toggle
        columns[f"reference_{output}"] = np.where(time < 2e-6, 3.5 * FINAL, FINAL)
    columns.update(replace)
    return columns


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.9e")


def run(folder):
    return subprocess.run([sys.executable, "-m", "fogquadsdm.startup"], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


# single traces

def test_exponential_approach_settles_at_tau_ln_20():
    time = np.arange(0, END, STEP)
    current = approach(time, 2e-6, TAU)
    assert startup.settle_time(time, current, 2e-6, FINAL) == pytest.approx(TAU * LN20, rel=1e-3)


def test_overshoot_settles_from_above():
    time = np.arange(0, END, STEP)
    current = np.where(time > 2e-6, FINAL * (1 + 0.5 * np.exp(-(time - 2e-6) / TAU)), 0.0)
    assert startup.settle_time(time, current, 2e-6, FINAL) == pytest.approx(TAU * np.log(10), rel=1e-3)


def test_current_settled_before_enable_gives_zero():
    time = np.arange(0, END, STEP)
    assert startup.settle_time(time, np.full_like(time, FINAL), 2e-6, FINAL) == 0.0


def test_enable_is_the_last_rising_edge():
    columns = record()
    instant = startup.enable_instant(columns["time"], columns["enable"])
    assert instant == pytest.approx(TOGGLE_START, abs=1e-12)


def test_ramp_enables_at_99_percent():
    columns = record()
    assert startup.enable_instant(columns["time"], columns["supply_fast"]) == pytest.approx(FAST_START, abs=1e-12)


def test_control_that_never_rises_fails():
    time = np.arange(0, END, STEP)
    with pytest.raises(startup.StartupError):
        startup.enable_instant(time, np.full_like(time, VDD))


# whole records

def test_known_start_times():
    result, problems = startup.measure(record(fast_tau=0.3e-6, slow_tau=0.2e-6, toggle_tau=0.5e-6))
    assert not problems
    assert result["start_fast_us"] == pytest.approx(0.3 * LN20, rel=1e-3)
    assert result["start_slow_us"] == pytest.approx(0.2 * LN20, rel=1e-3)
    assert result["start_toggle_us"] == pytest.approx(0.5 * LN20, rel=1e-3)
    assert result["start_us"] == pytest.approx(0.5 * LN20, rel=1e-3)
    assert result["reference_ua"] == pytest.approx(10.0, rel=1e-6)
    assert result["off_na"] == pytest.approx(5.0, rel=1e-6)
    assert result["vcmc_v"] == pytest.approx(0.35)


def test_known_reference_start():
    result, problems = startup.measure(record(reference_tau=0.1e-6))
    assert not problems
    assert result["reference_start_us"] == pytest.approx(0.1 * LN1000, rel=1e-3)
    assert result["reference_start_vcmc_us"] == pytest.approx(0.1 * LN1000, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.05e-6, 0.5e-6), (0.5e-6, 0.05e-6)])
def test_slowest_reference_is_taken_in_either_order(first, second):
    time = record()["time"]
    columns = record(powerup_vcmi=approach(time, POWERUP_START, first, final=0.3),
                     powerup_vcmc=approach(time, POWERUP_START, second, final=0.35))
    result, _ = startup.measure(columns)
    assert result["reference_start_us"] == pytest.approx(0.5 * LN1000, rel=1e-3)


def test_open_divider_fails_the_reference_start():
    time = record()["time"]
    result, problems = startup.measure(record(powerup_vrefh=np.zeros_like(time)))
    assert result["reference_start_us"] == startup.FAILED_US
    assert problems


def test_reference_still_rising_at_the_end_fails():
    # ten times the decoupling: a time constant of 8 us in a 20 us trace
    time = record()["time"]
    result, _ = startup.measure(record(powerup_vcmi=approach(time, POWERUP_START, 8e-6, final=0.3)))
    assert result["reference_start_us"] == startup.FAILED_US


@pytest.mark.parametrize("fast_tau, toggle_tau", [(0.2e-6, 0.6e-6), (0.6e-6, 0.2e-6)])
def test_worst_run_is_taken_in_either_order(fast_tau, toggle_tau):
    result, _ = startup.measure(record(fast_tau=fast_tau, toggle_tau=toggle_tau))
    assert result["start_us"] == pytest.approx(0.6 * LN20, rel=1e-3)


def test_worst_output_is_taken():
    columns = record()
    time = columns["time"]
    columns["toggle_2q"] = approach(time, TOGGLE_START, 2 * TAU)
    result, _ = startup.measure(columns)
    assert result["start_toggle_us"] == pytest.approx(2 * 0.4 * LN20, rel=1e-3)


def test_flat_zero_run_fails():
    time = record()["time"]
    zero = {f"slow_{output}": np.zeros_like(time) for output in startup.OUTPUTS}
    result, problems = startup.measure(record(**zero))
    assert result["start_slow_us"] == startup.FAILED_US
    assert result["start_us"] == startup.FAILED_US
    assert problems


def test_run_in_a_wrong_state_fails():
    time = record()["time"]
    low = {f"fast_{output}": approach(time, FAST_START, TAU, final=0.8 * FINAL) for output in startup.OUTPUTS}
    result, _ = startup.measure(record(**low))
    assert result["start_fast_us"] == startup.FAILED_US
    assert result["final_error_pct"] == pytest.approx(20.0, rel=1e-3)


def test_reversed_current_fails():
    columns = record()
    columns["toggle_1i"] = -columns["toggle_1i"]
    result, _ = startup.measure(columns)
    assert result["start_us"] == startup.FAILED_US


def test_current_that_never_settles_fails():
    time = record()["time"]
    ringing = approach(time, TOGGLE_START, TAU) * (1 + 0.2 * np.sin(2 * np.pi * time / 1e-6))
    result, _ = startup.measure(record(toggle_1q=ringing))
    assert result["start_toggle_us"] == startup.FAILED_US


def test_current_still_drifting_at_the_end_fails():
    time = record()["time"]
    drifting = FINAL * (0.5 + 0.5 * time / time[-1])
    result, _ = startup.measure(record(slow_2i=drifting))
    assert result["start_slow_us"] == startup.FAILED_US


def test_record_cut_short_during_a_ramp_fails():
    columns = record()
    cut = columns["time"] <= 8e-6
    result, _ = startup.measure({name: trace[cut] for name, trace in columns.items()})
    assert result["start_slow_us"] == startup.FAILED_US


def test_dead_reference_fails():
    time = record()["time"]
    dead = {f"reference_{output}": np.zeros_like(time) for output in startup.OUTPUTS}
    with pytest.raises(startup.StartupError):
        startup.measure(record(**dead))


# the post script on files

FAILED_FIGURES = {"start_us": startup.FAILED_US, "reference_start_us": startup.FAILED_US}


def test_post_script_prints_the_figures(tmp_path):
    write(tmp_path / startup.TRACES, record(toggle_tau=0.5e-6))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["start_us"] == pytest.approx(0.5 * LN20, rel=1e-3)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == FAILED_FIGURES


def test_garbled_file_fails(tmp_path):
    path = tmp_path / startup.TRACES
    write(path, record())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == FAILED_FIGURES


def test_file_without_a_run_fails(tmp_path):
    columns = record()
    del columns["toggle_2q"]
    write(tmp_path / startup.TRACES, columns)
    result = run(tmp_path)
    assert figures(result.stdout) == FAILED_FIGURES
