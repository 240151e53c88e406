OTA differential DC gain into 1 pF per side, biased from kowsar_bias
.include $ROOT/cells/kowsar_bias.spice

* supplies, the bench cells have their own
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

.include $ROOT/benches/bench_references.inc

* bias, 1 uA
Ibias vbench ibias 1u
xbias vdd 0 ibias pd vbn vbp vcn vcp kowsar_bias

* control inputs from kit inverters: pd low, refresh low (hold)
xpdinv vbench 0 0 vbench vbench pd sky130_fd_sc_hd__inv_1
xrefinv vbench 0 0 vbench vbench refresh sky130_fd_sc_hd__inv_1

xota vdd 0 inp inn outp outn vbn vbp vcn vcp vrefp vrefn refresh kowsar_ota
Cload_p outp 0 1p
Cload_n outn 0 1p

* DC feedback from each output to the opposite input, open from 1 Hz up
* The 1 F capacitors pass the test signal and leave the bias point to the inductors.
Lfb_p inp outn 1e15
Lfb_n inn outp 1e15
Cin_p inp sig_p 1
Cin_n inn sig_n 1
Vsig_p sig_p 0 dc 0 ac 0.5
Vsig_n sig_n 0 dc 0 ac -0.5

* common-mode feedback left at the voltage that refresh settles to
Bcmfb cmfb_dc 0 v = v(vbn) + (v(outp) + v(outn))/2 - (v(vrefp) + v(vrefn))/2
Lcmfb cmfb_dc xota.cmfb 1e15

.control
set num_threads=1
save outp outn inp inn
ac dec 10 1 100
let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let gain_db = gain_db[0]
print gain_db
.endc
.end
