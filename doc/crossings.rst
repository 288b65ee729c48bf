Crossing corners
================

The sign-off corners pair slow transistors with low supply and wcs passives, and fast transistors with high
supply and bcs passives. The crossing run takes the combinations that the specification's ranges allow but those
corners leave out, and runs the top, iq, vga and supply benches once at each of them, outside CI. Every figure
below is from the schematic, because the VGA core is not drawn yet. No row is missed at any crossing.

Run
---

The run was made on 2026-12-23 on the tree at commit cc0731e, from the project's root, after ``make setup rtl``:

.. code-block:: sh

   signoff run -j 3 crossings/shuvm.toml

The configuration holds the specification's rows at their locked limits, the project's trim residual row, and the
top, iq, vga and supply benches with the sign-off configuration's cells and simulator options. It runs the nominal
circuit only. The run took 7.5 minutes of wall-clock time with three benches at a time.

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

======================================  ===========  ============  ==========  ======  ======  ==========
Row                                     Limit        ss_cold_high  ff_hot_low  ss_bcs  ff_wcs  Netlist
======================================  ===========  ============  ==========  ======  ======  ==========
function (states placed)                at least 32  32            32          32      32      schematic
RMS phase error (deg)                   at most 7    2.97          2.73        2.12    3.41    schematic
RMS gain error (dB)                     at most 0.8  0.401         0.479       0.423   0.471   schematic
VGA phase variation (deg)               at most 6    1.71          2.53        1.53    2.29    schematic
peak gain (dB)                          at least -2  3.39          0.79        -0.59   4.17    schematic
gain range (dB)                         at least 20  29.09         28.74       28.79   29.01   schematic
I/Q imbalance after trim (dB)           at most 0.5  0.073         0.071       0.015   0.063   schematic
quadrature error, untrimmed (deg)       at most 4    0.49          0.56        1.08    0.21    schematic
I/Q imbalance before trim (dB)          reported     1.90          1.25        1.27    1.91    schematic
trim residual, project row (LSB)        at most 1    0.47          0.66        0.14    0.41    schematic
supply current, calibration idle (mA)   recorded     9.73          9.50        8.33    10.89   schematic
======================================  ===========  ============  ==========  ======  ======  ==========

The specification sets the supply current limit at typical alone, so the crossing run records the current and
does not judge it.

Bench figures
-------------

All figures are as the benches print them, from the schematic.

Top bench
~~~~~~~~~

===============================  ============  ==========  ======  ======  =========
Figure                           ss_cold_high  ff_hot_low  ss_bcs  ff_wcs  Netlist
===============================  ============  ==========  ======  ======  =========
``trim_code``                    2             26          27      2       schematic
``states_placed``                32            32          32      32      schematic
``rms_phase_error_deg``          2.970         2.731       2.124   3.414   schematic
``rms_gain_error_db``            0.401         0.479       0.423   0.471   schematic
``mean_gain_db``                 3.141         0.649       -0.569  3.777   schematic
``iq_gain_ratio_db``             0.098         0.113       0.023   0.097   schematic
``midquadrant_phase_error_deg``  4.002         3.705       2.754   4.588   schematic
``diagonal_gain_deficit_db``     1.350         1.564       1.352   1.575   schematic
``states_placed_r15``            32            32          32      32      schematic
``rms_phase_error_r15_deg``      1.493         1.185       1.140   1.635   schematic
``rms_gain_error_r15_db``        0.327         0.369       0.355   0.354   schematic
===============================  ============  ==========  ======  ======  =========

IQ bench
~~~~~~~~

================================  ============  ==========  ======  ======  =========
Figure                            ss_cold_high  ff_hot_low  ss_bcs  ff_wcs  Netlist
================================  ============  ==========  ======  ======  =========
``trim_code``                     2             26          27      2       schematic
``balance_code``                  2.470         26.658      26.862  2.405   schematic
``trim_residual_lsb``             -0.470        -0.658      0.138   -0.405  schematic
``trim_residual_abs_lsb``         0.470         0.658       0.138   0.405   schematic
``imbalance_untrimmed_db``        1.899         1.251       1.266   1.911   schematic
``imbalance_trimmed_db``          0.073         0.071       0.015   0.063   schematic
``quadrature_error_deg``          0.485         0.564       1.079   0.209   schematic
``quadrature_error_trimmed_deg``  0.355         1.152       1.928   0.519   schematic
================================  ============  ==========  ======  ======  =========

