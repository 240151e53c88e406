Design notes
============

Failures met while building the converter, each with its cause and fix. Figures come from `signoff sim` runs of the named bench at the typical corner unless another corner is given.

Offset left after autozero
--------------------------

The first FIR had 8 um autozero switches and missed offset_az at the typical corner with 2.5 mV at 3 sigma of 30 samples (fir_offset), against a raw OTA offset of 5.4 mV. The residue is the mismatch of the charge that the autozero switches dump on the OTA inputs when they open at k11, which the transfer then multiplies by about (C1 + C2 + Cin)/C2. We cut the switches to 2 um, which leaves 8 kohm and a 4.7 ns time constant at ss_cold in a 375 ns autozero. offset_az came to 0.95 mV at 3 sigma.

Zero moved by a small C1 switch
-------------------------------

Cutting the C1 tracking switches from 8 um to 3 um as well moved the zero from 0.938 to 0.950 (fir_impulse, 1.0% and 1.2% error at 0 C and 100 C). When C1 rejoins the top plates at k2 its charge flows through this switch and the autozero switch in series, and with both small it had not settled by the read-out half a cycle later, where the comparator makes its first decision. The C1 switches went back to 8 um (0.10% and 0.16%), and the offset stayed at 0.95 mV because the C1 switches are not its source.

Controller bench races
----------------------

Driving rst_n low from time zero raced the reset logic in Icarus, so refresh went unknown and was counted as a ninth edge. The bench now starts with rst_n high and asserts it at 1 ns. The code check also read its cycle counter before waiting for the code to settle, so it could compare against the next conversion's input, and it now checks after the wait. On the gate-level netlist with unit delays a reset passes two flops before the outputs change, so the reset check moved from 1 ns to 5 ns after assertion, still ahead of the next clock edge. Icarus cannot run a constant bit-select inside an always_comb loop, so the trial decode is a shift.

Controller timing in the flow
-----------------------------

The flow first stopped because the slow and fast Liberty files are not in the platform folder, and its configuration now points at the kit's lib folder. With the 5% derate the c1_track output, launched on the falling edge, missed its 3 ns limit by 0.055 ns at the slow corner. A setup margin of 0.3 ns in the flow configuration fixed it (0.238 ns of slack). Outputs launched on the falling edge cannot be described by an output delay against the rising edge, so every output has a 3 ns path-delay limit instead.
