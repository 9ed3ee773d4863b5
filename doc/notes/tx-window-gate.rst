Share window from one gate
==========================

The transmitter core now opens the share window with one complex gate on
``d``, ``dd_b``, ``dd_del`` and ``dd_del_b``, at most two gates after the
``d`` pin, and closes the drivers' wait with one gate (``pass_off`` as the
supply of their gate drivers). The pass gate is 6 um in all. The note on the
share window describes the circuit. This note gives the figures with the
wiring of a compact core, the attempts that led to the sizes, and the reason
why the stage budget at the slow corner is still missed.

With 8 fF of wiring on every switching net, the rows on the saving, the
overlap, the errors and the swing are met at every corner, and the setup
margin at every corner but cold. The vdd_tx charge per bit at typical (0.131
against 0.12 pC) and the recycling overhead (0.054 against 0.05 pC) are
missed by about 10 %. The window is about 0.7 ns at typical and 0.9 ns at
slow instead of 0.42 and 0.55 ns. No stage at slow is within its budget. The
rising and falling windows agree within 2 % at every corner, but after a
single bit at slow and cold the window waits for the pull-up and is about
15 % shorter.

How the figures were taken
--------------------------

The leaves were netlisted with ``make netlists``, and a private copy of the
core netlist was given 8 fF to ground on each of these nets:

============  ==============================================================
Block         Nets with 8 fF
============  ==============================================================
txcore        d, dd_b, dd_del, dd_del_b, pass_on, pass_off, sense_p, sense_n
pulse_gen     delay_1, window
driver        up_b, up_gate, down_gate, release, sample, sample_b
============  ==============================================================

The prbs7 and save1010 decks that ``signoff sim ... --schematic`` writes were
run on that copy with ngspice, one corner at a time, with the corner lines of
the kit as signoff writes them. prbs7 was measured with ``tclsh
scripts/measure_link.tcl --period 5n --warmup 8 --bits
benches/stim/prbs7_200.bits --stages yes --wave link.txt``. These runs are
scratch runs outside the project's run folders, and a few early ones that
took the supply value of another corner from a copied deck are not quoted.

Results
-------

Schematic with 8 fF of wiring, final sizes (the schematics as committed):

==============================  ========  ========  ========  ========
Figure                          typical   slow      fast      cold
==============================  ========  ========  ========  ========
save1010 saving_pct             21.60     16.54     17.48     21.29
save1010 overlap_ps             0         0         0         0
save1010 overhead_pc            0.054     0.035     0.053     0.042
save1010 window_rise_ps         690       869       492       1056
save1010 window_fall_ps         700       693       495       904
prbs7 errors                    0         0         0         0
prbs7 q_tx_pc                   0.131     0.107     0.162     0.102
prbs7 delay_ns                  2.32      3.71      1.62      4.86
prbs7 setup_ns                  2.68      1.29      3.38      0.14
prbs7 swing, mV                 488-509   409-491   476-495   387-513
prbs7 window spread, %          1.3       17.6      0.7       16.9
==============================  ========  ========  ========  ========

On the schematic without the added wiring, each figure below comes from
``signoff sim signoff/sagrel.toml BENCH --corner CORNER --samples 0
--schematic`` with the testbench named in the row:

==============================  ========  ========  ========  ========
Figure                          typical   slow      fast      cold
==============================  ========  ========  ========  ========
save1010 saving_pct             21.51     20.22     17.05     21.14
save1010 overlap_ps             0         0         0         0
save1010 overhead_pc            0.030     0.027     0.035     0.026
save1010 window_rise_ps         487       642       343       757
save1010 window_fall_ps         507       677       354       690
prbs7 q_tx_pc                   0.079     0.065     not run   0.063
prbs7 delay_ns                  1.91      3.02      not run   4.13
prbs7 setup_ns                  3.09      1.98      not run   0.87
loop ripple_mv                  2.80      4.66      not run   not run
==============================  ========  ========  ========  ========

The prbs7 stages at slow on that run are 0.30, 0.68, 0.22, 0.86 and 1.01 ns.

The setup margin at cold misses its 1.0 ns row with and without the wiring.
The receiver takes 2.09 ns of the 4.86 ns there (2.00 of 4.13 ns without the
wiring), and the window 1.15 ns.

Stages of prbs7 at slow, worst transition, against the budget of the plan:

=====================================  ==========  ========
Stage                                  Now         Budget
=====================================  ==========  ========
d to pass_on high                      0.48 ns     0.30 ns
window (rise, fall, after one bit)     0.90, 0.92, 0.55 ns,
                                       0.78 ns     within 10 %
pass_on low to pull-up gate high       0.34 ns     0.15 ns
pull-up gate to far-end crossing       1.08 ns     0.45 ns
far-end crossing to rxout              1.10 ns     (receiver)
=====================================  ==========  ========

Why the budget is missed
------------------------

