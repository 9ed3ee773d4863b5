Design review
=============

The plan was reviewed before any circuit was drawn, with only the
specification, the plan and the locked limits in hand. Each finding below
comes with the case that breaks the plan, its severity, the change made and
the testbench or test that now covers it. A second reading of the plan added
findings 11 and 12. Findings 13 to 18 come from the review of the first
whole circuit, which reran its testbenches at the corners and with 10
fixed-seed mismatch samples. Findings 19 to 31 come from the reviews of the
blocks whose scheme changed afterwards. Findings 32 to 39 come from the
review of the drawn core, the model and the logic, and findings 40 to 44
from the review of the plan change for the slow delay, the held line and
the bus. Findings 45 to 49 come from the review of the transmitter's
window gate on its schematic, and findings 50 to 56 from the review of the
receiver's new front end in the link with the core drawn. Finding 57 is the
swing at slow MOS and 1.32 V, and findings 58 to 60 come from the review of
its fix, the wider sensing NMOS and the sink in the hold path. Finding 61
is the latency of the self-test's checker.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 1010 pattern switches on every bit, so logic charge budgeted per
       PRBS7 bit left the typical saving at 17 to 20%.
     - serious
     - Charge is budgeted per transition. Drivers are sized from current, the
       window is 0.40 ns and the pass gate about 12 um.
     - ``save1010`` at every corner prints the vdd_drv, vdd_tx and vdd_rx
       charge apart, with and without recycling. ``prbs7`` prints the same
       three parts.
   * - 2
     - At the fast corner an NMOS input pair biased by the line common mode
       draws about 165 uA, and the saving falls to 11%.
     - serious
     - PMOS source followers, biased from the Bazes bias node, lift both
       inputs before the Bazes core.
     - ``save1010`` at the fast corner, ``rx`` current at every corner.
   * - 3
     - A Bazes core cannot carry current with its inputs at 0.19 V.
     - serious
     - Matched PMOS source followers ahead of the core.
     - ``rx`` at every corner prints current, gain, input capacitance and
       delay, and the project row ``rx_current`` holds the current to the
       plan's 40 uA in every sign-off run. Every link testbench keeps the
       receiver on the far ends.
   * - 4
     - The pass gates are still on when a driver turns on, so current flows
       from vdd_drv through the pass gate into the other pull-down.
     - serious
     - Break-before-make. Each driver enable is gated by the inverse of the
       pass-gate gate node, and the window opens only once both pull-up
       gates are low (finding 17).
     - ``save1010`` prints the overlap of the pass gate and the pull-up
       gates, the project row ``overlap`` holds it to 0 ps at every corner,
       and the saving rows judge the charge.
   * - 5
     - Sampling bit k at t_k + 1.5T reads bit k+1 on a fast link.
     - serious
     - Bit k is sampled on rxout at t_k + T, the self-test capture edge, and
       the setup and hold margins are printed.
     - tcltest cases ``capture-1.1`` to ``capture-1.9`` in
       ``tests/measure_link.test``. Delays of 1.1 ns and 2.4 ns give no
       errors, one flipped bit gives one error, a delay of T + 0.1 ns fails
       and a missing rxout fails.
   * - 6
     - A stuck-at-0 rxout seeds the all-zero lock-up state, so a dead link
       passes the self-test. A checker seeded during start-up can fail a
       good part.
     - serious
     - The checker compares each received bit with the bit launched one
       clock earlier, locks after 32 consecutive matches and counts only
       while locked.
     - ``selftest`` (``benches/sagrel_bist_tb.sv`` around the real-number
       model): rxout stuck at 0, stuck at 1 and inverted each read 255 and
       never lock, 100 garbage bits before enable then PRBS7 lock with a
       count of 0, an inject before lock is not counted, one inject counts
       exactly 1 and 300 injects give 255. The planted fault
       ``bist_expected_tx.patch`` (expected bit taken from tx_data) is
       caught by the inject cases.
   * - 7
     - With the transmitter unpowered both lines sit at 0 V, and no supply
       order was named for start-up.
     - serious
     - Start-up is measured from the later supply at 90% to a correct rxout
       and a settled receiver current, in both supply orders, with data 0
       and 1.
     - ``startup`` at every corner.
   * - 8
     - A loop testbench that starts from a balanced operating point reads no
       ripple without ever cutting off.
     - serious
     - A 0 to 1 edge and seven ones precede the measurement, which starts
       2 ns after the first cut-off, with a 300 ns hold.
     - ``loop`` at every corner.
   * - 9
     - Stretching the window for saving costs 1.65 times as much delay at the
       slow corner.
     - minor
     - The window comes from MIM-loaded stages, 0.40 ns at typical and at
       most 0.50 ns at slow.
     - ``prbs7`` delay at the slow corner.
   * - 10
     - The model's long record of 1,000 periods leaves fewer than 127,000
       compared bits.
     - minor
     - 1,010 periods, counting compared bits only.
     - ``model`` at every corner prints ``long_bits``, 128,262 compared bits
       from 1,010 periods once the 7 seed bits and 1 bit of capture latency
       are dropped.
   * - 11
     - The self-test ignores every error before lock, so a part whose
       receiver starts 20 us late locks after about 4,000 wrong bits and
       passes with a count of 0.
     - serious
     - The error count saturates when locked is not reached within 64 bits
       of enable, and the self-checking testbench gets a late-lock case.
     - ``selftest``: a receiver that starts 20 us late (4,000 bits) reads 255
       within 64 bits of enable and keeps 255 once it locks, and a good link
       at the cold corner's delay locks and counts one inject as 1.
   * - 12
     - With only leakage on the held line, the line never droops to the trip
       point during the hold, so the loop never acts and a loop that
       overshoots by 25 mV per top-up still reads about 1.5 mV.
     - serious
     - The ``loop`` testbench loads the held far end with a kit resistor to
       ground (about 1 uA), so the loop tops the line up several times while
       the ripple is measured.
     - ``loop`` at every corner prints the ripple and the number of top-ups.
       The load showed a ripple of 72 to 120 mV with a bang-bang pull-up.
       Each driver now has a sampled linear hold path, and the ripple row is
       met at every corner.
   * - 13
     - The delay at the slow corner is 3.59 ns on the schematic against
       2.0 ns. The pull-up turns on 1.15 ns after the share starts, though
       the near ends are equal after 0.45 ns, then gives at most 0.5 mA, and
       the receiver needs 1.18 ns after the far-end crossing at 7.9 uA.
     - serious
     - The window now comes from one RC stage fed from the d pin, the pull-up
       gate falls at once on a data change, and the pull-down gate takes
       pass_on directly. The receiver followers are bypassed by MIM
       capacitors and the core is 1.5 times wider at a lower idle current.
       The schematic reads 3.35 ns at slow, so the row is still missed: a
       saving of 20% at typical needs about 0.5 ns of window, which comes out
       1.4 times longer at slow, and the receiver reads 0.76 ns at slow
       against 0.50 ns. The attempts are in the notes on the transmitter
       delay and the receiver delay at slow.
     - ``prbs7`` prints the four stages of the delay (``stage_share_ns``,
       ``stage_pullup_ns``, ``stage_far_ns``, ``stage_rx_ns``) at every
       corner, with tcltest cases ``stage-8.1`` to ``stage-8.14``. The row
       ``delay_slow`` judges the extracted core, and it is on the list of
       open items.
   * - 14
     - The held line moves with the hold pair's mismatch. The loop testbench
       with 10 samples reads up to 11.7 mV at typical and 20.4 mV at cold.
     - serious
     - Not fixed. Four sizings of the pair and mirror were tried (note on the
       held level under mismatch). The larger mirror narrows the spread, but
       each sizing leaves the line held 4 to 6 mV from its peak, and the
       spread adds to that.
     - The project row ``loop_mismatch`` (``loop.ripple_mv``, 10 samples at
       typical) is on the list of open items. Cold with 10 samples was run
       once outside CI and read 2.73 to 18.15 mV.
   * - 15
     - The typical saving fails under mismatch, with 18.96% and 19.92% in 2
       of 9 samples, and recycling adds 0.093 pC per transition to vdd_tx.
     - serious
     - The window closes when sharing is mostly done and the pass-gate path
       was resized, and the receiver draws less at typical. The schematic
       reads 21.64% nominal and 20.68 to 23.37% over 10 samples.
     - The project row ``saving_mismatch`` (``save1010.saving_pct``, 10
       samples at typical) with the extracted core.
   * - 16
     - A link with mismatch may have no operating point, because a held-high
       line's DC state is a balance of leakage through the hold path. ngspice
       then starts the transient from a transient operating point without an
       error.
     - serious
     - Not fixed in the hold path. A 1 pS shunt on every node (``rshunt``
       in the sign-off options) lets gmin stepping converge, so sample 2 of
       ``save1010`` at typical now runs. Samples 5 and 7 of the loop
       testbench at cold with 10 samples still fall back to a transient
       operating point.
     - ``scripts/check_op.tcl`` counts transient operating points in each
       run's log (tcltest cases ``op-1.1`` to ``op-1.9``), and the project
       rows ``prbs7_op``, ``save1010_op`` and ``loop_op`` hold the count to 0
       at every corner and, with the ``_mismatch`` rows, in every sample at
       typical. The cold case is on the list of open items.
   * - 17
     - The pass gates open while a pull-up still conducts at cold, 148 ps
       per bit, because the window opens before a pull-up below its trip
       point has turned off.
     - moderate
     - The pass gates are driven by a NAND4 of the window, rc_en and an
       up_low signal from each driver, so the window opens only once both
       pull-up gates are low. The pull-up gate now falls at once on a data
       change, without which the window was lost at cold.
     - The project row ``overlap`` at every corner reads 0 ps on the
       schematic.
   * - 18
     - The window spreads 2.5 times over the corners, from 0.36 ns at fast
       to 0.89 ns at cold.
     - minor
     - The window is one RC stage fed from the d pin and one detecting
       inverter, with no other gate between opening and closing. It still
       spreads from 0.43 ns at fast to 1.07 ns at cold, because the
       detecting inverter slows down with the corner while the RC grows
       only 1.2 times. No window that is shorter at slow than at typical
       was found.
     - ``save1010`` prints ``window_rise_ps`` and ``window_fall_ps`` at
       every corner.
   * - 19
     - At the fast corner the receiver with bypassed followers draws 47.3 uA
       with in_p low and 9.4 uA with in_p high, against the plan's 40 uA,
       and the row on the mean of both states (28.4 uA) does not see it.
       With fol_n high the bias node falls and opens both tails and the
       follower sources, which share its gate. A DC sweep reaches about
       70 uA when the line common mode falls to 0.1 V.
     - serious
     - The worst idle state is held to 40 uA by its own row, and the
       follower sources and the tails are to be decoupled from the low bias
       state.
     - The project row ``rx_current_worst`` (``rx.rx_current_max_ua``) at
       every corner, and the receiver charge that ``save1010`` prints at
       fast.
   * - 20
     - On the link's own edge, where both lines first meet at mid-swing and
       then part, the bypass capacitor passes only about 83% of the rising
       line's step, and the follower lags 164 ps at typical and 181 ps at
       slow, against 98 ps and 155 ps before the bypass. The receiver bench's
       abrupt step hides this.
     - moderate
     - None within the bypass alone, because a stronger follower pull-up
       costs current at fast (finding 19). The receiver stage is judged in
       the link instead.
     - ``prbs7`` prints ``stage_rx_ns``, the far-end crossing to rxout, at
       every corner.
   * - 21
     - The follower lag depends on the data history. After 24 equal bits at
       slow, 24 to 38 mV of the old data remain between the follower outputs
       at the far-end crossing, and the lag ranges from -0.13 to 0.22 ns.
     - minor
     - As finding 20. On PRBS7 at slow the spread of the receiver stage is
       still narrower than before the bypass (0.75 to 1.05 ns against 0.95 to
       1.32 ns).
     - ``prbs7`` at slow, whose longest runs are seven bits, prints the
       worst receiver stage.
   * - 22
     - The drawn leaves of the core carry no estimated wire loads, so every
       figure of the link run with ``--schematic`` is optimistic. On 1010 at
       typical the saving reads 23.88% without the loads and 21.82% with
       them, and vdd_tx takes 0.190 against 0.242 pC per bit.
     - serious
     - The drawn leaves lose their estimates because the extracted layout
       now gives the wiring, and every link row is judged with the core
       extracted. The results table of the README gives the schematic
       columns as the leaves stand, without wiring of the core, and says so.
     - ``signoff run signoff/sagrel.toml``, whose last line lists only the
       receiver and the load inverter as simulated from the schematic.
   * - 23
     - The sampling instant of the hold path rests on wiring. Without the
       4 fF estimate on ``release`` the loop testbench reads 13.77 mV at
       fast and 11.37 mV at cold, because the store is sampled while the
       near end still carries the overshoot of the cut-off. With the first
       redrawn core extracted it read 10.33 mV at slow.
     - serious
     - Not fixed. Lengths of 0.8 to 3.2 um for the weak PMOS that releases
       the sample (MRP3) were tried with the core extracted, and none meets
       10 mV at both slow and cold (note on the held-line ripple at slow).
       The release needs to follow the settling of the line.
     - The locked row ``swing_loop`` at every corner with the core
       extracted, and ``loop_mismatch`` with 10 samples at typical.
   * - 24
     - At cold the pull-up does not reach its cut-off within a 5 ns bit on
       1010, so the opening of the pass gates waits on up_low at every edge
       and the pass gates lose 0.2 to 0.42 ns of the window.
     - moderate
     - Not fixed, because every row is met at cold. A faster up_low
       detector, or a close timed from pass_on, would give the time back.
     - ``save1010`` at cold (saving rows) and ``stage_share_ns`` of
       ``prbs7`` at cold.
   * - 25
     - A pulse on d shorter than the window shares a held line down and
       leaves it undriven. After a 300 ps pulse at slow the line sits at
       0.35 V for more than 14.5 ns, because the sense node recovers only
       through its 0.15 um by 2 um PMOS, and the reset device acts only while
       b is low. rxout stayed correct in every case.
     - moderate
     - Not fixed. The specification's data are whole bits from the bench,
       so no row is affected. A reset of the sense node after each share
       would close it, and it stays on the list of open items for the bus
       with several bits.
     - None yet. A glitch testbench with pulses of 300 ps and 700 ps at every
       corner is listed as open.
   * - 26
     - The overlap figure checks only the pull-ups, and ``window_ps`` reads
       the AOI22 output, not the pass gate. The pull-down overlap measured
       with probes is at most 1 fC per edge.
     - minor
     - The overlap figure is not changed, because nothing fails. The
       window figures ``window_rise_ps`` and ``window_fall_ps`` read
       ``pass_on``, and ``window_ps`` is gone.
     - ``save1010`` at every corner.
   * - 27
     - The held level at cold depends on the supply order, 0.508 V with
       vdd_tx and vdd_drv together and 0.491 V with vdd_drv 100 ns late.
     - minor
     - Not changed. Both levels lie inside the swing window.
     - ``prbs7`` swing rows at cold.
   * - 28
     - A 700 ps pulse on d is longer than the 593 ps window at typical, but
       the window stays open for 1.08 ns and no pull-up turns on.
     - minor
     - As finding 25.
     - As finding 25.
   * - 29
     - With edges closer than the 8 ns recovery of the receiver's tail
       resistor and its bypass capacitor, tail_src sags by the average tail
       current times the resistor, and the receiver slows down. PRBS7 at
       400 Mb/s at typical reads 2.442 ns and 57 ps of setup margin, against
       2.337 ns and 163 ps before the tail resistor, with 0 errors. A larger
       capacitor does not help.
     - serious
     - Not fixed. The idle current at fast is to be limited in the bias
       branch instead of in the tail that also carries the edge current.
     - ``prbs7_400`` at typical (stretch row) and ``stage_rx_ns`` of
       ``prbs7`` at every corner.
   * - 30
     - At ff, 1.32 V and 85 C the worse idle state of the receiver draws
       39.8 uA against 40 uA, and 10 of 40 mismatch samples pass 40 uA.
       The fast corner of the sign-off is at 0 C, where it reads 30.65 uA.
     - moderate
     - Not fixed. The tail resistor can be lengthened once finding 29 is
       settled.
     - ``make crossings`` runs ``rx`` at ff, 1.08 V and 85 C, and at ff with
       wcs passives. The hot case at 1.32 V is listed as open.
   * - 31
     - The isolated falling edge of the receiver at cold takes 1172 ps with
       the tail resistor, against 1078 ps before, because tail_src sags
       11.5 mV in the in_p-high state. The receiver note lists only the
       larger edge.
     - minor
     - The rx testbench prints both edges (``delay_rise_ns``,
       ``delay_fall_ns``).
     - ``rx`` at cold.

   * - 32
     - The first drawn core put 9 to 24 fF of wiring on each switching net.
       PRBS7 at typical drew 0.199 pC per bit from vdd_tx against 0.097 pC
       on the schematic, and the delay at slow grew from 2.85 ns to 3.71 ns.
     - serious
     - The core is drawn again compact, each gate beside the gates that it
       drives, with at most 8 fF of wiring on every switching net.
     - The project row ``q_tx_typical`` (``prbs7.q_tx_pc`` at most
       0.12 pC at typical), ``q_tx_pc`` of ``prbs7`` at every corner, and
       the wiring of every switching net from ``signoff extract`` in the
       note on the core layout.
   * - 33
     - Handshakes lay on the slow path. At slow, pass_on low to pull-up gate
       high took 0.50 ns, and after a single bit d to pass_on took 0.97 to
       1.02 ns, because the window waited for the previous pull-up.
     - serious
     - The window opens at most two gates after d with no wait in normal
       operation. One gate of explicit ordering stays at the close, the
       driver enables coming from pass_off at the pass-gate node.
     - ``prbs7`` prints ``stage_share_ns``, ``stage_window_ns``,
       ``stage_close_ns``, ``stage_far_ns`` and ``stage_rx_ns`` at every
       corner, and the project row ``overlap`` holds 0 ps at every corner.
   * - 34
     - The window differed by edge and shrank after a single bit. At slow it
       was 0.95 ns for a falling d, 1.18 ns for a rising d, and 0.49 to
       0.80 ns after a single bit, so those edges shared less.
     - moderate
     - A window set by its RC with a fast detector, equal for both edges and
       after a single bit.
     - ``save1010`` prints ``window_rise_ps`` and ``window_fall_ps``, and
       ``prbs7`` prints ``window_rise_ns``, ``window_fall_ns``,
       ``window_single_ns`` and their spread ``window_spread_pct``, at every
       corner. The tcltests ``stage-8.15`` to ``stage-8.19`` check the
       sorting.
   * - 35
     - The receiver took 0.80 to 1.04 ns at slow in the link, because its
       core idled with one branch off and its bias node swung about 0.33 V
       on every edge.
     - serious
     - A core biased in both data states by a network that settles within
       one bit, 0.45 ns at slow in the link within 40 uA at fast.
     - The project row ``rx_stage_slow`` (``prbs7.stage_rx_ns`` at most
       0.45 ns at slow), ``stage_rx_min_ns`` for the spread over the
       record, and ``rx`` at every corner with the rows ``rx_current`` and
       ``rx_current_worst``.
   * - 36
     - PRBS7 at cold read 4.87 ns and left 0.13 ns of setup margin at the
       capture edge, so a slower sample or crossing takes the next bit.
     - serious
     - The faster core and receiver, with at least 1 ns of setup margin at
       every corner.
     - The project row ``setup_margin`` (``prbs7.setup_ns`` at least
       1.0 ns at every corner).
   * - 37
     - The model's 1010 saving at slow was 23.11% against 18.05% on the
       transistors, while its charge per bit agreed within 2.1%. The share
       was fitted from isolated edges, and an edge after a single bit
       shares less.
     - moderate
     - The model takes its share from the vdd_drv charge of the 1010
       transistor links at the corner.
     - The project row ``model_saving`` (``model.saving_error_pts`` at most
       2 points at every corner), and the tcltests ``pattern-9.11`` to
       ``pattern-9.16``.
   * - 38
     - ``make crossings``, ss at 1.32 V and 85 C, read a far-end swing of
       555.7 mV, because the ratio-set trip rises with vdd_tx.
     - moderate
     - No change aimed at it. With the redrawn core and the window gate,
       the same crossing reads 512 to 534 mV, within 200 to 550 mV.
     - ``make crossings``, prbs7 at ss, 1.32 V and 85 C (note on the
       crossings); a run outside CI.
   * - 39
     - The held line still missed its row. loop read 10.36 mV at slow, up to
       18.25 mV in 10 samples at typical, and 2 of 10 samples at cold had no
       operating point even with the 1 pS node shunt.
     - serious
     - Open. A hold that takes its level once the near and far ends have
       settled, and a DC path for every node of a held driver.
     - ``loop`` at every corner and ``loop_mismatch``, both on the list of
       open items.
   * - 40
     - Ordering the pass gates and the pull-ups by their thresholds alone
       fails the overlap row. With both two gates from the window, pass_on
       reaches 0.3 V after 72% of its fall while the pull-up gate passes
       0.52 V after 48% of its rise.
     - moderate
     - One gate of explicit ordering stays at the close, the driver enables
       coming from pass_off at the pass-gate node.
     - The project row ``overlap`` at every corner.
   * - 41
     - The first delay budget did not add up. Worst-case passives make the
       window 1.3 times its typical length at slow, the pull-up stage read
       0.42 to 0.50 ns even with 10 um pull-ups, and with the receiver's
       link figure the budget summed to 2.33 ns.
     - serious
     - The budget was rebuilt from measured stages: 0.30, 0.55, 0.15, 0.45
       and 0.45 ns, 1.90 ns in all, with the receiver judged in the link.
     - ``prbs7`` at slow with the core extracted, stage by stage, and the
       row ``delay_slow``.
   * - 42
     - The typical saving leaned on a recycling overhead that no version had
       reached. A 0.42 ns window shares 0.331 pC, and with 0.085 to
       0.093 pC of overhead the saving is 18.3 to 18.9%.
     - serious
     - The pass gate is halved to about 6 um and the overhead held to
       0.05 pC per transition.
     - ``save1010`` prints ``overhead_pc`` at every corner, and the rows
       ``saving_typical``, ``saving_margin`` and ``saving_mismatch``.
   * - 43
     - Holding the line at the sensing inverter's trip, or a hold of 2.5 mV
       sigma, misses the 10 mV ripple row. The loop alone settles 100 to
       170 mV under the peak, and a 3 sigma sample reads 10.5 mV.
     - serious
     - The trip option is dropped. Most of the ripple was the step of the
       stored level at the end of the sample, so the sample dummy MSD was
       sized at 0.4 um (note on the held-line ripple at fast and the sample
       dummy). In 10 samples at typical the ripple reads 2.06 to 9.17 mV
       (sigma 2.34 mV).
     - ``loop`` at every corner, rows ``swing_loop`` and
       ``loop_mismatch``.
   * - 44
     - Coupling slows the share of a bus. An inner line whose neighbours
       switch against it sees Cg + 4 Cc, and at Cc = 0.25 Cg a fixed window
       shares 54% of a complete share instead of 73%, so the bus saving
       falls near 18%.
     - serious
     - Open. A bus saving row at Cc = 0.1 Cg and printed at 0.25 Cg, a lane
       order that keeps opposing coupling low, and a window that ends when
       the share is done as an option.
     - None yet. The bus and its crosstalk testbenches are on the list of
       open items.
   * - 45
     - With the window gate at its first sizes the 1010 saving fell to
       15.42% at typical, 13.11% at slow, 12.67% at fast and 15.87% at
       cold. The window was 344 to 374 ps, and the far ends were still
       0.30 V apart when it closed.
     - serious
     - The window was made longer and the gate resized for the typical
       saving (note on the window gate).
     - ``save1010`` at every corner, and the rows ``saving_typical``,
       ``saving_margin`` and ``saving_mismatch``.
   * - 46
     - The shorter window bought almost no delay at slow (2.830 against
       2.854 ns on the schematic). The far stage grew from 0.504 to
       0.961 ns, because the lines were left further apart for the pull-up
       to finish.
     - serious
     - The share is kept near complete and the budget split again. The
       wider pass gate and the shorter window were tried (note on the
       window gate). ``delay_slow`` stays open.
     - ``prbs7`` at slow, stage by stage, and ``delay_slow`` on the list
       of open items.
   * - 47
     - At cold the pull-up of the last edge was still on at the next edge
       of 1010, so both drivers conducted for 77.8 ps, and pass_off was
       kicked 50 to 65 mV above its supply.
     - serious
     - Each window branch is supplied through MPG, gated by its own
       pull-up gate, and MNX drops that gate on a data change. Overlap is
       0 ps at every corner.
     - The project row ``overlap`` on ``save1010`` at every corner.
   * - 48
     - rc_en toggled at the close of a window at fast gave one overlap of
       94 ps.
     - minor
     - The datasheet states that rc_en changes only while d is idle.
     - None. No testbench toggles rc_en during traffic.
   * - 49
     - The driver inputs load d more than before. Driven by an
       sg13g2_inv_1 at slow, d reaches pass_on in 356 ps (rising) and
       238 ps (falling).
     - minor
     - Open. The datasheet gives the input load of d, and a buffer of at
       least four times the unit inverter is asked for.
     - None. The link testbenches drive d from an ideal source.
   * - 50
     - With the receiver's new front end and the core drawn, the 1010 saving
       at typical read 19.72%. The receiver's charge rose from 0.094 to
       0.110 pC per bit, and its input capacitance added 0.020 pC per bit
       to the driver charge with recycling on (0.015 pC with it off).
     - serious
     - The window resistor was lengthened from 6.5 to 8.2 um, which gives
       22.12% at typical and costs 0.065 ns at slow (note on the delay at
       slow with the core drawn).
     - ``save1010`` at typical and the rows ``saving_typical``,
       ``saving_margin`` and ``saving_mismatch``.
   * - 51
     - The receiver's idle current at fast rose from 21.1 to 34.1 uA (worse
       state 30.7 to 37.0 uA), and the fast saving fell from 17.21 to
       16.17%.
     - serious
     - Open. The bias that gives 0.33 to 0.36 ns at slow is the same bias
       at fast. Both current rows and the 12% saving row hold there.
     - ``rx`` and ``save1010`` at fast, rows ``rx_current`` and
       ``rx_current_worst``.
   * - 52
     - The tail reservoir of the receiver does not settle within one bit.
       At slow, after an edge that ends a run of 30 equal bits, tail_src
       sags 26.3 mV and is still 25.3 mV low one bit later, and the
       receiver stage moves with the data history from 253 to 337 ps (322
       to 408 ps at cold).
     - serious
     - Open. The recovery rests on the RTS and CTS time constant of 15 to
       20 ns. The stage stays within its 0.45 ns row at slow.
     - ``prbs7`` prints the worst and best receiver stage at every corner,
       and the item ``rx_bias_settling`` is on the list of open items.
   * - 53
     - With both lines held equal at 0 V, as with the transmitter
       unpowered, the receiver draws 69.6 uA at fast and 81.0 uA at ff,
       1.32 V and 85 C, and at slow rxout rests at mid-supply.
     - minor
     - The datasheet states the state and its current.
     - None.
   * - 54
     - At ff, 1.32 V and 85 C the worse idle state reads 39.84 uA, and one
       of 10 mismatch samples 40.01 uA, against 40 uA.
     - minor
     - Open, outside the four corners.
     - The item ``rx_hot_current`` on the list of open items.
   * - 55
     - At the ends of the common-mode range the receiver is slower. At slow
       a 0.4 V step takes 0.561 ns at a common mode of 0.45 V against
       0.285 ns at 0.2 V, and a 0.1 V step at 0 V takes 0.873 ns.
     - minor
     - The datasheet gives the receiver stage for the link, whose far-end
       common mode stays between 0.227 and 0.253 V.
     - ``prbs7`` at slow.
   * - 56
     - The kick capacitor sits on in_p alone, so a common-mode step passes
       to the output. With 50 mV held across the inputs, a 0.2 V fall of
       both lines in 100 ps drives rxout fully to the wrong rail at slow.
     - minor
     - Open, for the crosstalk testbenches of the bus.
     - None yet.
   * - 57
     - At ss, 1.32 V, 0 C the far end reached 578 mV on PRBS7 and 590 mV
       after a 20 us hold.
     - minor
     - A wider sensing NMOS, and a hold path that also sinks current.
     - ``prbs7`` and ``idle`` at every crossing.
   * - 58
     - The wider sensing NMOS lowered the static trip at every corner, to
       200 mV at ff, 1.08 V, 85 C. There the store of a held line droops,
       and the line fell to the trip within 20 us and was topped up there,
       2 mV above the 200 mV floor.
     - serious
     - The sensing PMOS is 0.15u/1u instead of 0.15u/2u, which lifts the
       trip by about 20 mV at every corner.
     - ``idle_crossings`` at 1.08 and 1.32 V, 0 and 85 C for typical, slow
       and fast MOS, rows on its lowest level.
   * - 59
     - loop with 10 samples at typical read 1.31 to 23.46 mV, 2 samples over
       10 mV, where the core before read 2.06 to 9.17 mV. At cold 5 of 10
       samples were over. With the final sizes it reads 2.54 to 10.15 mV,
       1 sample over, and 2.36 to 12.91 mV at cold, 3 over.
     - serious
     - Open. On the schematic the same 10 samples give a level sigma of
       7.3 mV now against 11.3 mV before, and at cold 4.15 to 20.40 mV
       against 4.74 to 25.24 mV, so the spread comes from the hold pair and
       its mirror in both cores. A hold with 1.7 mV sigma is open work.
     - ``loop`` with 10 samples at typical (row ``loop_mismatch``, on the
       list of open items) and at cold (item ``hold_dc_state``).
   * - 60
     - The idle bench read the held level at one instant, so a line that
       touched 202 mV in the idle read 316 mV, and no row ran ff at 85 C.
     - serious
     - The bench prints the lowest and highest level from 10 ns after the
       edge to the end of the idle, and rows judge both at every crossing.
     - ``idle`` and ``idle_crossings``.
   * - 61
     - A link delivering every bit one bit late (5.85 ns) passed the tester
       procedure.
     - minor
     - The checker judges each bit against the bit launched one clock
       earlier.
     - ``selftest``, late links at 5.85 and 6.25 ns.
