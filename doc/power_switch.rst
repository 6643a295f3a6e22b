Power switch
============

The power switch feeds the VPGM rail of the row and SL drivers. At wafer test the rail comes
from the 4.6 V pad and the switch is open. After packaging the pad is open and the switch
connects the rail to VDD. The idea follows the power switching circuit of the source paper
(Design of eFuse OTP IP for Illumination Sensors Using Single Devices, section II, Fig. 4):
two series PMOS from VDD to VPGM whose wells sit on a node N3, and a cross-coupled PMOS pair
that keeps N3 at the higher of VDD and VPGM, so that no well junction is ever forward biased.
Around it the block adds what the plan asks for: a gate shifter with forcing, two interlocks
against a pad above VDD, a bleed of trapped charge and the VDD_OK detector.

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
between N3 and VSS. The well devices are 10 um, enough to follow a pad edge of 1 V/us. In the
fallback state both well devices see almost no voltage and N3 would float, so a third PMOS
gated by GATE ties N3 to VDD while the switch is on.

Gate shifter and forcing
------------------------

The shifter has no latch. A stack of eight 0.42/20 PMOS, gated by the VCORE-level enable
SWITCH_ON, pulls the gate input up to N3, and an NMOS gated by SWITCH_ON pulls it down, so the
switch is on only while SWITCH_ON is actively high. The pull-down has a second NMOS in series
gated by VCORE, because SWITCH_ON floats when VCORE is absent. Without VCORE the switch is
therefore open at any supply level, and no state exists that could wake up on. The pull-up sees
only VDD - VCORE while the switch is on, which costs about 25 nA at ff, 3.6 V and 85 C. It is
far too weak to follow a supply edge, so the gate input is coupled to N3 by 36 fF of PMOS
accumulation capacitance. The switch closes within 26 ns of PWSW_EN and opens within 4.5 us
of its fall (slow corner), so the pad must not be driven until 5 us after PWSW_EN falls.

SWITCH_ON is PWSW_EN and not VPGM_HI. The outputs VDD_OK and VPGM_HI are inverters on VCORE,
so they are low while VCORE is absent.

Interlock
---------

Two detectors raise VPGM_HI.

The fine interlock is an NMOS pair with common sources, one gate on VDD and one on VPGM, with a
PMOS mirror on VPGM. Since both sources share one node, their body effect cancels, which a
source follower of VDD could not offer (its threshold rose from 0.8 V to 1.5 V with VDD). The
VDD side has 14 times the W/L of the VPGM side and both run in strong inversion from a tail of
0.5 to 1.2 uA, so VPGM must exceed VDD by 0.37 to 0.65 V before the VPGM side takes the tail.
The pair's output falls only to the tail node, one gate voltage below VPGM, so a ratioed
inverter on VPGM with a long pull-down reads it. That inverter also leaves the output low when
VPGM is too low to run the pair. The fine interlock is on only while PWSW_EN is low or VPGM_HI
is high, because its tail would cost about 1 uA in standby. Once it trips it holds itself on
until VPGM falls back below its release point.

The coarse interlock is always on and draws no static current: a 200 um PMOS with VDD on its
gate and VPGM on its source against a pull-down of 0.1 to 0.2 uA (six 0.42/20 NMOS gated by
VCORE). It trips 0.2 to 0.4 V below the PMOS threshold. It covers a pad that is driven while
the switch is already on, where the fine interlock is off.

==========  ================  ================  ================
Corner      fine trip (V)     fine release (V)  coarse trip (V)
==========  ================  ================  ================
tt          0.54              0.48              0.67
slow        0.43              0.36              0.89
fast        0.65              0.59              0.43
sf          0.52              0.46              0.60
fs          0.40              0.34              0.75
==========  ================  ================  ================

The trips are VPGM - VDD with VDD at the corner's supply, from a slow pad ramp in a scratch deck
of the switch alone (not a sign-off bench). With VDD at 3.6 V the fine trip is 0.37 V at ss and
-40 C, well inside the 1.0 V that a 4.6 V pad leaves.

Bleed of trapped charge
-----------------------

A 0.42/8 NMOS from VPGM to VSS is on while VPGM_HI is high and PGM is low. It draws 1 to 3 uA,
so 20 pF left at 3.6 V by a power-down release the interlock within 18 us at every corner with
VDD back at 1.62 or 1.8 V, and the pad at 4.6 V sees under 5 uA from the bleed and the fine
interlock together.

