"""Retention LDO model"""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import digest

ROOT = Path(__file__).resolve().parent.parent
DIVIDER_NETLIST = ROOT / "netlist" / "ldo_divider.sp"
DIVIDER_LAYOUT = ROOT / "layout" / "ldo_divider.py"
DIVIDER_EXTRACTED = ROOT / "build" / "extracted" / "ldo_divider.spice"
RECORD = ROOT / "model" / "block_parameters.json"

TARGET_V = 1.2
REFERENCE_V = 0.6
LIMIT_MV = 15.0
DIVIDER_BUDGET_MV = 3.0
CELSIUS_ZERO = 273.15
BITS = 6
NO_TRIM = 32
CODES = 64
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# Trim DAC and search

def code_bits(code):
    """Bits 0 to 5 of a trim code, least significant first."""
    code = int(code)
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} is outside 0 to {CODES - 1}")
    return np.array([(code >> bit) & 1 for bit in range(BITS)])


def trim_mv(code, weights_mv):
    """Input offset removed by a code, against code 32 (offset binary, so 32 removes nothing)."""
    weights_mv = np.asarray(weights_mv, dtype=float)
    if weights_mv.shape != (BITS,):
        raise ValueError(f"expected {BITS} bit weights, got {weights_mv.shape}")
    return float(np.dot(weights_mv, code_bits(code) - code_bits(NO_TRIM)))


def closed_loop_offset_mv(untrimmed_mv, code, weights_mv):
    """INN less REF in closed loop: a higher code moves OUT down, so it lowers the offset."""
    return untrimmed_mv - trim_mv(code, weights_mv)


def search(untrimmed_mv, weights_mv, threshold_mv=0.0):
    """Successive approximation as the calibration logic runs it.

    Each bit from 5 down is tried on top of the bits kept so far. OUT rises above the sense trip point when the
    offset left at the trial code is positive, CMP is then low, and the trial bit is kept.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if closed_loop_offset_mv(untrimmed_mv, trial, weights_mv) > threshold_mv:
            code = trial
    return code


def unit_weights(step_mv):
    """Binary bit weights for one equal unit step."""
    return step_mv * 2.0 ** np.arange(BITS)


# Divider

@dataclass
class Segment:
    name: str
    node_a: str
    node_b: str
    width_um: float
    length_um: float


def read_divider(text, subckt="ldo_divider"):
    """The res_xhigh_po segments of the divider subcircuit, as drawn."""
    body = re.search(rf"(?ims)^\.subckt\s+{subckt}\s+(\S+)\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends", text)
    if body is None:
        raise ValueError(f"no subcircuit {subckt} in the divider netlist")
    ports = [port.upper() for port in body.group(1, 2, 3)]
    segments = []
    for line in body.group(4).split("\n"):
        line = re.sub(r"\s\$.*", "", line).strip()
        if not line or line.startswith("*") or "sky130_fd_pr__res_xhigh_po" not in line:
            continue
        words = line.split()

        # Take the width from w, or from the model's name as extraction writes it (res_xhigh_po_0p35)
        width = re.search(rf"\bw\s*=\s*({NUMBER})", line) or re.search(r"res_xhigh_po_(\d+p\d+)\b", line)
        length = re.search(rf"\bl\s*=\s*({NUMBER})", line)
        if width is None or length is None or len(words) < 4:
            raise ValueError(f"cannot read a segment from: {line}")
        # Skip dummies, whose ends are tied together
        if words[1].upper() == words[2].upper():
            continue
        segments.append(Segment(words[0], words[1].upper(), words[2].upper(), float(width.group(1).replace("p", ".")),
                                float(length.group(1))))
    if not segments:
        raise ValueError(f"no res_xhigh_po segment in {subckt}")
    return ports, segments


def divider_legs(ports, segments):
    """Trace the series chain from the top port to FB and from FB to the bottom port."""
    top, bottom, tap = ports

    left = list(segments)

    def chain(start, stop):
        path, node = [], start
        while node != stop:
            step = [s for s in left if node in (s.node_a, s.node_b)]
            if len(step) != 1:
                raise ValueError(f"the divider leg from {start} to {stop} does not run as one chain at node {node}")
            segment = step[0]
            left.remove(segment)
            path.append(segment)
            node = segment.node_b if segment.node_a == node else segment.node_a
        return path

    upper, lower = chain(top, tap), chain(tap, bottom)
    if len(upper) + len(lower) != len(segments):
        raise ValueError("the divider holds segments outside its two legs")
    return upper, lower


def segment_resistance(segment, sheet_ohm=2000.0):
    """Nominal body resistance of a segment, from the kit's equation for res_xhigh_po (heads left out)."""
    length = segment.length_um - 0.0592
    width = segment.width_um - 0.056 - 0.0672 * max(0.69 - segment.width_um, 0.0)
    return sheet_ohm * length / width


