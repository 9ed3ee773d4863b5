SAGREL model bench, transistor links on 1010 at 200 Mb/s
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

.save i(vdrv_on) i(vtx_on) i(vrx_on) i(vdrv_off) i(vtx_off) i(vrx_off)
.tran 5p 120n

.control
set num_threads=1
run

* write the supply currents of both links and their pull-up supplies
let i_on = -(i(vdrv_on) + i(vtx_on) + i(vrx_on))
let i_off = -(i(vdrv_off) + i(vtx_off) + i(vrx_off))
let i_drv_on = -i(vdrv_on)
let i_drv_off = -i(vdrv_off)
set wr_singlescale
set wr_vecnames
wrdata save1010.txt i_on i_off i_drv_on i_drv_off
.endc
.end
