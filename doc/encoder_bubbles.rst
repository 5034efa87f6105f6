..
   Written by benches/post/encoder.py --log LOG --doc doc/encoder_bubbles.rst,
   where LOG is the run log of `signoff sim signoff/cabrel.toml encoder
   --corner tt`. Rerun both after a change to the gates or the column.

Encoder with two bubbles
========================

At every code we flipped each pair of the four thermometer bits nearest its edge, bits code − 1 to code + 2, 176 patterns in all. They ran through the 31 rows of flash5/encoder.spice with the gates' states as the encoder bench measured them on the extracted cells at tt. No limit holds on these cases. The table gives the code read and its error, the code read less the code before the flips.

The largest error is 2 LSB. 176 of the 176 give flags equal to the decode of CODE.

.. list-table::
   :header-rows: 1

   * - Code
     - Bits flipped
     - CODE
     - Error (LSB)
     - BYPASS
     - RATIO23
   * - 0
     - 1, 2
     - 2
     - +2
     - 1
     - 0
   * - 1
     - 1, 2
     - 1
     - +0
     - 1
     - 0
   * - 1
     - 1, 3
     - 0
     - -1
     - 1
     - 0
   * - 1
     - 2, 3
     - 3
     - +2
     - 1
     - 0
   * - 2
     - 1, 2
     - 0
     - -2
     - 1
     - 0
   * - 2
     - 1, 3
     - 3
     - +1
     - 1
     - 0
   * - 2
     - 1, 4
     - 0
     - -2
     - 1
     - 0
   * - 2
     - 2, 3
     - 2
     - +0
     - 1
     - 0
   * - 2
     - 2, 4
     - 1
     - -1
     - 1
     - 0
   * - 2
     - 3, 4
     - 4
     - +2
     - 1
     - 0
   * - 3
     - 2, 3
     - 1
     - -2
     - 1
     - 0
   * - 3
     - 2, 4
     - 4
     - +1
     - 1
     - 0
   * - 3
     - 2, 5
     - 5
     - +2
     - 1
     - 0
   * - 3
     - 3, 4
     - 3
     - +0
     - 1
     - 0
   * - 3
     - 3, 5
     - 2
     - -1
     - 1
     - 0
   * - 3
     - 4, 5
     - 5
     - +2
     - 1
     - 0
   * - 4
     - 3, 4
     - 2
     - -2
     - 1
     - 0
   * - 4
     - 3, 5
     - 5
     - +1
     - 1
     - 0
   * - 4
     - 3, 6
     - 2
     - -2
     - 1
     - 0
   * - 4
     - 4, 5
     - 4
     - +0
     - 1
     - 0
   * - 4
     - 4, 6
     - 3
     - -1
     - 1
     - 0
   * - 4
     - 5, 6
     - 6
     - +2
     - 1
     - 0
   * - 5
     - 4, 5
     - 3
     - -2
     - 1
     - 0
   * - 5
     - 4, 6
     - 6
     - +1
     - 1
     - 0
   * - 5
     - 4, 7
     - 7
     - +2
     - 1
     - 0
   * - 5
     - 5, 6
     - 5
     - +0
     - 1
     - 0
   * - 5
     - 5, 7
     - 4
     - -1
     - 1
     - 0
   * - 5
     - 6, 7
     - 7
     - +2
     - 1
     - 0
   * - 6
     - 5, 6
     - 4
     - -2
     - 1
     - 0
   * - 6
     - 5, 7
     - 7
     - +1
     - 1
     - 0
   * - 6
     - 5, 8
     - 4
     - -2
     - 1
     - 0
   * - 6
     - 6, 7
     - 6
     - +0
     - 1
     - 0
   * - 6
     - 6, 8
     - 5
     - -1
     - 1
     - 0
   * - 6
     - 7, 8
     - 8
     - +2
     - 0
     - 1
   * - 7
     - 6, 7
     - 5
     - -2
     - 1
     - 0
   * - 7
     - 6, 8
     - 8
     - +1
     - 0
     - 1
   * - 7
     - 6, 9
     - 9
     - +2
     - 0
     - 1
   * - 7
     - 7, 8
     - 7
     - +0
     - 1
     - 0
   * - 7
     - 7, 9
     - 6
     - -1
     - 1
     - 0
   * - 7
     - 8, 9
     - 9
     - +2
     - 0
     - 1
   * - 8
     - 7, 8
     - 6
     - -2
     - 1
     - 0
   * - 8
     - 7, 9
     - 9
     - +1
     - 0
     - 1
   * - 8
     - 7, 10
     - 6
     - -2
     - 1
     - 0
   * - 8
     - 8, 9
     - 8
     - +0
     - 0
     - 1
   * - 8
     - 8, 10
     - 7
     - -1
     - 1
     - 0
   * - 8
     - 9, 10
     - 10
     - +2
     - 0
     - 1
   * - 9
     - 8, 9
     - 7
     - -2
     - 1
     - 0
   * - 9
     - 8, 10
     - 10
     - +1
     - 0
     - 1
   * - 9
     - 8, 11
     - 11
     - +2
     - 0
     - 1
   * - 9
     - 9, 10
     - 9
     - +0
     - 0
     - 1
   * - 9
     - 9, 11
     - 8
     - -1
     - 0
     - 1
   * - 9
     - 10, 11
     - 11
     - +2
     - 0
     - 1
   * - 10
     - 9, 10
     - 8
     - -2
     - 0
     - 1
   * - 10
     - 9, 11
     - 11
     - +1
     - 0
     - 1
   * - 10
     - 9, 12
     - 8
     - -2
     - 0
     - 1
   * - 10
     - 10, 11
     - 10
     - +0
     - 0
     - 1
   * - 10
     - 10, 12
     - 9
     - -1
     - 0
     - 1
   * - 10
     - 11, 12
     - 12
     - +2
     - 0
     - 0
   * - 11
     - 10, 11
     - 9
     - -2
     - 0
     - 1
   * - 11
     - 10, 12
     - 12
     - +1
     - 0
     - 0
   * - 11
     - 10, 13
     - 13
     - +2
     - 0
     - 0
   * - 11
     - 11, 12
     - 11
     - +0
     - 0
     - 1
   * - 11
     - 11, 13
     - 10
     - -1
     - 0
     - 1
   * - 11
     - 12, 13
     - 13
     - +2
     - 0
     - 0
   * - 12
     - 11, 12
     - 10
     - -2
     - 0
     - 1
   * - 12
     - 11, 13
     - 13
     - +1
     - 0
     - 0
   * - 12
     - 11, 14
     - 10
     - -2
     - 0
     - 1
   * - 12
     - 12, 13
     - 12
     - +0
     - 0
     - 0
   * - 12
     - 12, 14
     - 11
     - -1
     - 0
     - 1
   * - 12
     - 13, 14
     - 14
     - +2
     - 0
     - 0
   * - 13
     - 12, 13
     - 11
     - -2
     - 0
     - 1
   * - 13
     - 12, 14
     - 14
     - +1
     - 0
     - 0
   * - 13
     - 12, 15
     - 15
     - +2
     - 0
     - 0
   * - 13
     - 13, 14
     - 13
     - +0
     - 0
     - 0
   * - 13
     - 13, 15
     - 12
     - -1
     - 0
     - 0
   * - 13
     - 14, 15
     - 15
     - +2
     - 0
     - 0
   * - 14
     - 13, 14
     - 12
     - -2
     - 0
     - 0
   * - 14
     - 13, 15
     - 15
     - +1
     - 0
     - 0
   * - 14
     - 13, 16
     - 12
     - -2
     - 0
     - 0
   * - 14
     - 14, 15
     - 14
     - +0
     - 0
     - 0
   * - 14
     - 14, 16
     - 13
     - -1
     - 0
     - 0
   * - 14
     - 15, 16
     - 16
     - +2
     - 0
     - 0
   * - 15
     - 14, 15
     - 13
     - -2
     - 0
     - 0
   * - 15
     - 14, 16
     - 16
     - +1
     - 0
     - 0
   * - 15
     - 14, 17
     - 17
     - +2
     - 0
     - 0
   * - 15
     - 15, 16
     - 15
     - +0
     - 0
     - 0
   * - 15
     - 15, 17
     - 14
     - -1
     - 0
     - 0
   * - 15
     - 16, 17
     - 17
     - +2
     - 0
     - 0
   * - 16
     - 15, 16
     - 14
     - -2
     - 0
     - 0
   * - 16
     - 15, 17
     - 17
     - +1
     - 0
     - 0
   * - 16
     - 15, 18
     - 14
     - -2
     - 0
     - 0
   * - 16
     - 16, 17
     - 16
     - +0
     - 0
     - 0
   * - 16
     - 16, 18
     - 15
     - -1
     - 0
     - 0
   * - 16
     - 17, 18
     - 18
     - +2
     - 0
     - 0
   * - 17
     - 16, 17
     - 15
     - -2
     - 0
     - 0
   * - 17
     - 16, 18
     - 18
     - +1
     - 0
     - 0
   * - 17
     - 16, 19
     - 19
     - +2
     - 0
     - 0
   * - 17
     - 17, 18
     - 17
     - +0
     - 0
     - 0
   * - 17
     - 17, 19
     - 16
     - -1
     - 0
     - 0
   * - 17
     - 18, 19
     - 19
     - +2
     - 0
     - 0
   * - 18
     - 17, 18
     - 16
     - -2
     - 0
     - 0
   * - 18
     - 17, 19
     - 19
     - +1
     - 0
     - 0
   * - 18
     - 17, 20
     - 16
     - -2
     - 0
     - 0
   * - 18
     - 18, 19
     - 18
     - +0
     - 0
     - 0
   * - 18
     - 18, 20
     - 17
     - -1
     - 0
     - 0
   * - 18
     - 19, 20
     - 20
     - +2
     - 0
     - 0
   * - 19
     - 18, 19
     - 17
     - -2
     - 0
     - 0
   * - 19
     - 18, 20
     - 20
     - +1
     - 0
     - 0
   * - 19
     - 18, 21
     - 21
     - +2
     - 0
     - 0
   * - 19
     - 19, 20
     - 19
     - +0
     - 0
     - 0
   * - 19
     - 19, 21
     - 18
     - -1
     - 0
     - 0
   * - 19
     - 20, 21
     - 21
     - +2
     - 0
     - 0
   * - 20
     - 19, 20
     - 18
     - -2
     - 0
     - 0
   * - 20
     - 19, 21
     - 21
     - +1
     - 0
     - 0
   * - 20
     - 19, 22
     - 18
     - -2
     - 0
     - 0
   * - 20
     - 20, 21
     - 20
     - +0
     - 0
     - 0
   * - 20
     - 20, 22
     - 19
     - -1
     - 0
     - 0
   * - 20
     - 21, 22
     - 22
     - +2
     - 0
     - 0
   * - 21
     - 20, 21
     - 19
     - -2
     - 0
     - 0
   * - 21
     - 20, 22
     - 22
     - +1
     - 0
     - 0
   * - 21
     - 20, 23
     - 23
     - +2
     - 0
     - 0
   * - 21
     - 21, 22
     - 21
     - +0
     - 0
     - 0
   * - 21
     - 21, 23
     - 20
     - -1
     - 0
     - 0
   * - 21
     - 22, 23
     - 23
     - +2
     - 0
     - 0
   * - 22
     - 21, 22
     - 20
     - -2
     - 0
     - 0
   * - 22
     - 21, 23
     - 23
     - +1
     - 0
     - 0
   * - 22
     - 21, 24
     - 20
     - -2
     - 0
     - 0
   * - 22
     - 22, 23
     - 22
     - +0
     - 0
     - 0
   * - 22
     - 22, 24
     - 21
     - -1
     - 0
     - 0
   * - 22
     - 23, 24
     - 24
     - +2
     - 0
     - 0
   * - 23
     - 22, 23
     - 21
     - -2
     - 0
     - 0
   * - 23
     - 22, 24
     - 24
     - +1
     - 0
     - 0
   * - 23
     - 22, 25
     - 25
     - +2
     - 0
     - 0
   * - 23
     - 23, 24
     - 23
     - +0
     - 0
     - 0
   * - 23
     - 23, 25
     - 22
     - -1
     - 0
     - 0
   * - 23
     - 24, 25
     - 25
     - +2
     - 0
     - 0
   * - 24
     - 23, 24
     - 22
     - -2
     - 0
     - 0
   * - 24
     - 23, 25
     - 25
     - +1
     - 0
     - 0
   * - 24
     - 23, 26
     - 22
     - -2
     - 0
     - 0
   * - 24
     - 24, 25
     - 24
     - +0
     - 0
     - 0
   * - 24
     - 24, 26
     - 23
     - -1
     - 0
     - 0
   * - 24
     - 25, 26
     - 26
     - +2
     - 0
     - 0
   * - 25
     - 24, 25
     - 23
     - -2
     - 0
     - 0
   * - 25
     - 24, 26
     - 26
     - +1
     - 0
     - 0
   * - 25
     - 24, 27
     - 27
     - +2
     - 0
     - 0
   * - 25
     - 25, 26
     - 25
     - +0
     - 0
     - 0
   * - 25
     - 25, 27
     - 24
     - -1
     - 0
     - 0
   * - 25
     - 26, 27
     - 27
     - +2
     - 0
     - 0
   * - 26
     - 25, 26
     - 24
     - -2
     - 0
     - 0
   * - 26
     - 25, 27
     - 27
     - +1
     - 0
     - 0
   * - 26
     - 25, 28
     - 24
     - -2
     - 0
     - 0
   * - 26
     - 26, 27
     - 26
     - +0
     - 0
     - 0
   * - 26
     - 26, 28
     - 25
     - -1
     - 0
     - 0
   * - 26
     - 27, 28
     - 28
     - +2
     - 0
     - 0
   * - 27
     - 26, 27
     - 25
     - -2
     - 0
     - 0
   * - 27
     - 26, 28
     - 28
     - +1
     - 0
     - 0
   * - 27
     - 26, 29
     - 29
     - +2
     - 0
     - 0
   * - 27
     - 27, 28
     - 27
     - +0
     - 0
     - 0
   * - 27
     - 27, 29
     - 26
     - -1
     - 0
     - 0
   * - 27
     - 28, 29
     - 29
     - +2
     - 0
     - 0
   * - 28
     - 27, 28
     - 26
     - -2
     - 0
     - 0
   * - 28
     - 27, 29
     - 29
     - +1
     - 0
     - 0
   * - 28
     - 27, 30
     - 26
     - -2
     - 0
     - 0
   * - 28
     - 28, 29
     - 28
     - +0
     - 0
     - 0
   * - 28
     - 28, 30
     - 27
     - -1
     - 0
     - 0
   * - 28
     - 29, 30
     - 30
     - +2
     - 0
     - 0
   * - 29
     - 28, 29
     - 27
     - -2
     - 0
     - 0
   * - 29
     - 28, 30
     - 30
     - +1
     - 0
     - 0
   * - 29
     - 28, 31
     - 31
     - +2
     - 0
     - 0
   * - 29
     - 29, 30
     - 29
     - +0
     - 0
     - 0
   * - 29
     - 29, 31
     - 28
     - -1
     - 0
     - 0
   * - 29
     - 30, 31
     - 31
     - +2
     - 0
     - 0
   * - 30
     - 29, 30
     - 28
     - -2
     - 0
     - 0
   * - 30
     - 29, 31
     - 31
     - +1
     - 0
     - 0
   * - 30
     - 30, 31
     - 30
     - +0
     - 0
     - 0
   * - 31
     - 30, 31
     - 29
     - -2
     - 0
     - 0
