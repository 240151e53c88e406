OTA operating point at ss_cold
==============================

The folded cascode has the least headroom at the slow corner, 1.62 V and 0 C. The table gives the current of each group of the output stack and its margin (Vds less Vdsat) with the outputs at 0.9 V, and with the outputs split to 1.0 V and 0.8 V, where the two sides differ. The OTA sits in unity-gain feedback, biased by kowsar_bias from 1 uA, and the CMFB node is held at the level that refresh leaves behind.

The table is printed by ``make ota-op``, which runs benches/ota_op.sp on the schematic at ss_cold through ``signoff sim``. The figures below come from that command on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Group
     - Current
     - Margin at 0.9 V (V)
     - Margin at 1.0 V / 0.8 V (V)
   * - PMOS source
     - 153 uA
     - 0.121
     - 0.118 / 0.124
   * - PMOS cascode
     - 71 uA
     - 0.260
     - 0.160 / 0.359
   * - NMOS cascode
     - 71 uA
     - 0.583
     - 0.683 / 0.484
   * - NMOS sink
     - 41 + 30 uA
     - 0.144
     - 0.145 / 0.143
   * - Tail
     - 166 uA
     - 0.173
     - 0.173
   * - Input pair
     - 83 uA
     - 0.969
     - 0.966

The bias voltages are 0.727 V (vbn), 0.326 V (vbp), 0.992 V (vcn) and 0.491 V (vcp). The least margin is the PMOS source's, 0.118 V on the side at 1.0 V.
