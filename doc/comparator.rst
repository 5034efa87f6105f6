Comparator slice
================

The converter has one comparator slice per ladder tap, 31 in a column. Each
slice compares VDIV with its tap on the rising edge of CLK and holds the
answer as the thermometer bit t_k until the next decision. Switches part the
latch from the preamp while it decides and resets, so that the latch's swing
stays off VDIV and the taps. The schematic is flash5/comparator.spice. Its sizes come from flash5/sizing.param, and
tests/test_comparator.py fails while the two differ. The slice is not laid
out yet.

Design
------

The slice is a preamp, a switch from each preamp output to the latch, a
StrongARM latch with a PMOS input pair, an inverter on each latch output and
an SR latch of two NAND gates.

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
   * - TRK
     - input
     - input switches closed while high; falls before CLKB falls and rises after CLKB rises
   * - TRKB
     - input
     - complement of TRK, for the dummy switches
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
   * - tail capacitor
     - cap_mim_m3_1 from the pair's common source to VSS
     - 8 × 8, about 0.14 pF
   * - input switches
     - nfet_g5v0d10v5 from outa and outb to the latch inputs ina and inb
     - 0.84 / 0.5
   * - dummy switches
     - nfet_g5v0d10v5 with drain and source shorted, one on each of outa, outb, ina and inb, gate on TRKB
     - 0.42 / 0.5
   * - latch (cells/latch.spice)
     - input pair, cross-coupled pmos and nmos, tail switch, four resets, two tail resets
     - 48 / 1, 8 / 1, 8 / 1, 2 / 2, 1 / 0.8, 1 / 0.8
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
power-down has L of 0.8 µm or more. The input switches are on in power-down
and the dummies have no channel path, so both are drawn at 0.5 µm.

Operation
---------

- While CLKB is high the latch's tail switch is off and its resets hold both
  outputs, both internal drains and the tail at VSS. The inverters then hold
  both NAND inputs high, so the SR latch keeps the last decision. TRK is
  high, and the latch inputs ina and inb follow outa and outb.
- TRK falls first and the switches open, so ina and inb hold the preamp's
  output at that instant, which is the sampling instant of the converter.
- When CLKB falls, the latch amplifies the held difference and one output
  rises to VDD. Its inverter pulls one NAND input low and sets or resets Q.
  The latch's swing throws ina and inb by more than a volt, but not outa and
  outb. With a quarter LSB at the input after the preamp's least gain of
  5.81, the latch cell decides in 10.5 ns at ss and −40 °C and in 13.1 ns at
  ss and 125 °C on its extracted layout, against 20 ns allowed (row
  latch_decision of `signoff run signoff/cabrel.toml`). Its tail now starts
  each decision from VSS, which costs about 3 ns against the first latch.
- CLKB rises and the latch returns to reset. Every node of the latch then
  stands where it stood when TRK fell, so ina and inb come back to the
  charge they held. TRK rises only after that, and the switches close on
  almost no difference.
- In power-down VBP goes to VDD and the gated clock holds CLKB high with TRK
  high, as the hold bench drives them, so the preamp draws no current and
  the slice keeps its output.

Kick
----

The first slice hung the latch's gates straight on outa and outb, which sit
on 1 MΩ loads. When CLKB fell, the latch's tail and inner nodes rose by most
of VDD and threw outa and outb up by about a volt through the gates of its
48 µm input devices. The pair's drains came up to its sources, the pair
starved, and its common source and gates carried the step to VDIV and the
tap. The reset threw it all the other way. On the bank the kick on VDIV was
+523 mV at the evaluate edge and −1.02 V at the reset edge at ss, 125 °C,
3.0 V, tap 1, and 17.6 mV of it was left at the next decision.

We tried the candidates on the bank of 31 slices with the divider, the
ladder and the bias cell, VIN a quarter LSB above tap 1 or tap 31, judged in
the second period of a 1 MHz clock against the operating point with every
latch in reset. The clocks came from ideal sources for these runs: CLKB with
2 ns edges and, where there are switches, TRK falling 5 ns before CLKB and
rising 22 ns after it, with TRKB its exact complement. The probe deck and
the candidate netlists are kept in flash5/kick_study/.

