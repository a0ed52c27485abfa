"""Model bench"""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from model import ldo_model
from model.ldo_model import BITS, NO_TRIM

ROOT = ldo_model.ROOT
CALIBRATION_DECK = ROOT / "bench" / "calibration.sp"

# Trim code deck: code 32 from the operating point, then one bit at a time, then 31
# Stepping to 31 rather than to 0 keeps every step within 17 codes, so the slow tail after a step stays small.
CODE_STATES = [NO_TRIM] + [NO_TRIM + (1 << bit) for bit in range(BITS - 1)] + [NO_TRIM - 1]
CODE_HOLD = 120e-6
CODE_WINDOW = 20e-6
EDGE = 100e-9

# Regulation deck: 50 uA, then 1 uA, then VIN at the far end of its range, timed as the calibration bench does
HEAVY_LOAD = 50e-6
LIGHT_LOAD = 1e-6
HEAVY_WINDOW = (50e-6, 100e-6)
LOAD_STEP = 100e-6
LIGHT_WINDOW = (100e-6, 200e-6)
LINE_DELAY = 200e-6
LINE_RAMP = 10e-6
FAR_WINDOW = (100e-6, 150e-6)

# Noise
NOISE_BAND = (10.0, 100e3)
NOISE_FILE = "noise_spectrum.txt"
SWEEP = (1.0, 1e6)

# ngspice messages that void a run
SPICE_ERROR = re.compile(r"(?m)^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                         r"Timestep too small|no such command|Unable to open input file|^Undefined parameter|"
                         r"mismatched XSPICE|cannot open|out of range for sqrt|failed!?\s*$")
TOP_KEEP = (".param", ".func", ".model", ".global", ".csparam", ".option")


def say(message):
    print(message, flush=True)


# Read the calibration deck as signoff would run it

def subckt_names(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def expand(path, defined, parents=()):
    """The deck with its includes read in, less the files whose subcircuits the cell netlist already holds."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text())
    lines = []
    for line in text.replace("\n+", " ").split("\n"):
        match = re.match(r"""\s*\.(include|inc|lib)\s+['"]?([^'"\s]+)""", line, re.I)
        if match is None:
            if line.strip().lower() != ".end":
                lines.append(line)
            continue
        if match.group(1).lower() == "lib":
            raise RuntimeError(f"{path.name} loads a library ({line.strip()}); the header gives the models")
        other = (path.parent / match.group(2)).resolve()
        if not other.is_file():
            raise RuntimeError(f"{path.name} includes {match.group(2)}, which does not exist")
        if other in parents:
            continue
        names = subckt_names(other.read_text())
        if names and names <= defined:
            lines.append(f"* {other.name}: from the cell netlist")
            continue
        lines.append(f"* {other.name}")
        lines += expand(other, defined, (*parents, path))
    return lines


def link_cosim_images(lines, folder):
    """ngspice lowers the case of a path in sim_args, so each Icarus image is linked into the run folder."""
    linked = []
    for number, line in enumerate(lines):
        match = re.match(r'(?i)(\.model(?=.*ivlng).*sim_args\s*=\s*\[\s*")([^"]+)(".*)', line)
        if match:
            image = Path(match.group(2))
            if not image.is_file():
                raise RuntimeError(f"no co-simulation image at {image}")
            place = folder / f"cosim{number}"
            place.unlink(missing_ok=True)
            place.symlink_to(image)
            line = f"{match.group(1)}./{place.name}{match.group(3)}"
        linked.append(line)
    return linked


def kit_cells(text, defined):
    """Definitions of the kit standard cells that the text uses and nothing defines."""
    used = {word.lower() for word in re.findall(r"(?im)^\s*x\S*\s.*?\b(sky130_fd_sc_hd__\w+)", text)}
    wanted = used - defined - subckt_names(text)
    if not wanted:
        return ""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    source = library.read_text()
    blocks = []
    for name in sorted(wanted):
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", source)
        if match is None:
            raise RuntimeError(f"the kit has no standard cell {name}")
        blocks.append(match.group(0))
    return "\n".join(blocks)


def split_deck(lines):
    """Subcircuit blocks and top-level lines of an expanded deck, without its control block."""
    definitions, top, depth, control = [], [], 0, False
    for line in lines:
        first = line.strip().split()[0].lower() if line.strip() else ""
        if first == ".control":
            control = True
        if control:
            control = first != ".endc"
            continue
        if first == ".subckt":
            depth += 1
        if depth:
            definitions.append(line)
        elif first and not first.startswith("*"):
            top.append(line)
        if first == ".ends":
            depth -= 1
    return definitions, top


def instances_through_dut(top):
    """The deck's instances in their order, up to the regulator; the kit draws mismatch in this order."""
    kept, dut = [], None
    for line in top:
        words = line.split()
        if words[0].lower().startswith("x"):
            kept.append(line)
            if words[-1].lower() == "ldo_top":
                dut = words[0]
                break
    if dut is None:
        raise RuntimeError("the calibration deck has no ldo_top instance")
    nodes = {node.upper() for line in kept for node in line.split()[1:-1]}
    missing = {"VIN", "VREF", "VOUT", "CAL", "PRESET", "IREF", *(f"T{bit}" for bit in range(BITS))} - nodes
    if missing:
        raise RuntimeError(f"the calibration deck's instances leave out the nodes {sorted(missing)}")
    return kept, dut


# Decks

def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v}" for t, v in points) + ")"


