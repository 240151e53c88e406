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

Every block is on transistors with junction areas. The OTA and the comparator are drawn (layout/kowsar_ota.py, layout/kowsar_comparator.py), and every bench that holds one of them simulates its Magic extraction, while the CDAC, bias, FIR switches and controller are schematics with estimated wire loads. The routes between blocks are not drawn and stay as estimates in cells/kowsar_adc.spice. Magic extracts capacitance only, so no wire resistance inside the drawn blocks is simulated. In the whole-converter rows the controller runs as its RTL in Icarus through d_cosim, behind kit cells of the synthesized netlist's drive and with its dec load, and mean_code adds the synthesized netlist's own power from a run of that netlist alone at the same corner (doc/notes.rst). The project row gate_level_codes runs the synthesized netlist on transistors inside the converter at tt, and the logic rows run the RTL and the netlist in Icarus and the flow.

Each figure below is the worst over the row's corners, levels and temperatures in one whole `make test` (through .ci/run, CI=true) on a clean clone of commit e8a06fd with the lock beside it and an empty HOME, under `taskset -c 0,1` on 2026-12-24, which took 54 min 10 s on two cores. The controller holds for 24 cycles after every release of rst_n or pd, so every code with done is valid from the first (first_codes and pd_first_codes below), both converter decks run at a 4 ns largest step, and the block benches and the model's characterization decks take the steps judged in doc/notes.rst (Cutting the sign-off's processor time). That run ended SIGNOFF PASS for signoff/kowsar.toml, signoff/converter.toml, signoff/ota.toml and signoff/comparator.toml, with signoff/pending empty. All five planted faults were caught (logic 49 checks, FIR C2 unit 6.62 %, CDAC unit slip 54.37 dB, OTA layout and comparator layout). The model rows come from the real-number model (model/kowsar_model.sv) around the controller's RTL, characterized from transistor runs at each corner inside the same bench. Its noise is an estimate from .noise of the OTA, a channel-noise estimate of the comparator and kT/C, because ngspice devices are silent in transient. The datasheet is doc/datasheet.rst.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| mean_code_tt | ≤ 0.25 LSB | 0.113 LSB (-0.45) | tt, levels -0.45, 0, +0.45 | extracted OTA and comparator, other blocks schematic |
| mean_code | ≤ 0.6 LSB | 0.113 LSB | every corner, three levels (tt and ff_hot, -0.45) | extracted OTA and comparator, other blocks schematic |
| power | ≤ 1.5 mW | 0.719 mW | tt, level 0 | extracted OTA and comparator, other blocks schematic, logic from the synthesized netlist alone |
| ota_gain | ≥ 55 dB | 60.5 dB | every corner at 0 C and 100 C (ss_cold, 100 C) | extracted OTA |
| ota_pm | ≥ 60 deg | 97.7 deg | every corner, CDAC as load (ff_hot, 100 C) | extracted OTA |
| ota_cm_pm | ≥ 45 deg | 101.4 deg | every corner, CMFB hold phase (ff_hot, 100 C) | extracted OTA |
| ota_settling | ≤ 80 ns | 50.1 ns | every corner, 200 mV step in transfer (ss_cold, 100 C) | extracted OTA and comparator, FIR schematic |
| offset_az | ± 2 mV at 3 sigma | 1.12 mV | ss_cold, 30 samples | extracted OTA and comparator, FIR schematic |
| offset_raw | reported | -5.58 mV (3 sigma about the mean) | ss_cold, 30 samples | extracted OTA |
| fir_zero | ≤ 1 % | 0.36 % | every corner at 0 C and 100 C (tt, 0 C) | extracted OTA and comparator, FIR schematic |
| wakeup | ≤ 5 us | 1.54 us | every corner at 0 C and 100 C, counted in conversions after the start-up hold (the first sample) | extracted OTA |
| logic_bench, logic_reset | ≤ 0 | 0, 0 | Icarus, RTL and gates | RTL and gate netlist |
| flow_setup, flow_hold, flow_violations | ≥ 0 ns, ≥ 0 ns, ≤ 0 | 0.25 ns, 0.105 ns, 0 | routed controller, slow and fast Liberty | routed layout |
| agreement | ≤ 0.3 LSB | 0.125 LSB | every corner, three levels (ff_hot, -0.45) | model against extracted OTA and comparator, other blocks schematic |
| sndr | ≥ 60 dB | 68.16 dB (tt 68.88, ss_cold 69.46) | every corner, -1 dBFS at 31.0 kHz, 125 kHz band (ff_hot) | model, noise estimated |
| sndr_stretch | ≥ 66 dB (stretch) | 68.16 dB | every corner (ff_hot) | model, noise estimated |
| missing_codes | ≤ 0 | 0 | every corner, noise-free ramp with the FIR in clear | model |

The model bench also reports the SNDR of the plain SAR, with the FIR held in clear: 55.94 dB at tt, 55.91 dB at ss_cold and 55.81 dB at ff_hot, so the noise shaping gains 12.4 to 13.6 dB in the band. The overrange bench reports the supply current in power-down with the clock running: 9.63 uA at tt, 9.61 uA of it the controller held in reset (its synthesized netlist alone) and about 0.02 uA the analog blocks.

![Model spectrum at ff_hot](doc/spectrum.png)

The project adds rows of its own for the design review's cases and the block budgets, all met in the same run.

| Row | Limit | Figure | Source |
|---|---|---|---|
| mid_rail_mean_code (level +0.15, ss_cold, signoff/converter.toml) | ≤ 0.6 LSB | 0.025 LSB | extracted OTA and comparator, other blocks schematic |
| overrange_recovery (tt, signoff/converter.toml) | ≤ 0 | 0 | extracted OTA and comparator, other blocks schematic |
| pd_recovery (tt, signoff/converter.toml), conversions from the release of 1 us of power-down until a code within 3 of 128, the hold's two among them | ≤ 6 | 3 | extracted OTA and comparator, other blocks schematic |
| first_codes, worst distance of any code with done from ideal, from the first after rst_n release (every corner, three levels) | ≤ 1.5 LSB | 1.2 LSB (ss_cold, +0.45) | extracted OTA and comparator, other blocks schematic |
| pd_first_codes, worst distance from 128 of any code with done after pd release (tt, signoff/converter.toml) | ≤ 1.5 LSB | 1.0 LSB | extracted OTA and comparator, other blocks schematic |
| pd_latency, pd release to the first done (tt, signoff/converter.toml) | ≤ 5 us | 1.52 us (36.5 cycles) | extracted OTA and comparator, other blocks schematic |
| first_common, OTA output common mode at the first sampling edge after pd release against settled (every corner at 0 C and 100 C) | ± 10 mV | +6.09 mV (ss_cold, 100 C) | extracted OTA |
| cmp_offset (ss_cold, 30 samples) | ± 10 mV at 3 sigma | 4.50 mV | extracted comparator |
| gate_level_codes (tt, level +0.45, signoff/converter.toml) | ≤ 0 | 0 | extracted OTA and comparator, synthesized controller and other blocks schematic |
| cdac_input_ron (ss_cold) | ≤ 390 ohm | 272 ohm | schematic |
| fir_switch_settling (ss_cold) | ≤ 0.1 of the window | 0.026 | schematic |
| fir_az_pm | ≥ 45 deg | 53.8 deg | extracted OTA and comparator, FIR schematic |
| cmp_decision | ≤ 8 ns | 3.78 ns | extracted comparator |
| cmp_wrong | ≤ 0 | 0 | extracted comparator |
| cdac_open_delay | ≥ 1 ns | 2.41 ns | CDAC schematic, extracted comparator |
| cdac_reference_tau | ≤ 2 ns | 1.08 ns | CDAC schematic, extracted comparator |
| ota_dc_gain (signoff/ota.toml) | ≥ 55 dB | 63.6 dB | extracted OTA |
| cmp_decision (signoff/comparator.toml, dec loaded with the route estimate) | ≤ 8 ns | 3.78 ns | extracted comparator |
| cmp_wrong (signoff/comparator.toml) | ≤ 0 | 0 | extracted comparator |
| cmp_area (signoff/comparator.toml) | ≤ 600 um2 | 407.8 um2 | drawn comparator |
| cmp_inp_wiring, cmp_inn_wiring (signoff/comparator.toml) | ≤ 5 fF each | 4.32 fF, 4.30 fF | extracted comparator |
| cmp_input_imbalance (signoff/comparator.toml) | ≤ 0.2 fF | 0.018 fF | extracted comparator |

The drawn OTA is 9266 um2 with 781 fF of extracted wiring capacitance (kowsar_ota.area_um2 and kowsar_ota.wiring_fF of signoff/ota.toml in the same run). It is clean in the kit's KLayout deck and in Magic's rules and matches its schematic in netgen.

![OTA layout](doc/kowsar_ota_layout.png)

The drawn comparator is 407.8 um2 with 59.1 fF of extracted wiring capacitance (kowsar_comparator.area_um2 and kowsar_comparator.wiring_fF of signoff/comparator.toml in the same run). Its input pair is an ABBA row of four 6 um fingers a side with dummies at both ends, the latch pairs are mirrored about the pair's axis, and inp and inn enter on met3 from the top, away from the clock and the outputs. It is clean in both DRC decks and matches its schematic, and its planted layout fault (one pair finger's gate on the wrong strap) is caught by LVS.

