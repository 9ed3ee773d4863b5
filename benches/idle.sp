SAGREL level of a line held high through a 20 us idle
.include $ROOT/spice/txcore.spice
.include $ROOT/spice/link.spice

* supplies
vdrv drv 0 {vdd}
vtx tx 0 {vdd}
vrx rx 0 {vdd}

* data low, one rising edge at 10 ns, then held high for 20 us
vdata data 0 pwl(0 0 10n 0 10.1n {vdd})
rdata data d 50

* link with recycling on
* The held line is loaded only by its line and the receiver, so nothing but
* the hold path sets its level through the idle.
xtx d tx near_p near_n drv tx 0 txcore
xfar near_p near_n far_p far_n rxout rx 0 far_end

.control
set num_threads=1
save v(tx) v(far_p) v(far_n) v(xtx.xdrv_p.ref)
* steps of at most 1 ns resolve the edge and keep the idle short to run
tran 1n 20.01u

* preset every figure so that a failed measure is caught
let failed = 0
let missing = -1e30
let vsup = missing
let early = missing
let ref_level = missing
let held = missing
let peak = missing
let lowest = missing
let low_max = missing

meas tran vsup find v(tx) at=5n
* 10 ns after the edge, as the PRBS7 record sees a settled bit
meas tran early find v(far_p) at=20n
* the sampled reference once the sample is released
meas tran ref_level find v(xtx.xdrv_p.ref) at=30n
* the level at the end of the idle, and its extremes from 10 ns after the edge
meas tran held find v(far_p) at=20.01u
meas tran peak max v(far_p) from=20n to=20.01u
meas tran lowest min v(far_p) from=20n to=20.01u
* the other line, held low through the same idle
meas tran low_max max v(far_n) from=20n to=20.01u

foreach name vsup early ref_level held peak lowest low_max
  if $name = missing
    echo "idle: measure $name failed"
    let failed = failed + 1
  end
end

if failed = 0
  let held_mv = 1000*held
  let peak_mv = 1000*peak
  let lowest_mv = 1000*lowest
  let early_mv = 1000*early
  let ref_mv = 1000*ref_level
  let climb_mv = 1000*(held - early)
  let low_mv = 1000*low_max
  echo "held_mv = $&held_mv"
  echo "peak_mv = $&peak_mv"
  echo "lowest_mv = $&lowest_mv"
  echo "early_mv = $&early_mv"
  echo "ref_mv = $&ref_mv"
  echo "climb_mv = $&climb_mv"
  echo "low_mv = $&low_mv"
else
  echo "idle: $&failed measures failed, no figures printed"
end
.endc
.end
