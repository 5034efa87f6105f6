#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import guard
import samples as sampled

# Outputs are judged from half the least VDD of the specification. Below it
# the thick-oxide logic here, and the controller that reads the flags, has
# too little gain to hold a level. At ss and -40 C the forced registers
# reach full levels near 1.3 V on a 1 us ramp.
FLOOR_V = 1.5
VECTORS = ("vdd", "code0", "code1", "code2", "code3", "code4", "bypass", "ratio23", "por")
SAFE = (31, 0, 0)


class PowerError(Exception):
    pass


def read_samples(text):
    try:
        samples = sampled.read_samples(text, VECTORS, "power_on")
    except sampled.SampleError as error:
        raise PowerError(str(error))
    return samples


# The right output at VIN of 5.5 V is the safe state itself, so every
# sample above the floor must show it.
def bad_samples(samples):
    judged = [values for _, values in samples if values["vdd"] >= FLOOR_V]
    if not judged:
        raise PowerError(f"power_on: VDD never reached {FLOOR_V} V")
    return sum(sampled.state(values) != SAFE for values in judged)


def main():
    parser = argparse.ArgumentParser(description="count outputs other than the safe state on the reduced deck")
    parser.add_argument("--samples", help="wrdata file (default: outputs.txt in SIGNOFF_DIR)")
    parser.add_argument("--guard", action="store_true",
                        help="also fail a lost solution on VDIV, the taps or VDD, from guard.txt beside the samples")
    args = parser.parse_args()
    try:
        if args.samples:
            path = Path(args.samples)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "outputs.txt"
        else:
            raise PowerError("power_on: no samples, and SIGNOFF_DIR is not set")
        if not path.is_file():
            raise PowerError(f"power_on: no samples {path}")
        if args.guard:
            guard.check_file(path.parent / "guard.txt", guard.supply_from(None), "converter_power_on")
        bad = bad_samples(read_samples(path.read_text()))
    except (PowerError, guard.GuardError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"bad_outputs = {bad}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
