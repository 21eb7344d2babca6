"""Model bench: block runs at one corner and sample, then the behavioural model.

Run by signoff as a command bench (benches that include $SIGNOFF_HEADER and
$SIGNOFF_NETLIST). Every block figure below comes from ngspice at the run's
corner and mismatch sample; the model then searches the trim code and
measures the record.

| parameter            | block run                                        |
|----------------------|--------------------------------------------------|
| ota_gain_db, beta    | benches/ota.sp, OTA gain and DC loop gain, nominal devices |
| settling_residual    | estimate exp(-2 pi f_c t) from the ota crossover |
| comparator_offset    | benches/quantizer.sp, trip point of each comparator less its threshold |
| dac1, dac2           | benches/model/units.sp, charge of each unit pair |
| trim_step            | benches/model/units.sp, codes +31 and -31        |
| input_gain           | benches/model/units.sp, input branch against the DACs |
| hd3_dbc              | benches/distortion.sp's network, bench references |
| noise_rms            | kT/C of the sampling phase plus .noise of the ota bench's circuit in both phases |
"""

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

BOLTZMANN = 1.380649e-23
# first-stage branches on each summing node in the sampling phase (input,
# cross, damping and the DAC serving the path), from the integrator and core
CS = 1.05e-12
BRANCHES = 4 * 1.05e-12
# P2 is high for 31 ns; the last half nanosecond goes to its falling edge
TRANSFER_S = 30.5e-9
LEVELS = 7

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(Error\b|ERROR\b|.*simulation\(s\) aborted|.*[Tt]imestep too small|.*doAnalyses: )")


class BenchError(RuntimeError):
    """A block run that gave no usable figure."""


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def deck_body(path):
    """A bench deck without its title, model and cell includes."""
    lines = Path(path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines
                     if not re.match(r"^\s*\.(include|lib)\b", line, re.IGNORECASE)) + "\n"


def extracted_names(netlist_text, body):
    """Names inside the drawn core as the extracted netlist spells them.

    The extracted core is flat, so its OTA's nets are xota_NAME where the
    schematic has xota.NAME.
    """
    if "xota_cmfb" in netlist_text:
        body = re.sub(r"\b(xcore\w*)\.xota\.", r"\1.xota_", body)
    return body


def run_spice(name, body, folder, header, netlist):
    netlist_text = Path(netlist).read_text()
    deck = folder / f"{name}.sp"
    deck.write_text(f"model bench: {name}\n.include {header}\n.include {netlist}\n"
                    + extracted_names(netlist_text, body))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    failed = [line for line in text.splitlines() if FAILURE.match(line)]
    if result.returncode or failed:
        raise BenchError(f"{name}: ngspice failed ({(failed or ['exit ' + str(result.returncode)])[0].strip()}), see {log}")
    return parse_figures(text), text


