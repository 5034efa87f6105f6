.. Written by flash5/offset_study.py. Run `make study` after a change to the slice.

Offset against tap voltage
==========================

We ran benches/offset.sp on the slice schematic at taps 1, 8, 16, 24 and 31,
with 40 mismatch samples at each point of the offset row, and read the
mean and sigma of each set. The largest sigma sets the tap at which the offset
bench runs, and a tie goes to the lower tap. The bisection finds each trip to
within 0.1 mV, so sigmas that differ by less do not tell two taps apart.

The largest sigma is 2.169 mV at tap 1, ff, 125 C and 3.6 V.

.. list-table:: Sigma (mV) at each tap
   :header-rows: 1

   * - Point
     - tap 1
     - tap 8
     - tap 16
     - tap 24
     - tap 31
   * - tt -40 C 3 V
     - 1.935
     - 1.935
     - 1.935
     - 1.935
     - 1.935
   * - tt -40 C 3.6 V
     - 1.946
     - 1.946
     - 1.946
     - 1.946
     - 1.946
   * - tt 125 C 3 V
     - 2.047
     - 1.941
     - 1.872
     - 1.859
     - 1.859
   * - tt 125 C 3.6 V
     - 2.100
     - 1.997
     - 1.909
     - 1.901
     - 1.877
   * - ss -40 C 3 V
     - 1.910
     - 1.910
     - 1.910
     - 1.913
     - 1.913
   * - ss -40 C 3.6 V
     - 1.929
     - 1.929
     - 1.929
     - 1.929
     - 1.938
   * - ss 125 C 3 V
     - 1.990
     - 1.891
     - 1.871
     - 1.869
     - 1.869
   * - ss 125 C 3.6 V
     - 2.050
     - 1.942
     - 1.887
     - 1.862
     - 1.855
   * - ff -40 C 3 V
     - 1.945
     - 1.935
     - 1.935
     - 1.935
     - 1.935
   * - ff -40 C 3.6 V
     - 1.937
     - 1.937
     - 1.937
     - 1.937
     - 1.937
   * - ff 125 C 3 V
     - 2.107
     - 1.982
     - 1.903
     - 1.901
     - 1.899
   * - ff 125 C 3.6 V
     - 2.169
     - 2.085
     - 1.943
     - 1.906
     - 1.909

.. list-table:: Mean (mV) at each tap
   :header-rows: 1

   * - Point
     - tap 1
     - tap 8
     - tap 16
     - tap 24
     - tap 31
   * - tt -40 C 3 V
     - 0.049
     - 0.049
     - 0.049
     - 0.049
     - 0.049
   * - tt -40 C 3.6 V
     - 0.039
     - 0.039
     - 0.039
     - 0.039
     - 0.039
   * - tt 125 C 3 V
     - 0.107
     - 0.054
     - 0.059
     - 0.059
     - 0.059
   * - tt 125 C 3.6 V
     - 0.112
     - 0.073
     - 0.054
     - 0.039
     - 0.044
   * - ss -40 C 3 V
     - 0.044
     - 0.044
     - 0.044
     - 0.049
     - 0.049
   * - ss -40 C 3.6 V
     - 0.020
     - 0.020
     - 0.020
     - 0.020
     - 0.024
   * - ss 125 C 3 V
     - 0.083
     - 0.063
     - 0.044
     - 0.029
     - 0.029
   * - ss 125 C 3.6 V
     - 0.103
     - 0.068
     - 0.044
     - 0.044
     - 0.049
   * - ff -40 C 3 V
     - 0.049
     - 0.049
     - 0.049
     - 0.049
     - 0.049
   * - ff -40 C 3.6 V
     - 0.044
     - 0.044
     - 0.044
     - 0.044
     - 0.044
   * - ff 125 C 3 V
     - 0.127
     - 0.112
     - 0.054
     - 0.059
     - 0.054
   * - ff 125 C 3.6 V
     - 0.132
     - 0.127
     - 0.093
     - 0.063
     - 0.078
