Design failures
===============

Each failure met while designing, with its cause and the fix. Figures come from the block benches named with
each entry, at tt unless another corner is given.

Polyphase filter and switches
-----------------------------

Bank units kept their capacitance when off
   A bias rppd on every bank unit left 45 to 60 % of an off unit's capacitance in the bank, because about 2 fF of
   the resistor's end capacitance sits on the switch node. One 26 kohm rppd now biases each bit's common switch
   node.

Quadrature error from the bank switches
   With 1 um of switch width per 4 fF unit, the untrimmed quadrature error was 3.4 degrees at code 16 and 5.5
   degrees at code 31, from the switch resistance in series with the switched units. The switches now have 4 um
   per unit, which costs 0.3 dB of loss through the larger off-state load.

Loss in the input coupling
   A 3 pF input coupling capacitor cost 1.2 dB, because the loaded filter input is only a few tens of ohms. It is
   now 6 pF (0.64 dB).

Mirror error in the bias block
   The reference currents run 5.5 % high at tt and 14 % high at ff_cold. The diode sits at 0.38 to 0.42 V while
   the outputs sit at 0.6 to 0.8 V, and the short channels show DIBL. Channels of 2 to 3 um lost the headroom at
   1.08 V (12 to 27 % low with the output at 0.9 V), so 1 um stays. Still open (Open limits).

Calibration
-----------

Replica counted the bank units switched out
   The first replica copied the filter's bank units with their switches. An off unit still adds about half its
   capacitance there, in series with the junctions of its switch node, while the filter's Q/I ratio counts only
   the units switched in. The replica spanned 1.25 to 1 against the 1.56 needed, so the search railed at code 0
   at ss_hot and at code 31 at ff_cold. Each replica bit is now switched at its top plate by a 0.15 um per unit
   switch and shorted when off. A 118 fF scale capacitor restores the filter's ratio of step to fixed capacitance.

Replica scale set against a stand-in load
   The resistor string was first set to 149 units against balance codes taken with a stand-in for the VGA input
   (13.21, 2.71 and 26.58). With the whole chain the filter balances about 0.3 LSB lower (12.96 at tt, 2.41 at
   ss_cold, 2.37 at ss_hot, 26.38 at ff_cold), and the search ended 0.6 LSB high at every corner but tt. With 150
   units the decision threshold in the calibration loop lies at 13.48, 2.79, 2.92 and 26.69 (tt, ss_cold, ss_hot,
   ff_cold), within 0.2 LSB of the balance code plus half a step, and the search finds 13, 2, 2 and 26.

Search ran two phases a clock
   An adc_bridge with separate low and high thresholds passes an unknown on each edge, and Icarus counts the
   edges to and from the unknown as clock edges. The bridge now has one threshold at half the logic supply.

Comparator kickback
   A StrongARM with a clocked tail kicked 42 to 49 mV into the replica nodes, unequally on the two sides, and
   made wrong decisions. The tail now carries a steady current and only the latch is clocked. The kickback
   before a decision is about 1 mV and common mode.

Co-simulation lost its ports after an operating point
   With an ``op`` ahead of the transient in one ngspice run, d_cosim reported no inputs and no outputs, and the
   search never ran. The calibration deck now reads its operating-point probes at time zero of the transient.

A note inside a printed number
   ngspice's "Starting dynamic gmin stepping" note on stderr landed in the middle of a printed response. The
   bench now keeps stderr in a file of its own.

Trim residual over mismatch
   Over six mismatch samples at each corner the search ends up to 1.30 LSB from the balance code (ff_cold
   sample 5, 4 of 24 samples above 1 LSB, CI runs of commits 87aa3ec and 4e43e3a), though the trimmed imbalance
   stays within 0.19 dB. Five changes were tried and undone, each recorded in ``doc/attempts/``: three charge
   pump sizes, a comparator input pair of 24/1 um and a filter resistor of four times the area. The last cut
   the filter's balance-code sigma from 0.42 to 0.47 LSB to 0.26 to 0.33 LSB and still left 4 of 24 samples
   above 1 LSB. The rest is the replica threshold's own spread from the pump and comparator, which over the
   samples is wider than the 1 LSB window, so the row stays open with its best figure. The kit's rppd mismatch
   factor has a mean of one sigma, not zero, so the samples' balance codes average 0.4 to 0.5 LSB below the
   nominal one.

