#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

import guard  # noqa: E402
import ramp as figures  # noqa: E402

LSB_V = figures.LSB_V
STEP_V = figures.STEP_V
FLOOR_V = figures.FLOOR_V
CODES = figures.CODES
CALIBRATION = (8, 12)
WIDEN_STEPS = 8

PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
# The seventh falling edge after PD falls registers the first real code.
# The search starts one period later, so a wake-up that takes one edge more
# shows as wrong codes rather than as a forced 31.
FIRST_SLOT_EDGE = 7
SET_DELAY = 30e-9
READ_AHEAD = 2e-9


def centre(code):
    return FLOOR_V + (code + 0.5) * LSB_V


class SearchError(Exception):
    pass


# SEARCH
# Tasks are generators that yield lists of VIN values and get back the codes.
# A phase runs its tasks side by side, so the lag of two conversions between
# setting VIN and reading its registered code is filled by another task.
class Search:
    def __init__(self, limit=figures.LIMIT):
        self.limit = limit
        self.results = []
        self.transitions = {}
        self.preamps = {}

    def known(self):
        return [(vin, code) for vin, code, _, _, _ in self.results]

    def bracket(self, k, near):
        below = [vin for vin, code in self.known() if code < k and vin <= near]
        above = [vin for vin, code in self.known() if code >= k and vin >= near]
        if not below or not above:
            return None
        return max(below), min(above)

    def bisect(self, k, low, high):
        while high - low > STEP_V * (1 + 1e-6):
            middle = round((low + high) / 2, 9)
            (code,) = yield [middle]
            if code < k:
                low = middle
            else:
                high = middle
        self.transitions[k] = (low, high)

    def confirm(self, k, estimate):
        low = round(estimate - STEP_V / 2, 9)
        high = round(estimate + STEP_V / 2, 9)
        below, above = yield [low, high]
        if below < k <= above:
            self.transitions[k] = (low, high)
            return
        if below >= k and above >= k:
            high, low = low, round(low - STEP_V, 9)
            (below,) = yield [low]
            above = k
        elif below < k and above < k:
            low, high = high, round(high + STEP_V, 9)
            (above,) = yield [high]
            below = k - 1
        if below < k <= above:
            self.transitions[k] = (low, high)
            return
        found = self.bracket(k, (low + high) / 2)
        if found is None:
            found = yield from self.widen(k, (low + high) / 2)
        yield from self.bisect(k, *found)

    # A transition beyond the centres of codes 0 or 31, or one that a large
    # offset moved past its neighbours, has no bracket yet. Half-LSB steps
    # outward from the nearest conversion find one.
    def widen(self, k, near):
        for _ in range(WIDEN_STEPS):
            below = [vin for vin, code in self.known() if code < k]
            above = [vin for vin, code in self.known() if code >= k]
            if not below:
                vin = round(min(self.known())[0] - LSB_V / 2, 9)
            elif not above:
                vin = round(max(self.known())[0] + LSB_V / 2, 9)
            else:
                found = self.bracket(k, near)
                if found is not None:
                    return found
                near = (max(below) + min(above)) / 2
                found = self.bracket(k, near)
                if found is not None:
                    return found
                raise SearchError(f"ramp: no conversion brackets transition {k}")
            yield [vin]
        raise SearchError(f"ramp: no conversion brackets transition {k}")

    def calibrate(self, k):
        found = self.bracket(k, centre(k) - LSB_V / 2)
        if found is None:
            found = yield from self.widen(k, centre(k) - LSB_V / 2)
        yield from self.bisect(k, *found)

    def density(self):
        yield [centre(code) for code in range(CODES)]

    # A preamp's output is near linear between two code centres, so the
    # crossing of comparator k is interpolated there.
    def crossing(self, k):
        readings = sorted((vin, values[k - 1]) for vin, values in self.preamps.items())
        for (left, first), (right, second) in zip(readings, readings[1:]):
            if first <= 0 < second:
                return left + (right - left) * (-first) / (second - first)
        found = self.bracket(k, centre(k) - LSB_V / 2)
        return sum(found) / 2 if found else centre(k) - LSB_V / 2

    def phases(self):
        yield [self.density()]
        yield [self.calibrate(k) for k in CALIBRATION]
        gaps = [sum(self.transitions[k]) / 2 - self.crossing(k) for k in CALIBRATION]
        gap = sum(gaps) / len(gaps)
        yield [self.confirm(k, self.crossing(k) + gap) for k in range(1, CODES) if k not in CALIBRATION]


