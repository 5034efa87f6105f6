Whole converter
===============

flash5/flash5.spice is the top level of flash5. It joins cabrel's divider and ladder at the converter's sizes, 31 comparator slices, the Gray encoder, the output registers, the control logic with the power-on reset and the bias cell. Its ports are those of "flash5 interface", with CODE[4:0] written CODE0 to CODE4. The schematic holds no ideal element. The references, VIN and the clock are sources of the benches.

.. list-table:: Parts of the top level
   :header-rows: 1

   * - Instance
     - Subcircuit
     - Nets
     - Transistors
   * - Xdivider
     - divider_a4_b1_w2p85_l139p635
     - VIN to VDIV to VSS, 4 : 1
     - 0 (7 res_xhigh_po)
   * - Xladder
     - ladder_w2p85_l5p7_s32
     - VREFN to VREFP, taps TAP1 to TAP31
     - 0 (34 res_xhigh_po)
   * - Xcomparator1 to Xcomparator31
     - comparator
     - INP on VDIV, INN on TAPk, Q on Tk, clocked by CLKB, TRK and TRKB
     - 43 each, 1,333 in all
   * - Xencoder
     - encoder
     - T1 to T31 in, D0 to D4, BYPASSD and RATIO23D out
     - 750
   * - Xoutputs
     - outputs
     - the seven registers, clocked by CK, forced by FORCEB
     - 196
   * - Xcontrol
     - control
     - CLK, PD and VREFP in, CLKB, TRK, TRKB, CK, BIASPD, FORCEB and POR out
     - 276
   * - Xbias
     - bias
     - BIASPD in, VBP and VBC out
     - 49

In all the converter has 2,604 transistors, 109 res_xhigh_po resistors and 44 MIM capacitors, the 13 units of the power-on reset and a tail capacitor in each slice. The comparator slice gained eight transistors and the capacitor, and the control logic 31 transistors and a resistor, for the input switches that keep the latches' kick off VDIV ("Comparator slice", section Kick). The Gray encoder ("Encoder") then took the converter from 3,652 transistors to 2,604. Before that change ngspice solved 18,709 equations for 3,373 transistors, about five a transistor, because the kit's device models add inner nodes (their body resistor network among them). One ngspice process holds about 1.8 GB.

Ramp bench
----------

The ramp bench finds every transition of the 32 codes to 1/32 LSB, at 1 MS/s, in one ngspice session. benches/ramp.sp holds the stimulus: VDD, the references at 1.1 V and 0.3 V, CLK at 1 MHz, PD high for the first 0.2 µs so that the operating point starts in the safe state, and VIN as a DC source. benches/ramp_search.py runs the session through a pipe. It stops the transient between conversions, sets VIN and reads the outputs, and it chooses every VIN from the codes already read. benches/post/ramp.py turns its log into figures.

Conversion slots
~~~~~~~~~~~~~~~~

The seventh falling edge after PD falls registers the first real code (N = 7), so the search starts one period later, on the eighth rising edge, and a wake-up that needs one edge more shows as wrong codes. Each slot takes one clock period.

.. list-table:: One slot
   :header-rows: 1

   * - Time
     - Action
   * - 30 ns after the rising edge before the slot's edge
     - VIN steps to the slot's value, so VDIV settles for one period through the real divider
   * - 2 ns before the slot's rising edge
     - the differential output of all 31 preamps is read
   * - 2 ns before the next rising edge
     - CODE and both flags are read, registered on the falling edge after the slot's edge

A slot's code is therefore known only when the VIN of the slot after it is already set. The search runs independent tasks side by side, so that each slot serves a task that is not waiting for a code, and fills a slot with a repeat of the last VIN only where every task waits.

Search
~~~~~~

#. A density pass converts the centre of every code, 32 conversions. It finds missing codes, brackets every transition and reads each preamp near its tap.
#. Transitions 8 and 12 are found by bisection from their brackets, five conversions each, side by side.
#. For every comparator the preamp's zero crossing is interpolated between the two code centres around it. The mean gap between the bisected transitions 8 and 12 and their crossings holds the latch offset and the kick, which the preamp reading leaves out, so every other crossing is shifted by it.
#. A pair of conversions 1/64 LSB either side of each shifted estimate confirms transition k when the lower reads a code below k and the upper at least k.
#. On a miss the pair steps by 1/32 LSB the way both codes point, and only then is the rest bisected, from the closest conversions on either side.

Every transition that the log reports stands on two logged conversions at most 1/32 LSB apart, and benches/post/ramp.py checks that again before it prints anything. A run that reaches 200 conversions fails with no figure. A converter whose trips all sit 0.5 mV above their preamp crossings takes 103 conversions in tests/test_ramp.py, and one with trips spread ±3 mV to ±4 mV from the crossings takes 132.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - inl_lsb
     - one a transition, against the line through transitions 1 and 31, in units of their mean step
   * - dnl_lsb
     - one a code from 1 to 30, its width in the same units less 1. Transitions out of order give a width below zero, so a non-monotonic code shows as a DNL below −1.
   * - missing_codes
     - codes 0 to 31 that no conversion of the run produced
   * - code_errors
     - conversions whose code is not the number of found transitions below their VIN, such as a code 21 between transitions 7 and 8; our row code_errors holds it at 0 at the 12 points. The log's comment lines name each one.
   * - idd_ua
     - mean VDD current from the first slot to the last read. The divider runs from VIN and is not in it.
   * - bypass_trip_mv, ratio_trip_mv
     - transitions 8 and 12 less 2.5 V and 3.0 V

Speed bench
-----------

benches/speed.sp converts the pattern of codes 1, 30, 8, 23, 12, 3, 27 and 16, each at the centre of its code, at 1.0, 1.5, 2.0 and 3.0 MS/s in one transient after the wake-up count. The clock is a PWL source whose period changes between the rates. VIN steps 20 ns after a rising edge, so VDIV settles for one period of the rate, and each registered code is read 2 ns before the following rising edge. VIN sits at the centre of code 16 through the wake-up, so every rate starts from the same step, 16 to 1. benches/post/speed.py writes the deck and reads the run. A rate is right when every code and both flags of its eight conversions are right, and rate_msps is the highest rate up to which every tried rate is right.

Solver and lost solutions
-------------------------

