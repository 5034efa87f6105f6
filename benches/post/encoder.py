#!/usr/bin/env python3
import argparse
import itertools
import os
import re
import sys
from pathlib import Path

from samples import level

ROOT = Path(__file__).resolve().parent.parent.parent
COLUMN = ROOT / "flash5" / "encoder.spice"

CODES = 32
BITS = 5
INPUTS = ("TL", "T", "TH")
OUTPUTS = ("C", "X", "BYPASS", "RATIO23")
GATES = {"gray_slice": 9, "inverter": 4, "nor2": 5}


class EncoderError(Exception):
    pass


# GATE TABLES
# The bench wires XA, XB to TL, T, the inverter to TL and the NOR2 to the
# inverter's output and T, so the eight states give every gate all of its
# input states.
def read_states(text):
    supply = None
    states = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("supply", "state"):
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise EncoderError(f"encoder: cannot read '{line.strip()}'")
        if words[0] == "supply":
            if len(numbers) != 1 or supply is not None:
                raise EncoderError(f"encoder: cannot read '{line.strip()}'")
            supply = numbers[0]
            continue
        if len(numbers) != 1 + len(INPUTS) + len(OUTPUTS) or numbers[0] != int(numbers[0]):
            raise EncoderError(f"encoder: cannot read '{line.strip()}'")
        index = int(numbers[0])
        if index in states:
            raise EncoderError(f"encoder: state {index} is read twice")
        states[index] = numbers[1:]
    if supply is None or supply <= 0:
        raise EncoderError("encoder: the log gives no supply")
    if sorted(states) != list(range(8)):
        raise EncoderError(f"encoder: the log holds states {sorted(states)}, not 0 to 7")
    return supply, states


def gate_tables(supply, states):
    seen = {"majority": {}, "xor2": {}, "inverter": {}, "nor2": {}}
    wrong = 0
    for index, numbers in sorted(states.items()):
        levels = [level(volts, supply) for volts in numbers]
        inputs = tuple(levels[: len(INPUTS)])
        expected = tuple(index >> bit & 1 for bit in range(len(INPUTS)))
        if inputs != expected:
            raise EncoderError(f"encoder: state {index} drives inputs {inputs}, not {expected}")
        tl, t, th = inputs
        c, x, bypass, ratio = levels[len(INPUTS):]
        wrong += sum(value is None for value in (c, x, bypass, ratio))
        for gate, key, value in (("majority", (tl, t, th), c), ("xor2", (tl, t), x),
                                 ("inverter", (tl,), bypass), ("nor2", (bypass, t), ratio)):
            if None in key:
                continue
            seen[gate].setdefault(key, set()).add(value)
    tables = {}
    for gate, entries in seen.items():
        tables[gate] = {}
        for key, values in entries.items():
            if len(values) != 1:
                raise EncoderError(f"encoder: {gate} gives two outputs for inputs {key}")
            tables[gate][key] = values.pop()
    return tables, wrong


# COLUMN
def read_column(text):
    gates = []
    ports = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if words[1] != "encoder":
                raise EncoderError(f"encoder: the column file holds subcircuit {words[1]}")
            ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            continue
        if re.fullmatch(r"X\w+", words[0]) and words[-1] in GATES:
            if len(words) - 2 != GATES[words[-1]]:
                raise EncoderError(f"encoder: {words[0]} has {len(words) - 2} nets")
            gates.append((words[-1], words[1:-1]))
            continue
        raise EncoderError(f"encoder: cannot read '{line.strip()}'")
    if ports is None:
        raise EncoderError("encoder: no subcircuit encoder")
    rows = sum(kind == "gray_slice" for kind, _ in gates)
    if rows != CODES - 1:
        raise EncoderError(f"encoder: {rows} rows, not {CODES - 1}")
    return gates


# Each gate of the column in its own right, so that a net that only settles
# after a second pass, as a wrongly ordered column would, still settles.
def settle(gates, tables, thermometer):
    nets = {"VDD": 1, "VSS": 0}
    for k in range(1, CODES):
        nets[f"T{k}"] = thermometer[k - 1]
    parts = []
    for kind, connection in gates:
        if kind == "gray_slice":
            tl, t, th, c, xa, xb, x = connection[:7]
            parts += [("majority", (tl, t, th), c), ("xor2", (xa, xb), x)]
        elif kind == "inverter":
            parts.append(("inverter", (connection[0],), connection[1]))
        else:
            parts.append(("nor2", tuple(connection[:2]), connection[2]))
    for _ in range(len(parts) + 1):
        changed = False
        for gate, inputs, out in parts:
            key = tuple(nets.get(net) for net in inputs)
            if None in key:
                continue
            value = tables[gate].get(key)
            if value is None:
                raise EncoderError(f"encoder: the bench gives no state {key} of {gate}")
            if nets.get(out) != value:
                nets[out] = value
                changed = True
        if not changed:
            break
    else:
        raise EncoderError("encoder: the column does not settle")
    return nets


def evaluate(gates, tables, thermometer):
    nets = settle(gates, tables, thermometer)
    bits = [nets.get(f"D{bit}") for bit in range(BITS)]
    flags = (nets.get("BYPASS"), nets.get("RATIO23"))
    if None in bits or None in flags:
        raise EncoderError("encoder: an output of the column is undriven")
    return sum(bit << index for index, bit in enumerate(bits)), flags


