shuvm datasheet
===============

shuvm is a 5.8 GHz vector modulator hard macro on IHP SG13G2 for one receive channel of a phased-array radar
presence sensor. It splits the 100 ohm differential LNA output into I and Q in a single-stage RC polyphase filter,
sets the polarity of each path with NMOS transfer gates, weights the two paths with current-steering VGAs and sums
their currents into one centre-tapped inductor. Gain and phase are set independently by pins, in 32 states of
11.25 degrees or 64 of 5.625 degrees. At start-up a binary search trims a 5-bit capacitor bank in the filter
against the reference clock, so that I and Q leave the filter with equal amplitude, and then powers the
calibration down. A second receive channel, shuvm_ch, is the same RF path without the calibration and takes its
bank code from a shuvm's trim pins.

The macro uses only the kit's sg13_lv MOS devices, rppd resistors and cap_cmim capacitors. The RF path is drawn:
the polyphase filter with its banks, the quadrant switch (placed twice), the VGA pair with its summing node, and
the calibration replica built from the filter's own unit cells. The inductor is a model with a Q of 10. The bias
block, the gate drivers, the charge pump and the comparator are simulated from their schematics, and the wires
between blocks are estimated from the drawn block sizes.

Block diagram
-------------

::

            trim[4:0]                 sign_i, en      code_i[4:0]
               |                          |               |
   rf_in --C--> ppf --I--> qsw_i --C--> vga_core (I half) <--- vga_bias_i
    100 ohm     (RC, C-bank)                   \
    diff          --Q--> qsw_q --C--> vga_core (Q half) <--- vga_bias_q
                                               |  summed currents
                                        out_p/out_n --- ind_ct (Q 10, centre tap at vdd)
                                               |
                                             --C--> rf_out --> mixer input

   clk_ref, rst_n --> cal_search --trim, phases--> cal_cp + cal_replica + cal_cmp --cmp--> cal_search
   ibias --> bias --> CS gate and steering bias of both VGAs, charge pump reference, switch common mode

Each VGA is a common-source pair whose drains feed, on each side, an output and a dump common-gate device. Each of
these is split into binary groups of 1, 2, 4, 8 and 16 unit devices that the code bits steer whole, so all 31
units always share the CS drain and the gain is code/31 at every corner.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Description
   * - rf_in_p, rf_in_n
     - in
     - RF input from a 100 ohm differential source, AC-coupled inside
   * - rf_out_p, rf_out_n
     - out
     - output after the macro's own coupling capacitors; the mixer input sets its DC level
   * - vdd, vss
     - supply
     - 1.2 V nominal
   * - ibias
     - in
     - 50 uA reference current, sunk by the macro
   * - en
     - in
     - enables the VGAs and the switches; low sends every path to its dummy load
   * - sign_i, sign_q
     - in
     - quadrant bits, high inverts the path
   * - code_i[4:0], code_q[4:0]
     - in
     - VGA codes, 0 steers all current to the supply
   * - clk_ref
     - in
     - calibration reference clock, 40 MHz
   * - rst_n
     - in
     - low holds the calibration at code 16; the search starts on the second rising edge of clk_ref after it rises
   * - cal_done
     - out
     - high once the search has finished and the charge pump and comparator are off
   * - trim[4:0]
     - out
     - the capacitor bank code, for a second receive channel that shares the calibration

Digital inputs switch between vss and vdd. Q leads I by 90 degrees, and a sign bit inverts its path. The code pair
of each state comes from the steering table below.

shuvm_ch has the ports of shuvm less clk_ref, rst_n and cal_done, with two changes.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Description
   * - trim[4:0]
     - in
     - the capacitor bank code, from a shuvm's trim pins
   * - iref_cp
     - out
     - the charge pump's reference from the bias block, which shuvm takes to its calibration; a second channel
       leaves it open

Steering table
--------------

