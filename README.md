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

Every block is on transistors (schematic, with junction areas and wire-load estimates). The figures below come from `signoff sim signoff/kowsar.toml BENCH --corner CORNER` runs of the committed benches. Rows that are not met or not yet run at every corner stand in signoff/pending.

| Row | Limit | Figure | Run |
|---|---|---|---|
| mean_code_tt | 0.25 LSB | 0.000 LSB at level 0 | mean_code, tt, level 0 |
| power | 1.5 mW | 0.712 mW | mean_code, tt, level 0 |
| ota_gain | 55 dB | 60.4 dB worst | ota_ac, every corner at 0 C and 100 C |
| ota_pm | 60 deg | 98.9 deg worst | ota_ac, every corner at 0 C and 100 C |
| ota_cm_pm | 45 deg | 100.7 deg worst | ota_cm, every corner at 0 C and 100 C |
| ota_settling | 80 ns | 19.8 ns at tt, 44.9 ns at ss_cold | ota_step, tt and ss_cold at 0 C and 100 C |
| offset_az | 2 mV at 3 sigma | 0.95 mV at tt | fir_offset, tt, 30 samples |
| offset_raw | reported | 5.2 mV at tt | fir_offset, tt, 30 samples |
| fir_zero | 1 % | 0.16 % | fir_impulse, tt at 0 C and 100 C |
| wakeup | 5 us | 1.34 us worst | wakeup, every corner at 0 C and 100 C |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | logic |
| flow_setup, flow_hold, flow_violations | 0 ns, 0 ns, 0 | 0.238 ns, 0.094 ns, 0 | flow |
| sndr, missing_codes, agreement | as specified | not built | the model is not written yet |

The blocks and their own budgets are in cells/ (one block a file) with their benches in benches/. The design review's findings and the run that covers each are in doc/design_review.rst, and the design failures met on the way are in doc/notes.rst.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, Yosys, Icarus Verilog, OpenROAD with the stock flow under FLOW_HOME, and the sky130A kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Commands

`make run` simulates the converter at the typical corner and prints its codes, mean-code errors and power.

`make test` is the CI check. It installs what it uses, synthesizes the controller, runs the tests under tests/, runs `signoff run signoff/kowsar.toml` whole, prints signoff/pending, and fails on SIGNOFF FAIL or ERROR.

`make logic` runs the controller's self-checking bench and reset test in Icarus, on the RTL and on the synthesized netlist, and `make ctrl-flow` takes the controller through the stock flow.
