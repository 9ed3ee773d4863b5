Held level under mismatch
=========================

The sampled hold path in each driver keeps a line that is held high at the
level it had just after the cut-off. Its level rests on the NMOS pair
(MHA, MHB) and on the PMOS mirror (MHL, MHM), so the pair and mirror offsets
move the held level directly, and the loop testbench reads that offset as
ripple. The row of at most 10 mV is met at every corner on the nominal
schematic, but not in every sample of a 10-sample mismatch run. Some
mismatch samples also have no DC operating point. The note on the held-line
ripple at fast and the sample dummy gives the later fix of the systematic
part, after which every one of 10 samples at typical meets the row with the
core extracted (2.06 to 9.17 mV).

What was seen
-------------

The hold path is the one of the first circuit (pair 1u/1u, mirror 0.15u/1u
and 0.155u/1u), now with the share window of the note on the share window.
The figures are from the schematic, each from
``signoff sim signoff/sagrel.toml loop --corner CORNER``, with
``--samples 10`` where a range is given.

========  ==============  ======================
Corner    ripple_mv       ripple_mv, 10 samples
========  ==============  ======================
typical   1.93            0.78 to 15.09
slow      3.32
fast      4.48
cold      8.40            2.73 to 18.15
========  ==============  ======================

Three of the ten samples at typical (11.8, 14.8 and 15.1 mV) and three at
cold (14.1, 16.3 and 18.1 mV) read more than 10 mV. In the cold run with samples, samples 1 and 5
failed gmin stepping and source stepping, so their transient started from
the transient operating point. Every sample of the typical run converged.
With the first circuit the typical run read 0.8 to 11.7 mV and the cold run
2.3 to 20.4 mV.

Attempts
--------

Each attempt ran the loop testbench with the new share window (rhigh
resistor of 6 um) and without the tail and preset devices on ``pass_off``
(MHT3, MHU3). Removing those two devices alone moved the held level, so the
nominal ripple read 5.42 mV at typical and 8.12 mV at fast, and 1.23 to
16.32 mV over 10 samples at typical, and the devices were put back.

1. Pair 2u/2u, mirror 0.6u/2u against 0.62u/2u: 12.09 mV at typical and
   11.55 mV at cold on the nominal schematic. The larger pair loads the store
   and the line is held 12 mV under its peak.
2. Pair 1u/1u, mirror 0.6u/2u against 0.62u/2u: 5.46 mV at typical and
   7.61 mV at cold, and 5.09 to 10.35 mV over 10 samples at typical.
3. Pair 1u/1u, mirror 0.6u/2u on both sides: 4.00 mV at typical, 5.87 mV
   at cold and 9.46 mV at fast, and 4.24 to 10.16 mV over 10 samples at
   typical.
4. As attempt 3 with MHM at 0.55u, to lift the held level: 5.80 mV at
   typical, 1.67 mV at cold and 11.40 mV at fast.

The larger mirror narrows the spread (the sigma of the ripple at typical fell
from 5.3 mV to 1.9 to 2.2 mV), but each of these versions leaves the line
held 4 to 6 mV away from its peak at typical, which the spread then adds to,
and attempt 3 has only 0.5 mV of margin at fast on the nominal schematic. The hold path
needs either a sample that does not droop at the release or a hold scheme
whose level does not rest on a pair and mirror at all, and it needs a DC path
that gives a line held high one state in every mismatch sample.
