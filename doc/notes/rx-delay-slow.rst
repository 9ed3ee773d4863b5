Receiver delay at the slow corner
================================

The receiver stage of the link, from the far-end crossing to rxout at vdd/2,
must take at most 0.45 ns at the slow corner in the PRBS7 link, within 40 uA
at every corner. It now reads 0.324 to 0.391 ns there, against 0.80 to
1.04 ns before this change.

Design
------

The receiver is still a self-biased Bazes core behind two PMOS source
followers, with an inverter at rxout. Five things changed:

- The gates of the PMOS pair (MP1, MP2) take the lines themselves, and only
  the NMOS pair (MN1, MN2) takes the follower outputs. At slow the PMOS gate
  on the high line keeps 0.26 V of drive, against 0.07 V when it took the
  follower output, so the PMOS half no longer turns off in either data
  state.
- The followers are narrower (3u/0.3u instead of 12u/0.3u) and their n-wells
  are on vdd_rx. Both lift fol_p and fol_n, by about 130 mV at balance at
  slow, so that the NMOS pair stays on with its line low.
- The bias branch (MP1, MN1) is half the output branch. MP2 and MN2 are each
  two fingers of MP1 and MN1, so that both branches run at the same current
  density and out sits exactly at the bias level at balance. A half-width
  branch with a single wider finger did not, and gave 14 mV of systematic
  offset.
- A MIM capacitor CK (7 um x 7 um, about 75 fF) joins in_p to the bias node,
  and a matching MIM CD from in_n to vss gives in_n the same load. When in_p
  falls, bias is pulled down at once and the PMOS tail that a rising out
  needs opens before the bias branch has turned over, and the reverse on a
  rising in_p.
- The tail resistor RTS is twice as long (0.5 um x 21 um, about 11 kohm),
  with the same 30 um x 30 um MIM (CTS) beside it, and the output inverter's
  NMOS grew from 0.75u to 1.5u, which brings its trip down towards the
  balance level of out.

RTS holds the worse idle state at fast to 37.0 uA. In that state, with in_p
low, the bias branch conducts from rail to rail.

Figures
-------

Every figure is from the schematic of the receiver. The prbs7 runs have the
transmitter core extracted, so their stage figures hold for the receiver
only. The receiver stage is ``stage_rx_ns`` (worst) and ``stage_rx_min_ns``
(best) of the 64 measured transitions.

.. list-table::
   :header-rows: 1

   * - Figure (testbench)
     - typical
     - slow
     - fast
     - cold
   * - Receiver stage in the link, worst, ns (prbs7)
     - 0.247
     - **0.391**
     - 0.196
     - 0.454
   * - Receiver stage in the link, best, ns (prbs7)
     - 0.196
     - 0.324
     - 0.113
     - 0.247
   * - PRBS7 errors (prbs7)
     - 0
     - 0
     - 0
     - 0
   * - Idle current, mean of both states, uA (rx)
     - 17.0
     - 7.4
     - 34.1
     - 5.8
   * - Idle current, worse state, uA (rx)
     - 19.6
     - 9.3
     - **37.0**
     - 6.5
   * - Receiver delay, ns (rx)
     - 0.20
     - 0.29
     - 0.17
     - 0.28
   * - Input capacitance, fF (rx)
     - 99
     - 106
     - 89
     - 109
   * - Gain, dB (rx)
     - 21.2
     - 21.2
     - 21.1
     - 22.9
   * - Start-up, worst case, ns (startup)
     - 43.3
     - 82.0
     - 29.9
     - 65.9

The stage budget is set at slow alone. At cold the stage spreads more,
from 0.247 to 0.454 ns, and the setup margin of prbs7 there is 1.59 ns.

