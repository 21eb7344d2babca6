"""Behavioural model runs: stimulus, trim search by sign-sign LMS, and the error breakdown.

The parameter file is JSON with these fields, taken from the block runs at one corner:

| field | contents |
|---|---|
| ota_gain_db | loaded OTA DC gain of stage 1 and stage 2 (dB) |
| beta | feedback factor of stage 1 and stage 2 |
| settling_residual | fraction of each stage's step left at the end of the transfer |
| comparator_offset | {"i": [7], "q": [7]}, offsets of comparators 1 to 7 (full-scale units) |
| dac1, dac2 | relative error of each of the seven unit pairs |
| trim_step | DAC2 gain change per trim code (fraction) |
| hd3_dbc | third harmonic of the sampled input for a -6 dBFS tone (dBc) |
| noise_rms | {"i": x, "q": x}, input-referred noise per sample (full-scale units) |
| seed | seed of the noise |
| input_gain | optional: input charge over DAC charge for equal levels (default 1) |
| about | optional text, such as the runs the values come from |
"""

import argparse
import copy
import hashlib
import json
import math
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fogquadsdm import spectrum

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "model_tb.sv", ROOT / "model" / "fogquadsdm_model.sv")
COLUMNS = ("douti", "doutq", "vi", "vq", "dac_gain_i", "dac_gain_q", "dac_element_i", "dac_element_q")

# measured record
LENGTH = 8192
TONE_BIN = 2081
WARMUP = 64
AMPLITUDE = 0.5

# Trim search. Each block holds a whole number of tone periods, so that the
# tone's own term in the image estimate cancels exactly.
LMS_ITERATIONS = 48
LMS_BLOCK = 2048
LMS_TONE_BIN = 521
LMS_AVERAGED = 16
TRIM_LIMIT = 31

# agreement with the transistor bench
AGREEMENT_LENGTH = 256
AGREEMENT_WARMUP = 24
AGREEMENT_TONE_BIN = 65

FLOOR_DB = -150.0

# Far beyond double precision: the stage gain factor is exactly 1 and the cubic
# term vanishes below the last bit of the input.
IDEAL_GAIN_DB = 1000.0
IDEAL_HD3_DBC = -1000.0

PAIRS = ("ota_gain_db", "beta", "settling_residual")
DACS = ("dac1", "dac2")
FIELDS = {*PAIRS, *DACS, "comparator_offset", "trim_step", "hd3_dbc", "noise_rms", "seed"}
OPTIONAL = {"input_gain", "about"}


class ModelError(RuntimeError):
    """A parameter file, compile or run that the model cannot use."""


# parameter file

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} must be a finite number (got {value!r})")
    return float(value)


def _numbers(value, count, where):
    if not isinstance(value, list) or len(value) != count:
        raise ModelError(f"{where} must be a list of {count} numbers")
    return [_number(item, f"{where}[{index}]") for index, item in enumerate(value)]


def _paths(value, where, count=None):
    if not isinstance(value, dict) or set(value) != {"i", "q"}:
        raise ModelError(f"{where} must have exactly the keys i and q")
    if count is None:
        return {path: _number(value[path], f"{where}.{path}") for path in "iq"}
    return {path: _numbers(value[path], count, f"{where}.{path}") for path in "iq"}


def _within(values, low, high, where):
    for value in np.atleast_1d(values):
        if not low <= value <= high:
            raise ModelError(f"{where} = {value} lies outside {low} to {high}")


