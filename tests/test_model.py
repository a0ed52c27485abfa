"""Model checks"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, ldo_model, seeds
from model.ldo_model import BlockParameters

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def unit_parameters(**changes):
    values = dict(untrimmed_mv=0.0, weights_mv=list(ldo_model.unit_weights(0.5)), vref_v=0.6, ratio=0.5,
                  vout_heavy_v=1.2, light_mv=(0.0, 0.0), far_mv=(0.0, 0.0), temp_c=27.0)
    values.update(changes)
    return BlockParameters(**values)


# Trim DAC and search

def test_trim_is_offset_binary():
    print("checking trim against code 32")
    weights = ldo_model.unit_weights(0.5)
    assert list(ldo_model.code_bits(37)) == [1, 0, 1, 0, 0, 1]
    assert ldo_model.trim_mv(32, weights) == 0.0
    assert ldo_model.trim_mv(33, weights) == pytest.approx(0.5)
    assert ldo_model.trim_mv(31, weights) == pytest.approx(-0.5)
    assert ldo_model.trim_mv(0, weights) == pytest.approx(-16.0)
    assert ldo_model.trim_mv(63, weights) == pytest.approx(15.5)
    with pytest.raises(ValueError):
        ldo_model.trim_mv(64, weights)
    with pytest.raises(ValueError):
        ldo_model.trim_mv(33, weights[:5])


def test_search_known_codes():
    print("checking the search on a 0.5 mV step")
    weights = ldo_model.unit_weights(0.5)
    # the offset left at code c is 3.2 - 0.5 (c - 32), positive up to code 38
    assert ldo_model.search(3.2, weights) == 38
    assert ldo_model.search(-3.2, weights) == 25
    assert ldo_model.search(3.2, ldo_model.unit_weights(1.0)) == 35
    assert ldo_model.search(40.0, weights) == 63
    assert ldo_model.search(-40.0, weights) == 0


def test_search_matches_exhaustive_search():
    print("checking the search against every code on unequal weights")
    generator = np.random.default_rng(7)
    for _ in range(200):
        weights = ldo_model.unit_weights(0.45) * (1 + 0.02 * generator.standard_normal(6))
        untrimmed = generator.uniform(-14, 14)
        kept = [c for c in range(64) if ldo_model.closed_loop_offset_mv(untrimmed, c, weights) > 0]
        assert ldo_model.search(untrimmed, weights) == (max(kept) if kept else 0)


def test_quantisation_lies_within_one_step():
    print("checking the residual after the search")
    weights = ldo_model.unit_weights(0.5)
    assert ldo_model.predict(unit_parameters(untrimmed_mv=3.2))["residual_mv"] == pytest.approx(0.2)
    assert ldo_model.predict(unit_parameters(untrimmed_mv=-3.2))["residual_mv"] == pytest.approx(0.3)
    residuals = [ldo_model.closed_loop_offset_mv(u, ldo_model.search(u, weights), weights) for u in np.linspace(-14, 14, 281)]
    assert min(residuals) > 0 and max(residuals) <= 0.5 + 1e-12


# Output error

def test_output_error_known_answer():
    print("checking the output error of a part trimmed to code 31")
    # code 31 removes -0.5 mV, so VOUT moves up by 1 mV at a ratio of 0.5
    result = ldo_model.predict(unit_parameters(light_mv=(-1.0, 2.0)))
    assert result["code"] == 31
    assert result["heavy_mv"] == pytest.approx(1.0)
    assert result["light_mv"] == pytest.approx(3.0)
    assert result["error_mv"] == pytest.approx(3.0)


def test_output_error_takes_the_worst_window_in_either_order():
    print("checking that the worst window wins whichever it is")
    light_first = ldo_model.predict(unit_parameters(light_mv=(0.0, 4.0), far_mv=(-1.0, 0.5)))
    far_first = ldo_model.predict(unit_parameters(light_mv=(-1.0, 0.5), far_mv=(0.0, 4.0)))
    assert light_first["error_mv"] == pytest.approx(5.0)
    assert far_first["error_mv"] == pytest.approx(5.0)
    assert ldo_model.predict(unit_parameters(light_mv=(-4.0, 0.0)))["error_mv"] == pytest.approx(3.0)


def test_output_error_follows_the_ratio():
    print("checking the divider ratio in the output error")
    low = ldo_model.predict(unit_parameters(untrimmed_mv=0.25, vout_heavy_v=0.6 / 0.49))
    assert low["code"] == 32
    assert low["error_mv"] == pytest.approx(1000 * (0.6 / 0.49 - 1.2))


# Divider

def test_divider_as_drawn():
    print("checking the drawn divider")
    ports, segments = ldo_model.read_divider((ROOT / "netlist" / "ldo_divider.sp").read_text())
    upper, lower = ldo_model.divider_legs(ports, segments)
    assert (len(upper), len(lower)) == (12, 12)
    assert ldo_model.divider_ratio(upper, lower) == pytest.approx(0.5, abs=1e-12)
    assert ldo_model.divider_ratio(lower, upper) == pytest.approx(0.5, abs=1e-12)


def test_divider_one_segment_short():
    print("checking a divider leg one segment short, either leg")
    ports, segments = ldo_model.read_divider((CASES / "model_divider_short.sp").read_text())
    upper, lower = ldo_model.divider_legs(ports, segments)
    assert (len(upper), len(lower)) == (12, 11)
    assert ldo_model.divider_ratio(upper, lower) == pytest.approx(11 / 23, rel=1e-9)
    assert ldo_model.divider_ratio(lower, upper) == pytest.approx(12 / 23, rel=1e-9)


def test_divider_mismatch_sigma():
    print("checking the divider ratio sigma")
    ports, segments = ldo_model.read_divider((ROOT / "netlist" / "ldo_divider.sp").read_text())
    upper, lower = ldo_model.divider_legs(ports, segments)
    # 0.0464 / sqrt(0.35 um x 357 um) a segment, over sqrt(12) a leg, times sqrt(2) / 4 for the ratio
    expected = 0.0464 / math.sqrt(0.35 * 357) / math.sqrt(12) * math.sqrt(2) / 4
    assert ldo_model.divider_ratio_sigma(upper, lower, 0.0464) == pytest.approx(expected, rel=1e-3)
    drawn = ldo_model.draw_divider_ratios(upper, lower, 0.0464, np.random.default_rng(1), 20000)
    assert drawn.mean() == pytest.approx(0.5, abs=2e-5)
    assert drawn.std() == pytest.approx(expected, rel=0.03)


def test_divider_reading_fails_on_a_broken_chain():
    print("checking that a broken divider fails")
    ports, segments = ldo_model.read_divider((CASES / "model_divider_broken.sp").read_text())
    with pytest.raises(ValueError):
        ldo_model.divider_legs(ports, segments)
    with pytest.raises(ValueError):
        ldo_model.read_divider("* no divider here\n.subckt other A B C\n.ends\n")


def test_kit_mismatch_figures():
    print("checking the kit mismatch readers")
    text = "+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02 ;  2K\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
    assert ldo_model.kit_resistor_mismatch(text) == 0.0464
    assert ldo_model.kit_vth_mismatch(text, "nfet_01v8") == 0.003356
    with pytest.raises(ValueError):
        ldo_model.kit_resistor_mismatch("+ sw_mm_sky130_fd_pr__res_high_po = 1e-2\n")
    # 3.356 mV um over sqrt(26 um2), over 1.3 times kT/q at 27 C
    assert seeds.unit_current_sigma(0.003356, 26.0, 27.0) == pytest.approx(0.019574, rel=1e-3)


# Trim drift

def test_drift_scales_with_absolute_temperature():
    print("checking the trim drift")
    assert ldo_model.weights_at([1.0] * 6, 0.0, 70.0)[0] == pytest.approx(343.15 / 273.15)
    assert ldo_model.weights_at([1.0] * 6, 70.0, 0.0)[0] == pytest.approx(273.15 / 343.15)
    weights = ldo_model.unit_weights(0.41)
    # found at 0 C: code 46 removes 14 x 0.41 mV, and 26% more at 70 C
    cold_to_hot = ldo_model.swing_residual_mv(6.0, weights, 0.0, 0.0, 70.0)
    assert cold_to_hot == pytest.approx(6.0 - 14 * 0.41 * 343.15 / 273.15)
    # found at 70 C: code 43 removes 11 steps, 21% less at 0 C
    hot_to_cold = ldo_model.swing_residual_mv(6.0, weights, 0.0, 70.0, 0.0)
    assert hot_to_cold == pytest.approx(6.0 - 11 * 0.41)


def test_worst_swing_in_either_order():
    print("checking that the worse swing wins whichever it is")
    weights = ldo_model.unit_weights(0.41)
    worst = ldo_model.worst_swing_residual_mv(6.0, weights, 0.0)
    assert worst == pytest.approx(max(abs(6.0 - 14 * 0.41 * 343.15 / 273.15), abs(6.0 - 11 * 0.41)))
    assert ldo_model.worst_swing_residual_mv(6.0, weights, 0.0, 70.0, 0.0) == pytest.approx(worst)
    assert ldo_model.worst_swing_residual_mv(-6.0, weights, 0.0) > 1.0


# Output noise

def test_noise_integral_white():
    print("checking white noise over 10 Hz to 100 kHz")
    frequency, density = ldo_model.read_noise_spectrum(CASES / "model_noise_white.txt")
    rms = ldo_model.integrate_noise(frequency, density, 10.0, 100e3)
    assert rms == pytest.approx(1e-6 * math.sqrt(100e3 - 10.0), rel=1e-6)


def test_noise_integral_flicker():
    print("checking 1/f noise over 10 Hz to 100 kHz on five points a decade")
    frequency, density = ldo_model.read_noise_spectrum(CASES / "model_noise_flicker.txt")
    rms = ldo_model.integrate_noise(frequency, density, 10.0, 100e3)
    assert rms == pytest.approx(1e-6 * math.sqrt(math.log(1e4)), rel=1e-4)


def test_noise_input_must_be_whole():
    print("checking that a missing, garbled or short spectrum fails")
    with pytest.raises(ValueError):
        ldo_model.read_noise_spectrum(CASES / "no_such_spectrum.txt")
    with pytest.raises(ValueError):
        ldo_model.read_noise_spectrum(CASES / "model_noise_garbled.txt")
    frequency, density = ldo_model.read_noise_spectrum(CASES / "model_noise_white.txt")
    with pytest.raises(ValueError):
        ldo_model.integrate_noise(frequency, density, 0.1, 100e3)


# Logs

def test_block_parameters_from_logs():
    print("checking the bit weights read from the deck logs")
    parameters, offset = bench.block_parameters((CASES / "model_codes.log").read_text(),
                                                (CASES / "model_regulation.log").read_text(), 27.0)
    assert parameters.untrimmed_mv == pytest.approx(1.0)
    assert parameters.weights_mv == pytest.approx([0.5, 1.0, 2.0, 4.0, 8.0, 16.0])
    assert parameters.light_mv == pytest.approx((-1.0, 0.5))
    assert parameters.far_mv == pytest.approx((0.0, 3.0))
    assert offset == pytest.approx(1.0)


def test_logs_must_be_whole():
    print("checking that a missing or failed figure fails")
    with pytest.raises(ValueError):
        bench.block_parameters((CASES / "model_codes.log").read_text(),
                               (CASES / "model_regulation_failed.log").read_text(), 27.0)
    with pytest.raises(ValueError):
        bench.block_parameters("", (CASES / "model_regulation.log").read_text(), 27.0)
    calibration = (CASES / "model_calibration.log").read_text()
    assert ldo_model.read_final_code(calibration) == 31
    assert ldo_model.read_figures(calibration, ["vout_error_mv", "os_heavy"]) == {"vout_error_mv": 2.7898, "os_heavy": 3.021986e-4}
    with pytest.raises(ValueError):
        ldo_model.read_final_code(calibration.replace("final trim code: 31", "final trim code: x"))
    with pytest.raises(ValueError):
        ldo_model.read_figures(calibration.replace("2.7898", "nan"), ["vout_error_mv"])


# Calibration deck as the model bench reads it

def test_calibration_deck_order():
    print("checking that the model decks keep the calibration deck's instance order")
    defined = {"ldo_bias", "ldo_erramp", "ldo_calsw", "ldo_sense", "ldo_pass", "ldo_divider"}
    lines = bench.expand(bench.CALIBRATION_DECK, defined)
    definitions, top = bench.split_deck(lines)
    instances, dut = bench.instances_through_dut(top)
    assert [line.split()[0] for line in instances] == ["xload", "xdut"]
    assert dut == "xdut"
    assert not any(line.lower().startswith(".control") for line in top)
    assert ".subckt ldo_top" in "\n".join(definitions)


# Short check on the drawn divider

def test_check_passes_clean_and_fails_short(tmp_path):
    print("checking the model check on the drawn and the short divider")
    clean = ldo_model.check(netlist_path=ROOT / "netlist" / "ldo_divider.sp")
    short = ldo_model.check(netlist_path=CASES / "model_divider_short.sp")
    assert clean < ldo_model.LIMIT_MV
    # 0.6 V over a ratio of 11/23 is 54.5 mV above 1.2 V, before the trim and the line term
    assert short == pytest.approx(1000 * (0.6 * 23 / 11 - 1.2), abs=3.0)
    assert ldo_model.main(["check", "--netlist", str(CASES / "model_divider_short.sp")]) == 1
    record = tmp_path / "record.json"
    record.write_text(json.dumps({"parameters": {}}))
    with pytest.raises(KeyError):
        ldo_model.check(record_path=record)
