"""Behavioural model against loops and errors with known answers."""

import copy
import json
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))  # the package runs from the source tree

from fogquadsdm import model, spectrum  # noqa: E402

CASES = ROOT / "tests" / "cases"
TYPICAL = CASES / "model_typical.json"
N = model.LENGTH
TONE = model.TONE_BIN
WARMUP = model.WARMUP


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="module")
def loop(work):
    return model.Model(work)


@pytest.fixture(scope="module")
def typical():
    return model.load_parameters(TYPICAL)


@pytest.fixture(scope="module")
def ideal_record(loop, typical):
    return loop.run(model.ideal(typical), *model.tone(), name="ideal_test")


def levels(record):
    return spectrum.code_to_level(record["douti"]) + 1j * spectrum.code_to_level(record["doutq"])


def dac2_gain(parameters, gain):
    """DAC2 with DAC1's own unit errors plus a gain error."""
    changed = copy.deepcopy(parameters)
    changed["dac2"] = [error + gain for error in parameters["dac1"]]
    return changed


def band_power(power, low, high):
    frequencies = np.fft.fftfreq(power.size, 1 / spectrum.FS)
    return float(np.sum(power[(frequencies >= low) & (frequencies <= high)]))


# ideal loop

def test_ideal_loop_sndr(ideal_record):
    figures = model.measure(ideal_record)
    assert figures["sndr_db"] == pytest.approx(59.32, abs=0.1)
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)
    assert figures["overload_count"] == 0


def test_ideal_loop_follows_its_difference_equations(ideal_record):
    xi, xq = model.tone()
    thresholds = (2 * np.arange(1, 8) - 8) / 7
    u1 = u2 = 0j
    expected = []
    for x in xi + 1j * xq:
        v = x + 2j * u1 - u2
        code_i = int(np.sum(v.real > thresholds))
        code_q = int(np.sum(v.imag > thresholds))
        y = (2 * code_i - 7) / 7 + 1j * (2 * code_q - 7) / 7
        u1, u2 = 1j * u1 + x - y, 1j * u2 + u1
        expected.append((code_i, code_q))
    expected = np.array(expected)
    assert np.array_equal(ideal_record["douti"], expected[:, 0])
    assert np.array_equal(ideal_record["doutq"], expected[:, 1])


def test_noise_notch_at_plus_fs_over_4_only(ideal_record):
    kept = slice(WARMUP, None)
    power = spectrum.power_spectrum(spectrum.code_to_level(ideal_record["douti"][kept]),
                                    spectrum.code_to_level(ideal_record["doutq"][kept]))
    # both sides clear of the tone (4.065 MHz) and its image (3.935 MHz)
    near_plus = band_power(power, 3.6e6, 3.85e6) + band_power(power, 4.15e6, 4.4e6)
    near_minus = band_power(power, -4.4e6, -4.15e6) + band_power(power, -3.85e6, -3.6e6)
    assert 10 * np.log10(near_minus / near_plus) > 40


# gain mismatch, image and trim

@pytest.mark.parametrize("gain", [0.01, -0.01])
def test_untrimmed_dac2_gain_error_gives_its_image(loop, typical, gain):
    xi, xq = model.tone()
    record = loop.run(dac2_gain(typical, gain), xi, xq, 0, name=f"untrimmed{gain > 0}")
    assert model.measure(record)["image_rejection_db"] == pytest.approx(46.0, abs=0.3)


def test_image_estimate_sign_follows_dac2_gain(loop, typical):
    xi, xq = model.tone(model.LMS_BLOCK, model.LMS_TONE_BIN)
    estimates = {}
    for gain in (0.003, -0.003):
        record = loop.run(dac2_gain(model.ideal(typical), gain), xi, xq, 0, name=f"estimate{gain > 0}")
        estimates[gain] = model.image_estimate(record["douti"][WARMUP:], record["doutq"][WARMUP:])
    # e |A|^2 with A = 0.5
    assert estimates[0.003] == pytest.approx(0.00075, rel=0.2)
    assert estimates[-0.003] == pytest.approx(-0.00075, rel=0.2)


@pytest.fixture(scope="module")
def searches(work, typical):
    def search(gain):
        folder = work / f"lms{gain > 0}"
        return model.search_trim(model.Model(folder), dac2_gain(typical, gain))

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip((0.01, -0.01), pool.map(search, (0.01, -0.01))))


@pytest.mark.parametrize("gain", [0.01, -0.01])
def test_lms_trims_the_image_away(loop, typical, searches, gain):
    search = searches[gain]
    assert len(search.codes) == model.LMS_ITERATIONS
    assert abs(search.code - (-gain / typical["trim_step"])) <= 1.25
    noisy = [clean + extra for clean, extra in zip(model.tone(), model.noise(typical, N + WARMUP, np.random.default_rng(1)))]
    record = loop.run(dac2_gain(typical, gain), *noisy, search.code, name=f"trimmed{gain > 0}")
    assert model.measure(record)["image_rejection_db"] > 70


