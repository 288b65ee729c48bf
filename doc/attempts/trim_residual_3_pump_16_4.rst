Trim residual, attempt 3: charge pump units of 16/4 um
======================================================

Row: trim_residual, project row, at most 1 LSB from the balance code over six fixed-seed mismatch samples at
each corner.

Change
   The four 4/2 um units of each charge pump branch became 16/4 um units, eight times the gate area of the first
   design, to see whether a much better matched pump moves the spread at all.

Runs
   ``signoff sim signoff/shuvm.toml iq --corner ff_cold`` and ``--corner tt``, six samples each, on the tree of
   commit cc0731e.

Outcome
   Every code moved about one step low (ff_cold nominal at code 25 against a balance of 26.5), because the wider
   units change the pump's systematic ratio, and the worst sample ended 2.93 LSB from the balance code. Undone.
