* FIR with its CDAC, input path and bias, driven with the controller's timing.
* Conversion n starts at n*12*tk. The input steps by vx from conversion 5 for
* vx_conversions conversions. The deck sets tk, vx and vx_conversions.

.include $ROOT/cells/kowsar_cdac.spice
.include $ROOT/cells/kowsar_fir.spice

.options klu
.param tr=0.5n
.param tconv={12*tk}

* supplies, references and bias
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
.include $ROOT/benches/bench_references.inc
Ibias vbench ibias 1u
Vpd pd_src 0 0
xpd pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2

* input through 1 kohm per side
Vsigp sigp 0 pwl(0 0.9 {4*tconv+6*tk} 0.9 {4*tconv+6*tk+tr} {0.9+vx/2}
+ {(4+vx_conversions)*tconv+6*tk} {0.9+vx/2} {(4+vx_conversions)*tconv+6*tk+tr} 0.9)
Vsign sign 0 pwl(0 0.9 {4*tconv+6*tk} 0.9 {4*tconv+6*tk+tr} {0.9-vx/2}
+ {(4+vx_conversions)*tconv+6*tk} {0.9-vx/2} {(4+vx_conversions)*tconv+6*tk+tr} 0.9)
Rsigp sigp vinp 1k
Rsign sign vinn 1k

* controller phases through kit buffers
Vtrack track_src 0 pulse(0 {vdd} 0 {tr} {tr} {2*tk-tr} {tconv})
Vaz az_src 0 pulse(0 {vdd} {2*tk} {tr} {tr} {9*tk-tr} {tconv})
Vc1 c1_src 0 pulse(0 {vdd} {2*tk} {tr} {tr} {9.5*tk-tr} {tconv})
Vclear clear_src 0 pulse(0 {vdd} 0 {tr} {tr} {2*tk-tr} {100*tconv})
Vclk clk_src 0 pulse(0 {vdd} 0 {tr} {tr} {tk/2-tr} {tk})
Vren ren_src 0 pulse(0 {vdd} {1.5*tk} {tr} {tr} {8*tk-tr} {tconv})
xbtrack track_src 0 0 vbench vbench track sky130_fd_sc_hd__buf_2
xbaz az_src 0 0 vbench vbench az sky130_fd_sc_hd__buf_2
xbc1 c1_src 0 0 vbench vbench c1_track sky130_fd_sc_hd__buf_2
xbclear clear_src 0 0 vbench vbench clear sky130_fd_sc_hd__buf_2
xbref clk_src ren_src 0 0 vbench vbench refresh sky130_fd_sc_hd__and2_2

* DAC word held at 128, which gives no differential step at zero input
Vhigh high 0 {vdd}
xbd7 high 0 0 vbench vbench dac7 sky130_fd_sc_hd__buf_2
xbd6 0 0 0 vbench vbench dac6 sky130_fd_sc_hd__buf_2
xbd5 0 0 0 vbench vbench dac5 sky130_fd_sc_hd__buf_2
xbd4 0 0 0 vbench vbench dac4 sky130_fd_sc_hd__buf_2
xbd3 0 0 0 vbench vbench dac3 sky130_fd_sc_hd__buf_2
xbd2 0 0 0 vbench vbench dac2 sky130_fd_sc_hd__buf_2
xbd1 0 0 0 vbench vbench dac1 sky130_fd_sc_hd__buf_2
xbd0 0 0 0 vbench vbench dac0 sky130_fd_sc_hd__buf_2

* blocks
xbias vdd 0 ibias pd vbn vbp vcn vcp kowsar_bias
xcdac vdd 0 vinp vinn vrefp vrefn topp topn track
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 kowsar_cdac
xfir vdd 0 topp topn vrefp vrefn vbn vbp vcn vcp az c1_track track refresh clear kowsar_fir

* comparator idle on the top plates, its decision into a kit flop
xbcmp 0 0 0 vbench vbench cmp_clk sky130_fd_sc_hd__buf_2
xcmp vdd 0 topn topp cmp_clk dec kowsar_comparator
xdec clk_src dec 0 0 vbench vbench dec_q sky130_fd_sc_hd__dfxtp_1
