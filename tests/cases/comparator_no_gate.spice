* kowsar_comparator, extracted by Magic with the pair's gate labels lost
.subckt kowsar_comparator vdd vss inp inn clk dec
X0 tail vss tail vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=7.36 as=0.9 ps=7.36 w=6 l=0.6
X1 dp a_n812_n340# tail vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=7.36 as=0.9 ps=7.36 w=6 l=0.6
X2 dn a_n412_n340# tail vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=7.36 as=0.9 ps=7.36 w=6 l=0.6
X3 tail vss tail vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=7.36 as=0.9 ps=7.36 w=6 l=0.6
X4 vss inp sky130_fd_pr__cap_mim_m3_1 l=1 w=1
C0 inp vss 1.21f
.ends
