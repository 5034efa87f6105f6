Power-down, taps and trip benches
=================================

These benches run the flash5 schematic, flash5/flash5.spice, for the locked rows pd_current, pd_mode, tap_dnl and offset16, and for the power-on of the whole converter. Each instantiates flash5 whole, with ideal sources for VDD, the references, VIN, CLK and PD, as "Whole converter" describes for the ramp and speed benches.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Deck
     - Figure
     - Row
     - Configuration
   * - pdown
     - benches/pdown.sp
     - idd_ua
     - pd_current
     - signoff/flash5.toml, in CI
   * - taps
     - benches/taps.sp with benches/post/taps.py
     - tap_dnl_lsb, one a ladder step
     - tap_dnl
     - signoff/flash5.toml, in CI
   * - trip
     - benches/trip.sp
     - offset16_mv
     - offset16
     - signoff/converter.toml, outside CI
   * - pdmode
     - benches/pdmode.sp, written and judged by benches/post/pdmode.py
     - bad_codes
     - pd_mode, and our row pd_mode_tt
     - signoff/converter.toml, outside CI
   * - converter_power_on
     - benches/converter_power_on.sp with benches/post/power_on.py
     - bad_outputs
     - our stretch rows converter_power_ramp and converter_power_ramp_slow
     - signoff/converter.toml, outside CI

Power-down current
------------------

benches/pdown.sp holds PD high from the start with CLK running at 1 MHz, because the system clock does not stop in power-down, and VIN at 3.5 V. idd_ua is the mean VDD current over the two whole periods from 1 µs to 3 µs, so the gates at the CLK pin, which still switch, count once for each edge. The run gives no figure unless the outputs end in the safe state.

The deck starts each slice's SR latch at T = 0 with ``.ic``. With PD high the latches of the slices stay in reset, and nothing disturbs the SR latch behind them. With the input switches of the quiet slice, the operating point balances each SR latch half-way, with T and TB both near 1.25 V, and its NAND gates then draw about 120 µA each for as long as the run lasts: 3.8 mA at ff, −40 °C, 3.0 V for the 31 slices. A ``.nodeset`` on the same nodes left the operating point where it was. Noise settles such a latch in silicon at once, and either rest state draws no current, so the bench picks one.

In power-down the bias cell is off, the clock is gated behind the PD latch at the pin and the slices sit in reset. What remains is the power-on reset's detector, which stays on, the leakage of the devices that are off with VDD across them, and the switching of the pin latch and its input inverter.

Power-down mode
---------------

benches/post/pdmode.py writes benches/pdmode.sp (``--deck``), and a test fails while the committed deck differs. The clock's rising edges lie at 0.5 µs plus whole microseconds. PD starts high and makes three events, each at one phase of CLK.

.. list-table:: PD edges
   :header-rows: 1

   * - Phase
     - PD edge after the rising edge of CLK
     - Why
   * - after_rise
     - 5 ns
     - the latches are still deciding, the case of R6
   * - after_fall
     - 505 ns
     - just after the falling edge, where the pin latch opens and the registers have just taken a code
   * - before_rise
     - 975 ns
     - late in the low phase, so the retimed PD and the gated clock change just ahead of the next edge

- Each event lowers PD at its phase. Whatever the phase, the gated clock first rises at the next rising edge of CLK, so the wake-up edges are the next seven falling edges, and the seventh registers the first real code.
- VIN sits at the centre of code 5 or code 10, whose flags differ from the safe state, BYPASS high at code 5 and RATIO23 high at code 10. It moves to the other code 20 ns after the third rising edge of the wake-up, so both flags' forces are seen while the count runs and the second code is the first real one. The events go 5 to 10, 10 to 5 and 5 to 10.
- One code after the wake-up edge PD rises again at the next event's phase and stays high for two periods. The first event starts in power-down, and the run ends with a rise at the first event's phase, so each phase has a rising and a falling PD edge.

benches/post/pdmode.py reads every time point that ngspice wrote. From a rising PD edge plus 20 ns of force delay to the wake-up edge the outputs must show the safe state, CODE 31 with both flags low. After the wake-up edge plus 20 ns of register delay they must show the code decided at the rising edge before each falling edge, with its flags, until the next rising PD edge. An output between 10 % and 90 % of VDD is wrong. The stretch between two falling edges of CLK, or between a falling edge and a rising PD edge, is one code, and bad_codes counts the codes that hold at least one wrong sample. The post script fails on a garbled or unordered line, on fewer than two samples and on a run that ends early.