def stepped(levels, starts):
    """A PWL that holds each level from its start and moves in one edge."""
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], starts[1:]):
        points += [(start, points[-1][1]), (start + EDGE, level)]
    return pwl(points)


def bench_sources(vin, iload, trim):
    return ["* supply and reference through its output impedance", f"vin VIN 0 {vin}",
            "vref0 VREF0 0 dc 0.6 ac 1", "rref VREF0 VREF 100k", "cref VREF 0 1p",
            "* closed loop, preset off", "vcal CAL 0 0", "vpreset PRESET 0 0",
            f"iload 0 IREF {iload}", "* trim code through 1 kOhm", *trim]


def code_deck(head, instances, dut):
    starts = [k * CODE_HOLD for k in range(len(CODE_STATES))]
    trim = []
    for bit in range(BITS):
        levels = [f"{{vdd*{(code >> bit) & 1}}}" for code in CODE_STATES]
        trim += [f"vb{bit} B{bit} 0 {stepped(levels, starts)}", f"rb{bit} B{bit} T{bit} 1k"]
    lines = [*head, *bench_sources("{vdd}", HEAVY_LOAD, trim), "* the calibration deck's instances, in its order", *instances]

    lines += [".control", f"save v(VOUT) v(VREF) v({dut}.inn) v({dut}.fb)",
              "optran 0 0 0 1u 1m 0", f"tran 200n {len(CODE_STATES) * CODE_HOLD:.9g}",
              f"let offset = v({dut}.inn) - v(VREF)", f"let ratio = v({dut}.fb) / v(VOUT)"]
    for code, start in zip(CODE_STATES, starts):
        window = f"from={start + CODE_HOLD - CODE_WINDOW:.9g} to={start + CODE_HOLD - 0.1e-6:.9g}"
        lines.append(f"meas tran offset_c{code} avg offset {window}")
        if code == NO_TRIM:
            lines += [f"meas tran ratio_heavy avg ratio {window}", f"meas tran vref_heavy avg v(VREF) {window}"]
    return lines + [".endc"]


def regulation_deck(head, instances, dut, vfar_line):
    line_step = LOAD_STEP + LINE_DELAY
    vin = f"pwl(0 {{vdd}} {line_step:.9g} {{vdd}} {line_step + LINE_RAMP:.9g} {{vfar}})"
    iload = f"pwl(0 {HEAVY_LOAD} {LOAD_STEP:.9g} {HEAVY_LOAD} {LOAD_STEP + EDGE:.9g} {LIGHT_LOAD})"
    trim = [f"vt{bit} T{bit} 0 {{vdd*{(NO_TRIM >> bit) & 1}}}" for bit in range(BITS)]
    lines = [*head, vfar_line, *bench_sources(vin, iload, trim), "* the calibration deck's instances, in its order", *instances]

    def window(name, kind, start, span):
        return f"meas tran {name} {kind} v(VOUT) from={start + span[0]:.9g} to={start + span[1]:.9g}"

    lines += [".control", f"save v(VOUT) v(VREF) v({dut}.inn)",
              "optran 0 0 0 1u 1m 0", f"tran 200n {line_step + FAR_WINDOW[1]:.9g}",
              f"let offset = v({dut}.inn) - v(VREF)",
              f"meas tran offset_heavy avg offset from={HEAVY_WINDOW[0]:.9g} to={HEAVY_WINDOW[1]:.9g}",
              window("vout_heavy", "avg", 0, HEAVY_WINDOW),
              window("light_min", "min", LOAD_STEP, LIGHT_WINDOW), window("light_max", "max", LOAD_STEP, LIGHT_WINDOW),
              window("far_min", "min", line_step, FAR_WINDOW), window("far_max", "max", line_step, FAR_WINDOW)]
    return lines + [".endc"]


