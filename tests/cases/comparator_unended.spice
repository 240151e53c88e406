* kowsar_comparator, cut short before its .ends
.subckt kowsar_comparator vdd vss inp inn clk dec
X0 tail vss tail vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=7.36 as=0.9 ps=7.36 w=6 l=0.6
X1 dp inp tail vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=7.36 as=0.9 ps=7.36 w=6 l=0.6