VGA bench
~~~~~~~~~

=======================  ============  ==========  ======  ======  =========
Figure                   ss_cold_high  ff_hot_low  ss_bcs  ff_wcs  Netlist
=======================  ============  ==========  ======  ======  =========
``peak_gain_db``         3.393         0.795       -0.591  4.175   schematic
``gain_range_db``        29.09         28.74       28.79   29.01   schematic
``phase_variation_deg``  1.709         2.530       1.529   2.292   schematic
``feedthrough_db``       -69.81        -67.77      -67.78  -69.56  schematic
``code_gain_error_db``   0.733         1.084       1.036   0.814   schematic
``vds_margin_min_v``     0.195         0.114       0.070   0.250   schematic
=======================  ============  ==========  ======  ======  =========

Supply bench
~~~~~~~~~~~~

============================  ============  ==========  ======  ======  =========
Figure                        ss_cold_high  ff_hot_low  ss_bcs  ff_wcs  Netlist
============================  ============  ==========  ======  ======  =========
``idd_ma``                    9.730         9.498       8.332   10.890  schematic
``t_done`` (ns)               613.7         613.7       613.7   613.7   schematic
============================  ============  ==========  ======  ======  =========

Findings
--------

No row is missed, and the search finishes and places all 32 states at every crossing. The cases below are the
smallest margins of the run.

Trim code set by the passives
   The search ends at code 2 with wcs passives and at 26 or 27 with bcs passives, whatever the transistors,
   supply and temperature. With wcs passives the filter balances at 2.41 to 2.47, about two codes from the end of
   the bank.

Trim residual at ff_hot_low
   The search keeps code 26 where the filter balances at 26.66, so it ends one code below the nearest. The
   decision threshold of the calibration loop therefore lies below 27, at least 0.16 LSB under the balance code
   plus half a step. The trimmed imbalance is still 0.071 dB.

Peak gain at ss_bcs
   The vga bench holds the trim at code 16, while the filter balances near code 27 with bcs passives. The Q path
   is then 1.30 dB below the I path (-0.59 against +0.71 dB at full scale), and the worse VGA sets the figure.
   The I path is 0.56 dB above that of ss_hot (0.16 dB), so the bcs passives themselves cost no gain.

CS headroom at ss_bcs
   The smallest Vds over saturation in the VGA core is 0.070 V at ss_bcs, against 0.122 V at ss_hot with the
   same transistors, supply and temperature. It belongs to the CS devices. The steering bias sets the tail level
   with an rppd resistor, which is lower with bcs passives, so its reference falls from 0.362 to 0.303 V and the
   CS drain from 0.366 to 0.314 V while the CS Vdsat stays at 0.244 V.

Quadrature error after trim
   The quadrature error after trim has no row. It grows with the bank code and reaches 1.93 degrees at ss_bcs
   (code 27), against 0.36 and 0.52 degrees at code 2.

Not covered
-----------

The run has no mismatch samples, no compression bench and no planted faults, because the specification sets
input compression at typical and the crossings are judged on the nominal circuit. The model agreement row is left
out, because the Verilog-A model is not built yet. Rows that the specification sets at typical alone (the
function at typical, input compression and supply current) are not judged.

The run ends in ``SIGNOFF FAIL`` although every row is met. Because the file is named ``shuvm.toml``, signoff
applies to it the pending list of the sign-off configuration, whose rows on the model, the logic bench and the
flow have nothing to fail here and are reported as stale. Where the locked files are present, the lock check
also fails, because a configuration file of that name must include the locked limits file, which would add the
four sign-off corners.
