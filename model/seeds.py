"""Output error over many mismatch seeds"""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import digest, ldo_model
from model.ldo_model import BITS, LIMIT_MV

ROOT = ldo_model.ROOT
AMPLIFIER_NETLIST = ROOT / "netlist" / "ldo_erramp.sp"
SEED = 20261223
DRAWS = 10000
BOLTZMANN_OVER_Q = 8.617333e-5

# Slope factor of a long nfet_01v8 in weak inversion, which turns the DAC units' threshold mismatch into current
SLOPE_FACTOR = 1.3


def kit_global_parameters():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    return path.read_text()


def dac_unit_area(text, subckt="ldo_erramp"):
    """Gate area of one trim DAC unit, from the units XDU<bit>_<index> of the amplifier netlist.

    The draw takes 2^k equal units for bit k, so a missing unit or one of another size is an error.
    """
    body = re.search(rf"(?ims)^\.subckt\s+{subckt}\b(.*?)^\.ends", text)
    if body is None:
        raise ValueError(f"no subcircuit {subckt} in the amplifier netlist")
    lines = re.sub(r"\n\+", " ", body.group(1)).split("\n")
    areas, counts = {}, [0] * BITS
    for line in lines:
        line = re.sub(r"\s\$.*", "", line).strip()
        unit = re.match(r"(?i)xdu(\d+)_\d+\s", line)
        if unit is None:
            continue
        bit = int(unit.group(1))
        width = re.search(rf"(?i)\bw\s*=\s*({ldo_model.NUMBER})", line)
        length = re.search(rf"(?i)\bl\s*=\s*({ldo_model.NUMBER})", line)
        if bit >= BITS or width is None or length is None:
            raise ValueError(f"cannot read a trim DAC unit from: {line[:80]}")
        counts[bit] += 1
        areas[line.split()[0]] = float(width.group(1)) * float(length.group(1))
    expected = [2 ** bit for bit in range(BITS)]
    if counts != expected:
        raise ValueError(f"the trim DAC has {counts} units for bits 0 to {BITS - 1}, where the model expects {expected}")
    sizes = sorted(set(round(area, 9) for area in areas.values()))
    if len(sizes) != 1:
        raise ValueError(f"the trim DAC units differ in gate area ({', '.join(f'{size:g}' for size in sizes)} um2)")
    return sizes[0]


def unit_current_sigma(vth_mismatch_v_um, area_um2, temp_c):
    """Relative current sigma of a DAC unit in weak inversion."""
    thermal = BOLTZMANN_OVER_Q * (temp_c + ldo_model.CELSIUS_ZERO)
    return vth_mismatch_v_um / math.sqrt(area_um2) / (SLOPE_FACTOR * thermal)


def draw(record, upper, lower, resistor_mismatch, unit_sigma, count=DRAWS, seed=SEED):
    """Predicted code, output error and residual offsets of count mismatch draws."""
    generator = np.random.default_rng(seed)
    nominal = ldo_model.BlockParameters.from_dict(record["parameters"])
    offset = record["untrimmed_offset"]
    unit_step = sum(nominal.weights_mv) / (2 ** BITS - 1)
    ratio_excess = nominal.ratio - ldo_model.divider_ratio(upper, lower)
    vout_excess = nominal.vout_heavy_v - (nominal.vref_v + nominal.untrimmed_mv / 1000) / nominal.ratio

    untrimmed = offset["mean_mv"] + offset["sigma_mv"] * generator.standard_normal(count)
    ratios = ldo_model.draw_divider_ratios(upper, lower, resistor_mismatch, generator, count) + ratio_excess
    units = 1 + unit_sigma * generator.standard_normal((count, 2 ** BITS - 1))
    bounds = np.concatenate([[0], np.cumsum(2 ** np.arange(BITS))])

    results = {"code": [], "error_mv": [], "residual_mv": [], "swing_mv": []}
    for k in range(count):
        weights = [unit_step * units[k, bounds[bit]:bounds[bit + 1]].sum() for bit in range(BITS)]
        sample = ldo_model.BlockParameters(
            untrimmed_mv=untrimmed[k], weights_mv=weights, vref_v=nominal.vref_v, ratio=ratios[k],
            vout_heavy_v=(nominal.vref_v + untrimmed[k] / 1000) / ratios[k] + vout_excess,
            light_mv=nominal.light_mv, far_mv=nominal.far_mv, temp_c=nominal.temp_c)
        result = ldo_model.predict(sample)
        results["code"].append(result["code"])
        results["error_mv"].append(result["error_mv"])
        results["residual_mv"].append(result["residual_mv"])
        results["swing_mv"].append(ldo_model.worst_swing_residual_mv(untrimmed[k], weights, nominal.temp_c))
    return {name: np.array(values) for name, values in results.items()}


