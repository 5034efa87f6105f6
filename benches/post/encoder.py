#!/usr/bin/env python3
import argparse
import itertools
import os
import re
import sys
from pathlib import Path

from samples import level

ROOT = Path(__file__).resolve().parent.parent.parent
ARRAY = ROOT / "flash5" / "encoder.spice"

ROWS = 32
BITS = 5
INPUTS = ("TL", "T", "TH", "CBH")
OUTPUTS = ("C", "CB", "H", "HB", "O0", "O1", "O2", "O3", "O4")


class EncoderError(Exception):
    pass


# SLICE TABLE
# The bench drives I of every OR stage from TL and S from T, so the state
# lines give each stage's four input states as well.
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
    if sorted(states) != list(range(16)):
        raise EncoderError(f"encoder: the log holds states {sorted(states)}, not 0 to 15")
    return supply, states


def slice_table(supply, states):
    table = {}
    stages = {}
    wrong = 0
    for index, numbers in sorted(states.items()):
        levels = [level(volts, supply) for volts in numbers]
        inputs = tuple(levels[: len(INPUTS)])
        expected = tuple(index >> bit & 1 for bit in range(len(INPUTS)))
        if inputs != expected:
            raise EncoderError(f"encoder: state {index} drives inputs {inputs}, not {expected}")
        outputs = levels[len(INPUTS):]
        wrong += sum(value is None for value in outputs)
        table[inputs] = dict(zip(OUTPUTS, outputs))
        for bit in range(BITS):
            key = (inputs[0], inputs[1])
            stages.setdefault(bit, {}).setdefault(key, set()).add(outputs[4 + bit])
    for bit, seen in stages.items():
        for key, values in seen.items():
            if len(values) != 1:
                raise EncoderError(f"encoder: OR stage {bit} gives two outputs for I, S = {key}")
            stages[bit][key] = values.pop()
    return table, stages, wrong


# ARRAY
def read_array(text):
    rows = {}
    flags = []
    ports = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if words[1] != "encoder":
                raise EncoderError(f"encoder: the array file holds subcircuit {words[1]}")
            ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            continue
        match = re.fullmatch(r"Xrow(\d+)", words[0])
        if match and words[-1] == "encoder_slice":
            nets = words[1:-1]
            if len(nets) != len(INPUTS) + 2 * BITS + len(OUTPUTS) + 2:
                raise EncoderError(f"encoder: {words[0]} has {len(nets)} nets")
            rows[int(match.group(1))] = nets
            continue
        if words[-1] in ("nand2", "inverter"):
            flags.append((words[-1], words[1:-1]))
            continue
        raise EncoderError(f"encoder: cannot read '{line.strip()}'")
    if ports is None:
        raise EncoderError("encoder: no subcircuit encoder")
    if sorted(rows) != list(range(ROWS)):
        raise EncoderError(f"encoder: rows {sorted(rows)}, not 0 to {ROWS - 1}")
    return ports, rows, flags


SLICE_PORTS = (
    "TL T TH CBH I0 I1 I2 I3 I4 S0 S1 S2 S3 S4 C CB H HB O0 O1 O2 O3 O4 VDD VSS"
).split()


def evaluate(array, table, stages, thermometer):
    ports, rows, flags = array
    nets = {"VDD": 1, "VSS": 0}
    for k in range(1, ROWS):
        nets[f"T{k}"] = thermometer[k - 1]
    # Rows from the top down, the way the chains and CBH run, so that a
    # netlist wired as written settles in two passes.
    order = sorted(rows.items(), reverse=True)
    for _ in range(4 * ROWS):
        changed = False
        for k, connection in order:
            pins = dict(zip(SLICE_PORTS, connection))
            inputs = tuple(nets.get(pins[name]) for name in INPUTS)
            results = {}
            if None not in inputs:
                results.update({name: table[inputs][name] for name in ("C", "CB", "H", "HB")})
            for bit in range(BITS):
                key = (nets.get(pins[f"I{bit}"]), nets.get(pins[f"S{bit}"]))
                if None not in key:
                    results[f"O{bit}"] = stages[bit][key]
            for name, value in results.items():
                if nets.get(pins[name], "unset") != value:
                    nets[pins[name]] = value
                    changed = True
        for kind, connection in flags:
            if kind == "nand2":
                a, b = nets.get(connection[0]), nets.get(connection[1])
                value = None if None in (a, b) else 1 - (a & b)
                out = connection[2]
            else:
                a = nets.get(connection[0])
                value = None if a is None else 1 - a
                out = connection[1]
            if value is not None and nets.get(out, "unset") != value:
                nets[out] = value
                changed = True
        if not changed:
            break
    else:
        raise EncoderError("encoder: the array does not settle")
    return nets, rows


