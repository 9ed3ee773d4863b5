SAGREL model bench, transistor link on PRBS7 at 200 Mb/s
.include $ROOT/spice/link.spice
.include $ROOT/benches/stim/prbs7_200.sp

* link with recycling enabled
xtx d vdd_tx near_p near_n vdd_drv vdd_tx 0 txcore
xfar near_p near_n far_p far_n rxout vdd_rx 0 far_end

* supplies, one source per pin
vdrv vdd_drv 0 {vdd}
vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd}

* data and clock through 50 ohm
rdata dsrc d 50
rclock csrc clk 50
cclock clk 0 10f

.save v(clk) v(d) v(rxout) v(far_p) v(far_n) v(vdd_tx) i(vdrv) i(vtx) i(vrx)
.tran 10p 684n

.control
set num_threads=1
run

* write the waves for the link measurement
let vdd = v(vdd_tx)
let i_drv = -i(vdrv)
let i_tx = -i(vtx)
let i_rx = -i(vrx)
set wr_singlescale
set wr_vecnames
wrdata prbs7.txt clk d vdd rxout far_p far_n i_drv i_tx i_rx
.endc
.end
