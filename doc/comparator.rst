Comparator slice
================

The converter has one comparator slice per ladder tap, 31 in a column. Each
slice compares VDIV with its tap on the rising edge of CLK and holds the
answer as the thermometer bit t_k until the next decision. The schematic is
flash5/comparator.spice. Its sizes come from flash5/sizing.param, and
tests/test_comparator.py fails while the two differ. The slice is not laid
out yet.

Design
------

The slice is a preamp, a StrongARM latch with a PMOS input pair, an inverter
on each latch output and an SR latch of two NAND gates.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - INP
     - input
     - VDIV
   * - INN
     - input
     - tap k of the ladder
   * - CLKB
     - input
     - latch clock, evaluating while low, so the decision falls on the rising edge of CLK
   * - VBP
     - input
     - gate of the tail source, from the bias cell
   * - VBC
     - input
     - gate of the tail cascode, from the bias cell
   * - Q
     - output
     - t_k, high after a decision with INP above INN
   * - QB
     - output
     - complement of Q
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V

.. list-table:: Devices
   :header-rows: 1

   * - Part
     - Devices
     - Size (W / L in µm)
   * - tail source and cascode
     - pfet_g5v0d10v5, one of each
     - 2 × 8 / 4 each, a unit of cabrel's mirror
   * - input pair
     - abba_p_w2p5_l6_u4, n-well on the common source
     - 4 × 2.5 / 6 a side
   * - loads
     - res_xhigh_po to VSS, two
     - 0.69 × 317, 1 MΩ
   * - latch (cells/latch.spice)
     - input pair, cross-coupled pmos and nmos, tail switch, four resets
     - 48 / 1, 8 / 1, 8 / 1, 2 / 2, 1 / 0.8
   * - inverters (cells/inverter.spice)
     - pmos and nmos
     - 2 / 0.8 and 1 / 0.8
   * - NAND gates (cells/nand2.spice)
     - two pmos in parallel, two nmos in series
     - 2 / 0.8

The tail carries 1 µA at tt and 27 °C and follows the constant-gm law that
the sizing assumed, a current proportional to absolute temperature over a
res_xhigh_po resistance. The loads then set an output common mode of 0.5 V
at 27 °C, 0.39 V at −40 °C and 0.66 V at 125 °C. Every device that is off in
power-down has L of 0.8 µm or more.

Operation
---------

- While CLKB is high the latch's tail switch is off and its four resets hold
  both outputs and both internal drains at VSS. The inverters then hold both
  NAND inputs high, so the SR latch keeps the last decision.
- When CLKB falls, the latch amplifies the preamp's differential output and
  one output rises to VDD. Its inverter pulls one NAND input low and sets or
  resets Q. With a quarter LSB at the input after the preamp's least gain of
  5.81, the latch cell decides in 7.6 ns at ss and −40 °C and in 9.9 ns at
  ss and 125 °C on its extracted layout, against 20 ns allowed.
- In power-down VBP goes to VDD and the gated clock holds CLKB high, as the
  hold bench drives them, so the preamp draws no current and the slice keeps
  its output.

Offset
------

The preamp's outputs sit on 1 MΩ loads, and the latch kicks both of them by
about 1 V when its tail switch closes. Any capacitance that one output
carries and the other does not turns that kick into offset, and the latch's
own mismatch changes the kick on each side. Four choices follow from it.

- The input pair is cabrel's ABBA pair with its gates paired on their
  drains, so both drains cover the same diffusion and the dummies sit on the
  common source. With the dummies on DA, as cabrel first drew every pair,
  and a first latch with input devices of 32 / 1 µm, the offset bench read
  −8.3 mV of systematic offset at tt and 27 °C. With them on the source it
  read 0.1 mV, within the bisection step, and it still does.
- The latch is drawn with its halves as mirror images and its buses crossed
  at the centre line, so that INP and INN carry equal wiring. With the
  latch's extracted netlist in the slice the offset bench reads −0.10 mV at
  tt and 27 °C, −0.29 mV at ff and 125 °C and −0.10 mV at ss and −40 °C.
  A first drawing with its buses at different heights read −6.0 mV,
  −7.1 mV and −5.2 mV at the same points.
- The latch's tail switch is a slow 2 / 2 µm device. It lowered the sigma at
  ff, 125 °C and 3.6 V from 2.22 mV to 2.03 mV with 64 / 1 µm input devices,
  in 40 samples.
