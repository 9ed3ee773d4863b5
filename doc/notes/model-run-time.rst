Model too slow for the long record
==================================

The first model sampled the far ends on a 20 ps grid and found each receiver
crossing between two grid points. The long record of 1,010 PRBS7 periods
(641 us) took 4 min 6 s in vvp, which with the block runs and the PRBS7
transistor run leaves no room in the time of one corner.

Cause
-----

Every grid point evaluated four exponentials, the charge and the
comparator, 32 million times over the record. The comparator needed the fine
grid, because it interpolated the crossing between grid points.

Fix
---

Both far ends start each segment together with the same time constant, so
their difference settles as one exponential, and the time at which it
crosses the receiver offset has a closed form. The model now schedules
rxout from that time when a far-end segment starts, and a later segment
cancels a crossing that has not yet happened. The grid only updates the real
outputs, every 0.1 ns, and the long record takes about 58 s. The crossing
time is checked against the closed form with an offset of 0.1 V
(``model-11.5``).
