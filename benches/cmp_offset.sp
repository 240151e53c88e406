* kowsar_comparator input offset from slow differential ramps

* 24 MHz clock, inputs at the top plates' common mode
.param tk=41.667n
.param tr=1n
.param vcm=0.9

* ramp timing
* Each sweep holds two decisions at the bottom, ramps up, holds two at the top
* and ramps back down. The coarse sweep ramps over 60 decisions in 0.5 mV steps
* and the fine one over 30 in 0.05 mV steps.
.param ncoarse=60
.param nfine=30
.param t0={2*tk}
.param coarse_up={t0 + ncoarse*tk}
.param coarse_top={coarse_up + 2*tk}
.param coarse_down={coarse_top + ncoarse*tk}
.param coarse_end={coarse_down + 2*tk}
.param fine_up={t0 + nfine*tk}
.param fine_top={fine_up + 2*tk}
.param fine_down={fine_top + nfine*tk}
.param fine_end={fine_down + 2*tk}
.csparam tk={tk} t0={t0} coarse_top={coarse_top} coarse_end={coarse_end}
.csparam fine_top={fine_top} fine_end={fine_end}

* sweeps made, 2 for coarse and fine, which a later .param line may set to 1
.param sweeps=2
.csparam sweeps={sweeps}

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* inputs
* Each sweep shape runs from -1 to 1 V. vcenter and the two spans scale them
* into the differential input so that the fine sweep needs only an alter, not
* a reset.
vcoarse coarse 0 pwl(0 -1 {t0} -1 {coarse_up} 1 {coarse_top} 1 {coarse_down} -1 {coarse_end} -1)
vfine fine 0 pwl(0 -1 {t0} -1 {fine_up} 1 {fine_top} 1 {fine_down} -1 {fine_end} -1)
vcenter center 0 0
vcoarse_span coarse_span 0 15m
vfine_span fine_span 0 0

* 2.5 pF top-plate stand-ins through 1 kohm, as in the decision bench
bip ip_src 0 v = {vcm} + (v(center) + v(coarse_span)*v(coarse) + v(fine_span)*v(fine))/2
bin in_src 0 v = {vcm} - (v(center) + v(coarse_span)*v(coarse) + v(fine_span)*v(fine))/2
rip ip_src inp 1k
rin in_src inn 1k
cip inp 0 2.5p
cin inn 0 2.5p

* clock
* cmp_clk is high in the low half of every cycle, as in the converter.
vck ck_n 0 pulse({vdd} 0 {tk/2} {tr} {tr} {tk/2-tr} {tk})
xick ck_n 0 0 vdig vdig cmp_clk sky130_fd_sc_hd__inv_1

* comparator
* dec is left unloaded because its load moves the decision time, not the threshold.
xdut vdd 0 inp inn cmp_clk dec kowsar_comparator

.control
set num_threads=1
save vdd inp inn dec

* sweeps
* The coarse sweep takes 0.5 mV a decision over +/-15 mV. The fine sweep takes
* 0.05 mV a decision over +/-0.75 mV around the coarse threshold, which lies
* within 0.25 mV of the true one. Results pass between sweeps in variables,
* because each tran opens its own plot.
* The fine sweep limits the step to 0.1 ns. At 0.5 ns its threshold moved by
* one 0.05 mV step against 0.1 and 0.05 ns, which agreed.
* The coarse sweep runs at 0.5 ns. At 1 ns the extracted comparator's
* decisions near its threshold toggled, and a fine sweep centred off the
* threshold read it up to 1.3 mV away (doc/notes.rst).
set coarse_spans = ( 15e-3 0 )
set fine_spans = ( 0 0.75e-3 )
set tops = ( "$&coarse_top" "$&fine_top" )
set ends = ( "$&coarse_end" "$&fine_end" )
set steps = ( 0.5n 0.1n )
set center = 0
set passed = 0
foreach sweep 1 2
  if $sweep le sweeps
    alter vcenter dc = $center
    alter vcoarse_span dc = $coarse_spans[$sweep]
    alter vfine_span dc = $fine_spans[$sweep]
    set ramp_top = $tops[$sweep]
    set stop_time = $ends[$sweep]
    tran $steps[$sweep] $stop_time
    let vh = v(vdd)[0]/2
    let vdiff = v(inp) - v(inn)

    * decision count
    * dec must be low at the start of the up ramp, high at the start of the down
    * ramp and low again at the end, and it must change exactly once on each ramp.
    let level = v(dec) gt vh
    let last = length(level) - 1
    let before = last - 1
    let change = abs(level[1,$&last] - level[0,$&before])
    let t = time[1,$&last]
    let up_changes = mean(change*(t gt t0)*(t lt $ramp_top))*last
    let down_changes = mean(change*(t gt $ramp_top))*last
    let dec_t0 = 99
    let dec_top = -99
    meas tran dec_t0 find v(dec) at=$&t0
    meas tran dec_top find v(dec) at=$ramp_top
    let dec_end = v(dec)[$&last]
    let levels_ok = (dec_t0 lt vh) and (dec_top gt vh) and (dec_end lt vh)
    let changes_ok = (abs(up_changes - 1) lt 0.5) and (abs(down_changes - 1) lt 0.5)

    * thresholds
    * The decision that moved dec was taken at the last cmp_clk rise before it,
    * and the previous decision held. We take the mean input of those two,
    * read as the clock starts to rise, before the latch kicks the inputs.
    let t_up = -1
    let t_down = -1
    meas tran t_up when v(dec)=$&vh rise=1 td=$&t0
    meas tran t_down when v(dec)=$&vh fall=1 td=$ramp_top
    let found = (t_up gt t0) and (t_down gt $ramp_top)
    * Reads stay inside the run when dec never moved, and found fails the sweep.
    let t_up = max(t_up, t0 + tk)
    let t_down = max(t_down, $ramp_top + tk)
    let t_hit = tk/2 + floor((t_up - tk/2)/tk)*tk
    let t_miss = t_hit - tk
    meas tran vd_hit find vdiff at=$&t_hit
    meas tran vd_miss find vdiff at=$&t_miss
    let up_mv = (vd_hit + vd_miss)*500
    let t_hit = tk/2 + floor((t_down - tk/2)/tk)*tk
    let t_miss = t_hit - tk
    meas tran vd_hit find vdiff at=$&t_hit
    meas tran vd_miss find vdiff at=$&t_miss
    let down_mv = (vd_hit + vd_miss)*500
    echo "sweep $sweep: dec rose at $&up_mv mV and fell at $&down_mv mV, changing $&up_changes and $&down_changes times"

    * next sweep
    * ngspice takes an if whose expression fails to evaluate as false, so we
    * count the sweeps that passed rather than those that failed.
    let next_center = (up_mv + down_mv)/2000
    let hysteresis_mv = up_mv - down_mv
    if levels_ok and changes_ok and found
      let next_passed = $passed + 1
      set passed = "$&next_passed"
    else
      echo "cmp_offset: dec did not change exactly once on each ramp"
    end
    set center = "$&next_center"
    set hysteresis = "$&hysteresis_mv"
    destroy
  end
end

* offset
* Positive offset_mv means inp must sit above inn for dec to rise. Averaging
* the two ramps cancels the lag of the ramp and any hysteresis of the latch.
if $passed eq sweeps
  let offset_mv = $center*1000
  let hysteresis_mv = $hysteresis
  print offset_mv hysteresis_mv
else
  echo "cmp_offset: no offset, $passed of $&sweeps sweeps passed"
end
.endc
.end