Every whole-converter deck runs on ngspice's default solver, Sparse 1.3. The decks first took KLU, which ran the bank about 1.8 times faster, but a review staircase at tt, −40 °C, 3.6 V showed KLU losing the solution without a word: VDIV left ±3 V for 11 µs and reached −212 V, and every code after it was wrong. The figures made with KLU are run again below, and where they are quoted they say so.

A lost solution can look like a working converter with wrong codes, so every whole-converter bench fails a run in which VDIV, a tap or VDD leaves −3 V to VDD + 3 V at any saved time point. No state of the converter reaches that window, and no bench drives VDD past its setting by 3 V. benches/post/guard.py judges the saved samples and names the first net and time outside the window.

.. list-table:: Where each bench applies the guard
   :header-rows: 1

   * - Bench
     - How
   * - pdown, trip
     - the deck writes guard.txt, and benches/post/guard.py is the post script
   * - taps
     - the deck echoes VDIV, every tap and VDD at the operating point, and benches/post/taps.py judges them
   * - speed, pdmode, converter_power_on
     - the deck writes guard.txt, and the post script judges it before its own figure
   * - kickback
     - both of its runs are judged, from the files it reads for its figures
   * - ramp
     - the driver reads the extremes of every guarded net after each conversion, stops the search at the first conversion that shows a lost solution, and then names the net and time from guard.txt

The default solver loses the solution too, and the guard has stopped every lost run so far. The mechanism lies in the kit's res_xhigh_po model: the body's resistance falls with the voltage across it, as 1.1228 − 0.1228 √(1 + (1.304 |V| / L)²) with L the body's length in µm, and it reaches zero near 39 V across a 5.7 µm segment of the ladder, or 2.2 kV across a 317 µm load. A Newton iterate that overshoots past that point finds a second, false solution there, with a tap tens of volts off. With the switched slice the runs below lost it on the trapezoidal rule at a 12.5 ns step:

- the bank bench at tt, −40 °C, 3.6 V, tap 31, 43 ns after it began, from an operating point that balanced every slice's SR latch half-way (T and TB near 1.47 V). A deck of the same point from that operating point, run to 0.7 µs, lost it again, and the same deck with ``.ic`` starting each SR latch at T = 0 ran through, with and without a ``reset`` before it. Every whole-converter deck with a transient from such an operating point now starts the SR latches so, and tests/test_flash5.py holds them to it. The power-on bench starts from VDD = 0, and the taps bench reads the operating point alone.
- the ramp at tt, −40 °C, 3.6 V, with the SR latches started at rest, at 2.05 µs in the wake-up, tap 1 at −60 V. Its deck run straight to 2.2 µs lost it again (tap 1 at 572 V), and ran through with Gear integration at 12.5 ns or with the trapezoidal rule at 2 ns. benches/ramp.sp and the staircase of flash5/ramp_check.py now integrate with Gear.
- the ramp at ss, 125 °C, 3.0 V, from the balanced operating point, at 25.56 µs, 60 ns after the rising edge of its 26th conversion, tap 1 at −76 V, before the change to Gear.
- the pdmode bench at tt, −40 °C, 3.6 V, which already integrated with Gear at a 12.5 ns step, at 8.04 µs, tap 1 at 166 V. Its deck run straight to 8.2 µs lost it again, and ran through at a 2 ns step or with ``.option reltol=1e-4``. benches/pdmode.sp now steps at most 2 ns.
- the speed bench at ss, 125 °C, 3.0 V on the trapezoidal rule stopped at 17.88 µs with too small a step, and ran through with Gear.

Gear and a smaller step are remedies found at one point each, not a proof, and the guard stays the check on every run.

Kickback bench
--------------

benches/kickback.sp runs the whole flash5 twice with the same VIN waveform. The first run converts. The second holds CLK low, so the latches stay in reset and the converter only loads VDIV and the taps as it does between decisions. benches/post/kickback.py takes VDIV and every tap of the converting run less the same net of the quiet run. The divider's own settling after each step of VIN is in both runs and drops out, which a difference against DC would count as kick (finding V2 of the design review). benches/post/kickback.py also writes the deck (``--deck``), and a test fails while the committed deck differs.

The clock runs as in the ramp bench, with rising edges at 0.5 µs plus whole microseconds and 5 ns edges. PD falls at 0.21 µs. From the seventh rising edge on, VIN steps 30 ns after each rising edge through the pattern 0, 31, 0, 31, 8, 8, 8, 8, 0, 12, 12, 12, 12, 31, 8, 12, each at the centre of its code, so the code swings across the whole range and rests on the two codes of the flags. The first of the 16 decisions falls on the eighth rising edge, after the seventh falling edge has ended the wake-up count, and the run ends one period after the last, at 23.5 µs.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Definition
     - Row
   * - kickback_mv
     - one a net, VDIV and taps 1 to 31: the largest magnitude of the difference from the end of the wake-up count to the end of the run
     - the locked stretch row kickback, at most 2 mV, at the three corners
   * - kick_decision_mv
     - one a deciding edge: the difference 2 ns before the edge, of the net whose difference is largest there, with its sign
     - our row kick_decision, within ±1 mV at the 12 points

The post script also prints, as comments, where each net's largest difference fell and which net set each decision. The quiet run steps at most 10 ns and is read between its time points through a parabola on three points that no VIN step falls between. A straight line would miss a 775 mV settling step of the divider by 0.4 mV at that step, and the parabola misses it by less than 0.1 mV, which tests/test_kickback.py checks. The post script fails on a missing net or run, a line it cannot read, a converting run without the pattern's deciding edges, a quiet run in which CLK rises, a run that ends early and a lost solution in either run.

Where the benches run
---------------------

The ramp and speed benches are in signoff/converter.toml, which includes signoff/flash5.toml and adds them, with the kickback bench and our row kick_decision, and the trip, power-down mode and power-on benches of "Power-down, taps and trip benches". ``make converter`` runs them at the 12 points of their rows with ``signoff sim``. CI runs signoff/flash5.toml, which holds the flash5 cell but none of these benches, so the locked rows inl, dnl, missing_codes, supply_current, bypass_trip, ratio_trip and rate fail there and stay in signoff/pending with the figures below. The cost section gives the reason.

Results on the schematic with KLU
---------------------------------

