Power switch
============

The power switch feeds the VPGM rail of the row and SL drivers. At wafer test the rail comes
from the 4.6 V pad and the switch is open. After packaging the pad is open and the switch
connects the rail to VDD. The idea follows the power switching circuit of the source paper
(Design of eFuse OTP IP for Illumination Sensors Using Single Devices, section II, Fig. 4):
two series PMOS from VDD to VPGM whose wells sit on a node N3, and a cross-coupled PMOS pair
that keeps N3 at the higher of VDD and VPGM. Around it the block adds what the plan asks for: a
gate shifter with forcing, an interlock against a pad above VDD that also acts while the switch
is on, a bleed of trapped charge and the VDD_OK detector.

Ports
-----

==========  =========  =========  ================================================================
Port        Level      Direction  Function
==========  =========  =========  ================================================================
VDD         supply     in/out     1.62 to 3.6 V, the fallback source of VPGM
VPGM        supply     in/out     the switched rail and the pad (4.6 V at wafer test, else open)
PWSW_EN     VCORE      in         1 asks for VPGM = VDD
PGM         VCORE      in         program pulse; stops the bleed while high
VCORE       supply     in         1.62 to 1.98 V, the logic and output stages
VSS         supply     in         ground
VDD_OK      VCORE      out        VDD is high enough to read
VPGM_HI     VCORE      out        VPGM is above VDD, so the switch is held open
==========  =========  =========  ================================================================

Switch and wells
----------------

Both series devices are 400 um wide (16 fingers, L = 0.5 um), about 55 Ohm each at sf and
1.62 V. In read the row drivers draw the charge of a word line from the 20 pF of the VPGM net
and the switch restores it with a time constant of a few ns. Their common gate GATE swings
between N3 and VSS.

N3 is held by four devices:

* two 10 um PMOS cross-coupled between VDD and VPGM, which pass N3 to the higher rail once the
  rails differ by a PMOS threshold;
* two 4 um PMOS gated by GATE, which tie N3 to both rails while the switch is on. If the pad then
  pushes VPGM above VDD, N3 sits between them and the pad-side junctions see half the drop;
* a 40 um PMOS from VPGM, switched on by the interlock, which holds N3 at VPGM while a reversed
  pad opens the switch. The gate buffer charges the 1.2 pF of both switch gates out of N3, and
  without this device N3 fell 0.6 V below VPGM for a few ns.

Between VDD and VDD plus the interlock trip, with the switch open, no device ties N3. It then
sinks to where the junctions carry the leakage of the devices on N3, 170 to 690 mV below the
higher rail in the switch bench (figure well_float_mv, printed and not judged). Nothing on N3
draws a standing current, so this state carries leakage only.

Gate shifter and forcing
------------------------

The shifter has no latch. A stack of eight 0.42/20 PMOS, gated by the VCORE-level enable
SWITCH_ON, pulls the gate input up to N3, and an NMOS gated by SWITCH_ON pulls it down, so the
switch is on only while SWITCH_ON is actively high. The pull-down has a second NMOS in series
gated by VCORE, because SWITCH_ON floats when VCORE is absent. Without VCORE the switch is
therefore open at any supply level, and no state exists that could wake up on. The pull-up sees
only VDD - VCORE while the switch is on, which costs about 25 nA at ff, 3.6 V and 85 C. It is
far too weak to follow a supply edge, so the gate input is coupled to N3 by 36 fF of PMOS
accumulation capacitance.

The switch closes within 0.5 us of PWSW_EN (0.41 us at ss, -40 C and 1.62 V). The last gate
pull-down is a 0.42/4 um NMOS on purpose: closing onto an empty VPGM at 3.6 V in 10 ns left the
interlock's tail node behind and raised VPGM_HI for 0.2 us. Without a trip the switch opens within
4.5 us of the fall of PWSW_EN (slow corner), so the pad must not be driven until 5 us after
PWSW_EN falls. A trip opens it within tens of nanoseconds, as described below.

