Control logic and power-on reset
================================

The control logic of flash5 retimes PD, gates the conversion clock, switches the bias, counts the wake-up edges and forces the output registers to the safe state. A power-on reset does what PD does whenever VDD is too low. The schematic is flash5/control.spice, which holds three subcircuits: control, outputs (the seven output registers) and por (the power-on reset). None of them is laid out, so their rows in signoff/flash5.toml are stretch rows on the schematic. Every gate is one of the drawn cells (inverter, NAND2, NOR2 and the flip-flop), so the layout can place them.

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
- While PDR is high the slices sit in reset and the register clock is still, so the clock buffers do not switch in power-down.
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
- MIM capacitors of 5 and 8 equal units across the two long sections make S follow a fast change of VDD at once. Without them S lags by about 0.5 µs, and a dip at 1 V/µs reached 2.2 V before the reset asserted. MOS capacitors were tried first, and their ratio moved with VDD so that S crept for about 10 µs after a ramp and the release came that late.
- The comparator is an nmos pair with a res_xhigh_po tail and a pmos mirror load. The device on VREFP conducts at any VDD at which the logic works, so it pulls the output low, towards the reset, whenever S is below VREFP, and there is no range of VDD in which the output floats.
- A missing VREFP must read as low VDD. An nmos on VREFP holds a node low against a quarter copy of the comparator's current, and the reset asserts while that node is high, which it is for a VREFP below an nmos threshold.
- The detector stays on in power-down, so its current counts against pd_current. It draws about 290 nA at 3.6 V, 190 nA of it in the divider, and the row por_supply holds it to 500 nA, half of the pd_current limit.
