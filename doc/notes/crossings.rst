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
ss_high_cold   ss       1.32 V    0 C       wcs
ss_bcs         ss       1.08 V    85 C      bcs
ff_wcs         ff       1.32 V    0 C       wcs
=============  =======  ========  ========  ==========

The far-end swing on PRBS7 and the level of a line held through a 20 us
idle are also rows of ``signoff run signoff/sagrel.toml`` at every crossing
of 1.08 and 1.32 V with 0 and 85 C for typical, slow and fast MOS with their
own passives (``prbs7_crossings`` and ``idle_crossings``). The README and
the datasheet give that table.

Results
-------

Every figure below comes from one run of ``make crossings`` on the core with
the 11.4 um sensing NMOS and the sink in the hold path (note on the swing at
slow MOS and 1.32 V). Figures in bold miss the specification's limit. The
rows that the configuration judges at one corner only (delay at slow,
vdd_tx charge and the saving margin at typical, the receiver stage at slow)
are printed by the run at every crossing and not judged here.

==============================  =======  ==========  =======  ===========  ============  =========  =======
Figure (testbench)              cold     ff_low_hot  fast     ss_high_hot  ss_high_cold  ss_bcs     ff_wcs
==============================  =======  ==========  =======  ===========  ============  =========  =======
PRBS7 errors (prbs7)            0        0           0        0            0             0          0
Far-end swing, mV (prbs7)       381-483  337-352     403-419  457-475      507-526       413-447    406-424
Idle level, mV (idle)           477-488  229-349     396-415  462-476      512-525       437-454    402-418
Delay, ns (prbs7)               2.95     1.68        1.33     1.90         1.99          2.55       1.59
Setup margin, ns (prbs7)        2.05     3.32        3.67     3.10         3.00          2.45       3.40
Window rise, fall, single, ns   1.09,    0.45,       0.46,    0.71,        0.87,         0.52,      0.79,
(prbs7)                         1.13,    0.45,       0.47,    0.75,        0.90,         0.54,      0.78,
                                0.98     0.45        0.46     0.73         0.88          0.53       0.78
Receiver stage, ns (prbs7)      0.46     0.31        0.22     0.29         0.28          0.35       0.25
Charge per bit, pC (prbs7)      0.467    0.515       0.664    0.591        0.597         0.537      0.637
Saving on 1010, % (save1010)    22.43    14.60       15.77    22.02        25.90         13.11      19.31
Overlap, ps per bit (save1010)  0        0           0        0            0             0          0
Ripple, mV (loop)               3.37     **17.16**   6.26     1.59         5.51          **11.44**  9.80
Held level, mV (loop)           474.3    323.2       406.8    461.4        517.8         426.7      412.2
Start-up, ns (startup)          66.1     36.0        27.6     56.0         44.0          67.0       35.5
Receiver current, uA (rx)       5.8      16.8        34.1     19.1         17.9          7.7        33.0
Receiver worse state, uA (rx)   6.5      19.7        37.0     22.7         20.4          9.7        34.2
==============================  =======  ==========  =======  ===========  ============  =========  =======

The idle level is the lowest and highest far-end level from 10 ns after the
edge to the end of the 20 us idle.

Misses
------

The held line ripples by 17.16 mV at ff, 1.08 V, 85 C and by 11.44 mV at ss
with bcs passives, against 10 mV. At ff, 1.08 V, 85 C the store of the hold
path droops by about 50 mV per us, and the line follows it under the
1.2 uA load, so most of the ripple is a steady fall (3.80 mV in the last
100 ns). At ss with bcs passives the hold samples its level at a fixed
delay after the cut-off while the near end still moves (note on the loop
ripple after the first cut-off). Both misses stay on the list of open
items.

The 1010 saving at ss with bcs passives now reads 13.11% against 12%, with
the window after a single bit at 0.53 ns, and the held line at ff, 1.32 V,
0 C with wcs passives ripples by 9.80 mV, so these two earlier misses are
met on this core. The largest far-end swing, 526 mV at ss, 1.32 V, 0 C, is
within 550 mV.
