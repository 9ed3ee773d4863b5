Share window lost at the cold corner
====================================

With the window gated on both pull-up gates, the first sizes of the driver
logic gave a negative saving at the cold corner. The save1010 testbench read
-1.02 % (0.974 pC of vdd_drv charge per bit with recycling against 0.974 pC
without), so the pass gates never shared any charge. This came from a scratch
copy of the save1010 testbench on the schematic netlists, at the cold corner.

Cause
-----

On the 1010 pattern at cold, the line that is pulled up has not reached its
cut-off when the next data edge arrives, so its pull-up gate is still high.
The data edge turns the pull-up off through the NAND4 and the inverter that
drive the pull-up gate. With a 0.3 um PMOS on ``a`` in the NAND4 and a 0.6 um
NMOS in the inverter, the pull-up gate took about 0.7 ns to fall, and
``up_low`` rose 0.8 to 0.9 ns after the edge. The window of 0.94 ns had
closed by the time ``pass_on`` could follow, so ``pass_on`` reached only
0.15 V.

Fix
---

The PMOS devices on ``a`` and ``b`` in the NAND4 (MPA3, MPA4) were widened to
1 um and the inverter NMOS (MNU) to 1.5 um. The same scratch run then read a
saving of 20.88 % at cold with no overlap, and the project run::

    signoff sim signoff/sagrel.toml save1010 --corner cold

reads the figures in the note on the share window results.
