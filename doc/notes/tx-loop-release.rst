Held-line ripple at slow with the core extracted
================================================

With the redrawn core extracted, the loop testbench reads 10.33 mV at slow
against a limit of 10 mV, and 9.75 mV at cold, 3.42 mV at typical and
3.38 mV at fast (``signoff run signoff/sagrel.toml``, extracted layout). On
the schematic, which no longer carries wire loads on the drawn leaves, it
read 13.77 mV at fast and 11.37 mV at cold.

Cause
-----

The store of the hold path tracks the near end until ``release`` rises, and
``release`` is charged by the weak PMOS MRP3 after the cut-off. The store is
therefore sampled while the near end still carries part of the overshoot of
the cut-off, and the hold path then pulls the line to that level. How much
overshoot is left at the release depends on the corner and on the wiring of
``release``, so the held level moves by several mV.

Attempts
--------

Each attempt changed only the length of MRP3 (0.15 um wide), redrew the core
with ``make layout`` and ran ``signoff sim signoff/sagrel.toml loop --corner
slow`` and ``--corner cold`` with the core extracted.

==========  ==================  ==================
MRP3 (um)   ripple, slow (mV)   ripple, cold (mV)
==========  ==================  ==================
0.8         9.68                14.02
1.2         9.70                11.26
1.6         10.33               9.75
3.2         14.69               10.63
==========  ==================  ==================

No length meets the row at both corners, so MRP3 stays at 1.6 um and the
row ``swing_loop`` at slow stays on the list of open items. The sampling
instant needs to follow the settling of the line rather than a fixed delay,
for example by releasing the store once the near and far ends have
equalised, which is a change of the hold scheme.

With the later window gate, core and receiver, and the sample dummy at
0.4 um, the row is met at every corner with the core extracted (note on the
held-line ripple at fast and the sample dummy).