.. list-table:: Candidates on the bank, VDIV less its operating point (mV)
   :header-rows: 1

   * - Slice
     - Point, tap
     - Evaluate
     - Reset
     - Left at the decision
   * - first slice
     - ss, 125 °C, 3.0 V, 1
     - +523
     - −1018
     - +17.6
   * - pmos source follower between each output and the latch, 0.5 µA each
     - ss, 125 °C, 3.0 V, 1
     - +75
     - −270
     - −6.7
   * - switches 1 / 0.8 µm, no dummies
     - ss, 125 °C, 3.0 V, 1
     - −36
     - −58
     - −48, the switch's own charge as it opens
   * - switches with half-width dummies on outa and outb
     - ss, 125 °C, 3.0 V, 1
     - −29.3
     - −26.5
     - −0.22
   * - the same, dummies also on ina and inb, latch tail reset
     - ss, 125 °C, 3.0 V, 1
     - −24.5
     - −27.5
     - +0.04
   * - the same
     - ff, 125 °C, 3.6 V, 1
     - −35.2
     - −45.2
     - +0.18
   * - the same with a cascode on each drain of the pair, own n-well
     - ss, 125 °C, 3.0 V, 1
     - −12.5
     - −13.9
     - +0.07
   * - dummies on both sides, latch tail reset, 0.25 pF tail capacitor
     - ss, 125 °C, 3.0 V, 1
     - −5.9
     - −6.2
     - +0.02
   * - the same
     - ff, 125 °C, 3.6 V, 1
     - −10.1
     - −10.6
     - +0.03
   * - the same with a 1 pF tail capacitor
     - ss, 125 °C, 3.0 V, 1
     - −5.0
     - −5.1
     - −0.01
   * - the same
     - ff, 125 °C, 3.6 V, 1
     - −8.1
     - −8.3
     - +0.09
   * - the same
     - ss, −40 °C, 3.0 V, 1 and 31
     - −1.0, −0.7
     - −1.4, −1.1
     - +0.02, +0.01
   * - 0.25 pF tail capacitor and the cascode
     - ss, 125 °C, 3.0 V, 1
     - −3.9
     - −4.3
     - +0.01
   * - the same
     - ff, 125 °C, 3.6 V, 1
     - −5.6
     - −7.4
     - −0.00
   * - chosen: switches 0.84 / 0.5 µm, dummies on both sides, the latch cell's tail reset, 0.15 pF tail capacitor
     - ss, 125 °C, 3.0 V, 1
     - −3.5
     - −3.7
     - +0.01
   * - the same
     - ff, 125 °C, 3.6 V, 1
     - −6.0
     - −6.4
     - −0.00

The evaluate window begins 10 ns before TRK falls and so holds the
switches' own kick as they open. Each row is one run of
`python3 flash5/kick_study/probe.py CANDIDATE POINT TAP`; the first four
runs of the study read the kick against a second run with the clock stopped
instead of the operating point, which gives the same figure for a VIN held
still.

What the runs show:

- A follower parts the latch from outa only while it conducts. The reset
  edge pulls the follower's source down, the follower turns off, and its
  0.5 µA source needs most of a period to recover.
- Switches part the latch completely. With them the latch's own kick on
  VDIV is under 1.5 mV, and what is left comes from the switches. An nfet
  switch throws its channel charge onto outa and outb as it opens and takes
  it back as it closes, 110 to 140 mV at 1 / 0.8 µm.
- A dummy of half the switch's width, shorted and driven by TRKB, takes that
  charge back on its side. It takes it back a little late, because the
  device that leaves the on state couples through its channel and the one
  that enters through its overlap only, so a dip of 30 to 60 mV on outa and
  outb for about a nanosecond stays at each TRK edge.
