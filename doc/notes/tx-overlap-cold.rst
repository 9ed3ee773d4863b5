Pull-up still on when the window opens at cold
==============================================

At the cold corner the save1010 testbench reads an overlap of 125 ps per bit
between an open pass gate and a conducting pull-up (schematic before the hold
path, ``signoff sim signoff/sagrel.toml save1010 --corner cold``). With the
hold path it reads 148 ps. At typical, slow and fast it reads 0 ps.

Cause
-----

On the 1010 pattern at cold, the line that is being pulled up does not reach
the trip point of its sensing inverter within one bit, so ``sense`` and
``up_gate`` are still high when the next data edge arrives. The edge reaches
``pass_on`` through the window gate and the pass-gate buffer faster than it
reaches ``up_gate`` through the NAND4 stack and its inverter, which drive the
wide pull-up gate. For that time vdd_drv charges both lines through the pull-up
and the pass gate. No current flows to ground, because both pull-downs are
held off while the window is open, but the charge is spent from vdd_drv.
Break-before-make is enforced only where the window closes.

Fix
---

Not made yet. The opening of the window must wait for both pull-up gates to
fall, for example by gating ``pass_on`` with the inverse of both ``up_gate``
nodes, in the same way as the drivers are gated by ``pass_off``. The project
row ``overlap`` holds the overlap to 0 ps at every corner and stays on the
list of open items until then.
