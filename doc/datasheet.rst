efuse128 datasheet
==================

efuse128 is a 128-bit eFuse one-time-programmable macro in SKY130, built from the kit's 5 V
devices nfet_g5v0d10v5 and pfet_g5v0d10v5 only. It holds eight rows of sixteen dual-port cells,
each an n+ poly link (res_generic_po, 0.7 um by 3.8 um) with a small read NMOS and a wide program
NMOS. Links are blown once at wafer test from a 4.6 V pad. After packaging the pad is open and a
power switch feeds the program rail VPGM from VDD (1.62 to 3.6 V, -40 to 85 C). A sequencer on
the 1.8 V core rail (rtl/efuse_sequencer.sv) reads all rows in read mode into 128 shadow
registers at power-up.

Each bit line is compared with a reference leg of its own column. Both legs are precharged to
VSS and pulled up by identical mode-selected loads, so the trip is a resistance ratio. The trip
is near 9.9 kOhm in program-verify-read (PVR) and near 3.2 kOhm in read, so a link that passed
PVR can drift by a factor of three before it reads zero. All trip figures are untrimmed.

Block diagram
-------------

::

                 VPGM pad (4.6 V at wafer test, else open)
                    |
   VDD --------[power switch]---- VPGM rail --+-------------------+---------------------+
                 | VDD_OK VPGM_HI             |                   |                     |
                 |                      [row driver] x8    [ref row driver] x2    [SL driver] x16
                 |                      RWL0..7, WWL0..7   RWLR_PVR, RWLR_READ    SL per column
 sequencer       |                            |                   |                     |
 (VCORE) --RA,RD,PGM------------------------->|                   |                     |
         --PVR--------------------------------------------------->|                     |
         --CA,DIN,PGM------------------------------------------------------------------>|
         --PRE,BL_LOADB,PVR,SAEN-->[control shifters]--> VDD level
         <--DOUT[15:0]---------------------------------------------------------+
                                                                               |
        column x16 (drawn): 8 cells (MR, MP, link) + PVR and read reference cells
                            + SL driver + sense amplifier

Each reference cell has a word line and a row driver of its own, decoded from PVR, so only the
reference of the selected mode loads REF when the comparator strobes. Every control crosses from
VCORE to its rail through a level shifter that a VCORE-absent detector forces low.

Pins
----

The pins are those of ``.subckt efuse128`` in circuits/efuse128.spice, in this order. Every
logic pin is on VCORE, and the inputs reach the VDD and VPGM domains inside the macro through
level shifters. rtl/efuse128_model.sv holds the module ``efuse128``, a behavioural model with
the same pins in the same order, with RA, CA and DOUT as buses whose most significant bit comes
first. Its supply pins carry presence only, and its timing and trip parameters are listed in
the sequencer page (Macro model).

===============  ======  =========  ==================  ========================================================
Pin              Domain  Direction  Model port          Function
===============  ======  =========  ==================  ========================================================
RA2 to RA0       VCORE   in         ``RA[2:0]``         row address of a read, verify or program pulse
CA3 to CA0       VCORE   in         ``CA[3:0]``         column address of a program pulse
DIN              VCORE   in         ``DIN``             program data, 1 blows the addressed link
PGM              VCORE   in         ``PGM``             program pulse, high while the link is stressed
RD               VCORE   in         ``RD``              read word-line enable
PRE              VCORE   in         ``PRE``             precharge of BL and REF to VSS, high to precharge
BL_LOADB         VCORE   in         ``BL_LOADB``        bit-line and reference loads, active low
PVR              VCORE   in         ``PVR``             1 selects the PVR load and reference, 0 the read ones
SAEN             VCORE   in         ``SAEN``            comparator strobe
PWSW_EN          VCORE   in         ``PWSW_EN``         1 asks for VPGM = VDD through the power switch
DOUT15 to DOUT0  VCORE   out        ``DOUT[15:0]``      data of row RA, valid after the strobe
VDD_OK           VCORE   out        ``VDD_OK``          VDD is high enough to read
VPGM_HI          VCORE   out        ``VPGM_HI``         VPGM is above VDD, so the switch is held open
VDD              VDD     supply     ``VDD`` (inout)     1.62 to 3.6 V, the read supply and the fallback source of
                                                        VPGM
