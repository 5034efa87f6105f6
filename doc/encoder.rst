Encoder
=======

The encoder turns the 31 thermometer bits of the comparator bank into CODE[4:0] and the two flags. It is a column of 31 rows of the drawn tile gray_slice, one beside each comparator, and two flag gates. Each row holds a majority gate and an XOR2. flash5/encoder.py writes the column as the subcircuit encoder in flash5/encoder.spice.

Design
------

- Row k corrects t_k to c_k, the majority of t(k−1), t_k and t(k+1), with t_0 = 1 below the first row and t_32 = 0 above the last.
- The Gray bits are g_4 = c_16, g_3 = c_8 ⊕ c_24, g_2 = c_4 ⊕ c_12 ⊕ c_20 ⊕ c_28, g_1 the XOR of c_2, c_6, … c_30 and g_0 the XOR of the 16 odd bits. Each is a balanced tree of XOR2 gates, 26 in all.
- The binary code follows as b_4 = g_4 and b_j = b_(j+1) ⊕ g_j, four XOR2 gates more. Row 16's majority drives D4 directly, since c_16 is g_4 and b_4 at once.
- g_0 is four XOR2 gates deep, and D0 = D1 ⊕ g_0 is the fifth. The longest path from a thermometer bit to a register input is one majority gate and five XOR2 gates.
- BYPASS is ¬c_8 from an inverter, and RATIO23 = c_8 · ¬c_12 is a NOR2 of BYPASS and c_12. Both come from the corrected bits, as the code does.
- The script gives the 30 XOR2 gates to rows 1 to 30 in the order of the mean row of the corrected bits under each, so that a gate sits near its leaves. Row 31's XOR2 is spare, with both inputs on VSS.

For a clean thermometer code the column gives the code. A bubble that the majority leaves changes one Gray bit, so the code moves by a few LSB rather than by up to 16. Code 8 with t_7 and t_10 flipped leaves c_7 = 1, c_8 = 0 and c_9 = 1, which reads 6 with BYPASS high.

Every device has L = 0.8 µm.

.. list-table:: Transistors, from the flash5 schematic's subcircuits
   :header-rows: 1

   * - Part
     - One-hot encoder
     - Gray encoder
   * - encoder column
     - 1,798
     - 750
   * - output registers
     - 196
     - 196
   * - flash5
     - 3,652
     - 2,604

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Devices
     - Drawn size
     - signoff area
   * - majority
     - A B C Y VDD VSS
     - 12
     - 8.02 × 7.53 µm
     - 69.47 µm²
   * - xor2
     - A B Y VDD VSS
     - 12
     - 8.61 × 7.53 µm
     - 74.07 µm²
   * - gray_slice
     - TL T TH C XA XB X VDD VSS
     - 24
     - 16.63 × 7.53 µm
     - 136.67 µm²

- The majority is a mirror gate and an inverter. Its nmos and pmos networks are alike: A and B in series from the output, and C over A and B in parallel. Both run in one row on the gates A B C A B, all devices 2 / 0.8 µm.
- The XOR2 is an AOI22 on A, B and on their complements, with an inverter for each complement. The AOI22's nmos pairs are in series on either side of the output and its pmos pairs in parallel on either side of the node between them, all devices 2 / 0.8 µm.
- gray_slice abuts the two cells on shared tie strips. TL, T and TH are the majority's inputs on met2 at the tile's left edge. C, XA and XB lie on met2 at the joint between the cells, and X at the right edge.

Both gates are drawn by `cabrel::block_cell` from the same blocks that draw the flip-flop (doc/cabrel.md). Each passes signoff's drc and lvs, as does the tile.

Bench
-----

A run of the whole column costs too much to step through every pattern at each corner. benches/encoder.sp instead steps TL, T and TH of the extracted gray_slice through their eight states, with XA and XB on TL and T, and with the inverter and the NOR2 wired as the flag gates are. Each gate then sees every state of its inputs. Its post script benches/post/encoder.py builds the column from flash5/encoder.spice with those measured states and runs every code 0 to 31, clean and with each of the 31 bits flipped, through it.

.. list-table:: Rows of signoff/cabrel.toml
   :header-rows: 1

   * - Row
     - Counts
     - Limit
   * - encoder_levels
     - gate outputs in the eight states more than 10 % of VDD from a rail
     - 0
   * - encoder_code
     - patterns whose CODE is not the count of corrected bits
     - 0
   * - encoder_flags
     - patterns whose flags differ from the decode of CODE
     - 0
   * - encoder_gates
     - input states of the majority, XOR2, inverter and NOR2 whose output differs from the gate's function
     - 0