Slow start of a wider charge pump
   With the 8/4 um units the mirror's gate node carries four times the gate area, and the replica's resistor
   node reached only 0.310 V at the first strobe against 0.314 V at the later ones, 1.3 % of the RC or about
   1.4 LSB for the first decision. With the 4/2 um units it is settled at 0.316 V by the first strobe. This was
   found by plotting the calibration transient of the tt run of commit e415ee3, and the 4/2 um units are back.

VGA
---

Steering bias above the supply
   With 3 um CG units and the CS drain at the CS gate voltage, the steering bias came out near 1.1 V, which does
   not fit at 1.08 V, because of body effect and the unit current density. The units are now 8 um wide and the
   tail level is set by a diode stack over rppd.

Headroom at ss_cold
   The smallest Vds over saturation was 0.072 V, then 0.098 V. At 1.08 V the PMOS source of the steering bias
   left saturation and the NMOS mirror lost 8 % to DIBL. A 256/1 um PMOS and a longer tail resistor give 0.111 V.

Phase moved with the code
   Phase moved 20.8 degrees from code 31 to code 4. Each output unit that is on adds its Cgd at the output, so the
   tank retuned with the code. Each group now has a gate capacitor on its off line that holds the output
   capacitance constant, and the inductor was retuned from 1.27 to 0.96 nH. The variation is now about 2 degrees.

Slow vga bench
   The vga bench took 4.6 CPU-minutes because every operating point needed gmin stepping. A ``.nodeset`` on the
   bias stack and no separate ``op`` before each ``ac`` bring it to 72 s.

Repeated transients in one run
   From the second ``tran`` in a control loop on, the operating point came out wrong and the gain read 0.9 dB
   high. The compression bench now runs one transient with a stepped envelope.

No compression within the first sweep
   Gain fell only 0.2 dB at 0 dBm, so the compression point could not be found. The sweep now reaches +8 dBm.

Sweep decks ran out of memory
   A mismatch sample of the top bench was killed at 3.4 GB, and one of the vga bench at 3.7 GB. Each of the 64
   AC points kept a plot of every node. The decks now save only the nodes they read and drop each plot once
   printed, which takes eight points from 608 MB to 72 MB.

Summing node tuned by its wire load
   The states rotated by +3 to +4.5 degrees mid-quadrant at tt, with the error near zero on the axes and a
   diagonal gain 1.5 dB low. An on output unit loads the node with about 50 uS, and the diagonal has 44 units on
   against 31 on the axes, so a tank that is not at resonance turns the diagonal states. Removing the 20 fF wire
   estimate from each side alone took the mid-quadrant error from 3.86 to 2.05 degrees. The rotation of the
   diagonal against the sum of the two axes crosses zero at 5.62 GHz on the schematic. The tank is now tuned to
   the extracted summing node.

Gains of the two VGAs set apart
   Each steering bias set its CS gate from its own 1.08/0.13 um diode, so the ratio of the two VGA gains, which
   no trim corrects, moved by -1.1 to +1.6 dB over mismatch. One reference of sixteen 1.08 um fingers at 800 uA
   now sets the CS gates of both VGAs. A first reference of 16/1 um PMOS units ran 8 mV low at ss_hot against
   the 4/1 um diode it copies, which cost 0.46 dB of gain, so each unit is four fingers of the 4 um device.

Output coupled to the tail inside each unit
   The first drawn core fed the input through at code 0 at -29 dB, against -73 dB on the schematic, and its phase
   variation was 8.7 degrees at tt. The metal between the drain and source strips of each output unit couples
   out to its own leg's tail, about 0.86 fF a unit. Each row's out line now runs between two lines of the
   opposite leg's tail, which adds an equal coupling of opposite sign.

Gain lost to the drawn summing node
   The drawn core put 139 fF of wiring on each side of the summing node against the 20 fF estimate, so the tank
   was retuned from 0.96 to 0.72 nH a half and its parallel loss resistance fell with it. Peak gain at ss_hot
   with the trim held at 16 fell from +0.16 dB on the schematic to -2.48 dB. The vga bench now runs the search
   first, as the macro does, and read -1.81 dB after trim, with a mismatch sample at -2.54 dB. The out lines
   now run on Metal5 with 65 fF a side, contacted at each unit's drain over a 0.63 um band of the finger rather
   than along it, which halves the in-unit coupling to the tail. The load resistor is 2.1 kohm instead of 1.4,
   and the tank is 0.83 nH a half. Peak gain at ss_hot is +0.37 dB after trim and -0.30 dB in the worst sample
   (CI run of commit 44c058e).

