OTA wake-up from power-down, common-mode settling in autozero with the refresh running
.param release=1u

* trtol=1 keeps the timestep short at the refresh edges. With the default, the
* settled common mode wandered by 17 mV at ff and 100 C.
.options trtol=1

* supplies, the bench cells have their own, the bias current is metered
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vbias_meter vdd vdd_bias 0

.include $ROOT/benches/bench_references.inc

* bias, 1 uA with 10 Mohm
Ibias vbench ibias 1u
Rbias vbench ibias 10meg
xbias vdd_bias 0 ibias pd vbn vbp vcn vcp kowsar_bias

* power-down, released at 1 us through a kit inverter
Vpd pd_src 0 pwl(0 0 {release} 0 {release+1n} {vdd})
xpdinv pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__inv_1

* refresh in the high half of k2 to k9, conversions starting at the release
* The source is the inverse, since a kit inverter drives the pin.
Vrefresh refresh_src 0 pwl(
+ 0.000n {vdd} 83.333n {vdd} 84.333n 0 104.167n 0 105.167n {vdd} 125.000n {vdd}
+ 126.000n 0 145.833n 0 146.833n {vdd} 166.667n {vdd} 167.667n 0 187.500n 0
+ 188.500n {vdd} 208.333n {vdd} 209.333n 0 229.167n 0 230.167n {vdd} 250.000n {vdd}
+ 251.000n 0 270.833n 0 271.833n {vdd} 291.667n {vdd} 292.667n 0 312.500n 0
+ 313.500n {vdd} 333.333n {vdd} 334.333n 0 354.167n 0 355.167n {vdd} 375.000n {vdd}
+ 376.000n 0 395.833n 0 396.833n {vdd} 500.000n {vdd}
+ ) r=0 td={release}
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
* A 1 ns largest step moved the settled common mode by 0.5 mV at most against
* 0.5 ns and left every figure as it was (doc/notes.rst).
tran 0.2n 7u 0 1n

* bias supply current in power-down
meas tran pd_current avg vbias_meter#branch from=0.5u to=0.95u
let pd_current_ua = abs(pd_current)*1e6
print pd_current_ua

* common mode once a conversion, late in k11 after the last refresh edge
* The refresh edges leave a ripple of up to 24 mV inside each conversion, so
* settling is judged on the same phase of every conversion, as the converter
* sees it, against the last one. Twelve conversions let the figure reach
* 5.98 us, past the row's limit, so a common mode still moving can fail.
let common = (v(outp) + v(outn))/2
let conversions = 12
let samples = vector(conversions)
let index = 0
while index < conversions
  let at_time = 1u + index*500n + 480n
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

* The last sample is the reference, so it must agree with the one before,
* and the output must start outside the band in power-down, or nothing was timed.
let common_drift = samples[conversions - 1] - samples[conversions - 2]
if abs(common_drift) > 0.002
  echo "output common mode still moving at the end of the window"
  print common_drift
else
  if abs(common_down - common_final) > 0.01
    let time_us = ((last_outside + 1)*500n + 480n)*1e6
    print common_final
    print time_us
  else
    echo "output common mode was already settled in power-down"
  end
end
.endc
.end
