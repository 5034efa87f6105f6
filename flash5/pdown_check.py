#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

# A device is off with the supply across it when its gate-source voltage is
# below OFF_GATE_V and its drain-source voltage above half of VDD.
OFF_GATE_V = 0.25
KINDS = {"sky130_fd_pr__nfet_g5v0d10v5": "nfet", "sky130_fd_pr__pfet_g5v0d10v5": "pfet"}

# The detector and the bias cell draw their own currents in power-down,
# which separate instances measure. Their devices are left out of the count.
OWN_CURRENT = ("xdut.xcontrol.xpor.", "xdut.xbias.")


class CheckError(Exception):
    pass


# NETLIST
def read_subcircuits(text):
    subcircuits = {}
    current = None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            subcircuits[current] = {"pins": [word.lower() for word in words[2:]], "parts": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "Xx":
            subcircuits[current]["parts"].append(words)
    return subcircuits


def flatten(subcircuits, name, prefix, nets, devices, multiplier=1.0):
    def net(word):
        word = word.lower()
        if word in nets:
            return nets[word]
        return word if word == "0" else prefix + word
    for words in subcircuits[name]["parts"]:
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        count = multiplier * float(parameters.get("m", "1"))
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["pins"], (net(node) for node in nodes)))
            flatten(subcircuits, model, f"{prefix}{words[0].lower()}.", inner, devices, count)
        elif model in KINDS:
            drain, gate, source, body = (net(node) for node in nodes)
            devices.append({"name": prefix + words[0].lower(), "kind": KINDS[model], "w": parameters["w"],
                            "l": parameters["l"], "m": count, "d": drain, "g": gate, "s": source})


# OPERATING POINT
def header_lines(run_folder):
    lines = []
    for line in (run_folder / "run.sp").read_text().splitlines():
        if line.startswith(".include cells.spice"):
            lines.append(f".include {run_folder / 'cells.spice'}")
            return lines
        lines.append(line)
    raise CheckError("pdown_check: run.sp does not include cells.spice")


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\S+) = (\S+)$", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if result.returncode != 0 or not values:
        raise CheckError(f"pdown_check: ngspice failed on {name}.sp")
    return values


