shuvm datasheet
===============

shuvm is a 5.8 GHz vector modulator hard macro on IHP SG13G2 for one receive channel of a phased-array radar
presence sensor. It splits the 100 ohm differential LNA output into I and Q in a single-stage RC polyphase filter,
sets the polarity of each path with NMOS transfer gates, weights the two paths with current-steering VGAs and sums
their currents into one centre-tapped inductor. Gain and phase are set independently by pins, in 32 states of
11.25 degrees. At start-up a binary search trims a 5-bit capacitor bank in the filter against the reference clock,
so that I and Q leave the filter with equal amplitude, and then powers the calibration down.

The macro uses only the kit's sg13_lv MOS devices, rppd resistors and cap_cmim capacitors. The VGA pair and its
summing node form the one drawn block. The inductor is a model with a Q of 10, and every other block is simulated
from its schematic with estimated wire loads.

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

Digital inputs switch between vss and vdd. The state of angle k x 11.25 degrees takes code_i = round(31 abs(cos)),
code_q = round(31 abs(sin)), and a sign bit wherever the rounded component is negative; Q leads I by 90 degrees.
``shuvm/steering.py`` holds the table.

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
the passives at their slow corner beside ss and their fast corner beside ff. Mismatch runs take six fixed seeds.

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
       with dummy paths that copy the VGA's gate load. The loss from the pins to the VGA gates is about 7 dB.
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
       the VGA core extracted from its layout

Electrical characteristics
--------------------------

Every figure in this section and the next comes from the signoff run inside the CI run of commit 87aa3ec on a
clean clone, at 5.8 GHz unless a frequency is given. The VGA core is simulated from its drawn layout with
extracted capacitance and every other block from its schematic (extracted core in the table). Compression is
measured with the extracted core as well, though the specification asks only for the schematic. Typical is the nominal
tt run. Minimum and maximum are over tt, ss_cold, ss_hot and ff_cold and over the six fixed-seed mismatch samples
at each corner that the row names. A figure after trim is taken at the code that the search found in the same
run, and a figure before trim at the reset code 16.

.. include:: datasheet_table.rst

The trim residual misses its project row in 4 of 24 mismatch samples, the worst 1.30 LSB at ff_cold, though the
imbalance after trim stays within 0.19 dB. Five attempts to close it are recorded in ``doc/attempts/``.

The states are placed within one step of their angle and 3 dB of the mean gain at every corner. Rounding the
codes of a smaller full scale keeps the phase to about 6 dB of back-off (full scale 15, 0.35 degrees RMS from
rounding alone) and costs 2.6 degrees RMS at full scale 7.

.. figure:: datasheet_states.png

   The 32 states after trim at tt and at ss_cold, the corner with the largest RMS phase error, with the linear
   gain as radius. CI run of commit 87aa3ec, top bench, extracted core.

.. figure:: datasheet_vga.png

   Gain and phase of the I VGA over its code with the Q VGA at code 0, after trim, at three corners. CI run of
   commit 87aa3ec, vga bench, extracted core.

.. figure:: datasheet_trim.png

   Q over I at the VGA gates at 5.8 GHz over the trim code, from the filter and switch block runs of the model
   bench (points, schematic) and the fitted model (lines). The reset code 16 gives the imbalance before trim and
   the found code the one after. CI run of commit 87aa3ec, model bench.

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
first strobe. In the tt run below rst_n rises at 100 ns, when that node is at 0.301 V. It is at 0.317 V at the
first strobe (227 ns) and within 0.5 mV of that at the four later ones, and cal_done rises at 664 ns with code 13.
In the top bench of the same run the search found codes 13, 3, 3 and 26 at tt, ss_cold, ss_hot and ff_cold.

.. figure:: datasheet_calibration.png

   Calibration transient at tt: the replica's resistor and capacitor nodes, and the charge, strobe, comparator
   and cal_done lines. CI run of commit 87aa3ec, top bench, schematic with the search co-simulated in Icarus.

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

It then runs the calibration and the 32 states in transistors and in the model, and compares them.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - CI run of commit 87aa3ec
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - trim code, transistors / model
     - 13 / 13
     - 3 / 3
     - 3 / 3
     - 26 / 25
   * - RMS phase error, transistors (deg)
     - 0.497
     - 0.930
     - 0.874
     - 0.579
   * - RMS phase error, model (deg)
     - 0.534
     - 1.177
     - 1.178
     - 0.447
   * - model against transistors at the transistors' code (deg)
     - 0.038
     - 0.247
     - 0.304
     - 0.132
   * - worst RMS phase error from 5.725 to 5.875 GHz, model / transistors (deg)
     - 1.45 / 1.25
     - 2.16 / 1.91
     - 2.25 / 1.94
     - 1.12 / 1.11
   * - CPU time of the 32-state sweep, transistors over model
     - 2097
     - 1779
     - 1611
     - 1864

At ff_cold the model's threshold lies 0.06 LSB below the step to code 26, which the transistors' search took. The
model agreement row (at most 1.5 degrees) compares the model at the transistors' own code. The RMS phase error of
the model at its own code is held to the main row's 7 degrees by a project row, which a planted fault in the
filter's high-pass resistor fails.

.. figure:: datasheet_frequency.png

   RMS phase error of the 32 states from 5.725 to 5.875 GHz after trim, transistors (points) and model (lines),
   at three corners. CI run of commit 87aa3ec, model bench, schematic with the VGA core extracted.

``make model-record`` runs the model bench at tt and then the model alone at every trim code from 5 to 6.5 GHz,
which takes too long for CI.

.. figure:: model_record.png

   RMS phase error of the model over the 32 states against frequency and trim code at tt, from the parameters
   fitted in the CI run of commit 87aa3ec (``doc/model_record.csv``). The lowest is 0.39 degrees at code 13 and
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

   * - CI run of commit 87aa3ec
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

The VGA core and its summing node are the one drawn block (``layout/vga_core.py``). The four CS devices form one
common-centroid group, the output and dump units of each leg are interleaved so that every binary group is
centred on the array, dummies close the array ends, and out_p and out_n are a mirrored pair on Metal5. The core
is clean in the kit's DRC deck and in LVS, and its area is 7707 um2 (CI run of commit 87aa3ec,
``signoff/vga_core.toml``).

.. figure:: vga_core_layout.png

   The drawn VGA core, plotted by ``layout/plot.py`` from the GDS that ``make gds`` writes.
