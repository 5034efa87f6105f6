#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "flash5"))

import sizing  # noqa: E402

POINTS = {
    "ss125": ("ss", "high", "high", 125, 3.0),
    "ff125": ("ff", "low", "low", 125, 3.6),
    "ss-40": ("ss", "high", "high", -40, 3.0),
}
CELLS = [
    "build/cabrel/abba_p_w2p5_l6_u4.spice",
    "build/cabrel/divider_a4_b1_w2p85_l139p635.spice",
    "build/cabrel/ladder_w2p85_l5p7_s32.spice",
    "build/cabrel/mirror_p_w8_l4_n4.spice",
    "cells/inverter.spice",
    "cells/latch.spice",
    "cells/nand2.spice",
    "flash5/bias.spice",
]
LATCHES = ["latch_first.spice", "latch_tail_reset.spice"]

# Ideal clocks: CLKB with 2 ns edges, TRK falling 5 ns before CLKB and
# rising 22 ns after it, TRKB its complement. The second period is judged.
CLOCKS = [
    "Vclkb clkb 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)",
    "Vtrk trk 0 pulse({vdd} 0 0.495u 2n 2n 525n 1u)",
    "Vtrkb trkb 0 pulse(0 {vdd} 0.495u 2n 2n 525n 1u)",
]
EVALUATE = (1.49e-6, 1.99e-6)
RESET = (1.99e-6, 2.49e-6)
DECISION = 2.494e-6


# A candidate of this folder, or the slice that flash5 uses.
def netlist(candidate):
    path = ROOT / "flash5" / "comparator.spice" if candidate == "chosen" else HERE / f"{candidate}.spice"
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return path, line.split()[1]
    raise SystemExit(f"probe: {path} holds no subcircuit")


def deck(candidate, point, tap, hold=False):
    path, name = netlist(candidate)
    process, res, cap, temp, vdd = POINTS[point]
    root = sizing.kit_root(os.environ.get("PDK_ROOT", ""), "sky130A")
    vin = 5 * (sizing.VREFN_V + (tap + 0.25) * sizing.LSB_V)
    lines = ["Kick of a candidate slice on the bank"] + sizing.model_includes(root, process, res, cap)
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".include {ROOT / path}" for path in CELLS] + [f".include {HERE / name}" for name in LATCHES]
    lines += [f".include {path}", ".option noopiter gminsteps=0",
              "Vdd vdd 0 {vdd}", f"Vin vin 0 {vin:.6f}", "Vrefp vrefp 0 1.1", "Vrefn vrefn 0 0.3",
              "Xdivider vin vdiv 0 0 divider_a4_b1_w2p85_l139p635",
              "Xladder vrefp vrefn " + " ".join(f"tap{k}" for k in range(1, 32)) + " 0 0 ladder_w2p85_l5p7_s32",
              "Xbias 0 vbp vbc vdd 0 bias"]
    # With the latches held in reset only the switches move.
    lines += ["Vclkb clkb 0 {vdd}"] + CLOCKS[1:] if hold else CLOCKS
    lines += [f"Xslice{k} vdiv tap{k} clkb trk trkb vbp vbc q{k} qb{k} vdd 0 {name}" for k in range(1, 32)]
    lines += [".tran 1n 2.5u", ".control", "set wr_singlescale", "run",
              f"wrdata kick.txt v(vdiv) v(xslice{tap}.outa) v(xslice{tap}.ina) v(xslice{tap}.tail)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick(folder):
    rows = [[float(word) for word in line.split()] for line in (folder / "kick.txt").read_text().splitlines() if line.strip()]
    quiet = rows[0][1]

    def largest(window, column=1):
        inside = [row[column] - rows[0][column] for row in rows if window[0] <= row[0] < window[1]]
        return 1000 * max(inside, key=abs)

    before = max(row for row in rows if row[0] <= DECISION)
    return largest(EVALUATE), largest(RESET), 1000 * (before[1] - quiet), largest(EVALUATE, 2), largest(RESET, 2)


# outa, ina and the common source where VDIV moves most as the switches open.
def nodes_at_the_kick(folder):
    rows = [[float(word) for word in line.split()] for line in (folder / "kick.txt").read_text().splitlines() if line.strip()]
    inside = [row for row in rows if EVALUATE[0] <= row[0] < EVALUATE[1]]
    row = max(inside, key=lambda item: abs(item[1] - rows[0][1]))
    return row[0], [1000 * (row[k] - rows[0][k]) for k in range(1, 5)]


# NGSPICE
# One thread and the solver settings that signoff gives the project's decks.
def simulate(folder, text):
    (folder / "run.sp").write_text(text)
    settings = tomllib.loads((ROOT / "signoff" / "flash5.toml").read_text())["spice"]["init"]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1"] + settings) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return done


def main():
    parser = argparse.ArgumentParser(description="kick of a candidate slice on the bank, VDIV less its operating point")
    parser.add_argument("candidate", help="a netlist of this folder, without .spice")
    parser.add_argument("point", choices=sorted(POINTS))
    parser.add_argument("tap", type=int, choices=(1, 31))
    parser.add_argument("--scratch", type=Path, default=ROOT / "build" / "kick_study")
    parser.add_argument("--hold", action="store_true", help="hold the latches in reset, so that only the switches move")
    arguments = parser.parse_args()
    held = "_held" if arguments.hold else ""
    folder = arguments.scratch / f"{arguments.candidate}_{arguments.point}_{arguments.tap}{held}"
    folder.mkdir(parents=True, exist_ok=True)
    done = simulate(folder, deck(arguments.candidate, arguments.point, arguments.tap, arguments.hold))
    if done.returncode != 0 or not (folder / "kick.txt").is_file():
        print(f"probe: ngspice failed, see {folder / 'run.log'}", file=sys.stderr)
        return 1
    evaluate, reset, decision, outa_evaluate, outa_reset = kick(folder)
    print(f"{arguments.candidate} {arguments.point} tap {arguments.tap}: evaluate {evaluate:+.2f} mV, "
          f"reset {reset:+.2f} mV, at the decision {decision:+.3f} mV; outa {outa_evaluate:+.1f} and "
          f"{outa_reset:+.1f} mV")
    time, (vdiv, outa, ina, common) = nodes_at_the_kick(folder)
    print(f"at {time:.4e} s: VDIV {vdiv:+.2f} mV, outa {outa:+.2f} mV, ina {ina:+.2f} mV, common source {common:+.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
