* kowsar_fir impulse bench: the two conversions after the clear, at a coarse step

* Nothing is read before conversion 2, so conversions 0 and 1 run at a 4 ns
* largest step, and model_impulse.sp goes on from the node voltages at the
* start of conversion 2. They are written with write to an ASCII raw file,
* not with wrnodev, because wrnodev keeps six digits and drops every node
* whose name holds a #, such as the kit buffers' a_27_47# and Magic's
* unlabelled nets.
.param vx=0 vx_conversions=1 tk=41.6667n
.include $ROOT/benches/fir_bench.inc
.csparam tconv={tconv}
.tran 0.2n {2*tconv} {2*tconv-2n} 4n

* The run is a .tran line rather than a tran command, which would take its
* times through $& at six digits and stop 0.8 ps short of conversion 2.
.control
set num_threads=1
set filetype=ascii
save all
run

* A run cut short writes nothing, so that the impulse deck cannot start from
* it. The check makes no vector, because write would add it to the raw file.
if time[length(time) - 1] < 2*tconv - 1p
  echo "model_settle: the run stopped short of conversion 2"
else
  write settled.raw
end
.endc
.end
