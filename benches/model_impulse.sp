* kowsar_fir impulse: loop-filter zero and offset from conversion 2 on

* This deck goes on from the node voltages that model_settle.sp left at the
* start of conversion 2, so its time 0 is that instant. Every source of the
* FIR bench repeats each conversion except the clear, which is held low here.
* The readings run at a 0.2 ns step.
*
* The bench's input stays at 0.9 V (vx = 0). The impulse is a current of
* vpulse/2 over 1 kohm into each input node, which behind the bench's own
* 1 kohm is the same source as a vpulse/2 step of Vsigp and Vsign. The pulse
* falls in conversion 4 instead of the bench's 5, so the run ends 0.5 us
* sooner. The zero pair stays in conversions 2 and 3: taken from 1 and 2,
* before the loop has settled from the clear, the zero moved by 0.003 at tt.
.param vx=0
.param vpulse=-22m
.include $ROOT/benches/fir_bench.inc
.include settled.ic

.param ipulse={vpulse/2/1k}
Ipulsep 0 vinp pwl(0 0 {tconv+6*tk} 0 {tconv+6*tk+tr} {ipulse}
+ {2*tconv+6*tk} {ipulse} {2*tconv+6*tk+tr} 0)
Ipulsen 0 vinn pwl(0 0 {tconv+6*tk} 0 {tconv+6*tk+tr} {-ipulse}
+ {2*tconv+6*tk} {-ipulse} {2*tconv+6*tk+tr} 0)

.control
set num_threads=1
save topp topn
alter @vclear[pulse] = [ 0 0 0 1n 1n 1n 1 ]
tran 0.2n 1.61u uic
let vtop = v(topp) - v(topn)

* residues at k11, before c1_track opens, and top plates after C1 rejoins
meas tran res_zero find vtop at=0.46875u
meas tran top_zero find vtop at=0.60208u
meas tran res_pulse find vtop at=1.46875u
meas tran top_pulse find vtop at=1.60208u
let residue_mv = (res_pulse - res_zero)*1000
print residue_mv
.endc
.end