These figures were made with KLU, which the whole-converter decks took until KLU was seen to lose the solution without a word (section Solver and lost solutions). They stand until the same runs are made on the default solver, and section Results on the default solver gives those made so far. The runs used ``signoff sim signoff/converter.toml`` as ``make converter`` does: commit 728148d for the ramp at −40 °C and the speed runs with a step of 50 ns, 0adbce8 for the ramp at 125 °C, whose search steps outward where no conversion brackets a transition (a case that the −40 °C runs did not reach), and aa86676 for the speed runs with a step of 12.5 ns. Runs that the kernel killed for memory ran again one at a time. Worst values of each point:

.. list-table:: Ramp, worst figures of each point
   :header-rows: 1

   * - Point
     - INL (LSB)
     - DNL (LSB)
     - Missing codes
     - idd_ua (µA)
     - bypass_trip_mv
     - ratio_trip_mv
     - Conversions
   * - tt, −40 °C, 3.0 V
     - −0.321 at transition 16
     - −0.072 to +0.071
     - 0
     - 57.3
     - −13.7
     - −17.6
     - 176
   * - tt, −40 °C, 3.6 V
     - −0.539 at transition 16
     - −0.123 to +0.196
     - 0
     - 67.5
     - −17.6
     - −25.4
     - 173
   * - tt, 125 °C, 3.0 V
     - stopped for time after 31 conversions
     -
     -
     -
     -
     -
     -
   * - tt, 125 °C, 3.6 V
     - stopped for time after 31 conversions
     -
     -
     -
     -
     -
     -
   * - ss, −40 °C, 3.0 V
     - −0.337 at transition 10
     - −0.087 to +0.146
     - 0
     - 52.3
     - −21.5
     - −25.4
     - 176
   * - ss, −40 °C, 3.6 V
     - −0.520 at transition 12
     - −0.128 to +0.163
     - 0
     - 61.9
     - −29.3
     - −37.1
     - 169
   * - ss, 125 °C, 3.0 V
     - no progress past conversion 33 in 25 minutes
     -
     -
     -
     -
     -
     -
   * - ss, 125 °C, 3.6 V
     - failed at the limit of 200 conversions, 28 transitions found
     -
     -
     -
     -
     -
     -
   * - ff, −40 °C, 3.0 V
     - −0.331 at transition 12
     - −0.061 to +0.064
     - 0
     - 62.9
     - −5.9
     - −13.7
     - 177
   * - ff, −40 °C, 3.6 V
     - −0.569 at transition 13
     - −0.134 to +0.159
     - 0
     - 73.5
     - −9.8
     - −17.6
     - 173
   * - ff, 125 °C, 3.0 V
     - stopped for time after 24 conversions
     -
     -
     -
     -
     -
     -
   * - ff, 125 °C, 3.6 V
     - −0.531 at transition 20
     - −0.256 to +0.174
     - 0
     - 99.0
     - −21.5
     - −21.5
     - 197

.. list-table:: Speed, rate_msps of each point
   :header-rows: 1

   * - Point
     - Step 50 ns
     - Step 12.5 ns
     - Wrong at 1.0 MS/s, step 12.5 ns
   * - tt, −40 °C, 3.0 V
     - 1.0
     - 1.0
     - none
   * - tt, −40 °C, 3.6 V
     - 1.0
     - 1.0
     - none
   * - tt, 125 °C, 3.0 V
     - 1.0
     - 1.0
     - none
   * - tt, 125 °C, 3.6 V
     - 1.0
     - 1.0
     - none
   * - ss, −40 °C, 3.0 V
     - 1.0
     - 1.0
     - none
   * - ss, −40 °C, 3.6 V
     - 1.0
     - 1.0
     - none
   * - ss, 125 °C, 3.0 V
     - 0.0
     - 0.0
     - code 1 read as 2
   * - ss, 125 °C, 3.6 V
     - 1.0
     - 0.0
     - code 1 read as 2
   * - ff, −40 °C, 3.0 V
     - 1.5
     - 1.5
     - none
   * - ff, −40 °C, 3.6 V
     - 0.0
     - 1.0
     - none
   * - ff, 125 °C, 3.0 V
     - 1.0
     - 1.0
     - none
   * - ff, 125 °C, 3.6 V
     - 1.0
     - 1.0
     - none

The supply current, the trips and the codes are within their rows at every point that finished. INL is not, and with a step of 12.5 ns rate_msps is 0 at ss, 125 °C, at both supplies, where code 1 reads 2. At −40 °C the transitions bow against the endpoint line: transition 1 lies 33 to 57 mV late at VIN, transition 16 lies 15 to 37 mV early, and transition 31 lies 7 to 39 mV late, so the middle of the range reads up to 0.57 LSB low. At ff, 125 °C, 3.6 V INL is −0.53 LSB, and ten pairs of conversions read a lower code at a higher VIN, because a transition moves with the codes converted before it. The search needed 197 conversions there, and at ss, 125 °C, 3.6 V it reached the limit of 200 and gave no figure.

Results with the Gray encoder
-----------------------------

The ramp ran as ``signoff sim signoff/converter.toml ramp --schematic -j 4 --at temp=-40,125 --at vdd=3.0,3.6``, the command that ``make converter`` runs for it, and the speed bench as the same command with ``-j 2`` and ``--corner`` tt, ss and ff in turn. They ran from a clean clone of commit 59da409, with six to eight runs sharing the 8 cores. We stopped the ramp invocation after 3 hours 21 minutes, with the four ramps at ff at 7 to 37 slots, so they and the ramp at tt, −40 °C, 3.0 V have no figure. The ramp, pdmode, trip, kickback, bank and power-on benches were not run again for this change.

.. list-table:: Ramp, with the Gray encoder
   :header-rows: 1

   * - Point
     - Conversions
     - INL (LSB)
     - DNL (LSB)
     - idd_ua
     - Trips (mV)
     - code_errors
   * - tt, 125 °C, 3.0 V
     - 111
     - 0 to +0.035
     - −0.009 to +0.035
     - 67.75
     - −1.95, −1.95
     - 2
   * - tt, 125 °C, 3.6 V
     - 111
     - 0 to +0.036
     - −0.010 to +0.036
     - 74.83
     - −1.95, −1.95
     - 2
   * - ss, −40 °C, 3.0 V
     - 111
     - 0 to +0.033
     - −0.004 to +0.030
     - 41.46
     - −1.95, −1.95
     - 1
   * - ss, 125 °C, 3.0 V
     - 103
     - −0.012 to +0.017
     - −0.027 to +0.028
     - 60.75
     - −1.95, −1.95
     - 0
   * - ss, −40 °C, 3.6 V
     - 102
     - 0 to +0.009
     - −0.003 to +0.003
     - 47.75
     - −1.95, −1.95
     - 0
   * - ss, 125 °C, 3.6 V
     - 102
     - −0.016 to +0.006
     - −0.012 to +0.006
     - 67.53
     - −1.95, −1.95
     - 0