SWITCH_ON is PWSW_EN and not VPGM_HI. The outputs VDD_OK and VPGM_HI are inverters on VCORE,
so they are low while VCORE is absent.

Interlock
---------

One comparator raises VPGM_HI, always on while VCORE is present. It is an NMOS pair with common
sources, one gate on VDD and one on VPGM, so VDD reaches gates only and the body effect cancels.
The VDD side is four times wider and both run near weak inversion from a tail of 25 to 70 nA,
against a load of half the reference current mirrored on VPGM. VPGM must therefore exceed VDD
by about 0.1 V before the VPGM side pulls the output COUT down. A 4 um PMOS on VPGM reads COUT
against a weak pull-down into the node CHI, so nothing flows there until the comparator trips.

The low trip lets the interlock see a pad driven against the closed switch. The pad current then
flows through the switch into VDD, and VPGM rises above VDD by that current times the switch
resistance (26 Ohm at ss, -40 C and 3.6 V, 34 Ohm at ff and 85 C), 0.34 V or more through 50 Ohm
with VDD at 3.6 V. Once CHI rises:

* VPGM_HI rises within a few nanoseconds, SWITCH_ON falls and the bleed starts;
* an opener pulls the gate input to N3 at once, since the pull-up of the gate shifter needs
  microseconds;
* the 40 um well device ties N3 to VPGM.

CHI stays high for as long as the pad is driven, so VPGM_HI stays high and the sequencer keeps
PWSW_EN low. This comparator replaces the fine interlock of the first design, which was disarmed
while PWSW_EN was high. The coarse interlock remains as a 20 um PMOS with VDD on its gate that
pulls CHI up directly. It needs no bias, so it holds VPGM_HI high while VCORE arrives under a
driven pad, where the comparator takes up to 5 us to wake at fs and -40 C.

Two details keep the comparator quiet when VPGM is low. The load is short and wide (16/1 and 8/1
um), so that COUT follows a VPGM edge and the reader does not take the edge for a trip. And while
VPGM is more than a PMOS threshold below VDD, a small PMOS from VDD gated by VPGM holds the
reference node CREF at VSS. Supply ramps couple CREF above an empty VPGM, where its diode cannot
pull it down, and closing the switch lifted it further. The load then stayed off for 2 us at ss
and 1.62 V, and VPGM_HI rose after the switch had closed.

While VDD and VCORE ramp together, VPGM_HI can pulse for up to 1.5 us with VPGM near VSS. The
sequencer is in reset then, and the pulse only holds the switch open and starts the bleed.

The standing current of the interlock is its tail and reference, drawn from VPGM and so through
the switch from VDD in the fallback state.

Bleed of trapped charge
-----------------------

A 0.42/4 NMOS from VPGM to VSS is on while VPGM_HI is high and PGM is low. It draws 2 to 5 uA,
so 20 pF left at 3.6 V by a power-down come down to the interlock's release within 19 us at every
corner with VDD back at 1.62 or 1.8 V. With the switch open, a 4.6 V pad sees 3 to 7 uA from the
bleed and the interlock together.

VDD_OK
------

The VDD_OK detector (subcircuit vdd_ok_detector) compares two currents drawn from VDD. A sense
PMOS (1.5/6 um) has its source on VDD and its gate on TAP, a tap of an xhigh poly divider at
0.257 VDD, so it conducts once 0.743 VDD exceeds its threshold. Against it an NMOS mirror of two
0.42/4 um devices sinks the current of a 30 MOhm xhigh poly resistor from VDD into the mirror's
diode, 17 nA at the slow trip. SENSE goes to VDD above the trip and to VSS below it. The trip is
thus the PMOS threshold of the corner divided by 0.743, and the resistor current enters only
through the logarithm of the sense device's current. This follows the lowest VDD at which every
read of the macro decides, which is the PMOS threshold of the corner plus 0.14 to 0.25 V.

