# Kowsar

Kowsar is an error-feedback noise-shaping SAR ADC in SKY130 at 1.8 V for per-rail current and droop telemetry. An 8-bit differential SAR core feeds its conversion residue back through a switched-capacitor FIR filter around a fully differential folded-cascode OTA with SC-CMFB and autozero. It converts at 2 MS/s, twelve cycles of a 24 MHz clock, and aims at 60 dB SNDR in 125 kHz.

```
 vinp,vinn --1k--+--------------+           +--------------+
                 | kowsar_cdac  | topp,topn | kowsar_      | dec
 vrefp,vrefn ----+ 2x256 Cu     +-----+-----+ comparator   +----+
                 +------^-------+     |     +--------------+    |
                        | dac[7:0]    +-----+ kowsar_fir   |    |
 clk, rst_n, pd --+     | track             | C1, C2, OTA  |    |
                  v     |                   +------^-------+    |
              +---------+--------------------------+------+    |
              | kowsar_ctrl (SystemVerilog, 12 cycles)     |<---+
              +--------------+-----------------------------+
                             +--> code[7:0], done
 ibias (1 uA), pd --> kowsar_bias --> OTA bias voltages
```

## Results

Every block is on transistors with junction areas. The OTA, the comparator and the CDAC are drawn (layout/kowsar_ota.py, layout/kowsar_comparator.py, and for the CDAC layout/kowsar_cdac_switches.py and layout/kowsar_cdac_array.py), and every bench that holds one of them simulates its Magic extraction, while the bias, FIR and controller are schematics with estimated wire loads. The routes between blocks are not drawn and stay as estimates in cells/kowsar_adc.spice, and those from the CDAC's top plates to the comparator and the FIR (30 fF a side) in cells/kowsar_cdac.spice, which also joins the CDAC's switch row to its unit array with undrawn, unloaded bottom-plate lines. Magic extracts capacitance only, so no wire resistance inside the drawn blocks is simulated. In the CDAC that leaves out the bottom-plate wiring, about 40 ohm against switches of 500 to 750 ohm. In the whole-converter rows the controller runs as its RTL in Icarus through d_cosim, behind kit cells of the synthesized netlist's drive and with its dec load, and mean_code adds the synthesized netlist's own power from a run of that netlist alone at the same corner (doc/notes.rst). The project row gate_level_codes runs the synthesized netlist on transistors inside the converter at tt, and the logic rows run the RTL and the netlist in Icarus and the flow.

