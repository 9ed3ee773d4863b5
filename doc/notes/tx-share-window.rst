Share window and driver gating
==============================

The pulse generator opens the share window at each data transition, and it
opens it only once the pull-up gates of both drivers are low. The drivers
take the new state only once the pass gates are off. This note describes the
scheme as it stands in the schematics, so that you can review it against the
specification without reading the netlists.

Window
------

The delayed copy of the data comes from one RC stage that is fed from the
``d`` pin itself: a kit rhigh resistor of 0.5 um by 7 um into a 3 um by
3 um MIM capacitor (node ``delay_1``). One inverter detects the RC node and
gives ``dd_del_b``, and a second inverter restores ``dd_del``. The input
buffer gives ``dd_b`` from ``d``, and no second buffer stage is used.

The AOI22 window gate compares ``d`` and ``dd_b`` with ``dd_del`` and
``dd_del_b``. A rising ``d`` opens the window when ``dd_b`` falls and closes
it when ``dd_del`` rises. A falling ``d`` opens it directly and closes it
when ``dd_del_b`` rises. Because ``dd_del`` lies one inverter after
``dd_del_b`` and ``dd_b`` one inverter after ``d``, both edges see the RC
stage and one detecting inverter between opening and closing, and no other
gate of the chain.

The pass gates are driven from a NAND4 and an inverter (``pass_on``):

========== ===================================================================
Input      Meaning
========== ===================================================================
window     ``d`` and its delayed copy differ
rc_en      recycling enabled (static)
up_low_p   the pull-up gate of driver p is low
up_low_n   the pull-up gate of driver n is low
========== ===================================================================

Each driver returns ``up_low`` from an inverter on its own ``up_gate``
(0.6 um NMOS, 0.3 um PMOS). Its trip lies below mid-supply, so ``up_low``
rises only once the pull-up gate is well below the level at which the pull-up
conducts into a line near 0.45 V. In normal operation both pull-up gates are
low long before a data edge, the two inputs are already high, and they add
only a series device to the opening path. When a pull-up has not reached its
cut-off within the bit (1010 at the cold corner), the opening waits for it.

Drivers
-------

The pull-up gate is an inverter on a NAND4 of ``a``, ``b``, ``sense`` and
``pass_off`` as before, where ``pass_off`` is the inverse of ``pass_on``
taken at the pass gates' gate node. The PMOS devices of ``a`` and ``b`` in
the NAND4 are 1 um and the inverter NMOS 1.5 um, so the pull-up gate falls
at once when the data changes. With the first sizes (0.3 um and 0.6 um) the
old pull-up took up to 0.8 ns to turn off at cold, and the window closed
before it opened (see the note on the lost window at cold).

The pull-down gate is a NOR3 of ``a``, ``b`` and ``pass_on``. It takes
``pass_on`` directly, so the local inverter on ``pass_off`` is removed.
Driver p takes the ``d`` pin as its ``a`` input and driver n takes ``dd_b``.

A 0.3 um PMOS (MPS) pulls the sense node high while ``b`` is low, that is
while the line is meant to be low. The sensing inverter alone recovers the
sense node through its 0.15 um by 2 um PMOS, which at the slow corner took
several nanoseconds and left the node near 0.66 V against the leakage of the
2.8 um NMOS. The pull-up then turned on late at the next rising edge.

The sampled hold path is unchanged. Removing its tail and preset devices on
``pass_off`` (MHT3, MHU3) was tried, because ``a`` and ``b`` are never both
high while the window is open. It gave 0.46 points of saving at typical, but
it moved the held level and raised the loop ripple at typical from 1.94 mV to
5.42 mV, so the devices stay.

Ports
-----

============ ============================================================
Block        Ports
============ ============================================================
pulse_gen    d, rc_en, up_low_p, up_low_n, dd_b, dd_del, dd_del_b,
             pass_on, pass_off, vdd, vss
driver       a, b, sense, pass_off, pass_on, up_low, line, vdd_drv, vdd,
             vss
txcore       d, rc_en, line_p, line_n, vdd_drv, vdd_tx, vss (unchanged)
============ ============================================================

The pass gate node is ``xtx.pass_on`` at the txcore level, because
``pass_on`` is a port of the pulse generator. The pull-up gates are
``xtx.xdrv_p.up_gate`` and ``xtx.xdrv_n.up_gate``.

Results
-------

Every figure below is from the schematic, each from
``signoff sim signoff/sagrel.toml BENCH --corner CORNER`` with the testbench
named in the column. The window is ``window_ps`` of save1010, the delay is
``delay_ns`` of prbs7 with the receiver unchanged.

========  =========  ==========  ==========  ======  ========  ==========
Corner    window_ps  saving_pct  overlap_ps  errors  delay_ns  swing, mV
========  =========  ==========  ==========  ======  ========  ==========
typical   630.6      21.64       0           0       2.04      457 to 471
slow      884.9      25.35       0           0       3.35      438 to 464
fast      425.2      14.68       0           0       1.45      432 to 446
cold      1067.8     22.89       0           0       4.63      418 to 497
========  =========  ==========  ==========  ======  ========  ==========

With 10 fixed-seed mismatch samples at typical
(``signoff sim signoff/sagrel.toml save1010 --corner typical --samples 10``)
the saving read 20.68 to 23.37 %, the overlap 0 ps in every sample, and no
sample failed gmin or source stepping.

The window still spreads 2.5 times over the corners, as in the first circuit,
because its detecting inverter and the rhigh resistor both slow down at the
slow and cold corners. A window that tracks the sharing time is not reached,
and the note on the transmitter delay at the slow corner gives the reason.

