Bias cell
=========

The bias cell gives the 31 comparator slices the gate voltages VBP and VBC
of their tail source and cascode. Each tail copies the cell's reference leg
1:1 and carries a current proportional to absolute temperature over a
res_xhigh_po resistance, 1 µA at tt and 27 °C, which is the law that
flash5/sizing.py sized the slices for. The schematic is flash5/bias.spice.
The cell is not laid out, so its rows in signoff/flash5.toml are stretch rows
on the schematic.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - PD
     - input
     - power-down, active high, 0 or VDD
   * - VBP
     - output
     - gate of every tail source, VDD while PD is high
   * - VBC
     - output
     - gate of every tail cascode, VDD while PD is high
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V

Design
------

The core is a constant-gm cell in weak inversion. A unit pmos and a ratio
pmos K = 8 times wider share their gate, the ratio device has the resistor R
in its source, and an nmos mirror forces equal currents in both legs. The
difference of their gate-source voltages then drops across R, so

   I = n · UT · ln K / R

where n is the slope factor of the pmos. The tail current follows T over R,
as the sizing assumed.

- We made the ratio pair pmos of the same type as the preamp's input pair,
  and gave the ratio device its own n-well tied to its source, as the pair's
  n-well is tied to the tail. Each pair device carries I/2, so its gm is
  I / (2 n UT) = ln K / (2 R). The preamp gain gm · R_load is then
  ln K · R_load / (2 R), in which n, UT and the sheet resistance cancel. The
  pair runs closer to moderate inversion than the ratio pair, so the
  cancellation is first order only.
- The unit device runs at about 16 nA per square at 1 µA. The simulated
  current therefore lies 2.6 % above the hand figure with n taken at the
  ratio device's own current (see below).
- A pfet_g5v0d10v5 at L = 1 µm in weak inversion gains 11 % of current per
  volt of source-drain voltage. Without cascodes the ratio device saw 1.2 V
  more than the unit device, which raised the law's effective n from 1.90
  to 2.06 and made the current move 3 % over the supply range. Both devices
  now have a cascode biased from VBC, which leaves 0.1 V between their
  drains and 0.5 % to 0.7 % of change from 3.0 V to 3.6 V.
- The reference leg is cabrel's mirror_p_w8_l4_n4. Its reference unit is
  the tail's unit (a source and a cascode of 2 × 8 / 4 µm each), diode
  connected through the cascode, so the tails copy it 1:1 as a wide-swing
  cascode. An nmos copy of the core pulls 1 µA out of it. Its four output
  units serve the start-up as the sense of a running leg. They pull the
  sense node to VDD and then carry no current.
- VBC comes from a diode-connected pfet of 2 / 8 µm on an nmos copy of the
  core current, the stand-in's own arrangement.

.. list-table:: Devices
   :header-rows: 1

   * - Part
     - Devices
     - Size (W / L in µm)
   * - unit device
     - pfet_g5v0d10v5, n-well at VDD
     - 8 / 1, m = 8
   * - ratio device
     - pfet_g5v0d10v5, own n-well at its source
     - 8 / 1, m = 64
   * - core cascodes, gates on VBC
     - pfet_g5v0d10v5, two
     - 8 / 1, m = 4 each
   * - resistor
     - res_xhigh_po_0p69, VDD to the ratio device's source
     - 0.69 × 32.6, 102.8 kΩ at tt
   * - nmos mirror and its copies to VBP and VBC
     - nfet_g5v0d10v5, four
     - 2 / 8
   * - reference leg
     - mirror_p_w8_l4_n4 (one reference unit, four output units, two dummies)
     - 8 / 4
   * - cascode bias
     - pfet_g5v0d10v5, diode connected
     - 2 / 8
   * - start-up hold
     - nfet_g5v0d10v5, four in series
     - 0.42 / 20
   * - start-up NOR
     - two pfet in series, two nfet
     - 2 / 1, 0.42 / 2 and 0.42 / 1
   * - start-up kick, rearm
     - pfet, nfet
     - 0.42 / 8, 0.42 / 1
   * - start-up capacitors
     - nfet from sense to VSS, pfet from start to VDD
     - 8 / 8, 4 / 4
   * - power-down inverter and switches
     - two pfet, one nfet, three pfet to VDD, one nfet to VSS
     - 0.42 / 1

