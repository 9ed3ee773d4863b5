Device sizes read from the netlist
==================================

The redrawn leaves take each device's size from the netlisted leaf. The first
run of LVS after this change found both finger devices of each driver too
narrow (XMNPU 4 um against 5 um, XMNPD 2 um against 3 um). Tcl divided the
integer width of the netlist by the finger count as integers. ``device`` now
divides in floating point.

The same run found no label for rc_en in the top cell. The d and rc_en ports
had moved from the top edge to their pin columns in the pulse generator, and
a label of the top cell must sit on a shape drawn in the top cell. Each of the
two ports now gets a short Metal4 piece on its pin column in the top cell,
and the label is placed on it.
