* kowsar_ota, extracted by Magic
.subckt kowsar_ota vdd vss inp inn outp outn
X0 fold_n inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.08 pd=6.36 as=1.08 ps=6.36 w=6 l=0.5
X1 fold_p inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.08 pd=6.36 as=1.08 ps=6.36 w=6 l=0.5
.ends

* kowsar_comparator, extracted by Magic
.subckt kowsar_comparator vdd vss inp inn
+ clk dec
X0 tail vss tail vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=7.36 as=0.9 ps=7.36 w=6 l=0.6
X1 dp inp tail vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=7.36 as=0.9 ps=7.36 w=6 l=0.6
X2 tail inn dn vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=7.36 as=0.9 ps=7.36 w=6 l=0.6
X3 dn inn tail vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=7.36 as=0.9 ps=7.36 w=6 l=0.6
X4 tail inp dp vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=7.36 as=0.9 ps=7.36 w=6 l=0.6
X5 dp INP tail vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=7.36 as=0.9 ps=7.36 w=6 l=0.6
X6 tail inn dn vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=7.36 as=0.9 ps=7.36 w=6 l=0.6
X7 dn inn tail vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=7.36 as=0.9 ps=7.36 w=6 l=0.6
X8 tail
+ inp dp vss sky130_fd_pr__nfet_01v8
+ ad=0.9 pd=7.36 as=0.9 ps=7.36 w=6 l=0.6
X9 tail vss vss vss sky130_fd_pr__nfet_01v8 ad= pd=7.36 as=0.9 ps=7.36 w=6 l=0.6
X10 tail clk_i vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X11 outn outp dp vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X12 outp outn dn vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X13 dp clk_i vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X14 vss inp sky130_fd_pr__cap_mim_m3_1 l=1 w=1
C0 inp vss 1.21f
C1 inp dp 0.33f
.ends
