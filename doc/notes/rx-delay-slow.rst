Receiver delay above its slow-corner budget
===========================================

The receiver stage, from the far-end crossing to rxout at vdd/2, is budgeted
at 0.50 ns at the slow corner on the schematic, and the receiver testbench
aims at 0.45 ns there. The first receiver read 1.08 ns in the rx testbench
and 1.31 ns at worst (1.16 ns on average) in the PRBS7 link at slow. With the
followers bypassed and the core resized, the rx testbench reads 0.76 ns and
the link 0.99 ns at worst (0.83 ns on average). The budget is still missed.

What was seen
-------------

The rx testbench now splits each edge at the crossing of the follower outputs
(``follower_rise_ns``, ``follower_fall_ns``, ``core_rise_ns``,
``core_fall_ns``). Worst edge of each part, first receiver:

=========  ==============  ====================  ==========  ============
Corner     Follower (ns)   Core and inverter     Delay (ns)  Current (uA)
                           (ns)
=========  ==============  ====================  ==========  ============
typical    0.15            0.44                  0.57        15.0
slow       0.23            0.90                  1.08        7.9
fast       0.11            0.29                  0.41        31.6
cold       0.18            1.68                  1.82        8.3
=========  ==============  ====================  ==========  ============

Most of the time is spent in the core, not in the follower. With the
followers replaced by ideal level shifts of 0.38 V (a deck in the build area
with the rx testbench drive and the kit's slow models), the first core and
its inverter still took 0.78 ns at slow, and 0.60 ns with the core eight
times wider.

Cause
-----

At 1.08 V the follower outputs of the first receiver idle at about 0.38 and
0.76 V, so in either data state one branch of the Bazes core has its NMOS or
its PMOS below threshold, and the core draws 0.1 to 1.9 uA at slow. The bias
node then sits near 0.32 or 0.65 V and turns one tail off. On each edge the
bias node must swing about 0.33 V, charged by a few microamperes, before the
tail that the output needs turns on. At the fast corner the same core draws
19 uA in the state with in_p low, because there both devices of the bias
branch conduct.
The current that speed at slow would need is therefore paid four to eight
times over at fast, where the receiver current is held under 32 uA.

Fix
---

Each follower is bridged by a MIM capacitor, the follower floors were cut to
0.15u/4u and the core was made 1.5 times wider, as described in the note on
the follower bypass. The follower part fell to 0.06 ns at slow and the
receiver current fell at typical.

.. list-table::
   :header-rows: 1

   * - Figure (testbench)
     - typical
     - slow
     - fast
     - cold
   * - Receiver delay, ns (rx)
     - 0.46
     - **0.76**
     - 0.36
     - 1.46
   * - Follower part, ns (rx)
     - 0.07
     - 0.07
     - 0.08
     - 0.06
   * - Receiver current, uA (rx)
     - 8.5
     - 3.5
     - 28.4
     - 3.7
   * - Input capacitance, fF (rx)
     - 16.2
     - 20.6
     - 13.0
     - 20.0
   * - Gain, dB (rx)
     - 26.5
     - 26.1
     - 26.3
     - 28.4
   * - Link delay d to rxout, ns (prbs7)
     -
     - **3.26**
     - 1.48
     -
   * - Far-end crossing to rxout, worst, ns (prbs7)
     -
     - 0.99
     - 0.36
     -
   * - Far-end crossing to rxout, mean, ns (prbs7)
     -
     - 0.83
     - 0.33
     -
   * - PRBS7 errors (prbs7)
     -
     - 0
     - 0
     -

The offset sigma is 5.6 mV (offset, 50 samples at typical and 1.08 V).

Attempts that did not reach 0.45 ns
-----------------------------------

Each attempt was the rx testbench at slow, typical and fast on a netlist of
the first receiver with one change.

.. list-table::
   :header-rows: 1

   * - Change
     - Delay at slow (ns)
     - Current at typical, slow, fast (uA)
   * - Follower floors twice as wide (0.6u/2u)
     - 1.11
     - 23.5, 13.0, 43.0
   * - Bias branch split over both followers (half widths on fol_p and
       fol_n), so the tails stay at their balance current
     - 1.12
     - 37.0, 15.3, 71.1
   * - rhigh loads (0.5u x 54u) in place of the follower sources, and a
       rhigh (0.5u x 34u) between fol_p and fol_n
     - 0.98
     - 14.2, 8.1, 33.0

A fourth attempt kept the bypass capacitors and added a rhigh of
0.5u x 50u (about 150 kohm) between fol_p and fol_n, with the core 1.25 times
the first width. The resistor holds the settled follower difference at 0.14
to 0.28 V, so the core no longer idles starved, while the capacitors still
pass the full edge. The rx testbench read 0.49 ns at slow (9.9, 4.7 and
29.3 uA at typical, slow and fast), but the input capacitance rose to
42.5 fF, the gain fell to 23.0 dB and the offset sigma rose to 7.48 mV. In
the PRBS7 link at slow the receiver part ranged from -0.14 to 0.83 ns with
the data history, because the resistor and the capacitors settle in about
18 ns, longer than a bit, and the link delay stayed at 3.26 ns. It was not
kept.

The following runs used decks in the build area with the rx testbench
drive and the kit's corner models. A random search over the sizes of the
first topology (80 sets, kept only with at most 15 uA at typical and 31 uA
at fast) found no set faster than the first receiver. A second search with the bypass capacitors (100 sets)
found none faster than the chosen sizes. Degenerating both tails with 3 to
10 kohm cut the fast current to 14 to 21 uA but slowed the slow corner to
0.96 to 1.38 ns. A three-inverter output stage, a resistor between bias and
out, and a capacitor from in_p to the bias node each moved the slow delay by
less than 0.15 ns or cost more than the budget at fast.

Remaining gap
-------------

With the bypass in place, widening the core two to six times left the slow
delay between 0.73 and 0.91 ns while the fast current rose to 35 to 84 uA
(a deck in the build area with the rx testbench drive), because the wider
core loads the follower outputs and its bias node still swings by about
0.33 V on each edge. At the typical corner, where the receiver may draw
15 uA, the first receiver already took 0.57 ns. Reaching 0.45 ns at slow
therefore needs a core that stays biased in both data states without the
current that this core then draws at fast. No such core was found within the
receiver architecture, and the row stays open.

Runs
----

Every figure is from the schematic. With the project configuration you
repeat them by running ``make netlists`` and then::

    signoff sim signoff/sagrel.toml rx --corner CORNER
    signoff sim signoff/sagrel.toml prbs7 --corner slow
    signoff sim signoff/sagrel.toml prbs7 --corner fast
    signoff sim signoff/sagrel.toml offset --corner typical --samples 50 --at vdd=1.08

The far-end-crossing-to-rxout figures of the link were read from the
waveform file that the prbs7 testbench writes, at each zero crossing of
far_p - far_n after the warm-up.
