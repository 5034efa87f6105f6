#!/usr/bin/env python3
import argparse
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "flash5" / "encoder.spice"

ROWS = 31
BITS = 5
SLICE_PORTS = "TL T TH C XA XB X VDD VSS".split()


# NETS
# t(0) = 1 below the first row and t(32) = 0 above the last. c(16) is the
# Gray bit g4 and the binary bit b4 at once, so its row drives D4.
def thermometer(k):
    if k <= 0:
        return "VDD"
    if k > ROWS:
        return "VSS"
    return f"T{k}"


def corrected(k):
    return "D4" if k == 16 else f"c{k}"


# XOR TREES
# A balanced tree over the leaves, each gate (a, b, out). The last gate
# drives name.
def tree(name, leaves):
    gates = []
    level = list(leaves)
    depth = 0
    while len(level) > 1:
        depth += 1
        upper = []
        for index in range(0, len(level), 2):
            out = name if len(level) == 2 else f"{name}_{depth}_{index // 2}"
            gates.append((level[index], level[index + 1], out))
            upper.append(out)
        level = upper
    return gates


def gates():
    parts = [("g3", [8, 24]), ("g2", [4, 12, 20, 28]), ("g1", range(2, 32, 4)), ("g0", range(1, 32, 2))]
    result = []
    for name, rows in parts:
        result += tree(name, [corrected(k) for k in rows])

    # binary from the most significant bit down
    result += [("D4", "g3", "D3"), ("D3", "g2", "D2"), ("D2", "g1", "D1"), ("D1", "g0", "D0")]
    return result


# The XOR gates take the rows in the order of the mean row of the corrected
# bits under them, so that each sits near its leaves. The top row's XOR2 is
# spare, with both inputs on VSS.
def leaves_under(gate, table):
    found = []
    for net in gate[:2]:
        if net in table:
            found += leaves_under(table[net], table)
        elif net == "D4":
            found.append(16)
        elif net.startswith("c"):
            found.append(int(net[1:]))
    return found


def placed():
    table = {gate[2]: gate for gate in gates()}
    order = sorted(gates(), key=lambda gate: statistics.mean(leaves_under(gate, table)))
    return {row: gate for row, gate in enumerate(order, start=1)}


def row(k, xor):
    a, b, out = xor if xor else ("VSS", "VSS", "spare")
    nets = [thermometer(k - 1), thermometer(k), thermometer(k + 1), corrected(k), a, b, out, "VDD", "VSS"]
    return f"Xrow{k} " + " ".join(nets) + " gray_slice"


def subcircuit():
    ports = [f"T{k}" for k in range(1, ROWS + 1)] + [f"D{bit}" for bit in range(BITS)]
    ports += ["BYPASS", "RATIO23", "VDD", "VSS"]
    xors = placed()
    lines = [
        "* Written by flash5/encoder.py. Run `python3 flash5/encoder.py` after a change.",
        "* The 31 rows of flash5's Gray encoder. D4 to D0 are the code ahead of its",
        "* registers, and BYPASS and RATIO23 come from c(8) and c(12).",
        ".subckt encoder " + " ".join(ports),
        "",
        "* ROWS",
    ]
    lines += [row(k, xors.get(k)) for k in range(1, ROWS + 1)]
    lines += [
        "",
        "* FLAGS",
        "Xbypass c8 BYPASS VDD VSS inverter",
        "Xratio BYPASS c12 RATIO23 VDD VSS nor2",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the encoder column of flash5")
    parser.add_argument("--check", action="store_true", help="fail if the committed netlist differs")
    args = parser.parse_args()
    text = subcircuit()
    if args.check:
        if not TARGET.is_file() or TARGET.read_text() != text:
            print(f"encoder: {TARGET} is not what flash5/encoder.py writes", file=sys.stderr)
            return 1
        return 0
    TARGET.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
