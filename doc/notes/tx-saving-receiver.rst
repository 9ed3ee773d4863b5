Saving below 20 % with the receiver in place
============================================

With a 0.44 ns window the saving was 21.3 % without the receiver, but
18.6 % once the real receiver was at the far ends (save1010, typical, pulse
generator with rhigh 0.5u x 2u). The receiver draws 0.139 pC per bit in both
modes, which dilutes the saving. The delay-stage resistors were lengthened
to 3.5 um, so the window is 0.53 ns at typical and the saving 20.3 %. The
window grows to 0.79 ns at slow, which adds to the link delay there.
