import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flash5"))

import sizing  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "")
LIMITS = ROOT / "signoff" / "flash5.limits.toml"


def committed_parameters():
    values = {}
    for line in (ROOT / "flash5" / "sizing.param").read_text().splitlines():
        found = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)", line)
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


# KIT CONSTANTS
def test_kit_constants_parsed():
    constants = sizing.mismatch_constants(sizing.kit_root(PDK_ROOT, "sky130A"))
    assert constants["avt_pmos"] == pytest.approx(12.0)
    assert constants["avt_nmos"] == pytest.approx(8.2)
    assert constants["res_body"] == pytest.approx(0.0464)
    assert constants["res_head"] == pytest.approx(0.063)


def test_constant_missing_fails():
    with pytest.raises(sizing.SizingError, match="no value of sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"):
        sizing.kit_constant(CASES / "models_short.spice", "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5")


def test_constant_garbled_fails():
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.kit_constant(CASES / "models_garbled.spice", "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5")


def test_constant_twice_fails():
    with pytest.raises(sizing.SizingError, match="defined 2 times"):
        sizing.kit_constant(CASES / "sizing_models_twice.spice", "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5")


def test_constant_zero_fails():
    with pytest.raises(sizing.SizingError, match="not a positive number"):
        sizing.kit_constant(CASES / "sizing_models_zero.spice", "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5")


def test_constant_file_missing_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.kit_constant(tmp_path / "models_global.spice", "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5")


def test_kit_with_garbled_models_fails(tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "models_garbled.spice", folder / "models_global.spice")
    root = sizing.kit_root(str(tmp_path), "sky130A")
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.mismatch_constants(root)


def test_nokit_fails():
    with pytest.raises(sizing.SizingError, match="no kit nokit"):
        sizing.kit_root(PDK_ROOT, "nokit")


def test_nokit_run_exits_with_error(capsys, tmp_path):
    status = sizing.main(["--kit", "nokit", "--parameters", str(tmp_path / "p"), "--table", str(tmp_path / "t"),
                          "--scratch", str(tmp_path / "s")])
    assert status == 1
    assert "no kit nokit" in capsys.readouterr().err
    assert not (tmp_path / "p").exists()


def test_no_pdk_root_fails():
    with pytest.raises(sizing.SizingError, match="PDK_ROOT is not set"):
        sizing.kit_root("", "sky130A")


def test_body_temperature_law():
    root = sizing.kit_root(PDK_ROOT, "sky130A")
    law = sizing.body_temperature(root, "high")
    assert law["tc1"] == pytest.approx(-1.47e-3 - 5e-7 * 2300)
    assert law["tc2"] == pytest.approx(2.7e-6)
    assert law["tnom"] == pytest.approx(25)


def test_body_temperature_garbled_fails(tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "sizing_resistors_garbled.spice", folder / "models_resistors.spice")
    source = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "combined" / "continuous" / "parameters_res_nom.spice"
    shutil.copy(source, folder / "parameters_res_nom.spice")
    with pytest.raises(sizing.SizingError, match="temperature law"):
        sizing.body_temperature(tmp_path / "sky130A", "nom")


# POINTS
def test_points_of_the_offset_row():
    points = sizing.corner_points(LIMITS)
    assert len(points) == 12
    assert {point["corner"] for point in points} == {"tt", "ss", "ff"}
    ss = [point for point in points if point["corner"] == "ss"]
    assert {(point["res"], point["cap"]) for point in ss} == {("high", "high")}


def test_points_row_missing_fails():
    with pytest.raises(sizing.SizingError, match="has no row nothing"):
        sizing.corner_points(LIMITS, row="nothing")


def test_points_garbled_limits_fail():
    with pytest.raises(sizing.SizingError, match="cannot read the limits"):
        sizing.corner_points(CASES / "sizing_limits_garbled.toml")


def test_points_unknown_corner_fails():
    with pytest.raises(sizing.SizingError, match="names corner sf"):
        sizing.corner_points(CASES / "sizing_limits_corner.toml")


# NGSPICE OUTPUT
def test_print_garbled_fails():
    with pytest.raises(sizing.SizingError, match="unreadable value"):
        sizing.read_prints("section op1\nv(outa0) = 5.5e-01\nv(outb0) = 5.5e-0x1\n", "deck")


