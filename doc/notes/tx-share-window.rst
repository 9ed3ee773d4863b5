Share window and driver gating
==============================

The pulse generator opens the share window at each data transition with one
complex gate on ``d`` and its delayed copy, and the drivers take the new
state only once the pass gates are off. This note describes the scheme as it
stands in the schematics, so that you can review it without reading the
netlists. The attempts that led to it and their figures are in the note on
the window gate.

Window
------

The delayed copy of the data comes from one RC stage fed from the ``d`` pin:
a kit rhigh resistor of 0.5 um by 8.2 um into a 3 um by 3 um MIM capacitor
(node ``delay_1``). One inverter detects the RC node and gives ``dd_del_b``,
and a second inverter restores ``dd_del``. The input buffer gives ``dd_b``.

The window gate (MPW1 to MPW4, MNW1 to MNW4) is the exclusive OR of ``d`` and
``dd_del`` built from both polarities of each, and its output is ``window``.
Each pull-up branch is a stack of two PMOS devices:

=============  ===========================  ===========================
Data edge      Window opens                 Window closes
=============  ===========================  ===========================
rising ``d``   ``dd_b`` falls (MPW2), one   ``dd_del`` rises (MNW4),
               gate after ``d``             RC, detector and one more
                                            inverter after ``d``
falling ``d``  ``d`` falls (MPW4)           ``dd_del_b`` rises (MNW2),
                                            RC and detector after ``d``
=============  ===========================  ===========================

Both edges therefore see the RC stage and one detecting inverter between
opening and closing. The detector trips a little under mid-supply (1.2 um
NMOS, 1.8 um PMOS), which balances the rising and falling windows against
the restoring inverter that only the rising edge passes.

The window does not wait for the pull-up gates in normal operation. Each
pull-up branch of the window gate is supplied through a PMOS in one driver
(MPG), whose gate is that driver's pull-up gate: the rising-edge branch
through driver n, the falling-edge branch through driver p. While the pull-up
gate is low, MPG is a series device and nothing more. If the pull-up is still
on at the next data edge, which happens on 1010 at the slow and cold corners
because the line has not reached the trip of its sensing inverter, the branch
cannot charge ``window`` until the pull-up gate has fallen. MNX drops that
pull-up gate directly on the data change (``a_b`` is ``d`` for driver n and
``dd_b`` for driver p), so the wait is short.

The window reaches the pass gates (``pass_on``) through a transmission gate
(MNT, MPT) that is on while ``rc_en`` is high. MNO holds ``pass_on`` low while
``rc_en`` is low. Because ``window`` switches in both modes, only the
``pass_on`` side of the switch counts in the recycling overhead, so its drain
faces ``pass_on`` and it has two fingers.

Close and drivers
-----------------

``pass_off`` is the inverse of ``pass_on`` taken at the pass gates' gate node
(MNF, MPF). It is the supply of the gate drivers in both line drivers, and
this is the one gate of explicit ordering at the close:

* The pull-up gate is an inverter on ``up_b`` whose PMOS (MPU) is supplied
  from ``pass_off``. ``up_b`` is a NAND3 of ``a``, ``b`` and ``sense``, and it
  falls when the delayed copy changes, before ``pass_off`` rises. The pull-up
  gate then follows ``pass_off`` up.
* The pull-down gate is a NOR2 of ``a`` and ``b`` whose PMOS stack (MPD2,
  MPD3) is supplied from ``pass_off``, so the pull-down also waits for the
  pass gates.

Driver p takes the ``d`` pin as its ``a`` input and ``dd_del`` as ``b``.
Driver n takes ``dd_b`` and ``dd_del_b``. The sampled hold path and MPS are
unchanged.

Ports
-----

============ ============================================================
Block        Ports
============ ============================================================
pulse_gen    d, rc_en, window_supply_rise, window_supply_fall, dd_b, dd_del,
             dd_del_b, pass_on, pass_off, vdd, vss
driver       a, a_b, b, sense, pass_off, window_supply, line, vdd_drv, vdd,
             vss
pass_gate    pass_on, line_p, line_n, vss (3 um, two fingers, each half)
txcore       d, rc_en, line_p, line_n, vdd_drv, vdd_tx, vss (unchanged)
============ ============================================================

The nodes that the testbenches save keep their names: ``xtx.pass_on``,
``xtx.xdrv_p.up_gate``, ``xtx.xdrv_n.up_gate`` and ``xtx.xpulse.window``.
