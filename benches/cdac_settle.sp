* kowsar_cdac settling, track delay and top-plate steps
.include $ROOT/cells/kowsar_cdac.spice

.param tk=41.667n
.param tr=1n

* supplies and references
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vrp vrp_src 0 1.5
vrn vrn_src 0 0.3
rrp vrp_src vrefp 20
rrn vrn_src vrefn 20
crp vrefp 0 10n
crn vrefn 0 10n
vmp vrefp vrefp_pin 0
vmn vrefn vrefn_pin 0

* input at level +0.15 through 1 kohm
vip vip_src 0 1.08
vin vin_src 0 0.72
rip vip_src vinp 1k
rin vin_src vinn 1k

* digital inputs
* Each source is the complement of its pin, since a kit inverter drives the pin.
* track is high in k0 and k1 and again from k11. One trial bit is set each
* cycle from k2, and the MSB is cleared at k10 for a full 128 LSB step.
vtrk trk_n 0 pwl(0 0 {2*tk} 0 {2*tk+tr} {vdd} {11*tk} {vdd} {11*tk+tr} 0)
vd7 d7_n 0 pwl(0 {vdd} {2*tk} {vdd} {2*tk+tr} 0 {10*tk} 0 {10*tk+tr} {vdd})
vd6 d6_n 0 pwl(0 {vdd} {3*tk} {vdd} {3*tk+tr} 0)
vd5 d5_n 0 pwl(0 {vdd} {4*tk} {vdd} {4*tk+tr} 0)
vd4 d4_n 0 pwl(0 {vdd} {5*tk} {vdd} {5*tk+tr} 0)
vd3 d3_n 0 pwl(0 {vdd} {6*tk} {vdd} {6*tk+tr} 0)
vd2 d2_n 0 pwl(0 {vdd} {7*tk} {vdd} {7*tk+tr} 0)
vd1 d1_n 0 pwl(0 {vdd} {8*tk} {vdd} {8*tk+tr} 0)
vd0 d0_n 0 pwl(0 {vdd} {9*tk} {vdd} {9*tk+tr} 0)
xit trk_n 0 0 vdig vdig track sky130_fd_sc_hd__inv_1
xi7 d7_n 0 0 vdig vdig dac7 sky130_fd_sc_hd__inv_1
xi6 d6_n 0 0 vdig vdig dac6 sky130_fd_sc_hd__inv_1
xi5 d5_n 0 0 vdig vdig dac5 sky130_fd_sc_hd__inv_1
xi4 d4_n 0 0 vdig vdig dac4 sky130_fd_sc_hd__inv_1
xi3 d3_n 0 0 vdig vdig dac3 sky130_fd_sc_hd__inv_1
xi2 d2_n 0 0 vdig vdig dac2 sky130_fd_sc_hd__inv_1
xi1 d1_n 0 0 vdig vdig dac1 sky130_fd_sc_hd__inv_1
xi0 d0_n 0 0 vdig vdig dac0 sky130_fd_sc_hd__inv_1

xdut vdd 0 vinp vinn vrefp_pin vrefn_pin topp topn track dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 kowsar_cdac

* comparator load, held in reset
vck ck_n 0 {vdd}
xick ck_n 0 0 vdig vdig cmp_clk sky130_fd_sc_hd__inv_1
xcmp vdd 0 topn topp cmp_clk dec kowsar_comparator

* top-plate load
* C1 of 16 units per side and an lvt TG to 0.9 V stand in for the FIR. The TG
* opens 0.3 ns after track falls, as the FIR's top-plate switches do.
vtop vtop 0 0.9
vhold hold_n 0 pwl(0 0 {2*tk+0.3n} 0 {2*tk+0.3n+tr} {vdd} {11*tk} {vdd} {11*tk+tr} 0)
xih hold_n 0 0 vdig vdig hold sky130_fd_sc_hd__inv_1
xhp topp hold vtop 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhn topn hold vtop 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhpp topp hold_n vtop vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhpn topn hold_n vtop vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc1p1 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p2 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p3 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p4 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p5 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p6 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p7 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p8 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p9 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p10 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p11 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p12 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p13 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p14 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p15 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p16 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n1 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n2 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n3 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n4 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n5 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n6 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n7 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n8 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n9 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n10 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n11 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n12 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n13 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n14 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n15 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n16 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
save vdd track hold topp topn xdut.xswitches.tgn xdut.xswitches.tgp xdut.xswitches.en_hi
+ xdut.botp_b7 xdut.botn_b7 xdut.xswitches.gnp7 xdut.xswitches.gnn7 xdut.xswitches.gpp7 xdut.xswitches.gpn7
+ xdut.botp_b6 xdut.xswitches.gpp6 xdut.botp_b3 xdut.xswitches.gpp3 xdut.botp_b0 xdut.xswitches.gpp0 i(vmp) i(vmn) i(vdd)
* The step is capped at 50 ps rather than the 20 ps print step. Against a
* 10 ps run it moved open_delay_ns by 0.005 ns and ref_tau_ns by 0.011 ns at
* most over the three corners, at under half the processor time (commit 4dfae45).
tran 20p 540n 0 50p
let vh = v(vdd)[0]/2
let tk = 41.667e-9
let k2 = 2*tk
let k10 = 10*tk

