Encoder
=======

The encoder turns the 31 thermometer bits of the comparator bank into CODE[4:0] and the two flags. It is a column of 32 rows of the drawn cell encoder_slice, one beside each comparator and one more below them for code 0. flash5/encoder.py writes the column as the subcircuit encoder in flash5/encoder.spice, with the flag decode at its foot.

Design
------

- Row k corrects t_k to c_k, the majority of t(k−1), t_k and t(k+1), with three NAND2 gates and a NAND3. Row 0 sees t(−1) = t_0 = 1, so its c_0 is always high, and the top row sees t_32 = 0.
- The hot line of row k is h_k = c_k · ¬c(k+1), a NAND2 of C and the CB of the row above, with an inverter for the active-high line. Row 0's hot line is that of code 0, so every code has one.
- Each of the five code bits runs down the column as a chain of OR stages, one in every row, a NOR2 and an inverter. The level above ties the stage's second input to the row's hot line where the row's code has that bit, and to VSS elsewhere, so the tiles are all alike. The chain leaves row 0 as D4 to D0, the register inputs.
- BYPASS is CB of row 8, ¬c_8, and RATIO23 is c_8 · ¬c_12 from a NAND2 and an inverter. Both come from the same corrected bits as CODE and reach the registers with it.
- Every gate has L = 0.8 µm. A row has 56 transistors, and the column 1,798.

Bench
-----

A probe run of the whole column at transistor level took 300 s for 64 patterns at tt, about 45 ms a time step, which would make the 1,024 patterns of single bubbles some 80 minutes at each corner. So signoff does not simulate the column pattern by pattern. benches/encoder_slice.sp steps the extracted slice through all 16 states of TL, T, TH and CBH, with every OR stage seeing its four states, and prints each output's level. Its post script benches/post/encoder.py builds the 32 rows from flash5/encoder.spice with those measured states and runs every code 0 to 31, clean and with each of the 31 bits flipped, through them. It counts outputs of the slice between 10 % and 90 % of VDD (encoder_levels) and patterns without exactly one hot line (encoder_hot), whose CODE is not the count of corrected bits (encoder_code), or whose flags differ from the decode of CODE (encoder_flags). All four rows hold at 0 at the three corners of signoff/cabrel.toml.

- tests/test_encoder.py runs the whole column at transistor level at tt for seven patterns, codes 0, 11, 12 and 31, code 17 with t_15 low and code 6 with t_8 high (both cases of S3), and code 8 with t_7 and t_10 flipped. Code, flags and hot lines read as the post script predicts from the slice's states.
- The same tests show that the script counts two hot lines (a slice that ignores the row above), wrong codes (no majority, or two code bits swapped in the array), a RATIO23 taken from c_9, and that a garbled, short or missing log fails.
- doc/encoder_bubbles.rst gives the code of every pair of flips among the four bits nearest each code's edge, 176 patterns. 148 of them give one hot line and flags that agree with CODE. Code 8 with t_7 and t_10 flipped, the case that "cabrel and the flash5 supply-sense converter" gives in its section Transfer function, reads CODE 15 with BYPASS high.

What the bench leaves out
-------------------------

The post script treats each row as the logic of its measured states, so it does not see timing. The ripple of the code chains through 32 rows is not timed here. The flash5 speed bench, not built yet, is to time the whole path from the clock edge to the register.
