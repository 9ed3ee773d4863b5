Self-test checker: start-up garbage, late lock and unknown data
===============================================================

The checker of ``sagrel_bist`` keeps a window of the last seven received
bits. While unlocked it predicts each bit from the window by
x^7 + x^6 + 1, counts consecutive hits and asserts ``locked`` after 32 of
them. After lock it free-runs on its own prediction and counts a miss on
every bit launched while ``enable`` is high. ``error_count`` is forced to 255
when ``locked`` has not risen within 64 bits of enable.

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
    The checker hunts on every clock while unlocked, whether or not
    ``enable`` is high, and the late-lock count runs only on enabled bits.
    Idle data before enable (``tx_data`` low) is the all-zero window, which
    is refused, so the checker cannot lock before the generator starts.
    The testbench drives 100 garbage bits into the link model with
    ``enable`` low, then raises it, and expects lock within 64 bits and a
    count of 0.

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
