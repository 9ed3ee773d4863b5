Resistor ends joined to each other
==================================

LVS of the two-tier core (``signoff run signoff/txcore.toml --only
drc,lvs,pex``) found no rhigh in the layout and d joined to delay_1. The
Metal2 jog from each end of the share-window resistor runs under the vss
rail to the column where it rises, and the column of d had been chosen to
the right of the column of delay_1, so the two jogs overlapped.

``resistor`` now takes the two columns in order of x, so that the left end
always runs to the left column.
