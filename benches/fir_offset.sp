* kowsar_fir output offset after autozero, and the raw OTA offset
.param vx=0
.include $ROOT/benches/fir_bench.inc

.control
set num_threads=1
save topp topn xfir.outp xfir.outn
* The largest step is 8 ns, since the clock edges set most timepoints. Against
* a 0.1 ns cap it moved no offset by more than 0.002 mV (4f34422, tt).
tran 0.2n 1.6u 0 8n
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
