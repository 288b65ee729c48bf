Design review
=============

The plan was reviewed before design work by reading the specification and the plan alone and working concrete
cases through them. Each fault below was shown with its failing case and then fixed in the plan. No limit was
eased. The second table holds the cases found by a later review of the plan, each checked against the circuit
as built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - One analog steering pair splits the signal by transconductance, not by its DC split. State 1 (code_i 30,
       code_q 6) lands near 21 degrees instead of 11.25, and at realistic inversion the law alone costs 4 to 5
       degrees RMS.
     - Each CG device is five binary groups of repeated unit devices steered whole by the code bits, so the gain
       is code/31 and the CS drain sees the same transconductance at every code.
     - vga bench ``code_gain_error_db``, ``gain_range_db``, ``phase_variation_deg``; top bench
       ``rms_phase_error_deg``
   * - R2
     - serious
     - A replica CS device biased at the main gate voltage while a DAC forced its current set the node only by
       the ratio error over the output conductance, beyond compliance at ss_cold.
     - The steering bias is a gate voltage from a diode reference, switched per group. No current source sits in
       series with a replica.
     - vga bench ``vds_margin_min_v`` (smallest Vds over saturation among the VGA devices)
   * - R3
     - serious
     - rppd end resistance (35 ohm um / w) has no corner and its own temperature coefficient. A short filter
       resistor and a long replica resistor drift apart by about 5 % at ff_cold and ss_hot.
     - The replica resistor is a string of exact copies of the filter's resistor unit, and its capacitor is
       parallel copies of the filter's fixed capacitor and bank.
     - iq bench ``imbalance_trimmed_db`` at every corner and over mismatch; the unit test
       ``tests/test_circuits.py`` compares the device lines
   * - R4
     - moderate
     - A search that keeps a bit while RC is short of the period stops on the largest code below the target, a
       one-sided residual of up to 1 LSB, 0.47 dB in the budget at ss_hot.
     - Half an LSB offset between filter and replica centres the decision (sign corrected by S1 below). The bank
       covers 0.80 to 1.25 of nominal in steps of 1.45 %.
     - iq bench ``trim_code``, ``trim_residual_abs_lsb`` and ``imbalance_trimmed_db``
   * - R5
     - serious
     - Code-0 feedthrough of -35 dB, in quadrature with the steered current, moves code 4 by 7.9 degrees against
       the 6 degree row.
     - Feedthrough is budgeted at -45 dB. Every CG gate line is decoupled to vss by cap_cmim.
     - vga bench ``feedthrough_db`` and ``phase_variation_deg``
   * - R6
     - moderate
     - rf_out sat between two series capacitors with no DC path, so the operating point was singular.
     - The mixer model has no series capacitor. Its gate is biased through rppd.
     - operating point of the top, vga and p1db benches
   * - R7
     - moderate
     - Mismatch was run at tt only, so the worst trims (ss_hot, ff_cold) never met a mismatch sample.
     - Both mismatch rows run six fixed seeds at each of the four corners.
     - rows ``iq_imbalance_mismatch`` and ``quadrature_error_mismatch``
   * - R8
     - moderate
     - The calibration transient and the AC sweep are two decks. A device added or moved in one shifts every later
       mismatch draw, so the code found on one chip is judged on another.
     - The AC deck holds the transient deck's kit devices in the same order. Only the logic inside the macro
       differs, its XSPICE parts replaced by sources. Both print the same operating-point node voltages, and the
       bench fails when they differ.
     - ``shuvm/bench.py`` (``same_chip``), in the top and iq benches
   * - R9
     - moderate
     - A smaller full scale moves the phase through rounding: 0.35 degrees RMS at r = 15, 2.6 at r = 7, 7.0 at
       r = 3.
     - Gain and phase are independent only to about 6 dB of back-off, and the datasheet says so.
     - top bench ``rms_phase_error_r15_deg``; ``tests/test_steering.py``
   * - R10
     - moderate
     - The CI estimate left out the planted faults' reruns and priced the calibration benches too low.
     - Recounted at about 190 CPU-minutes. The benches are timed at tt in the README.
     - the bench time table in the README; the whole of CI

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - The half-LSB capacitor was placed in the replica. The search keeps the largest code whose replica RC is
       below the period, so with the replica reading half an LSB high an ideal setting of 10.3 ends at code 9.
       The filter then lands 0.5 to 1.5 LSB low, and the imbalance budget rises from 0.38 to about 0.53 dB.
     - The half-LSB capacitor sits in each filter capacitor and not in the replica, so the replica reads half an
       LSB low and the search lands on the nearest code.
     - project row ``trim_residual`` (iq bench ``trim_residual_abs_lsb``), at most 1 LSB at every corner;
       ``tests/test_circuits.py``. The calibration alone found codes 13, 3 and 27 where the filter balances at
       13.21, 2.71 and 26.58, so the decision is right on both sides of a half step.

