Model books a share before the first bit
========================================

The first model read 0.435 pC of supply charge at the first clock edge of the
PRBS7 record with the typical parameters, before d had changed at all. A
settled line draws only its static current there, 0.061 pC over 5 ns.

Cause
-----

The blocks that start a new segment at each line end were triggered by the
change of their scheduled data level. At time 0 that level went from unknown
to the first data level, so the near-end block ran once, took the settled
lines for a new edge and booked a share and a pull-up from the high line.

Fix
---

Each end now keeps the level of its running segment and starts a new one
only when the scheduled level differs from it. The first clock edge then
reads 0.061 pC. The check bench case ``idle`` in ``tests/modelfit.test``
(``model-11.4``) holds the charge with no edge to the static current alone.
