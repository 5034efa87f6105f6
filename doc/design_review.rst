Design review
=============

This note keeps the faults that "Design review of the flash5 plan" found in the flash5 plan. For each it gives the case that fails, the severity the review gave it, the fix that "cabrel and the flash5 supply-sense converter" now carries, and the test or run that covers it. The last column says what exists in the project now. Where nothing exists yet it names the step of the plan's Order of work that adds it.

The project now holds the cabrel primitives (the ABBA pair, the cascoded mirror, the ladder, the divider and the guard rings) with their rows in the cabrel configuration, the DC hand check of the extracted ladder and divider in tests/extracted.test, the guard-ring check and the sizing script flash5/sizing.py. It also holds the drawn latch, inverter, NAND2, NAND3, NOR2, flip-flop and encoder slice cells, the comparator slice's schematic with its offset, operating point and hold benches ("Comparator slice"), the encoder array ("Encoder"), the bias cell ("Bias cell") and the control logic with the power-on reset and the output registers ("Control logic and power-on reset"). The top-level schematic flash5/flash5.spice joins them, with its ramp, speed and kickback benches ("Whole converter") and its power-down, power-down mode, taps, trip and power-on benches ("Power-down, taps and trip benches"), all on ngspice's default solver with a guard against lost solutions. None of the schematics is laid out.

First review
------------

