import math

import pytest

from fogquadsdm import modelbench


def unit_figures(dac1=0.183, dac2=0.183, input_half=-0.315):
    figures = {f"dac1_unit{k}": dac1 for k in range(7)}
    figures.update({f"dac2_unit{k}": dac2 for k in range(7)})
    figures.update({"dac1_full": 7 * dac1, "dac2_full": 7 * dac2, "dac2_full_plus": 7 * dac2 * 1.011,
                    "dac2_full_minus": 7 * dac2 * 0.989, "input_half_scale": input_half})
    return figures


def test_figures_are_read_from_echo_lines():
    text = "Doing analysis\ndac1_unit0 = 0.182865\nlevel                  =  1.2e+00\nname = nan\nnot = a number\n"
    figures = modelbench.parse_figures(text)
    assert figures["dac1_unit0"] == pytest.approx(0.182865)
    assert figures["level"] == pytest.approx(1.2)
    assert "not" not in figures


def test_units_give_errors_about_the_mean_and_the_trim_step():
    figures = unit_figures()
    figures["dac2_unit3"] = 0.183 * 1.007
    parameters = modelbench.unit_parameters(figures)
    assert parameters["dac2"][3] - parameters["dac2"][0] == pytest.approx(0.007, rel=1e-3)
    assert sum(parameters["dac1"] + parameters["dac2"]) == pytest.approx(0, abs=1e-12)
    # +31 and -31 codes 1.1% each way: 2.2% over 62 codes
    assert parameters["trim_step"] == pytest.approx(0.022 / 62, rel=1e-9)


def test_input_gain_is_input_charge_over_dac_charge():
    # Cs = 7 Cu: half scale (0.3 V) gives a quarter of the full code span's charge
    parameters = modelbench.unit_parameters(unit_figures(input_half=-7 * 0.183 / 4))
    assert parameters["input_gain"] == pytest.approx(1.0)
    parameters = modelbench.unit_parameters(unit_figures(input_half=7 * 0.183 / 4 * 0.96))
    assert parameters["input_gain"] == pytest.approx(0.96)


def test_a_missing_or_negative_unit_fails():
    figures = unit_figures()
    del figures["dac2_unit6"]
    with pytest.raises(modelbench.BenchError, match="dac2_unit6"):
        modelbench.unit_parameters(figures)
    figures = unit_figures()
    figures["dac1_unit2"] = -0.1
    with pytest.raises(modelbench.BenchError):
        modelbench.unit_parameters(figures)


def trip_figures():
    return {f"trip_{path}{j}": (2 * j - 8) / 7 for path in "iq" for j in range(1, 8)}


def test_trip_points_give_offsets_from_their_thresholds_by_path():
    figures = trip_figures()
    figures["trip_i2"] += 0.01
    figures["trip_q7"] -= 2 / 7 * 0.3
    parameters = modelbench.trip_parameters(figures)
    assert parameters["comparator_offset"]["i"][1] == pytest.approx(0.01)
    assert parameters["comparator_offset"]["i"][0] == pytest.approx(0.0, abs=1e-12)
    assert parameters["comparator_offset"]["q"][6] == pytest.approx(-2 / 7 * 0.3)
    assert parameters["trip_error_lsb"][13] == pytest.approx(-0.3)


def test_a_trip_search_at_its_end_or_missing_fails():
    figures = trip_figures()
    figures["trip_q5"] = 1000
    with pytest.raises(modelbench.BenchError):
        modelbench.trip_parameters(figures)
    figures = trip_figures()
    del figures["trip_i3"]
    with pytest.raises(modelbench.BenchError, match="trip_i3"):
        modelbench.trip_parameters(figures)


def test_ota_feedback_factor_and_settling():
    figures = {"dc_gain_stage1_db": 54.0, "dc_gain_stage2_db": 50.0, "loop_gain_stage1_db": 34.0,
               "loop_gain_stage2_db": 36.0, "crossover_stage1_mhz": 50.0, "crossover_stage2_mhz": 100.0}
    parameters = modelbench.ota_parameters(figures)
    assert parameters["beta"] == pytest.approx([0.1, 10 ** (-14 / 20)])
    assert parameters["settling_residual"][0] == pytest.approx(math.exp(-2 * math.pi * 50e6 * 30.5e-9))
    assert parameters["settling_residual"][1] < parameters["settling_residual"][0]