Each output unit that is on loads the summing node, and more so while other units of the same VGA are off, because
part of its drain conductance leaks into the tail, where the off units take it. With the plain law (code_i =
round(31 abs(cos)), code_q = round(31 abs(sin))) the diagonal states therefore came out 1.4 to 1.9 dB below the
axis states. The table chooses for each state the code pair whose vector lands nearest a common circle under the
model H = (i + jq) / (1 + a n + b m), where n counts the units that are on and m sums, over both VGAs, the units
on times the units off. The circle is the largest that every angle reaches, and a degree of phase error weighs as
much as 0.2 dB of gain error in the choice. a = 0.00306 and b = 0.000425 are the middle of the range of the real
parts fitted to the law's 32 states at the four corners (``python3 -m shuvm.steering`` on the top bench's logs).
The imaginary parts change sign over the corners, so the table leaves them out. The axis states run at code 30,
about 0.3 dB below the gain of code 31. ``shuvm/steering.py`` holds the table (``steering.table()``), and every
bench that sets the phase states takes them from it. The 64-state table below is chosen in the same way on the same
circle, so its even states are the 32 states (state k of 32 is state 2k of 64).

.. include:: datasheet_steering.rst

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - supply vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - temperature
     - -20 C
     - 27 C
     - 85 C
   * - ibias
     -
     - 50 uA
     -
   * - clk_ref, with 0.2 ns edges
     -
     - 40 MHz
     -
   * - rst_n low after power-up
     - 100 ns
     -
     -
   * - source impedance, differential
     -
     - 100 ohm
     -
   * - load
     - \
     - mixer input: an sg13_lv_nmos gate of 10 by 0.13 um on each side, biased through 10 kohm
     -

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -20 C), with
the passives at their slow corner beside ss and their fast corner beside ff. Mismatch runs take six fixed seeds a
corner on the iq bench and three on the array bench, each of whose samples draws two macros.

Changes from the published original
-----------------------------------

The architecture follows J. S. Kim and N. P. Hong, "0.13-um CMOS Vector Modulator for Wireless Backhaul System":
a polyphase filter whose four outputs the switches route to two VGAs or to dummy loads, and VGAs built as a
common-source stage with two common-gate stages in parallel (sections II, III.B and III.C). The changes follow
from a 5.8 GHz radar receive channel on SG13G2 and from the corners and mismatch that every figure here must hold.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Part
     - Original
     - shuvm, and why
   * - Filter calibration
     - compares the filter's delay with external reference components of 1 % on a charge-pumped capacitor over 5
       to 10 clock periods (section III.A)
     - an on-chip RC replica built from copies of the filter's own resistor, capacitor and bank units, timed
       against one clock period by a charge pump and a comparator, and a 5-bit binary search in SystemVerilog. No
       external part is needed, and copying the units makes the replica track the resistor's end resistance,
       which has no process corner of its own.
   * - Quadrant switches
     - CMOS transfer gates with zero drain-source voltage set through high-ohmic resistors, about 3 dB of loss
       (section III.B)
     - NMOS transfer gates held at a common mode of about 0.25 V, so that they keep their overdrive at 1.08 V,
       with dummy paths that copy the VGA's gate load. The loss from the pins to the VGA gates is 8.5 dB at tt with
       the switch extracted and the filter schematic (``signoff run signoff/qsw.toml`` on the working tree of commit
       fe5c4bd).
   * - VGA
     - one cascode whose gain is set by analog control voltages, plus or minus 3.5 degrees over 20 dB (section
       III.C)
     - each common-gate device split into binary groups of unit devices steered whole by a 5-bit code, so the
       signal current divides by device count and the gain is code/31 at every corner and inversion level. A
       single steered pair divides by transconductance, which is compressive and moves with the corner.
   * - Combiner and output
     - a combiner into a double-ended output (section II)
     - the two VGAs' currents summed in one centre-tapped inductor of Q 10, so the output common mode does not
       follow the gain code, and AC-coupled into the mixer input
   * - Frequency and supply
     - 5 to 6 GHz for 802.11ac backhaul, 20.4 mA from 1.2 V (sections I and IV)
     - 5.8 GHz with a band row from 5.725 to 5.875 GHz, 1.08 to 1.32 V
   * - Figures
     - RMS phase error within 3 degrees and RMS attenuation error within 0.3 dB in simulation, at typical
       (section IV)
     - every row at four corners of process, supply and temperature, over mismatch where matching matters, with
       the RF path extracted from its layout

Electrical characteristics
--------------------------

