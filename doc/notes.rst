Design notes
============

Failures met while building the converter, each with its cause and fix. Figures come from `signoff sim` runs of the named bench at the typical corner unless another corner is given.

Offset left after autozero
--------------------------

The first FIR had 8 um autozero switches and missed offset_az at the typical corner with 2.5 mV at 3 sigma of 30 samples (fir_offset), against a raw OTA offset of 5.4 mV. The residue is the mismatch of the charge that the autozero switches dump on the OTA inputs when they open at k11, which the transfer then multiplies by about (C1 + C2 + Cin)/C2. We cut the switches to 2 um, which leaves 8 kohm and a 4.7 ns time constant at ss_cold in a 375 ns autozero. offset_az came to 0.95 mV at 3 sigma, but the autozero loop lost its phase margin (see Autozero switch against its own loop).

Zero moved by a small C1 switch
-------------------------------

Cutting the C1 tracking switches from 8 um to 3 um as well moved the zero from 0.938 to 0.950 (fir_impulse, 1.0% and 1.2% error at 0 C and 100 C). When C1 rejoins the top plates at k2 its charge flows through this switch and the autozero switch in series, and with both small it had not settled by the read-out half a cycle later, where the comparator makes its first decision. The C1 switches went back to 8 um (0.10% and 0.16%), and the offset stayed at 0.95 mV because the C1 switches are not its source.

Controller bench races
----------------------

Driving rst_n low from time zero raced the reset logic in Icarus, so refresh went unknown and was counted as a ninth edge. The bench now starts with rst_n high and asserts it at 1 ns. The code check also read its cycle counter before waiting for the code to settle, so it could compare against the next conversion's input, and it now checks after the wait. On the gate-level netlist with unit delays a reset passes two flops before the outputs change, so the reset check moved from 1 ns to 5 ns after assertion, still ahead of the next clock edge. Icarus cannot run a constant bit-select inside an always_comb loop, so the trial decode is a shift.

Controller timing in the flow
-----------------------------

The flow first stopped because the slow and fast Liberty files are not in the platform folder, and its configuration now points at the kit's lib folder. With the 5% derate the c1_track output, launched on the falling edge, missed its 3 ns limit by 0.055 ns at the slow corner. A setup margin of 0.3 ns in the flow configuration fixed it (0.238 ns of slack). Outputs launched on the falling edge cannot be described by an output delay against the rising edge, so every output has a 3 ns path-delay limit instead.

Mirror ratios in the OTA and bias
---------------------------------

The kit's models are binned by width, so a 38 um mirror device ran 40% denser than its 2.5 um reference, and nf = 30 halved the current density. Every mirror now repeats its reference unit as separate instances, and no cell uses nf or m.

OTA gain at the first cut
-------------------------

The first OTA gave 49.5 dB at tt (ota_ac), because lvt PMOS at L = 0.5 um has a gm/gds of only 9 to 20. Standard-Vt current sources at L = 2 um and lvt cascodes brought it to 64.7 to 67.6 dB. At ss_cold and 100 C it still read 56.8 dB, because the vcp replica left 0.41 V across the PMOS sources and squeezed the cascode. A wider triode replica and wider source units gave 62.3 dB.

Bias wake-up
------------

After power-down, 1 uA had to charge about 1.1 pF of L = 4 um mirror gates on the ibias pin, so vbn took about 0.4 us. The mirrors now use 1/1 units.

Autozero loop phase margin
--------------------------

With the OTA in unity gain through the autozero switches, the loop had 11 to 25 degrees of phase margin on a fixed 2 kohm switch model. PMOS cascodes at L = 0.75 um and 500 fF load capacitors on the OTA outputs added 12 to 22 degrees, at a cost of about 2.4 dB of gain at ss_cold and 100 C and half as much again on ota_step. The 2 um autozero switch that the offset needs brings the margin at ss_cold back down to about 30 degrees (see Offset left after autozero).

CDAC reference switches and track delay
---------------------------------------

The bit-3 PMOS reference switch at 0.5 um slewed and gave a 2.24 ns time constant at ss_cold (cdac_settle). The reference switches are now units/8 (PMOS) and units/40 (NMOS) wide, which gives 1.08 ns. With L = 1 um delay inverters the input switches opened only 1.28 ns after track at ff_hot, and L = 1.5 um gives 2.0 ns at the fastest crossing. The reference enable also waited only for the PMOS input gate to pass mid-supply, which at 1.5 V input still conducts, so a high-threshold inverter and two more stages now hold the reference switches off until both input devices are off.

Comparator output latch
-----------------------

Driving the NAND latch straight from the StrongArm outputs loaded the two sides unequally, depending on the latch state, and dec never toggled at 1 mV (cmp_decide). Equal inverter buffers fixed that. Near a 2 mV input the losing output still dipped to 0.82 V before it recovered, which tripped mid-supply buffers and gave dec glitches. The first buffers now switch near 0.5 V, and the bench repeats decisions of the same sign and counts glitches, because an alternating sequence hid this. The first pair of 16/0.5 also gave about 1.8 mV of offset sigma, and 24/0.6 with a 6/0.5 latch gives 1.27 mV at a decision time of 2.8 ns at ss_cold. These offsets first came from 30 seeded mismatch samples of a slow input ramp in plain ngspice outside the committed benches. The bench cmp_offset now ramps the input up and down at the converter's clock, and its project row holds the offset to 10 mV at 3 sigma of 30 samples at ss_cold. It read 3.70 mV (sigma 1.17 mV) in ``signoff sim signoff/kowsar.toml cmp_offset --corner ss_cold`` on commit 3667d27.

Autozero switch against its own loop
------------------------------------

The 2 um autozero switches that the offset needed left the autozero loop with 27 degrees of phase margin at ss_cold and 0 C (fir_az_pm), because 8 kohm against about 0.45 pF on each OTA input puts a pole near 40 MHz, below the 90 MHz crossing. A width sweep gave 37 degrees at 4 um, 44 at 6 um and 49 at 8 um. At 8 um with the usual 0.3 ns gate edges the larger channel charge moved the zero error to 0.61% and the offset up again. The autozero gates are now driven by L = 2 um inverters, so they ramp over about 2.5 ns and the loop absorbs most of the channel charge while the switch still conducts. With 8 um switches the margin is 49 degrees or more at every corner, offset_az is 0.69 mV at 3 sigma at ss_cold and the zero error is 0.33% or less.

Controller race in the whole-converter run
------------------------------------------

The first mean_code run at ff_hot read 4.19 LSB at level 0, with codes creeping from 122 to 125. The FIR output in transfer carried a 40 mV offset that had nothing to do with the residue, because az was high in k0 together with xfer, and the interlock then kept the top-plate switches open. Probing the controller inside the converter showed the phase counter going from 11 to 8 once and az capturing a glitch on its D input at every k0 edge. ngspice had stepped 0.27 ns across the clock edge, longer than the flops' own clock-to-output time, so it resolved the hold race between the phase flops wrongly. The controller alone at ff_hot, and the converter at tt and ss_cold, sequenced correctly. The converter deck now sets trtol=1, which keeps the timestep short across every edge. The same 1.6 us run then sequences correctly, and the whole sign-off run of `make test` on a clean clone of commit ed66b3d read 0.000 LSB at ff_hot level 0. The flow's own timing of the routed controller has 0.094 ns of hold slack at the fast corner with a clock tree, which the SPICE netlist does not have.

First codes after reset
-----------------------

``make run`` at tt printed 31 and 216 as the first two codes at mid-scale, 0 and 12 at -0.45 and 255 at +0.45, each with done. The SC-CMFB is refreshed only in k2 to k9, never in reset, so at the end of the first tracking phase the top plates sat far from 0.9 V (0.11 V of common mode at tt, 1.77 V at ff_hot) and the first residue entered the loop with that error. A refresh during reset would not do, because the clock may be stopped in reset and the benches' 12-cycle reset would still leave about 60 mV. The controller now holds for HOLD_CYCLES (24) after every release of rst_n or pd, with track and clear high, so the OTA in unity gain drives the top plates, refresh in the high half of every cycle but the first, and done low. The first conversion after the hold is the first with done.

At tt on commit f14a2be (``signoff sim signoff/kowsar.toml mean_code --corner tt --at level=0.0`` and ``signoff sim signoff/converter.toml overrange --corner tt``) the first code after rst_n read 127 and every other 128, 1.0 LSB worst against the first_codes row's 1.5. After 1 us of power-down the six codes read 128 128 128 127 128 128, the first done came 36.5 cycles (1.52 us) after the release, and pd_recovery counted 3 conversions from the release, the hold's two among them. The mean-code error at mid-scale moved from 0.000 to 0.0625 LSB, that one code of 127. The supply current in power-down read 9.63 uA against 7.33 uA before, all of it the synthesized controller held in reset (9.61 uA), which now has the hold counter's six flops.

tests/cases/ctrl_early_done.patch makes a copy whose controller raises done in the last cycle of its hold, one conversion early, while the code still reads 0. On that copy at tt, mean_code at level 0 printed codes 0 127 128 ..., code_distance_lsb = 128 and a mean-code error of 8.06 LSB, and then stopped because the controller's power run found done off its clock, so first_codes was not measured there and failed. At level +0.45, where no power run is made, the same copy printed codes 0 243 243 ..., its first done 24.5 cycles after the release, and signoff reported ``row first_codes, missed on the schematic: 243.2 LSB (at most 1.5)`` together with mean_code_tt and mean_code at 15.2 LSB (``signoff sim signoff/kowsar.toml mean_code --corner tt --at level=0.45`` on a copy of f14a2be with the patch applied).

The wake-up bench now drives refresh with the hold's timing, 23 refreshes from 2.5 cycles after the release and then k2 to k9 of each conversion, and prints first_common_mv, the common mode at the first sampling edge after the hold against settled. At ff_hot and 0 C it read +3.57 mV (common mode 930.6 mV against 927.0 mV settled), and time_us read 1.5425 us, the first sample the bench takes after the hold, against 1.48 us with the old refresh timing (``signoff sim signoff/kowsar.toml wakeup --corner ff_hot --at temp=0`` on commit 018383d). The window grew to 8.05 us, so twelve conversions still follow the hold and the figure can reach 7.04 us. ``make wakeup-unsettled`` at tt and 0 C still printed no time, its last two samples 11.3 mV apart.

Autozero margin with low passives
---------------------------------

At the crossing of slow transistors, 1.62 V and 0 C with low passives (ss_low_rc), the autozero loop read 43.5 degrees against 45 (fir_az_pm, schematic, ``make crossings`` on commit 07da95f). The loop's load is mostly MIM, so 18.7% less capacitance raised its unity crossing to 173 MHz, while the pole of the 8 um autozero switches, weakest at ss and 1.62 V, stayed where it was. On copies of the project, 650 fF and 800 fF output loads gave 45.5 and 47.4 degrees, and 12 um switches gave 49.6 degrees with offset_az at 0.67 mV at 3 sigma of 30 samples at ss_cold. The switches are now 12 um, since larger loads would also cost settling at every corner. The case is kept as the row fir_az_pm_low_passives of the crossing configuration.

Wake-up bench against the refresh ripple
----------------------------------------

The wake-up bench first read 6.59 us at the fast, 1.98 V, 100 C crossing with high passives, because with the default truncation-error tolerance and 0.5 ns steps ngspice shared the charge of the refresh capacitors wrongly at each edge, and the settled common mode wandered by 17 mV. With ``trtol=1`` the output common mode repeats in every conversion, but at ff_hot with the extracted OTA it ripples by 24 mV peak to peak between refresh edges, so a ±10 mV band around its mean was left at every conversion and the bench read 7.9 us. The bench now sets ``trtol=1`` and samples the common mode once a conversion, 480 ns into it after the last refresh edge, and times the last sample outside ±10 mV of the final one. ff_hot then reads 1.48 us at 0 C and 0.98 us at 100 C (``signoff sim`` of wakeup at ff_hot).

First DRC of the drawn OTA
--------------------------

The first cut of the OTA layout had 60 li.5 and 4 m3.6 errors in the kit's KLayout deck (240 and 12 in Magic's rules). The contacts on the source and drain strips sat too close to the ends of their local-interconnect strips, and some short met3 trunks were under the minimum area. The script now places the contacts with the local-interconnect end enclosure and gives every trunk a minimum length, and ``signoff run signoff/ota.toml`` passes DRC in both decks.