- The latch input pair is larger than its own offset limit of 5 mV needs.
  A 10 mV shift on one latch input device moves the slice's trip by 1.8 mV
  at tt and 27 °C and at ss and −40 °C, close to the preamp gain of 6, but
  by 3.7 mV at ff, 125 °C and 3.6 V. The same shift on a cross-coupled
  device moves it by 0.2 to 0.6 mV. At 48 / 1 µm the latch's input pair
  adds about 0.9 mV of sigma at that point, and the preamp's output time
  constant stays at 68 ns at ss and −40 °C, which the settling budget
  allows. Input devices of 64 / 1 µm gave 85 ns there.

These figures come from the offset bench on copies of the slice with the
change in question, run with `signoff sim signoff/flash5.toml offset
--schematic`, or with ngspice as tests/test_comparator.py runs it where the
latch's extracted netlist stands in for its schematic. They are without
mismatch where no sample count is given.

The offset bench, benches/offset.sp, holds VDIV and the tap as DC sources
and finds the trip of one slice by bisection. Each decision is a 30 ns
transient from the operating point in reset, with CLKB falling at 5 ns, and
reads Q at the end. Two decisions at ±25 mV, one LSB at the tap, must come
out low and high. Eight more halve the bracket to 0.2 mV, and the run prints
the bracket's centre as offset_mv. A run whose ends do not bracket the trip,
or whose preamp output starts outside the supply, prints no figure and so
fails its sample.

The kit's res_xhigh_po body falls to zero resistance near 1.8 kV across a
317 µm load. That gives the slice a second operating point with the preamp
some 2,600 V below ground, which ngspice's first Newton try and its gmin
stepping each reached for two samples. The slice's benches therefore find
every operating point by source stepping alone, and the offset bench starts
each decision from a reset circuit.

The study "Offset against tap voltage" gives the offset at each tap. The
n-well of the pair rides on its common source, so the pair has no body effect and the
sigma moves little with the tap. It is largest at tap 1 at 125 °C, where the
pair's source-drain voltage is least, 2.17 mV against 1.91 mV at tap 31 at
ff, 125 °C and 3.6 V. The bench runs at the tap the study names.

From `signoff run signoff/flash5.toml`, which holds the row to ±10 mV on the
schematic while the slice has no layout:

.. list-table:: Offset row on the schematic, 40 samples at tap 1
   :header-rows: 1

   * - Point
     - Mean (mV)
     - Sigma (mV)
     - Mean − 3σ (mV)
     - Mean + 3σ (mV)
   * - tt, −40 °C, 3.0 V
     - 0.05
     - 1.94
     - −5.76
     - 5.85
   * - tt, −40 °C, 3.6 V
     - 0.04
     - 1.95
     - −5.80
     - 5.88
   * - tt, 125 °C, 3.0 V
     - 0.11
     - 2.05
     - −6.04
     - 6.25
   * - tt, 125 °C, 3.6 V
     - 0.11
     - 2.10
     - −6.19
     - 6.41
   * - ss, −40 °C, 3.0 V
     - 0.04
     - 1.91
     - −5.69
     - 5.77
   * - ss, −40 °C, 3.6 V
     - 0.02
     - 1.93
     - −5.77
     - 5.81
   * - ss, 125 °C, 3.0 V
     - 0.08
     - 1.99
     - −5.89
     - 6.05
   * - ss, 125 °C, 3.6 V
     - 0.10
     - 2.05
     - −6.05
     - 6.25
   * - ff, −40 °C, 3.0 V
     - 0.05
     - 1.94
     - −5.79
     - 5.88
   * - ff, −40 °C, 3.6 V
     - 0.04
     - 1.94
     - −5.77
     - 5.85
   * - ff, 125 °C, 3.0 V
     - 0.13
     - 2.11
     - −6.19
     - 6.45
   * - ff, 125 °C, 3.6 V
     - 0.13
     - 2.17
     - −6.38
     - 6.64

The worst point is ff, 125 °C and 3.6 V, with a mean of 0.13 mV and mean
plus three sigma of 6.64 mV. Run as `signoff sim` at the three corners in
turn, the 480 runs took 2 min 35 s on 8 cores and 19.0 minutes of CPU, about
2.4 s a run.

