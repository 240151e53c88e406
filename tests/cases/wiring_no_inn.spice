* kowsar_comparator, extracted by Magic
.subckt kowsar_comparator vdd vss inp inn clk dec
X0 tail inp dp vss sky130_fd_pr__nfet_01v8 ad=1.08 pd=6.36 as=1.08 ps=6.36 w=6 l=0.6
X1 tail inn dn vss sky130_fd_pr__nfet_01v8 ad=1.08 pd=6.36 as=1.08 ps=6.36 w=6 l=0.6
C0 inp vss 1.5e-15
C3 dp inp 2e-16
.ends

.subckt other vss inp inn
C0 inn vss 1p
.ends other