# REFERENCE
def corrected(thermometer):
    bits = [1] + list(thermometer) + [0]
    return [int(bits[k - 1] + bits[k] + bits[k + 1] >= 2) for k in range(1, ROWS)]


def decode(code):
    return int(code < 8), int(8 <= code < 12)


def patterns(double):
    for code in range(ROWS):
        clean = [int(k <= code) for k in range(1, ROWS)]
        if not double:
            yield code, (), clean
            for flip in range(1, ROWS):
                bits = list(clean)
                bits[flip - 1] ^= 1
                yield code, (flip,), bits
            continue
        near = [k for k in range(code - 1, code + 3) if 1 <= k < ROWS]
        for first, second in itertools.combinations(near, 2):
            bits = list(clean)
            bits[first - 1] ^= 1
            bits[second - 1] ^= 1
            yield code, (first, second), bits


def judge(array, table, stages, thermometer):
    nets, rows = evaluate(array, table, stages, thermometer)
    hot = [k for k, connection in rows.items() if nets.get(dict(zip(SLICE_PORTS, connection))["HB"]) == 0]
    code_bits = [nets.get(f"D{bit}") for bit in range(BITS)]
    flags = (nets.get("BYPASS"), nets.get("RATIO23"))
    if None in code_bits or None in flags:
        raise EncoderError("encoder: an output of the array is undriven")
    code = sum(bit << index for index, bit in enumerate(code_bits))
    return hot, code, flags


def count_errors(array, table, stages):
    errors = {"hot": 0, "code": 0, "flags": 0}
    for _, _, thermometer in patterns(double=False):
        hot, code, flags = judge(array, table, stages, thermometer)
        errors["hot"] += len(hot) != 1
        errors["code"] += code != sum(corrected(thermometer))
        errors["flags"] += flags != decode(code)
    return errors


# DOUBLE BUBBLES
def double_report(array, table, stages):
    cases = []
    total = 0
    for code, flips, thermometer in patterns(double=True):
        total += 1
        hot, out, flags = judge(array, table, stages, thermometer)
        cases.append((code, flips, out, flags, hot))
    return total, cases


def double_note(array, table, stages):
    total, cases = double_report(array, table, stages)
    agree = sum(len(hot) == 1 and flags == decode(out) for _, _, out, flags, hot in cases)
    lines = [
        "..",
        "   Written by benches/post/encoder.py --log LOG --doc doc/encoder_bubbles.rst,",
        "   where LOG is the run log of `signoff sim signoff/cabrel.toml encoder_slice",
        "   --corner tt`. Rerun both after a change to the slice or the array.",
        "",
        "Encoder with two bubbles",
        "========================",
        "",
        f"At every code we flipped each pair of the four thermometer bits nearest its edge, bits code − 1 to code + 2, {total} patterns in all. They ran through the 32 rows of flash5/encoder.spice with the slice's states as the slice bench measured them on the extracted slice at tt. No limit holds on these cases. The table gives the code of each.",
        "",
        f"{agree} of the {total} give one hot line and flags equal to the decode of CODE.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Code",
        "     - Bits flipped",
        "     - CODE",
        "     - BYPASS",
        "     - RATIO23",
        "     - Hot rows",
    ]
    for code, flips, out, flags, hot in cases:
        lines += [
            f"   * - {code}",
            f"     - {', '.join(str(flip) for flip in flips)}",
            f"     - {out}",
            f"     - {flags[0]}",
            f"     - {flags[1]}",
            f"     - {', '.join(str(row) for row in hot) or 'none'}",
        ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="judge the encoder from one slice's states")
    parser.add_argument("--log", help="run log of the slice bench (default: run.log in SIGNOFF_DIR)")
    parser.add_argument("--array", default=str(ARRAY))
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
        table, stages, wrong = slice_table(supply, states)
        if not Path(args.array).is_file():
            raise EncoderError(f"encoder: no array {args.array}")
        array = read_array(Path(args.array).read_text())
        if wrong:
            print(f"encoder_levels = {wrong}")
            raise EncoderError("encoder: outputs between the rails leave the array undecided")
        if args.doc:
            Path(args.doc).write_text(double_note(array, table, stages))
            return 0
        errors = count_errors(array, table, stages)
    except EncoderError as error:
        print(error, file=sys.stderr)
        return 1
    print("encoder_levels = 0")
    print(f"encoder_hot = {errors['hot']}")
    print(f"encoder_code = {errors['code']}")
    print(f"encoder_flags = {errors['flags']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