# REFERENCE
def corrected(thermometer):
    bits = [1] + list(thermometer) + [0]
    return [int(bits[k - 1] + bits[k] + bits[k + 1] >= 2) for k in range(1, CODES)]


def model(thermometer):
    c = [1] + corrected(thermometer)
    gray = [0] * BITS
    for k in range(1, CODES):
        lowest = (k & -k).bit_length() - 1
        gray[lowest] ^= c[k]
    code = 0
    bit = 0
    for j in reversed(range(BITS)):
        bit ^= gray[j]
        code |= bit << j
    return code, decode_flags(c[8], c[12])


def decode_flags(c8, c12):
    return 1 - c8, c8 & (1 - c12)


def decode(code):
    return int(code < 8), int(8 <= code < 12)


def patterns(double):
    for code in range(CODES):
        clean = [int(k <= code) for k in range(1, CODES)]
        if not double:
            yield code, (), clean
            for flip in range(1, CODES):
                bits = list(clean)
                bits[flip - 1] ^= 1
                yield code, (flip,), bits
            continue
        near = [k for k in range(code - 1, code + 3) if 1 <= k < CODES]
        for first, second in itertools.combinations(near, 2):
            bits = list(clean)
            bits[first - 1] ^= 1
            bits[second - 1] ^= 1
            yield code, (first, second), bits


# Each gate against its own function. A column of XNOR2 gates in place of
# XOR2 gives the right codes, because every tree then inverts its Gray bit
# and each binary stage inverts it back, so the codes alone do not judge
# the cell.
FUNCTIONS = {
    "majority": lambda a, b, c: int(a + b + c >= 2),
    "xor2": lambda a, b: a ^ b,
    "inverter": lambda a: 1 - a,
    "nor2": lambda a, b: 1 - (a | b),
}


def gate_errors(tables):
    return sum(value != FUNCTIONS[gate](*key) for gate, table in tables.items() for key, value in table.items())


def count_errors(gates, tables):
    errors = {"code": 0, "flags": 0, "gates": gate_errors(tables)}
    for _, _, thermometer in patterns(double=False):
        code, flags = evaluate(gates, tables, thermometer)
        errors["code"] += code != sum(corrected(thermometer))
        errors["flags"] += flags != decode(code)
    return errors


# DOUBLE BUBBLES
def double_note(gates, tables):
    cases = []
    for code, flips, thermometer in patterns(double=True):
        read, flags = evaluate(gates, tables, thermometer)
        cases.append((code, flips, read, flags))
    worst = max(abs(read - code) for code, _, read, _ in cases)
    agree = sum(flags == decode(read) for _, _, read, flags in cases)
    lines = [
        "..",
        "   Written by benches/post/encoder.py --log LOG --doc doc/encoder_bubbles.rst,",
        "   where LOG is the run log of `signoff sim signoff/cabrel.toml encoder",
        "   --corner tt`. Rerun both after a change to the gates or the column.",
        "",
        "Encoder with two bubbles",
        "========================",
        "",
        f"At every code we flipped each pair of the four thermometer bits nearest its edge, bits code − 1 to code + 2, {len(cases)} patterns in all. They ran through the 31 rows of flash5/encoder.spice with the gates' states as the encoder bench measured them on the extracted cells at tt. No limit holds on these cases. The table gives the code read and its error, the code read less the code before the flips.",
        "",
        f"The largest error is {worst} LSB. {agree} of the {len(cases)} give flags equal to the decode of CODE." + (
            "" if agree == len(cases) else " The others give the flags of c_8 and c_12 as the column corrected them."),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Code",
        "     - Bits flipped",
        "     - CODE",
        "     - Error (LSB)",
        "     - BYPASS",
        "     - RATIO23",
    ]
    for code, flips, read, flags in cases:
        lines += [
            f"   * - {code}",
            f"     - {', '.join(str(flip) for flip in flips)}",
            f"     - {read}",
            f"     - {read - code:+d}",
            f"     - {flags[0]}",
            f"     - {flags[1]}",
        ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="judge the encoder column from its gates' states")
    parser.add_argument("--log", help="run log of the encoder bench (default: run.log in SIGNOFF_DIR)")
    parser.add_argument("--column", default=str(COLUMN))
    parser.add_argument("--doc", help="write the double-bubble note here instead of judging")
    args = parser.parse_args()
    try:
        if args.log:
            log = Path(args.log)
        elif os.environ.get("SIGNOFF_DIR"):
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise EncoderError("encoder: no log, and SIGNOFF_DIR is not set")
        if not log.is_file():
            raise EncoderError(f"encoder: no log {log}")
        supply, states = read_states(log.read_text())
        tables, wrong = gate_tables(supply, states)
        if not Path(args.column).is_file():
            raise EncoderError(f"encoder: no column {args.column}")
        gates = read_column(Path(args.column).read_text())
        if wrong:
            print(f"encoder_levels = {wrong}")
            raise EncoderError("encoder: outputs between the rails leave the column undecided")
        if args.doc:
            Path(args.doc).write_text(double_note(gates, tables))
            return 0
        errors = count_errors(gates, tables)
    except EncoderError as error:
        print(error, file=sys.stderr)
        return 1
    print("encoder_levels = 0")
    print(f"encoder_code = {errors['code']}")
    print(f"encoder_flags = {errors['flags']}")
    print(f"encoder_gates = {errors['gates']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