VCORE            VCORE   supply     ``VCORE`` (inout)   1.62 to 1.98 V, decoding and output stages
VPGM             VPGM    supply     ``VPGM`` (inout)    the program rail and the pad, 4.6 V at wafer test, else
                                                        open
VSS              VSS     supply     ``VSS`` (inout)     ground of the whole macro and its substrate
===============  ======  =========  ==================  ========================================================

Modes
-----

================  =====  =======  ========================================================================
Mode              PVR    PWSW_EN  Operation
================  =====  =======  ========================================================================
Read              0      1        both loads of each leg in parallel, read reference (8.7 squares of
                                  res_high_po, 3.2 kOhm), VPGM from VDD
Program-verify    1      1        weak load alone, PVR reference (29.3 squares, 9.9 kOhm), pad released
Program           0      0        pad at 4.6 V, switch open, WWL and SL of the addressed bit from VPGM
Standby           0      1        PRE high, RD, SAEN and PGM low, loads off
================  =====  =======  ========================================================================

Sequences
---------

The sequencer runs from a 20 MHz clock, so one cycle is 50 ns. Its ports and the full rules of
its test port are in the sequencer page.

Power-up
~~~~~~~~

The load waits until VDD_OK and the chip's power-good are high and VPGM_HI is low. PWSW_EN then
rises on the third clock edge, and the switch closes within 0.5 us (0.41 us at ss, -40 C and
1.62 V, from the power switch page). After 40 cycles (2 us) for VPGM to settle, rows 0 to 7 are
read in read mode. Each row is read twice, with the sense latches preset to 0 before the first
read and to 1 before the second, and is written into the shadow registers only when both words
agree. A column whose comparator did not decide keeps its preset, so the two words differ and
the row is read again. ``ready`` rises at the capture of row 7, 152 cycles (7.6 us) after
PWSW_EN when no row is read again. After the fourth disagreement on one row the sequencer's
``load_error`` rises and the row is still read again as long as the supplies are good, so
``ready`` never rises with a word that did not decide. A fall of VDD_OK or power-good, or a rise
of VPGM_HI, stops the load and starts it again from the wait.

In a packaged part the pad is open. With VCORE up in 100 ns, VDD ramped from 0.3 to 1.3 us and
the chip's power-good high from 1.5 us, the shadow registers were loaded 9.23 us after the start
of the power-up at tt, with every bit right (run OPEN). VDD_OK rose at 1.19 us, PWSW_EN at 1.63 us
and ``ready`` 7.60 us later, and VPGM_HI never rose. The macro bench of run CI drives the pad at
power-up as a wafer tester does and releases it at 2.6 us, and there the shadow registers were
loaded 10.33 us (tt) to 10.78 us (fast) after the start.

Read and verify
~~~~~~~~~~~~~~~

A read takes seven cycles. A strobe while PRE is high finds both legs at VSS, so the comparator
stays idle, and the sense amplifier then presets its latch to the level of PVR. PVR keeps the
preset's level until RD rises, so it never moves while SAEN falls. A verify read is one read
with the latches preset to 0 and PVR high from cycle 3, so a verify that does not decide
answers 0. It is served only from the idle state with the pad released.

=====  ===  ==  ========  ====  ===========  ==================================================
Cycle  PRE  RD  BL_LOADB  SAEN  PVR          Event
=====  ===  ==  ========  ====  ===========  ==================================================
0      1    0   1         0     preset       precharge, RA is set
1      1    0   1         1     preset       latch preset
2      0    0   1         0     preset
3      0    1   0         0     mode         word line and loads on, the legs rise
4      0    1   0         1     mode         strobe
5      0    1   0         1     mode
6      0    1   0         0     mode         DOUT is captured on the clock edge that ends this cycle
=====  ===  ==  ========  ====  ===========  ==================================================

