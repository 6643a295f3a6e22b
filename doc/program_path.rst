Program path
============

The program path takes the row and column addresses, DIN, RD and PGM from the
core rail and drives the word lines and source lines of the array from VPGM.
Every block is built from the 5 V devices only. Decoding runs on VCORE, and
each signal crosses to VPGM through a level shifter that the VCORE-absent
detector of the VPGM domain can force low. The same shifter and detector also
serve the VDD domain in the control shifters.

Ports
-----

=================  ==================================================  ===================================
Block              Ports, in order                                     Supplies
=================  ==================================================  ===================================
level_shifter      IN OUT OUTB FORCE VCORE VHI VSS                     IN on VCORE, the rest on VHI
vcore_detector     VCORE VHI VSS ABSENT                                ABSENT on VHI
row_driver         RA0 RA1 RA2 RD PGM FORCE RWL WWL VCORE VPGM VSS      decode on VCORE, drivers on VPGM
sl_driver          CA0 CA1 CA2 CA3 DIN PGM FORCE SL VCORE VPGM VSS      decode on VCORE, drivers on VPGM
=================  ==================================================  ===================================

None of the port lists differs from the interface table of the macro.

Level shifter
-------------

The shifter is a cross-coupled pair of 1/1 um PMOS loads over 4 um and 6 um
NMOS pull-downs, with its own input inverter on VCORE. The loads are long
and the pull-downs wide, so an input at 1.62 V still wins against a load
with 4.6 V of gate drive at ss and -40 C. Both outputs are buffered from
node B (high means OUT low).

FORCE acts on both sides of the latch. It cuts the pull-up of node A with a
series PMOS and discharges A, and through an inverter on VHI it opens a
switch in series with the IN pull-down of B. B therefore goes high, and
stays high whatever IN does, without any fight current. Two weak NMOS keepers
(0.42/2 um) hold the low side of the latch while VCORE is absent, when both
input pull-downs are off.

Outside sign-off, short decks drove the shifter from a 1 kOhm source with
0.5 ns edges into the RWL driver gate of the row driver plus 1 pF. Delays are
from IN at half VCORE to the output at half VHI. Static currents are the
average supply current 170 ns after the last edge.

===========  =====  ======  ====  =========  ==========  ==========  ==========  =========================
Corner       Temp   VCORE   VHI   OUT rise   OUT fall    OUTB rise   OUTB fall   Static IVHI (OUT high/low)
===========  =====  ======  ====  =========  ==========  ==========  ==========  =========================
ss           -40    1.62    1.62  1.26 ns    5.37 ns     6.33 ns     1.50 ns     0.016 / 0.015 nA
ss           -40    1.62    4.6   0.60 ns    1.48 ns     1.61 ns     0.70 ns     0.054 / 0.050 nA
ff           85     1.62    1.62  0.92 ns    3.55 ns     4.11 ns     1.12 ns     1.22 / 1.02 nA
ff           85     1.98    1.62  0.86 ns    3.48 ns     4.04 ns     1.05 ns     1.22 / 1.02 nA
ff           85     1.98    3.6   0.45 ns    1.28 ns     1.45 ns     0.57 ns     2.49 / 2.09 nA
===========  =====  ======  ====  =========  ==========  ==========  ==========  =========================

The VCORE current is under 0.2 nA in every case. FORCE was also checked with
the latch set to OUT high and IN held high, at ss, sf, fs, ff and tt, -40 to
85 C, with VHI at 1.62, 3.6 and 4.6 V. OUT fell within 7.1 ns of FORCE in
every case, stayed low after VCORE was removed, and stayed low after FORCE was
released with VCORE still absent.

VCORE-absent detector
---------------------

SENSE is pulled up by four 0.42/20 um PMOS in series whose gates are on VCORE,
and pulled down by a 0.42/1 um NMOS gated by VCORE. With VCORE present the
pull-up sees only VHI minus VCORE, so at ff, 85 C, VHI 3.6 V and VCORE 1.98 V
it draws 50 nA. With VCORE gone it sees all of VHI and lifts SENSE in well
under a microsecond. The first inverter is skewed (0.42/4 um PMOS, 2 um NMOS)
to trip near an NMOS threshold, because during a fast VHI ramp SENSE trails at
about half of VHI. The second inverter drives the FORCE inputs.