def test_print_not_a_number_fails():
    with pytest.raises(sizing.SizingError, match="unreadable value"):
        sizing.read_prints("section op1\nv(outa0) = nan\n", "deck")


def test_print_missing_fails():
    sections = sizing.read_prints("section op1\nv(outa0) = 5.5e-01\n", "deck")
    assert sizing.take(sections, "op1", "v(outa0)", "deck") == pytest.approx(0.55)
    with pytest.raises(sizing.SizingError, match="printed no v\\(outb0\\)"):
        sizing.take(sections, "op1", "v(outb0)", "deck")


# BUDGET
def test_pair_sigma_against_pelgrom_by_hand():
    # Two devices of 10 x 6 um at 12 mV um: 12 x sqrt(2) / sqrt(60) = 2.19089 mV.
    assert sizing.pair_sigma(12.0, 10.0, 6.0) == pytest.approx(2.19089, abs=1e-4)


def test_pair_sigma_of_the_chosen_pair():
    values = committed_parameters()
    w = values["pair_units"] * values["pair_unit_w"]
    hand = 12.0 * math.sqrt(2) / math.sqrt(w * values["pair_l"])
    assert sizing.pair_sigma(12.0, w, values["pair_l"]) == pytest.approx(hand, rel=1e-6)


def test_pair_sigma_refuses_zero():
    with pytest.raises(sizing.SizingError, match="positive numbers"):
        sizing.pair_sigma(12.0, 0.0, 6.0)


def test_budget_just_met():
    total, largest = sizing.total_sigma([("input pair", 1.84), ("latch", 1.38)])
    assert total == pytest.approx(2.3)
    assert sizing.within(total, sizing.SIGMA_LIMIT_MV)
    assert largest == "input pair"


def test_budget_just_missed():
    total, _ = sizing.total_sigma([("input pair", 1.92), ("latch", 1.44)])
    assert total == pytest.approx(2.4)
    assert not sizing.within(total, sizing.SIGMA_LIMIT_MV)


def test_contributors_in_both_orders():
    forward = [("input pair", 2.0), ("latch", 0.8), ("loads", 0.4)]
    total_forward, largest_forward = sizing.total_sigma(forward)
    total_backward, largest_backward = sizing.total_sigma(list(reversed(forward)))
    assert total_forward == pytest.approx(total_backward)
    assert largest_forward == largest_backward == "input pair"
    assert sizing.total_sigma([("loads", 0.4), ("latch", 0.8)])[1] == "latch"
    assert sizing.total_sigma([("latch", 0.8), ("loads", 0.4)])[1] == "latch"


def test_contributor_garbled_fails():
    with pytest.raises(sizing.SizingError, match="no usable sigma"):
        sizing.total_sigma([("input pair", 2.0), ("latch", math.nan)])
    with pytest.raises(sizing.SizingError, match="no offset contributor"):
        sizing.total_sigma([])


def test_worst_point_in_both_orders():
    points = [{"label": "tt", "total": 2.1}, {"label": "ff", "total": 2.2}]
    assert sizing.worst(points, key=lambda item: item["total"])["label"] == "ff"
    assert sizing.worst(list(reversed(points)), key=lambda item: item["total"])["label"] == "ff"
    with pytest.raises(sizing.SizingError):
        sizing.worst([], key=lambda item: item["total"])


def result(**changes):
    point = {"systematic_mv": 0.0, "vsd": 0.3, "headroom": 0.7, "residual": 0.015}
    point.update({key: changes.pop(key) for key in list(changes) if key in point})
    base = {
        "worst": {"total": 2.29},
        "latch_own": 4.9,
        "cvdiv": 1.99e-12,
        "points": [point],
        "slowest": point,
    }
    if "total" in changes:
        base["worst"]["total"] = changes.pop("total")
    base.update(changes)
    return base


def test_every_limit_met():
    assert sizing.misses(result()) == []
    assert sizing.misses(result(total=2.3, latch_own=5.0, cvdiv=2.0e-12, residual=1 / 64,
                                systematic_mv=1.0, vsd=0.25, headroom=0.6)) == []


