#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "flash5"))

import probe  # noqa: E402
import sizing  # noqa: E402

POINTS = {
    "tt27": ("tt", "nom", "nom", 27, 3.3),
    "ff-40": ("ff", "low", "low", -40, 3.6),
    "ss125": ("ss", "high", "high", 125, 3.0),
}
CELLS = ["cells/inverter.spice", "cells/nand2.spice", "cells/nor2.spice", "cells/dff.spice"]
THRESHOLD_V = 1.4

# DRIVERS
# The drivers as flash5/control.spice draws them, and the first drawing,
# where TRKB drove TRK through one more inverter.
FIRST = """Xtrackb trackx TRKB VDD VSS inverter
Xtrack1 TRKB TRK VDD VSS inverter
Xtrack2 TRKB TRK VDD VSS inverter
"""


def control(drivers):
    text = (ROOT / "flash5" / "control.spice").read_text()
    if drivers == "drawn":
        return text
    start = text.index("* TRK AND TRKB DRIVERS")
    end = text.index("* LATCH CLOCK")
    return text[:start] + FIRST + "\n" + text[end:]


# The 62 switch gates load TRK and the 124 half-width dummy gates TRKB, with
# their channels at 0.5 V, inside the range of outa. The fifth period is
# read, after the wake-up hold has let TRK follow the clock.
def deck(drivers, point, folder):
    process, res, cap, temp, vdd = POINTS[point]
    root = sizing.kit_root(os.environ.get("PDK_ROOT", ""), "sky130A")
    (folder / "control.spice").write_text(control(drivers))
    lines = [f"Skew of TRKB against TRK, {drivers} drivers"] + sizing.model_includes(root, process, res, cap)
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".include {ROOT / path}" for path in CELLS] + [".include control.spice"]
    lines += ["Vdd vdd 0 {vdd}", "Vrefp vrefp 0 1.1", "Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)",
              "Vclk clk 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)", "Vchannel channel 0 0.5",
              "Xcontrol clk pd vrefp clkb trk trkb ck biaspd forceb por vdd 0 control",
              "Xswitches channel trk channel 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 m=62",
              "Xdummies channel trkb channel 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=124",
              ".tran 0.05n 6.6u 5.4u", ".control", "run"]
    lines += [f"meas tran trk_falls when v(trk)={THRESHOLD_V} fall=1 from=6.4u",
              f"meas tran trkb_rises when v(trkb)={THRESHOLD_V} rise=1 from=6.4u",
              f"meas tran trk_rises when v(trk)={THRESHOLD_V} rise=1 from=5.5u",
              f"meas tran trkb_falls when v(trkb)={THRESHOLD_V} fall=1 from=5.5u",
              "echo opening_ns $&trkb_rises $&trk_falls", "echo closing_ns $&trkb_falls $&trk_rises",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Positive figures put the TRKB edge after the TRK edge.
def skews(log):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("opening_ns", "closing_ns"):
            try:
                found[words[0]] = 1e9 * (float(words[1]) - float(words[2]))
            except ValueError:
                raise SystemExit(f"track_skew: unreadable edge times: {line}")
    if len(found) != 2:
        raise SystemExit("track_skew: the run gave no edge times")
    return found["opening_ns"], found["closing_ns"]


def main():
    parser = argparse.ArgumentParser(description="skew of TRKB against TRK at the switches' threshold")
    parser.add_argument("drivers", choices=("drawn", "first"))
    parser.add_argument("point", choices=sorted(POINTS))
    parser.add_argument("--scratch", type=Path, default=ROOT / "build" / "kick_study")
    arguments = parser.parse_args()
    folder = arguments.scratch / f"skew_{arguments.drivers}_{arguments.point}"
    folder.mkdir(parents=True, exist_ok=True)
    done = probe.simulate(folder, deck(arguments.drivers, arguments.point, folder))
    if done.returncode != 0:
        print(f"track_skew: ngspice failed, see {folder / 'run.log'}", file=sys.stderr)
        return 1
    opening, closing = skews(done.stdout)
    print(f"{arguments.drivers} {arguments.point}: TRKB against TRK at {THRESHOLD_V} V, "
          f"opening {opening:+.2f} ns, closing {closing:+.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