.. figure:: datasheet_read.png

   A read at tt (1.8 V, 27 C) of a 300 Ohm and a 20 kOhm link on the extracted column with its
   drive chain. SAEN is the strobe at the column's end of its wire: the first pulse, with PRE
   high, is the preset strobe, which sets the latch against the expected answer as in the trip
   bench, and the second is the read strobe. DOUT was 0.000 V and 1.800 V 255 ns after the
   start. Generated by tools/datasheet_plots.py from the deck of the trip bench in run PLOT.

Program
~~~~~~~

Program mode (``test_pgm_en`` at the sequencer) holds PWSW_EN low and keeps PRE, RD, BL_LOADB
and SAEN idle. RA, CA and DIN are frozen from the cycle before PGM rises to the cycle after it
falls, and PGM follows the tester's pulse two to three cycles late. A pulse starts only on an
edge of the tester's pulse seen with VPGM_HI high, and ends when VPGM_HI falls, so nothing is
pulsed with the pad open. After each pulse the sequencer keeps PGM low for six cycles, 300 ns
at 20 MHz: after PGM falls, SL of the pulse's column takes up to 169 ns to fall under 0.1 V
(slow, 85 C), and a word line of another row that rose sooner would put up to 0.93 V on the
link of its row in that column (program path page). A tester's pulse that starts in the rest
begins as the rest ends and is shorter by that wait. A chip that drives PGM without the
sequencer must keep it low at least as long before a pulse on another row: the Verilog model
counts a pulse sooner than RELEASE_NS (170 ns) as a misuse and damages the link. A pulse with
DIN high drives WWL of the
row and SL of the column to VPGM, and the program NMOS pulls the link's other end to VSS. A
pulse with the pad open or at the level of VDD blows nothing.

.. figure:: datasheet_program.png

   A 1 us program pulse at slow, 1.62 V, 85 C with VPGM 4.6 V, into a link of 358 Ohm (the
   product link at that corner), through one row driver and the SL driver on the schematic. At
   600 ns the link saw 3.874 V with 4.578 V at the pad. Generated by tools/datasheet_plots.py
   from the deck of the program bench in run PLOT.

Wafer test
~~~~~~~~~~

Links are blown one at a time, one pulse for each bit that must read 1. The sequencer sets no
pulse width: PGM follows ``test_pgm`` and keeps its width to within one cycle. The width that
blows a link is a property of the silicon, which ngspice cannot show, so the tester takes it from
the silicon's own data. Design of eFuse OTP IP for Illumination Sensors Using Single Devices
gives 200 us for its link (Table 2, program time). The macro holds the addressed link at the
same voltage for as long as PGM is high, as these runs show.

====================================  ==========================================  =========
Pulse on transistors                  Link voltage over the pad voltage           Run
====================================  ==========================================  =========
150 ns, macro bench, 18 bits          0.815 or more at every corner (fast)        CI
1 us, program bench                   0.809 or more (slow, 85 C, link 22% low)    CI
200 us, copy of the program bench     0.809 at 600 ns and at 199 us (slow, 85 C)  LONG
====================================  ==========================================  =========

The pad must supply the current below during a pulse. It is the link's current with the
drivers' static current, which is under 1 uA.

===============================  ==========  ===========================  =========
Pad current in a pulse           Steady      Peak, on the SL edge         Run
===============================  ==========  ===========================  =========
slow, 85 C, link nominal         10.8 mA     11.5 mA                      LONG
slow, 85 C, link 22% low         13.3 mA     13.9 mA                      LONG
fast, -40 C, link nominal        16.8 mA     18.1 mA                      LONG
fast, -40 C, link 22% low        20.5 mA     21.8 mA                      LONG
===============================  ==========  ===========================  =========

The procedure:

1. Enter program mode, so that PWSW_EN falls.
2. Wait at least 5 us before the pad is driven. Without a trip the switch opens within 4.5 us of
   the fall of PWSW_EN (slow corner, power switch page).
3. Drive the pad to 4.6 V through 2 Ohm or less, with at least 22 mA available. VPGM_HI rises
   once VPGM exceeds VDD by the interlock trip (0.084 to 0.117 V over the corners), holds the
   switch open and clears ``ready``.
