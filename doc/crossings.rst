Crossing corners
================

The sign-off corners pair slow transistors with low supply and wcs passives, and fast transistors with high
supply and bcs passives. The crossing run takes the combinations that the specification's ranges allow but those
corners leave out, and runs the top, iq, vga and supply benches once at each of them, outside CI. The VGA core,
the filter, the quadrant switches and the replica are simulated from their extracted layouts with wiring
capacitance, and every other block from its schematic. Every bench ran at every crossing. Every row of the
specification is met at every crossing, and the project's trim residual row is missed at the two crossings with
bcs passives, as it is at ff_cold in the sign-off run.

Run
---

The run was made on 2026-12-24 on the working tree of commit 9e67499, whose only change was in the README, from
the project's root:

.. code-block:: sh

   make crossings

The target builds the environment, the object of the search and the layout of every drawn block, then runs
``signoff run -j 3 crossings/crossings.toml``. The configuration holds the specification's rows at their locked
limits, the project's trim residual row, and the top, iq, vga and supply benches with the sign-off configuration's
cells and simulator options. The run covers the nominal circuit only. Its rows took 736 s with three benches at a
time, and it ended in ``SIGNOFF FAIL`` with 8 of 9 row groups met: the trim residual reads 2.76 and 3.00 LSB at
ff_hot_low and ss_bcs against 1 LSB. The imbalance after trim stays within 0.29 dB there.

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

=====================================  ===========  ============  ==========  ======  ======
Row                                    Limit        ss_cold_high  ff_hot_low  ss_bcs  ff_wcs
=====================================  ===========  ============  ==========  ======  ======
function (states placed)               at least 32  32            32          32      32
RMS phase error (deg)                  at most 7    0.78          1.52        1.76    0.86
RMS gain error (dB)                    at most 0.8  0.142         0.231       0.226   0.178
VGA phase variation (deg)              at most 6    0.32          2.58        1.43    1.17
peak gain (dB)                         at least -2  2.63          0.62        -1.01   3.61
gain range (dB)                        at least 20  29.09         28.85       28.86   29.07
I/Q imbalance after trim (dB)          at most 0.5  0.206         0.271       0.288   0.212
quadrature error, untrimmed (deg)      at most 4    1.02          1.03        1.70    0.68
I/Q imbalance before trim (dB)         reported     1.81          1.10        1.11    1.82
trim residual, project row (LSB)       at most 1    0.96          2.76        3.00    0.98
supply current, calibration idle (mA)  recorded     10.71         10.49       9.22    11.98
=====================================  ===========  ============  ==========  ======  ======

The I/Q rows are read at the VGA gates in state 4, as in the datasheet's electrical characteristics.

The specification sets the supply current limit at typical alone, so the crossing run records the current and
does not judge it. The table that signoff writes marks each row as schematic, because the bias, the gate
drivers, the pump and the comparator have no layout.

The trim residual follows the passives, not the transistors: the replica's drawn wiring does not scale with the
MIM corner as the filter's does (Design failures, Replica tracking once drawn). Peak gain at ss_bcs keeps 0.99 dB
to its limit, the least of any crossing, where hot slow transistors give the VGAs their least transconductance.

Bench figures
-------------

All figures are as the benches print them. The top and iq benches run the search first and measure at the code it
finds. The vga bench sets the trim to the code nearest the balance, from ac runs of the bank. The iq bench
simulates the reset code and the codes within three of the found one.

Top bench
~~~~~~~~~

===============================  ============  ==========  ======  ======
Figure                           ss_cold_high  ff_hot_low  ss_bcs  ff_wcs
===============================  ============  ==========  ======  ======
``trim_code``                    5             24          24      5     
``states_placed``                32            32          32      32    
``rms_phase_error_deg``          0.779         1.520       1.763   0.864 
``rms_gain_error_db``            0.142         0.231       0.226   0.178 
``mean_gain_db``                 2.296         -0.019      -1.506  3.122 
``iq_gain_ratio_db``             -0.216        0.276       0.294   -0.221
``midquadrant_phase_error_deg``  0.003         -0.880      -0.873  -0.428
``diagonal_gain_deficit_db``     1.298         1.576       1.370   1.512 
===============================  ============  ==========  ======  ======

IQ bench
~~~~~~~~

================================  ============  ==========  ======  ======
Figure                            ss_cold_high  ff_hot_low  ss_bcs  ff_wcs
================================  ============  ==========  ======  ======
``trim_code``                     5             24          24      5     
``balance_code``                  4.036         26.76       27.00   4.018 
``trim_residual_lsb``             0.964         -2.758      -2.997  0.982 
``trim_range_margin_lsb``         4.036         4.242       4.003   4.018 
``imbalance_untrimmed_db``        1.815         1.096       1.113   1.820 
``imbalance_trimmed_db``          0.206         0.271       0.288   0.212 
``quadrature_error_deg``          1.017         1.026       1.701   0.676 
``quadrature_error_trimmed_deg``  0.418         1.409       2.192   0.165 
================================  ============  ==========  ======  ======

VGA bench
~~~~~~~~~

=======================  ============  ==========  ======  ======
Figure                   ss_cold_high  ff_hot_low  ss_bcs  ff_wcs
=======================  ============  ==========  ======  ======
``trim_code``            4             27          27      4     
``balance_code``         4.036         26.76       27.00   4.018 
``peak_gain_db``         2.631         0.617       -1.012  3.612 
``gain_range_db``        29.09         28.85       28.86   29.07 
``phase_variation_deg``  0.323         2.580       1.427   1.167 
``feedthrough_db``       -70.95        -68.85      -68.62  -70.94
``code_gain_error_db``   0.739         0.977       0.966   0.760 
``vds_margin_min_v``     0.198         0.115       0.073   0.252 
=======================  ============  ==========  ======  ======
