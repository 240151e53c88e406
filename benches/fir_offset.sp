* kowsar_fir output offset after autozero, and the raw OTA offset
.param vx=0
.include $ROOT/benches/fir_bench.inc

.control
set num_threads=1
save topp topn xfir.outp xfir.outn
* A largest step of 1 ns moved no sample's offset by more than 0.01 mV
* against the default 0.2 ns cap (doc/notes.rst).
tran 0.2n 1.6u 0 1n
let vtop = v(topp) - v(topn)
let vout = v(xfir.outp) - v(xfir.outn)

* transfer of conversion 2's residue into conversion 3, C1/C2 = 1
meas tran res_2 find vtop at=1.46875u
meas tran out_3 find vtop at=1.5823u
let offset_mv = (out_3 - res_2)*1000

* The OTA alone in unity gain, read at the end of conversion 2's autozero.
meas tran raw find vout at=1.45u
let raw_offset_mv = raw*1000
print offset_mv raw_offset_mv
.endc
.end
