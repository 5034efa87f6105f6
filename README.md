# cabrel and flash5

cabrel is a Tcl library for Magic 8.3 that draws SKY130 leaf cells with its own geometry procs and tiles them into matched analog structures. Every part comes out as a Magic layout and a SPICE subcircuit with the same ports, so each one is held to DRC and LVS on its own. flash5 is the 5-bit supply-sense flash converter that the project builds with it.

The library now draws thick-oxide nmos and pmos fingers, res_xhigh_po segments, tap strips and guard rings, and tiles them into the common-centroid ABBA pair, the wide-swing cascode mirror, the resistor ladder and the input divider. It also holds the guard-ring check. The slice's latch, inverter and NAND2, the encoder's majority gate, XOR2 and NOR2, a NAND3 and the registers' flip-flop are drawn by hand with its procs, and the encoder's gray slice is tiled from the majority gate and the XOR2. doc/cabrel.md describes the parts, their checks and their rows in signoff/cabrel.toml.

flash5 exists as schematics: the comparator slice, the encoder array, the bias cell, the control logic with the power-on reset and the output registers, and the top level flash5/flash5.spice that joins them with cabrel's ladder and divider. The parts have their benches in signoff/flash5.toml, as have the whole converter's power-down and taps benches. Its ramp, speed, trip, kickback, bank, power-down mode and power-on benches are in signoff/converter.toml and run outside CI (see below). flash5 is not laid out yet.

## Set-up

The project needs these tools on PATH, as the machine image provides them:

- Magic 8.3, netgen, ngspice and KLayout
- the SKY130A PDK in `$PDK_ROOT`
- `signoff`, the sign-off command, which judges every layout, netlist and specification row
- make, patch and tclsh, from Debian's `make`, `patch` and `tcl` packages
- Debian's `python3` with the `python3-pytest` package, for the sizing script, the offset study and their tests

Two commands cover the work:

| Command | What it does |
|---|---|
| `make test` | builds the layouts, runs the unit tests in Magic, which print one line `N passed, N failed`, and the pytest cases of the sizing script, the offset study, the benches and their post scripts |
| `make` | builds every layout and netlist from source into build/, runs the guard-ring check on them, then runs `signoff run` on signoff/cabrel.toml and signoff/flash5.toml |
| `make converter` | runs the ramp, speed, trip, kickback, bank and power-down mode benches of the flash5 schematic at the 12 points of their rows and its power-on at the three corners, outside CI (about a core-day; `CORES=N` sets how many run at once) |
| `make converter-faults` | plants the two power-down faults of signoff/converter.toml and runs the row that must catch them |

Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items of signoff/pending, which lists every row, cell and fault of the specification that is not built or not met yet. `make` fails when the guard-ring check fails or either run ends in `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Repository

| Folder | Contents |
|---|---|
| cabrel/ | the Tcl package, the sweep of instances and the generator of signoff/cabrel.toml |
| cells/ | the leaf cells' netlists and the Tcl that draws each of them |
| flash5/ | the top-level schematic and the schematics of the comparator slice, the encoder array, the bias cell and the control logic, the sizing script with the sizes it writes in flash5/sizing.param, the offset study, the writer of the encoder array, the staircase check of the ramp and the leakage check of the power-down current |
| benches/ | ngspice decks that signoff runs, the ramp's search, and post/ for the scripts that judge their output |
| signoff/ | configurations, copies of the locked limits and the pending list |
| tests/ | tcltest suites and pytest cases, cases/ for inputs we write, faults/ for fault patches |
| doc/ | notes on the library, the converter's interface, its sizes, the comparator slice, the offset study, the encoder, the bias cell, the control logic, the whole converter, its power-down benches and the design review |

The locked specification lives outside the project and is copied in with `rsync -rl --exclude pending ../shared/lock/ .`.

## Changing the sweep

The swept instances are listed once, in cabrel/sweep.tcl. After a change there, `make config` writes signoff/cabrel.toml afresh. The file is committed, and a unit test fails while it differs from what the generator writes.

## Changing the sizes

flash5/sizing.py derives the comparator, ladder and divider sizes from the kit's mismatch constants and an ngspice run of the preamp at every point of the offset row. `make sizing` writes flash5/sizing.param and doc/sizing.rst afresh. Both files are committed, and a test fails while either differs from what the script writes.

## Offset study

flash5/offset_study.py runs the offset bench on the slice schematic at taps 1, 8, 16, 24 and 31 with 40 samples at each point of the offset row, and writes doc/offset_study.rst. benches/offset.sp runs at the tap with the largest sigma, and a test fails while the two disagree. `make study` runs it again after a change to the slice.

## Encoder array

flash5/encoder.py writes the 31 rows of the Gray encoder into flash5/encoder.spice. The file is committed, and a test fails while it differs from what the script writes. doc/encoder_bubbles.rst is written by `python3 benches/post/encoder.py --log LOG --doc doc/encoder_bubbles.rst` from the log of `signoff sim signoff/cabrel.toml encoder --corner tt`. benches/encoder_settle.sp, which times the column to the register inputs, is written by `python3 benches/post/encoder_settle.py --deck`, a test fails while the committed deck differs, and it runs with `make converter`.

## Whole-converter benches

Every whole-converter deck runs on ngspice's default solver, and benches/post/guard.py fails any run whose VDIV, a tap or VDD leaves −3 V to VDD + 3 V, a solution that the solver has lost.

benches/ramp.sp and benches/speed.sp run on the flash5 schematic. The ramp's search lives in benches/ramp_search.py, which signoff runs as a command and which drives one ngspice session through a pipe, and benches/post/ramp.py turns its log of conversions into figures. benches/speed.sp is written by `python3 benches/post/speed.py --deck`, and a test fails while the committed deck differs. One ramp run costs about an hour of one core and 1.8 GB of memory, so the benches live in signoff/converter.toml, which `make converter` runs and CI does not. doc/converter.rst gives the figures and the cost. The locked rows that these benches serve stay in signoff/pending, with their figures, until CI can hold them.

benches/kickback.sp is written by `python3 benches/post/kickback.py --deck`, which also judges its runs: the converter converts a pattern and then runs the same VIN with its clock stopped, and the figures are the differences on VDIV and every tap. Its runs cost 20 to 45 minutes each, so it runs with `make converter` and not in CI.

benches/bank.sp runs the converter with VIN held a quarter LSB above tap 1 and then above tap 31, and benches/post/bank.py takes VDIV and the tap less their operating point in the seventh period after PD falls: the kick at the evaluate and at the reset edge, what is left at the next decision, and the margins of the slices' switch clock TRK against CLKB. It runs the guard on both runs, and it runs with `make converter`. flash5/ramp_check.py is a second simulation of the ramp bench, a staircase of VIN up and down across transitions 1, 8, 12, 16 and 31 in steps of 1/32 LSB, run by hand on a folder of a ramp run (`python3 flash5/ramp_check.py FOLDER`). flash5/kick_study/ holds the candidate slices that doc/comparator.rst compares, and the probe that runs one on the bank (`python3 flash5/kick_study/probe.py CANDIDATE POINT TAP`). `python3 flash5/kick_study/track_skew.py DRIVERS POINT` runs the control logic with the switches' load and prints the skew of TRKB against TRK at both edges.

benches/pdown.sp and benches/taps.sp run on the flash5 schematic in CI, from signoff/flash5.toml. benches/trip.sp, benches/pdmode.sp and benches/converter_power_on.sp cost several minutes a run, so they live in signoff/converter.toml with the two power-down faults, which `make converter-faults` plants. benches/pdmode.sp is written by `python3 benches/post/pdmode.py --deck`, which also judges its runs. doc/power_down.rst gives their figures and the cost of both configurations.