The run uses Gear with steps of at most 12.5 ns. The reduced power-on deck runs with Gear for the reasons that "Control logic and power-on reset" gives, and 12.5 ns is the speed bench's step.

Taps
----

benches/taps.sp solves one operating point of flash5 with PD low, CLK still and VIN at 3.5 V, and echoes every ladder step in microvolts, from VREFN as tap 0 to VREFP as tap 32 at the pins. Volts would lose digits, because echo keeps six. benches/post/taps.py divides each step by the mean step, (VREFP − VREFN) / 32, and prints tap_dnl_lsb for each of the 32 steps. It fails on a garbled, repeated or missing step and on a span that is not positive.

Trip of comparator 16
---------------------

benches/trip.sp finds where comparator 16 trips with the whole converter around it. One ngspice session solves the operating point with PD high, which gives the divider's ratio and tap 16 at DC with no kick, lowers PD at 0.1 µs and starts CLK at 3.0 µs, so the bias wakes while the latches sit in reset, and the first decision kept comes 3.9 µs after PD falls, past the 3.78 µs in which the tails settle at ss, −40 °C, 3.0 V (row bias_wakeup). It fails if VBP still sits within 0.6 V of VDD at the first edge. The run then stops 100 ns after every rising edge, reads the decision on T16 and sets VIN for the next decision, so VDIV settles through the divider for 900 ns. The first decision is thrown away.

- In VDIV's terms the bracket starts at tap 16 ± 12 mV. Each end must decide its own way. An end that does not moves out by 12 mV and the other end takes its place, at most four times in all, or the run fails with no figure.
- Six halvings leave a bracket of 0.375 mV, so the figure lies within 0.19 mV of the trip. The halvings near the trip cost the most, because the latch resolves a small input slowly.
- offset16_mv is the middle of the bracket through the divider's DC ratio, less tap 16 at DC.

The run uses the trapezoidal rule and steps of at most 50 ns, as the ramp does. With Gear the first step after an alter of VIN did not converge. ngspice reports the first stop as an interruption without convergence and resumes from it as from the others. An operating point with PD low would save the 2.9 µs of waking, about 30 s a run, and was tried, but at ss, 125 °C, 3.0 V it found the bias cell's state of no current, with VBP 0.24 V below VDD, where the other points sit 1.0 to 1.2 V below.

Power-on of the whole converter
-------------------------------

benches/converter_power_on.sp powers the whole schematic with PD low and VIN at 5.5 V, where the right output is the safe state itself, and benches/post/power_on.py counts every sample above 1.5 V of VDD that shows anything else, as it does for the reduced deck. CLK follows VDD.

- A ramp of 1 µs from 0 V to the corner's VDD, held to 12 µs, past the release and the wake-up count.
- The last 30 µs of a 1 ms ramp, from 2.81 V, which lies 50 to 70 mV below the detector's release at every point ("Control logic and power-on reset"). The operating point sits at 2.5 V, below the assert level, so the reset starts asserted as it would be on the slow ramp, and VDD reaches 2.81 V in 0.5 µs.

Both rows run at the three corners at their own temperature and VDD. They are stretch rows until the layout exists.

Where the benches run
---------------------

pdown and taps cost a minute or a few a run, and CI runs them at the 12 points of their rows in signoff/flash5.toml. A trip run took 508 s of one core on the default solver, so its 12 points would add about 50 minutes to CI on 2 cores (section Cost). A pdmode run converts for about 24 periods of its 30.5 µs, and a power-on run for up to 30 µs. So trip, pdmode and the power-on bench live in signoff/converter.toml with the ramp and speed benches, and ``make converter`` runs them. The two power-down faults name our row pd_mode_tt of the pdmode bench, so they are [[fault]] entries of signoff/converter.toml, and ``make converter-faults`` plants them. The locked row pd_mode therefore stays in signoff/pending with its figures, although it is met at every point.

Results on the schematic with KLU
---------------------------------

