* kowsar_cdac top-plate gain, bit weights and sampling capacitance
.include $ROOT/cells/kowsar_cdac.spice

.param tk=41.6667n tr=0.5n

* supplies and references
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
.include $ROOT/benches/bench_references.inc

* input through 1 kohm per side
* Differential input 0 V until 2.5 tk, +0.6 V until 5.5 tk, then -0.6 V.
Vsigp sigp 0 pwl(0 0.9 {2.5*tk} 0.9 {2.5*tk+tr} 1.2 {5.5*tk} 1.2 {5.5*tk+tr} 0.6)
Vsign sign 0 pwl(0 0.9 {2.5*tk} 0.9 {2.5*tk+tr} 0.6 {5.5*tk} 0.6 {5.5*tk+tr} 1.2)
Rsigp sigp vinp 1k
Rsign sign vinn 1k

* track and DAC word through kit buffers
* Three samples: vin 0 and +0.6 V held with word 128 give the top-plate gain,
* then vin -0.6 V held with word 0 puts the top plates at about 0.62 V and
* 1.18 V, and each bit is set alone for half a clock from 8 tk, MSB first.
Vtrack track_src 0 pwl(0 {vdd} {tk} {vdd} {tk+tr} 0 {2*tk} 0 {2*tk+tr} {vdd}
+ {4*tk} {vdd} {4*tk+tr} 0 {5*tk} 0 {5*tk+tr} {vdd} {7*tk} {vdd} {7*tk+tr} 0)
Vd7 d7_src 0 pwl(0 {vdd} {5.5*tk} {vdd} {5.5*tk+tr} 0
+ {8*tk} 0 {8*tk+tr} {vdd} {8.5*tk} {vdd} {8.5*tk+tr} 0)
Vd6 d6_src 0 pulse(0 {vdd} {9*tk} {tr} {tr} {tk/2-tr} {100*tk})
Vd5 d5_src 0 pulse(0 {vdd} {10*tk} {tr} {tr} {tk/2-tr} {100*tk})
Vd4 d4_src 0 pulse(0 {vdd} {11*tk} {tr} {tr} {tk/2-tr} {100*tk})
Vd3 d3_src 0 pulse(0 {vdd} {12*tk} {tr} {tr} {tk/2-tr} {100*tk})
Vd2 d2_src 0 pulse(0 {vdd} {13*tk} {tr} {tr} {tk/2-tr} {100*tk})
Vd1 d1_src 0 pulse(0 {vdd} {14*tk} {tr} {tr} {tk/2-tr} {100*tk})
Vd0 d0_src 0 pulse(0 {vdd} {15*tk} {tr} {tr} {tk/2-tr} {100*tk})
xbtrack track_src 0 0 vbench vbench track sky130_fd_sc_hd__buf_2
xbd7 d7_src 0 0 vbench vbench dac7 sky130_fd_sc_hd__buf_2
xbd6 d6_src 0 0 vbench vbench dac6 sky130_fd_sc_hd__buf_2
xbd5 d5_src 0 0 vbench vbench dac5 sky130_fd_sc_hd__buf_2
xbd4 d4_src 0 0 vbench vbench dac4 sky130_fd_sc_hd__buf_2
xbd3 d3_src 0 0 vbench vbench dac3 sky130_fd_sc_hd__buf_2
xbd2 d2_src 0 0 vbench vbench dac2 sky130_fd_sc_hd__buf_2
xbd1 d1_src 0 0 vbench vbench dac1 sky130_fd_sc_hd__buf_2
xbd0 d0_src 0 0 vbench vbench dac0 sky130_fd_sc_hd__buf_2

* kowsar_cdac and kowsar_comparator come from the cells netlist ahead of this deck
xcdac vdd 0 vinp vinn vrefp vrefn topp topn track
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 kowsar_cdac

* comparator idle on the top plates
xbcmp 0 0 0 vbench vbench cmp_clk sky130_fd_sc_hd__buf_2
xcmp vdd 0 topn topp cmp_clk dec kowsar_comparator

