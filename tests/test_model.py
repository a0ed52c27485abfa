"""Model checks"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, digest, ldo_model, record, seeds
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
    # 0.0464 / sqrt(0.35 um x 465 um) a segment, over sqrt(12) a leg, times sqrt(2) / 4 for the ratio
    expected = 0.0464 / math.sqrt(0.35 * 465) / math.sqrt(12) * math.sqrt(2) / 4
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
    assert clean["error_mv"] < ldo_model.LIMIT_MV
    assert clean["divider_mv"] == pytest.approx(0.0, abs=1e-9)
    # 0.6 V over a ratio of 11/23 is 54.5 mV above 1.2 V
    assert short["divider_mv"] == pytest.approx(1000 * (0.6 * 23 / 11 - 1.2), rel=1e-6)
    # The model adds the shift to the same trim residual and load and line terms as the drawn divider's
    assert short["error_mv"] == pytest.approx(short["divider_mv"] + clean["error_mv"], abs=0.5)
    assert ldo_model.main(["check", "--netlist", str(CASES / "model_divider_short.sp")]) == 1
    empty = tmp_path / "record.json"
    empty.write_text(json.dumps({"parameters": {}, "digest": committed_record()["digest"]}))
    with pytest.raises(KeyError):
        ldo_model.check(record_path=empty)


def test_check_holds_the_divider_to_its_budget_line(tmp_path, capsys):
    print("checking that a segment 45 um short fails the divider's budget line, in either leg")
    drawn = (ROOT / "netlist" / "ldo_divider.sp").read_text()
    for name, sign in (("xtop6", -1), ("xbottom6", 1)):
        line = next(line for line in drawn.split("\n") if line.startswith(name + " "))
        netlist = tmp_path / f"{name}.sp"
        netlist.write_text(drawn.replace(line, line.replace("l=465", "l=420")))
        result = ldo_model.check(netlist_path=netlist)
        full = ldo_model.segment_resistance(ldo_model.Segment("a", "A", "B", 0.35, 465))
        cut = ldo_model.segment_resistance(ldo_model.Segment("b", "A", "B", 0.35, 420))
        shortened, whole = 11 * full + cut, 12 * full
        ratio = whole / (shortened + whole) if sign < 0 else shortened / (shortened + whole)
        assert result["divider_mv"] == pytest.approx(1000 * (0.6 / ratio - 1.2), rel=1e-6)
        assert 3.0 < sign * result["divider_mv"] < 6.0
        assert result["error_mv"] < ldo_model.LIMIT_MV
        assert ldo_model.main(["check", "--netlist", str(netlist)]) == 1
        assert "line of the output-error budget" in capsys.readouterr().out


# Record digest

def committed_record():
    return json.loads(ldo_model.RECORD.read_text())


def small_project(root):
    """A project tree with each kind of file that the digest covers."""
    files = {
        "netlist/ldo_top.sp": ".include ldo_amp.sp\n.subckt ldo_top A B\n.ends\n",
        "netlist/ldo_amp.sp": ".subckt ldo_amp A B\n.ends\n",
        "netlist/ldo_divider.sp": ".subckt ldo_divider A B C\n.ends\n",
        "bench/calibration.sp": "* calibration\n.include ../netlist/ldo_top.sp\n.include core.sp\n",
        "bench/core.sp": "* core\n.include $ROOT/bench/load.sp\n",
        "bench/load.sp": "* load\n",
        "bench/offset.sp": "* offset\n.inc 'load.sp'\n.include /opt/pdk/outside.spice\n",
        "bench/other.sp": "* not read by the record's benches\n",
        "layout/ldo_erramp.py": "# layout\n",
        "layout/ldo_divider.py": "# layout\n",
        "layout/layers.py": "# layers\n",
        "layout/render.py": "# picture, not read by the record\n",
        "model/bench.py": "# bench\n",
    }
    for name, text in files.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return root


def test_digest_known_answer(tmp_path):
    print("checking the file digest and the files it covers")
    (tmp_path / "abc").write_bytes(b"abc")
    assert digest.file_digest(tmp_path / "abc") == "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad"
    root = small_project(tmp_path / "project")
    assert digest.tracked_files(root) == [
        "bench/calibration.sp", "bench/core.sp", "bench/load.sp", "bench/offset.sp", "layout/layers.py",
        "layout/ldo_divider.py", "layout/ldo_erramp.py", "model/bench.py", "netlist/ldo_amp.sp", "netlist/ldo_divider.sp", "netlist/ldo_top.sp"]


def test_matching_digest_is_accepted(tmp_path):
    print("checking that a record with a matching digest is accepted")
    root = small_project(tmp_path)
    fresh = {"digest": digest.digest_files(root)}
    digest.require_fresh(fresh, root)
    (root / "bench" / "other.sp").write_text("* changed, but no bench of the record reads it\n")
    (root / "layout" / "render.py").write_text("# changed, but it draws no block\n")
    digest.require_fresh(fresh, root)


def test_changed_files_are_refused(tmp_path):
    print("checking that a changed, added or removed file is refused by name")
    root = small_project(tmp_path)
    fresh = {"digest": digest.digest_files(root)}
    cases = [("netlist/ldo_amp.sp", "changed"), ("bench/load.sp", "changed"), ("layout/ldo_erramp.py", "changed"),
             ("layout/layers.py", "changed")]
    for name, how in cases:
        original = (root / name).read_text()
        (root / name).write_text(original + "* one more line\n")
        with pytest.raises(digest.StaleRecord, match=rf"{name} \({how}\).*make model-record"):
            digest.require_fresh(fresh, root)
        (root / name).write_text(original)
    (root / "netlist" / "ldo_new.sp").write_text(".subckt ldo_new A\n.ends\n")
    with pytest.raises(digest.StaleRecord, match=r"netlist/ldo_new.sp \(not in the record\)"):
        digest.require_fresh(fresh, root)
    (root / "netlist" / "ldo_new.sp").unlink()
    (root / "netlist" / "ldo_divider.sp").unlink()
    with pytest.raises(digest.StaleRecord, match=r"netlist/ldo_divider.sp \(gone\)"):
        digest.require_fresh(fresh, root)
    (root / "layout" / "layers.py").unlink()
    with pytest.raises(digest.StaleRecord, match=r"no layout script matches layout/layers.py"):
        digest.require_fresh(fresh, root)


def test_missing_or_garbled_digest_is_refused(tmp_path):
    print("checking that a record without a digest, or with a garbled one, is refused")
    root = small_project(tmp_path)
    files = digest.digest_files(root)
    with pytest.raises(digest.StaleRecord, match="no digest"):
        digest.require_fresh({"parameters": {}}, root)
    name = "netlist/ldo_amp.sp"
    garbled = [
        {"algorithm": "md5", "files": files["files"]},
        {"algorithm": "sha256", "files": list(files["files"])},
        {"algorithm": "sha256", "files": {}},
        {"algorithm": "sha256", "files": {**files["files"], name: files["files"][name][:40]}},
        {"algorithm": "sha256", "files": {**files["files"], name: files["files"][name].upper()}},
        "sha256",
    ]
    for case in garbled:
        with pytest.raises(digest.StaleRecord, match="garbled"):
            digest.require_fresh({"digest": case}, root)


def test_missing_deck_cannot_be_checked(tmp_path):
    print("checking that a missing deck or include fails the check")
    root = small_project(tmp_path)
    fresh = {"digest": digest.digest_files(root)}
    (root / "bench" / "core.sp").write_text(".include missing.sp\n")
    with pytest.raises(digest.StaleRecord, match="missing"):
        digest.require_fresh(fresh, root)


def test_model_check_reads_the_divider_as_drawn(tmp_path):
    print("checking that only the divider may differ for the model check")
    root = small_project(tmp_path)
    fresh = {"digest": digest.digest_files(root)}
    (root / "netlist" / "ldo_divider.sp").write_text(".subckt ldo_divider A B C\n* one segment short\n.ends\n")
    digest.require_fresh(fresh, root, ignore=("netlist/ldo_divider.sp",))
    (root / "netlist" / "ldo_amp.sp").write_text(".subckt ldo_amp A B\n* changed\n.ends\n")
    with pytest.raises(digest.StaleRecord, match="ldo_amp.sp"):
        digest.require_fresh(fresh, root, ignore=("netlist/ldo_divider.sp",))


def test_committed_record_is_fresh():
    print("checking the committed record against the files as they are")
    digest.require_fresh(committed_record(), source="model/block_parameters.json")


def test_readers_refuse_a_stale_record(tmp_path, capsys):
    print("checking that the seed draw and the model check refuse a stale record")
    stale = committed_record()
    name = "netlist/ldo_erramp.sp"
    stale["digest"]["files"][name] = "0" * 64
    path = tmp_path / "stale.json"
    path.write_text(json.dumps(stale))
    arguments = ["--record", str(path), "--out", str(tmp_path / "seeds.json"), "--png", str(tmp_path / "seeds.png")]
    assert seeds.main(arguments) == 1
    assert ldo_model.main(["check", "--record", str(path)]) == 1
    refused = capsys.readouterr().err
    assert refused.count(f"{name} (changed)") == 2 and refused.count("make model-record") == 2
    assert not (tmp_path / "seeds.json").exists()
    del stale["digest"]
    path.write_text(json.dumps(stale))
    assert seeds.main(arguments) == 1
    assert ldo_model.main(["check", "--record", str(path)]) == 1


# DAC unit area

def test_dac_unit_area():
    print("checking the DAC unit area as drawn and as continued lines")
    text = (ROOT / "netlist" / "ldo_erramp.sp").read_text()
    assert seeds.dac_unit_area(text) == pytest.approx(26.0)
    continued = text.replace("XDU3_1 X3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20",
                             "XDU3_1 X3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8\n+ w=1.3 l=20")
    assert continued != text
    assert seeds.dac_unit_area(continued) == pytest.approx(26.0)


def test_dac_unit_area_fails_on_a_changed_array():
    print("checking that a missing or odd DAC unit fails")
    text = (ROOT / "netlist" / "ldo_erramp.sp").read_text()
    lines = text.split("\n")
    unit = next(line for line in lines if line.startswith("XDU5_7 "))
    with pytest.raises(ValueError, match="units"):
        seeds.dac_unit_area("\n".join(line for line in lines if line != unit))
    with pytest.raises(ValueError, match="gate area"):
        seeds.dac_unit_area(text.replace(unit, unit.replace("w=1.3", "w=2.6")))
    with pytest.raises(ValueError):
        seeds.dac_unit_area(text.replace(".subckt ldo_erramp", ".subckt ldo_other"))


# Record generation

def write_offset_runs(out, values):
    for number, value in enumerate(values, 1):
        folder = out / "spec" / "offset" / f"tt_1v80_27C_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"No. of Data Rows : 1\nuntrimmed_mv = {value}\ndac_step_mv = 0.449\n")


def test_offset_samples_known_answer(tmp_path):
    print("checking the offset samples and their sigma")
    write_offset_runs(tmp_path, [1.0, -1.0, 3.0, -3.0])
    samples = record.read_offset_samples(tmp_path, 4)
    assert samples == [1.0, -1.0, 3.0, -3.0]
    offset = record.untrimmed_offset(-0.1, samples)
    assert offset["sigma_mv"] == pytest.approx(math.sqrt(20 / 3), abs=1e-4)
    assert offset["mean_mv"] == pytest.approx(-0.1)


def test_offset_samples_must_be_whole(tmp_path):
    print("checking that a missing or garbled offset sample fails")
    write_offset_runs(tmp_path / "short", [1.0, 2.0, 3.0])
    with pytest.raises(record.RecordError):
        record.read_offset_samples(tmp_path / "short", 4)
    write_offset_runs(tmp_path / "garbled", [1.0, "nan"])
    with pytest.raises(ValueError):
        record.read_offset_samples(tmp_path / "garbled", 2)
    write_offset_runs(tmp_path / "failed", [1.0, 2.0])
    log = tmp_path / "failed" / "spec" / "offset" / "tt_1v80_27C_sample_2" / "run.log"
    log.write_text("Error: simulation(s) aborted\n" + log.read_text())
    with pytest.raises(record.RecordError):
        record.read_offset_samples(tmp_path / "failed", 2)


def write_model_run(out, seed="", corner="tt_1v80_27C", log=True):
    folder = out / "spec" / "model" / "tt_1v80_27C"
    folder.mkdir(parents=True)
    parameters = vars(unit_parameters(untrimmed_mv=0.25))
    (folder / "parameters.json").write_text(json.dumps({"corner": corner, "seed": seed, "parameters": parameters,
                                                        "noise_uv_rms": 133.1, "noise_band_hz": [10.0, 1e5]}))
    if log:
        (folder / "command.log").write_text("predicted_code = 32\ntransistor_code = 31\npredicted_error_mv = 2.5\n"
                                            "transistor_error_mv = 3.0\ngap_mv = 0.5\n")


def test_model_run_known_answer(tmp_path):
    print("checking the block figures read from a model bench run")
    write_model_run(tmp_path)
    parameters, noise, band, check = record.read_model_run(tmp_path)
    assert parameters.untrimmed_mv == 0.25
    assert noise == 133.1 and band == [10.0, 1e5]
    assert (check["predicted_code"], check["transistor_code"], check["gap_mv"]) == (32, 31, 0.5)
    assert isinstance(check["transistor_code"], int)
    runs = {"model": {"started": "2026-12-23 10:00:00 UTC"}, "offset": {}}
    built = record.build_record(parameters, noise, band, check, [1.0, -1.0, 3.0, -3.0], runs, {"algorithm": "sha256"},
                                CASES / "model_divider_extracted.sp")
    assert built["untrimmed_offset"]["mean_mv"] == 0.25
    assert built["parameters"]["weights_mv"] == pytest.approx(list(ldo_model.unit_weights(0.5)))
    assert built["drawn_ratio"] == pytest.approx(case_divider_ratio(), rel=1e-9)
    assert "make model-record" in built["generated"] and "2026-12-23" in built["run"]


def test_views_from_the_configuration(tmp_path):
    print("checking the extracted and schematic blocks read from a configuration")
    config = tmp_path / "config.toml"
    config.write_text('[library]\ncells = ["ldo_a", "ldo_b", "ldo_c"]\n[[cell]]\nname = "ldo_b"\nlayout = "b.gds"\n'
                      '[[cell]]\nname = "ldo_c"\n')
    assert record.views(config) == {"extracted": ["ldo_b"], "schematic": ["ldo_a", "ldo_c"],
                                    "extraction": "Magic, capacitance only"}


def test_model_run_must_be_nominal_and_whole(tmp_path):
    print("checking that a mismatch sample, another corner or a missing log fails")
    for name, changes in [("seed", {"seed": "3"}), ("corner", {"corner": "ss_1v50_0C"}), ("log", {"log": False})]:
        write_model_run(tmp_path / name, **changes)
        with pytest.raises((record.RecordError, ValueError)):
            record.read_model_run(tmp_path / name)
    with pytest.raises(record.RecordError):
        record.read_model_run(tmp_path / "none")


def case_divider_legs():
    """Known answer for tests/cases/model_divider_extracted.sp: each leg's resistance, upper and lower."""
    top = ldo_model.segment_resistance(ldo_model.Segment("a", "A", "B", 0.35, 100))
    half = ldo_model.segment_resistance(ldo_model.Segment("b", "A", "B", 0.35, 50))
    return 2 * top, top + half


def case_divider_ratio():
    upper, lower = case_divider_legs()
    return upper / (upper + lower)


def test_divider_read_from_extraction():
    print("checking the divider read in extraction's form, dummies left out")
    ports, segments = ldo_model.read_divider((CASES / "model_divider_extracted.sp").read_text())
    upper, lower = ldo_model.divider_legs(ports, segments)
    assert (len(upper), len(lower)) == (2, 2)
    upper_ohm, lower_ohm = case_divider_legs()
    assert ldo_model.divider_ratio(upper, lower) == pytest.approx(upper_ohm / (upper_ohm + lower_ohm), rel=1e-9)
    assert ldo_model.divider_ratio(lower, upper) == pytest.approx(lower_ohm / (upper_ohm + lower_ohm), rel=1e-9)


def test_check_fails_without_the_extracted_divider(tmp_path, capsys):
    print("checking that the model check fails when the extracted divider is missing")
    assert ldo_model.main(["check", "--netlist", str(tmp_path / "ldo_divider.spice")]) == 1
    assert "extract the drawn divider first" in capsys.readouterr().err
