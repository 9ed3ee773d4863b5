SAGREL swing loop ripple after a real cut-off
.include $ROOT/spice/txcore.spice
.include $ROOT/spice/link.spice

* supplies
vdrv drv 0 {vdd}
vtx tx 0 {vdd}
vrx rx 0 {vdd}

* data low, one rising edge at 10 ns, then held high
vdata data 0 pwl(0 0 10n 0 10.1n {vdd})
rdata data d 50

* link with recycling on
xtx d tx near_p near_n drv tx 0 txcore
xfar near_p near_n far_p far_n rxout rx 0 far_end

* Load the held line with about 1 uA, so that the loop has to top it up.
* Without it the line keeps its charge after cut-off and a silent loop
* reads almost no ripple.
xhold far_p 0 0 rhigh w=0.5u l=135u m=1 b=0

.control
set num_threads=1
save v(tx) v(far_p) v(near_p) v(xtx.xdrv_p.up_gate) v(xtx.sense_p)
tran 10p 350n

* preset every figure so that a failed measure is caught
let failed = 0
let missing = -1e30
let vsup = missing
let cut = missing
let far_max = missing
let far_min = missing
let late_max = missing
let late_min = missing
let far_end = missing

* first cut-off, the pull-up gate falling
meas tran vsup find v(tx) at=5n
let half = vsup/2
meas tran cut when v(xtx.xdrv_p.up_gate)=half fall=1 from=10n
let start = cut + 2n

* far-end ripple from 2 ns after the cut-off to the end
meas tran far_max max v(far_p) from=$&start to=350n
meas tran far_min min v(far_p) from=$&start to=350n
meas tran far_end find v(far_p) at=349n

* ripple over the last 100 ns, once the first droop is over
meas tran late_max max v(far_p) from=250n to=350n
meas tran late_min min v(far_p) from=250n to=350n

* check that every measure ran
foreach name vsup cut far_max far_min far_end late_max late_min
  if $name = missing
    echo "loop: measure $name failed"
    let failed = failed + 1
  end
end

* count top-ups as rising crossings of the pull-up gate
let gate_high = v(xtx.xdrv_p.up_gate) gt half
let points = length(gate_high)
let after = time gt start
let rising = (gate_high[1,points-1] - gate_high[0,points-2]) gt 0.5
let topups = mean(rising*after[1,points-1])*(points - 1)

if failed = 0
  let ripple_mv = 1000*(far_max - far_min)
  let ripple_late_mv = 1000*(late_max - late_min)
  let level_mv = 1000*far_end
  let cut_ns = 1e9*cut
  echo "ripple_mv = $&ripple_mv"
  echo "ripple_late_mv = $&ripple_late_mv"
  echo "topups = $&topups"
  echo "level_mv = $&level_mv"
  echo "cut_ns = $&cut_ns"
else
  echo "loop: $&failed measures failed, no figures printed"
end
.endc
.end