While VDD_OK is high, an NMOS shorts the lowest 84 um of the divider and TAP drops to 0.245 VDD,
which gives about 30 mV of hysteresis at tt with VDD held and 55 to 68 mV on the 13.3 mV/us
ramps of the switch bench, where the lag of SENSE adds to it. VCORE reaches only the reader, the output inverter and the hysteresis switch, so
the trip moves by under 5 mV between VCORE 1.62 and 1.98 V.

Nothing in the detector is self-biased. Both resistors are slow RC lines, though: 30 and 40 MOhm
of 0.35 um poly with 0.1 fF/um2 to the substrate settle in microseconds, and a bias that lags VDD
leaves the sink off while the sense device already conducts. Two choices keep VDD_OK low while
they settle. The top seven bars of the divider lie over an n-well tied to VDD, so on a rising VDD
TAP leads its final value and the sense device stays off until BIAS is up. The bias resistor lies
over the substrate, so after a drop of VDD BIAS holds the sink at its old current while SENSE
falls. The reader's PMOS is of minimum size because, with VCORE up first, nothing discharges SENSE
until BIAS is up, and a larger gate coupled 0.75 V onto SENSE as VCORE came up. The divider's
length is a compromise between the two dangers: at 10.9 mm TAP stayed above its level for about
7 us after the macro's 1 us VDD ramp at slow, where VDD ends only 60 mV above the trip, and
VDD_OK rose, fell when BIAS came up and rose again 7.4 us later; at 2.7 mm it no longer led VDD
long enough, and VDD_OK rose at fast with VDD held at 1.0 V.

The reader and the output inverter are on VCORE. While VCORE comes up with VDD absent, RDB rides
on VCORE through 4 um2 of PMOS gate, the output PMOS is 1 um long, and 25 um2 of NMOS gate hold
the pin low.

The detector draws about 330 nA from VDD at 3.6 V and 85 C (ff): the standby bench gives 0.686 uA
for the macro with it and 0.357 uA with the detector that it replaced.
In ngspice the xhigh poly resistor has no temperature coefficient. Scratch runs with the bias
resistor scaled by the kit's coefficient (1.10 at -40 C, 0.915 at 85 C) move the trip by 6 to
8 mV.

The table gives the rise and fall from the switch bench (`signoff sim`, one corner at a time, on
commit 512522a), against the lowest VDD at which every read of the pattern decides, and, from
scratch runs of the detector alone at the same commit with a kit buffer on its pin, the delay
from a step of VDD from the corner's level to 1.0 V in 10 ns,
the highest VDD_OK while VDD stays at 1.0 V for 8 us after VCORE is up (the bump that VCORE's
own rise leaves on the pin), and the time at which VDD_OK rises counted from the end of the
macro's VDD ramp, 0.3 to 1.3 us with VCORE up at 0.1 us (negative where it rises during the
ramp). In these start runs VDD_OK rose once and stayed high to 30 us at every corner.

======  ========  ========  ==============  ==========  ============  ============
Corner  Rise (V)  Fall (V)  Lowest          Step to     Stall at      Start (us)
                            deciding (V)    1 V (ns)    1 V (mV)
======  ========  ========  ==============  ==========  ============  ============
tt      1.351     1.291     1.06            105         28            -0.12
slow    1.554     1.486     1.26            223         36            0.39
fast    1.173     1.117     0.98            1440        15            -0.58
sf      1.346     1.287     1.10            142         18            -0.07
fs      1.379     1.314     1.20            146         38            0.02
======  ========  ========  ==============  ==========  ============  ============

Over the 30 mismatch samples at tt (seeds 1 to 30) of the clean-clone CI run at commit 16e13dd
the rise has a mean of 1.350 V and a sigma of 16 mV (1.398 V at plus three sigma), and the fall
a mean of 1.289 V and a sigma of 18 mV (1.234 V at minus three sigma).

Static current
--------------

In the idle fallback state the standing current is the tail and reference of the interlock and
the gate pull-up, together 0.164 uA at ff, 3.6 V and 85 C (switch bench, figure
switch_idle_ua), plus 1 nA from VCORE and the VDD_OK detector's 275 nA from VDD.