These six are the first ramps to finish on the switched slice. At each of them missing_codes is 0, and inl, dnl, supply_current, bypass_trip and ratio_trip are met. At each the 31 transitions lie 5.6 mV below to 0.8 mV above the ideal VIN. Our row code_errors misses at three of the points, each time near transition 1. At tt, 125 °C, 3.0 V the search read code 1 at VIN 1.619022 V and code 0 at 1.619152 V, 0.13 mV higher, so the code there depends on the conversions before it by more than the 1/32 LSB of the search. At ss, −40 °C, 3.0 V the same holds at 1.617593 V.

- tt, −40 °C, 3.6 V lost the solution at 114.52 µs, tap 1 at −33.65 V, after 107 logged conversions. Before it, all 33 code centres read right and 28 transitions lay 6.2 to 1.3 mV below the ideal VIN. The one-hot encoder lost it at 100.53 µs at this point.
- tt, −40 °C, 3.0 V read conversions 6 to 8, at the centres of codes 6 to 8, as CODE 31 with both flags low, and then made no progress from 17.50 µs to the next stop at 17.53 µs for 31 minutes, when we stopped it. The one-hot encoder, from commit 1cfc9b6 at the same point, read the same three conversions as 31 and ran on past 17.53 µs. A deck of the same VIN sequence run in one transient, VIN stepping in 1 ns where the search alters a DC source, read codes 0 to 8 right to 17.4 µs with FORCEB high throughout, so neither the 31s nor the stall are explained yet. They are not a lost solution that the guard sees, since VDIV, the taps and VDD stayed inside their window.

.. list-table:: Speed, rate_msps, with the Gray encoder
   :header-rows: 1

   * - Corner
     - −40 °C, 3.0 V
     - −40 °C, 3.6 V
     - 125 °C, 3.0 V
     - 125 °C, 3.6 V
   * - tt
     - 1.5
     - 1.5
     - 1
     - 1
   * - ss
     - 1
     - 1
     - 1
     - 1
   * - ff
     - 1.5
     - 1.5
     - 1.5
     - none

The rate row, at least 1 MS/s, holds at 11 of the 12 points on the schematic. With the extracted view of the input pair in every slice it fails at ss, 125 °C, 3.0 V, where full-scale steps made 20 ns after the edge read code 31 as 30 and code 30 as 29. The extracted pair adds about 17 fF at VDIV in each slice, 6.4 fF of it to the tap and 9 fF to the common source and n-well, and this slows the divider's settling. That run, like the bullets below, is a copy of the speed bench with the codes 0, 31, 1, 30 and 0, with their 100 Ω and 1 pF and with 50 Ω in series with CLK, and it takes the pair's netlist that ``signoff run signoff/cabrel.toml`` extracts. flash5's netlist is the same at commit 24f20cb as at 59da409. The speed bench, run again at ss, 125 °C, 3.0 V from a clean clone of 24f20cb and pinned to one core, gave 1 again. Below, VDIV is read 1 ns before each decision.

- In the speed bench VDIV stood 8.3 mV above tap 30 and 9.4 mV above tap 27 after the steps from 1 to 30 and from 3 to 27, where it settles 12.5 mV above. A copy of the bench with 100 Ω in series with VIN, VREFP and VREFN and 1 pF on each output also gave 1, with 8.6 and 9.6 mV.
- The pattern holds no step to code 31. A copy of benches/post/speed.py with the codes 0, 31, 1 and 30 at 1.0 MS/s alone read every code right with VIN stepping 20 ns after the rising edge, VDIV 8.1 mV above tap 31 for code 31. It read them right also with the 100 Ω and 1 pF.
- With VIN stepping 150 ns after the edge the same copy read code 31 as 30, VDIV 3.6 mV above tap 31. At tt, 27 °C, 3.3 V it read every code right, VDIV 10.2 mV above tap 31. With the sources of the extracted run above and every laid-out part's extracted netlist, the pair and the leaf cells among them, codes 31 and 30 read one low there.
- At ff, 125 °C, 3.6 V, where the speed bench has no figure, the copy ran through with VIN stepping 20 ns and 150 ns after the edge, and both read code 0, after the step down from code 30, as 1. With the 20 ns step VDIV stood 20.5 mV above VIN / 5 at the falling edge, 109 mV below it 43 ns later, and came back to 12.5 mV above VIN / 5 at the decision, 0.2 mV under tap 1.

Where 1.5 MS/s fails, the codes read one off after the large steps of the pattern, from 1 to 30 and from 3 to 27, as at ss, 125 °C, 3.0 V with the one-hot encoder. At ff, 125 °C, 3.6 V ngspice stopped with too small a step at 1.52 µs, in the wake-up, at the clock source's branch, after 57 minutes, so that point has no figure.

Results with the switched slice
-------------------------------

The comparator slice now parts its latch from the preamp with switches
("Comparator slice", section Kick), and the figures of the sections below,
made with the first slice, no longer describe the converter. The runs made
so far with the switched slice are these, each ``signoff sim
signoff/converter.toml BENCH --schematic --corner C --at temp=T --at vdd=V``
from the commit named, with up to twelve runs sharing the 8 cores.

- Ramp at ss, 125 °C, 3.0 V, commit 0e0b82f, before TRK waited for the
  wake-up count, the trapezoidal rule at a 50 ns step. The centres of codes
  0 to 21 read 0 to 21, where the first slice read 1 and 2 for codes 0 and
  1, and then the guard stopped the run in conversion 23 at 29.56 µs, with
  tap 1 at 10.4 V: a lost solution.
