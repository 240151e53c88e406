OTA wake-up from power-down, common-mode settling in autozero with the refresh running
.include $ROOT/cells/kowsar_cdac.spice
.param release=1u

* trtol=1 keeps the timestep short at the refresh edges. With the default, the
* settled common mode wandered by 17 mV at ff and 100 C.
.options trtol=1

* supplies, the bench cells have their own, the bias current is metered
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vbias_meter vdd vdd_bias 0

.include $ROOT/benches/bench_references.inc

* bias, 1 uA
Ibias vbench ibias 1u
xbias vdd_bias 0 ibias pd vbn vbp vcn vcp kowsar_bias

* power-down, released at 1 us through a kit inverter
Vpd pd_src 0 pwl(0 0 {release} 0 {release+1n} {vdd})
xpdinv pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__inv_1

* refresh as the controller drives it after the release
* The reset synchronizer takes 1.5 cycles and the hold 24, so conversion 0
* starts 1062.5 ns after the release. The hold refreshes in the high half of
* every hold cycle but the first, and each conversion in the high half of k2
* to k9. The source is the inverse, since a kit inverter drives the pin.
Vrefresh refresh_src 0 pwl(
+ 0.000n {vdd} 104.167n {vdd} 105.167n 0 125.000n 0 126.000n {vdd} 145.833n {vdd}
+ 146.833n 0 166.667n 0 167.667n {vdd} 187.500n {vdd} 188.500n 0 208.333n 0
+ 209.333n {vdd} 229.167n {vdd} 230.167n 0 250.000n 0 251.000n {vdd} 270.833n {vdd}
+ 271.833n 0 291.667n 0 292.667n {vdd} 312.500n {vdd} 313.500n 0 333.333n 0
+ 334.333n {vdd} 354.167n {vdd} 355.167n 0 375.000n 0 376.000n {vdd} 395.833n {vdd}
+ 396.833n 0 416.667n 0 417.667n {vdd} 437.500n {vdd} 438.500n 0 458.333n 0
+ 459.333n {vdd} 479.167n {vdd} 480.167n 0 500.000n 0 501.000n {vdd} 520.833n {vdd}
+ 521.833n 0 541.667n 0 542.667n {vdd} 562.500n {vdd} 563.500n 0 583.333n 0
+ 584.333n {vdd} 604.167n {vdd} 605.167n 0 625.000n 0 626.000n {vdd} 645.833n {vdd}
+ 646.833n 0 666.667n 0 667.667n {vdd} 687.500n {vdd} 688.500n 0 708.333n 0
+ 709.333n {vdd} 729.167n {vdd} 730.167n 0 750.000n 0 751.000n {vdd} 770.833n {vdd}
+ 771.833n 0 791.667n 0 792.667n {vdd} 812.500n {vdd} 813.500n 0 833.333n 0
+ 834.333n {vdd} 854.167n {vdd} 855.167n 0 875.000n 0 876.000n {vdd} 895.833n {vdd}
+ 896.833n 0 916.667n 0 917.667n {vdd} 937.500n {vdd} 938.500n 0 958.333n 0
+ 959.333n {vdd} 979.167n {vdd} 980.167n 0 1000.000n 0 1001.000n {vdd} 1020.833n {vdd}
+ 1021.833n 0 1041.667n 0 1042.667n {vdd} 1062.500n {vdd} 1145.833n {vdd} 1146.833n 0
+ 1166.667n 0 1167.667n {vdd} 1187.500n {vdd} 1188.500n 0 1208.333n 0 1209.333n {vdd}
+ 1229.167n {vdd} 1230.167n 0 1250.000n 0 1251.000n {vdd} 1270.833n {vdd} 1271.833n 0
+ 1291.667n 0 1292.667n {vdd} 1312.500n {vdd} 1313.500n 0 1333.333n 0 1334.333n {vdd}
+ 1354.167n {vdd} 1355.167n 0 1375.000n 0 1376.000n {vdd} 1395.833n {vdd} 1396.833n 0
+ 1416.667n 0 1417.667n {vdd} 1437.500n {vdd} 1438.500n 0 1458.333n 0 1459.333n {vdd}
+ 1562.500n {vdd}
+ ) r=1062.500n td={release}
xrefinv refresh_src 0 0 vbench vbench refresh sky130_fd_sc_hd__inv_1