4. For each bit that must read 1, set ``test_row`` and ``test_col`` to it and ``test_din`` high,
   and give one pulse on ``test_pgm``. The address must be steady from one cycle before ``test_pgm``
   rises until three cycles after it, and PGM has fallen three cycles after ``test_pgm`` falls.
   Keep ``test_pgm`` low at six clock edges or more between pulses, so that no pulse waits for
   the sequencer's rest. The macro bench uses a slot of 450 ns for a 150 ns pulse, so a slot is
   the pulse plus 300 ns.
5. Release the pad by driving it to the level of VDD and opening it, or by opening it and
   waiting for the bleed, which brings 20 pF from 3.6 V down to the interlock's release within
   19 us at every corner (power switch page).
6. Leave program mode. The sequencer closes the switch and loads all rows again, and ``ready``
   rises 7.6 us after PWSW_EN, 2 us of it the settle.
7. Verify every row in program-verify-read with a request on ``test_pvr_read`` (10 to 11 cycles
   from the request to ``test_valid``, sequencer page). A verify asked for while the pad is
   driven is held and answered after the pad is released and the rows are loaded again. A
   verify that cannot decide answers 0.
8. A bit that must read 1 and verifies 0 gets another pulse in a new round from step 1. A bit
   that must read 0 and verifies 1 cannot be mended, and the die fails. How many rounds a link
   may take before the die fails is again a property of the silicon and is set by the tester.

Programming all 128 bits takes 128 slots: 25.64 ms with 200 us pulses, or 57.6 us with the
macro bench's 150 ns pulses, and one round adds about 5 us before the pad, the bleed if the pad
is simply opened, the 7.6 us of the reload and 8 verifies of 0.7 us as in the macro bench. In the
macro bench of run CI, each of the 18 pulses of 150 ns held its link at 0.815 of the pad or more
with every other link under 50 mV, and the pattern, with its links set to 20 kOhm, verified right
at all five corners (write_pattern and verify_pattern).

On a misuse the macro protects itself as follows.

* A pad driven against the closed switch trips the interlock, which is always on while VCORE is
  present. VPGM_HI rises, the switch opens in tens of nanoseconds and the sequencer keeps
  PWSW_EN low. The current into VDD stayed above 1 uA for at most 1.09 us (slow, 3.6 V, 50 Ohm
  tester, switch bench of run CI).
* A strobe with the pad driven leaves the latches as they were, and the sequencer never makes
  such a read (verify_held_while_pad_driven, 0 answers at every corner).
* A pad held below VDD once VPGM_HI has fallen is not caught. The switch then turns on into the
  tester, VPGM sits near VSS with VDD_OK high, and every read gives ones. The tester must never
  do this.

Absolute maximum ratings
------------------------

The macro holds only the kit's 5 V devices, nfet_g5v0d10v5 and pfet_g5v0d10v5, which the kit's
device list rates at 5 V from gate to source and 10.5 V from drain to source (SKY130 xschem
library, sky130_fd_pr symbols). Every supply reaches some gate with the full rail against VSS, so
the gate rating sets each limit. Outside the operating ranges nothing is characterised.

=====================  ==========  ==========  ================================================================
Pin                    Min         Max         Reason
=====================  ==========  ==========  ================================================================
VDD                    -0.3 V      5.0 V       gates of the sense amplifiers, the loads and the control
                                               shifters' outputs swing from VSS to VDD
VCORE                  -0.3 V      5.0 V       gates of the decoders and DOUT stages swing to VCORE; the
                                               sequencer's sky130_fd_sc_hd cells on the same rail have lower
                                               ratings of their own
VPGM (pad)             -0.3 V      5.0 V       the SL pull-up and the word-line drivers see the pad from gate to
                                               source when on, 4.6 V at wafer test
VCORE inputs, outputs  -0.3 V      VCORE       each input is a gate on VCORE, each output a VCORE inverter
                                   + 0.3 V
=====================  ==========  ==========  ================================================================

More than 0.3 V beyond a rail starts to forward-bias a drain junction. The pad must also never be held below
VDD once VPGM_HI has fallen (Wafer test). The operating ranges are VDD 1.62 to 3.6 V, VCORE
1.62 to 1.98 V, the pad at 4.6 V or open, and -40 to 85 C.