Each figure below is the worst over the row's corners, levels and temperatures in one whole `make test` (through .ci/run, CI=true) on a clean clone of commit 04a2b22 with the lock beside it and an empty HOME, under `taskset -c 0,1` on 2026-12-25, which took 65 min 6 s on two cores (Simulation time below). The controller holds for 24 cycles after every release of rst_n or pd, so every code with done is valid from the first (first_codes and pd_first_codes below), both converter decks run at a 4 ns largest step, and the block benches and the model's characterization decks take the steps judged in doc/notes.rst (Cutting the sign-off's processor time). That run ended SIGNOFF PASS for signoff/kowsar.toml, signoff/converter.toml, signoff/ota.toml, signoff/comparator.toml and signoff/cdac.toml, with signoff/pending empty in that clone. Its time missed the 60-minute bar for a two-core sign-off, and signoff/pending now holds that row. All six planted faults were caught: the controller's (logic bench, 49 checks), the FIR C2 unit (fir_zero 7.05 %), the FIR phase slip (sndr 55.86 dB), and the OTA, comparator and CDAC unit-map layout faults (LVS). The model rows come from the real-number model (model/kowsar_model.sv) around the controller's RTL, characterized from transistor runs at each corner inside the same bench. Its noise is an estimate from .noise of the OTA, a channel-noise estimate of the comparator and kT/C, because ngspice devices are silent in transient. The datasheet is doc/datasheet.rst.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| mean_code_tt | ≤ 0.25 LSB | 0.113 LSB (-0.45) | tt, levels -0.45, 0, +0.45 | extracted OTA, comparator and CDAC, other blocks schematic |
| mean_code | ≤ 0.6 LSB | 0.113 LSB | every corner, three levels (tt, -0.45) | extracted OTA, comparator and CDAC, other blocks schematic |
| power | ≤ 1.5 mW | 0.965 mW | tt, level 0 | extracted OTA, comparator and CDAC, other blocks schematic, logic from the synthesized netlist alone |
| ota_gain | ≥ 55 dB | 62.0 dB | every corner at 0 C and 100 C (ss_cold, 100 C) | extracted OTA and CDAC |
| ota_pm | ≥ 60 deg | 99.1 deg | every corner, CDAC as load (ff_hot, 100 C) | extracted OTA and CDAC |
| ota_cm_pm | ≥ 45 deg | 105.9 deg | every corner, CMFB hold phase (ff_hot, 100 C) | extracted OTA and CDAC |
| ota_settling | ≤ 80 ns | 74.9 ns | every corner, 200 mV step in transfer with the bottom plates' kick, read against settled (ss_cold, 100 C) | extracted OTA, comparator and CDAC, FIR schematic |
| offset_az | ± 2 mV at 3 sigma | 0.99 mV | ss_cold, 30 samples | extracted OTA, comparator and CDAC, FIR schematic |
| offset_raw | reported | -5.13 mV (3 sigma about the mean) | ss_cold, 30 samples | extracted OTA, comparator and CDAC |
| fir_zero | ≤ 1 % | 0.39 % | every corner at 0 C and 100 C (ff_hot, 100 C) | extracted OTA, comparator and CDAC, FIR schematic |
| wakeup | ≤ 5 us | 1.54 us | every corner at 0 C and 100 C, counted in conversions after the start-up hold (the first sample) | extracted OTA and CDAC |
| logic_bench, logic_reset | ≤ 0 | 0, 0 | Icarus, RTL and gates | RTL and gate netlist |
| flow_setup, flow_hold, flow_violations | ≥ 0 ns, ≥ 0 ns, ≤ 0 | 0.25 ns, 0.105 ns, 0 | routed controller, slow and fast Liberty | routed layout |
| agreement | ≤ 0.3 LSB | 0.188 LSB | every corner, three levels (ff_hot, +0.45) | model against extracted OTA, comparator and CDAC, other blocks schematic |
| sndr | ≥ 60 dB | 68.05 dB (tt 69.24, ss_cold 69.56) | every corner, -1 dBFS at 31.0 kHz, 125 kHz band (ff_hot) | model, weights, gain and zero from the extracted CDAC, noise estimated |
| sndr_stretch | ≥ 66 dB (stretch) | 68.05 dB | every corner (ff_hot) | model, noise estimated |
| missing_codes | ≤ 0 | 0 | every corner, noise-free ramp with the FIR in clear | model |

The model bench also reports the SNDR of the plain SAR, with the FIR held in clear: 56.05 dB at tt, 55.99 dB at ss_cold and 56.09 dB at ff_hot, so the noise shaping gains 12.0 to 13.6 dB in the band. The overrange bench reports the supply current in power-down with the clock running: 9.68 uA at tt, 9.65 uA of it the controller held in reset (its synthesized netlist alone) and about 0.03 uA the analog blocks.

![Model spectrum at ff_hot](doc/spectrum.png)

The project adds rows of its own for the design review's cases and the block budgets, all met in the same run.

| Row | Limit | Figure | Source |
|---|---|---|---|
| mid_rail_mean_code (level +0.15, ss_cold, signoff/converter.toml) | ≤ 0.6 LSB | 0.025 LSB | extracted OTA, comparator and CDAC, other blocks schematic |
| overrange_recovery (tt, signoff/converter.toml) | ≤ 0 | 0 | extracted OTA, comparator and CDAC, other blocks schematic |
| pd_recovery (tt, signoff/converter.toml), conversions from the release of 1 us of power-down until a code within 3 of 128, the hold's two among them | ≤ 6 | 3 | extracted OTA, comparator and CDAC, other blocks schematic |
| first_codes, worst distance of any code with done from ideal, from the first after rst_n release (every corner, three levels) | ≤ 1.5 LSB | 0.8 LSB (tt, -0.45) | extracted OTA, comparator and CDAC, other blocks schematic |
| pd_first_codes, worst distance from 128 of any code with done after pd release (tt, signoff/converter.toml) | ≤ 1.5 LSB | 0 LSB | extracted OTA, comparator and CDAC, other blocks schematic |
| pd_latency, pd release to the first done (tt, signoff/converter.toml) | ≤ 5 us | 1.52 us (36.5 cycles) | extracted OTA, comparator and CDAC, other blocks schematic |
| first_common, OTA output common mode at the first sampling edge after pd release against settled (every corner at 0 C and 100 C) | ± 10 mV | +0.40 mV (ss_cold, 100 C) | extracted OTA and CDAC |
| cmp_offset (ss_cold, 30 samples) | ± 10 mV at 3 sigma | 4.50 mV | extracted comparator |
| gate_level_codes (tt, level +0.45, signoff/converter.toml) | ≤ 0 | 0 | extracted OTA, comparator and CDAC, synthesized controller and other blocks schematic |
| cdac_input_ron (ss_cold) | ≤ 390 ohm | 314 ohm | extracted CDAC |
| fir_switch_settling (ss_cold) | ≤ 0.1 of the window | 0.026 | schematic |
| fir_az_pm | ≥ 45 deg | 50.4 deg | extracted OTA, comparator and CDAC, FIR schematic |
| cmp_decision | ≤ 8 ns | 3.78 ns | extracted comparator |
| cmp_wrong | ≤ 0 | 0 | extracted comparator |
| cdac_open_delay | ≥ 1 ns | 4.62 ns | extracted CDAC and comparator |
| cdac_reference_tau | ≤ 2 ns | 1.63 ns | extracted CDAC and comparator |
| ota_dc_gain (signoff/ota.toml) | ≥ 55 dB | 64.7 dB | extracted OTA |
| cmp_decision (signoff/comparator.toml, dec loaded with the route estimate) | ≤ 8 ns | 3.78 ns | extracted comparator |
| cmp_wrong (signoff/comparator.toml) | ≤ 0 | 0 | extracted comparator |
| cmp_area (signoff/comparator.toml) | ≤ 600 um2 | 407.8 um2 | drawn comparator |
| cmp_inp_wiring, cmp_inn_wiring (signoff/comparator.toml) | ≤ 5 fF each | 4.32 fF, 4.30 fF | extracted comparator |
| cmp_input_imbalance (signoff/comparator.toml) | ≤ 0.2 fF | 0.018 fF | extracted comparator |
| cdac_weight_error (signoff/cdac.toml), worst bit weight against binary with the total at 256 units | ≤ 0.1 unit | 0.047 unit (bit 7, ss_cold) | extracted CDAC and comparator |
| cdac_top_parasitic (signoff/cdac.toml), top plate to ground beyond the units, the larger side | ≤ 100 fF | 32.5 fF | extracted array |
| cdac_cross_coupling (signoff/cdac.toml), any bottom-plate net to the other side's top plate | ≤ 0.2 fF | 0 fF (none extracted) | extracted array |
| cdac_area_um2 (signoff/cdac.toml goal), switch row and unit array | ≤ 50,000 um2 | 18,196 um2 | drawn CDAC |

The drawn OTA is 11,462 um2 with 968 fF of extracted wiring capacitance (kowsar_ota.area_um2 and kowsar_ota.wiring_fF of signoff/ota.toml in the same run). It is clean in the kit's KLayout deck and in Magic's rules and matches its schematic in netgen.

![OTA layout](doc/kowsar_ota_layout.png)

The drawn comparator is 407.8 um2 with 59.1 fF of extracted wiring capacitance (kowsar_comparator.area_um2 and kowsar_comparator.wiring_fF of signoff/comparator.toml in the same run). Its input pair is an ABBA row of four 6 um fingers a side with dummies at both ends, the latch pairs are mirrored about the pair's axis, and inp and inn enter on met3 from the top, away from the clock and the outputs. It is clean in both DRC decks and matches its schematic, and its planted layout fault (one pair finger's gate on the wrong strap) is caught by LVS.