def divider_ratio(upper, lower):
    """FB over VOUT."""
    top = sum(segment_resistance(s) for s in upper)
    bottom = sum(segment_resistance(s) for s in lower)
    return bottom / (top + bottom)


def divider_ratio_sigma(upper, lower, mismatch_um):
    """One sigma of the ratio when each segment's body draws sigma = mismatch / sqrt(w l) on its own."""
    top = np.array([segment_resistance(s) for s in upper])
    bottom = np.array([segment_resistance(s) for s in lower])
    total = top.sum() + bottom.sum()
    sigma_top = np.array([mismatch_um / math.sqrt(s.width_um * s.length_um) for s in upper]) * top
    sigma_bottom = np.array([mismatch_um / math.sqrt(s.width_um * s.length_um) for s in lower]) * bottom
    # d(ratio) = (top dR_bottom - bottom dR_top) / total^2, summed over independent segments
    variance = (top.sum() ** 2 * np.sum(sigma_bottom ** 2) + bottom.sum() ** 2 * np.sum(sigma_top ** 2)) / total ** 4
    return math.sqrt(variance)


def draw_divider_ratios(upper, lower, mismatch_um, generator, count):
    """Ratios of count divider draws, each segment with its own mismatch."""
    top = np.array([segment_resistance(s) for s in upper])
    bottom = np.array([segment_resistance(s) for s in lower])
    sigma_top = mismatch_um / np.sqrt([s.width_um * s.length_um for s in upper])
    sigma_bottom = mismatch_um / np.sqrt([s.width_um * s.length_um for s in lower])
    top_drawn = (top * (1 + sigma_top * generator.standard_normal((count, len(top))))).sum(axis=1)
    bottom_drawn = (bottom * (1 + sigma_bottom * generator.standard_normal((count, len(bottom))))).sum(axis=1)
    return bottom_drawn / (top_drawn + bottom_drawn)


def kit_resistor_mismatch(models_global_text):
    """The kit's body mismatch coefficient of res_xhigh_po (relative, times sqrt(um2))."""
    match = re.search(rf"(?m)^\+?\s*sw_mm_sky130_fd_pr__res_xhigh_po\s*=\s*({NUMBER})", models_global_text)
    if match is None:
        raise ValueError("no sw_mm_sky130_fd_pr__res_xhigh_po in the kit's global parameters")
    return float(match.group(1))


def kit_vth_mismatch(models_global_text, device):
    """The kit's threshold mismatch coefficient of a device, in V um."""
    match = re.search(rf"(?m)^\+?\s*sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*({NUMBER})", models_global_text)
    if match is None:
        raise ValueError(f"no threshold mismatch of {device} in the kit's global parameters")
    return float(match.group(1))


# Output error

