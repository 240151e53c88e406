OTA output-stack operating point, outputs at 0.9 V and split to 1.0 V and 0.8 V

* supplies, the bench cells have their own
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

.include $ROOT/benches/bench_references.inc

* bias, 1 uA
Ibias vbench ibias 1u
xbias vdd 0 ibias pd vbn vbp vcn vcp kowsar_bias

* pd low, refresh low (hold)
xpdinv vbench 0 0 vbench vbench pd sky130_fd_sc_hd__inv_1
xrefinv vbench 0 0 vbench vbench refresh sky130_fd_sc_hd__inv_1

xota vdd 0 inp inn outp outn vbn vbp vcn vcp vrefp vrefn refresh kowsar_ota

* unity-gain feedback, offset by half the split on each side
.param half_split=0
Vsplit_p outp inn dc {half_split}
Vsplit_n inp outn dc {half_split}

* DC state of the CMFB node
* The sense capacitors hold no charge in an operating point, so the node is set
* to what refresh leaves behind: vbn plus the output common-mode error.
Bcmfb xota.cmfb 0 v = v(vbn) + (v(outp) + v(outn))/2 - (v(vrefp) + v(vrefn))/2

.control
set num_threads=1
set numdgt=3
foreach half 0 0.1
  alterparam half_split=$half
  reset
  op
  let outp_v = v(outp)
  let outn_v = v(outn)

  * one device of each group, p and n sides
  let src_i = 23e6*abs(@m.xota.xsrc_p1.msky130_fd_pr__pfet_01v8[id])
  let src_p = v(vdd) - v(xota.fold_p) - abs(@m.xota.xsrc_p1.msky130_fd_pr__pfet_01v8[vdsat])
  let src_n = v(vdd) - v(xota.fold_n) - abs(@m.xota.xsrc_n1.msky130_fd_pr__pfet_01v8[vdsat])
  let casp_i = 1e6*abs(@m.xota.xcasp_p.msky130_fd_pr__pfet_01v8_lvt[id])
  let casp_p = v(xota.fold_p) - v(outp) - abs(@m.xota.xcasp_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let casp_n = v(xota.fold_n) - v(outn) - abs(@m.xota.xcasp_n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let casn_i = 1e6*@m.xota.xcasn_p.msky130_fd_pr__nfet_01v8[id]
  let casn_p = v(outp) - v(xota.sink_p) - @m.xota.xcasn_p.msky130_fd_pr__nfet_01v8[vdsat]
  let casn_n = v(outn) - v(xota.sink_n) - @m.xota.xcasn_n.msky130_fd_pr__nfet_01v8[vdsat]
  let sink_i = 4e6*@m.xota.xsink_p1.msky130_fd_pr__nfet_01v8[id]
  let cm_i = 3e6*@m.xota.xcm_p1.msky130_fd_pr__nfet_01v8[id]
  let sink_p = v(xota.sink_p) - @m.xota.xsink_p1.msky130_fd_pr__nfet_01v8[vdsat]
  let sink_n = v(xota.sink_n) - @m.xota.xsink_n1.msky130_fd_pr__nfet_01v8[vdsat]
  let tail_i = 32e6*@m.xota.xtail1.msky130_fd_pr__nfet_01v8[id]
  let tail_m = v(xota.tail) - @m.xota.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
  let pair_i = 4e6*@m.xota.xin_p1.msky130_fd_pr__nfet_01v8_lvt[id]
  let pair_m = v(xota.fold_n) - v(xota.tail) - @m.xota.xin_p1.msky130_fd_pr__nfet_01v8_lvt[vdsat]

  echo
  echo "outputs at $&outp_v V and $&outn_v V"
  echo "device, current (uA), margin Vds less Vdsat (V) on the p and n sides"
  echo "PMOS source   $&src_i   $&src_p   $&src_n"
  echo "PMOS cascode  $&casp_i   $&casp_p   $&casp_n"
  echo "NMOS cascode  $&casn_i   $&casn_p   $&casn_n"
  echo "NMOS sink     $&sink_i + $&cm_i   $&sink_p   $&sink_n"
  echo "tail          $&tail_i   $&tail_m"
  echo "input pair    $&pair_i   $&pair_m"
  echo "bias: vbn $&v(vbn), vbp $&v(vbp), vcn $&v(vcn), vcp $&v(vcp)"
  compose margins values $&src_p $&src_n $&casp_p $&casp_n $&casn_p $&casn_n $&sink_p $&sink_n $&tail_m $&pair_m
  let margin_min_v = vecmin(margins)
  print margin_min_v
end
.endc
.end
