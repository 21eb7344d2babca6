"""Clock edges, reference error and comparator output changes in reset, from transient records."""

import numpy as np

from fogquadsdm.spectrum import RecordError


def crossings(time, wave, level, direction):
    """Instants at which wave crosses level, rising or falling, by linear interpolation."""
    above = np.asarray(wave) > level
    if direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    elif direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        raise ValueError(f"direction must be rise or fall, not {direction}")
    fraction = (wave[index] - level) / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, wave, level):
    return crossings(time, wave, level, "fall")


def evaluation_windows(time, clock_bar, level):
    """Spans in which the comparators evaluate, from CMPB falling to CMPB rising.

    A window still open at the end of the record closes there.
    """
    starts = crossings(time, clock_bar, level, "fall")
    ends = crossings(time, clock_bar, level, "rise")
    windows = []
    for start in starts:
        later = ends[ends > start]
        windows.append((start, later[0] if later.size else time[-1]))
    return windows


def reset_flips(time, outputs, clock_bar, level, begin, end):
    """Output changes between begin and end that fall outside every evaluation window.

    Returns the count of rising and of falling changes, summed over outputs,
    and the (name, instant, direction) of each.
    """
    if not time[0] <= begin < end <= time[-1]:
        raise RecordError(f"the span {begin:.4g} to {end:.4g} s is not inside the record")
    windows = evaluation_windows(time, clock_bar, level)
    if not any(begin <= start <= end for start, _ in windows):
        raise RecordError("no evaluation window inside the span")
    counts = {"rise": 0, "fall": 0}
    events = []
    for name, wave in outputs.items():
        for direction in counts:
            for instant in crossings(time, wave, level, direction):
                if begin <= instant <= end and not any(start <= instant <= stop for start, stop in windows):
                    counts[direction] += 1
                    events.append((name, float(instant), direction))
    return counts["rise"], counts["fall"], sorted(events, key=lambda event: event[1])


def reference_error(time, traces, instants, final_count):
    """Largest deviation of each reference at the sampling instants from its final level.

    The final level is the mean of the last final_count samples, so a
    reference that drifts over the record shows its drift, while ripple that
    repeats every clock at the sampling phase does not count.
    """
    instants = np.asarray(instants)
    if final_count < 1 or instants.size <= final_count:
        raise RecordError(f"{instants.size} sampling instants leave no span before the last {final_count}")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise RecordError("sampling instants outside the record")
    errors = {}
    for name, wave in traces.items():
        samples = np.interp(instants, time, wave)
        final = np.mean(samples[-final_count:])
        errors[name] = float(np.max(np.abs(samples - final)))
    return errors