class Scheduler:
    def __init__(self, search):
        self.search = search
        self.phases = search.phases()
        self.tasks = []
        self.waiting = {}
        self.queue = []
        self.slots = []
        self.done = False
        self.next_phase()

    def next_phase(self):
        try:
            tasks = next(self.phases)
        except StopIteration:
            self.done = True
            return
        self.tasks = []
        for task in tasks:
            self.advance(task, None)

    def advance(self, task, codes):
        try:
            request = task.send(codes) if codes is not None else next(task)
        except StopIteration:
            return
        entry = {"task": task, "vins": list(request), "codes": [None] * len(request)}
        self.tasks.append(entry)
        for index, vin in enumerate(request):
            self.queue.append((entry, index, vin))

    def request(self):
        if self.done:
            return None
        if len(self.slots) >= self.search.limit:
            raise SearchError(f"ramp: the search reached {self.search.limit} conversions")
        if self.queue:
            entry, index, vin = self.queue.pop(0)
            self.slots.append((entry, index, vin, "search"))
            return vin
        vin = self.slots[-1][2] if self.slots else centre(0)
        self.slots.append((None, None, vin, "idle"))
        return vin

    def record(self, slot, code, bypass, ratio):
        entry, index, vin, purpose = self.slots[slot]
        self.search.results.append((vin, code, bypass, ratio, slot))
        if entry is None:
            return
        entry["codes"][index] = code
        if all(value is not None for value in entry["codes"]):
            self.tasks.remove(entry)
            self.advance(entry["task"], entry["codes"])
        if not self.tasks and not self.queue:
            self.next_phase()


