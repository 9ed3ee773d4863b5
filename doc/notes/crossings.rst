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

Every figure below comes from one run of ``make crossings`` on the design
with the smaller sample dummy in the driver (note on the held-line ripple
at fast and the sample dummy). Figures in bold miss the specification's limit or a project row.
The rows that the configuration judges at one corner only (delay at slow,
vdd_tx charge and the saving margin at typical, the receiver stage at slow)
are printed by the run at every crossing and not judged here.

==============================  =======  ==========  =======  ===========  =========  =======
Figure (testbench)              cold     ff_low_hot  fast     ss_high_hot  ss_bcs     ff_wcs
==============================  =======  ==========  =======  ===========  =========  =======
PRBS7 errors (prbs7)            0        0           0        0            0          0
Far-end swing, mV (prbs7)       381-509  390-409     463-483  512-534      414-486    464-486
Delay, ns (prbs7)               2.98     1.70        1.34     1.91         2.61       1.59
Setup margin, ns (prbs7)        2.02     3.30        3.66     3.09         2.39       3.41
Window rise, fall, single, ns   1.09,    0.44,       0.45,    0.71,        0.52,      0.79,
(prbs7)                         1.12,    0.45,       0.47,    0.74,        0.54,      0.78,
                                0.98     0.45        0.46     0.73         0.38       0.78
Receiver stage, ns (prbs7)      0.46     0.28        0.20     0.26         0.32       0.23
Charge per bit, pC (prbs7)      0.469    0.543       0.684    0.618        0.573      0.653
Saving on 1010, % (save1010)    22.47    15.54       17.76    22.98        **6.95**   21.83
Overlap, ps per bit (save1010)  0        0           0        0            0          0
Ripple, mV (loop)               8.59     **16.04**   7.99     2.49         **11.72**  **11.73**
Held level, mV (loop)           497.0    379.6       470.0    521.1        463.9      477.5
Start-up, ns (startup)          65.9     36.7        30.0     56.9         67.0       38.1
Receiver current, uA (rx)       5.8      16.8        34.1     19.1         7.7        33.0
Receiver worse state, uA (rx)   6.5      19.7        37.0     22.7         9.7        34.2
==============================  =======  ==========  =======  ===========  =========  =======

Misses
------

- At ss with bcs passives the saving on 1010 reads 6.95% against 12%. The
  rhigh and MIM delay of the window gate is shortest with bcs passives
  while the gates of the opening path are slowest at ss and 85 C, so the
  window after a single bit shrinks to 0.38 ns (0.52 to 0.54 ns after a
  run) and the share ends before the lines meet (finding 24 of the review
  table). The same run reads 0 errors and a setup margin of 2.39 ns.
- The held line ripples by 16.04 mV at ff, 1.08 V, 85 C, by 11.72 mV at ss
  with bcs passives and by 11.73 mV at ff with wcs passives, against 10 mV.
  The hold path samples its level at a fixed delay after the cut-off, while
  at these crossings the near end still moves then (note on the loop
  ripple after the first cut-off); the late ripple stays under 4.1 mV in all three runs.

The largest far-end swing at ss, 1.32 V, 85 C reads 534 mV, now within
550 mV; the earlier core read 555.7 mV there. The misses above are not
mended yet. Each stays on the list of open items, and the cases are kept in
the crossings configuration for the next run.