- Between TRK falling and rising again, the latch's tail used to float,
  decaying from VDD for the whole reset phase. When the switches closed
  20 ns after reset, ina and inb stood 110 mV above outa, and the charge they
  shared with outa moved VDIV by 23 mV for tens of nanoseconds. A reset of
  the tail, two 1 / 0.8 µm nfets from the tail to the inner nodes, puts
  every node of the latch at VSS in reset, so ina and inb return to the
  charge they held within 2 mV.
- A step on both outa and outb reaches VDIV through the pair's gate-drain
  capacitance, and through its common source, which carries the n-well and
  the gate-source capacitance. Without help 0.42 of the step arrives at
  VDIV. A capacitor from the common source to VSS holds that node through a
  nanosecond step and cuts the kick by four with 0.25 pF, but only to 5 mV
  with 1 pF, because the gate-drain capacitance of 31 pairs still couples
  outa to VDIV directly.
- A cascode on each drain of the pair, in its own n-well, halves what is
  left. It costs a second n-well a side, and by the estimate of "cabrel and
  the flash5 supply-sense converter" (Kick) it leaves the pair about 0.3 V of
  drain-source voltage at VDIV = 0.325 V, where the slice now has 0.63 V at
  ff, 125 °C, 3.6 V.
- Smaller switches throw less charge: the chosen 0.84 / 0.5 µm switches
  with a 0.15 pF tail capacitor kick less than 1 / 0.8 µm switches with
  0.25 pF.

We chose the switches with dummies on both sides, the latch's tail reset and
the tail capacitor, without the cascode. The tail capacitor is the largest
that flash5/sizing.py allows: the least tail current must slew it across the
775 mV between code centres 0 and 31 at VDIV in 250 ns, which gives 8 × 8 µm
(0.15 pF at ss, −40 °C). The switches are the narrowest whose dummies can be
drawn at half width, 0.84 / 0.5 µm. Their time constant into the latch input
is 0.19 ns at most, and their overdrive at least 1.40 V, at the preamp's
output at taps 1 and 31 ("Comparator and resistor sizes").

