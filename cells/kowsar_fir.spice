* kowsar_fir: residue filter, C1 and C2 around kowsar_ota

* logic primitives for the switch drives
.subckt kowsar_fir_inv in out vdd vss wn=0.5 wp=1 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends kowsar_fir_inv

.subckt kowsar_fir_nand2 a b out vdd vss
xna out a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kowsar_fir_nand2

.subckt kowsar_fir_nand3 a b c out vdd vss
xna out a m1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kowsar_fir_nand3

.subckt kowsar_fir_nor2 a b out vdd vss
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kowsar_fir_nor2

* out = !((a & b) | c)
.subckt kowsar_fir_aoi21 a b c out vdd vss
xna out a m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb m1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc out c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpa m2 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb m2 b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc out c m2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kowsar_fir_aoi21

* out = !((a | b) & c)
.subckt kowsar_fir_oai21 a b c out vdd vss
xna out a m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb out b m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc m1 c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa m2 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb out b m2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kowsar_fir_oai21

* out = !(a & b & (c | d))
.subckt kowsar_fir_top_gate a b c d out vdd vss
xna out a m1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnd m2 d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc m3 c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd out d m3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kowsar_fir_top_gate

* Gate drive: a slow pair sets the dead time, then the nfet and pfet gate
* drivers. The interlocks read the pfet drive, the last node to settle.
.subckt kowsar_fir_drive onb on onb_out vdd vss wn=1 wp=2 l=0.15
xd1 onb d1 vdd vss kowsar_fir_inv wn=0.5 wp=1 l=0.5
xd2 d1 d2 vdd vss kowsar_fir_inv wn=0.5 wp=1 l=0.5
xon d2 on vdd vss kowsar_fir_inv wn={wn} wp={wp} l={l}
xonb on onb_out vdd vss kowsar_fir_inv wn={wn} wp={wp} l={l}
.ends kowsar_fir_drive

* switch widths, shared with the on-resistance bench
.param fir_w_top=24 fir_w_c1=8 fir_w_c1s=4 fir_w_az=36 fir_w_c2=8 fir_w_c2s=4

* lvt transmission gate, pfet L 0.35 um as the kit requires for lvt
.subckt kowsar_fir_tg a b on onb vdd vss w=4
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends kowsar_fir_tg

.subckt kowsar_fir vdd vss topp topn vrefp vrefn vbn vbp vcn vcp az c1_track xfer refresh clear

* amplifier
xota vdd vss inp inn outp outn vbn vbp vcn vcp vrefp vrefn refresh kowsar_ota

* Interlocks. The top-plate group (top switches and the C1 short) waits for
* c1t and az to be off, and they wait for it in turn. clear lets az and the
* top-plate group close together, so the OTA in unity gain resets the top
* plates and C1.
xg_top xfer c1t_onb clear az_onb top_onb_raw vdd vss kowsar_fir_top_gate
xg_az az top_onb clear az_onb_raw vdd vss kowsar_fir_aoi21
xg_c1t c1_track top_onb c1t_onb_raw vdd vss kowsar_fir_nand2

* C2 leaves the outputs before its plates are shorted, and returns only
* after az and the short are open, so the stored offset is never shorted.
xg_azreq az clear azreq_b vdd vss kowsar_fir_nor2
xg_c2s az clear c2o_onb c2s_onb_raw vdd vss kowsar_fir_oai21
xg_c2o azreq_b c2s_onb az_onb c2o_onb_raw vdd vss kowsar_fir_nand3

* drivers sized for about 0.3 ns edges into each group's gates
xd_top top_onb_raw top_on top_onb vdd vss kowsar_fir_drive wn=2 wp=4
* The az gates ramp over about 2.5 ns (L 2 um) instead of 0.3 ns. While the
* switch still conducts, the loop soaks up most of its channel charge, which
* halves the offset left at k11 (1.45 to 0.69 mV at 3 sigma, ss_cold). The
* drive grows with the switch, since a slower ramp at k2 leaves C1's charge
* sharing short of the first decision (7.7% zero error at ss_cold, 100 C).
xd_az az_onb_raw az_on az_onb vdd vss kowsar_fir_drive wn=1.26 wp=2.52 l=2
xd_c1t c1t_onb_raw c1t_on c1t_onb vdd vss kowsar_fir_drive wn=1 wp=2
xd_c2s c2s_onb_raw c2s_on c2s_onb vdd vss kowsar_fir_drive wn=0.5 wp=1
xd_c2o c2o_onb_raw c2o_on c2o_onb vdd vss kowsar_fir_drive wn=1 wp=2

