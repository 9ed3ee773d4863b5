Receiver followers bypassed by MIM capacitors
=============================================

The receiver keeps its two PMOS source followers and its self-biased Bazes
core. Each follower is now bridged by a MIM capacitor of 8 um x 8 um (CFP,
CFN, about 100 fF) from its gate, the line far end, to its source, the Bazes
input. The follower still sets the DC level of fol_p and fol_n. The capacitor
carries the edges.

Operation
---------

A line step of 0.4 V reaches the follower output at once as about 0.33 V,
because the capacitor works against the 20 fF or so that the node holds
(follower source and well, Bazes gates, wire). The follower and its current
sources then bring each output to its DC level within about 20 ns at slow.
Right after an edge the output that rose sits about 25 mV below its level
and the one that fell about 55 mV above it. The difference fol_p - fol_n
follows the line difference from the first tens of picoseconds, so the
Bazes core no longer waits for the follower that rises.

Because the edges no longer depend on the follower pull-up, the floor devices
were cut from 0.3u/2u to 0.15u/4u. The lower follower current lowers both
follower levels by about 55 mV, which gives the PMOS pair more drive at
1.08 V. The current saved went to a core 1.5 times wider (tails, both pairs).
The output inverter is unchanged.

The PMOS tail has since been given a bypassed resistor, the core was widened
by a third and the output inverter by a half, as the note on the receiver idle
current above budget with in_p low describes. The figures below are those
of that receiver unless a column says otherwise.

The capacitors carry no DC current, so the DC operating point and the
offset are those of the resized circuit without them. They do lengthen the
start-up, because the weak floors must charge them when vdd_rx comes up
(startup testbench, worst of both supply orders and both data levels):

=========  ==================  =================  =================
Corner     First receiver      With the bypass    With the tail
           (ns)                (ns)               resistor (ns)
=========  ==================  =================  =================
typical    1.6                 28.5               29.2
slow       7.0                 57.3               59.1
fast       1.0                 14.2               14.5
cold       51.6                160.6              154.9
=========  ==================  =================  =================

The limit is 500 ns.

Levels
------

Follower outputs with the far ends at 0 and 0.4 V (low and high, taken with
in_p high) and with both at 0.2 V (balance), and the receiver current in
both idle states. The
figures are DC operating points of the schematic at each corner, from a deck
in the build area with the kit's corner models.

=========  ========  =========  ===========  ================  =================
Corner     Low (V)   High (V)   Balance (V)  Current, in_p     Current, in_p
                                             high (uA)         low (uA)
=========  ========  =========  ===========  ================  =================
typical    0.346     0.737      0.569        6.8               11.3
slow       0.316     0.707      0.534        3.1               4.7
fast       0.335     0.727      0.569        11.6              30.7
cold       0.401     0.790      0.608        3.8               5.8
=========  ========  =========  ===========  ================  =================

The state with in_p low draws the most at the fast corner. There fol_n sits
near 0.76 V with the core at 1.32 V, so both devices of the bias branch
conduct, and the tail resistor limits their current. This state sets how
wide the core can be. Before the tail resistor it drew 47.3 uA at fast.

Cost
----

The input capacitance (rx.cin_ff) grows from 8.9 fF to 21.8 fF at the slow
corner and from 8.7 fF to 16.6 fF at typical, 2% of the 1 pF far end. The
bottom plate of each capacitor is on the line side, and its estimated
parasitic is added to the in_p and in_n wire loads.

With the bypass alone the receiver current at idle fell (8.5 uA at typical,
28.4 uA at fast, mean of both states), but each edge costs more charge in
the wider core. On the 1010 pattern (save1010) that receiver took 0.092 pC
per bit at typical, against 0.108 pC before, and 0.212 pC per bit at fast,
against 0.204 pC. The saving of recycling read 20.15% at typical (20.05%
before) and 13.47% at fast (13.33% before).

With the tail resistor the mean idle current is 9.0 uA at typical and
21.1 uA at fast (rx, schematic). On the 1010 pattern at fast, with the
transmitter core taken from its schematic, the receiver takes 0.173 pC per
bit and the saving reads 16.75% (save1010 with ``--schematic``).

Runs
----

Every figure is from the schematic, made with ``make netlists`` and then::

    signoff sim signoff/sagrel.toml rx --corner CORNER
    signoff sim signoff/sagrel.toml startup --corner CORNER --schematic

for each of typical, slow, fast and cold, and ``save1010`` at typical and
fast. The figures of the receiver with the tail resistor come from
``startup`` and ``save1010`` with ``--schematic``, which also takes the
transmitter core from its schematic, and ``save1010`` was run at fast only.