Electrical characteristics
--------------------------

Each figure is the worst over the corners that its row runs at, with its corner. The corners
are the specification's, and each fixes process, supply and temperature together.

======  =======  ======  =========  ======  ==============
Corner  Process  VDD     VCORE      Temp    Resistors, caps
======  =======  ======  =========  ======  ==============
tt      tt       1.8 V   1.8 V      27 C    nominal
slow    ss       1.62 V  1.62 V     -40 C   high
fast    ff       3.6 V   1.98 V     85 C    low
sf      sf       1.62 V  1.62 V     85 C    nominal
fs      fs       1.62 V  1.62 V     -40 C   nominal
======  =======  ======  =========  ======  ==============

VPGM is 4.6 V wherever the pad is driven. The runs that made the figures are listed below. In run
CI the column in every bench that holds it is Magic's extraction of the drawn layout, with the
fingers of each transistor merged. The power switch, VCORE detectors, row drivers, control
shifters and kit buffers are schematic. Note that spec/values.csv of that run marks every row
"schematic" because the configuration is of kind models; each run folder's cells.spice holds the
extracted column.

=====  ================================================================================================
Run    Command and commit
=====  ================================================================================================
CI     ``signoff run signoff/efuse128.toml`` in the clean-clone CI run at commit 85a1e0d, eight cores
CI-X   ``signoff run signoff/crossings.toml``, same CI run
CI-C   ``signoff run signoff/efuse_column.toml``, same CI run (the drawn column alone)
PLOT   the spec folders of run CI and CI-X, from which ``make datasheet-plots`` made the plots of
       this page
MODEL  the model bench of run CI, one folder a corner
MISM   ``make mismatch`` at commit 7845196 (the trip under mismatch page)
LONG   a copy of the program bench with a 200 us pulse that also reads the pad current, by
       ``signoff sim`` at slow (ss, 1.62 V) with ``--at temp=85`` and at fast (ff, 3.6 V) with
       ``--at temp=-40``, on commit d138412, outside the project
OPEN   the power-up run of the macro bench with the tester and its relay taken out, so that the
       pad is open from the start, by ``signoff sim`` at tt on commit f297dfc, outside the project
=====  ================================================================================================

=====================================  ================  ==============  ===============================  =========  ======
Parameter                              Limit             Figure          Worst at                         Netlist    Run
=====================================  ================  ==============  ===============================  =========  ======
PVR trip                               8 to 12 kOhm      8.75 to 10.70   fast, slow                       extracted  CI
Read trip                              2 to 5 kOhm       2.83 to 3.44    fast, slow                       extracted  CI
Read trip over unblown link            5 or more         10.61           sf                               extracted  CI
Read trip, 3 sigma (stretch)           2 to 5 kOhm       2.90 to 3.38    tt, 30 samples, seeds 1 to 30    extracted  CI
Read trip, 3 sigma at the extremes     2 to 5 kOhm       2.70 to 3.73    fast and slow, 30 samples each   extracted  MISM
PVR trip, 3 sigma at the extremes      8 to 12 kOhm      8.57 to 11.15   fast and slow, 30 samples each   extracted  MISM
PVR trip, crossed corners              8 to 12 kOhm      8.02 to 11.67   see below                        extracted  CI-X
Read trip, crossed corners             2 to 5 kOhm       2.53 to 3.77    see below                        extracted  CI-X
Selected link over VPGM                0.6 or more       0.809           slow, 85 C, link 22% low         schematic  CI
Unselected link                        under 50 mV       16.3 mV         slow, -40 C                      schematic  CI
Standby current                        under 1 uA        0.686 uA        fast, after a read               extracted  CI
VPGM-to-VDD cross-conduction, program  under 1 uA        0.00016 uA      sf                               schematic  CI
VPGM-to-VDD cross-conduction, VDD      under 1 uA        0.00028 uA      sf                               schematic  CI
Read access, RWL to DOUT               under 200 ns      55.7 ns         slow                             extracted  CI
Read access, column alone              under 200 ns      56.9 ns         slow                             extracted  CI-C
Row read supply current                under 15 mA       2.69 mA         tt                               extracted  CI
Row read supply current, largest       none              9.7 mA          fast                             extracted  CI
Unblown link current                   under 2 mA        0.517 mA        fast                             extracted  CI
Pattern of 20 kOhm links, both modes   0 bits            0               all five, whole macro            extracted  CI
6 kOhm drifted link in read            0 bits            0               all five, whole macro            extracted  CI
Interlock trip, VPGM over VDD          0 to 0.5 V        0.084 to 0.117  all five, 1.62 and 3.6 V         schematic  CI
VDD_OK rise on a VDD ramp              under 1.62 V      1.554 V         slow, 13.3 mV/us                 schematic  CI
VDD_OK rise, 3 sigma                   under 1.62 V      1.398 V         tt, 30 samples, seeds 1 to 30    schematic  CI
VDD_OK fall on a VDD ramp              see below         1.117 to 1.486  fast, slow, -13.3 mV/us          schematic  CI
VDD_OK fall, 3 sigma                   1.11 V or more    1.234 V         tt, 30 samples, seeds 1 to 30    schematic  CI
VDD_OK with VDD absent                 under 100 mV      45 mV           fs, VCORE up in 100 ns           schematic  CI
=====================================  ================  ==============  ===============================  =========  ======

