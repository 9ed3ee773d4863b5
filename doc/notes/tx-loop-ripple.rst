Loop ripple after the first cut-off
===================================

With a bang-bang pull-up alone, the loop testbench read a far-end ripple of
98 mV at typical, against a limit of 10 mV (schematic,
``signoff sim signoff/sagrel.toml loop --corner typical``). After the
first cut-off the far end sits near 0.45 V. The 1 uA load then drains the
line for about 200 ns until it reaches the static trip point near 0.35 V,
and only then does the loop top it up. The ripple is therefore the gap
between the cut-off level and the static trip point, not an unstable loop.
The top-ups over the last 100 ns still add about 40 mV.

A sensing inverter four times larger (8u/0.13u against 0.3u/1u) cut the
ripple only to 60 mV while the crowbar current rose to about 6 uA. A pull-up
of 2 um instead of 5 um gave 84 mV. The response of a ratioed inverter that
draws a few uA is logarithmic in the line slew, so the sizes cannot close the
gap, and sizing alone left the row missed.

Sampled hold path
-----------------

The third attempt leaves the main pull-up and its cut-off as they are and
adds a linear hold path to each driver. While the main pull-up is on, and for
about 1 to 2.6 ns after the cut-off, the switch MS tracks the near end onto a
6u x 6u MIM store (node ``ref``). The store is then released, and an NMOS
pair compares the line against it. The pair drives a small PMOS hold device
MH from ``vdd_drv`` into the line, so the line is held at the level it had
just after the cut-off instead of at the static trip point. The main pull-up
stays cut, and the loop reads no top-ups.

The release is a weak inverter on ``up_gate`` with 8 fF, followed by a
buffer (``sample``) and an inverter (``sample_b``) for the dummy switch MSD.
The sample is also kept on while the line is low (``down_gate``) or below the
trip point (``sense``). The hold path is enabled only while ``a``, ``b`` and
``pass_off`` are all high. These three gates form the tail of the pair, and
MHU1 to MHU3 pull ``hold_gate`` to ``vdd_drv`` whenever any of them is low,
so MH cannot conduct while the pass gates are on or while the data says the
line must be low. MH takes its source from ``vdd_drv`` through MHS, a PMOS
gated by ``sample``, so MH is also disconnected while the sample tracks. The
store never conducts into the line except as a capacitor.

The output mirror MHM is 3 % wider than MHL, so the hold device is off at a
balanced pair and the line settles a few mV below the sample. The store also
needs a DC path for the operating point. An off 0.15u/0.3u NMOS (MSL) to
``vss`` provides it and droops the store by well under 1 mV in 350 ns.
With a leak to the line instead of to ``vss``, the operating point put the
line that is held high at ``vdd_drv``.

Operating point
~~~~~~~~~~~~~~~

Without MHS, the link testbenches that have no resistive load on the lines
(``prbs7`` and ``save1010``) had no operating point at cold. Gmin stepping,
true gmin stepping and source stepping all failed, and the transient
operating point stopped with the timestep too small. At the other corners
the operating point converged, but only onto a balance of leakage currents
with ``sample`` at about 0.45 V.

The cause is a second loop around a line that is held high. In DC the line
has no sink apart from leakage, so it settles near the trip point of the
sensing inverter. At that level ``up_gate`` and ``sense`` keep the sample on,
and the preset MHP ties ``hold_gate`` to the diode node of the mirror, so MH
sources most of the tail current into the line. This current lifts the line above the
trip point, the sample is released, and the store is left with the off MSL
as its only DC path. MSL then pulls ``ref`` below the line, the pair turns MH
off, and the line falls back to the trip point. No state is consistent
except a balance of leakage currents, which the solver cannot find at cold,
where the leakage is close to gmin.

MHS (0.15u/0.13u) breaks the loop. While the sample is on, MH has no source,
so the sensing-inverter loop alone sets the DC level of a line that is held
high, as it did before the hold path. The store then follows the line through
MS, and the mirror is defined by the tail current through MHP. With the
sample released, MHS is on and the hold works as before. A low line keeps
the sample on, ``ref`` at the line and ``hold_gate`` at ``vdd_drv``. Every
operating point now converges in dynamic gmin stepping, and in all of them
the sample of a held-high line is fully on and ``ref`` equals the line
(0.40 V at cold, 0.34 V at slow and fast, 0.35 V at typical).