@pytest.mark.parametrize("change, miss", [
    ({"total": 2.301}, "sigma"),
    ({"latch_own": 5.01}, "latch"),
    ({"systematic_mv": 1.01}, "systematic"),
    ({"systematic_mv": -1.01}, "systematic"),
    ({"cvdiv": 2.01e-12}, "capacitance"),
    ({"residual": 1 / 64 + 1e-4}, "settling"),
    ({"vsd": 0.249}, "vsd"),
    ({"headroom": 0.599}, "headroom"),
])
def test_each_limit_just_past(change, miss):
    assert sizing.misses(result(**change)) == [miss]


def ranked(area, total, l=6.0, load_w=0.69):
    return {"area": area, "worst": {"total": total}, "candidate": {"l": l}, "load_w": load_w}


def test_least_area_in_both_orders():
    small = ranked(500.0, 2.29)
    large = ranked(600.0, 2.0)
    assert sizing.least([small, large]) is small
    assert sizing.least([large, small]) is small


def test_least_tie_in_both_orders():
    lower = ranked(500.0, 2.1)
    higher = ranked(500.0, 2.2)
    assert sizing.least([lower, higher]) is lower
    assert sizing.least([higher, lower]) is lower


def test_residual_symmetric_and_single_pole():
    assert sizing.residual(200e-9, 50e-9, 1e-6) == pytest.approx(sizing.residual(50e-9, 200e-9, 1e-6))
    assert sizing.residual(200e-9, 1e-15, 1e-6) == pytest.approx(math.exp(-5), rel=1e-6)
    assert sizing.residual(200e-9, 200e-9, 1e-6) == pytest.approx(sizing.residual(200e-9, 200.001e-9, 1e-6),
                                                                   rel=1e-4)


# RESISTORS
def fits(widths):
    return {w: {"body_per_um": 2000.0 / (w - 0.056), "offset_um": 0.0592, "head_ohm": 188.2 / (w + 1.354)}
            for w in widths}


CONSTANTS = {"avt_pmos": 12.0, "avt_nmos": 8.2, "res_body": 0.0464, "res_head": 0.063}


def test_ladder_width_in_both_orders():
    widths = [0.35, 0.69, 1.41, 2.85, 5.73]
    forward = sizing.choose_ladder(CONSTANTS, fits(widths), widths)
    backward = sizing.choose_ladder(CONSTANTS, fits(widths), list(reversed(widths)))
    assert forward["w"] == backward["w"] == 2.85


def test_divider_width_in_both_orders():
    widths = [0.35, 0.69, 1.41, 2.85, 5.73]
    forward = sizing.choose_divider(CONSTANTS, fits(widths), widths)
    backward = sizing.choose_divider(CONSTANTS, fits(widths), list(reversed(widths)))
    assert forward["w"] == backward["w"] == 2.85


def test_ladder_no_width_fails():
    with pytest.raises(sizing.SizingError, match="no ladder segment width"):
        sizing.choose_ladder(CONSTANTS, fits([0.35, 0.69]), [0.35, 0.69])


def test_tap_sigma_by_hand():
    # Body only, 4.64 % / sqrt(2.85 x 5.7) = 1.1511 %, tap 12 of 32 across
    # 800 mV: 800 x 0.011511 x sqrt(12 x 20 / 32) / 32 = 0.788 mV.
    assert sizing.tap_sigma(0.011511, 12, 800.0) == pytest.approx(0.788, abs=0.001)


def trip_case(ladder_mv):
    ladder = {"taps": {8: ladder_mv, 12: ladder_mv}}
    divider = {"trips": {8: 6.0, 12: 6.0}}
    return ladder, divider


def test_trip_budget_just_met_and_missed():
    systematic = 5 * 1.0 + 125.0 / 32
    # Solve for the ladder term that puts the 3-sigma sum at the limit.
    room = ((60.0 - systematic) / 3) ** 2 - (5 * 2.3) ** 2 - 6.0 ** 2
    at_limit = math.sqrt(room) / 5
    trips = sizing.trip_budget(2.3, *trip_case(at_limit))
    assert trips[12]["error"] == pytest.approx(60.0)
    with pytest.raises(sizing.SizingError, match="misses its budget"):
        sizing.trip_budget(2.3, *trip_case(at_limit * 1.01))