* top-plate load
* C1 of 16 units per side stands in for the FIR, which holds C1 on the top
* plates through the trials, so top_gain is the converter's g.
* The top plates are held at 0.9 V by an lvt TG on track, like the FIR's
* top-plate switches, rather than by a large resistor. A resistor would let
* them follow the input while tracking, and nothing would be sampled.
* At 10 um the TG settles the top plates well within one clock of tracking.
Vtopp vtopp 0 0.9
Vtopn vtopn 0 0.9
xitrk track 0 0 vbench vbench track_b sky130_fd_sc_hd__inv_1
xhp topp track vtopp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhn topn track vtopn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhpp topp track_b vtopp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhpn topn track_b vtopn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc1p1 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p2 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p3 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p4 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p5 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p6 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p7 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p8 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p9 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p10 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p11 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p12 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p13 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p14 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p15 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p16 topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n1 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n2 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n3 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n4 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n5 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n6 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n7 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n8 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n9 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n10 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n11 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n12 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n13 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n14 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n15 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n16 topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
save vdd topp topn vinp vinn vrefp vrefn i(vsigp) i(vsign) i(vtopp) i(vtopn) dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
* The step is capped at 0.5 ns with the 200 ps print step. Against a 50 ps
* run every weight stayed within 0.0025 unit and the sampling capacitance
* within 0.25% at tt, ss_cold and ff_hot, in 6 to 10 s against 13 to 17 s
* with a 200 ps cap (commit 4dfae45).
tran 200p 650n 0 0.5n
let tk = 41.6667e-9
let vh = v(vdd)[0]/2
let vd = v(topp) - v(topn)
let vid = v(vinp) - v(vinn)
let vref = v(vrefp) - v(vrefn)
let bad = 0

* A failed meas keeps its old value, so every result starts at 1e9 and is
* counted as missing while it still holds it.
foreach name vin0 vin1 top0 top1 qp qn qtp qtn vp0 vp1 vn0 vn1
  let $name = 1e9
end

* top-plate gain
* Each level is read at the pins just before track falls, and the top
* plates 40 ns after, just before track rises again.
let t_in0 = tk - 1n
let t_in1 = 4*tk - 1n
let t_top0 = 2*tk - 2n
let t_top1 = 5*tk - 2n
meas tran vin0 find vid at=$&t_in0
meas tran vin1 find vid at=$&t_in1
meas tran top0 find vd at=$&t_top0
meas tran top1 find vd at=$&t_top1

* sampling capacitance
* Charge over the settled 0.3 V step of each side while tracking, from 1 ns
* before the step to 1 ns before track falls (about 20 time constants).
* csample_pf takes the charge from the input source, so it includes the input
* switches and bottom-plate junctions. csample_top_pf takes it through the
* top-plate switches, which leaves the capacitance between the input and the
* top plate alone, the one that sets kT/C and g.
let t_q0 = 2.5*tk - 1n
let t_q1 = 4*tk - 1n
meas tran qp integ i(vsigp) from=$&t_q0 to=$&t_q1
meas tran qn integ i(vsign) from=$&t_q0 to=$&t_q1
meas tran qtp integ i(vtopp) from=$&t_q0 to=$&t_q1
meas tran qtn integ i(vtopn) from=$&t_q0 to=$&t_q1
meas tran vp0 find v(vinp) at=$&t_q0
meas tran vp1 find v(vinp) at=$&t_q1
meas tran vn0 find v(vinn) at=$&t_q0
meas tran vn1 find v(vinn) at=$&t_q1

foreach name vin0 vin1 top0 top1 qp qn qtp qtn vp0 vp1 vn0 vn1
  let value = $name
  if value >= 1e9
    echo "measure $name found no value"
    let bad = bad + 1
  end
end
* stand-ins after a missing value, so that the checks below still run
if bad > 0
  let vin1 = vin0 + 0.6
  let vp1 = vp0 + 0.3
  let vn1 = vn0 - 0.3
