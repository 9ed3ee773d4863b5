SAGREL low-swing link
=====================

SAGREL carries one bit lane of a sensor-to-processor bus across an SG13G2
die at 200 Mb/s with as little supply charge per bit as it can. The
transmitter drives a differential pair of on-chip lines (2 pF and 500 ohm
each) to about 0.45 V with all-NMOS push-pull drivers. At every data
transition, NMOS pass gates join the two lines for a short window, so the
line that rises starts from about mid-swing and part of its charge comes from
the line that falls. One complex gate on d and its RC-delayed copy opens and
closes the window, and each line driver takes its new state only once the
pass gates are off. A ratioed sensing inverter cuts each pull-up off near
0.45 V, and a sampled hold path then keeps the high line at that level. At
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
supply.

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
charge. A held line draws only the top-ups of its hold path and the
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
     - 0.580, 0.587
     - 0.507, 0.523
     - 0.684, 0.700
     - 0.469, 0.475
   * - vdd_drv, vdd_tx, vdd_rx charge per bit, pC (prbs7)
     - vdd_tx 0.12 at typical
     - 0.377, 0.109, 0.094
     - 0.370, 0.090, 0.046
     - 0.370, 0.131, 0.183
     - 0.347, 0.086, 0.036
   * - Model charge against the transistor link, % (model)
     - 10
     - 1.27
     - 3.26
     - 2.39
     - 1.23
   * - Far-end swing, mV (prbs7; model swing)
     - 200 to 550
     - 481 to 502, 493
     - 402 to 485, 478
     - 463 to 483, 473
     - 381 to 509, 508
   * - Delay d to rxout, ns (prbs7)
     - 2.0 at slow
     - 1.84
     - 2.77
     - 1.34
     - 2.98
   * - Setup margin at the capture edge, ns (prbs7)
     - 1.0
     - 3.16
     - 2.23
     - 3.66
     - 2.02
   * - Saving of recycling on 1010, % (save1010; model)
     - 20 at typical, 12
     - 22.12, 21.89
     - 17.72, 17.23
     - 17.76, 17.58
     - 22.47, 20.47
   * - Recycling overhead on vdd_tx, pC per transition (save1010)
     -
     - 0.041
     - 0.035
     - 0.046
     - 0.038
   * - Model errors in 1,010 PRBS7 periods (model)
     - 0
     - 0 in 128,262 bits
     - 0 in 128,262 bits
     - 0 in 128,262 bits
     - 0 in 128,262 bits
   * - Far-end ripple of a held line, mV (loop)
     - 10
     - 4.23
     - 3.54
     - 7.99
     - 8.59
   * - Receiver start-up, ns (startup)
     - 500
     - 43.4
     - 82.0
     - 30.0
     - 65.9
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
takes 0.42 ns from d to the opening of the pass gates, 0.90 ns of share
window, 0.30 ns until the pull-up gate rises, 0.98 ns until the far ends
cross and 0.36 ns in the receiver. The window is 0.65 to 0.67 ns at
typical, and after a single bit at slow it is 0.76 ns instead of 0.86 to
0.90 ns, because it waits for the pull-up of the bit before.