The first review worked through ordinary operation, the limits, errors and mode changes, and the budgets, and kept only faults it could show with a failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 27 31

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The PMOS-input latch resets its outputs to VSS, so a bare NAND SR latch goes to Q = Q̄ = 1 in every reset phase and in PD. The encoder then reads 31 a few gate delays after the register edge, and a register clock 0.3 to 1 ns late at ff, −40 °C, 3.6 V stores it.
     - high
     - An inverter on each latch output ahead of the NAND SR latch, so both NAND inputs sit high in reset and PD and the SR latch holds its decision.
     - The slice has the inverters. benches/hold.sp clocks it through reset phases and 2 µs of PD at ff, −40 °C, 3.6 V and ss, 125 °C, 3.0 V, and the stretch row hold_changes counts the decisions Q loses, 0 at both points. tests/test_comparator.py shows that the bench counts lost decisions on a copy of the slice without the inverters. The flip-flop bench benches/dff_logic.sp changes D 1 ns after a falling edge, the register clock 1 ns late against the data, and the cell keeps the old value at the three corners (row dff_errors). The flash5 run with the register clock 1 ns late is not run yet.
   * - R2
     - A preamp gain of 10 needs more gm/ID than the kit's slope factor of 1.45 to 1.96 allows. The pair gives a gain of 4.8 to 7, the latch's share of the offset doubles and mean plus 3σ reaches 9.2 to 10.5 mV.
     - high
     - The pair runs in weak inversion and the gain is taken from simulation at the worst point, about 6. The latch's own offset is held to 5 mV, each load to at least 60 µm² and the total sigma to 2.3 mV.
     - The sizing script covers the budget side. It takes the gain and the effective slope factor from an ngspice operating point of the preamp at the 12 points and sizes the pair, the latch input pair and the loads from them. At the sizes it chose the gain is 5.8 to 6.6, but ID/(gm UT) is 2.9 to 3.3, so the pair runs in moderate and not in weak inversion. A pair wide enough for weak inversion at the same area breaks the capacitance budget of R4. benches/slice_op.sp measures the slice at taps 1 and 31 at all 12 points, and its stretch rows hold the gain to at least 5.81, the least gain the sizing used, and the pair VSD to at least 0.25 V. The offset row runs on the slice schematic at all 12 points. The slice bench also shows that the latch's kick lowers the gain through which the latch's own mismatch is referred, to about 2.7 at ff, 125 °C, 3.6 V, as "Comparator slice" records. The plan names no step for the 200-sample Monte Carlo of the trips at tt. A 300-sample run of the offset bench at tt stands beside the 40-sample figures in "Comparator slice".
   * - R3
     - A sigma estimated from 40 samples has a standard error of 11 %. The plan's σ = 3.0 mV with 1 mV of systematic offset sat at exactly 10 mV, so each of the 12 points failed with about even odds.
     - high
     - Total σ at most 2.3 mV and systematic offset under 1 mV at 125 °C, which puts the statistic near 7.6 mV. The tail term is dropped because its mismatch is common mode, and the oxide term because the kit switches it off.
     - The sizing script covers the budget side, with cases at 2.3 mV, which passes, and 2.4 mV, which fails. The rows offset_p and offset_n hold the extracted pair's sigma over 40 samples to its Pelgrom figure, for the pair alone. benches/offset.sp finds the trip of one slice by bisection, and the offset row runs on the slice schematic with 40 samples at all 12 points. Step 7 runs it on the extracted slice.
   * - R4
     - A step from code 1 to code 30 with 12.5 mV of margin. With 31 pairs of W/L = 120/0.5 on 80 kΩ, VDIV is still 10 to 14 mV short after 1 µs, so code 30 reads 29 and rate_msps is 0. At ss, −40 °C the divider is 109 kΩ.
     - high
     - The budget is set at 109 kΩ with at most 2.0 pF at VDIV, taken from the extracted layout. The pair is drawn long and narrow (24/2.5 left 0.3 mV in the same probe).
     - The sizing script covers the budget side. It checks the input capacitance at VDIV against 2.0 pF, and the settling of VDIV and the preamp output in one period at the divider's largest Thévenin resistance, 108.7 kΩ at ss, −40 °C. At the chosen sizes the capacitance is 1.975 pF, an estimate from simulation. benches/speed.sp runs the step pattern with codes 1 and 30 on the flash5 schematic at 1.0, 1.5, 2.0 and 3.0 MS/s, at the 12 points ("Whole converter"). Codes 1 and 30 are right at 1.0 MS/s at ss, −40 °C, 3.0 V and at ff, 125 °C, 3.6 V. rate_msps is 0 at ss, 125 °C at both supplies, where code 1 reads 2, because the kick of the latches moves VDIV and not because VDIV settles too slowly. The run on the extracted layout and the comparison of the extracted capacitance at VDIV with the estimate wait for the layout.
   * - R5
     - The plan's CI table added to 284 core-minutes, 142 minutes on 2 cores, and setting up the models alone took 125 core-minutes.
     - high
     - ngspice's ``set ngbehavior=hsa`` and ``set ng_nomodcheck``, which cut the set-up of the 650-inverter probe from 44 s to 10 s. The offset trip found by bisection, the faults aimed at cheap rows and lvs, and a budget table for 2 cores.
     - Both lines are in ``[spice] init`` of the flash5 configuration, and signoff sets them again with one ngspice thread a run. "Whole converter" gives the measured cost: a ramp run costs about 18 core-minutes and a speed run about 4, so the 12 points of both take about 130 minutes on 2 cores, and each run holds 1.8 GB. The ramp and speed benches therefore run outside CI from signoff/converter.toml, and their rows stay open. The timing after layout is not run yet.
   * - R6
     - PD rising 2 ns after a CLK edge captures half-made decisions and holds them through power-down. On exit the latches decide while the tails still slew, and at VIN = 2.4 V both flags read 0. After a VDD ramp, separately registered flags could both read 1.
     - high
     - PD forces the output registers asynchronously to the safe state, CODE 31 with both flags low. A wake-up counter holds the force for N falling edges after PD falls. PD is retimed to the falling edge at the CLK pin, and the retimed PD gates the clock ahead of its buffer and switches the bias.
     - The force, the PD latch at the CLK pin, the clock gate and the wake-up counter of N = 7 edges are in flash5/control.spice, and the bias wake-up that sets N is the row bias_wakeup. benches/pdmode.sp raises and lowers PD at three phases of CLK, 5 ns after a rising edge among them, on the flash5 schematic, and bad_codes is 0 at all 12 points (``signoff sim signoff/converter.toml pdmode``, "Power-down, taps and trip benches"). The bench runs outside CI, so the row stays open. The VDD ramp with PD high is not run yet.
   * - R7
     - Flags decoded behind the code registers glitch when all five code bits change between codes 15 and 16, at VIN = 3.5 V, and send false ratio requests.
     - medium
     - Both flags are decoded in the encoder from the corrected bits c_8 and c_12 and registered with CODE on the same edge.
     - flash5/encoder.spice decodes both flags from c_8 and c_12 beside the Gray trees, and the encoder rows hold the flags to the decode of CODE for every code and single bubble at the three corners ("Encoder"). The row register_pulses of signoff/converter.toml runs the encoder and the output registers at transistor level across codes 15/16, 7/8 and 11/12 at ss, −40 °C, 3.0 V, and no registered output leaves its rail between falling edges (commit 592b4a2, "Encoder", section Settling). Step 6 adds the Icarus check.
   * - R8
     - Ramp steps of 1/4 LSB quantise the DNL to 0.25 LSB, so a code 1.70 LSB wide reads +0.50 and passes. Trips read on a 15.6 mV grid judge a window of −62.5 to +46.9 mV.
     - medium
     - Every transition is found to 1/32 LSB, by a density pass for missing codes and brackets and then bisection, in at most 200 conversions.
     - benches/ramp.sp with benches/ramp_search.py finds every transition to 1/32 LSB at 1 MS/s, and benches/post/ramp.py prints the figures from two conversions 1/32 LSB apart for each. tests/test_ramp.py holds a code 1.70 LSB wide and trips at −61 mV and +61 mV, which fail, a code exactly 1.5 LSB wide and trips at −59 mV and +59 mV, which pass, a missing code, a non-monotonic pair and a run at the limit of 200 conversions. On the flash5 schematic DNL lies within ±0.2 LSB, no code is missing and both trips lie within ±40 mV at the points that finished, but INL reaches −0.57 LSB at ff, −40 °C, 3.6 V ("Whole converter").
   * - R9
     - At ff, 125 °C, 3.6 V and L = 0.5 µm an off nfet_g5v0d10v5 leaks 2.2 nA/µm at W = 0.42 µm and 1.18 nA/µm at 1 µm. The plan's 2,000 µm allowance, drawn as 1 µm devices, leaks 2.35 µA against the 1 µA row.
     - medium
     - Leakage is budgeted device by device. Every device that is off in PD is drawn at L = 0.8 µm or longer, and the clock is gated ahead of its buffer.
     - Every device of the encoder, the flip-flop, the gates and the control logic is at L = 0.8 µm or longer, which tests/cells.test checks for the drawn cells, and the clock is gated ahead of its buffers. The power-on reset stays on in power-down and draws up to 393 nA at ff, 125 °C, 3.6 V (row por_supply). benches/pdown.sp gives 0.681 µA for the whole flash5 schematic at ff, 125 °C, 3.6 V, the most of the 12 points, in the run that "Power-down, taps and trip benches" names. flash5/pdown_check.py accounts for it with one-device decks: 1,159 devices off with VDD across them leak 88 nA, the detector draws 393 nA and the switching at the CLK pin about 210 nA ("Power-down, taps and trip benches").
   * - R10
     - The rate row as first worded gave 3.0 MS/s when only 1.0 MS/s failed, and a WHEN measure that found no edge voided the run.
     - medium
     - rate_msps is the highest rate up to which every tried rate is right, and codes are read with measures at fixed times.
     - benches/post/speed.py reads each code at a fixed time, 2 ns before the next rising edge, and tests/test_ramp.py holds (fail, pass, pass, pass), which gives 0, (pass, fail, pass, pass), which gives 1.0, a flag that disagrees with its code, and a run that ends before its last read.
   * - R11
     - Ladder segments of 1.41 × 2.82 µm have σ = 2.3 %, which moves tap 12 by 23 mV at VIN at three sigma. The plan's trip sum was also misadded, and with σ = 3.0 mV the 3.0 V trip used 59 mV of its ±60 mV.
     - medium
     - Segments of 2.85 × 5.7 µm, still 2 squares and 4 kΩ, give a ladder term of 12 mV. The comparator term is 35 mV at σ = 2.3 mV.
     - The segment size is covered only by the ladder's rows tap8_sigma and tap12_sigma, which hold the 40-sample sigma of the extracted ladder to the hand figures of 0.691 and 0.772 mV at the tap, and by divider_sigma for the divider. The sizing script covers the budget side and checks the 3-sigma trip budget at 2.5 V and 3.0 V from the ladder and divider unit sizes. The 200-sample schematic Monte Carlo of both trips at tt is not built yet, and step 8 puts it in the datasheet.

