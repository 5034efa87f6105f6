import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

import bank  # noqa: E402
import guard  # noqa: E402
import guard_files  # noqa: E402

ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "converter.toml").read_text())["spec"]
        if row.get("figure", "").startswith("bank.")}
VDD = 3.0
VDIV = {1: 0.33125, 31: 1.08125}
TAP = {1: 0.325, 31: 1.075}


# RUNS
# CLK rises every microsecond from 0.5 us with 5 ns edges, sampled every 2 ns.
# bumps adds (net, time, millivolts) at one sample.
def clock_at(time):
    return guard_files.square_clock(time, bank.FIRST_EDGE, bank.PERIOD, bank.RISE, VDD)


# CLKB is CLK inverted 20 ns late on both edges, and TRK falls 5 ns after CLK
# rises and rises 40 ns after CLK falls, as the control logic gives them.
TIMING = {"clkb": (20e-9, 20e-9), "trk": (5e-9, 40e-9)}


def delayed_low(time, fall, rise, edge=1e-9):
    # Low from CLK's rise plus fall to CLK's fall plus rise in each period,
    # with straight edges whose midpoints lie there.
    if time < bank.FIRST_EDGE:
        return VDD
    phase = (time - bank.FIRST_EDGE) % bank.PERIOD - bank.RISE / 2
    down, up = fall, bank.PERIOD / 2 + rise
    if abs(phase - down) < edge / 2:
        return VDD * (0.5 - (phase - down) / edge)
    if abs(phase - up) < edge / 2:
        return VDD * (0.5 + (phase - up) / edge)
    return 0.0 if down < phase < up else VDD


def run_text(tap, bumps=(), end=7.52e-6, step=2e-9, timing=TIMING):
    lines = []
    count = int(round(end / step))
    for index in range(count + 1):
        time = index * step
        values = {"vdiv": VDIV[tap], f"tap{tap}": TAP[tap]}
        for net, moment, millivolts in bumps:
            if abs(time - moment) < step / 2:
                values[net] += millivolts / 1000
        columns = [clock_at(time), VDD, values["vdiv"], values[f"tap{tap}"],
                   delayed_low(time, *timing["clkb"]), delayed_low(time, *timing["trk"])]
        lines.append(" ".join(f"{time:.9e} {value:.9e}" for value in columns))
    return "\n".join(lines) + "\n"


