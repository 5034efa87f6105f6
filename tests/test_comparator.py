import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flash5"))

import offset_study  # noqa: E402
import sizing  # noqa: E402
from test_sizing import committed_parameters as parameters  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "")
INIT = tomllib.loads((ROOT / "signoff" / "flash5.toml").read_text())["spice"]["init"]
CELLS = [
    ROOT / "flash5" / "comparator.spice",
    ROOT / "build" / "cabrel" / "abba_p_w2p5_l6_u4.spice",
    ROOT / "cells" / "latch.spice",
    ROOT / "cells" / "inverter.spice",
    ROOT / "cells" / "nand2.spice",
]
CORNERS = {
    "tt": {"process": "tt", "res": "nom", "cap": "nom", "temp": 27, "vdd": 3.3},
    "ss": {"process": "ss", "res": "high", "cap": "high", "temp": 125, "vdd": 3.0},
    "ff": {"process": "ff", "res": "low", "cap": "low", "temp": -40, "vdd": 3.6},
}




# DECKS
# A bench as signoff runs it: models and supply first, then the cells, then
# the bench without its title.
def compose(bench, corner, cells, edits=(), temp=None):
    point = dict(CORNERS[corner])
    if temp is not None:
        point["temp"] = temp
    root = sizing.kit_root(PDK_ROOT, "sky130A")
    text = Path(bench).read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    title, body = text.split("\n", 1)
    lines = [title]
    lines += sizing.model_includes(root, point["process"], point["res"], point["cap"])
    lines += [f".temp {point['temp']}", f".param vdd={point['vdd']}"]
    lines += [f".include {path}" for path in cells]
    return "\n".join(lines) + "\n" + body


def run(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    return done.returncode, done.stdout + done.stderr


def figures(output, name):
    return [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)", output, flags=re.MULTILINE)]


# SIZES
def test_slice_takes_the_sizing_parameters():
    values = parameters()
    text = (ROOT / "flash5" / "comparator.spice").read_text()
    pair = f"abba_p_w{values['pair_unit_w']:g}_l{values['pair_l']:g}_u{values['pair_units']:g}".replace(".", "p")
    assert re.search(rf"^Xpair outa outb INP INN tail tail {pair}$", text, flags=re.MULTILINE)
    load = "sky130_fd_pr__res_xhigh_po_" + f"{values['load_w']:g}".replace(".", "p")
    loads = re.findall(rf"^Xload[ab] out[ab] VSS VSS (\S+) l=(\S+)$", text, flags=re.MULTILINE)
    assert loads == [(load, f"{values['load_l']:g}")] * 2
    switches = re.findall(r"^Xswitch[ab] out[ab] TRK in[ab] VSS sky130_fd_pr__nfet_g5v0d10v5 w=(\S+) l=(\S+)$", text,
                          flags=re.MULTILINE)
    assert switches == [(f"{values['switch_w']:g}", f"{values['switch_l']:g}")] * 2
    dummies = re.findall(r"^Xdummy(?:in)?[ab] (\w+) TRKB (\w+) VSS sky130_fd_pr__nfet_g5v0d10v5 w=(\S+) l=(\S+)$", text,
                         flags=re.MULTILINE)
    assert sorted(node for node, other, _, _ in dummies if node == other) == ["ina", "inb", "outa", "outb"]
    assert {(w, l) for _, _, w, l in dummies} == {(f"{values['dummy_w']:g}", f"{values['switch_l']:g}")}
    side = f"{values['tail_cap_side']:g}"
    assert re.findall(r"^Xtailcap tail VSS sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$", text,
                      flags=re.MULTILINE) == [(side, side)]


def test_benches_draw_the_sizing_tail():
    # The reference leg carries tail_i at tt and 27 C through a copy of the
    # load, so its PTAT source is twice the output common mode there.
    values = parameters()
    for name in ("offset.sp", "slice_op.sp", "hold.sp"):
        text = (ROOT / "benches" / name).read_text()
        assert f"Xreference sense 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={values['load_l']:g}" in text
        found = re.findall(r"^Bptat ptat 0 V = (\S+) \* \(temper \+ 273.15\) / 300.15$", text, flags=re.MULTILINE)
        assert [float(value) for value in found] == [2 * values["common_v"]]


# BISECTION
# A stand-in slice that decides at a set trip without a clock, so that the
# bench's search alone is under test.
def stand_in(folder, trip, sense=1, output=0.5):
    decision = f"v(INP) - v(INN) - ({trip})" if sense > 0 else f"({trip}) - v(INP) + v(INN)"
    path = folder / "stand_in.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([
        ".subckt comparator INP INN CLKB TRK TRKB VBP VBC Q QB VDD VSS",
        f"Bq Q VSS V = v(VDD) * u({decision})",
        "Bqb QB VSS V = v(VDD) - v(Q)",
        f"Voutput outa VSS {output}",
        ".ends",
    ]) + "\n")
    return path