def summary(results):
    error, swing = results["error_mv"], results["swing_mv"]
    return {
        "draws": int(error.size),
        "error_mean_mv": float(error.mean()),
        "error_sigma_mv": float(error.std()),
        "error_max_mv": float(error.max()),
        "error_9973_mv": float(np.quantile(error, 0.9973)),
        "yield_15mv": float(np.mean(error <= LIMIT_MV)),
        "swing_residual_9973_mv": float(np.quantile(swing, 0.9973)),
        "swing_residual_max_mv": float(swing.max()),
        "static_residual_9973_mv": float(np.quantile(np.abs(results["residual_mv"]), 0.9973)),
        "code_min": int(results["code"].min()),
        "code_max": int(results["code"].max()),
    }


def histogram(error_mv, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3), dpi=100)
    axes.hist(error_mv, bins=60, color="tab:blue")
    axes.axvline(LIMIT_MV, color="tab:red", linestyle="--", label=f"{LIMIT_MV:g} mV limit")
    axes.set_xlabel("output error after calibration (mV)")
    axes.set_ylabel("draws")
    axes.set_xlim(0, LIMIT_MV * 1.1)
    axes.legend(frameon=False, loc="upper center")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output error over mismatch seeds")
    parser.add_argument("--record", default=str(ldo_model.RECORD))
    parser.add_argument("--out", default=str(ROOT / "build" / "model_seeds.json"))
    parser.add_argument("--png", default=str(ROOT / "doc" / "model_output_error.png"))
    parser.add_argument("--draws", type=int, default=DRAWS)
    arguments = parser.parse_args(argv)

    # Read the record, refused when stale, then the drawn divider and the kit's mismatch figures
    record = json.loads(Path(arguments.record).read_text())
    try:
        digest.require_fresh(record, source=digest.shown(arguments.record))
    except digest.StaleRecord as refusal:
        print(f"model seeds refused: {refusal}", file=sys.stderr)
        return 1
    print(f"record: {len(record['digest']['files'])} files match its digest")
    ports, segments = ldo_model.read_divider(ldo_model.DIVIDER_NETLIST.read_text())
    upper, lower = ldo_model.divider_legs(ports, segments)
    kit = kit_global_parameters()
    resistor_mismatch = ldo_model.kit_resistor_mismatch(kit)
    area = dac_unit_area(AMPLIFIER_NETLIST.read_text())
    unit_sigma = unit_current_sigma(ldo_model.kit_vth_mismatch(kit, "nfet_01v8"), area, record["parameters"]["temp_c"])
    ratio_sigma = ldo_model.divider_ratio_sigma(upper, lower, resistor_mismatch)
    print(f"record: {record['run']}")
    print(f"divider: {len(upper)} + {len(lower)} segments, ratio sigma {ratio_sigma:.3e} "
          f"({1000 * ldo_model.TARGET_V * ratio_sigma / 0.5:.3f} mV at VOUT)")
    print(f"DAC unit: {area:.1f} um2, current sigma {100 * unit_sigma:.2f}%")
    print(f"untrimmed offset: {record['untrimmed_offset']['mean_mv']:.3f} mV mean, "
          f"{record['untrimmed_offset']['sigma_mv']:.3f} mV sigma ({record['untrimmed_offset']['source']})")

    # Draw the seeds
    print(f"drawing {arguments.draws} seeds from seed {SEED}")
    results = draw(record, upper, lower, resistor_mismatch, unit_sigma, arguments.draws)
    figures = summary(results)
    figures |= {"seed": SEED, "record": record["run"], "ratio_sigma": ratio_sigma, "unit_sigma": unit_sigma}
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")

    # Write the numbers and the histogram
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(figures, indent=1) + "\n")
    histogram(results["error_mv"], arguments.png)
    print(f"wrote {out} and {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