# The operating point with PD high holds a latch between the rails and draws
# milliamperes, so the node voltages come from a transient instead, taken in
# the low phase of CLK once the latches have settled.
def settled_state(folder, header):
    lines = ["Power-down state of flash5 with CLK running", *header,
             "Vdd vdd 0 {vdd}", "Vrefp vrefp 0 1.1", "Vrefn vrefn 0 0.3", "Vin vin 0 3.5",
             "Vpd pd 0 {vdd}", "Vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)",
             "Xdut vin vrefp vrefn clk pd code0 code1 code2 code3 code4 bypass ratio23 vdd 0 flash5",
             "Vpor_supply por_supply 0 {vdd}", "Xpor_alone vrefp por_alone por_supply 0 por",
             "Vbias_supply bias_supply 0 {vdd}", "Xbias_alone pd vbp_alone vbc_alone bias_supply 0 bias",
             ".option method=gear", ".tran 10n 2.2u 2.1u 10n",
             ".control", "set filetype=ascii", "run", "write pdown_state.raw", ".endc", ".end", ""]
    (folder / "pdown_state.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "pdown_state.sp"], cwd=folder, capture_output=True, text=True)
    raw = folder / "pdown_state.raw"
    if result.returncode != 0 or not raw.exists():
        raise CheckError("pdown_check: ngspice failed on pdown_state.sp")
    return last_point(raw.read_text())


def last_point(text):
    names = []
    points = []
    section = None
    for line in text.splitlines():
        if line.startswith("Variables:"):
            section = "variables"
            continue
        if line.startswith("Values:"):
            section = "values"
            continue
        words = line.split()
        if section == "variables" and len(words) >= 3:
            names.append(words[1].lower())
        elif section == "values" and words:
            if len(words) == 2:
                points.append([float(words[1])])
            else:
                points[-1].append(float(words[0]))
    if not points or len(points[-1]) != len(names):
        raise CheckError("pdown_check: the state file is short")
    values = {}
    for name, value in zip(names, points[-1]):
        match = re.match(r"^[vi]\((.+)\)$", name)
        key = match.group(1) if match else name
        values[key + "#branch" if name.startswith("i(") else key] = value
    return values


# OFF DEVICES
def off_devices(devices, volts, supply):
    found = Counter()
    for device in devices:
        if device["name"].startswith(OWN_CURRENT):
            continue
        try:
            drain, gate, source = (volts[device[pin]] if device[pin] != "0" else 0.0 for pin in "dgs")
        except KeyError as missing:
            raise CheckError(f"pdown_check: no voltage for node {missing}")
        if device["kind"] == "nfet":
            low, high = min(drain, source), max(drain, source)
            gate_drive = gate - low
        else:
            low, high = min(drain, source), max(drain, source)
            gate_drive = high - gate
        if gate_drive < OFF_GATE_V and high - low > supply / 2:
            found[(device["kind"], device["w"], device["l"])] += device["m"]
    return found


def leakage(folder, header, classes):
    lines = ["Off current of one device of each size", *header]
    for index, (kind, width, length) in enumerate(classes):
        if kind == "nfet":
            lines.append(f"Vdrain{index} drain{index} 0 {{vdd}}")
            lines.append(f"Xdevice{index} drain{index} 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length}")
        else:
            lines.append(f"Vdrain{index} drain{index} 0 0")
            lines.append(f"Xdevice{index} drain{index} vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={width} l={length}")
    lines += ["Vdd vdd 0 {vdd}", ".control", "op", "print all", ".endc", ".end", ""]
    values = run(folder, "pdown_leakage", "\n".join(lines))
    return {item: abs(values[f"vdrain{index}#branch"]) for index, item in enumerate(classes)}


# The bench's figure must lie within a factor of two of what the parts
# account for.
def accounts(figure, accounted):
    if accounted <= 0 or figure <= 0:
        raise CheckError("pdown_check: a current is not positive")
    return 0.5 <= figure / accounted <= 2


def main():
    parser = argparse.ArgumentParser(description="account for the power-down current from one-device decks")
    parser.add_argument("run", type=Path, help="a folder of the pdown bench")
    arguments = parser.parse_args()
    folder = arguments.run.resolve()
    try:
        header = header_lines(folder)
        supply = float(re.search(r"^\.param vdd=(\S+)$", "\n".join(header), re.M).group(1))
        figure = float(re.search(r"^idd_ua = (\S+)$", (folder / "run.log").read_text(), re.M).group(1))
        devices = []
        subcircuits = read_subcircuits((folder / "cells.spice").read_text())
        pins = ["vin", "vrefp", "vrefn", "clk", "pd", "code0", "code1", "code2", "code3", "code4", "bypass",
                "ratio23", "vdd", "0"]
        flatten(subcircuits, "flash5", "xdut.", dict(zip(subcircuits["flash5"]["pins"], pins)), devices)
        volts = settled_state(folder, header)
        found = off_devices(devices, volts, supply)
        currents = leakage(folder, header, sorted(found))
    except (CheckError, AttributeError, OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    static_ua = -1e6 * volts["vdd#branch"]
    detector_ua = -1e6 * volts["vpor_supply#branch"]
    bias_ua = -1e6 * volts["vbias_supply#branch"]
    print(f"{'device':28} {'off':>6} {'pA each':>10} {'nA':>8}")
    total_na = 0.0
    for item in sorted(found, key=lambda item: -found[item] * currents[item]):
        share = found[item] * currents[item] * 1e9
        total_na += share
        print(f"{item[0]} w={item[1]} l={item[2]:14} {found[item]:6.0f} {currents[item] * 1e12:10.2f} {share:8.2f}")
    widest = max(found, key=lambda item: float(item[1]))
    count = sum(found.values())
    widest_na = currents[widest] * count * 1e9
    accounted_ua = detector_ua + bias_ua + total_na / 1000
    print(f"off devices {count:.0f}, leakage {total_na:.1f} nA; widest off device {widest[0]} w={widest[1]} "
          f"l={widest[2]}, {currents[widest] * 1e12:.2f} pA x {count:.0f} = {widest_na:.1f} nA")
    print(f"detector {detector_ua:.3f} uA, bias cell {bias_ua:.3f} uA, whole converter in the low phase "
          f"{static_ua:.3f} uA")
    print(f"accounted {accounted_ua:.3f} uA against the bench's idd_ua {figure:.3f} uA, "
          f"ratio {figure / accounted_ua:.2f}")
    try:
        return 0 if accounts(figure, accounted_ua) else 1
    except CheckError as error:
        print(error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
