SAGREL charge saving on 1010 at 200 Mb/s
.include $ROOT/spice/txcore.spice
.include $ROOT/spice/link.spice

* supplies, recycling on
vdrv_on drv_on 0 {vdd}
vtx_on tx_on 0 {vdd}
vrx_on rx_on 0 {vdd}

* supplies, recycling off
vdrv_off drv_off 0 {vdd}
vtx_off tx_off 0 {vdd}
vrx_off rx_off 0 {vdd}

* 1010 data, one 50 ohm source for each link
vdata_on data_on 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rdata_on data_on d_on 50
vdata_off data_off 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rdata_off data_off d_off 50

* links, rc_en tied to the logic supply or to ground
xtx_on d_on tx_on near_p_on near_n_on drv_on tx_on 0 txcore
xfar_on near_p_on near_n_on far_p_on far_n_on rxout_on rx_on 0 far_end
xtx_off d_off 0 near_p_off near_n_off drv_off tx_off 0 txcore
xfar_off near_p_off near_n_off far_p_off far_n_off rxout_off rx_off 0 far_end

.control
set num_threads=1
save i(vdrv_on) i(vtx_on) i(vrx_on) i(vdrv_off) i(vtx_off) i(vrx_off) v(tx_on)
+ v(near_p_on) v(near_n_on) v(far_p_on) v(far_n_on) v(far_p_off) v(far_n_off)
+ v(xtx_on.pass_on) v(xtx_on.xdrv_p.up_gate) v(xtx_on.xdrv_n.up_gate)
tran 5p 120n

* preset every figure so that a failed measure is caught
let failed = 0
let missing = -1e30
let q_drv_on = missing
let q_tx_on = missing
let q_rx_on = missing
let q_drv_off = missing
let q_tx_off = missing
let q_rx_off = missing
let overlap = missing
let vsup = missing
let pass_up_rise = missing
let pass_down_rise = missing
let pass_up_fall = missing
let pass_down_fall = missing
let p_high_on = missing
let p_low_on = missing
let n_high_on = missing
let n_low_on = missing
let p_high_off = missing
let p_low_off = missing

* charge over 20 bits after a 4-bit warm-up
meas tran q_drv_on integ i(vdrv_on) from=20n to=120n
meas tran q_tx_on integ i(vtx_on) from=20n to=120n
meas tran q_rx_on integ i(vrx_on) from=20n to=120n
meas tran q_drv_off integ i(vdrv_off) from=20n to=120n
meas tran q_tx_off integ i(vtx_off) from=20n to=120n
meas tran q_rx_off integ i(vrx_off) from=20n to=120n

* break-before-make: pass gate on while a pull-up conducts
let pass_high = v(xtx_on.pass_on) gt 0.3
let up_p_on = (v(xtx_on.xdrv_p.up_gate) - v(near_p_on)) gt 0.3
let up_n_on = (v(xtx_on.xdrv_n.up_gate) - v(near_n_on)) gt 0.3
let overlap_flag = pass_high * ((up_p_on + up_n_on) gt 0.5)
meas tran overlap integ overlap_flag from=20n to=120n

* share windows at the pass gates after the last falling and rising data
* edges
meas tran vsup find v(tx_on) at=1n
let half = vsup/2
meas tran pass_up_fall when v(xtx_on.pass_on)=half rise=1 from=109n
meas tran pass_down_fall when v(xtx_on.pass_on)=half fall=1 from=109n
meas tran pass_up_rise when v(xtx_on.pass_on)=half rise=1 from=114n
meas tran pass_down_rise when v(xtx_on.pass_on)=half fall=1 from=114n

* far-end swing 0.2 ns before the last two bits end
meas tran p_high_on find v(far_p_on) at=119.8n
meas tran p_low_on find v(far_p_on) at=114.8n
meas tran n_high_on find v(far_n_on) at=114.8n
meas tran n_low_on find v(far_n_on) at=119.8n
meas tran p_high_off find v(far_p_off) at=119.8n
meas tran p_low_off find v(far_p_off) at=114.8n

* check that every measure ran
foreach name q_drv_on q_tx_on q_rx_on q_drv_off q_tx_off q_rx_off overlap vsup pass_up_rise pass_down_rise pass_up_fall pass_down_fall p_high_on p_low_on n_high_on n_low_on p_high_off p_low_off
  if $name = missing
    echo "save1010: measure $name failed"
    let failed = failed + 1
  end
end

* report per bit, supply charge is the negative source current
if failed = 0
  let bits = 20
  let q_drv_on_pc = -1e12*q_drv_on/bits
  let q_tx_on_pc = -1e12*q_tx_on/bits
  let q_rx_on_pc = -1e12*q_rx_on/bits
  let q_drv_off_pc = -1e12*q_drv_off/bits
  let q_tx_off_pc = -1e12*q_tx_off/bits
  let q_rx_off_pc = -1e12*q_rx_off/bits
  let q_on_pc = q_drv_on_pc + q_tx_on_pc + q_rx_on_pc
  let q_off_pc = q_drv_off_pc + q_tx_off_pc + q_rx_off_pc
  let saving_pct = 100*(1 - q_on_pc/q_off_pc)
  let overlap_ps = 1e12*overlap/bits
  let overhead_pc = q_tx_on_pc - q_tx_off_pc
  let window_rise_ps = 1e12*(pass_down_rise - pass_up_rise)
  let window_fall_ps = 1e12*(pass_down_fall - pass_up_fall)
  let swing_p = p_high_on - p_low_on
  let swing_n = n_high_on - n_low_on
  let swing_on_mv = 1000*(swing_p*(swing_p le swing_n) + swing_n*(swing_p gt swing_n))
  let swing_off_mv = 1000*(p_high_off - p_low_off)
  echo "q_drv_on_pc = $&q_drv_on_pc"
  echo "q_tx_on_pc = $&q_tx_on_pc"
  echo "q_rx_on_pc = $&q_rx_on_pc"
  echo "q_drv_off_pc = $&q_drv_off_pc"
  echo "q_tx_off_pc = $&q_tx_off_pc"
  echo "q_rx_off_pc = $&q_rx_off_pc"
  echo "q_on_pc = $&q_on_pc"
  echo "q_off_pc = $&q_off_pc"
  echo "saving_pct = $&saving_pct"
  echo "overlap_ps = $&overlap_ps"
  echo "overhead_pc = $&overhead_pc"
  echo "window_rise_ps = $&window_rise_ps"
  echo "window_fall_ps = $&window_fall_ps"
  echo "swing_on_mv = $&swing_on_mv"
  echo "swing_off_mv = $&swing_off_mv"
else
  echo "save1010: $&failed measures failed, no figures printed"
end
.endc
.end