- Ramp at tt, −40 °C, 3.6 V, the same commit and step. The guard stopped it
  at 1.04 µs with tap 1 at 22.4 V, as the switches first closed in the
  wake-up with 2.8 V between outa and the latch input. TRK now stays high
  for the first three periods of the wake-up count ("Control logic and
  power-on reset"), and the ramp, trip and staircase decks step at most
  12.5 ns.
- The same two ramps at 12.5 ns, commits b5755e8 and 6247157, lost the
  solution again, at 25.56 µs at ss, 125 °C, 3.0 V and at 2.05 µs at tt,
  −40 °C, 3.6 V (section Solver and lost solutions). The ramp now
  integrates with Gear. With Gear, from the deck of commit 1c84156, the
  ramp at ss, 125 °C, 3.0 V logged 75 conversions and then lost the
  solution at 82.56 µs, tap 1 at 20.3 V. In those
  conversions the centres of codes 0 to 31 read 0 to 31 with the right
  flags, and 16 transitions were confirmed to 1/32 LSB: 1 to 3 and 5 to 17.
  Their midpoints lie 0.91 to 2.73 mV below the ideal VIN (0.007 to 0.022
  LSB), where the first slice put them 14.7 to 25.1 mV early. Transition 8,
  the BYPASS trip, lies at −1.95 mV and transition 12, the RATIO23 trip, at
  −1.95 mV, each within ±1.95 mV. The ramp at tt, −40 °C, 3.6 V, from the same deck,
  logged 93 conversions and then lost the solution at 100.53 µs, tap 13 at
  6.7 V. The centres of codes 0 to 31 read 0 to 31 with the right flags,
  and transitions 1 to 26 lie 1.35 to 4.78 mV below the ideal VIN (at most
  0.038 LSB), both trips at −1.95 mV. Neither ramp gives a row figure, and
  the staircase, which starts from a finished ramp, is not run.
- pdmode at tt, −40 °C, 3.6 V and ss, 125 °C, 3.0 V, commit eafc000, with
  the step held to 2 ns: bad_codes is 0 at both, so pd_mode and pd_mode_tt
  are met there. Each run took 37 to 39 minutes beside three to five other
  runs.
- Speed at ss, 125 °C, 3.0 V, commit 6247157, trapezoidal rule: ngspice
  stopped with too small a step at 17.88 µs, so rate_msps has no figure.
  The speed deck now integrates with Gear as well. With Gear, from the deck
  of commit 1c84156, the run went through, and rate_msps is 1 at ss, 125 °C,
  3.0 V. Every code and flag at 1.0 MS/s is right. At 1.5 MS/s five of the
  eight codes, 30, 8, 23, 27 and 16, read one code off, and at 2.0 and
  3.0 MS/s the errors grow to 3 and 7 codes. The run took 62
  minutes beside six to nine other runs.
- Trip at tt, 27 °C, 3.3 V, ss, 125 °C, 3.0 V and tt, −40 °C, 3.0 V, commit
  6247157: offset16 is −0.09, −0.09 and +0.28 mV, within 0.39 mV of the
  slice's own offset bench at tap 16 ("Power-down, taps and trip benches").
  Each run took 701 to 781 s beside nine to eleven other runs.
- Bank bench at the 12 points, commits b5755e8 and 6247157 ("Comparator
  slice", section Kick on the bank bench): the largest kick −6.69 mV on VDIV
  at the reset edge at ff, 125 °C, 3.6 V, tap 1, three points at tap 1 and
  125 °C past ±5 mV, and at most 0.015 mV left at the decision.
- Kickback at tt, 27 °C, 3.3 V, commit 6247157, the bench's own 10 ns step.
  kickback_mv lies between 2.88 and 23.71 mV over VDIV and the 31 taps,
  where the first slice gave 946 mV, and kick_decision_mv between −1.70
  and +0.008 mV, with 15 of the 16 decisions within ±1 mV. Commit 0e0b82f,
  with TRKB ahead of TRK, gave 2.8 to 22.8 mV and −1.58 mV, so the drivers
  of equal depth do not move these figures. The largest kick comes as the
  switches close after the falling edge at 9.0 µs, and the decision outside
  ±1 mV is the one at 9.5 µs after it.

The kick that is left on the kickback bench comes from the switches closing
after a large step of VIN. The latch inputs still hold the sample of the
last decision, and after a step from code 31 to code 0 the preamp outputs
have moved by most of a volt, so the charge that the latch input shares with
outa moves outa, and with it VDIV, when TRK rises. It is largest after
full-scale steps, and the pattern of the kickback bench has four of them.
Equalising or resetting ina and inb before the switches close, or a smaller
latch input device beside a larger preamp gain, are the next candidates.
Neither is tried here, so kickback and kick_decision stay open with these
figures.

Results on the default solver
-----------------------------

The runs below used ``signoff sim signoff/converter.toml BENCH --schematic --corner C --at temp=T --at vdd=V``, one point a run, from a checkout of commit 2475445 whose ``minutes`` were raised for them (ramp 200, speed and pdmode 120, trip 90 and kickback 120), with five to eight runs sharing the 8 cores. The kickback bench at ss, 125 °C, 3.0 V and tt, 27 °C, 3.3 V ran in a CI run of commit 51d6750 on 2 cores and was stopped after 20 minutes, unfinished, when that run was stopped (section Cost). The other points of these benches are not run yet, because the ramp's 12 points alone take about 13 core-hours (section Cost). The points chosen are those where the runs with KLU stalled or failed, and those where the kick was largest.

.. list-table::
   :header-rows: 1

   * - Bench and point
     - Default solver
     - KLU
   * - ramp, ss, 125 °C, 3.0 V
     - stalled in conversion 141 and stopped, no figure (section Stalls); the 17 transitions found lie 14.7 to 25.1 mV early, and the centres of codes 0 and 1 read 1 and 2
     - no progress past conversion 33 in 25 minutes
   * - ramp, ff, 125 °C, 3.6 V
     - stalled in conversion 150 and stopped, no figure (section Stalls); the 17 transitions found, 2 and 8 to 23, lie from +4.5 mV (transition 2) to −29.0 mV (transition 20), transitions 8 and 12 both −21.5 mV, and the centre of code 1 reads 0
     - INL −0.531 LSB at transition 20, DNL −0.256 to +0.174 LSB, no missing code, idd_ua 99.0 µA, trips −21.5 mV and −21.5 mV, 197 conversions
   * - speed, ss, 125 °C, 3.0 V
     - rate_msps 0, code 1 read as 2 at 1.0 MS/s
     - rate_msps 0, code 1 read as 2
   * - trip, tt, −40 °C, 3.0 V
     - offset16 −3.845 mV
     - −3.845 mV
   * - trip, ss, −40 °C, 3.6 V
     - offset16 −7.222 mV
     - −7.22 mV
   * - kickback, tt, 27 °C, 3.3 V
     - largest excursion 946 mV (tap 19), VDIV −897 mV at a reset edge; at the decisions −0.28 to +3.02 mV, 10 of 16 outside ±1 mV
     - not run
   * - kickback, ss, 125 °C, 3.0 V
     - not finished
     - not run
   * - kickback, ff, −40 °C, 3.6 V
     - not run
     - not run
   * - kickback, ss, −40 °C, 3.0 V
     - largest excursion 825 mV (tap 19), VDIV −791 mV at a reset edge; at the decisions −0.55 to +3.17 mV, 13 of 16 outside ±1 mV
     - not run

Where both solvers ran, they agree: the trips to the last digit, and the speed run in the same wrong code. The kick is the cause of the figures that fail, as the next section shows, and not the solver.

Kick on VDIV
~~~~~~~~~~~~

VDIV comes from the divider through about 80 kΩ and feeds the inputs of all 31 slices, so the kick of the latches on the preamp outputs reaches it through the pairs' gate capacitance and is not absorbed as it is at the ladder taps. A probe deck, not kept in the project, ran the converter for 30 µs at tt, 125 °C, 3.0 V with VIN held at the centre of code 0 (1.5625 V) and read VDIV 2 ns before each rising edge: it settles within 3 µs of the first conversion to 0.3370 V, 24.5 mV above VIN / 5, and stays there. An operating point of the same converter with the clock stopped gives 0.3126 V, the divider's own ratio. The shift is therefore made by the conversions. It depends on VIN, because the share of slices that decide high changes the kick, and on the codes converted before, because VDIV recovers through the divider's time constant:

- In the density passes at 125 °C, which start at the bottom of the range after the wake-up, the preamp of comparator 2 crosses zero 26 to 33 mV below its tap, comparator 5 8 to 11 mV below and comparators 8 to 20 about 3 to 5 mV below. Comparator 1 crosses below the centre of code 0, so code 0 reads 1. Later in the same run at ff, 125 °C, 3.6 V, after conversions all over the range, the search found transition 1 34 mV late at VIN.
- At −40 °C the crossings lie 0 to 7 mV below their taps and grow with the tap, and the trips follow the bow above.

The slice's own offset bench drives INP from an ideal source, so it does not see this. The kickback bench measures it against a quiet run of the same VIN. In its run at tt, 27 °C, 3.3 V (``signoff sim signoff/flash5.toml kickback --schematic --corner tt --at temp=27 --at vdd=3.3``, the deck of commit 2475445), VDIV rises by 276 to 530 mV within 18 ns of each rising edge, the most while the code is 0, and falls by 879 to 897 mV within 8 ns of each falling edge. The taps follow, tap 19 by up to −946 mV and taps 1 and 31, next to the references, by −321 mV. 2 ns before each decision VDIV still stands −0.28 to +3.02 mV from the quiet run, +0.92 to +1.10 mV while the code rests on 8 and +1.59 to +1.63 mV while it rests on 12, and ten of the 16 decisions lie outside ±1 mV.

The fix belongs to the slice. None is tried here, so the kickback row and our row kick_decision stay open with these figures, and so do inl and rate.

Hand calculation of the kick
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The evaluate edge at tt, 27 °C, 3.3 V, worked link by link and checked against a probe of comparator 16 at the centre of code 16 (VIN 3.5625 V), not kept in the project, which saved its inner nodes over five periods.

.. list-table::
   :header-rows: 1

   * - Link
     - By hand
     - Probe
   * - The latch's tail rises from 1.48 V to 3.27 V and its inner nodes from 0 V to 3.24 V. Each 48 × 1 µm input device has 141 fF of gate over its channel (2.94 fF/µm² for the kit's 11.75 nm oxide). Taking Cgs from 94 fF in saturation to 70 fF in triode and Cgd from 9 fF of overlap to 70 fF, the gate receives about 277 fC, onto outa's own 156 fF (the device's 122 fF, the load's 22 fF and the pair's drain 12 fF).
     - outa rises 1.78 V
     - 1.34 V
   * - The pair keeps its current only with VSD above about 0.25 V, the margin that the slice's operating point row holds. outa was 1.365 V below the common source, so the common source must rise by the rest of outa's rise.
     - 1.78 − 1.115 = 0.67 V
     - 0.31 V
   * - VDIV reaches the 31 gates of INP, each with about 117 fF (two thirds of its 176 fF channel) to its common source, against 2 fF of overlap to the drain and 9 fF of divider a slice. VDIV follows the common sources by 117 / 128 = 0.91, less 6 % that the divider's 318 ns time constant takes back in 18 ns.
     - 0.86 × 0.67 = 0.58 V
     - 0.306 V
   * - The bench, VDIV against the quiet run at code 12, the nearest code in its pattern
     - 0.58 V
     - 0.333 V

