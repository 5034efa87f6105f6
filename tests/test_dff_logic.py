import re

import pytest

from test_comparator import ROOT, compose, figures, patched_copy, run

BENCH = ROOT / "benches" / "dff_logic.sp"
INVERTER = ROOT / "cells" / "inverter.spice"
SCHEMATIC = [ROOT / "cells" / name for name in ("dff.spice", "nand2.spice", "inverter.spice")]
HIGH_WINDOWS = [1, 2, 4, 6, 8, 10, 12, 14, 16, 18]
LOW_WINDOWS = [0, 3, 5, 7, 9, 11, 13, 15, 17, 19]

# The bench reads each delay of the stand-in up to one analog step (0.1 ns)
# after the flop's delay plus half of Q's ramp, since a digital event waits
# for the next step.
STEP = 0.1


# STAND-IN
# An ideal flop with set delays, so that the bench's own checks are under
# test. The inputs switch at half the supply, the flop samples on the
# falling edge of CK and Q ramps linearly between low and high (fractions of
# VDD). A dip takes that fraction of VDD off Q for 2 ns after each rising
# edge of CK.
def stand_in(folder, clock_delay=0.5e-9, set_delay=1e-9, reset_delay=1e-9, rise=0.2e-9, fall=0.2e-9,
             low=0.0, high=1.0, data_delay=1e-12, sample_delay=1e-12, edge="falling", force=True,
             stuck=False, dip=0.0):
    sampler = "d_inverter" if edge == "falling" else "d_buffer"
    controls = "set reset" if force else "null null"
    output = [
        "Aoutput [state] [raw] output",
        "Alate clock late_bar late",
        "Apulse [clock late_bar] pulse both",
        "Awindow [pulse] [dip] window",
        f"Bq Q VSS V = v(raw) * (1 - {dip} * v(dip))",
    ]
    if stuck:
        output = ["Vstuck Q VSS 0"]
    path = folder / "stand_in.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([
        ".subckt dff D CK SN RN Q VDD VSS",
        "Adata [D] [data] data",
        "Ainputs [CK SN RN] [clock set_bar reset_bar] inputs",
        "Asample clock sample sampler",
        "Aset set_bar set inverter",
        "Areset reset_bar reset inverter",
        f"Aflop data sample {controls} state state_bar flop",
        *output,
        f".model data adc_bridge(in_low={{vdd / 2 - 1m}} in_high={{vdd / 2 + 1m}} "
        f"rise_delay={data_delay} fall_delay={data_delay})",
        ".model inputs adc_bridge(in_low={vdd / 2 - 1m} in_high={vdd / 2 + 1m} rise_delay=1p fall_delay=1p)",
        f".model sampler {sampler}(rise_delay={sample_delay} fall_delay={sample_delay})",
        ".model inverter d_inverter(rise_delay=1p fall_delay=1p)",
        f".model flop d_dff(clk_delay={clock_delay} set_delay={set_delay} reset_delay={reset_delay} "
        "rise_delay=1p fall_delay=1p)",
        f".model output dac_bridge(out_low={{{low} * vdd}} out_high={{{high} * vdd}} t_rise={rise} t_fall={fall})",
        ".model late d_inverter(rise_delay=2n fall_delay=2n)",
        ".model both d_and(rise_delay=1p fall_delay=1p)",
        ".model window dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)",
        ".ends",
    ]) + "\n")
    return path


def bench(folder, cells):
    status, output = run(folder, compose(BENCH, "tt", cells))
    assert status == 0, output
    found = {name: figures(output, name) for name in ("dff_errors", "clock_q_ns", "force_ns")}
    assert all(len(values) == 1 for values in found.values()), output
    found = {name: values[0] for name, values in found.items()}
    for name in ("rise1", "fall3", "rise4", "fall5", "rn_high", "rn_low", "sn_high", "sn_low"):
        values = figures(output, name)
        found[name] = values[-1] if values else None
    found["windows"] = [int(window) for window in re.findall(r"^dff_logic: window (\d+)", output, re.M)]
    deepest = re.findall(r"^dff_logic: Q strays (\S+) % of the supply", output, re.M)
    assert len(deepest) == 1, output
    found["deepest_pct"] = float(deepest[0])
    return found


def standing(tmp_path, **options):
    return bench(tmp_path, [stand_in(tmp_path, **options), INVERTER])


# CLEAN FLOPS
def test_ideal_flop_passes(tmp_path):
    found = standing(tmp_path)
    assert found["dff_errors"] == 0
    assert found["windows"] == []
    assert 0.5 + 0.1 <= found["clock_q_ns"] <= 0.5 + 0.1 + STEP
    assert 1.0 + 0.1 <= found["force_ns"] <= 1.0 + 0.1 + STEP
    assert found["deepest_pct"] == pytest.approx(0, abs=0.1)


# Forces that read 4.8 ns to 4.9 ns, rails at 9 % and 91 % of VDD and a dip
# of 40 % after each rising edge, to 55 % of VDD, are all inside their
# limits.
def test_flop_just_inside_every_limit_passes(tmp_path):
    found = standing(tmp_path, set_delay=4.7e-9, reset_delay=4.7e-9, low=0.09, high=0.91, dip=0.4)
    assert found["dff_errors"] == 0
    assert 4.8 <= found["force_ns"] <= 4.8 + STEP
    assert found["deepest_pct"] == pytest.approx(100 * (1 - 0.91 * 0.6), abs=0.5)


