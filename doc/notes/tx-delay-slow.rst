Transmitter delay at the slow corner
====================================

The transmitter part of the slow-corner delay (d pin to far-end crossing) was
cut from 2.49 ns to 2.06 ns, against 1.25 ns in the stage budget of the plan.
The prbs7 delay at slow now reads 3.35 ns with the receiver unchanged. The
stage budgets are not met, and this note gives the figures, the reason and
the attempts.

What was seen
-------------

The stages were read from the waveforms of the prbs7 testbench, rerun with
``xtx.pass_on`` and both ``up_gate`` nodes saved. Share start is ``pass_on``
rising through vdd/2, pull-up on is the rising driver's ``up_gate`` rising
through vdd/2, and the far-end crossing is ``far_p = far_n``. Each figure is
the range over the 64 measured transitions, on the schematic.

==============================  ==============  ==============  ===========
Stage                           First circuit,  Now, slow       Budget,
                                slow                            slow
==============================  ==============  ==============  ===========
d to share start                0.42 to 0.61    0.37 to 0.44    0.35
share start to pull-up on       1.11 to 1.79    1.04 to 1.18    0.50
pull-up on to far-end crossing  0.22 to 0.57    0.42 to 0.50    0.40
d to far-end crossing, worst    2.49            2.06            1.25
far-end crossing to rxout       1.08 to 1.31    1.17 to 1.29    (receiver)
==============================  ==============  ==============  ===========

At typical the same stages read 0.24 to 0.29, 0.72 to 0.81 and 0.36 to
0.40 ns, 1.46 ns from d to the far-end crossing, and the prbs7 delay is
2.04 ns. The prbs7 figures come from
``signoff sim signoff/sagrel.toml prbs7 --corner slow`` and ``--corner
typical``.

Cause
-----

Most of the second stage is the window itself, 0.72 to 0.86 ns at slow, and
the window cannot be cut without losing the saving at typical. In a scratch
testbench of both pi lines and the kit pass gates, switched by an ideal
pulse, the charge shared per transition at typical was 0.295, 0.322, 0.345
and 0.364 pC for windows of 0.28, 0.38, 0.48 and 0.58 ns, against 0.45 pC
for a complete share. The pass-gate drive and its gating cost 0.085 to
0.09 pC per transition in the transmitter logic, and the supply charge
without recycling is about 1.23 pC per bit. A saving of 20 % at typical
therefore needs about 0.5 ns of window at typical. The window is an RC stage
and one detecting inverter, and its gate part slows down about 1.7 times at the
slow corner while the RC grows about 1.2 times, so the window at slow comes out
about 1.4 times its typical length. Larger gates in the window path
(AOI22 1u/2u, NAND4 2.5u, pass-gate buffer 2.5u/3u) made the first stage
faster but the window at slow longer (0.72 to 0.87 ns against 0.64 to
0.78 ns in the same scratch testbench). A window that is shorter at slow than at
typical, which the stage budget and the saving need together, was not
found.

The third stage is set by the far ends. After a 0.4 ns share at slow the
far ends still differ by about 0.28 V, and they can only follow the near ends
through 500 ohm and 1 pF. With a pull-up of 10 um and a pull-down of 6 um it
read 0.44 to 0.49 ns, still above its budget.

Attempts
--------

All attempts below are scratch runs of the schematic netlists at the slow
corner on a 9-bit pattern, with save1010 at typical for the saving, unless a
signoff command is named.

1. Pull-up gate as a NOR2 of ``up_b`` and ``pass_on``, pull-up 10 um,
   pull-down 6 um. With a window of 0.31 to 0.38 ns at slow, d to far-end
   crossing took about 1.5 ns. With a window of 0.36 to 0.41 ns at typical,
   the saving at typical was 14.8 %, because the 5 um PMOS devices on
   ``pass_on`` raised the pass-gate overhead to 0.124 pC per transition.
2. ``pass_off`` as the supply rail of the pull-up and pull-down gate
   drivers, which removes one stage from the closing path: second stage 0.65
   to 0.70 ns, d to far-end crossing 1.6 ns, saving 13.6 % at typical
   (overhead 0.142 pC, because the rail carries the drains of four wide
   PMOS devices).
3. The scheme in the note on the share window, with the window set for the
   saving: d to far-end crossing 2.06 ns at slow (prbs7, slow), saving
   21.64 % at typical (``signoff sim signoff/sagrel.toml save1010 --corner
   typical``). With the rhigh resistor at 6 um instead of 7 um it read
   2.02 ns and 21.12 %, without the hold-path devices on ``pass_off``.

A short window alone does not close the row either. With the rhigh resistor
at 2 um the window read 0.20 to 0.28 ns at slow, the second stage 0.44 to
0.54 ns and the third 0.57 to 0.65 ns, about 1.55 ns from d to the far-end
crossing. With the resistor at 3 um the saving at typical read 12.75 %.
