* kowsar_ota settling through the FIR transfer phase, 200 mV differential step
.param vx=-223m
.include $ROOT/benches/fir_bench.inc

* A 1 GHz sine on a spare capacitor from 2.99 us holds the timestep near
* 0.2 ns over the readings, since ngspice takes one largest step for the
* whole run.
Vpace pace 0 sin(0 1 1G 2.99u)
Cpace pace 0 1p

.control
set num_threads=1
save xfir.outp xfir.outn track
* The six conversions ahead of the step need no fine step, so the largest
* step is 4 ns. settle_ns read 39.962 ns against 39.944 ns with a 0.05 ns cap
* (4f34422, tt, 0 C).
tran 0.1n 3.1u 0 4n
* OTA outputs, crossed onto the top plates
let vout = v(xfir.outn) - v(xfir.outp)

* step from xfer rising at conversion 6 to the end of its transfer
meas tran t_xfer when v(track)=0.9 rise=1 from=2.99u to=3.05u
meas tran step_final find vout at=3.0830u
meas tran step_start find vout at=2.9990u
let band = 0.001*abs(step_final - step_start)
let settle_error = abs(vout - step_final)
meas tran t_settled when settle_error=band cross=last from=3.0u to=3.0830u
let settle_ns = (t_settled - t_xfer)*1e9
let step_mv = (step_final - step_start)*1000
print step_mv settle_ns
.endc
.end
