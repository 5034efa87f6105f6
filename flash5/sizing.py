#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# DESIGN TARGETS
SIGMA_LIMIT_MV = 2.3
SYSTEMATIC_LIMIT_MV = 1.0
LATCH_OWN_LIMIT_MV = 5.0
CVDIV_LIMIT_PF = 2.0
VSD_MIN_V = 0.25
TAIL_HEADROOM_V = 0.6
TRIP_LIMIT_MV = 60.0

SLICES = 31
SEGMENTS = 32
VREFN_V = 0.3
LSB_V = 0.025
DIVIDE = 5
DIVIDER_ABOVE = 4
DIVIDER_BELOW = 1
DIVIDER_UNIT_OHM = 100e3
TRIP_VIN_V = {8: 2.5, 12: 3.0}

# The tail reference carries 1 uA at tt and 27 C, and each candidate's tail
# is a multiple of it.
REFERENCE_A = 1e-6
PERIOD_S = 1e-6
CIN_HZ = 100e3

# Shares of the 3-sigma trip error at VIN for the ladder and the divider.
# The comparator's share follows from its predicted sigma.
LADDER_SHARE_MV = 12.0
DIVIDER_SHARE_MV = 19.0

# The VDIV route along the column of slices is not drawn yet, so it is
# carried as an allowance until extraction measures it.
ROUTE_ALLOWANCE_PF = 0.15

# SEARCH GRID
PAIR_UNITS = 4
PAIR_LENGTHS_UM = (1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0)
PAIR_UNIT_WIDTHS_UM = (1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 7.5)
PAIR_AREA_MAX_UM2 = 100.0
OUTPUT_COMMON_MODES_V = (0.5, 0.6)
TAIL_CURRENTS_A = (0.5e-6, 0.75e-6, 1.0e-6, 1.5e-6)
LADDER_SQUARES = 2

# Width of the loads and the tail reference in the deck. The load width
# changes only parasitics there, and the choice of the load comes after.
DECK_RESISTOR_W_UM = 0.69

# The latch's input switches and their half-width dummies. A dummy cannot be
# narrower than the kit's least width, so the switch is at least twice it.
SWITCH_L_UM = 0.5
SWITCH_WIDTHS_UM = (0.84, 1.0, 1.5, 2.0)
DUMMY_SHARE = 0.5
NFET_MIN_W_UM = 0.42
SWITCH_TAU_SHARE = 0.1
SWITCH_OVERDRIVE_MIN_V = 0.5
# The tail capacitor, a square cap_mim_m3_1. The tail current must slew it
# across the step between code centres 0 and 31 at VDIV within a quarter of
# a period.
TAIL_CAP_SIDES_UM = (6, 8, 11, 16, 22)
TAIL_SLEW_LIMIT_S = 0.25e-6
STEP_VDIV_V = 31 * LSB_V
DEVICES = {"nmos": "nfet_g5v0d10v5", "pmos": "pfet_g5v0d10v5"}
UT_PER_K = 8.617333262e-5


class SizingError(Exception):
    pass


# KIT
def kit_root(pdk_root, kit):
    if not pdk_root:
        raise SizingError("sizing: PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    models = root / "libs.tech" / "combined" / "continuous"
    if not models.is_dir():
        raise SizingError(f"sizing: no kit {kit} under {pdk_root}")
    return root


def kit_constant(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"sizing: cannot read {path}: {error.strerror}") from None
    pattern = re.compile(rf"^\+?\s*(?:\.param\s+)?{re.escape(name)}\s*=\s*(.*)$", re.M)
    found = pattern.findall(text)
    if not found:
        raise SizingError(f"sizing: no value of {name} in {path}")
    if len(found) > 1:
        raise SizingError(f"sizing: {name} is defined {len(found)} times in {path}")
    field = found[0].split(";")[0].strip()
    try:
        value = float(field)
    except ValueError:
        raise SizingError(f"sizing: {name} in {path} is not a number: '{field}'") from None
    if not value > 0 or math.isinf(value):
        raise SizingError(f"sizing: {name} in {path} is not a positive number: '{field}'")
    return value


def mismatch_constants(root):
    models = Path(root) / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    constants = {}
    for kind, device in DEVICES.items():
        constants[f"avt_{kind}"] = 1000.0 * kit_constant(models, f"sw_mm_vth0_sky130_fd_pr__{device}")
    constants["res_body"] = kit_constant(models, "sw_mm_sky130_fd_pr__res_xhigh_po")
    constants["res_head"] = kit_constant(models, "sw_mm_sky130_fd_pr__res_generic_po_head")
    return constants


def resistor_widths(root):
    path = Path(root) / "libs.tech" / "combined" / "rescap" / "sky130_fd_pr__model__res.model.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"sizing: cannot read {path}: {error.strerror}") from None
    found = re.findall(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)\s", text, re.M)
    if not found:
        raise SizingError(f"sizing: no width-named res_xhigh_po subcircuit in {path}")
    return sorted(float(f"{whole}.{part}") for whole, part in found)


# ngspice leaves the temperature coefficients out of the kit's res_xhigh_po
# body, whose resistance depends on its own voltage, so the script applies
# them by hand to a resistance that it simulated.
def body_temperature(root, res):
    folder = Path(root) / "libs.tech" / "combined" / "continuous"
    models = folder / "models_resistors.spice"
    sheet = folder / f"parameters_res_{res}.spice"
    texts = {}
    for path in (models, sheet):
        try:
            texts[path] = path.read_text()
        except OSError as error:
            raise SizingError(f"sizing: cannot read {path}: {error.strerror}") from None
    number = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    found = re.findall(rf"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*{number}\s*([-+])\s*{number}"
                       rf"\s*\*\s*sw_sky130_fd_pr__res_xhigh_po_rs\s*\}}\s+tc2\s*=\s*{number}"
                       rf"\s+tnom\s*=\s*{number}\s*$", texts[models], re.M)
    if len(found) != 1:
        raise SizingError(f"sizing: no single temperature law of the res_xhigh_po body in {models}")
    first, sign, slope, tc2, tnom = found[0]
    rates = re.findall(rf"^\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{{\s*{number}\s*\+"
                       rf"\s*corner_factor\s*\*\s*{number}\s*\}}", texts[sheet], re.M)
    if len(rates) != 1:
        raise SizingError(f"sizing: no single sheet resistance of res_xhigh_po in {sheet}")
    rs = float(rates[0][0]) + float(rates[0][1])
    tc1 = float(first) + (1 if sign == "+" else -1) * float(slope) * rs
    return {"tc1": tc1, "tc2": float(tc2), "tnom": float(tnom)}


def body_factor(law, temp):
    delta = temp - law["tnom"]
    return 1 + law["tc1"] * delta + law["tc2"] * delta * delta


# POINTS
def corner_points(limits, row="offset"):
    try:
        with open(limits, "rb") as handle:
            spec = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"sizing: cannot read the limits {limits}: {error}") from None
    corners = {corner["name"]: corner for corner in spec.get("corner", [])}
    rows = [entry for entry in spec.get("spec", []) if entry.get("name") == row]
    if not rows:
        raise SizingError(f"sizing: {limits} has no row {row}")
    entry = rows[0]
    names = entry.get("corners", list(corners))
    at = entry.get("at", {})
    points = []
    for name in names:
        if name not in corners:
            raise SizingError(f"sizing: row {row} names corner {name}, which {limits} does not define")
        corner = corners[name]
        for temp in at.get("temp", [corner["temp"]]):
            for vdd in at.get("vdd", [corner["vdd"]]):
                points.append({
                    "corner": name,
                    "process": corner["process"],
                    "res": corner.get("res", "nom"),
                    "cap": corner.get("cap", "nom"),
                    "temp": float(temp),
                    "vdd": float(vdd),
                })
    if not points:
        raise SizingError(f"sizing: row {row} of {limits} gives no point")
    return points


