import math
import os
from pathlib import Path

HIGH = 0.9
LOW = 0.1


class SampleError(Exception):
    pass


# WRDATA FILES
# wrdata writes a time column before every vector.
def read_samples(text, vectors, bench):
    samples = []
    for line in text.splitlines():
        if not line.strip():
            continue
        try:
            numbers = [float(word) for word in line.split()]
        except ValueError:
            raise SampleError(f"{bench}: cannot read '{line.strip()}'")
        if len(numbers) != 2 * len(vectors) or not all(math.isfinite(value) for value in numbers):
            raise SampleError(f"{bench}: cannot read '{line.strip()}'")
        times = numbers[0::2]
        if max(times) - min(times) > 1e-12:
            raise SampleError(f"{bench}: the columns of '{line.strip()}' are at different times")
        samples.append((times[0], dict(zip(vectors, numbers[1::2]))))
    if len(samples) < 2:
        raise SampleError(f"{bench}: the run wrote fewer than two samples")
    if any(later[0] < earlier[0] for earlier, later in zip(samples, samples[1:])):
        raise SampleError(f"{bench}: the samples are not in time order")
    return samples


# OUTPUT STATE
# CODE and both flags from one sample, or None while any output lies
# between the levels.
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


# RUN FOLDER
# The folder that --folder names, or else the one signoff ran the bench in.
def run_folder(given, bench):
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise SampleError(f"{bench}: no run folder, and SIGNOFF_DIR is not set")
