#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import samples as sampled
from encoder import decode

ROOT = Path(__file__).resolve().parent.parent.parent
DECK = ROOT / "benches" / "encoder_settle.sp"

CODES = (0, 1, 30, 8, 23, 12, 3, 27, 16, 15, 16, 7, 8, 11, 12, 11, 0, 31, 0)
PERIOD = 1e-6
# The latches decide within 20 ns of the rising edge, and the flip-flop
# needs 1 ns of setup, which its own bench holds.
DECIDE = 20e-9
SETUP = 1e-9
EDGE = 1e-9
# Room for the flip-flop's clock-to-Q delay, which its own row holds to 5 ns.
CLOCK_Q = 10e-9
OUTPUTS = ("d0", "d1", "d2", "d3", "d4", "bypass", "ratio23")
REGISTERED = tuple(f"q{name}" for name in OUTPUTS)
VECTORS = ("vdd",) + OUTPUTS + REGISTERED


class SettleError(Exception):
    pass


def expected(code):
    return [code >> bit & 1 for bit in range(5)] + list(decode(code))


def wrong(values, names, code):
    return any(sampled.level(values[name], values["vdd"]) != bit for name, bit in zip(names, expected(code)))


# DECK
def thermometer_sources():
    lines = []
    for k in range(1, 32):
        points = ["0 0"]
        for index, code in enumerate(CODES):
            level = "{vdd}" if k <= code else "0"
            start = index * PERIOD + DECIDE
            points.append(f"{start:.6e} {points[-1].split()[-1]} {start + EDGE:.6e} {level}")
        lines.append(f"Vt{k} t{k} 0 pwl(" + " ".join(points) + ")")
    return lines


def deck():
    end = len(CODES) * PERIOD
    lines = [
        "Encoder settling to the register inputs",
        "",
        "* Written by benches/post/encoder_settle.py --deck. The thermometer bits",
        "* step through the codes of that script, one code a period, 20 ns after",
        "* each rising edge of a 1 MHz clock, where the latches have decided within",
        "* their budget. The register inputs drive flash5's output flip-flops,",
        "* clocked on the falling edges.",
        "Vdd vdd 0 {vdd}",
        f"Vclk clk 0 pulse(0 {{vdd}} 0 {EDGE:.0e} {EDGE:.0e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.0e})",
    ]
    lines += thermometer_sources()
    lines += [
        "Xencoder " + " ".join(f"t{k}" for k in range(1, 32)) + " d0 d1 d2 d3 d4 bypass ratio23 vdd 0 encoder",
    ]
    lines.append("Xregisters " + " ".join(OUTPUTS) + " clk vdd " + " ".join(REGISTERED) + " vdd 0 outputs")
    lines += [
        "",
        ".control",
        f"tran 0.5n {end:.4e}",
        "linearize",
        "wrdata encoder_settle.txt " + " ".join(f"v({name})" for name in VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# SAMPLES
def read_samples(text):
    try:
        rows = sampled.read_samples(text, VECTORS, "encoder_settle")
    except sampled.SampleError as error:
        raise SettleError(str(error))
    if rows[-1][0] < len(CODES) * PERIOD * 0.999:
        raise SettleError("encoder_settle: the samples stop before the last period")
    return rows


# Settling of one period: the last sample between the step and the falling
# edge at which some register input is not at the level of its code.
def settle_times(rows):
    results = []
    for index, code in enumerate(CODES[1:], start=1):
        step = index * PERIOD + DECIDE
        fall = index * PERIOD + PERIOD / 2
        window = [(time, values) for time, values in rows if step <= time <= fall - EDGE / 2]
        if not window:
            raise SettleError(f"encoder_settle: no samples in period {index}")
        last = step
        for time, values in window:
            if wrong(values, OUTPUTS, code):
                last = time
        if last >= window[-1][0]:
            raise SettleError(f"encoder_settle: code {code} has not settled at the falling edge")
        results.append((CODES[index - 1], code, last - step))
    return results


# Registered outputs between falling edges: each falling edge registers the
# code of its period, and from a clock-to-Q allowance after it to the next
# edge every output must stay at that code's level. A flag that pulses while
# all five code bits change shows here.
def register_pulses(rows):
    count = 0
    for index, code in enumerate(CODES[1:], start=1):
        start = index * PERIOD + PERIOD / 2 + CLOCK_Q
        end = (index + 1) * PERIOD + PERIOD / 2 - EDGE
        count += sum(wrong(values, REGISTERED, code) for time, values in rows if start <= time <= end)
    return count


def margin(results):
    slowest = max(seconds for _, _, seconds in results)
    return PERIOD / 2 - DECIDE - slowest - SETUP


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--deck", action="store_true", help="write benches/encoder_settle.sp")
    parser.add_argument("samples", nargs="?", type=Path)
    arguments = parser.parse_args()
    if arguments.deck:
        DECK.write_text(deck())
        return 0
    try:
        path = arguments.samples or Path(os.environ.get("SIGNOFF_DIR", ".")) / "encoder_settle.txt"
        rows = read_samples(path.read_text())
        results = settle_times(rows)
        pulses = register_pulses(rows)
    except (OSError, SettleError) as error:
        print(error, file=sys.stderr)
        return 1
    for before, after, seconds in results:
        print(f"# code {before} to {after} settles in {seconds * 1e9:.2f} ns")
        print(f"settle_ns = {seconds * 1e9:.3f}")
    print(f"margin_ns = {margin(results) * 1e9:.3f}")
    print(f"register_pulses = {pulses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
