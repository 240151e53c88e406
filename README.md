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

Every block is on transistors (schematic, with junction areas and wire-load estimates). Each figure below is the worst over the row's corners, levels and temperatures in one whole `signoff run signoff/kowsar.toml` from `make test` on a clean clone of commit ed66b3d with an empty HOME, on 2026-12-22 (about 61 minutes on 8 cores). That run ended SIGNOFF OPEN: the only rows it failed are agreement, sndr and missing_codes, which wait for the model and stand in signoff/pending. The clone had no lock beside it, so that run compared no lock. Both planted faults were caught (2 of 2).

| Row | Limit | Figure | Where |
|---|---|---|---|
| mean_code_tt | 0.25 LSB | 0.050 LSB | tt, levels -0.45, 0, +0.45 |
| mean_code | 0.6 LSB | 0.050 LSB | every corner, three levels |
| power | 1.5 mW | 0.711 mW | tt, level 0 |
| ota_gain | 55 dB | 60.4 dB | every corner at 0 C and 100 C |
| ota_pm | 60 deg | 98.9 deg | every corner, CDAC as load |
| ota_cm_pm | 45 deg | 100.7 deg | every corner, CMFB hold phase |
| ota_settling | 80 ns | 46.4 ns | every corner, 200 mV step in transfer |
| offset_az | 2 mV at 3 sigma | 0.69 mV | ss_cold, 30 samples |
| offset_raw | reported | 5.23 mV | ss_cold, 30 samples |
| fir_zero | 1 % | 0.33 % | every corner at 0 C and 100 C |
| wakeup | 5 us | 1.34 us | every corner at 0 C and 100 C |
| logic_bench, logic_reset | 0 | 0, 0 | Icarus, RTL and gates |
| flow_setup, flow_hold, flow_violations | 0 ns, 0 ns, 0 | 0.238 ns, 0.094 ns, 0 | routed controller, slow and fast Liberty |
| agreement, sndr, missing_codes | as specified | not measured | the model is not written yet |

The project adds rows of its own for the design review's cases and the block budgets, all met in the same run.

| Row | Limit | Figure |
|---|---|---|
| mid_rail_mean_code (level +0.15, ss_cold) | 0.6 LSB | 0.025 LSB |
| overrange_recovery (tt) | 0 | 0 |
| cdac_input_ron (ss_cold) | 390 ohm | 272 ohm |
| fir_switch_settling (ss_cold) | 0.1 of the window | 0.026 |
| fir_az_pm | 45 deg | 49.0 deg |
| cmp_decision | 8 ns | 2.83 ns |
| cmp_wrong | 0 | 0 |
| cdac_open_delay | 1 ns | 2.41 ns |
| cdac_reference_tau | 2 ns | 1.08 ns |

The blocks are in cells/ (one block a file) with their benches in benches/. The design review's findings and the run that covers each are in doc/design_review.rst, and the design failures met on the way are in doc/notes.rst.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, Yosys, Icarus Verilog, OpenROAD with the stock flow under FLOW_HOME, and the sky130A kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Commands

`make run` simulates the converter at the typical corner, the three levels side by side on three cores (about 35 minutes), and prints one line a level with its codes, mean-code error and power.

`make test` is the CI check. It installs what it uses, synthesizes the controller, draws the OTA, runs the tests under tests/, runs `signoff run` whole on each configuration in signoff/ (kowsar.toml and ota.toml, side by side), prints signoff/pending, and fails unless each run ends SIGNOFF PASS or SIGNOFF OPEN.

`make layout` draws the OTA into build/kowsar_ota.gds from layout/kowsar_ota.py, a klayout.db script. `signoff run signoff/ota.toml` checks that layout on its own, with DRC in the kit's KLayout deck and in Magic, LVS with netgen, extraction and the extracted OTA's DC gain into 1 pF per side. signoff/kowsar.toml gives the OTA the same layout, so every bench that holds the OTA simulates its extraction. `$PYTHON_EXE layout/plot_layout.py` draws doc/kowsar_ota_layout.png.

`make crossings` runs the block benches once at the crossings of supply, temperature and passives that the sign-off corners leave out, outside CI, and tables each figure against its row. doc/crossings.rst has the crossings and the last run.

`make ota-op` prints the OTA's output-stack currents and headroom at ss_cold on the schematic, the table of doc/ota_operating_point.rst.

`make logic` runs the controller's self-checking bench and reset test in Icarus, on the RTL and on the synthesized netlist, and `make ctrl-flow` takes the controller through the stock flow.