Every figure in this section and the next four comes from the signoff run inside the CI run of commit d428015 on a
clean clone, at 5.8 GHz unless a frequency is given. The VGA core, the filter, the quadrant switches and the replica
are simulated from their drawn layouts with extracted capacitance, and the bias, the gate drivers, the charge pump
and the comparator from their schematics (extracted RF path in the table). Compression is measured on the same
netlist, though the specification asks only for the schematic. Typical is the nominal tt run. Minimum and maximum
are over tt, ss_cold, ss_hot and ff_cold and over the fixed-seed mismatch samples at each corner that the row names.
The mismatch rows of the 32 states and of the peak gain take the worse of the two channels of the array bench, whose
first macro draws the same mismatch as the macro alone. A figure after trim is taken at the code that the search
found in the same run, and a figure before trim at the reset code 16. The I/Q figures at the VGA gates, the second
channel's among them, are read in state 4 of the plain law (45 degrees, codes 22 and 22, both sign bits low). The
output couples back into the gates through the VGAs, which moves Q over I at the gates with the state while the
filter's own outputs barely move. In state 4 this coupling lowers the quadrature error read at the gates below the
filter's own, and with one sign bit set it raises it, to more than 4 degrees before trim at ss_hot and ss_cold over
mismatch (``doc/failures.rst``, Quadrature error at the gates with one sign bit set). The vga, model and noise
benches set the bank to the code nearest the filter's balance from AC runs of the bank instead of running the
search.

.. include:: datasheet_table.rst

The trim residual misses its project row in 7 of 24 mismatch samples, six at ff_cold (worst 4.02 LSB) and one
at tt (1.21 LSB), though the imbalance after trim stays within 0.40 dB. The drawn replica's wiring does not scale
with the MIM corner as the filter's does, which leaves the search 2.4 LSB below the balance at ff_cold nominal.
The attempts to close the residual are recorded in ``doc/attempts/``.

The states are placed within one step of their angle and 3 dB of the mean gain at every corner. Rounding the
codes of a smaller full scale keeps the phase to about 6 dB of back-off (full scale 15, 0.35 degrees RMS from
rounding alone) and costs 2.6 degrees RMS at full scale 7.

.. figure:: datasheet_states.png

   The 32 states after trim at tt and at the corner with the largest RMS phase error (tt itself in this run),
   with the linear gain as radius. CI run of commit d428015, top bench, extracted RF path.

.. figure:: datasheet_vga.png

   Gain and phase of the I VGA over its code with the Q VGA at code 0, with the bank at the code nearest the
   balance, at three corners. CI run of commit d428015, vga bench, extracted RF path.

.. figure:: datasheet_trim.png

   Q over I at the VGA gates at 5.8 GHz over the trim code, from the filter and switch block runs of the model
   bench (points, extracted RF path) and the fitted model (lines). The reset code 16 gives the imbalance before trim and
   the found code the one after. CI run of commit d428015, model bench.

64 states
---------

The same pins give 64 states of 5.625 degrees. The 64-state table (``steering.table(64)``) is built on the
32-state table's circle, so its even states are exactly the 32 states and each odd state lies between two of them.
Rounding the plain law's codes to full scale 31 gives 0.42 degrees RMS alone, and the loading model of the table
leaves 0.32 degrees. The top bench sweeps all 64 states at the found code in one AC deck and takes the 32-state
figures from its even states. A state of 64 is placed when it lies within half a step (2.81 degrees) of its angle
and within 3 dB of the mean gain.

All 64 states are placed at every corner. The RMS phase error over the 64 states is 1.16 degrees at tt and 0.91
to 1.16 over the corners, against 0.91 to 1.15 for the 32 states, and the RMS gain error 0.16 dB at every corner.
The largest single error is 2.56 degrees, at states 19 and 51 at tt, 0.25 degrees inside half a step. The 64-state
rows are judged at the four nominal corners and not over mismatch, for which the 32 states of the array bench
below give the spread.

.. figure:: datasheet_states64.png

   Phase error of the 64 states after trim at the four corners, with half a step dashed. CI run of commit
   d428015, top bench, extracted RF path.

Second receive channel
----------------------

A second receive channel is a shuvm_ch: the filter with its bank, the switches, the VGAs with their bias, the tank
and the output coupling of shuvm, without the calibration. Its trim pins take a shuvm's trim outputs, which are
static once cal_done is high. The replica tracks the process and the temperature that both channels share, but it
cannot see the second filter's own mismatch, which therefore sets the second channel's imbalance after the shared
trim. shuvm_ch brings out iref_cp, the charge pump's reference from its bias block, because shuvm builds its
calibration around one shuvm_ch. A second channel leaves iref_cp open.

