#!/usr/bin/env python3
import argparse
import os
import subprocess
import tomllib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

import guard  # noqa: E402
import ramp as figures  # noqa: E402
import speed  # noqa: E402

TRANSITIONS = (1, 8, 12, 16, 31)
PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
WAKE_EDGES = 8
SET_DELAY = 30e-9
READ_AHEAD = 2e-9


# STAIRCASE
# VIN climbs 1/32 LSB a conversion through a window of half an LSB around
# the ideal place of each transition, comes back down the same steps, and
# jumps to the next window. A trip more than a quarter LSB from its place
# is therefore not seen, and the check fails.
WINDOW_STEPS = 16


def levels():
    steps = []
    for k in TRANSITIONS:
        place = figures.FLOOR_V + k * figures.LSB_V
        up = [round(place + index * figures.STEP_V, 9) for index in range(-WINDOW_STEPS // 2, WINDOW_STEPS // 2 + 1)]
        steps += [(k, "up", level) for level in up] + [(k, "down", level) for level in reversed(up)]
    return steps


def decide(index):
    return FIRST_EDGE + (WAKE_EDGES + index) * PERIOD


def deck(header, netlist):
    steps = [level for _, _, level in levels()]
    points = [f"0 {steps[0]:.9f}"]
    for index, level in enumerate(steps[1:], start=1):
        time = decide(index) - PERIOD + SET_DELAY
        points.append(f"{time - 1e-9:.6e} {steps[index - 1]:.9f} {time:.6e} {level:.9f}")
    end = decide(len(steps)) + PERIOD
    return "\n".join([
        "Slow staircase of VIN up and down across transitions 1, 8, 12, 16 and 31",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Vrefp vrefp 0 1.1",
        "Vrefn vrefn 0 0.3",
        "Vclk clk 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)",
        "Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)",
        "Vin vin 0 pwl(" + " ".join(points) + ")",
        "Xdut vin vrefp vrefn clk pd code0 code1 code2 code3 code4 bypass ratio23 vdd 0 flash5",
        *guard.start_state(),
        ".option method=gear",
        f".tran 12.5n {end:.6e} 0 12.5n",
        ".control",
        "save time " + " ".join(f"v({name})" for name in speed.VECTORS) + " " + guard.probes(supply=False),
        "run",
        "wrdata guard.txt " + guard.probes(),
        "wrdata staircase.txt " + " ".join(f"v({name})" for name in speed.VECTORS),
        ".endc",
        ".end",
        "",
    ])


def codes_of(samples):
    return [speed.output_at(samples, decide(index) + PERIOD - READ_AHEAD)[0] for index in range(len(levels()))]


# TRANSITIONS
# Going up, transition k lies between the last step that reads below k and
# the next; going down, between the last step that reads k or more and the
# next. Each direction of each window gives one, or none when the code does
# not cross k there.
def transitions(codes):
    steps = levels()
    found = {}
    for index in range(1, len(steps)):
        k, direction, level = steps[index]
        before, previous = codes[index - 1], steps[index - 1]
        if previous[:2] != (k, direction) or (k, direction) in found:
            continue
        crossed = before < k <= codes[index] if direction == "up" else codes[index] < k <= before
        if crossed:
            found[(k, direction)] = (previous[2] + level) / 2
    return found


# Each conversion against the ramp bench: the code there is the count of
# the ramp's transitions below its VIN.
def code_misses(codes, points):
    misses = []
    for (k, direction, level), code in zip(levels(), codes):
        expected = sum(1 for point in points.values() if point < level)
        if abs(code - expected) > 1:
            misses.append((k, direction, level, code, expected))
    return misses


def judge(codes, points):
    lines = []
    found = transitions(codes)
    failed = False
    for k in TRANSITIONS:
        for direction in ("up", "down"):
            if (k, direction) not in found:
                lines.append(f"transition {k} {direction}: not seen within a quarter LSB")
                failed = True
                continue
            difference = (found[(k, direction)] - points[k]) / figures.LSB_V
            if abs(difference) > 1 / 32 + 1e-9:
                failed = True
            lines.append(f"transition {k} {direction}: staircase {found[(k, direction)]:.6f} V, ramp {points[k]:.6f} V, "
                         f"difference {difference:+.4f} LSB")
    misses = code_misses(codes, points)
    for k, direction, level, code, expected in misses:
        lines.append(f"conversion at VIN {level:.6f} V going {direction}: code {code}, ramp {expected}")
    lines.append(f"{len(codes)} conversions, {len(misses)} more than one code from the ramp")
    return lines, failed or bool(misses)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="a folder of the ramp bench, whose header sets the corner and vdd")
    arguments = parser.parse_args()
    folder = arguments.run.resolve()
    work = folder / "staircase"
    work.mkdir(exist_ok=True)
    # The kit's models need the configuration's ngspice settings, and one
    # thread a run.
    settings = tomllib.loads((ROOT / "signoff" / "flash5.toml").read_text())["spice"]["init"]
    (work / ".spiceinit").write_text("\n".join(["set num_threads=1"] + settings) + "\n")
    (work / "staircase.sp").write_text(deck(folder / "header.spice", folder / "cells.spice"))
    if not (work / "staircase.txt").exists():
        subprocess.run(["ngspice", "-b", "staircase.sp"], cwd=work, check=True, stdout=open(work / "run.log", "w"),
                       stderr=subprocess.STDOUT, env=dict(os.environ))
    watched = guard.read_samples((work / "guard.txt").read_text(), "staircase")
    guard.check(watched, watched[0][1]["vdd"], "staircase")
    codes = codes_of(speed.read_samples((work / "staircase.txt").read_text()))
    conversions, pairs, _ = figures.read_log((folder / "ramp.log").read_text())
    lines, failed = judge(codes, figures.check_transitions(conversions, pairs))
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
