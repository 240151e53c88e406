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

| Row | Limit | Figure | Run |
|---|---|---|---|
| mean_code_tt | 0.25 LSB | not measured yet | blocks not on transistors yet |
| power | 1.5 mW | not measured yet | blocks not on transistors yet |
| every other row | as specified | not measured yet | see signoff/pending |

No figure has been measured yet. signoff/pending lists every row and part that is still open.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, Yosys, Icarus Verilog and the sky130A kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Commands

`make run` simulates the converter at the typical corner and prints its codes, mean-code errors and power.

`make test` is the CI check. It installs what it uses, runs the tests under tests/, runs `signoff run signoff/kowsar.toml` whole, prints signoff/pending, and fails on SIGNOFF FAIL or ERROR.