The decks of the shifter check ramped VHI from 0 in 2 us with VCORE at 0, then
raised VCORE, then removed it. ABSENT carried a 300 fF load.

======  =====  ======  ====  =======================  ===============  ==================  ============================
Corner  Temp   VCORE   VHI   ABSENT at 90 % of VHI    VCORE up to low  VCORE down to high  IVHI, VCORE present / absent
======  =====  ======  ====  =======================  ===============  ==================  ============================
ss      -40    1.62    1.62  2.18 us                  68 ns            625 ns              0.0 / 0.0 nA
ss      -40    1.62    4.6   1.80 us (with VHI)       65 ns            13 ns               325 / 0.01 nA
ff      85     1.62    1.62  1.80 us (with VHI)       30 ns            542 ns              0.1 / 0.19 nA
ff      85     1.98    3.6   1.80 us (with VHI)       15 ns            116 ns              49.6 / 0.37 nA
ff      85     1.62    3.6   1.80 us (with VHI)       35 ns            86 ns               96.7 / 0.37 nA
ff      85     1.62    4.6   1.80 us (with VHI)       45 ns            43 ns               307 / 0.50 nA
======  =====  ======  ====  =======================  ===============  ==================  ============================

The fast corner of the specification (ff, 85 C, VDD 3.6 V, VCORE 1.98 V) gives
50 nA for each detector. The crossing with VCORE at 1.62 V gives 97 nA. During
programming, with VPGM at 4.6 V, the VPGM-domain detector draws up to 0.4 uA,
which is outside the standby budget. At sf and 85 C with VHI ramping to 1.62 V,
ABSENT dips low for about 0.2 us after it first rises. The shifters are
already forced by then and keep their state, so the dip is harmless.

Row driver
----------

A NAND3 on VCORE decodes RA0 to RA2. NAND2 and inverter pairs gate the result
with RD and with PGM, and two level shifters carry both to VPGM. RWL and WWL
are driven by single inverters on VPGM from the shifters' OUTB, so FORCE drives
both word lines low.

========================  ==================  ==============================================================
Device                    Size (um)           Reason
========================  ==================  ==============================================================
decode NMOS (series)      3 / 0.5             three in series at 1.62 V on VCORE
RWL driver PMOS, NMOS     40 / 0.5, 12 / 0.5  about 1 pF of read gates and wire, 2 ns edge at VPGM 1.62 V, slow
WWL driver PMOS, NMOS     4 / 0.5, 2 / 0.5    weak on purpose: 2.5 pF of program gates gives a 7 to 10 ns edge
========================  ==================  ==============================================================

With VPGM at 1.62 V (read), RD to RWL at the far end of an estimated 30 Ohm,
50 fF wire with sixteen read gates took 3.65 ns at ss and -40 C and 3.58 ns at
ss and 85 C. Idle current of one row driver and one SL driver together was
under 5 nA from VPGM and 3.5 nA from VCORE (including the input buffers) at
every corner checked, ff at 85 C and VPGM 3.6 V included.

SL driver
---------

Two NAND3 and a NOR2 on VCORE decode CA0 to CA3, DIN and PGM into WRITE, which
one level shifter carries to VPGM. The SL pull-up PMOS and the SL pull-down
NMOS have separate gates.

* GP, the pull-up gate, is driven by two starved devices, so it walks across
  its Miller plateau on either edge and SL moves slowly.
* GN, the pull-down gate, falls through a 2 um NMOS, so the pull-down is off
  before GP gets low. It rises through two 0.42/20 um PMOS in series, and only
  once a skewed inverter on GP says that GP is within about a threshold of
  VPGM, so the pull-down never fights the pull-up.

========================  ==================  ===============================================================
Device                    Size (um)           Reason
========================  ==================  ===============================================================
SL pull-up PMOS           300 / 0.5, nf 30    about 23 Ohm at ss and 85 C, so the program path stays under 70 Ohm
SL pull-down NMOS         14 / 0.5, nf 2      about 320 Ohm at ss, -40 C and 1.62 V, 0.15 V at 0.45 mA
GP pull-up, pull-down     0.42/2, 0.42/4      SL edges of 7 ns or more at every corner
GN pull-up                two 0.42/20         SL fall of 7 ns or more once WWL has released the cell
========================  ==================  ===============================================================

