Trip under mismatch
===================

The trip bench was run for 30 mismatch samples, seeds 1 to 30, at the signed-off corners slow and
fast and at the crossed resistor corners of the trip rows, with the extracted column and the other
blocks' schematics. CI draws its own samples at tt only, and judges the model's 3-sigma trips at
slow and fast in their place. Sigma is the standard deviation of the samples, and the corner's own
run, without mismatch, is given beside them.

This page is written by tools/long_runs.py (``make mismatch``), which ran at commit bd3343a with
uncommitted changes to .ci/run, Makefile, benches/macro.py, benches/model.py, benches/trip.py,
circuits/efuse_column.spice, circuits/sense_amp.spice, doc/model.rst, layout/efuse_column.py,
model/efuse_model.py, rtl/efuse_sequencer.sv, signoff/efuse128.toml, tests/test_measure.py,
tests/test_model.py, tests/test_trip.py, tools/long_runs.py, and took 48 minutes. The tree changed
while the runs went on, so later runs may have seen other files.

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
slow           30 of 30  3.310       3.306  0.071 (2.16%)  3.092           3.520
fast           30 of 30  2.709       2.711  0.029 (1.06%)  2.625           2.797
fast_res_high  30 of 30  3.641       3.642  0.037 (1.03%)  3.530           3.754
slow_res_low   30 of 30  2.409       2.413  0.066 (2.74%)  2.214           2.612
=============  ========  ==========  =====  =============  ==============  ==============

PVR trip
--------

The row's window is 8 to 12 kOhm. Trips in kOhm.

=============  ========  ==========  ======  =============  ==============  ==============
Corner         Samples   Corner run  Mean    Sigma          Mean - 3 sigma  Mean + 3 sigma
=============  ========  ==========  ======  =============  ==============  ==============
slow           30 of 30  10.620      10.621  0.163 (1.54%)  10.131          11.111
fast           30 of 30  8.533       8.513   0.073 (0.85%)  8.295           8.732
fast_res_high  30 of 30  11.385      11.389  0.103 (0.90%)  11.081          11.697
slow_res_low   30 of 30  7.901       7.910   0.139 (1.75%)  7.494           8.326
=============  ========  ==========  ======  =============  ==============  ==============
