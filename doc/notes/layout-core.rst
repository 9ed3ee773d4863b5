Transmitter core layout
=======================

The driver core (txcore) is drawn by ``layout/txcore.tcl`` in Magic with the
kit's own device generators, and ``make layout`` writes
``build/layout/txcore.gds`` together with ``build/netlist/txcore.spice``, the
schematic that LVS compares it with. ``doc/txcore.png`` is drawn from the GDS
by ``make png``.

Floorplan
---------

The pulse generator sits in the middle. The line_n sensing inverter and
driver are placed to its right, and the line_p ones are their mirror images
about the centre line on its left. The two pass-gate halves sit under the
pulse generator, mirrored about the centre line, and their gate tracks meet
there as one strap, which pass_on reaches on the centre line. Each line
leaves its driver on a Metal4 riser of the same length to a pin at the
bottom edge. The runs that join each line to its sensing inverter and to both
pass-gate halves lie on two neighbouring Metal3 tracks of equal length, which
is the one place where the two halves are not exact mirror images.

============  =======  ===========================
Port          Metal    Place
============  =======  ===========================
d, rc_en      Metal4   top edge
line_p        Metal4   bottom edge, left of centre
line_n        Metal4   bottom edge, right of centre
vdd_tx        Metal3   supply line along the top
vdd_drv       Metal3   supply line along the top
vss           Metal3   supply line along the bottom
============  =======  ===========================

Leaves
------

Each leaf is one Magic cell drawn by its own procedure (``draw_pulse_gen``,
``draw_driver``, ``draw_sense_inv``, ``draw_pass_gate``). A leaf has an NMOS
row and a PMOS row. Sources and drains go out on Metal2 to Metal3 tracks below
the NMOS row and above the PMOS row, and the gates meet on tracks between the
rows, those of the NMOS row on the lower half and those of the PMOS row on
the upper half. A net on several channels gets a Metal4 jumper at one of its
terminals, and a port leaves on its tracks at a pin column beside the rows.

To change a device, you edit its ``mos`` line in the leaf's procedure. A new
net needs a track in each channel that it uses, and a jumper if it uses more
than one. The script stops with an error when two nets' Metal2 would run into
each other or when two nets share a track where they overlap. Then run
``signoff extract signoff/txcore.toml txcore``, which matches the layout in
seconds, and ``signoff run signoff/txcore.toml``.

Checks and results
------------------

``signoff run signoff/txcore.toml`` checks DRC with the kit's deck, LVS, the
extracted netlist and the near-end swing of the core alone into the two pi
lines (``benches/txcore_swing.sp``). The planted fault
``tests/faults/line_via_missing.patch`` leaves out the via between each
driver's line riser and its line run, and LVS catches it.

The kit's deck has no LU.b rule, and the project's own script for it is not
written yet. The substrate ties are the vss taps of the NMOS rows and the
guard rings of the resistors. A one-off KLayout check of this layout, not
kept in the project, found every corner of an N+ area outside the wells
within 12.3 um of a tie.

The near-end swing of the extracted core, in mV (``signoff run
signoff/txcore.toml``):

===========  =======  =====  =====  =====
Figure       typical  slow   fast   cold
===========  =======  =====  =====  =====
least        476.0    137.8  480.4  127.1
largest      504.2    483.6  499.3  516.6
===========  =======  =====  =====  =====

The specification's window is 200 to 550 mV, so the least swing misses at
slow and cold. The reasons are given in the note on the extracted core at the
slow corner.