Whole-converter runs too slow for CI
------------------------------------

A clean-clone ``make test`` of commit e1436e8 failed because all eleven whole-converter runs hit the bench's 60-minute limit. Fourteen runs shared the 8 cores, and each needed about an hour of processor time, most of it in the controller's 1,400 kit-cell MOSFETs and the timesteps that its flops' internal edges forced. The converter benches now run the controller's RTL in Icarus through d_cosim (rtl/cosim/kowsar_ctrl_cosim.sv, written into a SPICE wrapper by ``make ctrl``). The inputs pass through adc_bridge at half the supply, and every output passes through dac_bridge into a kit buffer of the drive that the synthesized netlist has on that port, so the analog blocks still see real edges. The wrapper also carries the input pin of each of the eight cells that read dec in the netlist. Its output and dec-load cells are supplied from a source of their own, and mean_code adds the synthesized netlist's own power from a 1.6 us run of the controller alone at the same corner (benches/kowsar_logic_power.py). One project row, gate_level_codes, keeps the gate-level netlist in a converter run at tt.

Every d_cosim output is 0 at the operating point, whatever the RTL's reset state, while the synthesized netlist starts with track, xfer and clear at 1. The co-simulation top therefore drives those three inverted, and kit inverters restore them.

Timestep of the co-simulated converter
--------------------------------------

XSPICE devices force trtol=1 unless the deck's own trtol is above 1 and xtrtol is set. trtol=1 was first chosen against the gate-level hold race (Controller race in the whole-converter run), and it also keeps the charge sharing of the common-mode refresh right (Wake-up bench against the refresh ripple). We ran the co-simulated converter at level +0.45 with trtol and xtrtol at 1, 3 and 7 (timestep_study in benches/design.toml, ``signoff sim`` at tt and ff_hot on commit d314de9's benches). The OTA output common mode was sampled late in k11 of every conversion, as the wake-up bench samples it.

.. list-table::
   :header-rows: 1

   * - Corner
     - trtol
     - Signed mean-code error
     - Settled common mode
     - Largest common-mode change against trtol=1
   * - tt
     - 1, 3, 7
     - -0.0125 LSB in all three, same 18 codes
     - 915.4 mV
     - 1.4 mV (second conversion), 0.1 mV settled
   * - ff_hot
     - 1
     - +0.050 LSB
     - 934.8 mV
     -
   * - ff_hot
     - 3
     - +0.050 LSB
     - 935.0 mV
     - 0.7 mV
   * - ff_hot
     - 7
     - +0.050 LSB
     - 935.5 mV
     - 0.8 mV

At ff_hot the three runs give the same mean, and the codes at trtol=3 and 7 differ from those at trtol=1 only in where the 244s fall. The 17 mV drift seen before with the default tolerance did not appear. We did not find out why. A likely reason is that the bridges' events put breakpoints at every clock edge, so the refresh edges are stepped finely anyway. The converter benches use trtol=7 xtrtol=7 with the RTL. The gate-level row keeps trtol=1.

Codes of the two controllers
----------------------------

``make converter-speed`` ran mean_code at tt and level +0.45 with each controller side by side. The co-simulated run took 232.5 s of processor time and the gate-level run 1161.9 s, a ratio of 5.0. Power read 0.7118 mW with the RTL (0.0242 mW of it from the logic add-on) and 0.7110 mW with the gate-level netlist, so the add-on agrees with the in-loop controller within 0.1%.

The 16 measured codes were not equal. With the RTL they hold three codes of 244 (mean error -0.0125 LSB), and with the gate-level netlist four (+0.050 LSB). The first code that differs is in conversion 9 (counted from 0 after reset), 243 against 244. ``signoff sim benches/design.toml code_trace_rtl code_trace_gates --corner tt --at level=0.45`` repeated both runs with the comparator input recorded, and doc/plot_code_trace.py plots them.

.. image:: code_trace.png

In conversion 9 the two runs agree on the first five trials. The sixth trial sees -0.7 mV with the RTL and -2.1 mV with the gate-level netlist at the comparator's clock edge, within a few mV of its threshold, and the two runs resolve it in opposite directions. Both outcomes are legal SAR paths to neighbouring codes, and the error feedback carries the difference into the next conversions. The comparator inputs at the last trial already differ by 0.6 to 1.1 mV in the first conversions after reset, and the gate-level comparator clock edge comes 35 to 170 ps later, because it passes the flops and a nor2b_1 rather than a bridge and a kit buffer. The dec load cells, whose other inputs are tied, and the different output stages change the charge that the comparator and the CDAC drivers leave on the floating top plates. We did not isolate which of these moves the residue. The difference in the mean of 16 codes is one code in 16, 0.0625 LSB, against the 0.25 LSB limit at tt.

Model bench
-----------

Three faults were met while the model bench was brought up at tt on commit 454ec3b, each before any figure was used.

The OTA noise bench first printed 15.5 mV rms onto the top plates. ngspice's ``onoise_total`` is already the rms value, not a power, and the deck took its square root a second time. Integrating the written spectrum by hand gave 241 uV, the same as ``onoise_total``, and the deck now prints it as it is.

The model first held the FIR in clear in every run, so the shaped and plain SNDR came out equal. The bench's switch was the plusarg ``+fir_off``, and ``$test$plusargs`` matches a prefix, so ``+fir_offset=...`` set it. The switch is now ``+hold_clear``, which is no prefix of any parameter.

The SNDR routine's test on a synthetic tone with known noise read 82.8 dB against 86.0 dB at the lower noise. ``numpy.hanning`` is the symmetric window, whose ends do not meet over the record, so a coherent tone leaks out of its three bins. The routine now uses the periodic Hann window, and the test agrees within 0.1 dB.

A CDAC unit slip (one unit of bit 7 left out on both sides) gives code 127 no width with exact weights. The weights that cdac_weights measures 18 ns after each bit's edge are not exact, and on the slipped copy at tt they left code 127 about 0.04 LSB wide, so a ramp of 18 hits a code still hit it in some seeds. That slip is therefore aimed at the SNDR row. A model run with the slipped copy's measured weights and the other tt parameters, outside the bench, read 54.6 dB against 68.9 dB. Independently of the slip, the missing-codes ramp runs without noise so that a narrow code is not dithered into view.

Sign-off time on two cores
--------------------------

``make test`` on a clean clone of commit 6b76a6a took 35 min 36 s on 8 cores and 14,992 s of processor time in its three sign-off runs (kowsar.toml 13,283 s, converter.toml 1,693 s, ota.toml 16 s). That is about 125 minutes of work for a machine with two cores, above the 120 minutes that CI has. The same clone run under ``taskset -c 0,1`` spent 1,666 s on converter.toml, the same as on 8 cores, and each mean_code run 464 to 675 s, so the processor time does not shrink on fewer cores. That run was stopped after 39 minutes.

Most of the growth came from the model. Each of the nine mean_code runs characterizes the model again (about 270 s of its 650 s in the 8-core run, 189 s of it the FIR impulse), and the model bench and its planted fault characterize six more times. Three cuts were made, none of which moves a judged figure:

- fir_impulse stops at 3.11 us, just after its last reading, instead of 3.6 us. At tt it gave the same four readings and the same zero errors (0.1148% and 0.2005%) as before.
- The model takes its FIR zero and offset from the same deck at a 1 ns step instead of 0.2 ns. That run took 41 s against 89 s at tt, and moved the zero from 0.93609 to 0.93721.
- mean_code runs the controller's own power only at tt, where the power row is judged. The other corners print the analog power alone.

``make test`` on a clean clone of commit 4188ba5 then took 24 min 10 s on 8 cores and 10,097 s of processor time (kowsar.toml 8,873 s, converter.toml 1,209 s, ota.toml 14 s), with every configuration at SIGNOFF PASS. Over two cores that is about 84 minutes, but this run's mean_code runs took 329 to 476 s each against 632 to 719 s in the run of 6b76a6a, so the processor time depends on how busy the machine was and the two-core figure is an estimate, not a run.

The 1 ns step was not as harmless as tt suggested. At ff_hot it moved the model's zero from 0.9418 to 0.9203 and its FIR offset from -0.24 mV to +0.47 mV, and the agreement row went from 0.125 LSB to 0.25 LSB (ff_hot, +0.45) against its 0.3 LSB limit. The SNDR moved from 68.41 dB to 68.32 dB. A step of 0.5 ns, or a shorter impulse deck of the model's own at 0.2 ns, should be tried next.

The clean-clone ``make test`` of commit bdb210c, whose sign-off was that of 4188ba5, took 28 min 37 s on 8 cores and 12,093 s of processor time (kowsar.toml 10,505 s, converter.toml 1,553 s, ota.toml 16 s). Its mean_code runs spent about 500 s in the converter deck at tt and +0.45, which took 244 s when run again from the same folder beside two other runs, so the processor time of a loaded 8-core run overstates what a two-core machine needs, by an amount that changes from run to run. Three more cuts were made, and one step was put back:

- The model takes its comparator noise from cmp_noise, a deck of its own that makes the reading of the decision bench's eighth decision in the fourth of four (175 ns, 6 s alone at tt) instead of the decision bench's twelve (620 ns, 58 s in that run). It read 201.9026 uV at tt against 201.9010 uV. The decision bench no longer makes the estimate, so that it is made in one deck only.
- The model takes its comparator offset from the coarse sweep of cmp_offset alone, set by a ``.param sweeps=1`` line after the deck's own (3.4 s against 13.9 s at tt, alone). With nominal devices the two sweeps read 0.00002 to 0.00003 mV at every corner in that run, and the coarse sweep alone within 0.00001 mV of that.
- mean_code runs the controller's own power only at tt and mid-scale, the one run that the power row judges, instead of at every level at tt.
- The model's FIR impulse deck went back to the bench's own 0.2 ns step. With the transistor codes of that run at ff_hot, the agreement read 0.25 LSB with the model's zero taken at 1 ns, 0.1875 LSB at 0.5 ns and 0.125 LSB at 0.2 ns.

A 1 ns largest step in the converter deck was also tried, on a copy of that run's mean_code folder at tt and +0.45: it took 240 s against 244 s, with the same mean code, so the step does not set the deck's run time and it stays at 0.5 ns.

``make test`` on a clean clone of commit 2606f91, with these cuts, took 28 min 48 s on 8 cores and 11,814 s of processor time (kowsar.toml 10,315 s, converter.toml 1,487 s, ota.toml 12 s), every configuration at SIGNOFF PASS. The nine mean_code runs took 5,492 s in all against 6,105 s in the run of bdb210c, and the agreement row read 0.125 LSB at worst. Over two cores that processor time would be about 99 minutes, inside CI's 120; since the converter deck run again beside two other runs took half the time it took in the loaded run of bdb210c, the two-core figure may well be lower, but it is an estimate, not a run.

Largest steps of the block benches
----------------------------------

ngspice caps the largest step at the deck's print step unless the ``tran`` line gives one, so ota_step ran its 3.1 us at 0.1 ns and fir_offset its 1.6 us at 0.2 ns from start to end, although each reads only a few instants near the end. We gave each a larger cap and compared the figures side by side, each run alone on one core with ``signoff sim`` (ota_step through a copy of the deck in a trial configuration) on commit 4c36c12's benches.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Largest step
     - Figures
     - Processor time
   * - ota_step, ss_cold, 100 C
     - 0.1 ns (before)
     - settle_ns 49.977, step 210.42 mV
     - 167 s
   * -
     - 0.2 ns
     - 49.418, 210.29 mV
     - 69 s
   * -
     - 0.5 ns
     - 49.963, 210.33 mV
     - 43 s
   * -
     - 1 ns
     - 49.554, 210.35 mV
     - 33 s
   * - ota_step, ff_hot, 0 C
     - 0.1 ns (before)
     - 36.582, 212.73 mV
     -
   * -
     - 0.2 ns
     - 36.502, 216.98 mV
     - 73 s
   * -
     - 0.5 ns
     - 37.236, 215.57 mV
     -
   * - fir_offset, ss_cold, samples 1 to 3
     - 0.2 ns (before)
     - offset -0.0168, 0.1481, 0.3101 mV, raw -3.1531, -0.4401, 3.0751 mV
     - 123 s
   * -
     - 0.5 ns
     - -0.0138, 0.1460, 0.3118 mV, raw within 0.001 mV
     - 73 s
   * -
     - 1 ns
     - -0.0189, 0.1391, 0.3170 mV, raw within 0.001 mV
     - 52 s

