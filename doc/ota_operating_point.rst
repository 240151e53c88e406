OTA operating point at ss_cold
==============================

The folded cascode has the least headroom at the slow corner, 1.62 V and 0 C. The table gives each device of the output stack with the outputs at 0.9 V, and its margin (Vds less Vdsat) there and with the outputs split to 1.0 V and 0.8 V. The figures come from a DC operating point of kowsar_ota, biased by kowsar_bias from 1 uA, run in ngspice at ss_cold outside the committed benches.

.. list-table::
   :header-rows: 1

   * - Device
     - Current
     - Vds (V)
     - Vdsat (V)
     - Margin at 0.9 V (V)
     - Margin at 1.0 V / 0.8 V (V)
   * - PMOS source
     - 153 uA
     - 0.315
     - 0.194
     - 0.121
     - 0.118 / 0.124
   * - PMOS cascode
     - 71 uA
     - 0.407
     - 0.147
     - 0.259
     - 0.160 / 0.359
   * - NMOS cascode
     - 71 uA
     - 0.667
     - 0.084
     - 0.583
     - 0.683 / 0.484
   * - NMOS sink
     - 41 + 29 uA
     - 0.230
     - 0.087
     - 0.144
     - 0.144 / 0.143
   * - Tail
     - 166 uA
     - 0.259
     - 0.087
     - 0.172
     - 0.172
   * - Input pair
     - 83 uA
     - 1.05
     - 0.077
     - 0.97
     - 0.97

The bias voltages are 0.727 V (vbn), 0.326 V (vbp), 0.993 V (vcn) and 0.491 V (vcp). The gain with the outputs split by 0.1 V is 62.6 dB, and the input pair's gm is 1.35 mS at ss and 100 C.
