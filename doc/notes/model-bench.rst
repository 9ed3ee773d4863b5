Link model and its bench
========================

``model/sagrel_link_model.sv`` is a real-number SystemVerilog model of the
driver core, the two lines and the receiver. It runs in Icarus
(``iverilog -g2012``) and carries PRBS7 records far longer than ngspice can.
Its parameters come from short block runs of the extracted core and of the
receiver schematic at the same corner. The PRBS7 run of the transistor link
is used only to judge the model's charge per bit, never to fit it.

Model
-----

Every d edge starts a new first-order segment at each end of both lines,
from the level that the end has reached, towards the swing or ground. A run
shorter than the edge therefore starts the next edge from a partial swing.
Each segment starts early enough that a settled line passes mid-swing at its
delay, and its time constant is the 10 to 90% time over ln 9.

The charge of the link is kept per transition:

- With ``rc_en`` high, the share moves the rising line from its mean level
  (the mean of its two ends) a fraction ``share`` of the way towards the
  mid-point of the two lines. The pull-up then supplies ``c_line_pf`` times
  what the rising line gains above that level. With ``rc_en`` low there is no
  share.
- Each transition adds ``q_edge_rc_pc`` (or ``q_edge_pc`` with ``rc_en`` low)
  for the logic of the core and the switching of the receiver.
- ``i_tx_ua`` and ``i_rx_ua`` flow all the time.

``charge_pc`` is the sum over vdd_drv, vdd_tx and vdd_rx since time 0, as the
prbs7 testbench counts it. Because both far ends share one time constant,
their difference settles as one exponential, so the receiver's crossing of
``rx_offset_v`` is found in closed form. rxout follows it after
``rx_delay_ns``. The real outputs are updated on a 0.1 ns grid and at every
edge.

=============  =====================  ===========================================
Port           Direction              Meaning
=============  =====================  ===========================================
d              input                  driver data
rc_en          input                  recycling enable
rxout          output                 receiver output
far_p, far_n   output, real           far-end line voltages (V)
charge_pc      output, real           supply charge since time 0 (pC)
near_p,        output, real           near-end line voltages (V)
near_n
=============  =====================  ===========================================

================  ==============================================================
Parameter         Fitted from
================  ==============================================================
swing_v           far-end level of the rising line 12 ns after its d edge
near_delay_ns     d at vdd/2 to mid-swing of the rising near end
near_rise_ns      near end, 10 to 90%
far_delay_ns      d at vdd/2 to mid-swing of the rising far end
far_rise_ns       far end, 10 to 90%
rx_delay_ns       far-end crossing to rxout at vdd/2, the worse direction
rx_offset_v       not fitted, 0 by default
c_line_pf         vdd_drv charge per edge with recycling off, over the rise of
                  the line's mean level
share             2 (1 - Q_on / (c_line_pf dV_on)) from the vdd_drv charge per
                  edge with recycling on
q_edge_pc         vdd_tx charge per edge with recycling off, plus the vdd_rx
                  charge per edge
q_edge_rc_pc      the same with recycling on
i_tx_ua           vdd_drv and vdd_tx current in the quiet stretch after an edge
i_rx_ua           vdd_rx current, mean of both input states
================  ==============================================================

Each figure of the driver is the mean of one rising and one falling d edge,
measured on the line that rises. The charge of an edge is its integral from
0.5 ns before the d edge to 12 ns after, less the current of the 7 ns quiet
stretch that follows. The defaults of the model are the typical figures of
the bench.

Bench
-----

You run the bench at one corner from the project root::

    signoff sim signoff/sagrel.toml model --corner typical --samples 0 -j 2

or ``make model CORNER=slow``. ``scripts/model_bench.tcl`` works in the run
folder and completes each deck of ``benches/model`` with the corner's header,
the cells of the bench and the kit's standard cells. It runs, in order:

1. ``prbs7.sp``, the whole link on the PRBS7 record at 200 Mb/s, as the prbs7
   testbench builds it, and ``save1010.sp``, two links on 1010 with
   recycling on and off, as the save1010 testbench builds them, both in the
   background.