@dataclass
class BlockParameters:
    """Figures of one sample at one corner, all at code 32 unless named."""
    untrimmed_mv: float        # INN less REF at 50 uA
    weights_mv: list           # bit 0 to bit 5, input offset removed by each
    vref_v: float
    ratio: float               # FB over VOUT at 50 uA
    vout_heavy_v: float        # VOUT at 50 uA
    light_mv: tuple            # lowest and highest VOUT in the 1 uA window, against vout_heavy_v
    far_mv: tuple              # the same after VIN moves to the far end of its range
    temp_c: float

    @classmethod
    def from_dict(cls, data):
        return cls(**{name: data[name] for name in cls.__dataclass_fields__})


def output_errors_mv(parameters, code):
    """Output error at 50 uA, at 1 uA, and at 1 uA at the far supply, after the trim code is applied.

    The trim moves INN by its input offset, which VOUT follows divided by the feedback ratio. The load and line
    terms are the transient windows of VOUT at code 32, so they move with the trim as a whole.
    """
    shift_mv = -trim_mv(code, parameters.weights_mv) / parameters.ratio
    heavy_mv = 1000 * (parameters.vout_heavy_v - TARGET_V) + shift_mv
    errors = [abs(heavy_mv)]
    for window in (parameters.light_mv, parameters.far_mv):
        errors.append(max(abs(heavy_mv + term) for term in window))
    return errors


def predict(parameters, threshold_mv=0.0):
    code = search(parameters.untrimmed_mv, parameters.weights_mv, threshold_mv)
    errors = output_errors_mv(parameters, code)
    residual = closed_loop_offset_mv(parameters.untrimmed_mv, code, parameters.weights_mv)
    return {"code": code, "error_mv": max(errors), "heavy_mv": errors[0], "light_mv": errors[1],
            "far_mv": errors[2], "residual_mv": residual}


# Trim drift

def weights_at(weights_mv, from_c, to_c):
    """Bit weights follow n Vt, so they scale with absolute temperature."""
    return np.asarray(weights_mv, dtype=float) * (to_c + CELSIUS_ZERO) / (from_c + CELSIUS_ZERO)


def swing_residual_mv(untrimmed_mv, weights_mv, weights_temp_c, trim_c, use_c, threshold_mv=0.0):
    """Offset left at use_c with the code found at trim_c, the threshold mismatch held constant."""
    code = search(untrimmed_mv, weights_at(weights_mv, weights_temp_c, trim_c), threshold_mv)
    return closed_loop_offset_mv(untrimmed_mv, code, weights_at(weights_mv, weights_temp_c, use_c))


def worst_swing_residual_mv(untrimmed_mv, weights_mv, weights_temp_c, cold_c=0.0, hot_c=70.0):
    """The larger magnitude of the two swings, cold to hot and hot to cold."""
    return max(abs(swing_residual_mv(untrimmed_mv, weights_mv, weights_temp_c, cold_c, hot_c)),
               abs(swing_residual_mv(untrimmed_mv, weights_mv, weights_temp_c, hot_c, cold_c)))


# Output noise

def read_noise_spectrum(path):
    """Frequency and output noise density (V/rtHz) from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no noise spectrum at {path}")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise ValueError(f"{path.name} line {number} is not a frequency and a density: {line.strip()[:80]}")
        rows.append((float(words[0]), float(words[1])))
    if len(rows) < 2:
        raise ValueError(f"{path.name} holds fewer than two points")
    frequency, density = np.array(rows).T
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{path.name}: the frequencies do not rise from above zero")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError(f"{path.name}: a density is not a positive number")
    return frequency, density


def integrate_noise(frequency, density, low_hz, high_hz):
    """RMS noise in a band. Between points the power density is taken as a power law, exact for white and 1/f."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if not frequency[0] <= low_hz < high_hz <= frequency[-1]:
        raise ValueError(f"the band {low_hz:g} Hz to {high_hz:g} Hz is not inside the spectrum "
                         f"({frequency[0]:g} Hz to {frequency[-1]:g} Hz)")
    log_f, log_p = np.log(frequency), np.log(density ** 2)
    edges = np.unique(np.concatenate([[low_hz, high_hz], frequency[(frequency > low_hz) & (frequency < high_hz)]]))
    power = np.exp(np.interp(np.log(edges), log_f, log_p))
    total = 0.0
    for f1, f2, p1, p2 in zip(edges[:-1], edges[1:], power[:-1], power[1:]):
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