The table below was made with KLU, which every whole-converter deck then took: pd_current, tap_dnl and offset16 from ``signoff sim signoff/flash5.toml pdown taps trip --schematic -j 6 --at temp=-40,125 --at vdd=3.0,3.6``, pd_mode from ``signoff sim signoff/converter.toml pdmode --schematic -j 6 --at temp=-40,125 --at vdd=3.0,3.6`` and the power-on from ``signoff sim signoff/converter.toml converter_power_on --schematic -j 2 --at ramp=1e-6,1e-3``. KLU can lose the solution without a word ("Whole converter", section Solver and lost solutions), so these figures stand until the same runs are made on the default solver. Section Results on the default solver gives those made so far.

.. list-table:: Figures of the binding rows on the flash5 schematic
   :header-rows: 1

   * - Point
     - pd_current
     - offset16
     - pd_mode
   * - tt, −40 °C, 3.0 V
     - 0.347 µA
     - −3.84 mV
     - 0
   * - tt, −40 °C, 3.6 V
     - 0.478 µA
     - −5.35 mV
     - 0
   * - tt, 125 °C, 3.0 V
     - 0.439 µA
     - −4.22 mV
     - 0
   * - tt, 125 °C, 3.6 V
     - 0.566 µA
     - −6.10 mV
     - 0
   * - ss, −40 °C, 3.0 V
     - 0.312 µA
     - −5.35 mV
     - 0
   * - ss, −40 °C, 3.6 V
     - 0.428 µA
     - −7.22 mV
     - 0
   * - ss, 125 °C, 3.0 V
     - 0.383 µA
     - −4.22 mV
     - 0
   * - ss, 125 °C, 3.6 V
     - 0.498 µA
     - −5.72 mV
     - 0
   * - ff, −40 °C, 3.0 V
     - 0.397 µA
     - −3.09 mV
     - 0
   * - ff, −40 °C, 3.6 V
     - 0.547 µA
     - −3.84 mV
     - 0
   * - ff, 125 °C, 3.0 V
     - 0.527 µA
     - −3.47 mV
     - 0
   * - ff, 125 °C, 3.6 V
     - 0.681 µA
     - −4.60 mV
     - 0

- pd_current. idd_ua lies between 0.312 and 0.681 µA, the most at ff, 125 °C, 3.6 V, against the limit of 1.0 µA. The detector draws most of it, which is why ff at −40 °C, with its low resistors, lies above tt and ss at −40 °C.
- tap_dnl. Every step of the ladder lies within ±0.0002 LSB of the mean at all 12 points, against ±0.1 LSB. The schematic's segments are equal by construction, so the row only begins to judge once the layout adds its wiring.
- offset16. The trip of comparator 16 lies 3.09 to 7.22 mV below its tap, the furthest at ss, −40 °C, 3.6 V, against ±10 mV. Every point reads low, and lower at 3.6 V than at 3.0 V, as the kick on VDIV would make it (section Checks).
- pd_mode. bad_codes is 0 at all 12 points. In every run CODE and both flags show the safe state from each rising PD edge to the seventh falling edge after PD falls, and on that edge the code of the event's second VIN with its flags: 10 with RATIO23 high after the first and third events and 5 with BYPASS high after the second.
- Power-on. No sample above 1.5 V of VDD shows anything but the safe state, on the 1 µs ramp and on the last 30 µs of the 1 ms ramp, at tt, 27 °C, 3.3 V, ss, 125 °C, 3.0 V and ff, −40 °C, 3.6 V.

Results on the default solver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

pd_current and tap_dnl come from the CI run of commit 51d6750 on a clean clone, at the 12 points, with the first slice. offset16 with the first slice comes from ``signoff sim signoff/converter.toml trip --schematic --corner C --at temp=T --at vdd=V`` at two points, from commit 2475445.

- pd_current. idd_ua lies between 0.312 and 0.681 µA, the most at ff, 125 °C, 3.6 V, and every point equals the figure with KLU in the table above to its three digits.
- tap_dnl. Every step lies within ±0.000204 LSB at all 12 points, as with KLU.
- offset16 is −3.845 mV at tt, −40 °C, 3.0 V and −7.222 mV at ss, −40 °C, 3.6 V, the point where it was furthest from zero with KLU, the same as with KLU to the last digit.
- pd_mode and the power-on of the whole converter are not run on the default solver yet. A pdmode run at ss, −40 °C, 3.0 V was started and stopped after 5 minutes, to leave the cores to the CI run.

