"""Cost of a transient run in counts that machine load cannot move: Newton iterations, time points, MOSFETs."""

import re

from fogquadsdm.spectrum import RecordError

WHOLE = r"([0-9]+)"
REAL = r"([0-9.eE+-]+)"
RUSAGE = {
    "newton_iterations": ("Total iterations", WHOLE),
    "time_points": ("Transient timepoints", WHOLE),
    "transient_cpu_s": ("Transient analysis time", REAL),
}

# The kit wraps each PSP device in a subcircuit, so every MOSFET of the
# expanded listing is an instance line "n.<path>.nsg13_lv_nmos ..." (or pmos,
# hv, and so on).
MOSFET_LINE = re.compile(r"^\s*(?:\d+\s*:\s*)?n\.\S*\.nsg13_(?:lv|hv)_[np]mos\s", re.IGNORECASE)


def rusage_figures(log_text):
    """Iterations, time points and CPU time of the last transient from ngspice's rusage lines."""
    figures = {}
    for name, (label, number) in RUSAGE.items():
        matches = re.findall(rf"^{label}\s*=\s*{number}\s*$", log_text, re.MULTILINE)
        if not matches:
            raise RecordError(f"the run log has no '{label}' line")
        value = matches[-1]
        figures[name] = float(value) if name.endswith("_s") else int(value)
    return figures


def count_mosfets(listing_text):
    """MOSFETs in an expanded ngspice listing ('listing e')."""
    count = sum(1 for line in listing_text.splitlines() if MOSFET_LINE.match(line))
    if not count:
        raise RecordError("the listing holds no MOSFET")
    return count


def per_clock(figures, clocks):
    if clocks <= 0:
        raise RecordError("a run needs at least one clock")
    return {
        "iterations_per_clock": figures["newton_iterations"] / clocks,
        "points_per_clock": figures["time_points"] / clocks,
    }
