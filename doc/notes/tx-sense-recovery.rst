Sense node recovers slowly at the slow corner
=============================================

With the faster pulse generator, the pull-up at the slow corner still turned
on 0.39 ns after the pass gates turned off on a rising edge that followed a
low bit, against 0.13 ns on the other edges. This was seen in a scratch
testbench of 9 bits with the link at the slow corner, on the schematic
netlists.

Cause
-----

The sense node of a low line is pulled high only by the 0.15 um by 2 um PMOS
of the sensing inverter. At the slow corner this takes several nanoseconds,
and the node settles near 0.66 V, where the PMOS current balances the
leakage of the 2.8 um sensing NMOS at 85 C. The node read 0.02 V 1.5 ns after
the line went low and 0.50 V after 4.4 ns. With the sense input of the NAND4
that far from the supply, the NAND4 output fell slowly once the window
closed, and the pull-up gate rose late.

Fix
---

A 0.3 um PMOS (MPS) in each driver pulls the sense node high while ``b`` is
low, that is while the line is meant to be low. It releases the node when
``b`` rises at the end of the window, when the line is at the shared level
and well below the trip point. Making the sensing inverter stronger was not
chosen, because its crowbar current while a line is held high grows with it.
The time from share start to pull-up on in the same scratch testbench fell
from 0.89 ns to 0.60 ns on the worst edge.