Results with the switched slice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator slice now parts its latch from the preamp with switches ("Comparator slice", section Kick). pd_current and tap_dnl come from the CI run of commit b5755e8 on a clean clone under ``taskset -c 0,1``, at the 12 points. offset16 comes from ``signoff sim signoff/converter.toml trip --schematic --corner C --at temp=T --at vdd=V`` at three points, from commit 6247157.

.. list-table:: pd_current on the switched slice (µA)
   :header-rows: 1

   * - Point
     - 3.0 V
     - 3.6 V
   * - ss, −40 °C
     - 0.308
     - 0.424
   * - ss, 125 °C
     - 0.378
     - 0.495
   * - tt, −40 °C
     - 0.347
     - 0.477
   * - tt, 125 °C
     - 0.438
     - 0.571
   * - ff, −40 °C
     - 0.397
     - 0.546
   * - ff, 125 °C
     - 0.526
     - 0.681

- pd_current lies between 0.308 and 0.681 µA, the most at ff, 125 °C, 3.6 V, within 0.005 µA of the first slice at every point, against the limit of 1.0 µA. Before the bench started the SR latches at rest, it read 3,797 µA at ff, −40 °C, 3.0 V.
- tap_dnl. Every step lies within ±0.000204 LSB at all 12 points, as with the first slice.
- offset16 is −0.092 mV at tt, 27 °C, 3.3 V, −0.092 mV at ss, 125 °C, 3.0 V and +0.283 mV at tt, −40 °C, 3.0 V, where the first slice read 3.8 to 4.8 mV low. The other points are not run yet.
- pd_mode. bad_codes is 0 at tt, −40 °C, 3.6 V and ss, 125 °C, 3.0 V, from ``signoff sim signoff/converter.toml pdmode --schematic --corner C --at temp=T --at vdd=V``, commit eafc000, with the step held to 2 ns. At 12.5 ns the run at tt, −40 °C, 3.6 V lost the solution at 8.04 µs ("Whole converter", section Solver and lost solutions). The other ten points are not run.
- The power-on of the whole converter is not run on the switched slice.

Faults
~~~~~~

Each fault is a patch of flash5/control.spice in tests/faults/, whose first lines say that it is a deliberate test bug. Both name pd_mode_tt/schematic, our row of the pdmode bench at tt alone.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - pd_mode_tt on the faulted copy
   * - wake_counter_held
     - the counter's clear is held asserted, so FORCEB never lifts after PD falls
     - 4 codes, every code after a wake-up edge reads the safe state
   * - flag_force_removed
     - RN of the BYPASS and RATIO23 registers goes to VDD, so only CODE is forced
     - 26 codes, the flags keep or take the code's levels in power-down and through the wake-up count

The two faulted runs are from ``make converter-faults``. The same command then started the clean copy's run, which covered the whole spec of signoff/converter.toml with the ramp and speed benches at their 12 points, several core-hours, and it was stopped. In its place ``signoff sim signoff/converter.toml pdmode --schematic --corner tt --at temp=27 --at vdd=3.3`` gave bad_codes 0 at the row's point, so the row passes without either fault.

Checks
------

Each check ran once, outside CI, on the runs named.

Power-down current
~~~~~~~~~~~~~~~~~~

flash5/pdown_check.py takes the folder of a pdown run, here ff, 125 °C, 3.6 V. It flattens the netlist that signoff gave the run, simulates the converter with PD high and CLK running for 2.2 µs and reads every node in the low phase of CLK, because the operating point with PD high holds a latch between the rails and draws 6.8 mA. It counts the devices with less than 0.25 V of gate drive and more than half of VDD across them, by size, and simulates one device of each size off with VDD across it. The detector and the bias cell are simulated as separate instances and their devices are left out of the count.

.. list-table:: Devices off with VDD across them, ff, 125 °C, 3.6 V
   :header-rows: 1

   * - Device
     - Count
     - Off current each
     - Leakage
   * - nfet 1 × 0.8 µm
     - 446
     - 119.5 pA
     - 53.3 nA
   * - nfet 2 × 0.8 µm
     - 188
     - 170.5 pA
     - 32.1 nA
   * - pfet 2 × 0.8 µm
     - 428
     - 6.2 pA
     - 2.6 nA
   * - pfet 8 × 4 µm
     - 62
     - 3.9 pA
     - 0.2 nA
   * - pfet 2 × 2 µm and 4 × 0.8 µm
     - 35
     - 4.1 and 8.1 pA
     - 0.2 nA

