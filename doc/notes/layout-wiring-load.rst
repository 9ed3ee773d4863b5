Wiring load of the first core layout
====================================

The first layout of the core put each leaf in one row of devices, with every
net on its own Metal3 track at the minimum pitch, and the pulse generator
above the drivers. It passed DRC and LVS, but the near-end swing of the core
alone at typical read 37 to 530 mV (``signoff sim signoff/txcore.toml
txcore_swing --corner typical``, extracted), against 440 to 448 mV on the
schematic. The share window lasted about 2.5 ns instead of 0.54 ns, so the
drivers had no time to move the lines before the sample point.

The extracted wiring capacitance (``signoff extract signoff/txcore.toml
txcore``) was 70 to 78 fF on each of dd, dd_b, dd_del and dd_del_b, 85 fF on
pass_off and 23 fF on pass_on, where the schematic had estimated 3 to 6 fF.
Most of it was coupling between the long adjacent tracks of a, b and pass_off,
which ran the full 66 um of the one-row driver, and the risers from the pulse
generator's top tracks.

The fix has three parts:

- Each leaf has an NMOS row and a PMOS row with the gate channels between
  them, which halves the length of the leaves.
- The pulse generator sits between the two drivers with its outputs on its
  bottom tracks, and the driver's input devices are kept together.
- The tracks of the switching inputs (a, b, pass_off, sense, dd and the
  window nets) are kept one empty track apart.

The same runs now give 28 to 30 fF on the dd nets, 44 fF on pass_off and
14 fF on pass_on, and the near-end swing at typical reads 476 to 504 mV.
