"""Model bench: block runs at one corner and sample, then the behavioural model.

Run by signoff as a command bench (benches that include $SIGNOFF_HEADER and
$SIGNOFF_NETLIST). Every block figure below comes from ngspice at the run's
corner and mismatch sample; the model then searches the trim code and
measures the record.

| parameter            | block run                                        |
|----------------------|--------------------------------------------------|
| ota_gain_db, beta    | benches/ota.sp, OTA gain and DC loop gain, nominal devices |
| settling_residual    | estimate exp(-2 pi f_c t) from the ota crossover |
| comparator_offset    | fourteen comparators, bisection on each          |
| dac1, dac2           | benches/model/units.sp, charge of each unit pair |
| trim_step            | benches/model/units.sp, codes +31 and -31        |
| input_gain           | benches/model/units.sp, input branch against the DACs |
| hd3_dbc              | benches/distortion.sp's network, bench references |
| noise_rms            | kT/C of the sampling phase plus .noise of the ota bench's circuit |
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
COMPARATORS = 14
BISECTION_STEPS = 9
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


def offset_deck(count=COMPARATORS, steps=BISECTION_STEPS):
    """Offsets of count comparators at once, each from its own sum nodes, by bisection."""
    shared = """* supplies and references
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
venable en 0 {vdd}
xbias en vref ib1i ib1q ib2i ib2q vcmi vrefh vcmc vdd 0 bias
xload1i ib1i ib1i vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload1q ib1q ib1q vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload2i ib2i ib2i vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload2q ib2q ib2q vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* phases as in the comparator bench
vphase2 phase2_source 0 pulse({vdd} 0 30.5n 0.2n 0.2n 31n 62.5n)
rphase2 phase2_source phase2 50
vevaluate evaluate_source 0 pulse(0 {vdd} 53.5n 0.2n 0.2n 6.8n 62.5n)
revaluate evaluate_source evaluate 50
vunit unit 0 pulse(0 1 32n 0.3n 0.3n 29.8n 62.5n)
vhold hold 0 {vref}
vthreshold threshold 0 {vref/2}
"""
    unit = """
* comparator {j}
xclockn{j} clkb{j} evaluate 0 0 sg13_lv_nmos w=0.29u l=0.13u as=0.1p ad=0.1p ps=1.27u pd=1.27u
xclockp{j} clkb{j} evaluate vdd vdd sg13_lv_pmos w=0.71u l=0.13u as=0.24p ad=0.24p ps=2.1u pd=2.1u
cwire_clkb{j} clkb{j} 0 7f
vcenter{j} center{j} 0 0
bplatep{j} plate_p_source{j} 0 v = {{vref}} + 0.5 * v(center{j}) * v(unit)
bplaten{j} plate_n_source{j} 0 v = {{vref}} - 0.5 * v(center{j}) * v(unit)
rplatep{j} plate_p_source{j} plate_p{j} 2k
rplaten{j} plate_n_source{j} plate_n{j} 2k
xunitxp{j} sum_p{j} plate_p{j} cap_cmim w=5.77u l=5.77u
xunita1p{j} sum_p{j} hold cap_cmim w=5.77u l=5.77u
xunita2p{j} sum_p{j} hold cap_cmim w=5.77u l=5.77u
xunitbp{j} sum_p{j} hold cap_cmim w=5.77u l=5.77u
xunittp{j} sum_p{j} threshold cap_cmim w=4.05u l=4.05u
xresetp{j} sum_p{j} phase2 vcmc 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwire_sum_p{j} sum_p{j} 0 5f
xunitxn{j} sum_n{j} plate_n{j} cap_cmim w=5.77u l=5.77u
xunita1n{j} sum_n{j} hold cap_cmim w=5.77u l=5.77u
xunita2n{j} sum_n{j} hold cap_cmim w=5.77u l=5.77u
xunitbn{j} sum_n{j} hold cap_cmim w=5.77u l=5.77u
xunittn{j} sum_n{j} threshold cap_cmim w=4.05u l=4.05u
xresetn{j} sum_n{j} phase2 vcmc 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwire_sum_n{j} sum_n{j} 0 5f
xdut{j} sum_p{j} sum_n{j} clkb{j} out{j} vdd 0 comparator
xlogicn{j} logic_in{j} out{j} 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xlogicp{j} logic_in{j} out{j} vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
cwire_out{j} out{j} 0 5f
"""
    lines = [shared]
    lines += [unit.format(j=j) for j in range(count)]

    # Bisection on every comparator at once: each trial is one clock from
    # rest, read at the end of evaluation, as in the comparator bench.
    control = [".control", "set num_threads=1",
               "save v(vdd) v(vref) " + " ".join(f"v(out{j})" for j in range(count))]
    control += [f"set low{j} = -0.1001\nset high{j} = 0.0999" for j in range(count)]
    control.append(f"repeat {steps}")
    for j in range(count):
        control.append(f"  let middle_vector = ($low{j} + $high{j}) / 2\n  set middle{j} = \"$&middle_vector\"\n"
                       f"  alter vcenter{j} dc = $middle{j}")
    control.append("  tran 0.1n 61n\n  let half = v(vdd)[0] / 2")
    for j in range(count):
        control.append(f"  let level = -1\n  meas tran level find v(out{j}) at=60.3n\n"
                       f"  if level > half\n    set high{j} = $middle{j}\n  else\n    set low{j} = $middle{j}\n  end")
    control.append("end")
    control.append("let lsb = 2 * v(vref)[0] / 7")
    for j in range(count):
        control.append(f"let trip = ($low{j} + $high{j}) / 2\nlet offset_lsb = 1000\n"
                       f"if abs(trip) < 0.099\n  let offset_lsb = trip / lsb\nend\n"
                       f"echo \"offset_lsb_{j} = $&offset_lsb\"")
    control += [".endc", ".end"]
    return "\n".join(lines) + "\n" + "\n".join(control) + "\n"


def noise_deck():
    """The ota bench's circuit, held in the transfer phase, under .noise.

    Its output noise is that of the first integrator's OTA and switches
    while the charge transfers, integrated from 100 kHz to 10 GHz. ngspice
    has no periodic noise analysis, so this is an estimate.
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


