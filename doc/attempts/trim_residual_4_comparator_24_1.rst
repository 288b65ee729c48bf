Trim residual, attempt 4: comparator input pair of 24/1 um
==========================================================

Row: trim_residual, project row, at most 1 LSB from the balance code over six fixed-seed mismatch samples at
each corner.

Change
   The comparator's input pair became 24/1 um with a latch of twice the width. From twelve seeds of a one-trial
   deck at ff_cold its offset sigma fell from 1.36 to 0.55 mV (0.38 to 0.15 LSB). The replica's scale capacitor
   went from 118 to 124 fF to bring the nominal ss_cold and ss_hot codes, which the change had moved, back to 2.

Runs
   ``signoff sim signoff/shuvm.toml iq`` at each corner, six samples each, on the tree of commit 1282515 with the
   reset synchroniser in. On that tree the unchanged design ends 4 of 24 samples above 1 LSB, the worst
   +1.30 LSB at ff_cold sample 5.

Outcome
   With the change 5 of 24 samples ended above 1 LSB, the worst -1.52 LSB at ff_cold sample 6. The samples that
   miss moved from one side of the balance code to the other with the nominal codes, so the comparator is not
   what sets the spread. Undone. What is left is the filter's own mismatch (balance code sigma 0.42 to 0.47 LSB)
   and the replica and pump's (0.33 to 0.51 LSB), which are anti-correlated, and the systematic residual of
   about +0.6 LSB at the slow corners and -0.4 LSB at ff_cold. A filter resistor of four times the area would
   halve the first part; it is not tried here.