The pass gate is slower than the plan assumed. A 6 um gate at L = 0.13 um,
with its lines at 0.2 and 0.3 V, measures 197 ohm at typical and 355 ohm at
slow (longer L only raises it, because the drop in threshold is smaller than
the gain in length). The share therefore runs with a time constant of about
0.6 ns at typical and 0.7 ns at slow, and a 0.42 ns window shares only about
0.27 pC per transition. The saving at typical needs about 0.33 pC, which takes
a window of 0.65 to 0.7 ns. Each 0.1 ns of window at typical is worth about 2
points of saving (21.24 % at 0.67 ns, 23.29 % at 0.80 ns in attempt 4).

The logic charge is set mostly by the wiring. About 14 nets switch at every
transition, and 8 fF on each is about 0.13 pC per transition at 1.2 V, half of
the vdd_tx charge. ``pass_on`` and ``pass_off`` alone carry about 0.05 pC with
their wiring, the pass gates and the hold devices on ``pass_off``, so the
overhead cannot fall much below 0.05 pC with this scheme.

On 1010 at the slow and cold corners, a line that is being pulled up has not
reached the trip of its sensing inverter within one bit, so its pull-up is
still on at the next data edge. Without a wait, the window opened on a
conducting pull-up (attempt 5: 42 ps of overlap per bit at slow, 333 ps at
cold). Each window branch is therefore supplied through a PMOS (MPG) whose
gate is the pull-up gate of the driver that must let go, and MNX drops that
pull-up gate directly on the data change. At typical and in long runs this
adds only a series device. After a single bit at slow, the window waits and
closes at its fixed time, so it is shorter (0.78 ns against 0.90 and 0.92 ns)
and the d to pass_on stage is longer.

The drivers cannot be made much stronger within the logic charge. Trimming
them for 0.12 pC per bit lost the slow corner (attempt 8).

Attempts
--------

Every figure is from the private runs described above, save1010 at typical
unless a corner or testbench is named.

1. First cut: window gate 2 um PMOS and 1 um NMOS, switch 1 um and 1.5 um,
   detector 0.6 um and 1.5 um, rhigh 4.5 um. Windows 634 and 523 ps, overhead
   0.060 pC, saving 17.09 %. prbs7 at slow: 3.70 ns, far-end stage 1.13 ns.
   ``pass_on`` rose over 300 to 400 ps at slow and the detector took 230 to
   280 ps at typical, so the near ends never met.
2. Window gate 8 um and 4 um, switch 4 um and 8 um: overhead 0.089 pC, saving
   15.43 %. With an ideal buffer in place of the switch (a test only), the
   saving was 20.29 % and the overhead without the ``pass_on`` charge 0.044 pC.
3. Pass gate of 12 um with the small sizes: 0.330 pC shared against 0.281 pC
   with 6 um, saving 19.62 % against 16.60 %, overhead 0.066 against 0.058 pC.
4. Window length with a 6 um window gate: 0.53 ns gave 18.55 %, 0.67 ns gave
   21.24 % and 0.80 ns gave 23.29 %.
5. Shared drains (two fingers) on ``window``, ``pass_on`` and ``pass_off``, and a
   detector that trips under mid-supply (1.2 um and 2.2 um): windows 650 and
   650 ps, saving 21.39 %, overhead 0.061 pC. prbs7 at slow 3.30 ns with
   stages 0.30, 0.88, 0.29, 0.83 and 1.02 ns and a window spread of 1.3 %.
   prbs7 at typical read 0.140 pC per bit, and save1010 read 42 ps of overlap
   at slow and 333 ps at cold.
6. An NMOS on ``pass_on`` gated by each pull-up gate, against the switch:
   overlap 0 at cold, but 16.62 % and 12.87 % saving at cold with 1 um and
   2 um, from the crowbar current (overhead 0.091 and 0.110 pC).
7. The branch supply MPG (4 um) alone: overlap 0 at cold, saving 8.53 % at
   cold, because the pull-up gate fell through the NAND3 and the inverter.
   With MNX (1 um) as well: 15.08 % at slow and 19.86 % at cold, overlap 0.
8. Trimmed for the logic charge (pull-up 4 um, pull-down 2 um, MPG 1.5 um,
   window gate 2.5 um, rhigh 7.5 um): 0.118 pC per bit and 21.21 % at
   typical, overhead 0.046 pC, but 9.14 % at slow with a 314 mV swing on 1010,
   and prbs7 at slow 4.20 ns with 0.80 ns of setup margin. Rejected.
9. Final sizes (the schematics): the table above.

What was not run
----------------

At the time of these runs the drawn core did not match the schematics, so
nothing here was extracted, no mismatch samples were run, and neither were
the loop, startup, offset, prbs7_400 and model testbenches. The planted pass
gate fault was checked only with the private save1010 copy at typical,
where it read 4.56 %.

With the core drawn
-------------------

Once the core was drawn again for these leaves, the extracted link read
19.72 % at typical with this window, under the specification's 20 %, and
the window resistor was lengthened to 8.2 um. The extracted figures, the
sweep of the resistor and the stages at slow are in the note on the delay
at slow with the core drawn.