The pull-down measured 323 Ohm at ss, -40 C and 1.62 V, 381 Ohm at sf and
85 C, and 495 Ohm at the ss and 85 C crossing (0.22 V at 0.45 mA). The
reference cell must copy this device (14 um, nf 2) to keep the legs equal.

Program NMOS
------------

MP stays at 70 um in ten fingers. In the program path at ss and 85 C, with WWL
at 4.55 V and 0.47 V across it, it measures 36 Ohm rather than the 25 Ohm of
the plan. The SL pull-up was widened from the planned 240 um to 300 um to make
up for it, which keeps the cell unchanged.

Program bench
-------------

The program bench (benches/program.py) contains one addressed and one
unaddressed row driver, the addressed and an unaddressed SL driver, the
VPGM-domain detector, and sixteen cells: eight on each source line, rows 0 and
1 on their word lines and rows 2 to 7 with their word lines at VSS. In the
addressed cell the blown-link step puts a resistor in place of the link, at
0.779, 1 and 1.221 of the product link's resistance at the run's corner and
temperature (the 3-sigma mismatch range), and the res corner of the run brings
the corner spread. The inputs come from
sky130_fd_sc_hd__buf_2 cells on VCORE and the pulse lasts 1 us. The
estimates marked in the deck are listed below.

=====================================  ================================
Estimate                               Value
=====================================  ================================
probe and pad                          2 Ohm
VPGM bus to the drivers                1.5 Ohm, 10 pF on VPGM
SL wire, driver to row 0               4 Ohm, 40 fF
word-line wire                         30 Ohm, 50 fF, plus 14 columns of gates
VSS of the program devices             1.5 Ohm, not shared with the SL pull-downs
bit lines                              500 Ohm to VSS, 100 fF
FORCE load of the other shifters       200 fF
=====================================  ================================

A second run gives two pulses back to back through the whole macro (efuse128 with
its sixteen extracted columns) and the sequencer RTL, co-simulated in Icarus, as
the macro bench places them: 4.6 V at the pad through 2 Ohm, controls through
kit buffers on VCORE, and test_pgm from the tester. The first pulse is on row 5,
column 10, and the second on row 0, column 15, both with DIN high. test_pgm is
high for 300 ns each time and low at two clock edges between them, the fewest at
which the sequencer takes a new address, and the tester moves the address 10 ns
after test_pgm falls. The run fails unless both selected links see 60% of VPGM.

selected_link_fraction is the lowest link voltage over the pad voltage at the
middle of the pulse. unselected_link_max_mv is the larger of two peaks: the
largest absolute voltage across any of the fifteen other links over the whole
first run, and across any of the 126 links that neither pulse addresses in the
back-to-back run, from the first fall of PGM to 600 ns after the second pulse
was asked to end. The bench prints the second peak as back_to_back_unselected_mv
and the time that PGM was low between the pulses as back_to_back_pgm_low_ns. The bench also
prints the series resistance of the program path from the pad (series_ohm)
and the shortest SL edges (sl_rise_ns, sl_fall_ns). The figures below come
from ``signoff sim signoff/efuse128.toml program --corner CORNER --at temp=T
--samples 0 -j 1`` at commit d138412, one run for each row; the same runs at
commit 6fb4e3f gave the same figures, the back-to-back peak included, since it
stayed under the single pulse's. The clean-clone CI
run at commit 85a1e0d runs the bench at slow for the three temperatures, and
its worst figures there were the same (0.809 and 16.3 mV, with 11.7 mV in the
back-to-back run).