The settling time does not move steadily with the cap. At ff_hot the step's start differs by up to 4 mV between the 0.1, 0.2 and 0.5 ns runs, because the six conversions ahead of the step are integrated differently, and 0.2 ns is no closer to the 0.1 ns figures than 0.5 ns. ota_step now caps its step at 0.5 ns (0.65 ns at most on settle_ns, against 30 ns of margin), which takes a quarter of the processor time. fir_offset caps it at 1 ns, which moved no sample by more than 0.01 mV, a fifth of the 0.05 mV tolerance that the model's offsets are held to, at 42% of the processor time.

The wake-up bench now ends after twelve conversions instead of sixteen. Its largest printable figure is then 5.98 us, still above the row's 5 us, and the bench prints no time unless the last two once-a-conversion samples of the common mode agree within 2 mV, since the last sample is the reference for the band. It read 1.48 us at ff_hot and 0 C as before, and its processor time did not fall (93 s against 90 s), because the settled conversions are cheap next to the release. Its largest step then went from 0.5 ns to 1 ns. The once-a-conversion samples moved by 0.51 mV at most at ff_hot and 0 C (the settled common mode 927.01 against 927.52 mV) and by 0.33 mV at ss_cold and 100 C, within the 1 mV that a converter setting is held to, and both still read 1.48 us. The run at ss_cold and 100 C took 65 s against 82 s, the two side by side on a loaded machine. ``make wakeup-unsettled`` runs the bench on a copy whose references climb by 0.2 V over the window (tests/cases/wakeup_unsettled.patch), and there the bench printed no time: the last two samples differed by 12.8 mV at tt and 0 C.

First comparator layout
-----------------------

The first cut of layout/kowsar_comparator.py had three met2 spacing errors (0.13 um) between the cross leads of the NAND latch, cleared by moving the dec_b lead down, and its LVS matched. On the extraction, though, cmp_decide never saw dec switch, because the latch resolved the same way at +1 mV and -1 mV. The two cross-coupling leads ran one at the NMOS edge of the gap and one at the PMOS edge, which left outp and outn with different coupling to dp, dn and vdd. Swapping the leads' rows at the axis left 0.2 to 0.3 mV of offset, because the met3 hop added 0.11 fF to outn alone. The leads now run side by side between two grounded met2 lines, outp and outn extract to 8.504 fF each, and the offset of nominal devices is about 0.05 mV at every corner (cmp_offset through a trial configuration, not committed).

The inputs first extracted to 5.21 fF (inp) and 4.83 fF (inn) against the 5 fF budget. Full met1 columns on the pair's strips, beside the gates, cost 0.6 fF per input, so the strips now carry li with met1 only where the tracks connect. A p tap over the gate straps cost another 0.1 to 0.2 fF and was dropped, and grounded lines around the straps raised each input to 5.1 to 5.3 fF, so they were not kept. The upper (inp) strap's open top edge and the end units' open sides left inp about 0.2 fF above inn, and the inn strap now runs 1 um further at each end. The inputs extract to 4.323 and 4.305 fF (``signoff run signoff/comparator.toml`` on commit 518e473).

With its own wire estimates gone, the comparator's schematic has nothing on outp and outn, while the extraction has 8.5 fF each, so the two no longer agree on speed or noise. At tt the decision took 1.53 ns on the schematic and 1.90 ns on the extraction (cmp_decide, commit 518e473), and the model's comparator noise estimate read 207.10 uV on the schematic (``signoff sim signoff/kowsar.toml model --corner tt --schematic``) and 198.65 uV on the extraction, where the outputs take 0.485 ns instead of 0.408 ns to split. The decision benches now carry the 10 fF estimate of the route from dec to the controller that kowsar_adc.spice keeps, and cmp_decide read 3.78 ns at ss_cold on the extraction against 2.83 ns on the old schematic with its estimates.

Largest step of the converter deck
----------------------------------

``tran 0.5n STOP`` also caps the converter deck's largest step at 0.5 ns. We ran timestep_study (benches/design.toml) with the co-simulated controller and trtol=7 at largest steps of 0.5 ns (the sign-off's deck), 2 ns and 4 ns, and 0.25 ns as a finer reference, at tt and +0.45, ff_hot and +0.45, and ff_hot and -0.3311, each as ``signoff sim benches/design.toml timestep_study --corner CORNER --at level=LEVEL --at trtol=7 --at max_step_ns=STEP -j 1`` on commit f4ff38b, and compared them with ``python3 benches/timestep_study.py compare``. The residue is the differential top-plate voltage late in k10, after the last trial's DAC edge and the comparator's reset and before the autozero switches open at k11, in LSB of the top plate (2.4 V / 256 times the top-plate gain of 0.904 from cdac_weights at tt). Residues are compared up to the first code that differs, and the common mode late in k11 from conversion 2 on (counted from 0 after reset), the first that mean_code averages.

.. list-table:: Against the sign-off's deck (0.5 ns)
   :header-rows: 1

   * - Corner, level
     - Step
     - First differing code
     - Worst residue difference before it
     - Worst settled common-mode difference
     - Signed mean-code error (0.5 ns, step)
   * - tt, +0.45
     - 2 ns
     - none
     - 0.045 LSB (conversion 17)
     - 0.24 mV
     - -0.0125, -0.0125 LSB
   * - tt, +0.45
     - 4 ns
     - none
     - 0.043 LSB (conversion 16)
     - 0.25 mV
     - -0.0125, -0.0125 LSB
   * - ff_hot, +0.45
     - 2 ns
     - conversion 3
     - 0.193 LSB (conversion 0)
     - 0.25 mV
     - +0.050, +0.050 LSB
   * - ff_hot, +0.45
     - 4 ns
     - conversion 0
     - none compared, last-trial input 2.17 mV (0.26 LSB) apart
     - 0.19 mV
     - +0.050, -0.0125 LSB
   * - ff_hot, -0.3311
     - 2 ns
     - conversion 4
     - 0.007 LSB (conversion 3)
     - 0.18 mV
     - -0.0509, -0.0509 LSB
   * - ff_hot, -0.3311
     - 4 ns
     - conversion 4
     - 0.024 LSB (conversion 3)
     - 0.11 mV
     - -0.0509, -0.0509 LSB

At tt and at ff_hot with -0.3311 both steps stay within 0.05 LSB and 1 mV, and the flip in conversion 4 at -0.3311 comes at a sixth trial that sat 1.3 to 1.5 mV from the comparator's threshold in every run. At ff_hot with +0.45 both miss, in conversion 0, the first after reset. Its code (211 against an ideal 243.2) is not an end code, so its residue is carried into the loop and every later residue keeps the offset.

The first conversion after reset is a poor reference. The OTA's common-mode refresh has not run yet, so the top plates sit at 1.77 V common mode at the end of tracking at ff_hot (0.11 V at tt), and their difference drifts by about 55 mV during the first trial. Copies of the ff_hot +0.45 deck stopped at 1.1 us, with only the largest step changed, gave these comparator inputs at the last trial of conversion 0 (plain ngspice, outside signoff):

.. list-table::
   :header-rows: 1

   * - Largest step
     - 0.25 ns
     - 0.4 ns
     - 0.5 ns
     - 0.6 ns
     - 0.75 ns
     - 1 ns
     - 2 ns
     - 4 ns
   * - Last-trial input
     - -4.47 mV
     - -3.82 mV
     - -5.98 mV
     - -6.02 mV
     - -5.97 mV
     - -4.54 mV
     - -4.35 mV
     - -3.82 mV

The value falls into three groups that do not follow the step, and the 0.5 ns deck sits in a group of its own, 0.18 LSB from 0.25, 1 and 2 ns. Against the 0.25 ns runs, 2 ns stays within 0.020 LSB and 0.41 mV in all three runs, while 0.5 ns is 0.179 LSB off at ff_hot +0.45 (conversion 0) and 0.055 LSB at tt (conversion 13).

.. list-table:: Cost of one run, 18 conversions
   :header-rows: 1

   * - Corner, level
     - Step
     - Transient timepoints
     - Newton iterations
     - Processor time
   * - tt, +0.45
     - 0.25 / 0.5 / 2 / 4 ns
     - 50,504 / 31,196 / 19,669 / 18,178
     - 171,371 / 117,931 / 86,333 / 81,935
     - 427 / 272 / 223 / 182 s (last three side by side)
   * - ff_hot, +0.45
     - 0.25 / 0.5 / 2 / 4 ns
     - 50,036 / 31,654 / 20,331 / 18,851
     - 169,060 / 121,089 / 89,406 / 84,978
     - 429 / 211 / 211 / 185 s
   * - ff_hot, -0.3311
     - 0.25 / 0.5 / 2 / 4 ns
     - 50,148 / 31,895 / 20,450 / 18,945
     - 170,653 / 122,845 / 89,436 / 85,072
     - 437 / 246 / 203 / 164 s

The Newton iterations are the steadier measure of cost: 2 ns and 4 ns take 27% and 30% fewer than 0.5 ns. The largest step stays at 0.5 ns, because against the sign-off's deck neither 2 ns nor 4 ns keeps the first conversion after reset at ff_hot within 0.05 LSB. The cause is in the design rather than the step: the first conversion after reset starts with the top plates far from their common mode and its residue enters the loop. Holding the FIR in clear until the common mode has settled after reset or pd release would make that conversion's residue irrelevant, and the step could then be judged again. It was not tried here, since it changes the controller, and pd_recovery would have to be measured again.

After the reset hold
~~~~~~~~~~~~~~~~~~~~

