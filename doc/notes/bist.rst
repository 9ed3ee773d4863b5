Self-test checker: start-up garbage, late lock and unknown data
===============================================================

The checker of ``sagrel_bist`` judges each bit that it takes on rxout
against the bit that the generator launched one clock earlier, without the
inject. It asserts ``locked`` after 32 consecutive matches on bits launched
while ``enable`` is high, and after lock it counts a miss on every such bit.
``error_count`` is forced to 255 when ``locked`` has not risen within 64
bits of enable.

A part whose bits all arrived one bit late passed
-------------------------------------------------

What was seen
    A link model with 5.85 ns or 6.25 ns from d to rxout, so that rxout
    moves after the capture edge that should take its bit, read locked 1
    and error_count 1 under the tester procedure, a pass. The checker
    then in place seeded a seven-bit window from the received stream while
    unlocked and free-ran on its own PRBS7 prediction once locked.

Cause
    A checker that seeds itself from the received stream locks at any
    latency. Nothing tied a received bit to the bit launched one clock
    before its capture edge, so only a delay that straddled the edge gave
    errors. The testbench's link delays stopped at the cold corner's
    4.9 ns, and none of its cases delayed the data by a bit.

Fix
    The launch register keeps the bit that the generator launched, before
    the inject, and the capture register takes it one clock later beside
    rx_data. The checker compares the two, so a link that is a bit or more
    late never makes 32 consecutive matches (PRBS7 against itself shifted
    by 1 to 126 bits has at most six matches in a row) and reads
    locked 0 and 255. The window, its all-zero refusal and the hunt before
    enable are gone. The self-checking testbench runs the tester procedure
    on both late links and expects locked 0 and 255 (the ``selftest``
    bench). The planted logic fault, which had accepted the all-zero
    window, now takes the expected bit from tx_data, so the inject is never
    counted (``bist_expected_tx.patch``). The routed logic has 141 cells
    against 182, and its slacks moved by under 4 ps.

Start-up garbage against the late-lock rule
-------------------------------------------

What was seen
    A checker that runs only while ``enable`` is high cannot pass the case
    of 100 garbage bits followed by PRBS7 once the late-lock rule is in.
    If the garbage arrives after enable, the 64 bits are gone before the
    first good bit, and the count reads 255. If it arrives before enable,
    the checker never sees it and the case proves nothing.

Cause
    The garbage stands for the 500 ns in which the receiver starts, and the
    tester raises ``enable`` only after that time. The rule and the case
    therefore both hold only if the checker watches the line before
    ``enable``.

Fix
    The checker then in place hunted on every clock while unlocked, whether
    or not ``enable`` was high, and the late-lock count ran only on enabled
    bits. That checker was replaced by the one above, which compares only
    bits launched while ``enable`` is high, so garbage before enable is
    never compared. The testbench still drives 100 garbage bits into the
    link model with ``enable`` low, then raises it, and expects lock within
    64 bits and a count of 0.

Unknown received data extended the run of hits
----------------------------------------------

What was seen
    The first checker cleared its run of hits in an ``if (!hit)`` branch.
    With ``rx_data`` unknown in simulation the condition is unknown, the
    branch is skipped, and the run grows by one on every clock. A model
    whose output is unknown for 32 clocks could then assert ``locked``.

Cause
    An unknown condition in an ``if`` takes the ``else`` branch, and the
    ``else`` branch was the one that counted.

Fix
    The run grows only in the branch of a true hit, and every other case,
    unknown included, clears it. The reset test starts the logic and the
    link model from power-up, with every register unknown, and counts every
    output bit that is ever x or z after reset.

Icarus reads some concatenations wrongly in ``$isunknown``
----------------------------------------------------------

What was seen
    ``$isunknown({tx_data, locked, error_count})`` returned 1 with every bit
    known in Icarus 13, so every cycle of the first testbench run failed.

Fix
    The testbenches test for unknown bits with a reduction, ``(^value) !==
    1'bx``, or bit by bit with ``!==``, and do not use ``$isunknown``.
