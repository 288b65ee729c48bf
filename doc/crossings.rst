Crossing corners
================

The sign-off corners pair slow transistors with low supply and wcs passives, and fast transistors with high
supply and bcs passives. The crossing run takes the combinations that the specification's ranges allow but those
corners leave out, and runs the top, iq, vga and supply benches once at each of them, outside CI. The VGA core is
simulated from its extracted layout with wiring capacitance, and every other block from its schematic. No row is
missed at any crossing, and every bench ran at every crossing.

Run
---

The run was made on 2026-12-23 on a clean clone of the tree at commit 9bc032c, from the project's root:

.. code-block:: sh

   make crossings

The target builds the environment, the object of the search and the layout of the VGA core, then runs
``signoff run -j 3 crossings/crossings.toml``. The configuration holds the specification's rows at their locked
limits, the project's trim residual row, and the top, iq, vga and supply benches with the sign-off configuration's
cells and simulator options. The VGA core takes its layout with capacitance-only extraction. The run covers the
nominal circuit only. It took 13.0 minutes of wall-clock time with three benches at a time, of which the rows took
781 s, and ended in ``SIGNOFF PASS`` with 9 of 9 rows met. No locked files lay beside the clone, so the lock
check did not apply.

Corners
-------

============  =====  ==========  ======  ===================
Corner        MOS    Temp (C)    Supply  rppd, MIM and HBT
============  =====  ==========  ======  ===================
ss_cold_high  ss     -20         1.32 V  wcs
ff_hot_low    ff     85          1.08 V  bcs
ss_bcs        ss     85          1.08 V  bcs
ff_wcs        ff     -20         1.32 V  wcs
============  =====  ==========  ======  ===================

The logic supply (``vdd_dig``) equals the analog supply at each corner.

Rows
----

=====================================  ===========  ============  ==========  ======  ======  ====================
Row                                    Limit        ss_cold_high  ff_hot_low  ss_bcs  ff_wcs  Netlist
=====================================  ===========  ============  ==========  ======  ======  ====================
function (states placed)               at least 32  32            32          32      32      extracted (VGA core)
RMS phase error (deg)                  at most 7    0.56          0.79        1.03    0.42    extracted (VGA core)
RMS gain error (dB)                    at most 0.8  0.421         0.518       0.447   0.503   extracted (VGA core)
VGA phase variation (deg)              at most 6    0.30          2.62        1.46    1.20    extracted (VGA core)
peak gain (dB)                         at least -2  3.37          1.38        -0.16   4.31    extracted (VGA core)
gain range (dB)                        at least 20  29.08         28.84       28.85   29.06   extracted (VGA core)
I/Q imbalance after trim (dB)          at most 0.5  0.076         0.074       0.083   0.078   extracted (VGA core)
quadrature error, untrimmed (deg)      at most 4    0.11          0.06        0.53    0.16    extracted (VGA core)
I/Q imbalance before trim (dB)         reported     1.89          1.25        1.26    1.89    extracted (VGA core)
trim residual, project row (LSB)       at most 1    0.49          0.69        0.77    0.50    extracted (VGA core)
supply current, calibration idle (mA)  recorded     10.22         9.98        8.79    11.41   extracted (VGA core)
=====================================  ===========  ============  ==========  ======  ======  ====================

The specification sets the supply current limit at typical alone, so the crossing run records the current and
does not judge it. Every deck of the run holds the extracted VGA core, the supply bench included. The table
that signoff writes marks each row as schematic, because the other blocks have no layout.

Bench figures
-------------

All figures are as the benches print them. The top, iq and vga benches each run the search first and measure at
the code it finds. The iq bench simulates the reset code and the codes within three of the found one.

Top bench
~~~~~~~~~

