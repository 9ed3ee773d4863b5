SAGREL receiver offset at the line common mode

* supplies
vrx vdd_rx 0 {vdd}
vvss vss 0 0
vhalf half 0 {vdd/2}

* in_n held at the common mode, in_p swept about it
vsp src_p 0 0.2
vsn src_n 0 0.2
rfar_p src_p in_p 500
rfar_n src_n in_n 500
cfar_p in_p vss 1p
cfar_n in_n vss 1p

* receiver under test and its load
xrx in_p in_n rxout vdd_rx vss rx
xload load_y rxout vdd_rx vss sg13g2_inv_1
cwire rxout vss 10f

.control
set num_threads=1
save v(in_p) v(in_n) v(rxout) v(half)

* sweep 60 mV about the common mode in 50 uV steps
dc vsp 0.17 0.23 50u

* find where rxout crosses vdd/2
meas dc trip when v(rxout)=v(half) cross=1
let offset_mv = 1e3 * (trip - 0.2)
echo "offset figures"
print offset_mv
.endc
.end
