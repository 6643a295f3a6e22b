Read model
==========

The model (model/efuse_model.py) predicts the read trip of a column, its spread, and the rate
at which a read of all 128 bits returns a wrong bit. The command bench ``model``
(benches/model.py) takes every parameter from block simulations at its own corner through the
header and netlist that sign-off gives it, and compares the model's read trip with the
transient trip of the column with its drive chain, searched as the trip bench does.

Trip
----

Both legs carry the same current at the trip, because their loads are copies and the
comparator draws no current before the strobe. The link resistance at the trip is therefore

.. math::

   R_{trip} = R_{ref} + (R_{sel} - R_{pd}) + (R_{rep} - R_{rd}) + \frac{V_{os}}{dV/dR}

where each term is one function of the model.

=================  ==============================================  ==========================================
Term               Meaning                                         Source
=================  ==============================================  ==========================================
R_ref              reference resistor of the mode                  .op of the reference cell alone, its REF
                                                                   held at the column's leg voltage
R_sel, R_pd        select of the reference cell, SL pull-down      R_sel from the same .op, R_pd as V(SL)
                                                                   over the link current in the column's .dc
R_rep, R_rd        replica and read device, each as its            R_rep from the reference cell's .op,
                   gate-to-source drop over the current            R_rd from the column's .dc
dV/dR              change of V(BL) - V(REF) with the link          column .dc at the static crossing and
                                                                   1% either side
V_os               comparator input offset                         zero at a corner, its spread below
=================  ==============================================  ==========================================

The read device works as a source follower at the trip, so its drain-to-source resistance
depends on the current and is not a usable series part. Its gate-to-source drop is used
instead. The column parts come from the netlist that sign-off gives (the extracted column in
sign-off), and the reference cell from circuits/efuse_refcell.spice with the length that
circuits/efuse_column.spice gives each reference. The static crossing is found by the trip
bench's .dc deck.

Spread
------

At a corner the trip is spread by mismatch and noise. Each mismatch term is taken from the
kit's coefficients, which the bench reads from the models that the run's header includes
(threshold 8.2 mV um for nfet_g5v0d10v5, 0.0206 um for res_high_po and 0.12 um for
res_generic_po, each over the root of the device area).

============  =====================================================================================
Term          Spread of the trip
============  =====================================================================================
reference     resistor mismatch of the reference, 1 um by its length
select        root two times the select's threshold sigma, times the trip's move per volt of gate
read device   the same for the replica and the read device
load          the trip times the relative mismatch of the bit-line load against its copy
              (both resistors in read, the weak one in PVR)
offset        the input pair's offset (root two times the threshold coefficient over the root of the
              12 um2 of each input device), over dV/dR
noise         integrated noise over dV/dR
============  =====================================================================================

The trip's move per volt of a gate is simulated in the column: the select and replica gates of
the reference leg are lowered by 10 mV, which stands for a threshold 10 mV higher, and the
change of V(BL) - V(REF) is divided by dV/dR. The pull-down and read device are taken to match
their copies in the reference leg with the same sigma. The load PMOS are left out of the load
term.

The variance adds up to the trip's sigma. The corner is the run's own, and the worst case is
the worst of the five corner runs.

The bench also prints the trip less and plus three times the mismatch part of that sigma in
each mode (read_trip_3sigma_low_kohm, read_trip_3sigma_high_kohm, pvr_trip_3sigma_low_kohm and
pvr_trip_3sigma_high_kohm). Noise is left out of these figures because they stand for the trip
bench's mismatch samples, whose transient reads make no noise. At slow and fast they are
stretch rows of the sign-off, judged against the windows of the trip rows, in place of 30
mismatch samples at each of those corners, which run outside CI (Trip under mismatch).

Sense noise
-----------

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the
sense noise is an estimate. Two .noise runs are made at each mode's static crossing.

1. The column with the comparator idle, output V(BL) - V(REF), input the VDD source.
2. The comparator's input pair and tail with SAEN high (its sizes from circuits/sense_amp.spice),
   the drains on diode-connected loads of the latch PMOS size, referred to one input.

Both are integrated from 1 Hz to the strobe's bandwidth, taken as 1/(2 t_edge) with the 1 ns
edge of the benches' control signals (500 MHz), and added in power. The kit gives a fully-on
nfet_g5v0d10v5 negative thermal noise, and the select, SL pull-down and tail are such devices.
The bench therefore reads every device's contribution from ngspice's noise summary and fails
when a contribution is negative or when the contributions exceed the total. At the fast corner
the kit returns nan for the channel noise of some devices of the column, ten of them in the read
run, and ngspice leaves those devices out of its total. Each of them is counted with the largest
finite channel noise of the same run and its own other parts, so the estimate errs high. The
count is printed as read_noise_devices_bounded and pvr_noise_devices_bounded, and a nan in any
other part fails the run.