Switch bench
------------

The switch bench (benches/switch.sp) holds the power switch alone, with 20 pF and 1 MOhm on
VPGM and kit buffers on VCORE at its inputs and outputs. It runs six transients: four
threshold runs, then two pad runs. A copy of the VDD_OK detector on a VDD source of its own
follows the same VDD, and the pad runs subtract its current from the VDD current, so that the
current figures below are the switch's own.

In two pad runs a tester behind 10 Ohm and then behind 50 Ohm is connected at 19 us at the level
of the open pad, and ramps to 4.6 V between 20 and 22 us while the switch is on. PWSW_EN falls at
80 us (program state) and rises again at 120 us with the pad still driven (a tester reset).
Every figure is the worse of the two runs.

==========================  ====================================================================
Figure                      Definition
==========================  ====================================================================
reverse_contention_us       from the start of the pad edge to the last time that more than 1 uA
                            flows from VPGM into VDD, window 19 to 78 us (58 us if the switch
                            never opens)
reverse_peak_ma             peak current into VDD in that window
reverse_flag_fraction       lowest VPGM_HI over VCORE in the fallback and reset windows
well_forward_mv             largest excess of the higher of VDD and VPGM over N3, whole run
cross_fallback_ua           average current into VDD, 70 to 78 us and 150 to 158 us, the larger
cross_program_ua            average current into VDD, 110 to 118 us
switch_idle_ua              VDD current with the pad open, 15 to 19 us, less the 1 MOhm load
==========================  ====================================================================

After a trip the tail node of the interlock takes some 40 us to settle, and the gate of its VDD
side carries that as a displacement current of up to 1 nA out of VDD. The fallback window
therefore starts 48 us after the pad edge.

The interlock run ramps the pad through 10 Ohm from VDD - 0.3 V to VDD + 0.7 V at 10 mV/us with the
switch off, and back at 20 mV/us. interlock_trip_v and interlock_release_v are VPGM - VDD where
VPGM_HI crosses half of VCORE. The VDD_OK run ramps VDD from 0 to 2 V at 13.3 mV/us with the pad open,
and vdd_ok_rise_v is VDD where VDD_OK crosses half of VCORE. The same ramp from 2 V down to 0 V
gives vdd_ok_fall_v where VDD_OK falls through half of VCORE. The power-up run brings VCORE up in 100 ns
with VDD at 0 V, and vdd_ok_power_up_mv is the highest VDD_OK over 3 us (the project's row
vdd_ok_power_up, at most 100 mV). A mismatch sample, where the kit's mismatch switch is on,
stops after these four, since the mismatch rows are the interlock trip and
the VDD_OK rise and fall.

Results
-------

Figures from the clean-clone CI run at commit 6feb938 (`signoff run signoff/efuse128.toml`, every
corner, VDD at 1.62 and 3.6 V for the rows that ask for it, 30 mismatch samples at tt, seeds 1 to
30). Where a row runs at both VDD values the worse is given.

======  ==========  ===========  ===========  ========  ==========  ============  ==========  ===========  ==========
Corner  cross       cross        reverse      reverse   well        interlock     vdd_ok      switch       vdd_ok
        program_ua  fallback_ua  contention   peak_ma   forward_mv  trip_v        rise_v      idle_ua      power_up
                                 _us                                                                       _mv
======  ==========  ===========  ===========  ========  ==========  ============  ==========  ===========  ==========
tt      1.5e-4      2.5e-4       0.98         7.5       220         0.090, 0.105  1.20        0.098        48
slow    9.9e-5      1.4e-4       1.13         9.7       207         0.084, 0.097  1.48        0.061        54
fast    1.4e-4      2.4e-4       0.90         6.4       245         0.096, 0.117  1.34        0.164        39
sf      1.6e-4      2.8e-4       1.07         7.5       243         0.098, 0.112  0.95        0.072        38
fs      1.2e-4      2.0e-4       1.12         9.7       223         0.087, 0.096  1.55        0.061        53
======  ==========  ===========  ===========  ========  ==========  ============  ==========  ===========  ==========