@pytest.mark.parametrize("trip_mv", [3.0, -7.3, 24.9, -24.9])
def test_bisection_brackets(tmp_path, trip_mv):
    deck = compose(ROOT / "benches" / "offset.sp", "tt", [stand_in(tmp_path, trip_mv * 1e-3)])
    status, output = run(tmp_path, deck)
    assert status == 0, output
    found = figures(output, "offset_mv")
    assert len(found) == 1
    assert found[0] == pytest.approx(trip_mv, abs=25.0 / 256)


@pytest.mark.parametrize("trip_mv, sense, ends", [
    (25.1, 1, "0 0"),
    (-25.1, 1, "1 1"),
    (0.0, -1, "1 0"),
])
def test_bisection_without_bracket_prints_nothing(tmp_path, trip_mv, sense, ends):
    deck = compose(ROOT / "benches" / "offset.sp", "tt", [stand_in(tmp_path, trip_mv * 1e-3, sense)])
    status, output = run(tmp_path, deck)
    assert f"decisions at the ends = {ends}" in output
    assert "offset: no trip between" in output
    assert figures(output, "offset_mv") == []


@pytest.mark.parametrize("output_v", [-0.01, 3.31])
def test_bisection_refuses_a_preamp_outside_the_supply(tmp_path, output_v):
    deck = compose(ROOT / "benches" / "offset.sp", "tt", [stand_in(tmp_path, 3e-3, output=output_v)])
    status, output = run(tmp_path, deck)
    assert "decisions at the ends = 0 1" in output
    assert "offset: a preamp output started outside the supply" in output
    assert figures(output, "offset_mv") == []


# SECOND SIMULATION
# A deliberate 5 mV source in series with INP moves the trip by 5 mV. The
# bisection reads it from single decisions out of the operating point, and a
# slow ramp reads it from a clocked run at 1 MHz, 0.1 mV a decision.
SHIFT = ("Xdut inp inn clkb", "Vdeliberate inp shifted 5m\nXdut shifted inn clkb")
RAMP_DECISIONS = 41


def ramp_deck():
    text = compose(ROOT / "benches" / "offset.sp", "tt", CELLS, [SHIFT])
    text = text[:text.index(".control")]
    text = text.replace("Vstep inp inn 0\n", "Vstep inp inn pwl(0 3m 41u 7.1m)\n")
    text = re.sub(r"^Vclkb clkb 0 .*$", "Vclkb clkb 0 pulse({vdd} 0 0.5u 0.5n 0.5n 0.5u 1u)", text,
                  flags=re.MULTILINE)
    text = re.sub(r"^Vtrk trk 0 .*$", "Vtrk trk 0 pulse({vdd} 0 0.497u 0.5n 0.5n 0.53u 1u)", text,
                  flags=re.MULTILINE)
    text = re.sub(r"^Vtrkb trkb 0 .*$", "Vtrkb trkb 0 pulse(0 {vdd} 0.497u 0.5n 0.5n 0.53u 1u)", text,
                  flags=re.MULTILINE)
    lines = [".control", "save v(q) v(vdd)", f"tran 1n {RAMP_DECISIONS}u"]
    for k in range(RAMP_DECISIONS - 1):
        lines.append(f"meas tran q{k} find v(q) at={k + 0.6:g}u")
    lines += [".endc", ".end"]
    return text + "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def deliberate(tmp_path_factory):
    folder = tmp_path_factory.mktemp("deliberate")
    status, output = run(folder / "bisection", compose(ROOT / "benches" / "offset.sp", "tt", CELLS, [SHIFT]))
    assert status == 0, output
    bisection = figures(output, "offset_mv")
    status, output = run(folder / "ramp", ramp_deck())
    assert status == 0, output
    levels = [figures(output, f"q{k}") for k in range(RAMP_DECISIONS - 1)]
    return {"bisection": bisection, "levels": levels}


def test_deliberate_step_by_bisection(deliberate):
    assert len(deliberate["bisection"]) == 1
    assert deliberate["bisection"][0] == pytest.approx(5.0, abs=0.5)


def test_deliberate_step_by_ramp(deliberate):
    levels = deliberate["levels"]
    assert all(len(found) == 1 for found in levels)
    high = [found[0] > 1.65 for found in levels]
    assert high[0] is False and high[-1] is True
    first = high.index(True)
    assert all(high[first:])
    # Input at the first high decision, at 0.5 us into its cycle.
    ramp_mv = 3.0 + 0.1 * (first + 0.5)
    assert ramp_mv == pytest.approx(5.0, abs=0.5)
    assert ramp_mv == pytest.approx(deliberate["bisection"][0], abs=0.3)


