* kowsar_comparator input noise estimate from one decision, for the model

* The estimate is taken on a +0.5 mV decision that repeats the one before,
* after -10 mV and -0.5 mV, the same history as the eighth decision of the
* decision bench (cmp_decide.sp), which gave this estimate before within
* 0.002 uV at tt. Four decisions take 175 ns against that bench's 620 ns.
.param tk=41.667n
.param te=0.1n
.param tr=1n

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* inputs, 2.5 pF top-plate stand-ins through 1 kohm, as in the decision bench
vip ip_src 0 pwl(0 0.895 {tk} 0.895 {tk+te} 0.89975 {2*tk} 0.89975 {2*tk+te} 0.90025)
vin in_src 0 pwl(0 0.905 {tk} 0.905 {tk+te} 0.90025 {2*tk} 0.90025 {2*tk+te} 0.89975)
rip ip_src inp 1k
rin in_src inn 1k
cip inp 0 2.5p
cin inn 0 2.5p

* clocks, cmp_clk high in the low half of each cycle
vck ck_n 0 pulse({vdd} 0 {tk/2} {tr} {tr} {tk/2-tr} {tk})
vsck sck_n 0 pulse({vdd} 0 0 {tr} {tr} {tk/2-tr} {tk})
xick ck_n 0 0 vdig vdig cmp_clk sky130_fd_sc_hd__inv_1
xisk sck_n 0 0 vdig vdig sysclk sky130_fd_sc_hd__inv_1

* comparator with its flip-flop, the load dec has in the converter
xdut vdd 0 inp inn cmp_clk dec kowsar_comparator
xreg sysclk dec 0 0 vdig vdig q sky130_fd_sc_hd__dfxtp_1

* step control
* Tight tolerances let the step follow the latch, so the cap is 1 ns. At
* 4f34422 the estimate stayed within 0.6% of a 1 ps step at tt, ss_cold and
* ff_hot, where the decision bench's reltol=1e-4 was 1.6% off at tt.
.options reltol=1e-5 trtol=1

.control
set num_threads=1
* The pair's gm is summed over the [gm] vectors in gm_probes, one for each
* device whose gate is inp. An extraction renumbers the devices and splits
* the pair into fingers, so the model bench finds them in the netlist and sets
* gm_probes at the top of this block. Left unset, no estimate is printed.
save vdd cmp_clk xdut.outp xdut.outn $gm_probes
tran 10p 175n 0 1n
let vh = v(vdd)[0]/2

* noise estimate
* Transient devices are silent, so we integrate the pair's channel noise
* (gamma = 1, kT at 100 C) over the time the outputs take to drop 0.5 V
* together, vn^2 = 4kT/(gm T).
meas tran n_clk when v(cmp_clk)=$&vh rise=4
let out_cm = (v(xdut.outp) + v(xdut.outn))/2
let v_split = v(vdd)[0] - 0.5
meas tran n_split when out_cm=$&v_split fall=1 td=$&n_clk
let gm_pair = 0
foreach probe $gm_probes
  let gm_pair = gm_pair + $probe
end
meas tran gm_int avg gm_pair from=$&n_clk to=$&n_split
let t_int = n_split - n_clk
let noise_estimate_uv = sqrt(4*1.380649e-23*373.15/(gm_int*t_int))*1e6
let integration_ns = t_int*1e9
print integration_ns noise_estimate_uv
.endc
.end