* CDAC tracking 0.9 V through 1 kohm per side, top plates crossed onto the outputs
* C1 and C2 carry no common-mode load in autozero, so the CDAC alone loads the outputs.
xtrkinv 0 0 0 vbench vbench track sky130_fd_sc_hd__inv_1
xdac7 vbench 0 0 vbench vbench dac7 sky130_fd_sc_hd__inv_1
xdac6 vbench 0 0 vbench vbench dac6 sky130_fd_sc_hd__inv_1
xdac5 vbench 0 0 vbench vbench dac5 sky130_fd_sc_hd__inv_1
xdac4 vbench 0 0 vbench vbench dac4 sky130_fd_sc_hd__inv_1
xdac3 vbench 0 0 vbench vbench dac3 sky130_fd_sc_hd__inv_1
xdac2 vbench 0 0 vbench vbench dac2 sky130_fd_sc_hd__inv_1
xdac1 vbench 0 0 vbench vbench dac1 sky130_fd_sc_hd__inv_1
xdac0 vbench 0 0 vbench vbench dac0 sky130_fd_sc_hd__inv_1
Vsigp sigp 0 0.9
Vsign sign 0 0.9
Rsigp sigp vinp 1k
Rsign sign vinn 1k
xcdac vdd 0 vinp vinn vrefp vrefn outn outp track dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 kowsar_cdac

* amplifier in autozero, each output on the opposite input
xota vdd 0 outn outp outp outn vbn vbp vcn vcp vrefp vrefn refresh kowsar_ota

.control
set num_threads=1
save outp outn vbias_meter#branch
* The refresh edges set most timepoints, so the largest step is 4 ns.
* first_common_mv read 2.481 mV against 2.488 mV with a 0.05 ns cap
* (4f34422, tt, 0 C). The window ends just after the last sample, at 8.0425 us.
tran 0.2n 8.05u 0 4n

* bias supply current in power-down
meas tran pd_current avg vbias_meter#branch from=0.5u to=0.95u
let pd_current_ua = abs(pd_current)*1e6
print pd_current_ua

* common mode once a conversion, late in k11 after the last refresh edge
* The refresh edges leave a ripple of up to 24 mV inside each conversion, so
* settling is judged on the same phase of every conversion, as the converter
* sees it, against the last one. Conversion 0 starts 1062.5 ns after the
* release, and twelve conversions let the figure reach 7.04 us, past the
* row's limit, so a common mode still moving can fail.
let common = (v(outp) + v(outn))/2
let conversions = 12
let samples = vector(conversions)
let index = 0
while index < conversions
  let at_time = 1u + 1062.5n + index*500n + 480n
  meas tran sample find common at=$&at_time
  let samples[index] = sample
  let index = index + 1
end
let common_final = samples[conversions - 1]
meas tran common_down find common at=1u
let last_outside = -1
let index = 0
while index < conversions
  if abs(samples[index] - common_final) > 0.01
    let last_outside = index
  end
  let index = index + 1
end

* common mode at the first sampling edge, the k2 rise of conversion 0
* It falls 27.5 cycles after the release, 1145.833 ns.
meas tran first_common find common at=2145.833n

* The last sample is the reference, so it must agree with the one before,
* and the output must start outside the band in power-down, or nothing was timed.
let common_drift = samples[conversions - 1] - samples[conversions - 2]
if abs(common_drift) > 0.002
  echo "output common mode still moving at the end of the window"
  print common_drift
else
  let first_common_mv = (first_common - common_final)*1e3
  print common_final
  print first_common_mv
  if abs(common_down - common_final) > 0.01
    let time_us = (1062.5n + (last_outside + 1)*500n + 480n)*1e6
    print time_us
  else
    echo "output common mode was already settled in power-down"
  end
end
.endc
.end
