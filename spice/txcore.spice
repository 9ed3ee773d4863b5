* SAGREL transmitter core
.subckt txcore d rc_en line_p line_n vdd_drv vdd_tx vss

* pulse generator
xpulse d rc_en window_supply_n window_supply_p dd_b dd_del dd_del_b pass_on pass_off vdd_tx vss pulse_gen

* line drivers
xdrv_p d dd_b dd_del sense_p pass_off window_supply_p line_p vdd_drv vdd_tx vss driver
xdrv_n dd_b d dd_del_b sense_n pass_off window_supply_n line_n vdd_drv vdd_tx vss driver

* swing sensing
xsense_p line_p sense_p vdd_tx vss sense_inv
xsense_n line_n sense_n vdd_tx vss sense_inv

* share switch, two mirrored halves
xpass_a pass_on line_p line_n vss pass_gate
xpass_b pass_on line_n line_p vss pass_gate
.ends txcore
