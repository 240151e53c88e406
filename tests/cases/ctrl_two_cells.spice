* pair, flat netlist of sky130_fd_sc_hd cells
.subckt pair a b y1 y0 vdd vss
X1 a b vss vss vdd vdd n6 sky130_fd_sc_hd__nand2_1
X2 n6 vss vss vdd vdd y1 sky130_fd_sc_hd__inv_1
X3 vdd vss vss vdd vdd y0 sky130_fd_sc_hd__inv_1
.ends pair
