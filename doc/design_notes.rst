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

The load sets where the legs sit at the trip, not the trip itself. The comparator needs them
between 0.45 and 0.8 VDD. The trip bench on the schematic column (signoff sim at each corner
and at the crossings, before the column was drawn) gives the following fractions of VDD.

=============================  ====  ====
Corner                         Read  PVR
=============================  ====  ====
tt                             0.73  0.67
slow                           0.77  0.72
fast                           0.53  0.49
sf                             0.75  0.67
fs                             0.80  0.75
ss, resistors low, -40 C       0.79  0.73
ff, resistors high, 85 C       0.49  0.48
slow at 3.6 V                  0.45  0.46
tt and ff at 3.6 V, -40 C      0.46  0.47
=============================  ====  ====

Both ends of the range are in use, so the load leaves no room to move either way.

The comparator's input pair is 12 um by 1 um. From the matching figure of 8.2 mV um its 3-sigma
offset is about 10 mV, the comparator's budget. Near the trip at slow a leg moves by about
1.9 mV per 1% of link resistance in read and 3.2 mV in PVR, so that offset is worth about 5% of
the read trip and 3% of the PVR trip. The measured spread under mismatch is larger than the
pair's share alone, and stays inside both windows at tt, slow and fast.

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

Strobe kickback unequal on the two legs
    Both reference cells shared RWLR, so the unselected reference cell's read device was on and
    its internal node, with the program-device replica, loaded REF with no counterpart on BL. The
    strobe then pulled BL further down than REF, and the transient trip landed 3 to 5% above the
    static crossing. The trip bench of signoff/crossings.toml shows it at ff, resistors high,
    3.6 V, 85 C: with both reference word lines driven together the PVR trip is 12.22 kOhm
    against a static crossing of 11.77 kOhm, and the read trip 3.99 against 3.80 kOhm. Each
    reference cell now has its own word line (RWLR_PVR, RWLR_READ) from its own row driver,
    decoded from PVR, so only the selected one loads REF. The transient trip then lies within
    0.25% of the static crossing at every corner and crossing run (11.79 and 3.81 kOhm there).

Trip search hid transient offsets
    The search confirmed the static crossing with transients at 0.98 and 1.02 of it, and when
    they disagreed reported 0.99875 of it from steps at 0.95 and 1.05, whatever the transient
    decided. The transient decision is now bisected to 0.5% from a bracket of 1% either side of
    the static crossing, which widens on the side the decision points to. Each read also checks
    the comparator outputs at the end of the strobe and that DOUT follows them, so a latch that
    keeps its preset cannot pass as a decision. Under mismatch the transient trip moves from the
    static crossing with a sigma of 2.75% (read) and 1.62% (PVR) at slow.

Comparator undecided near balance
    At slow, and with resistors low, a read at the static crossing leaves both comparator
    outputs between the rails at the end of the two-cycle strobe, and the latch keeps its
    preset. Under mismatch this happened with the legs 2.8 and 3.3 mV apart, where the
    comparator's own offset balanced them (slow samples 2 and 6). An undecided read is taken as
    the trip only when reads 0.25% either side of it decide 0 and 1. Otherwise the bench fails.

Access bench read without precharge
    The three reads of the access bench ran back to back, so the PWL of PRE repeated its time
    points, ngspice bent the source, PRE stayed low, and the second and third reads started
    with BL at 0.82 V and 1.51 V while the bench passed. It also drove one column. Reads now
    follow the sequencer, each with its own precharge cycle, and a command bench fails on any
    ngspice warning about a source or a time point. The access bench fails when a leg starts a
    read more than 5% of VDD above VSS, and every control and read word line carries the gates
    of fifteen more columns on the macro's wire estimate. With the BL precharge device removed
    on a copy, the bench fails with BL at 1.77 V at the start of a read.

Column benches preset the latch by .ic
    The trip, access and column-read benches drove the old five-cycle read with a precharge
    cycle and set the latch with a .ic line, while the macro reads in the sequencer's seven
    cycles with a preset strobe. On a copy of the extracted column with the gates of the preset
    devices tied to VSS, the trip bench at slow passed with the figures of the intact column,
    because the .ic did the presets' work. Fix: the benches drive the sequencer's cycle table,
    PVR at the preset level in cycles 0 to 2, and every read checks DOUT against its preset as
    RD rises. The same copy now fails the trip bench at slow ("DOUT is at 1.00 VCORE and not
    preset to 0 before the read at 3549 ohm"). Figures at slow stayed to the last digit, the
    read trip at tt moved from 3.1519 to 3.1363 kOhm (-2.21% from the static crossing), because
    the preset strobe leaves the comparator's tail at VSS and it has not recharged 100 ns later
    (0.551 against 0.607 V before the strobe), and the trip search at slow takes 73.0 s of CPU
    against 63.1 s. The first read of a search starts its precharge cycle 40 ns before the
    transient, since the operating point already is the settled precharge.

DOUT taken with a comparator that decided late
    In ``make mismatch`` at slow with resistors low (commit 7845196), sample 19 failed the trip
    bench: "DOUT disagrees with the comparator at 2705 ohm". The link sat at the comparator's
    balance (legs 2.31 mV apart at the strobe), both outputs hung near 0.85 V, and OUTM reached
    0 V only 94 ns into the strobe. The latch followed 4.5 ns later and DOUT 3.3 ns after that,
    but the bench took DOUT and the comparator together, 1 ns before the strobe's end, where
    DOUT was still 0.9 mV. The sequencer captures DOUT a cycle later, when it was a clean 1, so
    the design read right and the bench was wrong. A sweep of the SAEN fall across that decision
    found a window of about 10 ps in which the latch stays between the rails for up to 47.5 ns
    after SAEN falls, and even then the DOUT stage read 0 at the capture. Fix: DOUT is taken
    20 ns after the strobe's end, the comparator still 1 ns before it. With DOUT taken at the
    capture on the five-cycle bench, sample 19 read 2.698 and 8.227 kOhm, the 29 other samples
    kept their figures, and a copy with the DOUT stage fed from QB still failed the bench. With
    the seven-cycle read and DOUT at 20 ns, sample 19 reads 2.671 and 8.186 kOhm (commit
    2786259).

PVR trip under mismatch at the crossed resistor corners (open)
    ``make mismatch`` gives the PVR trip 8.020 kOhm at slow with resistors low and 11.672 kOhm
    at fast with resistors high, with sigmas of 1.48% and 0.68% over 30 samples, so mean less
    three sigma is 7.64 kOhm at the first. Moving the reference cannot bring both ends inside
    8 to 12 kOhm: the low end needs it at least 4.4% higher and the high end allows at most
    0.8%, and the best centring (+2.6%) misses both by about 1.8%. Both sigmas would have to fall
    to 0.46 times today's, which needs about 4.7 times the area of every matched device, the
    reference cells and the select devices of all 128 cells among them, since the input pair
    gives only about 1.05% of the 1.48%. Not attempted. The specification's PVR row binds at the
    corners without mismatch, where the crossing sits at 8.02 kOhm.

    The model's spread terms at slow (``signoff sim signoff/efuse128.toml model --corner slow``
    on commit b41f70d, the model before it was built from its parts) put the PVR trip's sigma of
    150 Ohm (1.41%) in the comparator's offset (111 Ohm), the read device and its replica
    (79 Ohm), the loads (49 Ohm), the reference resistor (41 Ohm) and the select (1.5 Ohm).
    Four times the input pair's area would halve the first and bring the sigma to about 116 Ohm
    (1.09%), and at the slow, resistors-low crossing mean less three sigma to about 7.73 kOhm,
    still under 8 kOhm, because the mean of the samples there, 7.997 kOhm, is itself under the
    limit. No reduction of mismatch alone can meet this row. It needs a PVR trip that moves less
    from the slow, resistors-low corner to the fast, resistors-high one (8.02 to 11.67 kOhm, most
    of the window), which is a change of the reference and not of its matching. Not built.

