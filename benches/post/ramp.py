#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

CODES = 32
TRANSITIONS = range(1, CODES)
LSB_V = 0.125
FLOOR_V = 1.5
STEP_V = LSB_V / 32
LIMIT = 200
BYPASS_V = 2.5
RATIO_V = 3.0

# A pair of VIN values may differ from 1/32 LSB by the rounding of the log.
SPACING_SLACK_V = 1e-9


class RampError(Exception):
    pass


# LOG
# One line a conversion, "conversion SLOT VIN CODE BYPASS RATIO23 PURPOSE",
# one a found transition, "transition K LOW HIGH", then "idd_ua X" and "end".
def read_log(text):
    conversions = []
    transitions = {}
    idd = None
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if ended:
            raise RampError(f"ramp: a line after the end: '{line.strip()}'")
        try:
            if words[0] == "conversion" and len(words) == 7:
                slot, vin = int(words[1]), float(words[2])
                code, bypass, ratio = int(words[3]), int(words[4]), int(words[5])
                if not 0 <= code < CODES or bypass not in (0, 1) or ratio not in (0, 1):
                    raise ValueError
                if not math.isfinite(vin):
                    raise ValueError
                conversions.append((slot, vin, code, bypass, ratio, words[6]))
            elif words[0] == "transition" and len(words) == 4:
                k, low, high = int(words[1]), float(words[2]), float(words[3])
                if k not in TRANSITIONS or k in transitions or not (math.isfinite(low) and math.isfinite(high)):
                    raise ValueError
                transitions[k] = (low, high)
            elif words[0] == "idd_ua" and len(words) == 2:
                idd = float(words[1])
                if not math.isfinite(idd):
                    raise ValueError
            elif words[0] == "end" and len(words) == 1:
                ended = True
            else:
                raise ValueError
        except ValueError:
            raise RampError(f"ramp: cannot read '{line.strip()}'")
    if not ended:
        raise RampError("ramp: the log has no end line, so the run stopped early")
    if not conversions:
        raise RampError("ramp: the log holds no conversion")
    if len(conversions) >= LIMIT:
        raise RampError(f"ramp: {len(conversions)} conversions reach the limit of {LIMIT}")
    if idd is None:
        raise RampError("ramp: the log gives no supply current")
    return conversions, transitions, idd


# EVIDENCE
# Every transition stands on two logged conversions at most 1/32 LSB apart,
# the lower reading a code below k and the upper one at least k.
def check_transitions(conversions, transitions):
    codes = {}
    for _, vin, code, _, _, _ in conversions:
        codes.setdefault(round(vin, 9), []).append(code)
    points = {}
    for k in TRANSITIONS:
        if k not in transitions:
            raise RampError(f"ramp: transition {k} was not found")
        low, high = transitions[k]
        if not 0 < high - low <= STEP_V + SPACING_SLACK_V:
            raise RampError(f"ramp: the pair of transition {k} is {(high - low) * 1e3:.3f} mV apart")
        below = codes.get(round(low, 9))
        above = codes.get(round(high, 9))
        if below is None or above is None:
            raise RampError(f"ramp: transition {k} names a VIN that no conversion used")
        if not all(code < k for code in below) or not all(code >= k for code in above):
            raise RampError(f"ramp: the conversions around transition {k} do not change code there")
        points[k] = (low + high) / 2
    return points


# FIGURES
def figures(conversions, transitions, idd):
    points = check_transitions(conversions, transitions)
    step = (points[CODES - 1] - points[1]) / (CODES - 2)
    if step <= 0:
        raise RampError("ramp: the last transition does not lie above the first")
    inl = {k: (points[k] - points[1] - (k - 1) * step) / step for k in TRANSITIONS}
    dnl = {code: (points[code + 1] - points[code]) / step - 1 for code in range(1, CODES - 1)}
    seen = {code for _, _, code, _, _, _ in conversions}
    missing = [code for code in range(CODES) if code not in seen]
    order = sorted(conversions, key=lambda conversion: conversion[1])
    falls = sum(1 for first, second in zip(order, order[1:]) if second[2] < first[2])
    errors = [(vin, code, expected) for _, vin, code, _, _, _ in conversions
              if code != (expected := sum(1 for point in points.values() if point < vin))]
    return {
        "inl": inl,
        "dnl": dnl,
        "missing": missing,
        "falls": falls,
        "errors": errors,
        "idd_ua": idd,
        "bypass_trip_mv": (points[8] - BYPASS_V) * 1e3,
        "ratio_trip_mv": (points[12] - RATIO_V) * 1e3,
        "transitions": points,
        "conversions": len(conversions),
    }


def report(result):
    lines = [f"# conversions {result['conversions']}, code falls on a rising VIN {result['falls']}"]
    for k, point in result["transitions"].items():
        lines.append(f"# transition {k} at VIN {point:.6f} V")
    for vin, code, expected in result["errors"]:
        lines.append(f"# code {code} at VIN {vin:.6f} V, where the transitions give {expected}")
    for k, value in result["inl"].items():
        lines.append(f"inl_lsb = {value:.5f}")
    for code, value in result["dnl"].items():
        lines.append(f"dnl_lsb = {value:.5f}")
    lines.append(f"missing_codes = {len(result['missing'])}")
    lines.append(f"code_errors = {len(result['errors'])}")
    lines.append(f"idd_ua = {result['idd_ua']:.4f}")
    lines.append(f"bypass_trip_mv = {result['bypass_trip_mv']:.4f}")
    lines.append(f"ratio_trip_mv = {result['ratio_trip_mv']:.4f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log", type=Path)
    arguments = parser.parse_args()
    try:
        text = arguments.log.read_text()
        print(report(figures(*read_log(text))))
    except (OSError, RampError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