![Comparator layout](doc/kowsar_comparator_layout.png)

The drawn CDAC is two cells, both clean in the two DRC decks and matched by netgen. The unit array (11,614 um2, 751 fF of extracted wiring) holds 16 x 16 units a side of 2 um by 2 um at a 4 um pitch inside a ring of dummy units, spread by the point-symmetric map that `make cdac-map` prints, with the two sides mirrored. Top plates are joined by 0.8 um met4 straps over each column and leave on met5, and the bit lines run on met2 under the unit columns onto one met1 bus a group. The switch row (6,582 um2, 1,184 fF) holds the drivers in the middle and the switches of each side in bit order. Its planted layout fault (one bit-1 unit drawn in bit 2's group) is caught by LVS. The table rows with "extracted CDAC" and the model's weights, gain and zero come from these extractions.

![CDAC unit array](doc/kowsar_cdac_array_layout.png)

![CDAC switch row](doc/kowsar_cdac_switches_layout.png)

The block benches also ran at seven crossings of supply, temperature and passives outside CI, on commit 04a2b22 with the extracted OTA, comparator and CDAC (doc/crossings.rst), and all 84 figures were met there. The smallest margins are ota_step at ss_hot (74.89 ns) and the autozero loop at ss_low_rc (45.92 degrees).

The blocks are in cells/ (one block a file) with their benches in benches/. The design review's findings and the run that covers each are in doc/design_review.rst, and the design failures met on the way are in doc/notes.rst.

## Simulation time

The clean-clone run above took 65 min 6 s of wall time under `taskset -c 0,1`, with nothing else running on the machine, over the bar of 60 minutes, and signoff/pending holds that row. The drawn blocks' configurations ran first, one after another, and then kowsar.toml on both cores with converter.toml on one job beside it. The five sign-off runs used 7,528 s of processor time, about 125 core-minutes (kowsar.toml 6,323 s in 3,834 s of wall time, converter.toml 1,110 s, cdac.toml 45 s, comparator.toml 38 s, ota.toml 12 s, user time). Commit 3caa139, with the OTA of 160 uA and the ota_step deck that returned its input before the transfer, took 55 min 50 s and 6,472 s. Commit 440d42f, with all five one after another, took 61 min 8 s and 6,682 s, and commit fe98764, with the runs side by side and before the impulse log was shared and the power-down logic run shortened, took 61 min 14 s and 7,146 s, and commit e8a06fd, with the CDAC as a schematic, 54 min 10 s and 6,306 s. The drawn CDAC's extraction makes every converter run about 26% slower, mostly through the 1,421 coupling capacitors of the switch row, and sharing one characterization among the runs of a corner won back most but not all of it (doc/notes.rst, Cost of the drawn CDAC). The processor time of a run depends on the machine and its load, and doc/notes.rst (Cutting the sign-off's processor time) says what was cut, how each cut was judged, and where the time goes now.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, Yosys, Icarus Verilog, OpenROAD with the stock flow under FLOW_HOME, and the sky130A kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Commands

`make run` builds the controller and the layouts, then simulates the converter at the typical corner at the three levels side by side, one level a core. It says at the start that the runs take about 7 to 20 minutes, and each level prints its line as soon as its run ends, with its 16 codes, the mean-code error, the worst code's distance from ideal and the power. Every code printed carries done and is valid from the first after rst_n release, because the controller holds for 24 cycles after the release with the FIR cleared and the CMFB refreshed. Every level prints its analog power, and level 0, where the power row is judged, also adds the controller's own power from a run of its synthesized netlist. The target fails if a level's figures are missing.

`make converter-speed` runs mean_code at tt and mid-scale, the one level where mean_code adds the controller's own power, once with each controller, side by side, and prints each run's processor time, their ratio, and both runs' 16 codes and power. On commit d314de9, when it ran at level +0.45, the co-simulated run took 232.5 s and the gate-level run 1161.9 s, a ratio of 5.0, at 0.7118 and 0.7110 mW. The codes differ in where three or four codes of 244 fall, explained in doc/notes.rst (Codes of the two controllers).

`make test` is the CI check. It installs what it uses, synthesizes the controller, draws the OTA, the comparator and the CDAC, runs the tests under tests/, runs `signoff run` whole on each configuration in signoff/, the drawn blocks' ones first and then kowsar.toml beside converter.toml (kowsar.toml with the locked rows, converter.toml with the project's whole-converter rows, ota.toml, comparator.toml and cdac.toml for the drawn blocks), prints signoff/pending and the processor time of each `signoff run`, and fails unless each run ends SIGNOFF PASS or SIGNOFF OPEN. `python3 doc/signoff_cost.py` then tables the run time of every bench from the run folders under build/signoff.

`make layout` draws the OTA, the comparator and the CDAC's switch row and unit array into build/ from the klayout.db scripts in layout/. `signoff run signoff/ota.toml` checks the OTA on its own, with DRC in the kit's KLayout deck and in Magic, LVS with netgen, extraction and the extracted OTA's DC gain into 1 pF per side. `signoff run signoff/comparator.toml` does the same for the comparator, with its decision time on the extraction at every corner, its area and the extracted wiring on inp and inn (benches/cmp_wiring.py). `signoff run signoff/cdac.toml` checks the CDAC's two cells, with the worst bit weight on the extraction at every corner (cdac_weights), the top-plate parasitic and cross-coupling (benches/cdac_wiring.py) and the area. benches/kowsar_cells.toml gives every drawn block its layout, so every bench that holds one of them simulates its extraction. `make cdac-map` prints the CDAC's unit-to-group map. `$PYTHON_EXE layout/plot_layout.py GDS PNG` draws a layout picture.

`make crossings` runs the block benches once at the crossings of supply, temperature and passives that the sign-off corners leave out, outside CI, and tables each figure against its row. doc/crossings.rst has the crossings and the last run.

`make ota-op` prints the OTA's output-stack currents and headroom at ss_cold on the schematic, the table of doc/ota_operating_point.rst.

`make plots` redraws the datasheet's plots in doc/ (doc/plot_datasheet.py) from runs of the model bench at ff_hot, ota_ac at ff_hot, the design bench conversion_trace at tt and the four drawn cells, outside CI.

`make wakeup-unsettled` runs the wake-up bench at tt and 0 C on a copy whose references climb by 0.2 V over the window (tests/cases/wakeup_unsettled.patch), outside CI, and fails unless the bench prints no wake-up time there.

`signoff sim signoff/kowsar.toml model --corner tt` characterizes the blocks at a corner (cdac_weights, model_settle and model_impulse, cmp_noise, the coarse sweep of cmp_offset and ota_noise, about 2 minutes) and runs the real-number model with the controller's RTL in Icarus. It prints the model's parameters, sndr_db, sndr_plain_db and missing_codes.

`make logic` runs the controller's self-checking bench around the model with ideal blocks and its reset test in Icarus, on the RTL and on the synthesized netlist, and `make ctrl-flow` takes the controller through the stock flow.
