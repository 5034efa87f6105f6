import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TAPS = (1, 8, 16, 24, 31)
SAMPLES = 40
BENCH = "offset"


class StudyError(Exception):
    pass


# POINTS
def points(limits):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"study: cannot read {limits}: {error}") from None
    rows = [row for row in data.get("spec", []) if row.get("name") == BENCH]
    if len(rows) != 1:
        raise StudyError(f"study: {limits} must hold one row named {BENCH}")
    row = rows[0]
    at = row.get("at", {})
    corners = row.get("corners")
    if not corners or "temp" not in at or "vdd" not in at:
        raise StudyError(f"study: the {BENCH} row in {limits} names no corners, temperatures or supplies")
    return [(corner, temp, vdd) for corner in corners for temp in at["temp"] for vdd in at["vdd"]]


# STATISTICS
# signoff writes the 3-sigma statistic as the two bounds mean - 3 sigma and
# mean + 3 sigma, from which both are recovered.
def read_bounds(path):
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row.get("row") == BENCH]
    except OSError as error:
        raise StudyError(f"study: cannot read {path}: {error}") from None
    if len(rows) != 2 or any(f"3sigma of {SAMPLES} samples" not in row.get("where", "") for row in rows):
        raise StudyError(f"study: {path} does not hold the two bounds of a {SAMPLES}-sample statistic")
    try:
        low, high = sorted(float(row["value"]) for row in rows)
    except (KeyError, ValueError):
        raise StudyError(f"study: {path} holds a value that is not a number") from None
    if not (math.isfinite(low) and math.isfinite(high)):
        raise StudyError(f"study: {path} holds a value that is not a number")
    return {"mean": (low + high) / 2, "sigma": (high - low) / 6}


def largest(results):
    if not results:
        raise StudyError("study: no result to compare")
    return max(results, key=lambda item: (item["sigma"], -item["tap"]))


# RUNS
def simulate(config, corner, temp, vdd, tap):
    command = ["signoff", "sim", config, BENCH, "--schematic", "--corner", corner,
               "--at", f"tap={tap}", "--at", f"temp={temp}", "--at", f"vdd={vdd}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"study: {' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    stem = Path(config).stem
    return read_bounds(ROOT / "build" / "signoff" / f"{stem}.sim.{BENCH}" / "spec" / "values.csv")


def study(config, limits):
    results = []
    for corner, temp, vdd in points(limits):
        for tap in TAPS:
            figures = simulate(config, corner, temp, vdd, tap)
            results.append({"corner": corner, "temp": temp, "vdd": vdd, "tap": tap, **figures})
            print(f"study: {corner} {temp:g} C {vdd:g} V tap {tap}: mean {figures['mean']:.3f} mV, "
                  f"sigma {figures['sigma']:.3f} mV", flush=True)
    return results


# OUTPUT
def write_table(path, results):
    worst = largest(results)
    lines = [
        ".. Written by flash5/offset_study.py. Run `make study` after a change to the slice.",
        "",
        "Offset against tap voltage",
        "==========================",
        "",
        f"We ran benches/offset.sp on the slice schematic at taps {', '.join(map(str, TAPS[:-1]))} and {TAPS[-1]},",
        f"with {SAMPLES} mismatch samples at each point of the offset row, and read the",
        "mean and sigma of each set. The largest sigma sets the tap at which the offset",
        "bench runs, and a tie goes to the lower tap. The bisection finds each trip to",
        "within 0.1 mV, so sigmas that differ by less do not tell two taps apart.",
        "",
        f"The largest sigma is {worst['sigma']:.3f} mV at tap {worst['tap']}, {worst['corner']}, "
        f"{worst['temp']:g} C and {worst['vdd']:g} V.",
        "",
        ".. list-table:: Sigma (mV) at each tap",
        "   :header-rows: 1",
        "",
        "   * - Point",
    ]
    lines += [f"     - tap {tap}" for tap in TAPS]
    keys = []
    for item in results:
        key = (item["corner"], item["temp"], item["vdd"])
        if key not in keys:
            keys.append(key)
    for key in keys:
        lines.append(f"   * - {key[0]} {key[1]:g} C {key[2]:g} V")
        for tap in TAPS:
            found = [item for item in results if (item["corner"], item["temp"], item["vdd"]) == key
                     and item["tap"] == tap]
            if len(found) != 1:
                raise StudyError(f"study: no single result for {key} at tap {tap}")
            lines.append(f"     - {found[0]['sigma']:.3f}")
    lines += ["", ".. list-table:: Mean (mV) at each tap", "   :header-rows: 1", "", "   * - Point"]
    lines += [f"     - tap {tap}" for tap in TAPS]
    for key in keys:
        lines.append(f"   * - {key[0]} {key[1]:g} C {key[2]:g} V")
        for tap in TAPS:
            found = [item for item in results if (item["corner"], item["temp"], item["vdd"]) == key
                     and item["tap"] == tap]
            lines.append(f"     - {found[0]['mean']:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")
    return worst


def bench_tap(path):
    found = re.findall(r"^\.param tap = (\d+)\s*$", Path(path).read_text(), flags=re.MULTILINE)
    if len(found) != 1:
        raise StudyError(f"study: {path} must set .param tap once")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="offset_study.py")
    parser.add_argument("--config", default="signoff/flash5.toml")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "flash5.limits.toml"))
    parser.add_argument("--table", default=str(ROOT / "doc" / "offset_study.rst"))
    options = parser.parse_args(argv)
    try:
        worst = write_table(options.table, study(options.config, options.limits))
        tap = bench_tap(ROOT / "benches" / "offset.sp")
    except StudyError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"study: largest sigma at tap {worst['tap']}; benches/offset.sp runs at tap {tap}")
    return 0 if tap == worst["tap"] else 1


if __name__ == "__main__":
    sys.exit(main())
