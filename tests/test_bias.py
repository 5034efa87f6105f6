import math
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flash5"))

import bias_law  # noqa: E402
from test_comparator import compose, figures, run  # noqa: E402

CELL = ROOT / "flash5" / "bias.spice"
CELLS = [CELL, ROOT / "build" / "cabrel" / "mirror_p_w8_l4_n4.spice"]
STARTUP = ROOT / "benches" / "bias_startup.sp"
WAKEUP = ROOT / "benches" / "bias_wakeup.sp"
CONFIG = tomllib.loads((ROOT / "signoff" / "flash5.toml").read_text())
DESIGN_A = 1e-6
TOLERANCE = 0.05


def row(name):
    found = [entry for entry in CONFIG["spec"] if entry["name"] == name]
    assert len(found) == 1, name
    return found[0]


def instances():
    found = {}
    for line in CELL.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            sizes = dict(field.split("=") for field in fields if "=" in field)
            names = [field for field in fields[1:] if "=" not in field]
            found[fields[0]] = {"nets": names[:-1], "model": names[-1], **{k: float(v) for k, v in sizes.items()}}
    return found


# LAW, ONE CASE EACH
def test_thermal_voltage_at_the_reference():
    assert bias_law.thermal_voltage(300.15) == pytest.approx(25.865e-3, rel=1e-4)


def test_law_current():
    amps = bias_law.law_current(1.8, 300.15, 8, 100e3)
    assert amps == pytest.approx(1.8 * 25.865e-3 * math.log(8) / 100e3, rel=1e-4)


@pytest.mark.parametrize("slope, kelvin, ratio, ohms", [
    (0, 300.15, 8, 100e3),
    (1.8, -1, 8, 100e3),
    (1.8, 300.15, 1, 100e3),
    (1.8, 300.15, 8, 0),
    (float("nan"), 300.15, 8, 100e3),
    (1.8, 300.15, 8, "100k"),
    (1.8, 300.15, None, 100e3),
])
def test_law_current_refuses_garbled_inputs(slope, kelvin, ratio, ohms):
    with pytest.raises(bias_law.BiasLawError):
        bias_law.law_current(slope, kelvin, ratio, ohms)


def exponential_sweep(slope, kelvin, start=0.1, step=1e-3, points=400):
    ut = bias_law.thermal_voltage(kelvin)
    volts = [start + k * step for k in range(points)]
    return volts, [1e-12 * math.exp(v / (slope * ut)) for v in volts]


def test_slope_factor_of_an_exponential():
    volts, amps = exponential_sweep(1.8, 300.15)
    assert bias_law.slope_factor(volts, amps, 1e-9, 300.15) == pytest.approx(1.8, rel=1e-6)


def test_slope_factor_misses_a_current_outside_the_sweep():
    volts, amps = exponential_sweep(1.8, 300.15)
    with pytest.raises(bias_law.BiasLawError, match="misses"):
        bias_law.slope_factor(volts, amps, amps[-1] * 1.01, 300.15)


@pytest.mark.parametrize("edit", ["nan", "text", "short", "flat", "backwards", "negative"])
def test_slope_factor_refuses_garbled_sweeps(edit):
    volts, amps = exponential_sweep(1.8, 300.15)
    if edit == "nan":
        amps[10] = float("nan")
    elif edit == "text":
        amps[10] = "1e-12x"
    elif edit == "short":
        volts = volts[:-1]
    elif edit == "flat":
        amps[11] = amps[10]
    elif edit == "backwards":
        volts[11] = volts[10]
    elif edit == "negative":
        amps[0] = -1e-12
    with pytest.raises(bias_law.BiasLawError):
        bias_law.slope_factor(volts, amps, 1e-9, 300.15)


def law_currents(cold_error, hot_error):
    return {
        27.0: 1e-6,
        -40.0: 1e-6 * (233.15 / 300.15) * (1 + cold_error),
        125.0: 1e-6 * (398.15 / 300.15) * (1 + hot_error),
    }


