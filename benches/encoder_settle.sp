Encoder settling to the register inputs

* Written by benches/post/encoder_settle.py --deck. The thermometer bits
* step through the codes of that script, one code a period, 20 ns after
* each rising edge of a 1 MHz clock, where the latches have decided within
* their budget. The register inputs drive flash5's output flip-flops,
* clocked on the falling edges.
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 1e-09 1e-09 4.9900e-07 1e-06)
Vt1 t1 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 {vdd} 2.020000e-06 {vdd} 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 {vdd} 4.020000e-06 {vdd} 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 {vdd} 6.020000e-06 {vdd} 6.021000e-06 {vdd} 7.020000e-06 {vdd} 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 {vdd} 9.020000e-06 {vdd} 9.021000e-06 {vdd} 1.002000e-05 {vdd} 1.002100e-05 {vdd} 1.102000e-05 {vdd} 1.102100e-05 {vdd} 1.202000e-05 {vdd} 1.202100e-05 {vdd} 1.302000e-05 {vdd} 1.302100e-05 {vdd} 1.402000e-05 {vdd} 1.402100e-05 {vdd} 1.502000e-05 {vdd} 1.502100e-05 {vdd} 1.602000e-05 {vdd} 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt2 t2 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 {vdd} 4.020000e-06 {vdd} 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 {vdd} 6.020000e-06 {vdd} 6.021000e-06 {vdd} 7.020000e-06 {vdd} 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 {vdd} 9.020000e-06 {vdd} 9.021000e-06 {vdd} 1.002000e-05 {vdd} 1.002100e-05 {vdd} 1.102000e-05 {vdd} 1.102100e-05 {vdd} 1.202000e-05 {vdd} 1.202100e-05 {vdd} 1.302000e-05 {vdd} 1.302100e-05 {vdd} 1.402000e-05 {vdd} 1.402100e-05 {vdd} 1.502000e-05 {vdd} 1.502100e-05 {vdd} 1.602000e-05 {vdd} 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt3 t3 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 {vdd} 4.020000e-06 {vdd} 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 {vdd} 6.020000e-06 {vdd} 6.021000e-06 {vdd} 7.020000e-06 {vdd} 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 {vdd} 9.020000e-06 {vdd} 9.021000e-06 {vdd} 1.002000e-05 {vdd} 1.002100e-05 {vdd} 1.102000e-05 {vdd} 1.102100e-05 {vdd} 1.202000e-05 {vdd} 1.202100e-05 {vdd} 1.302000e-05 {vdd} 1.302100e-05 {vdd} 1.402000e-05 {vdd} 1.402100e-05 {vdd} 1.502000e-05 {vdd} 1.502100e-05 {vdd} 1.602000e-05 {vdd} 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt4 t4 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 {vdd} 4.020000e-06 {vdd} 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 {vdd} 6.020000e-06 {vdd} 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 {vdd} 9.020000e-06 {vdd} 9.021000e-06 {vdd} 1.002000e-05 {vdd} 1.002100e-05 {vdd} 1.102000e-05 {vdd} 1.102100e-05 {vdd} 1.202000e-05 {vdd} 1.202100e-05 {vdd} 1.302000e-05 {vdd} 1.302100e-05 {vdd} 1.402000e-05 {vdd} 1.402100e-05 {vdd} 1.502000e-05 {vdd} 1.502100e-05 {vdd} 1.602000e-05 {vdd} 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt5 t5 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 {vdd} 4.020000e-06 {vdd} 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 {vdd} 6.020000e-06 {vdd} 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 {vdd} 9.020000e-06 {vdd} 9.021000e-06 {vdd} 1.002000e-05 {vdd} 1.002100e-05 {vdd} 1.102000e-05 {vdd} 1.102100e-05 {vdd} 1.202000e-05 {vdd} 1.202100e-05 {vdd} 1.302000e-05 {vdd} 1.302100e-05 {vdd} 1.402000e-05 {vdd} 1.402100e-05 {vdd} 1.502000e-05 {vdd} 1.502100e-05 {vdd} 1.602000e-05 {vdd} 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt6 t6 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 {vdd} 4.020000e-06 {vdd} 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 {vdd} 6.020000e-06 {vdd} 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 {vdd} 9.020000e-06 {vdd} 9.021000e-06 {vdd} 1.002000e-05 {vdd} 1.002100e-05 {vdd} 1.102000e-05 {vdd} 1.102100e-05 {vdd} 1.202000e-05 {vdd} 1.202100e-05 {vdd} 1.302000e-05 {vdd} 1.302100e-05 {vdd} 1.402000e-05 {vdd} 1.402100e-05 {vdd} 1.502000e-05 {vdd} 1.502100e-05 {vdd} 1.602000e-05 {vdd} 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt7 t7 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 {vdd} 4.020000e-06 {vdd} 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 {vdd} 6.020000e-06 {vdd} 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 {vdd} 9.020000e-06 {vdd} 9.021000e-06 {vdd} 1.002000e-05 {vdd} 1.002100e-05 {vdd} 1.102000e-05 {vdd} 1.102100e-05 {vdd} 1.202000e-05 {vdd} 1.202100e-05 {vdd} 1.302000e-05 {vdd} 1.302100e-05 {vdd} 1.402000e-05 {vdd} 1.402100e-05 {vdd} 1.502000e-05 {vdd} 1.502100e-05 {vdd} 1.602000e-05 {vdd} 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt8 t8 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 {vdd} 4.020000e-06 {vdd} 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 {vdd} 6.020000e-06 {vdd} 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 {vdd} 9.020000e-06 {vdd} 9.021000e-06 {vdd} 1.002000e-05 {vdd} 1.002100e-05 {vdd} 1.102000e-05 {vdd} 1.102100e-05 0 1.202000e-05 0 1.202100e-05 {vdd} 1.302000e-05 {vdd} 1.302100e-05 {vdd} 1.402000e-05 {vdd} 1.402100e-05 {vdd} 1.502000e-05 {vdd} 1.502100e-05 {vdd} 1.602000e-05 {vdd} 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt9 t9 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 {vdd} 6.020000e-06 {vdd} 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 {vdd} 9.020000e-06 {vdd} 9.021000e-06 {vdd} 1.002000e-05 {vdd} 1.002100e-05 {vdd} 1.102000e-05 {vdd} 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 {vdd} 1.402000e-05 {vdd} 1.402100e-05 {vdd} 1.502000e-05 {vdd} 1.502100e-05 {vdd} 1.602000e-05 {vdd} 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt10 t10 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 {vdd} 6.020000e-06 {vdd} 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 {vdd} 9.020000e-06 {vdd} 9.021000e-06 {vdd} 1.002000e-05 {vdd} 1.002100e-05 {vdd} 1.102000e-05 {vdd} 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 {vdd} 1.402000e-05 {vdd} 1.402100e-05 {vdd} 1.502000e-05 {vdd} 1.502100e-05 {vdd} 1.602000e-05 {vdd} 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt11 t11 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 {vdd} 6.020000e-06 {vdd} 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 {vdd} 9.020000e-06 {vdd} 9.021000e-06 {vdd} 1.002000e-05 {vdd} 1.002100e-05 {vdd} 1.102000e-05 {vdd} 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 {vdd} 1.402000e-05 {vdd} 1.402100e-05 {vdd} 1.502000e-05 {vdd} 1.502100e-05 {vdd} 1.602000e-05 {vdd} 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt12 t12 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 {vdd} 6.020000e-06 {vdd} 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 {vdd} 9.020000e-06 {vdd} 9.021000e-06 {vdd} 1.002000e-05 {vdd} 1.002100e-05 {vdd} 1.102000e-05 {vdd} 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 {vdd} 1.502000e-05 {vdd} 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt13 t13 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 {vdd} 9.020000e-06 {vdd} 9.021000e-06 {vdd} 1.002000e-05 {vdd} 1.002100e-05 {vdd} 1.102000e-05 {vdd} 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt14 t14 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 {vdd} 9.020000e-06 {vdd} 9.021000e-06 {vdd} 1.002000e-05 {vdd} 1.002100e-05 {vdd} 1.102000e-05 {vdd} 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt15 t15 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 {vdd} 9.020000e-06 {vdd} 9.021000e-06 {vdd} 1.002000e-05 {vdd} 1.002100e-05 {vdd} 1.102000e-05 {vdd} 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt16 t16 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 {vdd} 9.020000e-06 {vdd} 9.021000e-06 0 1.002000e-05 0 1.002100e-05 {vdd} 1.102000e-05 {vdd} 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt17 t17 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 0 9.020000e-06 0 9.021000e-06 0 1.002000e-05 0 1.002100e-05 0 1.102000e-05 0 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt18 t18 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 0 9.020000e-06 0 9.021000e-06 0 1.002000e-05 0 1.002100e-05 0 1.102000e-05 0 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt19 t19 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 0 9.020000e-06 0 9.021000e-06 0 1.002000e-05 0 1.002100e-05 0 1.102000e-05 0 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt20 t20 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 0 9.020000e-06 0 9.021000e-06 0 1.002000e-05 0 1.002100e-05 0 1.102000e-05 0 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt21 t21 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 0 9.020000e-06 0 9.021000e-06 0 1.002000e-05 0 1.002100e-05 0 1.102000e-05 0 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt22 t22 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 0 9.020000e-06 0 9.021000e-06 0 1.002000e-05 0 1.002100e-05 0 1.102000e-05 0 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt23 t23 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 {vdd} 5.020000e-06 {vdd} 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 0 9.020000e-06 0 9.021000e-06 0 1.002000e-05 0 1.002100e-05 0 1.102000e-05 0 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt24 t24 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 0 5.020000e-06 0 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 0 9.020000e-06 0 9.021000e-06 0 1.002000e-05 0 1.002100e-05 0 1.102000e-05 0 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt25 t25 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 0 5.020000e-06 0 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 0 9.020000e-06 0 9.021000e-06 0 1.002000e-05 0 1.002100e-05 0 1.102000e-05 0 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt26 t26 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 0 5.020000e-06 0 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 0 9.020000e-06 0 9.021000e-06 0 1.002000e-05 0 1.002100e-05 0 1.102000e-05 0 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt27 t27 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 0 5.020000e-06 0 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 {vdd} 8.020000e-06 {vdd} 8.021000e-06 0 9.020000e-06 0 9.021000e-06 0 1.002000e-05 0 1.002100e-05 0 1.102000e-05 0 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt28 t28 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 0 5.020000e-06 0 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 0 8.020000e-06 0 8.021000e-06 0 9.020000e-06 0 9.021000e-06 0 1.002000e-05 0 1.002100e-05 0 1.102000e-05 0 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt29 t29 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 0 5.020000e-06 0 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 0 8.020000e-06 0 8.021000e-06 0 9.020000e-06 0 9.021000e-06 0 1.002000e-05 0 1.002100e-05 0 1.102000e-05 0 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt30 t30 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 {vdd} 3.020000e-06 {vdd} 3.021000e-06 0 4.020000e-06 0 4.021000e-06 0 5.020000e-06 0 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 0 8.020000e-06 0 8.021000e-06 0 9.020000e-06 0 9.021000e-06 0 1.002000e-05 0 1.002100e-05 0 1.102000e-05 0 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Vt31 t31 0 pwl(0 0 2.000000e-08 0 2.100000e-08 0 1.020000e-06 0 1.021000e-06 0 2.020000e-06 0 2.021000e-06 0 3.020000e-06 0 3.021000e-06 0 4.020000e-06 0 4.021000e-06 0 5.020000e-06 0 5.021000e-06 0 6.020000e-06 0 6.021000e-06 0 7.020000e-06 0 7.021000e-06 0 8.020000e-06 0 8.021000e-06 0 9.020000e-06 0 9.021000e-06 0 1.002000e-05 0 1.002100e-05 0 1.102000e-05 0 1.102100e-05 0 1.202000e-05 0 1.202100e-05 0 1.302000e-05 0 1.302100e-05 0 1.402000e-05 0 1.402100e-05 0 1.502000e-05 0 1.502100e-05 0 1.602000e-05 0 1.602100e-05 0 1.702000e-05 0 1.702100e-05 {vdd} 1.802000e-05 {vdd} 1.802100e-05 0)
Xencoder t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 d0 d1 d2 d3 d4 bypass ratio23 vdd 0 encoder
Xregisters d0 d1 d2 d3 d4 bypass ratio23 clk vdd qd0 qd1 qd2 qd3 qd4 qbypass qratio23 vdd 0 outputs

.control
tran 0.5n 1.9000e-05
linearize
wrdata encoder_settle.txt v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(bypass) v(ratio23) v(qd0) v(qd1) v(qd2) v(qd3) v(qd4) v(qbypass) v(qratio23)
.endc
.end
