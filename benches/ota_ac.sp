OTA open-loop gain and differential phase margin in transfer, CDAC as load
.include $ROOT/cells/kowsar_cdac.spice

* supplies, the bench cells have their own
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

.include $ROOT/benches/bench_references.inc

* bias, 1 uA
Ibias vbench ibias 1u
xbias vdd 0 ibias pd vbn vbp vcn vcp kowsar_bias

* control inputs from kit inverters: pd low, refresh low (hold), track high
xpdinv vbench 0 0 vbench vbench pd sky130_fd_sc_hd__inv_1
xrefinv vbench 0 0 vbench vbench refresh sky130_fd_sc_hd__inv_1
xtrkinv 0 0 0 vbench vbench track sky130_fd_sc_hd__inv_1
xdac7 vbench 0 0 vbench vbench dac7 sky130_fd_sc_hd__inv_1
xdac6 vbench 0 0 vbench vbench dac6 sky130_fd_sc_hd__inv_1
xdac5 vbench 0 0 vbench vbench dac5 sky130_fd_sc_hd__inv_1
xdac4 vbench 0 0 vbench vbench dac4 sky130_fd_sc_hd__inv_1
xdac3 vbench 0 0 vbench vbench dac3 sky130_fd_sc_hd__inv_1
xdac2 vbench 0 0 vbench vbench dac2 sky130_fd_sc_hd__inv_1
xdac1 vbench 0 0 vbench vbench dac1 sky130_fd_sc_hd__inv_1
xdac0 vbench 0 0 vbench vbench dac0 sky130_fd_sc_hd__inv_1

* CDAC tracking 0.9 V through 1 kohm per side, top plates crossed onto the outputs
Vsigp sigp 0 0.9
Vsign sign 0 0.9
Rsigp sigp vinp 1k
Rsign sign vinn 1k
xcdac vdd 0 vinp vinn vrefp vrefn outn outp track dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 kowsar_cdac

* amplifier
xota vdd 0 inp inn outp outn vbn vbp vcn vcp vrefp vrefn refresh kowsar_ota

* loop broken at the OTA inputs by Tian's double injection, antisymmetric
Vprobe_p inp fb_p dc 0 ac 0.5
Vprobe_n fb_n inn dc 0 ac 0.5
Iprobe_p 0 fb_p dc 0 ac 0
Iprobe_n fb_n 0 dc 0 ac 0

* C1 left plates shorted, C2 from each output back to the opposite input
xc1p_0 c1_left fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_1 c1_left fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_2 c1_left fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_3 c1_left fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_4 c1_left fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_5 c1_left fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_6 c1_left fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_7 c1_left fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_8 c1_left fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_9 c1_left fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_10 c1_left fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_11 c1_left fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_12 c1_left fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_13 c1_left fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_14 c1_left fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_15 c1_left fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_0 c1_left fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_1 c1_left fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_2 c1_left fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_3 c1_left fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_4 c1_left fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_5 c1_left fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_6 c1_left fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_7 c1_left fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_8 c1_left fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_9 c1_left fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_10 c1_left fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_11 c1_left fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_12 c1_left fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_13 c1_left fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_14 c1_left fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_15 c1_left fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_0 outn fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_1 outn fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_2 outn fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_3 outn fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_4 outn fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_5 outn fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_6 outn fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_7 outn fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_8 outn fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_9 outn fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_10 outn fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_11 outn fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_12 outn fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_13 outn fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_14 outn fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_15 outn fb_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_0 outp fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_1 outp fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_2 outp fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_3 outp fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_4 outp fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_5 outp fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_6 outp fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_7 outp fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_8 outp fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_9 outp fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_10 outp fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_11 outp fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_12 outp fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_13 outp fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_14 outp fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_15 outp fb_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Cwire_c1 c1_left 0 20f

* DC state of the switched-capacitor nodes
* AC analysis holds no charge, so 1e15 H inductors set the operating point that
* autozero and the CMFB refresh leave behind, and are open from 1 Hz up.
Laz_p fb_p outn 1e15
Laz_n fb_n outp 1e15
Lc1 c1_left fb_p 1e15
Bcmfb cmfb_dc 0 v = v(vbn) + (v(outp) + v(outn))/2 - (v(vrefp) + v(vrefn))/2
Lcmfb cmfb_dc xota.cmfb 1e15

.control
set num_threads=1
save outp outn inp inn fb_p fb_n vprobe_p#branch vprobe_n#branch

* voltage injection
ac dec 20 1 10g

* current injection
alter vprobe_p ac = 0
alter vprobe_n ac = 0
alter iprobe_p ac = 0.5
alter iprobe_n ac = 0.5
ac dec 20 1 10g

* loop gain from both runs
let vinj = ac1.v(inp) - ac1.v(inn)
let tv = -1*(ac1.v(fb_p) - ac1.v(fb_n))/vinj
let iamp = -1*ac2.vprobe_p#branch - ac2.vprobe_n#branch
let ti = (1 - iamp)/iamp
let loop = (tv*ti - 1)/(tv + ti + 2)
let open = (ac1.v(outp) - ac1.v(outn))/vinj
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
wrdata ota_loop.txt loop_db loop_deg

* DC gain at 1 Hz, far below the output pole
let gain_db = db(open[0])
print gain_db

* phase margin at the last downward unity crossing
* f_unity stays at zero when the loop gain never crosses, and no figure is printed.
let f_unity = 0
meas ac f_unity when loop_db=0 fall=last
if f_unity > 0
  meas ac phase_unity find loop_deg at=f_unity
  let pm_deg = 180 + phase_unity
  print f_unity
  print pm_deg
else
  echo "loop gain has no unity crossing"
end
.endc
.end
