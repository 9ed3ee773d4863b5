Receiver current collapse with a full line swing
================================================

The first receiver drew 0.76 uA with in_p at 0.4 V and in_n at 0 V, and its delay at the typical corner was 10.4 ns on each edge.
The full 0.4 V difference drives the Bazes bias node to 0.80 V, so the PMOS tail and both follower current sources, which share that gate, turn off.
The rising follower then has almost no current, and both follower outputs sit near 0.34 V, where the NMOS pair is starved.

Each follower now has a floor device (MKP, MKN at 0.3u/2u with the gate at vss) beside its bias-gated source.
The followers were widened to 12u/0.3u to bring the follower outputs closer to mid-supply, and both tails were shortened to 0.13 um for headroom.
The typical delay fell to 0.60 ns at 15 uA.

The run was a transient deck in the build area with the drive of the rx testbench (500 ohm and 1 pF per input, complementary 0 and 0.4 V), typical corner, on the first netlist (followers 8u/0.5u, sources 0.5u/2u, no floor devices).