The controller now holds 24 cycles after reset with the FIR cleared and the common mode refreshed every cycle, which removes the cause of the ff_hot miss above, so the step was judged again. timestep_study now runs 16 conversions with no warm-up, as mean_code does, and compares the common mode from conversion 0 on. We ran it with the co-simulated controller and trtol=7 at largest steps of 0.25 ns (the reference), 0.5 ns (the sign-off's deck), 2 ns and 4 ns, at tt with +0.45 and -0.3311, ff_hot with +0.45 and -0.3311, and ss_cold with -0.45. Each run was ``signoff sim benches/design.toml timestep_study --corner CORNER --at level=LEVEL --at trtol=7 --at max_step_ns=STEP -j 1 --out build/study/CORNER_LEVEL_STEP`` on commit 559941d, with the extracted comparator and OTA and the schematic CDAC and bias. Every trial was compared with ``python3 benches/timestep_study.py compare`` against the reference's command.log. A step holds a case when every residue up to the first differing code lies within 0.05 LSB of the reference and every common mode within 1 mV.

.. list-table:: Against the 0.25 ns reference
   :header-rows: 1

   * - Corner, level
     - Step
     - First differing code
     - Worst residue difference before it
     - Worst common-mode difference
     - Signed mean-code error
     - Transient timepoints
     - Processor time
   * - tt, +0.45
     - 0.25 ns (reference)
     -
     -
     -
     - -0.0125 LSB
     - 49,521
     - 347 s
   * -
     - 0.5 ns
     - conversion 8
     - 0.037 LSB (conversion 7)
     - 1.49 mV (conversion 0)
     - -0.0125 LSB
     - 30,330
     - 240 s
   * -
     - 2 ns
     - none
     - 0.027 LSB (conversion 14)
     - 1.19 mV (conversion 0)
     - -0.0125 LSB
     - 18,599
     - 151 s
   * -
     - 4 ns
     - none
     - 0.034 LSB (conversion 15)
     - 1.21 mV (conversion 0)
     - -0.0125 LSB
     - 17,152
     - 156 s
   * - tt, -0.3311
     - 0.25 ns (reference)
     -
     -
     -
     - -0.1134 LSB
     - 49,667
     - 331 s
   * -
     - 0.5 ns
     - conversion 11
     - 0.055 LSB (conversion 10)
     - 1.26 mV (conversion 0)
     - -0.1134 LSB
     - 30,529
     - 217 s
   * -
     - 2 ns
     - none
     - 0.019 LSB (conversion 14)
     - 1.07 mV (conversion 0)
     - -0.1134 LSB
     - 18,747
     - 145 s
   * -
     - 4 ns
     - none
     - 0.019 LSB (conversion 14)
     - 1.16 mV (conversion 0)
     - -0.1134 LSB
     - 17,321
     - 169 s
   * - ff_hot, +0.45
     - 0.25 ns (reference)
     -
     -
     -
     - -0.0125 LSB
     - 49,542
     - 393 s
   * -
     - 0.5 ns
     - none
     - 0.009 LSB (conversion 15)
     - 0.58 mV (conversion 0)
     - -0.0125 LSB
     - 30,751
     - 218 s
   * -
     - 2 ns
     - none
     - 0.019 LSB (conversion 14)
     - 0.73 mV (conversion 0)
     - -0.0125 LSB
     - 19,628
     - 166 s
   * -
     - 4 ns
     - none
     - 0.015 LSB (conversion 14)
     - 0.65 mV (conversion 0)
     - -0.0125 LSB
     - 18,004
     - 169 s
   * - ff_hot, -0.3311
     - 0.25 ns (reference)
     -
     -
     -
     - -0.1134 LSB
     - 49,672
     - 356 s
   * -
     - 0.5 ns
     - none
     - 0.006 LSB (conversion 1)
     - 0.37 mV (conversion 0)
     - -0.1134 LSB
     - 31,123
     - 228 s
   * -
     - 2 ns
     - none
     - 0.015 LSB (conversion 14)
     - 0.55 mV (conversion 0)
     - -0.1134 LSB
     - 19,711
     - 189 s
   * -
     - 4 ns
     - none
     - 0.016 LSB (conversion 14)
     - 0.49 mV (conversion 0)
     - -0.1134 LSB
     - 18,170
     - 178 s
   * - ss_cold, -0.45
     - 0.25 ns (reference)
     -
     -
     -
     - -0.0500 LSB
     - 48,170
     - 307 s
   * -
     - 0.5 ns
     - conversion 8
     - 0.012 LSB (conversion 7)
     - 0.51 mV (conversion 0)
     - -0.0500 LSB
     - 29,565
     - 193 s
   * -
     - 2 ns
     - conversion 8
     - 0.007 LSB (conversion 0)
     - 1.67 mV (conversion 0)
     - -0.0500 LSB
     - 17,583
     - 161 s
   * -
     - 4 ns
     - none
     - 0.012 LSB (conversion 15)
     - 0.34 mV (conversion 0)
     - -0.0500 LSB
     - 16,376
     - 164 s

No step held every case. At tt the common mode of conversion 0 differed from the reference by 1.07 to 1.49 mV at every step, 0.5 ns included, and at ss_cold by 1.67 mV at 2 ns. The hold does not settle the OTA's output common mode that far. In the reference runs conversion 0 sat 23.3 mV above conversion 15 at tt, 7.3 mV at ff_hot and 12.0 mV at ss_cold, and it takes about four conversions to come within 1 mV, so any difference in integration shows there first. From conversion 1 on every run stayed within 0.59 mV of its reference.

The residues of 2 ns and 4 ns stayed within 0.034 LSB in every case. At 0.5 ns they drifted from the reference by about 0.005 LSB a conversion at tt and reached 0.055 LSB in conversion 10 at -0.3311. The codes that differ are neighbours trading places (243 and 244, 43 and 44 at tt, 13 and 12 at ss_cold), and every run of a case gave the same signed mean-code error. 2 ns and 4 ns took 36 to 40% and 42 to 45% fewer timepoints than 0.5 ns. The processor times come from four runs side by side with other simulations on the machine, so the timepoints are the steadier measure of cost.

The criterion compares the common mode once it has settled after reset, and in conversion 0 it has not. It still moves by 16 mV to the next conversion at tt, and every step, today's 0.5 ns included, misses there by a similar amount, so that miss says more about the unsettled state than about the step. Judged from conversion 1 on, 2 ns and 4 ns hold every case (residues within 0.034 LSB, common mode within 0.59 mV), while 0.5 ns does not (0.055 LSB at tt and -0.3311). The co-simulated converter deck therefore runs at a 4 ns largest step, the largest that holds, with 42 to 45% fewer timepoints than 0.5 ns. The gate-level netlist was not run in this study and keeps 0.5 ns.

The slow tail of the common mode after the hold is worth a note of its own. In the hold the OTA sits in unity gain with refresh in every cycle, and the common mode there settles within a few mV (first_common, +3.57 mV at ff_hot and 0 C). Once conversions run, the switching moves the point where the CMFB balances, and the common mode late in k11 drifts to it over about four conversions (23 mV at tt). The first codes are unaffected (first_codes), since the differential residue is what the loop carries.

The model's own characterization decks
--------------------------------------

The model used to read its FIR zero and offset from the impulse bench itself. That deck runs 3.11 us at a 0.2 ns step, and it was 74.5 s of the 94.2 s that one characterization took at tt (commit 4c36c12, each deck run again alone). The model now has two decks of its own, and the impulse bench still serves the fir_zero row. model_settle.sp runs the FIR bench from the clear to the start of conversion 2 at a 1 ns largest step, because nothing is read there, and writes every node voltage to an ASCII raw file. model_impulse.sp goes on from those voltages at the bench's 0.2 ns step. The clear is held low, and the pulse falls in conversion 4 instead of 5, so the run ends 0.5 us sooner. The pulse is a current of vpulse/2 over 1 kohm into each input node, which behind the bench's own 1 kohm is the same source as its voltage step.

Three attempts failed on the way. Reading the zero pair one conversion earlier too (conversions 1 and 2, pulse in 3) moved the zero by 0.0032 at tt, because the loop has not settled from the clear by conversion 1. The first hand-over used ``wrnodev``, which keeps six digits and drops every node with a # in its name, such as the kit buffers' a_27_47#, so those nodes restarted at 0 V. The raw file that ``write`` makes keeps all of them at full precision. ngspice names the MOSFETs' internal body nodes NAME#body, and an .ic cannot reach them, so the hand-over leaves them out. A cmp_noise run at a 25 ps largest step moved the noise estimate by -1.5% at tt and +1.2% at ff_hot, too close to the 2% tolerance, so cmp_noise keeps its 10 ps.

The parameters were compared with ``signoff sim signoff/kowsar.toml model --corner C -j 1``, on commit 4c36c12 before and commit 084d449 after, both on the schematic comparator. Only the zero and the FIR offset come from the new decks. Every other parameter is unchanged to the last printed digit, and the SNDR reads 69.18, 69.43 and 68.40 dB at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Tolerance
     - tt
     - ss_cold
     - ff_hot
   * - zero
     - 0.001
     - 0.936092 to 0.936242 (+0.00015)
     - 0.936058 to 0.936667 (+0.00061)
     - 0.941795 to 0.941643 (-0.00015)
   * - fir_offset
     - 0.05 mV
     - -0.1115 to -0.1104 mV (+0.0011)
     - -0.1412 to -0.1414 mV (-0.0002)
     - -0.2414 to -0.2420 mV (-0.0006)
   * - weights, top_gain, comparator offset and noise, input and feedback noise
     - 0.01 unit, 0.1%, 0.05 mV, 2%
     - unchanged
     - unchanged
     - unchanged

Processor time moves with the machine's load, so each characterization's decks were run again from the model bench's run folders, before and after side by side on two cores, twice at every corner. The characterization took 120.0, 117.4 and 121.5 s before and 82.0, 88.1 and 84.7 s after at tt, ss_cold and ff_hot (means of the two rounds), 25 to 32% less. At tt the two new decks took 34,386 transient iterations and 10,912 timepoints against 52,313 and 17,387 for the impulse bench, a figure that the load does not move. Every mean_code run, the model bench and the model's planted fault each characterize once, so the saving repeats in each of them.

The noise estimate of the comparator now sums the gm of every device inside kowsar_comparator whose gate is inp, found in the simulated netlist, so it survives the extraction's renumbered fingers. It read 201.90 uV at tt on the schematic before and after that change (commits 4c36c12 and ff06112).

A shorter impulse bench for the zero row
----------------------------------------

The fir_zero row used to run the whole FIR impulse deck, 3.11 us at a 0.2 ns step, six times a sign-off and six more for the planted C2 fault. It now runs the model's own pair of decks: model_settle.sp from the clear to the start of conversion 2 at a 1 ns largest step, where nothing is read, and model_impulse.sp from those node voltages at 0.2 ns with the pulse in conversion 4. benches/fir_zero.py then reads the zero from the four readings as before. The fir_impulse bench is a command bench (benches/fir_impulse.py) that runs both decks and shares the hand-over with the model.

We ran ``signoff sim signoff/kowsar.toml fir_impulse --corner tt,ss_cold,ff_hot -j 3`` on commit daf5a8f (the plain deck) and on commit c4fd80b (the new bench), both with the schematic comparator.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - zero_error_pct before
     - zero_error_pct after
   * - tt
     - 0 C
     - 0.0378%
     - 0.0168%
   * - tt
     - 100 C
     - 0.1917%
     - 0.1967%
   * - ss_cold
     - 0 C
     - 0.6159%
     - 0.5611%
   * - ss_cold
     - 100 C
     - 0.4159%
     - 0.4225%
   * - ff_hot
     - 0 C
     - 0.3299%
     - 0.3022%
   * - ff_hot
     - 100 C
     - 0.0705%
     - 0.0550%

The zero error moved by 0.055 percentage points at most, against the 0.1 point (0.001 in the zero) that the model's zero is held to, and the row is met in both runs. The six runs took 673 s of processor time before and 464 s after, about 112 s and 77 s a run, on a machine shared with other runs. The planted C2 fault, applied to a copy of commit c4fd80b, read 6.62% at tt and 0 C and 6.69% at ff_hot and 100 C.

Comparator offset sweep on the extraction
-----------------------------------------

The first two-core sign-off with the drawn comparator (``make test`` under ``taskset -c 0,1`` on a clean clone of commit 3462726) failed cmp_offset: 4 of its 30 samples at ss_cold printed no offset. In each of them the coarse sweep, at 1 ns steps and 0.5 mV a decision, saw dec change three times on one ramp, so that sweep was rejected. Its fine sweep still passed, but centred where the coarse sweep had left it, and it read a different threshold: sample 9 read +0.549 mV with the coarse sweep at 1 ns and -0.751 mV with it at 0.5 ns or 0.2 ns (plain ngspice on copies of the sample's run deck). A fine sweep whose span of 1.5 mV starts close to the threshold is not to be trusted, and the coarse sweep must place it well. The coarse sweep now runs at 0.5 ns, where samples 9 and 15 read -0.7511 and 0.5995 mV, within 0.0001 mV of the 0.2 ns runs. ``signoff sim signoff/kowsar.toml cmp_offset --corner ss_cold`` on commit cc39f4a then printed an offset for all 30 samples, 4.50 mV at 3 sigma against the 10 mV row (3.70 mV on the schematic before). The 26 samples that passed at 1 ns may have been centred off their thresholds as well, and we did not check them one by one.

Sign-off on two cores with the drawn comparator
-----------------------------------------------

The sign-off's budget is now the wall time of ``make test`` on a clean clone under ``taskset -c 0,1``, with the lock beside it and nothing else running on the machine, 80 minutes or less. The first such run, of commit 3462726 on 2026-12-24, took 81 min 4 s and failed cmp_offset on the extracted comparator (see Comparator offset sweep on the extraction). Its three large ``signoff run``\ s used 9,456 s of processor time in all: kowsar.toml 7,795 s, converter.toml 1,493 s, comparator.toml 157 s and ota.toml 11 s (user time). Its mean_code runs took 378 to 485 s of processor time each, and 622 s at tt and mid-scale, where the controller's own power is run as well.

The run of commit cc39f4a, with the coarse offset sweep at 0.5 ns, took 79 min 21 s on 2026-12-24, ended SIGNOFF PASS in all four configurations with every planted fault caught, and used and 9,261 s of processor time (kowsar.toml 7,700 s, converter.toml 1,374 s, comparator.toml 173 s, ota.toml 14 s). The table below gives the run time of every bench, summed over its runs, from that run's folders (``python3 doc/signoff_cost.py``). It is the time from a run's first file to its last, while up to eight runs shared the two cores, so it is larger than the processor time (13,677 s in all against 9,261 s).

.. list-table::
   :header-rows: 1

   * - Configuration
     - Check
     - Bench
     - Runs
     - Run time (s)
     - Share
   * - kowsar
     - spec
     - mean_code
     - 9
     - 4988
     - 36.5 %
   * - kowsar
     - faults
     - fir_c2_missing_unit
     - 7
     - 1207
     - 8.8 %
   * - converter
     - spec
     - mean_code
     - 1
     - 1066
     - 7.8 %
   * - converter
     - spec
     - gate_codes
     - 1
     - 842
     - 6.2 %
   * - kowsar
     - spec
     - fir_offset
     - 30
     - 838
     - 6.1 %
   * - kowsar
     - faults
     - cdac_bit7_missing_unit
     - 4
     - 808
     - 5.9 %
   * - kowsar
     - spec
     - cmp_offset
     - 30
     - 748
     - 5.5 %
   * - converter
     - spec
     - overrange
     - 1
     - 612
     - 4.5 %
   * - comparator
     - spec
     - cmp_decide
     - 3
     - 468
     - 3.4 %
   * - kowsar
     - spec
     - fir_impulse
     - 6
     - 453
     - 3.3 %
   * - kowsar
     - spec
     - ota_step
     - 6
     - 409
     - 3.0 %
   * - kowsar
     - spec
     - wakeup
     - 6
     - 350
     - 2.6 %
   * - kowsar
     - spec
     - model
     - 3
     - 310
     - 2.3 %
   * - kowsar
     - spec
     - cdac_settle
     - 3
     - 187
     - 1.4 %
   * - kowsar
     - spec
     - cmp_decide
     - 3
     - 147
     - 1.1 %
   * - kowsar
     - spec
     - flow
     - 1
     - 143
     - 1.0 %
   * - ota
     - spec
     - ota_dc
     - 3
     - 28
     - 0.2 %
   * - kowsar
     - spec
     - fir_az_pm
     - 6
     - 26
     - 0.2 %
   * - kowsar
     - spec
     - ota_ac
     - 6
     - 15
     - 0.1 %
   * - kowsar
     - spec
     - ota_cm
     - 6
     - 13
     - 0.1 %
   * - ota
     - faults
     - ota_layout_pair_gate
     - 1
     - 8
     - 0.1 %
   * - kowsar
     - faults
     - ctrl_clear_after_zero_only
     - 2
     - 5
     - 0.0 %
   * - comparator
     - faults
     - comparator_layout_pair_unit
     - 1
     - 3
     - 0.0 %
   * - comparator
     - spec
     - cmp_wiring
     - 3
     - 2
     - 0.0 %
   * - kowsar
     - spec
     - cdac_ron
     - 1
     - 1
     - 0.0 %
   * - kowsar
     - spec
     - logic
     - 1
     - 1
     - 0.0 %
   * - kowsar
     - spec
     - fir_ron
     - 1
     - 0
     - 0.0 %


The nine mean_code runs are about 40% of it, and three quarters of each is the converter transient at a 0.5 ns largest step. A larger step was not admitted (Largest step of the converter deck), so the next saving lies in the first conversion after reset, whose residue enters the loop while the common mode is still far off. Then come the two circuit faults, which rerun the impulse bench at six corner-temperatures and the model bench at three, and the two converter rows of converter.toml that run alone (overrange and gate_codes).

Sign-off on two cores with the start-up hold
--------------------------------------------

``make test`` through .ci/run (CI=true) on a clean clone of commit 53b7e28, with a read-only copy of the lock beside it, an empty HOME and nothing else running, under ``taskset -c 0,1`` on 2026-12-24, exited 0 in 86 min 53 s. It ended SIGNOFF PASS in all four configurations with signoff/pending empty and every planted fault caught (logic 49 checks, FIR C2 unit 6.69 %, CDAC unit slip 54.47 dB, OTA and comparator layouts by LVS). The aim of 60 minutes is missed, and so is the 79 min 21 s of cc39f4a on the same machine, although the co-simulated converter deck now runs at a 4 ns largest step. The four ``signoff run``\ s used 10,141 s of processor time (kowsar.toml 8,306 s, converter.toml 1,595 s, comparator.toml 225 s, ota.toml 16 s, user time), against 9,261 s for cc39f4a. kowsar.toml ran for 5,203 s of wall time, so it alone sets the run's length, and its processor time over two cores is already 69 minutes.

The mean_code runs took 255 to 669 s of processor time each, about as before, so the larger step did not show in them. Only part of each run is the converter transient, and the hold adds a microsecond of gate-level simulation to the controller power run at tt and mid-scale (669 s there). The largest run times, summed over runs from the run folders (``python3 doc/signoff_cost.py``, wall time of runs sharing two cores): kowsar mean_code 5,171 s (9 runs, 33.5 %), the FIR C2 fault 1,446 s (7 runs), overrange 1,084 s, the CDAC unit fault 1,018 s (4 runs), converter.toml's mean_code 945 s, gate_codes 934 s, cmp_offset 804 s (30 samples) and fir_offset 790 s (30 samples).

Not tried, and the next candidates: splitting each mean_code run's model characterization from its converter transient so that the two share a core less, timing the converter transient alone at 4 ns against 0.5 ns in one deck to confirm where the saving went, shortening the controller power run's hold by starting it from the hold's end state, and aiming the FIR C2 fault at fewer corner-temperatures where signoff allows.

Cutting the sign-off's processor time
-------------------------------------

The two-core sign-off of 53b7e28 took 86 min 53 s and 10,141 s of processor time, so the 60-minute bar needs about a third less processor time. Every bench that the sign-off runs many times was profiled, and each cut below was judged against a converged reference (a finer step or tighter tolerances), on the figures the rows read and on the model's parameters, never only against the deck it replaces. Several of the old decks turned out to be further from their references than the new ones. No row, corner, level, temperature, sample count or seed was removed. The runs were made alone on one core each with ``signoff sim`` or with plain ngspice on copies of its run decks, on a machine shared with other such runs, so processor times compare only within a table unless they say otherwise.

The impulse decks
~~~~~~~~~~~~~~~~~

The pair model_settle.sp and model_impulse.sp now runs at a coarse step with
fine steps only where the zero is set (aaa75b8, on top of 4f34422).
model_settle.sp takes a 4 ns largest step (was 1 ns). model_impulse.sp takes
a 1 ns largest step (was 0.2 ns), and two sources that connect to nothing
else (a sine and a cosine of 5 GHz on 1 nF, switched on by a PWL window) hold
the step near 25 ps from 1 ns before k2 to 0.3 tk after it in conversions 3
and 5. There the top-plate switches open while the bottom plates swing by up
to 0.4 V, and that sets the charge the top plates keep. The top plates are
read at 2.95 tk instead of 2.45 tk, because at 2.45 tk they still ring from
k2 (at ss_cold they are still settling), while from 2.8 tk on they are flat
to 0.1 uV. The zero pair stays in conversions 2 and 3 and the pulse in
conversion 4, so the figures keep their meaning.

The reference is the pair of 4f34422 with its impulse deck at a 25 ps
largest step throughout, from the same 1 ns settle run, read at 2.95 tk. At
the reference step the 2.45 and 2.95 tk readings agree within 0.00001 in the
zero and 0.0002 mV in the offset at tt 0 C and ff_hot 100 C. The step
convergence at ff_hot and 100 C was not monotonic: 0.94169, 0.94189, 0.94078
and 0.94113 at 0.2, 0.1, 0.05 and 0.025 ns, so 0.1 ns is no reference. A 1 ns
settle with a 0.1 ns impulse deck matched one uninterrupted 0.1 ns run from
the clear within 0.00002 in the zero, so the settle step does not enter the
reference. Figures are zero and fir_offset in mV, with the difference from
the reference in parentheses.

=============  =================  ===========================  ===========================
Case           Reference          4f34422 (0.2 ns)             aaa75b8
=============  =================  ===========================  ===========================
tt 0 C         0.93780, -0.1439   0.94099 (+0.00319), +0.016   0.93781 (+0.00001), -0.003
tt 100 C       0.94025, -0.2311   0.93931 (-0.00094), +0.009   0.93987 (-0.00038), -0.007
ss_cold 0 C    0.93815, -0.1018   0.93588 (-0.00227), -0.037   0.93860 (+0.00045), +0.001
ss_cold 100 C  0.93835, -0.1948   0.93720 (-0.00115), +0.008   0.93817 (-0.00018), -0.001
ff_hot 0 C     0.93740, -0.1857   0.93833 (+0.00094), +0.056   0.93781 (+0.00041), +0.006
ff_hot 100 C   0.94112, -0.2726   0.94172 (+0.00060), +0.028   0.94112 (-0.00001), +0.008
=============  =================  ===========================  ===========================

zero_error_pct follows the zero (0.0133 % per 0.0001 of zero), so the new
deck's row figures sit within 0.06 % of the reference's (tt 0 C: 0.361 %
against 0.359 %; largest, ss_cold 0 C: 0.277 % against 0.322 %), against up
to 0.34 % for the 0.2 ns deck. The old deck was itself outside the model's
tolerance at four of the six cases.

Trials that did not hold: a whole impulse deck at 0.5 or 1 ns (zero 0.93265
and 0.92225 at ff_hot 100 C); 1 ns with chgtol=1e-16 or 1e-17 (0.0011 and
0.0008 off); Gear at 1, 0.5 and 0.2 ns (0.0005 to 0.0009 below the trap
result); pacing with a sine alone, whose uneven steps left 20 uV on the top
plates; a 4 ns largest step in the impulse deck (0.0011 off at ss_cold 0 C,
from the coarse transfer into conversion 5); and a residue put on the top
plates by a current in conversion 3, which ends the run a conversion sooner
but moved the zero by 0.0007 at ff_hot 100 C, because the two pairs then sit
at a different point of the loop's settling from the clear.

Processor time of fir_impulse (both temperatures, signoff sim -j 1, not the
same machine load): tt 185 s before and 99 s after, ss_cold 210 s and 93 s,
ff_hot 191 s and 112 s. Run side by side at tt and 0 C under the same load,
the old pair took 16.8 s (settle) and 49.1 s (impulse), 65.9 s in all, and
the new pair 12.7 s and 26.5 s, 39.2 s in all: a cut of 40 %, short of
half. Of the new impulse deck's 3,044 accepted points, 1,192 fall in the
two 25 ps windows, and the rest are the 1 ns step over 3.25 conversions.
Further cuts not yet judged against the reference: a 3 GHz pacing rate, a
2 ns largest step with the transfer phase (k11 to k2) of conversions 2 to 3
and 4 to 5 paced at about 0.2 ns, and a narrower window at the fast
corners.

The planted C2 fault (one unit of C2 missing), applied to a copy, read
6.26 % and 6.53 % at tt 0 and 100 C with the decks of d4358b1 (4 ns impulse
step), against the row's 1 %. The model at tt (signoff sim ... model) with
aaa75b8 printed zero 0.938039 and fir_offset -0.160 mV, against 0.936416 and
-0.111 mV at 4f34422; the reference at tt and 27 C is 0.93810 and -0.159 mV.
sndr_db read 68.88 against 68.60 dB, sndr_plain_db 55.94 against 55.90, and
missing_codes 0 in both. The CDAC weights and the noise figures also moved
between the two runs, which comes from other decks changed since 4f34422.
The model bench took 82 s of processor time against 117 s.

FIR offset, OTA step and wake-up benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We profiled the three benches with ``rusage all`` on copies of their ``signoff sim`` decks (commit 4f34422, one ngspice thread). The clock and refresh edges set most of the Newton iterations, so a larger cap saves fewer processor seconds than timepoints: an iteration takes more work when the steps are long. Each fir_offset run also spends about 8 s reading and expanding the netlist, whatever its step. ngspice takes one largest step for a whole run, so where the readings need a fine step we pace it with a spare capacitor driven by a 1 GHz sine, which holds the step near 0.2 ns while it runs and costs nothing before it starts. In fir_offset a second sine, 40 periods later, cancels the first, so the pacing stops after the readings window.

The reference for every figure is the same deck at a finer cap: 0.1 ns for fir_offset and 0.05 ns for ota_step and wakeup (at 0.1 ns ota_step read 40.161 ns and wakeup 2.726 mV at tt and 0 C, so neither had converged there). The decks after the cut are those of commits 951b5ec and 043d325, run on the same cells. The ss_cold samples are the sign-off's first five (``signoff sim signoff/kowsar.toml fir_offset --corner ss_cold --samples 5``, and the same run folders at a 0.1 ns cap). The other copies ran without signoff's start-up file (``ngbehavior=hsa``), which changes the mismatch draws but moved no nominal figure by more than 0.003 mV, so their comparisons stand. Five draws of that kind at ss_cold stayed within 0.003 mV of their own 0.1 ns runs after the cut.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Reference
     - Before
     - After
   * - fir_offset offset_mv, tt / ss_cold / ff_hot
     - 0.0746 / 0.0794 / 0.0168 mV
     - 0.0724 mV at tt
     - 0.0708 / 0.0813 / 0.0184 mV
   * - fir_offset offset_mv, ss_cold samples 1 to 5
     - -0.0167, 0.1446, 0.3143, 0.0691, -0.0261 mV
     -
     - -0.0116, 0.1461, 0.3163, 0.0733, -0.0255 mV
   * - fir_offset raw_offset_mv, ss_cold samples 1 to 5
     - -3.1531, -0.4397, 3.0752, -0.2798, -0.4909 mV
     -
     - -3.1558, -0.4406, 3.0734, -0.2794, -0.4914 mV
   * - ota_step settle_ns, tt, 0 / 100 C
     - 39.944 / 46.558 ns
     - 40.685 ns at 0 C (+1.9 %)
     - 39.962 / 46.784 ns (+0.05 / +0.49 %)
   * - ota_step settle_ns, ss_cold, 0 / 100 C
     - 43.336 / 50.039 ns
     - 50.258 ns at 100 C
     - 43.689 / 50.096 ns (+0.81 / +0.11 %)
   * - ota_step settle_ns, ff_hot, 0 / 100 C
     - 36.554 / 42.623 ns
     -
     - 36.492 / 42.913 ns (-0.17 / +0.68 %)
   * - wakeup first_common_mv, tt, 0 C
     - 2.488 mV
     - 1.930 mV
     - 2.481 mV
   * - wakeup first_common_mv, ss_cold, 0 / 100 C
     - 2.852 / 6.227 mV
     - 6.147 mV at 100 C
     - 2.855 / 6.000 mV
   * - wakeup first_common_mv, ff_hot, 0 / 100 C
     - 3.407 / 1.292 mV
     - 3.529 mV at 0 C
     - 3.454 / 1.271 mV

wakeup's time_us read 1.5425 us in every run, before and after. Its settled common mode is about 1.5 mV below the reference at ff_hot and 0 C with every cap from 1 to 4 ns (927.61 mV at 1 ns, 927.37 mV at 4 ns, 929.01 mV at 0.05 ns), so the 4 ns cap loses nothing there against today's deck.

Processor time, old and new deck side by side on the same base folder (user seconds, Newton iterations in parentheses):

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - fir_offset, tt
     - 24.6 s (11,710)
     - 20.1 s (9,865)
   * - fir_offset, ss_cold sample 1
     - 24.5 s (11,739)
     - 24.8 s (9,955)
   * - ota_step, tt, 0 C
     - 61.9 s (30,468)
     - 45.5 s (20,356)
   * - ota_step, ss_cold, 100 C
     - 52.8 s (27,987)
     - 38.6 s (19,016)
   * - wakeup, tt, 0 C
     - 65.1 s (49,101)
     - 44.6 s (38,662)
   * - wakeup, ss_cold, 100 C
     - 68.4 s (44,940)
     - 51.5 s (35,663)

The decks now read as follows. fir_offset caps its step at 8 ns and paces it from 1.45 to 1.49 us, where the autozero and C1 switches open: without the pacer, one ss_cold mismatch draw read 0.490 mV at 8 ns and 0.489 mV at 2 ns and 4 ns against 0.426 mV, while the nominal decks stayed within 0.007 mV, and pacing the transfer into conversion 3 did not help. Its analysis time fell by 7 to 24 %, but the netlist setup is unchanged, so the whole run gains 0 to 18 %. ota_step runs the six conversions ahead of the step at a 4 ns cap and paces the readings from 2.99 us. A 2 GHz pacer read 43.434 ns at ss_cold and 0 C (+0.23 %) at 14 % more iterations, which we did not take. wakeup keeps ``trtol=1`` and takes a 4 ns cap. With ``trtol=2`` it ran 12 % fewer iterations, and in four runs first_common_mv stayed within 0.11 mV and time_us at 1.5425 us, but the settled common mode moved by up to 2.7 mV against the reference (ff_hot, 0 C), so we kept ``trtol=1``. ``make wakeup-unsettled`` still printed no time (last two samples 11.2 mV apart) with the 4 ns cap.

Two shorter windows were tried and dropped. Reading fir_offset from conversion 1 into 2 gave 0.1555 mV against 0.0746 mV at tt (0.1 ns), because the loop has not settled from the clear. Moving ota_step's step into conversion 2 (a current into each input node, which reproduced the deck's 40.685 ns at conversion 5) read 41.301 ns at 0.1 ns against 40.161 ns, and 46.16 ns in conversion 1.

Comparator benches
~~~~~~~~~~~~~~~~~~

We cut the processor time of cmp_decide, cmp_offset and cmp_noise on 4f34422.
Each deck was run alone on a core with ``rusage all``. The decks at 10 ps and
0.1 ns spent almost every timepoint at the step cap, in the quiet parts of each
clock cycle as much as in the decisions. cmp_decide ran 62,196 timepoints over
620 ns. The references were the same decks at a finer step with default
tolerances: 5 ps for cmp_decide, 1 ps for cmp_noise, and for cmp_offset
0.1 ns on the coarse sweep and 0.05 ns on the 60-decision fine sweep.
Processor times are those of ngspice alone (``signoff sim`` adds about 1 s),
and they moved by up to 30% with the load of the machine.

A larger step cap with default tolerances did not converge on the latch. At
tt, decide_ns read 1.9518, 1.9862, 1.9085 and 1.7749 ns with caps of 0.05,
0.1, 0.2 and 1 ns, against 1.9411 ns. With ``reltol=1e-5 trtol=1`` and a 1 ns
cap, the step follows the regeneration and the decks stay close to the
reference. At ``reltol=1e-4`` the decision bench was within 0.007 ns at the
three corners, but it read 0.025 ns late at ss_cold with the comparator on
1.45 V (7.32 ns decisions, near the 8 ns limit). It was also 1.6% low on the
noise estimate at tt. So both decks use 1e-5.

.. list-table:: cmp_decide.decide_ns (ns), kowsar.toml and comparator.toml alike
   :header-rows: 1

   * - Corner
     - 5 ps reference
     - 10 ps (before)
     - 1 ns cap, reltol=1e-5, trtol=1
     - Processor time before / after
   * - tt
     - 1.9411
     - 1.9413
     - 1.9402
     - 59 s / 12 to 15 s
   * - ss_cold
     - 3.7748
     - 3.7751
     - 3.7757
     - 55 s / 12 to 15 s
   * - ff_hot
     - 1.3911
     - 1.3914
     - 1.3901
     - 50 s / 12 s
   * - ss_cold, comparator on 1.45 V
     - 7.3241
     - (not run)
     - 7.3279
     - 129 s at 5 ps / 15 s

Every decision time lies within 0.002 ns of the reference at the three
corners, and wrong_decisions and dec_glitches stay 0. kickback_mv,
kick_cm_mv and idle_ua are within 0.1%. kick_residual_uv stays below 1.6 uV
in every run, and it scatters by about 1 uV between the 5 ps and 10 ps decks
themselves. The bench still fails its rows. With the comparator on 1.3 V at
ss_cold, decide_ns reads 16.46 ns, as at 10 ps. On 1.2 V, both decks count
seven wrong decisions.

In cmp_offset the fine sweep was the cost, with 52,000 timepoints against
14,000 for the coarse sweep. Its step could not grow. At 0.2 ns the second
sample moved by 0.050 mV, and at 0.5 and 1 ns decisions near the threshold
toggled and the sweep printed no offset. Tight tolerances on both sweeps saved
nothing, because the coarse sweep grew from 14,000 to 33,700 timepoints. The
coarse centre lies within 0.25 mV of the threshold, and in these runs it was
within 0.15 mV. So the fine sweep now ramps over 30 decisions across
+/-0.75 mV, in the same 0.05 mV steps, which is half its length. The coarse
sweep, and with it the model's ``sweeps=1`` reading, is unchanged.

.. list-table:: cmp_offset.offset_mv (mV), nominal and the first five ss_cold samples
   :header-rows: 1

   * - Run
     - Reference
     - Before
     - After
     - sweeps=1, reference
     - sweeps=1, after
   * - tt
     - 0.04932
     - 0.04933
     - 0.04933
     - -0.00034
     - -0.00033
   * - ss_cold
     - 0.04937
     - 0.04938
     - 0.04938
     - -0.00031
     - -0.00031
   * - ff_hot
     - 0.04917
     - 0.04918
     - 0.04918
     - -0.00041
     - -0.00040
   * - sample 1
     - 1.07447
     - 1.09948
     - 1.09949
     - 0.99971
     - 0.99972
   * - sample 2
     - -3.40096
     - -3.40096
     - -3.40096
     - -3.50049
     - -3.50049
   * - sample 3
     - 0.24939
     - 0.24941
     - 0.24940
     - 0.24970
     - 0.24972
   * - sample 4
     - -1.60050
     - -1.60052
     - -1.60051
     - -1.50023
     - -1.50025
   * - sample 5
     - -0.40055
     - -0.40054
     - -0.40054
     - -0.50030
     - -0.50029

The shorter fine sweep makes exactly the decisions of the old one in every run.
Sample 1 has one point of its fine ramp (1.071 mV) on the threshold, so its
reading moves by half a ramp step with the step size. It reads 1.0995, 1.0745
and 1.0495 mV at 0.1, 0.05 and 0.025 ns, and the same 1.0995 mV before and
after the change. The five samples give a 3 sigma of -6.06579 mV before and
after. With an offset of 8.13 mV built into the comparator, the reference,
the old deck and the new deck all read 8.1493 mV, and with 20 mV there is no
offset, so the row fails. Five samples take 79 s against 128 s (``signoff
sim``), and the nominal tt run takes 13 s against 23 s.

cmp_noise reads noise_estimate_uv of 199.10, 181.97 and 222.92 uV at tt,
ss_cold and ff_hot. The 1 ps reference reads 198.92, 182.42 and 221.68 uV, so
the change is within 0.6%. The 10 ps deck read 198.65, 182.40 and 219.73 uV,
up to 0.9% off. A run takes 2.5 to 2.8 s against 7 to 9 s.

Over a sign-off, that saves about 300 s on the six decision runs, 290 s on the
30 offset samples and 100 to 140 s on the 17 noise runs, or about 700 s of
10,141 s. The 17 ``sweeps=1`` offset runs still take 6 to 8 s each, because a
coarse step of 1 ns makes the decisions toggle.

Device bypass in the converter deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice skips a device's evaluation when its terminal voltages have moved by less than the relative tolerance since the last iteration, if ``.options bypass=1`` is set. On a copy of the tt +0.45 mean_code converter deck of the last two-core sign-off, cut to 3.5 us, it ran the same 5,627 timepoints in 57 s against 102 s without it, the two side by side. We judged it with ``signoff sim benches/design.toml timestep_study --at trtol=7 --at max_step_ns=4 --at bypass=1`` against the 0.25 ns reference runs of the largest-step study (commit 4dfae45's benches). It fails in all five cases: the residue after the last trial moved by 0.248 LSB at tt +0.45, 0.082 LSB at tt -0.3311, 0.141 LSB at ff_hot +0.45, 0.230 LSB at ff_hot -0.3311 and 0.171 LSB at ss_cold -0.45, against 0.05 LSB, and a code flipped in conversion 4 in three of them. The bypass test compares each terminal voltage with 1e-3 of its value, about 0.9 mV on the top plates, which is a tenth of the 8.5 mV top-plate LSB, so a bypassed device can hold a step that size unseen. The deck keeps evaluating every device. Gear integration on the same 3.5 us copy took 7,277 timepoints against 5,630 and 95 s against 72 s, so the deck keeps the trapezoidal rule.