def test_lms_code_matches_the_best_code_of_a_sweep(loop, typical, searches):
    sweep = model.sweep_trim(loop, dac2_gain(typical, -0.01), length=model.LMS_BLOCK,
                             tone_bin=model.LMS_TONE_BIN, with_noise=False)
    assert sorted(sweep) == list(range(-31, 32))
    best = max(sweep, key=sweep.get)
    assert abs(searches[-0.01].code - best) <= 1


@pytest.mark.parametrize("code, bits", [(0, 0), (5, 5), (31, 31), (-1, 33), (-28, 60), (-31, 63)])
def test_trim_bits(code, bits):
    assert model.trim_bits(code) == bits


@pytest.mark.parametrize("code", [32, -32])
def test_trim_code_out_of_range_fails(code):
    with pytest.raises(model.ModelError):
        model.trim_bits(code)


def test_trim_takes_back_its_own_steps(loop, typical, ideal_record):
    """DAC2 too large by 28 steps and code -28 leave the ideal loop."""
    parameters = dac2_gain(model.ideal(typical), 28 * typical["trim_step"])
    record = loop.run(parameters, *model.tone(), -28, name="trim_steps")
    assert np.array_equal(record["douti"], ideal_record["douti"])
    assert np.array_equal(record["doutq"], ideal_record["doutq"])
    assert np.max(np.abs(record["dac_gain_i"])) < 1e-12


# element rotation

def rotation_elements(codes_i, codes_q):
    """Selected elements of the DAC serving each path, from the table of the rotation."""
    pointers = [0, 0]
    served = []
    for n, (code_i, code_q) in enumerate(zip(codes_i, codes_q)):
        m = n % 4
        codes = (code_q, code_i) if m % 2 else (code_i, code_q)
        rights = (m in (2, 3), m in (0, 3))
        selected = []
        for dac in range(2):
            start, code = pointers[dac], int(codes[dac])
            if rights[dac]:
                chosen = [(start + i) % 7 for i in range(code)]
                pointers[dac] = (start + code) % 7
            else:
                chosen = [(start + 6 - i) % 7 for i in range(code)]
                pointers[dac] = (start + 14 - code) % 7
            selected.append(chosen)
        # (DAC, elements) serving I, then Q
        served.append(((1, selected[1]), (0, selected[0])) if m % 2 else ((0, selected[0]), (1, selected[1])))
    return served


def test_element_errors_follow_the_rotation_table(loop, typical):
    parameters = model.ideal(typical)
    parameters["dac1"] = [0.004, -0.011, 0.007, 0.002, -0.006, 0.013, -0.009]
    parameters["dac2"] = [-0.008, 0.005, 0.010, -0.012, 0.003, -0.001, 0.006]
    xi, xq = model.tone(1024, 261)
    record = loop.run(parameters, xi, xq, 0, name="rotation")
    errors = [np.array(parameters["dac1"]), np.array(parameters["dac2"])]
    expected = {"i": [], "q": []}
    for clock in rotation_elements(record["douti"], record["doutq"]):
        for path, (dac, chosen) in zip("iq", clock):
            signs = -np.ones(7)
            signs[chosen] = 1
            expected[path].append(np.sum(signs * (errors[dac] - errors[dac].mean())) / 7)
    assert np.allclose(record["dac_element_i"], expected["i"], atol=1e-9)
    assert np.allclose(record["dac_element_q"], expected["q"], atol=1e-9)


def element_error(loop, parameters):
    record = loop.run(parameters, *model.tone(), name="elements")
    error_i, error_q = model.dac_error_at_output(record["dac_element_i"], record["dac_element_q"])
    kept = slice(WARMUP, None)
    return spectrum.power_spectrum(error_i[kept], error_q[kept])


def alternating_model(folder):
    """A copy of the model with the deliberate test bug of tests/cases/model_alternating.patch."""
    copy = folder / "alternating"
    (copy / "model").mkdir(parents=True)
    for source in model.SOURCES:
        shutil.copy(source, copy / "model" / source.name)
    with open(CASES / "model_alternating.patch") as patch:
        subprocess.run(["patch", "-s", "-p1"], cwd=copy, stdin=patch, check=True)
    return model.Model(folder / "alternating_work", sources=[copy / "model" / source.name for source in model.SOURCES])