Tail and supply paths over their current density
   The drawn core first carried each leg's 2.5 mA (ff_cold) through 0.2 um Metal2 tail tracks, single Via2 cuts
   and 0.7 um buses, up to six times the kit's limits of 2 mA/um for Metal2 to Metal5 and 0.4 mA a via cut. The
   tails now run on Metal3 tracks widened along their length, every drop has 6 to 18 cuts, the vss rail under
   the CS rows is stacked from Metal1 to Metal5, and the out lines and vdd bus are 1.5 um. The most used path is
   at 82 % of its limit at ff_cold. The tails rose from 68 to 71 fF and the summing node from 63.6 to 65.5 fF.
   The kit gives its limits at 105 C only, and those were used.

State changes and the steering table
------------------------------------

Figures in this part come from ``signoff sim signoff/shuvm.toml`` runs of single benches at single corners on the
working trees between commits fe5c4bd and 715c73f, with the VGA core extracted and the other blocks schematic, and
from there to commit 5b0f793 for the last two notes, with the whole RF path extracted.

Steering bias starved by a state change
   A change from state 0 to state 8 at tt moves 62 units from one gate line to the other, and each rising line
   takes 40 fF from vst, whose reservoir is 4 pF. vst fell by 318 mV and recovered through the single reference
   diode and its 5.4 kohm, and the tails were still outside their bands 150 ns after the change. Eight copies of
   the reference now sit in parallel on vst, so the dip is 177 mV and the worst change settles in 34 ns at tt
   and 40 ns at ss_cold. The copies draw 0.5 mA more.

Transient stopped by the KLU solver
   KLU took a third off each operating point of the ac decks at tt on the landed design, but it stopped the
   settling transient with a timestep too small at the edge that pulls en low. The transient was run with the
   default solver until the front end was drawn (Slow transients of the drawn front end).

Operating points with the replica floating
   The ac decks held every calibration output low, so the replica capacitor floated with the reset switch off.
   At ss_cold the operating points then failed dynamic and true gmin stepping and source stepping, and ngspice
   fell back to a transient operating point, and 32 states took over 4 minutes. The logic's RTL holds cal_reset
   high once cal_done rises, so the decks now hold both high as the search leaves them, and take gmin stepping at
   once. The 32 states take 80 s at ss_cold.

Steering table from the units that are on
   The first compensated table modelled the summing node's loading by the number of output units that are on.
   On its own data that model fitted the law's 32 states within 0.1 dB, but the table it gave turned the RMS
   phase error at tt from 0.50 to 1.56 degrees and left the gain error at 0.52 dB. The loading also grows with
   on units times off units of each VGA (Model, Summing node loading not linear in the code), which the law's
   states cannot tell apart from the first term. With both terms the fit holds within 0.04 dB on the law's
   states and on the table's, and the table gives 0.59 degrees and 0.15 dB at tt and 0.77 degrees and 0.11 dB
   at ss_cold.

Slow transients of the drawn front end
   With the filter, switches and replica extracted, the calibration transient at tt took 279 s against 85 s
   with the VGA core alone, the supply deck 286 s and the compression deck 778 s, because the extraction adds
   about 2,300 capacitors, 1,336 of them in the replica. KLU took the calibration transient to 131 s, but its
   operating point failed on a singular matrix at a dummy unit of the filter, whose plates float, and fell back
   to a transient operating point. The dummy rows of the filter and the replica float by design, so every
   simulation of the macro now gives each node 1 tohm to ground, and KLU then solves the calibration transient
   in 106 s with the same code. The noise deck keeps the default solver.

Replica tracking once drawn
   With the filter and the replica extracted and the scale capacitor at 118 fF, the search landed 2.4, 3.1, 2.0
   and 5.4 LSB below the balance at tt, ss_cold, ss_hot and ff_cold, and the trimmed imbalance reached 0.59 dB
   at ss_cold. The replica's drawn wiring adds about 290 fF at vc, 59 fF a copy against about 40 fF on each
   filter arm, and this part does not scale with the MIM corner as the units do. A 40 fF scale capacitor takes
   the search to +0.6, +0.9, +1.0 and -2.4 LSB (trimmed imbalance 0.10, 0.18, 0.19 and 0.24 dB), which is the
   middle of the range in dB, because one LSB is worth about half as much at ff_cold as at the slow corners.
   The replica's resistor count was not changed.

