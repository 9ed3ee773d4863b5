Gate stub run into the pads of its own PMOS
===========================================

After the short gate tracks of the pulse generator were shared, its PMOS
gate channel held nine tracks instead of sixteen, and the kit's deck found two
Metal2 spacing errors (M2.b) beside a PMOS gate pad of the pulse generator.
The last gate track then lay above the gate pad, and ``stub`` lengthens a
Metal2 stub to 0.75 um towards its track. The stub therefore grew towards
the PMOS row and came within 0.06 um of the drain and source pads.

The PMOS row of the pulse generator now sits 1.6 um above its last gate track
instead of 1.4 um, so that every gate track lies below its pad and each stub
grows away from the row.