The crossed corners are ss with resistors low at 1.62 V and -40 C, and ff with resistors high at
3.6 V and 85 C. The VDD_OK fall's limit is the lowest VDD at which every read decides at the
corner plus 50 mV: 1.11 (tt), 1.31 (slow), 1.03 (fast), 1.15 (sf) and 1.25 V (fs); the falls were
1.291, 1.486, 1.117, 1.287 and 1.314 V. The selected-link row steps the link over its 3-sigma range (0.779 to 1.221 of
the product link), and its worst case is the low link.

The conditions of each row follow. A read is the sequencer's seven-cycle read at 20 MHz, with
the controls reaching the column through the control shifters, their wire estimate and the gates
of fifteen more columns. Unless the row says otherwise the pad is open after the power-up, so
VPGM comes from VDD through the switch. In the whole-macro benches each DOUT drives 5 fF, the
input of a shadow register.

======================================  =====================================================================
Rows                                    Conditions
======================================  =====================================================================
Trips                                   link of row 0 in one column with its drive chain, bisected to 0.5% on
                                        the transient decision, latch preset against the expected answer;
                                        mismatch rows from 30 fixed seeds
Read trip over unblown link             read trip over the product link at the same corner
Selected and unselected link            one row driver and two SL drivers with sixteen cells, a 1 us pulse
                                        from 4.6 V through 2 Ohm, slow at -40, 27 and 85 C, selected link at
                                        0.779, 1 and 1.221 of the product link; the unselected link also in
                                        two pulses back to back through the whole macro and its sequencer,
                                        test_pgm low at two clock edges between them (at most 11.7 mV)
Standby current                         whole macro with the pad open, VDD and VCORE pins together, averaged
                                        over 4 to 5 us after a read of row 0 at 2 us
Cross-conduction                        power switch in each state with the pad driven at 4.6 V
Read access                             RWL to DOUT, a blown bit after a virgin one and the reverse
Row read supply current                 VDD and VCORE pins together, averaged over each row read of the
                                        power-up load; the limit applies at tt, 1.8 V, 27 C
Unblown link current                    peak current of a virgin link in a read at the corner
Pattern rows                            whole macro with its sequencer: 18 links blown at 20 kOhm (2 of them
                                        drifted to 6 kOhm in the read run), power-up load in read mode and a
                                        PVR verify of every row
Interlock trip, VDD_OK                  power switch alone, VPGM ramped above VDD at 1.62 and 3.6 V, VDD ramped
                                        at 13.3 mV/us, and VCORE up in 100 ns with VDD at 0 V
======================================  =====================================================================

