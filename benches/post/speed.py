#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import guard
import samples as sampled

PATTERN = (1, 30, 8, 23, 12, 3, 27, 16)
RATES_MSPS = (1.0, 1.5, 2.0, 3.0)
LSB_V = 0.125
FLOOR_V = 1.5
WAKE_PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
# The seventh falling edge after PD falls registers the first real code, so
# the pattern's first decision takes the eighth rising edge.
WAKE_EDGES = 7
SET_DELAY = 20e-9
READ_AHEAD = 2e-9
EDGE = 2e-9
VECTORS = ("code0", "code1", "code2", "code3", "code4", "bypass", "ratio23", "vdd")


class SpeedError(Exception):
    pass


def centre(code):
    return FLOOR_V + (code + 0.5) * LSB_V


def flags(code):
    return int(code < 8), int(8 <= code < 12)


# SCHEDULE
# Rising edges of CLK, and for each conversion its rate, code, the time VIN
# steps to the code's centre and the time its registered output is read.
def schedule():
    edges = [FIRST_EDGE + index * WAKE_PERIOD for index in range(WAKE_EDGES)]
    conversions = []
    for rate in RATES_MSPS:
        period = 1e-6 / rate
        for code in PATTERN:
            step = edges[-1] + SET_DELAY
            edges.append(edges[-1] + period)
            conversions.append({"rate": rate, "code": code, "step": step, "decide": edges[-1],
                                "read": edges[-1] + period - READ_AHEAD})
    edges.append(edges[-1] + 1e-6 / RATES_MSPS[-1])
    return edges, conversions


def clock_source(edges):
    points = ["0 0"]
    for index, rise in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else rise + WAKE_PERIOD
        fall = (rise + following) / 2
        points.append(f"{rise - EDGE / 2:.6e} 0 {rise + EDGE / 2:.6e} {{vdd}}")
        points.append(f"{fall - EDGE / 2:.6e} {{vdd}} {fall + EDGE / 2:.6e} 0")
    return "Vclk clk 0 pwl(" + " ".join(points) + ")"


def input_source(conversions):
    points = [f"0 {centre(PATTERN[-1]):.6f}"]
    level = centre(PATTERN[-1])
    for conversion in conversions:
        points.append(f"{conversion['step'] - EDGE:.6e} {level:.6f}")
        level = centre(conversion["code"])
        points.append(f"{conversion['step']:.6e} {level:.6f}")
    return "Vin vin 0 pwl(" + " ".join(points) + ")"


def deck():
    edges, conversions = schedule()
    end = edges[-1] + 0.1e-6
    return "\n".join([
        "Speed of flash5 on a step pattern at four clock rates",
        "",
        "* Written by benches/post/speed.py. Run `python3 benches/post/speed.py --deck` after a change.",
        "* VIN steps to the centre of each code of the pattern just after a rising",
        "* edge, so VDIV settles through the divider for one period. The pattern",
        "* runs at 1.0, 1.5, 2.0 and 3.0 MS/s after the wake-up count, and each",
        "* registered code is read just ahead of the next rising edge.",
        "",
        "* SUPPLY, REFERENCES AND CLOCK",
        "Vdd vdd 0 {vdd}",
        "Vrefp vrefp 0 1.1",
        "Vrefn vrefn 0 0.3",
        "Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)",
        clock_source(edges),
        input_source(conversions),
        "",
        "Xdut vin vrefp vrefn clk pd code0 code1 code2 code3 code4 bypass ratio23 vdd 0 flash5",
        "",
        *guard.start_state(),
        "",
        "* A maximum step of 50 ns changed 3 of the 32 codes at ff, -40 C, 3.6 V",
        "* against a step of 12.5 ns, the code of 1.0 MS/s among them.",
        "* Gear integration, as in the ramp bench. On the trapezoidal rule the run at",
        "* ss, 125 C, 3.0 V stopped with too small a step at 17.9 us.",
        ".option method=gear",
        f".tran 12.5n {end:.4e} 0 12.5n",
        "",
        ".control",
        "save time " + " ".join(f"v({name})" for name in VECTORS) + " " + guard.probes(supply=False),
        "run",
        "wrdata guard.txt " + guard.probes(),
        "wrdata speed.txt " + " ".join(f"v({name})" for name in VECTORS),
        ".endc",
        ".end",
        "",
    ])


def read_samples(text):
    try:
        samples = sampled.read_samples(text, VECTORS, "speed")
    except sampled.SampleError as error:
        raise SpeedError(str(error))
    return samples


def output_at(samples, time):
    if time > samples[-1][0]:
        raise SpeedError(f"speed: the run ended at {samples[-1][0]:.4e} s, before the read at {time:.4e} s")
    chosen = None
    for sample_time, values in samples:
        if sample_time > time:
            break
        chosen = values
    high = [chosen[name] > chosen["vdd"] / 2 for name in VECTORS[:7]]
    code = sum(1 << index for index, bit in enumerate(high[:5]) if bit)
    return code, int(high[5]), int(high[6])


def rate_results(samples):
    _, conversions = schedule()
    results = {rate: True for rate in RATES_MSPS}
    wrong = []
    for conversion in conversions:
        seen = output_at(samples, conversion["read"])
        expected = (conversion["code"],) + flags(conversion["code"])
        if seen != expected:
            results[conversion["rate"]] = False
            wrong.append((conversion["rate"], expected, seen))
    return results, wrong


# The highest rate up to which every tried rate is right, so a failure at the
# lowest rate gives 0 whatever the faster rates do.
def rate_msps(results):
    best = 0.0
    for rate in sorted(results):
        if not results[rate]:
            break
        best = rate
    return best


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--deck", action="store_true", help="write benches/speed.sp")
    parser.add_argument("samples", nargs="?", type=Path)
    arguments = parser.parse_args()
    if arguments.deck:
        (Path(__file__).resolve().parent.parent / "speed.sp").write_text(deck())
        return 0
    try:
        path = arguments.samples or Path(os.environ.get("SIGNOFF_DIR", ".")) / "speed.txt"
        guard.check_file(path.parent / "guard.txt", guard.supply_from(None), "speed")
        results, wrong = rate_results(read_samples(path.read_text()))
    except (OSError, SpeedError, guard.GuardError) as error:
        print(error, file=sys.stderr)
        return 1
    for rate, expected, seen in wrong:
        print(f"# at {rate} MS/s expected {expected}, read {seen}")
    print(f"rate_msps = {rate_msps(results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
