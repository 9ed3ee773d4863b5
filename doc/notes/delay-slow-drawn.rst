Delay at slow with the core drawn
=================================

With the window gate, the compact core and the receiver's new front end,
the PRBS7 delay at slow reads 2.77 ns with the core extracted, against
3.71 ns before and 2.0 ns in the specification. Every stage but the receiver
is over its budget. This note sets the stages beside the budget, gives the
last attempts and explains why the window and the far end cannot be traded
against each other.

Stages
------

Worst transition of ``signoff sim signoff/sagrel.toml prbs7 --corner slow
--samples 0``, core extracted, receiver from its schematic, window resistor
of 8.2 um:

=====================================  ==============================  ========
Stage                                  Now, ns                         Budget
=====================================  ==============================  ========
d to pass_on high                      0.42                            0.30
window, pass_on high to low            0.90 (rise 0.86, fall 0.90,     0.55
                                       single bit 0.76, spread 18 %)
pass_on low to pull-up gate high       0.30                            0.15
pull-up gate high to far-end crossing  0.98                            0.45
far-end crossing to rxout              0.36 (best 0.27)                0.45
d to rxout                             2.77                            1.90
=====================================  ==============================  ========

Before this work the same run read 0.56 to 1.02, 0.95 to 1.18, 0.50, 0.32 to
0.47 and 0.80 to 1.04 ns. The receiver stage is within its budget at slow,
and the setup margin at the capture edge is 2.23 ns at slow and 2.02 ns at
cold.

Window resistor
---------------

With the core drawn and the new receiver, the 6.5 um window resistor of the
schematic design gave 19.72 % at typical, under the specification's 20 %.
The window is 0.1 to 0.15 ns shorter in the extracted core than on the
schematic with 8 fF per net, and the receiver takes more charge (finding
50 of the design review). The resistor was swept with the core extracted,
each figure from ``signoff sim`` of the one testbench at the one corner on a
scratch copy:

==========================  ======  ======  ======  ======  ======
Resistor length, um         6.5     7.2     7.6     8.2     8.8
==========================  ======  ======  ======  ======  ======
save1010 typical, %         19.72   20.79   21.35   22.12   22.83
save1010 slow, %            13.81   15.61   16.50   17.72
save1010 cold, %            18.90                   22.47   23.40
prbs7 slow delay, ns        2.703   2.729   2.744   2.768   2.794
window stage, ns            0.748   0.812   0.847   0.900   0.952
far-end stage, ns           1.127   1.060   1.027   0.981   0.941
receiver stage, ns          0.334   0.341   0.347   0.355   0.364
==========================  ======  ======  ======  ======  ======

8.2 um keeps the typical saving 1.1 points above the project's 21 % and
costs 0.065 ns at slow against 6.5 um.

Why the window does not come off the delay
------------------------------------------

Over the sweep the window and the far-end stage add up to 1.87 to 1.89 ns.
While the pass gates are on, the difference of the far ends only decays
towards zero through the 500 ohm of each line and the pass gate. It never
crosses, so the far-end crossing waits for the drivers. A shorter window
leaves the far ends further apart at the close, and the drivers take that
time back. The sum is set by the line's differential time constant through
the pass gate, about 0.7 ns at slow, and by the NMOS pull-up, whose source rises with the line, so its gate
drive at 1.08 V is small near the 0.45 V line level.

The window itself tracks the rhigh resistor and the MIM capacitor, which
are at their slow values at slow, while the lines are the same at every
corner. The window is therefore 1.5 times its typical length at slow
(0.90 against 0.59 ns), against about 1.1 times for the share time constant.
A window that tracked the lines would be 0.2 ns shorter at slow, but by
the sum above that would move the time into the far-end stage.

Driver attempt
--------------

Stronger drivers shorten the far-end stage, so they were tried on the
schematic (``signoff sim ... --schematic`` at slow, scratch copies):

===============================  ========  ========  ========  ========
Figure                           as built  pull-down pull-up   both
                                           6 um      8 um
===============================  ========  ========  ========  ========
prbs7 slow delay, ns             2.398     2.344     2.334     2.272
far-end stage, ns                0.802     0.717     0.725     0.664
prbs7 slow q_tx, pC              0.0651    0.0676    0.0670    0.0695
loop fast ripple, mV             16.61                         22.69
save1010 typical, %              22.75                         21.89
===============================  ========  ========  ========  ========

Both together buy 0.13 ns at slow, but a stronger pull-up overshoots
further before its sensing inverter cuts it off, and the held-line ripple
at fast grows by 6 mV. The held-line rows are already missed, so the
drivers were left as they are.

Logic stages
------------

A larger input buffer and ``pass_off`` inverter shortened the close stage
from 0.303 to 0.233 ns and the delay to 2.657 ns, but moved the held level
under mismatch, so the row on the held line missed in 2 of 10 samples. It
was not kept (note on the logic stages of the transmitter at slow).

What is left
------------

The delay row stays open at 2.77 ns. The earlier attempts are in the notes
on the window gate (nine attempts on the transmitter), the logic stages of
the transmitter at slow, the transmitter delay at slow and the receiver
delay at slow. Reaching 2.0 ns needs about
0.8 ns from the share, window and far-end stages together, which the
scheme can give only with a driver that starts the far end moving while
the lines still share, or with a shorter window and a lower saving.