The 1,159 devices leak 88.4 nA, the detector draws 0.393 µA and the bias cell nothing measurable, 0.481 µA in all. The whole converter draws 0.473 µA in the low phase of CLK, so the one-device decks account for the still current within 2 %. The bench's figure, 0.681 µA, lies 1.41 times above the sum, inside the factor of 2 that the check allows, and the rest, 0.208 µA, is the switching at the CLK pin. In power-down the pin inverter's output and the set input of the PD latch toggle each period, and they carry about 40 fF of gate (NAND2 and NOR2 inputs of 3.2 and 4.0 µm² at 2.98 fF/µm²) plus their diffusion, where 0.208 µA at 3.6 V and 1 MHz is 58 fF.

The widest device that is off, the 8 × 4 µm tail pfet at 3.9 pA, does not account for the figure: times its own count it gives 0.24 nA, and times all 1,159 off devices 4.6 nA. The narrow nfets leak 30 to 45 times more each, and the detector draws most of the current.

Trip against the slice
~~~~~~~~~~~~~~~~~~~~~~

The slice's own offset bench, run at tap 16 with mismatch off (``signoff sim signoff/flash5.toml offset --schematic --samples 0 --at tap=16`` at each point), gives the intrinsic offset to its resolution of ±0.1 mV. offset16 in place is the trip bench's figure, from commit 6247157 for the switched slice.

.. list-table::
   :header-rows: 1

   * - Point
     - offset16 in place, first slice
     - offset16 in place, switched slice
     - Switched slice alone at tap 16
   * - tt, 27 °C, 3.3 V
     - −4.84 mV
     - −0.09 mV
     - +0.29 mV
   * - tt, −40 °C, 3.0 V
     - −4.09 mV
     - +0.28 mV
     - +0.10 mV
   * - ss, 125 °C, 3.0 V
     - −4.32 mV
     - −0.09 mV
     - −0.10 mV

With the first slice the two differed by 4.0 to 4.9 mV. A probe of the trip run at ss, 125 °C, 3.0 V, not kept in the project, read VDIV 2.3 mV above the divider's DC value and tap 16 0.42 mV below its own, 3 ns before each of five decisions, the kick of the latches on VDIV. With the switched slice they differ by 0.39, 0.19 and 0.01 mV, within the 0.5 mV that the comparison allows at all three points, and within the ±0.1 mV resolution of the slice bench and the 0.375 mV bracket of the trip bench.

Step control
~~~~~~~~~~~~

- pdmode at tt, −40 °C, 3.6 V with a maximum step of 50 ns instead of 12.5 ns read the same outputs, bad_codes 0, in 87 % of the time.
- pdown at ff, 125 °C, 3.6 V gave 0.68110 µA with steps of up to 100 ns over 1 to 3 µs, 0.68082 µA with 100 ns over 1 to 5 µs, and 0.68125 µA with 10 ns over 2 to 6 µs.
- The trip bench takes the ramp's step of 50 ns and was not run with a smaller one.

Tests
~~~~~

- tests/test_pdmode.py: the schedule has a rising and a falling PD edge at each phase, the wake-up edge is the seventh falling edge after PD falls, and the committed deck is the generated one. A converter that does what the interface asks counts 0. A stuck wake-up counter counts every code after the wake-up edges, 4, a flag that disagrees with CODE counts, flags without their force in power-down count, a wake-up one edge short counts once an event, and an output between the rails counts. A wrong code just inside the register and force delays is not judged and one just past them counts. Empty, short, garbled, NaN, truncated and reversed samples fail, as does a missing file.
- tests/test_taps.py: a step 1.11 LSB wide reads +0.11 and fails the row and one 1.09 LSB wide passes, and 0.89 and 0.91 LSB likewise. Unequal neighbours in both orders read their own DNL. Garbled, repeated, extra, missing and NaN steps, a log without steps, a span that is not positive and a missing log fail.
- tests/test_trip.py runs benches/trip.sp in ngspice against a flash5 of ideal elements whose comparator 16 trips at a set offset. Offsets of ±3, 0.05 and ±11.9 mV are found within 0.19 mV, half the last bracket, and ±30 and ±59 mV within 0.094 mV after widening. ±61 mV, past the widest bracket, a missing decision node and VBP 0.59 V below VDD at the first edge give no figure and a non-zero exit, and VBP 0.61 V below VDD passes.
- tests/test_pdown_check.py: gate drive and drain voltage just inside and just past their limits, drain and source in both orders, counts by size, the detector and bias cell left out, a missing node, the factor of 2 just inside and just past at both ends, and a short state file.

