#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import guard
import samples as sampled
from speed import centre, flags

PERIOD = 1e-6
FIRST_RISE = 0.5e-6
EDGE = 2e-9
SAFE = (31, 0, 0)

# The seventh falling edge of the gated clock after PD falls registers the
# first real code.
WAKE_EDGES = 7

# PD edges at three phases, as offsets from a rising edge of CLK: just
# after it, where R6 caught half-made decisions, just after the falling
# edge, where the pin latch opens, and just ahead of the next rising edge.
PHASES = {"after_rise": 5e-9, "after_fall": 505e-9, "before_rise": 975e-9}

# Each event raises PD at its phase, holds it for HOLD_PERIODS, lowers it at
# the same phase and then converts. VIN moves from the first code to the
# second just after the third rising edge of the wake-up, so both flags'
# forces are seen while the count runs, and the second code is the first
# real one. The first event starts in power-down, and the run ends with a
# rise at the first event's phase, so every phase has a rising and a falling
# PD edge.
EVENTS = (("after_rise", 5, 10), ("after_fall", 10, 5), ("before_rise", 5, 10))
HOLD_PERIODS = 2
SWITCH_EDGE = 3
SET_DELAY = 20e-9
RIGHT_PERIODS = 1

# Outputs are not judged for these times after a falling edge of CLK, while
# the registers change, and after a rising PD edge, while the force acts.
REGISTER_DELAY = 20e-9
FORCE_DELAY = 20e-9

VECTORS = ("code0", "code1", "code2", "code3", "code4", "bypass", "ratio23", "vdd")


class PdmodeError(Exception):
    pass


def rise(cycle):
    return FIRST_RISE + cycle * PERIOD


def fall(cycle):
    return rise(cycle) + PERIOD / 2


# SCHEDULE
# PD edges, VIN steps and, for every event, the falling edge that registers
# the first real code. Whatever the phase, PD falling in cycle k lets the
# gated clock rise first at the rising edge of cycle k + 1, so the wake-up
# edges are the falling edges of cycles k + 1 to k + 7.
def schedule():
    pd_edges = []
    steps = [(0.0, EVENTS[0][1])]
    events = []
    cycle = 0
    for index, (phase, first, second) in enumerate(EVENTS):
        offset = PHASES[phase]
        if index > 0:
            pd_edges.append((rise(cycle) + offset, 1))
            cycle += HOLD_PERIODS
        pd_edges.append((rise(cycle) + offset, 0))
        steps.append((rise(cycle + SWITCH_EDGE) + SET_DELAY, second))
        wake = fall(cycle + WAKE_EDGES)
        events.append({"phase": phase, "fall": rise(cycle) + offset, "wake": wake, "code": second})
        cycle += WAKE_EDGES + RIGHT_PERIODS
    pd_edges.append((rise(cycle) + PHASES[EVENTS[0][0]], 1))
    end = rise(cycle + HOLD_PERIODS)
    return {"pd": pd_edges, "vin": steps, "events": events, "end": end, "cycles": cycle + HOLD_PERIODS + 1}


def clock_source(cycles):
    points = ["0 0"]
    for cycle in range(cycles):
        points.append(f"{rise(cycle) - EDGE / 2:.6e} 0 {rise(cycle) + EDGE / 2:.6e} {{vdd}}")
        points.append(f"{fall(cycle) - EDGE / 2:.6e} {{vdd}} {fall(cycle) + EDGE / 2:.6e} 0")
    return "Vclk clk 0 pwl(" + " ".join(points) + ")"


def pd_source(pd_edges):
    points = ["0 {vdd}"]
    level = "{vdd}"
    for time, high in pd_edges:
        points.append(f"{time - EDGE / 2:.6e} {level}")
        level = "{vdd}" if high else "0"
        points.append(f"{time + EDGE / 2:.6e} {level}")
    return "Vpd pd 0 pwl(" + " ".join(points) + ")"


def input_source(steps):
    points = [f"0 {centre(steps[0][1]):.6f}"]
    level = centre(steps[0][1])
    for time, code in steps[1:]:
        points.append(f"{time - EDGE:.6e} {level:.6f}")
        level = centre(code)
        points.append(f"{time:.6e} {level:.6f}")
    return "Vin vin 0 pwl(" + " ".join(points) + ")"


