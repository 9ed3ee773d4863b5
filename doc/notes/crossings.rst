Crossings of the supply, temperature and passive ranges
=======================================================

Each block's shortest testbench was run once at the crossings that the
specification's ranges allow, with the drawn core extracted and without
mismatch, by ``make crossings`` (configuration
``crossings/sagrel-crossings.toml``). Two of the crossings are corners of
the sign-off: cold (ss, 1.08 V, 0 C, wcs passives) and fast (ff, 1.32 V,
0 C, bcs passives). The others are:

=============  =======  ========  ========  ==========
Crossing       MOS      Supply    Temp      Passives
=============  =======  ========  ========  ==========
ff_low_hot     ff       1.08 V    85 C      bcs
ss_high_hot    ss       1.32 V    85 C      wcs
ss_bcs         ss       1.08 V    85 C      bcs
ff_wcs         ff       1.32 V    0 C       wcs
=============  =======  ========  ========  ==========

Results
-------

Every figure below comes from that one run of ``make crossings``. Figures
in bold miss the specification's limit or a project row.

==============================  =======  ==========  =======  ===========  =========  =======
Figure (testbench)              cold     ff_low_hot  fast     ss_high_hot  ss_bcs     ff_wcs
==============================  =======  ==========  =======  ===========  =========  =======
PRBS7 errors (prbs7)            0        0           0        0            0          0
Far-end swing, mV (prbs7)       364-521  412-429     497-513  536-**556**  414-495    500-519
Delay, ns (prbs7)               4.87     2.22        1.67     2.43         3.49       1.90
Setup margin, ns (prbs7)        0.13     2.78        3.33     2.57         1.51       3.10
Saving on 1010, % (save1010)    22.20    16.26       15.03    22.16        **7.17**   17.78
Share window, ps (save1010)     1448     638         576      925          824        890
Overlap, ps per bit (save1010)  0        0           0        0            0          0
Ripple, mV (loop)               9.75     **20.39**   3.38     4.76         **23.88**  6.28
Start-up, ns (startup)          154.3    22.7        14.9     34.1         48.9       18.8
Receiver current, uA (rx)       4.1      10.4        21.1     10.9         3.9        20.4
Receiver worse state, uA (rx)   4.3      15.3        30.7     16.0         4.7        29.1
==============================  =======  ==========  =======  ===========  =========  =======

At ss_bcs the stage split of the prbs7 post script stops at bit 15, because
pass_on does not rise within a bit of that d edge: the share window is lost
on that edge. The other prbs7 figures of that run come from its post log.
The saving rows at typical (20% and the stretch 25%) apply only at the
typical corner, so they are not judged here.

Misses
------

- At ss with bcs passives the saving on 1010 reads 7.17% against 12%, and
  the share window is lost on some edges. The rhigh and MIM window stage is
  shortest with bcs passives while the gates of the opening path are slowest
  at ss and 85 C, and the opening waits on up_low from both drivers (finding
  24 of the review table).
- At ss with bcs passives and at ff, 1.08 V, 85 C the held line ripples by
  23.88 mV and 20.39 mV against 10 mV. The hold path releases its store at a
  fixed delay while the near end still carries overshoot (note on the
  held-line ripple at slow).
- At ss, 1.32 V, 85 C the largest far-end swing reads 555.7 mV against
  550 mV, because the sensing inverter's trip rises with the supply.

None of these is mended yet. Each stays on the list of open items, and the
cases are kept in the crossings configuration for the next run.