2. ``driver.sp``, two links (``rc_en`` high and low) with the far end and the
   receiver on their lines, and d edges at 5, 25 and 45 ns. The first edge
   starts from the operating point and is not measured.
3. ``rx.sp``, the receiver alone, fed through 500 ohm and 1 pF from the near
   ends that ``driver.sp`` recorded with recycling on (15 to 65 ns).
4. The model on the PRBS7 record, on 1,010 PRBS7 periods (128,270 bits) and on
   24 bits of 1010 with ``rc_en`` high and low.

The transistor charge per bit comes from ``linkmeas::link``, exactly as
``scripts/measure_link.tcl`` computes ``prbs7.charge_pc``. The model's record
holds rxout and ``charge_pc`` at every clock edge, and bit k is compared with
rxout at edge k + 1. The long record drops its first 8 bits (the 7 that seed
the self-test checker and 1 bit of capture latency), so it compares 128,262
bits.

=====================  ==========================================================
Figure                 Definition
=====================  ==========================================================
charge_error_pct       model against transistors, charge per bit on PRBS7, %
transistor_charge_pc   charge per bit of the transistor link (pC)
model_charge_pc        charge per bit of the model on the same bits (pC)
long_errors            model errors over 1,010 periods
long_bits              bits compared in the long record
model_saving_pct       saving of recycling in the model on 1010
transistor_saving_pct  saving of recycling of the transistor links on 1010
q_transition_pc        model charge per settled transition, recycling off (pC)
q_transition_rc_pc     the same with recycling on (pC)
op_fallbacks           transient operating points in the four ngspice runs
=====================  ==========================================================

The bench also prints every parameter (``swing_mv``, ``rise_ns`` for the far
end, ``rx_delay_ns`` and the others). It exits non-zero, and stops any
ngspice run still going, when a setting or file is missing, a run fails or
ends early, a line does not rise after its d edge, rxout does not follow a
far-end crossing, or a record is garbled or short. The tcltest cases are in
``tests/modelfit.test``.

Results
-------

From ``signoff sim signoff/sagrel.toml model --corner NAME --samples 0``,
with the 1 pS node shunt in the options, the core extracted and the receiver from its schematic. The charge rows
compare the model with the transistor link of the same run.

=============================  ========  ========  ========  ========
Figure                         typical   slow      fast      cold
=============================  ========  ========  ========  ========
Transistor charge per bit, pC  0.6090    0.5219    0.7265    0.4901
Model charge per bit, pC       0.6285    0.5110    0.7487    0.4918
charge_error_pct (limit 10)    3.20      2.09      3.07      0.36
long_errors (limit 0)          0         0         0         0
long_bits (at least 127,000)   128,262   128,262   128,262   128,262
Model saving on 1010, %        21.27     23.11     16.38     23.64
Transistor saving on 1010, %   21.85     18.05     15.03     22.20
swing_mv                       512.7     492.0     502.4     518.1
far_delay_ns                   1.81      2.63      1.29      2.82
rise_ns (far end)              2.36      4.01      1.49      5.23
rx_delay_ns                    0.62      1.04      0.40      2.07
c_line_pf                      2.16      2.20      2.13      2.20
share_pct                      81.8      83.1      77.3      87.0
q_transition_rc_pc             1.127     0.973     1.255     0.987
static_ua                      12.6      8.0       23.2      6.6
=============================  ========  ========  ========  ========

Each corner takes about 2 min 15 s on two cores. The transistor saving comes
from the bench's own 1010 run of two links, recycling on and off, measured
over the same 20 bits as ``save1010``, and it reads the same figures. At slow
the model overstates the saving by 5 points, although its PRBS7 charge agrees
within 2.1%. There its charge with recycling on is 0.940 pC per bit against
1.000 pC for the transistors, while the charge with recycling off agrees
within 0.3% (1.223 against 1.220 pC).

At cold the far-end delay and the receiver delay add up to 4.89 ns, so a
settled edge reaches rxout only about 0.06 ns before the capture edge. The
long record still reads no error, but the margin is thinner than the 0.13 ns
setup margin that prbs7 reads at cold with the core extracted.
