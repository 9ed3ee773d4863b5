SAGREL model bench, driver core with its lines, isolated edges
.include $ROOT/spice/link.spice

* supplies, recycling on
vdrv_on drv_on 0 {vdd}
vtx_on tx_on 0 {vdd}
vrx_on rx_on 0 {vdd}

* supplies, recycling off
vdrv_off drv_off 0 {vdd}
vtx_off tx_off 0 {vdd}
vrx_off rx_off 0 {vdd}

* edges 20 ns apart through 50 ohm, the first from the operating point
vdata data 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd})
rdata_on data d_on 50
rdata_off data d_off 50

* links, rc_en tied to the logic supply or to ground
xtx_on d_on tx_on near_p_on near_n_on drv_on tx_on 0 txcore
xfar_on near_p_on near_n_on far_p_on far_n_on rxout_on rx_on 0 far_end
xtx_off d_off 0 near_p_off near_n_off drv_off tx_off 0 txcore
xfar_off near_p_off near_n_off far_p_off far_n_off rxout_off rx_off 0 far_end

.control
set num_threads=1
save v(d_on) v(tx_on) v(near_p_on) v(near_n_on) v(far_p_on) v(far_n_on)
+ v(near_p_off) v(near_n_off) v(far_p_off) v(far_n_off)
+ i(vdrv_on) i(vtx_on) i(vdrv_off) i(vtx_off)
tran 10p 65n

* write the waves for the fit
let d = v(d_on)
let vdd = v(tx_on)
let i_drv_on = -i(vdrv_on)
let i_tx_on = -i(vtx_on)
let i_drv_off = -i(vdrv_off)
let i_tx_off = -i(vtx_off)
set wr_singlescale
set wr_vecnames
wrdata driver.txt d vdd near_p_on near_n_on far_p_on far_n_on near_p_off near_n_off far_p_off far_n_off
+ i_drv_on i_tx_on i_drv_off i_tx_off
.endc
.end
