SAGREL low-swing link
=====================

SAGREL carries one bit lane of a sensor-to-processor bus across an SG13G2
die at 200 Mb/s with as little supply charge per bit as it can. The
transmitter drives a differential pair of on-chip lines (2 pF and 500 ohm
each) to about 0.45 V with all-NMOS push-pull drivers. At every data
transition, NMOS pass gates join the two lines for a short window, so the
line that rises starts from about mid-swing and part of its charge comes from
the line that falls. A ratioed sensing inverter cuts each pull-up off near
0.45 V, and a sampled hold path then keeps the high line at that level. At
the far end, a self-biased Bazes receiver behind two PMOS source followers
turns the small swing back into CMOS levels. A PRBS7 loopback self-test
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
a fault in the share path.

Results
-------

Every figure names the testbench that made it. The schematic and extracted
columns come from the project's ngspice testbenches, the extracted columns
with the drawn core extracted (capacitance only) and the receiver from its
schematic. The schematic columns come from ``signoff sim
signoff/sagrel.toml prbs7 save1010 loop startup rx --corner
typical,slow,fast,cold --samples 0 --schematic``, made before a 1 pS shunt
from every node to ground was added to the simulator options. The extracted
and model columns come from ``signoff run signoff/sagrel.toml``, with the
shunt. Its model bench fits the real-number model to block runs of the
extracted core and the receiver at each corner and runs it on the same
records.

The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 85 C, wcs
passives), fast (ff, 1.32 V, 0 C, bcs passives) and cold (ss, 1.08 V, 0 C,
wcs passives).

.. list-table:: Link at the corners (schematic, extracted core, model)
   :header-rows: 1

   * - Figure (testbench)
     - Limit
     - typical
     - slow
     - fast
     - cold
   * - PRBS7 errors in 127 bits (prbs7)
     - 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - Supply charge per bit, pC (prbs7, model)
     - 1.4 at typical
     - 0.479, 0.609, 0.628
     - 0.418, 0.522, 0.511
     - 0.569, 0.726, 0.749
     - 0.420, 0.490, 0.492
   * - Model charge against the extracted link, % (model)
     - 10
     - 3.20
     - 2.09
     - 3.07
     - 0.36
   * - Far-end swing, mV (prbs7; model swing)
     - 200 to 550
     - 445 to 460, 503 to 520, 513
     - 432 to 456, 387 to 496, 492
     - 418 to 439, 497 to 513, 502
     - 429 to 491, 364 to 521, 518
   * - Delay d to rxout, ns (prbs7; model far end plus receiver)
     - 2.0 at slow
     - 1.86, 2.37, 2.43
     - 2.85, 3.71, 3.67
     - 1.35, 1.67, 1.69
     - 3.99, 4.87, 4.89
   * - Saving of recycling on 1010, % (save1010; model)
     - 20 at typical, 12
     - 23.87, 21.85, 21.27
     - 26.97, 18.05, 23.11
     - 16.75, 15.03, 16.38
     - 26.96, 22.20, 23.64
   * - Model errors in 1,010 PRBS7 periods (model)
     - 0
     - 0 in 128,262 bits
     - 0 in 128,262 bits
     - 0 in 128,262 bits
     - 0 in 128,262 bits
   * - Far-end ripple of a held line, mV (loop)
     - 10
     - 2.89, 3.50
     - 4.70, 10.36
     - 13.47, 3.38
     - 11.50, 9.90
   * - Receiver start-up, ns (startup)
     - 500
     - 29.2, 29.0
     - 59.1, 58.5
     - 14.5, 14.9
     - 154.8, 154.3
   * - Receiver current, mean and worse state, uA (rx)
     - 40
     - 9.0, 11.2
     - 3.9, 4.7
     - 21.1, 30.7
     - 4.1, 4.3

The model takes its parameters from block runs at the corner: the far-end
swing, the delay and 10 to 90% rise time of each line end, the receiver's
delay, the line capacitance and share fraction from the vdd_drv charge per
edge, the logic charge per edge and the static currents. The PRBS7 run of the
transistors is used only to judge it. Its 1010 saving is within 1.5 points of
the transistors at typical, fast and cold, but reads 5 points high at slow.
There the model's charge with recycling on is 6% below that of the transistor
links in the same run (0.940 against 1.000 pC per bit), while its charge with
recycling off agrees within 0.3%.