def model_includes(root, process, res, cap):
    combined = Path(root) / "libs.tech" / "combined"
    rescap = {"nom": "typical", "high": "high", "low": "low"}
    if res not in rescap or cap not in rescap:
        raise SizingError(f"sizing: no models for resistors '{res}' and capacitors '{cap}'")
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
    ]
    files += [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{rescap[res]}__cap_{rescap[cap]}.spice",
        f"rescap/res_{rescap[res]}__cap_{rescap[cap]}__lin.spice",
        "rescap/sky130_fd_pr__model__res.model.spice",
    ]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise SizingError(f"sizing: the kit has no {path}")
        lines.append(f".include {path}")
    return lines


# LATCH CELL
# The latch is a drawn cell. Its input pair is sized by the slice's offset
# study, and the sizing takes it as it stands.
def latch_input(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing: no latch netlist {path}")
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in ("xinp", "xinn"):
            sizes = dict(field.split("=", 1) for field in fields[5:] if "=" in field)
            try:
                found.append((float(sizes["w"]), float(sizes["l"])))
            except (KeyError, ValueError):
                raise SizingError(f"sizing: cannot read the size of {fields[0]} in {path}") from None
    if len(found) != 2:
        raise SizingError(f"sizing: {path} must hold Xinp and Xinn once each")
    if found[0] != found[1]:
        raise SizingError(f"sizing: the latch input devices in {path} differ, {found[0]} and {found[1]}")
    w, l = found[0]
    if not (w > 0 and l > 0):
        raise SizingError(f"sizing: the latch input devices in {path} have no size")
    return {"w": w, "l": l, "path": path}


# BUDGET
def pair_sigma(avt, w, l):
    for value in (avt, w, l):
        if not value > 0:
            raise SizingError(f"sizing: pair_sigma needs positive numbers, got {value}")
    return math.sqrt(2.0) * avt / math.sqrt(w * l)


def total_sigma(contributors):
    if not contributors:
        raise SizingError("sizing: no offset contributor")
    for name, sigma in contributors:
        if not sigma >= 0 or math.isinf(sigma):
            raise SizingError(f"sizing: contributor {name} has no usable sigma: {sigma}")
    total = math.sqrt(sum(sigma * sigma for _, sigma in contributors))
    largest = max(contributors, key=lambda item: item[1])[0]
    return total, largest


def within(value, limit):
    return value <= limit * (1 + 1e-12)


def worst(items, key):
    if not items:
        raise SizingError("sizing: nothing to pick the worst of")
    return max(items, key=key)


def segment_sigma(constants, fit, w, l):
    body = fit["body_per_um"] * (l - fit["offset_um"])
    head = fit["head_ohm"]
    variance = (body * constants["res_body"] / math.sqrt(w * l)) ** 2 \
        + 2 * (head * constants["res_head"] / math.sqrt(w)) ** 2
    return math.sqrt(variance) / (body + 2 * head)


def resistor_length(fit, ohms):
    body = ohms - 2 * fit["head_ohm"]
    if body <= 0:
        raise SizingError(f"sizing: no body length gives {ohms:.0f} ohms")
    return round((body / fit["body_per_um"] + fit["offset_um"]) / 0.005) * 0.005


def tap_sigma(sigma, k, span):
    return span * sigma * math.sqrt(k * (SEGMENTS - k) / SEGMENTS) / SEGMENTS


def divider_sigma(sigma):
    ratio = DIVIDER_BELOW / (DIVIDER_ABOVE + DIVIDER_BELOW)
    return (1 - ratio) * sigma * math.sqrt(1 / DIVIDER_ABOVE + 1 / DIVIDER_BELOW)


def residual(first, second, time):
    if math.isclose(first, second, rel_tol=1e-9):
        return (1 + time / first) * math.exp(-time / first)
    return (first * math.exp(-time / first) - second * math.exp(-time / second)) / (first - second)


def trip_error(sigmas, systematic):
    return 3 * math.sqrt(sum(sigma * sigma for sigma in sigmas)) + systematic


# NGSPICE
def run_deck(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise SizingError(f"sizing: cannot run ngspice: {error.strerror}") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SizingError(f"sizing: ngspice failed on {deck} (exit {result.returncode})")
    return read_prints(result.stdout, deck)


def read_prints(text, deck):
    sections = {}
    current = None
    for line in text.splitlines():
        marker = re.match(r"^section (\S+)$", line.strip())
        if marker:
            current = sections.setdefault(marker.group(1), {})
            continue
        value = re.match(r"^(\S+) = (\S+)$", line.strip())
        if value and current is not None:
            try:
                number = float(value.group(2))
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise SizingError(f"sizing: unreadable value in the output of {deck}: {line.strip()}")
            current[value.group(1).lower()] = number
    return sections


def take(sections, section, name, deck):
    try:
        return sections[section][name.lower()]
    except KeyError:
        raise SizingError(f"sizing: ngspice printed no {name} in section {section} of {deck}") from None


# Width in a SPICE name, 2.85 um as 2p85, as the kit names its subcircuits.
def width_tag(w):
    return f"{w:.2f}".replace(".", "p")


def resistor_model(w):
    return f"sky130_fd_pr__res_xhigh_po_{width_tag(w)}"


# NOMINAL RUN
def characterise_resistors(root, widths, folder):
    lines = ["res_xhigh_po heads and bodies at tt, 27 C"] + model_includes(root, "tt", "nom", "nom")
    lengths = (10.0, 100.0)
    names = []
    for w in widths:
        for l in lengths:
            name = f"{width_tag(w)}_{l:.0f}"
            lines += [f"Vr{name} a{name} 0 0.1", f"Xr{name} a{name} 0 0 {resistor_model(w)} l={l}"]
            names.append(name)
    lines += [".control", "op", "echo section resistors"]
    for name in names:
        lines.append(f"print i(vr{name}) v(xr{name}.x0.t1) v(xr{name}.x0.t2)")
    lines += [".endc", ".end"]
    sections = run_deck(folder, lines)
    deck = folder / "run.sp"
    fits = {}
    for w in widths:
        bodies = []
        heads = []
        for l in lengths:
            name = f"{width_tag(w)}_{l:.0f}"
            current = -take(sections, "resistors", f"i(vr{name})", deck)
            t1 = take(sections, "resistors", f"v(xr{name}.x0.t1)", deck)
            t2 = take(sections, "resistors", f"v(xr{name}.x0.t2)", deck)
            if not current > 0:
                raise SizingError(f"sizing: no current through the {w} um resistor in {deck}")
            bodies.append((t1 - t2) / current)
            heads.append((0.1 - t1) / current)
        slope = (bodies[1] - bodies[0]) / (lengths[1] - lengths[0])
        fits[w] = {
            "body_per_um": slope,
            "offset_um": lengths[0] - bodies[0] / slope,
            "head_ohm": sum(heads) / len(heads),
        }
    return fits


# PREAMP CANDIDATES
# A pair whose own sigma is past the comparator's limit is left out before
# anything is simulated.
def pair_candidates(avt):
    found = []
    for l in PAIR_LENGTHS_UM:
        for unit in PAIR_UNIT_WIDTHS_UM:
            w = PAIR_UNITS * unit
            if w * l <= PAIR_AREA_MAX_UM2 and within(pair_sigma(avt, w, l), SIGMA_LIMIT_MV):
                found.append((unit, l))
    return found


def preamp_candidates(avt, fits, deck_width):
    found = []
    for unit, l in pair_candidates(avt):
        for common in OUTPUT_COMMON_MODES_V:
            for tail in TAIL_CURRENTS_A:
                load = 2 * common / tail
                found.append({
                    "unit_w": unit,
                    "l": l,
                    "tail": tail,
                    "common": common,
                    "load_ohm": load,
                    "deck_load_l": resistor_length(fits[deck_width], load),
                })
    return found


def preamp_deck(root, point, candidates, reference_l, reference_volts, deck_width, latch):
    device = "sky130_fd_pr__pfet_g5v0d10v5"
    load_model = resistor_model(deck_width)
    lines = [f"preamp candidates at {point['corner']}"]
    lines += model_includes(root, point["process"], point["res"], point["cap"])
    lines += [
        "Vdd vdd 0 3.3",
        "Vcm cm 0 0.7",
        "Vid sig cm 0",
        # The tail follows a weak-inversion constant-gm bias, a current
        # proportional to absolute temperature over the resistance of a
        # res_xhigh_po reference.
        f"Bptat ptat 0 V = {reference_volts:.9g}*(temper+273.15)/300.15",
        "Vref ptat refr 0",
        f"Xref refr 0 0 {load_model} l={reference_l:.3f}",
    ]
    for k, candidate in enumerate(candidates):
        w = candidate["unit_w"]
        l = candidate["l"]
        lines += [
            f"Ftail{k} vdd tail{k} Vref {candidate['tail'] / REFERENCE_A:g}",
            f"Vin{k} sig in{k} 0 ac 1",
            f"Xa{k} outa{k} in{k} tail{k} tail{k} {device} w={w} l={l} m={PAIR_UNITS}",
            f"Xb{k} outb{k} cm tail{k} tail{k} {device} w={w} l={l} m={PAIR_UNITS}",
            f"Xla{k} outa{k} 0 0 {load_model} l={candidate['deck_load_l']:.3f}",
            f"Xlb{k} outb{k} 0 0 {load_model} l={candidate['deck_load_l']:.3f}",
        ]
    # The latch cell in reset, both inputs at an output common mode, loads
    # each preamp output with one of its inputs.
    lines.append(f".include {latch['path']}")
    for j, common in enumerate(OUTPUT_COMMON_MODES_V):
        bias = common * (point["temp"] + 273.15) / 300.15
        lines += [f"Vprobe{j} gate{j} 0 {bias:.4f} ac 1",
                  f"Vother{j} other{j} 0 {bias:.4f}",
                  f"Xprobe{j} gate{j} other{j} up{j} down{j} vdd vdd 0 latch"]
    lines += [".control", f"set temp = {point['temp']:g}", f"alter vdd dc = {point['vdd']:g}"]
    for tap in (1, SLICES):
        vdiv = VREFN_V + tap * LSB_V
        lines += [f"alter vcm dc = {vdiv:g}", "alter vid dc = 0", "op", f"echo section op{tap}"]
        for k in range(len(candidates)):
            name = f"m.xa{k}.m{device}"
            lines.append(f"print v(outa{k}) v(outb{k}) v(tail{k}) @{name}[gm] @{name}[id]")
        for sign, label in ((1, "plus"), (-1, "minus")):
            lines += [f"alter vid dc = {sign * 0.5e-3:g}", "op", f"echo section {label}{tap}"]
            for k in range(len(candidates)):
                lines.append(f"print v(outa{k})-v(outb{k})")
        lines += ["alter vid dc = 0", f"ac lin 1 {CIN_HZ:g} {CIN_HZ:g}", f"echo section ac{tap}"]
        for k in range(len(candidates)):
            lines.append(f"print imag(i(vin{k})) cph(v(outa{k})-v(outb{k}))")
    lines.append("echo section latch")
    for j in range(len(OUTPUT_COMMON_MODES_V)):
        lines.append(f"print imag(i(vprobe{j}))")
    lines += [".endc", ".end"]
    return lines


def divider_deck(root, point, fits, widths):
    lines = [f"divider at {point['corner']}"] + model_includes(root, point["process"], point["res"], point["cap"])
    lines.append("Vvin vin 0 3.0")
    for w in widths:
        model = resistor_model(w)
        name = width_tag(w)
        l = resistor_length(fits[w], DIVIDER_UNIT_OHM)
        nodes = [f"vin"] + [f"d{name}_{j}" for j in range(1, DIVIDER_ABOVE)] + [f"out{name}"]
        for j in range(DIVIDER_ABOVE):
            lines.append(f"Xa{name}_{j} {nodes[j]} {nodes[j + 1]} 0 {model} l={l:.3f}")
        lines += [f"Vsense{name} out{name} mid{name} 0 ac 1", f"Xb{name} mid{name} 0 0 {model} l={l:.3f}"]
    lines += [".control", f"set temp = {point['temp']:g}", "op", "echo section divider"]
    for w in widths:
        name = width_tag(w)
        lines.append(f"print v(out{name}) i(vsense{name})")
    lines += [".endc", ".end"]
    return lines


def simulate_point(root, point, candidates, reference, fits, widths, deck_width, latch, folder):
    law = body_temperature(root, point["res"])
    place = folder / f"{point['corner']}_{point['temp']:g}_{point['vdd']:g}".replace("-", "m")
    label = f"{point['corner']} {point['temp']:g} C {point['vdd']:.1f} V"
    lines = preamp_deck(root, point, candidates, reference["l"], reference["volts"], deck_width, latch)
    sections = run_deck(place / "preamp", lines)
    deck = place / "preamp" / "run.sp"
    ut = UT_PER_K * (point["temp"] + 273.15)
    results = []
    for k in range(len(candidates)):
        taps = {}
        for tap in (1, SLICES):
            outa = take(sections, f"op{tap}", f"v(outa{k})", deck)
            outb = take(sections, f"op{tap}", f"v(outb{k})", deck)
            tail = take(sections, f"op{tap}", f"v(tail{k})", deck)
            name = f"@m.xa{k}.msky130_fd_pr__pfet_g5v0d10v5"
            gm = take(sections, f"op{tap}", f"{name}[gm]", deck)
            drain = abs(take(sections, f"op{tap}", f"{name}[id]", deck))
            plus = take(sections, f"plus{tap}", f"v(outa{k})-v(outb{k})", deck)
            minus = take(sections, f"minus{tap}", f"v(outa{k})-v(outb{k})", deck)
            gain = -(plus - minus) / 1e-3
            if not gain > 0 or not gm > 0:
                raise SizingError(f"sizing: candidate {k} has no gain at {label}, tap {tap}, in {deck}")
            current = take(sections, f"ac{tap}", f"imag(i(vin{k}))", deck)
            phase = take(sections, f"ac{tap}", f"cph(v(outa{k})-v(outb{k}))", deck)
            output_ohm = gain / gm
            taps[tap] = {
                "output_ohm": output_ohm,
                "output_f": math.tan(abs(math.remainder(phase, math.pi))) / (2 * math.pi * CIN_HZ * output_ohm),
                "gain": gain,
                "common": (outa + outb) / 2,
                "systematic_mv": -1000 * (outa - outb) / gain,
                "vsd": tail - outa,
                "headroom": point["vdd"] - tail,
                "slope": drain / (gm * ut),
                "cin_f": abs(current) / (2 * math.pi * CIN_HZ),
                "tail_i": 2 * drain,
            }
        results.append(taps)
    omega = 2 * math.pi * CIN_HZ
    loading = {}
    for j, common in enumerate(OUTPUT_COMMON_MODES_V):
        loading[common] = abs(take(sections, "latch", f"imag(i(vprobe{j}))", deck)) / omega

    sections = run_deck(place / "divider", divider_deck(root, point, fits, widths))
    deck = place / "divider" / "run.sp"
    thevenin = {}
    for w in widths:
        name = width_tag(w)
        out = take(sections, "divider", f"v(out{name})", deck)
        current = abs(take(sections, "divider", f"i(vsense{name})", deck))
        above = (3.0 - out) / current
        below = out / current
        thevenin[w] = above * below / (above + below) * body_factor(law, point["temp"])
    return {"point": point, "label": label, "candidates": results, "thevenin": thevenin, "latch": loading}


# CHOICE
def evaluate(candidate, index, runs, constants, fits, latch, load_w):
    avt = constants["avt_pmos"]
    pair = pair_sigma(avt, PAIR_UNITS * candidate["unit_w"], candidate["l"])
    latch_own = pair_sigma(avt, latch["w"], latch["l"])
    load_l = resistor_length(fits[load_w], candidate["load_ohm"])
    load = segment_sigma(constants, fits[load_w], load_w, load_l)
    points = []
    for run in runs:
        thevenin = max(run["thevenin"].values())
        for tap, figures in run["candidates"][index].items():
            output_tau = figures["output_ohm"] * (figures["output_f"] + run["latch"][candidate["common"]])
            contributors = [
                ("input pair", pair),
                ("latch", latch_own / figures["gain"]),
                ("loads", 1000 * math.sqrt(2) * load * figures["common"] / figures["gain"]),
            ]
            total, largest = total_sigma(contributors)
            points.append({"label": run["label"], "tap": tap, "total": total, "largest": largest,
                           "contributors": contributors, "thevenin": thevenin,
                           "output_tau": output_tau, "spot": run["point"],
                           "latch_f": run["latch"][candidate["common"]], **figures})
    cvdiv = SLICES * max(item["cin_f"] for item in points) + ROUTE_ALLOWANCE_PF * 1e-12
    for item in points:
        item["residual"] = residual(item["thevenin"] * cvdiv, item["output_tau"], PERIOD_S)
    return {
        "candidate": candidate,
        "latch": latch,
        "load_w": load_w,
        "pair": pair,
        "latch_own": latch_own,
        "load_l": load_l,
        "load_sigma": load,
        "points": points,
        "worst": worst(points, key=lambda item: item["total"]),
        "slowest": worst(points, key=lambda item: item["residual"]),
        "cvdiv": cvdiv,
        "thevenin": max(item["thevenin"] for item in points),
        "area": 2 * PAIR_UNITS * candidate["unit_w"] * candidate["l"]
        + 2 * load_w * load_l,
    }


def misses(result):
    points = result["points"]
    found = []
    if not within(result["worst"]["total"], SIGMA_LIMIT_MV):
        found.append("sigma")
    if not within(result["latch_own"], LATCH_OWN_LIMIT_MV):
        found.append("latch")
    if not all(within(abs(item["systematic_mv"]), SYSTEMATIC_LIMIT_MV) for item in points):
        found.append("systematic")
    if not within(result["cvdiv"], CVDIV_LIMIT_PF * 1e-12):
        found.append("capacitance")
    if not within(result["slowest"]["residual"], 1 / (2 * SEGMENTS)):
        found.append("settling")
    if min(item["vsd"] for item in points) < VSD_MIN_V:
        found.append("vsd")
    if min(item["headroom"] for item in points) < TAIL_HEADROOM_V:
        found.append("headroom")
    return found


def choose(candidates, runs, constants, fits, widths, latch):
    feasible = []
    for index, candidate in enumerate(candidates):
        for load_w in widths:
            result = evaluate(candidate, index, runs, constants, fits, latch, load_w)
            if not misses(result):
                feasible.append(result)
    if not feasible:
        raise SizingError("sizing: no candidate meets the comparator budget")
    return least(feasible)


# Smallest drawn area, then the smallest sigma, so that the order of the
# candidates does not decide a tie.
def least(results):
    return min(results, key=lambda item: (round(item["area"], 6), item["worst"]["total"],
                                          item["candidate"]["l"], item["load_w"]))


def choose_ladder(constants, fits, widths):
    span = 1000 * SEGMENTS * LSB_V
    feasible = []
    for w in widths:
        sigma = segment_sigma(constants, fits[w], w, LADDER_SQUARES * w)
        taps = {k: tap_sigma(sigma, k, span) for k in TRIP_VIN_V}
        if all(within(3 * DIVIDE * value, LADDER_SHARE_MV) for value in taps.values()):
            feasible.append({"w": w, "l": LADDER_SQUARES * w, "sigma": sigma, "taps": taps})
    if not feasible:
        raise SizingError("sizing: no ladder segment width meets its share of the trip budget")
    return min(feasible, key=lambda item: item["w"] * item["l"])


def choose_divider(constants, fits, widths):
    feasible = []
    for w in widths:
        l = resistor_length(fits[w], DIVIDER_UNIT_OHM)
        ratio = divider_sigma(segment_sigma(constants, fits[w], w, l))
        trips = {k: 1000 * vin * ratio for k, vin in TRIP_VIN_V.items()}
        if all(within(3 * value, DIVIDER_SHARE_MV) for value in trips.values()):
            feasible.append({"w": w, "l": l, "sigma": ratio, "trips": trips})
    if not feasible:
        raise SizingError("sizing: no divider unit width meets its share of the trip budget")
    return min(feasible, key=lambda item: item["w"] * item["l"])


def trip_budget(comparator_mv, ladder, divider):
    systematic = DIVIDE * SYSTEMATIC_LIMIT_MV + 1000 * DIVIDE * LSB_V / 32
    trips = {}
    for k, vin in TRIP_VIN_V.items():
        sigmas = (DIVIDE * comparator_mv, DIVIDE * ladder["taps"][k], divider["trips"][k])
        trips[k] = {"vin": vin, "error": trip_error(sigmas, systematic), "systematic": systematic}
        if not within(trips[k]["error"], TRIP_LIMIT_MV):
            raise SizingError(f"sizing: the trip at {vin} V misses its budget by "
                              f"{trips[k]['error'] - TRIP_LIMIT_MV:.1f} mV")
    return trips


# INPUT SWITCHES AND TAIL CAPACITOR
# Each switch sits at the preamp output of the chosen candidate at taps 1
# and 31, gate at VDD, with no voltage across it. Each capacitor side is
# read from a 100 kHz ac run.
def switch_deck(root, point, levels):
    device = "sky130_fd_pr__nfet_g5v0d10v5"
    lines = [f"input switches and tail capacitors at {point['corner']}"]
    lines += model_includes(root, point["process"], point["res"], point["cap"])
    lines.append(f"Vdd vdd 0 {point['vdd']:g}")
    for tap, level in levels.items():
        lines.append(f"Vlevel{tap} level{tap} 0 {level:.6f}")
        for j, w in enumerate(SWITCH_WIDTHS_UM):
            lines.append(f"Xs{tap}_{j} level{tap} vdd level{tap} 0 {device} w={w} l={SWITCH_L_UM}")
    for j, side in enumerate(TAIL_CAP_SIDES_UM):
        lines += [f"Vcap{j} top{j} 0 1 ac 1", f"Xcap{j} top{j} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}"]
    lines += [".control", f"set temp = {point['temp']:g}", "op", "echo section switch"]
    for tap in levels:
        for j in range(len(SWITCH_WIDTHS_UM)):
            name = f"@m.xs{tap}_{j}.m{device}"
            lines.append(f"print {name}[gds] {name}[vth]")
    lines += [f"ac lin 1 {CIN_HZ:g} {CIN_HZ:g}", "echo section cap"]
    for j in range(len(TAIL_CAP_SIDES_UM)):
        lines.append(f"print imag(i(vcap{j}))")
    lines += [".endc", ".end"]
    return lines


def simulate_switches(root, best, folder):
    runs = []
    for point in {item["label"]: item for item in best["points"]}:
        items = [item for item in best["points"] if item["label"] == point]
        spot = items[0]["spot"]
        levels = {item["tap"]: item["common"] for item in items}
        place = folder / f"{spot['corner']}_{spot['temp']:g}_{spot['vdd']:g}".replace("-", "m")
        sections = run_deck(place, switch_deck(root, spot, levels))
        deck = place / "run.sp"
        device = "sky130_fd_pr__nfet_g5v0d10v5"
        for item in items:
            switches = []
            for j, w in enumerate(SWITCH_WIDTHS_UM):
                name = f"@m.xs{item['tap']}_{j}.m{device}"
                gds = take(sections, "switch", f"{name}[gds]", deck)
                vth = take(sections, "switch", f"{name}[vth]", deck)
                if not gds > 0:
                    raise SizingError(f"sizing: the {w} um switch does not conduct at {point}, tap {item['tap']}, in {deck}")
                switches.append({"w": w, "ohm": 1 / gds, "overdrive": spot["vdd"] - item["common"] - vth})
            caps = [abs(take(sections, "cap", f"imag(i(vcap{j}))", deck)) / (2 * math.pi * CIN_HZ)
                    for j in range(len(TAIL_CAP_SIDES_UM))]
            runs.append({"label": point, "tap": item["tap"], "output_tau": item["output_tau"],
                         "latch_f": item["latch_f"], "tail_i": item["tail_i"], "switches": switches, "caps": caps})
    return runs


# The narrowest switch whose time constant into the latch's input is at most
# a tenth of the preamp output's, with its overdrive at VDIV = 0.325 V and
# 1.075 V, at every point.
def choose_switch(runs):
    for j, w in enumerate(SWITCH_WIDTHS_UM):
        if DUMMY_SHARE * w < NFET_MIN_W_UM - 1e-9:
            continue
        items = [dict(run, **run["switches"][j]) for run in runs]
        for item in items:
            item["tau"] = item["ohm"] * item["latch_f"]
        slowest = worst(items, key=lambda item: item["tau"] / item["output_tau"])
        lowest = worst(items, key=lambda item: -item["overdrive"])
        if within(slowest["tau"], SWITCH_TAU_SHARE * slowest["output_tau"]) and \
                lowest["overdrive"] >= SWITCH_OVERDRIVE_MIN_V:
            return {"w": w, "l": SWITCH_L_UM, "dummy_w": DUMMY_SHARE * w, "slowest": slowest, "lowest": lowest}
    raise SizingError("sizing: no input switch meets its time constant and overdrive at every point")


# The largest tail capacitor that the least tail current slews across the
# full step at VDIV within the limit.
def choose_tail_cap(runs):
    for j in reversed(range(len(TAIL_CAP_SIDES_UM))):
        items = [dict(run, cap_f=run["caps"][j]) for run in runs]
        for item in items:
            item["slew_s"] = item["cap_f"] * STEP_VDIV_V / item["tail_i"]
        slowest = worst(items, key=lambda item: item["slew_s"])
        if within(slowest["slew_s"], TAIL_SLEW_LIMIT_S):
            return {"side": TAIL_CAP_SIDES_UM[j], "slowest": slowest}
    raise SizingError("sizing: no tail capacitor is slewed across the input step within its limit")


# OUTPUT
def parameter_rows(best, ladder, divider, switch, tail_cap):
    candidate = best["candidate"]
    return [
        ("pair_units", PAIR_UNITS, "units a side of the ABBA input pair"),
        ("pair_unit_w", candidate["unit_w"], "um"),
        ("pair_l", candidate["l"], "um"),
        ("tail_i", candidate["tail"], "A at tt and 27 C"),
        ("common_v", candidate["common"], "V, preamp output common mode at tt and 27 C"),
        ("load_w", best["load_w"], "um, res_xhigh_po"),
        ("load_l", round(best["load_l"], 3), "um"),
        ("latch_in_w", best["latch"]["w"], "um, latch input pair, as drawn in cells/latch.spice"),
        ("latch_in_l", best["latch"]["l"], "um"),
        ("ladder_w", ladder["w"], "um, res_xhigh_po segment"),
        ("ladder_l", round(ladder["l"], 3), "um"),
        ("divider_w", divider["w"], "um, res_xhigh_po unit"),
        ("divider_l", round(divider["l"], 3), "um"),
        ("switch_w", switch["w"], "um, nfet_g5v0d10v5 from each preamp output to the latch"),
        ("switch_l", switch["l"], "um"),
        ("dummy_w", switch["dummy_w"], "um, shorted dummy on each side of each switch"),
        ("tail_cap_side", tail_cap["side"], "um, square cap_mim_m3_1 from the pair's common source to VSS"),
    ]


def write_parameters(path, best, ladder, divider, switch, tail_cap):
    lines = ["* Written by flash5/sizing.py from the kit's models. Run `make sizing` after a change."]
    for name, value, unit in parameter_rows(best, ladder, divider, switch, tail_cap):
        lines.append(f".param {name} = {value:g}  $ {unit}")
    Path(path).write_text("\n".join(lines) + "\n")


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def write_table(path, result):
    best = result["best"]
    ladder = result["ladder"]
    divider = result["divider"]
    constants = result["constants"]
    candidate = best["candidate"]
    worst_point = best["worst"]
    slowest = best["slowest"]
    lines = [
        ".. Written by flash5/sizing.py. Run `make sizing` after a change.",
        "",
        "Comparator and resistor sizes",
        "=============================",
        "",
        "flash5/sizing.py reads the kit's mismatch constants, runs an ngspice operating point",
        "and a small-signal analysis of every candidate preamp at each point of the offset row,",
        "and keeps the candidate of least drawn area that meets every limit below. The",
        "schematics and the layout scripts read the sizes from flash5/sizing.param.",
        "",
        "Method",
        "------",
        "",
        "- The candidates span the pair's unit width and length, the tail current and the",
        "  output common mode at tt and 27 C. Each preamp has an ABBA pair of four units a",
        "  side with its n-well on the common source and res_xhigh_po loads to VSS.",
        "- The tail follows the law of a weak-inversion constant-gm bias, a current",
        "  proportional to absolute temperature over the resistance of a res_xhigh_po",
        "  reference. The output common mode therefore scales with temperature, and the",
        "  resistor corners cancel in it.",
        "- Gain is the differential output over a 1 mV input step at the operating point.",
        "  ID/(gm UT) is the effective slope factor of the VDIV-side device. The load",
        "  term refers the mismatch of two loads through the output common mode over the gain.",
        "- The input capacitance is read from a 100 kHz ac run and includes the Miller",
        "  charge of the drain overlap. The VDIV node is charged with it for all 31",
        "  comparators, although a comparator far from its trip presents less.",
        "- ngspice leaves out the temperature coefficient of the res_xhigh_po body, so the",
        "  divider's Thevenin resistance is scaled by hand with the kit's tc1 and tc2.",
        "  The preamp's common mode and gain do not depend on it, because the loads and the",
        "  tail reference share it.",
        "- The settling check takes VDIV and the preamp output as two poles in series. The",
        "  preamp output is loaded by one input of the latch cell in reset, whose common",
        "  source node floats there about one threshold above the gates.",
        "- The latch cell's input pair was chosen on the slice benches (see \"Comparator",
        "  slice\"), and the sizing reads it from cells/latch.spice. Its term here is",
        "  referred through the preamp gain. The latch's kick at the decision lowers that",
        "  gain to about 2.7 at ff, 125 C and 3.6 V, so the slice's Monte Carlo, not",
        "  this term, judges the latch.",
        "- The schematic preamp is symmetric, so its systematic offset reads zero here.",
        "  The latch's and the layout's systematic offsets come from the slice benches.",
        "- Each input switch is sized at the chosen preamp's output at taps 1 and 31, that",
        "  is at VDIV = 0.325 V and 1.075 V, gate at VDD. Its on-resistance into the latch",
        "  input must be fast beside the preamp output, and its overdrive must leave room",
        "  for the slow corner's threshold. The dummies are half its width.",
        "- The tail capacitor is the largest that the least tail current slews across the",
        "  step between code centres 0 and 31 at VDIV in a quarter of a period. The kick it",
        "  holds off VDIV is judged on the bank, not here.",
        "",
    ]
    lines += table("Kit constants", ("Constant", "Value"), [
        ("threshold mismatch, pfet_g5v0d10v5", f"{constants['avt_pmos']:.2f} mV um a device"),
        ("threshold mismatch, nfet_g5v0d10v5", f"{constants['avt_nmos']:.2f} mV um a device"),
        ("res_xhigh_po body", f"{100 * constants['res_body']:.2f} % um"),
        ("res_xhigh_po head", f"{100 * constants['res_head']:.2f} % root um"),
    ])
    lines += table("Sizes", ("Part", "Size", "Figure"), [
        ("input pair", f"{PAIR_UNITS} x {candidate['unit_w']:g} / {candidate['l']:g} um a side",
         f"{best['pair']:.3f} mV sigma"),
        ("tail", f"{candidate['tail'] * 1e6:g} uA at tt and 27 C",
         f"output common mode {candidate['common']:g} V"),
        ("loads", f"{best['load_w']:g} x {best['load_l']:.3f} um, {candidate['load_ohm'] / 1e3:.0f} kohm",
         f"{100 * best['load_sigma']:.3f} % sigma each"),
        ("latch input pair", f"{best['latch']['w']:g} / {best['latch']['l']:g} um",
         f"{best['latch_own']:.3f} mV sigma of its own"),
        ("ladder segment", f"{ladder['w']:g} x {ladder['l']:g} um",
         f"{ladder['taps'][8]:.3f} and {ladder['taps'][12]:.3f} mV sigma at taps 8 and 12"),
        ("divider unit", f"{divider['w']:g} x {divider['l']:.3f} um",
         f"{100 * divider['sigma']:.4f} % sigma of the ratio"),
    ])
    rows = [(name, f"{sigma:.3f}") for name, sigma in worst_point["contributors"]]
    rows.append((f"total, {worst_point['label']}, tap {worst_point['tap']}",
                 f"{worst_point['total']:.3f}, limit {SIGMA_LIMIT_MV:g}, largest term {worst_point['largest']}"))
    lines += table("Offset at the worst point", ("Contributor", "Sigma at the input (mV)"), rows)
    rows = []
    for item in best["points"]:
        rows.append((item["label"], item["tap"], f"{item['gain']:.2f}", f"{item['slope']:.2f}",
                     f"{item['common']:.3f}", f"{item['vsd']:.3f}", f"{item['headroom']:.3f}",
                     f"{1e15 * item['cin_f']:.1f}", f"{1e9 * item['output_tau']:.1f}", f"{item['total']:.3f}"))
    lines += table("Preamp at each point", ("Point", "Tap", "Gain", "ID/(gm UT)", "Output common mode (V)",
                                            "Pair VSD (V)", "Tail headroom (V)", "Input capacitance (fF)",
                                            "Output time constant (ns)", "Sigma (mV)"), rows)
    rows = [
        ("largest Thevenin resistance at VDIV", f"{best['thevenin'] / 1e3:.1f} kohm", ""),
        (f"capacitance at VDIV, {SLICES} inputs and {ROUTE_ALLOWANCE_PF:g} pF of route",
         f"{1e12 * best['cvdiv']:.3f} pF", f"{CVDIV_LIMIT_PF:g} pF"),
        (f"step left after one period, {slowest['label']}, tap {slowest['tap']}",
         f"{1e3 * slowest['residual']:.2f} / 1000", f"{1e3 / (2 * SEGMENTS):.2f} / 1000"),
    ]
    for trip in result["trips"].values():
        rows.append((f"trip at {trip['vin']:g} V, 3 sigma and {trip['systematic']:.1f} mV systematic",
                     f"{trip['error']:.1f} mV", f"{TRIP_LIMIT_MV:g} mV"))
    lines += table("Input node and trips", ("Figure", "Value", "Limit"), rows)
    switch = result["switch"]
    tail_cap = result["tail_cap"]
    slowest = switch["slowest"]
    lowest = switch["lowest"]
    slewed = tail_cap["slowest"]
    rows = [
        (f"input switch, {switch['w']:g} / {switch['l']:g} um, dummies {switch['dummy_w']:g} um",
         f"{1e9 * slowest['tau']:.2f} ns into the latch, {slowest['label']}, tap {slowest['tap']}",
         f"{SWITCH_TAU_SHARE:g} of the output time constant, {1e9 * slowest['output_tau']:.1f} ns"),
        ("switch overdrive at the preamp output",
         f"{lowest['overdrive']:.3f} V, {lowest['label']}, tap {lowest['tap']}",
         f"at least {SWITCH_OVERDRIVE_MIN_V:g} V"),
        (f"tail capacitor, {tail_cap['side']:g} x {tail_cap['side']:g} um cap_mim_m3_1",
         f"{1e12 * slewed['cap_f']:.3f} pF slewed across {STEP_VDIV_V:g} V in {1e9 * slewed['slew_s']:.0f} ns "
         f"at {1e6 * slewed['tail_i']:.3f} uA, {slewed['label']}",
         f"{1e9 * TAIL_SLEW_LIMIT_S:.0f} ns"),
    ]
    lines += table("Input switches and tail capacitor", ("Part", "Figure at the worst point", "Limit"), rows)
    Path(path).write_text("\n".join(lines).rstrip("\n") + "\n")


# MAIN
def resistors(root, folder):
    widths = resistor_widths(root)
    if DECK_RESISTOR_W_UM not in widths:
        raise SizingError(f"sizing: the kit has no {DECK_RESISTOR_W_UM} um res_xhigh_po")
    fits = characterise_resistors(root, widths, folder)
    deck_width = DECK_RESISTOR_W_UM
    reference_l = resistor_length(fits[deck_width], 2 * OUTPUT_COMMON_MODES_V[0] / REFERENCE_A)
    reference_ohm = fits[deck_width]["body_per_um"] * (reference_l - fits[deck_width]["offset_um"]) \
        + 2 * fits[deck_width]["head_ohm"]
    reference = {"l": reference_l, "volts": REFERENCE_A * reference_ohm}
    return widths, fits, deck_width, reference


def size(kit, pdk_root, limits, folder, jobs, latch_path):
    root = kit_root(pdk_root, kit)
    latch = latch_input(latch_path)
    constants = mismatch_constants(root)
    points = corner_points(limits)
    widths, fits, deck_width, reference = resistors(root, folder / "resistors")
    candidates = preamp_candidates(constants["avt_pmos"], fits, deck_width)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate_point, root, point, candidates, reference, fits, widths,
                               deck_width, latch, folder / "points") for point in points]
        runs = [future.result() for future in futures]
    best = choose(candidates, runs, constants, fits, widths, latch)
    ladder = choose_ladder(constants, fits, widths)
    divider = choose_divider(constants, fits, widths)
    trips = trip_budget(best["worst"]["total"], ladder, divider)
    switch_runs = simulate_switches(root, best, folder / "switches")
    switch = choose_switch(switch_runs)
    tail_cap = choose_tail_cap(switch_runs)
    return {"constants": constants, "best": best, "ladder": ladder, "divider": divider, "trips": trips,
            "switch": switch, "tail_cap": tail_cap}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sizing.py")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "flash5.limits.toml"))
    parser.add_argument("--parameters", default=str(ROOT / "flash5" / "sizing.param"))
    parser.add_argument("--table", default=str(ROOT / "doc" / "sizing.rst"))
    parser.add_argument("--latch", default=str(ROOT / "cells" / "latch.spice"))
    parser.add_argument("--scratch", default=str(ROOT / "build" / "sizing"))
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    options = parser.parse_args(argv)
    try:
        result = size(options.kit, options.pdk_root, options.limits, Path(options.scratch), options.jobs,
                      options.latch)
        write_parameters(options.parameters, result["best"], result["ladder"], result["divider"],
                         result["switch"], result["tail_cap"])
        write_table(options.table, result)
    except SizingError as error:
        print(error, file=sys.stderr)
        return 1
    best = result["best"]
    print(f"sizing: pair {PAIR_UNITS} x {best['candidate']['unit_w']:g} / {best['candidate']['l']:g} um, "
          f"sigma {best['worst']['total']:.3f} mV at {best['worst']['label']}, "
          f"VDIV {1e12 * best['cvdiv']:.3f} pF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
