Bias collapse with an NMOS tail floor
=====================================

An always-on NMOS (0.3u/1u, gate at vdd_rx) was tried in parallel with the NMOS tail to shorten the rising delay at the cold corner, which it did (2.05 ns to 0.46 ns).
With both inputs at 0.2 V, however, the bias node then settled at 5 mV at the cold corner and at typical process with 1.08 V.
The offset testbench found no crossing within 30 mV of the common mode at cold, the trip sat 137 mV below in_n, and the DC gain sweep of the rx testbench read -15 dB.

The cause is a positive loop that the floor closes.
A low bias node turns the follower sources fully on, the follower outputs rise, the NMOS pair conducts harder and pulls the bias node down to tail_n, and the floor holds tail_n at ground.
Without the floor, tail_n follows the bias node up and the loop cannot run away.

The floor was removed, so the cold delay of the receiver stays at 2.05 ns.
The runs were the offset testbench at the cold corner with no mismatch samples and the rx testbench at the cold corner, on the schematic with the extra device (XMNK).
