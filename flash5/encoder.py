#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "flash5" / "encoder.spice"

ROWS = 32
BITS = 5
SLICE_PORTS = (
    "TL T TH CBH I0 I1 I2 I3 I4 S0 S1 S2 S3 S4 C CB H HB O0 O1 O2 O3 O4 VDD VSS"
).split()


# NETS
# Row k corrects t(k). Row 0 holds t(0) = 1 and gives code 0 its hot line,
# so every code has one. t(32) = 0 above the top row.
def thermometer(k):
    if k <= 0:
        return "VDD"
    if k >= ROWS:
        return "VSS"
    return f"T{k}"


def complement(k):
    if k >= ROWS:
        return "VDD"
    if k == 8:
        return "BYPASS"
    return f"cb{k}"


def chain(bit, k):
    if k >= ROWS:
        return "VSS"
    if k == 0:
        return f"D{bit}"
    return f"chain{bit}_{k}"


def row(k):
    nets = {
        "TL": thermometer(k - 1),
        "T": thermometer(k),
        "TH": thermometer(k + 1),
        "CBH": complement(k + 1),
        "C": f"c{k}",
        "CB": complement(k),
        "H": f"hot{k}",
        "HB": f"hotb{k}",
        "VDD": "VDD",
        "VSS": "VSS",
    }
    for bit in range(BITS):
        nets[f"I{bit}"] = chain(bit, k + 1)
        nets[f"O{bit}"] = chain(bit, k)
        nets[f"S{bit}"] = f"hot{k}" if k >> bit & 1 else "VSS"
    return f"Xrow{k} " + " ".join(nets[port] for port in SLICE_PORTS) + " encoder_slice"


def subcircuit():
    ports = [f"T{k}" for k in range(1, ROWS)] + [f"D{bit}" for bit in range(BITS)]
    ports += ["BYPASS", "RATIO23", "VDD", "VSS"]
    lines = [
        "* Written by flash5/encoder.py. Run `python3 flash5/encoder.py` after a change.",
        "* The 32 encoder rows of flash5. D4 to D0 are the code ahead of its",
        "* registers, and BYPASS and RATIO23 come from c(8) and c(12).",
        ".subckt encoder " + " ".join(ports),
        "",
        "* ROWS",
    ]
    lines += [row(k) for k in range(ROWS)]
    lines += [
        "",
        "* FLAGS",
        "Xratio c8 cb12 ratiob VDD VSS nand2",
        "Xratio23 ratiob RATIO23 VDD VSS inverter",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the encoder array of flash5")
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