def check_parameters(data, source="parameters"):
    """Checked copy of a parameter set; raises ModelError on anything missing, extra or out of range."""
    if not isinstance(data, dict):
        raise ModelError(f"{source}: the parameter file must hold one JSON object")
    missing = sorted(FIELDS - set(data))
    extra = sorted(set(data) - FIELDS - OPTIONAL)
    if missing:
        raise ModelError(f"{source}: missing {', '.join(missing)}")
    if extra:
        raise ModelError(f"{source}: unknown field {', '.join(extra)}")

    checked = {name: _numbers(data[name], 2, f"{source}: {name}") for name in PAIRS}
    checked.update({name: _numbers(data[name], 7, f"{source}: {name}") for name in DACS})
    checked["comparator_offset"] = _paths(data["comparator_offset"], f"{source}: comparator_offset", 7)
    checked["noise_rms"] = _paths(data["noise_rms"], f"{source}: noise_rms")
    checked["trim_step"] = _number(data["trim_step"], f"{source}: trim_step")
    checked["hd3_dbc"] = _number(data["hd3_dbc"], f"{source}: hd3_dbc")
    checked["input_gain"] = _number(data.get("input_gain", 1.0), f"{source}: input_gain")
    seed = data["seed"]
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ModelError(f"{source}: seed must be a whole number from 0 (got {seed!r})")
    checked["seed"] = seed
    if "about" in data:
        checked["about"] = str(data["about"])

    _within(checked["ota_gain_db"], 0.1, IDEAL_GAIN_DB, f"{source}: ota_gain_db")
    _within(checked["beta"], 1e-3, 1.0, f"{source}: beta")
    _within(checked["settling_residual"], 0.0, 0.5, f"{source}: settling_residual")
    for path in "iq":
        _within(checked["comparator_offset"][path], -0.5, 0.5, f"{source}: comparator_offset.{path}")
        _within(checked["noise_rms"][path], 0.0, 0.1, f"{source}: noise_rms.{path}")
    for name in DACS:
        _within(checked[name], -0.2, 0.2, f"{source}: {name}")
    _within(checked["trim_step"], 1e-6, 0.01, f"{source}: trim_step")
    _within(checked["hd3_dbc"], IDEAL_HD3_DBC, -10.0, f"{source}: hd3_dbc")
    _within([checked["input_gain"]], 0.8, 1.2, f"{source}: input_gain")
    return checked


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not valid JSON ({error})") from None
    return check_parameters(data, str(path))


def ideal(parameters):
    """The same parameter set with every error and the noise removed."""
    clean = copy.deepcopy(parameters)
    clean["ota_gain_db"] = [IDEAL_GAIN_DB, IDEAL_GAIN_DB]
    clean["beta"] = [1.0, 1.0]
    clean["settling_residual"] = [0.0, 0.0]
    clean["comparator_offset"] = {"i": [0.0] * 7, "q": [0.0] * 7}
    clean["dac1"] = [0.0] * 7
    clean["dac2"] = [0.0] * 7
    clean["hd3_dbc"] = IDEAL_HD3_DBC
    clean["noise_rms"] = {"i": 0.0, "q": 0.0}
    clean["input_gain"] = 1.0
    return clean


def only(parameters, *names):
    """The ideal set with the named fields taken back from parameters."""
    chosen = ideal(parameters)
    for name in names:
        chosen[name] = copy.deepcopy(parameters[name])
    return chosen


def trim_bits(code):
    """TRIM[5:0] of a signed code: TRIM[5] the sign, TRIM[4:0] the magnitude."""
    if not -TRIM_LIMIT <= code <= TRIM_LIMIT:
        raise ModelError(f"trim code {code} lies outside -{TRIM_LIMIT} to {TRIM_LIMIT}")
    return (32 if code < 0 else 0) + abs(code)


def cubic_coefficient(hd3_dbc, amplitude=AMPLITUDE):
    """The model's own compressive cubic (see cubic_term in the model)."""
    ratio = 10 ** (hd3_dbc / 20)
    return -4 * ratio / (amplitude**2 * (1 + 3 * ratio))


# stimulus

def tone(length=LENGTH, tone_bin=TONE_BIN, warmup=WARMUP, amplitude=AMPLITUDE):
    """Complex tone on a bin of the record, phase zero at its first measured clock."""
    n = np.arange(-warmup, length)
    angle = 2 * np.pi * tone_bin * n / length
    return amplitude * np.cos(angle), amplitude * np.sin(angle)


def noise(parameters, count, rng):
    rms = parameters["noise_rms"]
    return rms["i"] * rng.standard_normal(count), rms["q"] * rng.standard_normal(count)


# model runs

