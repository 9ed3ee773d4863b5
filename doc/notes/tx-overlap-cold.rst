Pull-up still on when the window opens at cold
==============================================

At the cold corner the first circuit read an overlap of 148 ps per bit
between an open pass gate and a conducting pull-up in the save1010
testbench (schematic). At typical, slow and fast it read 0 ps.

Cause
-----

On the 1010 pattern at cold, the line that is being pulled up does not reach
the trip point of its sensing inverter within one bit, so ``sense`` and
``up_gate`` are still high when the next data edge arrives. The edge reached
``pass_on`` through the window gate and the pass-gate buffer faster than it
reached ``up_gate`` through the NAND4 stack and its inverter. For that time
vdd_drv charged both lines through the pull-up and the pass gate.
Break-before-make was enforced only where the window closes.

Fix
---

The pass-gate NAND now has two more inputs, ``up_low_p`` and ``up_low_n``,
each the inverse of one pull-up gate from an inverter in its driver, so the
window opens only once both pull-up gates are low. The scheme is described in
the note on the share window. The drivers also drop the pull-up gate faster
when the data changes (see the note on the share window lost at cold).

The overlap now reads 0 ps at every corner, each figure from
``signoff sim signoff/sagrel.toml save1010 --corner CORNER`` on the
schematic:

========  ==========  ==========
Corner    overlap_ps  saving_pct
========  ==========  ==========
typical   0           21.64
slow      0           25.35
fast      0           14.68
cold      0           22.89
========  ==========  ==========

Later change
------------

The window gate that opens the pass gates one or two gates after ``d`` no
longer has the ``up_low`` inputs. Without any wait it read 42 ps of overlap
per bit at slow and 333 ps at cold (save1010 on the schematic with 8 fF of
wiring per net, see the note on the window gate). Each branch of the window
gate is now supplied through a PMOS gated by the pull-up gate that must let
go, and the overlap reads 0 ps at every corner in the same runs.
