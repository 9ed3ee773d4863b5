Link delay above the slow-corner limit
======================================

The PRBS7 link on schematics reads every bit at typical, slow and fast, but
its data-to-rxout delay is 3.73 ns at the slow corner, against the
specification's 2.0 ns. At typical it is 2.15 ns, where the budget expects
1.1 ns. This row is unmet.

What was seen
-------------

The delay was split at zero crossings of the differential voltage at the near
and far ends of the lines. Each column gives the worst transition.

=========  ======  ==============  ==============  ===============  ======
Corner     Edge    d to near (ns)  near to far     far to rxout     Total
=========  ======  ==============  ==============  ===============  ======
typical    fall    1.21            0.32            0.62             2.15
typical    rise    1.27            0.27            0.59             2.13
slow       fall    2.15            0.33            1.11             3.59
slow       rise    2.11            0.26            1.36             3.73
fast       fall    0.77            0.30            0.40             1.48
fast       rise    0.83            0.27            0.38             1.47
=========  ======  ==============  ==============  ===============  ======

About 0.4 ns at typical (0.5 to 0.65 ns at slow) passes between the d pin
crossing and the start of charge sharing at the near ends. The near ends
equalize within about 0.2 ns, but the drivers turn on only 0.7 to 0.9 ns after
the share starts at typical and 1.2 to 1.9 ns at slow (time from the near-end
difference falling through 0.40 V to vdd_drv current above 100 uA). The
architecture budgets a 0.40 ns window at typical and at most 0.50 ns at slow.
The receiver adds 0.6 ns at typical and up to 1.36 ns at slow, with rising
edges slower than falling ones.

Cause
-----

The share window from the pulse generator is about twice its budget and about
doubles at slow. The receiver's far-end-to-rxout delay is also
above the 1.65 times scaling assumed for every stage.

Fix
---

The window at slow must be cut first, as the budget plans, and the receiver's
rising edge must be made faster. Neither fix is made yet. After the receiver's
follower sources were resized to 0.2u/0.75u, the same runs read 3.44 ns at
slow, 2.11 ns at typical and 1.46 ns at fast. With the hold path in each
driver they read 3.59 ns, 2.17 ns and 1.50 ns, so the row is still unmet and
stays on the list of open items.

Run
---

The prbs7 testbench at the slow corner, with its post script and the
schematic netlists of every cell. With the project configuration you repeat
it by running ``make netlists`` and then::

    signoff sim signoff/sagrel.toml prbs7 --corner slow