class Model:
    """The compiled model in one work folder; compiled again only when its sources change."""

    def __init__(self, work, sources=SOURCES):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise ModelError(f"{tool} not found")
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        self.executable = self.work / "model.vvp"
        digest = hashlib.sha256()
        for source in sources:
            if not source.is_file():
                raise ModelError(f"{source}: missing model source")
            digest.update(source.read_bytes())
        stamp = self.work / "model.stamp"
        if self.executable.is_file() and stamp.is_file() and stamp.read_text() == digest.hexdigest():
            return
        command = ["iverilog", "-g2012", "-o", str(self.executable), *map(str, sources)]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or not self.executable.is_file():
            raise ModelError(f"the model does not compile:\n{result.stdout}{result.stderr}")
        stamp.write_text(digest.hexdigest())

    def run(self, parameters, xi, xq, trim_code=0, name="run"):
        """Codes, quantizer inputs and DAC error parts for every clock of the stimulus."""
        xi = np.asarray(xi, dtype=float)
        xq = np.asarray(xq, dtype=float)
        if xi.shape != xq.shape or xi.ndim != 1 or not xi.size:
            raise ModelError("the stimulus must be two records of equal length")
        trim_bits(trim_code)
        # Cs against the DAC's units scales the input as it reaches the loop
        gain = parameters.get("input_gain", 1.0)
        xi, xq = gain * xi, gain * xq
        parameter_file = self.work / f"{name}.parameters"
        stimulus_file = self.work / f"{name}.stimulus"
        codes_file = self.work / f"{name}.codes"
        parameter_file.write_text(parameter_text(parameters, trim_code))
        np.savetxt(stimulus_file, np.column_stack([xi, xq]), fmt="%.12e")
        codes_file.unlink(missing_ok=True)

        result = subprocess.run(["vvp", "-n", str(self.executable), f"+parameters={parameter_file}",
                                 f"+stimulus={stimulus_file}", f"+codes={codes_file}"],
                                capture_output=True, text=True)
        if result.returncode != 0 or f"clocks = {xi.size}" not in result.stdout:
            raise ModelError(f"the model run {name} failed:\n{result.stdout}{result.stderr}")
        try:
            record = spectrum.read_record(codes_file, COLUMNS, xi.size)
        except spectrum.RecordError as error:
            raise ModelError(str(error)) from None
        if record["douti"].size != xi.size:
            raise ModelError(f"{codes_file}: {record['douti'].size} clocks, {xi.size} expected")
        return record


def parameter_text(parameters, trim_code):
    def line(name, values):
        return " ".join([name, *(repr(float(value)) for value in np.atleast_1d(values))])

    offsets = parameters["comparator_offset"]
    return "\n".join([
        line("ota_gain_db", parameters["ota_gain_db"]),
        line("beta", parameters["beta"]),
        line("settling_residual", parameters["settling_residual"]),
        line("offset_i", offsets["i"]),
        line("offset_q", offsets["q"]),
        line("dac1", parameters["dac1"]),
        line("dac2", parameters["dac2"]),
        line("trim_step", parameters["trim_step"]),
        line("hd3_dbc", parameters["hd3_dbc"]),
        line("trim_code", trim_code),
    ]) + "\n"


# measurement

def measure(record, tone_bin=TONE_BIN, warmup=WARMUP):
    figures = spectrum.measure_codes(record["douti"][warmup:], record["doutq"][warmup:], tone_bin)
    inputs = np.concatenate([record["vi"][warmup:], record["vq"][warmup:]])
    figures["overload_count"] = spectrum.overload_count(inputs)
    figures["largest_quantizer_input"] = float(np.max(np.abs(inputs)))
    return figures


def inband_error_db(error_i, error_q, tone_bin, signal_power):
    """In-band power of an error sequence at the output, apart from the signal bins, in dB below the tone."""
    power = spectrum.power_spectrum(error_i, error_q)
    inside = spectrum.band_bins(power.size)
    outside_signal = np.setdiff1d(inside, np.arange(tone_bin - 1, tone_bin + 2))
    total = float(np.sum(power[outside_signal]))
    return 10 * math.log10(total / signal_power) if total > 0 else FLOOR_DB


def dac_error_at_output(error_i, error_q):
    """A DAC level error e reaches the output as -(1 - NTF) e = -(2j z^-1 + z^-2) e."""
    error = np.asarray(error_i) + 1j * np.asarray(error_q)
    delayed1 = np.concatenate([[0], error[:-1]])
    delayed2 = np.concatenate([[0, 0], error[:-2]])
    output = -(2j * delayed1 + delayed2)
    return output.real, output.imag