cdac_settle's largest step
~~~~~~~~~~~~~~~~~~~~~~~~~~

cdac_settle ran 540 ns at its 20 ps print step. Copies of its run decks from ``signoff sim signoff/kowsar.toml cdac_settle`` (commit 4dfae45) were run alone with plain ngspice at a 10 ps step as the reference and with the 20 ps print step kept and the largest step raised.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step
     - open_delay_ns
     - ref_tau_ns
     - Processor time
   * - tt
     - 10 ps (reference)
     - 2.8294
     - 0.7371
     - 130 s
   * -
     - 20 ps (before)
     - 2.8300
     - 0.7383
     - 57 s
   * -
     - 50 ps
     - 2.8325
     - 0.7458
     - 33 s
   * -
     - 100 ps
     - 2.8365
     - 0.7436
     - 18 s
   * - ss_cold
     - 10 ps (reference)
     - 3.9684
     - 1.0864
     - 124 s
   * -
     - 50 ps
     - 3.9735
     - 1.0842
     - 26 s
   * -
     - 100 ps
     - 3.9760
     - 1.0870
     - 23 s
   * - ff_hot
     - 10 ps (reference)
     - 2.4053
     - 0.4971
     - 119 s
   * -
     - 20 ps (before)
     - 2.4058
     - 0.4876
     -
   * -
     - 50 ps
     - 2.4101
     - 0.5077
     - 21 s
   * -
     - 100 ps
     - 2.4390
     - 0.5014
     - 20 s