The array bench holds one shuvm and one shuvm_ch in one deck, each with its own mismatch draw, source, bias current
and mixer, both on the same state pins. Each trim line runs 2 mm across the die (400 ohm and 100 fF, as two pi
sections) to the second channel's bank switch gates. The search runs on the first macro with the lines and those
gates as its load (28 fF on bit 0 to 448 fF on bit 4); the second channel's other devices sit still during the
search and are left out of that transient, which they would double. The AC deck at the found code then holds
both macros in full. The first macro draws the same mismatch as the macro alone.

The channel-to-channel error is the second channel's gain and phase against the first at each of the 32 states,
less their means over the states. An array calibrates one gain and one phase per element, so this remainder is
what sets the beam accuracy.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - CI run of commit d428015, array bench, extracted RF path
     - tt, samples 1 to 3
     - ss_hot, samples 1 to 3
   * - trim code found by the first macro
     - 13, 13, 13
     - 4, 4, 4
   * - I/Q imbalance of the first macro after the search (dB)
     - 0.19, 0.13, 0.15
     - 0.07, 0.03, 0.04
   * - I/Q imbalance of the second channel on the same trim (dB), at most 0.5
     - 0.18, 0.20, 0.15
     - 0.05, 0.10, 0.05
   * - RMS phase error over 32 states, first and second channel (deg)
     - 1.08 and 1.14, 1.39 and 1.21, 1.19 and 1.29
     - 0.70 and 0.76, 0.85 and 0.67, 0.73 and 0.78
   * - RMS phase error between the channels, less its mean (deg)
     - 0.18, 0.21, 0.37
     - 0.21, 0.25, 0.36
   * - RMS gain error between the channels, less its mean (dB)
     - 0.020, 0.027, 0.050
     - 0.028, 0.035, 0.048
   * - mean gain of the second channel over the first (dB)
     - 0.25, 0.05, 0.05
     - 0.26, 0.03, 0.03
   * - mean phase of the second channel against the first (deg)
     - 0.07, 0.07, 0.34
     - 0.03, 0.08, 0.35

Both channels place all 32 states in every sample. In these six samples, at tt and ss_hot, the second channel's
imbalance stays within 0.20 dB. The error between the channels, at most 0.37 degrees and 0.05 dB RMS, is at most
half of either channel's own RMS phase error, because much of that error comes from the filter's quadrature error
and the steering table, which both channels share. In each sample the first macro's imbalance equals, to every
printed digit, the iq bench's for the same seed.

.. figure:: datasheet_channels.png

   Both channels of the mismatch sample at tt with the largest channel-to-channel phase error, and the second
   channel against the first at each state, less the mean. CI run of commit d428015, array bench, extracted RF path.

Input match
-----------

The macro's differential input is the polyphase filter's. The quadrant switches isolate the filter from the VGAs,
so the input hardly moves with the state or with en. The top bench reads the voltage across the input pins in the
AC deck that places the states, at 5.725, 5.8 and 5.875 GHz, with a 100 ohm differential source, and gives S11
against 100 ohm from it.

.. include:: datasheet_match.rst

At 5.8 GHz the input is about 41 - j86 ohm at tt, 48 - j94 ohm at the slow corners and 35 - j80 ohm at ff_cold, so
the worst state's S11 lies between -4.26 dB (ss_cold) and -3.62 dB (ff_cold). Over the 32 states it spreads by at
most 0.019 dB, and en low moves it by under 0.01 dB. The specification sets no limit on the match. The filter's
input capacitance (about 0.32 pF in series at 5.8 GHz) belongs to the LNA's output network where a match is wanted.
The figures are from the CI run of commit d428015, top bench, extracted RF path.

State changes
-------------

Both VGAs take their steering bias from one node, vst. Each binary group always holds either its output or its
dump gate line at vst, so every unit that a state change moves charges a 40 fF line from it. Eight copies of the
reference (a PMOS copy, a diode-connected copy of one common-gate unit and its 5.4 kohm) sit in parallel on vst, so
it recovers with a time constant near 7 ns. A change of the sign bits alone moves no gate line.

