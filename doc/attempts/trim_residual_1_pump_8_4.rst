Trim residual, attempt 1: charge pump units of 8/4 um
=====================================================

Row: trim_residual, project row, at most 1 LSB from the balance code over six fixed-seed mismatch samples at
each corner.

Change
   The four 4/2 um units of each charge pump branch became 8/4 um units, four times the gate area, to cut the
   mismatch of the pump's branch ratio, which scales the charge that a trial puts on the replica capacitor.

Runs
   ``signoff sim signoff/shuvm.toml iq --corner ff_cold`` and ``--corner tt``, six samples each, on the tree of
   commit cc0731e: at ff_cold the found codes ended -1.18 to +0.68 LSB from the balance code, against a worst of
   1.68 LSB (ff_cold sample 4) with the 4/2 um units on the same tree.

   The units were kept, and the CI run of commit e415ee3 then drew other values with its changed device list:
   7 of 24 samples ended more than 1 LSB from the balance code, the worst 1.68 LSB at ss_cold.

Outcome
   Undone in commit 115617f. The wider mirror gate node also started slowly: in the tt calibration transient of
   the CI run of commit e415ee3 the replica's resistor node reached 0.310 V at the first strobe against 0.314 V at
   the later ones, about 1.4 LSB for the first decision. The spread did not shrink by more than the six samples
   resolve.