def excess_db(sndr_db, reference_sndr_db):
    """In-band error that a run adds to the reference run, in dB below the tone."""
    added = 10 ** (-sndr_db / 10) - 10 ** (-reference_sndr_db / 10)
    return 10 * math.log10(added) if added > 0 else FLOOR_DB


# trim search

QUARTER_TURNS = np.array([1, -1j, -1, 1j])


def image_estimate(i_codes, q_codes, decimation=8):
    """Blind estimate of the DAC2/DAC1 gain mismatch; positive when DAC2 is the larger.

    The swap adds (e/2) (-1)^n conj(y) to the output y, so the mean of
    (-1)^n y^2 is e |A|^2 whatever the tone phase. We take it on the band
    alone: y is shifted by -fs/4 (w = y (-j)^n, so w^2 = (-1)^n y^2) and
    summed over 8 clocks twice, circularly, before squaring. Without the
    filter the shaped noise near -fs/4, whose square lands at DC after the
    (-1)^n, spreads the estimate over some 20 codes a block. The block must
    hold a whole number of tone periods.
    """
    levels = spectrum.code_to_level(i_codes) + 1j * spectrum.code_to_level(q_codes)
    shifted = levels * QUARTER_TURNS[np.arange(levels.size) % 4]
    for _ in range(2):
        shifted = sum(np.roll(shifted, step) for step in range(decimation))
    decimated = shifted[::decimation]
    return float(np.real(np.sum(decimated**2))) / (levels.size * decimation**3)


@dataclass
class TrimSearch:
    code: int
    codes: list = field(default_factory=list)
    estimates: list = field(default_factory=list)


def search_trim(model, parameters, iterations=LMS_ITERATIONS, block=LMS_BLOCK, tone_bin=LMS_TONE_BIN,
                averaged=LMS_AVERAGED, warmup=WARMUP):
    """Sign-sign LMS over the trim code from code 0, one model block an iteration.

    The code moves one step against the sign of the image estimate. The result
    is the code that the last blocks dither around: of the two codes either
    side of their mean, the one whose blocks read the smaller estimate.
    """
    if not 0 < averaged <= iterations:
        raise ModelError("the averaged blocks must be among the iterations")
    xi, xq = tone(block, tone_bin, warmup)
    search = TrimSearch(code=0)
    code = 0
    for iteration in range(iterations):
        rng = np.random.default_rng([parameters["seed"], iteration + 1])
        noise_i, noise_q = noise(parameters, xi.size, rng)
        record = model.run(parameters, xi + noise_i, xq + noise_q, code, name="lms")
        estimate = image_estimate(record["douti"][warmup:], record["doutq"][warmup:])
        search.codes.append(code)
        search.estimates.append(estimate)
        code = int(np.clip(code - np.sign(estimate), -TRIM_LIMIT, TRIM_LIMIT))
    codes = np.array(search.codes[-averaged:])
    sizes = np.abs(search.estimates[-averaged:])
    centre = np.mean(codes)
    candidates = sorted({math.floor(centre), math.ceil(centre)})
    search.code = min(candidates, key=lambda candidate: np.mean(sizes[codes == candidate])
                      if np.any(codes == candidate) else np.inf)
    return search


