"""Search checks of the calibration with the logic as transistors"""

import re
from pathlib import Path

import pytest
from spice_case import run_deck

CHECKS = Path(__file__).parent.parent / "bench" / "calibration_cells_checks.sp"
TCLK = 30.517578e-6
RELEASE_EDGE = 2
TRELEASE = RELEASE_EDGE * TCLK + 0.3e-6
FIRST_DECISION = 6
DONE_EDGE = 11
BITS = DONE_EDGE - FIRST_DECISION + 1
SWITCH = 50e-9
RAMP = 1e-9
WINDOW_RISE = (40e-9, 58e-9)
WINDOW_FALL = (50e-9, 70e-9)
TRIP_RISE = 46e-9
TRIP_FALL = 58e-9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def edge_time(edge):
    """Start of the rising CLK ramp of an edge counted after the release."""
    return (RELEASE_EDGE + edge) * TCLK


def level_at(changes, start, time):
    """Level of a 0/1 signal just before a time."""
    before = [level for moment, level in sorted(changes) if moment < time]
    return before[-1] if before else start


def steps(changes, start=0):
    """PWL text of a 0/1 signal from its (time, level) changes, with RAMP edges."""
    points = [(0.0, start)]
    for time, level in sorted(changes):
        points += [(time, points[-1][1]), (time + RAMP, level)]
    return " ".join(f"{time:.12g} {level:g}" for time, level in points)


# model the search as the RTL runs it

def search(decisions):
    """{output: [(time, level)]} of the logic, deciding bit 5 down to bit 0 with CMP high where decisions is 1."""
    trim = 1 << (BITS - 1)
    changes = {f"T{bit}": [] for bit in range(BITS)} | {"CAL": [], "DONE": [], "PRESET": [], "CMP": []}
    for edge in range(1, DONE_EDGE + 1):
        rise = edge_time(edge) + SWITCH
        fall = rise + TCLK / 2
        # CMP is read low while PRESET is high, and high before every edge that is no decision
        changes["CMP"] += [(rise, 0), (fall + 2e-6, 1)]
        if FIRST_DECISION - 3 <= edge < DONE_EDGE:
            changes["PRESET"] += [(rise, 1), (fall, 0)]
        if edge >= FIRST_DECISION:
            bit = DONE_EDGE - edge
            new = trim & ~((1 << bit) if decisions[bit] else 0)
            new |= (1 << bit) >> 1
            for index in range(BITS):
                if (new ^ trim) >> index & 1:
                    changes[f"T{index}"].append((rise, new >> index & 1))
            trim = new
    done = edge_time(DONE_EDGE) + SWITCH
    changes["CAL"].append((done, 0))
    changes["DONE"].append((done, 1))
    decide = [edge_time(DONE_EDGE - bit) - 3e-6 for bit in range(BITS)]
    for bit, time in enumerate(decide):
        changes["CMP"].append((time, decisions[bit]))
    changes["CMP"] = [(time, level) for time, level in changes["CMP"]
                      if not any(0 < time - other < 3e-6 for other in decide)]
    return changes, trim


def clock_buffer(trips):
    """PWL text of the clock buffer's output, which trips at the usual delays except where trips says."""
    changes = []
    for ramp in range(2 * RELEASE_EDGE, 2 * (RELEASE_EDGE + DONE_EDGE) + 4):
        rising = ramp % 2 == 0
        delay = trips.get(ramp, TRIP_RISE if rising else TRIP_FALL)
        changes.append((ramp * TCLK / 2 + delay - RAMP / 2, 1.8 if rising else 0))
    return steps(changes)