The hand figure is 1.7 times the bench's, inside the factor of 2, and most of the excess is in the first link: outa rises less than the charge suggests because the pair's channel, nearly starved, also couples it to the common source. The reset throws the same charge the other way: by hand the inner nodes' fall of 3.24 V and the tail's of 3.27 V through 70 fF each take outa down by 2.9 V, and the probe shows 3.08 V, to −2.51 V. VDIV then falls by 0.89 V in the probe and by 0.88 V in the bench, which is why the reset kick is the larger.

Stalls
~~~~~~

Two runs with KLU stalled (finding V5 of the design review), and both ran again on the default solver, with the ramp at ff, 125 °C, 3.6 V beside them.

- The ramp at ss, 125 °C, 3.0 V, which made no progress past conversion 33 for 25 minutes with KLU, passed that point on the default solver and stalled later. It made 140 conversions in 2 hours 30 minutes beside four to seven other runs, and then made no progress for 14 minutes in the 30 ns after the rising edge at 146.5 µs. That conversion's VIN, 4.752789 V, put VDIV 0.56 mV above tap 26, where the bisection of transition 26 puts it on purpose. The latch of comparator 26 then regenerates from a few millivolts, and ngspice cuts its step again and again, the same place where the staircase with KLU stopped with "timestep too small" at a latch reset device. An interrupt of ngspice there showed VDIV, the taps and VDD inside the guard's window (VDIV between −1.00 V and 1.40 V over the whole run), so the solution was not lost. The run was stopped, so it gives no figure. Its 140 conversions hold 17 transitions confirmed to 1/32 LSB, 7 to 11 and 13 to 24, which lie 14.7 to 25.1 mV early at VIN (transition 8 −17.6 mV), and the centres of codes 0 and 1 read 1 and 2, as with KLU. The ramp at ff, 125 °C, 3.6 V, which finished with KLU in 197 conversions, stalled the same way on the default solver: after 149 conversions it made no progress for 18 minutes in the 30 ns after the rising edge at 155.5 µs, with VIN at 5.415572 V, VDIV 8.1 mV above tap 31, where the kick had moved transition 31 in the runs with KLU. Its 17 confirmed transitions put both trips at −21.5 mV, as with KLU.

