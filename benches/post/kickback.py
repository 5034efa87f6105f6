#!/usr/bin/env python3
import argparse
import bisect
import sys
from pathlib import Path

import guard
import samples as sampled

PATTERN = (0, 31, 0, 31, 8, 8, 8, 8, 0, 12, 12, 12, 12, 31, 8, 12)
LSB_V = 0.125
FLOOR_V = 1.5
PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
RISE = 5e-9
# The seventh falling edge after PD falls ends the wake-up count, so the
# pattern's first decision takes the eighth rising edge, as in the ramp bench.
WAKE_EDGES = 7
SET_DELAY = 30e-9
READ_AHEAD = 2e-9
STEP = 10e-9
VECTORS = ("clk",) + guard.VECTORS


class KickError(Exception):
    pass


def centre(code):
    return FLOOR_V + (code + 0.5) * LSB_V


# SCHEDULE
# Rising edges of CLK from the start of their rise, the VIN steps, the start
# of the judged window (the falling edge that ends the wake-up count) and the
# end of the run, one period after the last decision.
def schedule():
    edges = [FIRST_EDGE + index * PERIOD for index in range(WAKE_EDGES + len(PATTERN))]
    deciding = edges[WAKE_EDGES:]
    steps = [(edge - PERIOD + SET_DELAY, code) for edge, code in zip(deciding, PATTERN)]
    window = edges[WAKE_EDGES - 1] + PERIOD / 2
    return {"deciding": deciding, "steps": steps, "window": window, "end": deciding[-1] + PERIOD}


def input_source(steps):
    level = centre(PATTERN[-1])
    points = [f"0 {level:.6f}"]
    for time, code in steps:
        points.append(f"{time - 2e-9:.6e} {level:.6f}")
        level = centre(code)
        points.append(f"{time:.6e} {level:.6f}")
    return "Vin vin 0 pwl(" + " ".join(points) + ")"


def deck():
    plan = schedule()
    probes = "v(clk) " + guard.probes()
    return "\n".join([
        "Kick of the latches on VDIV and the taps of flash5",
        "",
        "* Written by benches/post/kickback.py. Run `python3 benches/post/kickback.py --deck` after a change.",
        "* The same VIN pattern runs twice, converting and then with CLK held low so",
        "* that the latches stay in reset. benches/post/kickback.py takes VDIV and",
        "* every tap of the first run less the second, so the divider's own",
        "* settling after each step is not counted as kick.",
        ".param clocked = 1",
        "",
        "* SUPPLY, REFERENCES AND INPUTS",
        "Vdd vdd 0 {vdd}",
        "Vrefp vrefp 0 1.1",
        "Vrefn vrefn 0 0.3",
        "Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)",
        f"Vclk clk 0 pulse(0 {{vdd * clocked}} {FIRST_EDGE * 1e6:g}u {RISE * 1e9:g}n {RISE * 1e9:g}n "
        f"{(PERIOD / 2 - RISE) * 1e9:g}n {PERIOD * 1e6:g}u)",
        input_source(plan["steps"]),
        "",
        "Xdut vin vrefp vrefn clk pd code0 code1 code2 code3 code4 bypass ratio23 vdd 0 flash5",
        "",
        *guard.start_state(),
        "",
        "* The quiet run is read between its time points, so its step is held to",
        "* 10 ns.",
        f".tran {STEP * 1e9:g}n {plan['end'] * 1e6:.4g}u 0 {STEP * 1e9:g}n",
        "",
        ".control",
        "save time " + probes,
        "run",
        "wrdata converting.txt " + probes,
        "alterparam clocked = 0",
        "reset",
        "run",
        "wrdata quiet.txt " + probes,
        ".endc",
        ".end",
        "",
    ])


def read_samples(text, bench):
    try:
        return sampled.read_samples(text, VECTORS, bench)
    except sampled.SampleError as error:
        raise KickError(str(error))


# BETWEEN TIME POINTS
# A straight line between the quiet run's points, 10 ns apart, misses a
# 775 mV settling step of the divider by 0.4 mV, so the quiet run is read
# through a parabola on three points that no VIN step falls between. The
# line stays where none can be had, and for the converting run.
def interpolate(samples, times, time, net, breaks=()):
    index = bisect.bisect_left(times, time)
    if index == 0:
        return samples[0][1][net]
    if index >= len(times):
        raise KickError(f"kickback: the run ended at {times[-1]:.4e} s, before {time:.4e} s")
    if times[index] == time:
        return samples[index][1][net]
    if breaks:
        for start in (index - 2, index - 1):
            if start < 0 or start + 2 >= len(times):
                continue
            span = (times[start], times[start + 2])
            if any(span[0] < moment < span[1] for moment in breaks):
                continue
            total = 0.0
            for one in range(start, start + 3):
                weight = 1.0
                for other in range(start, start + 3):
                    if other != one:
                        weight *= (time - times[other]) / (times[one] - times[other])
                total += weight * samples[one][1][net]
            return total
    (left, first), (right, second) = samples[index - 1], samples[index]
    return first[net] + (second[net] - first[net]) * (time - left) / (right - left)