Comparator alone at sf turns twice (open)
    The model bench finds the comparator's offset with the sense amplifier alone, its legs on
    stand-ins for their paths and its strobe through the control shifters. At sf (1.62 V, 85 C)
    it read one at -7.2 and -1.8 mV, zero at 1.8, 7.2 and 12 mV, and one again from 16 mV, so
    the bisection took the turn at 14 mV and the model's read trip came out 12.65% above the
    transient trip (3.585 against 3.182 kOhm), near the 15% of model_agreement. The outputs had
    settled by 15 ns and stayed so to 100 ns. The column's own reads at sf turn once, near
    -5.8 mV. Either the stand-ins miss the legs' impedance at the strobe's edge, or near balance
    the decision at sf follows the kickback and the strobe more than the input. A run with the
    same stand-in on both legs would tell the two apart. The other four corners give offsets
    within 1.2 mV (doc/model.rst, Results).

    Later runs at sf on the decks of the clean-clone CI run at commit 16e13dd, by hand: the
    comparator alone with the reference leg's stand-in on both legs turns between 0 and 1.3 mV,
    and reads wrong again with BL 16 mV or more above REF, as with the bench's own stand-ins; and
    the column with its drive chain read every link from 3.3 to 12 kOhm right (BL from 0.2 mV
    under REF to 213 mV over it before the strobe, latch preset against the answer). So the
    second turn belongs to the comparator on stand-ins and not to the circuit, and the model's
    offset of 14 mV at sf, and with it its read trip there, is an artefact of the model bench.
    model_agreement is met at sf on that figure. Not mended; the model's offset at sf stands on
    signoff/pending.

Schematic column loaded twice
    ``signoff sim --schematic`` of the trip bench stopped with "efuse_column is defined twice",
    since the bench appended the schematic column to the one that sign-off already gives. It now
    appends it only when the cells hold no column. On the schematic column at slow the read trip
    is 3.629 kOhm, +3.3% from its static crossing, and the .ic bench failed there with the
    comparator following the latch's state with the legs 1.9 mV against it; the extracted
    column, which sign-off judges, shows -2.2%. The schematic case was not investigated further.

Latch presets routed across the comparator
    The latch presets (six nmos in two stacks on Q and QB) were first placed in the row of the
    precharge devices, and then in the latch's own row with the DOUT stage moved out. Both times
    the channel router took Q, QB and the DOUT stage's inner node past the comparator, with
    couplings of 1.06 fF from Q to X1 and 1.93 fF from DB to OUTM where the earlier layout had a
    few aF, and the outputs' loads 2.3 fF apart against 1.0 fF. The static trip at slow stayed at
    3.513 kOhm, but the transient read trip fell from 3.470 to 3.310 kOhm (-5.8% from the static
    crossing against -1.2%) and then to 3.277 kOhm, and the PVR trip at the slow, resistors-low
    crossing to 7.90 kOhm, under its 8 kOhm limit. The trip bench at slow found it. Smaller
    preset devices on SAEN or on PRE, and stacks cut off from the latch, left the trip where it
    was, so the loads on the control lines were not the cause. Fix: the presets sit in a row of
    their own below the latch, which keeps Q and QB clear of the comparator (couplings under
    0.1 fF again) and brought the read trip at slow to 3.436 kOhm (-2.2%) and the PVR trip at
    the crossing to 8.02 kOhm. The column is 14.7 um taller for it (369.84 um).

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

Pulse with the pad open (R26)
    The sequencer ran program pulses whatever VPGM_HI said. In the open-pad run of the stall
    bench with the old sequencer at slow, the pulse on row 5, column 5 came from the rail at VDD
    (1.62 V) with the switch open, and after it SL5 and the fuse node of row 5 rose to 0.87 V
    within 50 ns and to 1.37 V 300 ns later, and stayed there until the next pulse moved the
    column address. With the rail near VDD the SL driver's starved gate stages walk slowly, so
    the 300 um pull-up sits in weak inversion for microseconds while the pull-down's gate waits
    for the pull-up to turn off, and the floating SL and every fuse node of the column, whose
    program devices are off, charge toward the rail. The links see no voltage in it. The 1.73 V
    of the design review, above VDD, was not reproduced in this run, whose rail stayed at VDD.
    Fix: a pulse starts only on an edge of test_pgm seen with VPGM_HI high. The same run with
    the new sequencer gave no pulse and at most 0.16 mV on any link at slow.

