OTA operating point at ss_cold
==============================

The folded cascode has the least headroom at the slow corner, 1.62 V and 0 C. The table gives the current of each group of the output stack and its margin (Vds less Vdsat) with the outputs at 0.9 V, and with the outputs split to 1.0 V and 0.8 V, where the two sides differ. The OTA sits in unity-gain feedback, biased by kowsar_bias from 1 uA, and the CMFB node is held at the level that refresh leaves behind.

The table is printed by ``make ota-op``, which runs benches/ota_op.sp on the schematic at ss_cold through ``signoff sim``. The figures below come from that command on 2026-12-25, with the 32-unit tail.

.. list-table::
   :header-rows: 1

   * - Group
     - Current
     - Margin at 0.9 V (V)
     - Margin at 1.0 V / 0.8 V (V)
   * - PMOS source
     - 216 uA
     - 0.118
     - 0.115 / 0.120
   * - PMOS cascode
     - 65 uA
     - 0.276
     - 0.177 / 0.376
   * - NMOS cascode
     - 65 uA
     - 0.595
     - 0.694 / 0.495
   * - NMOS sink
     - 38 + 27 uA
     - 0.138
     - 0.138 / 0.137
   * - Tail
     - 302 uA
     - 0.146
     - 0.146
   * - Input pair
     - 151 uA
     - 0.991
     - 0.989

The bias voltages are 0.722 V (vbn), 0.336 V (vbp), 0.977 V (vcn) and 0.512 V (vcp). The least margin is the PMOS source's, 0.115 V on the side at 1.0 V.
