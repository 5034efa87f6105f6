import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

import guard  # noqa: E402
import guard_files  # noqa: E402
import kickback  # noqa: E402

PLAN = kickback.schedule()
KICKBACK = next(row for row in tomllib.loads((ROOT / "signoff" / "flash5.limits.toml").read_text())["spec"]
                if row["name"] == "kickback")
DECISION = next(row for row in tomllib.loads((ROOT / "signoff" / "converter.toml").read_text())["spec"]
                if row["name"] == "kick_decision")
TAU = 160e-9
VDD = 3.3


# RUNS
# VDIV settles after every VIN step of the pattern with the divider's time
# constant, and the taps sit on their ladder. The converting run is sampled
# every 5 ns and the quiet run every 10 ns, 3 ns apart, as ngspice would
# step them differently. bumps adds (net, time, millivolts, width) to the
# converting run.
def vdiv_at(time):
    level = kickback.centre(kickback.PATTERN[-1]) / 5
    for step, code in PLAN["steps"]:
        if time >= step:
            target = kickback.centre(code) / 5
            level = target + (level - target) * math.exp(-(time - step) / TAU)
    return level


def clock_at(time, clocked):
    if not clocked:
        return 0.0
    return guard_files.square_clock(time, kickback.FIRST_EDGE, kickback.PERIOD, kickback.RISE, VDD)


def run_text(grid, start, clocked, bumps=(), end=None, drop=None):
    end = end if end is not None else PLAN["end"]
    lines = []
    count = int((end - start) / grid) + 1
    times = [start + index * grid for index in range(count)]
    if end - times[-1] > 1e-12:
        times.append(end)
    times = sorted(set(times) | {step for step, _ in PLAN["steps"] if step < end})
    for time in times:
        values = {"clk": clock_at(time, clocked), "vdd": VDD, "vdiv": vdiv_at(time)}
        values.update({f"tap{k}": 0.3 + 0.025 * k for k in range(1, guard.TAPS + 1)})
        for net, at, millivolts, width in bumps:
            if abs(time - at) <= width / 2:
                values[net] += millivolts / 1000
        names = [name for name in kickback.VECTORS if name != drop]
        lines.append(" ".join(f"{time:.10e} {values[name]:.10e}" for name in names))
    return "\n".join(lines) + "\n"


def converting_text(bumps=(), **options):
    return run_text(5e-9, 0.0, True, bumps, **options)


def quiet_text(**options):
    return run_text(10e-9, 3e-9, False, **options)


def figures(converting, quiet=None):
    quiet = quiet if quiet is not None else quiet_text()
    largest, decisions = kickback.kick(kickback.read_samples(converting, "converting"),
                                       kickback.read_samples(quiet, "quiet"))
    return {net: 1000 * abs(value) for net, (value, _) in largest.items()}, [1000 * value for _, _, value in decisions]


def kick_within(excursions):
    return all(KICKBACK["min"] <= value <= KICKBACK["max"] for value in excursions.values())


def decisions_within(decisions):
    return all(DECISION["min"] <= value <= DECISION["max"] for value in decisions)


@pytest.fixture(scope="module")
def quiet():
    return quiet_text()


# SETTLING ALONE
# A converter with no kick gives no kick, though the divider settles after
# steps of up to 3.875 V at VIN, read on two different grids.
def test_settling_of_the_divider_alone_is_no_kick(quiet):
    excursions, decisions = figures(converting_text(), quiet)
    assert max(excursions.values()) < 0.1
    assert max(abs(value) for value in decisions) < 0.01


# LIMITS
@pytest.mark.parametrize("net", ["vdiv", "tap17"])
@pytest.mark.parametrize("millivolts, passing", [(2.05, False), (1.95, True), (-2.05, False), (-1.95, True)])
def test_excursion_just_past_or_under_the_limit(quiet, net, millivolts, passing):
    excursions, _ = figures(converting_text([(net, 12.2e-6, millivolts, 20e-9)]), quiet)
    assert excursions[net] == pytest.approx(abs(millivolts), abs=0.02)
    assert kick_within(excursions) is passing


def test_excursion_before_the_wake_up_count_ends_is_not_judged(quiet):
    excursions, _ = figures(converting_text([("vdiv", 3.2e-6, 50.0, 20e-9)]), quiet)
    assert excursions["vdiv"] < 0.1


@pytest.mark.parametrize("order", [(1.5, 2.5), (2.5, 1.5)])
def test_largest_of_two_excursions_in_both_orders(quiet, order):
    bumps = [("vdiv", 10.2e-6, -order[0], 20e-9), ("vdiv", 15.2e-6, order[1], 20e-9)]
    excursions, _ = figures(converting_text(bumps), quiet)
    assert excursions["vdiv"] == pytest.approx(2.5, abs=0.02)


# The decision is read 2 ns before the edge, so a kick held over that
# instant counts and one that starts after it does not.
@pytest.mark.parametrize("millivolts, passing", [(1.05, False), (0.95, True), (-1.05, False), (-0.95, True)])
def test_difference_at_a_decision_just_past_or_under_the_limit(quiet, millivolts, passing):
    edge = PLAN["deciding"][9]
    _, decisions = figures(converting_text([("tap12", edge - 10e-9, millivolts, 30e-9)]), quiet)
    assert decisions[9] == pytest.approx(millivolts, abs=0.01)
    assert decisions_within(decisions) is passing


def test_kick_after_the_read_is_not_a_decision(quiet):
    edge = PLAN["deciding"][4]
    _, decisions = figures(converting_text([("vdiv", edge + 20e-9, 5.0, 30e-9)]), quiet)
    assert abs(decisions[4]) < 0.01


