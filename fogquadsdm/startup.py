"""Start-up time of the bias reference from the traces of the bias bench."""

import os
import sys
from pathlib import Path

import numpy as np

from fogquadsdm.spectrum import RecordError, read_record

# Start-up runs from the instant the supply or EN passes 99% of its final
# level until every output has last entered a 5% band around its own final
# value, the mean of the last 2 us.
TRACES = "startup.txt"
BAND = 0.05
REFERENCE_TOLERANCE = 0.10
REFERENCE_RANGE = (5e-6, 20e-6)
HOLD = 2e-6
STEADY = 0.01
ENABLED = 0.99
FAILED_US = 1000.0

# run name and the trace that enables it (supply ramp or EN)
RUNS = {"fast": "supply_fast", "slow": "supply_slow", "toggle": "enable"}
OUTPUTS = ("1i", "1q", "2i", "2q")
VOLTAGES = {"vcmi_v": "reference_vcmi", "vrefh_v": "reference_vrefh", "vcmc_v": "reference_vcmc"}

# The common-mode references count as started once all three stay within
# 0.1% of their final levels, from a power-up in which supply, VREF and EN
# ramp together.
POWERUP = "supply_powerup"
REFERENCES = ("vcmi", "vrefh", "vcmc")
REFERENCE_BAND = 0.001
COLUMNS = (["time", *RUNS.values(), POWERUP, *(f"powerup_{name}" for name in REFERENCES),
            *VOLTAGES.values(), "reference_supply_current"]
           + [f"{run}_{output}" for run in (*RUNS, "reference") for output in OUTPUTS])


class StartupError(ValueError):
    """A trace that does not show a working start-up."""


def enable_instant(time, control, hold=HOLD):
    """Time at which the control trace last rises through 99% of its final level."""
    level = ENABLED * control[-1]
    if not control[-1] > 0:
        raise StartupError("the enabling trace ends at or below zero")

    # a run cut short in the middle of a ramp would otherwise count as enabled
    window = time >= time[-1] - hold
    if np.max(np.abs(control[window] - control[-1])) > STEADY * control[-1]:
        raise StartupError("the enabling trace still moves at the end")
    above = control >= level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if not rises.size:
        raise StartupError("the enabling trace never rises")
    index = rises[-1]
    fraction = (level - control[index]) / (control[index + 1] - control[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def final_value(time, trace, hold=HOLD):
    """Mean of the trace over its last hold seconds."""
    window = time >= time[-1] - hold
    if np.count_nonzero(window) < 2:
        raise StartupError(f"fewer than two samples in the last {hold * 1e6:g} us")
    return float(np.mean(trace[window]))


def settle_time(time, trace, start, final, band=BAND, hold=HOLD):
    """Seconds from start until a current or voltage last enters the band around final.

    A trace that leaves the band inside the hold window, or moves there by
    more than 1% of final, has not settled.
    """
    if not final > 0:
        raise StartupError(f"final level {final:.3g} is not positive")
    window = time >= time[-1] - hold
    if np.max(np.abs(trace[window] - final)) > STEADY * final:
        raise StartupError("the trace still moves at the end")
    edge = band * final
    outside = np.flatnonzero((np.abs(trace - final) > edge) & (time >= start))
    if not outside.size:
        return 0.0
    index = outside[-1]
    if index + 1 >= time.size or time[index + 1] > time[-1] - hold:
        raise StartupError("the trace does not settle before its end")

    # interpolate to the band edge on the side the trace comes from
    level = final + edge if trace[index] > final else final - edge
    fraction = (trace[index] - level) / (trace[index] - trace[index + 1])
    settled = time[index] + fraction * (time[index + 1] - time[index])
    return float(max(settled - start, 0.0))


def off_current(time, current, control):
    """Current just before the last rise of the enabling trace, taken while it is below 10%."""
    start = enable_instant(time, control)
    low = np.flatnonzero((control < 0.1 * control[-1]) & (time < start))
    if not low.size:
        raise StartupError("the enabling trace is never low")
    return float(current[low[-1]])


def measure(record):
    """Figures of one bench run and the reasons for any failing run.

    A run that fails gets FAILED_US as its start-up time, so the worst of
    the runs fails too.
    """
    time = record["time"]
    if time.size < 10 or np.any(np.diff(time) < 0):
        raise StartupError("the time column is short or not in order")

    references = {output: final_value(time, record[f"reference_{output}"]) for output in OUTPUTS}
    low, high = REFERENCE_RANGE
    for output, reference in references.items():
        if not low <= reference <= high:
            raise StartupError(f"reference output {output} ends at {reference * 1e6:.3g} uA, "
                               f"outside {low * 1e6:g} to {high * 1e6:g} uA")

    figures = {}
    problems = []
    worst_error = 0.0
    for run, control in RUNS.items():
        try:
            start = enable_instant(time, record[control])
            if time[-1] - start < 2 * HOLD:
                raise StartupError("the trace ends too soon after enabling")
            times = []
            for output in OUTPUTS:
                current = record[f"{run}_{output}"]
                final = final_value(time, current)
                error = abs(final / references[output] - 1)
                worst_error = max(worst_error, error)
                if error > REFERENCE_TOLERANCE:
                    raise StartupError(f"output {output} ends at {final * 1e6:.3g} uA against "
                                       f"{references[output] * 1e6:.3g} uA from the reference")
                times.append(settle_time(time, current, start, final))
            figures[f"start_{run}_us"] = max(times) * 1e6
        except StartupError as error:
            figures[f"start_{run}_us"] = FAILED_US
            problems.append(f"{run}: {error}")

    figures["start_us"] = max(figures[f"start_{run}_us"] for run in RUNS)
    try:
        start = enable_instant(time, record[POWERUP])
        times = {name: settle_time(time, record[f"powerup_{name}"], start,
                                   final_value(time, record[f"powerup_{name}"]), band=REFERENCE_BAND)
                 for name in REFERENCES}
        for name, seconds in times.items():
            figures[f"reference_start_{name}_us"] = seconds * 1e6
        figures["reference_start_us"] = max(times.values()) * 1e6
    except StartupError as error:
        figures["reference_start_us"] = FAILED_US
        problems.append(f"power-up: {error}")
    figures["final_error_pct"] = worst_error * 100
    figures["reference_ua"] = float(np.mean(list(references.values()))) * 1e6
    figures["supply_ua"] = final_value(time, record["reference_supply_current"]) * 1e6
    try:
        figures["off_na"] = max(abs(off_current(time, record[f"toggle_{output}"], record["enable"]))
                                for output in OUTPUTS) * 1e9
    except StartupError as error:
        problems.append(f"toggle: {error}")
    for name, column in VOLTAGES.items():
        figures[name] = final_value(time, record[column])
    return figures, problems


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = read_record(folder / TRACES, COLUMNS, minimum=10)
        figures, problems = measure(record)
    except (RecordError, StartupError) as error:
        print(f"start_us = {FAILED_US:g}")
        print(f"reference_start_us = {FAILED_US:g}")
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"startup: {problem}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
