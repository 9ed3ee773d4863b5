SAGREL receiver at the line far ends

* supplies
vrx vdd_rx 0 {vdd}
vvss vss 0 0
vhalf half 0 {vdd/2}

* line far ends swapping between 0 and 0.4 V around a 0.2 V common mode
vsp src_p 0 pwl(0 0.4 20n 0.4 20.1n 0 40n 0 40.1n 0.4)
vsn src_n 0 pwl(0 0 20n 0 20.1n 0.4 40n 0.4 40.1n 0)
rfar_p src_p in_p 500
rfar_n src_n in_n 500
cfar_p in_p vss 1p
cfar_n in_n vss 1p

* receiver under test and its load
xrx in_p in_n rxout vdd_rx vss rx
xload load_y rxout vdd_rx vss sg13g2_inv_1
cwire rxout vss 10f

* copy for the DC gain, in_p swept about in_n
vgain vdd_gain 0 {vdd}
vgain_p gain_p 0 0.2
vgain_n gain_n 0 0.2
xgain gain_p gain_n gain_out vdd_gain vss rx
xgain_load gain_y gain_out vdd_gain vss sg13g2_inv_1
cgain_wire gain_out vss 10f

* copy for the input capacitance, in_p held high and stepped by 10 mV
vcap vdd_cap 0 {vdd}
vcap_p cap_p 0 pwl(0 0.4 10n 0.4 10.1n 0.41)
vcap_n cap_n 0 0
xcap cap_p cap_n cap_out vdd_cap vss rx
xcap_load cap_y cap_out vdd_cap vss sg13g2_inv_1
ccap_wire cap_out vss 10f

.control
set num_threads=1
save v(in_p) v(in_n) v(rxout) v(half) i(vrx) i(vcap_p) v(xgain.out)
save v(xrx.fol_p) v(xrx.fol_n)

* run both data edges
tran 10p 60n

* take the quiescent current in both data states
meas tran idle_one avg i(vrx) from=15n to=20n
meas tran idle_zero avg i(vrx) from=35n to=40n
let rx_current_ua = -0.5e6 * (idle_one + idle_zero)
let rx_current_max_ua = -1e6 * min(idle_one, idle_zero)

* measure delay from the input midpoint to rxout at vdd/2
meas tran in_fall when v(in_p)=0.2 fall=1
meas tran out_fall when v(rxout)=v(half) fall=1
meas tran in_rise when v(in_p)=0.2 rise=1
meas tran out_rise when v(rxout)=v(half) rise=1
let delay_fall_ns = 1e9 * (out_fall - in_fall)
let delay_rise_ns = 1e9 * (out_rise - in_rise)
let delay_ns = max(delay_fall_ns, delay_rise_ns)

* split each edge at the crossing of the follower outputs
meas tran fol_fall when v(xrx.fol_p)=v(xrx.fol_n) td=20n cross=1
meas tran fol_rise when v(xrx.fol_p)=v(xrx.fol_n) td=40n cross=1
let follower_fall_ns = 1e9 * (fol_fall - in_fall)
let follower_rise_ns = 1e9 * (fol_rise - in_rise)
let core_fall_ns = 1e9 * (out_fall - fol_fall)
let core_rise_ns = 1e9 * (out_rise - fol_rise)

* integrate the charge of the 10 mV step
meas tran step_charge integ i(vcap_p) from=9.9n to=15n
let cin_ff = -1e15 * step_charge / 0.01

echo "rx bench figures"
print rx_current_ua rx_current_max_ua
print delay_rise_ns delay_fall_ns delay_ns
print follower_rise_ns follower_fall_ns core_rise_ns core_fall_ns
print cin_ff

* sweep for the gain at the balance point
dc vgain_p 0.1 0.3 0.1m
let slope = abs(deriv(v(xgain.out)))
meas dc slope_max max slope
let gain_db = db(slope_max)
print gain_db
.endc
.end