MHS is placed on the ``vdd_drv`` side of MH because a PMOS switch between MH
and a line at 0.45 V would have less than 0.6 V of gate drive at cold.

The extra gate lowered the ``save1010`` saving at typical to 19.98 %. To win
the charge back, C4 is reduced from 8 fF to 4 fF and MRP3 is lengthened
from 1u to 1.6u. In a testbench of the release chain alone, the delay from
the fall of ``up_gate`` to the fall of ``sample`` stays within 3 % at
typical, cold and fast, and the charge per release edge drops from 17.2 fC
to 13.2 fC at typical.

A hold at the trip point, driven by the sensing inverter, was tried first in
a scratch testbench of the hold path alone. With a gain of about 25 at 1 uA
the loop settles with a time constant near 3 ns, so the far end is within a
few mV of the held level 2 ns after the cut-off only if the main pull-up
lands within a few mV of the hold level. The landing moves by tens of mV
over the corners, which is why the held level now follows the landing.

Results
~~~~~~~

The figures below are from the schematic with MHS and the smaller C4, each
from ``signoff sim signoff/sagrel.toml loop --corner CORNER``:

.. list-table::
   :header-rows: 1

   * - Corner
     - ripple_mv
     - ripple_late_mv
     - topups
     - level_mv
     - cut_ns
   * - typical
     - 1.78
     - 0.02
     - 0
     - 453.7
     - 12.50
   * - slow
     - 3.32
     - 0.03
     - 0
     - 448.2
     - 14.76
   * - fast
     - 4.30
     - 0.10
     - 0
     - 424.0
     - 11.42
   * - cold
     - 7.68
     - 0.00
     - 0
     - 482.7
     - 16.80

The row is met at every corner, but cold misses the 5 mV budget. In the
scratch testbench the residual is the charge that MS leaves on the store at
the release. The dummy cancels it at typical, the store rises by a few mV at
fast and falls at cold, and the line follows the store. The pair offset from
mismatch adds to this directly and is not covered by these runs.

Link testbenches, from ``signoff sim signoff/sagrel.toml prbs7 --corner
CORNER`` and the same for save1010:

.. list-table::
   :header-rows: 1

   * - Corner
     - prbs7 errors
     - charge per bit
     - far-end swing
     - delay
     - save1010 saving
   * - typical
     - 0
     - 0.534 pC
     - 448 to 464 mV
     - 2.17 ns
     - 20.05 %
   * - slow
     - 0
     - 0.449 pC
     - 409 to 459 mV
     - 3.59 ns
     - 25.11 %
   * - fast
     - 0
     - 0.638 pC
     - 423 to 438 mV
     - 1.50 ns
     - 13.33 %
   * - cold
     - 0
     - 0.460 pC
     - 411 to 493 mV
     - 4.73 ns
     - 26.31 %

Before the hold path, prbs7 at typical used 0.49 pC per bit with a far-end
swing of 445 to 451 mV and a delay of 2.11 ns, and the save1010 saving at
typical was 20.8 %. The save1010 overlap at cold (148 ps, and 125 ps before
the hold path) has its own note. The setup margin of prbs7 at cold is
0.27 ns.

The saving at typical is only 0.05 points above its limit. The extra charge comes from the store,
which is charged from the line at every rising edge and dumped into it at
every falling edge (about 24 fC), from the tail current of about 1 uA while a
line is held high, and from the release gates. The cut-off at typical moved
from 12.40 ns to 12.50 ns with the extra gates on ``up_gate`` and on the
sense node, which is the likely cause of the wider swing and the later
delay. Some of the charge can be won back if the store stops tracking a low
line and the ``sense`` tap is removed. With both taps removed and without
MHS, the operating point failed at cold in a scratch check, and this has not
been repeated with MHS in place.
