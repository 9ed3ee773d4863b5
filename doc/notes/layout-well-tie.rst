PMOS too far from a well tie
============================

The kit's deck flagged two PMOS of the pulse generator's input buffer (LU.a,
P+ diffusion in an n-well at most 20 um from an n-well tie). The PMOS row of
the pulse generator shares one n-well of about 24 um, and its only tie sat at
the right end. A second tie is now placed at the left end of that row. The
drivers' wells are each under 20 um long and keep one tie at their right end.