def offset_parameters(figures):
    offsets = need(figures, [f"offset_lsb_{j}" for j in range(COMPARATORS)], "offsets")
    if max(abs(value) for value in offsets) >= 1000:
        raise BenchError("offsets: a bisection ran into the end of its range")
    # one LSB is 2/7 of full scale; comparators 0-6 serve I, 7-13 Q
    scaled = [value * 2 / LEVELS for value in offsets]
    return {"comparator_offset": {"i": scaled[:LEVELS], "q": scaled[LEVELS:]},
            "comparator_offset_lsb": offsets}


def noise_parameters(transfer_uv, temperature_c, vref):
    # kT/C of every branch in the sampling phase, differential and referred to
    # the input through Cs; the transfer phase comes from .noise (an estimate)
    kelvin = temperature_c + 273.15
    sampled = 2 * BOLTZMANN * kelvin * BRANCHES / CS ** 2
    total = sampled + (transfer_uv * 1e-6) ** 2
    rms = math.sqrt(total) / vref
    return {"noise_rms": {"i": rms, "q": rms}, "noise_sampled_uv": math.sqrt(sampled) * 1e6,
            "noise_transfer_uv": transfer_uv}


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


def block_parameters(folder, header, netlist, temperature_c, vref):
    nominal = nominal_header(header, folder)
    decks = {
        "ota": (deck_body(BENCHES / "ota.sp"), nominal),
        "units": (deck_body(BENCHES / "model" / "units.sp"), header),
        "offsets": (offset_deck(), header),
        "noise": (noise_deck(), nominal),
        "distortion": (distortion_deck(), header),
    }

    # The five decks are independent, one ngspice thread each, and run side by
    # side, so that a run that signoff gives one slot (a fault's reruns) takes
    # the time of its longest deck.
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = {name: pool.submit(run_spice, name, body, folder, deck_header, netlist)
                for name, (body, deck_header) in decks.items()}
        figures = {name: run.result()[0] for name, run in runs.items()}

    parameters = {}
    parameters.update(ota_parameters(figures["ota"]))
    parameters.update(unit_parameters(figures["units"]))
    parameters.update(offset_parameters(figures["offsets"]))
    (transfer_uv,) = need(figures["noise"], ["transfer_noise_uv"], "noise")
    parameters.update(noise_parameters(transfer_uv, temperature_c, vref))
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
    offsets = parameters["comparator_offset_lsb"]
    print(f"comparator_offset_rms_lsb = {math.sqrt(sum(value * value for value in offsets) / len(offsets)):.6g}")
    print(f"dac_gain_mismatch_pct = {100 * (sum(parameters['dac2']) - sum(parameters['dac1'])) / 7:.6g}")
    print(f"trim_step_pct = {100 * parameters['trim_step']:.6g}")
    print(f"input_gain = {parameters['input_gain']:.6g}")
    print(f"hd3_dbc = {parameters['hd3_dbc']:.6g}")
    print(f"noise_sampled_uv = {parameters['noise_sampled_uv']:.6g}")
    print(f"noise_transfer_uv = {parameters['noise_transfer_uv']:.6g}")
    print(f"noise_rms_fs = {parameters['noise_rms']['i']:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def model_fields(parameters, fields):
    return {name: value for name, value in parameters.items() if name in fields}


if __name__ == "__main__":
    sys.exit(main())
