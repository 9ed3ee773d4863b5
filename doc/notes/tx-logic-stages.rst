Logic stages of the transmitter at slow
=======================================

Two logic stages of the transmitter lie on the PRBS7 delay at the slow
corner: the share stage, from ``d`` to ``pass_on`` high, and the close
stage, from ``pass_on`` low to the pull-up gate high. This note gives the
attempts to shorten them, with the figures of the core extracted. None of
them is in the schematics. The best (attempt 4) bought 0.111 ns at slow,
but it moved the held level under mismatch, so that the loop testbench at
typical read 10.74 mV in one of 10 samples against 10 mV (see Not kept). The window, the pass gate, the
line drivers (MNPU, MNPD) and the hold path are as the note on the share
window describes them.

Sizes of attempt 4
------------------

===========  ==============  ==============  ===================================
Device       Before          Now             Stage
===========  ==============  ==============  ===================================
MNB1         1 um            2 um, ng=2      share, rising ``d`` (``dd_b`` falls)
MPB1         2 um            3 um, ng=2      share, falling ``d`` after one bit
MPF          2 um            4 um, ng=2      close (``pass_off`` rises)
===========  ==============  ==============  ===================================

In the layout, MNB1, MPB1 and MPF each have two fingers. The stack of the
``pass_off`` inverter in the middle tier is one gate pitch wider, so every
corridor of ``layout/txcore.tcl`` beyond it moved out by 0.6 um (2.66,
12.49, 17.16 and 27.52 um, and the ``ref`` stack at 37.24 um). Nothing
else changed in the script.

Where the time goes
-------------------

The per-edge figures below are from a short run of the extracted slow
deck of ``build/runs/base_slow`` with the internal nodes saved (160 ns,
``build/runs/probe_base``). Times are in ps from ``d`` at half supply
for the share, and from ``pass_on`` falling through half supply for the
close.

==========================  ==========  ==========  ===========  ===========
Node at half supply         rising d    falling d   rising d,    falling d,
                            after run   after run   one bit      one bit
==========================  ==========  ==========  ===========  ===========
``dd_b``                    97          87          95           88
other pull-up gate falls    (low)       (low)       126          193
``window``                  299         143         343          324
``pass_on``                 375         217         420          400
==========================  ==========  ==========  ===========  ===========

On a rising ``d`` the window gate cannot start until ``dd_b`` has fallen
well below half supply, because MNW3 holds ``window`` low and MPW2 only
turns on then. With MNB1 at 1 um, ``dd_b`` (10.4 fF of wiring and about
9 um of gates) falls slowly, so the rising edge is 0.16 ns slower than the
falling one, which opens on ``d`` itself (MPW4). After a single bit, the
window also waits for the other driver's pull-up gate, which MNX pulls down
against MPU until ``up_b`` has risen through the 0.4 um PMOS of the NAND3.

At the close, ``up_b`` is already low 72 to 76 ps before ``pass_on`` falls,
``pass_off`` crosses half supply 112 to 120 ps after it, and the pull-up
gate 296 to 303 ps after it. MPF charges ``pass_off`` (8 fF of wiring, MPU
and MPD2 of both drivers and the hold gates), one pull-up gate through MPU
and one pull-down gate through MPD2 and MPD3, so the pull-up gate follows
``pass_off`` and MPF sets the stage.

Note that the window closes at a time fixed by the RC stage from the ``d``
pin, whatever the opening time. A faster share stage therefore lengthens
the window and leaves ``pass_on`` low at the same time, so it takes little
off the delay (attempt 2). Only the close stage and what follows it
shorten the delay.

Results
-------

PRBS7 at slow, core extracted, each from ``signoff sim
signoff/sagrel.toml prbs7 --corner slow --samples 0 -j 1 --out RUN``:

==================  =================  =================  ======
Figure              Schematics         Attempt 4          Budget
                    (base_slow)        (c3_slow)
==================  =================  =================  ======
delay_ns            2.768              2.657              2.0
stage_share_ns      0.420              0.417              0.30
stage_window_ns     0.900              0.906              0.55
stage_close_ns      0.303              0.233              0.15
stage_far_ns        0.981              0.937              0.45
stage_rx_ns         0.355              0.346              0.45
window_spread_pct   17.8               16.0               10
setup_ns            2.231              2.342              1.0
q_tx_pc             0.0904             0.0931
==================  =================  =================  ======

With attempt 4 the worst share edge is a rising ``d`` after a single bit (0.417 ns);
after a run, a rising ``d`` takes 0.344 ns (0.375 before) and a falling
one 0.231 ns. The far-end stage is 44 ps shorter as well, because MPD2 and
MPD3 supply the other driver's pull-down gate from ``pass_off``, so the
pull-down starts earlier.

Checks
------

The table gives the rows that a change of these stages must keep, with the
core extracted, each from ``signoff sim signoff/sagrel.toml BENCH --corner
CORNER --samples 0 -j 1`` in the run folder ``c3_BENCH_CORNER`` (prbs7 at
typical and slow in ``c3_typical`` and ``c3_slow``). The column Before gives
the figure of the committed state before this change.