The offset sigma is 8.3 mV in 50 samples at typical and 1.08 V (offset),
with a mean of -3.8 mV and samples from -28.2 to 10.4 mV, against 4.91 mV
before. The bench sweeps in_p over 30 mV either side of the common mode, so
a sample beyond about 3 sigma below the mean would leave the sweep. With the
followers at 2u the same seed put one sample outside it.

The receiver decides correctly with the line common mode anywhere from 0 to
0.45 V. With in_n held at 0.1, 0.2, 0.3 and 0.45 V and in_p swept 150 mV
about it, rxout is at its rails 100 mV either side at every corner, and the
trip lies within 23 mV of in_n (DC sweep of a deck in the build area with
the kit's corner models). The old receiver failed that sweep at 0.45 V and
cold. The systematic part of the offset grows with the supply, to -13 to
-22 mV at fast, because the trip of the output inverter moves away from the
balance level of out there.

Cause
-----

In the link the far-end difference crosses zero at only about 0.3 V/ns at
slow, and the old core was slow in two ways. Its idle state left one tail
nearly off, so that the bias node had to swing about 0.33 V before out could
move, and its stacked complementary branches ran in weak inversion at 1.08 V,
so that out then slewed at about 1.4 V/ns. The output inverter, fed by that
ramp, added another 0.2 ns. Holding the bias node at its balance level with
an ideal source made the old core slower (1.54 ns), so the bias swing itself
is what drives out, and it had to become faster, not smaller.

The split input and the higher follower levels keep both halves of the core
conducting, and the kick through CK lets the bias node start at once. The
data history now moves the stage by 67 ps instead of 240 ps. The output
inverter takes about 0.2 ns of the stage. A wider inverter (2.2u/1.5u or
3u/2u) loads out more than it gains.

Remaining exposure
------------------

- In the idle state with in_p high at slow, the PMOS tail has 0.43 V of
  drive and the receiver draws 5.6 uA, against 9.3 uA in the other state.
  After a single bit the bias node sits about 0.13 V below its level after a
  long run (0.47 against 0.60 V), so it does not settle within one bit in
  that state. The kick through CK, not the idle bias, carries the next edge,
  and the stage spread above includes this.
- RTS and CTS settle with about 15 ns, longer than a bit. A smaller CTS
  (10 um x 10 um) raised the worst stage to 0.55 ns and no CTS to 0.75 ns in
  the replay deck described under Attempts.
- The idle current rises when the line swing is small. With in_p at 0 V and
  in_n at 0.2, 0.12 and 0.08 V the receiver draws 50.3, 67.9 and 84.4 uA at
  fast, against 47.9, 46.8 and 39.5 uA before. At the far-end swing of the
  fast corner (about 480 to 510 mV in prbs7) it draws 37.0 uA.
- At ff, 1.32 V and 85 C the worse state draws 39.9 uA (DC operating point of
  a deck in the build area with the kit's ff models), against 39.8 uA before.
- The input capacitance grew from 13 to 22 fF to 89 to 109 fF, mostly CK and
  CD. In prbs7 at slow the far-end stage grew from 0.685 to 0.711 ns and the
  smallest far-end swing fell from 386 to 376 mV.
- The typical idle current grew from 9.0 to 17.0 uA, which costs about
  0.04 pC per bit on the saving. In prbs7 the receiver now takes 0.094 pC
  per bit at typical and 0.182 pC at fast.

Attempts
--------

Each attempt below was run in a deck in the build area that replays the
near-end waveforms of a prbs7 run at slow into the two pi lines and the
receiver, with the kit's slow models, and measures every far-end crossing
to rxout as the prbs7 testbench does. The deck reproduced the old receiver
at 0.799 to 1.039 ns. Idle currents at fast are DC operating points with the
far ends at 0.4 and 0 V. The rows are in the order they were run, and each
started from the one before unless it says otherwise.

.. list-table::
   :header-rows: 1

   * - Change
     - Stage at slow, best to worst (ns)
     - Idle current at fast, in_p high and low (uA)
   * - Old receiver with its bias node held at the balance level (ideal
       source)
     - 0.968 to 1.544
     -
   * - Old receiver with the PMOS pair on the lines
     - 0.539 to 0.701
     - 17.8, 60.2
   * - Follower wells on vdd_rx, PMOS pair 2.5u, NMOS pair 3u/0.13u
     - 0.481 to 0.639
     - 32.1, 55.4
   * - Two output inverters, or one at twice the width
     - 0.490 to 0.745
     - about the same
   * - Core twice as wide, no RTS
     - 0.379 to 0.457
     - 76.4, 283.8
   * - Followers 2u/1u
     - 0.301 to 0.424
     - 214.8, 290.5
   * - Follower sources 0.6u/0.5u, with and without the follower MIMs
     - 0.250 to 0.411, 0.714 to 0.813
     - 324.2, 307.5
   * - With the MIMs, core supply from a PMOS current limiter mirrored from a
       Vgs/R reference, in place of RTS and CTS, core 1 to 2 times as wide
     - 0.22 to 0.68
     - 22.4 to 33.5, 31.6 to 40.2
   * - Current limiter, follower sources from the reference
     - 0.603 to 0.772
     - 37.8, 43.1
   * - PMOS pair only, NMOS mirror load
     - 0.639 to 0.856
     - 33.4, 49.4
   * - From the third row: bias branch at half width as fingers, RTS 21u,
       output NMOS 1u
     - 0.476 to 0.591
     - 18.7, 37.3
   * - CK of 10, 25 and 50 fF (ideal), no CD
     - 0.462 to 0.563, 0.445 to 0.522, 0.412 to 0.466
     - 18.7, 37.3
   * - CK and CD of 5.7, 7 and 8 um (MIM)
     - 0.405 to 0.459, 0.371 to 0.423, 0.324 to 0.407
     - 18.7, 37.3
   * - CK and CD of 7 um, CTS of 10 um or none
     - 0.351 to 0.548, 0.338 to 0.748
     - 18.7, 37.3
   * - CK and CD of 7 um, followers 6u and 3u
     - 0.339 to 0.397, 0.310 to 0.377
     - 23.2, 37.2 and 31.2, 37.1
   * - Followers 1.5u, or 2u/0.5u
     - 0.268 to 0.375, 0.262 to 0.378
     - 39.2, 36.9 and 39.8, 36.9
   * - Followers 2u, RTS 24u
     - 0.284 to 0.376
     - 35.9, 35.3
   * - As above, NMOS tail 2.5u and output NMOS 1.5u
     - 0.288 to 0.431
     - 32.3, 33.7
   * - Followers 3u, RTS 21u, output NMOS 1.5u (kept)
     - 0.317 to 0.391
     - 31.2, 37.1

The current limiter held the fast corner under 40 uA without RTS, but
starved the core at slow during each edge, because its supply node has no
reservoir like CTS. The receiver with 2u followers and RTS 24u was the
fastest within 40 uA and read 0.292 to 0.378 ns in prbs7 at slow, but one
offset sample of the fixed seed left the sweep of the offset testbench, so
the followers went back to 3u.

Planted fault
-------------

The planted fault of the follower floors (MKP and MKN at 0.15u/0.4u instead
of 0.15u/4u) was regenerated against this schematic. Applied to a copy, it
reads 67.2 uA mean and 70.2 uA in the worse state at fast (rx), so
the rows rx_current and rx_current_worst catch it.

Runs
----

You repeat the figures by running ``make netlists layout`` and then::

    signoff sim signoff/sagrel.toml prbs7 --corner CORNER --samples 0
    signoff sim signoff/sagrel.toml rx --corner CORNER --samples 0
    signoff sim signoff/sagrel.toml startup --corner CORNER --samples 0
    signoff sim signoff/sagrel.toml offset --corner typical --samples 50 --at vdd=1.08

for each of typical, slow, fast and cold.
