* kowsar_comparator decisions at 1 mV and 0.5 mV, kickback and idle current

.param tk=41.667n
.param te=0.1n
.param tr=1n
.param up1=0.9005 dn1=0.8995 up05=0.90025 dn05=0.89975

* supplies
vdd vdd 0 {vdd}
vddk vddk 0 {vdd}
vdig vdig 0 {vdd}

* decision inputs
* 2.5 pF top-plate stand-ins preset through 1 kohm, stepped on rising clock
* edges: -10 mV to set the latch, then +1, -1, -1, +1, +1, -0.5, +0.5, +0.5,
* -0.5, -0.5, +0.5 mV. Repeats catch memory in the latch, changes time dec.
vip ip_src 0 pwl(0 0.895 {tk} 0.895 {tk+te} {up1} {2*tk} {up1} {2*tk+te} {dn1}
+ {4*tk} {dn1} {4*tk+te} {up1} {6*tk} {up1} {6*tk+te} {dn05} {7*tk} {dn05}
+ {7*tk+te} {up05} {9*tk} {up05} {9*tk+te} {dn05} {11*tk} {dn05}
+ {11*tk+te} {up05})
vin in_src 0 pwl(0 0.905 {tk} 0.905 {tk+te} {dn1} {2*tk} {dn1} {2*tk+te} {up1}
+ {4*tk} {up1} {4*tk+te} {dn1} {6*tk} {dn1} {6*tk+te} {up05} {7*tk} {up05}
+ {7*tk+te} {dn05} {9*tk} {dn05} {9*tk+te} {up05} {11*tk} {up05}
+ {11*tk+te} {dn05})
rip ip_src inp 1k
rin in_src inn 1k
cip inp 0 2.5p
cin inn 0 2.5p

* kickback inputs
* Near-floating plates, 1 Mohm to a 2 mV difference, show the full kick.
vkp kp_src 0 0.901
vkn kn_src 0 0.899
rkp kp_src kinp 1meg
rkn kn_src kinn 1meg
ckp kinp 0 2.5p
ckn kinn 0 2.5p

* clocks
* cmp_clk is high in the low half of twelve cycles, then stays low as in k10 to k1.
vck ck_n 0 pulse({vdd} 0 {tk/2} {tr} {tr} {tk/2-tr} {tk} 12)
vsck sck_n 0 pulse({vdd} 0 0 {tr} {tr} {tk/2-tr} {tk})
xick ck_n 0 0 vdig vdig cmp_clk sky130_fd_sc_hd__inv_1
xikk ck_n 0 0 vdig vdig kick_clk sky130_fd_sc_hd__inv_1
xisk sck_n 0 0 vdig vdig sysclk sky130_fd_sc_hd__inv_1

* comparators and their flip-flops
xdut vdd 0 inp inn cmp_clk dec kowsar_comparator
xreg sysclk dec 0 0 vdig vdig q sky130_fd_sc_hd__dfxtp_1
* route from dec to the controller, the estimate of kowsar_adc
cdec_route dec 0 10f
xkick vddk 0 kinp kinn kick_clk kdec kowsar_comparator
xkreg sysclk kdec 0 0 vdig vdig kq sky130_fd_sc_hd__dfxtp_1

* step control
* Tight tolerances let the step follow the latch, so the cap is 1 ns. At
* 4f34422 every decision time stayed within 0.002 ns of a 5 ps step at default
* tolerances at tt, ss_cold and ff_hot, and within 0.004 ns at ss_cold with the
* comparator on 1.45 V (7.32 ns). A 0.05 ns cap alone was 0.015 ns off.
.options reltol=1e-5 trtol=1

.control
set num_threads=1
save vdd cmp_clk sysclk dec q inp inn kinp kinn kick_clk i(vdd)
tran 10p 620n 0 1n
let vh = v(vdd)[0]/2
let tk = 41.667e-9
let vd = v(kinp) - v(kinn)
let vc = (v(kinp) + v(kinn))/2

* decisions
* dec must cross once when it changes and never when it holds, and the
* flip-flop must hold the right value after the next rising edge.
let expect = vector(12)*0
let expect[1] = 1
let expect[4] = 1
let expect[5] = 1
let expect[7] = 1
let expect[8] = 1
let expect[11] = 1
let decide = vector(12)*0
let wrong = 0
let glitches = 0
let n = 1
while n < 12
  let count = n + 1
  meas tran t_clk when v(cmp_clk)=$&vh rise=$&count
  let t_end = t_clk + tk/2 - 1e-9
  let t_from = t_clk
  if expect[n] ne expect[n-1]
    let t_dec = 1
    meas tran t_dec when v(dec)=$&vh cross=1 td=$&t_clk
    let decide[n] = t_dec - t_clk
    if decide[n] > tk/2 - 1e-9
      let wrong = wrong + 1
    end
    let t_from = t_dec + 0.3e-9
  end
  meas tran dec_min min v(dec) from=$&t_from to=$&t_end
  meas tran dec_max max v(dec) from=$&t_from to=$&t_end
  if expect[n] > 0.5
    if dec_min < vh
      let glitches = glitches + 1
    end
  else
    if dec_max > vh
      let glitches = glitches + 1
    end
  end
  let t_q = (n + 1)*tk + 5e-9
  meas tran q_level find v(q) at=$&t_q
  if (q_level > vh) ne (expect[n] > 0.5)
    let wrong = wrong + 1
  end
  let n = n + 1
end

* kickback over the fifth decision
meas tran k_rise when v(kick_clk)=$&vh rise=5
meas tran k_fall when v(kick_clk)=$&vh fall=5
let k_next = k_rise + tk
meas tran vd0 find vd at=$&k_rise
meas tran vd_max max vd from=$&k_rise to=$&k_fall
meas tran vd_min min vd from=$&k_rise to=$&k_fall
meas tran vd_next find vd at=$&k_next
meas tran vc0 find vc at=$&k_rise
meas tran vc_max max vc from=$&k_rise to=$&k_fall
meas tran vc_min min vc from=$&k_rise to=$&k_fall

* The comparator's noise estimate for the model is made by cmp_noise.sp.

* idle, from one cycle after the last reset
let t_idle = 13*tk
let t_idle_end = 14.5*tk
meas tran i_idle avg i(vdd) from=$&t_idle to=$&t_idle_end

let decide_ns = vecmax(decide)*1e9
let wrong_decisions = wrong
let dec_glitches = glitches
let kickback_mv = max(abs(vd_max - vd0), abs(vd_min - vd0))*1000
let kick_cm_mv = max(abs(vc_max - vc0), abs(vc_min - vc0))*1000
let kick_residual_uv = abs(vd_next - vd0)*1e6
let idle_ua = abs(i_idle)*1e6

print decide_ns wrong_decisions dec_glitches kickback_mv kick_cm_mv kick_residual_uv idle_ua
.endc
.end