def deck(decisions, *, final=None, currents=(), mid=(), omit=(), stop=1000e-6, sequence=True, trips=None):
    """An ngspice deck of the logic's outputs as sources, with the checks included after its transient."""
    changes, code = search(decisions)
    if final is not None:
        for bit in range(BITS):
            if (final ^ code) >> bit & 1:
                changes[f"T{bit}"].append((edge_time(DONE_EDGE) + 5e-6, final >> bit & 1))
    starts = {"T5": 1, "CAL": 1, "CMP": 1}
    for output, time in mid:
        level = level_at(changes[output], starts.get(output, 0), time)
        changes[output] += [(time - 2e-6, 0.5), (time + 10e-9, level)]
    lines = ["* Search checks, one case", "vin VIN 0 pwl(0 0 50u 1.8 850u 1.8 860u 1.5)"]
    for name, events in changes.items():
        if name not in omit:
            lines.append(f"v{name}d {name}D 0 pwl({steps(events, starts.get(name, 0))})")
            lines.append(f"b{name} {name} 0 v = v(VIN) * v({name}D)")
    # supply current: 6 nA at rest, a 20 uA spike of 50 ns on each edge, and the case's own phases
    spikes = []
    for edge in range(1, DONE_EDGE + 1):
        for start in (edge_time(edge), edge_time(edge) + TCLK / 2):
            spikes += [(start + 40e-9, 0), (start + 41e-9, 20e-6), (start + 90e-9, 20e-6), (start + 91e-9, 0)]
    pulses = [[(start, 0), (start + 1e-9, amps), (end - 1e-9, amps), (end, 0)] for start, end, amps in currents]
    if "current" not in omit:
        lines += ["xlogic VIN 0 logic_meter", ".subckt logic_meter VIN VSS", "vmeter VIN VDIG 0", "irest VDIG VSS 6n",
                  f"vclki CLKI VSS pwl({clock_buffer(trips or {})})"]
        for number, points in enumerate([spikes, *pulses]):
            lines.append(f"i{number} VDIG VSS pwl(0 0 " + " ".join(f"{time:.12g} {amps:g}" for time, amps in points) + ")")
        lines.append(".ends")
    lines += [".control", "save all i(v.xlogic.vmeter)"]
    if sequence:
        lines += [f"let tclk = {TCLK!r}", f"let trelease = {TRELEASE!r}",
                  f"let first_decision = {FIRST_DECISION}", f"let done_edge = {DONE_EDGE}",
                  "compose window_rise values {:g} {:g}".format(*WINDOW_RISE),
                  "compose window_fall values {:g} {:g}".format(*WINDOW_FALL)]
    lines += [f"tran 100n {stop:g}", ".endc", f".include {CHECKS}", ".end"]
    return "\n".join(lines) + "\n", code


def run_checks(folder, text):
    return run_deck(folder, text)


def code_error(log):
    found = re.findall(rf"^search_code_error = ({NUMBER})\s*$", log, re.MULTILINE)
    return float(found[-1]) if found else None


def errors(log):
    return re.findall(r"^Error:.*$", log, re.MULTILINE)


def worst_phase(log):
    match = re.search(rf"over a clock phase after the release: ({NUMBER}) nA, from ({NUMBER}) us", log)
    assert match, "no phase current line in the log"
    return float(match[1]), float(match[2])


# decisions, bit 0 first: 1 where CMP is high, so the bit is dropped
KEEP_44 = [1, 1, 0, 0, 1, 0]


def test_model_gives_known_codes():
    print("checking the search model")
    assert search(KEEP_44)[1] == 44
    assert search([0] * BITS)[1] == 63
    assert search([1] * BITS)[1] == 0


def test_correct_search_gives_zero(tmp_path):
    print("running a correct search to code 44")
    text, code = deck(KEEP_44)
    log = run_checks(tmp_path, text)
    assert code == 44
    assert "code that a correct search keeps: 44, final code: 44" in log
    assert code_error(log) == 0
    assert errors(log) == []
    current, start = worst_phase(log)
    assert 6 < current < 300


@pytest.mark.parametrize("final, expected", [(44 | 16, 16), (44 | 2, 2), (44 & ~8, 8), (44 ^ 32, 32), (19, 25)])
def test_wrong_final_code_gives_its_distance(tmp_path, final, expected):
    print(f"running a search that ends at {final} against 44")
    text, _ = deck(KEEP_44, final=final)
    log = run_checks(tmp_path, text)
    assert code_error(log) == expected
    assert errors(log) == []


def test_search_to_other_codes(tmp_path):
    for decisions, code in (([0, 1, 0, 0, 1, 1], 13), ([1, 0, 1, 1, 0, 0], 50)):
        print(f"running a correct search to code {code}")
        folder = tmp_path / str(code)
        folder.mkdir()
        text, kept = deck(decisions)
        log = run_checks(folder, text)
        assert kept == code
        assert f"code that a correct search keeps: {code}, final code: {code}" in log
        assert code_error(log) == 0


@pytest.mark.parametrize("early, late", [(1.5e-6, 1.2e-6), (1.2e-6, 1.5e-6)])
def test_phase_current_above_limit_fails(tmp_path, early, late):
    print(f"running {early * 1e6:g} uA in the first phase and {late * 1e6:g} uA in a late one")
    first = (TRELEASE, edge_time(0) + TCLK / 2)
    later = (edge_time(28), edge_time(28) + TCLK / 2)
    text, _ = deck(KEEP_44, currents=[(*first, early), (*later, late)])
    log = run_checks(tmp_path, text)
    current, start = worst_phase(log)
    assert current == pytest.approx(1500, rel=0.02)
    assert start == pytest.approx((first if early > late else later)[0] * 1e6, abs=0.01)
    assert any("the logic draws" in line for line in errors(log))


@pytest.mark.parametrize("phase", [0, 57])
def test_one_phase_above_limit_fails(tmp_path, phase):
    start = max(TRELEASE, (RELEASE_EDGE + phase / 2) * TCLK)
    print(f"running 1.1 uA over the phase from {start * 1e6:.2f} us")
    text, _ = deck(KEEP_44, currents=[(start, (RELEASE_EDGE + (phase + 1) / 2) * TCLK, 1.1e-6)])
    log = run_checks(tmp_path, text)
    current, found = worst_phase(log)
    assert current == pytest.approx(1100, rel=0.02)
    assert found == pytest.approx(start * 1e6, abs=0.01)
    assert any("the logic draws" in line for line in errors(log))