The same review checked and found sound the tap positions and flag thresholds, VDIV at the VIN extremes (at most 1.1 V, also with VDD at 0 V), the divider's substrate term, the ladder current, the supply current at ff, 125 °C, latch metastability with 500 ns to resolve, and the two planted faults of a doubled segment and a half-width input device. For the substrate term it gives −1.3 mV at 2.5 V, while the row divider_trip_error reads +1.59 mV on the extracted divider.

Second review
-------------

The second review read the plan against the specification and simulated nothing. All three of its cases held for the plan as it then stood, and the plan now carries each fix. None of the parts they concern is built yet, so each rule stands in the pending row of its part.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 27 31

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - With PD tied low and VDD ramping from 0 V, nothing forces the safe state. The wake-up counter can power up expired and the output registers with BYPASS = 1, which holds until CLK runs. At VIN = 5.5 V that asks the pre-regulator to bypass, the overstress the safe state exists to prevent.
     - high
     - A power-on reset forces the safe state and restarts the wake-up counter as PD does, so CODE stays 31 with both flags low until the bias is up.
     - benches/power_on.sp runs the reduced deck of the bias, the control logic with the power-on reset and the output registers, with PD low and VIN at 5.5 V. The registers' inputs show code 7 with BYPASS high until a tail copy carries current, so a force that lifts early shows. VDD rises from 0 V in 1 µs at both temperatures of the three corners (row power_ramp) and in 1 ms at ss, −40 °C (row power_ramp_slow), and every sample above 1.5 V must be the safe state. tests/test_control.py shows that the bench counts bad outputs on a copy of the control logic without the reset.
   * - S2
     - pd_mode counted only codes that were neither the safe state nor right. A wake-up counter that sticks, or a bias that never restarts so that every latch resolves high, holds the safe state for ever and passes.
     - high
     - The pdmode bench uses a VIN whose code is not 31 and counts any safe-state output after the N wake-up edges as bad, comparing CODE and both flags.
     - benches/pdmode.sp sets VIN to the centres of codes 5 and 10 and counts any output other than the right code and flags after the seventh wake-up edge. bad_codes is 0 at all 12 points. The fault wake_counter_held of signoff/converter.toml, which holds the counter cleared, reads 4 bad codes on our row pd_mode_tt at tt (``make converter-faults``), and tests/test_pdmode.py counts a stuck counter on a converter of ideal values.
   * - S3
     - The encoder of the first plan, h_k = t(k−1)·t_k·¬t(k+1), does not absorb every single bubble. With t_1 to t_17 high except t_15, h_14 and h_17 are both hot and CODE reads 14 | 17 = 31. With t_1 to t_6 and t_8 high, CODE reads 6 while flags taken from t_8 give RATIO23 = 1. The plan's sections Transfer function and Encoder and outputs also disagreed on where the flags came from.
     - high
     - Each bit is corrected to c_k, the majority of t(k−1), t_k and t(k+1), with t_0 = 1 and t_32 = 0. The one-hot lines are h_k = c_k·¬c(k+1), and both flags come from c_8 and c_12 and are registered with CODE on one edge.
     - The Gray encoder keeps the correction and the flags. benches/encoder.sp reads every input state of the extracted gray slice and flag gates at the three corners, and its post script runs every code with every single bubble through the 31 rows of flash5/encoder.spice. The rows encoder_code, encoder_flags and encoder_gates are 0 at all three. tests/test_encoder.py holds the script to a transistor-level run of the whole column for 14 patterns, both cases of S3 among them, and shows that it counts wrong codes and a flag that disagrees with CODE. Step 6 adds the Icarus run.