@pytest.mark.parametrize("cold, hot, worst", [
    (0.01, -0.03, (125.0, -0.03)),
    (-0.03, 0.01, (-40.0, -0.03)),
    (0.02, 0.0, (-40.0, 0.02)),
])
def test_temperature_error_picks_the_worst_in_either_order(cold, hot, worst):
    celsius, error = bias_law.temperature_error(law_currents(cold, hot))
    assert celsius == worst[0]
    assert error == pytest.approx(worst[1], rel=1e-9)


@pytest.mark.parametrize("currents", [
    {-40.0: 0.8e-6, 125.0: 1.3e-6},
    {27.0: 1e-6},
    {27.0: 0.0, 125.0: 1.3e-6},
    {27.0: 1e-6, 125.0: "1.3u"},
])
def test_temperature_error_refuses_missing_and_garbled_currents(currents):
    with pytest.raises(bias_law.BiasLawError):
        bias_law.temperature_error(currents)


@pytest.mark.parametrize("ohms", [
    {"tt": 100e3, "ss": 115e3, "ff": 85e3},
    {"tt": 100e3, "ss": 85e3, "ff": 115e3},
])
def test_current_bounds_pick_the_extremes_in_either_order(ohms):
    lowest, highest = bias_law.current_bounds(ohms, "tt", 1e-6, 0.05, [125, -40])
    assert lowest == pytest.approx(0.95e-6 * 233.15 / 300.15 * 100 / 115, rel=1e-9)
    assert highest == pytest.approx(1.05e-6 * 398.15 / 300.15 * 100 / 85, rel=1e-9)


@pytest.mark.parametrize("ohms, typical, tolerance, temperatures", [
    ({"ss": 115e3, "ff": 85e3}, "tt", 0.05, [-40, 125]),
    ({"tt": 100e3, "ss": -1, "ff": 85e3}, "tt", 0.05, [-40, 125]),
    ({"tt": 100e3, "ss": 115e3}, "tt", 1.0, [-40, 125]),
    ({"tt": 100e3, "ss": 115e3}, "tt", 0.05, []),
    ({"tt": 100e3, "ss": 115e3}, "tt", 0.05, ["cold"]),
])
def test_current_bounds_refuse_missing_and_garbled_inputs(ohms, typical, tolerance, temperatures):
    with pytest.raises(bias_law.BiasLawError):
        bias_law.current_bounds(ohms, typical, 1e-6, tolerance, temperatures)


# NETLIST
def test_cell_holds_only_thick_oxide_devices_and_the_kit_resistor():
    allowed = {"sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5",
               "sky130_fd_pr__res_xhigh_po_0p69", "mirror_p_w8_l4_n4"}
    body = [line for line in CELL.read_text().splitlines()
            if line.strip() and not line.startswith(("*", ".subckt", ".ends"))]
    assert all(line.startswith("X") for line in body), "an element other than a subcircuit"
    assert {device["model"] for device in instances().values()} <= allowed


def test_every_transistor_is_at_least_0p8_um_long():
    for name, device in instances().items():
        if device["model"].endswith("g5v0d10v5"):
            assert device["l"] >= 0.8, name


def test_reference_leg_is_the_tail_unit():
    tail = re.search(r"^Xsource mid VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=(\S+) l=(\S+) m=2$",
                     (ROOT / "flash5" / "comparator.spice").read_text(), flags=re.MULTILINE)
    assert tail
    reference = instances()["Xreference"]
    assert reference["nets"] == ["VBP", "sense", "VBC", "VDD", "VDD"]
    assert reference["model"] == f"mirror_p_w{tail.group(1)}_l{tail.group(2)}_n4"


# HAND CALCULATION
def ratio_devices():
    cell = instances()
    unit, ratio = cell["Xunit"], cell["Xratio"]
    assert (unit["w"], unit["l"]) == (ratio["w"], ratio["l"])
    return unit, ratio["m"] / unit["m"], ratio["m"]