=======================  =======  =======  =======  =======  ========================
Figure                   typical  slow     fast     cold     Before, or limit
=======================  =======  =======  =======  =======  ========================
save1010 saving_pct      21.78    16.99    17.52    21.64    22.12 at typical, at
                                                             least 21.5
save1010 overlap_ps      0        0        0        0        0
prbs7 errors             0        0        0        0        0
prbs7 q_tx_pc            0.1125   0.0931   0.1351   0.0892   0.109 at typical, at
                                                             most 0.115
prbs7 delay_ns           1.769    2.657    1.299    2.841
prbs7 setup_ns           3.230    2.342    3.700    2.158
loop ripple_mv           5.97     3.10     10.46    7.27     6.01, 3.09, 10.59, 7.31
=======================  =======  =======  =======  =======  ========================

``signoff run signoff/txcore.toml`` ends SIGNOFF PASS (DRC, LVS, extraction,
near-end swing and the planted fault, ``build/runs/c3_txcore_signoff``), and
``make rules`` reports 0 violations. The core with these sizes was 76.9 um by 33.3 um.

Every row of the table is kept but one. The held-line ripple at slow reads 3.102 mV
against 3.089 mV for the committed state (``base_loop_slow``, run again from
that commit), so it is 0.013 mV above, and this row is not met as written.
The far end at slow settles 0.13 mV lower than before at its peak and 0.15
mV lower at its least. The difference is under the solver's relative
tolerance (1e-4 of the 0.47 V level is 0.05 mV), but no run separates it
from a real effect, and attempts 5 and 6 show that it comes with the faster
``pass_off``. The hold path and the pull-up, which set this ripple, are
outside this change.

The extracted wiring of the nets next to the enlarged devices, from the
same extraction as ``c3_slow`` (before in parentheses, from ``base_slow``):
``d`` 11.0 fF (10.3), ``dd_b`` 11.6 fF (10.4), ``pass_on`` 7.1 fF (6.7),
``pass_off`` 8.2 fF (8.0) and ``window`` 6.3 fF (6.0).

What is left
------------

Neither stage meets its budget at slow, and the edges were not probed again
after the change. MPF turns on fully only near the bottom of the ``pass_on``
edge, so the fall of ``pass_on`` through the window gate's NMOS stack and
MNT is the next part of the close stage to look at. After a single bit the
share stage still waits for MNX to win against MPU, until the NAND3 raises
``up_b`` through its 0.4 um PMOS. A faster share stage takes time off the
delay only if the resistor is shortened so that the window keeps its length
(attempt 2 opened the window 63 ps earlier), which is a change of the window
and was not made here.

Attempts
--------

Every figure is from ``signoff sim`` with the core extracted from
``make netlists layout``, at slow unless a corner is named, in the run
folder given under ``build/runs``.

1. Baseline (``base_slow``): delay 2.768 ns, stages 0.420, 0.900, 0.303,
   0.981 and 0.355 ns, q_tx 0.0904 pC. The edges above are from
   ``probe_base``, an ngspice run of a copy of that deck.
2. Input buffer 2 um and 3 um, MNX 2 um (two fingers) and MPU 4 um
   (``c1_slow``): share 0.357 ns, close 0.296 ns, delay 2.755 ns, q_tx
   0.0977 pC. The share gain went into the window (rising window 0.909
   against 0.865 ns), and MPU did not shorten the close because the
   pull-up gate follows ``pass_off``. Not kept: 13 ps of delay for 8 % more
   vdd_tx charge.
3. Attempt 2 with MPF 4 um (``c2_slow``): share 0.382 ns, close 0.223 ns,
   far 0.929 ns, delay 2.641 ns, q_tx 0.1004 pC. Scaled from the other
   runs, q_tx at typical would be about 0.121 pC, over the bar of 0.115 pC
   for a change of these stages, so it was not kept.
4. Input buffer 2 um and 3 um with MPF 4 um, MNX and MPU as before
   (``c3_slow``, ``c3_typical``): the sizes above. Delay 2.657 ns, q_tx at
   typical 0.1125 pC. Not kept (see Not kept).
5. Attempt 4 with the input buffer as before, only MPF at 4 um
   (``v5_loop_slow``, loop at slow only): 3.097 mV. Not run further.
6. Attempt 4 with MPF at 3 um (``v6_loop_slow``, loop at slow only):
   3.100 mV. Not run further.

Attempts 5 and 6 were run to find a size that keeps the ripple at slow at
or under 3.089 mV, and neither does, so attempt 4 stands with that row
open.

Not kept
--------

Attempt 4 was first merged on top of the sample dummy of 0.4 um (note on
the held-line ripple at fast and the sample dummy). With the core extracted
the loop testbench then read 4.16, 3.55, 7.86 and 8.54 mV at typical, slow,
fast and cold, but 0.98 to 10.74 mV in 10 samples at typical, with 2
samples over 10 mV, against 2.06 to 9.17 mV with the input buffer and
``pass_off`` inverter as before. A dummy of 0.35 um with attempt 4 read
1.37 to 12.20 mV, one sample over. The specification's row on the held line
under mismatch outweighs 0.11 ns on a delay row that stays missed, so the
schematics keep MNB1 at 1 um, MPB1 at 2 um and MPF at 2 um.