Review of the changes
---------------------

The review of the changes worked cases through the fixes of S1 to S3 and through the cheaper ramp. All five findings held, and the plan now carries each fix. The review also enumerated the corrected encoder over all 992 single-bubble patterns, and its behaviour held.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 27 31

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - With PD low and VIN at 5.5 V, VDD dips from 3.3 V to 0.5 V for 10 µs. A reset that fires only on a ramp from 0 V, or a pulse whose capacitor still holds charge, stays quiet and S1 returns. A release at 2.2 V on a 1 ms ramp leaves comparators 20 to 31 without tail current, so CODE is wrong.
     - high
     - A VDD level detector with hysteresis restarts the counter whenever VDD is low. It releases above about 2.7 V and below 3.0 V at all 12 points against a real reference, a missing VREFP reads as low VDD, and its current in PD is budgeted.
     - The detector of flash5/control.spice compares a fraction of VDD with VREFP. benches/por_levels.sp ramps VDD at 10 mV/µs through it at all 12 points. It releases at 2.860 to 2.879 V and asserts at 2.705 to 2.720 V (rows por_release and por_assert). A slow transient stands in for the DC sweep, because Newton steps jumped between the detector's two states near the assert level. benches/power_on.sp dips VDD to 0.5 V and to 2.2 V for 10 µs with PD low at both temperatures of the three corners (rows power_dip_deep and power_dip_shallow). The whole-converter runs are not run yet.
   * - T2
     - The confirmation pair spans ±1/64 LSB around each preamp's zero crossing, which leaves out the latch offset and the kick. A systematic latch offset of 2.4 mV at a gain of 6 moves every trip 0.40 mV the same way, all 31 pairs miss and the ramp takes 218 to 249 conversions, more than plain bisection.
     - high
     - Transitions 8 and 12 are bisected first and every estimate is shifted by their mean gap. On a miss the pair steps before bisecting, a pair confirms only with a code below k under it and at least k over it, and the run fails at 200 conversions.
     - benches/ramp_search.py bisects transitions 8 and 12 first, shifts every other crossing by their mean gap, steps a pair that misses and then bisects, and fails at 200 conversions. In tests/test_ramp.py a converter with every trip 0.5 mV above its crossing takes 103 conversions, and one with trips spread −3 mV to +4 mV from the crossings takes 132. Every run prints its conversion count in its report. On the flash5 schematic the runs took 169 to 177 conversions at −40 °C, because the kick on VDIV makes the gap drift towards both ends of the range.
   * - T3
     - At the centre of code 20 the safe-state flags are also the right flags, so flag registers built without the asynchronous force pass pdmode at all 12 points. Registers with no force at all hold the last right code in PD, and the old rule accepted that too.
     - medium
     - pdmode runs at the centres of codes 5 and 10, and any output other than the safe state from the PD rising edge plus the force delay to the Nth wake-up edge counts as bad.
     - benches/pdmode.sp runs at the centres of codes 5 and 10 and counts any output other than the safe state from a rising PD edge plus 20 ns to the seventh wake-up edge. The fault flag_force_removed of signoff/converter.toml, which ties RN of both flag registers to VDD, reads 26 bad codes on our row pd_mode_tt at tt (``make converter-faults``).
   * - T4
     - A 1 ms VDD ramp of the whole converter at 1 MHz is 1,000 conversions, about 40 minutes a run and 400 to 500 core-minutes at 12 points.
     - medium
     - The detector is swept at DC at every point, the 1 ms ramp runs on a reduced deck, and the whole converter runs only the last 30 µs of it, from 50 mV below the release level.
     - The reduced deck holds about 500 transistors, most of them in the 13 flip-flops, and its 1 ms ramp costs about 20 minutes a run on one core at a step of 10 ns. CI therefore runs it at ss, −40 °C only, and "Control logic and power-on reset" gives the other corners from one run each. benches/converter_power_on.sp runs the whole flash5 schematic over a 1 µs ramp and over the last 30 µs of the 1 ms ramp from 2.81 V, and no sample above 1.5 V leaves the safe state at tt, ss and ff (``signoff sim signoff/converter.toml converter_power_on --at ramp=1e-6,1e-3``). These runs take 6 to 14 minutes each and run outside CI.
   * - T5
     - The step-control check at tt sees 1.4 mV of settling residue against 7.4 mV at ss, −40 °C, so agreement at tt proves nothing where the errors arise. "Must agree" had no tolerance.
     - medium
     - The check runs at ss, −40 °C, 3.0 V and ff, −40 °C, 3.6 V, with identical codes and transitions within 1/32 LSB.
     - The comparison ran on the flash5 schematic ("Whole converter"). The ramp's first 44 conversions, the density pass and the bisection of transitions 8 and 12, read the same codes with a maximum step of 12.5 ns as with 50 ns at both points, and the two transitions agree to the last digit. The speed bench agreed at ss, −40 °C, 3.0 V, but at ff, −40 °C, 3.6 V three of its 32 codes differed, the code of 1.0 MS/s among them, so benches/speed.sp now steps at most 12.5 ns. The check of that step against 3.1 ns and of the ramp's later conversions is not run.

