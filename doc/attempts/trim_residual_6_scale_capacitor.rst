Trim residual, attempt 6: scale capacitor retuned on the drawn replica
======================================================================

Row: trim_residual, project row, at most 1 LSB from the balance code over six fixed-seed mismatch samples at
each corner.

Cause
   With the filter and the replica drawn and extracted, the search landed 2.4, 3.1, 2.0 and 5.4 LSB below the
   balance code at tt, ss_cold, ss_hot and ff_cold with the 118 fF scale capacitor. The replica's wiring at vc
   (about 59 fF a copy against about 40 fF on each filter arm) does not scale with the MIM corner as the units
   do, so no single scale capacitor puts every corner on its nearest code.

Change
   The scale capacitor went from 118 fF (8.8 um square) to 40 fF (5.1 um square), which sets the residual range
   across the corners about zero in dB of trimmed imbalance, because one LSB is worth about half as much at
   ff_cold as at the slow corners. The replica's resistor count was not changed.

Runs
   ``signoff sim signoff/shuvm.toml iq`` at the four corners, nominal, on the tree of commit 5b0f793: residuals
   +0.60, +0.94, +0.98 and -2.37 LSB, trimmed imbalance 0.10, 0.18, 0.19 and 0.24 dB. In the CI run of commit
   e1bd111, 7 of 24 samples end above 1 LSB: all six at ff_cold (1.74 to 4.02 LSB) and tt sample 1 (1.21 LSB).
   The trimmed imbalance stays within 0.40 dB (ff_cold sample 5).

Outcome
   Missed, and worse than the schematic replica's 1.30 LSB, because the drawn replica does not track the drawn
   filter at ff_cold. The locked imbalance row holds with 0.10 dB to spare. Closing the residual would need the
   replica's wiring at vc to scale with the units, or the filter's and the replica's non-MIM capacitance made
   equal per unit, which is a redraw of the replica.
