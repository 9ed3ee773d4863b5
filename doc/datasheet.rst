SAGREL low-swing link
=====================

SAGREL carries one bit lane of a sensor-to-processor bus across an SG13G2
die at 200 Mb/s with as little supply charge per bit as it can. The
transmitter drives a differential pair of on-chip lines (2 pF and 500 ohm
each) to about 0.44 V with all-NMOS push-pull drivers. At every data
transition, NMOS pass gates join the two lines for a short window, so the
line that rises starts from about mid-swing and part of its charge comes from
the line that falls. One complex gate on d and its RC-delayed copy opens and
closes the window, and each line driver takes its new state only once the
pass gates are off. A ratioed sensing inverter cuts each pull-up off near
0.44 V, and a sampled hold path then keeps the high line at that level,
sourcing current against a small sink of its own. At
the far end, a self-biased Bazes receiver turns the small swing back into
CMOS levels. Its PMOS pair takes the lines directly and its NMOS pair takes
them through two PMOS source followers. A PRBS7 loopback self-test
(``sagrel_bist``) lets you screen every part on a production tester.

The link contains three blocks. You place the transmitter core (``txcore``)
beside the data source, the receiver (``rx``) at the far end of the lines,
and the self-test logic in the digital domain that launches and takes the
data.

Pins and supplies
-----------------

===========  =========  ===========================================================
Pin          Block      Function
===========  =========  ===========================================================
d            txcore     data input, CMOS levels, one bit per 5 ns
rc_en        txcore     charge recycling enable, tie to vdd_tx for normal operation
line_p       txcore     true line, to the far end
line_n       txcore     complement line, to the far end
vdd_drv      txcore     driver supply, carries the line charge
vdd_tx       txcore     transmitter logic supply (pulse generator, sensing, gates)
in_p, in_n   rx         far ends of line_p and line_n
rxout        rx         received data, CMOS levels, drives one standard-cell input
vdd_rx       rx         receiver supply
vss          all        ground
===========  =========  ===========================================================

vdd_drv, vdd_tx and vdd_rx are separate pins so that you can measure each
part of the charge on its own. In a product they can share the 1.2 V core
supply. The far-end level follows vdd_tx, which sets the trip of the sensing
inverters and the drive of the pull-up gates, more than vdd_drv. With
vdd_tx at 1.32 V and vdd_drv at 1.08 V at ss and 0 C, the PRBS7 swing reads
506 to 525 mV and a line held through a 20 us idle 512 to 527 mV, so each
pin keeps the whole range (the prbs7 and idle decks of ``signoff sim
signoff/sagrel.toml prbs7_crossings idle_crossings --corner slow --at
vdd=1.32 --at temp=0`` with the vdd_drv source set to 1.08 V, core
extracted).

Operating conditions
--------------------

==========================================  ====================================================
Condition                                   Value
==========================================  ====================================================
Supply (each of vdd_drv, vdd_tx, vdd_rx)    1.08 to 1.32 V, 1.2 V nominal
Temperature                                 0 to 85 C
Bit rate                                    200 Mb/s
Lines                                       2 pF and 500 ohm each, as a pi (1 pF, 500 ohm, 1 pF)
Data source                                 50 ohm, 100 ps edges
rxout load                                  one sg13g2_inv_1 input and 10 fF of wire
Devices                                     sg13_lv MOS, rhigh and rppd resistors, MIM capacitors
==========================================  ====================================================

Normal operation
----------------

You tie rc_en high and drive d with the bit stream. Each bit appears on rxout
after the delay in the results below, and you take bit k on rxout at the
next bit clock edge, one full bit after launch. Idle lines cost no switching
charge. A held line draws the bias current of its hold path and the
receiver's bias.

With rc_en low the pass gates stay off and the link still works, with a
higher charge per bit. That mode exists to measure the saving and to isolate
a fault in the share path. Change rc_en only while d is idle. Toggled at the
close of a window, it can leave a pass gate on for up to 94 ps while a
pull-up conducts (fast corner, schematic).

d drives the RC delay of the window (an rhigh resistor into a 3 um by 3 um
MIM capacitor) and about a dozen gates of both drivers, with about 10 fF of
wiring in the drawn core. Drive it from a buffer of at least four times the
unit inverter. Driven from an sg13g2_inv_1 at slow, d reaches the pass
gates 356 ps (rising) and 238 ps (falling) later on the schematic. The
testbenches below drive d from a 50 ohm source with 100 ps edges.

