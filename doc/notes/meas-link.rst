Link measurement
================

The prbs7 and prbs7_400 testbenches drive one link (recycling enabled) with
the committed PRBS7 stimulus, 8 warm-up bits and then 127 bits, through 50 ohm
sources with 100 ps edges. Each of vdd_drv, vdd_tx and vdd_rx has its own
source at the corner supply. The deck writes its waves to ``link.txt`` in the
run folder, and ``scripts/measure_link.tcl`` turns them into figures.

Running
-------

You run one bench at one corner from the project root::

    signoff sim signoff/sagrel.toml prbs7 --corner typical

The post script can also be run by hand on a saved wave file::

    tclsh scripts/measure_link.tcl --period 5n --warmup 8 \
        --bits benches/stim/prbs7_200.bits \
        --wave build/signoff/sagrel.sim.prbs7/spec/prbs7/typical/link.txt

Without ``--wave`` it reads ``$SIGNOFF_DIR/link.txt``. The 400 Mb/s bench
takes ``--period 2.5n`` and ``benches/stim/prbs7_400.bits``.

Wave columns
------------

========  ==========================================================
Column    Content
========  ==========================================================
time      simulation time (s)
clk       bit clock at the bench side of its 50 ohm source (V)
d         link data pin (V)
vdd       supply level, taken from the vdd_tx node (V)
rxout     receiver output (V)
far_p     far end of line p (V)
far_n     far end of line n (V)
i_drv     current delivered by the vdd_drv source (A)
i_tx      current delivered by the vdd_tx source (A)
i_rx      current delivered by the vdd_rx source (A)
========  ==========================================================

Figures
-------

Bit k is launched at the k-th rising crossing of clk through vdd/2 (t_k) and
is sampled on rxout at t_k + T, the edge on which the self-test checker
captures it. rxout reads 1 above vdd/2.

============  ================================================================
Figure        Definition
============  ================================================================
errors        measured bits whose rxout sample differs from the bits file
bits          bits compared (the record less the warm-up)
charge_pc     supply charge of all three pins from t_8 to t_8 + 127 T, per bit
q_drv_pc      the vdd_drv part of charge_pc
q_tx_pc       the vdd_tx part of charge_pc
q_rx_pc       the vdd_rx part of charge_pc
swing_min_mv  least far-end swing over the measured bits
swing_max_mv  largest far-end swing over the measured bits
delay_ns      worst delay from d crossing vdd/2 to the next rxout crossing of
              vdd/2 in the same direction, over every measured transition
setup_ns      least time from the last rxout crossing to a sample instant
hold_ns       least time from a sample instant to the next rxout crossing
============  ================================================================

The swing of a bit is the far-end voltage of the line that the bit drives high
minus that of the other line, taken 0.2 ns before the bit ends. Ones measure
line p high and zeros measure line n high, so both lines are covered. Because
the low line is pulled to ground, this equals the single-line swing. A link
with reversed polarity gives a negative swing.

Failures
--------

The script prints a message on stderr and exits with status 1, so that the
run fails, when any of the following holds:

- the wave or bits file is missing, empty or holds a field that is not a
  number, or a row has the wrong number of fields
- a column is missing
- the clock edges do not fall on the grid of ``--period`` within 2% of a
  period
- the d pin does not hold the bits of the bits file, so the record and the
  bits file differ
- the record ends before the last sample instant
- a d transition has no rxout transition after it
- any transition reaches rxout T + 0.1 ns or more after the d pin (the figures
  are printed first, and errors is then non-zero)

Start-up
--------

The startup bench holds four links, each with its own supplies. Order a ramps
vdd_rx over 10 to 20 ns while vdd_tx and vdd_drv stay at 0 (both lines low),
and ramps vdd_tx and vdd_drv over 110 to 120 ns. Order b is the reverse. Each
order runs with data held at 0 and at 1, and the data source follows vdd_tx,
so the d pin is never driven above an unpowered logic supply. The run lasts
600 ns and writes ``startup.txt``. The post line is::

    tclsh scripts/measure_startup.tcl

=============  ================================================================
Figure         Definition
=============  ================================================================
settle_ns      worst over the four cases of the time from the later supply at
               90% to the moment from which rxout is correct (above 0.9 vdd for
               data 1, below 0.1 vdd for data 0) and the vdd_rx current is
               within 10% of its final value, both to the end of the run
rx_current_ua  largest settled vdd_rx current of the four cases
=============  ================================================================

The final current is the mean over the last 20 ns. The measurement fails if
that mean differs from the mean of the 20 ns before it by more than 2%, if the
current leaves its 10% band within the last 20 ns, if rxout is wrong at the end
of the run, or if a supply never reaches 90%. A case that is correct before the
later supply is up counts 0 ns.

Tests
-----

``tclsh tests/all.tcl`` runs the tcltest cases of both measurements and of
the stimulus generator on synthetic waves with known answers, and exits
non-zero on any failure.