@pytest.fixture(scope="module")
def element_spectra(work, loop, typical):
    parameters = model.ideal(typical)
    parameters["dac1"] = [0.004, -0.011, 0.007, 0.002, -0.006, 0.013, -0.009]
    parameters["dac2"] = [-0.008, 0.005, 0.010, -0.012, 0.003, -0.001, 0.006]
    return {False: element_error(loop, parameters), True: element_error(alternating_model(work), parameters)}


def test_element_errors_shaped_at_plus_fs_over_4(element_spectra):
    power = element_spectra[False]
    assert 10 * np.log10(band_power(power, -4.5e6, -3.5e6) / band_power(power, 3.5e6, 4.5e6)) > 20


def test_alternating_rotation_raises_the_mismatch_error(element_spectra):
    inband = {alternating: band_power(power, 3.5e6, 4.5e6) for alternating, power in element_spectra.items()}
    assert 10 * np.log10(inband[True] / inband[False]) > 10


# breakdown

def test_breakdown_of_known_errors(loop, typical):
    figures = model.measure_trimmed(loop, typical, -2)
    # 2e-4 rms in each path, 510 of 8192 bins in band, tone 0.25
    assert figures["error_noise_db"] == pytest.approx(10 * np.log10(8e-8 * 510 / 8192 / 0.25), abs=0.6)
    assert figures["error_distortion_db"] == pytest.approx(-90.0, abs=0.2)
    # DAC2 over DAC1 by 0.0809%, less two steps of 0.0354%, gives an image at e/2
    residual = np.mean(typical["dac2"]) - np.mean(typical["dac1"]) - 2 * typical["trim_step"]
    assert figures["error_image_db"] == pytest.approx(20 * np.log10(residual / 2), abs=0.5)
    assert figures["error_quantization_db"] == pytest.approx(-figures["ideal_sndr_db"])
    assert figures["error_mismatch_db"] < -90


def test_sampled_input_third_harmonic(loop, typical):
    parameters = model.ideal(typical)
    parameters["hd3_dbc"] = -60.0
    record = loop.run(parameters, *model.tone(), name="hd3")
    power = spectrum.power_spectrum(*(spectrum.code_to_level(record[name][WARMUP:]) for name in ("douti", "doutq")))
    third = (-3 * TONE) % N  # fs - 3 fin, in band
    tone_power = np.sum(power[TONE - 1:TONE + 2])
    assert 10 * np.log10(np.sum(power[third - 1:third + 2]) / tone_power) == pytest.approx(-60, abs=0.3)


def test_excess_is_floored_when_not_positive():
    assert model.excess_db(59.5, 59.0) == model.FLOOR_DB
    assert model.excess_db(59.0, 60.0) == pytest.approx(10 * np.log10(10**-5.9 - 10**-6.0))


def test_agreement_record(work, typical):
    figures = model.agreement(typical, -2, work)
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.1)
    assert figures["overload_count"] == 0
    assert "image_rejection_db" not in figures  # image and tone share bins at 256 clocks


# inputs that must fail

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "fogquadsdm.model", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("name", ["model_garbled.json", "model_short_dac.json"])
def test_bad_parameter_file_fails(tmp_path, name):
    result = run_cli(CASES / name, "--work", tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("error: ")


def test_missing_parameter_file_fails(tmp_path):
    result = run_cli(tmp_path / "absent.json", "--work", tmp_path)
    assert result.returncode != 0
    assert "no such parameter file" in result.stderr


@pytest.mark.parametrize("change", [
    {"seed": 1.5}, {"beta": [0.17, "0.25"]}, {"noise_rms": {"i": 2e-4}}, {"hd3_dbc": None},
    {"comparator_offset": {"i": [0.0] * 7, "q": [0.0] * 6}}, {"trim_steps": 0.000354},
])
def test_garbled_fields_fail(change):
    data = json.loads(TYPICAL.read_text())
    data.update(change)
    with pytest.raises(model.ModelError):
        model.check_parameters(data)


def test_garbled_stimulus_fails(loop, typical):
    with pytest.raises(model.ModelError):
        loop.run(typical, [0.1, np.nan], [0.1, 0.2], name="garbled")


def test_garbled_testbench_parameters_fail(loop, work):
    stimulus = work / "short.stimulus"
    stimulus.write_text("0.1 0.2\n")
    parameters = work / "short.parameters"
    parameters.write_text("ota_gain_db 55 52\nbeta 0.17\n")
    result = subprocess.run(["vvp", "-n", str(loop.executable), f"+parameters={parameters}",
                             f"+stimulus={stimulus}", f"+codes={work / 'short.codes'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "beta" in result.stdout + result.stderr


def test_failed_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module fogquadsdm_model (\n")
    with pytest.raises(model.ModelError, match="compile"):
        model.Model(tmp_path / "work", sources=(model.SOURCES[0], broken))