def noise_deck(head, instances, dut):
    trim = [f"vt{bit} T{bit} 0 {{vdd*{(NO_TRIM >> bit) & 1}}}" for bit in range(BITS)]
    lines = [*head, *bench_sources("{vdd}", LIGHT_LOAD, trim), "* the calibration deck's instances, in its order", *instances]
    lines += [".control", "optran 0 0 0 1u 1m 0", f"noise v(VOUT) vref0 dec 20 {SWEEP[0]:g} {SWEEP[1]:g}",
              'echo "noise_total = $&onoise_total"', "setplot previous", f"wrdata {NOISE_FILE} onoise_spectrum", ".endc"]
    return lines


def write_deck(folder, name, title, header, body, tail):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {title}", f'.include "{header}"', '.include "cells.spice"', *body, *tail, ".end", ""]))
    return deck


def run_spice(folder, deck, minutes=30):
    say(f"running ngspice on {deck.name}")
    start = time.monotonic()
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as output:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, timeout=minutes * 60)
    text = log.read_text(errors="replace")
    seconds = time.monotonic() - start
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exited with {done.returncode} on {deck.name}; see {log}")
    found = [line.strip() for line in text.split("\n") if SPICE_ERROR.search(line)]
    if found:
        raise RuntimeError(f"ngspice reported on {deck.name}: {found[0][:160]}; see {log}")
    say(f"{deck.name} took {seconds:.0f} s")
    return text, seconds


# Model inputs from the logs

def block_parameters(code_log, regulation_log, temp_c):
    names = [f"offset_c{code}" for code in CODE_STATES] + ["ratio_heavy", "vref_heavy"]
    codes = ldo_model.read_figures(code_log, names, "trim code deck log")
    regulation = ldo_model.read_figures(regulation_log, ["offset_heavy", "vout_heavy", "light_min", "light_max",
                                                         "far_min", "far_max"], "regulation deck log")
    offset = {code: 1000 * codes[f"offset_c{code}"] for code in CODE_STATES}
    weights = [offset[NO_TRIM] - offset[NO_TRIM + (1 << bit)] for bit in range(BITS - 1)]
    # Code 31 clears bit 5 and sets bits 0 to 4
    weights.append(offset[NO_TRIM - 1] - offset[NO_TRIM] + sum(weights))
    heavy = regulation["vout_heavy"]
    parameters = ldo_model.BlockParameters(
        untrimmed_mv=offset[NO_TRIM], weights_mv=weights, vref_v=codes["vref_heavy"], ratio=codes["ratio_heavy"],
        vout_heavy_v=heavy,
        light_mv=(1000 * (regulation["light_min"] - heavy), 1000 * (regulation["light_max"] - heavy)),
        far_mv=(1000 * (regulation["far_min"] - heavy), 1000 * (regulation["far_max"] - heavy)), temp_c=temp_c)
    return parameters, 1000 * regulation["offset_heavy"]