def test_current_below_limit_passes(tmp_path):
    print("running 0.8 uA over a whole phase and 2.4 uA over a third of one, with a 20 uA spike on each edge")
    middle = edge_time(20)
    text, _ = deck(KEEP_44, currents=[(edge_time(5), edge_time(5) + TCLK / 2, 0.8e-6), (middle, middle + TCLK / 6, 2.4e-6)])
    log = run_checks(tmp_path, text)
    current, _ = worst_phase(log)
    assert 850 < current < 900
    assert errors(log) == []


@pytest.mark.parametrize("output, edge", [("T3", 1), ("PRESET", 4), ("CAL", DONE_EDGE), ("T0", DONE_EDGE)])
def test_mid_level_at_sampling_edge_fails(tmp_path, output, edge):
    print(f"running {output} at half of VIN over the sampling edge {edge}")
    text, _ = deck(KEEP_44, mid=[(output, edge_time(edge))])
    log = run_checks(tmp_path, text)
    assert [line for line in errors(log) if line.lower().startswith(f"error: {output.lower()} is at 0.5 of vin")]
    assert "at a sampling edge: 1" in log


def test_mid_level_between_edges_passes(tmp_path):
    print("running T3 at half of VIN between two edges, and DONE after the last one")
    text, _ = deck(KEEP_44, mid=[("T3", edge_time(7) + TCLK / 2), ("DONE", edge_time(DONE_EDGE + 1))])
    log = run_checks(tmp_path, text)
    assert errors(log) == []
    assert "at a sampling edge: 0" in log


@pytest.mark.parametrize("missing", ["CMP", "T2", "current"])
def test_missing_vector_fails(tmp_path, missing):
    print(f"running without {missing}")
    text, _ = deck(KEEP_44, omit=[missing])
    log = run_checks(tmp_path, text)
    assert errors(log)
    assert code_error(log) is None


def test_missing_sequence_fails(tmp_path):
    print("running without the sequence vectors")
    text, _ = deck(KEEP_44, sequence=False)
    log = run_checks(tmp_path, text)
    assert errors(log)
    assert code_error(log) is None


def test_run_cut_before_search_fails(tmp_path):
    print("running a transient that stops before the decisions")
    text, _ = deck(KEEP_44, stop=250e-6)
    log = run_checks(tmp_path, text)
    assert errors(log)
    assert code_error(log) is None


def trip_range(log):
    match = re.search(rf"ramp starts: ({NUMBER}) ns to ({NUMBER}) ns rising, ({NUMBER}) ns to ({NUMBER}) ns falling", log)
    assert match, "no clock buffer trip line in the log"
    return [float(value) for value in match.groups()]


def test_clock_trips_inside_windows(tmp_path):
    print("running the clock buffer with trips 46 ns and 58 ns into each ramp")
    text, _ = deck(KEEP_44)
    log = run_checks(tmp_path, text)
    assert trip_range(log) == pytest.approx([46, 46, 58, 58], abs=0.1)
    assert errors(log) == []


@pytest.mark.parametrize("ramp, delay", [(2 * RELEASE_EDGE + 1, 67e-9), (2 * (RELEASE_EDGE + DONE_EDGE), 41e-9),
                                         (2 * (RELEASE_EDGE + DONE_EDGE) + 1, 51e-9), (2 * RELEASE_EDGE + 8, 55e-9)])
def test_clock_trip_outside_window_fails(tmp_path, ramp, delay):
    print(f"running a trip {delay * 1e9:g} ns into ramp {ramp}")
    text, _ = deck(KEEP_44, trips={ramp: delay})
    log = run_checks(tmp_path, text)
    assert any("outside its fine-step window" in line for line in errors(log))
    rise_low, rise_high, fall_low, fall_high = trip_range(log)
    found = (rise_low, rise_high) if ramp % 2 == 0 else (fall_low, fall_high)
    usual = TRIP_FALL if ramp % 2 else TRIP_RISE
    assert delay * 1e9 == pytest.approx(found[0] if delay < usual else found[1], abs=0.1)


def test_trip_after_done_is_not_checked(tmp_path):
    print("running a late trip on the rising ramp after the falling edge that follows DONE")
    text, _ = deck(KEEP_44, trips={2 * (RELEASE_EDGE + DONE_EDGE) + 2: 80e-9})
    log = run_checks(tmp_path, text)
    assert errors(log) == []


def test_missing_windows_fail(tmp_path):
    print("running without the fine-step windows")
    text, _ = deck(KEEP_44)
    text = re.sub(r"(?m)^compose window_\w+ .*\n", "", text)
    log = run_checks(tmp_path, text)
    assert errors(log)
    assert code_error(log) is None
