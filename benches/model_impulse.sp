* kowsar_fir impulse: loop-filter zero and offset from conversion 2 on

* This deck goes on from the node voltages that model_settle.sp left at the
* start of conversion 2, so its time 0 is that instant. Every source of the
* FIR bench repeats each conversion except the clear, which is held low here.
*
* The bench's input stays at 0.9 V (vx = 0). The impulse is a current of
* vpulse/2 over 1 kohm into each input node, which behind the bench's own
* 1 kohm is the same source as a vpulse/2 step of Vsigp and Vsign. The pulse
* falls in conversion 4 instead of the bench's 5, so the run ends 0.5 us
* sooner. The zero pair stays in conversions 2 and 3: taken from 1 and 2,
* before the loop has settled from the clear, the zero moved by 0.003 at tt.
.param vx=0 vx_conversions=1 tk=41.6667n
.param vpulse=-22m
.include $ROOT/benches/fir_bench.inc
.include settled.ic

.param ipulse={vpulse/2/1k}
Ipulsep 0 vinp pwl(0 0 {tconv+6*tk} 0 {tconv+6*tk+tr} {ipulse}
+ {2*tconv+6*tk} {ipulse} {2*tconv+6*tk+tr} 0)
Ipulsen 0 vinn pwl(0 0 {tconv+6*tk} 0 {tconv+6*tk+tr} {-ipulse}
+ {2*tconv+6*tk} {-ipulse} {2*tconv+6*tk+tr} 0)

* Step pacing. The run takes a 1 ns largest step, and these two sources hold
* it near 25 ps from k2 to 0.3 tk after it in conversions 3 and 5, where the
* top-plate switches open under the bottom plates' swing and set the charge
* that top_zero and top_pulse read. Their truncation error sets the step, and
* they connect to nothing else. At 4 ns the transfer into conversion 5 moved
* the zero by 0.0011 (d4358b1, ss_cold at 0 C).
.param tpace={2*tk-1n} wpace={0.3*tk+1n} fpace=5g
Vwindow window 0 pwl(0 0 {tconv+tpace-0.5n} 0 {tconv+tpace} 1 {tconv+tpace+wpace} 1
+ {tconv+tpace+wpace+0.5n} 0 {3*tconv+tpace-0.5n} 0 {3*tconv+tpace} 1
+ {3*tconv+tpace+wpace} 1 {3*tconv+tpace+wpace+0.5n} 0)
Bpaces pace_sin 0 v = v(window)*sin({6.283185307*fpace}*time)
Bpacec pace_cos 0 v = v(window)*cos({6.283185307*fpace}*time)
Cpaces pace_sin 0 1n
Cpacec pace_cos 0 1n

.control
set num_threads=1
save topp topn
alter @vclear[pulse] = [ 0 0 0 1n 1n 1n 1 ]
tran 0.2n 1.624u 0 1n uic
let vtop = v(topp) - v(topn)

* Residues at k11, before c1_track opens, and top plates just before k3. The
* top plates ring from k2 to about 2.8 tk, and a reading at 2.95 tk falls
* where they are flat between the coarse steps.
meas tran res_zero find vtop at=0.46875u
meas tran top_zero find vtop at=0.62292u
meas tran res_pulse find vtop at=1.46875u
meas tran top_pulse find vtop at=1.62292u
let residue_mv = (res_pulse - res_zero)*1000
print residue_mv
.endc
.end