Review of the changes after the whole schematic
-----------------------------------------------

The first runs of the whole schematic showed the kick of the latches on VDIV and the taps, and whole-converter benches far dearer than planned. "cabrel and the flash5 supply-sense converter" gained a budget for the kick, the Gray encoder and a CI budget in microseconds of converter time. A review of those changes confirmed the Gray bits and found five faults, all of which held. Runs that cover them are named where they exist.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 27 31

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - Near code 1 at 125 °C the latch throws outa about 1 V above a cascode's source, so a cascode on the pair conducts backwards and the pair still starves. With its well on VDD the cascode leaves the pair no VSD at all.
     - high
     - The latch's gates are parted from outa and outb, by switches, followers or a double-tail latch. A cascode in its own well only helps beside that, and every candidate is judged at taps 1 and 31 at 125 °C.
     - Switches part the latch's gates from outa and outb while it decides and resets ("Comparator slice", section Kick). The candidates, followers and switches with and without a cascode in its own well among them, ran on the bank of 31 slices at tap 1 at ss and ff, 125 °C (`python3 flash5/kick_study/probe.py`), and the chosen slice runs on the bank bench, benches/bank.sp, at taps 1 and 31 at the 12 points (`signoff sim signoff/converter.toml bank --schematic --at temp=-40,125 --at vdd=3.0,3.6`).
   * - V2
     - A converter with no kick at all, converting a pattern between codes 0 and 31. Measured against DC, VDIV is still 10.6 mV short of a 775 mV step at the decision at ss, −40 °C, so kick_decision and the 2 mV kickback row fail on the divider's own settling.
     - high
     - Both figures are differences from a quiet run of the same VIN waveform with the clock stopped.
     - benches/kickback.sp runs the pattern twice, converting and with CLK held low, and benches/post/kickback.py takes the difference on VDIV and every tap. tests/test_kickback.py shows that a converting run and a quiet run that differ only by the divider settling after steps of up to 775 mV, read on grids of 5 ns and 10 ns, give less than 0.1 mV. The bench runs from signoff/converter.toml, at the three corners of the locked row kickback and at the 12 points of our row kick_decision ("Whole converter", section Kickback bench).
   * - V3
     - The reset kick lands about 490 ns before the next decision, and 5 to 10 % of it is left then. ±1 mV at the decision needs a reset kick of about 5 mV against 1.0 V today, and smaller latch inputs cannot give that within the offset budget.
     - high
     - Candidates are chosen by the kick on VDIV at each edge, at most 5 mV, before the offset is run.
     - The candidate table of "Comparator slice" (section Kick) gives the kick on VDIV at each edge for every candidate, and the rows kick_evaluate and kick_reset of signoff/converter.toml hold the chosen slice to 5 mV at each edge at the 12 points, with kick_residual printed at the decision. The latch's own kick is under 1.5 mV at both edges, and what is left is the switches' charge as TRK moves. With TRK and TRKB from drivers of equal depth the bank bench (``signoff sim signoff/converter.toml bank --schematic -j 8 --at temp=-40,125 --at vdd=3.0,3.6``, commits b5755e8 and 6247157) gives at most −6.69 mV, at the reset edge at ff, 125 °C, 3.6 V, tap 1, and misses 5 mV at three points at tap 1 and 125 °C. What is left at each decision is under 0.015 mV on the bank bench, and −1.70 mV at worst on the kickback bench's full-scale steps at tt, 27 °C, 3.3 V.
   * - V4
     - The CI table left out the kickback bench, the fft, the second simulation with the temperature law, the half-width fault's trip runs and the faulted copies' extraction, and with every lever at its best the schematic needed about 385 core-minutes against 120.
     - high
     - The budget is kept in microseconds of whole-converter simulation with every bench and fault in it, and rows that do not fit stay pending with their cost.
     - "Whole converter" (section Cost) gives the cost of the whole-converter benches on the default solver. The trip and kickback benches moved out of CI for it, and offset16 stays pending with its cost. The first lever, the Gray encoder, made the ramp's first 40 conversions 1.89 times and the speed bench 2.02 times cheaper at tt, 27 °C, 3.3 V, each run on one core of a loaded machine (section Cost of the Gray encoder). Its effect on 2 cores is not measured apart.
   * - V5
     - The ramp at ss, 125 °C, 3.0 V made no progress for 25 minutes, and a staircase ended with "timestep too small" at a latch reset device's body node. A stalled run never reaches the 200-conversion bound, so one hung run could hold a core until CI stops.
     - medium
     - The cause of each stall is found on today's slice, and every whole-converter bench sets ``minutes`` to about three times its measured run.
     - Every whole-converter bench of signoff/flash5.toml and signoff/converter.toml sets ``minutes``. "Whole converter" (section Stalls) gives what became of both runs on the default solver.

A finding of the review runs
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 27 31

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - An upward staircase across transition 8 at tt, −40 °C, 3.6 V with KLU took VDIV beyond ±3 V from 0.8 µs to 12 µs and down to −212 V with no warning, and every code read 12 to 31 with BYPASS high. The same deck on the default solver was clean.
     - high
     - The whole-converter decks run on the default solver, every whole-converter bench fails a run whose VDIV, a tap or VDD leaves −3 V to VDD + 3 V, and the KLU figures are made again.
     - No deck asks for KLU any more, which tests/test_guard.py checks. benches/post/guard.py fails a run whose saved VDIV, tap or VDD leaves the window, with the net and the time in its message, and every whole-converter bench runs it: pdown and trip as their post script, taps on its operating point, speed, pdmode, kickback and the whole-converter power-on in their post scripts, and the ramp's driver after every conversion. tests/test_guard.py holds one point of VDIV at −3.1 V, which fails, and −2.9 V, which passes, and a tap at VDD + 3.1 V and VDD + 2.9 V likewise, and tests/test_ramp.py stops the driver at the conversion where a stub's VDIV falls to −4 V. The figures made again are in "Whole converter" and "Power-down, taps and trip benches".