Failure rate
------------

A bit fails when an unblown link reads one or a blown link reads zero. Links and trips are
compared in resistance.

* The unblown link is the link of a lone virgin cell in the .dc at the run's corner, with the
  kit's res_generic_po mismatch for its 0.7 um by 3.8 um.
* A blown link right after programming is lognormal. In read, after ten years, it is divided by
  a lognormal drift factor, and only links above the PVR trip count, since the others fail the
  verify at wafer test.
* The trip is normal with the model's sigma (lognormal for the blown-link tail).

The blown-link distribution is an assumption. Design of eFuse OTP IP for Illumination Sensors
Using Single Devices (section II) gives the blown link as tens of kOhm or more, and the sense
amplifier there (section II, Fig. 7) is sized for the drift over ten years of retention, but no
distribution of either is given.

=============================  =======
Assumed parameter              Value
=============================  =======
blown link median              30 kOhm
blown link sigma of ln R       0.3
ten-year drift factor median   1.25
drift factor sigma of ln       0.19
=============================  =======

The drift puts a factor of three, which the read trip allows a link that passed PVR, at 4.6
sigma. Each bit is taken at its worse state, and the array rate is that of at least one of 128
bits failing. The PVR rate counts blown links below the PVR trip right after programming, which
the verify catches and the program step repeats.

Results
-------

``signoff sim`` of the bench at tt and at slow, one corner at a time, with the extracted column
and the other blocks' schematics, on the files of this page over commit 6feb938. The transistor
trip is the transient trip of the column with its drive chain.

===============================  ===========  ===========
Figure (model.)                  tt           slow
===============================  ===========  ===========
read_trip_kohm (model)           3.264        3.479
transistor_read_trip_kohm        3.168        3.470
read_trip_error_pct              3.05         0.27
read_trip_sigma_pct              1.82         2.23
read_noise_sigma_pct             0.19         0.24
pvr_trip_kohm (model)            9.895        10.663
pvr_trip_sigma_pct               1.15         1.42
unblown_link_ohm                 284          321
read_fail_log10 (128 bits)       -7.68        -7.42
pvr_fail_log10 (128 bits)        -1.85        -1.44
run time                         46 s         50 s
===============================  ===========  ===========

In the clean-clone CI run at commit 48f14dd (``signoff run signoff/efuse128.toml``) the bench
ran at all five corners: read_trip_error_pct was 3.05 (tt), 0.27 (slow), 0.20 (fast), 4.77 (sf)
and 3.55 (fs), against the specification's 15, and read_fail_log10 was -7.68, -7.42, -8.63,
-7.44 and -7.72. In the clean-clone CI run at commit 51beb7d, after the latch presets moved the
column's transient trips, read_trip_error_pct was 3.56 (tt), 1.28 (slow), 0.20 (fast), 6.34
(sf) and 5.11 (fs), and read_fail_log10 was the same to the last digit.

The largest mismatch terms of the read trip are the comparator offset (46 and 60 Ohm) and the
read device against its replica (28 and 40 Ohm). The read failure rate is set by the drifted
blown links in both runs, so it follows the assumption above and not the circuit. The trip
bench's 30 mismatch samples at tt gave a 3-sigma read trip of 2.99 to 3.38 kOhm (README), a
sigma near 2.0%, against the model's 1.82%.

The 3-sigma figures were run with ``signoff sim`` of the bench at slow and at fast, on commit
bd3343a with the files of this page. They are given below, trips in kOhm, with the sigmas of the
trip bench's 30 mismatch samples at the same corners (Trip under mismatch), which ran on a working
tree whose sense amplifier differed from that commit.

=====================================  ================  ================
Figure                                 slow              fast
=====================================  ================  ================
read trip, 3 sigma (model)             3.248 to 3.711    2.748 to 2.907
read mismatch sigma, model / samples   2.22% / 2.16%     0.94% / 1.06%
PVR trip, 3 sigma (model)              10.210 to 11.115  8.563 to 8.939
PVR mismatch sigma, model / samples    1.41% / 1.54%     0.72% / 0.85%
=====================================  ================  ================
