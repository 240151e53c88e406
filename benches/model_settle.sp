* kowsar_fir impulse bench for the model: the two conversions after the clear, at a coarse step

* Nothing is read before conversion 2, so conversions 0 and 1 run at a 1 ns
* largest step, and model_impulse.sp goes on from the node voltages at the
* start of conversion 2. They are written with write to an ASCII raw file,
* not with wrnodev, because wrnodev keeps six digits and drops every node
* whose name holds a #, such as the kit buffers' a_27_47# and Magic's
* unlabelled nets.
.param vx=0
.include $ROOT/benches/fir_bench.inc
.csparam tconv={tconv}

.control
set num_threads=1
set filetype=ascii
save all
let t_handover = 2*tconv
let t_written = t_handover - 2n
tran 0.2n $&t_handover $&t_written 1n
write settled.raw
.endc
.end