===============================  ============  ==========  ======  ======  ====================
Figure                           ss_cold_high  ff_hot_low  ss_bcs  ff_wcs  Netlist
===============================  ============  ==========  ======  ======  ====================
``trim_code``                    2             26          26      2       extracted (VGA core)
``states_placed``                32            32          32      32      extracted (VGA core)
``rms_phase_error_deg``          0.555         0.789       1.028   0.425   extracted (VGA core)
``rms_gain_error_db``            0.421         0.518       0.447   0.503   extracted (VGA core)
``mean_gain_db``                 2.449         0.275       -1.087  3.211   extracted (VGA core)
``iq_gain_ratio_db``             0.062         0.075       0.084   0.065   extracted (VGA core)
``midquadrant_phase_error_deg``  0.633         0.081       -0.060  0.381   extracted (VGA core)
``diagonal_gain_deficit_db``     1.419         1.702       1.445   1.684   extracted (VGA core)
===============================  ============  ==========  ======  ======  ====================

IQ bench
~~~~~~~~

================================  ============  ==========  ======  ======  ====================
Figure                            ss_cold_high  ff_hot_low  ss_bcs  ff_wcs  Netlist
================================  ============  ==========  ======  ======  ====================
``trim_code``                     2             26          26      2       extracted (VGA core)
``balance_code``                  2.493         26.689      26.774  2.503   extracted (VGA core)
``trim_residual_lsb``             -0.493        -0.689      -0.774  -0.503  extracted (VGA core)
``trim_residual_abs_lsb``         0.493         0.689       0.774   0.503   extracted (VGA core)
``imbalance_untrimmed_db``        1.894         1.254       1.257   1.895   extracted (VGA core)
``imbalance_trimmed_db``          0.076         0.074       0.083   0.078   extracted (VGA core)
``quadrature_error_deg``          0.111         0.064       0.533   0.158   extracted (VGA core)
``quadrature_error_trimmed_deg``  0.735         0.660       1.301   0.893   extracted (VGA core)
================================  ============  ==========  ======  ======  ====================

VGA bench
~~~~~~~~~

=======================  ============  ==========  ======  ======  ====================
Figure                   ss_cold_high  ff_hot_low  ss_bcs  ff_wcs  Netlist
=======================  ============  ==========  ======  ======  ====================
``trim_code``            2             26          26      2       extracted (VGA core)
``peak_gain_db``         3.374         1.383       -0.155  4.310   extracted (VGA core)
``gain_range_db``        29.08         28.84       28.85   29.06   extracted (VGA core)
``phase_variation_deg``  0.297         2.621       1.460   1.201   extracted (VGA core)
``feedthrough_db``       -71.04        -68.95      -68.71  -71.02  extracted (VGA core)
``code_gain_error_db``   0.745         0.987       0.975   0.767   extracted (VGA core)
``vds_margin_min_v``     0.198         0.115       0.073   0.252   extracted (VGA core)
=======================  ============  ==========  ======  ======  ====================

Supply bench
~~~~~~~~~~~~

===============  ============  ==========  ======  ======  ====================
Figure           ss_cold_high  ff_hot_low  ss_bcs  ff_wcs  Netlist
===============  ============  ==========  ======  ======  ====================
``idd_ma``       10.216        9.979       8.786   11.406  extracted (VGA core)
``t_done`` (ns)  613.7         613.7       613.7   613.7   extracted (VGA core)
===============  ============  ==========  ======  ======  ====================

Findings
--------

No row is missed, and the search finishes and places all 32 states at every crossing. The cases below are the
smallest margins of the run. The checks named with them were made on a copy of the same tree.

Trim code set by the passives
   The search ends at code 2 with wcs passives and at 26 with bcs passives, whatever the transistors, supply and
   temperature. With wcs passives the filter balances at 2.49 to 2.50, about two codes from the end of the bank.

Trim residual at ss_bcs
   The trim residual is 0.77 LSB against 1, the smallest margin of the run. The filter balances at 26.77 and the
   search keeps 26, so the decision threshold of the calibration loop lies below 27, at least 0.27 LSB under the
   balance code plus half a step. The same holds at ff_hot_low with 0.69 LSB (balance at 26.69). The charge pump
   sets where the threshold lies. With its branch units set back from 8/4 um to 4/2 um, the search ends at 27 at
   ss_bcs (residual 0.23 LSB), while the balance code stays at 26.77. The 4/2 um units are back in the design
   since this run, because the 8/4 um ones started too slowly for the first trial (Design failures,
   Calibration); the crossings were not run again after that change. The trimmed imbalance is still 0.083 dB.