@pytest.mark.parametrize("order", [("vdiv", "tap3"), ("tap3", "vdiv")])
def test_decision_takes_the_net_that_moved_most_in_both_orders(quiet, order):
    edge = PLAN["deciding"][2]
    bumps = [(order[0], edge - 10e-9, 0.5, 30e-9), (order[1], edge - 10e-9, -0.9, 30e-9)]
    _, decisions = figures(converting_text(bumps), quiet)
    assert decisions[2] == pytest.approx(-0.9, abs=0.01)


# BAD RUNS
def write_runs(folder, converting, quiet):
    for name, text in (("converting", converting), ("quiet", quiet)):
        if text is not None:
            (folder / f"{name}.txt").write_text(text)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "kickback.py"), "--folder", str(folder)],
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_VDD=str(VDD)))


def test_post_prints_a_line_a_net_and_a_line_an_edge(tmp_path, quiet):
    write_runs(tmp_path, converting_text([("tap31", 20.2e-6, 3.0, 20e-9)]), quiet)
    result = run_post(tmp_path)
    assert result.returncode == 0
    kicks = [float(line.split(" = ")[1]) for line in result.stdout.splitlines() if line.startswith("kickback_mv")]
    decisions = [line for line in result.stdout.splitlines() if line.startswith("kick_decision_mv")]
    assert len(kicks) == len(guard.NETS) and len(decisions) == len(kickback.PATTERN)
    assert max(kicks) == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("converting, quiet_run", [
    (lambda: converting_text(drop="tap9"), quiet_text),
    (converting_text, lambda: quiet_text(drop="vdiv")),
    (converting_text, lambda: None),
    (lambda: None, quiet_text),
    (lambda: converting_text().replace("e-", "x-", 40), quiet_text),
    (lambda: "", quiet_text),
    (lambda: converting_text(end=15e-6), quiet_text),
    (converting_text, lambda: quiet_text(end=15e-6)),
], ids=["missing net", "quiet missing net", "no quiet run", "no converting run", "garbled line", "empty",
        "converting run short", "quiet run short"])
def test_missing_short_or_garbled_runs_fail(tmp_path, converting, quiet_run):
    write_runs(tmp_path, converting(), quiet_run())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "kickback_mv" not in result.stdout


def test_run_with_no_deciding_edge_fails(tmp_path, quiet):
    write_runs(tmp_path, run_text(5e-9, 0.0, False), quiet)
    result = run_post(tmp_path)
    assert result.returncode != 0 and "no deciding edge" in result.stderr


def test_quiet_run_whose_clock_runs_fails(tmp_path):
    write_runs(tmp_path, converting_text(), run_text(10e-9, 3e-9, True))
    result = run_post(tmp_path)
    assert result.returncode != 0 and "quiet" in result.stderr


def test_lost_solution_in_either_run_fails(tmp_path, quiet):
    write_runs(tmp_path, converting_text([("vdiv", 9.1e-6, -4000.0, 20e-9)]), quiet)
    result = run_post(tmp_path)
    assert result.returncode != 0 and "lost solution, vdiv" in result.stderr
    write_runs(tmp_path, converting_text(), run_text(10e-9, 3e-9, False, [("tap2", 9.1e-6, 7000.0, 40e-9)]))
    result = run_post(tmp_path)
    assert result.returncode != 0 and "lost solution, tap2" in result.stderr


def test_committed_deck_is_the_generated_one():
    assert (ROOT / "benches" / "kickback.sp").read_text() == kickback.deck()


# STAND-IN CONVERTER
# The bench against a flash5 of ideal elements whose 31 slices each throw a
# known charge onto VDIV at every clock edge: 2 fF from a node that follows
# CLK. VDIV has the divider's 400 kOhm and 100 kOhm and 2 pF of its own, so
# the 5 ns edge is short against the time constant and a rising edge moves
# VDIV by 31 x 2 fF x VDD over the capacitance at VDIV.
COUPLING = 2e-15
VDIV_CAPACITANCE = 2e-12


def stand_in():
    lines = [".subckt flash5 VIN VREFP VREFN CLK PD CODE0 CODE1 CODE2 CODE3 CODE4 BYPASS RATIO23 VDD VSS",
             "Rtop VIN vdiv 400k", "Rbottom vdiv VSS 100k", f"Cvdiv vdiv VSS {VDIV_CAPACITANCE}",
             "Rladder1 VREFN tap1 1k"]
    lines += [f"Rladder{k} tap{k - 1} tap{k} 1k" for k in range(2, 32)]
    lines += ["Rladder32 tap31 VREFP 1k"]
    for k in range(1, 32):
        lines += [f"Bkick{k} kick{k} VSS V = v(CLK)", f"Ckick{k} kick{k} vdiv {COUPLING}"]
    for name in ("CODE0", "CODE1", "CODE2", "CODE3", "CODE4", "BYPASS", "RATIO23", "PD"):
        lines.append(f"R{name} {name} VSS 1meg")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_bench_on_a_stand_in_gives_the_charge_over_the_capacitance(tmp_path):
    deck = kickback.deck().splitlines()
    (tmp_path / "kickback.sp").write_text("\n".join([deck[0], f".param vdd={VDD}", stand_in()] + deck[1:]) + "\n")
    run = subprocess.run(["ngspice", "-b", "kickback.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:]
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    kicks = [float(line.split(" = ")[1]) for line in result.stdout.splitlines() if line.startswith("kickback_mv")]
    charge = 31 * COUPLING * VDD
    expected_mv = 1000 * charge / (VDIV_CAPACITANCE + 31 * COUPLING)
    assert kicks[0] == pytest.approx(expected_mv, rel=0.2)
    assert max(kicks[1:]) < 0.01 * expected_mv