The two trip values are at 3.6 V and at 1.62 V. The longest contention is always with 50 Ohm and
VDD at 3.6 V, where the pad rises only 1 V over its 2 us edge; with VDD at 1.62 V it is 0.35 to
0.43 us. VPGM_HI stayed at VCORE (reverse_flag_fraction 1) in every run. In the 30 mismatch
samples at tt (seeds 1 to 30) the interlock trip has a mean of 0.100 V and a sigma of 9.3 mV
(0.072 to 0.128 V at three sigma), and VDD_OK rises at 1.302 to 1.398 V at three sigma.

The bench was checked against broken copies of the block (scratch runs of `signoff sim` on a
copy of the circuits, slow corner). The first design, whose fine interlock
was disarmed while the switch was on, gives a contention of 58 us (the switch never opens) with
VDD at 3.6 V and 2.9 us at 1.62 V, VPGM_HI low and 1080 mV of forward bias on N3. Swapping the
gates of the comparator pair leaves the trip run without a crossing, and the run fails. Removing
the opener alone lengthens the contention to 1.6 us, still under the limit, because with the pad
pushing N3 up the gate pull-up opens the switch in about a microsecond.

Startup bench
-------------

The startup bench (benches/startup.sp, the whole macro) ramps VDD, VCORE and the pad (4.6 V
through 10 Ohm) in all six orders with every level shifter preset to its unsafe state, then
powers up with the pad open and raises PWSW_EN, then starts with 3.6 V left on 20 pF of VPGM
and VDD rising to 1.62 V. The release time counts from the start of that run, whose VDD ramp ends
at 2.5 us. Figures from `signoff sim signoff/efuse128.toml startup` at commit c43ced5, with the
schematic column and the default solver; the sign-off runs since use KLU, and the figures of the
latest run are in the README.

======  ============  =================  ==================
Corner  link_peak_mv  fallback_error_mv  trapped_release_us
======  ============  =================  ==================
tt      0.15          1.05               12.1
slow    0.22          0.26               18.3
fast    0.11          0.03               8.9
sf      0.12          0.09               15.1
fs      0.20          0.74               18.4
======  ============  =================  ==================

At fs the link figure was 130 mV with the first detector (order pad, VDD, VCORE): the preset
shifters of the SL and row drivers held SL at up to 2.5 V and a word line at up to 1.65 V until the
VCORE-absent detector of the VPGM domain took over at a pad voltage of about 1.7 V. With SENSE
coupled to VHI (program path reference, VCORE-absent detector) it takes over at 1.1 V, and WWL
stays under 0.1 V. The trapped charge now bleeds down to the lower release point of the new
interlock, so the bleed device was made twice as strong.

Crossings
---------

``make crossings`` runs the switch and startup benches, with the other blocks' shortest benches,
at six crossings of process, supply, temperature and resistor corner; its figures are in the
crossings page (doc/crossings.rst), made at commit bd984bb. Every switch and startup row was met
there. The longest contention was 1.13 us (ss, -40 C, VDD 3.6 V), the largest well bias 271 mV
(ff with resistors and capacitors high, 85 C, VDD 3.6 V), the interlock tripped at 0.065 to
0.117 V above VDD, VDD_OK rose at 1.08 to 1.48 V and stayed under 55 mV while VCORE came up
alone, and the link peak at power-up stayed under 0.31 mV.

Limits
------

The interlock trip is VPGM - VDD, so a pad that drives VPGM less than about 0.1 V above VDD
through the closed switch is not seen. With VDD at 3.6 V that takes more than about 250 Ohm of
tester resistance at ss and -40 C, where the switch is strongest, and the current into VDD is then
under 4 mA. The datasheet rule that VPGM is applied only while PWSW_EN is low stands. A grounded
pad in the fallback state is not covered, as the design review states.
