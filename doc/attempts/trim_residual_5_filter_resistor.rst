Trim residual, attempt 5: filter resistor of four times the area
================================================================

Row: trim_residual, project row, at most 1 LSB from the balance code over six fixed-seed mismatch samples at
each corner.

Split of the filter's spread
   At tt, iq runs with the kit's mismatch on one device family at a time (twelve seeds each) gave a balance-code
   sigma of 0.22 LSB from the resistors alone, 0.02 LSB from the capacitors and 0.11 LSB from the MOS devices.
   A 1 % longer filter unit moves the balance code by -0.24 LSB in an I arm and -0.10 LSB in a Q arm. The kit's
   rppd model draws its mismatch factor from gauss(1,1,1), whose mean is 1, so every drawn unit sits about one
   sigma high and the sample balance codes average 0.4 to 0.5 LSB below the nominal one.

Change
   The filter's four resistor units went from rppd w=4u l=1.27u to w=7.62u l=2.66u (99.80 ohm in the kit model,
   unit sigma 0.65 % to 0.34 %), with the same unit in the replica string. The scale capacitor alone could not
   put ss_cold and ff_cold on their nearest codes together, so the string went from 150 to 148 units and the
   scale capacitor from 118 to 137 fF.

Runs
   ``signoff sim signoff/shuvm.toml iq`` at tt, ss_cold, ss_hot and ff_cold with six samples each, on the tree of
   commit 87aa3ec with the change. The nominal runs landed on the nearest code at every corner (13, 2, 2 and
   28). The balance-code sigma over the six samples fell from 0.42 to 0.47 LSB to 0.26 to 0.33 LSB. Still 4 of 24
   samples ended above 1 LSB, the worst 1.77 LSB at ff_cold sample 3, against 4 of 24 and 1.30 LSB in the CI run
   of commit 87aa3ec. Removing two string units changes the comparator's draws. A run with two dummy units in
   their place, which keeps the draws of the CI run, ended 3 of 24 above 1 LSB, the worst 1.81 LSB at ff_cold
   sample 5. The locked rows held (trimmed imbalance 0.19 dB, quadrature error 1.36 degrees), and the nominal
   RMS phase error of the top bench stayed at 0.50 degrees at tt and went from 0.93 to 0.98 at ss_cold.

Outcome
   Undone. With the filter's share down by a third, the residual is set by the replica threshold's own spread
   from the charge pump (sigma about 0.26 LSB at tt), the comparator offset (up to +0.7 LSB in ff_cold sample 5)
   and a threshold about 0.6 LSB above the balance code. The threshold's offset from the balance code spreads
   from -0.12 to +1.58 LSB over the samples, wider than the 1 LSB window, so no scale setting brings every sample
   within it.
