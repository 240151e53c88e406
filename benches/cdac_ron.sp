* kowsar_cdac input path resistance while tracking
.include $ROOT/cells/kowsar_cdac.spice

* supplies and references
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vrp vrp_src 0 1.5
vrn vrn_src 0 0.3
rrp vrp_src vrefp 20
rrn vrn_src vrefn 20
crp vrefp 0 10n
crn vrefn 0 10n

* track held high, trial bits cleared
vtrk trk_n 0 0
vdac dac_n 0 {vdd}
xit trk_n 0 0 vdig vdig track sky130_fd_sc_hd__inv_1
xid dac_n 0 0 vdig vdig dac sky130_fd_sc_hd__inv_1

* inputs driven directly, top plates held at 0.9 V through ammeters
* Each side's path resistance is Re(Y)/Im(Y)^2 of the admittance from its
* input pin to its top plate. For parallel RC branches this is the Elmore
* average sum(Ck^2 Rk)/C^2, and pin junction capacitance drops out.
* 0.8 V and 0.85 V are added because the peak sits there at ss_cold.
vip vinp 0 dc 0.9 ac 1
vin vinn 0 dc 0.9 ac 1
vtop vtop 0 0.9
vtp vtop topp 0
vtn vtop topn 0

xdut vdd 0 vinp vinn vrefp vrefn topp topn track dac dac dac dac dac dac dac dac kowsar_cdac

.control
set num_threads=1
let worst = 0
let count = 0
foreach level 0.3 0.72 0.8 0.85 0.9 1.08 1.5
  alter vip dc = $level
  alter vin dc = $level
  ac lin 1 1e6 1e6
  let yp = i(vtp)
  let yn = i(vtn)
  let rp = abs(real(yp))/imag(yp)^2
  let rn = abs(real(yn))/imag(yn)^2
  let cp = abs(imag(yp))/(2*pi*1e6)
  echo "vin $level V: ron_p $&rp ohm, ron_n $&rn ohm, c $&cp F"
  set run = $curplot
  setplot const
  let worst = max(worst, max({$run}.rp, {$run}.rn))
  let count = count + 1
end
let ron_ohm = worst
let levels = count
print levels ron_ohm
.endc
.end
