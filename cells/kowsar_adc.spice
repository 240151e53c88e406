* kowsar_adc: converter top level
.subckt kowsar_adc vdd vss vinp vinn vrefp vrefn ibias clk rst_n pd
+ code7 code6 code5 code4 code3 code2 code1 code0 done

* bias
xbias vdd vss ibias pd vbn vbp vcn vcp kowsar_bias

* sampling array, top plates on topp and topn
xcdac vdd vss vinp vinn vrefp vrefn topp topn track
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 kowsar_cdac

* comparator is wired inverted so that dec = 1 keeps the trial bit
xcmp vdd vss topn topp cmp_clk dec kowsar_comparator

* residue filter
xfir vdd vss topp topn vrefp vrefn vbn vbp vcn vcp az c1_track xfer refresh clear kowsar_fir

* controller, synthesized netlist from build/
xctrl clk rst_n pd dec track dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ cmp_clk az c1_track xfer refresh clear
+ code7 code6 code5 code4 code3 code2 code1 code0 done vdd vss kowsar_ctrl

* wire loads, about 0.1 fF/um on the routes between blocks
Cwire_track track vss 20f
Cwire_cmp_clk cmp_clk vss 15f
* dec from the drawn comparator's pin to the controller
Cwire_dec dec vss 10f
Cwire_az az vss 15f
Cwire_c1_track c1_track vss 15f
Cwire_xfer xfer vss 15f
Cwire_refresh refresh vss 15f
Cwire_clear clear vss 15f
Cwire_dac7 dac7 vss 10f
Cwire_dac6 dac6 vss 10f
Cwire_dac5 dac5 vss 10f
Cwire_dac4 dac4 vss 10f
Cwire_dac3 dac3 vss 10f
Cwire_dac2 dac2 vss 10f
Cwire_dac1 dac1 vss 10f
Cwire_dac0 dac0 vss 10f
Cwire_vbn vbn vss 10f
Cwire_vbp vbp vss 10f
Cwire_vcn vcn vss 10f
Cwire_vcp vcp vss 10f
.ends kowsar_adc
