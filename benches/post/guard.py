#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import samples as sampled

TAPS = 31
NETS = ("vdiv",) + tuple(f"tap{k}" for k in range(1, TAPS + 1))
VECTORS = ("vdd",) + NETS
MARGIN_V = 3.0


class GuardError(Exception):
    pass


# START STATE
def start_state():
    return [
        "* START STATE",
        "* Each slice's SR latch starts at rest with T low. Left to the operating",
        "* point it balances half-way, and its fall in the first nanoseconds lost the",
        "* solution of the bank bench at tt, -40 C, 3.6 V.",
        ".ic " + " ".join(f"v(xdut.t{k})=0" for k in range(1, TAPS + 1)),
    ]


# PROBES
# The deck saves and writes these, in this order, to guard.txt.
def probes(supply=True):
    return " ".join((["v(vdd)"] if supply else []) + [f"v(xdut.{net})" for net in NETS])


def read_samples(text, bench):
    try:
        return sampled.read_samples(text, VECTORS, bench)
    except sampled.SampleError as error:
        raise GuardError(str(error))


# An operating point has no time scale, so its nets come as echoed lines
# "guard NET VOLTS" and stand as one sample at time 0.
def read_points(text, bench):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "guard":
            continue
        try:
            if len(words) != 3 or words[1] not in VECTORS or words[1] in values:
                raise ValueError
            volts = float(words[2])
            if not math.isfinite(volts):
                raise ValueError
        except ValueError:
            raise GuardError(f"{bench}: cannot read '{line.strip()}'")
        values[words[1]] = volts
    missing = [name for name in VECTORS if name not in values]
    if missing:
        raise GuardError(f"{bench}: no guard line for {missing[0]}")
    return [(0.0, values)]


# LOST SOLUTION
# No state of the converter takes VDIV or a tap below -3 V or above VDD + 3 V,
# and no bench drives VDD past its setting by 3 V, so a sample out there is a
# solution that the solver has lost. The first such sample is reported.
def breach(samples, supply):
    for time, values in samples:
        if not -MARGIN_V <= values["vdd"] <= supply + MARGIN_V:
            return time, "vdd", values["vdd"]
        for net in NETS:
            if not -MARGIN_V <= values[net] <= values["vdd"] + MARGIN_V:
                return time, net, values[net]
    return None


def check(samples, supply, bench):
    found = breach(samples, supply)
    if found is not None:
        time, net, volts = found
        raise GuardError(f"{bench}: lost solution, {net} at {volts:.4g} V at {time:.6e} s, "
                         f"outside -3 V to VDD + 3 V")


def supply_from(value):
    text = value if value is not None else os.environ.get("SIGNOFF_VDD")
    try:
        supply = float(text)
    except (TypeError, ValueError):
        raise GuardError("guard: no supply, give --vdd or set SIGNOFF_VDD")
    if not math.isfinite(supply) or supply <= 0:
        raise GuardError(f"guard: cannot read the supply '{text}'")
    return supply


def check_file(path, supply, bench):
    if not path.is_file():
        raise GuardError(f"{bench}: no guard samples {path}")
    check(read_samples(path.read_text(), bench), supply, bench)


def main():
    parser = argparse.ArgumentParser(description="fail a whole-converter run whose solution was lost")
    parser.add_argument("--samples", type=Path, help="wrdata file (default: guard.txt in SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="the run's supply (default: SIGNOFF_VDD)")
    parser.add_argument("--bench", default="guard", help="name used in messages")
    arguments = parser.parse_args()
    try:
        if arguments.samples:
            path = arguments.samples
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "guard.txt"
        else:
            raise GuardError("guard: no samples, and SIGNOFF_DIR is not set")
        check_file(path, supply_from(arguments.vdd), arguments.bench)
    except GuardError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"# {arguments.bench}: VDIV, the taps and VDD stay within -3 V and VDD + 3 V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