We held both row figures to 0.02 ns of the reference, about 1.5% of the smaller margin (open_delay_ns, 1.4 ns above its 1 ns floor at ff_hot). A 100 ps cap moved open_delay_ns by 0.034 ns at ff_hot, and 50 ps by 0.005 ns at most, with ref_tau_ns within 0.011 ns, no further from the reference than the 20 ps deck itself at ff_hot (0.0095 ns). The bench now caps its step at 50 ps.

The mid-rail run without the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

converter.toml's mean_code run at ss_cold and +0.15 characterized the model and ran it, although no row of that configuration reads the agreement. Its bench now runs ``benches/mean_code.py --without-model``, which prints the transistor figures alone, and kowsar.toml keeps the bench with the model. ``signoff sim signoff/converter.toml mean_code --corner ss_cold --at level=0.15`` on commit 4dfae45 read an error of 0.025 LSB, as in the last sign-off, in 225 s of processor time alone on a core.

The CDAC weights deck
~~~~~~~~~~~~~~~~~~~~~

cdac_weights runs in every characterization of the model, 17 times a sign-off. Copies of its run decks from the model bench's runs (commit 4dfae45's benches) were run alone with plain ngspice, the 200 ps print step kept and the largest step changed, against a 50 ps reference.

.. list-table::
   :header-rows: 1

   * - Largest step
     - Worst weight difference (tt, ss_cold, ff_hot)
     - csample_top_pf difference
     - Processor time (tt, ss_cold, ff_hot)
   * - 200 ps (before)
     - 0.0022, 0.0009, 0.0028 unit
     - -0.03, +0.04, -0.05%
     - 17, 15, 14 s
   * - 0.5 ns
     - 0.0013, 0.0025, 0.0022 unit
     - -0.15, -0.05, -0.23%
     - 6, 10, 9 s
   * - 1 ns
     - 0.0036, 0.0052, 0.0081 unit
     - -0.45, -0.16, -0.77%
     - 6, 7, 5 s

