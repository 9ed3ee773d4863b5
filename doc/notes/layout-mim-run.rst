Hold capacitor stack on the vdd_drv run
=======================================

LVS of the two-tier core (``signoff run signoff/txcore.toml --only
drc,lvs,pex``) reported vdd_drv shorted to vss, the substrate's net. The
bottom plate of each hold MIM (XC5) reaches the vss rail of the upper tier
through a via stack with a Metal3 pad of 0.8 um, and that pad lay on the
Metal3 vdd_drv run above the upper rail of the lower tier.

The vdd_drv run now lies 0.8 um below the upper rail of its tier, over the
PMOS row, and the tiers are 1.0 um apart, so no pad of the upper tier's vss
rail meets a supply run of the tier below.