# HOLD
# A copy of one project file with a fault patch applied.
def patched_copy(folder, patch, relative):
    copy = folder / "copy"
    target = copy / relative
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / relative, target)
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return target


def patched_cells(folder, patch):
    return [patched_copy(folder, patch, "flash5/comparator.spice")] + CELLS[1:]


@pytest.mark.parametrize("corner", ["ff", "ss"])
def test_hold_through_reset_and_power_down(tmp_path, corner):
    status, output = run(tmp_path, compose(ROOT / "benches" / "hold.sp", corner, CELLS))
    assert status == 0, output
    assert figures(output, "wrong") == [0]
    assert figures(output, "changes") == [0]


def test_hold_catches_missing_inverters(tmp_path):
    cells = patched_cells(tmp_path, ROOT / "tests" / "faults" / "slice_no_inverters.patch")
    status, output = run(tmp_path / "run", compose(ROOT / "benches" / "hold.sp", "ff", cells))
    assert status == 0, output
    assert figures(output, "changes")[0] >= 1


# OFFSET STUDY
def test_study_reads_mean_and_sigma():
    figures_read = offset_study.read_bounds(CASES / "study_values.csv")
    assert figures_read["mean"] == pytest.approx((5.737177379361001 - 5.6492872293610015) / 2)
    assert figures_read["sigma"] == pytest.approx((5.737177379361001 + 5.6492872293610015) / 6)


@pytest.mark.parametrize("name, message", [
    ("study_one_bound.csv", "two bounds"),
    ("study_samples.csv", "two bounds"),
    ("study_garbled.csv", "not a number"),
    ("study_nan.csv", "not a number"),
    ("study_absent.csv", "cannot read"),
])
def test_study_bad_values_fail(name, message):
    with pytest.raises(offset_study.StudyError, match=message):
        offset_study.read_bounds(CASES / name)


def test_study_largest_in_both_orders():
    small = {"tap": 1, "sigma": 1.90}
    large = {"tap": 31, "sigma": 1.95}
    assert offset_study.largest([small, large]) is large
    assert offset_study.largest([large, small]) is large


def test_study_tie_takes_the_lower_tap_in_both_orders():
    lower = {"tap": 1, "sigma": 1.93}
    higher = {"tap": 16, "sigma": 1.93}
    assert offset_study.largest([lower, higher]) is lower
    assert offset_study.largest([higher, lower]) is lower


def test_study_nothing_to_compare_fails():
    with pytest.raises(offset_study.StudyError, match="no result"):
        offset_study.largest([])


def test_study_points_of_the_offset_row():
    found = offset_study.points(ROOT / "signoff" / "flash5.limits.toml")
    assert len(found) == 12
    assert ("ff", 125, 3.6) in found and ("ss", -40, 3.0) in found


def test_study_limits_without_points_fail():
    with pytest.raises(offset_study.StudyError, match="names no corners"):
        offset_study.points(CASES / "study_limits_no_points.toml")


def test_study_bench_tap_read_once(tmp_path):
    assert offset_study.bench_tap(ROOT / "benches" / "offset.sp") in offset_study.TAPS
    twice = tmp_path / "twice.sp"
    twice.write_text("title\n.param tap = 1\n.param tap = 8\n")
    with pytest.raises(offset_study.StudyError, match="once"):
        offset_study.bench_tap(twice)


def test_bench_runs_at_the_study_tap():
    text = (ROOT / "doc" / "offset_study.rst").read_text()
    found = re.findall(r"^The largest sigma is \S+ mV at tap (\d+),", text, flags=re.MULTILINE)
    assert [int(value) for value in found] == [offset_study.bench_tap(ROOT / "benches" / "offset.sp")]


# SIZING AGAINST THE SLICE
# The sizing estimates the preamp output's time constant from the preamp
# alone plus the latch cell's input in reset. The slice's own ac run gives
# it whole, at the slowest point of the settling check.
def sizing_row(label, tap):
    text = (ROOT / "doc" / "sizing.rst").read_text()
    found = re.findall(rf"   \* - {re.escape(label)}\n     - {tap}\n((?:     - .*\n){{8}})", text)
    assert len(found) == 1
    return [float(line.strip()[2:]) for line in found[0].splitlines()]


def test_output_time_constant_against_sizing(tmp_path):
    status, output = run(tmp_path, compose(ROOT / "benches" / "slice_op.sp", "ss", CELLS, temp=-40))
    assert status == 0, output
    slice_tau = figures(output, "output_tau_ns")
    slice_gain = figures(output, "gain")
    row = sizing_row("ss -40 C 3.0 V", 1)
    assert len(slice_tau) == 2 and len(slice_gain) == 2
    assert slice_gain[0] == pytest.approx(row[0], rel=0.02)
    assert slice_tau[0] == pytest.approx(row[6], rel=0.1)
