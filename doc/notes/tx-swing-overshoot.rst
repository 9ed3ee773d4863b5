Line overshoots the sensing trip point
======================================

With a 0.7u/0.13u sensing NMOS and a 0.15u/4u PMOS, the static trip point
was 0.40 V at typical, but the far end settled at 0.53 V in the 1010 run
(scratch save1010 without the receiver, typical). The sense node took about
1 ns to fall after the near end passed the trip point. The sensing NMOS is
in weak inversion at 0.4 V, and the gate of the long PMOS couples the rising
line into the sense node. By then the pull-up had pushed the near end to
0.55 V, and the line kept that charge. The sensing inverter was resized to
2.8u/0.13u against 0.15u/2u. The static trip point is now about 0.35 V and
the cut-off lands near 0.45 V, which keeps the swing inside its limits at
every corner. Note that the settled swing is set by the loop delay, not by
the static trip point alone.
