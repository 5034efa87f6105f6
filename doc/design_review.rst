Design review
=============

This note keeps the faults found in the flash5 plan, what each one asks of the design, and where it stands.

Second review of the plan
-------------------------

The second review read the plan and the specification and simulated nothing. All three of its cases hold for the plan as written. None of the parts they concern is built yet, so each rule stands in the pending row of its part until that part and its bench exist.

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - Case
     - Failing case
     - Rule for the design
     - Status
   * - S1
     - With PD tied low and VDD ramping from 0 V, nothing forces the safe state. The wake-up counter can power up expired and the output registers can power up with BYPASS = 1, which holds until CLK runs. At VIN = 5.5 V that asks the pre-regulator to bypass, the overstress the safe state exists to prevent. No bench ramps VDD with PD low, so no row sees it.
     - A power-on reset forces the safe state and restarts the wake-up counter as PD does. CODE stays 31 with both flags low until the bias is up. Fast and slow VDD ramps with PD low are simulated at every corner.
     - Not built yet. The rule stands in the pending row of the bias cell.
   * - S2
     - pd_mode counts only codes that are neither the safe state nor right. A wake-up counter that sticks, or a bias that never restarts so that every latch resolves high, holds CODE = 31 with both flags low. Every sample is then the safe state and the row passes. No other converting bench needs a wake-up either.
     - The pdmode bench uses a VIN whose code is not 31 and counts any safe-state output after the N wake-up edges as a bad code, comparing CODE and both flags.
     - Not built yet. The rule stands in the pending row of pd_mode.
   * - S3
     - The planned encoder's h_k = t(k−1)·t(k)·¬t(k+1) does not absorb every single bubble. With t1 to t17 high except t15, h14 and h17 are both hot and the OR trees give 14 | 17 = 31. With t1 to t6 and t8 high, only h6 is hot, so CODE = 6, while flags taken from t8 give BYPASS = 0 and RATIO23 = 1. Its section Transfer function says the flags are decoded from the registered code, while Encoder and outputs decodes them from thermometer bits.
     - Each bit is first corrected to c_k, the majority of t(k−1), t(k) and t(k+1), with t0 = 1 and t32 = 0. The one-hot lines are h_k = c_k·¬c(k+1), and both flags are decoded from c8 and c12 and registered with CODE on the same edge. The interface note states it that way.
     - Not built yet. The rule stands in the pending rows of the encoder and of the interface note.

The plan's own findings, R1 to R11, are not yet entered here. Their row on the pending list stays open until they are.