Cost
----

The run times below are wall times of single runs while 6 to 11 runs shared the 8 cores of the machine, so one core with nothing beside it is somewhat faster. Each run holds about 1.8 GB.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time a run
     - Runs
     - Where
   * - pdown
     - 27 to 61 s
     - 12
     - CI
   * - taps
     - 22 to 58 s
     - 12
     - CI
   * - trip
     - 162 to 226 s
     - 12
     - CI
   * - pdmode
     - 882 to 1,218 s
     - 12, and 3 for the faults
     - outside CI
   * - converter_power_on, 1 µs ramp
     - 366 to 498 s
     - 3
     - outside CI
   * - converter_power_on, last 30 µs of the 1 ms ramp
     - 757 to 858 s
     - 3
     - outside CI

The table gives the runs with KLU. On the default solver, in the CI run of commit 51d6750 on 2 cores, a pdown run took 74 to 167 s and a taps run 48 to 140 s, the longest at ff, 125 °C, 3.0 V, where the operating point needed gmin stepping. A trip run took 508 s on one core with three runs beside it, against 305 s with KLU, and 690 to 740 s beside five to eight runs. ``minutes`` is 8 for pdown, 10 for taps, 36 for trip, 160 for pdmode and 75 for the power-on ("Whole converter", section Cost).

A pdmode run spends about 24 of its 30.5 µs converting, at 35 to 50 s of one core a period in that company. Its time points, 8,660 in the run at tt, −40 °C, 3.6 V, come from ngspice's error control around the clock edges rather than from the maximum step, which is why 50 ns instead of 12.5 ns saved only 13 %. The trip bench's last halvings cost the most, because comparator 16 then resolves an input below 1 mV and the latch regenerates slowly.

.. list-table:: signoff/flash5.toml whole, with these benches
   :header-rows: 1

   * - Run
     - spec checks
     - Whole run
   * - CI of commit 4f950d9 on a clean clone, 2 cores under ``taskset -c 0,1``
     - 3,333 s
     - 3,901 s for .ci/run, of which ``make test`` 336 s
   * - ``signoff run signoff/flash5.toml`` on 8 cores, trip deck of commit b5c1c7c
     - 1,525 s
     - 1,526 s

On 2 cores CI took 65 minutes, above the 60 that CI may take. Of the spec checks' 3,333 s the trip bench took 1,166 s, pdown and taps 567 s, and the 1 ms ramp of the reduced deck started 2.5 minutes into the power-on bench and ran last, alone on one core, for 1,044 s. The commits after 4f950d9 average pdown over two periods instead of four, start the trip bench's clock 1.5 µs sooner and put the 1 ms ramp first among the power-on rows, which together should take about 7 minutes off. On 8 cores the ramp sets the time, and the trip deck of b5c1c7c, which started from an operating point with PD low, differs from the final one by about 30 s a run off that path.

The whole-converter benches cost 2 to 3 times the targets of "cabrel and the flash5 supply-sense converter" (section Simulation and CI), and the encoder's ripple chains set much of that ("Whole converter", section Cost).

Open items
----------

- trip, pdmode and the whole-converter power-on run outside CI, so offset16 and pd_mode stay in signoff/pending although they are met at every point run, and the two power-down faults are entries of signoff/converter.toml rather than signoff/flash5.toml.
- On the switched slice offset16 is run at three points, pd_mode at two and the power-on at none.
- ``make converter-faults`` starts a clean run of the whole converter spec, ramp and speed included, before it judges the faults. It was stopped here, and the faults' verdicts rest on the two faulted runs and a separate clean run at tt.
- The widest off device alone does not account for pd_current. The count by size does.
- The VDD ramp with PD high is not run on the whole converter.
- No PD edge falls within 5 ns of a rising edge of CLK, where the pin latch closes, and mismatch is not simulated in any of these benches.
- The trip bench's step of 50 ns was not checked against a smaller one.
- The bias cell has a state of no current at DC, which the operating point with PD low found at ss, 125 °C, 3.0 V. Its start-up leg acts when the bias starts from zero, which the row bias_startup holds on both VDD ramps, and nothing here tries a disturbance that could stop a running bias.
- flash5 is not laid out, so every row here holds the schematic only.
