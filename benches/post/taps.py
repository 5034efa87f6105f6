#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import guard

STEPS = 32


class TapsError(Exception):
    pass


# STEP LINES
# Step k runs from tap k-1 to tap k, with VREFN as tap 0 and VREFP as tap 32.
def read_steps(text):
    steps = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "step":
            continue
        try:
            if len(words) != 3:
                raise ValueError
            index = int(words[1])
            microvolts = float(words[2])
        except ValueError:
            raise TapsError(f"taps: cannot read '{line.strip()}'")
        if not 1 <= index <= STEPS or index in steps or not math.isfinite(microvolts):
            raise TapsError(f"taps: cannot read '{line.strip()}'")
        steps[index] = microvolts
    missing = [index for index in range(1, STEPS + 1) if index not in steps]
    if missing:
        raise TapsError(f"taps: no line for step {missing[0]}")
    return [steps[index] for index in range(1, STEPS + 1)]


# DNL OF EVERY STEP
def step_dnl(steps):
    lsb = sum(steps) / STEPS
    if lsb <= 0:
        raise TapsError("taps: VREFP is not above VREFN")
    return [step / lsb - 1 for step in steps]


def main():
    parser = argparse.ArgumentParser(description="DNL of every ladder step from the tap voltages")
    parser.add_argument("--log", help="run log of the taps bench (default: run.log in SIGNOFF_DIR)")
    args = parser.parse_args()
    try:
        if args.log:
            path = Path(args.log)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise TapsError("taps: no log, and SIGNOFF_DIR is not set")
        if not path.is_file():
            raise TapsError(f"taps: no log {path}")
        text = path.read_text()
        guard.check(guard.read_points(text, "taps"), guard.supply_from(None), "taps")
        dnl = step_dnl(read_steps(text))
    except (TapsError, guard.GuardError) as error:
        print(error, file=sys.stderr)
        return 1
    for value in dnl:
        print(f"tap_dnl_lsb = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