Pulses back to back
    The sequencer let PGM rise again after two cycles low, when the tester kept test_pgm low
    at two clock edges. After PGM falls, the SL driver holds SL at VPGM until its starved gate
    GP has crossed the Miller plateau and the GN stack has risen, about 110 to 170 ns, so the
    next pulse's word line rose while the old column's SL was still high, and the cell of the
    new row in the old column passed SL's charge through its link. The back-to-back run of the
    program bench (two pulses through the whole macro and its sequencer, the second on a new
    row and column) showed it at commit 4111161: 603, 894 and 933 mV at slow and -40, 27 and
    85 C, 817 mV at tt, 667 mV at fast and 85 C, 755 mV at sf, always on the link of the new
    row in the old column; fast and fs at -40 C stayed under 12 mV. The single pulse of the
    program bench and the 200 ns gaps of the macro bench had never shown it. Scratch copies of
    that run with test_pgm low at four edges (200 ns of PGM low) gave 8 to 12 mV everywhere,
    with SL of the old column under 0.1 V 114 ns (slow, -40 C) to 169 ns (slow, 85 C) after
    PGM fell; at three edges (150 ns) slow at 85 C still gave 587 mV. Fix: the sequencer holds
    PGM low for six cycles after every pulse (300 ns, 1.8 times the longest release), also across
    a program mode left and entered again, and a test_pgm edge that comes in the rest starts its
    pulse as the rest ends. The SL driver was left as it is, so its edges and the drawn column
    are unchanged. The macro model flags a pulse on another row within 170 ns of a pulse with
    DIN high and damages the link between them. The sequencer grew from 593 to 624 cells, over
    the architecture's 600 (signoff/pending, sequencer_cells); the rest written as the 7-bit read
    counter shared, counting up or down, as a 3-bit count in the state logic or in a register of
    its own, or as a five-stage history of PGM mapped to 612 to 668 cells. Figures after the fix are on the
    program path page, Pulses back to back.

Power switch
~~~~~~~~~~~~

The final circuit is described in the power switch reference.

N3 sagged under the fine interlock
    The first fine interlock drew its mirror current from N3. While VPGM lies within a
    threshold of VDD neither well device conducts, N3 fell to 0.95 V at slow, and the
    interlock reported VPGM high with VPGM below VDD. The comparator now draws from VPGM only,
    and nothing with a standing current hangs on N3.

Interlock output low level was the tail node
    The pair's output can fall only to the common source, which sits one gate voltage below
    VPGM. Read by VCORE logic it looked high whenever VPGM was above about 2 V, so the
    interlock tripped at VPGM 2.7 V with VDD at 3.6 V. A ratioed inverter on VPGM now reads the
    output against VPGM.

Reset path through the pair
    Resetting the first stage to VSS when the fine interlock was off opened a path from VPGM
    through the VPGM-side device and, backwards, the VDD-side device, 14 uA at fast in the
    idle fallback state. The reset now holds the second stage high from VPGM, through a small
    level shifter of the enable.

Latched gate shifter woke on
    With a cross-coupled shifter and a VCORE-absent detector on N3, the detector's starved
    pull-up lost the race to the latch while VDD ramped, and the switch conducted 3 mA into a
    grounded pad. The latch was replaced by the ratioed shifter above, whose off state needs
    no detector.

Enable floated with VCORE absent
    SWITCH_ON, a VCORE gate output, floated up to 0.6 V by coupling when the pad rose with
    VCORE absent. That was enough for the pull-down to beat the weak pull-up, and 55 mA flowed
    from the pad into an unpowered VDD. The pull-down now has a series device gated by VCORE.

Gate input lagged a supply edge
    The weak pull-up could not keep the gate input at N3 during a 2 us pad or VDD ramp, and the
    gate buffer briefly turned the switch on (about 25 mA into VDD with the pad first). The
    accumulation capacitor to N3 fixed it.

VDD_OK too slow at ss and -40 C
    A stack of 4/4 devices put the trip at 1.0 to 1.46 V but left VDD_OK still low 19 us after
    VDD settled at 1.62 V at slow and fs, because the stack carried tens of pA there. Wider
    20/1 devices settle within 4 us and lower the trip by about 0.1 V.

Reversed pad left the switch on (R15)
    With a 4.6 V pad behind 10 Ohm driven against the closed switch at ss, -40 C and 3.6 V, the
    first circuit passed 29.2 mA into VDD for as long as the pad was driven: VPGM rose only
    0.71 V above VDD, the coarse interlock needed 0.84 to 0.89 V when cold, the fine one was
    disarmed while PWSW_EN was high, and xwellon held N3 at VDD, so the VPGM-side well junction
    was forward-biased by 0.7 V. Both interlocks were replaced by one NMOS-pair comparator that
    is on whenever VCORE is and trips about 0.1 V above VDD; on a trip an opener pulls the gate
    input to N3 at once and a 40 um device ties N3 to VPGM. While the switch is on, N3 is tied
    to both rails, so a reversed pad leaves each junction half the drop. The switch bench now
    scores the contention from the pad's edge with 10 and 50 Ohm sources.

Gate buffer dragged N3 under a reversed pad
    With the 16 um gate pull-up of the first buffer, opening the switch on a trip drew the
    1.2 pF of both switch gates out of N3, which fell 0.6 V below VPGM for a few ns. The pull-up
    is now 4 um, and the 40 um well device holds N3 at VPGM during the trip.

Closing onto an empty VPGM raised VPGM_HI
    The 8 um gate pull-down closed the switch in 10 ns. At 3.6 V VPGM then jumped faster than the
    comparator's tail followed, and VPGM_HI rose for 0.2 us. A 0.42/4 um pull-down still closes
    the switch within 0.5 us.

Comparator reference stuck above an empty VPGM
    Supply ramps coupled the reference node CREF above VPGM while VPGM was near VSS, where the
    diode could not pull it down, and closing the switch lifted it further: the load stayed off
    for 2 us at ss and 1.62 V, and VPGM_HI rose with the switch closed. CREF is now held at VSS
    while VPGM is more than a PMOS threshold below VDD, by a node pulled down by VPGM itself; the
    first version pulled it down from VCORE, and with VCORE absent it floated and let the diode
    drain 40 uA from a charged VPGM.

Comparator output took a VPGM edge for a trip
    With a long, narrow load, COUT lagged a fast VPGM edge and the reader on VPGM saw a trip.
    The load is now 16/1 and 8/1 um.

Links disturbed by a pad-first power-up at fs (startup_quiet)
    In the startup bench at fs (-40 C), with the pad ramped first, then VDD, then VCORE, the level
    shifters of the SL and row drivers start in their unsafe state (preset by .ic) and held SL at
    up to 2.35 V and one WWL at up to 1.5 V until the VCORE-absent detector of the VPGM domain
    took over, which happened only once the pad had reached about 1.7 V: its stack of four
    0.42/20 PMOS carried too little current at fs and -40 C to lift SENSE sooner. The largest link
    voltage was 130 mV against the 50 mV limit. SENSE is now coupled to VHI by 36 fF of PMOS
    accumulation capacitance, seven times its own load, so ABSENT follows VHI from about 1.1 V.
    The price is a slower answer to losing VCORE, 1.6 us in place of 0.65 us at ss, -40 C and VHI
    1.62 V, which no row depends on.

