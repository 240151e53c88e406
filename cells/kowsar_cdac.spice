* kowsar_cdac: switch row and unit array, written by scripts/gen_kowsar_cdac.py
.subckt kowsar_cdac vdd vss vinp vinn vrefp vrefn topp topn track dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0

xswitches vdd vss vinp vinn vrefp vrefn track dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ botp_b7 botp_b6 botp_b5 botp_b4 botp_b3 botp_b2 botp_b1 botp_b0 botp_d botn_b7 botn_b6 botn_b5 botn_b4 botn_b3 botn_b2 botn_b1 botn_b0 botn_d kowsar_cdac_switches
xarray topp topn botp_b7 botp_b6 botp_b5 botp_b4 botp_b3 botp_b2 botp_b1 botp_b0 botp_d botn_b7 botn_b6 botn_b5 botn_b4 botn_b3 botn_b2 botn_b1 botn_b0 botn_d vss kowsar_cdac_array

* top-plate routes to the comparator and the FIR, not drawn
* about 300 um a side at 0.1 fF/um
Croute_topp topp vss 30f
Croute_topn topn vss 30f
.ends kowsar_cdac
