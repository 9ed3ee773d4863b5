Pin columns of two leaves shorted on Metal4
===========================================

With the pulse generator centred above the drivers, the pin columns on its
left side fell between those of the line_p driver, about 0.1 um apart. Their
Metal4 risers overlapped in the supply and signal channel (M4.b, V3.b), which
shorted nets of the two leaves, and LVS counted three PMOS and one NMOS fewer
in the layout than in the schematic.

The leaves are now placed from the extent of their pin columns (``left`` and
``right`` of each leaf), 0.84 um (two pin pitches) apart, and the pulse
generator sits between the two drivers. In the redrawn core its outputs cross
to the driver pins on Metal5, so a run never meets the Metal4 of a pin column
that it passes.