def test_ota_without_crossover_fails():
    figures = {"dc_gain_stage1_db": 54.0, "dc_gain_stage2_db": 50.0, "loop_gain_stage1_db": 34.0,
               "loop_gain_stage2_db": 36.0, "crossover_stage1_mhz": -1e-6, "crossover_stage2_mhz": 100.0}
    with pytest.raises(modelbench.BenchError):
        modelbench.ota_parameters(figures)


def test_noise_adds_sampled_ktc_transfer_and_twice_the_hold_noise():
    parameters = modelbench.noise_parameters(0.0, 0.0, 26.85, 0.6)
    expected = math.sqrt(2 * 1.380649e-23 * 300.0 * 4.2e-12) / 1.05e-12
    assert parameters["noise_sampled_uv"] == pytest.approx(expected * 1e6)
    both = modelbench.noise_parameters(300.0, 0.0, 26.85, 0.6)
    assert both["noise_rms"]["i"] == pytest.approx(math.hypot(expected, 300e-6) / 0.6)
    held = modelbench.noise_parameters(300.0, 200.0, 26.85, 0.6)
    assert held["noise_rms"]["q"] == pytest.approx(math.sqrt(expected ** 2 + 300e-6 ** 2 + 2 * 200e-6 ** 2) / 0.6)


def test_the_nominal_header_drops_only_the_mismatch_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n.lib /kit/cornerDIO.lib dio_ss\n"
                      ".option seed=3\n.temp -40\n")
    text = open(modelbench.nominal_header(header, tmp_path)).read()
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in text
    assert "dio_ss" in text and "seed=3" in text and "mismatch" not in text


def test_the_q_path_header_draws_other_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n.option seed=3 method=gear\n.temp -40\n")
    text = open(modelbench.q_path_header(header, tmp_path)).read()
    assert ".option seed=1003 method=gear\n" in text and "mos_ss_mismatch" in text
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.temp -40\n")
    assert open(modelbench.q_path_header(header, tmp_path)).read() == header.read_text()


def test_extracted_core_names_are_flattened():
    body = "bservo servo 0 v = v(xcore1.xota.bias_cm)\nlservo servo xcoreh.xota.cmfb 1e9\n"
    assert "xcore1.xota_bias_cm" in modelbench.extracted_names("X48 OUTP xota_cmfb cap_cmim", body)
    assert modelbench.extracted_names(".subckt ota\nxota ...", body) == body


def test_a_modulator_run_without_its_header_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.lib x y\n.include other.spice\n")
    with pytest.raises(modelbench.BenchError, match="cells.spice"):
        modelbench.modulator_parameters(tmp_path)


def test_the_quantizer_deck_searches_one_path_with_bench_references():
    deck = modelbench.quantizer_deck("q")
    assert " bias\n" not in deck and "xload" not in deck and "xaddi" not in deck
    assert "vcmc_source vcmc 0" in deck and ".param nwarm=2 nstep=5 " in deck
    assert deck.count(" comparator\n") == 7 and deck.count("xtaili") == 7
    assert "foreach output cq1 cq2 cq3 cq4 cq5 cq6 cq7\n" in deck
    assert 'echo "trip_$path$number = $&trip"' in deck
    assert ".option chgtol=1e-15 method=trap\n" in deck
    with pytest.raises(ValueError):
        modelbench.quantizer_deck("x")


def test_the_input_gain_reaches_the_model():
    from fogquadsdm import model
    parameters = {"ota_gain_db": [54.0, 54.0], "beta": [0.15, 0.13], "settling_residual": [1e-5, 1e-8],
                  "dac1": [0.0] * 7, "dac2": [0.0] * 7, "comparator_offset": {"i": [0.0] * 7, "q": [0.0] * 7},
                  "trim_step": 3.5e-4, "hd3_dbc": -100.0, "noise_rms": {"i": 0.0, "q": 0.0}, "seed": 1,
                  "input_gain": 0.96, "crossover_mhz": [56.0, 99.0]}
    kept = modelbench.model_fields(parameters, model.FIELDS | model.OPTIONAL)
    assert "crossover_mhz" not in kept
    assert model.check_parameters(kept)["input_gain"] == pytest.approx(0.96)