def resistor_ohms(folder, corner):
    resistor = instances()["Xresistor"]
    deck = compose(STARTUP, corner, [], temp=27)
    deck = deck[:deck.index("* SUPPLY")] + "\n".join([
        "Vr a 0 0.1",
        f"Xr a 0 0 {resistor['model']} l={resistor['l']:g}",
        ".control", "op", "let ohms = 0.1 / (-i(vr))", "print ohms", ".endc", ".end",
    ]) + "\n"
    status, output = run(folder, deck)
    assert status == 0, output
    found = figures(output, "ohms")
    assert len(found) == 1
    return found[0]


def slope_of_ratio_device(folder, at_amps):
    unit, _, _ = ratio_devices()
    deck = compose(STARTUP, "tt", [], temp=27)
    deck = deck[:deck.index("* SUPPLY")] + "\n".join([
        "Vs s 0 3.3",
        "Vg g 0 3.3",
        "Vd d 0 3.0",
        f"Xf d g s s {unit['model']} w={unit['w']:g} l={unit['l']:g}",
        ".control",
        "dc vg 2.9 2.0 -1m",
        "wrdata sweep.txt i(vd)",
        ".endc", ".end",
    ]) + "\n"
    status, output = run(folder, deck)
    assert status == 0, output
    volts, amps = [], []
    for line in (folder / "sweep.txt").read_text().splitlines():
        gate, current = (float(field) for field in line.split())
        volts.append(3.3 - gate)
        amps.append(current)
    return bias_law.slope_factor(volts, amps, at_amps, bias_law.kelvin(27))


def simulated_tail(folder, temp=None):
    status, output = run(folder, compose(WAKEUP, "tt", CELLS, temp=temp))
    assert status == 0, output
    found = figures(output, "tail_ua")
    assert len(found) == 1
    return found[0] * 1e-6


def test_hand_calculation_against_simulation(tmp_path):
    _, ratio, fingers = ratio_devices()
    slope = slope_of_ratio_device(tmp_path / "slope", DESIGN_A / fingers)
    ohms = resistor_ohms(tmp_path / "resistor", "tt")
    hand = bias_law.law_current(slope, bias_law.kelvin(27), ratio, ohms)
    simulated = simulated_tail(tmp_path / "cell")
    print(f"n = {slope:.4f}, UT = {bias_law.thermal_voltage(300.15) * 1e3:.3f} mV, ln K = {math.log(ratio):.4f}, "
          f"R = {ohms / 1e3:.2f} kohm, hand {hand * 1e6:.4f} uA, simulated {simulated * 1e6:.4f} uA")
    assert simulated == pytest.approx(hand, rel=0.15)


def test_tail_follows_absolute_temperature(tmp_path):
    currents = {float(temp): simulated_tail(tmp_path / f"t{temp}", temp) for temp in (-40, 27, 125)}
    celsius, error = bias_law.temperature_error(currents)
    print(f"I(-40) / I(27) = {currents[-40.0] / currents[27.0]:.4f} against {233.15 / 300.15:.4f}, "
          f"I(125) / I(27) = {currents[125.0] / currents[27.0]:.4f} against {398.15 / 300.15:.4f}")
    assert abs(error) < 0.03, f"{error:.2%} at {celsius} C"


def test_current_row_bounds_follow_the_law(tmp_path):
    ohms = {corner: resistor_ohms(tmp_path / corner, corner) for corner in ("tt", "ss", "ff")}
    entry = row("bias_current")
    lowest, highest = bias_law.current_bounds(ohms, "tt", DESIGN_A, TOLERANCE, entry["at"]["temp"])
    assert entry["min"] == pytest.approx(lowest * 1e6, abs=0.005)
    assert entry["max"] == pytest.approx(highest * 1e6, abs=0.005)


