Design notes
============

Read device and load
--------------------

The sense amplifier compares the current of the addressed cell with that of a reference cell of
the same column. Both legs are precharged to VSS and pulled up by identical loads, so the trip
is the point where the link plus its source-line pull-down equals the reference resistor plus
its select switch. The read NMOS MR then works as a source follower near the trip, and its
threshold offset moves the leg current by the ratio of that offset to V(FN).

MR is 8 um by 2 um (W/L of 4, 16 um2). FN sits near 0.3 V at the read trip at slow, so the
3-sigma offset of MR against its replica (about 9 mV from the kit's matching figure of
8.2 mV um) moves the trip by about 3%. A wider MR would draw more current from an unblown link
at fast, where the leg current is limited mainly by the load.

Each leg has a weak load of 40 squares of res_high_po (about 13.3 kOhm) and a strong load of
30 squares (about 10 kOhm), each behind its own PMOS switch. Program-verify-read uses the weak
load alone, read uses both in parallel (about 5.7 kOhm). These values place the leg voltage at
the trip at 0.72 VDD (read) and 0.66 VDD (PVR) at tt, and at 0.52 VDD and 0.49 VDD at fast,
where MR has more overdrive, inside the comparator's common-mode range of 0.45 to 0.8 VDD.
A stronger load raised the slow leg above 0.8 VDD, a weaker one dropped the fast leg below
0.45 VDD. The figures come from a .dc sweep of the link of row 0 in a hand-written column
deck at each corner, outside sign-off, before the trip bench existed.

The reference resistors are 1 um wide res_high_po of 29.3 squares (9.9 kOhm) and 8.7 squares
(3.2 kOhm). The link is 0.7 um by 3.8 um of res_generic_po, about 284 Ohm at tt, so the read
trip is about eleven times the unblown link.

Design failures
---------------

Sense amplifier
~~~~~~~~~~~~~~~

Comparator offset from the reference wiring
    With two reference cells on REF and eight cells on BL, the comparator decided one with BL
    up to 9 mV below REF at fast. The kickback of the input pair settles through the leg's
    capacitance, and BL carried eight drains and the large program-device junction on FN while
    REF carried two drains. Six dummy drains of the MR size were added to REF, and each
    reference cell got a replica of the program device, held off, on its internal node. The
    bias then fell below the 2% steps of the trip search at tt, slow and fast.

Latch state biased the comparator
    The first output latch was a NAND latch fed directly by the comparator outputs. The input
    capacitance of a NAND input depends on the state held, so the output that had to fall
    against the held state was the more heavily loaded one, and the comparator kept the old
    value with BL 4 mV past REF (2% of the read trip at tt). The trip bench found it because
    it presets the latch against the expected result. Both comparator outputs now drive equal
    inverters, and the set-reset latch is built of NOR gates behind them.

Program path
~~~~~~~~~~~~

The final sizes are given in the program path reference, section Level shifter onwards.

WWL edge
    With a 12 um WWL pull-up the word line rose in 3 ns, and the unselected cell on the same row
    saw 27 mV through the gate-drain capacitance of its MP at tt. The WWL driver was cut to 4 um
    and 2 um, and the peak fell to the static 15 mV.

Series resistance
    With the planned 240 um pull-up the program path measured 72 Ohm at ss and 85 C, because MP
    is 36 Ohm and not 25 Ohm at that point. The pull-up was widened to 300 um (66 Ohm).

Pad ramp with VCORE absent
    The low side of the shifter latch floated with both input pull-downs off, the output buffers
    on node A coupled it up with VHI, and the detector released SENSE late because the long
    pull-up stack trails the ramp. At fs and -40 C, with a 1 us ramp, WWL, RWL and SL reached
    about 2 V and the addressed link saw 0.6 V. The outputs were moved to node B, keepers were
    added, B's pull-down was put behind a switch that FORCE opens, and the first inverter of the
    detector was skewed. Tying the stack bodies to their own sources was tried first and made
    SENSE slower, because of the well capacitance, so it was dropped.

Shoot-through at the end of the pulse
    The SL pull-down came on about 45 ns before the pull-up was off. The GP sense inverter now
    gates the rise of GN. That made the SL fall 4.8 ns at -40 C, so the GN pull-up became two
    0.42/20 um devices in series (7.1 ns or more).

SL pull-down at 85 C
    At 11 um it was about 400 Ohm at ss and -40 C but about 580 Ohm at ss and 85 C, so it was
    widened to 14 um.

