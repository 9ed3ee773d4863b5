PMOS too far from a well tie
============================

The kit's deck flagged two PMOS of the pulse generator's input buffer (LU.a,
P+ diffusion in an n-well at most 20 um from an n-well tie). The PMOS row of
the pulse generator shares one n-well of about 24 um, and its only tie sat at
the right end. A second tie is now placed at the left end of that row.

In the redrawn core the pulse generator's well is 19.2 um long and keeps a
tie at each end. Each driver has three wells of 12.3 um (vdd, tie at its left
end), 13.3 um (vdd_drv, tie at its right end) and 8.5 um (vdd, tie at its
right end), so every PMOS lies within 20 um of a tie.
