Control logic and power-on reset
================================

The control logic of flash5 retimes PD, gates the conversion clock, switches the bias, counts the wake-up edges and forces the output registers to the safe state. A power-on reset does what PD does whenever VDD is too low. The schematic is flash5/control.spice, which holds three subcircuits: control, outputs (the seven output registers) and por (the power-on reset). None of them is laid out, so their rows in signoff/flash5.toml are stretch rows on the schematic. Every gate is one of the drawn cells (inverter, NAND2, NOR2 and the flip-flop), so the layout can place them, except the transmission gate on TRKB, two devices that the layout draws in place.

.. list-table:: Ports of control
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - conversion clock from the pin
   * - PD
     - input
     - power-down from the pin, active high
   * - VREFP
     - input
     - ladder top, the power-on reset's reference
   * - CLKB
     - output
     - latch clock of the 31 slices, high (reset) while the clock is gated
   * - TRK
     - output
     - input switches of the 31 slices, closed while high; high while the clock is gated
   * - TRKB
     - output
     - complement of TRK for the slices' dummy switches
   * - CK
     - output
     - register clock, the gated CLK; registers take D on its falling edge
   * - BIASPD
     - output
     - power-down of the bias cell
   * - FORCEB
     - output
     - active-low force of the output registers to the safe state
   * - POR
     - output
     - high while the power-on reset asserts
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V

Normal operation
----------------

- A latch at the CLK pin, open while CLK is low, retimes PD to PDR. PDR can change only in the low phase, so the gate CK = CLK · ¬PDR never cuts a high phase short. CLKB and CK come from the gated clock through their buffers, four inverters in parallel for the 31 latches and two for the registers.
- The slices' input switches must open before the latches leave reset and close only once they are back in it. The gated clock's inverse, early, is delayed by an inverter, a 0.35 × 100 µm res_xhigh_po and a 4 / 4 µm nfet gate, and a second inverter, to give late. TRK is high while early and late are both high, from a NAND gate, a second NAND gate that adds the wake-up hold below, and two stages of drivers. CLKB is early or late, through a NOR gate and the four buffers. So TRK falls a few gates after CLK rises and CLKB falls only after the RC delay, and CLKB rises two gates after CLK falls and TRK after the RC delay. A chain of inverters would give under 2 ns at ff, where the latch's resets take about 3 ns to clear its inner nodes. The bank bench measures both margins (rows track_lead and track_lag, "Comparator slice", section Kick).
- TRK and TRKB must cross together, because each dummy takes back its switch's charge only while both edges overlap. TRK is an inverter and two inverters in parallel after the second NAND gate, and TRKB a transmission gate, sized as the inverter, and two inverters in parallel, so both paths have two stages and the same load. With the 62 switch gates and the 124 dummy gates on them, a control bench gave the edges within 0.22 ns of each other at the switches' threshold (1.4 V) at ff, −40 °C, 3.6 V and ss, 125 °C, 3.0 V. TRKB taken from TRK by one inverter, as first drawn, led TRK by 0.8 to 1.3 ns at tt, 27 °C, 3.3 V, ff, −40 °C, 3.6 V and ss, 125 °C, 3.0 V. "Comparator slice" (section Kick) gives what that skew did to VDIV.
- TRK also stays high until the third stage of the wake-up counter rises, three falling edges after PD, PDR and POR have cleared. The bias overshoots as it starts, and at tt, −40 °C, 3.6 V it drove the preamp outputs to 3.0 V and VDIV to 1.57 V in the first period. When the switches first closed again, 2.8 V was shared between outa and the latch input, and the ramp bench, whose solver step is limited to 50 ns, lost the solution there (tap 1 at 22 V, stopped by the guard). The same start with a 5 ns limit ran through. The first real decision comes four periods after the switches begin to open.
- While PDR is high the slices sit in reset with their switches closed and the register clock is still, so the clock buffers do not switch in power-down.
- The output registers are seven of the drawn flip-flops. The five CODE registers are forced high through SN and the two flag registers low through RN, so FORCEB low gives CODE 31 with both flags low without a clock.
- FORCEB is low while PD or POR is high, and until the wake-up counter has run out. The counter is a shift register of six flip-flops clocked by CK and cleared by PD, PDR and POR. Its last stage rises on the sixth falling edge after all three have cleared, so the seventh falling edge registers the first real code. N is therefore 7.
- BIASPD is PDR or POR. The bias is off in power-down and while the reset asserts, so it always starts from zero current at a VDD above release.

