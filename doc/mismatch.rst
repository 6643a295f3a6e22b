Trip under mismatch
===================

The trip bench was run for 30 mismatch samples, seeds 1 to 30, at the signed-off corners slow and
fast and at the crossed resistor corners of the trip rows, with the extracted column and the other
blocks' schematics. CI draws its own samples at tt only, and judges the model's 3-sigma trips at
slow and fast in their place. Sigma is the standard deviation of the samples, and the corner's own
run, without mismatch, is given beside them.

This page is written by tools/long_runs.py (``make mismatch``), which ran at commit 7845196, and
took 16 minutes. The tree changed while the runs went on, so later runs may have seen other files.

=============  =======  =======  ===============  =========
Corner         Process  VDD (V)  Temperature (C)  Resistors
=============  =======  =======  ===============  =========
slow           ss       1.62     -40              high
fast           ff       3.6      85               low
fast_res_high  ff       3.6      85               high
slow_res_low   ss       1.62     -40              low
=============  =======  =======  ===============  =========

Read trip
---------

The row's window is 2 to 5 kOhm. Trips in kOhm.

=============  ========  ==========  =====  =============  ==============  ==============
Corner         Samples   Corner run  Mean   Sigma          Mean - 3 sigma  Mean + 3 sigma
=============  ========  ==========  =====  =============  ==============  ==============
slow           30 of 30  3.436       3.434  0.099 (2.89%)  3.136           3.732
fast           30 of 30  2.833       2.830  0.044 (1.56%)  2.698           2.963
fast_res_high  30 of 30  3.770       3.769  0.056 (1.49%)  3.600           3.938
slow_res_low   29 of 30  2.545       2.547  0.083 (3.26%)  2.298           2.796
=============  ========  ==========  =====  =============  ==============  ==============

PVR trip
--------

The row's window is 8 to 12 kOhm. Trips in kOhm.

=============  ========  ==========  ======  =============  ==============  ==============
Corner         Samples   Corner run  Mean    Sigma          Mean - 3 sigma  Mean + 3 sigma
=============  ========  ==========  ======  =============  ==============  ==============
slow           30 of 30  10.700      10.699  0.150 (1.40%)  10.249          11.150
fast           30 of 30  8.748       8.756   0.063 (0.72%)  8.567           8.944
fast_res_high  30 of 30  11.672      11.692  0.079 (0.68%)  11.455          11.930
slow_res_low   29 of 30  8.020       7.997   0.119 (1.48%)  7.641           8.353
=============  ========  ==========  ======  =============  ==============  ==============

Failed runs
-----------

* slow_res_low sample 19: trip bench failed: read: DOUT disagrees with the comparator at 2705 ohm
