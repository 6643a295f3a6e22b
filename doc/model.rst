Read model
==========

The model (model/efuse_model.py) predicts the read trip of a column, its spread, and the rate
at which a read of all 128 bits returns a wrong bit. The command bench ``model``
(benches/model.py) simulates each part of the read path alone at its own corner, through the
header and netlist that sign-off gives it, and combines the parts' curves by the equations
below. The column enters the model only through its leg noise. The model's read trip is
compared with the transient trip of the column with its drive chain, searched as the trip bench
does.

Trip
----

The loads of both legs are copies, and the comparator draws no current before the strobe. The
reference leg settles where the load's current meets the reference cell's, and the comparator
turns where BL stands its input offset above REF. The trip is the link that puts BL there.

.. math::

   I_L(V_R) &= I_{ref}(V_R) \\
   V_B &= V_R + V_{os} \\
   I_B &= I_L(V_B) \\
   I_{cell}(V_B, V_{FN}) &= I_B \\
   I_{pd}(V_{SL}) &= I_B \\
   R_{trip} &= \frac{V_{FN} - V_{SL}}{I_B}

Each line is one function of the model, and each curve is a DC sweep of one part alone at the
run's corner.

=================  ==========================================  ==============================================
Term               Meaning                                     Source
=================  ==========================================  ==============================================
I_L(V)             load current into a leg at leg voltage V,   .dc of the sense amplifier alone (sense_amp),
                   bit-line and reference halves apart         both legs swept together, loads on in the
                                                               mode, comparator idle, at the run's VDD
I_ref(V)           current of the reference leg's parts,       .dc of both reference cells (efuse_refcell)
                   with FNR and SLR                            and the six dummy drains on a swept REF, the
                                                               mode's cell selected; the resistor lengths
                                                               are read from the column that sign-off gives
I_cell(V_B, V_FN)  current of the read device with its drain   .dc of the eight cells of a bit line
                   at V_B and its source at V_FN               (efuse_cell), row 0 read, BL and SL swept
I_pd(V_SL)         current of the SL pull-down                 .dc of the SL driver alone (sl_driver) in
                                                               read, VPGM on VDD, SL swept
V_os               comparator input offset with the strobe     transient of the sense amplifier alone, see
                   kickback, as V(BL) - V(REF) before the      below
                   strobe
=================  ==========================================  ==============================================

The same solution can be split into series parts, which the bench prints (read_reference_ohm
and the rest). With equal currents on both legs the trip is the reference resistor, plus the
select less the SL pull-down, plus the replica's drain-to-source drop less the read device's,
over the current. What the offset adds, because it moves BL along its load and so changes its
current, is the last term. The read device works as a source follower at the trip, so its drop
and not a resistance is used.

The offset comes from the sense amplifier alone, with its controls through the control shifters
from kit buffers and its strobe on the line of sixteen columns. Each leg stands on a Norton
equivalent of its path (a current source, the path's small-signal conductance and the
capacitance of its parts), all taken from the parts above at the trip with no offset. The bit
line's current is stepped by bisection until the comparator's decision 30 ns after the strobe
turns. The offset is the legs' difference before the strobe at the turn, and the kickback
(read_kick_bl_mv, read_kick_ref_mv) is the lowest point of each leg during the strobe below its
level before it. The legs carry the same capacitance, so the kickback is almost all common
mode. The wire capacitance of the drawn column is not in the parts.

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
              12 um2 of each input device), times the trip's move per volt of V_os
noise         integrated noise, times the trip's move per volt of V_os
============  =====================================================================================

The trip's move per volt of a gate comes from the parts: the reference cells' sweep is repeated
with the mode's select gate, and then its replica gate, 10 mV lower, which stands for a
threshold 10 mV higher, and the model's trip is solved again. The trip's move per volt of V_os
is the model's own, solved 1 mV either side. The pull-down and read device are taken to match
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
sense noise is an estimate. Two .noise runs are made in each mode, with the link at the model's
trip and the comparator's inputs at the model's leg voltage.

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
compared in resistance. The rate follows the part's life: every blown link was verified once at
wafer test, and is read in the field at the run's corner after ten years of drift.

* Wafer test is taken at 1.8 V and 27 C with the run's own process and resistor corner, since
  a wafer keeps its process from test to the field. The bench solves the PVR trip there from
  the same parts, simulated at those conditions (wafer_pvr_trip_kohm), with its mismatch sigma
  (wafer_pvr_mismatch_sigma_pct). Noise is left out of the screen.