The wake-up count
-----------------

The bias tails settle within 1 % of their current 3.78 µs after PD falls at ss, −40 °C, 3.0 V (row bias_wakeup, "Bias cell"). With the bias resistor lengthened by its temperature law at −40 °C, by hand in one unbenched run, the time was 4.08 µs. PDR falls in a low phase of CLK, and the first rising edge after it can follow at once, so the seventh falling edge registers a decision made at least 6 µs after PDR falls. That leaves 1.9 µs, more than one clock period, after the tails settle.

Power-on reset
--------------

The detector compares S, a fraction of VDD, with VREFP.

- A res_xhigh_po divider of 8 : 5 : 1/3 by length sets S. While POR is high an nmos shorts the last third of a unit, so S is 5/13 of VDD and the reset releases when VDD rises past 13/5 of VREFP, 2.86 V. Once released S is 16/40 of VDD, so the reset asserts when VDD falls below 5/2 of VREFP, 2.75 V.
- These levels hold only with VREFP at 1.1 V, so VREFP must be present at that level before VDD passes 2.7 V. A VREFP that rises with VDD and is still below 1.1 V releases the reset at a lower VDD.
- MIM capacitors of 5 and 8 equal units across the two long sections make S follow a fast change of VDD at once. Without them S lags by about 0.5 µs, and a dip at 1 V/µs reached 2.2 V before the reset asserted. MOS capacitors were tried first, and their ratio moved with VDD so that S crept for about 10 µs after a ramp and the release came that late.
- The comparator is an nmos pair with a res_xhigh_po tail and a pmos mirror load. The device on VREFP conducts at any VDD at which the logic works, so it pulls the output low, towards the reset, whenever S is below VREFP, and there is no range of VDD in which the output floats.
- A missing VREFP must read as low VDD. An nmos on VREFP holds a node low against a quarter copy of the comparator's current, and the reset asserts while that node is high, which it is for a VREFP below an nmos threshold.
- The detector stays on in power-down, so its current counts against pd_current. It draws about 290 nA at 3.6 V, 190 nA of it in the divider, and the row por_supply holds it to 500 nA, half of the pd_current limit.

Detector levels
---------------

benches/por_levels.sp raises VDD from 0 V at 10 mV/µs to the point's VDD, reads the current there, and lowers it again from that level. A DC sweep was tried first, but its Newton steps jumped between the detector's two states near the assert level. The table is from `signoff sim signoff/flash5.toml por_levels --schematic`, with VREFP at 1.1 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Release
     - Assert at 3.0 V / 3.6 V
     - Current at 3.0 V / 3.6 V
   * - tt
     - −40 °C
     - 2.873 V
     - 2.717 / 2.712 V
     - 211 / 286 nA
   * - tt
     - 125 °C
     - 2.864 V
     - 2.713 / 2.709 V
     - 252 / 329 nA
   * - ss
     - −40 °C
     - 2.879 V
     - 2.713 / 2.707 V
     - 178 / 242 nA
   * - ss
     - 125 °C
     - 2.869 V
     - 2.710 / 2.705 V
     - 215 / 281 nA
   * - ff
     - −40 °C
     - 2.868 V
     - 2.720 / 2.716 V
     - 254 / 345 nA
   * - ff
     - 125 °C
     - 2.860 V
     - 2.716 / 2.712 V
     - 300 / 393 nA

The release lies between 2.860 and 2.879 V at all 12 points, inside the window of 2.7 V to 3.0 V, and the assert level between 2.705 and 2.720 V. The assert level moves by a few millivolts with the point's VDD, because the falling run starts from it and so falls at a slightly different rate. Comparator 31 of the slice schematic still decides at 2.2 V at ss and −40 °C (offset bench at tap 31 with the bench's stand-in bias, `--at vdd=2.2`), and fails to give a figure at 2.0 V, so both levels keep more than 0.5 V above the VDD at which codes go wrong. Mismatch of the detector's pair is not simulated.

- With VDD steady at the point's level, VREFP falling from 1.1 V to 0.3 V, where the ladder holds an open VREFP while VREFN is present, or to 0 V asserts the reset at all 12 points (row por_vrefp_missing).
- tests/test_control.py reads a stand-in detector with known levels back through the bench, and holds the schematic's levels at tt to the divider's ratios by hand, 13/5 and 5/2 of VREFP, within 2 %.

