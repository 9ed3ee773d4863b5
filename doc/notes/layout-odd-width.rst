Width off the generator grid
============================

LVS found the hold mirror device XMHM of the driver 0.16 um wide in the
layout against 0.155 um in the schematic. The kit's Magic generator centres
the channel on the origin and rounds each half width to the 5 nm grid, so a
width that is an odd multiple of 5 nm comes out 5 nm wider.

``mos`` now draws such a device 5 nm narrower and adds a 5 nm strip of
diffusion along the channel edge away from the gate contact, with a 5 nm
strip of poly that keeps the 0.18 um gate end cap (Gat.c). The strips are
placed from the drain and source label of the generated cell, taken at the
label's corner, because the centre of the label box is half a grid step off
and left a 5 nm notch (Act.b) in the first attempt.
