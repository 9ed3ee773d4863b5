Swing above 550 mV at slow MOS and 1.32 V
=========================================

With the drawn core extracted, the far end of a line settled at 565 to
578 mV on PRBS7 at ss, 1.32 V, 0 C with wcs passives (``signoff sim
signoff/sagrel.toml prbs7 --corner cold --at vdd=1.32``, design before the
fix), against the specification's 550 mV. A line held high for 20 us after
one edge (``idle`` testbench, same core) read 589.8 mV there, 555.9 mV at
ss, 1.32 V, 85 C and 520.1 mV at typical. No testbench had run slow MOS at
1.32 V and 0 C, and no testbench held a line longer than 350 ns without a
load, so neither case showed.

Cause
-----

Two effects add up. The high level is the static trip of the ratioed
sensing inverter plus the overshoot while the pull-up is cut off through
sense, up_b and up_gate. Both grow at slow MOS, at cold and with vdd_tx.
The static trip of the old 2.8u/0.13u NMOS against the 0.15u/2u PMOS was
0.35 V at typical and 0.44 V at ss, 1.32 V, 0 C, and the far end settled
100 to 170 mV above it. The wiring of the drawn core adds about 50 mV to
the schematic's level.

A held line also climbed 30 to 35 mV above its sampled level within
20 us at every corner. The hold device MH can only source current. To
stop it, the pair must drive hold_gate almost to vdd_drv, which it does
only with a line 20 to 30 mV above the sample, because the leakage that
pulls the line down is about 0.1 nA while MH still sources 0.3 nA at
0.2 V of gate drive.

Attempts
--------

Each was run in a scratch testbench on the schematic at ss, 1.32 V, 0 C
(one rising edge, the level 19.5 ns later) and, for the hold path, with a
20 us idle and the ``loop`` stimulus at the four corners. None of these
scratch decks is kept.

.. list-table::
   :header-rows: 1

   * - Change
     - Settled level, mV
     - Held after 20 us against the sample, mV
     - Loop ripple typical, slow, fast, cold, mV
   * - none
     - 522
     - 538 against 519
     - 1.9, 4.7, 13.1, 10.1
   * - sensing PMOS 0.15u/4u
     - 523
     -
     -
   * - up_b and up_gate drivers doubled
     - 517
     -
     -
   * - sensing NMOS 5.6u, 8u, 11.2u
     - 493, 480, 468
     -
     -
   * - sink 0.15u/4u on hold_gate
     -
     - 511 against 510
     - 14.7, 13.5, 26.4, 13.8
   * - sink 0.15u/20u gated by b
     -
     - 516 against 517
     - 4.3, 10.6, 7.6, 15.7
   * - sink mirrored from the pair, a fifth
     -
     - 525 against 518
     - 1.2, 6.5, 10.0, 10.7

A longer sensing PMOS does not move the level, because the cut-off delay,
not the static trip, sets most of it. A sink driven from hold_gate acts as
a class A output stage whose balance point moves with the corner, so the
hold loop lost its settling and the ripple rose to 13 to 35 mV. A fixed
bleed gated by b needs a 20 um long device and still rippled by 15.7 mV at
cold. Note that the loop ripple of the schematic at fast and cold was
already above 10 mV before any change. The row is judged with the core
extracted, where it read 7.99 and 8.59 mV.

Fix
---

The sensing NMOS MN1 is now 11.4u/0.13u in six fingers, and the sensing
PMOS MP1 0.15u/1u. Most of the level is the time that the sense node takes
to fall once the line passes the static trip, about 0.8 ns at ss, 1.32 V,
0 C with the old sizes, while the near end keeps rising. The wider MN1
pulls the sense node down sooner, which shortens the cut-off. The wider
MN1 alone also lowered the static trip at every corner, to 0.20 V at ff,
1.08 V, 85 C, and the shorter MP1 lifts it by about 20 mV again for about
0.7 uA more crowbar current while a line is high. The static trip is now
0.33 V at typical, 0.42 V at ss, 1.32 V, 0 C and 0.23 V at ff, 1.08 V,
85 C.

