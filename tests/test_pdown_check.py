import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flash5"))

import pdown_check  # noqa: E402

SUPPLY = 3.6


def device(kind, drain, gate, source, name="xdut.xstage.xm1", width="1", length="0.8", count=1.0):
    return {"name": name, "kind": kind, "w": width, "l": length, "m": count, "d": drain, "g": gate, "s": source}


def off(devices, volts):
    return pdown_check.off_devices(devices, volts, SUPPLY)


# OFF DEVICES
@pytest.mark.parametrize("gate, counted", [(0.24, True), (0.26, False)])
def test_nfet_gate_near_the_limit(gate, counted):
    found = off([device("nfet", "d", "g", "0")], {"d": SUPPLY, "g": gate})
    assert bool(found) is counted


@pytest.mark.parametrize("gate, counted", [(SUPPLY - 0.24, True), (SUPPLY - 0.26, False)])
def test_pfet_gate_near_the_limit(gate, counted):
    found = off([device("pfet", "d", "g", "s")], {"d": 0.0, "g": gate, "s": SUPPLY})
    assert bool(found) is counted


@pytest.mark.parametrize("drain, counted", [(1.81, True), (1.79, False)])
def test_drain_near_half_the_supply(drain, counted):
    found = off([device("nfet", "d", "g", "0")], {"d": drain, "g": 0.0})
    assert bool(found) is counted


@pytest.mark.parametrize("first, second", [("d", "s"), ("s", "d")])
def test_drain_and_source_in_both_orders(first, second):
    # The lower of the two is the source of an nfet, whichever pin it is.
    volts = {"a": SUPPLY, "b": 0.1, "g": 0.2}
    found = off([device("nfet", "a" if first == "d" else "b", "g", "b" if first == "d" else "a")], volts)
    assert found == {("nfet", "1", "0.8"): 1.0}


def test_counts_add_by_size_and_multiplier():
    volts = {"d": SUPPLY, "g": 0.0}
    found = off([device("nfet", "d", "g", "0", count=2.0), device("nfet", "d", "g", "0", width="2"),
                 device("nfet", "d", "g", "0")], volts)
    assert found == {("nfet", "1", "0.8"): 3.0, ("nfet", "2", "0.8"): 1.0}


def test_detector_and_bias_are_left_out():
    volts = {"d": SUPPLY, "g": 0.0}
    found = off([device("nfet", "d", "g", "0", name="xdut.xcontrol.xpor.xsense"),
                 device("nfet", "d", "g", "0", name="xdut.xbias.xdiode")], volts)
    assert not found


def test_missing_node_fails():
    with pytest.raises(pdown_check.CheckError):
        off([device("nfet", "d", "g", "0")], {"d": SUPPLY})


# ACCOUNT
@pytest.mark.parametrize("figure, passing", [(2.01, False), (1.99, True), (0.49, False), (0.51, True)])
def test_factor_of_two(figure, passing):
    assert pdown_check.accounts(figure, 1.0) is passing


def test_no_current_accounted_fails():
    with pytest.raises(pdown_check.CheckError):
        pdown_check.accounts(0.7, 0.0)


# STATE FILE
RAW = """Title: state
Plotname: Transient Analysis
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t1.0e-6
\t0.5
\t-1e-6
 1\t2.0e-6
\t0.7
\t-2e-6
"""


def test_last_point_is_read():
    values = pdown_check.last_point(RAW)
    assert values == {"time": 2.0e-6, "a": 0.7, "vdd#branch": -2e-6}


def test_short_state_file_fails():
    with pytest.raises(pdown_check.CheckError):
        pdown_check.last_point(RAW.rsplit("\n", 2)[0] + "\n")


def test_run_folder_without_netlist_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* header only\n.param vdd=3.6\n")
    with pytest.raises(pdown_check.CheckError):
        pdown_check.header_lines(tmp_path)
