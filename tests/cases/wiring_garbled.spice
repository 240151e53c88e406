* kowsar_comparator, extracted by Magic
.subckt kowsar_comparator vdd vss inp inn clk dec
X0 tail inp dp vss sky130_fd_pr__nfet_01v8 ad=1.08 pd=6.36 as=1.08 ps=6.36 w=6 l=0.6
X1 tail inn dn vss sky130_fd_pr__nfet_01v8 ad=1.08 pd=6.36 as=1.08 ps=6.36 w=6 l=0.6
C0 inp vss 1.5e-15
C1 inn vss 1.5f
C2 inp inn 0.5fF
C3 dp inp 2e-16
C4 dn inn 0.2x
C5 inp__1 tail 100a
C6 inn tail 1e-16
C7 dp dn 9e-15
C8 inp inp__1 3e-15
.ends

.subckt other vss inp inn
C0 inp vss 1p
.ends other