Review of the changed replica
-----------------------------

The replica was changed after the first cut: the half-LSB capacitor moved into the filter, each replica bank bit is
switched at its top plate and shorted when off, and a scale capacitor was added. The changed plan was reviewed
against the specification alone, with hand calculation and single-device runs of the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - serious
     - The plan listed only the copies and the scale capacitor on the replica's capacitor node. From kit values
       alone the threshold of 149 resistor units then falls at code 19.2 at tt, and the search ends 0.5 to 0.75
       dB off at tt, ss_cold and ff_cold. The comparator input, the pump output, the reset switch, the 155 switch
       drains (25 fF, on whether a bit is on or off) and the wiring were not counted.
     - The scale is set by simulating the whole calibration loop, which holds all of these. It was then reset to
       150 units against the balance codes of the whole chain. The loop's threshold lies within 0.2 LSB of the
       balance code plus half a step at tt, ss_cold, ss_hot and ff_cold.
     - project row ``trim_residual`` at every corner; rows ``iq_imbalance`` and ``iq_imbalance_mismatch``
   * - C2
     - moderate
     - Each 0.15 um switch that is on adds 0.46 fF per unit, and capacitance on the node that is not MIM does not
       follow the MIM corner, so the step tracks the filter's within about 0.5 LSB at the extreme corners and no
       single fixed capacitor removes it.
     - In the whole chain the error was a common offset of about 0.6 LSB at ss_cold, ss_hot and ff_cold rather than
       a slope, and 150 units remove it (failure note "Replica scale set against a stand-in load"). Six bank copies
       against five fixed copies, which would set the slope from exact copies, are not adopted yet.
     - project row ``trim_residual`` (at most 1 LSB) at every corner
   * - C3
     - minor
     - The 4 um bank switch has 180 to 444 ohm of on-resistance, which gives each unit that is on a lag of 2.8 to
       7.8 degrees. Weighted by the bank's share at the found code it adds 0.4 to 0.9 degrees of quadrature error,
       which the 2 degree line of the plan's budget leaves out.
     - The row holds with margin (1.19 degrees at ss_hot, 1.68 degrees with mismatch at ss_cold in the first
       signoff run). The switches take a 1 degree line of their own in the quadrature budget, and the model's
       filter must carry the lag.
     - rows ``quadrature_error`` and ``quadrature_error_mismatch``

Review of the first landing
---------------------------