A stall of this kind is bounded by the bench's ``minutes`` and fails its row. Its remedy lies in the latch and the solver's step control near a metastable decision, and it is not tried here.
- The staircase of flash5/ramp_check.py at tt, −40 °C, 3.0 V, which ended with "timestep too small" at the body node of a latch reset device after 98 of its 102 conversions with KLU, ran on the default solver from a header and netlist of that point for 58 minutes on one core beside four other runs and was then stopped, to leave the cores to the CI measurement. It had not reached the conversion where the KLU run ended, so this stall is not settled.

Every whole-converter bench now sets ``minutes``, at about three times the run measured here, and pdmode and the power-on, which did not run on the default solver, from the nearest measurement (section Cost). A run that stalls then fails its row within that time rather than holding a core.

Checks of the benches
---------------------

Each check ran once, on decks built from the same header and netlist that signoff gave the ramp at the point, through benches/ramp_search.py or ngspice in batch mode.

- Solver. The trip bench at tt, −40 °C, 3.0 V ran on one core each with and without ``.option klu``, side by side, from the deck and netlist that signoff wrote for it: both give offset16 = −3.844941 mV to the last digit, in 305 s with KLU and 508 s on the default solver, 1.66 times longer. An earlier comparison, of the ramp at the same point with KLU and without, agreed over its first 44 conversions, and the offset bench at ss, 125 °C, 3.6 V gave the same figures with and without KLU. Neither run could show the lost solution that finding W1 of the design review records, which appeared on a staircase at another point.
- Kickback bench. tests/test_kickback.py runs benches/kickback.sp in ngspice against a flash5 of ideal elements whose 31 slices each throw 2 fF × VDD onto VDIV at every edge of CLK, with the divider's 400 kΩ and 100 kΩ and 2 pF at VDIV. By hand a rising edge moves VDIV by 31 × 2 fF × 3.3 V over 2.062 pF, 99.2 mV, and the decision 2 ns before the next rising edge sees the falling edge's −99.2 mV after 495 ns and the rising edge's +99.2 mV after 995 ns, with the time constant of 165 ns: −4.70 mV. The bench gives kickback_mv = 93.2 mV on VDIV, 6 % below the hand figure because the rising edge starts from the −4.7 mV that the falling edge left and the divider takes back 1.5 % during the 5 ns edge, and kick_decision_mv = −4.69 mV at every edge. The test holds the excursion within 20 % of the hand figure.
- Step control. The ramp ran again at ss, −40 °C, 3.0 V and at ff, −40 °C, 3.6 V with a maximum step of 12.5 ns instead of 50 ns, and stopped after 46 conversions, for time. At both points its first 44 conversions, the density pass and the bisection of transitions 8 and 12, read the same codes at the same VIN as the full runs, and transitions 8 and 12 are the same to the last digit. The first confirming pair lies 1.0 to 1.8 mV away at VIN and reads the same code. The speed bench, run first with a maximum step of 50 ns, read all 32 codes the same at 12.5 ns at ss, −40 °C, 3.0 V, but at ff, −40 °C, 3.6 V three differed: code 1 at 1.0 MS/s read 0 at 50 ns and 1 at 12.5 ns, and one code each at 1.5 and 2.0 MS/s moved by one. benches/speed.sp now steps at most 12.5 ns, and the last column of the speed table comes from it. Over the 12 points the two steps give a different rate_msps at ff, −40 °C, 3.6 V (0 at 50 ns, 1.0 at 12.5 ns) and at ss, 125 °C, 3.6 V (1.0 at 50 ns, 0 at 12.5 ns). The check of 12.5 ns against 3.1 ns was not run.
- Second simulation. flash5/ramp_check.py runs a staircase of VIN at 1 MS/s on a folder of a ramp run, 1/32 LSB a conversion up through a window of ±1/4 LSB around transitions 1, 8, 12, 16 and 31 and back down the same steps, 170 conversions with no search. Each direction gives its own transition between the two conversions where the code crosses k, and each must lie within 1/32 LSB of the ramp's; each conversion must read within one code of the count of the ramp's transitions below its VIN. tests/test_ramp_check.py holds those limits with one step inside and two past, in both directions. With the first slice the staircase, then only upward across transitions 8 to 13, put all six transitions within 0.031 LSB of the ramp at tt, −40 °C, 3.0 V before ngspice stopped it with "timestep too small". With the switched slice it was started at ss, 125 °C, 3.0 V and tt, −40 °C, 3.6 V beside the ramps, on the netlist before TRK waited for the wake-up count and at the 50 ns step. Both ramps lost their solution, and both staircases were stopped unfinished to free the cores for the bank bench, so the two-way staircase has no result yet.
- Supply current. At ff, −40 °C, 3.6 V the ramp gives 73.5 µA. By hand: the 31 tails at 0.935 µA (row bias_current at that point) give 29.0 µA, the bias cell 3.7 µA and the power-on reset 0.34 µA (rows of their benches), 33.1 µA that flows without the clock. Each latch draws about 1.1 pC a conversion: the channel charge of its two 48 × 1 µm input devices at an overdrive near 2 V (2.98 fF/µm² for the thick oxide, 0.57 pC), the nodes between the input pair and the cross-coupled pair charged to VDD (0.29 pC) and the output that rises, with its inverter (0.22 pC). At 1 MHz the 31 latches draw 33.5 µA. The clock lines, the SR latches and the encoder add about 4 µA. The sum, 70.6 µA, lies 4 % below the simulation.

Cost
----

The default solver costs more than KLU. The trip bench at tt, −40 °C, 3.0 V, pinned to one core with three other runs on the machine, took 508 s on the default solver and 305 s with KLU, 22.4 s and 13.4 s for each microsecond of converter time. Its decisions near the trip resolve slowly, so a plain conversion costs somewhat less. With five to eight runs sharing the 8 cores, each run slows to about a minute for each microsecond: the two ramps at 125 °C below made 54 conversions in 49 minutes each, and the kickback run at tt, 27 °C, 3.3 V took 45 minutes beside ten to eleven other runs. Each run holds about 1.8 GB.

