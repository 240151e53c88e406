* kowsar_fir impulse response: loop-filter zero against its capacitor ratio
.param vx=-22m
.include $ROOT/benches/fir_bench.inc

.control
set num_threads=1
save topp topn
tran 0.2n 3.11u
let vtop = v(topp) - v(topn)

* residues at k11, before c1_track opens, and top plates after C1 rejoins
meas tran res_zero find vtop at=1.46875u
meas tran top_zero find vtop at=1.60208u
meas tran res_pulse find vtop at=2.96875u
meas tran top_pulse find vtop at=3.10208u
let residue_mv = (res_pulse - res_zero)*1000
print residue_mv
.endc
.end
