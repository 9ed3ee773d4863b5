Slow driver turn-on after the window
====================================

The far ends crossed 2.26 ns after the data edge at slow (scratch save1010
without the receiver, slow, 0.43 ns window), which already exceeds the
2.0 ns link delay before the receiver adds its share. At typical the pull-up
gate rose 208 ps after pass_off, and pass_on fell 162 ps after the window
closed. A 0.3u sense transistor sat in the 0.6u NAND4 stack, and a 0.6u NAND2
drove the pass_on buffer. The stack was widened to 1u with a 0.6u sense
transistor, the NAND2 to 1u and the buffer NMOS to 2u. The crossing moved to
1.36 ns at typical and 2.15 ns at slow, so the delay still misses at slow.
