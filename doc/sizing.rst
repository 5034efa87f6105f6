.. Written by flash5/sizing.py. Run `make sizing` after a change.

Comparator and resistor sizes
=============================

flash5/sizing.py reads the kit's mismatch constants, runs an ngspice operating point
and a small-signal analysis of every candidate preamp at each point of the offset row,
and keeps the candidate of least drawn area that meets every limit below. The
schematics and the layout scripts read the sizes from flash5/sizing.param.

Method
------

- The candidates span the pair's unit width and length, the tail current and the
  output common mode at tt and 27 C. Each preamp has an ABBA pair of four units a
  side with its n-well on the common source and res_xhigh_po loads to VSS.
- The tail follows the law of a weak-inversion constant-gm bias, a current
  proportional to absolute temperature over the resistance of a res_xhigh_po
  reference. The output common mode therefore scales with temperature, and the
  resistor corners cancel in it.
- Gain is the differential output over a 1 mV input step at the operating point.
  ID/(gm UT) is the effective slope factor of the VDIV-side device. The load
  term refers the mismatch of two loads through the output common mode over the gain.
- The input capacitance is read from a 100 kHz ac run and includes the Miller
  charge of the drain overlap. The VDIV node is charged with it for all 31
  comparators, although a comparator far from its trip presents less.
- ngspice leaves out the temperature coefficient of the res_xhigh_po body, so the
  divider's Thevenin resistance is scaled by hand with the kit's tc1 and tc2.
  The preamp's common mode and gain do not depend on it, because the loads and the
  tail reference share it.
- The settling check takes VDIV and the preamp output as two poles in series. The
  preamp output is loaded by one input of the latch cell in reset, whose common
  source node floats there about one threshold above the gates.
- The latch cell's input pair was chosen on the slice benches (see "Comparator
  slice"), and the sizing reads it from cells/latch.spice. Its term here is
  referred through the preamp gain. The latch's kick at the decision lowers that
  gain to about 2.7 at ff, 125 C and 3.6 V, so the slice's Monte Carlo, not
  this term, judges the latch.
- The schematic preamp is symmetric, so its systematic offset reads zero here.
  The latch's and the layout's systematic offsets come from the slice benches.
- Each input switch is sized at the chosen preamp's output at taps 1 and 31, that
  is at VDIV = 0.325 V and 1.075 V, gate at VDD. Its on-resistance into the latch
  input must be fast beside the preamp output, and its overdrive must leave room
  for the slow corner's threshold. The dummies are half its width.
- The tail capacitor is the largest that the least tail current slews across the
  step between code centres 0 and 31 at VDIV in a quarter of a period. The kick it
  holds off VDIV is judged on the bank, not here.

.. list-table:: Kit constants
   :header-rows: 1

   * - Constant
     - Value
   * - threshold mismatch, pfet_g5v0d10v5
     - 12.00 mV um a device
   * - threshold mismatch, nfet_g5v0d10v5
     - 8.20 mV um a device
   * - res_xhigh_po body
     - 4.64 % um
   * - res_xhigh_po head
     - 6.30 % root um

.. list-table:: Sizes
   :header-rows: 1

   * - Part
     - Size
     - Figure
   * - input pair
     - 4 x 2.5 / 6 um a side
     - 2.191 mV sigma
   * - tail
     - 1 uA at tt and 27 C
     - output common mode 0.5 V
   * - loads
     - 0.69 x 317.000 um, 1000 kohm
     - 0.314 % sigma each
   * - latch input pair
     - 48 / 1 um
     - 2.449 mV sigma of its own
   * - ladder segment
     - 2.85 x 5.7 um
     - 0.691 and 0.772 mV sigma at taps 8 and 12
   * - divider unit
     - 2.85 x 139.635 um
     - 0.2079 % sigma of the ratio

.. list-table:: Offset at the worst point
   :header-rows: 1

   * - Contributor
     - Sigma at the input (mV)
   * - input pair
     - 2.191
   * - latch
     - 0.400
   * - loads
     - 0.481
   * - total, ff 125 C 3.0 V, tap 1
     - 2.278, limit 2.3, largest term input pair

