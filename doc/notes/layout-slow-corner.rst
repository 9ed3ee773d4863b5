Extracted core too slow at the slow corner
==========================================

With the core extracted, the link still reads every bit at typical, but at
the slow corner it does not. ``signoff sim signoff/sagrel.toml prbs7 --corner
slow`` stops in the measurement with 36 transitions reaching rxout a bit
period or more late (5.29 to 5.52 ns for the first five), so it gives no
delay, swing or charge figure. The core alone misses the near-end swing row
at slow and cold (``signoff run signoff/txcore.toml``, least of 16 bits
137.8 mV at slow and 127.1 mV at cold against 200 mV), because a pull-up
that starts late cannot lift its line before the sample point.

At slow, a rising data edge turns the line_p pull-up gate on 3.35 ns after
the d pin, against 1.41 ns on the schematic (``signoff sim
signoff/txcore.toml txcore_swing --corner slow``, extracted and with
``--schematic``). The delay comes from small gates that now drive real
wiring:

===========================  ================  ========================
Net                          Driver            Wiring, extracted (fF)
===========================  ================  ========================
dd, dd_b                     0.6/1.2 um        29
dd_del, dd_del_b             0.6/1.2 um        28 to 30
pass_off                     0.4/0.8 um        44
pass_on                      2/2.4 um          14
window                       AOI22, 0.6/1.2    11
delay_3                      0.3/0.6 um        7
up_gate (each driver)        0.6/2.5 um        11
up_b (each driver)           NAND4             12
down_gate (each driver)      NOR3              16
===========================  ================  ========================

The wiring figures come from ``signoff extract signoff/txcore.toml txcore``
on the layout of this note. Each of the dd nets and pass_off reaches gates
in both drivers and in the window logic, so a layout of the same
architecture cannot bring them near the 3 to 6 fF that the schematic
estimated. The fix belongs to the schematic sizes of the input buffer, the
delay-chain output stages, the pass_off inverter and the NAND4 of the
driver, and is not made here. The rows stay unmet.
