* kowsar_ota settling through the FIR transfer phase, 200 mV differential step
* The input holds vx through conversion 6, so its bottom plates return to the
* level they sampled and the OTA carries the whole step onto the top plates,
* as in every conversion. The clock runs at half rate, so the transfer lasts
* 167 ns and its end is the settled value.
.param vx=-223m vx_conversions=2 tk=83.3333n
.include $ROOT/benches/fir_bench.inc

* A 1 GHz sine on a spare capacitor from 5.99 us holds the timestep near
* 0.2 ns over the readings, since ngspice takes one largest step for the
* whole run.
Vpace pace 0 sin(0 1 1G 5.99u)
Cpace pace 0 1p

.control
set num_threads=1
save xfir.outp xfir.outn track
tran 0.1n 6.17u 0 4n
* OTA outputs, crossed onto the top plates
let vout = v(xfir.outn) - v(xfir.outp)

* step from xfer rising at conversion 6 to the end of its transfer
meas tran t_xfer when v(track)=0.9 rise=1 from=5.99u to=6.05u
meas tran step_final find vout at=6.160u
meas tran step_start find vout at=5.999u
let band = 0.001*abs(step_final - step_start)
let settle_error = abs(vout - step_final)
meas tran t_settled when settle_error=band cross=last from=6.0u to=6.160u
let settle_ns = (t_settled - t_xfer)*1e9
let step_mv = (step_final - step_start)*1000
print step_mv settle_ns
.endc
.end
