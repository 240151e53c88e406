* kowsar_fir mid-rail switch on-resistance and time constants
.include $ROOT/cells/kowsar_fir.spice

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* gates closed through kit buffers
Vhigh high 0 {vdd}
xbon high 0 0 vbench vbench on sky130_fd_sc_hd__buf_2
xboff 0 0 0 vbench vbench onb sky130_fd_sc_hd__buf_2

* each switch between a level and the same level plus 10 mV
Vlevel level 0 0.9
Vstep level plus 10m
Vtop level top_a 0
Vc1 level c1_a 0
Vc1s level c1s_a 0
Vaz level az_a 0
Vc2 level c2_a 0
Vc2s level c2s_a 0
xtop top_a plus on onb vdd 0 kowsar_fir_tg w={fir_w_top}
xc1 c1_a plus on onb vdd 0 kowsar_fir_tg w={fir_w_c1}
xc1s c1s_a plus on onb vdd 0 kowsar_fir_tg w={fir_w_c1s}
xaz az_a plus on onb vdd 0 kowsar_fir_tg w={fir_w_az}
xc2 c2_a plus on onb vdd 0 kowsar_fir_tg w={fir_w_c2}
xc2s c2s_a plus on onb vdd 0 kowsar_fir_tg w={fir_w_c2s}

* one capacitor unit on a ramp, for the corner's unit value
Vramp ramp 0 pwl(0 0 1u 1)
xunit ramp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
tran 10n 1u
let unit = abs(i(vramp)[50])/1e6
let unit_ff = unit*1e15
print unit_ff
set unit = $&unit

* worst resistance over the mid-rail band
dc vlevel 0.7 1.1 0.02
let ron_top_ohm = vecmax(10m/abs(i(vtop)))
let ron_c1_ohm = vecmax(10m/abs(i(vc1)))
let ron_c1s_ohm = vecmax(10m/abs(i(vc1s)))
let ron_az_ohm = vecmax(10m/abs(i(vaz)))
let ron_c2_ohm = vecmax(10m/abs(i(vc2)))
let ron_c2s_ohm = vecmax(10m/abs(i(vc2s)))

* Loads in units: top plates with about 0.3 pF of wiring and comparator,
* C1 and C2, each short across two of them, and an OTA input with C1, C2 and
* about 0.15 pF of gate.
let tau_top_ns = ron_top_ohm*(256*$unit + 0.3e-12)*1e9
let tau_c1_ns = ron_c1_ohm*16*$unit*1e9
let tau_c1s_ns = ron_c1s_ohm*8*$unit*1e9
let tau_az_ns = ron_az_ohm*(32*$unit + 0.15e-12)*1e9
let tau_c2_ns = ron_c2_ohm*16*$unit*1e9
let tau_c2s_ns = ron_c2s_ohm*8*$unit*1e9

* each against the time its switch has: the 80 ns transfer, the k2 high half
* before the first decision, and the 375 ns autozero
let fraction_top = tau_top_ns/80
let fraction_c1 = tau_c1_ns/20
let fraction_c1s = tau_c1s_ns/80
let fraction_az = tau_az_ns/375
let fraction_c2 = tau_c2_ns/80
let fraction_c2s = tau_c2s_ns/375
let settle_fraction = max(fraction_top, max(fraction_c1, max(fraction_c1s, max(fraction_az, max(fraction_c2, fraction_c2s)))))
print ron_top_ohm ron_c1_ohm ron_c1s_ohm ron_az_ohm ron_c2_ohm ron_c2s_ohm
print tau_top_ns tau_c1_ns tau_c1s_ns tau_az_ns tau_c2_ns tau_c2s_ns
print settle_fraction
.endc
.end
