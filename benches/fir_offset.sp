* kowsar_fir output offset after autozero, and the raw OTA offset
.param vx=0 vx_conversions=1 tk=41.6667n
.include $ROOT/benches/fir_bench.inc

* A 1 GHz sine on a spare capacitor from 1.45 to 1.49 us holds the timestep
* near 0.2 ns while the autozero and C1 switches open, where the mismatch
* samples need it. The second source cancels the first after 40 periods.
Vpace pace pace_mid sin(0 1 1G 1.45u)
Vpace_end pace_mid 0 sin(0 -1 1G 1.49u)
Cpace pace 0 1p

.control
set num_threads=1
save topp topn xfir.outp xfir.outn
* The largest step is 8 ns elsewhere, since the clock edges set most timepoints.
* Without the pacer, one ss_cold mismatch draw read 0.490 mV at an 8 ns and at
* a 2 ns cap against 0.426 mV with a 0.1 ns cap, and 0.428 mV with it (4f34422).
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