At typical the 0.580 pC per bit splits into 0.377 pC on vdd_drv (the line
charge), 0.109 pC on vdd_tx (the transmitter logic) and 0.094 pC on vdd_rx
(the receiver's bias). Recycling costs the logic 0.041 pC per transition
and saves 0.345 pC of line charge on 1010 there.

The model's 1010 saving is within 0.5 points of the transistors at typical,
slow and fast, and 2.00 points low at cold, where each window of 1010 waits
for the previous pull-up and the model, which takes its logic charge from
isolated edges, charges a whole window.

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
Saving on 1010, % (save1010)                20 in every sample    21.13 to 23.49
Far-end ripple, mV (loop)                   10 in every sample    2.06 to 9.17                   
Receiver offset sigma at 1.08 V, mV         10                    8.3 (50 samples, schematic)
==========================================  ====================  ===============================

The PRBS7, saving and ripple figures come from ``signoff sim
signoff/sagrel.toml BENCH --corner typical --samples 10``, and the offset
from the ``offset`` testbench with 50 samples at 1.08 V. The 50 samples
spread from -28.2 to 10.4 mV.

.. image:: offset_histogram.png

Crossings
---------

Each block's shortest testbench was also run once at the crossings of the
supply, temperature and passive ranges that the four corners leave out
(``make crossings``, core extracted, no mismatch; table in the note on the
crossings). PRBS7 reads 0 errors at every crossing, the far-end swing stays
within 381 to 534 mV, and start-up stays under 68 ns. Three crossings miss
a limit:

- ss with bcs passives at 1.08 V and 85 C: the 1010 saving reads 6.95%
  against 12%, because the window after a single bit shrinks to 0.38 ns and
  the share ends early, and a held line ripples by 11.72 mV against 10 mV.
- ff at 1.08 V and 85 C: a held line ripples by 16.04 mV against 10 mV.
- ff at 1.32 V and 0 C with wcs passives: a held line ripples by 11.73 mV
  against 10 mV.

Start-up
--------

The receiver is self-biased and starts on its own in both supply orders.
Start-up is measured from the later supply at 90% to a correct rxout and a
receiver current within 10% of its final value. At typical it takes 9.3 ns
and 4.3 ns (data 0 and 1) when vdd_rx comes first, and 13.6 ns and 43.4 ns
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

While unlocked, the checker seeds itself from seven received bits, refuses
the all-zero seed and re-seeds on every miss. It counts errors only on bits
launched while enable is high and only once locked, so one inject counts
exactly one error. When locked has not risen within 64 bits of enable,
error_count goes to 255, so a late or dead link fails.

The self-checking testbench runs the logic around the real-number model in
Icarus and makes 38,189 comparisons with 0 failures, and the reset test finds
0 unknown outputs after reset (``signoff sim signoff/sagrel.toml selftest``).
The logic goes through the OpenROAD flow for SG13G2 (``make flow``, 215
cells) and is timed after routing at 200 MHz with a 5% derate, early and
late, and rx_data arriving 2.0 ns after the clock edge:

======================  ====================  ====================
Slack, ns (flow)        slow, 1.08 V, 125 C   fast, 1.32 V, -40 C
======================  ====================  ====================
Setup                   0.188                 0.657
Hold                    0.270                 0.115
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
                      or inverted, a supply is missing, or the receiver started late
1        255          lock came after the 64 bits, or more than 254 errors: a receiver that
                      started late or a link that fails often
1        0            the inject was not counted: a fault in the self-test logic
1        2 to 254     bit errors on a working link: too little delay or offset margin
=======  ===========  ======================================================================

The drawn core
--------------

The transmitter core measures 2,518 um2 (75.7 um by 33.3 um), and its
extracted netlist carries 201 fF of wiring capacitance. The lines leave it
as mirror images about its centre line. Its own sign-off (``signoff run
signoff/txcore.toml``) passes DRC, LVS and extraction.

.. image:: txcore.png

Misses
------

These figures miss a limit and are listed with their reasons among the open
items of the sign-off (``signoff/pending``):

- The delay at slow is 2.77 ns with the core extracted, against 2.0 ns. The
  share window and the far-end stage take 1.88 ns together there, and
  shortening the window only moves time into the far-end stage.
- The model's 1010 saving at cold is 2.002 points from the transistors'
  against the project's 2 points.
- The receiver's tail recovers in 15 to 20 ns, so its stage moves with the
  data history, from 253 to 337 ps at slow.
- A pulse on d shorter than the share window leaves a held line shared down
  and undriven for more than 14.5 ns at slow.
- At ff, 1.32 V and 85 C, outside the four corners, the receiver's worse
  idle state draws 39.84 uA against 40 uA.
- The crossings above that miss a limit.
- The saving at typical reads 22.12% against the stretch goal of 25%.
- In 10 mismatch samples at cold, outside the mismatch corner of the
  sign-off, a held line ripples by up to 19.09 mV, and one sample falls
  back to a transient operating point in ngspice.

The receiver's stage of 0.45 ns at slow holds in the link, where the far
ends keep a common mode of 0.23 to 0.25 V. At a common mode of 0.45 V it
takes 0.56 ns for a 0.4 V step at slow.
