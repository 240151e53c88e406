Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each finding is kept here with the fix carried into the design and the run that covers it. A run marked "not built yet" stands in signoff/pending until it exists.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1 mid-rail switches off
     - At ss, 1.62 V, 0 C a standard-Vt TG has no device on between about 0.87 V and 1.21 V (69 kohm at 0.9 V), so the CDAC input at level +0.15 and every 0.9 V switch stop conducting
     - blocks the design
     - Every switch on the signal or the 0.9 V common mode is an lvt TG sized at ss_cold
     - Project rows mid_rail_mean_code (mean_code at level +0.15 at ss_cold), cdac_input_ron (cdac_ron) and fir_switch_settling (fir_ron, every FIR switch from 0.7 to 1.1 V at ss_cold)
   * - R2 autozero leaves the raw offset
     - With C2 shorted during autozero the transfer gives Vos + (C1/C2) Vres, 6 to 7 mV at 3 sigma
     - costs offset_az
     - C2's output-side plates leave the outputs and are shorted together during autozero, so C2 stores the offset
     - offset_az against offset_raw, 30 mismatch samples at ss_cold (fir_offset)
   * - R3 no break-before-make at k2
     - If az closes 0.1 ns before the top-plate switches open, about 3% of Vf is lost (a = 0.91 against 0.941)
     - costs fir_zero
     - The FIR makes its own non-overlapping drives, 0.5 ns or more at ff_hot
     - fir_zero at every corner at 0 C and 100 C (fir_impulse, driven through the FIR's own break-before-make drives)
   * - R4 one CMFB refresh a conversion
     - A 0.6 V common-mode start needs about 9.5 us to settle
     - costs wakeup
     - Refresh in every clock cycle from k2 to k9
     - wakeup at every corner at 0 C and 100 C (wakeup, the common mode sampled once a conversion), and at the seven crossings of Block benches at the crossings
   * - R5 settling without the input path
     - The 1 kohm source and input TGs add about 4 ns, and 0.1% came at 79 to 89 ns
     - costs ota_settling
     - 320 uA tail, input TGs at 390 ohm or less at ss_cold, step bench loaded by the CDAC with its input path
     - ota_settling (ota_step, with the CDAC, its input TGs and the 1 kohm source) and ota_pm (ota_ac) at every corner at 0 C and 100 C
   * - R6 MIM corner values
     - The unit moves by +21.6% and -18.7%, not by 11%
     - minor
     - Budgets use the kit's corner values and every ratio-critical capacitor is the same unit
     - fir_zero at every corner (fir_impulse)
   * - R7 SNDR budget at full scale
     - At -1 dBFS and ff_hot the budget is 67.9 dB, 1.9 dB above the stretch row
     - minor
     - Budget stated at -1 dBFS and ff_hot, C1 and C2 may grow to 24 units
     - sndr and sndr_stretch at every corner on the model, in ``make test`` on a clean clone of commit 2606f91: 68.41 dB at ff_hot and -1 dBFS, the worst corner (69.01 dB at tt, 69.19 dB at ss_cold), with C1 and C2 at 16 units. The noise in it is an estimate
   * - R8 CI time
     - 22 whole-converter runs were counted, while shared runs need nine
     - minor
     - Circuit faults aimed at block benches, the project's whole-converter rows in a configuration of their own, and the controller's RTL in d_cosim in every whole-converter run but one
     - The CI log's time: 28 min 48 s and about 197 core-minutes for ``make test`` on a clean clone of commit 2606f91 on 8 cores with the model in it (about 99 minutes over two cores if the processor time were the same there, an estimate; the converter deck run again beside two other runs took half the time it took in a loaded sign-off), 24 min 10 s and about 168 core-minutes on a clean clone of commit 4188ba5, and before the model 19 min 45 s and about 139 core-minutes on a clean clone of commit 632e00b, with the controller co-simulated in the whole-converter runs, against 54 min 42 s at commit ccfc4a6 with the gate-level controller
   * - R9 headroom at ss_cold
     - The PMOS side leaves 0.17 V, and an lvt pair at L = 0.15 um leaves 0.12 V across the tail
     - minor
     - Input pair L of 0.5 um or more, headroom shown at ss_cold
     - ota_gain at ss_cold at 0 C (ota_ac, extracted OTA) and the table in OTA operating point at ss_cold (``make ota-op``)
   * - R10 signed figures against a lone maximum
     - A mean code of 125 at level 0 is -3 LSB and a zero of 0.70 is -26%, and both would pass a lone maximum
     - costs mean_code and fir_zero
     - error_lsb and zero_error_pct are printed as magnitudes, and the signed mean-code error stays inside the bench for the agreement figure
     - The measurement tests with a known negative error (tests/test_measure.py), and the impulse bench's abs()
   * - R11 overrange clear against the break-before-make
     - After a code of 255 the controller held az through k0 and k1, and an interlock that opens az before the top plates close leaves them floating with the old charge, so 255 repeats
     - costs recovery from overrange
     - The controller drives a separate clear in k0 and k1 after a code of 0 or 255 and after rst_n or pd release, and kowsar_fir closes az, the top-plate switches and the C1 short together while it is high
     - Project row overrange_recovery (overrange, a whole-converter run to +1.2 V, mid-scale, -1.2 V and mid-scale at tt)
   * - R12 a looser timestep moves the common mode
     - With the default trtol the settled OTA common mode wandered by 17 mV at ff and 100 C, and a setting judged on codes at tt alone could pass
     - costs mean_code at ff_hot and the wake-up latency
     - The co-simulated converter runs at trtol=7 xtrtol=7, chosen at tt and ff_hot on the mean-code error and on the common mode sampled late in k11 of every conversion, against trtol=1. The gate-level converter keeps trtol=1
     - timestep_study in benches/design.toml at tt and ff_hot, level +0.45, trtol 1, 3 and 7 (doc/notes.rst, Timestep of the co-simulated converter)
   * - R13 power-down current without the controller
     - The gate-level controller alone draws 5.7 uA in reset and 9.25 uA running at ss_cold, and in power-down it is most of the current
     - costs the power-down figure
     - benches/kowsar_logic_power.py runs the synthesized controller alone at the bench's corner, running or with pd high, and its power is added to every supply-current figure. The wrapper's output and dec-load cells are supplied from their own source, so nothing is counted twice
     - power (mean_code prints analog_power_mw and logic_power_mw beside power_mw), and tests/test_logic_power.py. The overrange bench prints the power-down current with the logic's share, 7.33 uA at tt of which 7.31 uA is the controller held in reset, in ``make test`` on a clean clone of commit 2606f91
   * - R14 the controller's power run eats the saving
     - The gate-level controller alone costs about 117 s of processor time per simulated microsecond
     - costs CI time
     - The add-on simulates one reset and two conversions, 1.6 us, and scales its energy to the window
     - ``make converter-speed``, which times the whole mean_code bench with the add-on
   * - R15 the co-simulation starts outside the reset state
     - Every d_cosim output is 0 at the operating point, while the synthesized netlist starts with track, xfer and clear at 1
     - costs start-up codes and latency
     - The co-simulation top rtl/cosim/kowsar_ctrl_cosim.sv drives those three inverted, and kit inverters restore them, so 0 at the operating point is their reset value
     - tests/test_write_cosim.py (port order against the RTL and the netlist, the three inverted outputs) and the start-up codes of ``make converter-speed``
   * - R16 the comparator drives eight cells, not one
     - Eight cells of the synthesized netlist read dec, and the comparator's own bench loads it with one flop
     - costs decision time in the loop
     - ``make ctrl`` writes the co-simulated controller with the input pin of every cell that reads dec, its other inputs tied
     - tests/test_write_cosim.py (one load cell for every reader) and the codes of ``make converter-speed``
   * - R17 a schematic device probe finds nothing on an extraction
     - cmp_noise read the comparator pair's gm through ``@m.xdut.xinp.msky130_fd_pr__nfet_01v8[gm]``. Extracted devices are renumbered and the drawn pair is split into fingers, so once the comparator is drawn the estimate is never printed, and every run of the model's characterization fails with it
     - blocks every model row once the comparator is drawn
     - The model bench finds every device inside kowsar_comparator whose gate is inp in the simulated netlist and writes the sum of their gm into cmp_noise. No other deck that holds the comparator probes one of its devices
     - tests/test_gate_devices.py (the schematic's Xinp, four renumbered fingers of an extraction-like netlist, and a missing or garbled netlist). The model bench at tt on commit 553668f read 198.65 uV on the extracted comparator and 207.10 uV on its schematic (doc/notes.rst, First comparator layout)
   * - R18 drawing the CDAC disarms the model's planted fault
     - The fault that moves a model figure deletes one bit-7 unit from cells/kowsar_cdac.spice. Once the CDAC is drawn the benches simulate the extraction of the unpatched layout, and LVS, which merges parallel units and allows 1% in size, passes 127 units against 128
     - the faults check fails once the CDAC is drawn
     - When the CDAC is drawn, the model-moving fault moves to a block that stays schematic (a phase slip in kowsar_fir that stops the error feedback), and the CDAC's layout fault is a slip in its unit map or bit-line channels
     - tests/faults/fir_phase_slip.patch (C1's tracking switches on the transfer drive) fails sndr at 55.89 to 56.13 dB at every corner, and tests/faults/cdac_layout_unit_map.patch (one bit-1 unit drawn in bit 2's group) fails LVS of kowsar_cdac_array, both in the two-core clean-clone sign-offs of fe98764, 440d42f and 3caa139. The old CDAC fault is gone. signoff/cdac.toml's row cdac_weight_error reads 0.049 unit at worst on the extraction in the same run
   * - R19 the cost budget out of reach with the first levers
     - About 76 of 197 core-minutes lay outside every lever first listed, and the converter transients, which none of them touched, were about 80 more. A core-minute bar also passes or fails with the machine's load (197 against 400 core-minutes for the same commit)
     - blocks the budget
     - The bar is the wall time of a quiet two-core run, with the processor time printed. The converter deck's largest step is a lever of its own
     - ``make test`` on a clean clone under ``taskset -c 0,1`` (README, Simulation time)
   * - R20 a tenth of the margin is finer than one code
     - One flipped code in 16 moves a mean by 0.0625 LSB, more than a tenth of the mean-code and agreement margins, and small changes do flip codes
     - blocks the cuts that matter
     - Cuts are judged on continuous quantities: the residue after the last trial and the OTA common mode once a conversion for a converter setting, the model's parameters within stated tolerances for a characterization deck, and the block figures side by side for a bench's step
     - The side-by-side studies in doc/notes.rst: the converter deck's largest step (2 and 4 ns missed at ff_hot +0.45, so the deck stays at 0.5 ns), the model's own characterization decks, the zero row's shorter impulse bench, and the largest steps of ota_step, fir_offset and wakeup
   * - R21 a shortened wake-up window can no longer fail
     - With ten conversions after release the largest figure the bench can print is 4.98 us, under the 5 us limit, so a common mode that never settles would pass
     - costs wakeup, silently
     - The bench keeps twelve conversions after the start-up hold (7.04 us at most) and prints no time unless its last two samples agree within 2 mV
     - ``make wakeup-unsettled`` (the bench on a copy whose references climb by 0.2 V over the window printed no time, its last two samples 12.8 mV apart, at tt and 0 C on commit 2512a64)
   * - R22 refresh during reset does not make the first code valid
     - With rst_n held and the clock stopped, as at many power-ups, no refresh runs at all, and with the clock running the benches' 12-cycle reset leaves about 60 mV of a 0.87 V common-mode error (0.8 to the 12th), so the first codes with done stay wrong
     - the first codes stay wrong
     - After every release of rst_n or pd the controller holds for HOLD_CYCLES (24) with the FIR cleared, the CMFB refreshed in every cycle but the first (23 refreshes) and done low
     - Project row first_codes (mean_code's worst code with done at every corner and level, within 1.5 LSB); the logic bench checks the hold's 23 refreshes, done low and the first done 37 rising edges after each release; the reset test releases rst_n with the clock stopped and gives a one-cycle rst_n pulse
   * - R23 a done hold after pd breaks the overrange bench and passes pd_recovery whatever its length
     - With a hold after pd the overrange bench expected the first done at conversion 0 and raised, and once counted from the first done, pd_recovery read 1 for any hold, so a 6 us hold passed; the pd restart runs only at tt, so nothing showed that the hold covers ff_hot at 0 C
     - pd latency unchecked
     - The hold is a constant in the RTL, the benches expect the first done after it, pd_recovery counts conversions from pd release (the hold's two among them), and the wake-up bench is driven with the hold's timing
     - Project rows pd_first_codes (every code with done after pd release within 1.5 LSB of 128), pd_latency (within 5 us) and pd_recovery at tt (converter.toml), and first_common (the common mode at the first released sampling edge within 10 mV of settled, wakeup at every corner at 0 C and 100 C)
   * - The first codes after reset carry done and are wrong
     - ``make run`` at tt printed 31 and 216 at mid-scale, 0 and 12 at -0.45 and 255 at +0.45 as the first codes with done, because the SC-CMFB was never refreshed in reset and the first residue entered the loop with the top plates far from 0.9 V
     - a droop monitor raises a false alarm
     - The hold of R22
     - first_codes and pd_first_codes; ``make run`` prints each level's worst code; a copy whose controller raises done one conversion early (tests/cases/ctrl_early_done.patch) fails first_codes (doc/notes.rst, First code after reset)
   * - R27 the step bench hid the CDAC's kick
     - Input held and read against settled: 102.4 ns at ss_cold, 100 C
     - costs ota_settling
     - 320 uA tail, 36 um autozero switches, input TGs closing one stage after track
     - ota_settling (ota_step, input held through the transfer)
