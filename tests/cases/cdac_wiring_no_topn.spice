* unit array whose n top plate has no capacitor
.subckt kowsar_cdac_array topp topn botp_b7 vss
Cw0 topp vss 30f
.ends kowsar_cdac_array