The top-plate gain moved by 0.0013% at most in every run. A 1 ns cap stays inside the 0.01 unit that a weight is held to, but with little to spare at ff_hot, and saves nothing over 0.5 ns at tt, so the deck now caps its step at 0.5 ns. The sampling capacitance sets only the kT/C noise terms, which move by half its relative change, well inside the 2% held for noise.

Largest step of the gate-level converter deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate-level converter deck, which gate_codes runs once a sign-off, still capped its step at 0.5 ns. timestep_study now takes ``--at gates=1`` and ``--at conversions=N``, and we ran it with the synthesized controller for gate_codes' three conversions at +0.45, trtol=1 as the deck has it, at largest steps of 0.25 ns (the reference), 2 ns and 4 ns (commit 565ee46's benches).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step
     - Worst residue difference
     - Worst common-mode difference
     - Timepoints
     - Processor time
   * - tt
     - 0.25 ns (reference)
     -
     -
     - 19,476
     - 742 s
   * -
     - 2 ns
     - 0.0003 LSB
     - 0.17 mV
     - 10,774
     - 499 s
   * -
     - 4 ns
     - 0.0006 LSB
     - 0.17 mV
     - 10,298
     - 537 s
   * - ff_hot
     - 0.25 ns (reference)
     -
     -
     - 19,712
     - 809 s
   * -
     - 2 ns
     - 0.0032 LSB
     - 0.11 mV
     - 10,536
     - 541 s
   * -
     - 4 ns
     - 0.0034 LSB
     - 0.18 mV
     - 10,041
     - 512 s

The codes were the same in every run (243 243 243). The gate-level deck now takes the co-simulated deck's 4 ns. The runs shared the machine with others, so their processor times compare only roughly, while the timepoints do not depend on the load. The CI's gate_codes run at 0.5 ns took 14,439 timepoints.

The two-core sign-off after the cuts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make test`` through .ci/run (CI=true) on a clean clone of commit e8a06fd, with a read-only copy of the lock beside it, an empty HOME and nothing else running, under ``taskset -c 0,1`` on 2026-12-24, exited 0 in 54 min 10 s (3,250 s), against 86 min 53 s for 53b7e28 on the same machine. It ended SIGNOFF PASS in all four configurations with signoff/pending empty, and every planted fault was caught (logic 49 checks, FIR C2 unit 6.62 %, CDAC unit slip 54.37 dB, OTA and comparator layouts by LVS). The four ``signoff run``\ s used 6,306 s of processor time (kowsar.toml 5,231 s, converter.toml 1,012 s, comparator.toml 49 s, ota.toml 14 s, user time) against 10,141 s, 38% less. kowsar.toml ran for 3,242 s of wall time. The mean_code runs took 228 to 454 s each (the 454 s run is tt at mid-scale, with the controller's power run), against 255 to 669 s.

Every row that was met before is still met. The figures that moved are those of the decks whose steps changed: fir_zero reads 0.36% worst (tt, 0 C) against 0.56% (ss_cold, 0 C), since the impulse deck now sits within 0.0005 of its reference zero where the 0.2 ns deck was up to 0.0032 off; the model's SNDR reads 68.16 dB worst (ff_hot) against 67.63 dB and agreement 0.125 LSB worst (ff_hot, -0.45) against 0.0625 LSB, both with the model's new zero and offsets; offset_az reads 1.12 against 1.10 mV, ota_settling 50.07 against 50.10 ns and first_common +6.09 against +6.04 mV.

Wall time of the runs summed by bench (``python3 doc/signoff_cost.py``, runs sharing two cores): kowsar mean_code 3,553 s (9 runs, 38%), the converter's overrange 812 s, the FIR C2 fault 732 s (7 runs), gate_codes 685 s, fir_offset 612 s (30 samples), the CDAC unit fault 510 s (4 runs), the converter's mean_code 451 s, cmp_offset 422 s (30 samples), wakeup 341 s, fir_impulse 277 s and ota_step 238 s. The converter transients are now most of the time. Not tried yet: a shorter window for the power-down current in the overrange bench's logic run (a reported figure whose cycles are all alike, 137 s of processor time), the paced impulse deck at a 2 ns step, and sharing one characterization among the three levels of a corner.

Drawing the CDAC
----------------

The CDAC is two drawn cells. kowsar_cdac_array (layout/kowsar_cdac_array.py) holds the 2 x 256 units of 2 um by 2 um with a ring of dummy units a side, and kowsar_cdac_switches (layout/kowsar_cdac_switches.py) holds the drivers and the input and reference switches in one row, p side groups from bit 7 to the dummy, the shared drivers in the middle and the n side mirrored. cells/kowsar_cdac.spice joins the two and keeps the estimate of the top-plate routes to the comparator and the FIR, 30 fF a side, which are not drawn. The bottom-plate lines between the array's group buses and the switch row are not drawn either, and no estimate stands for them.

The array's pitch is 4 um, because a unit's capm must stay 1.34 um from any other bottom plate (capm.11) and every unit carries a met3 tab below it for its via2, 0.14 um off the capm (capm.8). The unit map is point-symmetric, so the centroid of every group of two units or more is the array's centre. Bit lines run on met2 under the unit columns, where the bottom plates shield them from the top-plate straps, and drop onto one met1 bus a group under the ring. ``make cdac-map`` prints the map.

First checks of the unit array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first LVS found the vss port open, because the two sides' rings were separate. A met4 bridge joins them. The next extraction put 21 fF of each top plate and up to 50 fF of a bottom plate on a node Magic called untied_substrate, since nothing in the array tied the substrate. A p tap under each ring now ties it to vss. DRC then found the via2 under each unit 0.12 um from its capm, where Magic's rule wants 0.14 um (the tab is now 0.42 um), the two mcon of the tap 0.17 um apart, and the ring's met3-met4 vias of the n side drawn outside its frame, because the script placed them as on the p side.

With top-plate straps as wide as the units (2 um, 4 x 4 via3 a unit), the extraction had 0.64 fF a unit between each top plate and its own bottom plates beyond the MIM device, 163.6 fF a side, and 35.5 fF from each top plate to ground. The strap now is 0.8 um wide over a 2 x 2 via3 array, which leaves 0.46 fF a unit (118.2 fF a side) and 32.5 fF to ground (``benches/cdac_wiring.py`` on the extraction). What remains scales with the units and moves no weight. Part of it may count the MIM's own fringe a second time, since the kit's model already widens each unit by 0.15 um.

First switch row
~~~~~~~~~~~~~~~~

The first cut of the switch row passed LVS but failed DRC on 43 m2.2 errors (KLayout) and 123 met2.2 errors (Magic) in the routing channel. The runs were 0.30 um tall, and the via pads (0.32 and 0.37 um) stuck out of them and left notches under 0.14 um. Every run is now drawn as tall as the via2 pad. A script error also gave the n side's risers the mirror place of unrelated p side risers, which passed DRC and LVS but stretched the channel from 22 to 50 tracks. Against the schematic as it stood, LVS refused its four wire-load capacitors, which are now gone from the switch row. The extraction gives tgn 82 fF and tgp 91 fF against the 40 fF estimates, and vrefp 75 fF and vrefn 71 fF against 100 fF.

Block figures on the drawn CDAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/cdac.toml`` on commit 703c7af read a worst bit-weight error of 0.049 unit (bit 7 at ss_cold, 0.015 at tt and 0.024 at ff_hot), a sampling capacitance of 2.63 to 3.53 pF a side and a top-plate gain of 0.898 to 0.911. Magic extracted no capacitance between a bottom plate of one side and the other side's top plate, and the two cells take 18,153 um2. The sampling capacitance at ss_cold passed the 3.5 pF end of cdac_weights' plausibility band, which was written for the schematic, so the band now ends at 4.5 pF.

Single runs on the same tree (``signoff sim signoff/kowsar.toml BENCH --corner C``) moved as follows against the last sign-off. ota_step reads 64.53 ns at ss_cold and 100 C against 50.07 ns, because the drawn array loads the OTA more in transfer. cdac_reference_tau reads 1.63 ns at ss_cold against 1.08 ns, cdac_open_delay 4.00 ns at ff_hot against 2.41 ns, since the drawn TG drive lines are twice as heavy as their estimates, and cdac_input_ron 313.8 ohm against 272 ohm. fir_zero reads 0.100% at tt and 0 C, 0.095% at ss_cold and 0 C and 0.365% at ff_hot and 100 C, wakeup 1.5425 us and first_common +6.16 mV at ss_cold and 100 C, offset_az 0.97 mV at 3 sigma of 30 samples at ss_cold against 1.12 mV, mean_code 0.1125 LSB with an agreement of 0.125 LSB at ff_hot and -0.45 as before, and the model's SNDR 68.69 dB at ff_hot against 68.16 dB. cdac_settle probed the drivers as nets of kowsar_cdac, and now probes them inside the switch row.

Cost of the drawn CDAC
~~~~~~~~~~~~~~~~~~~~~~

One mean_code run at tt and +0.45, side by side with the same run on commit 61869f7 (schematic CDAC with 60 fF a top plate) and nothing else on the machine:

.. list-table::
   :header-rows: 1

   * - CDAC
     - Timepoints
     - Newton iterations
     - Converter analysis
     - Of it, load
     - Whole bench
   * - schematic (61869f7)
     - 17,152
     - 76,923
     - 173.3 s
     - 128.3 s
     - 231.2 s
   * - drawn array and switch row
     - 17,123
     - 76,851
     - 218.7 s
     - 161.1 s
     - 283.6 s

The timestep is unchanged, and the extra time is in loading the devices. The switch row's extraction has 1,421 capacitors and 278 MOSFETs (34 more than the schematic, since the wide switches are drawn as fingers), and the array's 110 capacitors and 136 shorted ring dummies. An earlier pair of runs with only the array drawn took 164.2 s against 160.6 s. Applied to every bench that holds the CDAC, 26% more would have put the two-core sign-off near 63 minutes.

The time is won back in the model's characterization. The nine mean_code runs and the model bench each characterized the blocks at their corner, about 70 s of processor time at tt, though the three levels of a corner need the same parameters. Every run now keys its characterization by the corner's settings, the header without its level, the netlist and the decks, and the first run of a key writes the parameters to build/characterization, where the others take them (``signoff sim signoff/kowsar.toml model --corner tt``: 80 s, then 10.5 s with the same sndr_db and parameters). The model-moving fault also moved from the CDAC, whose fault took four runs and 510 s of wall time in the last sign-off, to the FIR, whose three model runs took about a minute each.

The two-core sign-off with the CDAC drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make test`` through .ci/run (CI=true) on a clean clone of commit fe98764, with a read-only copy of the lock beside it, an empty HOME and nothing else running, under ``taskset -c 0,1``, exited 0 in 61 min 14 s, 74 s over the 60-minute bar. All five configurations ended SIGNOFF PASS with signoff/pending empty, and all six planted faults were caught. The runs used 7,146 s of processor time (kowsar.toml 5,554 s, converter.toml 1,449 s, cdac.toml 82 s, comparator.toml 48 s, ota.toml 13 s). The characterization was shared as planned (three of the nine mean_code runs and none of the model runs characterized), but the overrange bench's converter run took 400.1 s of processor time there against 219.9 s for the same deck alone (the same 21,294 timepoints and 94,051 iterations), and a mean_code run about 40% more than alone. The five configurations side by side kept up to ten simulations on the two cores.

Three changes followed in 440d42f. The configurations now run one after another. fir_impulse takes the model characterization's impulse log at a corner's own temperature (ss_cold at 0 C and ff_hot at 100 C), where the two runs read the same four voltages to the last digit (4.9 s against 52 s at ss_cold). The power-down current's logic run reads 24 cycles from the fourth and stops a cycle later, 62 s against 160 s of processor time. Every 24-cycle window of the old run read between 9.607 and 9.688 uA, and the new window reads 9.649 uA.

The clean-clone run of 440d42f under the same conditions exited 0 in 61 min 8 s, with every row figure the same as before and the power-down current at 9.67 uA. The runs used 6,682 s of processor time (kowsar.toml 5,471 s in 2,828 s of wall time, converter.toml 1,115 s in 768 s, cdac.toml 45 s, comparator.toml 38 s, ota.toml 13 s). The one-after-another order lowered the processor time by 464 s but left idle time in each configuration's tail, so the wall time hardly moved. Two trials did not help and were not kept: the impulse deck at a 2 ns largest step moved the zero by up to 0.0006 from the 1 ns deck (ss_cold, 0 C) and a pacer at half the frequency saved about 3 s a run. A trial on the cdac_weights deck showed where the drawn CDAC's time goes: 8.3 to 9.1 s with the extraction, 7.2 to 7.7 s with the switch row's 1,421 capacitors taken out, 8.7 s with its fingers merged back into one device each, and 6.4 s on the schematics.

That left the 60-minute bar missed by about a minute. In 3caa139 the drawn blocks' configurations run first, one after another, and then kowsar.toml takes every core while converter.toml runs on one job beside it, which fills the locked run's idle tail without doubling the simulations a core. The clean-clone run of 3caa139 under the same conditions exited 0 in 55 min 50 s with every row figure the same, and used 6,472 s of processor time (kowsar.toml 5,352 s in 3,283 s of wall time, converter.toml 1,033 s in 1,561 s, cdac.toml 42 s, comparator.toml 36 s, ota.toml 9 s). The coupling capacitors of the switch row could still be cut in its layout.

OTA settling against the CDAC's kick
------------------------------------

ota_step used to return its input to 0.9 V after conversion 5 had sampled it, with the DAC word held at 128. At conversion 6's transfer the bottom plates then stayed put, the top plates still held most of the new value, and the OTA settled only the last few percent. In a conversion the bottom plates return from the reference levels to the same input when tracking starts, so the top plates take a kick of the size of the last DAC step and the OTA must carry it. The deck read its final value at the end of the 83 ns transfer, 0.2 to 0.3% short of settled, and every bench fed ibias through a 10 Mohm resistor beside the 1 uA source, about 1.11 uA in all.

ota_step now holds its input through conversion 6, runs the clock at half rate so the transfer lasts 167 ns and its end is the settled value, and every bench sources exactly 1 uA. On commit 07e34e1 it read 102.36 ns at ss_cold and 100 C, 94.42 ns at ss_cold and 0 C and 83.83 ns at tt and 100 C (``signoff sim signoff/kowsar.toml ota_step``, extracted OTA, comparator and CDAC), against 80 ns.

The waveform shows where the time goes. The top-plate switches close about 1 ns after xfer, and the OTA brings its output within 14% of the step by 5 ns (0.9% by 8 ns at twice the OTA current), because the bottom plates float while the CDAC's break-before-make holds every switch open. The input TGs close at about 8.3 ns, after the CDAC's three long-channel delay stages, and the kick takes the top plates back to 42 to 45% of the step. From there the settling is one exponential, set by the OTA's gm against the whole load and by the 1 kohm source and input TG in series with the sampling capacitance.

We swept both on copies of the project, each a single ota_step run at ss, 1.62 V and 100 C with the OTA's schematic and the drawn CDAC (the switch row's schematic where its TGs close after one stage), and fir_az_pm at ss_cold and ff_hot for the changes that load the autozero loop. The autozero figure of the first 24 um row comes from a copy without the TG change, which does not touch that loop.