def sweep_trim(model, parameters, length=LENGTH, tone_bin=TONE_BIN, warmup=WARMUP, with_noise=True, workers=2):
    """Image rejection at every trim code, two runs at a time."""
    xi, xq = tone(length, tone_bin, warmup)
    if with_noise:
        noise_i, noise_q = noise(parameters, xi.size, np.random.default_rng(parameters["seed"]))
        xi, xq = xi + noise_i, xq + noise_q

    def image_rejection(code):
        record = model.run(parameters, xi, xq, code, name=f"sweep{code + TRIM_LIMIT}")
        return measure(record, tone_bin, warmup)["image_rejection_db"]

    codes = list(range(-TRIM_LIMIT, TRIM_LIMIT + 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(codes, pool.map(image_rejection, codes)))


# measured record and breakdown

def measure_trimmed(model, parameters, trim_code, workers=2):
    """Figures of the measured record at trim_code, the ideal loop and the error breakdown."""
    clean_i, clean_q = tone()
    noise_i, noise_q = noise(parameters, clean_i.size, np.random.default_rng(parameters["seed"]))
    gain_fields = ("ota_gain_db", "beta", "settling_residual")
    runs = {
        "measured": (parameters, clean_i + noise_i, clean_q + noise_q, trim_code),
        "ideal": (ideal(parameters), clean_i, clean_q, 0),
        "offset": (only(parameters, "comparator_offset"), clean_i, clean_q, 0),
        "gain_settling": (only(parameters, *gain_fields), clean_i, clean_q, 0),
    }
    with ThreadPoolExecutor(max_workers=workers) as pool:
        records = dict(zip(runs, pool.map(lambda name: model.run(*runs[name], name=name), runs)))

    record = records["measured"]
    figures = measure(record)
    signal = 10 ** (figures["signal_dbfs"] / 10)
    kept = slice(WARMUP, None)
    ideal_sndr = measure(records["ideal"])["sndr_db"]
    figures["ideal_sndr_db"] = ideal_sndr
    figures["error_quantization_db"] = -ideal_sndr

    # errors that are sequences of their own
    figures["error_noise_db"] = inband_error_db(noise_i[kept], noise_q[kept], TONE_BIN, signal)
    element_i, element_q = dac_error_at_output(record["dac_element_i"], record["dac_element_q"])
    figures["error_mismatch_db"] = inband_error_db(element_i[kept], element_q[kept], TONE_BIN, signal)
    gain_i, gain_q = dac_error_at_output(record["dac_gain_i"], record["dac_gain_q"])
    figures["error_image_db"] = inband_error_db(gain_i[kept], gain_q[kept], TONE_BIN, signal)
    cubic = cubic_coefficient(parameters["hd3_dbc"])
    figures["error_distortion_db"] = inband_error_db(cubic * clean_i[kept] ** 3, cubic * clean_q[kept] ** 3,
                                                     TONE_BIN, signal)

    # Offset, gain and settling only move the loop's own trajectory, so each is
    # the error that a run with it alone adds to the ideal run. A chaotic change
    # of the quantization noise can make that negative, which prints the floor.
    figures["error_offset_db"] = excess_db(measure(records["offset"])["sndr_db"], ideal_sndr)
    figures["error_gain_settling_db"] = excess_db(measure(records["gain_settling"])["sndr_db"], ideal_sndr)
    return figures


def agreement(parameters, trim_code, work, length=AGREEMENT_LENGTH, warmup=AGREEMENT_WARMUP,
              tone_bin=AGREEMENT_TONE_BIN, amplitude=AMPLITUDE):
    """Model figures for the record of the transistor bench, without noise, to set beside its signal_dbfs."""
    model = Model(work)
    xi, xq = tone(length, tone_bin, warmup, amplitude)
    return measure(model.run(parameters, xi, xq, trim_code, name="agreement"), tone_bin, warmup)


# command line

ORDER = ("trim_code", "trim_bits", "sndr_db", "image_rejection_db", "signal_dbfs", "overload_count",
         "largest_quantizer_input", "ideal_sndr_db", "error_quantization_db", "error_noise_db",
         "error_mismatch_db", "error_image_db", "error_distortion_db", "error_offset_db",
         "error_gain_settling_db")


def run_all(parameters, work):
    model = Model(work)
    search = search_trim(model, parameters)
    figures = measure_trimmed(model, parameters, search.code)
    figures["trim_code"] = search.code
    figures["trim_bits"] = trim_bits(search.code)
    return figures, search


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fogquadsdm.model",
                                      description="Trim search and figures of the behavioural model.")
    parser.add_argument("parameters", help="parameter file (JSON) from the block runs")
    parser.add_argument("--work", help="folder for the compiled model and its runs (default: a temporary one)")
    arguments = parser.parse_args(argv)

    try:
        parameters = load_parameters(arguments.parameters)
        if arguments.work:
            figures, _ = run_all(parameters, arguments.work)
        else:
            with tempfile.TemporaryDirectory(prefix="fogquadsdm_model_") as work:
                figures, _ = run_all(parameters, work)
    except (ModelError, spectrum.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in ORDER:
        value = figures[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