The first landing was reviewed on its schematic runs, mismatch samples and bench logs. The cases below were
each shown with a run and then fixed or listed. Figures after a fix come from the signoff run inside ``.ci/run``
on a clean clone of commit 44c058e where the row says so, from the iq runs named in the failure note "Trim
residual over mismatch", and otherwise from ``signoff sim signoff/shuvm.toml top --corner tt`` and ``vga --corner
ss_hot`` on the tree of commit cd7c7d3, each with its six mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - The two VGAs had no matched gain: each steering bias set its CS gate from its own 1.08/0.13 um diode, and
       the ratio of the two gains reaches the output untrimmed. Four samples at tt gave 2.89 to 5.02 degrees RMS
       phase error against 2.83 nominal, and six samples of the vga bench moved the I/Q gain ratio by -1.1 to
       +1.6 dB.
     - One CS gate reference of sixteen 1.08 um fingers at 800 uA in the bias block sets the CS gates of both
       VGAs, and the four CS devices are one common-centroid group in the drawn core. With that alone the I/Q
       gain ratio still spread from -0.54 to +0.18 dB at tt and followed the difference of the two steering bias
       references (8 mV of PMOS gate gave 0.5 dB), so one steering bias reference now serves both VGAs too.
       In the CI run of commit 44c058e the ratio lies within -0.28 and +0.15 dB over the twelve samples at tt
       and ss_hot, and the RMS phase error within 0.50 and 0.71 degrees at tt (0.50 nominal) and within 0.72
       and 1.35 degrees at ss_hot, extracted core.
     - project rows ``rms_phase_error_mismatch`` and ``rms_gain_error_mismatch`` (tt and ss_hot) and
       ``peak_gain_mismatch`` (ss_hot), six samples each; the top bench prints ``iq_gain_ratio_db``
   * - V2
     - moderate
     - A mismatch sample of the vga bench ran out of memory at 3.7 GB, and one of the top bench at 3.4 GB, because
       every AC point kept a plot of every node.
     - The sweep decks save only the nodes they read and drop each plot once printed (eight points from 608 MB
       to 72 MB).
     - ``peak_gain_mismatch`` and the mismatch rows of the top bench
   * - V3
     - moderate
     - The trim residual was held to 1 LSB only at the nominal corners. Over mismatch it reaches 1.68 LSB at
       ff_cold, though the trimmed imbalance stays below 0.19 dB.
     - Three charge pumps were tried (8/4, 4/8 and 16/4 um units against 4/2 um). The 8/4 um units took the
       worst ff_cold sample to 1.18 LSB on the same draws, but in the CI run of commit e415ee3 7 of 24 samples
       still missed (worst 1.68 LSB at ss_cold), and their larger gate area left the replica's resistor node
       1.3 % short at the first strobe, so the 4/2 um units are back. In the CI run of commit 44c058e 3 of 24
       samples miss, the worst at 1.30 LSB (ff_cold), with the trimmed imbalance within 0.17 dB. The row is
       listed as missed with its figure, and the comparator and replica matching stay open.
     - project row ``trim_residual`` with six samples at every corner
   * - V4
     - moderate
     - Peak gain had 2.2 dB to spare at ss_hot on the schematic, and one mismatch sample took 1.15 dB. The first
       drawn core put 139 fF on each side of the summing node, and peak gain at ss_hot fell to -2.48 dB.
     - The out lines moved to Metal5 with 64 fF a side, the load resistor rose from 1.4 to 2.1 kohm, and the vga
       bench runs the search first, as the macro does, so its figure is after trim. Peak gain at ss_hot is
       +0.37 dB extracted, and -0.30 dB in the worst of six samples (CI run of commit 44c058e).
     - rows ``peak_gain`` and ``peak_gain_mismatch``, extracted core
   * - V5
     - moderate
     - The RMS phase error at tt was a rotation common to every quadrant (+3 to +4.5 degrees mid-quadrant, near
       zero on the axes, the diagonal gain 1.5 dB low), and it grew across the band (2.01, 2.83 and 3.61 degrees
       at 5.725, 5.8 and 5.875 GHz), so the tank sat below 5.8 GHz.
     - An on output unit loads the node with about 50 uS, and the diagonal has 44 units on against 31 on the
       axes, so a detuned tank turns the diagonal states. The rotation of the diagonal against the sum of the
       axes crossed zero at 5.62 GHz on the schematic. The tank was retuned on the extracted node to 0.83 nH a
       half, where the rotation is +0.4 degrees at 5.8 GHz, which offsets half of the 0.9 degree quadrature
       error at the diagonal. At tt the mid-quadrant error went from +3.86 to +0.29 degrees and the RMS phase
       error from 2.83 to 0.50 degrees (CI run of commit 44c058e). The diagonal gain deficit stays near 1.6 dB,
       because it comes from the output conductance and not from the tuning (Design failures, Open limits).
     - row ``rms_phase_error``; the top bench prints ``midquadrant_phase_error_deg`` and
       ``diagonal_gain_deficit_db``

Review of the changed VGA path
------------------------------