Peak gain at ss_bcs
   Both VGAs are within 0.02 dB of each other after trim (-0.13 dB for I, -0.16 dB for Q), so the figure is set
   by gain common to both. At ss_hot, which has the same transistors, supply and temperature with wcs passives,
   ``signoff sim signoff/shuvm.toml vga --corner ss_hot`` reads +0.37 dB, so the bcs passives cost 0.53 dB. Most
   of that is the 2.1 kohm rppd load across the tank, whose sheet resistance is 18 % lower with bcs than with
   wcs. With that one resistor lengthened by 286/234 in the ss_bcs deck, the full-scale gain reads +0.28 dB for I
   and +0.26 dB for Q, which recovers 0.42 dB. The run has no mismatch samples. At ss_hot the worst of six
   samples is 0.63 dB below nominal (-0.26 dB), which leaves about 1.2 dB to the limit if ss_bcs spreads alike.

CS headroom at ss_bcs
   The smallest Vds over saturation in the VGA core is 0.073 V at ss_bcs, against 0.125 V at ss_hot. It belongs
   to the CS devices. The steering bias sets the tail level with an rppd resistor, which is lower with bcs
   passives, so its reference falls from 0.362 to 0.303 V and the CS drain from 0.366 to 0.314 V while the CS
   Vdsat stays at 0.242 V. No row is set on this margin.

RMS gain error at ff_hot_low
   The RMS gain error is 0.518 dB against 0.8. It comes from the mid-quadrant states, which fall 1.70 dB below the
   axis states beyond what ideal vectors give. The deficit is 1.68 to 1.70 dB with ff transistors and 1.42 to
   1.45 dB with ss transistors, whatever the supply, temperature and passives, which points to the load that each
   output unit that is on puts on the summing node (44 units on for a diagonal state against 31 on the axes).

Quadrature error after trim
   The quadrature error after trim has no row. It reaches 1.30 degrees at ss_bcs, against 0.66 degrees at
   ff_hot_low with the same code (26), passives, supply and temperature, and 0.74 to 0.89 degrees at code 2. It
   is largest with slow transistors and most bank units switched in, which points to the resistance of the bank
   switches in series with the switched units. At code 27 (the charge pump check above) it is 1.39 degrees.

Changes from the schematic run
------------------------------

The previous crossing run was made on the schematic at commit cc0731e, with a 1.4 kohm load and a 0.96 nH tank
a half, a steering bias reference in each VGA, 4/2 um charge pump units, a vga bench that held the trim at code
16, and a top bench that also placed the states at r = 15. It too met every row. The RMS phase error fell from
2.12 to 3.41 degrees to 0.42 to 1.03 degrees, and the mid-quadrant error from 2.75 to 4.59 degrees to -0.06 to
0.63 degrees, because the tank is now tuned to the extracted summing node. The mean gain on the top bench is 0.37
to 0.69 dB lower, and the diagonal gain deficit rose from 1.35 to 1.58 dB to 1.42 to 1.70 dB, which lifts the RMS
gain error from 0.40 to 0.48 dB to 0.42 to 0.52 dB. Peak gain rose at ss_bcs from -0.59 to -0.16 dB and at
ff_hot_low from 0.79 to 1.38 dB, because the vga bench now measures at the found code, where I and Q are
balanced. With the trim held at 16, Q sat 1.3 dB below I at both corners. The search at ss_bcs ends at 26 instead of 27, which takes its residual from 0.14 to 0.77 LSB. The
untrimmed quadrature error is lower (0.06 to 0.53 degrees against 0.21 to 1.08). The supply current is 0.45 to
0.52 mA higher, mostly because the shared CS reference draws 800 uA against 200 uA, less the steering bias
reference that is no longer repeated. The run took 13.0 minutes against 7.5.

Not covered
-----------

The run has no mismatch samples, no compression bench and no planted faults, because the specification sets
input compression at typical and the crossings are judged on the nominal circuit. The model agreement row is left
out, because the Verilog-A model is not built yet. Rows that the specification sets at typical alone (the
function at typical, input compression and supply current) are not judged.
