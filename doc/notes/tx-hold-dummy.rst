Held-line ripple at fast and the sample dummy
=============================================

With the window gate, the compact core and the receiver's new front end,
the loop testbench read 10.59 mV of far-end ripple at fast, against 10 mV
and against 3.38 mV with the earlier core and receiver. The dummy of the
sample switch (MSD) was half of MS and stepped the stored level up at the
end of each sample. MSD is now 0.4 um, and the ripple is under 10 mV at
every corner with the core extracted.

Cause
-----

A rerun of the loop deck at fast with ``ref``, ``sample`` and ``sample_b``
saved shows the sequence at the end of the sample, after the first
cut-off:

=========  ===========  ========  ==========  ==========
Time, ns   near end, V  sample    sample_b    ref, V
=========  ===========  ========  ==========  ==========
12.50      0.4676       1.230     0.000       0.4684
12.70      0.4652       0.716     0.000       0.4614
12.80      0.4645       0.374     0.377       0.4648
12.90      0.4643       0.120     1.215       0.4782
=========  ===========  ========  ==========  ==========

MS is off by about 12.7 ns, when ``sample`` has fallen to a threshold above
the line, and only then does ``sample_b`` rise. The whole charge of MSD
therefore lands on ``ref`` and none is drawn back through MS, so ``ref``
ends 14 mV above the line. The hold then lifts the line to ``ref`` over
about 30 ns, and the far end reads 0.4628 V at 15 ns and 0.4734 V at
52 ns. With the earlier receiver and the new core the same bench read
8.84 mV, so both changes moved the figure, and the edge timing of the
sample is what turns a small dummy error into a step.

Fix
---

MSD was swept with the core extracted, each figure from ``signoff sim
signoff/sagrel.toml loop --corner CORNER --samples 0`` on a scratch copy:

===========  ========  =====  =====  =====
MSD, um      typical   slow   fast   cold
===========  ========  =====  =====  =====
0.5          6.01      3.09   10.59  7.31
0.4          4.23      3.54   7.99   8.59
0.35                          6.68   9.27
0.3          2.27      4.32   5.37   9.97
===========  ========  =====  =====  =====

A smaller dummy helps at fast and typical and costs at cold, whose
waveforms were not saved. 0.4 um leaves
the largest margin at the worst corner (1.4 mV at cold).