VDD_OK under the VDD at which reads decide (R24)
    VDD_OK rises at 0.95 V at sf, where a read with the legs at 20 and 24 mV at the strobe does
    not decide, and it has no hysteresis. A scratch bench through the column's drive chain on
    the extracted column, with the latch preset against the expected answer and VDD stepped down
    from 1.62 V in 20 mV steps, gives the lowest VDD at which every read of the macro bench's
    pattern decides (read with an unblown, a 20 kOhm and a 6 kOhm link, PVR with an unblown and
    a 20 kOhm link):

    ======  =======  =======
    Corner  Read     PVR
    ======  =======  =======
    tt      1.06 V   1.06 V
    slow    1.22 V   1.26 V
    fast    0.98 V   0.94 V
    sf      1.02 V   1.10 V
    fs      1.20 V   1.18 V
    ======  =======  =======

    They follow the PMOS threshold of the corner plus 0.14 to 0.25 V. Attempt 1: a detector that
    compares VDD, on a gate only, with a reference a fixed overdrive above a PMOS threshold, fed
    from VCORE by a bias of 20 to 46 nA, whose output shorts one of seven reference devices for
    27 to 51 mV of hysteresis. In the switch bench, with a falling ramp added, it rose at 1.405
    (fs) to 1.542 V (slow) and fell at 1.274 (fs) to 1.408 V (slow), at least 74 mV above the
    lowest deciding VDD, 1.451 to 1.565 V at three sigma at tt, with VDD_OK at most 59 mV while
    VCORE came up alone and a standby current of 0.490 uA at fast. Two faults set it aside. The
    bias current and the reference follow VCORE, about 0.4 V per volt at slow, so with VCORE at
    1.98 V the rise moved to 1.68 V in a scratch run and VDD_OK would never rise at VDD 1.62 V,
    which the sign-off corners, with VCORE at 1.62 V at slow, do not see. And the bias takes 15
    to 30 us to start after VCORE, so the macro's power-up run, which ends 20 us after the start,
    never saw ready (at tt). On the way there the reader fed straight from VCORE let VDD_OK rise
    to 1.8 V while VCORE came up alone, a reader fed from the comparator's mirror never raised
    VDD_OK, and 8 and 16 um2 of holding capacitance slowed the rise at slow to 1.591 V. The
    committed detector is the first one, and the requirement stands on signoff/pending. A
    reference current that does not follow VCORE, and a bias that starts within the settle
    time, are the next attempt.

    Attempt 2: a detector powered from VDD. A long pmos with its gate at VSS (0.42/45 um) pulls
    a sense node up against three times the current of a self-biased reference on VDD, whose
    source resistor is a pmos in triode, so that both currents follow VDD less a pmos threshold
    and the threshold drops out of the trip. Shorting 3.5 um of the sense device gives the
    hysteresis, two long pmos diodes cap the current above every trip, a node fed from VCORE
    through twelve 0.42/20 pmos starts the reference and holds the sense node low while the
    reference is off, and a weak shifter takes the result onto VCORE. In the switch bench, with
    a falling ramp and a start-up run added, it rose at 1.371 (fs) to 1.517 V (sf) and fell at
    1.282 (fs) to 1.476 V (sf), 41 to 89 mV of hysteresis, every fall at least 32 mV above its
    corner's lowest deciding VDD; the rise moved by at most 15 mV between VCORE 1.62 and 1.98 V
    at slow, tt and fast; VDD_OK rose 0.51 to 1.08 us after the start of the macro's 1 us VDD
    ramp, and the standby bench at fast gave 0.580 uA against 0.357 uA. The macro bench at tt
    met every row with it, ready at 11.38 us against 10.33 us. Two faults set it aside. Under
    mismatch (30 samples at tt) the rise spread to a sigma of 147 mV, from 0.99 to 1.87 V at
    the extremes, 1.874 V at three sigma against the 1.62 V of vdd_ok_rise_3sigma, which the
    committed detector meets: at these currents the sense and reference devices run in weak
    inversion, and in some samples the reference never reached its own current before the hold
    let go. And the start-up node charges through nanoamperes: in the stall run of ``make
    supply`` at sf, with VDD held at 1.0 V from 1.3 us, it was still at 0.06 V 3 us after VCORE,
    the sense node rose, and VDD_OK stood high from 3.4 to 4.9 us, long enough to raise
    PWSW_EN (no wrong bit reached the shadow registers, because it fell within the 2 us settle).
    A start-up stack of four devices in place of twelve held VDD_OK under 5 mV through that
    stall in a scratch run of the detector, moved the rise and fall by under 1 mV at sf and slow
    and the start to 1.36 and 1.70 us, but leaves the mismatch as it was. Larger matched devices
    cut the sigma of scratch runs to 0.05 V but slowed the reference so much that VDD_OK rose
    early on the slow ramp. The committed detector is still the first one. A reference with
    more current through larger matched devices, and a hold that waits for the reference to
    settle, are the next attempt. On the way: one 8 um device in place of four 1 um ones had an
    84 mV higher threshold at slow and left the loop without a live state; a start-up fed from
    VDD lost the race to the sense node; a larger mirror on the start-up node released it
    before the reference settled (early rises at 1.07 to 1.2 V); a start current from VCORE
    moved the rise by 35 mV between VCORE 1.62 and 1.98 V; a capacitor on the sense node grew
    the ramp hysteresis to 150 to 200 mV; and with VDD at 1.2 V before VCORE, VDD_OK was high
    for 4.2 us at slow before the start-up acted (detector alone, scratch).

    Attempt 3, the detector now in circuits/power_switch.spice (vdd_ok_detector, commit
    b590469): powered from VDD with nothing self-biased. A 1.5/6 um pmos has its source on VDD
    and its gate on a tap at 0.257 VDD of an 80 MOhm divider of xhigh poly, and works against a
    17 nA sink mirrored from a 30 MOhm resistor on VDD, so it turns on once 0.743 VDD exceeds its
    threshold and the trip follows the corner's pmos threshold as the deciding VDD does. The
    resistor current enters only through the logarithm of the sense device's current. A switch
    on VDD_OK shorts 168 um of the divider's foot for the hysteresis. In the switch bench (one
    corner a run, the tree of b590469) it rose at 1.178 (fast) to 1.562 V (slow) and fell at
    1.111 (fast) to 1.476 V (slow), 56 mV (fs) to 173 mV (tt) above the deciding VDD, with 67 to
    86 mV of hysteresis on the 13.3 mV/us ramps and about 30 mV held. Under 30 mismatch samples
    at tt the rise had a sigma of 16 mV (1.405 V at three sigma) and the fall 18 mV (1.226 V at
    minus three sigma). Scratch runs of the detector alone: the trips moved by at most 4.5 mV
    between VCORE 1.62 and 1.98 V; on the macro's 1 us VDD ramp VDD_OK rose within 0.01 us of
    VDD reaching its level; with VDD held at 1.0 V for 8 us after VCORE, VDD_OK stayed under
    0.02 mV at slow and sf; after a step from 1.62 to 1.0 V it fell in 232 ns at slow and 146 ns
    at sf. The standby bench at fast gave 0.633 uA for the macro against 0.357 uA. On the way:
    a sense gate at VSS with a resistor-fed mirror fell at 1.184 V at fs, 66 mV short, because
    its trip rose from 0.07 V over the threshold cold to 0.28 V hot; a reference fed from VCORE
    moved the trip by 40 to 80 mV over VCORE; a resistor in the sense device's source gave
    0.92 V at fs and 2.0 V at sf. With both resistors on the substrate they are RC lines of
    about 9 us, so with VDD stalled at 1.0 V at sf the tap lagged and the sense device was on
    while the sink was still off, and VDD_OK stood high from 1.64 us; the top seven bars of the
    divider over an n-well on VDD make the tap lead VDD on a rise and cured it, while the bias
    line stays on the substrate so that the sink holds after a drop. A 2/0.5 reader pmos let a
    rising VCORE couple 0.75 V onto the sense node and raised VDD_OK for 3 us in the slow stall,
    and took 323 ns to fall after the step; a minimum reader and 4 um2 from VCORE to its output
    mended both. One version fell 22 mV short at fs, mended by half the hysteresis step and a
    higher tap. The switch bench then read zero cross-conduction, because the detector's 88 nA
    from VDD masked it; the bench now places a copy of the detector on a VDD source of its own
    and takes its current off, and the cross-conduction and idle figures are again those of the
    switch alone. ngspice leaves out the xhigh poly's temperature coefficient; scaling the bias
    resistor by the kit's coefficient (1.10 at -40 C, 0.915 at 85 C) moved the trips by 6 to
    8 mV in scratch runs.

    VDD_OK fell again after the start (attempt 3, second version). The macro bench at slow on
    commit 320478d met every row, but ready rose at 16.4 us against 11.5 us. A rerun of its
    power-up deck with the detector's nodes saved showed VDD_OK rise at 1.31 us, fall at 3.81 us
    and rise again at 8.67 us, with VDD steady at 1.62 V from 1.3 us: the divider's top bars over
    the VDD well lifted TAP to 0.57 V at 2.6 us against 0.40 V at rest, and once BIAS came up the
    sink won until TAP had settled, about 7 us, because at slow VDD ends only 60 mV above the
    trip. The scratch start runs had measured the first rise only. Scratch runs of the detector
    alone on the macro's ramp and on a 1.0 V stall at the five corners tried the number of
    divider bars over the well (2 to 7 of 8; under 7 VDD_OK rose during the stall at tt, fast
    and sf), bias bars over the well (3, 5 or all 10; the glitch stayed, or with all ten VDD_OK
    no longer fell after a step at fast and tt) and the divider's length. Fix: the divider at
    half its length, 40 MOhm in 5.4 mm, so that it settles four times faster with the same ratio.
    VDD_OK then rose once at every corner and stayed high to 30 us, stayed low through the stall
    at every corner, and fell 105 to 223 ns after a step to 1.0 V (1.44 us from 3.6 V at fast).
    A quarter of the length let VDD_OK rise during the stall at fast. The switch bench on commit
    512522a gives rises of 1.173 (fast) to 1.554 V (slow) and falls of 1.117 (fast) to 1.486 V
    (slow), and the standby bench 0.686 uA at fast.

    The stall runs of ``make supply`` on commit 512522a: with VDD held at 1.0 V for 8 us at sf
    and at slow, VDD_OK stayed low, the switch stayed open and the load ran once VDD was up,
    with no wrong bit. With VDD held at 1.4 V at slow, under the ramp trip of 1.554 V, VDD_OK
    was high for a time about 3.8 us into the start and the switch closed: the divider has
    settled by then while the bias line has not, and the sink is still weak. Reads decide at
    1.4 V at slow (1.26 V), and the load ended with no wrong bit. Not mended.