With the transmitter unpowered, both lines sit at 0 V and the receiver
draws up to 69.6 uA at fast and 81.0 uA at ff, 1.32 V and 85 C, and rxout
is undefined. Power the receiver down with the transmitter, or accept that
current while the lines are idle at 0 V.

Results
-------

Every figure names the testbench that made it. The link figures come from
the project's ngspice testbenches with the transmitter core drawn and
extracted (capacitance only) and the receiver from its schematic, one
testbench at one corner: ``signoff sim signoff/sagrel.toml BENCH --corner
CORNER --samples 0``. The model bench fits the real-number model to block
runs of the extracted core and the receiver at each corner, takes its share
from the 1010 transistor links and runs the model on the same records.

The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 85 C, wcs
passives), fast (ff, 1.32 V, 0 C, bcs passives) and cold (ss, 1.08 V, 0 C,
wcs passives).

.. list-table:: Link at the corners (core extracted; model where named)
   :header-rows: 1

   * - Figure (testbench)
     - Limit
     - typical
     - slow
     - fast
     - cold
   * - PRBS7 errors in 127 bits (prbs7)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Supply charge per bit, pC (prbs7; model)
     - 1.4 at typical
     - 0.556, 0.566
     - 0.485, 0.490
     - 0.664, 0.685
     - 0.467, 0.483
   * - vdd_drv, vdd_tx, vdd_rx charge per bit, pC (prbs7)
     - vdd_tx 0.12 at typical
     - 0.340, 0.118, 0.099
     - 0.341, 0.096, 0.048
     - 0.326, 0.146, 0.192
     - 0.338, 0.092, 0.037
   * - Model charge against the transistor link, % (model)
     - 10
     - 1.78
     - 1.02
     - 3.17
     - 3.39
   * - Far-end swing, mV (prbs7; model swing)
     - 200 to 550
     - 431 to 448, 441
     - 402 to 446, 440
     - 403 to 419, 411
     - 381 to 483, 479
   * - Far-end level through a 20 us idle, lowest and highest, mV (idle)
     - 200 to 550
     - 436, 446
     - 436, 452
     - 396, 415
     - 477, 488
   * - Delay d to rxout, ns (prbs7)
     - 2.0 at slow
     - 1.83
     - 2.72
     - 1.33
     - 2.95
   * - Setup margin at the capture edge, ns (prbs7)
     - 1.0
     - 3.17
     - 2.27
     - 3.67
     - 2.05
   * - Saving of recycling on 1010, % (save1010; model)
     - 20 at typical, 12
     - 21.38, 21.12
     - 21.67, 20.96
     - 15.77, 15.58
     - 22.43, 21.66
   * - Recycling overhead on vdd_tx, pC per transition (save1010)
     -
     - 0.040
     - 0.036
     - 0.045
     - 0.038
   * - Model errors in 1,010 PRBS7 periods (model)
     - 0
     - 0 in 128,262 bits
     - 0 in 128,262 bits
     - 0 in 128,262 bits
     - 0 in 128,262 bits
   * - Far-end ripple of a held line, mV (loop)
     - 10
     - 1.97
     - 3.47
     - 6.26
     - 3.37
   * - Receiver start-up, ns (startup)
     - 500
     - 43.3
     - 82.0
     - 27.6
     - 66.1
   * - Receiver current, mean and worse state, uA (rx)
     - 40
     - 17.0, 19.6
     - 7.4, 9.3
     - 34.1, 37.0
     - 5.8, 6.5
   * - Receiver input capacitance, fF (rx)
     -
     - 99
     - 106
     - 89
     - 109

The delay splits into five stages. At slow, the worst transition of prbs7
takes 0.38 ns from d to the opening of the pass gates, 0.91 ns of share
window, 0.31 ns until the pull-up gate rises, 0.85 ns until the far ends
cross and 0.40 ns in the receiver. The window is 0.65 to 0.67 ns at
typical and 0.87 to 0.90 ns at slow, 0.88 ns after a single bit there.

