Transmitter core layout
=======================

The driver core (txcore) is drawn by ``layout/txcore.tcl`` in Magic, and
``make layout`` writes ``build/layout/txcore.gds`` together with
``build/netlist/txcore.spice``, the schematic that LVS compares it with.
``make png`` draws ``doc/txcore.png`` from the GDS. The core measures 90.6 um
by 33.3 um (3013 um2). It is drawn for the transmitter leaves in which each
driver supplies one series branch of the window gate through MPG
(window_supply), and MNX pulls up_gate low from the input of the other
driver (a_b), with MPW1-4 of 3.5 um.

The script has 823 lines, against 934 for the earlier core of 5,439 um2.
The area is about half of the earlier core's, but the script is not: it
still reads the device sizes from the netlisted leaves, places the stacks
from a table and assigns the Metal1 tracks itself, as the earlier script
did. A shorter script that draws this one core with fixed coordinates is
not written yet.

Floorplan
---------

The core is three tiers stacked upwards. Each tier is an NMOS row over its
vss rail, a channel of Metal1 tracks, and a PMOS row under its supply rails.
Every gate poly runs into the channel to the track of its net, and every
diffusion contact off the rails reaches its track on Metal2, so the local
wiring of a tier is on Metal1 and Metal2. pass_off and down_gate alone run
on Metal3 in the middle tier.

=====  ==================================================  =====================
Tier   Holds                                               Centre line
=====  ==================================================  =====================
lower  pulse generator, share-window resistor and MIM      pass_on riser
middle MNX and MPG, NAND3, NOR2, pull-up gate driver,      pass_off inverter
       hold presets
upper  pull-ups, pull-downs, sensing inverter, release,    pass-gate halves
       sample and hold circuits, hold MIMs
=====  ==================================================  =====================

The line_n half of each tier lies to the right of the centre line, and the
line_p half is its mirror image. Both pass-gate halves sit on the centre
line of the upper tier, and their gates share one pass_on track. The two
lines run on neighbouring tracks of equal length in the upper tier, which
is the one place where the halves are not exact mirror images.

Nets that change tier rise on Metal2 in corridors that are kept free in
every tier they cross. The driver inputs and the two window supplies rise
1.2 um apart next to the centre line. pass_on rises on the centre line from
the lower tier to the upper one and feeds the pass_off inverter in the
middle tier on its way, so pass_off stays in the middle tier. up_gate,
down_gate, sense, hold_s and hold_gate rise between the middle and upper
tiers. vdd_tx and vdd_drv run on Metal3 along the upper rails of each tier,
and the three tiers are joined at the ends of the core.

pass_off runs the length of the middle tier on Metal3 over its track, and
Metal1 is drawn only from each gate to its nearest stub. down_gate has no
gate in the middle tier, so it is drawn there on Metal3 alone and shares
its track with d. The driver inputs
d and dd_b each reach the MNX of the other driver, so they cross the centre
line of the middle tier and use two tracks there. This is the one place,
besides the lines, where the halves are not exact mirror images.

========  =======  ====================================================
Port      Metal    Place
========  =======  ====================================================
d, rc_en  Metal1   tracks of the lower tier, labelled at their left ends
line_p    Metal1   track of the upper tier, left half
line_n    Metal1   track of the upper tier, right half
vdd_tx    Metal3   supply run of the lower tier
vdd_drv   Metal3   supply run of the lower tier, under vdd_tx
vss       Metal1   vss rail of the lower tier
========  =======  ====================================================

Changing the layout
-------------------

The tiers are written as stacks in the table ``tiers``. A stack is its well,
its NMOS row and its PMOS row, written as diffusion and device entries in
turn, so that a device takes its width, length and nets from the netlisted
leaf by name. A diffusion entry is a net with a contact, ``~net`` for shared
diffusion without a contact, ``net+`` for a rail contact that also goes to
the channel, or ``^net`` for a rail tap without diffusion. A device written
more than once is split into that many fingers. The script stops when a
device does not sit between its own drain and source, when a device of the
netlist is not placed, when a finger is wider than its tier allows
(``widest``), or when two nets on one track come within 0.6 um.

The table ``tracks`` gives the track of each net in each tier, one name
serving both halves. A net reached from the NMOS row in a column where
another net comes from the PMOS row must lie at least two tracks below it,
and two nets can share a track where their spans are 0.6 um apart. A riser
entry gives the distance of its corridor from the centre line and, where it
differs from 0.8 um, the pitch of its nets. The script stops when a stack
runs into a corridor. A corridor can pass through a tier (``through``) or
take a terminal there (``tap``). A net listed for a tier in ``overhead``
runs on Metal3 over its track in that tier, with Metal1 only from each gate
to its nearest stub, or with none where the net has no gate in the tier. When a size changes, you run
``make layout`` only. A new device needs its entry, and a new net its
track. When a stack grows, you move the corridors beyond it outwards by the
same amount in every tier that holds them.