All four rows read 0 at tt, ss and ff in `signoff sim signoff/cabrel.toml encoder --corner C` on the extracted cells.

encoder_gates exists because the codes alone do not judge the XOR2. With an XNOR2 in every row, each tree inverts its Gray bit and each binary stage inverts it back, so every code stays right.

The gates' own delay rows, from `signoff sim signoff/cabrel.toml majority_delay` and `xor2_delay` on the extracted cells, each gate driving one XOR2 input:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - majority_delay, slowest of six edges
     - 1.036 ns
     - 1.433 ns
     - 0.791 ns
   * - xor2_delay, slowest of eight edges
     - 0.927 ns
     - 1.327 ns
     - 0.696 ns
   * - majority_levels, xor2_levels
     - 0
     - 0
     - 0

Double bubbles
--------------

doc/encoder_bubbles.rst gives the code of every pair of flips among the four bits nearest each code's edge, 176 patterns, through the column with the gates' states at tt. The largest error is 2 LSB, and every pattern gives flags equal to the decode of its CODE. The one-hot encoder read the same patterns up to 15 LSB off, and 28 of them with flags that disagreed with CODE or with no single hot line.

Settling
--------

benches/encoder_settle.sp drives the column and flash5's output flip-flops from the thermometer bits, which step 20 ns after each rising edge of a 1 MHz clock, where the latches have decided within their budget. The steps run the speed bench's codes and the edges 15/16, 7/8, 11/12 and 0/31. Its post script finds, for each period, the last instant before the falling edge at which a register input is more than 10 % of VDD from its rail, and counts the samples of the registered outputs off their rail between falling edges, from 10 ns after each edge.

.. list-table:: Rows of signoff/converter.toml at ss, −40 °C, 3.0 V
   :header-rows: 1

   * - Row
     - Holds
     - Limit
     - Figure
   * - encoder_margin
     - half period less the 20 ns of decision, the slowest settling and the flip-flop's 1 ns of setup, which dff_errors holds
     - at least 0
     - 473.5 ns
   * - register_pulses
     - samples of the registered code and flags off their rail between falling edges
     - 0
     - 0

The figures come from ``signoff sim signoff/converter.toml encoder_settle --schematic --corner ss --at temp=-40 --at vdd=3.0`` at commit 592b4a2. The slowest register input settles 5.5 ns after its step, from code 16 to 15, 16 to 7, 8 to 11 and 0 to 31. No registered flag pulses across 15/16, 7/8 or 11/12.

Supply current
--------------

tests/test_encoder.py runs the whole column at tt on its schematic, one pattern a microsecond: the speed bench's codes, then single and double bubbles. The supply current over the run is 1.763 µA, in the test's run at commit 59da409. A hand count of switched gate capacitance, with each rising net charging Cox·W·L and both overlaps of every gate it drives, gives 2.922 µA for the same patterns. The test holds the two within a factor of 2. The schematic carries no junction areas, and the hand count takes a full Cox·W·L for every gate, which a gate only sees in inversion.

Tests
-----

- tests/test_encoder.py evaluates the column with ideal gates against a Python model of the Gray encoder over every clean code, every single bubble and every pair of flipped bits, 15,904 patterns.
- It runs the encoder bench on the gates' schematics at tt, clean and with a deliberate test bug patched into a copy: a majority without its output inverter, which gives a minority, fails encoder_code, encoder_flags and encoder_gates, and an XOR2 with B and its complement exchanged, which gives an XNOR2, fails encoder_gates alone.
- It runs the whole column at transistor level for 14 patterns, among them code 17 with t_15 low, code 6 with t_8 high, code 8 with t_7 and t_10 flipped and code 16 with t_15 and t_17 flipped, and each reads as the model predicts.
- It shows that the post script counts an output just past 10 % of VDD, one wrong state of each gate, a RATIO23 taken from c_13 and two code bits swapped, and that a garbled, short or missing log and a column with a row missing fail.
- tests/test_gates.py runs both delay benches on the schematic, and the same two planted gates read every settled state wrong there.
- tests/cells.test checks the cells' drawn ports against their netlists, every device at 0.8 µm or longer, and the tile's rails joined across it.

What the bench leaves out
-------------------------

The post script treats each gate as the logic of its measured states, so it does not see timing or the wiring between rows, which the flash5 layout will add. The settling bench runs on the schematic.