* track delay and break-before-make
* A switch counts as off only past 10 % or 90 % of its gate swing.
let vlo = v(vdd)[0]*0.1
let vhi = v(vdd)[0]*0.9
meas tran t_trk when v(track)=$&vh fall=1
meas tran t_tgn when v(xdut.xswitches.tgn)=$&vh fall=1
meas tran t_tgp when v(xdut.xswitches.tgp)=$&vh rise=1
meas tran t_tgn_off when v(xdut.xswitches.tgn)=$&vlo fall=1
meas tran t_tgp_off when v(xdut.xswitches.tgp)=$&vhi rise=1
meas tran t_en when v(xdut.xswitches.en_hi)=$&vh rise=1
meas tran t_gpp6 when v(xdut.xswitches.gpp6)=$&vhi rise=1
meas tran t_gnp7 when v(xdut.xswitches.gnp7)=$&vlo fall=1
meas tran t_tgn_on when v(xdut.xswitches.tgn)=$&vlo rise=1
meas tran t_tgp_on when v(xdut.xswitches.tgp)=$&vhi fall=1

* bottom-plate time constant, gate at mid-supply to 63 % of the step
meas tran g6 when v(xdut.xswitches.gpp6)=$&vh fall=1
meas tran b6 when v(xdut.botp_b6)=1.0584 rise=1 td=$&g6
meas tran g3 when v(xdut.xswitches.gpp3)=$&vh fall=1
meas tran b3 when v(xdut.botp_b3)=1.0584 rise=1 td=$&g3
meas tran g0 when v(xdut.xswitches.gpp0)=$&vh fall=1
meas tran b0 when v(xdut.botp_b0)=1.0584 rise=1 td=$&g0
meas tran g7 when v(xdut.xswitches.gnp7)=$&vh rise=1 td=$&k10
meas tran b7 when v(xdut.botp_b7)=0.7416 fall=1 td=$&g7
meas tran g7n when v(xdut.xswitches.gpn7)=$&vh fall=1 td=$&k10
meas tran b7n when v(xdut.botn_b7)=1.0584 rise=1 td=$&g7n

* charge and supply power over one conversion, k0 to k11
let t_conv = 12*tk
meas tran q_vrefp integ i(vmp) from=0 to=$&t_conv
meas tran q_vrefn integ i(vmn) from=0 to=$&t_conv
meas tran i_vdd avg i(vdd) from=0 to=$&t_conv

* top plates, 20.8 ns after each step and just before the next
let vd = v(topp) - v(topn)
let vc = (v(topp) + v(topn))/2
meas tran dif_k2 find vd at=124n
meas tran dif_before find vd at=415n
meas tran dif_after find vd at=457n
meas tran cm_k9 find vc at=415n
meas tran cm_k10 find vc at=457n
let err = vector(9)*0
let k = 2
while k < 11
  let t_half = k*tk + 20.8e-9
  let t_end = k*tk + 41.0e-9
  meas tran v_half find vd at=$&t_half
  meas tran v_end find vd at=$&t_end
  let err[k-2] = abs(v_half - v_end)
  let k = k + 1
end

let open_delay_ns = (t_tgn - t_trk)*1e9
let open_delay_p_ns = (t_tgp - t_trk)*1e9
let bbm_open_ns = (t_en - max(t_tgn_off, t_tgp_off))*1e9
let bbm_close_ns = (min(t_tgn_on, t_tgp_on) - max(t_gpp6, t_gnp7))*1e9
let tau7p_ns = (b7 - g7)*1e9
let tau7n_ns = (b7n - g7n)*1e9
let tau6_ns = (b6 - g6)*1e9
let tau3_ns = (b3 - g3)*1e9
let tau0_ns = (b0 - g0)*1e9
let ref_tau_ns = max(max(tau7p_ns, tau7n_ns), max(tau6_ns, max(tau3_ns, tau0_ns)))
let msb_step_v = abs(dif_after - dif_before)
let gain_g = msb_step_v/1.2
let lsb_mv = msb_step_v/128*1000
let sample_error_lsb = abs(dif_k2 + 0.36*gain_g)*1000/lsb_mv
let settle_error_lsb = vecmax(err)*1000/lsb_mv
let top_cm_v = cm_k10
let top_cm_shift_mv = abs(cm_k10 - cm_k9)*1000
print open_delay_ns open_delay_p_ns bbm_open_ns bbm_close_ns
print tau7p_ns tau7n_ns tau6_ns tau3_ns tau0_ns ref_tau_ns
print msb_step_v gain_g lsb_mv dif_k2 sample_error_lsb settle_error_lsb
let vrefp_charge_pc = abs(q_vrefp)*1e12
let vrefn_charge_pc = abs(q_vrefn)*1e12
let vdd_uw = abs(i_vdd)*v(vdd)[0]*1e6
print top_cm_v top_cm_shift_mv
print vrefp_charge_pc vrefn_charge_pc vdd_uw
.endc
.end