The hold path copies the current of the pair's line-side branch with MHM2
into the diode MKD, and MHK sinks a twentieth of it from the line. MH
therefore always sources a defined current, and a held line stays within
about 10 mV of its sample. A fifth, as first drawn, held the level a few mV
closer, but at ff, 1.08 V, 85 C the loop testbench read 18.95 mV of ripple
against 16.04 mV before the sink (``make crossings``, core extracted),
because the extra sink pulls the line down until the hold loop catches up.
On the schematic at that crossing the ripple reads 18.54 mV without the
sink, 21.47 mV with a fifth, 20.55 mV with a tenth and 19.83 mV with a
twentieth (scratch decks of the loop stimulus). MHK carries no current while the line
is low, and the pair's tail is off whenever the hold is disabled, so the
sink is off then too.

At 85 C the store droops, about 40 mV per us at ff, 1.08 V, 85 C, and the
line follows it. MSL carries 2.3 nA there, yet a 3 um long MSL gave a faster
droop (58 against 42 mV per us), and buffering the gate of MHB or removing
the dummy MSD did not change it (scratch runs on the schematic), so the
path is not yet understood. A line held long enough at 85 C falls to the
static trip and is topped up there, so the trip sets the lowest level of a
long idle.

Results
-------

From ``signoff run signoff/sagrel.toml`` with the core extracted:

.. list-table::
   :header-rows: 1

   * - Case
     - Before, mV
     - After, mV
   * - PRBS7 far-end swing, ss, 1.32 V, 0 C
     - 565 to 578
     - 507 to 526
   * - PRBS7 far-end swing, ss, 1.32 V, 85 C
     - 534 (note on the crossings)
     - 457 to 475
   * - 20 us idle, level at its end, ss, 1.32 V, 0 C
     - 589.8
     - 524.8
   * - 20 us idle, level at its end, ss, 1.32 V, 85 C
     - 555.9
     - 470.5
   * - 20 us idle, level at its end, typical
     - 520.1
     - 441.1
   * - 20 us idle, lowest level, ff, 1.08 V, 85 C
     -
     - 228.8

The "before" figures come from the same testbenches on the core before the
fix. Every crossing of 1.08 and 1.32 V with 0 and 85 C for typical, slow and
fast MOS is now a row, and the README and the datasheet give the table.

The PRBS7 swing at the four corners went down by 30 to 60 mV, the charge per
bit at typical from 0.580 to 0.556 pC, and the vdd_tx charge at typical
rose from 0.109 to 0.118 pC against the project's 0.12 pC, because the
sense node switches more capacitance. The delay at slow went from 2.77 to
2.72 ns. The 1010 saving at typical went from 22.12 to 21.38%, and at fast
from 17.76 to 15.77%.

The loop ripple with 10 mismatch samples at typical reads 2.54 to 10.15 mV,
1 sample over 10 mV, where the core before read 2.06 to 9.17 mV. With the
sink at a fifth it read 1.31 to 23.46 mV, and with the shorter MP1 0.97 to
15.25 mV. At cold the 10 samples read 2.36 to 12.91 mV, 3 over 10 mV,
against 3.44 to 19.09 mV, 4 over, before (``signoff sim
signoff/sagrel.toml loop --corner cold --samples 10``). Every change of the
drawn core changes the draws of every sample, so these sets are not the
same samples. On the schematic the same 10 samples give a held-level sigma of
7.3 mV against 11.3 mV before, and at cold 4.15 to 20.40 mV of ripple
against 4.74 to 25.24 mV (``signoff sim signoff/sagrel.toml loop --corner
typical --schematic --samples 10``, and the same at cold). The spread
therefore comes from the offset of the hold pair and its mirror in both
cores. Larger mirror or pair devices (0.3u/2u to 0.6u/4u mirrors, 2u to
8u pairs, schematic runs of the same kind) narrowed the ripple's sigma to
2.0 to 2.8 mV but raised the nominal ripple to 15 to 44 mV, because they
slow the start of the hold loop and load the store. A hold whose level moves at
most 1.7 mV sigma is still open, and the row is on the list of open items.
