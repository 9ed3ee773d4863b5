Receiver idle current above budget with in_p low
================================================

The receiver's PMOS tail MPT now takes its source from tail_src, which sits
behind a 0.5 um x 10.5 um rppd resistor (RTS, about 5.5 kohm) to vdd_rx and
is held by a 30 um x 30 um MIM capacitor (CTS, about 1.4 pF) to vdd_rx. The
core is a third wider than before (tails 8u and 4u, PMOS pair 5u, NMOS pair
2u) and the output inverter is 1.5u/0.75u. The followers, their current
sources, the floors and the bypass capacitors are unchanged.

What was seen
-------------

At the fast corner the receiver drew 9.4 uA with in_p high but 47.3 uA with
in_p low (rx testbench, ``rx_current_max_ua``). The mean of both states,
28.4 uA, met the rx_current row, but the worst state was above the plan's
40 uA. At ff, 1.32 V and 85 C the same state drew 74.5 uA (DC operating point of a
deck in the build area with the kit's ff models).

Cause
-----

With in_p low, fol_n idles at about 0.76 V. The bias branch (MP1, MN1)
then has its input only 0.2 V above its trip, so MN1 pulls the bias node
down to about 0.52 V. That opens the PMOS tail fully and leaves MP1 with
about 0.54 V of gate drive at 1.32 V. The branch then carries 35.6 uA from
vdd_rx to vss, and the follower sources, whose gates share the bias node,
add 7.6 uA. At the slow corner the same state draws under 5 uA, because MP1
has only about 0.33 V of gate drive there. The idle current is therefore set
by the supply and the process, while the slow delay needs the edge current
of a wide core.

Fix
---

RTS limits the DC current of the PMOS tail. With in_p low at fast it drops
about 80 mV, which takes drive from MP1, and the bias branch falls from
35.6 uA to 16.4 uA. The follower sources rise from 7.6 uA to 10.2 uA,
because the bias node now sits lower. At the slow corner the tail draws
under 2 uA at idle, so tail_src stays within 10 mV of vdd_rx. CTS supplies
the charge of each edge, so that the tail still sees nearly the full supply
during the switching. Its time constant with RTS is about 8 ns. The wider core and output inverter
win back the delay at slow that the remaining droop costs.

.. list-table::
   :header-rows: 1

   * - Figure (testbench)
     - typical
     - slow
     - fast
     - cold
   * - Worst idle current, uA (rx)
     - 11.2
     - 4.7
     - **30.7**
     - 4.3
   * - Mean idle current, uA (rx)
     - 9.0
     - 3.9
     - 21.1
     - 4.1
   * - Receiver delay, ns (rx)
     - 0.49
     - **0.757**
     - 0.39
     - 1.43
   * - Gain, dB (rx)
     - 26.3
     - 26.1
     - 26.2
     - 28.6
   * - Input capacitance, fF (rx)
     - 16.6
     - 21.8
     - 13.1
     - 20.8

Before the change the rx testbench read 11.4, 4.4, 47.3 and 4.2 uA in the
worst state and 0.46, 0.76, 0.36 and 1.46 ns of delay at typical, slow,
fast and cold. The typical delay grows by 0.03 ns, and the cold delay falls
by 0.03 ns. At ff, 1.32 V and 85 C the worst state now draws 39.8 uA
(DC operating point of a deck in the build area with the kit's ff models).

The offset sigma is 4.91 mV (offset, 50 samples at typical and 1.08 V),
against 5.56 mV before.

In the link, with the transmitter core taken from its schematic, the
figures before and after the change are these.

.. list-table::
   :header-rows: 1

   * - Figure (testbench, corner)
     - Before
     - After
   * - Receiver charge per bit, pC (save1010, fast)
     - 0.214
     - 0.173
   * - Saving of recycling, % (save1010, fast)
     - 16.47
     - 16.75
   * - Link delay d to rxout, ns (prbs7, slow)
     - 2.853
     - 2.854
   * - Receiver stage, ns (prbs7, slow)
     - 0.964
     - 0.989
   * - PRBS7 errors (prbs7, slow)
     - 0
     - 0

The receiver stage of the link is 25 ps slower although the rx testbench is
6 ps faster. A likely cause is that edges in the PRBS7 record follow each
other more closely than the 8 ns of RTS and CTS, so that tail_src has not
recovered at every edge. This was not checked on the waveforms.

Attempts
--------

Each attempt was the rx testbench drive in a deck in the build area with the
kit's corner models, on the receiver of the bypass note with one change.

.. list-table::
   :header-rows: 1

   * - Change
     - Worst idle current at fast (uA)
     - Delay at slow (ns)
   * - None
     - 47.3
     - 0.763
   * - PMOS tail narrowed from 6u to 1u
     - 33.6
     - 1.00
   * - Both pairs at 2.5u and 1.0u
     - 37.7
     - 0.83
   * - Follower sources gated at vss instead of bias
     - 54.9
     - 0.85
   * - Follower sources cut to 0.15u/10u
     - 50.5
     - 0.85
   * - Followers 4u/0.3u
     - 34.2
     - 0.94
   * - Ideal 5 kohm in the PMOS tail, no capacitor
     - 28.1
     - 1.02
   * - Ideal 5 kohm and 1 pF in the NMOS tail
     - 38.5
     - 0.78
   * - Ideal 5 kohm and 300 fF in the PMOS tail
     - 28.1
     - 0.83
   * - Ideal 5 kohm and 1.5 pF in the PMOS tail, core a third wider
     - 30.5
     - 0.759
   * - As above with rppd 0.5u x 9u and an NMOS gate capacitor of 12u x 12u
     - 32.1
     - 0.762

The last row but one was kept, with the kit's rppd and MIM in place of the
ideal parts. A separate bias for the follower sources makes the state worse, because the
bias-gated sources raise fol_n when the bias node falls, and that in turn
takes drive from MP1. The NMOS gate capacitor leaks about 0.7 uA at slow
through RTS, which costs delay there, so the capacitor is a MIM.

Remaining exposure
------------------

The worst idle state still rises when the line swing is small. With in_p at
0 V and in_n swept from 0 to 0.45 V, the receiver draws up to 50 uA at fast,
at in_n of 0.16 V (DC sweep, same deck), against up to 75 uA before, at
0.28 V. The rx testbench does not cover such a state.

Runs
----

Every figure is from the schematic. You repeat them by running
``make netlists`` and then::

    signoff sim signoff/sagrel.toml rx --corner CORNER
    signoff sim signoff/sagrel.toml offset --corner typical --samples 50 --at vdd=1.08
    signoff sim signoff/sagrel.toml save1010 --corner fast --schematic
    signoff sim signoff/sagrel.toml prbs7 --corner slow --schematic

with the rx testbench at each of typical, slow, fast and cold. The link
figures before the change come from the same two runs on the schematic of
the receiver of the bypass note.