# START-UP BENCH
# A stand-in cell whose VBP, in volts, is the tail current in uA once the
# tail copy is a behavioural source. Its three start-up devices are level 1
# transistors under the kit's names, with no threshold, each carrying
# 1 nA x VGS squared. ngspice's gmin across each drain junction adds 3.3 pA
# a device at 3.3 V, and the two with no gate voltage carry only that.
GMIN_NA = 3 * 1e-12 * 3.3 * 1e9
TAIL_COPY = (
    "Xtail_source tail_middle vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=2\n"
    "Xtail_cascode tail_drain vbc tail_middle vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=2\n",
    "Btail vdd tail_drain I = 1e-6 * v(vbp)\n",
)


def startup_stand_in(folder, fast_error=0.0, slow_error=0.0, fast_leg=0.5, slow_leg=0.5, tail=1.0,
                     rearm=True):
    lines = [
        f".param fast_error = {fast_error} slow_error = {slow_error}",
        f".param fast_leg = {fast_leg} slow_leg = {slow_leg} settled = {tail}",
        ".model stand_in_n nmos level = 1 vto = 0 kp = 2e-9",
        ".model stand_in_p pmos level = 1 vto = 0 kp = 2e-9",
        ".subckt stand_in_nfet d g s b",
        "Msky130_fd_pr__nfet_g5v0d10v5 d g s b stand_in_n w = 1 l = 1",
        ".ends",
        ".subckt stand_in_pfet d g s b",
        "Msky130_fd_pr__pfet_g5v0d10v5 d g s b stand_in_p w = 1 l = 1",
        ".ends",
        ".subckt bias PD VBP VBC VDD VSS",
        "Bvbp VBP VSS V = {settled} + (time > 0 ? 1 : 0) * ({rise} < 1e-4 ? {fast_error} : {slow_error})",
        "Vvbc VBC VSS 1.5",
        "Bgate gate VSS V = v(VDD) - sqrt({rise} < 1e-4 ? {fast_leg} : {slow_leg})",
        "Xnor_enable VSS gate VDD VDD stand_in_pfet",
        "Xhold VDD VSS VSS VSS stand_in_nfet",
    ]
    if rearm:
        lines.append("Xrearm VDD VSS VSS VSS stand_in_nfet")
    lines.append(".ends")
    path = folder / "stand_in.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def run_startup(folder, **values):
    deck = compose(STARTUP, "tt", [startup_stand_in(folder, **values)], [TAIL_COPY])
    return run(folder, deck)


@pytest.mark.parametrize("fast, slow, worst", [
    (0.0105, 0.005, 1.05),
    (0.005, 0.0105, 1.05),
    (-0.0105, 0.0095, 1.05),
    (0.0095, -0.002, 0.95),
])
def test_startup_error_is_the_worse_ramp(tmp_path, fast, slow, worst):
    status, output = run_startup(tmp_path, fast_error=fast, slow_error=slow)
    assert status == 0, output
    assert figures(output, "startup_error_pct") == [pytest.approx(worst, rel=1e-4)]
    assert (worst > row("bias_startup")["max"]) == (worst == 1.05)


@pytest.mark.parametrize("fast, slow", [(1.05, 0.3), (0.3, 1.05)])
def test_startup_leg_is_the_worse_ramp_and_past_its_limit(tmp_path, fast, slow):
    status, output = run_startup(tmp_path, fast_leg=fast, slow_leg=slow)
    assert status == 0, output
    assert figures(output, "leg_1us_na") == [pytest.approx(fast + GMIN_NA, rel=1e-3)]
    assert figures(output, "leg_1ms_na") == [pytest.approx(slow + GMIN_NA, rel=1e-3)]
    leg = figures(output, "startup_leg_na")
    assert leg == [pytest.approx(1.05 + GMIN_NA, rel=1e-3)]
    assert leg[0] > row("bias_startup_leg")["max"]


def test_startup_without_a_start_up_device_prints_no_leg(tmp_path):
    status, output = run_startup(tmp_path, rearm=False)
    assert figures(output, "startup_leg_na") == []


