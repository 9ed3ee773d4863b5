Loop ripple after the first cut-off
===================================

The loop bench reads a far-end ripple of 98 mV at typical, against a limit
of 10 mV (loop without the receiver, typical, final schematics). After the
first cut-off the far end sits near 0.45 V. The 1 uA load then drains the
line for about 200 ns until it reaches the static trip point near 0.35 V,
and only then does the loop top it up. The ripple is therefore the gap
between the cut-off level and the static trip point, not an unstable loop.
The top-ups over the last 100 ns still add about 40 mV.

A sensing inverter four times larger (8u/0.13u against 0.3u/1u) cut the
ripple only to 60 mV while the crowbar current rose to about 6 uA. A pull-up
of 2 um instead of 5 um gave 84 mV. The response of a ratioed inverter that
draws a few uA is logarithmic in the line slew, so the sizes cannot close the
gap. The miss stays open. A fix needs a faster comparison at the same
current, for example a sense node that is precharged close to the gate
threshold of the NAND4.