Every transistor is thick oxide at L of 0.8 µm or more, so every device that
is off in power-down meets the leakage rule. The cell holds no ideal element.
It draws 4.0 µA at tt and 27 °C (four legs of 1 µA), 2.7 µA at ss and −40 °C
and 6.3 µA at ff, 125 °C and 3.6 V, within the 4 µA and 8 µA that "cabrel
and the flash5 supply-sense converter" (section Supply current) gives the
bias cell and the mirror legs.

Start-up
--------

A node called sense is pulled up by the mirror's four output units and held
down by a stack of four long nmos devices. A NOR of sense and PD gives start.
While start is high the hold stack is on and a small pfet, the kick, feeds
current from VDD into the core's nmos diode. That raises the nmos gate, the
copies then pull VBP and VBC down, the core's cascodes turn on and the core
runs. Once the reference leg carries its current, the output units
overcome the hold stack, sense rises, start falls and the hold stack lets
go. Sense then sits at VDD, and no path is left from VDD through the
start-up. The output units give four tail currents, at least 2.7 µA at ss
and −40 °C. One run of the hold stack alone, gate at VDD and drain at 1.5 V,
gave at most 2.14 µA, at ff, −40 °C and 3.6 V. The smallest margin is 1.7
times, at −40 °C and 3.6 V.

- The kick feeds the nmos diode from VDD. A first version kicked by
  connecting the core's pmos gate to its nmos gate, and at −40 °C the cell
  never woke from PD, because the core's cascodes stay off while VBC is at
  VDD and no current came from anywhere.
- In a first version, without the two capacitors and with a weaker NOR, the
  sense node followed VDD through its coupling during a 1 µs ramp, and the
  latch came up released with the core off. An nmos capacitor from sense to
  VSS and a pmos capacitor from start to VDD now hold the latch in its start
  state until it has gain.
- The release is final. A core that stopped with sense at VDD would restart
  only through PD or a ramp from 0 V. Such a state is a DC solution of the
  cell, and ngspice's operating point found it once in an early version. No
  transient run of the present cell ended in it, and its operating point
  converges to the running state at all 12 points.

Power-down
----------

PD high pulls the core's pmos gate, VBP and VBC to VDD and the core's nmos
gate to VSS, so every leg and every tail is off. It also forces start low and
sense low, which rearms the start-up for the fall of PD. Each switch and the
PD inverter is a 0.42 / 1 µm device.

Benches
-------

Both benches load VBP and VBC with the gates of 31 tails (a source and a
cascode of 8 / 4 µm with m = 62, draining into 1.5 V) and measure one more
tail copy into a node held at 0.5 V. Their transients use Gear integration.
With the trapezoidal rule the current of the ideal source at the tail's drain
swung by about 15 % either way from one step to the next.

- benches/bias_startup.sp ramps VDD from 0 V to the point's VDD in 1 µs and
  runs to 21 µs, then again in 1 ms to 1.02 ms, with PD low. It prints the
  larger deviation of the tail current at the end of either run from the
  operating point's current (startup_error_pct), and the larger start-up
  leg current at the end of either run (startup_leg_na). The leg current is
  the sum of the drain currents of the NOR's enable device, the hold stack
  and the rearm device, which carry every path of the start-up from VDD.
- benches/bias_wakeup.sp prints the tail current with PD low (tail_ua), the
  stand-in's current at the same point (stand_in_ua), the cell's VDD current
  with PD low (supply_ua) and high (pd_na), and the wake-up. PD falls at 1 µs
  in 1 ns, and wakeup_us runs from its 50 % point to the first step of the
  last stretch within 1 % of tail_ua.

Results
-------

The rows below come from one `signoff run signoff/flash5.toml` on two
cores, whose verdict is SIGNOFF OPEN for rows on signoff/pending. The other
figures of the tables come from the logs of the same run.

