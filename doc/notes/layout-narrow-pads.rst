Kit MOS pads too close on narrow and long devices
=================================================

The first leaves drawn with the kit's Magic MOS generator failed the kit's
KLayout deck on every device narrower than 0.6 um and on the long sensing
PMOS (0.15/2 um). With the drain and source contacts on Via1 and the gate
contact on one side, the generator places the gate pad 0.22 um from the
channel. On a narrow device the dogbone of the contacts then brings the
Metal1, Via1 and Metal2 pads of gate and drain within 0.1 um (M1.b, V1.b,
M2.b), and the small drain and source pads fall under the Metal1 area limit
(M1.d). On a device of 2 um length the gate contact spans the whole gate, so
its Metal1 reaches diagonally to 0.16 um of the drain pad.

The fix is in the device parameters of ``mos`` in ``layout/txcore.tcl``. A
device narrower than 0.6 um gets ``gate_to_polycont 0.45``, a gate longer than
0.5 um gets a contact and Via1 of 0.5 um (``polycov`` and ``viagate``), and
narrow contacts get a 0.16 um Metal1 strip of 0.6 um away from the gate. You
keep these rules when you add a device, because they depend only on its width
and length.
