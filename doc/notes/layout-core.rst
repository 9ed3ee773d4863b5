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
there as one strap, which pass_on reaches from the right pin column of the
pulse generator.

The driver inputs (a, b, pass_on, pass_off), the up_low returns and the sense
outputs cross between the leaves on Metal5, one run for each net at the height
of its pin on the driver, with a Metal4 riser on the pin column of the other
leaf. Metal5 carries nothing else there, so these runs cross over the sensing
inverters without a neighbour.

Each line leaves its driver on a Metal4 riser of the same length to a pin at
the bottom edge. The runs that join each line to its sensing inverter and to
both pass-gate halves lie on two neighbouring Metal3 tracks of equal length,
which is the one place where the two halves are not exact mirror images. The
vss run below them is kept one track away, so that both lines see the same
neighbours.

============  =======  ===============================================
Port          Metal    Place
============  =======  ===============================================
d, rc_en      Metal4   pin columns on the left of the pulse generator
line_p        Metal4   bottom edge, left of centre
line_n        Metal4   bottom edge, right of centre
vdd_tx        Metal3   supply line along the top
vdd_drv       Metal3   supply line along the top
vss           Metal3   supply line along the bottom
============  =======  ===============================================

The d and rc_en ports are labelled on their pin columns inside the core, and
you reach them from above on Metal5. A riser to the top edge would add about
17 um of Metal4 to d.

Leaves
------

Each leaf is one Magic cell drawn by its own procedure (``draw_pulse_gen``,
``draw_driver``, ``draw_sense_inv``, ``draw_pass_gate``). A leaf has an NMOS
row and a PMOS row. Sources and drains go out on Metal2 to Metal3 tracks below
the NMOS row and above the PMOS row, and the gates meet on tracks between the
rows, those of the NMOS row on the lower half and those of the PMOS row on
the upper half. A net on several channels gets a Metal4 jumper at one of its
terminals, and a port leaves on one of its tracks at a pin column beside the
rows.

The device sizes come from the netlisted leaf. ``device`` reads the width,
length and finger count of each device from ``build/netlist/LEAF.spice`` by
its name, and it stops with an error when the drain, gate and source in the
script differ from the netlist. Placement and wiring stay in the script. When
a device of the hold path changes size, you run ``make layout`` and nothing
else, because the GDS depends on the netlisted leaves and is drawn again from
the new netlist. A device that is added or removed in the schematic needs its
own ``device`` line.

The track order keeps the switching nets short:

- The gate tracks of switching nets lie next to their row, so that their
  Metal2 stubs stay short. The tracks of the hold and release nets lie
  further out.
- The driver inputs and the pass nets are two or three tracks apart, and
  complementary nets such as d and dd_b never share a neighbour track.
- A port takes one channel to its pin column. Its other channels are joined
  by a jumper inside the rows, placed where no other long jumper runs beside
  it.
- Nets whose spans do not overlap share a track, written as one braced group.

The gates of each driver input are kept together in both rows, the b gates
and then the a gates, each group ending with its hold-path device. The hold
presets on a, b and pass_off (MHU1 to MHU3) open the vdd_drv well right after
the vdd logic.

To change a device, you edit its ``device`` line in the leaf's procedure. A
new net needs a track in each channel that it uses, and a jumper if it uses
more than one. The script stops with an error when two nets' Metal2 would run
into each other or when two nets share a track where they overlap. Then run
``signoff extract signoff/txcore.toml txcore``, which matches the layout in
seconds, and ``signoff run signoff/txcore.toml``.

Checks and results
------------------

``signoff run signoff/txcore.toml`` checks DRC with the kit's deck, LVS, the
extracted netlist and the near-end swing of the core alone into the two pi
lines (``benches/txcore_swing.sp``). The planted fault
``tests/faults/line_via_missing.patch`` leaves out the via between each
driver's line riser and its line run, and LVS catches it. ``make rules`` runs
the project's own deck (``layout/rules.drc``) for the substrate tie distance
(LU.b) and the wide-metal spacing, and it reports 0 violations on this layout.

The near-end swing of the extracted core, in mV (``signoff run
signoff/txcore.toml``, run ``l2-txcore`` on the extracted layout):

===========  =======  =====  =====  =====
Figure       typical  slow   fast   cold
===========  =======  =====  =====  =====
least        507.4    433.7  497.5  411.8
largest      512.9    491.5  505.3  518.1
===========  =======  =====  =====  =====

The specification's window is 200 to 550 mV, and the core meets it at every
corner. The wiring of each switching net and the link figures with the core
extracted are in the note on the wiring load.