def figures(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


# The guard's samples: VDD, VDIV and every tap, the ladder's levels unless
# lost is given as (time, net, volts).
def guard_text(tap, lost=None, end=7.52e-6, step=20e-9):
    lines = []
    for index in range(int(round(end / step)) + 1):
        time = index * step
        values = {"vdd": VDD, "vdiv": VDIV[tap], **{f"tap{k}": 0.3 + 0.025 * k for k in range(1, 32)}}
        if lost and abs(time - lost[0]) < step / 2:
            values[lost[1]] = lost[2]
        lines.append(" ".join(f"{time:.9e} {values[net]:.9e}" for net in guard.VECTORS))
    return "\n".join(lines) + "\n"


def judge(folder, runs, guards=None):
    for tap, text in runs.items():
        (folder / f"bank_tap{tap}.txt").write_text(text)
        (folder / f"guard_tap{tap}.txt").write_text((guards or {}).get(tap) or guard_text(tap))
    return bank.figures_text(bank.load(folder, VDD))


def inside(row, value):
    return row["min"] <= value <= row["max"]


def inside_min(row, value):
    return row["min"] <= value


# FIGURES
def test_quiet_bank_reads_zero(tmp_path):
    found = figures(judge(tmp_path, {1: run_text(1), 31: run_text(31)}))
    assert found["kick_evaluate_mv"] == [0.0, 0.0]
    assert found["kick_reset_mv"] == [0.0, 0.0]
    assert found["kick_residual_mv"] == [0.0, 0.0]


@pytest.mark.parametrize("edge, moment", [("evaluate", 6.51e-6), ("reset", 7.03e-6)])
def test_kick_just_past_and_within_each_limit(tmp_path, edge, moment):
    row = ROWS[f"kick_{edge}"]
    for millivolts, passes in ((5.01, False), (4.99, True), (-5.01, False), (-4.99, True)):
        found = figures(judge(tmp_path, {1: run_text(1, [("vdiv", moment, millivolts)]), 31: run_text(31)}))
        assert found[f"kick_{edge}_mv"][0] == pytest.approx(millivolts, abs=1e-3)
        assert inside(row, found[f"kick_{edge}_mv"][0]) == passes


def test_largest_in_both_orders(tmp_path):
    first = [("vdiv", 6.52e-6, 3.0), ("tap1", 6.6e-6, -4.0)]
    second = [("tap1", 6.52e-6, -4.0), ("vdiv", 6.6e-6, 3.0)]
    for bumps in (first, second):
        found = figures(judge(tmp_path, {1: run_text(1, bumps), 31: run_text(31)}))
        assert found["kick_evaluate_mv"][0] == pytest.approx(-4.0, abs=1e-3)


def test_earlier_periods_are_not_judged(tmp_path):
    found = figures(judge(tmp_path, {1: run_text(1, [("vdiv", 5.6e-6, 40.0), ("vdiv", 6.2e-6, -40.0)]),
                                     31: run_text(31)}))
    assert found["kick_evaluate_mv"][0] == 0.0
    assert found["kick_reset_mv"][0] == 0.0


def test_residual_read_before_the_edge(tmp_path):
    found = figures(judge(tmp_path, {1: run_text(1), 31: run_text(31, [("tap31", 7.4975e-6, 0.7)])}))
    assert found["kick_residual_mv"][1] == pytest.approx(0.7, abs=1e-3)
    assert found["kick_reset_mv"][1] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("lead_ns, lag_ns", [(15.0, 20.0), (1.9, 20.0), (2.1, 20.0), (15.0, 4.9), (15.0, 5.1)])
def test_switch_timing_against_its_rows(tmp_path, lead_ns, lag_ns):
    timing = {"clkb": (20e-9, 20e-9), "trk": (20e-9 - lead_ns * 1e-9, 20e-9 + lag_ns * 1e-9)}
    found = figures(judge(tmp_path, {1: run_text(1, timing=timing, step=0.25e-9), 31: run_text(31)}))
    assert found["track_lead_ns"][0] == pytest.approx(lead_ns, abs=0.01)
    assert found["track_lag_ns"][0] == pytest.approx(lag_ns, abs=0.01)
    assert inside_min(ROWS["track_lead"], found["track_lead_ns"][0]) == (lead_ns >= 2)
    assert inside_min(ROWS["track_lag"], found["track_lag_ns"][0]) == (lag_ns >= 5)


def test_switch_that_never_opens_fails(tmp_path):
    timing = {"clkb": (20e-9, 20e-9), "trk": (2e-6, 2e-6)}
    with pytest.raises(bank.BankError, match="TRK falls 0 times"):
        judge(tmp_path, {1: run_text(1, timing=timing), 31: run_text(31)})


# FAILURES
def test_missing_run_fails(tmp_path):
    (tmp_path / "bank_tap1.txt").write_text(run_text(1))
    (tmp_path / "guard_tap1.txt").write_text(guard_text(1))
    with pytest.raises(bank.BankError, match="no run at tap 31"):
        bank.load(tmp_path, VDD)


def test_lost_solution_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="lost solution, tap17 at 22.4 V"):
        judge(tmp_path, {1: run_text(1), 31: run_text(31)}, {31: guard_text(31, lost=(3.0e-6, "tap17", 22.4))})


def test_missing_guard_samples_fail(tmp_path):
    (tmp_path / "bank_tap1.txt").write_text(run_text(1))
    with pytest.raises(guard.GuardError, match="no guard samples"):
        bank.load(tmp_path, VDD)


def test_garbled_line_fails(tmp_path):
    text = run_text(1).replace("\n", "\n1.0e-06 garbled\n", 1)
    with pytest.raises(bank.BankError, match="cannot read"):
        judge(tmp_path, {1: text, 31: run_text(31)})


def test_short_run_fails(tmp_path):
    with pytest.raises(bank.BankError, match="rose 7 times"):
        judge(tmp_path, {1: run_text(1, end=7.2e-6), 31: run_text(31)})


def test_clock_high_at_start_fails(tmp_path):
    lines = run_text(1).splitlines()
    words = lines[0].split()
    words[1] = f"{VDD:.9e}"
    lines[0] = " ".join(words)
    with pytest.raises(bank.BankError, match="starts high"):
        judge(tmp_path, {1: "\n".join(lines) + "\n", 31: run_text(31)})


def test_command_without_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "bank.py")], capture_output=True,
                          text=True, cwd=tmp_path,
                          env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")})
    assert done.returncode == 1
    assert "SIGNOFF_DIR" in done.stderr