Decision check passed a wrong word at sf, 1.0 V
    In the stall run of ``make supply`` at sf (commit 6cd5a28), with VDD held at 1.0 V for 8 us
    and the chip's power-good high, VDD_OK rose, the load ran at 1.0 V and ended with ready high
    and 110 of the 128 shadow bits wrong: every bit read 1 in both reads of its row, and
    load_error stayed low. At 1.0 V the comparator still decides, on its own offset with the
    legs near VSS, and it decides the same way whatever the preset, so the two reads agree. The
    decision check catches a comparator that does not decide, not one that decides wrong, and
    only a VDD_OK above the lowest deciding VDD (1.10 V at sf) removes this case. It stays a
    listed miss of the stall bench, and VDD_OK's level stands on signoff/pending.
    With the third VDD_OK detector (commit 512522a) the same stall run keeps VDD_OK low until
    VDD is up, and the load ends with no wrong bit.

Column layout
~~~~~~~~~~~~~

The column is drawn by layout/efuse_column.py from the kit's layers, 47.32 um by 369.84 um. From the
bottom: the latch presets, the sense amplifier, the load and reference resistors, the two reference cells, the eight
cells, the SL driver. Rows share a routing channel in pairs, the upper row upside down. Devices
reach the channel tracks (metal 2) on metal 3, and nets that span channels run on metal 4. BL and
REF run side by side at the right edge, each between two ground risers, over the same length. The
input pair and both load sets are placed in common centroid (ABBA). The extraction gives BL
106.4 fF and REF 107.7 fF of wiring.