def main():
    started = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    say(f"model bench at {os.environ.get('SIGNOFF_CORNER')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}, in {folder}")

    # Read the calibration deck as it stands
    cell_text = netlist.read_text()
    defined = subckt_names(cell_text)
    expanded = link_cosim_images(expand(CALIBRATION_DECK, defined), folder)
    extra = kit_cells("\n".join(expanded), defined)
    header_params = [line for line in header.read_text().split("\n") if line.lower().startswith(".param")]
    tail = header_params
    vfar = [line for line in expanded if re.match(r"(?i)\s*\.param\s+vfar\s*=", line)]
    if not vfar:
        raise RuntimeError("the calibration deck defines no vfar, the far end of the supply range")
    definitions, top = split_deck(expanded)
    instances, dut = instances_through_dut(top)
    head = [extra, *definitions, *(line for line in top if line.split()[0].lower() in TOP_KEEP)]

    # Block figures, one operating point each
    deck = write_deck(folder, "codes", "Model trim code figures", header, code_deck(head, instances, dut), tail)
    code_log, code_seconds = run_spice(folder, deck)
    deck = write_deck(folder, "regulation", "Model load and line figures", header,
                      regulation_deck(head, instances, dut, vfar[-1]), tail)
    regulation_log, regulation_seconds = run_spice(folder, deck)
    parameters, regulation_offset = block_parameters(code_log, regulation_log, temp_c)
    deck = write_deck(folder, "noise", "Model output noise", header, noise_deck(head, instances, dut), tail)
    noise_log, noise_seconds = run_spice(folder, deck)
    frequency, density = ldo_model.read_noise_spectrum(folder / NOISE_FILE)
    noise_uv = 1e6 * ldo_model.integrate_noise(frequency, density, *NOISE_BAND)

    # Check the spectrum as read against ngspice's own total over the sweep
    total = ldo_model.read_figures(noise_log, ["noise_total"], "noise deck log")["noise_total"]
    swept = ldo_model.integrate_noise(frequency, density, *SWEEP)
    if abs(swept / total - 1) > 0.02:
        raise RuntimeError(f"the noise spectrum integrates to {swept:.4g} V over the sweep, ngspice to {total:.4g} V")

    # Transistor calibration of the same sample
    deck = write_deck(folder, "calibration", "Calibration deck, as the model bench runs it", header, [extra, *expanded], tail)
    calibration_log, calibration_seconds = run_spice(folder, deck)
    transistor = ldo_model.read_figures(calibration_log, ["vout_error_mv", "os_heavy", "offset_residual_mv"], "calibration log")
    transistor_code = ldo_model.read_final_code(calibration_log)

    # Model
    result = ldo_model.predict(parameters)
    gap = abs(result["error_mv"] - transistor["vout_error_mv"])
    implied_untrimmed = 1000 * transistor["os_heavy"] + ldo_model.trim_mv(transistor_code, parameters.weights_mv)
    swing = ldo_model.worst_swing_residual_mv(parameters.untrimmed_mv, parameters.weights_mv, temp_c)
    (folder / "parameters.json").write_text(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER"),
                                                        "seed": os.environ.get("SIGNOFF_SEED"),
                                                        "parameters": vars(parameters), "noise_uv_rms": noise_uv,
                                                        "noise_band_hz": NOISE_BAND}, indent=1))

    say("block figures (code 32, 50 uA unless named)")
    say(f"untrimmed_mv = {parameters.untrimmed_mv:.4f}")
    for bit, weight in enumerate(parameters.weights_mv):
        say(f"weight_bit{bit}_mv = {weight:.4f}")
    say(f"divider_ratio = {parameters.ratio:.6f}")
    say(f"load_term_mv = {parameters.light_mv[0]:.4f} to {parameters.light_mv[1]:.4f}")
    say(f"line_term_mv = {parameters.far_mv[0]:.4f} to {parameters.far_mv[1]:.4f}")
    say(f"untrimmed_regulation_deck_mv = {regulation_offset:.4f}")
    say(f"noise_uv_rms = {noise_uv:.2f}")
    say(f"noise band {NOISE_BAND[0]:g} Hz to {NOISE_BAND[1]:g} Hz at 1 uA, code 32")
    say("model against the transistor calibration of the same sample")
    say(f"predicted_code = {result['code']}")
    say(f"transistor_code = {transistor_code}")
    say(f"untrimmed_from_calibration_mv = {implied_untrimmed:.4f}")
    say(f"predicted_residual_mv = {result['residual_mv']:.4f}")
    say(f"transistor_residual_mv = {1000 * transistor['os_heavy']:.4f}")
    say(f"predicted_swing_residual_mv = {swing:.4f}")
    say(f"predicted_error_mv = {result['error_mv']:.4f}")
    say(f"transistor_error_mv = {transistor['vout_error_mv']:.4f}")
    say(f"gap_mv = {gap:.4f}")
    say(f"deck times: codes {code_seconds:.0f} s, regulation {regulation_seconds:.0f} s, noise {noise_seconds:.0f} s, "
        f"calibration {calibration_seconds:.0f} s, bench {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