======  =====  =======================  ======================  ==========  =========  =========
Corner  Temp   selected_link_fraction   unselected_link_max_mv  series_ohm  SL rise    SL fall
======  =====  =======================  ======================  ==========  =========  =========
slow    -40    0.840                    16.3                    47.6        9.1 ns     8.3 ns
slow    27     0.823                    14.4                    57.1        12.7 ns    10.6 ns
slow    85     0.809                    13.0                    65.9        16.1 ns    12.5 ns
tt      27     0.798                    15.9                    56.1        11.8 ns    9.8 ns
fast    85     0.756                    15.4                    63.5        14.2 ns    11.1 ns
fast    -40    0.793                    19.7                    46.2        7.9 ns     7.1 ns
sf      85     0.785                    14.4                    64.1        14.5 ns    12.0 ns
fs      -40    0.816                    17.8                    47.2        8.8 ns     7.4 ns
======  =====  =======================  ======================  ==========  =========  =========

The lowest fraction is always with the low link (250 Ohm at slow and -40 C, 279
Ohm at slow and 85 C). The unselected peak is set by the cell on the same row
in the other column, which sees the 1.5 Ohm VSS estimate times the program
current across its link, MP and the SL pull-down.

Pulses back to back
-------------------

After PGM falls, SL of the pulse's column stays near VPGM until the starved gate
of the pull-up has crossed its Miller plateau and the pull-down's gate stack has
risen. A word line of another row that rises in that time turns on the cell of
its row in the old column, and SL's charge passes through that link. The
sequencer therefore keeps PGM low for six cycles, 300 ns at 20 MHz, after every
pulse (sequencer page, Program mode). The table gives the back-to-back run of
the program bench at each corner before the rest, at commit 4111161, where PGM
was low for 100 ns, and with it, at commit 6fb4e3f (``signoff sim
signoff/efuse128.toml program --corner CORNER --at temp=T --samples 0``). The
release is the time from the fall of PGM at the macro's pin to SL of the old
column under 0.1 V, from scratch copies of the 4111161 run with test_pgm low at
four edges (200 ns of PGM low), where no word line rose before it; it was not
taken at fast and fs at -40 C.

======  =====  ===================================  =========  ==================
Corner  Temp   PGM low 100 ns: peak, link           Release    PGM low 300 ns
======  =====  ===================================  =========  ==================
slow    -40    603 mV, row 0 column 10              114 ns     11.7 mV
slow    27     894 mV, row 0 column 10              145 ns     10.2 mV
slow    85     933 mV, row 0 column 10              169 ns     10.4 mV
tt      27     817 mV, row 0 column 10              127 ns     9.9 mV
fast    85     667 mV, row 0 column 10              135 ns     8.5 mV
fast    -40    9.4 mV, row 0 column 3               not taken  9.5 mV
sf      85     755 mV, row 0 column 10              150 ns     9.2 mV
fs      -40    11.2 mV, row 0 column 10             not taken  11.1 mV
======  =====  ===================================  =========  ==================

Row 0, column 10 is the new row in the old column. With the rest, the largest
peak is on a link of row 0 in another column, as in the single pulse, and PGM
was low for 300.2 to 300.4 ns. In the same scratch copies, 150 ns of PGM low
still gave 587 mV at slow and 85 C. The rest is 1.8 times the longest release.
The SL driver, its edges and the drawn column are unchanged.

Supply sequences
----------------

Decks derived from the program bench also checked, at ss (-40 and 85 C), ff
(-40 and 85 C), sf (85 C), fs (-40 C) and tt (27 C):

* the pad ramping from 0 to 4.6 V in 100 ns, 1 us and 10 us with VCORE at 0.
  WWL stayed under 0.21 V, RWL under 0.11 V, and no link saw more than 3 mV.
  SL floated up to 1.3 V during the 100 ns ramp, while its pull-down gate
  caught up, with every program device off;
* the same ramps with VCORE present and PGM low. No link saw more than 3 mV;
* VCORE falling from 1.62 V to 0 over 200 ns in the middle of a pulse. FORCE
  rose 100 to 165 ns after the fall began and WWL and SL were low within 9 ns
  of it.

Not run
-------

The shifters and detector were not run under mismatch, nor was the
back-to-back run. The startup bench and
the macro bench belong to other parts of the project and were not run here.
The crossing decks of the shifter, detector and drivers were scratch decks and
are not kept in the project, and so is the 200 us pulse of the datasheet
(Wafer test), a copy of the program bench with its pulse lengthened.
