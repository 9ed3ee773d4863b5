High-ohmic resistors not extracted
==================================

LVS of the pulse generator found no rhigh in the layout and left the two
delay-chain nodes on each side of the resistors unmatched. Magic writes the
rhigh body without its EXTBlock (111/0) and nSD (7/0) layers, and the
resistor is not recognised without them.

``layout/resistor_layers.py`` runs after Magic in ``make layout``. It adds
both layers to every rhigh cell of the GDS over the resistor poly with the
0.18 um enclosure that the kit's PCell uses for both, and stops with an error
when it finds no rhigh cell. The resistors are drawn with ``bar 0`` (CntB.h1)
and keep their substrate guard ring, which is tied to vss.