def deck():
    plan = schedule()
    return "\n".join([
        "Power-down mode of flash5, PD edges at three phases of CLK",
        "",
        "* Written by benches/post/pdmode.py. Run `python3 benches/post/pdmode.py --deck` after a change.",
        "* VIN sits at the centres of codes 5 and 10, whose flags differ from the",
        "* safe state. PD rises and falls at three phases of CLK, and after each",
        "* fall the wake-up count runs out before the outputs carry codes again.",
        ".option method=gear",
        "",
        "* SUPPLY, REFERENCES AND INPUTS",
        "Vdd vdd 0 {vdd}",
        "Vrefp vrefp 0 1.1",
        "Vrefn vrefn 0 0.3",
        clock_source(plan["cycles"]),
        pd_source(plan["pd"]),
        input_source(plan["vin"]),
        "",
        "Xdut vin vrefp vrefn clk pd code0 code1 code2 code3 code4 bypass ratio23 vdd 0 flash5",
        "",
        *guard.start_state(),
        "",
        "* The step is held to 2 ns. At 12.5 ns the run at tt, -40 C, 3.6 V lost",
        "* the solution at 8.04 us, and at 2 ns it ran through that point.",
        f".tran 2n {plan['end']:.4e} 0 2n",
        "",
        ".control",
        "save time " + " ".join(f"v({name})" for name in VECTORS) + " " + guard.probes(supply=False),
        "run",
        "wrdata guard.txt " + guard.probes(),
        "wrdata pdmode.txt " + " ".join(f"v({name})" for name in VECTORS),
        ".endc",
        ".end",
        "",
    ])


def read_samples(text):
    try:
        samples = sampled.read_samples(text, VECTORS, "pdmode")
    except sampled.SampleError as error:
        raise PdmodeError(str(error))
    return samples


# EXPECTED OUTPUT
# None where the outputs are not judged. The code registered at a falling
# edge is the one decided at the rising edge just before it.
def expected(plan, time):
    rises = [edge for edge, high in plan["pd"] if high]
    falls = [edge for edge, high in plan["pd"] if not high]
    wakes = [event["wake"] for event in plan["events"]]
    safe_from = [-FORCE_DELAY] + rises
    for start in safe_from:
        if start <= time < start + FORCE_DELAY:
            return None
    last_rise = max((start for start in safe_from if start <= time), default=None)
    last_fall = max((edge for edge in falls if edge <= time), default=None)
    if last_rise is None:
        return None
    if last_fall is None or last_fall < last_rise:
        return SAFE
    wake = wakes[falls.index(last_fall)]
    if time < wake:
        return SAFE
    cycle = math.floor((time - FIRST_RISE - PERIOD / 2) / PERIOD + 1e-9)
    if time - fall(cycle) < REGISTER_DELAY:
        return None
    decided = rise(cycle)
    code = None
    for step, step_code in plan["vin"]:
        if step <= decided:
            code = step_code
    return (code,) + flags(code)


# BAD CODES
# Each stretch between two falling edges of CLK, or between a falling edge
# and a rising PD edge, is one code. A code is bad if any judged sample in
# it differs from what is expected there.
def bad_codes(samples, plan):
    if samples[-1][0] < plan["end"] - PERIOD / 4:
        raise PdmodeError(f"pdmode: the run ended at {samples[-1][0]:.4e} s, before {plan['end']:.4e} s")
    bounds = sorted({fall(cycle) for cycle in range(plan["cycles"])}
                    | {edge + FORCE_DELAY for edge, high in plan["pd"] if high})
    bad = {}
    for time, values in samples:
        want = expected(plan, time)
        if want is None:
            continue
        seen = sampled.state(values)
        if seen != want:
            stretch = sum(bound <= time for bound in bounds)
            bad.setdefault(stretch, (time, want, seen))
    return [bad[stretch] for stretch in sorted(bad)]


def main():
    parser = argparse.ArgumentParser(description="count outputs around PD edges that are neither safe nor right")
    parser.add_argument("--deck", action="store_true", help="write benches/pdmode.sp")
    parser.add_argument("samples", nargs="?", type=Path)
    arguments = parser.parse_args()
    if arguments.deck:
        (Path(__file__).resolve().parent.parent / "pdmode.sp").write_text(deck())
        return 0
    try:
        if arguments.samples:
            path = arguments.samples
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "pdmode.txt"
        else:
            raise PdmodeError("pdmode: no samples, and SIGNOFF_DIR is not set")
        if not path.is_file():
            raise PdmodeError(f"pdmode: no samples {path}")
        guard.check_file(path.parent / "guard.txt", guard.supply_from(None), "pdmode")
        wrong = bad_codes(read_samples(path.read_text()), schedule())
    except (PdmodeError, guard.GuardError) as error:
        print(error, file=sys.stderr)
        return 1
    for time, want, seen in wrong:
        print(f"# at {time:.4e} s expected {want}, read {seen}")
    print(f"bad_codes = {len(wrong)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
