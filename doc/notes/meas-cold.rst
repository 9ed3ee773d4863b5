PRBS7 errors at the cold corner
===============================

At the cold corner (ss, 1.08 V, 0 C) the PRBS7 link read 8 of its 127 bits
wrong with the first receiver follower sources. Every error is a rising bit that follows three or more zeros (bits 14,
20, 26, 32, 42, 68, 74 and 101). 
What was seen
-------------

The lines themselves are healthy. At each sample instant the far ends have
settled to 0.43 to 0.49 V on the high line and 0.02 V or less on the low line.
The delay of those rising bits is 5.02 to 5.09 ns, so rxout crosses vdd/2
just after the capture edge, one period after launch. The worst margins are
0.015 ns of setup and 0.015 ns of hold.

=========  ==============  ==============  ===============  ======
Edge       d to near (ns)  near to far     far to rxout     Total
=========  ==============  ==============  ===============  ======
fall       2.04            0.35            1.90             4.29
rise       2.12            0.28            2.69             5.09
=========  ==============  ==============  ===============  ======

Cause
-----

The same slow share window as at the slow corner accounts for about 2.1 ns.
The receiver takes up to 2.7 ns for a rising edge after a long run of zeros,
which is twice its time at the slow corner. Its settled current at cold is
only 9 uA, against 16 uA at typical.

Fix
---

The receiver's follower current sources were resized to 0.2u/0.75u, which
raises the follower current at cold and speeds up the rising edge. The cold
run now reads no errors in 127 bits, with a worst delay of 4.62 ns and a setup
margin of 0.38 ns at the capture edge. With the hold path in each driver
these read 4.73 ns and 0.27 ns. That margin is thin, and the fixes of
the slow-corner delay (a shorter window at slow process, and more receiver
bandwidth for rising edges at 0 C) apply here too.

Run
---

The prbs7 testbench at the cold corner, with its post script and the
schematic netlists of every cell. With the project configuration you repeat
it by running ``make netlists`` and then::

    signoff sim signoff/sagrel.toml prbs7 --corner cold