Model
-----

Figures in this part come from ``signoff sim signoff/shuvm.toml model`` on the tree of commit 099dab2 and its
successors, and from fits of the same block runs in the session's own run folders.

Filter fit without an impedance level
   The first fit used only the i, q and gate voltages over the pin voltage. Those ratios hold for any impedance
   level, so the fit drifted to a 344 kohm filter with capacitors of a few attofarads and a gate ratio error up to
   1.1 degrees. The pin admittance is now fitted with them, which fixes the level, and the gate ratio is fitted on
   its own as well, because it sets the phase of every state.

Gate paths that differ in the drawn core
   With one switch load for both paths the fitted gate ratio was 0.85 degrees off the simulated one at every trim
   code, while the i and q node voltages matched. The drawn core's wiring to the I and Q gates differs, so each
   path now has its own load and divider. The gate ratio then fits within 0.26 degrees over the 32 trim codes at
   tt.

Summing node loading not linear in the code
   The summing node's conductance was 0.26 mS higher at code 16 than at code 0, and lower again at code 31. An on
   unit's drain conductance leaks into the tail, whose current the off units take, so that part grows with on
   units times off units. The model now carries a term in code times (31 - code) for conductance and capacitance
   beside the linear one, and the fitted admittance is within 0.08 dB and 1.1 degrees over the codes and the band.

Threshold of the replica alone
   The replica's resistance and capacitance alone put the search's stop at code 15 at tt, where the loop stops at
   13. The charge pump's switch and mirror deliver 0.967 of I T in one window. The model bench now runs one trial
   of the pump, replica and comparator in a transient and takes the charge delivered from it. In the CI run of
   commit 87aa3ec the model's codes are 13, 3, 3 and 25 against the transistors' 13, 3, 3 and 26 (tt, ss_cold,
   ss_hot, ff_cold). At ff_cold the model's threshold lies 0.06 LSB below the step that the transistors took.

Compiled model that bound its nodes wrongly
   With the trim and cal_done pins as outputs of the Verilog-A module, the compiled model gave every state the
   same output, 20 to 30 dB above the fit, while the same equations in Python were right. Removing the six logic
   ports, or leaving two parameters unused, each changed the result, so the fault lies in how the compiler or the
   simulator's OSDI interface handles this module, not in the equations. The model has no logic pins now, its
   trim code is an operating-point value, and every model bench run fails unless the compiled model matches
   ``model/fit.py`` within 0.01 degrees and 0.001 dB in each of the 32 states.

Logic
-----

Reset released into the flops directly
   rst_n, a pin released by the chip without regard to clk_ref, reset all 17 flops of the search, two of them on
   the falling edge, so a release near either edge could start some flops a period before others. This was
   found while constraining the stock flow. A two-flop synchroniser now releases the search on the second rising
   edge after rst_n rises, and only the synchroniser sees rst_n. The calibration transients run two periods
   longer for it.

Second receive channel and CI time
----------------------------------

Figures in this part come from ``signoff sim signoff/shuvm.toml`` runs of single benches at tt and ss_hot on the
working tree of commit eba2849, from the CI runs of commits ba675fa and f4172a0 on clean clones, and from standalone
ngspice runs of decks that the CI runs of commits a1dc604 (the calibration at tt) and ba675fa (AC decks) wrote.

Second channel in full in the search transient
   The first array bench simulated both macros in full through the search. Its transient took 217 s at tt
   against 111 s for the macro alone, because every device of the still second channel is evaluated at every
   time point. The search now sees the trim lines and the second channel's bank switch gates as capacitors
   (``benches/lib/array_search.sp``), and the AC deck after it holds both macros in full. The first macro draws
   the same mismatch in both decks, which the bench checks on its operating-point probes.