The settling bench runs the changes below in one transient without the carrier, 150 ns apart, with the pins driven
through 1 kohm with 0.2 ns edges. For each of vst, the four tails and the four CS gates, ac runs at the final state
give the band within which the node may sit before the output moves by 0.2 dB or 2 degrees, from the output's
change under a small dc current into that node. The settling time of a change is the time until every node stays
inside its band. The project row holds it to 100 ns at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Pins
   * - axis to the orthogonal axis, and back
     - state 0 to state 8, then to state 0
   * - axis to a diagonal
     - state 0 to state 4
   * - diagonal to the opposite diagonal
     - state 4 to state 20, both sign bits
   * - en rising into a diagonal
     - en low at state 20, then high
   * - one VGA alone
     - the I VGA from code 24 to 0 with the Q VGA held at state 20's code

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - CI run of commit d428015, settling time (ns)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - axis to the orthogonal axis
     - 31.9
     - 40.1
     - 37.6
     - 25.4
   * - and back
     - 31.8
     - 40.1
     - 37.5
     - 25.4
   * - axis to a diagonal
     - 21.6
     - 27.2
     - 24.5
     - 18.2
   * - diagonal to the opposite diagonal
     - 0
     - 0
     - 0
     - 0.2
   * - en rising into a diagonal
     - 29.2
     - 36.2
     - 32.8
     - 24.8
   * - one VGA alone, the other VGA's nodes
     - 15.3
     - 20.7
     - 18.6
     - 12.7
   * - dip of vst after the first change (mV)
     - 171
     - 149
     - 156
     - 180

The change from one axis to the other is the slowest at every corner, and the tails set its time. A change on
one VGA alone moves the other VGA's tails and gates for 12.7 to 20.7 ns, because vst is shared.

.. figure:: datasheet_settling.png

   vst and one tail against their final levels after the change from state 0 to state 8 at tt and ss_cold.
   CI run of commit d428015, settling bench, extracted RF path.

``make settling-carrier`` runs the same changes at tt with a 5.8 GHz carrier of -20 dBm available power and 10 ps
steps, and judges the output itself against its own final vector, since a transient's gain reads a few tenths of a
dB below the ac gain. Each node is judged there on its mean over four carrier periods.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change, at tt
     - Output within 0.2 dB and 2 degrees (ns)
     - Bound from the node bands (ns)
   * - axis to the orthogonal axis
     - 19.7
     - 31.9
   * - and back
     - 20.1
     - 31.8
   * - axis to a diagonal
     - 16.4
     - 21.7
   * - diagonal to the opposite diagonal
     - 1.6
     - 0
   * - en rising into a diagonal
     - 20.6
     - 29.3
   * - one VGA alone
     - 13.8
     - 15.3

The node bands bound the output's settling in every change but the change of sign bits, where the output moves
for 1.6 ns while the switches change over and no node leaves its band. The record is in
``doc/settling_carrier.csv``, written by ``doc/carrier_record.py``.

.. figure:: settling_carrier.png

   The output against its final vector after each change at tt, with the carrier. The make settling-carrier run
   on commit 9e67499, judged again by ``benches/carrier.py`` of commit 8628263, extracted RF path.

Noise
-----

The noise bench runs .noise on the ac deck at the trim code nearest the balance. The noise figure is the output
noise, less the noise of the mixer input's own devices, over the output noise of the two 50 ohm source resistors.
It is an estimate from .noise, which holds because nothing in the macro is clocked once cal_done is high. The kit's
rppd units make noise in it (body and end terms), and the bench fails if the filter's resistors make none.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - CI run of commit d428015, noise figure (dB)
     - tt
     - ss_hot
   * - state 0 (code_i 30)
     - 18.3
     - 20.1
   * - state 4 (codes 24 and 24)
     - 19.1
     - 20.7
   * - state 8 (code_q 30)
     - 18.6
     - 20.2
   * - I VGA alone at code 31
     - 18.2
     - 19.9
   * - I VGA alone at code 15
     - 21.9
     - 23.6
   * - I VGA alone at code 7
     - 26.1
     - 27.9

The noise figure rises by about 4 dB each time the code halves, as the VGA's gain falls and the noise behind it
stays. The project row prints the worst of states 0, 4 and 8 and gates nothing.

Calibration
-----------