# FORCE DELAY
# Set and reset delays of 4.7 ns and 5.0 ns read as 4.8 ns to 4.9 ns and
# 5.1 ns to 5.2 ns.
@pytest.mark.parametrize("set_delay, reset_delay, late", [
    (4.7e-9, 5.0e-9, ("rn_high", "rn_low")),
    (5.0e-9, 4.7e-9, ("sn_high", "sn_low")),
])
def test_force_just_past_five_ns_counts(tmp_path, set_delay, reset_delay, late):
    found = standing(tmp_path, set_delay=set_delay, reset_delay=reset_delay)
    for name in ("rn_high", "rn_low", "sn_high", "sn_low"):
        least = 5.1 if name in late else 4.8
        assert least <= found[name] * 1e9 <= least + STEP
    assert found["dff_errors"] == 2
    assert 5.1 <= found["force_ns"] <= 5.1 + STEP
    assert found["force_ns"] == pytest.approx(max(found[name] for name in late) * 1e9)


# CLOCK TO Q
@pytest.mark.parametrize("rise, fall, slower", [
    (1.0e-9, 0.2e-9, ("rise1", "rise4")),
    (0.2e-9, 1.0e-9, ("fall3", "fall5")),
])
def test_clock_q_takes_the_slower_edge(tmp_path, rise, fall, slower):
    found = standing(tmp_path, rise=rise, fall=fall)
    assert found["dff_errors"] == 0
    for name in slower:
        assert found[name] == pytest.approx(found["clock_q_ns"] * 1e-9)
    assert 0.5 + 0.5 <= found["clock_q_ns"] <= 0.5 + 0.5 + STEP


# LEVELS
# With Q's rail at 11 % or 89 % of VDD every window of that level fails.
@pytest.mark.parametrize("low, high, windows", [
    (0.0, 0.89, HIGH_WINDOWS),
    (0.11, 1.0, LOW_WINDOWS),
])
def test_levels_just_past_ten_percent(tmp_path, low, high, windows):
    found = standing(tmp_path, low=low, high=high)
    assert sorted(found["windows"]) == sorted(windows)
    assert found["dff_errors"] == len(windows)


# A dip of 55 % of VDD after each rising edge crosses half the supply in
# every high window that spans a rising edge, all but window 12.
def test_dip_past_half_counts(tmp_path):
    found = standing(tmp_path, dip=0.55)
    assert found["windows"] == [1, 2, 4, 6, 8, 10, 14, 16, 18]
    assert found["dff_errors"] == 9
    assert found["deepest_pct"] == pytest.approx(55, abs=1)


# TIMING FAULTS
def test_late_data_fails_setup(tmp_path):
    found = standing(tmp_path, data_delay=2e-9)
    assert found["windows"] == [6, 7]
    assert found["dff_errors"] == 2


def test_late_sampling_fails_hold(tmp_path):
    found = standing(tmp_path, sample_delay=2e-9)
    assert found["windows"] == [8, 9]
    assert found["dff_errors"] == 2


def test_rising_edge_flop_fails(tmp_path):
    found = standing(tmp_path, edge="rising")
    assert found["windows"] == [0, 2, 3, 4, 6, 7, 8, 9, 11, 14, 16, 19]
    assert found["dff_errors"] == 12
    assert found["clock_q_ns"] > 5


# MISSING EDGES
# Without the force, Q moves only at a later clock edge after RN falls and
# not at all after SN falls, so those two measures find no edge, keep their
# preset and count.
def test_flop_without_force_fails(tmp_path):
    found = standing(tmp_path, force=False)
    assert found["windows"] == [11, 13, 16, 18]
    assert found["rn_high"] > 5e-9 and found["rn_low"] > 5e-9
    assert found["sn_high"] is None and found["sn_low"] is None
    assert found["dff_errors"] == 4 + 4
    assert found["force_ns"] > 5


def test_stuck_output_fails(tmp_path):
    found = standing(tmp_path, stuck=True)
    assert found["windows"] == HIGH_WINDOWS
    assert found["dff_errors"] == len(HIGH_WINDOWS) + 1 + 4
    assert found["clock_q_ns"] < 0
    assert found["force_ns"] < 0


# THE CELL'S NETLIST
def test_schematic_passes(tmp_path):
    found = bench(tmp_path, SCHEMATIC)
    assert found["dff_errors"] == 0
    assert 0 < found["clock_q_ns"] < 5
    assert 0 < found["force_ns"] < 5
    assert found["deepest_pct"] < 5


# STRAY OF Q
# The row dff_stray holds the excursion of Q from its rail to 5 % of VDD.
@pytest.mark.parametrize("dip, past", [(0.04, False), (0.06, True)])
def test_stray_either_side_of_five_percent(tmp_path, dip, past):
    found = standing(tmp_path, dip=dip)
    assert (found["deepest_pct"] > 5) == past
    assert found["dff_errors"] == 0


# A copy of the cell that takes Q from c dips under SN at each falling edge,
# by 9 % of VDD on the schematic at tt.
def test_output_from_slave_input_strays(tmp_path):
    patch = ROOT / "tests" / "faults" / "dff_output_from_c.patch"
    found = bench(tmp_path / "run", [patched_copy(tmp_path, patch, "cells/dff.spice")] + SCHEMATIC[1:])
    assert found["deepest_pct"] > 5
