SAGREL transmitter core, near-end swing into the pi lines

* supplies
vdrv drv 0 {vdd}
vtx tx 0 {vdd}

* data 0 1, then 16 measured bits, through 50 ohm with 100 ps edges
vdata data 0 pwl(0 0 7n 0 7.1n {vdd} 17n {vdd} 17.1n 0 22n 0 22.1n {vdd}
+ 32n {vdd} 32.1n 0 42n 0 42.1n {vdd} 57n {vdd} 57.1n 0 72n 0 72.1n {vdd}
+ 77n {vdd} 77.1n 0 82n 0 82.1n {vdd} 87n {vdd} 87.1n 0)
rdata data d 50

* core with recycling on
xcore d tx near_p near_n drv tx 0 txcore

* line p, 1 pF - 500 ohm - 1 pF
cnear_p near_p 0 1p
rline_p near_p far_p 500
cfar_p far_p 0 1p

* line n, 1 pF - 500 ohm - 1 pF
cnear_n near_n 0 1p
rline_n near_n far_n 500
cfar_n far_n 0 1p

.control
set num_threads=1
save v(near_p) v(near_n) v(tx)
tran 10p 92n

* sample the line that each bit drives 0.2 ns before the bit ends
set bits = ( 1 0 1 1 0 0 1 1 1 0 0 0 1 0 1 0 )
let missing = -1e30
let failed = 0
let swing_min = 1e30
let swing_max = -1e30
let k = 2
foreach bit $bits
  let at = (6.8 + 5*k)*1e-9
  let high_p = missing
  let high_n = missing
  meas tran high_p find v(near_p) at=$&at
  meas tran high_n find v(near_n) at=$&at
  if high_p = missing
    let failed = failed + 1
  end
  if high_n = missing
    let failed = failed + 1
  end
  if $bit = 1
    let swing = high_p - high_n
  else
    let swing = high_n - high_p
  end
  if swing < swing_min
    let swing_min = swing
  end
  if swing > swing_max
    let swing_max = swing
  end
  let k = k + 1
end

if failed = 0
  let swing_min_mv = 1000*swing_min
  let swing_max_mv = 1000*swing_max
  echo "swing_min_mv = $&swing_min_mv"
  echo "swing_max_mv = $&swing_max_mv"
else
  echo "txcore_swing: $&failed measures failed, no figures printed"
end
.endc
.end