* top-plate switches, crossed so the inverting transfer puts +a Vres on the top plates
* 24 um: about 0.6 kohm at 0.9 V at ss_cold, 1.5 ns into 2.4 pF
xs_topp outn topp top_on top_onb vdd vss kowsar_fir_tg w={fir_w_top}
xs_topn outp topn top_on top_onb vdd vss kowsar_fir_tg w={fir_w_top}

* C1 left plates, on the top plates while tracking the residue
* 8 um: 2 kohm with 148 fF. C1 shares charge with the top plates through this
* switch and the autozero loop in series, and at 3 um the zero came out 1% high.
xs_c1p c1p topp c1t_on c1t_onb vdd vss kowsar_fir_tg w={fir_w_c1}
xs_c1n c1n topn c1t_on c1t_onb vdd vss kowsar_fir_tg w={fir_w_c1}
* shorted in transfer, which moves C1 times Vres onto C2
xs_c1s c1p c1n top_on top_onb vdd vss kowsar_fir_tg w={fir_w_c1s}

* autozero, unity-gain feedback
* 36 um: the switch pole against about 0.45 pF on each input must stay well
* above the 200 to 270 MHz crossing of the 320 uA OTA (24 um left 48 degrees at
* ss_cold and 0 C). Its charge mismatch at k11 is the main offset left after
* autozero.
xs_azp inp outn az_on az_onb vdd vss kowsar_fir_tg w={fir_w_az}
xs_azn inn outp az_on az_onb vdd vss kowsar_fir_tg w={fir_w_az}

* C2 output-side plates
xs_c2p c2p outn c2o_on c2o_onb vdd vss kowsar_fir_tg w={fir_w_c2}
xs_c2n c2n outp c2o_on c2o_onb vdd vss kowsar_fir_tg w={fir_w_c2}
xs_c2s c2p c2n c2s_on c2s_onb vdd vss kowsar_fir_tg w={fir_w_c2s}

* C1, 16 units per side, left plate switched, right plate on the OTA input
xc1p_0 c1p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_1 c1p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_2 c1p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_3 c1p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_4 c1p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_5 c1p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_6 c1p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_7 c1p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_8 c1p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_9 c1p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_10 c1p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_11 c1p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_12 c1p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_13 c1p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_14 c1p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_15 c1p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_0 c1n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_1 c1n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_2 c1n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_3 c1n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_4 c1n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_5 c1n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_6 c1n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_7 c1n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_8 c1n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_9 c1n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_10 c1n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_11 c1n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_12 c1n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_13 c1n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_14 c1n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_15 c1n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* C2, 16 units per side, input-side plate on the OTA input
xc2p_0 c2p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_1 c2p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_2 c2p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_3 c2p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_4 c2p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_5 c2p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_6 c2p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_7 c2p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_8 c2p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_9 c2p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_10 c2p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_11 c2p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_12 c2p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_13 c2p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_14 c2p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_15 c2p inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_0 c2n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_1 c2n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_2 c2n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_3 c2n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_4 c2n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_5 c2n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_6 c2n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_7 c2n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_8 c2n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_9 c2n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_10 c2n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_11 c2n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_12 c2n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_13 c2n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_14 c2n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_15 c2n inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* wire loads
Cwire_outp outp vss 30f
Cwire_outn outn vss 30f
Cwire_inp inp vss 15f
Cwire_inn inn vss 15f
Cwire_c1p c1p vss 10f
Cwire_c1n c1n vss 10f
Cwire_c2p c2p vss 10f
Cwire_c2n c2n vss 10f
.ends kowsar_fir
