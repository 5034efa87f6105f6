#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

import guard  # noqa: E402
import ramp as figures  # noqa: E402
import speed  # noqa: E402

FIRST_CODE = 7
LAST_CODE = 13
PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
WAKE_EDGES = 8
SET_DELAY = 30e-9
READ_AHEAD = 2e-9


# STAIRCASE
# VIN climbs 1/32 LSB a conversion through a window of half an LSB around
# each tap from 8 to 13, each step just after a rising edge, and jumps from
# one window to the next. A trip more than a quarter LSB from its tap is
# therefore not seen, and the check fails.
WINDOW_STEPS = 16


def levels():
    steps = []
    for k in range(FIRST_CODE + 1, LAST_CODE + 1):
        tap = figures.FLOOR_V + k * figures.LSB_V
        for index in range(-WINDOW_STEPS // 2, WINDOW_STEPS // 2 + 1):
            steps.append(round(tap + index * figures.STEP_V, 9))
    return steps


def decide(index):
    return FIRST_EDGE + (WAKE_EDGES + index) * PERIOD


def deck(header, netlist):
    steps = levels()
    points = [f"0 {steps[0]:.9f}"]
    for index, level in enumerate(steps[1:], start=1):
        time = decide(index) - PERIOD + SET_DELAY
        points.append(f"{time - 1e-9:.6e} {steps[index - 1]:.9f} {time:.6e} {level:.9f}")
    end = decide(len(steps)) + PERIOD
    return "\n".join([
        "Slow staircase of VIN across transitions 8 to 13",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Vrefp vrefp 0 1.1",
        "Vrefn vrefn 0 0.3",
        "Vclk clk 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)",
        "Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)",
        "Vin vin 0 pwl(" + " ".join(points) + ")",
        "Xdut vin vrefp vrefn clk pd code0 code1 code2 code3 code4 bypass ratio23 vdd 0 flash5",
        f".tran 50n {end:.6e} 0 50n",
        ".control",
        "save time " + " ".join(f"v({name})" for name in speed.VECTORS) + " " + guard.probes(supply=False),
        "run",
        "wrdata guard.txt " + guard.probes(),
        "wrdata staircase.txt " + " ".join(f"v({name})" for name in speed.VECTORS),
        ".endc",
        ".end",
        "",
    ])


def transitions(samples):
    steps = levels()
    codes = [speed.output_at(samples, decide(index) + PERIOD - READ_AHEAD)[0] for index in range(len(steps))]
    found = {}
    for k in range(FIRST_CODE + 1, LAST_CODE + 1):
        for index in range(1, len(steps)):
            close = abs(steps[index] - steps[index - 1] - figures.STEP_V) < 1e-9
            if close and codes[index - 1] < k <= codes[index]:
                found[k] = (steps[index - 1] + steps[index]) / 2
                break
    return found, codes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="a folder of the ramp bench, whose header sets the corner and vdd")
    arguments = parser.parse_args()
    folder = arguments.run.resolve()
    work = folder / "staircase"
    work.mkdir(exist_ok=True)
    (work / "staircase.sp").write_text(deck(folder / "header.spice", folder / "cells.spice"))
    if not (work / "staircase.txt").exists():
        subprocess.run(["ngspice", "-b", "staircase.sp"], cwd=work, check=True, stdout=open(work / "run.log", "w"),
                       stderr=subprocess.STDOUT, env=dict(os.environ))
    watched = guard.read_samples((work / "guard.txt").read_text(), "staircase")
    guard.check(watched, watched[0][1]["vdd"], "staircase")
    found, codes = transitions(speed.read_samples((work / "staircase.txt").read_text()))
    conversions, pairs, idd = figures.read_log((folder / "ramp.log").read_text())
    points = figures.check_transitions(conversions, pairs)
    worst = 0.0
    for k, point in found.items():
        difference = (point - points[k]) / figures.LSB_V
        worst = max(worst, abs(difference))
        print(f"transition {k}: staircase {point:.6f} V, ramp {points[k]:.6f} V, difference {difference:+.4f} LSB")
    missing = [k for k in range(FIRST_CODE + 1, LAST_CODE + 1) if k not in found]
    print(f"worst difference {worst:.4f} LSB over {len(found)} transitions, {len(missing)} not seen")
    return 0 if not missing and worst <= 1 / 16 else 1


if __name__ == "__main__":
    sys.exit(main())