Facing pins shorted in a shared channel
    Both rows of a pair were first placed from the same left edge. Pins of the two rows met at the
    same x, and their metal 3 drops overlapped or came within 0.02 um (26 places, Magic met3.2).
    Each item of the upside-down row now moves right in 50 nm steps until none of its pins comes
    within 0.665 um of a pin that rises from below past its own track. Pins of one net closer than
    0.3 um merge and share a via. Found by the kit's DRC, Magic's full rules.

Reference resistor shorted by its pins
    The 3.2 kOhm reference (8.7 um) was one segment, so both of its pins sat in one column and
    their drops overlapped. LVS found 5 res_high_po against 6. Every p+ poly resistor now has at
    least two segments.

Dummy drain pins lost
    The dummy drains on REF have gate and source on VSS. Pins gathered by net kept only one of the
    two, which left a lone metal 3 pad (24 places, Magic met3.6). Pins are now kept per terminal.

Latch-up distance in long rows
    Rows of 30 um with taps at their ends left diffusion up to 17 um from a tap (Magic LU.2 and
    LU.3). Taps were added in the middle of three of the SL driver's rows.

Poly contact to p+ diffusion
    The gate bar's contacts sat 0.22 um from the p+ diffusion, under the kit's 0.235 um
    (licon.9 with psdm.5a). The bar was moved 0.03 um further out.

Reference resistors split into devices
    The p+ poly resistors were first drawn as straight segments joined by metal, so the
    extraction held one res_high_po a segment, and the kit's model adds a contact head of about
    300 Ohm to each. The 9.9 kOhm reference had three segments and the 3.2 kOhm one two, with
    nothing like them on BL, and on the extracted column at slow the PVR trip rose from
    10.83 kOhm (schematic) to 11.65 kOhm and the read trip from 3.51 to 3.89 kOhm (trip bench,
    signoff sim). The segments are now joined by poly bends under the resistor marker, so each
    resistor part is one device with two heads, as in the schematic. Magic counts 1.6 um of
    length in each bend, and the segments are shortened by that much, so the extracted lengths
    equal the schematic's.

Link heads
    The first heads held four poly contacts each. At 152 Ohm a contact, the kit's extraction
    figure, they added about 76 Ohm in series with each link, more than the 70 Ohm budget of the
    whole program path, and a head would heat before the body. Each head is now 2 um wide with 35
    contacts, about 4.3 Ohm. The sign-off extraction is capacitance only, so no bench sees this
    resistance; it was found from the contact count. By the same estimate the drawn program path
    adds about 20 Ohm of wire and via resistance, which is not simulated.

Macro bench
~~~~~~~~~~~

Shadow registers sampled before the load ended
    The macro bench first sampled the shadow registers and started its PVR reads 7 us into
    the power-up run. At slow and fs the VDD_OK detector settles up to 4 us after VDD, so the
    load ended at 7.5 us and 8.4 us, and the bench stopped with an error. The PVR reads now
    start at 10.5 us, and the bench fails outright if ready rises within 0.2 us of sampling.

Digital sequencer clock broke the co-simulation
    A digital oscillator in place of the analog clock cut the transient time by about 30%,
    but ngspice rejected time steps after Icarus had advanced, and the Icarus bridge reported
    time reversal. The clock is analog again, reaching the sequencer through its adc_bridge.
    KLU, which factors the macro's matrix about six times faster than the default solver,
    was kept.

Sequencer path in a folder with capitals
    In a clean clone under a folder name with capitals the macro bench stopped: ngspice lowers
    the case of the path in sim_args, and Icarus could not open the compiled sequencer. The
    deck now names it relative to the run folder, and the co-simulation test runs in a folder
    with capitals.

Verify schedule too early at fs
    The macro bench asks for the PVR reads of rows 1 to 7 at fixed times. With the pad driven
    at power-up and released at 2.6 us, the load ended at 9.93 us at fs against 7.53 us at slow
    and 6.93 us at tt, because the load starts only once VPGM_HI has fallen and VDD_OK has
    risen, and both are slowest at fs and -40 C. The first schedule, from 9.2 us, would have
    overrun the load. The reads now start at 11.2 us, and the bench fails if the load ends
    within 0.6 us of the first request or if test_valid does not rise exactly once for each
    request.

Extracted column twice as slow
    Magic extracts each finger of a multi-finger transistor as a device of its own, 267 in the
    column against 107 merged. The macro's read run then took 25.7 minutes at tt on a loaded
    machine, and the Icarus bridge reported time reversals after rejected time steps. The
    benches now simulate Magic's extraction with the parallel fingers of each transistor merged
    by tools/merge_fingers.py and every extracted capacitance kept. One column read gave the
    same access within 0.02 ns in half the time, and the macro bench ran in 13.6 minutes at tt
    with no time reversal.

Power-up
~~~~~~~~

VDD_OK pulse at power-up
    In the slow ramp run of ``make supply`` at slow, VDD_OK first rose at 70 ns, while VCORE
    ramped and VDD was still 0 V. Cause: with VDD absent every device of the VDD_OK stage is
    under its threshold while VCORE rises, and the pin followed VCORE through the drain-to-well
    junction of the 4 um output pmos, whose well is VCORE. The first reading of it, that the pmos
    which pulls VDD_LOW up and the output pmos turn on together, was wrong: a scratch deck of the
    power switch alone at ss and -40 C gave nearly the same peak with VCORE up in 100 ns (0.36 V)
    as in 10 us (0.30 V), and 120 fF of coupling from VCORE to VDD_LOW took it only to 0.33 V.
    Fix: the output pmos cut to 1 um, which is enough for the sequencer's input, and 25 um2 of
    nmos gate from the pin to VSS; the peak fell to 36 mV or less at ss, fs and ff at -40 C and at
    tt in the scratch deck. The switch bench now ends with VCORE up in 100 ns and VDD at 0 V, and
    the project's row vdd_ok_power_up holds the pin under 100 mV at every corner: on a copy with
    the old stage that bench gives 794 mV at slow (a kit buffer on the pin) and misses the row;
    with the fix, 54 mV. VDD_OK on the slow VDD ramp moved from 1.482 to 1.483 V at slow.

Read model
~~~~~~~~~~

Noise of the column not a number at fast
    The model bench's first cut was run at tt and slow only; at fast its .noise run of the
    legs stopped with "noise of onoise_total.m.xcol.xm6 is nan". The kit's nfet_g5v0d10v5
    returns nan for the channel noise of ten devices of the column at ff, 3.6 V and 85 C, and
    ngspice leaves them out of its total. Fix: each such device is counted with the largest
    finite channel noise of the same run and its own other parts (model/efuse_model.py,
    bounded_noise), so the estimate errs high, and the count is printed. The noise is 0.06% of the
    read trip there against 0.94% for mismatch, and model_agreement was met at all five corners
    in ``signoff sim`` (0.20 to 4.77%).

