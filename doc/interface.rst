flash5 interface
================

flash5 is a 5-bit flash converter that digitises the battery voltage ahead of a switched-capacitor pre-regulator. It takes the place of the two comparators in the power conditioning circuit of "A DVS Embedded Power Management for High Efficiency Integrated SoC in UWB System" (section III-A), keeps their two decisions as the flags BYPASS and RATIO23, and adds the full 32-level code for a controller that picks ratios as the feedforward loop of the ISSCC 2016 tri-output power management unit (paper 8.5) does.

This note restates the interface from "cabrel and the flash5 supply-sense converter", sections Ports and Transfer function. Where a rule comes from a finding of "Design review of the flash5 plan", the finding's ID follows it. Nothing was simulated for this note.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 20 56

   * - Port
     - Direction
     - Range
     - Function
   * - VIN
     - input
     - 1.5 V to 5.5 V
     - Battery voltage. It drives only the on-chip divider by five, which draws up to 11 µA from VIN, outside the VDD budget.
   * - VREFP
     - input
     - 1.1 V
     - External reference at the top of the ladder. It sources the ladder current, about 6 µA.
   * - VREFN
     - input
     - 0.3 V
     - External reference at the bottom of the ladder. It sinks the ladder current.
   * - CLK
     - input
     - 1 MHz, 50 % duty
     - Conversion clock. The comparators decide on the rising edge and the outputs change on the falling edge.
   * - PD
     - input
     - 0 or VDD
     - Power-down, active high. It forces the outputs to the safe state without a clock.
   * - CODE[4:0]
     - output
     - 0 to 31
     - Binary code, registered.
   * - BYPASS
     - output
     - 0 or VDD
     - High while CODE is below 8. Registered with CODE.
   * - RATIO23
     - output
     - 0 or VDD
     - High while CODE is 8 to 11. Registered with CODE.
   * - VDD
     - supply
     - 3.0 V to 3.6 V
     - 3.3 V core supply. Every device is a thick-oxide nfet_g5v0d10v5 or pfet_g5v0d10v5.
   * - VSS
     - ground
     - 0 V
     - Ground and substrate.

Transfer function
-----------------

The divider gives VDIV = VIN / 5, which maps the input range onto the ladder's span of 0.3 V to 1.1 V. The ladder has 32 equal segments, so tap k sits at 0.3 V + k × 25 mV for k = 1 to 31. One LSB is 25 mV at the tap and 125 mV at VIN.

- Comparator k raises its thermometer bit t_k when VDIV is above tap k.
- The encoder first corrects every bit to c_k, the majority of t(k−1), t_k and t(k+1), with t_0 = 1 and t_32 = 0. CODE is the number of corrected bits that are high.
- BYPASS = ¬c_8 and RATIO23 = c_8 · ¬c_12. Both flags come from the same corrected bits that set CODE, in the encoder, and never from the registered code.
- The comparators decide on the rising edge of CLK. CODE and both flags are registered together on the falling edge of the same cycle, so the latency is half a clock period.
- VIN reaches the comparators through the divider, which needs most of a clock period to settle after a large step. A change of VIN is therefore converted right at the next rising edge only when it comes early in the period, as in the speed bench, where VIN steps 20 ns after a rising edge. A change later in the period can read wrong at that edge. At ss, 125 °C, 3.0 V a step from code 0 to code 31 made 150 ns after the edge reads 30 ("Whole converter", section Results with the Gray encoder).

The flags change at two transitions.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 12 50

   * - Transition
     - Tap
     - VDIV
     - VIN
     - Flags on a rising VIN
   * - code 7 to 8
     - 8
     - 0.5 V
     - 2.5 V
     - BYPASS falls and RATIO23 rises.
   * - code 11 to 12
     - 12
     - 0.6 V
     - 3.0 V
     - RATIO23 falls.

The pre-regulator bypasses while BYPASS is high, runs at 2/3 while RATIO23 is high and at 1/2 while both are low.

Invariants
----------

- VIN reaches only the divider, and no gate sees it. The divider has no switch at its foot, so VDIV never exceeds 1.1 V, its value at VIN = 5.5 V.
- CODE, BYPASS and RATIO23 change together on one falling edge. For any single bubble in the thermometer bits the flags equal the decode of CODE (R7, S3). No limit holds on double bubbles. Each of the 176 pairs among the four bits nearest the edge gives flags equal to the decode of CODE in the encoder's run ("Encoder with two bubbles"), and pairs farther from the edge are not run.
- The safe state is CODE 31 with BYPASS and RATIO23 low. It selects the 1/2 ratio, which cannot overstress the pre-regulator at any VIN.
- PD forces the output registers to the safe state asynchronously (R6). The force needs no clock and holds through a VDD ramp with PD high. While PD is high the bias is off, the clock is gated at the CLK pin and the comparators sit in reset.
- After PD falls, a wake-up counter holds the force until the Nth falling edge of CLK, which registers the first real code (R6). N is 7. The bias tails settle within 1 % in 3.78 µs at ss, −40 °C, 3.0 V (row bias_wakeup), and in about 4.1 µs with the bias resistor's temperature law applied by hand ("Bias cell"). The seventh edge takes a decision made at least 6 µs after the retimed PD falls, which leaves more than one clock period of margin.
- From the PD rising edge plus the force delay to the Nth wake-up edge the outputs show only the safe state, and after that edge only the right CODE and flags (S2, T3).
- A power-on reset does what PD does whenever VDD is too low, also with PD low. It forces the safe state and restarts the wake-up counter (S1, T1). It is a VDD level detector with hysteresis, not a pulse, so it also acts on a dip that does not reach 0 V.
- The detector releases between about 2.7 V and 3.0 V at every one of the 12 points (T1). The lower bound is the lowest VDD at which comparator 31 still has tail headroom at ss and −40 °C, and the upper bound is the lowest VDD of the specification. The detector compares a fraction of VDD with VREFP, and a VREFP below an nmos threshold reads as low VDD. It releases near 2.87 V and asserts near 2.71 V ("Control logic and power-on reset"). These levels hold only with VREFP at 1.1 V, so VREFP must be present at that level before VDD passes 2.7 V. A VREFP that rises with VDD releases the reset at a lower VDD.
- The detector stays on in power-down, so its current counts against pd_current. It also holds the bias off while it asserts.

Not built yet
-------------

The pair, the mirror, the ladder and the divider are drawn and checked as cabrel parts, the ladder and the divider at the converter's sizes. The comparator slice exists as a schematic, flash5/comparator.spice, with its latch, inverter and NAND2 drawn as cells ("Comparator slice"). The encoder slice, the NAND3, the NOR2 and the flip-flop are drawn as cells, and the encoder array, the bias cell and the control logic with the power-on reset and the output registers exist as schematics ("Bias cell", "Control logic and power-on reset"). flash5/flash5.spice joins them with the ladder and the divider ("Whole converter"). The slice, the bias cell, the control logic and the top level are not laid out.
