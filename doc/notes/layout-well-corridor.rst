Wells of two supplies merged after a corridor
=============================================

LVS of the two-tier core (``signoff run signoff/txcore.toml --only
drc,lvs,pex``) reported the ports vdd_drv and vdd_tx shorted. A stack that
followed a riser corridor was placed 0.41 um after the riser and took no
well gap, so the vdd_drv well of the pull-up stack overlapped the vdd_tx
well of the pull-up gate driver beside it.

``place_stacks`` now keeps the well and the last column of the stack
before a corridor, and it places a stack on another supply at least 2.75 um
from that column. Wells on different nets then keep the 1.8 um of p-well
between them that the kit's deck asks for (NW.b1), which the first gap of
1.6 um between columns did not give either.