.. list-table:: Tail current, wake-up and supply current by point
   :header-rows: 1

   * - Point
     - tail (µA)
     - stand-in (µA)
     - tail / stand-in
     - wake-up (µs)
     - supply (µA)
   * - tt, −40 °C, 3.0 V
     - 0.7858
     - 0.7768
     - 1.012
     - 3.33
     - 3.14
   * - tt, −40 °C, 3.6 V
     - 0.7910
     - 0.7768
     - 1.018
     - 3.01
     - 3.15
   * - tt, 125 °C, 3.0 V
     - 1.3262
     - 1.3266
     - 1.000
     - 2.98
     - 5.29
   * - tt, 125 °C, 3.6 V
     - 1.3334
     - 1.3266
     - 1.005
     - 2.48
     - 5.32
   * - ss, −40 °C, 3.0 V
     - 0.6804
     - 0.6755
     - 1.007
     - 3.78
     - 2.72
   * - ss, −40 °C, 3.6 V
     - 0.6850
     - 0.6755
     - 1.014
     - 3.37
     - 2.73
   * - ss, 125 °C, 3.0 V
     - 1.1483
     - 1.1535
     - 0.995
     - 3.24
     - 4.58
   * - ss, 125 °C, 3.6 V
     - 1.1546
     - 1.1535
     - 1.001
     - 2.66
     - 4.60
   * - ff, −40 °C, 3.0 V
     - 0.9290
     - 0.9139
     - 1.017
     - 2.91
     - 3.71
   * - ff, −40 °C, 3.6 V
     - 0.9350
     - 0.9139
     - 1.023
     - 2.65
     - 3.73
   * - ff, 125 °C, 3.0 V
     - 1.5677
     - 1.5606
     - 1.005
     - 2.75
     - 6.25
   * - ff, 125 °C, 3.6 V
     - 1.5761
     - 1.5606
     - 1.010
     - 2.31
     - 6.28

At tt, 27 °C and 3.3 V, `signoff sim` gives a tail current of 1.0045 µA
against the stand-in's 1.0000 µA, a wake-up of 2.72 µs and a supply current
of 4.01 µA.

.. list-table:: Rows of the bias cell, from the signoff run
   :header-rows: 1

   * - Row
     - Points
     - Least
     - Greatest
     - Limit
   * - bias_startup (%)
     - 12
     - 2.9e-6, tt, −40 °C, 3.6 V
     - 3.6e-4, ss, 125 °C, 3.0 V
     - at most 1
   * - bias_startup_leg (nA)
     - 12
     - 2.6e-7, ss, −40 °C, 3.0 V
     - 0.111, ff, 125 °C, 3.6 V
     - at most 1
   * - bias_wakeup (µs)
     - ss, −40 °C, 3.0 V and 3.6 V
     - 3.37 at 3.6 V
     - 3.78 at 3.0 V
     - at most 5
   * - bias_current (µA)
     - 12
     - 0.680, ss, −40 °C, 3.0 V
     - 1.576, ff, 125 °C, 3.6 V
     - 0.64 to 1.64
   * - bias_pd_current (nA)
     - 12
     - 0.059, ss, −40 °C, 3.0 V
     - 0.089, ff, 125 °C, 3.6 V
     - at most 100

- Both ramps end on the operating point at every point, to within 4e-4 %.
  At 125 °C the start-up leg reads 0.05 to 0.11 nA after the 1 µs ramp and
  0.01 to 0.05 nA after the 1 ms ramp, leakage that is still settling 20 µs
  after the ramp. At −40 °C it is below 3e-6 nA.
- The power-down current at ff, 125 °C and 3.6 V is 0.089 nA. About
  0.073 nA of it is ngspice's gmin of 1e-12 S across the device junctions.
  The same operating point with gmin at 1e-15 S reads 0.016 nA, the
  subthreshold leakage of the off devices. The schematic carries no
  junction areas, so drain junction leakage is not in these figures.

The wake-up count N
-------------------

The wake-up is slowest at ss and −40 °C, 3.78 µs at 3.0 V. ngspice holds
the bias resistor at its 25 °C value, while its card's law makes it 1.18
times longer at −40 °C at ss. One run of the same deck at ss and −40 °C with
the resistor drawn 1.18 times longer (l = 38.52 µm) gave a tail current of
0.573 µA and a wake-up of 4.08 µs at 3.0 V, and 0.577 µA and 3.67 µs at
3.6 V. That run is not a bench of its own.

The row's limit of 5 µs becomes about 5.4 µs with the resistor's law, which
six falling edges at 1 MHz cover. With one edge of margin, N = 7 serves any
cell that meets the row. The present cell would need 5 edges and one of
margin, N = 6. The stand-in second simulation of the whole converter is where
N is finally chosen.

Hand calculation
----------------

tests/test_bias.py computes the law at tt, 27 °C and 3.3 V from three
simulated or given quantities and compares it with the tail current of
benches/bias_wakeup.sp at the same point.

