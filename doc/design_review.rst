Design review
=============

The plan was reviewed before any circuit was drawn, with only the
specification, the plan and the locked limits in hand. Each finding below
comes with the case that breaks the plan, its severity, the change made and
the testbench or test that now covers it. A second reading of the plan added
findings 11 and 12.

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
       pass-gate gate node.
     - ``save1010`` prints the overlap of the pass gate and the pull-up
       gates, the project row ``overlap`` holds it to 0 ps at every corner,
       and the saving rows judge the charge. The row is missed at cold,
       where the window opens before a pull-up that is still on has turned
       off, and it stays on the list of open items.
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
     - The checker refuses the all-zero seed, locks after 32 matches,
       re-seeds while unlocked and counts only while locked.
     - Not covered yet. The self-test logic is not built, and the case stays
       on the pending list.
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
     - Not covered yet. The model is not built, and the case stays on the
       pending list.
   * - 11
     - The self-test ignores every error before lock, so a part whose
       receiver starts 20 us late locks after about 4,000 wrong bits and
       passes with a count of 0.
     - serious
     - The error count saturates when locked is not reached within 64 bits
       of enable, and the self-checking testbench gets a late-lock case.
     - Not covered yet. The rule is part of the self-test logic's entry on
       the pending list.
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
