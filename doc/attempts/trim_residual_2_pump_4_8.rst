Trim residual, attempt 2: charge pump units of 4/8 um
=====================================================

Row: trim_residual, project row, at most 1 LSB from the balance code over six fixed-seed mismatch samples at
each corner.

Change
   The four 4/2 um units of each charge pump branch became 4/8 um units, four times the gate area through length
   alone, so the branch ratio matches better without widening the mirror's gate node.

Runs
   ``signoff sim signoff/shuvm.toml iq --corner ff_cold`` and ``--corner tt``, six samples each, on the tree of
   commit cc0731e.

Outcome
   Every found code, nominal and in each sample, was the code of the 4/2 um design, so the pump's branch ratio
   is not what sets the spread. Undone.
