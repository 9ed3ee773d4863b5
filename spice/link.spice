* SAGREL far end of the link with its test lines
* The two pi lines stand for SoC wiring that the specification defines by
* its capacitance and resistance, so they are ideal elements of the bench.
* Benches place txcore beside this at the top of the deck, because inner
* nets of the extracted core are named only for a core instance there.
.subckt far_end near_p near_n far_p far_n rxout vdd_rx vss

* line p, 1 pF - 500 ohm - 1 pF
cnear_p near_p vss 1p
rline_p near_p far_p 500
cfar_p far_p vss 1p

* line n, 1 pF - 500 ohm - 1 pF
cnear_n near_n vss 1p
rline_n near_n far_n 500
cfar_n far_n vss 1p

* receiver at the far end
xrx far_p far_n rxout vdd_rx vss rx

* rxout load: one standard-cell input and 10 fF of wire
xload load_y rxout vdd_rx vss sg13g2_inv_1
cwire rxout vss 10f
.ends far_end