VDD_OK
------

VDD reaches only gates. A 20 um PMOS from VCORE with VDD on its gate pulls a node up, and two
20/1 NMOS in series, one with VDD on its gate and one as a diode, pull it down. The PMOS turns
off as VDD approaches VCORE, and the stack of two thresholds then wins. VDD_OK rises at 0.93 to
1.36 V over the corners and over VCORE from 1.62 to 1.98 V, and within 4 us of a VDD step to
1.62 V at ss and -40 C. A higher trip needs a weaker stack, which at ss and -40 C settles in
hundreds of microseconds, so VDD_OK is a coarse guard behind the chip's power-good input. It
draws only leakage once VDD is up.

Keeping VDD free of detector current has a second purpose: the current of the VDD supply is
then the VPGM-to-VDD cross-conduction alone, and the switch bench reads it directly.

Static current
--------------

In the idle fallback state the only standing current is the gate pull-up, 0.025 uA at ff,
3.6 V and 85 C (switch bench, fast corner, figure switch_idle_ua), plus 1 nA from VCORE.

Results
-------

Switch bench (benches/switch.sp), run with signoff sim at each corner. The pad is driven at
4.6 V through 10 Ohm. The fallback figure is the larger of two orders: the pad applied while
the switch is on, and PWSW_EN raised while the pad is up.

======  ================  =================  ===============  ==============  ================
Corner  cross_program_ua  cross_fallback_ua  switch_idle_ua   VPGM_HI (V)     contention (mA)
======  ================  =================  ===============  ==============  ================
tt      8.4e-6            8.4e-6             3e-5             1.80            46
slow    1.6e-4            3.5e-4             2e-5             1.62            48
fast    1.8e-4            4.0e-4             0.025            1.98            25
sf      1.1e-5            1.1e-5             9e-4             1.62            39
fs      8.9e-6            8.9e-6             2e-5             1.62            49
======  ================  =================  ===============  ==============  ================

The contention column is the peak current into VDD while the interlock opens a switch that was
on when the pad rose. It lasts about 2 us.

Startup bench (benches/startup.sp, the whole macro), run with signoff sim at each corner in 230
to 290 s of CPU. It ramps VDD, VCORE and the pad (4.6 V through 10 Ohm) in all six orders with
every level shifter preset to its unsafe state, then powers up with the pad open and raises
PWSW_EN, then starts with 3.6 V left on 20 pF of VPGM and VDD rising to 1.62 V. The release time
counts from the start of that run, whose VDD ramp ends at 2.5 us.

======  ============  =================  ==================
Corner  link_peak_mv  fallback_error_mv  trapped_release_us
======  ============  =================  ==================
tt      0.22          0.45               11.0
slow    0.33          0.76               14.3
fast    0.11          0.006              9.1
sf      0.10          0.022              16.8
fs      130           0.28               17.2
======  ============  =================  ==================

At fs the link figure misses its limit of 50 mV in the order pad, VDD, VCORE. The power switch
stays open throughout. The preset shifters of the SL and row drivers hold SL at up to 2.35 V and
a WWL at up to 1.5 V until the vcore-absent detector of the VPGM domain takes over, which it does
only once the pad has reached about 2.3 V.

Crossings
---------

The switch bench was also run at ss, -40 C with VDD at 3.6 V, and at ff, 85 C with VDD at
1.62 V and VCORE at 1.98 V (signoff sim with --at vdd). At ff both figures stay under 0.001 uA.
At ss and -40 C with VDD at 3.6 V the program state and the reset order hold (0.0003 uA), but a
pad applied while the switch is on leaves it on, with 29 mA into VDD (see Limits).

Limits
------

A pad driven while the switch is on is opened only by the coarse interlock, which needs VPGM to
rise above VDD by its trip through the divider of switch and pad resistance. At ff and 85 C with
VDD at 3.6 V that holds up to about 40 Ohm of tester resistance. At ss, -40 C and 3.6 V (a
crossing outside sign-off) the coarse trip of 0.86 V is not reached through 10 Ohm and the
switch stays on. In both cases a tester reset, which lowers PWSW_EN, opens it. The datasheet
rule that VPGM is applied only while PWSW_EN is low stands. A grounded pad in the fallback
state is not covered, as the design review states.