CI over its time
   With the array bench at six samples at tt and ss_hot and the top bench sweeping 65 points instead of 32,
   ``.ci/run`` took 32.3 minutes on 8 cores and 213 CPU-minutes, against 30. The mismatch rows of the main figure
   and of the peak gain moved from the top and vga benches to the array bench, whose samples each draw two
   macros, at three samples a corner: six macros a corner, as the six single-macro samples before. Gmin
   stepping now divides gmin by 1000 a step instead of 10, which took a quarter off each operating point and
   left every printed figure of an array, an iq and a vga deck unchanged to its last digit.

Sign-offs starved at the lowest priority
   To give the macro's benches every core, the CI run of commit f4172a0 ran the drawn blocks' own sign-offs and
   ``make modulator`` at the lowest priority, to take the cores that the macro's faults leave idle. They were
   starved past signoff's time-outs, which count wall-clock minutes (5 for a block's run, 15 for the top bench),
   and failed, while the macro's own sign-off took 22 minutes. They run at normal priority again.

A reference clock without breakpoints moved the search
   To shorten the calibration transient, the pulse clock (0.2 ns edges) was tried as a sine of the same
   frequency and rising crossings, which has no breakpoints. The transient took 97 s instead of 121 s, but the
   search found code 11 instead of 13 at tt: without a breakpoint at each edge, the bridge into the logic sees
   a crossing up to one time step late, so the charge window of each trial moves by up to 2 ns. The clock stays
   a pulse.

Open limits
-----------

These limits are known and no row fails on them.

Mirror error in the bias block
   The note of that name above.

Front-end loss above its budget
   The loss from the input pins to the VGA gates was 7.1 dB at tt on the schematic in the first landing's
   block runs, against the 5 dB of the gain budget (filter 4, switch and coupling 1), from about 150 fF of CS
   gate, switch and off-bank load on the filter. Drawing the quadrant switch added 0.6 to 0.8 dB (its bottom
   plates, output wiring and input feed, from the switch's own bench), against the plan's 0.5 dB for the whole
   drawn front end. Peak gain still meets its row at ss_hot with the RF path extracted (-0.50 dB, and -1.13 dB
   in the worst sample, CI run of commit e1bd111).

Gain of each code against code/31
   Each code's gain departs from code/31 by up to 0.87 dB at tt and 1.04 dB at ss_hot (vga bench, CI run of
   commit e1bd111), because each output unit that is on loads the summing node. The steering table compensates
   it in the states (RMS gain error at most 0.19 dB), but a user who drives the codes by the plain law gets the
   diagonal states 1.4 to 1.9 dB low.

Comparator offset
   The comparator's 3-sigma offset is about 0.9 % of the compared 0.32 V from eight seeds, near one LSB. A
   16/2 um input pair would give about 0.65 % but adds 34 fF to the replica, whose scale would then be reset.
   It is part of the trim residual's spread.

Calibration current
   The charge pump and comparator draw 75 uA while calibrating at tt, against the 40 uA of the plan, so that the
   comparator's input capacitance stays near 3 % of the replica.

Quadrature error at the gates with one sign bit set
   Before trim at ss_hot nominal, the VGA gates read 1.92 degrees of quadrature error in state 4, where the rows
   read them, and 3.64 with one sign bit set (states 12 and 28). The filter's outputs read 3.03 and 3.16, and the
   gates with the outputs AC-grounded by 1 F read 2.68 and 2.88, so the output's coupling back through the VGAs sets
   the difference. Over the six samples, one sign bit set reads 3.38 to 4.33 degrees at ss_hot and 3.36 to 4.20 at
   ss_cold, against at most 2.35 in state 4. The filter's own outputs stay within 2.83 and 3.50 degrees over the
   four diagonal states and six samples at ss_hot (ss_cold was not run there), and the coupling's effect on the
   states is part of the RMS phase error. These figures come from ``signoff sim signoff/shuvm.toml iq --samples 6``
   runs (the grounded outputs at nominal alone) on the tree of commit 7b0847d with the RF path extracted and gate
   readings added in states 4, 12, 20 and 28 at the reset code, a patch not kept in the project.

Input match
   The macro's input is the polyphase filter's, about 41 - j86 ohm at 5.8 GHz at tt, so S11 against 100 ohm is
   near -4 dB at every state and with en low (-4.26 to -3.62 dB over the corners, CI run of commit d428015).
   The specification sets no limit on it, and the LNA's output network must absorb the filter's capacitance
   where a match is wanted.
