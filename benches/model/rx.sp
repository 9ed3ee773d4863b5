SAGREL model bench, receiver alone on replayed line ends
.include rx_replay.sp

* far ends of the test lines, 500 ohm and 1 pF from the replayed near ends
rline_p near_p far_p 500
cfar_p far_p 0 1p
rline_n near_n far_n 500
cfar_n far_n 0 1p

* receiver and its load
vrx vdd_rx 0 {vdd}
xrx far_p far_n rxout vdd_rx 0 rx
xload load_y rxout vdd_rx 0 sg13g2_inv_1
cwire rxout 0 10f

.control
set num_threads=1
save v(vdd_rx) v(far_p) v(far_n) v(rxout) i(vrx)
tran 10p 50n

* write the waves for the fit
let vdd = v(vdd_rx)
let i_rx = -i(vrx)
set wr_singlescale
set wr_vecnames
wrdata rx.txt vdd far_p far_n rxout i_rx
.endc
.end