The changes above (one CS gate and one steering bias reference for both VGAs, the drawn core with its
neutralised out lines, the 2.1 kohm load and retuned tank, the vga bench after trim, the shorter iq sweep) were
reviewed against the specification and a written account of the changed plan alone, with hand calculation and
small decks of the kit's models. Each case was then set against the runs of the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - serious, as read
     - The summing-node capacitance rises by 1.1 fF for each output unit that is on (34.7 fF from code 0 to 31 a
       leg), and a capacitor from the gate lines to vss cannot reach the node, so the phase would move about 20
       degrees over the 20 dB range.
     - None needed. The hold device's gate is on the summing node and its channel on the group's output gate
       line, so it is inverted only while the group is off and adds to the node what an on unit takes away. The
       account given to the review did not say which terminal sits where. The extracted core moves 1.6 degrees
       at tt and 2.5 degrees at ss_hot over the 20 dB range.
     - row ``vga_phase_variation`` on the extracted core, in both configurations
   * - W2
     - serious, as read
     - 31 units of 0.86 fF already exceed the 8.65 fF quoted for the own coupling, so own and cross coupling
       could not cancel, and 18 to 27 fF left over would feed the input through at -30 to -34 dB and move the
       phase 11 to 16 degrees.
     - None needed. The quoted figures are the couplings that the extraction adds between out and each tail once
       the in-unit metal is set against the flanking lines, and they balance (8.98 and 8.98 fF a leg in the final
       core). The extracted core feeds through at
       code 0 at -73 dB at tt (vga_core bench) and -69 dB at ss_hot (vga bench), against -29 dB for the first
       drawn core, whose out lines were not flanked.
     - ``feedthrough_db`` of both benches; row ``vga_phase_variation``
   * - W3
     - moderate, estimated
     - From 14.5 us per PSP instance and time point, a search transient with the extracted core would take 80 to
       400 s, and 44 of them 1 to 5 CPU-hours against the 30 minute aim.
     - None needed. The search transient takes about 70 s of one core with the extracted core, and the whole
       iq run about 1.5 CPU-minutes now that it sweeps only the codes around the found one. The CI run's time is
       in the README.
     - the CI run's time
   * - W4
     - minor
     - The 256/1 um copy of the steering bias reference sits near the edge of saturation at ss (0.118 V against a
       Vdsat of 0.110 V at ss_cold), so its current falls 5 to 8 % below the diode's and vst follows vdd there.
     - Not changed. The CS drain margin that vst sets is printed by the vga bench at every corner
       (``vds_margin_min_v``, 0.074 V in the worst sample at ss_hot in the CI run of commit 44c058e) and the gain rows hold.
     - ``vds_margin_min_v`` of the vga bench; rows ``peak_gain`` and ``peak_gain_mismatch``

Review of the landed design
---------------------------