The calibration runs once after rst_n rises. The search is released by a two-flop synchroniser on the second
rising edge of clk_ref and tries each bank bit from the MSB down, four clock periods a bit. In each trial the
replica capacitor is reset, charged for exactly one period while the same current flows through the replica
resistor, and compared with the resistor's voltage at the falling edge of the third period. The bit is kept while
the ramp ends above the resistor voltage, so the search stops on the largest code whose replica RC lies below the
period, and the half step that each filter capacitor holds beyond the replica makes that the filter's nearest
code. Five bits take 20 periods, 0.5 us at 40 MHz. Then cal_done rises and the charge pump and comparator are
powered down.

rst_n must stay low for at least 100 ns after power-up, because the replica's resistor node must settle before the
first strobe. In the tt run below rst_n rises at 100 ns, when that node is at 0.295 V. It is at 0.317 V at the
first strobe (227 ns) and within 0.7 mV of that at the four later ones, and cal_done rises at 664 ns with code 13.
In the top bench of the same run the search found codes 13, 5, 5 and 24 at tt, ss_cold, ss_hot and ff_cold, where
the filter balances at 12.40, 4.06, 4.02 and 26.37.

.. figure:: datasheet_calibration.png

   Calibration transient at tt: the replica's resistor and capacitor nodes, and the charge, strobe, comparator
   and cal_done lines. CI run of commit d428015, top bench, extracted RF path with the search co-simulated in Icarus.

Behavioural model
-----------------

``model/shuvm.va`` is a Verilog-A model of the whole modulator with the macro's RF, supply and control pins, compiled
by OpenVAF into an OSDI library (``make model``). It holds the input coupling, the RC-CR filter with its bank code and
the lag of the bank switches, the quadrant switches and their coupling into the VGA gates, each VGA's
transconductance as a + j omega b with a and b polynomials in code/31, the summing node and the centre-tapped tank.
The trim code is what the search would find: the largest code whose replica capacitance lies below the charge
ratio times the clock period over the replica resistance. The model has no logic pins. The trim code is an
operating-point variable, and a parameter can hold it at a given code. Logic pins left the OSDI model's outputs
wrongly bound in ngspice (``doc/failures.rst``).

The model bench fits the parameters at each corner from block runs at that corner (``model/fit.py``). Each block
is loaded by its next stage and simulated from the same netlists as the other benches, the VGA core extracted:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block run
     - Parameters
   * - filter and switches
     - pin admittance, I, Q and the VGA gate voltages over the 32 trim codes with the switches straight, and at codes
       0, 16 and 31 inverted, for the filter's resistors, capacitors, bank unit, switch lag and gate coupling
   * - each VGA
     - gain from its gates to the summing node and the summing node's impedance over its 32 codes, for the
       polynomials and the summing node's own admittance
   * - tank
     - differential impedance, for the winding's inductance, resistance and capacitance
   * - replica
     - resistance of the string, capacitance over the code, and the ramp and resistor voltages of one trial, for
       the trim code

It then runs the 32 states in transistors and in the model at the code nearest the filter's balance, from AC runs
of the bank, and the model once more at the code of its own search.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - CI run of commit d428015
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - trim code, transistors (nearest the balance) / model's own search
     - 12 / 13
     - 4 / 5
     - 4 / 5
     - 26 / 23
   * - RMS phase error, transistors (deg)
     - 1.006
     - 0.657
     - 0.671
     - 0.967
   * - RMS phase error, model at the same code (deg)
     - 0.730
     - 0.569
     - 0.443
     - 0.877
   * - model against transistors at the same code (deg)
     - 0.276
     - 0.087
     - 0.228
     - 0.090
   * - RMS phase error of the model at its own code (deg)
     - 0.647
     - 0.714
     - 0.665
     - 1.053
   * - worst RMS phase error from 5.725 to 5.875 GHz, model / transistors (deg)
     - 1.26 / 1.59
     - 1.46 / 1.29
     - 1.22 / 1.25
     - 1.62 / 1.46
   * - CPU time of the 32-state sweep, transistors over model
     - 713
     - 1307
     - 1438
     - 1588

The model's own search lands one code above the balance at tt and the slow corners and three below it at
ff_cold, where the transistors' search lands two below (top bench). The model agreement row (at most 1.5 degrees)
compares the model and the transistors at the same code. The RMS phase error of the model at its own code is held
to the main row's 7 degrees by a project row, and by a second one at tt alone, which a planted fault in the
filter's high-pass resistor fails.