# LATCH CELL
LATCH_LINES = [
    ".subckt latch INP INN OUTP OUTN CLKB VDD VSS",
    "Xinp left INP tail VDD sky130_fd_pr__pfet_g5v0d10v5 w={inp} l=1",
    "Xinn right INN tail VDD sky130_fd_pr__pfet_g5v0d10v5 w={inn} l=1",
    ".ends",
]


def latch_file(tmp_path, inp="48", inn="48", drop=None):
    lines = [line.format(inp=inp, inn=inn) for line in LATCH_LINES if not (drop and line.startswith(drop))]
    path = tmp_path / "latch.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_latch_input_read(tmp_path):
    latch = sizing.latch_input(latch_file(tmp_path))
    assert (latch["w"], latch["l"]) == (48.0, 1.0)


def test_latch_input_of_the_cell():
    latch = sizing.latch_input(ROOT / "cells" / "latch.spice")
    assert latch["w"] == committed_parameters()["latch_in_w"]
    assert latch["l"] == committed_parameters()["latch_in_l"]


@pytest.mark.parametrize("inp, inn", [("48", "32"), ("32", "48")])
def test_latch_input_unequal_fails(tmp_path, inp, inn):
    with pytest.raises(sizing.SizingError, match="differ"):
        sizing.latch_input(latch_file(tmp_path, inp, inn))