The landed design (VGA core extracted, every other block schematic) was read as netlists and run at cases that
CI did not hold: mismatch with other seeds at other corners, crossings the project had not run, a state change,
the noise, and the README's first command on a fresh clone. The plan's new section (the front end drawn, fast
state changes, a second channel) was then reviewed against the specification and the whole plan, by reading and
hand calculation (N1 to N6). Each case below has the run that now covers it. Figures after a fix come from the CI
run of commit e1bd111 unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1, N1
     - serious
     - A change from state 0 to state 8 at tt charges 62 gate lines of 40 fF from vst, whose reservoir is 4 pF.
       vst fell from 0.935 to 0.623 V and recovered through the one reference diode and its 5.4 kohm, with a
       time constant near 58 ns, so the output came within 0.2 dB and 2 degrees of its final vector only 124 ns
       after the change. A larger reservoir alone is slower.
     - Eight copies of the reference (PMOS copy, diode and 5.4 kohm) sit in parallel on vst, for 0.5 mA more.
       vst dips by about 177 mV at tt and the slowest node is inside its band 31.9 ns after the
       change, 40.1 ns at ss_cold, the worst corner. The change that flips only the sign bits moves no
       node of vst or the tails.
     - settling bench, project row ``state_settling`` (100 ns) at every corner; ``make settling-carrier``
       records the output itself at tt (``doc/settling_carrier.csv``)
   * - L2
     - moderate
     - ``make modulator`` failed on a fresh clone (no GDS of the VGA core), and once the GDS existed it ran the
       six mismatch samples of the new rows, 16 CPU-minutes for one nominal table.
     - The target builds the logic and every GDS first and runs the top bench at tt with no samples. ``.ci/run``
       runs it beside the sign-off.
     - ``.ci/run``
   * - L3, N3
     - moderate, serious
     - The diagonal states sat 1.4 to 1.9 dB below the axis states, so the RMS gain error had the least margin
       of any row (0.49 dB). A table derived at tt alone would leave 0.29 dB at the corner with the largest
       deficit.
     - A fixed steering table (``shuvm/steering.py``) chooses for each state the code pair nearest a common
       circle under a model of the summing node's loading whose two terms (units on, and on times off units of
       each VGA) take the middle of the range fitted at the four corners. A first model with the units on alone
       fitted the law's states but gave a table that worsened the phase error (Design failures, Steering table
       from the units that are on). The unit's output conductance was not changed. The axis states now run at
       code 30, about 0.3 dB below the code-31 gain. RMS gain error 0.19 dB at the worst corner and 0.19 dB over
       the samples, against 0.49. With the schematic front end the table gave 0.59 and 0.77 degrees of RMS phase
       error at tt and ss_cold against 0.50 and 0.94 with the law (runs of the working tree of commit 715c73f);
       with the front end drawn the phase error is 1.15 degrees at the worst corner (tt) and 1.39 over the
       samples, most of it the drawn filter's quadrature error (0.99 degrees at tt, against 0.06).
     - rows ``rms_gain_error``, ``rms_gain_error_mismatch``, ``rms_phase_error``, ``rms_phase_error_mismatch``;
       ``tests/test_steering.py``
   * - L4
     - moderate
     - The noise figure was not reported.
     - A noise bench runs .noise on the ac deck at the code nearest the balance, at states 0, 4 and 8 and at
       codes 31, 15 and 7 of the I VGA, with the mixer input's own devices left out and the two 50 ohm source
       resistors as the reference. It fails if the filter's rppd units make no noise. The figure is an estimate
       from .noise, which holds because nothing is clocked once cal_done is high.
     - project row ``noise_figure`` (stretch) at tt and ss_hot
   * - L5
     - minor
     - With one sign bit set, untrimmed quadrature error at the gates exceeds 4 degrees in ss_hot and ss_cold
       mismatch samples, yet the tables named no state.
     - The labels name state 4, and the datasheet explains other states.
     - ``doc/figures.py``
   * - N2
     - serious
     - At wcs passives the schematic filter balanced near code 2.4, and mismatch samples balance up to about
       1.4 LSB lower, so a 2 LSB range-margin row fails before wiring is added. The drawn filter then moved the
       balance about 9 codes lower again, below the bank at the slow corners.
     - The fixed capacitor went from 52 to 43 units an arm, which puts the extracted balance at 4.4, 12.8 and
       26.9 at the slow corners, tt and ff_cold (``signoff run signoff/ppf.toml``). The replica's copies follow
       the count (``tests/test_circuits.py``) and its scale capacitor went from 118 to 40 fF, not its resistor
       count. The search then lands within -2.4 and +1.0 LSB of the balance over the corners: the replica's
       extracted wiring does not scale with the MIM corner as the filter's does, which leaves ff_cold below
       the others (Design failures, Replica tracking once drawn).
     - project row ``trim_range_margin`` over the iq bench's six samples at every corner; rows
       ``iq_imbalance`` and ``iq_imbalance_mismatch``
   * - N4
     - moderate
     - One LSB is 1.45 ohm in a 100 ohm arm, and capacitance-only extraction sees no resistance.
     - ``layout/ppf.py`` computes the arm wiring that the replica does not copy from the drawn squares and
       fails at 0.3 ohm or more. Each arm has 0.154 ohm (README, Layout).
     - ``make gds``
   * - N5
     - moderate
     - shuvm_ch holds the bias block but has no port for the charge pump's reference.
     - ``circuits/shuvm_ch.sp`` brings out iref_cp, and ``circuits/shuvm.sp`` is one shuvm_ch with the pump,
       the replica, the comparator and the search on it. The array bench's second channel leaves iref_cp open.
     - ``tests/test_bench.py`` (ports of both macros and of the second channel's instance); project rows
       ``second_channel_imbalance``, ``array_states_placed`` and the fault
       ``tests/faults/array_trim_bits_swapped.patch``
   * - N6
     - moderate
     - A carrier transient needs steps of about 10 ps, so four cases at four corners do not fit in CI.
     - In CI the settling bench bounds vst, the tails and the CS gates without the carrier, each against the
       band in which an ac run shows the output within 0.2 dB and 2 degrees. ``make settling-carrier`` runs the
       same changes with the carrier at tt and records them.
     - settling bench; ``doc/settling_carrier.csv``
