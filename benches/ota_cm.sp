OTA common-mode loop phase margin, CMFB capacitors in their hold phase, CDAC as load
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

* C1 left plates shorted, C2 from each output back to the opposite input
xc1p_0 c1_left inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_1 c1_left inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_2 c1_left inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_3 c1_left inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_4 c1_left inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_5 c1_left inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_6 c1_left inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_7 c1_left inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_8 c1_left inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_9 c1_left inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_10 c1_left inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_11 c1_left inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_12 c1_left inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_13 c1_left inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_14 c1_left inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_15 c1_left inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_0 c1_left inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_1 c1_left inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_2 c1_left inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_3 c1_left inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_4 c1_left inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_5 c1_left inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_6 c1_left inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_7 c1_left inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_8 c1_left inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_9 c1_left inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_10 c1_left inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_11 c1_left inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_12 c1_left inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_13 c1_left inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_14 c1_left inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_15 c1_left inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_0 outn inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_1 outn inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_2 outn inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_3 outn inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_4 outn inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_5 outn inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_6 outn inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_7 outn inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_8 outn inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_9 outn inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_10 outn inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_11 outn inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_12 outn inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_13 outn inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_14 outn inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_15 outn inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_0 outp inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_1 outp inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_2 outp inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_3 outp inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_4 outp inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_5 outp inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_6 outp inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_7 outp inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_8 outp inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_9 outp inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_10 outp inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_11 outp inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_12 outp inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_13 outp inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_14 outp inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_15 outp inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Cwire_c1 c1_left 0 20f

* DC state of the switched-capacitor nodes
* AC analysis holds no charge, so 1e15 H inductors set the operating point that
* autozero and the CMFB refresh leave behind, and are open from 1 Hz up.
Laz_p inp outn 1e15
Laz_n inn outp 1e15
Lc1 c1_left inp 1e15
Bcmfb cmfb_dc 0 v = v(vbn) + (v(outp) + v(outn))/2 - (v(vrefp) + v(vrefn))/2
Lcmfb cmfb_dc xota.cmfb 1e15

* loop broken at the CMFB node by two node injections
* The loop closes inside the OTA, where no series source can go. A current into
* the CMFB node and a common-mode current into the outputs give the impedance
* matrix of those two nodes. The sense capacitors couple them both ways, so the
* loop gain keeps only the one-way part, zco (zco - zoc) / (zcc zoo - zco^2).
Icm_node 0 xota.cmfb dc 0 ac 1
Icm_outp 0 outp dc 0 ac 0
Icm_outn 0 outn dc 0 ac 0

.control
set num_threads=1
save outp outn xota.cmfb

* current into the CMFB node
ac dec 20 1 10g

* common-mode current into the outputs
alter icm_node ac = 0
alter icm_outp ac = 0.5
alter icm_outn ac = 0.5
ac dec 20 1 10g

* loop gain from the impedance matrix
let zcc = ac1.v(xota.cmfb)
let zoc = (ac1.v(outp) + ac1.v(outn))/2
let zco = ac2.v(xota.cmfb)
let zoo = (ac2.v(outp) + ac2.v(outn))/2
let loop = zco*(zco - zoc)/(zcc*zoo - zco*zco)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi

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