# Logs

def read_figures(text, names, source="log"):
    """Named numbers printed as 'name = value' by ngspice; a missing or unreadable one is an error."""
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not found:
            raise ValueError(f"{source} prints no {name}")
        if not re.fullmatch(NUMBER, found[-1]) or not math.isfinite(float(found[-1])):
            raise ValueError(f"{source} prints {name} as {found[-1]!r}, not a number")
        figures[name] = float(found[-1])
    return figures


def read_final_code(text, source="calibration log"):
    found = re.findall(r"(?m)^final trim code:\s*(\S+)", text)
    if not found or not re.fullmatch(r"\d+", found[-1]):
        raise ValueError(f"{source} prints no final trim code")
    code = int(found[-1])
    if not 0 <= code < CODES:
        raise ValueError(f"{source} prints trim code {code}, outside 0 to {CODES - 1}")
    return code


# Short check on the drawn divider

def check(record_path=RECORD, netlist_path=DIVIDER_EXTRACTED):
    """Predicted output error of the recorded sample with the divider as extracted from its layout now."""
    record = json.loads(Path(record_path).read_text())

    # Refuse a stale record, except for the divider, which the check reads as drawn
    divider = tuple(path.relative_to(ROOT).as_posix() for path in (DIVIDER_NETLIST, DIVIDER_LAYOUT))
    digest.require_fresh(record, ignore=divider, source=digest.shown(record_path))
    parameters = BlockParameters.from_dict(record["parameters"])
    if not Path(netlist_path).is_file():
        raise FileNotFoundError(f"{digest.shown(netlist_path)} is missing; extract the drawn divider first")
    ports, segments = read_divider(Path(netlist_path).read_text())
    upper, lower = divider_legs(ports, segments)
    drawn = divider_ratio(upper, lower)
    print(f"divider: {len(upper)} segments above FB, {len(lower)} below, drawn ratio {drawn:.6f}")

    # Move VOUT by the change of the drawn ratio since the record
    recorded = record["drawn_ratio"]
    parameters.vout_heavy_v *= recorded / drawn
    parameters.ratio *= drawn / recorded
    result = predict(parameters)
    result["divider_mv"] = 1000 * (REFERENCE_V / drawn - TARGET_V)
    print(f"divider_error_mv = {result['divider_mv']:.3f}")
    print(f"predicted trim code = {result['code']}")
    print(f"predicted_error_mv = {result['error_mv']:.3f}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Retention LDO model")
    parser.add_argument("command", choices=["check"])
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--netlist", default=str(DIVIDER_EXTRACTED))
    arguments = parser.parse_args(argv)
    try:
        result = check(arguments.record, arguments.netlist)
    except (digest.StaleRecord, FileNotFoundError, ValueError) as refusal:
        print(f"model check refused: {refusal}", file=sys.stderr)
        return 1

    # Hold the prediction to the specification's limit and the divider to its line of the error budget
    error, divider = result["error_mv"], result["divider_mv"]
    if error > LIMIT_MV:
        print(f"model check failed: predicted output error {error:.2f} mV is over {LIMIT_MV:g} mV")
        return 1
    if abs(divider) > DIVIDER_BUDGET_MV:
        print(f"model check failed: the drawn divider's ratio moves VOUT by {divider:.2f} mV, "
              f"more than its {DIVIDER_BUDGET_MV:g} mV line of the output-error budget")
        return 1
    print(f"model check passed: predicted output error {error:.2f} mV, divider {divider:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
