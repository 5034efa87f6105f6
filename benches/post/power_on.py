#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

# Outputs are judged from half the least VDD of the specification. Below it
# the thick-oxide logic here, and the controller that reads the flags, has
# too little gain to hold a level. At ss and -40 C the forced registers
# reach full levels near 1.3 V on a 1 us ramp.
FLOOR_V = 1.5
HIGH = 0.9
LOW = 0.1
VECTORS = ("vdd", "code0", "code1", "code2", "code3", "code4", "bypass", "ratio23", "por")
SAFE = (31, 0, 0)


class PowerError(Exception):
    pass


# SAMPLES
# wrdata writes a time column before every vector.
def read_samples(text):
    samples = []
    for line in text.splitlines():
        if not line.strip():
            continue
        try:
            numbers = [float(word) for word in line.split()]
        except ValueError:
            raise PowerError(f"power_on: cannot read '{line.strip()}'")
        if len(numbers) != 2 * len(VECTORS) or any(math.isnan(value) for value in numbers):
            raise PowerError(f"power_on: cannot read '{line.strip()}'")
        times = numbers[0::2]
        if max(times) - min(times) > 1e-12:
            raise PowerError(f"power_on: the columns of '{line.strip()}' are at different times")
        samples.append((times[0], dict(zip(VECTORS, numbers[1::2]))))
    if len(samples) < 2:
        raise PowerError("power_on: the run wrote no samples")
    if any(later[0] <= earlier[0] for earlier, later in zip(samples, samples[1:])):
        raise PowerError("power_on: the samples are not in time order")
    return samples


def level(volts, supply):
    if volts > HIGH * supply:
        return 1
    if volts < LOW * supply:
        return 0
    return None


def state(values):
    supply = values["vdd"]
    bits = [level(values[f"code{bit}"], supply) for bit in range(5)]
    flags = [level(values[name], supply) for name in ("bypass", "ratio23")]
    if None in bits or None in flags:
        return None
    return (sum(bit << index for index, bit in enumerate(bits)), flags[0], flags[1])


# The right output at VIN of 5.5 V is the safe state itself, so every
# sample above the floor must show it.
def bad_samples(samples):
    judged = [values for _, values in samples if values["vdd"] >= FLOOR_V]
    if not judged:
        raise PowerError(f"power_on: VDD never reached {FLOOR_V} V")
    return sum(state(values) != SAFE for values in judged)


def main():
    parser = argparse.ArgumentParser(description="count outputs other than the safe state on the reduced deck")
    parser.add_argument("--samples", help="wrdata file (default: outputs.txt in SIGNOFF_DIR)")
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
        bad = bad_samples(read_samples(path.read_text()))
    except PowerError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"bad_outputs = {bad}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