Wiring of each switching net
----------------------------

The table below is from ``signoff extract signoff/sagrel.toml txcore --to
build/runs/ext``, summed over every extracted capacitor of the net. The
driver nets give the larger of the two halves, which agree within 0.4 fF.
The resistor body appears as one more, unnamed node of 1.5 fF. The figures
are for the window resistor of 8.2 um.

=================  ========  =================  ========
Net                fF        Net                fF
=================  ========  =================  ========
dd_del_b           11.0      sample             3.6
dd_b               10.6      hold_s             3.6
d                  10.5      sample_b           3.6
dd_del             9.8       window_supply_p    3.6
sense              9.1       up_b               3.5
up_gate            9.1       hold_d             3.0
pass_off           8.7       delay_1            2.9
down_gate          6.9       release            2.5
pass_on            6.7       window_s3          2.3
window             6.0       hold_k             2.3
hold_gate          5.4       rc_en_b            1.6
window_supply_n    5.0       rc_en              1.1
ref                4.9       window_s1          0.1
=================  ========  =================  ========

The lines carry 16.1 fF (line_p) and 15.4 fF (line_n) of wiring beside the
1 pF of each near end. The series nodes inside the gates carry under 0.1 fF,
and the core carries 223 fF of wiring in all.

Seven nets are over the 8 fF that SAGREL architecture (Delay at the slow
corner with the core drawn) sets for every switching net: the four driver
inputs, up_gate, sense and pass_off. Each input reaches ten to fourteen
devices in two tiers, and the poly of every paired gate crosses the whole
channel between the rows, which is 4.2 um in the middle tier because that
tier needs seven tracks. d and dd_b also cross the centre line of the
middle tier to the MNX of the other driver, which adds about 7 um of Metal1
to each. up_gate runs from MNX and MPG at the start of each driver to the
pull-up gate driver and its corridor, about 11 um. sense rises from the six
fingers of the sensing NMOS in the upper tier to the NAND3 and MPS in the
middle tier. pass_off runs on Metal3 along the middle tier. Bringing every
net under 8 fF would need a lower middle-tier channel, MNX placed nearer
the centre line and the sensing inverter beside the NAND3.

Checks and results
------------------

``signoff run signoff/txcore.toml`` passes DRC with the kit's deck, LVS, the
extraction, the near-end swing rows of the core alone into the two pi lines
(``benches/txcore_swing.sp``) and the planted fault
``tests/faults/line_via_missing.patch``, which leaves out the via at the
track end of each line stub and which LVS catches. ``make rules`` runs the
project's own deck (``layout/rules.drc``) for the substrate tie distance
(LU.b) and the wide-metal spacing, and it reports 0 violations.

The near-end swing of the extracted core, in mV, from ``signoff sim
signoff/txcore.toml txcore_swing --corner CORNER --samples 0``, one corner
at a time:

===========  =======  =====  =====  =====
Figure       typical  slow   fast   cold
===========  =======  =====  =====  =====
least        443.9    438.5  416.3  425.9
largest      450.3    445.1  424.0  483.6
===========  =======  =====  =====  =====

The specification's window is 200 to 550 mV, and the core meets it at every
corner.

Link at the slow corner
-----------------------

The figures below are from ``signoff run signoff/sagrel.toml`` (prbs7 at
slow), with the core extracted from this layout and the window resistor of
8.2 um. The receiver is simulated from its schematic. The budget column is
the stage budget of SAGREL architecture, section Delay at the slow corner
with the core drawn.

===================  =========  ======
Figure               Extracted  Budget
===================  =========  ======
errors               0          0
delay_ns             2.725      2.0
stage_share_ns       0.376      0.30
stage_window_ns      0.905      0.55
stage_close_ns       0.309      0.15
stage_far_ns         0.851      0.45
stage_rx_ns          0.401      0.45
window_spread_pct    4.2        10
setup_ns             2.275      1.0
q_tx_pc              0.0958
===================  =========  ======

The link reads every bit, and the vdd_tx charge at slow is 0.096 pC per bit.
Every stage but the receiver is over its budget. The window is 0.869 ns for
a rising and 0.905 ns for a falling edge and 0.883 ns for a single bit. At
cold the spread is 15% (0.981 ns for a single bit against 1.092 and
1.127 ns), because each edge takes its window gate supply from the MPG of
one driver, so a window after a single bit waits for the pull-up of the bit
before. The note on the delay at slow with the core drawn gives the other
corners and the attempts.
