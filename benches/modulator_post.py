"""Spectrum, overload and cost figures of the whole-modulator run."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from fogquadsdm import model, modelbench, runcost, spectrum, transient  # noqa: E402

WARMUP = 24
RECORD = 256
TONE_BIN = 65
PERIOD = 62.5e-9
# DOUT is registered at the next P1 rising edge, about 34 ns after the decision,
# so it is read just before the following decision.
READ_DELAY = 55e-9
# references settled: their final level is their mean over the last 64 clocks
FINAL_CLOCKS = 64
REFERENCES = ("vcmi", "vrefh", "vcmc")
COMPARATORS = [f"c{path}{index}" for path in "iq" for index in range(7)]


def sample(time, wave, at):
    return np.interp(at, time, wave)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    columns = ["time", "v(clk)", "v(xdut.p1e)", "v(xdut.cmpb)"]
    columns += [f"v(xdut.{name})" for name in REFERENCES + tuple(COMPARATORS)]
    columns += [f"v(dout{path}{bit})" for path in "iq" for bit in range(3)]
    columns += [f"v(xdut.{node}{path}{side})" for node in ("add1", "add4", "add7", "s1") for path in "iq" for side in "pn"]
    record = spectrum.read_record(os.path.join(folder, "modulator.txt"), columns, minimum=1000)
    time = record["time"]
    vdd = float(np.max(record["v(clk)"]))
    threshold = vdd / 2

    decisions = transient.falling_edges(time, record["v(xdut.p1e)"], threshold)
    decisions = decisions[WARMUP:WARMUP + RECORD]
    if len(decisions) < RECORD:
        raise SystemExit(f"only {len(decisions)} decisions after warm-up, {RECORD} needed")
    read_times = decisions + READ_DELAY
    if read_times[-1] > time[-1]:
        raise SystemExit("the run ends before the last code is registered")

    codes = {}
    for path in ("i", "q"):
        bits = [sample(time, record[f"v(dout{path}{bit})"], read_times) > threshold for bit in range(3)]
        codes[path] = bits[0] * 1 + bits[1] * 2 + bits[2] * 4

    # Quantizer input in full-scale units. Comparator j sees g (V - (2j - 8)/7),
    # so comparators 1 and 7 give the scale g and comparator 4 gives V.
    before = decisions - 0.1e-9
    quantizer_input = {}
    for path in ("i", "q"):
        seen = {}
        for comparator in (1, 4, 7):
            seen[comparator] = sample(time, record[f"v(xdut.add{comparator}{path}p)"]
                                      - record[f"v(xdut.add{comparator}{path}n)"], before)
        scale = (seen[1] - seen[7]) / (12 / 7)
        quantizer_input[path] = seen[4] / scale

    # summing-node common mode in the middle of each transfer phase
    transfer = decisions + 25e-9
    shift = 0.0
    for path in ("i", "q"):
        common = sample(time, (record[f"v(xdut.s1{path}p)"] + record[f"v(xdut.s1{path}n)"]) / 2
                        - record["v(xdut.vcmi)"], transfer)
        shift = max(shift, float(np.max(np.abs(common))))

    # comparator outputs that change while the comparators are in reset
    rises, falls, flips = transient.reset_flips(
        time, {name: record[f"v(xdut.{name})"] for name in COMPARATORS}, record["v(xdut.cmpb)"], threshold,
        decisions[0] - 1e-9, read_times[-1])
    for name, instant, direction in flips:
        print(f"reset flip: {name} {direction} at {instant * 1e9:.2f} ns", file=sys.stderr)

    # references at the decisions, against their own final levels
    errors = transient.reference_error(time, {name: record[f"v(xdut.{name})"] for name in REFERENCES},
                                       decisions, FINAL_CLOCKS)

    figures = spectrum.measure_codes(codes["i"], codes["q"], TONE_BIN)
    figures["reset_flips"] = rises + falls
    figures["reset_flips_rising"] = rises
    figures["reset_flips_falling"] = falls
    for name, error in errors.items():
        figures[f"{name}_error_mv"] = error * 1e3
    figures["reference_error_mv"] = max(errors.values()) * 1e3
    figures["summing_cm_shift_mv"] = shift * 1e3
    figures["overload_count"] = spectrum.overload_count(quantizer_input["i"]) + spectrum.overload_count(quantizer_input["q"])
    figures["quantizer_peak"] = float(max(np.max(np.abs(quantizer_input["i"])), np.max(np.abs(quantizer_input["q"]))))

    # cost of the whole run, warm-up included, over the clocks it simulates
    with open(os.path.join(folder, "run.log")) as log:
        cost = runcost.rusage_figures(log.read())
    figures.update(runcost.per_clock(cost, WARMUP + RECORD))
    figures["transient_cpu_minutes"] = cost["transient_cpu_s"] / 60
    listing = os.path.join(folder, "listing.txt")
    with open(listing) as expanded:
        figures["mosfets"] = runcost.count_mosfets(expanded.read())

    np.savetxt(os.path.join(folder, "codes.txt"), np.column_stack([codes["i"], codes["q"]]), fmt="%d",
               header="douti doutq")

    # The model at the same corner with the same stimulus and trim code (0),
    # its OTA and DAC units from block runs on this run's own netlist
    parameters = modelbench.modulator_parameters(folder)
    checked = model.check_parameters(modelbench.model_fields(parameters, model.FIELDS | model.OPTIONAL), "block runs")
    reference = model.agreement(checked, 0, os.path.join(folder, "model"))
    figures["model_signal_dbfs"] = reference["signal_dbfs"]
    figures["model_sndr_db"] = reference["sndr_db"]
    figures["fundamental_error_db"] = abs(figures["signal_dbfs"] - reference["signal_dbfs"])

    os.remove(listing)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