@pytest.mark.parametrize("inp, drop, message", [
    ("4x8", None, "cannot read"),
    ("48", "Xinn", "once each"),
    ("0", None, "no size"),
])
def test_latch_input_garbled_fails(tmp_path, inp, drop, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.latch_input(latch_file(tmp_path, inp, inp if drop is None else "48", drop))


def test_latch_input_missing_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no latch netlist"):
        sizing.latch_input(tmp_path / "absent.spice")


# SECOND SIMULATIONS
@pytest.fixture(scope="module")
def chosen(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing")
    root = sizing.kit_root(PDK_ROOT, "sky130A")
    widths, fitted, deck_width, reference = sizing.resistors(root, folder / "resistors")
    values = committed_parameters()
    common = 0.5
    candidate = {
        "unit_w": values["pair_unit_w"],
        "l": values["pair_l"],
        "tail": values["tail_i"],
        "common": common,
        "load_ohm": 2 * common / values["tail_i"],
    }
    candidate["deck_load_l"] = sizing.resistor_length(fitted[deck_width], candidate["load_ohm"])
    point = [item for item in sizing.corner_points(LIMITS) if item["corner"] == "tt"][0]
    latch = sizing.latch_input(ROOT / "cells" / "latch.spice")
    run = sizing.simulate_point(root, point, [candidate], reference, fitted, widths, deck_width, latch,
                                folder / "points")
    return {"root": root, "point": point, "candidate": candidate, "reference": reference,
            "deck_width": deck_width, "latch": latch, "figures": run["candidates"][0][1], "folder": folder}


def second_deck(chosen, body):
    lines = sizing.preamp_deck(chosen["root"], chosen["point"], [chosen["candidate"]],
                               chosen["reference"]["l"], chosen["reference"]["volts"], chosen["deck_width"],
                               chosen["latch"])
    lines = lines[:lines.index(".control")]
    return [line for line in lines if not line.startswith(("Vprobe", "Vother", "Xprobe"))] + body


def run(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    output = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert output.returncode == 0, output.stderr
    return sizing.read_prints(output.stdout, folder / "run.sp")


def test_gain_against_transfer_function(chosen):
    point = chosen["point"]
    body = [".control", f"set temp = {point['temp']:g}", f"alter vdd dc = {point['vdd']:g}",
            f"alter vcm dc = {sizing.VREFN_V + sizing.LSB_V:g}", "tf v(outa0,outb0) vid",
            "echo section tf", "print transfer_function", ".endc", ".end"]
    sections = run(chosen["folder"] / "tf", second_deck(chosen, body))
    gain = -sizing.take(sections, "tf", "transfer_function", "tf")
    assert gain == pytest.approx(chosen["figures"]["gain"], rel=0.02)


def test_input_capacitance_against_step_response(chosen):
    # A 1 mV step through 10 Mohm into the VDIV side: the input charges with
    # tau = R C, so the 63 % point gives the capacitance that the ac run read.
    point = chosen["point"]
    vdiv = sizing.VREFN_V + sizing.LSB_V
    lines = second_deck(chosen, [])
    lines = [line for line in lines if not line.startswith("Vin0")]
    lines += ["Vstep drive cm 0 pulse(0 1m 10n 1n 1n 1 2)", "Rseries drive in0 10meg",
              ".control", f"set temp = {point['temp']:g}", f"alter vdd dc = {point['vdd']:g}",
              f"alter vcm dc = {vdiv:g}", "tran 2n 5u", f"meas tran t63 when v(in0)={vdiv + 0.632e-3:.7g} cross=1",
              "let tau = t63 - 10.5n", "echo section step", "print tau", ".endc", ".end"]
    sections = run(chosen["folder"] / "step", lines)
    capacitance = sizing.take(sections, "step", "tau", "step") / 10e6
    assert capacitance == pytest.approx(chosen["figures"]["cin_f"], rel=0.1)


def test_thevenin_against_hand(tmp_path):
    # Four units above and one below of 100 kohm at 2,300 ohm per square and
    # -40 C: 80 kohm x 1.15 x (1 - 2.62e-3 x -65 + 2.7e-6 x 65^2) = 108.8 kohm.
    root = sizing.kit_root(PDK_ROOT, "sky130A")
    widths, fitted, _, _ = sizing.resistors(root, tmp_path / "resistors")
    point = [item for item in sizing.corner_points(LIMITS) if item["corner"] == "ss" and item["temp"] < 0][0]
    lines = sizing.divider_deck(root, point, fitted, [2.85])
    sections = run(tmp_path / "divider", lines)
    out = sizing.take(sections, "divider", "v(out2p85)", "divider")
    current = abs(sizing.take(sections, "divider", "i(vsense2p85)", "divider"))
    law = sizing.body_temperature(root, "high")
    thevenin = (3.0 - out) * out / (3.0 * current) * sizing.body_factor(law, -40)
    hand = 80e3 * 1.15 * (1 + (1.47e-3 + 5e-7 * 2300) * 65 + 2.7e-6 * 65 ** 2)
    assert thevenin == pytest.approx(hand, rel=0.02)


def test_divider_unit_agrees_with_cabrel():
    sweep = (ROOT / "cabrel" / "sweep.tcl").read_text()
    values = committed_parameters()
    assert f"{{4 1 {values['divider_w']:g} {values['divider_l']:g}}}" in sweep


# GENERATED FILES
def test_committed_sizes_are_current(tmp_path):
    parameters = tmp_path / "sizing.param"
    table = tmp_path / "sizing.rst"
    status = sizing.main(["--parameters", str(parameters), "--table", str(table),
                          "--scratch", str(tmp_path / "scratch"), "--jobs", "2"])
    assert status == 0
    assert parameters.read_text() == (ROOT / "flash5" / "sizing.param").read_text()
    assert table.read_text() == (ROOT / "doc" / "sizing.rst").read_text()


def test_ladder_share_just_past(monkeypatch):
    widths = [0.35, 0.69, 1.41, 2.85, 5.73]
    fitted = fits(widths)
    chosen = sizing.choose_ladder(CONSTANTS, fitted, widths)
    share = 3 * sizing.DIVIDE * max(chosen["taps"].values())
    monkeypatch.setattr(sizing, "LADDER_SHARE_MV", share)
    assert sizing.choose_ladder(CONSTANTS, fitted, widths)["w"] == 2.85
    monkeypatch.setattr(sizing, "LADDER_SHARE_MV", share * 0.999)
    assert sizing.choose_ladder(CONSTANTS, fitted, widths)["w"] == 5.73


def test_divider_share_just_past(monkeypatch):
    widths = [0.35, 0.69, 1.41, 2.85, 5.73]
    fitted = fits(widths)
    chosen = sizing.choose_divider(CONSTANTS, fitted, widths)
    share = 3 * max(chosen["trips"].values())
    monkeypatch.setattr(sizing, "DIVIDER_SHARE_MV", share)
    assert sizing.choose_divider(CONSTANTS, fitted, widths)["w"] == 2.85
    monkeypatch.setattr(sizing, "DIVIDER_SHARE_MV", share * 0.999)
    assert sizing.choose_divider(CONSTANTS, fitted, widths)["w"] == 5.73


# INPUT SWITCHES AND TAIL CAPACITOR
# Runs at taps 1 and 31 of one point, every switch width at the same
# resistance and overdrive unless changed.
def switch_runs(ohm=10e3, overdrive=1.4, tail_i=1e-6, caps=None):
    caps = caps or [side * side * 2e-15 for side in sizing.TAIL_CAP_SIDES_UM]
    runs = []
    for tap in (1, 31):
        runs.append({"label": "tt 27 C 3.3 V", "tap": tap, "output_tau": 50e-9, "latch_f": 100e-15,
                     "tail_i": tail_i, "caps": list(caps),
                     "switches": [{"w": w, "ohm": ohm, "overdrive": overdrive} for w in sizing.SWITCH_WIDTHS_UM]})
    return runs


def test_switch_narrowest_that_meets():
    chosen = sizing.choose_switch(switch_runs())
    assert chosen["w"] == sizing.SWITCH_WIDTHS_UM[0]
    assert chosen["dummy_w"] == pytest.approx(sizing.NFET_MIN_W_UM)


@pytest.mark.parametrize("tap", [0, 1])
def test_switch_overdrive_just_past_at_either_tap(tap):
    # Taps 1 and 31 stand for VDIV = 0.325 V and 1.075 V.
    for margin, width in ((0.001, 0), (-0.001, 1)):
        runs = switch_runs()
        runs[tap]["switches"][0]["overdrive"] = sizing.SWITCH_OVERDRIVE_MIN_V + margin
        assert sizing.choose_switch(runs)["w"] == sizing.SWITCH_WIDTHS_UM[width]


@pytest.mark.parametrize("tap", [0, 1])
def test_switch_time_constant_just_past_at_either_tap(tap):
    limit_ohm = sizing.SWITCH_TAU_SHARE * 50e-9 / 100e-15
    for scale, width in ((0.999, 0), (1.001, 1)):
        runs = switch_runs()
        runs[tap]["switches"][0]["ohm"] = limit_ohm * scale
        assert sizing.choose_switch(runs)["w"] == sizing.SWITCH_WIDTHS_UM[width]


def test_switch_worst_in_both_orders():
    low, high = switch_runs(), switch_runs()
    low[0]["switches"][0]["overdrive"], low[1]["switches"][0]["overdrive"] = 1.2, 0.9
    high[0]["switches"][0]["overdrive"], high[1]["switches"][0]["overdrive"] = 0.9, 1.2
    assert sizing.choose_switch(low)["lowest"]["tap"] == 31
    assert sizing.choose_switch(high)["lowest"]["tap"] == 1


def test_switch_none_fails():
    with pytest.raises(sizing.SizingError, match="no input switch"):
        sizing.choose_switch(switch_runs(overdrive=0.3))


def test_tail_cap_largest_within_the_slew_limit():
    # 0.775 V at 1 uA in 250 ns allows 0.3226 pF.
    sides = sizing.TAIL_CAP_SIDES_UM
    limit_f = sizing.TAIL_SLEW_LIMIT_S * 1e-6 / sizing.STEP_VDIV_V
    for scale, expected in ((0.999, 2), (1.001, 1)):
        caps = [limit_f * scale if index == 2 else (0.5 * limit_f if index < 2 else 2 * limit_f)
                for index in range(len(sides))]
        assert sizing.choose_tail_cap(switch_runs(caps=caps))["side"] == sides[expected]


def test_tail_cap_least_current_in_both_orders():
    first, second = switch_runs(), switch_runs()
    first[0]["tail_i"], second[1]["tail_i"] = 0.5e-6, 0.5e-6
    assert sizing.choose_tail_cap(first)["slowest"]["tap"] == 1
    assert sizing.choose_tail_cap(second)["slowest"]["tap"] == 31


def test_tail_cap_none_fails():
    with pytest.raises(sizing.SizingError, match="no tail capacitor"):
        sizing.choose_tail_cap(switch_runs(tail_i=1e-9))