.. figure:: datasheet_trip.png

   Trip resistance in both modes at the five corners, where temperature is part of each corner.
   Filled circles are the transient trips, the bar the 3-sigma bounds of the 30 mismatch
   samples at tt (seeds 1 to 30; the samples at slow and fast are in run MISM), and
   open squares the crossed resistor corners. Dashed lines are the
   specification's limits. Extracted column, run PLOT. Generated by
   tools/datasheet_plots.py from spec/values.csv of that run and of its crossings run.

Read model
----------

The model predicts the read trip, its spread and the 128-bit failure rate from block
simulations at its own corner (the model page). All of it comes from run MODEL, with the
extracted column and the other blocks' schematics. The transistor trip is the transient trip of
the column with its drive chain, as the trip bench searches it.

================================  ======  ======  ======  ======  ======
Figure (model.)                   tt      slow    fast    sf      fs
================================  ======  ======  ======  ======  ======
read_trip_kohm                    3.208   3.511   2.853   3.585   3.123
transistor_read_trip_kohm         3.136   3.436   2.833   3.182   3.009
read_trip_error_pct               2.28    2.20    0.72    12.65   3.79
read_trip_sigma_pct               1.91    2.27    0.93    2.40    2.65
read_noise_sigma_pct              0.21    0.25    0.06    0.49    0.22
pvr_trip_kohm                     9.907   10.835  8.846   10.229  9.624
wafer_pvr_trip_kohm               9.907   11.145  8.550   9.906   9.901
pvr_trip_sigma_pct                1.17    1.43    0.72    1.33    1.60
unblown_link_ohm                  284     321     253     300     268
read_fail_log10 (128 bits)        -7.88   -7.62   -8.37   -6.61   -8.14
pvr_fail_log10 (128 bits)         -1.85   -1.22   -2.73   -1.85   -1.85
================================  ======  ======  ======  ======  ======

Blown links are screened by the PVR verify at wafer test, taken at 1.8 V and 27 C with the
corner's own process and resistors (wafer_pvr_trip_kohm), and then read at the corner after the
drift. The read failure rate is set by drifted blown links, so it follows the assumed drift and
not the circuit. The blown link is taken as lognormal with a median of 30 kOhm and a sigma of ln R of
0.3, and the ten-year drift factor as lognormal with a sigma of ln of 0.19. The figure below
moves the drift median and keeps every other term of each corner's run. At the assumed median of
1.25 it gives the rates of the table.

===================  ======  ======  ======  ======  ======
Drift median         tt      slow    fast    sf      fs
===================  ======  ======  ======  ======  ======
1.00                 -10.80  -10.58  -11.24  -9.24   -11.10
1.25                 -7.88   -7.62   -8.37   -6.61   -8.14
1.50                 -5.90   -5.60   -6.41   -4.83   -6.12
2.00                 -3.43   -3.09   -3.98   -2.67   -3.61
2.50                 -2.01   -1.66   -2.55   -1.43   -2.15
3.00                 -1.11   -0.79   -1.60   -0.67   -1.22
===================  ======  ======  ======  ======  ======

.. figure:: datasheet_drift.png

   log10 of the 128-bit read failure rate against the median ten-year drift factor, model,
   run PLOT at each corner. Generated by tools/datasheet_plots.py from the command.log of each
   run.

Layout
------

One column is drawn: the sense amplifier, the load and reference resistors, the two reference
cells, the eight cells and the SL driver, 47.32 um by 369.84 um. Its cell area is 17501 um2 in run
CI-C (efuse_column.area_um2), and it passed DRC (the kit's KLayout deck and Magic's full rules)
and LVS against its schematic there. The macro holds sixteen such columns.

.. figure:: layout.png

   The drawn column, on its side. Made by layout/plot.py from build/layout/efuse_column.gds
   (``make layout-plot``).

Plots
-----

The datasheet_*.png files are generated by tools/datasheet_plots.py (``make datasheet-plots``)
from the spec/ folder of a run of signoff/efuse128.toml, which gives values.csv and the decks
of the trip and program benches. The read and the program pulse are simulated again in ngspice
from those decks, with the run's header and netlist. The plots of this page were made from run
PLOT, with ``--crossings`` on its run of signoff/crossings.toml and ``--model`` on its model
bench's five folders.
