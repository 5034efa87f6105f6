import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def instances(path, circuit):
    found, inside = {}, False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == circuit
            if inside:
                found["ports"] = words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            found[words[0]] = words[1:]
    return found


def subcircuit_ports(path, circuit):
    return instances(path, circuit)["ports"]


def interface_ports():
    text = (ROOT / "doc" / "interface.rst").read_text()
    names = re.findall(r"^   \* - ([A-Z0-9\[\]:]+)$", text, re.M)
    ports = []
    for name in names[:names.index("VSS") + 1]:
        bus = re.fullmatch(r"([A-Z]+)\[(\d):(\d)\]", name)
        if bus:
            ports += [f"{bus.group(1)}{index}" for index in range(int(bus.group(3)), int(bus.group(2)) + 1)]
        else:
            ports.append(name)
    return ports


def test_top_has_the_ports_of_the_interface_note():
    assert set(subcircuit_ports(ROOT / "flash5" / "flash5.spice", "flash5")) == set(interface_ports())
    assert len(interface_ports()) == 14


def test_every_comparator_compares_the_divider_with_its_own_tap():
    top = instances(ROOT / "flash5" / "flash5.spice", "flash5")
    ladder = subcircuit_ports(ROOT / "build" / "cabrel" / "ladder_w2p85_l5p7_s32.spice", "ladder_w2p85_l5p7_s32")
    comparator = subcircuit_ports(ROOT / "flash5" / "comparator.spice", "comparator")
    encoder = subcircuit_ports(ROOT / "flash5" / "encoder.spice", "encoder")
    divider = dict(zip(["TOP", "OUT", "BOT", "B"], top["Xdivider"][:4]))
    taps = dict(zip(ladder, top["Xladder"]))
    bits = dict(zip(encoder, top["Xencoder"]))
    assert divider == {"TOP": "VIN", "OUT": "VDIV", "BOT": "VSS", "B": "VSS"}
    assert taps["TOP"] == "VREFP" and taps["BOT"] == "VREFN"
    for k in range(1, 32):
        pins = dict(zip(comparator, top[f"Xcomparator{k}"]))
        assert pins["INP"] == "VDIV"
        assert pins["INN"] == taps[f"T{k}"]
        assert pins["Q"] == bits[f"T{k}"]
        assert pins["CLKB"] == "CLKB" and pins["VDD"] == "VDD" and pins["VSS"] == "VSS"


def test_registers_take_the_encoder_outputs_and_drive_the_ports():
    top = instances(ROOT / "flash5" / "flash5.spice", "flash5")
    outputs = subcircuit_ports(ROOT / "flash5" / "control.spice", "outputs")
    encoder = subcircuit_ports(ROOT / "flash5" / "encoder.spice", "encoder")
    bits = dict(zip(encoder, top["Xencoder"]))
    pins = dict(zip(outputs, top["Xoutputs"]))
    for bit in range(5):
        assert pins[f"D{bit}"] == bits[f"D{bit}"]
        assert pins[f"CODE{bit}"] == f"CODE{bit}"
    assert pins["BYPASSD"] == bits["BYPASS"] and pins["RATIO23D"] == bits["RATIO23"]
    assert pins["BYPASS"] == "BYPASS" and pins["RATIO23"] == "RATIO23"


# START STATE
# Every bench whose operating point has the latches in reset starts the SR
# latches behind them at rest.
START_DECKS = ["bank", "kickback", "pdmode", "pdown", "ramp", "speed", "trip"]


def start_state(text):
    found = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".ic":
            for word in words[1:]:
                match = re.fullmatch(r"v\(xdut\.t(\d+)\)=0", word.lower())
                assert match, f"unexpected initial condition {word}"
                found.add(int(match.group(1)))
    return found


def test_whole_converter_benches_start_every_sr_latch_at_rest():
    for name in START_DECKS:
        assert start_state((ROOT / "benches" / f"{name}.sp").read_text()) == set(range(1, 32)), name


def test_the_staircase_starts_every_sr_latch_at_rest():
    sys.path.insert(0, str(ROOT / "flash5"))
    sys.path.insert(0, str(ROOT / "benches" / "post"))
    import ramp_check
    assert start_state(ramp_check.deck("header.spice", "cells.spice")) == set(range(1, 32))


def test_a_latch_left_out_of_the_start_state_is_seen():
    text = ".ic " + " ".join(f"v(xdut.t{k})=0" for k in range(1, 31))
    assert start_state(text) != set(range(1, 32))


def test_a_garbled_start_state_fails():
    with pytest.raises(AssertionError):
        start_state(".ic v(xdut.t1)=1.8")
