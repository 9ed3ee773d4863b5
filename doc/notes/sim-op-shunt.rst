Operating point of a held-high line under mismatch
==================================================

What was seen
    Mismatch sample 2 of ``save1010`` at typical had no operating point with
    the core extracted. Dynamic gmin stepping, true gmin stepping and source
    stepping all failed, the node voltages went to NaN, and ngspice's
    transient operating point then stopped with "timestep too small", so the
    sample gave no saving.

Cause
    A line held high has its DC level set only by the hold loop around the
    sensing inverter, whose store node is a MIM capacitor with nothing but
    leakage to ground. At DC the loop balances the line near the trip point
    of the sensing inverter (0.36 V for that sample), with very little
    conductance on the store and hold nodes, so the Jacobian is near singular
    and the stepping diverges for some mismatch draws.

Attempts
    The operating point alone (``op``) of the sample's deck was run with
    ngspice's defaults, with 50 gmin and source steps and 1000 iterations,
    with ``.nodeset`` on the lines, with ``.nodeset`` on the lines and the
    hold stores, and with the trapezoidal method. Every one failed the same
    way.

Fix
    ``rshunt=1e12`` in the options of the sign-off configurations puts 1 pS
    from every node to ground. At 0.5 V that is 0.5 pA, far below the
    leakage at the store nodes, and dynamic gmin stepping then converges.
    ``signoff sim signoff/sagrel.toml save1010 --corner typical --samples 10``
    runs all ten samples with no transient operating point, reading 21.06 to
    23.19%, and the nominal run reads 21.85% as before.