.. list-table:: Constant-gm law at tt, 27 °C, 3.3 V
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - n
     - 1.872
     - inverse subthreshold slope of one 8 / 1 µm finger of the ratio device, n-well at its source, 0.3 V drain-source, at 1 µA / 64 = 15.6 nA
   * - UT
     - 25.865 mV
     - k · 300.15 K / q
   * - ln K
     - 2.079
     - K = 64 / 8 fingers
   * - R
     - 102.84 kΩ
     - the cell's resistor with 0.1 V across it
   * - I = n UT ln K / R
     - 0.979 µA
     -
   * - simulated tail current
     - 1.0045 µA
     - 2.6 % above the hand figure, within the test's 15 %

With n taken deep in weak inversion (1.76 at 0.1 nA) the hand figure is
0.920 µA, and the simulated current lies 9 % above it. The difference is the
unit device's inversion level.

The same test file runs the wake-up bench at tt and 3.3 V at −40, 27 and
125 °C. I(−40 °C) / I(27 °C) is 0.7850 against T / 300.15 K = 0.7768, and
I(125 °C) / I(27 °C) is 1.3240 against 1.3265, so the current follows
absolute temperature to within 1.1 % (the test allows 3 %).

The law against the stand-in
----------------------------

The stand-in of the slice benches is 1.0 V × T / 300.15 K across a
0.69 × 317 µm res_xhigh_po, which is 1.000 µA at tt and 27 °C. Both follow
T over a res_xhigh_po resistance, so at every point the cell's tail current
lies within −0.5 % and +2.3 % of the stand-in's (table above). The largest
ratios are at −40 °C, where n rises a little.

The bounds of the bias_current row come from the same law. The lowest
current is 1 µA × 233.15 / 300.15 × R(tt) / R(ss) less 5 %, 0.64 µA, and the
highest is 1 µA × 398.15 / 300.15 × R(tt) / R(ff) plus 5 %, 1.64 µA. The
resistor's corners are 1.150 and 0.850 of its typical value. The 5 % covers
the spread of n over the corners and temperatures, the supply (0.6 %) and
the copy errors of the mirrors. tests/test_bias.py derives both bounds again
from the simulated resistor and fails while the row differs.

One run of benches/slice_op.sp with this cell in place of its stand-in, at
ss, −40 °C, 3.0 V, at ff, 125 °C, 3.6 V and at tt, 27 °C, 3.3 V, gave the
same gain within 0.7 %, the same tail headroom within 1 mV (0.706 V at ss,
−40 °C, tap 31) and the same output common mode within 1.0 %. That run is
not a bench of its own, and the slice benches still use the stand-in.

Checks of the benches
---------------------

tests/test_bias.py also runs both benches against stand-in cells whose tail
current, start-up leg and power-down current are set by behavioural sources
and level 1 transistors under the kit's names.

- The start-up error is the larger of the two ramps whichever ramp is worse,
  1.05 % past the row's limit and 0.95 % within it. A start-up leg of
  1.05 nA in either ramp is read as the worse one and lies past its limit.
  A cell without the rearm device prints no leg current, and a cell with no
  tail current prints nothing.
- Wake-ups of 5.05 µs and 4.95 µs read within 11 ns. A tail that PD leaves
  on, and a tail that is not within 1 % at the end of the run, print no
  wake-up. A tail current of 0.63 µA or 1.65 µA and a power-down current of
  101 nA are printed as they are, past their rows' limits. A cell with other
  ports prints nothing.
- The law's own functions refuse missing and garbled inputs and pick the
  worst temperature and the extreme resistances in either order.

Still open
----------

- The cell has no layout. The start-up leg is measured with device current
  probes of the schematic, which extraction renames, so that measurement
  must change with the layout.
- The wake-up with the resistor's temperature law is one run, not a bench.
  N is chosen from the stand-in second simulation of the whole converter.
- VDD dips are not in these benches. The power-on reset's benches ramp and
  dip VDD with the bias cell in place, and if a dip could leave the core off
  with the start-up released, the power-on reset should also drive PD of the
  bias cell.
- Mismatch is not simulated. From the kit's constants the ratio pair alone
  gives a sigma of about 1.5 % of the current (1.6 mV against the 0.10 V
  across R), which moves every tail together and shifts the output common
  mode, not the offset.
- The slice benches (offset, operating point, hold) still take their bias
  from the stand-in. They are to take this cell later.