The charge per bit rises with the supply, from 0.535 pC at 1.08 V to 0.681 pC
at 1.32 V at typical process and 27 C (prbs7, extracted core, ``make plots``).

.. image:: charge_vs_supply.png

.. image:: saving_per_corner.png

One bit at typical and at slow, with the core extracted (prbs7, ``make
plots``): the far ends cross after the share, and rxout follows 2.35 ns
(typical) and 3.64 ns (slow) after d.

.. image:: link_bit_typical.png

.. image:: link_bit_slow.png

Mismatch
--------

Ten fixed-seed mismatch samples at typical, with the core extracted:

==========================================  ====================  ===============================
Figure (testbench)                          Limit                 Result
==========================================  ====================  ===============================
PRBS7 errors (prbs7)                        0 in every sample     0 in every sample
Saving on 1010, % (save1010)                20 in every sample    21.06 to 23.19
Far-end ripple, mV (loop)                   10 in every sample    2.80 to 18.25, 3 samples over
Receiver offset sigma at 1.08 V, mV         10                    4.91 (50 samples, schematic)
==========================================  ====================  ===============================

The PRBS7, saving and ripple figures come from ``signoff run
signoff/sagrel.toml``, and the offset from the ``offset`` testbench in the
same run, with 50 samples at 1.08 V. The offset has a systematic part of
-4.3 mV without mismatch, and the 50 samples spread from -16.0 to 4.9 mV.

.. image:: offset_histogram.png

Crossings
---------

Each block's shortest testbench was also run once at the crossings of the
supply, temperature and passive ranges that the four corners leave out
(``make crossings``, core extracted, no mismatch). PRBS7 reads 0 errors at
every crossing, and start-up stays under 155 ns. Three crossings miss a
limit:

- ss with bcs passives at 1.08 V and 85 C: the 1010 saving reads 7.17%
  against 12%, because the share window is lost on some edges, and a held
  line ripples by 23.88 mV.
- ff at 1.08 V and 85 C: a held line ripples by 20.39 mV against 10 mV.
- ss at 1.32 V and 85 C: the largest far-end swing reads 555.7 mV against
  550 mV.

Start-up
--------

The receiver is self-biased and starts on its own in both supply orders.
Start-up is measured from the later supply at 90% to a correct rxout and a
receiver current within 10% of its final value. At typical it takes 1.7 ns
and 0.8 ns (data 0 and 1) when vdd_rx comes first, and 14.4 ns and 29.0 ns
when the transmitter supplies come first (startup, ``make plots``). The worst
corner is cold, with 154.3 ns.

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
   90% of their final level. The receiver needs up to 155 ns of that.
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

The transmitter core measures 5,439 um2 and carries 462 fF of extracted
wiring. Its own sign-off (``signoff run signoff/txcore.toml``) passes DRC,
LVS and extraction.

.. image:: txcore.png

Misses
------

These figures miss a limit and are listed with their reasons among the open
items of the sign-off (``signoff/pending``):

- The delay at slow is 3.71 ns with the core extracted, against 2.0 ns. The
  share window takes about 1 ns there and the receiver 0.76 ns, so the stage
  budget cannot be met without losing the typical saving.
- A held line at slow ripples by 10.36 mV against 10 mV with the core
  extracted, and by up to 18.25 mV in the ten mismatch samples at typical,
  because the held level rests on a small matched pair in the hold path.
- At cold, rxout settles only 0.13 ns before the capture edge with the core
  extracted, so the timing margin at 1.08 V and 0 C is small.
- A pulse on d shorter than the share window leaves a held line shared down
  and undriven for more than 14.5 ns at slow.
- At ff, 1.32 V and 85 C, outside the four corners, the receiver's worse
  idle state draws 39.8 uA against 40 uA.
- The three crossings above.
- The saving at typical reads 21.85% against the stretch goal of 25%.

A held line at cold under mismatch still falls back to a transient operating
point in 2 of 10 samples in ngspice.