end

let gain = (top0 - top1)/(vin1 - vin0)
if abs(vin1 - vin0 - 0.6) > 0.05
  echo "input step of $&vin0 V to $&vin1 V, not 0.6 V"
  let bad = bad + 1
end
if gain < 0.5 or gain > 1
  echo "top-plate gain $&gain out of range"
  let bad = bad + 1
  let gain = 1
end

let cp = -qp/(vp1 - vp0)
let cn = -qn/(vn1 - vn0)
let csample = (cp + cn)/2
let ctop = (qtp/(vp1 - vp0) + qtn/(vn1 - vn0))/2
* Plausibility band only. The drawn array, with its top-plate strips over
* the bottom-plate rims, samples 3.56 pF a side at ss_cold (cap high).
if ctop < 1.5p or ctop > 4.5p
  echo "top-plate sampling capacitance $&ctop F out of range"
  let bad = bad + 1
end
if cp < 1.5p or cp > 4.5p or cn < 1.5p or cn > 4.5p or abs(cp - cn) > 0.1*csample
  echo "sampling capacitance $&cp F and $&cn F out of range"
  let bad = bad + 1
end

* bit steps
* Per side, with Cs the sampling capacitance, Cp the fixed capacitance of a
* top plate, Ci bit i's group and Vr = vrefp - vrefn, setting bit i moves
* the p top plate by Ci Vr/(Cs + Cp) and the n top plate by the opposite,
* while an input step dv moves the differential top plate by -g dv with
* g = Cs/(Cs + Cp). So 256 Ci/Cs = 256 step_i/(2 Vr g), with Vr read at
* the same instant. The dummy takes what the bits leave of 256.
let weights = vector(8)*0
let t_start = 7.5*tk
let weight_error = 0
let bit = 7
while bit >= 0
  foreach name t_edge step0 step1 vr
    let $name = 1e9
  end
  meas tran t_edge when v(dac$&bit)=$&vh rise=1 td=$&t_start
  if t_edge >= 1e9
    echo "bit $&bit has no rising edge"
    let bad = bad + 1
    let t_edge = t_start
  end
* Each step is read 18 ns after its edge, inside the half clock that the
* converter's DAC gets, so incomplete settling shows in the weight.
  let t_before = t_edge - 2n
  let t_after = t_edge + 18n
  meas tran step0 find vd at=$&t_before
  meas tran step1 find vd at=$&t_after
  meas tran vr find vref at=$&t_after
  if step0 >= 1e9 or step1 >= 1e9 or vr >= 1e9
    echo "bit $&bit step not read"
    let bad = bad + 1
    let vr = 1.2
  end
  let weights[bit] = 256*(step1 - step0)/(2*vr*gain)
  let ideal = 2^bit
  if abs(weights[bit] - ideal) > weight_error
    let weight_error = abs(weights[bit] - ideal)
  end
  if weights[bit] < 0.75*ideal or weights[bit] > 1.25*ideal
    echo "bit $&bit weight out of range"
    let bad = bad + 1
  end
  let bit = bit - 1
end
let dummy = 256 - mean(weights)*8
if dummy < -2 or dummy > 4
  echo "dummy weight $&dummy out of range"
  let bad = bad + 1
end

* figures, none when any check failed
if bad > 0
  echo "cdac_weights: $&bad checks failed, no figures printed"
else
  let top_gain = gain
  let weight7 = weights[7]
  let weight6 = weights[6]
  let weight5 = weights[5]
  let weight4 = weights[4]
  let weight3 = weights[3]
  let weight2 = weights[2]
  let weight1 = weights[1]
  let weight0 = weights[0]
  let weight_dummy = dummy
  let csample_pf = csample*1e12
  let csample_top_pf = ctop*1e12
  print top_gain csample_pf csample_top_pf
  print weight7 weight6 weight5 weight4 weight3 weight2 weight1 weight0 weight_dummy
  print weight_error
end
.endc
.end