# NGSPICE
class Pipe:
    MARK = "@@done@@"

    def __init__(self, deck, folder, log):
        self.folder = Path(folder)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.log = open(log, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.DEVNULL, text=True, env=environment)
        self.command(f"source {deck}")

    def command(self, text):
        self.log.write(f"> {text}\n")
        self.process.stdin.write(f"{text}\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SearchError(f"ramp: ngspice ended during '{text}'")
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            lines.append(line.rstrip("\n"))
        for line in lines:
            words = line.strip().lower()
            if words.startswith("error") or "error:" in words or "timestep too small" in words or "aborted" in words:
                raise SearchError(f"ramp: ngspice reported '{line.strip()}' on '{text}'")
        self.log.flush()
        return lines

    def values(self, names):
        self.command("let last = length(time) - 1")
        for index, expression in enumerate(names):
            self.command(f"let value{index} = {expression}")
        words = " ".join(f"$&value{index}" for index in range(len(names)))
        for line in self.command(f"echo @values {words}"):
            if line.startswith("@values"):
                numbers = [float(word) for word in line.split()[1:]]
                if len(numbers) == len(names):
                    return numbers
        raise SearchError("ramp: ngspice gave no values")

    def run_to(self, time, first):
        self.command(f"stop when time = {time:.6e}")
        self.command("run" if first else "resume")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


OUTPUTS = ["code0", "code1", "code2", "code3", "code4", "bypass", "ratio23"]


def converter_vectors():
    vectors = [f"v({name})" for name in OUTPUTS] + ["v(vdd)"]
    for k in range(1, CODES):
        vectors.append(f"v(xdut.xcomparator{k}.outb)")
        vectors.append(f"v(xdut.xcomparator{k}.outa)")
    return vectors


def slot_edge(slot):
    return FIRST_EDGE + (FIRST_SLOT_EDGE + slot) * PERIOD


# CONVERSIONS
# Slot s is decided on the rising edge slot_edge(s). Its VIN is set just after
# the edge before, its preamps are read just ahead of its edge, and its code
# is registered on the falling edge after it, so it is read ahead of the edge
# of slot s + 1.
def output(volts, vdd):
    high = [value > vdd / 2 for value in volts]
    return sum(1 << index for index, bit in enumerate(high[:5]) if bit), int(high[5]), int(high[6])


def convert(scheduler, search, machine):
    slot = 0
    while True:
        vin = scheduler.request()
        if vin is None:
            return slot
        code, bypass, ratio, preamps = machine.step(slot, vin)
        if slot < CODES:
            search.preamps[vin] = preamps
        if slot > 0:
            scheduler.record(slot - 1, code, bypass, ratio)
        slot += 1


class Converter:
    def __init__(self, pipe):
        self.pipe = pipe
        self.supply = None
        self.names = [f"v({name})[last]" for name in OUTPUTS] + ["v(vdd)[last]"]
        self.names += [f"v(xdut.xcomparator{k}.outb)[last] - v(xdut.xcomparator{k}.outa)[last]"
                       for k in range(1, CODES)]
        self.extremes = ["vecmin(v(vdd))", "vecmax(v(vdd))"]
        for net in guard.NETS:
            self.extremes += [f"vecmin(v(xdut.{net}))", f"vecmax(v(xdut.{net}) - v(vdd))"]

    def step(self, slot, vin):
        self.pipe.run_to(slot_edge(slot) - PERIOD + SET_DELAY, slot == 0)
        self.pipe.command(f"alter vin dc = {vin:.9f}")
        self.pipe.run_to(slot_edge(slot) - READ_AHEAD, False)
        values = self.pipe.values(self.names)
        if self.supply is None:
            self.supply = values[7]
        self.screen()
        return output(values[:7], values[7]) + (values[8:],)

    # A lost solution stops the search at the conversion that shows it, and
    # the saved samples then name the net and the time.
    def screen(self):
        lows_and_highs = self.pipe.values(self.extremes)
        margin = guard.MARGIN_V
        supply_low, supply_high = lows_and_highs[:2]
        lost = supply_low < -margin or supply_high > self.supply + margin
        lost = lost or any(low < -margin or high > margin
                           for low, high in zip(lows_and_highs[2::2], lows_and_highs[3::2]))
        if lost:
            self.check()
            raise SearchError("ramp: lost solution, seen in the extremes of VDIV, the taps or VDD")

    def check(self):
        self.pipe.command("wrdata guard.txt " + guard.probes())
        try:
            guard.check_file(self.pipe.folder / "guard.txt", self.supply, "ramp")
        except guard.GuardError as error:
            raise SearchError(str(error))


def simulate(deck, folder, log_path, search, scheduler):
    pipe = Pipe(deck, folder, log_path.with_suffix(".ngspice"))
    try:
        pipe.command("save time i(vdd) " + " ".join(converter_vectors()) + " " + guard.probes(supply=False))
        pipe.command(f"alter vin dc = {centre(0):.9f}")
        converter = Converter(pipe)
        slots = convert(scheduler, search, converter)
        converter.check()
        supply = None
        start, end = slot_edge(0) - READ_AHEAD, slot_edge(slots - 1) - READ_AHEAD
        command = f"meas tran supply avg i(vdd) from={start:.6e} to={end:.6e}"
        for line in pipe.command(command):
            words = line.replace("=", " ").split()
            if len(words) >= 2 and words[0] == "supply":
                supply = -float(words[1]) * 1e6
        if supply is None:
            raise SearchError("ramp: the supply current was not measured")
    finally:
        pipe.close()
    return supply


def write_log(path, scheduler, search, supply=None):
    lines = []
    for vin, code, bypass, ratio, slot in search.results:
        purpose = scheduler.slots[slot][3]
        lines.append(f"conversion {slot} {vin:.9f} {code} {bypass} {ratio} {purpose}")
    for k in sorted(search.transitions):
        low, high = search.transitions[k]
        lines.append(f"transition {k} {low:.9f} {high:.9f}")
    if supply is not None:
        lines.append(f"idd_ua {supply:.6f}")
        lines.append("end")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--deck", type=Path, help="a deck that holds the converter and its stimulus")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = arguments.deck or build_deck(folder)
    log_path = folder / "ramp.log"
    search = Search()
    scheduler = Scheduler(search)
    supply = None
    try:
        supply = simulate(deck.resolve(), folder, log_path, search, scheduler)
        write_log(log_path, scheduler, search, supply)
        print(figures.report(figures.figures(*figures.read_log(log_path.read_text()))))
    except (OSError, SearchError, figures.RampError) as error:
        # The conversions made so far stay in the log, without its end line.
        if supply is None:
            write_log(log_path, scheduler, search)
        print(error, file=sys.stderr)
        return 1
    return 0


def build_deck(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or not vdd:
        raise SearchError("ramp: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    stimulus = (ROOT / "benches" / "ramp.sp").read_text().splitlines()
    lines = [stimulus[0], f".include {header}"]
    if not any(line.split()[:2] == [".param", f"vdd={vdd}"] for line in Path(header).read_text().splitlines()):
        lines.append(f".param vdd={vdd}")
    lines += [f".include {netlist}"] + stimulus[1:]
    deck = folder / "ramp_run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


if __name__ == "__main__":
    sys.exit(main())