* A blown link right after programming is lognormal. Only links that pass the verify count, each
  with the probability that its own PVR trip, normal about the wafer-test trip, lies below it.
* In the field the link is divided by a lognormal drift factor and read against the read trip of
  the run's corner, normal with the model's sigma (lognormal for the blown-link tail).
* The unblown link is the virgin link of the cell part at the run's corner, with the kit's
  res_generic_po mismatch for its 0.7 um by 3.8 um.

The drift is assumed, and so is the blown-link distribution. Links are taken not to change
between the verify and the end of wafer test, and the drift factor is taken to be the same at
every corner of use.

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
bits failing. The PVR rate (pvr_fail_log10) is taken at wafer test: blown links below the PVR
trip right after programming, which the verify catches and the program step repeats, and
unblown links above it.

Results
-------

``signoff sim`` of the bench at each corner, one corner a run, with the extracted column and
the other blocks' schematics, on the tree of commit 6a71064. The model bench of the clean-clone
CI run at commit 16e13dd printed the same figures. The transistor
trips are the transient trip of the column with its drive chain and, for reference only, the
column's static crossing, which the model does not use.

=================================  =======  =======  =======  =======  =======
Figure (model.)                    tt       slow     fast     sf       fs
=================================  =======  =======  =======  =======  =======
read_trip_kohm (model)             3.208    3.511    2.853    3.585    3.123
transistor_read_trip_kohm          3.136    3.436    2.833    3.182    3.009
transistor_read_static_trip_kohm   3.207    3.513    2.854    3.303    3.124
read_trip_error_pct                2.28     2.20     0.72     12.65    3.79
read_offset_mv                     0.13     -0.13    1.13     14.00    0.00
read_trip_3sigma_low_kohm          3.025    3.274    2.773    3.332    2.876
read_trip_3sigma_high_kohm         3.390    3.748    2.933    3.837    3.371
pvr_trip_kohm (model)              9.907    10.835   8.846    10.229   9.624
wafer_pvr_trip_kohm                9.907    11.145   8.550    9.906    9.901
wafer_pvr_mismatch_sigma_pct       1.17     1.16     1.19     1.09     1.25
read_fail_log10 (128 bits)         -7.88    -7.62    -8.37    -6.61    -8.14
pvr_fail_log10 (128 bits)          -1.85    -1.22    -2.73    -1.85    -1.85
CPU time of the run                59 s     53 s     66 s     74 s     64 s
=================================  =======  =======  =======  =======  =======

The parts alone give the column's static crossing to within 0.1% at every corner but sf, where
the model's trip is set by the comparator's offset. At tt, slow, fast and fs the comparator
alone has an offset within 1.2 mV in read, and the transient trip lies 0.7 to 3.7% below the
static crossing for reasons that the parts do not hold (the drawn column's wire capacitance
and the legs' settling before the strobe).

At sf the comparator alone does not turn once. With its legs on the stand-ins it reads one at
-7.2 mV and -1.8 mV, zero at 1.8 mV, 7.2 mV and 12 mV, and one from 16 mV up, so the bisection
lands on the turn at 14 mV. The column's transient reads turn once, near -5.8 mV. The model's
error of 12.65% at sf is this offset. With the same stand-in on both legs the comparator alone
turns near 0 to 1.3 mV and reads wrong again from 16 mV, and the column itself reads every link
from 3.3 to 12 kOhm right at sf, so the 14 mV belongs to the stand-ins and the bench's bracket,
not to the circuit (design notes, Comparator alone at sf turns twice). It stands on
signoff/pending.

Most of the CPU time is the transient search of the column (about 45 s). The parts take
about 8 s and the comparator alone about 3 s a mode. With the read reference entered with
the PVR length (the planted fault read_reference_pvr_length, applied to a copy with the column
drawn again), the model's read trip is 9.920 kOhm at tt and 10.549 kOhm at sf, outside the
window of 2 to 5 kOhm, against transient trips of 9.347 and 9.699 kOhm. The other corners
were not run with the fault. In CI the planted fault read_reference_pvr_length_model holds the model's
read trip to the row read_trip_model (2 to 5 kOhm at every corner), next to
read_reference_pvr_length, which holds the transistors' trip to read_trip.