.. list-table:: Preamp at each point
   :header-rows: 1

   * - Point
     - Tap
     - Gain
     - ID/(gm UT)
     - Output common mode (V)
     - Pair VSD (V)
     - Tail headroom (V)
     - Input capacitance (fF)
     - Output time constant (ns)
     - Sigma (mV)
   * - tt -40 C 3.0 V
     - 1
     - 6.04
     - 3.15
     - 0.388
     - 1.124
     - 1.487
     - 55.1
     - 58.1
     - 2.246
   * - tt -40 C 3.0 V
     - 31
     - 6.03
     - 3.16
     - 0.388
     - 1.873
     - 0.739
     - 54.7
     - 57.9
     - 2.246
   * - tt -40 C 3.6 V
     - 1
     - 6.04
     - 3.15
     - 0.388
     - 1.124
     - 2.087
     - 55.1
     - 56.3
     - 2.246
   * - tt -40 C 3.6 V
     - 31
     - 6.03
     - 3.16
     - 0.388
     - 1.873
     - 1.339
     - 54.7
     - 56.2
     - 2.246
   * - tt 125 C 3.0 V
     - 1
     - 6.39
     - 2.97
     - 0.663
     - 0.653
     - 1.684
     - 58.1
     - 58.0
     - 2.271
   * - tt 125 C 3.0 V
     - 31
     - 6.41
     - 2.97
     - 0.663
     - 1.401
     - 0.936
     - 57.4
     - 57.8
     - 2.271
   * - tt 125 C 3.6 V
     - 1
     - 6.39
     - 2.97
     - 0.663
     - 0.653
     - 2.284
     - 58.1
     - 56.2
     - 2.271
   * - tt 125 C 3.6 V
     - 31
     - 6.41
     - 2.97
     - 0.663
     - 1.401
     - 1.536
     - 57.4
     - 56.1
     - 2.271
   * - ss -40 C 3.0 V
     - 1
     - 6.22
     - 3.06
     - 0.388
     - 1.157
     - 1.455
     - 54.4
     - 68.1
     - 2.243
   * - ss -40 C 3.0 V
     - 31
     - 6.21
     - 3.06
     - 0.388
     - 1.905
     - 0.707
     - 54.0
     - 67.9
     - 2.243
   * - ss -40 C 3.6 V
     - 1
     - 6.22
     - 3.06
     - 0.388
     - 1.157
     - 2.055
     - 54.4
     - 66.0
     - 2.243
   * - ss -40 C 3.6 V
     - 31
     - 6.21
     - 3.06
     - 0.388
     - 1.905
     - 1.307
     - 54.0
     - 65.8
     - 2.243
   * - ss 125 C 3.0 V
     - 1
     - 6.60
     - 2.87
     - 0.663
     - 0.681
     - 1.656
     - 57.4
     - 67.9
     - 2.266
   * - ss 125 C 3.0 V
     - 31
     - 6.62
     - 2.87
     - 0.663
     - 1.429
     - 0.908
     - 56.8
     - 67.7
     - 2.266
   * - ss 125 C 3.6 V
     - 1
     - 6.60
     - 2.87
     - 0.663
     - 0.681
     - 2.256
     - 57.4
     - 65.9
     - 2.266
   * - ss 125 C 3.6 V
     - 31
     - 6.62
     - 2.87
     - 0.663
     - 1.429
     - 1.508
     - 56.8
     - 65.7
     - 2.266
   * - ff -40 C 3.0 V
     - 1
     - 5.82
     - 3.27
     - 0.388
     - 1.094
     - 1.518
     - 55.8
     - 48.6
     - 2.251
   * - ff -40 C 3.0 V
     - 31
     - 5.81
     - 3.28
     - 0.388
     - 1.842
     - 0.770
     - 55.5
     - 48.4
     - 2.251
   * - ff -40 C 3.6 V
     - 1
     - 5.82
     - 3.27
     - 0.388
     - 1.094
     - 2.118
     - 55.8
     - 47.1
     - 2.251
   * - ff -40 C 3.6 V
     - 31
     - 5.81
     - 3.28
     - 0.388
     - 1.842
     - 1.370
     - 55.5
     - 47.0
     - 2.251
   * - ff 125 C 3.0 V
     - 1
     - 6.12
     - 3.10
     - 0.663
     - 0.628
     - 1.709
     - 58.9
     - 48.5
     - 2.278
   * - ff 125 C 3.0 V
     - 31
     - 6.15
     - 3.09
     - 0.663
     - 1.376
     - 0.961
     - 58.1
     - 48.3
     - 2.278
   * - ff 125 C 3.6 V
     - 1
     - 6.12
     - 3.10
     - 0.663
     - 0.628
     - 2.309
     - 58.9
     - 47.0
     - 2.278
   * - ff 125 C 3.6 V
     - 31
     - 6.15
     - 3.09
     - 0.663
     - 1.376
     - 1.561
     - 58.1
     - 46.9
     - 2.278

.. list-table:: Input node and trips
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - largest Thevenin resistance at VDIV
     - 108.7 kohm
     - 
   * - capacitance at VDIV, 31 inputs and 0.15 pF of route
     - 1.975 pF
     - 2 pF
   * - step left after one period, ss -40 C 3.0 V, tap 1
     - 13.90 / 1000
     - 15.62 / 1000
   * - trip at 2.5 V, 3 sigma and 8.9 mV systematic
     - 47.9 mV
     - 60 mV
   * - trip at 3 V, 3 sigma and 8.9 mV systematic
     - 49.6 mV
     - 60 mV

.. list-table:: Input switches and tail capacitor
   :header-rows: 1

   * - Part
     - Figure at the worst point
     - Limit
   * - input switch, 0.84 / 0.5 um, dummies 0.42 um
     - 0.19 ns into the latch, ff 125 C 3.0 V, tap 31
     - 0.1 of the output time constant, 48.3 ns
   * - switch overdrive at the preamp output
     - 1.399 V, ss 125 C 3.0 V, tap 1
     - at least 0.5 V
   * - tail capacitor, 8 x 8 um cap_mim_m3_1
     - 0.152 pF slewed across 0.775 V in 174 ns at 0.675 uA, ss -40 C 3.0 V
     - 250 ns
