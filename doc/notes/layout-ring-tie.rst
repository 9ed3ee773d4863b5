Resistor ring tie without Metal2 over its via
=============================================

The kit's deck flagged the vss tie of the rhigh guard ring in the pulse
generator (M2.c1, M2.d and M2.b at the lower end of the resistor). The tie
stub started 0.15 um above the Via1 of the ring's bottom bar. In the first
layout the vss track lay below the ring, so the stub ran down over the via.
In the redrawn pulse generator the vss track lies above the ring, and the
stub ran up from a point above the via and left it without Metal2.

``resistor`` in ``layout/txcore.tcl`` now starts the stub 0.15 um below the
via, so that the Metal2 covers the via whichever side the vss track is on.