def need(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{bench}: no figure {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise BenchError(f"{bench}: {', '.join(bad)} not finite")
    return [figures[name] for name in names]


def statements(text):
    """Deck lines joined with their '+' continuations."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += "\n" + line
        else:
            joined.append(line)
    return joined


def quantizer_deck(path):
    """One path of the quantizer bench, with bench references and a shorter search.

    The path's adder with its seven comparators, the clock generator and the
    path's pin samplers, as in the quantizer bench, so that the trip points
    carry the adder's own pull as well as the sample's mismatch. The other
    path's comparators stay on CMPB only as the gate load of their tails and
    reset switches, so that the comparators' clock edge is the loop's; the
    other path's adder and samplers are left off the other phases. VCMI and VCMC come from
    sources at the bias block's levels, so the run needs two warm-up clocks in
    place of sixteen, and five halving steps end each search within 0.02 LSB.
    The charge floor stays at the bench's 1e-15: at 1e-14 one fast sample
    stopped with "timestep too small" as a comparator decided, and under
    trapezoidal integration that floor moved trip points by up to 0.11 LSB.
    Trapezoidal integration in place of the header's gear takes 0.64 of the
    CPU time; each path stays one deck, since a comparator's trip point
    depends on the decisions before its search (design notes, CI stopped at
    its limit).
    """
    if path not in ("i", "q"):
        raise ValueError(f"path {path!r}: i or q")
    other = "q" if path == "i" else "i"
    body = deck_body(BENCHES / "quantizer.sp")
    outputs = " ".join(f"c{path}{j}" for j in range(1, LEVELS + 1))
    replaced = {
        "xbias en vref ib1i ib1q ib2i ib2q vcmi vrefh vcmc vdd 0 bias\n":
            "vcmi_source vcmi 0 {vref/2}\nvcmc_source vcmc 0 {vref*0.5836}\n",
        ".param nwarm=16 nstep=7 ": ".param nwarm=2 nstep=5 ",
        ".option chgtol=1e-15\n": ".option chgtol=1e-15 method=trap\n",
        "foreach output ci1 ci2 ci3 ci4 ci5 ci6 ci7 cq1 cq2 cq3 cq4 cq5 cq6 cq7\n": f"foreach output {outputs}\n",
    }
    for old, new in replaced.items():
        if old not in body:
            raise BenchError(f"quantizer bench: no line {old.strip()!r} to replace")
        body = body.replace(old, new)
    dropped = re.compile(rf"^(xload|xadd{other}|xcmp{other}\d|cc{other}\d|xsample{other}|xcs{other}|xtop{other}"
                         rf"|xshort{other}|bsign{other}|btrack{other}|ctrack{other}|bx{other}|rx{other}|save |wrdata )")
    kept = [statement for statement in statements(body) if not dropped.match(statement)]
    at = next(index for index, statement in enumerate(kept) if statement.startswith("tran "))
    kept.insert(at, f"save v(vdd) v(x{path}) " + " ".join(f"v({output})" for output in outputs.split()))
    loads = [f"* the {other.upper()} path's comparators as clock loads"]
    for j in range(1, LEVELS + 1):
        loads += [f"xtail{other}{j} vdd cmpb vdd vdd sg13_lv_pmos w=8u l=0.26u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u",
                  f"xreseta{other}{j} 0 cmpb 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u",
                  f"xresetb{other}{j} 0 cmpb 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u"]
    control = kept.index(".control")
    kept[control:control] = loads
    return "\n".join(kept) + "\n"


def noise_deck():
    """The ota bench's circuit under .noise, in the transfer and in the hold phase.

    The transfer-phase output noise is that of the first integrator's OTA
    and switches while the charge transfers. The hold-phase output noise is
    that of the first integrator held in P1 with its damping, cross and
    stage-2 loads, which its own damping capacitor and the other path's cross
    capacitor sample when P1 ends. Both are integrated from 100 kHz to
    10 GHz. ngspice has no periodic noise analysis, so these are estimates.
    """
    body = deck_body(BENCHES / "ota.sp")
    circuit = body[:body.index(".control")]
    return circuit + """.control
set num_threads=1
alter vinp ac = 1
op
noise v(u1p, u1n) vinp dec 20 100k 10g
setplot noise2
let transfer_noise_uv = 1e6*onoise_total
echo "transfer_noise_uv = $&transfer_noise_uv"
noise v(uhp, uhn) vinp dec 20 100k 10g
setplot noise4
let hold_noise_uv = 1e6*onoise_total
echo "hold_noise_uv = $&hold_noise_uv"
.endc
.end
"""


def distortion_deck():
    """The distortion bench's input network with bench references, 34 clocks in place of 48.

    VCMI and VCMC come from sources at the bias block's levels, so the run
    needs two warm-up clocks instead of sixteen, and it runs at the
    simulator's default tolerances. At tt this read -109.9 dBc where the
    distortion bench reads -107.9 dBc, both far under the quantization noise,
    in a fifth of the time.
    """
    body = deck_body(BENCHES / "distortion.sp")
    replaced = {
        "xbias en vref ib1i ib1q ib2i ib2q vcmi vrefh vcmc vdd 0 bias\n":
            "vcmi_source vcmi 0 {vref/2}\nvcmc_source vcmc 0 {vref*0.5836}\n",
        ".option reltol=1e-4 abstol=1e-13 vntol=1e-7\n": "",
        "let warmup = 16\n": "let warmup = 2\n",
        "tran 0.5n 3.02u 0 0.5n uic\n": "tran 0.5n 2.15u 0 0.5n uic\n",
    }
    for old, new in replaced.items():
        if old not in body:
            raise BenchError(f"distortion bench: no line {old.strip()!r} to replace")
        body = body.replace(old, new)
    return "".join(line + "\n" for line in body.splitlines() if not line.startswith("xload"))


def ota_parameters(figures):
    gain = need(figures, ["dc_gain_stage1_db", "dc_gain_stage2_db"], "ota")
    loop = need(figures, ["loop_gain_stage1_db", "loop_gain_stage2_db"], "ota")
    crossover = need(figures, ["crossover_stage1_mhz", "crossover_stage2_mhz"], "ota")
    if min(crossover) <= 0 or min(gain) <= 0:
        raise BenchError(f"ota: no crossover or gain ({crossover}, {gain})")
    beta = [10 ** ((loop_db - gain_db) / 20) for loop_db, gain_db in zip(loop, gain)]
    # Linear settling estimate: a residual of exp(-2 pi f_c t) after the transfer
    residual = [math.exp(-2 * math.pi * mhz * 1e6 * TRANSFER_S) for mhz in crossover]
    return {"ota_gain_db": gain, "beta": beta, "settling_residual": residual,
            "crossover_mhz": crossover}


def unit_parameters(figures):
    names = [f"dac{dac}_unit{unit}" for dac in (1, 2) for unit in range(LEVELS)]
    charges = need(figures, names + ["dac1_full", "dac2_full", "dac2_full_plus", "dac2_full_minus",
                                     "input_half_scale"], "units")
    units = charges[:2 * LEVELS]
    if min(units) <= 0:
        raise BenchError(f"units: a unit charge is not positive ({min(units)})")
    mean = sum(units) / len(units)
    full_1, full_2, plus, minus, input_half = charges[2 * LEVELS:]
    # Input charge for X = 1 over the DAC charge for Y = 1, the full code span
    # being Y = -1 to +1
    return {"dac1": [value / mean - 1 for value in units[:LEVELS]],
            "dac2": [value / mean - 1 for value in units[LEVELS:]],
            "trim_step": (plus - minus) / (62 * full_2),
            "input_gain": abs(input_half) / 0.5 / ((full_1 + full_2) / 4)}


def trip_parameters(figures):
    """Each comparator's offset in the model: its trip point less (2j - 8)/7, in full-scale units."""
    names = [f"trip_{path}{j}" for path in "iq" for j in range(1, LEVELS + 1)]
    trips = need(figures, names, "quantizer")
    if max(abs(value) for value in trips) >= 1000:
        raise BenchError("quantizer: a search ran into the end of its range")
    thresholds = [(2 * j - 8) / LEVELS for j in range(1, LEVELS + 1)] * 2
    offsets = [trip - threshold for trip, threshold in zip(trips, thresholds)]
    return {"comparator_offset": {"i": offsets[:LEVELS], "q": offsets[LEVELS:]},
            "trip_error_lsb": [offset * LEVELS / 2 for offset in offsets]}


def noise_parameters(transfer_uv, hold_uv, temperature_c, vref):
    # kT/C of every branch in the sampling phase, differential and referred to
    # the input through Cs; the transfer phase comes from .noise (an estimate).
    # The OTA's hold-phase output noise is sampled twice into each path, by
    # its own damping capacitor and by the other path's OTA through the cross
    # capacitor, both the size of Cs, so it enters 1:1 with two independent
    # samples.
    kelvin = temperature_c + 273.15
    sampled = 2 * BOLTZMANN * kelvin * BRANCHES / CS ** 2
    total = sampled + (transfer_uv * 1e-6) ** 2 + 2 * (hold_uv * 1e-6) ** 2
    rms = math.sqrt(total) / vref
    return {"noise_rms": {"i": rms, "q": rms}, "noise_sampled_uv": math.sqrt(sampled) * 1e6,
            "noise_transfer_uv": transfer_uv, "noise_hold_uv": hold_uv}


def distortion_figure(folder):
    record = folder / "distortion.txt"
    result = subprocess.run([sys.executable, "-m", "fogquadsdm.distortion", "--bin", "9", "--record", str(record)],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise BenchError(f"distortion: {result.stderr.strip() or 'measurement failed'}")
    (hd3,) = need(parse_figures(result.stdout), ["hd3_dbc"], "distortion")
    return hd3


def nominal_header(header, folder):
    """The run's header with the kit's nominal device sections in place of its mismatch ones.

    The ota bench holds the transfer phase with no DC feedback around the
    OTA, so with mismatch its offset drives the output into a rail and the
    gain reads 35 dB where it is 54. OTA gain, crossover and noise are
    therefore taken with nominal devices, and the sample's mismatch acts on
    the DAC units, the comparators and the input network.
    """
    lines = Path(header).read_text().splitlines()
    nominal = [re.sub(r"^(\s*\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", line, flags=re.IGNORECASE)
               for line in lines]
    path = Path(folder) / "header_nominal.spice"
    path.write_text("\n".join(nominal) + "\n")
    return str(path)


def q_path_header(header, folder):
    """The run's header with its mismatch seed moved by 1000, for the Q path's quantizer deck.

    The I and Q decks hold the same instances in the same order, so with one
    seed their comparators and adders would draw the same mismatch. A header
    without a seed (nominal devices) is used as it is.
    """
    text = Path(header).read_text()
    moved = re.sub(r"(\bseed\s*=\s*)(\d+)", lambda match: f"{match.group(1)}{int(match.group(2)) + 1000}",
                   text, flags=re.IGNORECASE)
    path = Path(folder) / "header_q.spice"
    path.write_text(moved)
    return str(path)


def block_parameters(folder, header, netlist, temperature_c, vref):
    nominal = nominal_header(header, folder)
    decks = {
        "ota": (deck_body(BENCHES / "ota.sp"), nominal),
        "units": (deck_body(BENCHES / "model" / "units.sp"), header),
        "quantizer_i": (quantizer_deck("i"), header),
        "quantizer_q": (quantizer_deck("q"), q_path_header(header, folder)),
        "noise": (noise_deck(), nominal),
        "distortion": (distortion_deck(), header),
    }

    # The six decks are independent, one ngspice thread each, and run side by
    # side, so that a run that signoff gives one slot (a fault's reruns) takes
    # the time of its longest deck.
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = {name: pool.submit(run_spice, name, body, folder, deck_header, netlist)
                for name, (body, deck_header) in decks.items()}
        figures = {name: run.result()[0] for name, run in runs.items()}

    parameters = {}
    parameters.update(ota_parameters(figures["ota"]))
    parameters.update(unit_parameters(figures["units"]))
    parameters.update(trip_parameters({**figures["quantizer_i"], **figures["quantizer_q"]}))
    transfer_uv, hold_uv = need(figures["noise"], ["transfer_noise_uv", "hold_noise_uv"], "noise")
    parameters.update(noise_parameters(transfer_uv, hold_uv, temperature_c, vref))
    parameters["hd3_dbc"] = distortion_figure(folder)
    return parameters


def modulator_parameters(folder):
    """Block parameters for the model beside a whole-modulator run, from its own deck.

    The run's deck starts with signoff's header (models, corner, options,
    temperature, parameters) up to its cell include, so the OTA and DAC unit
    runs use the corner and the extracted core of the transistor run. The
    transistor run has no mismatch and no noise, and its distortion is in its
    own record, so the model runs without offsets, noise or HD3 here.
    """
    folder = Path(folder)
    deck = (folder / "run.sp").read_text().splitlines()
    try:
        end = next(index for index, line in enumerate(deck) if re.match(r"^\s*\.include\s+cells\.spice\s*$", line))
    except StopIteration:
        raise BenchError(f"{folder / 'run.sp'}: no '.include cells.spice' line after the header") from None
    work = folder / "model_blocks"
    work.mkdir(exist_ok=True)
    header = work / "header.spice"
    header.write_text("\n".join(deck[1:end]) + "\n")
    netlist = str(folder / "cells.spice")

    parameters = {}
    figures, _ = run_spice("ota", deck_body(BENCHES / "ota.sp"), work, str(header), netlist)
    parameters.update(ota_parameters(figures))
    figures, _ = run_spice("units", deck_body(BENCHES / "model" / "units.sp"), work, str(header), netlist)
    parameters.update(unit_parameters(figures))
    parameters["comparator_offset"] = {"i": [0.0] * LEVELS, "q": [0.0] * LEVELS}
    parameters["noise_rms"] = {"i": 0.0, "q": 0.0}
    parameters["hd3_dbc"] = -1000.0
    parameters["seed"] = 0
    (work / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    return parameters


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this under signoff")
    return value


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        temperature = float(environment("SIGNOFF_TEMP"))
        vref = float(environment("SIGNOFF_VREF"))
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)

        parameters = block_parameters(folder, header, netlist, temperature, vref)
        parameters["seed"] = seed
        (folder / "blocks.json").write_text(json.dumps(parameters, indent=1) + "\n")

        from fogquadsdm import model
        checked = model.check_parameters(model_fields(parameters, model.FIELDS | model.OPTIONAL), "block runs")
        (folder / "parameters.json").write_text(json.dumps(checked, indent=1) + "\n")
        figures, _ = model.run_all(checked, folder / "model")
    except (BenchError, OSError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # block figures that the model took, for the datasheet
    for stage in (0, 1):
        print(f"ota_gain_stage{stage + 1}_db = {parameters['ota_gain_db'][stage]:.6g}")
        print(f"beta_stage{stage + 1} = {parameters['beta'][stage]:.6g}")
        print(f"settling_residual_stage{stage + 1} = {parameters['settling_residual'][stage]:.6g}")
    errors = parameters["trip_error_lsb"]
    print(f"trip_error_rms_lsb = {math.sqrt(sum(value * value for value in errors) / len(errors)):.6g}")
    print(f"trip_error_lsb = {max(abs(value) for value in errors):.6g}")
    print(f"dac_gain_mismatch_pct = {100 * (sum(parameters['dac2']) - sum(parameters['dac1'])) / 7:.6g}")
    print(f"trim_step_pct = {100 * parameters['trim_step']:.6g}")
    print(f"input_gain = {parameters['input_gain']:.6g}")
    print(f"hd3_dbc = {parameters['hd3_dbc']:.6g}")
    print(f"noise_sampled_uv = {parameters['noise_sampled_uv']:.6g}")
    print(f"noise_transfer_uv = {parameters['noise_transfer_uv']:.6g}")
    print(f"noise_hold_uv = {parameters['noise_hold_uv']:.6g}")
    print(f"noise_rms_fs = {parameters['noise_rms']['i']:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def model_fields(parameters, fields):
    return {name: value for name, value in parameters.items() if name in fields}


if __name__ == "__main__":
    sys.exit(main())