At tt, 27 °C and 3.3 V, `signoff sim` with 300 samples gives a sigma of
2.33 mV and a mean of −0.09 mV, and with the row's 40 samples 1.92 mV and
0.04 mV. The 40 samples read 18 % low there, which 40 samples allow. Scaled
by the same ratio, the worst point's sigma would be 2.63 mV and its mean
plus three sigma 8.0 mV.

Operating point
---------------

benches/slice_op.sp holds the latch in reset and prints, at taps 1 and 31,
the preamp gain over a 1 mV step, the pair's source-drain voltage, the
headroom left for the cascoded tail, the output common mode, the input
capacitance and the output time constant from a 100 kHz ac run. Its rows are
stretch rows of signoff/flash5.toml until the slice is laid out.

.. list-table:: Operating point, taps 1 and 31 at all 12 points, from the same run
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Limit
   * - gain
     - 5.81, ff, −40 °C, 3.0 V, tap 31
     - 6.62, ss, 125 °C, 3.6 V, tap 31
     - at least 5.81
   * - pair VSD (V)
     - 0.628, ff, 125 °C, 3.6 V, tap 1
     - 1.905, ss, −40 °C, tap 31
     - at least 0.25
   * - tail headroom (V)
     - 0.707, ss, −40 °C, 3.0 V, tap 31
     - 2.309, ff, 125 °C, 3.6 V, tap 1
     - at least 0.6
   * - output common mode (V)
     - 0.388 at −40 °C
     - 0.663 at 125 °C
     -
   * - input capacitance (fF)
     - 54.0
     - 58.9
     -
   * - output time constant (ns)
     - 47.7
     - 69.2
     -

Thirty-one inputs of 58.9 fF and the sizing's 0.15 pF allowance for the
VDIV route give 1.98 pF, within the 2.0 pF budget. The slice's gain equals
the sizing's to within 0.1 %, so the gain row has almost no margin at ff,
−40 °C.

Hold
----

benches/hold.sp clocks the slice at 1 MHz with a quarter LSB either side of
tap 16, changing sign in every reset phase, and puts it through 2 µs of
power-down with the input changing sign inside it. It reads each decision
100 ns after it and counts the decisions that Q loses before the next one,
in the reset phase or in power-down. It runs at ff, −40 °C and 3.6 V and at
ss, 125 °C and 3.0 V.

At both points the slice made all five decisions right and lost none in the
reset phases or in power-down (hold_decisions and hold_changes 0 in the same
run).

The first decision after power-down comes 2.3 µs after PD falls, as the
wake-up counter is to hold it off. In a first version of the bench it came
0.3 µs after, and at ff and −40 °C it went the wrong way. The bias cell's own
recovery will set the wake-up counter's N.

Checks of the benches
---------------------

tests/test_comparator.py runs the benches with ngspice, the kit's models and
the project's init lines, as signoff does.

- The bisection is run against a stand-in slice that decides at a set trip.
  It finds trips of 3.0, −7.3, 24.9 and −24.9 mV to within the bisection
  step. Trips of 25.1 and −25.1 mV (both ends alike) and a stand-in of the
  wrong sense (ends high and low) print no figure, and so does a stand-in
  whose preamp output starts at −0.01 V or 3.31 V.
- A deliberate 5 mV source in series with INP, at tt and 27 °C without
  mismatch, reads 4.98 mV by bisection. A clocked run at 1 MHz with INP
  ramped by 0.1 mV a decision first reads high at 5.05 mV. Both lie within
  0.5 mV of 5 mV, and within 0.3 mV of each other.
- The hold bench catches a copy of the slice without the inverters, in
  which both NAND inputs fall low in every reset phase.
- The slice's output time constant at ss, −40 °C and 3.0 V lies within 10 %
  of the sizing's estimate (68.4 and 65.5 ns), and its gain within 2 %.

Not done
--------

- The slice is not laid out, so the offset row holds only its schematic and
  stays pending.
- The bias comes from a reference leg in each bench, fed by an ideal
  current source that follows the sizing's law. The bias cell is not built.
- The 200-sample Monte Carlo of the trips that the datasheet needs is not
  run. A 300-sample run of the offset bench at tt is reported above.
- The settling of VDIV into 31 slices is only estimated by the sizing. The
  speed bench of the whole converter will measure it.