The control logic makes TRK and TRKB from the gated clock ("Control logic
and power-on reset"). TRK falls a few gates after CLK rises, and CLKB falls
only after an RC delay. CLKB rises a few gates after CLK falls, and TRK rises
after the same delay. TRKB and TRK each take two stages from the same gate,
TRKB through a transmission gate, so their edges cross together.

Kick on the bank bench
~~~~~~~~~~~~~~~~~~~~~~

benches/bank.sp runs the chosen slice in the converter, with the control
logic's own clocks. The bank rows of signoff/converter.toml hold the kick at
each edge within ±5 mV, TRK's lead on CLKB at least 2 ns and its lag at
least 5 ns.

We ran the bank twice. The first run, ``signoff sim signoff/converter.toml
bank --schematic --corner C --at temp=T --at vdd=V`` at five of the 12 points
from commit 0e0b82f, read with the functions of benches/post/bank.py, had
TRKB taken from TRK's driver by one more inverter. TRKB then led TRK by 0.8
to 1.3 ns on both edges at the switches' threshold
(``python3 flash5/kick_study/track_skew.py first POINT``), and the reset
kick reached −14.67 mV at ff, 125 °C, 3.6 V, tap 1. As TRK rose, the
dummies gave their charge back onto outa alone before the switches joined
the latch input to it.

.. list-table:: First drivers, VDIV less its operating point (mV), tap 1 and tap 31
   :header-rows: 1

   * - Point
     - Evaluate, 1
     - Reset, 1
     - Evaluate, 31
     - Reset, 31
   * - ss, −40 °C, 3.0 V
     - +0.96
     - −3.50
     - +1.51
     - −4.32
   * - ss, 125 °C, 3.0 V
     - +3.08
     - −7.69
     - +1.56
     - −3.59
   * - tt, 125 °C, 3.6 V
     - +4.47
     - −12.13
     - +2.24
     - −6.06
   * - ff, −40 °C, 3.6 V
     - +1.12
     - −4.29
     - +1.65
     - −5.19
   * - ff, 125 °C, 3.6 V
     - +5.12
     - −14.67
     - +2.61
     - −7.36

TRKB now passes a transmission gate where TRK passes an inverter, and
track_skew.py gives the edges within 0.22 ns of each other at tt, 27 °C,
3.3 V, ff, −40 °C, 3.6 V and ss, 125 °C, 3.0 V (``python3
flash5/kick_study/track_skew.py drawn POINT``). The second run is
``signoff sim signoff/converter.toml bank --schematic -j 8 --at
temp=-40,125 --at vdd=3.0,3.6`` from commit b5755e8. Its run at tt, −40 °C,
3.6 V, tap 31 lost the solution 43 ns after it began, with the slices' SR
latches balanced at the operating point, so that point comes from
``signoff sim signoff/converter.toml bank --schematic --corner tt --at
temp=-40 --at vdd=3.6`` from commit 6247157, which starts each SR latch at
rest ("Whole converter", section Solver and lost solutions).

.. list-table:: Drivers of equal depth, VDIV or the tap less its operating point (mV), and the switch timing (ns)
   :header-rows: 1

   * - Point
     - Evaluate, 1
     - Reset, 1
     - Evaluate, 31
     - Reset, 31
     - TRK lead
     - TRK lag
   * - ss, −40 °C, 3.0 V
     - −1.23
     - −0.90
     - −1.19
     - +0.49
     - 28.1
     - 37.6
   * - ss, −40 °C, 3.6 V
     - −2.34
     - +0.52
     - −1.88
     - +1.56
     - 29.3
     - 37.3
   * - ss, 125 °C, 3.0 V
     - −3.03
     - −3.62
     - −0.94
     - −0.45
     - 32.1
     - 36.0
   * - ss, 125 °C, 3.6 V
     - −3.50
     - −4.24
     - −0.92
     - −1.04
     - 32.1
     - 36.1
   * - tt, −40 °C, 3.0 V
     - −2.04
     - +1.02
     - −1.80
     - +1.45
     - 24.9
     - 32.7
   * - tt, −40 °C, 3.6 V
     - −2.98
     - +1.35
     - −2.37
     - +1.52
     - 25.6
     - 32.0
   * - tt, 125 °C, 3.0 V
     - −3.82
     - −4.28
     - −1.25
     - −0.60
     - 27.8
     - 31.5
   * - tt, 125 °C, 3.6 V
     - −4.30
     - −5.05
     - −1.35
     - −1.92
     - 28.0
     - 31.2
   * - ff, −40 °C, 3.0 V
     - −2.45
     - −2.64
     - +2.42
     - +1.04
     - 21.8
     - 27.9
   * - ff, −40 °C, 3.6 V
     - −3.78
     - +1.41
     - −1.34
     - +1.91
     - 22.1
     - 27.1
   * - ff, 125 °C, 3.0 V
     - −5.16
     - −4.82
     - −1.69
     - −1.69
     - 23.9
     - 27.0
   * - ff, 125 °C, 3.6 V
     - −5.34
     - −6.69
     - −1.71
     - −1.87
     - 23.9
     - 26.6

Every largest figure is on VDIV, and what is left at each decision lies
within ±0.015 mV. The reset kick at ff, 125 °C, 3.6 V, tap 1 fell from
−14.67 to −6.69 mV, and the figures now match the probe with ideal clocks
(−6.0 and −6.4 mV there). Tap 1 at 125 °C still misses ±5 mV at three points:
ff, 3.0 V at the evaluate edge (−5.16 mV), ff, 3.6 V at both edges (−5.34
and −6.69 mV) and tt, 3.6 V at the reset edge (−5.05 mV). Every tap 31
figure and every point at −40 °C lies within ±3.8 mV. TRK leads CLKB by 21 to
32 ns and lags it by 26 to 38 ns, against 2 and 5 ns.

What is left at tap 1 is the switches' own charge, which grows with the
overdrive of TRK above the preamp outputs, so it is larger at 3.6 V than at
3.0 V. It is largest at ff, 125 °C, as in the probe with ideal clocks. The candidates that cut it further, a cascode in its own
n-well and a larger tail capacitor, are limited by the headroom and the
slewing budget above, so kick_evaluate and kick_reset stay missed at those
three points.

Hand calculation of the kick
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The evaluate edge of the chosen slice at ss, 125 °C, 3.0 V, tap 1, worked by
hand and checked against `python3 flash5/kick_study/probe.py chosen ss125 1
--hold`, the probe with ideal clocks and the latches held in reset, so that
only the switches move. It prints outa, ina and the common source of slice 1
where VDIV moves most.

.. list-table::
   :header-rows: 1

   * - Link
     - By hand
     - Probe
   * - While TRK falls from 3.0 V to where the switch stops conducting, 1.60 V (its overdrive is 1.40 V there, "Comparator and resistor sizes"), the switch couples the fall onto outa and ina together through its channel, 0.84 × 0.5 µm at 2.94 fF/µm², and its two overlaps, 0.84 µm at 0.368 fF/µm each (the kit's cgdo and the fringe): 1.85 fF, 2.59 fC. The dummies on outa and ina are off then and take back only through their overlaps, four of 0.42 µm, over TRKB's first 1.4 V: 0.87 fC. The net 1.72 fC lands on outa (22 fF of load, 12 fF of the pair's drain, 1 fF of switch and dummy) and ina (35 fF of the latch input device's overlaps).
     - 1.72 fC / 70 fF = 24.6 mV down
     - outa 19.5 mV and ina 16.1 mV down
   * - outa and outb reach VDIV through the gate overlap of the pair, 10 µm at 0.368 fF/µm a side, 228 fF for the 31 slices, against the 1.975 pF of VDIV that the sizing counts.
     - 228 / 2203 = 0.103 of the step
     - 3.54 / 19.5 = 0.18
   * - VDIV
     - 2.5 mV down
     - 3.54 mV down

The hand figure is 1.4 times below the probe's, inside the factor of 2. The
first link is 1.3 times high, because the dummies begin to conduct before
TRK's fall is over. The second is 1.8 times low, because it leaves out the
path through the common source, which moved 1.2 mV in the probe, a third of
VDIV's step, and the pair's intrinsic gate-drain charge.

The reset edge works the same way, from the same probe run, which prints
outa's largest excursion in the reset window, −28.9 mV, and VDIV's, −3.73 mV.
With ideal clocks TRK rises as TRKB falls.

.. list-table::
   :header-rows: 1

   * - Link
     - By hand
     - Probe
   * - While TRK rises from 0 to 1.60 V the switch is still off and couples onto outa through one overlap, 0.31 fF, +0.49 fC. Over the same time TRKB falls from 3.0 V to 1.40 V. The dummy on outa conducts down to 1.60 V and couples through its channel, 0.42 × 0.5 µm at 2.94 fF/µm², and both overlaps, 0.93 fF over 1.40 V, then through its overlaps alone, −1.36 fC in all. Before the switch joins the latch input, outa alone (35 fF) holds the net −0.87 fC.
     - −0.87 fC / 35 fF = 24.7 mV down
     - outa 28.9 mV down
   * - outa to VDIV, as at the evaluate edge
     - 0.103 of the step, 2.54 mV down
     - 3.73 mV down

The hand figure is 1.5 times below the probe's at VDIV and 1.2 times below
it at outa. Once the switch conducts, its channel takes back from outa and
ina together what the dummies gave, and the probe leaves +0.005 mV at the
decision.

Offset
------

In the first slice the preamp's outputs sat on 1 MΩ loads, and the latch
kicked both of them by about 1 V when its tail switch closed. Any
capacitance that one output carried and the other did not turned that kick
into offset, and the latch's own mismatch changed the kick on each side.
Four choices followed from it, made before the input switches came in.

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
and finds the trip of one slice by bisection. Each decision is an 80 ns
transient from the operating point in reset, with TRK falling at 2 ns and
CLKB at 5 ns, and reads Q at the end. With the tail reset the latch takes
longer to resolve the last halvings' 0.2 mV: at ss, 125 °C, 3.0 V a 30 ns
read, as the bench first had, moved sample 6 from +1.07 to −3.61 mV and the
40-sample row to −8.02 to +6.61 mV in the CI run of commit 0e0b82f. Two decisions at ±25 mV, one LSB at the tap, must come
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

The row runs in `signoff run signoff/flash5.toml`, which holds it to ±10 mV on
the schematic while the slice has no layout. The table comes from the same
bench and seeds, ``signoff sim signoff/flash5.toml offset --schematic -j 6
--at temp=-40,125 --at vdd=3.0,3.6``, on the slice with input switches and
the 80 ns decisions.

.. list-table:: Offset row on the schematic, 40 samples at tap 1
   :header-rows: 1

   * - Point
     - Mean (mV)
     - Sigma (mV)
     - Mean − 3σ (mV)
     - Mean + 3σ (mV)
   * - tt, −40 °C, 3.0 V
     - −0.10
     - 1.97
     - −6.03
     - 5.82
   * - tt, −40 °C, 3.6 V
     - −0.08
     - 1.98
     - −6.03
     - 5.87
   * - tt, 125 °C, 3.0 V
     - −0.13
     - 2.03
     - −6.22
     - 5.96
   * - tt, 125 °C, 3.6 V
     - −0.13
     - 2.03
     - −6.22
     - 5.96
   * - ss, −40 °C, 3.0 V
     - −0.09
     - 1.95
     - −5.95
     - 5.77
   * - ss, −40 °C, 3.6 V
     - −0.08
     - 1.97
     - −6.01
     - 5.84
   * - ss, 125 °C, 3.0 V
     - −0.13
     - 2.01
     - −6.14
     - 5.89
   * - ss, 125 °C, 3.6 V
     - −0.16
     - 2.04
     - −6.27
     - 5.96
   * - ff, −40 °C, 3.0 V
     - −0.12
     - 1.97
     - −6.04
     - 5.80
   * - ff, −40 °C, 3.6 V
     - −0.10
     - 1.99
     - −6.07
     - 5.87
   * - ff, 125 °C, 3.0 V
     - −0.12
     - 2.01
     - −6.14
     - 5.90
   * - ff, 125 °C, 3.6 V
     - −0.12
     - 2.03
     - −6.19
     - 5.96

The worst point is ss, 125 °C and 3.6 V, with mean minus three sigma of
−6.27 mV. The first slice read 6.64 mV at its worst point, ff, 125 °C and
3.6 V, where the kick on outa turned capacitance differences into offset;
the switches keep that kick off outa, and every point now lies between
1.95 and 2.04 mV of sigma.

A fresh draw at the worst point, ``signoff sim signoff/flash5.toml offset
--schematic --corner ss --at temp=125 --at vdd=3.6 --samples 300 -j 6``,
repeats the row's 40 samples as its first 40 (same seeds) and adds 260.
Samples 41 to 300 alone give a mean of −0.15 mV and a sigma of 2.35 mV, so
mean minus three sigma of −7.21 mV and plus three sigma of 6.91 mV, inside
±10 mV and under the 9.5 mV that would call for a new sizing. The row's 40
read 13 % low in sigma against them.

At tt, 27 °C and 3.3 V the first slice gave, with `signoff sim` and 300
samples, a sigma of 2.33 mV and a mean of −0.09 mV, and with the row's 40
samples 1.92 mV and 0.04 mV, 18 % low, which 40 samples allow.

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
- The kick of the bank misses ±5 mV at tap 1 at three points at 125 °C, at
  most −6.69 mV at the reset edge at ff, 125 °C, 3.6 V, and the rows
  kick_evaluate and kick_reset of signoff/converter.toml stay missed there.
- Nothing resets or equalises the latch inputs before the switches close,
  so a full-scale step of VIN still moves VDIV by up to 23.7 mV on the
  kickback bench ("Whole converter").