def breakpoints(plan):
    moments = []
    for time, _ in plan["steps"]:
        moments += [time - 2e-9, time]
    return moments


# CLOCK
# Every deciding edge of the schedule must be found rising in the converting
# run, and the quiet run must never see CLK rise.
def check_clock(converting, quiet, plan):
    supply = converting[0][1]["vdd"]
    rising = []
    for (left, first), (right, second) in zip(converting, converting[1:]):
        if first["clk"] <= supply / 2 < second["clk"]:
            rising.append(left + (right - left) * (supply / 2 - first["clk"]) / (second["clk"] - first["clk"]))
    judged = [time for time in rising if time > plan["window"]]
    if not judged:
        raise KickError("kickback: the converting run has no deciding edge")
    for edge in plan["deciding"]:
        if not any(edge <= time <= edge + RISE for time in judged):
            raise KickError(f"kickback: no rising edge of CLK at {edge:.4e} s in the converting run")
    if len(judged) != len(plan["deciding"]):
        raise KickError(f"kickback: {len(judged)} rising edges of CLK where the pattern has {len(plan['deciding'])}")
    if any(values["clk"] > supply / 2 for _, values in quiet):
        raise KickError("kickback: CLK rises in the quiet run")
    if converting[-1][0] < plan["end"] - STEP:
        raise KickError(f"kickback: the converting run ended at {converting[-1][0]:.4e} s, before {plan['end']:.4e} s")


# FIGURES
# kickback: the largest excursion of each net's difference in the window.
# decision: at each deciding edge less READ_AHEAD, the difference of the
# net that moved most, with its sign.
def kick(converting, quiet, plan=None):
    plan = plan or schedule()
    check_clock(converting, quiet, plan)
    times = [time for time, _ in quiet]
    breaks = breakpoints(plan)
    largest = {net: (0.0, None) for net in guard.NETS}
    for time, values in converting:
        if time < plan["window"]:
            continue
        for net in guard.NETS:
            difference = values[net] - interpolate(quiet, times, time, net, breaks)
            if abs(difference) > abs(largest[net][0]):
                largest[net] = (difference, time)
    converting_times = [time for time, _ in converting]
    decisions = []
    for edge in plan["deciding"]:
        read = edge - READ_AHEAD
        worst = None
        for net in guard.NETS:
            difference = (interpolate(converting, converting_times, read, net)
                          - interpolate(quiet, times, read, net, breaks))
            if worst is None or abs(difference) > abs(worst[1]):
                worst = (net, difference)
        decisions.append((edge, worst[0], worst[1]))
    return largest, decisions


def figures_text(largest, decisions):
    lines = []
    for net, (difference, time) in largest.items():
        where = f" at {time:.4e} s" if time is not None else ""
        lines.append(f"# {net}: {1000 * difference:+.3f} mV{where}")
    for edge, net, difference in decisions:
        lines.append(f"# edge at {edge:.4e} s: {net} {1000 * difference:+.4f} mV")
    for net, (difference, _) in largest.items():
        lines.append(f"kickback_mv = {1000 * abs(difference):.4f}")
    for _, _, difference in decisions:
        lines.append(f"kick_decision_mv = {1000 * difference:.4f}")
    return "\n".join(lines)


def load(folder):
    runs = []
    for name in ("converting", "quiet"):
        path = folder / f"{name}.txt"
        if not path.is_file():
            raise KickError(f"kickback: no {name} run {path}")
        runs.append(read_samples(path.read_text(), f"kickback {name}"))
    return runs


def main():
    parser = argparse.ArgumentParser(description="kick of the latches on VDIV and the taps, converting less quiet")
    parser.add_argument("--deck", action="store_true", help="write benches/kickback.sp")
    parser.add_argument("--folder", type=Path, help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="the run's supply (default: SIGNOFF_VDD)")
    arguments = parser.parse_args()
    if arguments.deck:
        (Path(__file__).resolve().parent.parent / "kickback.sp").write_text(deck())
        return 0
    try:
        converting, quiet = load(sampled.run_folder(arguments.folder, "kickback"))
        supply = guard.supply_from(arguments.vdd)
        guard.check(converting, supply, "kickback converting")
        guard.check(quiet, supply, "kickback quiet")
        text = figures_text(*kick(converting, quiet))
    except (KickError, guard.GuardError, sampled.SampleError) as error:
        print(error, file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
