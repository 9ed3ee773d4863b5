Wiring load of the core layout
==============================

This note covers the previous layout of the core, drawn for the first
pulse generator and driver. The note on the transmitter core layout gives
the wiring and the slow-corner figures of the current one.

The switching nets of the core are driven by gates of 0.3 to 2.4 um, and the
schematic estimated 3 to 6 fF of wiring on each. This note gives the wiring
that the layout really puts on them, how that layout keeps it down,
and what the link reads with the core extracted.

Redrawn core
------------

The wiring below comes from ``signoff extract signoff/txcore.toml txcore`` on
that layout, summed over every extracted capacitor of the net. The
first column is the second layout of the core, drawn for the first pulse
generator and driver, as extracted by the same command.

=========================  ===============  ===============  ==================
Net                        Second layout    Current layout   Driver (schematic)
=========================  ===============  ===============  ==================
d                          (input pin)      12.1             outside the core
dd_b                       29               15.1             MNB1/MPB1 1/2 um
dd_del                     28 to 30         15.5             MND3/MPD3 0.6/1.2
dd_del_b                   28 to 30         18.1             MND2/MPD2 0.6/1.2
window                     11               9.0              AOI22, 0.6/1.2
pass_on                    14               22.1             MNG/MPG 2/2.4 um
pass_off                   44               23.5             MNF/MPF 0.6/1.5
up_low_p, up_low_n         (new)            9.8, 7.7         MNL/MPL 0.6/0.3
up_gate (each driver)      11               14.7             MNU/MPU 1.5/3.5
down_gate (each driver)    16               12.2             NOR3, 0.3/1.5
up_b (each driver)         12               11.7             NAND4
sense (each driver)        not recorded     14.3             sensing inverter
=========================  ===============  ===============  ==================

Values are in fF. In that core, d and dd_b go to one driver each
instead of both, and pass_on now also reaches the NOR3 of each driver. Only
the window and the two up_low nets are at 10 fF or less.

What keeps the wiring down
--------------------------

Most of the wiring of a net is coupling to its neighbours. Two Metal3 tracks
at the 0.42 um pitch couple by roughly 0.2 fF per um, and much less two or
three tracks apart. The layout therefore does the following.

- The switching gate tracks lie next to their rows, so that the Metal2 stubs
  from the gates are short and do not run beside those of the next device.
- The driver inputs, the pass nets and the pulse generator outputs are two or
  three tracks apart in the long channels, and their pin columns one column
  apart.
- Each port leaves on one channel. Its other channels are joined by a jumper
  inside the rows, so the stretch between the devices and the pin column is
  drawn once.
- No two long Metal4 jumpers sit on the gate and the drain of one device.
  With the jumper of d on the gate of the input buffer beside that of dd_b
  on its drain, d and dd_b coupled by 12.8 fF, and moving the jumper of d to
  the window gate brought this under 1 fF.
- The nets between the leaves cross on Metal5.

What is left
------------

pass_on and pass_off must run from one driver to the other, across the pulse
generator and both sensing inverters, and pass_on also down to the pass-gate
strap. Each of dd_b, dd_del and dd_del_b runs across the pulse generator and
through one driver, whose input gates span about 15 um of each row. The jumpers between the source and drain channels and the
gate channels are 14 to 22 um long, because the gate channels of each leaf
hold 9 to 19 tracks. A leaf drawn with its outputs joined between the rows
would be needed to bring these nets under 10 fF.

The gates that see the most wiring for their size are these:

- The pass_off inverter (MNF 0.6 um, MPF 1.5 um) drives about 24 fF of wiring.
  It sets when the pull-ups may start after the window closes.
- The NMOS of the driver's NOR3 (0.3 um each) pull down_gate low through
  12 fF of wiring.
- The delay-chain inverters (0.6/1.2 um) drive 15.5 and 18 fF on dd_del and
  dd_del_b.
- The up_low inverters (MNL 0.6 um, MPL 0.3 um) drive 8 to 10 fF, and the
  window waits for both up_low nets to rise.

Scaled by the wiring that they see, these sizes would bring each gate back
to about the load ratio that the schematic assumed. They are estimates and
were not simulated.