Sign-off time
~~~~~~~~~~~~~

Whole run far over the CI aim
    The first whole run of signoff/efuse128.toml with the extracted column (commit a8582c8, eight
    cores, nothing else running) took 50 minutes in its spec check alone. The two macro runs of
    each corner took 24 to 28 minutes beside 13 processes on eight cores, the 90 mismatch samples
    of the trip bench 1.8 minutes each on average and up to 4 minutes, a third of that in a .dc
    bracket sweep of 1180 steps, and the startup bench 7 to 12.6 minutes a corner with the default
    solver. Fixes: the bracket sweep in 200 Ohm steps (the static crossing at slow moved by 0.01%,
    and the sweep takes 2 s in place of 28 s), the link current read at the corners only and not
    in the mismatch samples, KLU in the startup bench (3.5 minutes at fs, startup figures equal to
    0.01%), the macro's program pulses of 150 ns in slots of 450 ns, and a tester in the macro's
    power-up run that waits for ready before the PVR reads and ends the run after the last answer
    (11.2 us at tt against 14.8 us).

CI still over its aim
    After those cuts the clean-clone CI run took 51 minutes at commit e4d4609, 46 of them in the
    sign-off of signoff/efuse128.toml. Up to thirteen ngspice processes share the eight cores, and
    each then runs about twice as long as alone: a macro run takes 25 to 28 minutes against 11 to
    13 alone. The ten macro runs and the 95 trip runs make up most of the sum. A step argument of
    10 ns in place of 1 ns in the macro's transient left the number of time points unchanged (2261
    against 2264 over the first 2.5 us of the program run), because the clock edges and the
    sequencer's events set the steps. The CI time stands on signoff/pending.

Third round of cuts
    At commit 6feb938: the macro's transients keep ngspice's trtol of 7 (set xtrtol=7), which
    ngspice lowers to 1 for the whole circuit when the sequencer's XSPICE bridges are in it (the
    power-up run took 583 s against 936 s side by side at tt, with every printed figure equal);
    the reads of a trip search run in one ngspice session, which loads the column once in place
    of once a read (61 s against 85 s at tt, the same decisions); mismatch samples at tt search
    the read trip alone, since only the read trip is judged under mismatch there; and mismatch
    samples of the switch bench run its threshold runs only. KLU in the trip reads was tried and
    gave no gain (5.6 to 6.3 s a read against 6.4 to 7.3 s, within the spread of repeated runs).
    The clean-clone CI run then took 47 minutes (2849 s) against 48 and 51 before: the macro's
    runs fell to 18 to 19 minutes from 25 to 28, but the 95 trip runs, which now end the spec
    check, took 0.9 to 2.8 minutes each beside the other benches. The sum of the benches' run
    times alone is about 240 core-minutes, 30 minutes on eight cores with no loss, so the aim
    needs a trip search with fewer reads or fewer runs; the CI time stays on signoff/pending.
    With the model, logic, reset and flow benches added, the run at 48f14dd took 46 minutes
    (2750 s), its spec check 37.5 minutes.

Largest time step of the trip reads
    A largest step of 2 ns in the trip search's reads, in place of 0.5 ns, cut a read by 30%, but
    moved a trip near the comparator's balance by a whole 0.5% search step: with 160 Ohm in
    series with the reference the search reported a move of 180 Ohm against 163 Ohm, and the
    known-asymmetry test in tests/test_trip.py failed. The reads keep 0.5 ns.

Fourth round of cuts
    At commit bd984bb the trip reads alter the link in place instead of reloading the column, run
    in one ngspice session for each preset of the latch, and end 1 ns after the strobe with DOUT
    and the comparator taken 1 ns before its end (473 time points a read against 582). The slow
    and tt corners and the first two mismatch samples at slow printed the same figures as before
    to the last digit. The known-asymmetry test runs its two searches side by side, and make test
    took 80 s against 121 s. A search needs 4.8 reads on average over the 160 searches of the run
    at 48f14dd, close to the fewest that a bisection to 0.5% over their spread of -6.5 to +5.4%
    can need, and a first bracket of 0.35 to 2% gave 4.7 to 5.5 reads on the same trips.

    The macro's runs were timed over the first 2.5 us of the program run at slow (136 s). Its
    matrix has 15506 equations and a time point costs about 80 ms, 74% of it in device evaluation,
    and 961 of its 1546 time points fall within 4 ns after an edge of the sequencer's clock, since
    ngspice cuts the step to a tenth after each breakpoint of the clock source. Tried and dropped:
    the clock from an XSPICE oscillator and from a delay inside the Verilog wrapper (Icarus reported
    time reversals, where ngspice went back from a rejected analog step to before a clock edge
    that Icarus had already taken), clock edges of 5 ns (the same time reversal), a sawtooth clock with two
    breakpoints a cycle (19% fewer time points but no shorter run), and ngspice's device bypass,
    which cut a run by about 8% but moved ready 150 ns later at slow and the peaks on unselected
    links by up to 15% (495 and 600 s for the two runs at slow with it, beside few other runs). The
    macro's ten runs therefore take about 100 core-minutes even without contention, and with
    the 150 mismatch searches of the trip bench, the startup and switch benches and the planted
    faults, the aim of 30 minutes is out of reach without a shorter macro bench.

    The clean-clone CI run at commit 3007514 took 45 minutes (2723 s) and printed the same figure
    for every row as the run at 48f14dd. Its trip runs took longer than in that run (131 against
    120 minutes in all) with the same number of reads, and its macro runs
    less time (76 against 85 minutes), which fits a machine whose speed varies: the same read took
    8.9 to 10.9 s alone in four repeated runs, and 8.3 to 12.0 s with eight side by side. The
    next run, at 723a926, which changed only documents, took 54 minutes (3223 s) with the same
    figures, its macro runs 21.9 to 22.8 minutes each.

