* SAGREL receiver start-up, both supply orders, data 0 and 1
.include $ROOT/spice/txcore.spice
.include $ROOT/spice/link.spice

* reference level for the measurement
vlevel supply 0 {vdd}

* Order a ramps vdd_rx first while both lines sit low, order b ramps
* vdd_tx and vdd_drv first. The later supply follows 100 ns after.
.param first_on=10n later_on=110n ramp=10n

* case a0: vdd_rx first, data 0
vrx_a0 rx_a0 0 pwl(0 0 {first_on} 0 {first_on+ramp} {vdd})
vtx_a0 tx_a0 0 pwl(0 0 {later_on} 0 {later_on+ramp} {vdd})
vdrv_a0 drv_a0 0 pwl(0 0 {later_on} 0 {later_on+ramp} {vdd})
rdata_a0 d_a0 0 50
xtx_a0 d_a0 tx_a0 np_a0 nn_a0 drv_a0 tx_a0 0 txcore
xfar_a0 np_a0 nn_a0 fp_a0 fn_a0 out_a0 rx_a0 0 far_end

* case a1: vdd_rx first, data 1
vrx_a1 rx_a1 0 pwl(0 0 {first_on} 0 {first_on+ramp} {vdd})
vtx_a1 tx_a1 0 pwl(0 0 {later_on} 0 {later_on+ramp} {vdd})
vdrv_a1 drv_a1 0 pwl(0 0 {later_on} 0 {later_on+ramp} {vdd})
edata_a1 dsrc_a1 0 tx_a1 0 1
rdata_a1 dsrc_a1 d_a1 50
xtx_a1 d_a1 tx_a1 np_a1 nn_a1 drv_a1 tx_a1 0 txcore
xfar_a1 np_a1 nn_a1 fp_a1 fn_a1 out_a1 rx_a1 0 far_end

* case b0: vdd_tx first, data 0
vrx_b0 rx_b0 0 pwl(0 0 {later_on} 0 {later_on+ramp} {vdd})
vtx_b0 tx_b0 0 pwl(0 0 {first_on} 0 {first_on+ramp} {vdd})
vdrv_b0 drv_b0 0 pwl(0 0 {first_on} 0 {first_on+ramp} {vdd})
rdata_b0 d_b0 0 50
xtx_b0 d_b0 tx_b0 np_b0 nn_b0 drv_b0 tx_b0 0 txcore
xfar_b0 np_b0 nn_b0 fp_b0 fn_b0 out_b0 rx_b0 0 far_end

* case b1: vdd_tx first, data 1
vrx_b1 rx_b1 0 pwl(0 0 {later_on} 0 {later_on+ramp} {vdd})
vtx_b1 tx_b1 0 pwl(0 0 {first_on} 0 {first_on+ramp} {vdd})
vdrv_b1 drv_b1 0 pwl(0 0 {first_on} 0 {first_on+ramp} {vdd})
edata_b1 dsrc_b1 0 tx_b1 0 1
rdata_b1 dsrc_b1 d_b1 50
xtx_b1 d_b1 tx_b1 np_b1 nn_b1 drv_b1 tx_b1 0 txcore
xfar_b1 np_b1 nn_b1 fp_b1 fn_b1 out_b1 rx_b1 0 far_end

.save v(supply) v(rx_a0) v(tx_a0) v(out_a0) i(vrx_a0)
+ v(rx_a1) v(tx_a1) v(out_a1) i(vrx_a1)
+ v(rx_b0) v(tx_b0) v(out_b0) i(vrx_b0)
+ v(rx_b1) v(tx_b1) v(out_b1) i(vrx_b1)
.tran 100p 600n

.control
set num_threads=1
run

* write the waves for the post script
let vdd = v(supply)
let irx_a0 = -i(vrx_a0)
let irx_a1 = -i(vrx_a1)
let irx_b0 = -i(vrx_b0)
let irx_b1 = -i(vrx_b1)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vdd rx_a0 tx_a0 out_a0 irx_a0 rx_a1 tx_a1 out_a1 irx_a1
+ rx_b0 tx_b0 out_b0 irx_b0 rx_b1 tx_b1 out_b1 irx_b1
.endc
.end