=====================  ==============  ==============================
Devices                Now             Estimate
=====================  ==============  ==============================
MNF, MPF (pass_off)    0.6, 1.5 um     1.5, 3.5 um
MNL, MPL (up_low)      0.6, 0.3 um     1.2, 0.6 um, same trip point
MND1 to MND3 (driver)  0.3 um each     0.6 um each
MND3, MPD3 (dd_del)    0.6, 1.2 um     1, 2 um
MND2, MPD2 (dd_del_b)  0.6, 1.2 um     1, 2 um, with the RC retuned
=====================  ==============  ==============================

The MND and MPD devices of the last two rows are those of the pulse
generator. MND2 and MPD2 load the RC node, so their change moves the share
window and needs the resistor or capacitor retuned.

Link with the core extracted
----------------------------

The link figures below are from ``signoff sim signoff/sagrel.toml prbs7
--corner CORNER --samples 0`` with the core extracted from that layout
(runs ``l2-prbs7`` and ``l2-prbs7-slow``), against the same bench on the
schematic with ``--schematic`` (runs ``l2-prbs7-sch`` and
``l2-prbs7-sch-slow``).

======================  =========  ==========  =========  ==========
Figure                  typical    typical     slow       slow
                        extracted  schematic   extracted  schematic
======================  =========  ==========  =========  ==========
errors                  0          0           0          0
delay_ns                2.340      1.849       3.642      2.853
stage_share_ns          0.391      0.252       1.018      0.382
stage_pullup_ns         1.151      0.743       1.686      1.059
stage_far_ns            0.337      0.402       0.684      0.502
stage_rx_ns             0.551      0.530       1.020      0.964
q_drv_pc                0.3384     0.3120      0.3222     0.2992
q_tx_pc                 0.1989     0.0972      0.1615     0.0809
q_rx_pc                 0.0657     0.0646      0.0338     0.0332
charge_pc               0.603      0.474       0.518      0.413
swing_min_mv            502.9      444.8       387.5      432.4
swing_max_mv            520.3      460.1       496.1      455.7
======================  =========  ==========  =========  ==========

The link reads every bit at both corners with the core extracted. The delay
grows by 0.49 ns at typical and by 0.79 ns at slow. The share and pull-up
stages grow most, by 0.14 and 0.41 ns at typical and by 0.64 and 0.63 ns at
slow, and they run through pass_on, pass_off, the driver NAND4 and up_gate. At typical the delay row (at most 2 ns) is met on the schematic and
missed with the core extracted. The vdd_tx charge per bit is about twice the
schematic's at both corners. The extracted netlist gives every device its
drawn drain and source areas, which the schematic netlist leaves out, so not
all of this difference is wiring. How it splits between the two was not
measured.

The saving figures below are from ``signoff sim signoff/sagrel.toml save1010
--corner CORNER --samples 0`` with the core extracted (runs ``l2-save1010``
and ``l2-save1010-slow``) and with ``--schematic`` (runs ``l2-save1010-sch``
and ``l2-save1010-sch-slow``).

============  =========  ==========  =========  ==========
Figure        typical    typical     slow       slow
              extracted  schematic   extracted  schematic
============  =========  ==========  =========  ==========
saving_pct    21.73      23.88       18.10      27.06
window_ps     857.5      593.2       1216.6     819.8
overlap_ps    0          0           0          0
q_on_pc       1.103      0.886       0.995      0.789
q_off_pc      1.410      1.164       1.215      1.082
============  =========  ==========  =========  ==========

With the core extracted the saving at typical still meets its row (at least
20 %), with 1.7 points to spare. At slow it falls by 9 points. The share
window is 45 to 48 % longer than on the schematic at both corners.

Earlier layouts
---------------

The first layout of the core put each leaf in one row of devices, with every
net on its own Metal3 track at the minimum pitch, and the pulse generator
above the drivers. The extracted wiring was 70 to 78 fF on each dd net, 85 fF
on pass_off and 23 fF on pass_on, and the share window lasted about 2.5 ns
instead of 0.54 ns. The second layout gave each leaf an NMOS row and a PMOS
row with the gate channels between them and brought these nets to the
figures of the first column above. With that layout the link at typical read
a delay of 3.33 ns against 2.17 ns on the schematic, and 0.246 pC of vdd_tx
charge per bit against 0.125 pC.