At typical the 0.556 pC per bit splits into 0.340 pC on vdd_drv (the line
charge), 0.118 pC on vdd_tx (the transmitter logic) and 0.099 pC on vdd_rx
(the receiver's bias). Recycling costs the logic 0.040 pC per transition
and saves 0.315 pC of line charge on 1010 there.

The model's 1010 saving is within 0.8 points of the transistors' at every
corner.

Each of typical, slow and fast MOS, with its own passives, also runs the
PRBS7 record and the 20 us idle at 1.08 and 1.32 V and at 0 and 85 C
(``prbs7_crossings`` and ``idle_crossings``, core extracted):

=========================  ========================  =================================
MOS, supply, temperature   PRBS7 far-end swing, mV   Idle level, lowest, highest, mV
=========================  ========================  =================================
tt, 1.08 V, 0 C            428 to 451                442, 454
tt, 1.08 V, 85 C           379 to 400                331, 402
tt, 1.32 V, 0 C            455 to 471                458, 468
tt, 1.32 V, 85 C           405 to 420                346, 417
ss, 1.08 V, 0 C            381 to 483                477, 488
ss, 1.08 V, 85 C           402 to 446                436, 452
ss, 1.32 V, 0 C            507 to 526                512, 525
ss, 1.32 V, 85 C           457 to 475                462, 476
ff, 1.08 V, 0 C            390 to 406                384, 404
ff, 1.08 V, 85 C           337 to 352                229, 349
ff, 1.32 V, 0 C            403 to 419                396, 415
ff, 1.32 V, 85 C           358 to 372                257, 367
=========================  ========================  =================================

The highest level comes with slow MOS, 1.32 V and 0 C, where the sensing
inverters trip highest and the pull-up overshoots most. At 85 C the store
of the hold path droops and a held line follows it. Over a long idle such a
line falls to the static trip of its sensing inverter, 0.23 V at ff,
1.08 V, 85 C, and the sensing loop then tops it up.

The charge per bit rises with the supply at typical process and 27 C
(prbs7, extracted core, ``make plots``).

.. image:: charge_vs_supply.png

.. image:: saving_per_corner.png

One bit at typical and at slow, with the core extracted (prbs7, ``make
plots``): the far ends cross after the share window, and rxout follows.

.. image:: link_bit_typical.png

.. image:: link_bit_slow.png

Mismatch
--------

Ten fixed-seed mismatch samples at typical, with the core extracted:

==========================================  ====================  ===============================
Figure (testbench)                          Limit                 Result
==========================================  ====================  ===============================
PRBS7 errors (prbs7)                        0 in every sample     0 in every sample
Saving on 1010, % (save1010)                20 in every sample    21.38 to 22.58
Far-end ripple, mV (loop)                   10 in every sample    2.54 to 10.15, 1 over
Receiver offset sigma at 1.08 V, mV         10                    8.3 (50 samples, schematic)
==========================================  ====================  ===============================

The PRBS7, saving and ripple figures come from ``signoff sim
signoff/sagrel.toml BENCH --corner typical --samples 10``, and the offset
from the ``offset`` testbench with 50 samples at 1.08 V. The 50 samples
spread from -28.2 to 10.4 mV. The held level follows the offset of the
hold path's pair and mirror, with a sigma of 7 to 12 mV, so the ripple
with mismatch misses its row.

.. image:: offset_histogram.png

Crossings
---------

Each block's shortest testbench was also run once at the crossings of the
supply, temperature and passive ranges that the four corners leave out:
ff at 1.08 V and 85 C, ss at 1.32 V and 85 C, ss at 1.32 V and 0 C, ss with
bcs passives and ff with wcs passives (``make crossings``, core extracted,
no mismatch; table in the note on the crossings). PRBS7 reads 0 errors at
every crossing, the 1010 saving stays at 13.11% or more, and start-up stays
under 68 ns. Two crossings miss a limit, both on the ripple of a held line
against 10 mV:

- ff at 1.08 V and 85 C: 17.16 mV, mostly a steady fall of the held level
  with its droop.
- ss with bcs passives at 1.08 V and 85 C: 11.44 mV.

Start-up
--------

The receiver is self-biased and starts on its own in both supply orders.
Start-up is measured from the later supply at 90% to a correct rxout and a
receiver current within 10% of its final value. At typical it takes 7.3 ns
and 3.7 ns (data 0 and 1) when vdd_rx comes first, and 13.3 ns and 43.3 ns
when the transmitter supplies come first (startup). The worst of the four
corners is slow, with 82.0 ns.

.. image:: startup.png

Self-test
---------

``sagrel_bist`` (``rtl/sagrel_bist.sv``) places a PRBS7 generator
(x^7 + x^6 + 1) at d and a checker on rxout, both clocked by the 200 MHz bit
clock.

=================  =========  ====================================================
Port               Direction  Function
=================  =========  ====================================================
clk                input      bit clock, 200 MHz
rst_n              input      asynchronous reset, low active
enable             input      runs the generator while high
inject             input      flips one transmitted bit on its rising edge, only while locked
tx_data            output     to d of txcore
rx_data            input      from rxout, taken straight into a register
locked             output     high after 32 consecutive matches, cleared only by reset
error_count[7:0]   output     errors counted while locked, saturates at 255
=================  =========  ====================================================

The checker judges each bit taken on rxout at a clock edge against the bit
that the generator launched one clock earlier, without the inject, so the
link must deliver every bit within one bit period. It counts consecutive
matches on bits launched while enable is high and asserts locked after 32
of them. Once locked it counts a miss on every such bit, so one inject
counts exactly one error. When locked has not risen within 64 bits of
enable, error_count goes to 255, so a dead link or one whose bits arrive a
bit or more late fails.

The self-checking testbench runs the logic around the real-number model in
Icarus and makes 54,217 comparisons with 0 failures, and the reset test finds
0 unknown outputs after reset (``signoff sim signoff/sagrel.toml selftest``).
The logic goes through the OpenROAD flow for SG13G2 (``make flow``, 141
cells) and is timed after routing at 200 MHz with a 5% derate, early and
late, and rx_data arriving 2.0 ns after the clock edge:

======================  ====================  ====================
Slack, ns (flow)        slow, 1.08 V, 125 C   fast, 1.32 V, -40 C
======================  ====================  ====================
Setup                   0.192                 0.660
Hold                    0.273                 0.116
======================  ====================  ====================

The routed design has 0 detailed-route violations.

Tester procedure
----------------

1. Hold rst_n low, enable and inject low, and rc_en high, with clk running at
   200 MHz.
2. Bring up vdd_drv, vdd_tx and vdd_rx in either order. Test each part at
   1.08 V and at 1.32 V.
3. Wait 500 ns after both the transmitter supplies and vdd_rx have reached
   90% of their final level. The receiver needs up to 82 ns of that at the
   four corners.
4. Release rst_n, then raise enable on the next clock.
5. After 1,000 bits, pulse inject high for one clock.
6. Read locked and error_count after 127,000 bits of enable (0.635 ms).

A part passes only with locked high and error_count exactly 1. The inject
proves that the checker counts, so a count of 0 fails the part as well.

=======  ===========  ======================================================================
locked   error_count  Meaning
=======  ===========  ======================================================================
1        1            pass
0        255          no lock within 64 bits of enable: a line or the receiver is dead, stuck
                      or inverted, a supply is missing, the receiver started late, or every
                      bit reaches rxout a bit period or more after its launch
1        255          lock came after the 64 bits, or more than 254 errors: a receiver that
                      started late or a link that fails often
1        0            the inject was not counted: a fault in the self-test logic
1        2 to 254     bit errors on a working link: too little delay or offset margin
=======  ===========  ======================================================================

The drawn core
--------------

The transmitter core measures 3,013 um2 (90.6 um by 33.3 um), and its
extracted netlist carries 223 fF of wiring capacitance. The lines leave it
as mirror images about its centre line. Its own sign-off (``signoff run
signoff/txcore.toml``) passes DRC, LVS and extraction.

.. image:: txcore.png

Misses
------

These figures miss a limit and are listed with their reasons among the open
items of the sign-off (``signoff/pending``):

- The delay at slow is 2.72 ns with the core extracted, against 2.0 ns. The
  share window and the far-end stage take 1.76 ns together there, and
  shortening the window only moves time into the far-end stage.
- In 10 mismatch samples at typical a held line ripples by up to 10.15 mV
  against the project's 10 mV, because the held level follows the offset
  of the hold path's pair and mirror.
- The receiver's tail recovers in 15 to 20 ns, so its stage moves with the
  data history, from 272 to 401 ps at slow.
- A pulse on d shorter than the share window leaves a held line shared down
  and undriven for more than 14.5 ns at slow.
- At ff, 1.32 V and 85 C, outside the four corners, the receiver's worse
  idle state draws 39.84 uA against 40 uA.
- The crossings above that miss a limit.
- The saving at typical reads 21.38% against the stretch goal of 25%.
- In 10 mismatch samples at cold, outside the mismatch corner of the
  sign-off, a held line ripples by up to 12.91 mV, 3 samples over 10 mV.

The receiver's stage of 0.45 ns at slow holds in the link, where the far
ends keep a common mode of 0.23 to 0.25 V. At a common mode of 0.45 V it
takes 0.56 ns for a 0.4 V step at slow.