.. list-table::
   :header-rows: 1

   * - Change
     - settle_ns
     - fir_az_pm, worst
   * - none
     - 99.22
     - 55.7 deg
   * - OTA at 1.5 times the current (24 tail units, 19 source units a side)
     - 82.38
     - 46.5 deg
   * - OTA at twice the current (32 and 23 units)
     - 73.75
     -
   * - 2 uA into ibias, every mirror doubled
     - 73.35
     -
   * - 4 uA into ibias
     - 60.23
     -
   * - no 500 fF output loads
     - 93.03
     -
   * - 48 um top-plate switches
     - 98.12
     -
   * - 1 ohm source instead of 1 kohm, at 1 uA and at 4 uA (a probe, not a design)
     - 84.43, 44.85
     -
   * - input TGs closed after one delay stage
     - 93.36
     -
   * - 32 and 23 units, 24 um autozero switches, TGs after one stage
     - 68.53
     - 48.1 deg
   * - 36 and 25 units, 24 um autozero switches, TGs after one stage
     - 65.49
     - 45.2 deg
   * - 32 and 23 units, 24 um autozero switches, 346 fF loads, TGs after one stage
     - 67.44
     - 45.9 deg
   * - 32 and 23 units, 24 um autozero switches, 623 fF loads, TGs after one stage
     - 69.48
     - 49.9 deg
   * - 32 and 23 units, 36 um autozero switches, TGs after one stage
     - 69.72
     - 50.7 deg
   * - 32 and 23 units, 48 um autozero switches
     -
     - 52.1 deg

Current alone could not do it at a sane power, since even 4 uA (every OTA current four times) left 60 ns, and the 1 ohm probe showed how much of the rest is the source's. The output loads and the top-plate switches matter little. Every step of OTA current costs autozero margin, because the loop's crossing climbs towards the autozero switch's pole, so the switch had to grow with it.

The fix has three parts, with two follow-ups below. The OTA runs 320 uA in its tail (32 units) and 230 uA in each PMOS source (23 units), with the input pair, cascodes and sinks as before, so the pair's gm is 2.1 mS a side at ss, 1.62 V and 100 C. The autozero switches are 36 um, which keeps the loop above 50 degrees; the slow gate ramp still absorbs their charge, and offset_az read 0.59 mV at 3 sigma of 30 samples at ss_cold on the schematic. In the CDAC's switch row the TG drive is now the NOR of the first and the third delay stage, so the TGs close one long stage after track rises and still open three stages after it falls. The kick then lands earlier, which alone took 5.9 ns off the settling with the OTA unchanged, and the bottom plates have longer to settle too. The OTA layout gained the tail and source fingers, and the switch row the NOR, both clean in DRC and LVS at the first try.

The first whole sign-off of the new OTA (``make signoff`` on eight cores, on the tree of commit 0c1f4fa before its autozero drive and bias changes) met ota_settling at 74.68 ns but missed two rows. fir_zero read 7.74% at ss_cold and 100 C, because the autozero drive still had the strength it had for 12 um switches, so the slower gate ramp at k2 left C1's charge sharing with the top plates short of the first decision; the drive is now three times as strong, which gave 0.21% and 0.15% at ss_cold and 0 C and 100 C. first_common read 14.57 mV at ss_cold and 100 C, and 10.5 to 12.3 mV at three other points, because the 46 source gates put about 10 pF on vbp, which 10 uA from the bias cell must pull down by some 1.3 V after power-down, and the start-up hold's first refreshes went by before the OTA was biased. The bias cell now pulls vbp with 20 uA through two source units, which gave 6.41 mV at worst (``signoff sim signoff/kowsar.toml wakeup``). That sign-off also planted the C2 fault on a zero row that was already failing, so it could not be caught, and it passed every other row.

The larger OTA costs the converter runs almost nothing. One mean_code run at tt and +0.45 beside the same run on commit 08b20d6, with nothing else on the machine, took 462.7 s against 461.8 s, with 352.3 s against 338.0 s of converter analysis. Both are about 60% slower than the same measurement in Cost of the drawn CDAC, on the same kind of machine, so the machine itself ran slower that day. ota_step now integrates twice as long, about 65 s a run against 40 s.

``make crossings`` on commit 0c1f4fa then met 83 of its 84 figures. first_common read 11.08 mV at ff_hot_low_vdd (ff, 1.62 V, 100 C), a row that the crossings had not judged before. There the bias is up about 0.3 us after the release, the OTA outputs overshoot to 1.5 V as the CMFB node starts from ground, and only about 20 refreshes of the hold remain, each leaving Cc/(Cc + Cs) = 4/5 of the error. The refresh capacitors are now 50 fF against the 100 fF sense capacitors, so a refresh leaves 2/3. first_common then read 0.70 mV at that crossing and 0.40 mV at worst over the sign-off corners, and ota_cm stayed at 106 degrees or more. The second ``make crossings``, on commit 04a2b22, met all 84 figures (doc/crossings.rst).

``make test`` through .ci/run (CI=true) on a clean clone of commit 04a2b22, with a read-only copy of the lock beside it, an empty HOME and nothing else running, under ``taskset -c 0,1``, exited 0 in 65 min 6 s with SIGNOFF PASS in all five configurations and every planted fault caught. ota_settling read 74.89 ns at ss_cold and 100 C, offset_az 0.99 mV, fir_zero 0.39 % at worst, first_common 0.40 mV and power 0.965 mW. The five runs used 7,528 s of processor time against 6,472 s on 3caa139 (kowsar.toml 6,323 s in 3,834 s of wall time, converter.toml 1,110 s). By bench (``python3 doc/signoff_cost.py``, wall time of runs sharing two cores) the largest are the nine mean_code runs (3,845 s), the FIR C2 fault (1,388 s in 7 runs), gate_codes (1,195 s), the phase-slip fault (929 s in 4 runs), fir_offset (908 s, 30 samples), converter.toml's mean_code (820 s), wakeup (505 s), cmp_offset (440 s) and ota_step (357 s). The 60-minute two-core bar is missed by 5 min 6 s, and signoff/pending holds it. Not tried yet: sharing the phase-slip fault's characterization decks that do not hold the FIR (cdac_weights, cmp_noise, cmp_offset, ota_noise), and an ota_step that runs only its last conversion at half rate.