![Comparator layout](doc/kowsar_comparator_layout.png)

The block benches also ran once at seven crossings of supply, temperature and passives outside CI, on the extracted OTA (doc/crossings.rst). All 77 figures were met there after two mends.

The blocks are in cells/ (one block a file) with their benches in benches/. The design review's findings and the run that covers each are in doc/design_review.rst, and the design failures met on the way are in doc/notes.rst.

## Simulation time

The clean-clone run above took 54 min 10 s of wall time under `taskset -c 0,1`, with nothing else running on the machine, inside the bar of 60 minutes but not the aim of 45. Its four sign-off runs used 6,306 s of processor time, about 105 core-minutes (kowsar.toml 5,231 s, converter.toml 1,012 s, comparator.toml 49 s, ota.toml 14 s, user time), against 10,141 s for commit 53b7e28 in 86 min 53 s on the same machine. Its mean_code runs took 228 to 454 s each. kowsar.toml alone took 3,242 s of wall time, so the locked configuration sets the length of a two-core run. The processor time of a run depends on the machine and its load, and doc/notes.rst (Cutting the sign-off's processor time) says what was cut, how each cut was judged, and where the time goes now.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, Yosys, Icarus Verilog, OpenROAD with the stock flow under FLOW_HOME, and the sky130A kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Commands

`make run` builds the controller and the layouts, then simulates the converter at the typical corner at the three levels side by side, one level a core. It says at the start that the runs take about 7 to 20 minutes, and each level prints its line as soon as its run ends, with its 16 codes, the mean-code error, the worst code's distance from ideal and the power. Every code printed carries done and is valid from the first after rst_n release, because the controller holds for 24 cycles after the release with the FIR cleared and the CMFB refreshed. Every level prints its analog power, and level 0, where the power row is judged, also adds the controller's own power from a run of its synthesized netlist. The target fails if a level's figures are missing.

`make converter-speed` runs mean_code at tt and mid-scale, the one level where mean_code adds the controller's own power, once with each controller, side by side, and prints each run's processor time, their ratio, and both runs' 16 codes and power. On commit d314de9, when it ran at level +0.45, the co-simulated run took 232.5 s and the gate-level run 1161.9 s, a ratio of 5.0, at 0.7118 and 0.7110 mW. The codes differ in where three or four codes of 244 fall, explained in doc/notes.rst (Codes of the two controllers).

`make test` is the CI check. It installs what it uses, synthesizes the controller, draws the OTA and the comparator, runs the tests under tests/, runs `signoff run` whole on each configuration in signoff/ side by side (kowsar.toml with the locked rows, converter.toml with the project's whole-converter rows, ota.toml and comparator.toml for the drawn blocks), prints signoff/pending and the processor time of each `signoff run`, and fails unless each run ends SIGNOFF PASS or SIGNOFF OPEN. `python3 doc/signoff_cost.py` then tables the run time of every bench from the run folders under build/signoff.

`make layout` draws the OTA and the comparator into build/kowsar_ota.gds and build/kowsar_comparator.gds from layout/kowsar_ota.py and layout/kowsar_comparator.py, klayout.db scripts. `signoff run signoff/ota.toml` checks the OTA on its own, with DRC in the kit's KLayout deck and in Magic, LVS with netgen, extraction and the extracted OTA's DC gain into 1 pF per side. `signoff run signoff/comparator.toml` does the same for the comparator, with its decision time on the extraction at every corner, its area and the extracted wiring on inp and inn (benches/cmp_wiring.py). signoff/kowsar.toml gives both blocks their layouts, so every bench that holds one of them simulates its extraction. `$PYTHON_EXE layout/plot_layout.py GDS PNG` draws a layout picture.

`make crossings` runs the block benches once at the crossings of supply, temperature and passives that the sign-off corners leave out, outside CI, and tables each figure against its row. doc/crossings.rst has the crossings and the last run.

`make ota-op` prints the OTA's output-stack currents and headroom at ss_cold on the schematic, the table of doc/ota_operating_point.rst.

`make plots` redraws the datasheet's plots in doc/ (doc/plot_datasheet.py) from runs of the model bench at ff_hot, ota_ac at ff_hot, the design bench conversion_trace at tt and the two layouts, outside CI.

`make wakeup-unsettled` runs the wake-up bench at tt and 0 C on a copy whose references climb by 0.2 V over the window (tests/cases/wakeup_unsettled.patch), outside CI, and fails unless the bench prints no wake-up time there.

`signoff sim signoff/kowsar.toml model --corner tt` characterizes the blocks at a corner (cdac_weights, model_settle and model_impulse, cmp_noise, the coarse sweep of cmp_offset and ota_noise, about 2 minutes) and runs the real-number model with the controller's RTL in Icarus. It prints the model's parameters, sndr_db, sndr_plain_db and missing_codes.

`make logic` runs the controller's self-checking bench around the model with ideal blocks and its reset test in Icarus, on the RTL and on the synthesized netlist, and `make ctrl-flow` takes the controller through the stock flow.