.. figure:: datasheet_frequency.png

   RMS phase error of the 32 states from 5.725 to 5.875 GHz after trim, transistors (points) and model (lines),
   at three corners. CI run of commit d428015, model bench, extracted RF path.

``make model-record`` runs the model bench at tt and then the model alone at every trim code from 5 to 6.5 GHz,
which takes too long for CI.

.. figure:: model_record.png

   RMS phase error of the model over the 32 states against frequency and trim code at tt, from the parameters
   fitted in the CI run of commit 87aa3ec, before the front end was drawn (``doc/model_record.csv``). The lowest is 0.39 degrees at code 13 and
   5.775 GHz.

Calibration logic
-----------------

``rtl/cal_search.sv`` is the binary search with its reset synchroniser. Its self-checking testbench
(``tb/cal_search_tb.sv``) models the replica as an ideal ramp against a threshold. For a balance at every code,
0.01 LSB either side of each half code, a second reset after 1 to 47 clock edges of a search, and releases of
rst_n a few picoseconds either side of each clock edge, it checks the found code, the period in which cal_done
rises, five charge pulses and five strobes, and that the code and the phase lines hold after cal_done. The reset test (``tb/cal_search_reset_tb.sv``) checks that no output is unknown after reset, with the
comparator unknown at power-up, floating once powered down, and unknown again at a reset in the middle of a
search. Both run in Icarus Verilog.

``flow/run.py`` takes the search through the stock OpenROAD flow on ihp-sg13g2 at a 25 ns clock with the
comparator's input constrained to the falling edge, and times the routed result at the slow and fast corners.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - CI run of commit d428015
     - Result
     - Limit
   * - testbench failures
     - 0
     - 0
   * - outputs unknown after reset
     - 0
     - 0
   * - setup slack, slow / fast corner
     - 7.27 / 7.94 ns
     - at least 0
   * - hold slack, slow / fast corner
     - 0.64 / 0.21 ns
     - at least 0
   * - routing and design-rule violations
     - 0
     - 0
   * - design area, utilisation
     - 1963 um2, 45 %
     -

Layout
------

Four blocks are drawn, each by one klayout.db script that places the kit's PCells one at a time and draws every
wire, and each signs off alone in a configuration of its own: DRC in the kit's KLayout deck, LVS, capacitance
extraction and one row on the block loaded by its real neighbours. ``make gds`` writes the GDS and CI builds it
before sign-off. Every bench of the macro simulates the four blocks from their extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Drawing
   * - ``vga_core``
     - the four CS devices one common-centroid group, the output and dump units of each leg interleaved so that
       every binary group is centred on the array, dummies at the array ends, out_p and out_n a mirrored pair on
       Metal5 between lines of the opposite leg's tail
   * - ``ppf``
     - the four arms one point-symmetric group (I and Q on the diagonals), each arm drawn from the two unit cells
       of ``layout/units.py``: 43 fixed units, the 31 bank units in two blocks about the arm's centre with their
       binary groups interleaved, dummy rows at the ends, each bit's switch beside its units, and the half step
       as two units in series. i_p, i_n, q_p and q_n leave as mirrored pairs of equal length
   * - ``qsw``
     - the crossbar and its always-off copies one group mirrored about the cell's axis, so that the straight and
       crossed states are mirror images; the coupling capacitors and the dummy gate loads mirrored. The cell is
       placed twice
   * - ``cal_replica``
     - the 150 resistor units and the five capacitor copies from the filter's unit cells with the same wiring per
       unit; each bit group between a vc row and a vss row, so that its coupling adds the same to vc whether the
       bit is on or off

The arm wiring that the replica does not copy is 0.154 ohm in each arm of the filter, computed by
``layout/ppf.py`` from the drawn squares and the kit's sheet resistances; the script fails at 0.3 ohm, a fifth of
an LSB. The rows of the blocks' own configurations, from the same CI run:

.. include:: datasheet_blocks.rst

.. figure:: ppf_layout.png

   The drawn polyphase filter, plotted by ``layout/plot.py`` from the GDS that ``make gds`` writes.

.. figure:: qsw_layout.png

   The drawn quadrant switch.

.. figure:: vga_core_layout.png

   The drawn VGA core.

.. figure:: cal_replica_layout.png

   The drawn calibration replica.