Mismatch away from tt out of CI
    The 60 mismatch samples of the trip bench at slow and fast judged only the project's stretch
    rows read_trip_3sigma_extremes and pvr_trip_3sigma_extremes. They now run outside CI in
    ``make mismatch``, 30 samples (seeds 1 to 30) at slow, fast and the two crossed resistor
    corners (Trip under mismatch), and CI judges the model's trip less and plus three times its
    mismatch sigma at slow and fast as four stretch rows in their place. The locked rows keep
    their corners and samples. The trip and model benches were timed at slow with ``signoff sim
    signoff/efuse128.toml BENCH --corner slow --samples 0 -j 1`` on commit bd3343a before and
    after the change, the two side by side and other simulations on the machine:

    =====  =========================  =========================
    Bench  Before                     After
    =====  =========================  =========================
    trip   66.0 s (64.7 s of CPU)     63.7 s (59.6 s of CPU)
    model  34.4 s (33.8 s of CPU)     39.7 s (37.0 s of CPU)
    =====  =========================  =========================

    Both printed the same figures to the last digit, and the model bench four more. The
    differences are within the spread of repeated runs on this machine, since the only other
    change, the column placed first in the trip bench's reads deck (design review R25), adds no
    work. Ten mismatch samples at slow took 55 s of CPU each on average before and 46 s after,
    and the 124 runs of ``make mismatch`` 65 s each with three at once, so the 60 samples left
    out of CI were about 46 to 65 of the 172 CPU-minutes of the clean-clone CI run, which puts
    the next run at 107 to 126 CPU-minutes. ``make mismatch`` took 48 minutes and 134
    CPU-minutes.

Decision check in the macro's power-up run
    The clean-clone CI run at commit 51beb7d, with the two reads of every row and the seven-cycle
    read, took 32.1 minutes and 203.5 CPU-minutes against 29.5 and 172 at bd3343a, although the
    sixty mismatch samples had left it. The power-up run of the macro bench now ends later (ready
    at 10.3 us at tt against 7.1 us, and seven verify slots of 700 ns against 500 ns), and the
    ten macro runs took 163 minutes of wall time in all beside the other benches. A shorter
    power-up run needs a shorter load or fewer verify reads, which the rows of the macro bench
    judge, so nothing was cut. The CI time stands on signoff/pending.

CPU time by bench
    The clean-clone CI run at commit 2c940cb took 31.9 minutes and 198.9 CPU-minutes, with the
    column benches now on the seven-cycle read (73.0 s of CPU against 63.1 s for the trip search
    at slow) and the trip reads running 20 ns past the strobe. Samples of /proc during that run
    (tools/cpu_by_bench.py, README, Time) put 102.1 CPU-minutes in the macro bench, 25.1 in the
    trip bench, 23.8 in the startup bench, 15.8 in the switch bench and 11.5 in the two planted
    faults that rerun the trip bench, and 20 in all the rest. Without the macro bench the run
    would take about 97 CPU-minutes, so the aim of 130 needs the macro's two runs a corner at
    under a third of their cost, and every one of their figures is judged by a row. The macro's
    time points are set by the clock's edges and the sequencer's events (Fourth round of cuts),
    which a designer would not loosen. The next run, at commit 4f8f9a4, which only merged two
    checks of the benches into one, printed the same figure for every row and took 29.0 minutes
    and 181.2 CPU-minutes, 94.3 of them in the macro bench. The CPU time stays on
    signoff/pending.

Fifth round of cuts
    The macro's program run then started at 800 ns in slots of 350 ns (test_pgm 50 ns into the
    slot) in place of 1000 ns and 450 ns, 7.3 us against 9.3 us; the macro bench at slow met
    every row with it, with the selected link at 0.887 of the pad. The sequencer's rest after a
    pulse (Program path, Pulses back to back) brought the slots back to 450 ns, from 800 ns, so
    that test_pgm is low at six clock edges: 9.1 us. The standby bench's transient
    has a largest step of 10 ns in place of 1 ns: 90 s of CPU at fast against 300 s, and
    0.35676 against 0.35709 uA. The switch bench's 160 us ramps have a largest step of 100 ns in
    place of 10 ns: 72 s of CPU at slow against 160 to 290 s a corner with the new VDD_OK
    detector, the VDD_OK rise at 1.5619 against 1.5621 V and the contention at 0.384 against
    0.435 us (commit 320478d). Timed by hand, ngspice reads the macro's deck in about 180 s in
    its default mode, because the kit's transistors hold their model bins inside each subcircuit
    and every instance gets copies; the sign-off's own .spiceinit already sets the HSPICE mode
    (ngbehavior hsa), in which the same deck is read in a few seconds with the same figures, so
    no bench gained from it.

    The clean-clone CI run at commit 16e13dd was green but took 45.6 minutes and 270.1
    CPU-minutes against 29.0 and 181.2 at 4f8f9a4: the macro bench 133.7 CPU-minutes against
    94.3, the unchanged trip bench 38.8 against 22.5, the startup bench 29.2 against 21.0, the
    planted faults 27.4 against 10.0 with one more, while the standby bench fell to 1.3 from
    3.5. Alone after the run, the trip search at slow took 78.7 s of CPU against 73.0 s when it
    was last timed, so the trip bench's growth points at the machine and at more benches sharing
    the cores. The macro bench, though, grew by itself: alone at tt it took 26.0 CPU-minutes
    (1566 s) against 19.2 (1156 s) at commit d138412, with the same ready time, so the third
    VDD_OK detector, whose resistors are 20 kit subcircuits on slow RC lines, made every
    whole-macro run about a third dearer. Why its nodes cost so many time points was not
    looked into. The wall time ended with the startup bench at sf alone for several minutes.
    The CPU time stands on signoff/pending.

    The clean-clone CI run at commit 85a1e0d was green but took 69.4 minutes and 381.5
    CPU-minutes. Two benches changed: the program bench gained its back-to-back run through the
    whole macro (7.4 CPU-minutes at slow for three temperatures), and the macro's program run
    grew from 7.3 to 9.1 us for the sequencer's rest; the macro bench took 164.6 CPU-minutes
    against 133.7. The unchanged benches took more too: trip 59.3 against 38.8, startup 40.7
    against 29.2, switch 21.8 against 14.4, the two planted faults on the column 36.7 against
    20.2. Nothing else ran on the machine, and the kernel counted almost no stolen time. Why
    the same decks took up to half as much CPU time again as in the run before was not looked
    into. The CPU time stands on signoff/pending.

Open failures
~~~~~~~~~~~~~

signoff/pending holds six open items with their reasons: the CI time, the PVR trip under
mismatch at the slow, resistors-low crossing, the architecture's five-cycle read against the
sequencer's seven, the drawn macro with its supply straps (R33), the model's read offset at sf,
and the sequencer's cell count against the architecture's budget.