def test_startup_without_tail_current_prints_nothing(tmp_path):
    status, output = run_startup(tmp_path, tail=0.0)
    assert "startup: no tail current at the operating point" in output
    assert figures(output, "startup_error_pct") == []
    assert figures(output, "startup_leg_na") == []


# WAKE-UP BENCH
# A stand-in cell whose tail is off while PD is high and then rises as
# 1 - exp(-t / tau) from the 50 % point of PD's fall at 1.0005 us. It stays
# outside 1 % of its settled value for tau x ln 100.
def wakeup_stand_in(folder, tau_us=1.0, tail=1.0, tail_in_pd=0.0, pd_na=50.0, drift=0.0):
    lines = [
        ".subckt bias PD VBP VBC VDD VSS",
        f"Bvbp VBP VSS V = v(PD) > v(VDD) / 2 ? {tail_in_pd} : {tail} * (1 - exp(-(time - 1.0005e-6)"
        f" / {tau_us}e-6) * u(time - 1.0005e-6)) + {drift} * u(time - 20e-6)",
        "Vvbc VBC VSS 1.5",
        f"Bsupply VDD VSS I = v(PD) / v(VDD) * {pd_na}e-9",
        ".ends",
    ]
    path = folder / "stand_in.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def run_wakeup(folder, **values):
    deck = compose(WAKEUP, "tt", [wakeup_stand_in(folder, **values)], [TAIL_COPY])
    return run(folder, deck)


@pytest.mark.parametrize("wakeup_us", [5.05, 4.95])
def test_wakeup_either_side_of_its_limit(tmp_path, wakeup_us):
    status, output = run_wakeup(tmp_path, tau_us=wakeup_us / math.log(100))
    assert status == 0, output
    found = figures(output, "wakeup_us")
    assert found == [pytest.approx(wakeup_us, abs=0.011)]
    assert (found[0] > row("bias_wakeup")["max"]) == (wakeup_us > 5)


def test_wakeup_with_a_tail_that_pd_leaves_on_prints_nothing(tmp_path):
    status, output = run_wakeup(tmp_path, tail_in_pd=1.0)
    assert "within 1 % of its operating point with PD high" in output
    assert figures(output, "wakeup_us") == []


@pytest.mark.parametrize("values", [{"tau_us": 20.0}, {"drift": 0.02}])
def test_wakeup_that_has_not_settled_prints_nothing(tmp_path, values):
    status, output = run_wakeup(tmp_path, **values)
    assert "not within 1 % of its operating point at the end of the run" in output
    assert figures(output, "wakeup_us") == []


@pytest.mark.parametrize("tail, name", [(0.63, "min"), (1.65, "max")])
def test_tail_current_just_past_its_bounds(tmp_path, tail, name):
    status, output = run_wakeup(tmp_path, tail=tail)
    assert status == 0, output
    found = figures(output, "tail_ua")
    assert found == [pytest.approx(tail, rel=1e-6)]
    bound = row("bias_current")[name]
    assert (found[0] < bound) if name == "min" else (found[0] > bound)


def test_power_down_current_just_past_its_limit(tmp_path):
    status, output = run_wakeup(tmp_path, pd_na=101.0)
    assert status == 0, output
    found = figures(output, "pd_na")
    assert found == [pytest.approx(101.0, rel=1e-6)]
    assert found[0] > row("bias_pd_current")["max"]


def test_wakeup_with_a_cell_of_other_ports_prints_nothing(tmp_path):
    path = tmp_path / "stand_in.spice"
    path.write_text(".subckt bias PD VBP VDD VSS\nVvbp VBP VSS 1\n.ends\n")
    status, output = run(tmp_path, compose(WAKEUP, "tt", [path], [TAIL_COPY]))
    assert status != 0 or figures(output, "tail_ua") == []
    assert figures(output, "wakeup_us") == []
