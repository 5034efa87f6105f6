#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import guard
import samples as sampled

TAPS = (1, 31)
PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
RISE = 5e-9
JUDGED_PERIOD = 6
JUDGED_EDGE = FIRST_EDGE + JUDGED_PERIOD * PERIOD
READ_AHEAD = 2e-9


class BankError(Exception):
    pass


def vectors(tap):
    return ("clk", "vdd", "vdiv", f"tap{tap}", "clkb", "trk")


def read_run(text, tap):
    try:
        return sampled.read_samples(text, vectors(tap), f"bank tap {tap}")
    except sampled.SampleError as error:
        raise BankError(str(error))


# CLOCK
# Times where a clock crosses half the supply, rising and falling.
def crossings(samples, net="clk"):
    supply = samples[0][1]["vdd"]
    rising, falling = [], []
    for (left, first), (right, second) in zip(samples, samples[1:]):
        before, after = first[net], second[net]
        # A sample that lands on the level counts once, with the edge it ends.
        if before < supply / 2 <= after or before > supply / 2 >= after:
            moment = left + (right - left) * (supply / 2 - before) / (after - before)
            (rising if after > before else falling).append(moment)
    return rising, falling


# WINDOWS
# The evaluate window runs from the judged rising edge of CLK to the falling
# edge, and holds the opening of the input switches. The reset window runs
# from there to READ_AHEAD before the next rising edge starts, and holds
# their closing. The quiet reference is the first sample, the operating point.
def windows(samples, tap):
    rising, falling = crossings(samples)
    if samples[0][1]["clk"] > samples[0][1]["vdd"] / 2:
        raise BankError(f"bank tap {tap}: CLK starts high, so the first sample is not the quiet reference")
    judged = [edge for edge in rising if JUDGED_EDGE <= edge <= JUDGED_EDGE + RISE]
    if len(rising) != JUDGED_PERIOD + 2 or not judged:
        raise BankError(f"bank tap {tap}: CLK must rise every {PERIOD:.0e} s from {FIRST_EDGE:.2e} to "
                        f"{JUDGED_EDGE + PERIOD:.2e} s, and rose {len(rising)} times")
    start = judged[0]
    middle = [edge for edge in falling if start < edge < start + PERIOD]
    if len(middle) != 1:
        raise BankError(f"bank tap {tap}: no single falling edge of CLK after {start:.4e} s")
    end = rising[-1] - RISE / 2 - READ_AHEAD
    if samples[-1][0] < rising[-1]:
        raise BankError(f"bank tap {tap}: the run ended at {samples[-1][0]:.4e} s")
    return start, middle[0], end


def largest(samples, reference, start, stop, nets):
    worst = (0.0, None, None)
    for time, values in samples:
        if not start <= time < stop:
            continue
        for net in nets:
            difference = values[net] - reference[net]
            if abs(difference) > abs(worst[0]):
                worst = (difference, net, time)
    return worst


def at(samples, time, net):
    for (left, first), (right, second) in zip(samples, samples[1:]):
        if left <= time <= right:
            if right == left:
                return first[net]
            return first[net] + (second[net] - first[net]) * (time - left) / (right - left)
    raise BankError(f"bank: no sample around {time:.4e} s")


# SWITCH TIMING
# In the judged period TRK must fall before CLKB falls, and rise again only
# after CLKB has risen and the latch is back in reset.
def timing(samples, tap, start, end):
    _, clkb_falls = crossings(samples, "clkb")
    clkb_rises, _ = crossings(samples, "clkb")
    trk_rises, trk_falls = crossings(samples, "trk")
    found = []
    for name, edges in (("CLKB falls", clkb_falls), ("CLKB rises", clkb_rises),
                        ("TRK falls", trk_falls), ("TRK rises", trk_rises)):
        inside = [edge for edge in edges if start <= edge < end]
        if len(inside) != 1:
            raise BankError(f"bank tap {tap}: {name} {len(inside)} times in the judged period")
        found.append(inside[0])
    clkb_fall, clkb_rise, trk_fall, trk_rise = found
    return {"lead": clkb_fall - trk_fall, "lag": trk_rise - clkb_rise}


def kick(samples, tap):
    start, middle, end = windows(samples, tap)
    reference = samples[0][1]
    nets = ("vdiv", f"tap{tap}")
    evaluate = largest(samples, reference, start, middle, nets)
    reset = largest(samples, reference, middle, end, nets)
    residual = max(((at(samples, end, net) - reference[net], net) for net in nets), key=lambda item: abs(item[0]))
    return {"evaluate": evaluate, "reset": reset, "residual": residual, **timing(samples, tap, start, end)}


def figures_text(results):
    lines = []
    for tap, result in results.items():
        for edge in ("evaluate", "reset"):
            difference, net, time = result[edge]
            where = f"{net} at {time:.4e} s" if net else "no change"
            lines.append(f"# tap {tap} {edge}: {1000 * difference:+.3f} mV, {where}")
        difference, net = result["residual"]
        lines.append(f"# tap {tap} decision: {1000 * difference:+.4f} mV, {net}")
    for tap, result in results.items():
        lines.append(f"kick_evaluate_mv = {1000 * result['evaluate'][0]:.4f}")
        lines.append(f"kick_reset_mv = {1000 * result['reset'][0]:.4f}")
        lines.append(f"kick_residual_mv = {1000 * result['residual'][0]:.4f}")
        lines.append(f"track_lead_ns = {1e9 * result['lead']:.3f}")
        lines.append(f"track_lag_ns = {1e9 * result['lag']:.3f}")
    return "\n".join(lines)


def load(folder, supply):
    results = {}
    for tap in TAPS:
        path = folder / f"bank_tap{tap}.txt"
        if not path.is_file():
            raise BankError(f"bank: no run at tap {tap}, {path}")
        guard.check_file(folder / f"guard_tap{tap}.txt", supply, f"bank tap {tap}")
        results[tap] = kick(read_run(path.read_text(), tap), tap)
    return results


def main():
    parser = argparse.ArgumentParser(description="kick of the comparator bank on VDIV and the taps")
    parser.add_argument("--folder", type=Path, help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="the run's supply (default: SIGNOFF_VDD)")
    arguments = parser.parse_args()
    try:
        folder = sampled.run_folder(arguments.folder, "bank")
        text = figures_text(load(folder, guard.supply_from(arguments.vdd)))
    except (BankError, guard.GuardError, sampled.SampleError) as error:
        print(error, file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
