* aliases, flat netlist of sky130_fd_sc_hd cells
.subckt aliases a copy y also_y high vdd vss
X1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1
X2 a vss vss vdd vdd copy sky130_fd_sc_hd__buf_2
X3 y vss vss vdd vdd also_y sky130_fd_sc_hd__buf_2
X4 vss vss vdd vdd high unused4 sky130_fd_sc_hd__conb_1
.ends aliases