Power-on benches
----------------

benches/power_on.sp runs the reduced deck: the bias cell with 31 tail loads and one measured tail, the control logic and the output registers, with PD low and VIN at 5.5 V. The encoder is left out, because its 1,798 transistors would make the 1 ms ramp several times longer and it holds no state. The registers' inputs stand in for it and for the comparators. They show code 7 with BYPASS high until the measured tail carries 0.4 µA and VDD is above 2.3 V, and code 31 after, so a force that lifts before the bias runs shows as BYPASS high. At 5.5 V the right output is the safe state itself, so the post script benches/post/power_on.py counts every sample, 10 ns apart, in which VDD is above 1.5 V and the outputs are not CODE 31 with both flags low or lie between 10 % and 90 % of VDD. Below 1.5 V, half the least VDD of the specification, the logic has too little gain to hold a level. At ss and −40 °C the forced registers reach full levels near 1.3 V on the 1 µs ramp.

VDD rises from 0 V in the ramp time, stays 11 µs, falls in 1 µs to the low level, stays 10 µs there and returns in 1 µs. The runs use Gear integration with steps of at most 10 ns. With the trapezoidal rule and 50 ns steps the bias cell fell back to zero current after its start-up kick at ss and −40 °C, and with Gear and 50 ns steps a flag register flipped on a rising clock edge at ff and −40 °C. Neither showed with 1 ns or 10 ns steps.

Every run counted no sample other than the safe state.

.. list-table::
   :header-rows: 1

   * - Stimulus
     - Points
     - bad_outputs
     - Run
   * - VDD from 0 V in 1 µs, then a step to 3.0 V (row power_ramp)
     - tt, ss and ff at −40 °C and 125 °C
     - 0 at all six
     - `signoff sim signoff/flash5.toml power_on --schematic --at ramp=1e-6 --at low=0.5,2.2,3.0 --at temp=-40,125`
   * - VDD from 0 V in 1 µs, then a dip to 0.5 V for 10 µs (row power_dip_deep)
     - tt, ss and ff at −40 °C and 125 °C
     - 0 at all six
     - the same run
   * - VDD from 0 V in 1 µs, then a dip to 2.2 V for 10 µs (row power_dip_shallow)
     - tt, ss and ff at −40 °C and 125 °C
     - 0 at all six
     - the same run
   * - VDD from 0 V in 1 ms (row power_ramp_slow)
     - ss at −40 °C
     - 0
     - the CI run of `signoff run signoff/flash5.toml`
   * - VDD from 0 V in 1 ms
     - tt at 27 °C, ss at 125 °C, ff at −40 °C
     - 0 at all three
     - `signoff sim signoff/flash5.toml power_on --schematic --corner C --at temp=T --at ramp=1e-3 --at low=3.0`, one run each

A 1 ms ramp took 17 to 21 minutes a run on one core with other runs beside it. The 41 µs of a 1 µs ramp run took 7,933 time steps at ff and −40 °C, and a 1 ms ramp needs about 200,000 at that rate. CI therefore runs it at ss and −40 °C only, where the bias starts slowest and the logic wakes latest. tests/test_control.py runs the dip to 2.2 V at ss and −40 °C on a copy of the control logic without the reset (tests/faults/control_no_reset.patch), and the bench counts bad outputs there.

What stays open
---------------

- None of the cells here is laid out, so every row is a stretch row on the schematic.
- The whole-converter power-on runs, the 1 µs ramp and the last 30 µs of the 1 ms ramp from 50 mV below release, ran once at each corner on the flash5 schematic and stayed in the safe state ("Power-down, taps and trip benches"). They run outside CI, from signoff/converter.toml.
- The encoder and the comparators are stood in for by the registers' inputs, with the code at the comparators' failure taken as code 7 below 2.3 V. Comparator 31 was run down to 2.0 V on the slice schematic with the bench's stand-in bias, not with the bias cell.
- Mismatch is not simulated in the detector or the bias cell.
- N was chosen from the bias cell's wake-up with the resistor's temperature law applied by hand in one run. The second simulation with that law, which "cabrel and the flash5 supply-sense converter" (section What ngspice leaves out) places after the flash5 schematic, is to confirm it.