.. list-table:: Runs on the default solver
   :header-rows: 1

   * - Bench
     - Converter time a run
     - Measured a run
     - ``minutes``
     - Runs
     - Where
   * - ramp
     - 8 µs of wake-up and 170 to 200 conversions
     - about 50 s a conversion with 5 to 8 runs on 8 cores
     - 200
     - 12
     - outside CI
   * - speed
     - 26.9 µs
     - 54 minutes beside 5 to 7 runs
     - 160
     - 12
     - outside CI
   * - kickback
     - 23.5 µs converting and 23.5 µs quiet
     - 41 to 45 minutes beside 5 to 11 runs
     - 135
     - 13, the three corners and the 12 points
     - outside CI
   * - trip
     - up to 22.7 µs
     - 508 s on one core, 690 to 740 s beside 5 to 8 runs
     - 36
     - 12
     - outside CI
   * - pdmode
     - 30.5 µs
     - not run on the default solver, set as for speed
     - 160
     - 12, and 3 for the faults
     - outside CI
   * - converter_power_on
     - 12 µs or 30.5 µs
     - not run on the default solver, 366 to 858 s with KLU beside 6 to 11 runs, times the solvers' 1.66
     - 75
     - 6
     - outside CI

The ramp's 12 points therefore cost about 13 core-hours and the other whole-converter benches about as much again, about a core-day with ``make converter``, and more runs at once do not shorten it much, because the runs share the machine's memory bandwidth. The budget that "cabrel and the flash5 supply-sense converter" (section Simulation and CI) keeps for a CI run that holds every row, about 4,850 µs of converter time, would take about 30 core-hours at 22 s a µs.

CI holds what fits in its 100 minutes on 2 cores, and on the default solver neither the trip bench nor the kickback bench does. A trip run costs 508 s of one core, so its 12 points would add about 50 minutes. The kickback bench's three runs at the corners of its locked row ran in a CI run of commit 51d6750 on a clean clone under ``taskset -c 0,1``: ``make test`` took 797 s and the cabrel configuration 450 s while two ramp runs shared the machine, the flash5 configuration reached the kickback bench 53 minutes after the start, and its first two runs, side by side on the two cores, had not finished their converting runs 20 minutes later, when the run was stopped. Three such runs on 2 cores take at least 60 minutes, so CI would have ended near 2 hours. Both benches therefore run from signoff/converter.toml, and CI runs pdown and taps.

Cost of the Gray encoder
~~~~~~~~~~~~~~~~~~~~~~~~

The one-hot encoder's code chains rippled through 32 rows after every change of code, and the encoder and registers held 1,994 of the converter's 3,652 transistors. The Gray encoder ("Encoder") settles through one majority gate and five XOR2 gates and leaves 946 of 2,604. We ran the ramp and the speed bench at tt, 27 °C, 3.3 V with ``signoff sim signoff/converter.toml BENCH --schematic --corner tt --at temp=27 --at vdd=3.3``, each run pinned to one core with ``taskset``, the one-hot encoder from commit 1cfc9b6 and the Gray encoder from commit 59da409. The four runs started together, and each shared the 8 cores with seven other runs for most of its time, so the figures are for a loaded machine. The ramp was stopped once the codes of its first 40 conversions were read, 41 slots after its 8 µs of wake-up.

.. list-table:: Cost on one core, tt, 27 °C, 3.3 V
   :header-rows: 1

   * - Measure
     - One-hot encoder
     - Gray encoder
     - Ratio
   * - transistors of flash5
     - 3,652
     - 2,604
     - 1.40
   * - transistors of the encoder column
     - 1,798
     - 750
     - 2.40
   * - ramp, set-up, wake-up and the first 40 conversions
     - 4,041 s
     - 2,140 s
     - 1.89
   * - speed bench, 26.9 µs
     - 3,732 s
     - 1,844 s
     - 2.02
   * - memory of one ngspice process
     - 1.93 GB
     - 1.40 GB
     - 1.38

Both speed runs give rate_msps = 1 at that point. A conversion of the ramp now costs about 54 s of a loaded core and a microsecond of the speed bench about 69 s, where the speed deck's edges every 333 ns at 3 MS/s make for more time steps.

The search confirms most transitions in the middle of the range with one pair, but the kick on VDIV moves the gap between trip and preamp crossing by more than 1/64 LSB towards both ends, so 10 to 13 transitions there need a step and a bisection, about 70 conversions more than the 103 that tests/test_ramp.py needs with a constant gap.

Open items
----------

- With the switched slice the kick on VDIV is under 7 mV at each edge on the bank bench, and kick_evaluate and kick_reset miss ±5 mV at three points at tap 1 and 125 °C. Beyond that, kickback_mv reaches 23.7 mV and kick_decision −1.70 mV after the kickback bench's full-scale steps at tt, 27 °C, 3.3 V, so the kickback row and our row kick_decision stay missed there. kick_decision is not run at the 12 points.
- With the Gray encoder the ramp finished at 6 of the 12 points ("Results with the Gray encoder"). It lost the solution at tt, −40 °C, 3.6 V, and at tt, −40 °C, 3.0 V it read three code centres as 31 and stalled, neither explained yet. The ramps at ff were stopped unfinished. Our row code_errors misses near transition 1 at three points. The two-way staircase is not run on a finished ramp yet. pdmode is run at two points.
- The whole-converter power-on is not run on the default solver. The ramp's 12 points alone cost about 13 core-hours.
- The staircase at tt, −40 °C, 3.0 V was not run to its end on the default solver (section Stalls).
- The whole-converter benches run outside CI, so the locked rows that they serve stay in signoff/pending even where they pass, and our row kick_decision runs only with ``make converter``.
- The ramp, speed and staircase decks now integrate with Gear, and no run compares Gear with the trapezoidal rule at a smaller step on the same point past the wake-up.
- The speed bench's step was not checked against a step four times smaller again after it moved to 12.5 ns, and the ramp's step check covers its first 44 conversions only.
- The 200-sample Monte Carlo of both trips at tt and the flash5 run with the register clock 1 ns late are not run. The converter is not laid out.
