* unit array with a few extracted capacitors
.subckt kowsar_cdac_array topp topn botp_b7 botp_b0 botn_b7 botn_b0 vss
X0 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 botp_b7 topp 1.5f
Cw1 topp vss 30f
Cw2 topp untied 2f
Cw3 botn_b0 topp 0.05f
Cw4 botn_b7 topp 0.1f
Cw5 botn_b7 topp 0.02f
Cw6 topn vss 31f
Cw7 topp topn 0.01f
Cw8 botp_b0 botn_b0 0.3f
.ends kowsar_cdac_array
.subckt other topp vss
Cw0 topp vss 100f
.ends other
