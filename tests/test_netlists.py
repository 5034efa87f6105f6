from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


class NetlistError(Exception):
    pass


# NETS OF A SUBCIRCUIT
# SPICE names are not case sensitive, so two nets of one subcircuit that
# differ only in case are one net, whatever the writer meant.
def subcircuit_nets(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"netlists: cannot read {path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    circuits, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            name = words[1]
            circuits[name] = [word for word in words[2:] if "=" not in word]
        elif head == ".ends":
            name = None
        elif name and head.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            circuits[name] += plain[:-1]
        else:
            raise NetlistError(f"netlists: {path} has a line that is not read: '{line}'")
    return circuits


def case_clashes(path):
    clashes = {}
    for name, nets in subcircuit_nets(path).items():
        spellings = {}
        for net in nets:
            spellings.setdefault(net.lower(), set()).add(net)
        found = sorted(sorted(names) for names in spellings.values() if len(names) > 1)
        if found:
            clashes[name] = found
    return clashes


@pytest.mark.parametrize("path", sorted((ROOT / "cells").glob("*.spice")) + sorted((ROOT / "flash5").glob("*.spice")),
                         ids=lambda path: path.name)
def test_cell_nets_differ_in_more_than_case(path):
    assert subcircuit_nets(path)
    assert case_clashes(path) == {}


def test_nets_that_differ_in_case_are_found():
    assert case_clashes(CASES / "netlist_names.spice") == {"clash": [["D", "d"]]}


def test_continued_instance_is_read():
    nets = subcircuit_nets(CASES / "netlist_names.spice")["clean"]
    assert nets == ["D", "CK", "Q", "VDD", "VSS", "D", "CK", "e", "VDD", "VSS", "e", "CK", "Q", "VDD", "VSS"]


def test_unread_line_fails():
    with pytest.raises(NetlistError, match="has a line that is not read: 'M1 Y A VSS VSS nmos w=1 l=1'"):
        subcircuit_nets(CASES / "netlist_garbled.spice")


def test_missing_netlist_fails():
    with pytest.raises(NetlistError, match="cannot read .*no_such.spice"):
        subcircuit_nets(CASES / "no_such.spice")
