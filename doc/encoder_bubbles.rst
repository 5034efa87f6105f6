..
   Written by benches/post/encoder.py --log LOG --doc doc/encoder_bubbles.rst,
   where LOG is the run log of `signoff sim signoff/cabrel.toml encoder_slice
   --corner tt`. Rerun both after a change to the slice or the array.

Encoder with two bubbles
========================

At every code we flipped each pair of the four thermometer bits nearest its edge, bits code − 1 to code + 2, 176 patterns in all. They ran through the 32 rows of flash5/encoder.spice with the slice's states as the slice bench measured them on the extracted slice at tt. No limit holds on these cases. The table gives the code of each.

148 of the 176 give one hot line and flags equal to the decode of CODE.

.. list-table::
   :header-rows: 1

   * - Code
     - Bits flipped
     - CODE
     - BYPASS
     - RATIO23
     - Hot rows
   * - 0
     - 1, 2
     - 2
     - 1
     - 0
     - 2
   * - 1
     - 1, 2
     - 1
     - 1
     - 0
     - 1
   * - 1
     - 1, 3
     - 0
     - 1
     - 0
     - 0
   * - 1
     - 2, 3
     - 3
     - 1
     - 0
     - 3
   * - 2
     - 1, 2
     - 0
     - 1
     - 0
     - 0
   * - 2
     - 1, 3
     - 3
     - 1
     - 0
     - 3
   * - 2
     - 1, 4
     - 3
     - 1
     - 0
     - 1, 3
   * - 2
     - 2, 3
     - 2
     - 1
     - 0
     - 2
   * - 2
     - 2, 4
     - 1
     - 1
     - 0
     - 1
   * - 2
     - 3, 4
     - 4
     - 1
     - 0
     - 4
   * - 3
     - 2, 3
     - 1
     - 1
     - 0
     - 1
   * - 3
     - 2, 4
     - 4
     - 1
     - 0
     - 4
   * - 3
     - 2, 5
     - 6
     - 1
     - 0
     - 2, 4
   * - 3
     - 3, 4
     - 3
     - 1
     - 0
     - 3
   * - 3
     - 3, 5
     - 2
     - 1
     - 0
     - 2
   * - 3
     - 4, 5
     - 5
     - 1
     - 0
     - 5
   * - 4
     - 3, 4
     - 2
     - 1
     - 0
     - 2
   * - 4
     - 3, 5
     - 5
     - 1
     - 0
     - 5
   * - 4
     - 3, 6
     - 7
     - 1
     - 0
     - 3, 5
   * - 4
     - 4, 5
     - 4
     - 1
     - 0
     - 4
   * - 4
     - 4, 6
     - 3
     - 1
     - 0
     - 3
   * - 4
     - 5, 6
     - 6
     - 1
     - 0
     - 6
   * - 5
     - 4, 5
     - 3
     - 1
     - 0
     - 3
   * - 5
     - 4, 6
     - 6
     - 1
     - 0
     - 6
   * - 5
     - 4, 7
     - 6
     - 1
     - 0
     - 4, 6
   * - 5
     - 5, 6
     - 5
     - 1
     - 0
     - 5
   * - 5
     - 5, 7
     - 4
     - 1
     - 0
     - 4
   * - 5
     - 6, 7
     - 7
     - 1
     - 0
     - 7
   * - 6
     - 5, 6
     - 4
     - 1
     - 0
     - 4
   * - 6
     - 5, 7
     - 7
     - 1
     - 0
     - 7
   * - 6
     - 5, 8
     - 7
     - 1
     - 0
     - 5, 7
   * - 6
     - 6, 7
     - 6
     - 1
     - 0
     - 6
   * - 6
     - 6, 8
     - 5
     - 1
     - 0
     - 5
   * - 6
     - 7, 8
     - 8
     - 0
     - 1
     - 8
   * - 7
     - 6, 7
     - 5
     - 1
     - 0
     - 5
   * - 7
     - 6, 8
     - 8
     - 0
     - 1
     - 8
   * - 7
     - 6, 9
     - 14
     - 0
     - 1
     - 6, 8
   * - 7
     - 7, 8
     - 7
     - 1
     - 0
     - 7
   * - 7
     - 7, 9
     - 6
     - 1
     - 0
     - 6
   * - 7
     - 8, 9
     - 9
     - 0
     - 1
     - 9
   * - 8
     - 7, 8
     - 6
     - 1
     - 0
     - 6
   * - 8
     - 7, 9
     - 9
     - 0
     - 1
     - 9
   * - 8
     - 7, 10
     - 15
     - 1
     - 0
     - 7, 9
   * - 8
     - 8, 9
     - 8
     - 0
     - 1
     - 8
   * - 8
     - 8, 10
     - 7
     - 1
     - 0
     - 7
   * - 8
     - 9, 10
     - 10
     - 0
     - 1
     - 10
   * - 9
     - 8, 9
     - 7
     - 1
     - 0
     - 7
   * - 9
     - 8, 10
     - 10
     - 0
     - 1
     - 10
   * - 9
     - 8, 11
     - 10
     - 0
     - 1
     - 8, 10
   * - 9
     - 9, 10
     - 9
     - 0
     - 1
     - 9
   * - 9
     - 9, 11
     - 8
     - 0
     - 1
     - 8
   * - 9
     - 10, 11
     - 11
     - 0
     - 1
     - 11
   * - 10
     - 9, 10
     - 8
     - 0
     - 1
     - 8
   * - 10
     - 9, 11
     - 11
     - 0
     - 1
     - 11
   * - 10
     - 9, 12
     - 11
     - 0
     - 1
     - 9, 11
   * - 10
     - 10, 11
     - 10
     - 0
     - 1
     - 10
   * - 10
     - 10, 12
     - 9
     - 0
     - 1
     - 9
   * - 10
     - 11, 12
     - 12
     - 0
     - 0
     - 12
   * - 11
     - 10, 11
     - 9
     - 0
     - 1
     - 9
   * - 11
     - 10, 12
     - 12
     - 0
     - 0
     - 12
   * - 11
     - 10, 13
     - 14
     - 0
     - 0
     - 10, 12
   * - 11
     - 11, 12
     - 11
     - 0
     - 1
     - 11
   * - 11
     - 11, 13
     - 10
     - 0
     - 1
     - 10
   * - 11
     - 12, 13
     - 13
     - 0
     - 0
     - 13
   * - 12
     - 11, 12
     - 10
     - 0
     - 1
     - 10
   * - 12
     - 11, 13
     - 13
     - 0
     - 0
     - 13
   * - 12
     - 11, 14
     - 15
     - 0
     - 1
     - 11, 13
   * - 12
     - 12, 13
     - 12
     - 0
     - 0
     - 12
   * - 12
     - 12, 14
     - 11
     - 0
     - 1
     - 11
   * - 12
     - 13, 14
     - 14
     - 0
     - 0
     - 14
   * - 13
     - 12, 13
     - 11
     - 0
     - 1
     - 11
   * - 13
     - 12, 14
     - 14
     - 0
     - 0
     - 14
   * - 13
     - 12, 15
     - 14
     - 0
     - 0
     - 12, 14
   * - 13
     - 13, 14
     - 13
     - 0
     - 0
     - 13
   * - 13
     - 13, 15
     - 12
     - 0
     - 0
     - 12
   * - 13
     - 14, 15
     - 15
     - 0
     - 0
     - 15
   * - 14
     - 13, 14
     - 12
     - 0
     - 0
     - 12
   * - 14
     - 13, 15
     - 15
     - 0
     - 0
     - 15
   * - 14
     - 13, 16
     - 15
     - 0
     - 0
     - 13, 15
   * - 14
     - 14, 15
     - 14
     - 0
     - 0
     - 14
   * - 14
     - 14, 16
     - 13
     - 0
     - 0
     - 13
   * - 14
     - 15, 16
     - 16
     - 0
     - 0
     - 16
   * - 15
     - 14, 15
     - 13
     - 0
     - 0
     - 13
   * - 15
     - 14, 16
     - 16
     - 0
     - 0
     - 16
   * - 15
     - 14, 17
     - 30
     - 0
     - 0
     - 14, 16
   * - 15
     - 15, 16
     - 15
     - 0
     - 0
     - 15
   * - 15
     - 15, 17
     - 14
     - 0
     - 0
     - 14
   * - 15
     - 16, 17
     - 17
     - 0
     - 0
     - 17
   * - 16
     - 15, 16
     - 14
     - 0
     - 0
     - 14
   * - 16
     - 15, 17
     - 17
     - 0
     - 0
     - 17
   * - 16
     - 15, 18
     - 31
     - 0
     - 0
     - 15, 17
   * - 16
     - 16, 17
     - 16
     - 0
     - 0
     - 16
   * - 16
     - 16, 18
     - 15
     - 0
     - 0
     - 15
   * - 16
     - 17, 18
     - 18
     - 0
     - 0
     - 18
   * - 17
     - 16, 17
     - 15
     - 0
     - 0
     - 15
   * - 17
     - 16, 18
     - 18
     - 0
     - 0
     - 18
   * - 17
     - 16, 19
     - 18
     - 0
     - 0
     - 16, 18
   * - 17
     - 17, 18
     - 17
     - 0
     - 0
     - 17
   * - 17
     - 17, 19
     - 16
     - 0
     - 0
     - 16
   * - 17
     - 18, 19
     - 19
     - 0
     - 0
     - 19
   * - 18
     - 17, 18
     - 16
     - 0
     - 0
     - 16
   * - 18
     - 17, 19
     - 19
     - 0
     - 0
     - 19
   * - 18
     - 17, 20
     - 19
     - 0
     - 0
     - 17, 19
   * - 18
     - 18, 19
     - 18
     - 0
     - 0
     - 18
   * - 18
     - 18, 20
     - 17
     - 0
     - 0
     - 17
   * - 18
     - 19, 20
     - 20
     - 0
     - 0
     - 20
   * - 19
     - 18, 19
     - 17
     - 0
     - 0
     - 17
   * - 19
     - 18, 20
     - 20
     - 0
     - 0
     - 20
   * - 19
     - 18, 21
     - 22
     - 0
     - 0
     - 18, 20
   * - 19
     - 19, 20
     - 19
     - 0
     - 0
     - 19
   * - 19
     - 19, 21
     - 18
     - 0
     - 0
     - 18
   * - 19
     - 20, 21
     - 21
     - 0
     - 0
     - 21
   * - 20
     - 19, 20
     - 18
     - 0
     - 0
     - 18
   * - 20
     - 19, 21
     - 21
     - 0
     - 0
     - 21
   * - 20
     - 19, 22
     - 23
     - 0
     - 0
     - 19, 21
   * - 20
     - 20, 21
     - 20
     - 0
     - 0
     - 20
   * - 20
     - 20, 22
     - 19
     - 0
     - 0
     - 19
   * - 20
     - 21, 22
     - 22
     - 0
     - 0
     - 22
   * - 21
     - 20, 21
     - 19
     - 0
     - 0
     - 19
   * - 21
     - 20, 22
     - 22
     - 0
     - 0
     - 22
   * - 21
     - 20, 23
     - 22
     - 0
     - 0
     - 20, 22
   * - 21
     - 21, 22
     - 21
     - 0
     - 0
     - 21
   * - 21
     - 21, 23
     - 20
     - 0
     - 0
     - 20
   * - 21
     - 22, 23
     - 23
     - 0
     - 0
     - 23
   * - 22
     - 21, 22
     - 20
     - 0
     - 0
     - 20
   * - 22
     - 21, 23
     - 23
     - 0
     - 0
     - 23
   * - 22
     - 21, 24
     - 23
     - 0
     - 0
     - 21, 23
   * - 22
     - 22, 23
     - 22
     - 0
     - 0
     - 22
   * - 22
     - 22, 24
     - 21
     - 0
     - 0
     - 21
   * - 22
     - 23, 24
     - 24
     - 0
     - 0
     - 24
   * - 23
     - 22, 23
     - 21
     - 0
     - 0
     - 21
   * - 23
     - 22, 24
     - 24
     - 0
     - 0
     - 24
   * - 23
     - 22, 25
     - 30
     - 0
     - 0
     - 22, 24
   * - 23
     - 23, 24
     - 23
     - 0
     - 0
     - 23
   * - 23
     - 23, 25
     - 22
     - 0
     - 0
     - 22
   * - 23
     - 24, 25
     - 25
     - 0
     - 0
     - 25
   * - 24
     - 23, 24
     - 22
     - 0
     - 0
     - 22
   * - 24
     - 23, 25
     - 25
     - 0
     - 0
     - 25
   * - 24
     - 23, 26
     - 31
     - 0
     - 0
     - 23, 25
   * - 24
     - 24, 25
     - 24
     - 0
     - 0
     - 24
   * - 24
     - 24, 26
     - 23
     - 0
     - 0
     - 23
   * - 24
     - 25, 26
     - 26
     - 0
     - 0
     - 26
   * - 25
     - 24, 25
     - 23
     - 0
     - 0
     - 23
   * - 25
     - 24, 26
     - 26
     - 0
     - 0
     - 26
   * - 25
     - 24, 27
     - 26
     - 0
     - 0
     - 24, 26
   * - 25
     - 25, 26
     - 25
     - 0
     - 0
     - 25
   * - 25
     - 25, 27
     - 24
     - 0
     - 0
     - 24
   * - 25
     - 26, 27
     - 27
     - 0
     - 0
     - 27
   * - 26
     - 25, 26
     - 24
     - 0
     - 0
     - 24
   * - 26
     - 25, 27
     - 27
     - 0
     - 0
     - 27
   * - 26
     - 25, 28
     - 27
     - 0
     - 0
     - 25, 27
   * - 26
     - 26, 27
     - 26
     - 0
     - 0
     - 26
   * - 26
     - 26, 28
     - 25
     - 0
     - 0
     - 25
   * - 26
     - 27, 28
     - 28
     - 0
     - 0
     - 28
   * - 27
     - 26, 27
     - 25
     - 0
     - 0
     - 25
   * - 27
     - 26, 28
     - 28
     - 0
     - 0
     - 28
   * - 27
     - 26, 29
     - 30
     - 0
     - 0
     - 26, 28
   * - 27
     - 27, 28
     - 27
     - 0
     - 0
     - 27
   * - 27
     - 27, 29
     - 26
     - 0
     - 0
     - 26
   * - 27
     - 28, 29
     - 29
     - 0
     - 0
     - 29
   * - 28
     - 27, 28
     - 26
     - 0
     - 0
     - 26
   * - 28
     - 27, 29
     - 29
     - 0
     - 0
     - 29
   * - 28
     - 27, 30
     - 31
     - 0
     - 0
     - 27, 29
   * - 28
     - 28, 29
     - 28
     - 0
     - 0
     - 28
   * - 28
     - 28, 30
     - 27
     - 0
     - 0
     - 27
   * - 28
     - 29, 30
     - 30
     - 0
     - 0
     - 30
   * - 29
     - 28, 29
     - 27
     - 0
     - 0
     - 27
   * - 29
     - 28, 30
     - 30
     - 0
     - 0
     - 30
   * - 29
     - 28, 31
     - 30
     - 0
     - 0
     - 28, 30
   * - 29
     - 29, 30
     - 29
     - 0
     - 0
     - 29
   * - 29
     - 29, 31
     - 28
     - 0
     - 0
     - 28
   * - 29
     - 30, 31
     - 31
     - 0
     - 0
     - 31
   * - 30
     - 29, 30
     - 28
     - 0
     - 0
     - 28
   * - 30
     - 29, 31
     - 31
     - 0
     - 0
     - 31
   * - 30
     - 30, 31
     - 30
     - 0
     - 0
     - 30
   * - 31
     - 30, 31
     - 29
     - 0
     - 0
     - 29
