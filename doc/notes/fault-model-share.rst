Planted fault that moves a figure of the model
==============================================

What was seen
    The first planted fault typed the sensing inverter's NMOS width as 0.28u
    instead of 2.8u. At typical it raised the far-end swing to 649 mV and
    failed ``swing_max``, but the sign-off's fault check reran ``prbs7`` at
    every corner, and at cold the larger swing pushed five transitions past
    the capture edge. The prbs7 post script then refused the record, the
    cold run gave no value, and the fault check counted the fault as not
    caught.

Cause
    A slip that raises the swing also lengthens the pull-up, and the cold
    corner keeps only 0.13 ns of setup margin, so no swing slip large enough
    to fail the row leaves the cold run measurable.

Fix
    The planted fault now types the pass gate's length as 1.3u instead of
    0.13u. The share switch then has ten times its resistance, so the share
    that the model takes from the vdd_drv charge falls, and the 1010 saving
    at typical reads 4.65% against 20% (``save1010`` with the patch applied,
    core extracted). It is aimed at ``saving_typical``, which is judged at
    typical alone.
