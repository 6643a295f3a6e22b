Sequencer
=========

The sequencer (rtl/efuse_sequencer.sv) runs on the 1.8 V core rail in sky130_fd_sc_hd cells from a 20 MHz clock. At power-up it reads each of the eight rows of the macro twice in read mode, with the sense latches preset to 0 and then to 1, writes every row whose two words agree into 128 shadow registers, and then raises ``ready``. A test port lets a wafer tester run program-verify reads and program pulses. Every control that reaches the macro comes straight from a flip-flop, so no decoding glitch can reach a level shifter (a glitch on ``saen`` would fire the comparators). The one exception is ``pwsw_en``, described below.

Reset is asynchronous and active low. ``rst_n`` clears a two-stage reset synchroniser, whose output resets every other flip-flop at once and is released on a clock edge. The asynchronous inputs ``vdd_ok``, ``vdd_good``, ``vpgm_hi``, ``test_pvr_read``, ``test_pgm_en`` and ``test_pgm`` each pass through two flip-flops, and so do the three bits of ``test_row``, which a verify request takes with it.

Ports
-----

=================  =========  =====  =====  ==========================================================
Port               Direction  Width  Reset  Function
=================  =========  =====  =====  ==========================================================
clk                in         1             20 MHz clock
rst_n              in         1             asynchronous reset, active low
vdd_ok             in         1             macro output, VDD can read
vdd_good           in         1             chip power-good, VDD is at least 1.62 V
vpgm_hi            in         1             macro output, the pad is driven above VDD
dout               in         16            row data from the macro
test_pvr_read      in         1             rising edge asks for one program-verify read
test_row           in         3             row for a verify read or a program pulse
test_col           in         4             column for a program pulse
test_din           in         1             data for a program pulse
test_pgm_en        in         1             program mode
test_pgm           in         1             program pulse, timed by the tester
pwsw_en            out        1      0      power switch enable
pre                out        1      1      precharge of BL and REF
rd                 out        1      0      read word-line enable
bl_loadb           out        1      1      bitline load enable, active low
saen               out        1      0      comparator strobe
pvr                out        1      0      program-verify load and reference
pgm                out        1      0      program pulse to the macro
din                out        1      0      program data to the macro
ra                 out        3      0      row address
ca                 out        4      0      column address
test_data          out        16     0      result of the last verify read
test_valid         out        1      0      test_data answers the last verify request
trim               out        128    0      shadow registers, row r in bits 16r+15 to 16r
ready              out        1      0      all eight rows loaded since the supplies were last good
busy               out        1      0      settle wait, load, verify read or waiting request
load_error         out        1      0      four reads of one row in a row without two agreeing words,
                                            high until the next load starts
=================  =========  =====  =====  ==========================================================

Power-up load
-------------

The load waits until ``vdd_ok`` and ``vdd_good`` are both high and ``vpgm_hi`` is low, as seen after the synchronisers. ``pwsw_en`` then rises on the third clock edge after the last of these inputs changed. After 40 cycles (2 us) for VPGM to settle, each row is read twice in read mode with the cycle pattern below. The first read presets the sense latches to 0, the second to 1. A column whose comparator does not decide keeps its preset, so the two words agree only when every column decided. When they agree the word is written into the row of ``trim`` and the load goes on to the next row. When they differ nothing is written and the row is read twice again. Reads follow one another without a gap, so a row takes 14 cycles and a load without a repeated row takes 112 cycles (5.6 us). ``ready`` rises at the capture of the second read of row 7, 152 cycles (7.6 us) after ``pwsw_en``.

=====  ===  ==  ========  ====  ===  ==========================================================
Cycle  pre  rd  bl_loadb  saen  pvr  Event
=====  ===  ==  ========  ====  ===  ==========================================================
0      1    0   1         0     P    precharge, ``ra`` is set
1      1    0   1         1     P    preset strobe
2      0    0   1         0     P
3      0    1   0         0     M
4      0    1   0         1     M    read strobe
5      0    1   0         1     M
6      0    1   0         0     M    ``dout`` is captured on the clock edge that ends this cycle
=====  ===  ==  ========  ====  ===  ==========================================================

P is the preset level (0 for the first read of a row and for a verify, 1 for the second read of a row) and M the mode (0 for the load, 1 for a verify). Cycle 0 is the precharge between reads. PRE holds BL and REF at VSS for a full cycle before the preset strobe, so the comparators see no leg of the previous read and stay idle, and the preset devices of each sense amplifier drive its latch to the level of PVR. ``pvr`` takes the preset level in cycle 0 and the mode in cycle 3, so it is steady for a cycle on either side of the preset strobe, and a skew between the level shifters of PVR and SAEN cannot change a preset. A read that is stopped keeps ``pvr`` for one more cycle, because the stop can come on the edge that ends the preset strobe.

Every disagreement on a row is counted, and the fourth in a row raises ``load_error``. The flag stays high, also once the row has agreed and the load has finished, until the next load starts. The load reads the row again for as long as the supplies stay good, so a VDD that holds ``vdd_ok`` high but is too low for the comparators to decide keeps ``ready`` low, with ``load_error`` high, until VDD rises or a supply falls.

The load starts again from the wait state, with ``ready`` and ``pwsw_en`` low, whenever ``vdd_ok`` or ``vdd_good`` falls or ``vpgm_hi`` rises, at any time. A load that is stopped never captures the row it was reading. Shadow registers are only written by the second read of a row in a load, so the rows that a stopped load has not reached keep their previous values. A stop that lands on the capture edge itself discards that row. The disagreement count and ``load_error`` are cleared when the load starts again after the settle.

``pwsw_en`` is the registered enable gated by ``vpgm_hi`` and ``test_pgm_en`` directly, without the synchronisers, so the switch opens in a gate delay when the pad is driven. This is the only combinational path from an input to an output, and timing constraints should treat it as asynchronous.

Test port
---------

A verify read is served only from the idle state, that is with the supplies good, the pad released (``vpgm_hi`` low), the switch on and settled for 40 cycles, and the shadow registers loaded. A request that comes at any other time is held, with ``busy`` high and ``test_valid`` low, and served once the sequencer is idle. At wafer test this means that a verify asked for while the pad is driven waits until the tester releases the pad. With the pad driven the word lines and the SL pull-down gates sit at the pad's 4.6 V, the legs settle near 0.41 VDD at slow, under the comparator's threshold, and a strobe then leaves the latches as they were, so such a read is never made.

A verify read starts on a rising edge of ``test_pvr_read``, so a pulse of one clock period or a held level both give exactly one read. The edge that takes the request also takes ``test_row`` from its synchroniser, and the verify reads that row whenever it is served, at once from idle or after program mode, a load or a supply restart. A second request before the first is served replaces the row, and only the last request is answered. A request taken on the edge at which a held verify starts leaves that verify's answer invalid and is read next. The read uses the seven cycles above with the latches preset to 0 and ``pvr`` high in cycles 3 to 6, puts ``dout`` on ``test_data``, and leaves ``trim`` unchanged. A strobe that does not decide therefore answers 0 (not blown), never a stale 1. The read starts three to four cycles after the request when the sequencer is idle. ``test_valid`` falls on every new request, two to three cycles after its rising edge because the request passes a synchroniser, and rises with the capture of its answer, 10 to 11 cycles after the request when the sequencer is idle. A tester polls ``test_valid`` no sooner than four cycles after its request. A verify read that is interrupted, because ``vdd_ok`` or ``vdd_good`` falls, ``vpgm_hi`` rises or ``test_pgm_en`` rises, captures nothing. The request stays held and the read is made again from its first cycle once the sequencer is idle.

While ``test_pgm_en`` is high, ``pwsw_en`` is held low and ``pre``, ``rd``, ``bl_loadb`` and ``saen`` stay idle. ``ra``, ``ca`` and ``din`` follow ``test_row``, ``test_col`` and ``test_din`` while no pulse is asked for, and are frozen from the cycle before ``pgm`` rises to the cycle after it falls. A pulse needs the pad driven. ``pgm`` rises two to three cycles after a rising edge of ``test_pgm`` only when the synchronised ``vpgm_hi`` is high as that edge comes out of its synchroniser, and it falls two to three cycles after ``test_pgm`` or ``vpgm_hi`` falls, so its width is kept to within one cycle. After each pulse ``pgm`` rests low for six cycles (300 ns), also when program mode is left and entered again in that time: the SL of a pulse's column takes up to 169 ns to fall under 0.1 V after ``pgm`` falls (slow, 85 C, program path page), and a word line of another row that rose sooner would stress the link of its row in that column. A rising edge of ``test_pgm`` that comes out of its synchroniser in the rest starts its pulse as the rest ends, which shortens the pulse by the wait, and a ``test_pgm`` that rises and falls again within the rest gives no pulse. A tester that keeps ``test_pgm`` low at six clock edges between pulses never meets the rest. A ``test_pgm`` that rises with the pad open gives no pulse, also when the pad is driven later, and the floating VPGM rail is never pulsed. Program mode does not touch ``trim`` or ``ready``, also when it is entered during the settle that follows program mode. Program mode ends when ``test_pgm_en`` falls and ``pgm`` has fallen, so a ``test_pgm`` left high is ignored. When it ends with ``ready`` still high, ``pwsw_en`` rises again and the sequencer waits 40 cycles before it serves a request. A driven pad raises ``vpgm_hi`` and so clears ``ready``, and the load then runs once the pad is released. The tester releases the pad by driving it to the level of VDD and then opening it, or by opening it and waiting for the bleed of the power switch to discharge VPGM. The pad must never be held below VDD once ``vpgm_hi`` has fallen: the switch then turns on into the tester, VPGM sits near VSS with ``vdd_ok`` still high, the legs rise to VDD, and every read gives ones.

The three bits of ``test_row`` pass the synchroniser each on its own, so ``test_row`` must be steady from one cycle before to one cycle after the rising edge of ``test_pvr_read``. In program mode ``test_row``, ``test_col`` and ``test_din`` are sampled without synchronisers, so they must be steady from one cycle before ``test_pgm`` rises until three cycles after it, by when the sequencer has frozen them. The address of a new pulse is taken only in a cycle in which neither ``test_pgm`` nor ``pgm`` is high, so ``test_pgm`` must be low at two clock edges at least between pulses to different links.

Size
----

The RTL has 220 flip-flops: 128 shadow bits, 16 test data bits, the 16-bit word of a row's first read, 18 synchroniser stages, 2 reset stages, 19 registered controls and status bits, a 3-bit state, a 7-bit counter shared by the settle wait and the reads (row, read and cycle), a 3-bit count of the rest after a pulse, 2 bits that count disagreements, the 3-bit verify row, and 3 bits that hold the last request, a waiting request and the last ``test_pgm``. This is well above the architecture's estimate of about 150.

The synthesis of ``make build`` (Yosys with ``read_slang``, ``synth``, ``dfflibmap`` and ``abc`` on sky130_fd_sc_hd__tt_025C_1v80) maps it to 624 cells in Yosys 0.69, 24 over the architecture's limit of 600 cells. Before the rest after a pulse was added it mapped to 593. Other ways of writing the rest (the 7-bit counter shared with the reads, counting up or down, a 3-bit count inside the state logic, a five-stage history of ``pgm``) mapped to 612 to 668 cells, and the one kept is the smallest that also keeps the rest across a program mode left and entered again. 220 of the cells are flip-flops, as in the RTL, and 159 are mux2 cells, most of them the load enables of the 160 captured bits, since the cell library has no flip-flop with both an asynchronous reset and an enable. The state register carries the attribute ``fsm_encoding = "none"``, which keeps its three-bit code. ``synth`` otherwise recodes the six states one-hot, and the RTL before the rest then mapped to 605 cells, 220 of them flip-flops. The load with one read of each row synthesised to 476 cells with the one-hot state, so the second read, its comparison, the retry count, the seven-cycle read and the latched verify row cost 129 cells there.

The flow's own Yosys script, which buffers for timing, counts 740 cells (9,231 um2) with the binary state and 649 cells (8,979 um2) with the one-hot state, and the routed block grows from 12,388 to 12,696 um2 of cells, while the setup slack at slow rises from 0.26 to 0.42 ns (Sequencer flow). The architecture's limit is read against the synthesis of ``make build``, the count that the rest of this page gives.

The entries into program mode and into a verify read are the tasks ``enter_program`` and ``enter_verify``. Program mode is entered from the wait and idle states by one test ahead of the state case.

The stock OpenROAD flow (Sequencer flow) runs in CI as the command bench ``flow`` (benches/flow.py). In the clean-clone CI run at commit 85a1e0d, with the rest after a program pulse, it routed the sequencer with no violation and gave a setup slack of 0.758 ns at slow and a hold slack of 0.112 ns at fast (rows flow_route, flow_setup_slack and flow_hold_slack). The slack of each corner below comes from an earlier run, before the rest, of ``signoff sim signoff/efuse128.toml flow`` on commit 54d3551 with the binary state register, the RTL that commit 2b7e770 then committed unchanged (git blob 4f5ef51). It gave the same bench figures in 212 s with two threads.

=====================  ==========  ==========  ==============
Figure                 Slow        Fast        Bench figure
=====================  ==========  ==========  ==============
setup slack            0.4150 ns   3.4536 ns   0.4150 ns
hold slack             0.3327 ns   0.1128 ns   0.1128 ns
route violations                               0
=====================  ==========  ==========  ==============

The worst setup path runs at slow from ``dout[14]`` through its input buffer, the comparison of the two words and the write enable of row 7 to ``trim[118]``, inside the 5 ns that DOUT leaves before the capture. The comparison is in that path, and it leaves 0.42 ns where the single read left 3.7 ns. The worst hold check is the removal of the reset synchroniser's output at ``trim[118]`` at fast. The routed design has 12,696 um2 of cells at 56% utilisation.

Verification
------------

tb/efuse_sequencer_tb.sv checks the sequencer against a behavioural macro model whose ``dout`` takes the level of ``pvr`` 60 ns after a strobe with ``pre`` high (a preset) and resolves 60 ns after ``saen`` rises in a read, only when ``rd`` is high, ``bl_loadb`` low and ``pre`` low (``dout`` is unknown otherwise). A flag of the bench makes the read strobes keep the latch, as a VDD too low to decide does. A monitor samples every output 1 ns after each clock edge. It takes up a read at its preset strobe, checks that the cycle before had the idle controls with ``ra`` and ``pvr`` already set, and checks the rest of the read against the cycle table, the two reads of each row with their presets, each program pulse against the address rules, and ``pwsw_en`` against ``vpgm_hi`` and ``test_pgm_en`` at every change. The bench covers reset values with no unknown output, a supply ramp with ``vdd_ok`` 5 us ahead of ``vdd_good``, a pad driven at power-up, the load of all rows, verify reads by pulse and by level, program mode with the pad open (no pulse) and a verify asked for in it and served after ``test_row`` has moved, pulses with the pad driven, a pad released during a pulse, ``test_pgm`` left high when program mode ends, restarts on ``vdd_ok``, ``vdd_good`` and ``vpgm_hi`` during the load, verify requests held while the pad is driven and while a load is stopped and answered once the pad is released, ``vdd_ok`` falling in a verify read, a load whose reads never agree (``load_error`` after four rounds, kept after the load ends and cleared by the next load), two pulses on different links with ``test_pgm`` low at two clock edges between them (the second must come after the rest of six cycles, on its own address, shortened by the wait), a ``test_pgm`` that rises and falls within a rest (no pulse), and a reset in operation. Its monitor also counts the cycles that ``pgm`` is low between pulses and reports any pulse that comes after fewer than six. Its macro model keeps ``dout`` unchanged when a strobe comes with the switch open, as the comparators do with the pad driven, so a verify answered in that state reads the old latch and fails the bench. A copy of the RTL that serves a waiting verify from the wait state, as the first design did, failed seven of its checks. It is run with::

    iverilog -g2012 -o efuse_sequencer_tb.vvp tb/efuse_sequencer_tb.sv rtl/efuse_sequencer.sv
    vvp -n efuse_sequencer_tb.vvp

and ends with ``75 passed, 0 failed`` in Icarus 13.0. Copies of the RTL that shorten ``saen`` to one cycle, settle for 39 cycles, drop the gating of ``pwsw_en``, ignore ``vdd_good``, capture two cycles early, write ``trim`` in a verify read, skip the settle after program mode, drive ``pgm`` from the unsynchronised ``test_pgm``, pulse without ``vpgm_hi``, write the first read's word, raise ``load_error`` on the third disagreement, keep it through the next load or read in six cycles each made the bench fail, and so did the RTL before the rest was added (four failed checks). A capture one cycle early, 100 ns after the strobe, was not caught, because the model's ``dout`` has settled 60 ns after it. Freezing the address one cycle later than the design does was not caught either, because the bench never changes the test port while a pulse is pending.

Macro model
-----------

rtl/efuse128_model.sv holds the module ``efuse128``, a behavioural model of the macro that can serve as its Verilog view. Its pins are those of circuits/efuse128.spice in the same order, with ``RA``, ``CA`` and ``DOUT`` as buses (most significant bit first). The model does not run in ngspice and has no timing of the analog blocks other than its parameters.

The supply pins carry presence only. VCORE and VSS are present at 1 and 0. VDD is at the level of the variable ``vdd_volts`` (1.8 V unless set) while its pin is 1, and at 0 V otherwise. VPGM is the pad: driven 1 it is at ``pad_volts`` (4.6 V unless set), driven 0 it is at 0 V, and undriven it is open.

=========  ====================================================================================
Part       Behaviour
=========  ====================================================================================
VDD_OK     high while VCORE is present, rising when VDD reaches ``VDD_OK_RISE_VOLTS`` and
           falling when VDD drops under ``VDD_OK_FALL_VOLTS``
VPGM_HI    high while VCORE is present and the pad is driven more than ``INTERLOCK_VOLTS`` above
           VDD, and for ``BLEED_NS`` after such a pad is opened; a pad brought to the level of VDD
           before it is opened leaves no charge
Switch     closes ``CLOSE_NS`` after PWSW_EN rises if PWSW_EN stays high and VPGM_HI low for that
           time, opens ``OPEN_NS`` after PWSW_EN falls, and opens at once when VPGM_HI rises or
           VCORE goes
Preset     a rising SAEN with PRE high, RD low and BL_LOADB high sets every latch to PVR, and
           DOUT takes it ``DOUT_NS`` after SAEN rose
Read       a rising SAEN in a read decides each column of row RA ``DECIDE_NS`` later against the
           read or PVR trip, as PVR selects, and DOUT takes the result ``DOUT_NS`` after SAEN rose
Program    a pulse on PGM with DIN high, the pad at ``PROGRAM_VOLTS`` or more and the address
           steady, lasting ``BLOW_NS`` or more, sets the addressed link to ``BLOWN_OHMS``
=========  ====================================================================================

A link above the upper trip of the mode reads 1, below the lower trip 0, and between them unknown. The read is unknown when the rail of the drivers is open (switch and pad open), when SAEN comes outside a read or a preset, when RD, PRE, BL_LOADB, RA or PVR changed less than ``SHIFT_NS`` before SAEN rose or moved before the decision while SAEN was high, and when SAEN is shorter than ``DECIDE_NS``. The same timing makes a preset unknown. A read whose strobe meets VDD under ``VDD_DECIDE_VOLTS`` at any time before its decision does not decide, and the latches keep what they held, which is the preset when the sequencer reads. Between ``VDD_DECIDE_VOLTS`` and 1.62 V reads decide. With the rail above VDD (pad driven, or its charge not yet bled) the latches keep what they held as well, as the comparators do with the pad driven. With the pad held below VDD every bit reads 1. DOUT is unknown until the first strobe and low while VCORE is absent.

The preset acts at any VDD in the model, and it is taken as PVR once SAEN has been high for ``DECIDE_NS``. The model has no skew between its pins and no comparator decision during a preset. It counts a PVR that moves less than ``SHIFT_NS`` after a preset strobe falls as a misuse instead, because the preset devices conduct until SAEN has fallen at the output of its own shifter.

A pulse that has the pad above VDD but is cut short, comes from a pad under ``PROGRAM_VOLTS``, or has its address moved while PGM is high marks the link as damaged, and a damaged link reads unknown in both modes. A pulse on another row whose PGM rises less than ``RELEASE_NS`` after a pulse with DIN high fell marks the link of its row in that pulse's column as damaged, because that column's SL is still high as the new word line rises. A pulse with the pad open or at the level of VDD leaves the link as it was. ngspice cannot blow a fuse, so ``BLOW_NS`` is a rule of the model and not a property of the link.

The model counts each misuse of its pins in ``violations`` and prints it with its time:

* PGM high with PWSW_EN high, or during a read (RD high, PRE low, BL_LOADB low or SAEN high), or PWSW_EN or RD rising during PGM;
* RA, CA or DIN moving while PGM is high, less than ``SHIFT_NS`` before PGM rises, or less than ``SHIFT_NS`` after it falls;
* PGM rising on another row less than ``RELEASE_NS`` after a pulse with DIN high fell;
* SAEN outside a read or a preset, less than ``SHIFT_NS`` after a change of RD, PRE, BL_LOADB, RA or PVR, shorter than ``DECIDE_NS``, or with one of them moving while it is high (a change on the edge that lowers SAEN excepted), and a preset with PVR unknown;
* PVR moving less than ``SHIFT_NS`` after a preset strobe falls, on that edge included;
* the pad held below VDD against the closed switch.

It also counts strobes (``strobes``), the presets among them (``presets``), read strobes that could not decide (``undecided``) and program pulses (``pulses``). The tasks ``set_link(row, column, ohms)`` and ``preset(pattern)`` set links, where ``preset`` blows every bit that is 1 in a 128-bit pattern (row r in bits 16r+15 to 16r). The parameter ``INIT_FILE`` names a file for ``$readmemh`` with one 16-bit word a row, row 0 first, whose ones are blown at power-up.

=====================  =========  ==================================================================
Parameter              Default    Source
=====================  =========  ==================================================================
READ_TRIP_LOW_OHMS     2830       lowest read trip of the extracted column over the five corners
READ_TRIP_HIGH_OHMS    3470       highest read trip, same runs
PVR_TRIP_LOW_OHMS      8790       lowest PVR trip, same runs
PVR_TRIP_HIGH_OHMS     10810      highest PVR trip, same runs
UNBLOWN_OHMS           275        unblown link, 250 to 300 Ohm nominal
BLOWN_OHMS             20000      blown link of the specification's pattern rows
VDD_OK_RISE_VOLTS      1.351      VDD_OK rise at tt on the switch bench's rising ramp
VDD_OK_FALL_VOLTS      1.291      VDD_OK fall at tt on the switch bench's falling ramp
VDD_DECIDE_VOLTS       1.06       lowest VDD at which every read of the macro bench's pattern
                                  decides at tt (design notes, VDD_OK under the VDD at which
                                  reads decide)
INTERLOCK_VOLTS        0.1        interlock trip, 0.084 to 0.117 V over the corners
PROGRAM_VOLTS          4.6        program supply of the specification
CLOSE_NS               500        switch closing time after PWSW_EN (power switch, gate shifter)
OPEN_NS                4500       switch opening time after PWSW_EN falls without a trip
BLEED_NS               19000      trapped 20 pF down to the interlock's release at every corner
SHIFT_NS               20         level shifter delay at slow
DECIDE_NS              30         comparator decision time at slow
DOUT_NS                60         strobe to DOUT, as in the model of tb/efuse_sequencer_tb.sv
BLOW_NS                100        rule of the model; the tester's pulses are 200 us nominal
RELEASE_NS             170        longest time from the fall of PGM until the SL of the pulse's
                                  column is under 0.1 V, 169 ns at slow and 85 C (program path
                                  page, back-to-back pulses)
=====================  =========  ==================================================================

tb/efuse128_model_tb.sv checks the model alone: the links of a second instance preset from a file given as ``LINKS_FILE``, the decisions of a link at 275, 2700, 3000, 3600, 6000, 9900 and 20000 Ohm in both modes, the VDD_OK rise and fall on either side of a hysteresis (the bench gives its instance levels of 1.45, 1.40 and 1.3 V of its own), presets to 0 and 1 and a read that overwrites them, a preset with PVR moved 50 ns after the strobe (no misuse), 10 ns before it, under it, on the edge that ends it and 10 ns after it, the preset of a six-cycle read, whose strobe rises with PRE, an address moved under a read strobe after the decision, reads at 1.5 V that decide and at 1.2 V that keep the preset, a dip under a strobe shorter than a cycle, the closing and opening times of the switch, the trip on a driven pad, the latch kept under a driven pad, a preset under a driven pad, a full pulse, a pulse with DIN low, a short pulse, a pulse from a 4.0 V pad, a pulse on another row 150 ns after a pulse with DIN high (a violation, and the link of its row in the first pulse's column damaged) and another 250 ns after one (no violation), an address moved in a pulse, the bleed after the pad opens, a pulse with the pad open, a pulse with PWSW_EN high and the outputs without VCORE. tests/test_logic.py runs it with a links file of its own, 45 checks in all.

Logic bench
-----------

tb/efuse_sequencer_logic_tb.sv places the sequencer around the macro model at 20 MHz. The bench sets VDD through ``vdd_volts`` and drives the chip's power-good ``vdd_good``, which is high from 1.62 V. It drives the pad and the test port as a wafer tester does. It runs these cases in order:

* Power-up. VDD rises from 0 to 1.8 V in 50 mV steps of 200 ns, with no read before power-good, and the load of all eight rows in 16 reads.
* Supply dips. VDD falls to 1.0 V at row 3 of a load while power-good is held high (a power-good that filters short dips), so only ``vdd_ok`` falls. VDD falls to 1.45 V at row 5 of a load, where ``vdd_ok`` stays high and power-good falls. Power-good falls during the settle. Each of the two dips also comes during a verify read, in its cycle 3 or 4, which must be made again once the supplies are back.
* Drifted link. A blown bit of row 2 is set to 6 kOhm. Its verify reads 0 and the next load still reads 1.
* Wafer test. Program mode is entered, the pad is driven 5 us later, and six pulses follow, four with DIN high, then two with DIN high on different rows and columns with ``test_pgm`` low at two clock edges between them. Every link must then hold what the pulses gave it, none damaged. A verify asked for with the pad driven is held until the pad is released at the level of VDD, and is then answered after the reload. The second programming ends with the pad opened from 4.6 V, and no read may come before the rail has bled.
* Program mode edges. With the pad open ``test_pgm`` gives no pulse, and a verify asked for in program mode is answered after the settle. A pad brought to the level of VDD during a pulse ends it within three cycles. Program mode ends once with ``test_pgm`` stuck high and the pad driven, and a verify must still be answered once the pad is released. A verify of row 5 asked for before a pulse on row 0, with ``test_row`` at 0 when it is served, must answer row 5.
* Close requests. Two requests two cycles apart follow a verify under way, at seven offsets from its cycle 2. At the first the second request is taken on the edge that starts the read of the first, and at the second the first request is taken on the capture edge of the verify under way. The second request must be answered.
* Reads that cannot decide. VDD is at 1.0 V with ``vdd_ok`` forced high and power-good held high. The load reads row 0 again and again, ``load_error`` rises on the fourth disagreement, a verify asked for during a repeated read is held, and nothing is written. VDD then returns to 1.8 V, the load must finish right with ``load_error`` still high, and the next load must clear it. A verify in the same state must answer 0.
* A dip under a second read. VDD falls to 1.0 V for 30 ns from 5 ns after the strobe of the second read of row 4, between two clock edges, so the synchroniser never passes on the fall of ``vdd_ok``. The row must be read again and the load must finish right.
* Requests during a load. For each row of the load and each of six requests, the request comes in cycle (row + 2 request) mod 7 of the first read of that row when row + request is even, and of its second read otherwise. The requests are a verify, program mode, a pulse in program mode (with the pad open, so no pulse), ``test_pgm`` outside program mode, ``test_row``, ``test_col`` and ``test_din`` moving for 12 cycles, and the pad driven without program mode and released at the level of VDD. Each of these 48 cases starts from a new link pattern preset in the model while the sequencer is idle, so that a row that the load skips keeps an old value and fails.

Monitors run through the whole bench. They check the static rules of the controls and that none is unknown, each read against the cycle table, and each load read as the first (preset 0) or second (preset 1) read of its row. A preset strobe must come after a full cycle with ``pre`` high, ``rd`` low, ``bl_loadb`` high and ``saen`` low, in which ``ra`` is set, and ``pvr`` must hold from that cycle to the one after the strobe. A load must start at row 0 with ``load_error`` low, at least 40 cycles after ``pwsw_en`` rises, and go on without a gap. The monitors follow ``vdd_ok``, ``vdd_good``, ``vpgm_hi`` and ``test_pgm_en`` through a copy of the two-stage synchroniser, so they know whether the edge after cycle 6 captured or stopped the read. A row must be written at the capture of its second read exactly when the two words agree, and read again otherwise, and a stopped read must capture nothing. ``load_error`` must follow the count of disagreements in a row, and ``ready`` may rise only with the capture of row 7. A load clears ``load_error`` as its cycle 0 starts, and the monitors know a read for a load only in its cycle 3, so ``load_error`` is judged one cycle late and not at all in cycles 0 to 2 of a read that follows a pause. A verify must be preset to 0 and read the row of the last request taken, which the bench follows through a copy of the two-stage synchroniser. The monitors also check ``pgm`` two to three cycles after each edge of ``test_pgm``, or as the rest of six cycles ends for an edge that came in it, a pulse never less than six cycles after the last one fell, and ``pwsw_en`` against ``vpgm_hi`` and ``test_pgm_en`` at every change. Every row written into ``trim`` must equal the read-mode value of its links, and every verify answer the PVR value of the row asked for, or 0 where no strobe can decide. The bench ends with a line such as ``logic bench: 385 checks, 0 failed, 0 monitor faults, 0 model violations`` and with ``failures = N``, the sum of the three counts.

benches/logic.py compiles and runs it (``python3 benches/logic.py --folder DIR``, or as the sign-off bench ``logic`` in $SIGNOFF_DIR) and prints ``failures`` and ``checks``. It exits with 1 and prints no figure when iverilog fails, vvp fails, the bench reaches its limit of 20 ms of simulated time, or the summary is missing, repeated or does not add up. The run takes about 0.6 s in Icarus 13.0 and gives 385 checks and 0 failures.

Copies of the RTL with one slip each were run through the logic bench. The figures of the first rows come from the bench before its back-to-back pulses were added (383 checks); the planted fault and the last row were run on the present bench (385 checks), and the others were not run again:

=====================================================================  ========
Slip                                                                   failures
=====================================================================  ========
the load restarts on ``vdd_ok`` alone (the planted fault)              50
``power_ok`` without ``vpgm_hi``                                       56
``power_ok`` without ``vdd_good``                                      125
a verify stopped by a dip is dropped instead of held                   4
the settle restarts on ``vdd_ok`` alone                                1
settle of 5 cycles                                                     94
settle of 39 cycles                                                    90
no settle after program mode                                           3
a waiting verify served from the wait state (the first design)         62
``pwsw_en`` not gated by ``vpgm_hi``                                   16
capture one cycle early                                                0
capture two cycles early                                               35402
``pgm`` not gated by ``test_pgm_en``                                   1
``saen`` for one cycle                                                 5333
a verify also writes ``trim``                                          4
address and data not frozen during a pulse                             43
``ready`` kept while the pad is driven                                 7
``test_valid`` not cleared by a request                                25
``pgm`` from the unsynchronised ``test_pgm``                           18
``pre`` low in cycle 0                                                 3892
``pre`` low under the preset strobe                                    10403
``pvr`` low in cycle 4 of a verify                                     164
the load restarts without ``vdd_good``                                 7
``ready`` not cleared when a load stops                                0
address and data frozen one cycle later, from the rise of ``pgm``      0
a load that writes the first read's word without the second read       1016
a load that writes the second read's word without comparing it         315
no preset strobe in cycle 1                                            6204
a verify preset to 1                                                   42
``pgm`` without ``vpgm_hi``                                            11
the verify row taken from ``test_row`` when the verify is served       10
a waiting verify served when the two reads of a row disagree           12
a request taken on the edge that starts a held verify is dropped       2
``load_error`` never raised                                            405
``load_error`` raised on the third disagreement                        15
``load_error`` kept through the next load                              10682
the six-cycle read, with the preset strobe in the cycle ``pre`` rises  6502
``pvr`` at the mode from cycle 2 of the second read                    1237
``pvr`` at the preset level only from cycle 1 of the second read       1244
a stopped read lowers ``pvr`` at once                                  5
no rest after a pulse (the planted fault sequencer_no_rest)            37
=====================================================================  ========

A capture at the end of cycle 5 takes ``dout`` 100 ns after the strobe, and the model's ``dout`` has settled 60 ns after it, so that slip reads the same words. Clearing ``ready`` when a load stops changes no behaviour, because ``ready`` is already low in every load. The later freeze was not caught, because the bench holds the test port steady from four cycles before each pulse, as a tester must. The slips of the load's sequence count high because the monitors report every read that follows from the wrong one.

The six-cycle read is the read of the first RTL with presets. Of its 6502 failures, 2448 are reports of the preset rule (a preset strobe straight after cycle 6 of the read before, and ``pvr`` moving as the strobe rises or falls) and 1948 are pin rule violations of the macro model. The slips that move ``pvr`` at an edge of the preset strobe are reported by the preset rule and the model in equal numbers. The last slip moves ``pvr`` only when a stop ends a preset strobe, which two of the requests during a load do, and fails 5 times.

The planted fault tests/faults/load_restart_vdd_ok_only.patch is the first slip. With it the load reads on through a power-good dip and with the pad driven. Where the pad is driven, the presets make the two reads of a row disagree, so no stale row reaches ``trim`` any more. The bench then fails 50 times. 40 are monitor faults on reads that follow a read which the sequencer's synchronised supplies should have stopped, and 10 are checks on the reads and the switch that the load should have stopped.

The planted fault tests/faults/sequencer_no_rest.patch takes the rest out of the condition for a new pulse, so ``pgm`` rises two cycles after it fell when ``test_pgm`` was low at two edges. In the wafer test's back-to-back pulses the macro model then counts one violation and damages the link of row 5, column 3, the monitor reports the pulse, and 35 checks fail: the damaged link reads unknown in every later load and verify. The bench fails 37 times.

Reset test
----------

tb/efuse_sequencer_reset_tb.sv starts with every input unknown and the clock stopped, and applies ``rst_n`` 1 ns later. It samples all 163 output bits 4 ns after the reset, then 1 ns after every rising edge for 10 cycles of reset with the inputs still unknown, 2 cycles with the inputs idle, 20 cycles after the release of the reset between edges, 180 cycles with the supplies good (settle, load and idle, ``dout`` at 0x5A3C), and after a second reset in operation. A bit that is not 0 or 1 at any sample counts once. The test prints each such bit, ``reset test: N samples, M output bits unknown`` and ``unknown_outputs = M``.

benches/reset.py runs it as benches/logic.py runs the logic bench and prints ``unknown_outputs`` and ``samples``. On the RTL it gives 218 samples and 0 unknown outputs. A copy without the reset value of ``test_data`` gave 16 (``test_data[15]`` to ``test_data[0]``), a copy without the reset value of ``ca`` gave 4, a copy without the reset value of ``load_error`` gave 1, and a copy with ``pwsw_en`` left undriven gave 1.

Co-simulation
-------------

tools/cosim.py places the sequencer RTL in an ngspice deck through d_cosim with Icarus. It compiles the RTL with a generated wrapper that has one scalar port for every bit, reads inputs through adc_bridge at half of VCORE, and drives each control through dac_bridge and a kit sky130_fd_sc_hd__buf_2 (sky130_fd_sc_hd__buf_4 for ``ca``, ``din`` and ``pgm``, which reach all sixteen columns) on VCORE. Bits that only the bench reads (``trim``, ``ready``, ``load_error``) leave through dac_bridge alone. The API is given in the module's docstring.

A smoke deck at tt (27 C, VCORE 1.8 V) with ``dout`` tied to 0xA5C3 by resistors from analog sources, 50 fF on every control and all 128 ``trim`` bits monitored ran 8.6 us at 20 MHz. ``pwsw_en`` rose 128 ns after ``vdd_good``, the first preset strobe came 41.0 cycles later, ``pre`` fell at 42.0 and the read strobe rose at 44.0. ``pvr`` rose at 47.0 for the second read and fell at 50.0, ``ready`` rose 7.60 us (152 cycles) after ``pwsw_en``, ``load_error`` stayed low, and all 128 captured bits matched. ngspice took 27 s. tests/test_cosim.py runs the same load with a 100 MHz clock and takes about 15 s. It checks the cycle counts (the preset strobe, the read strobe, ``pvr`` high in cycles 0 to 2 of the second read, and ``ready`` 40 + 8 x 14 cycles after ``pwsw_en``), the row address bits and all 128 bits, and that a missing or broken RTL file, an unknown port name and an unconnected clock are refused.

Design failures
---------------

Back-to-back five-cycle reads leave no precharge, because ``pre`` would rise and fall on the same edge between rows. A sixth cycle with ``pre`` high was added between rows of the load, and with the presets that cycle carried the preset strobe. ``pre`` then rose on the edge that raised ``saen``, while BL and REF still held the legs of the read before, so the comparators could fire on them, and ``pvr`` moved to the mode on the edge on which ``saen`` fell, so a skew between their shifters could flip a preset. The read now has a full cycle of precharge before the preset strobe and keeps ``pvr`` at the preset level until cycle 3. The two reads of a row take 14 cycles and the load 5.6 us, against the 2 us of the architecture's read sequence.

In the first seven-cycle RTL a stop that came during the preset strobe of a second read still lowered ``pvr`` as ``saen`` fell. The preset rule of the logic bench and the macro model both found it in two of the requests during a load (program mode and a driven pad, each raised in cycle 6 of a first read). A stopped read now keeps ``pvr`` for one more cycle.

The first RTL with the latched verify row cleared the waiting request when a verify started. A request taken on that same edge was then dropped, and the older row was answered with ``test_valid`` high. ``enter_verify`` now keeps such a request pending, and the close requests of the logic bench fail without it.

The logic bench first took the row of a request when the tester set it, so a verify that started on the edge that took a newer request counted as a read of the wrong row. The bench now follows ``test_pvr_read`` and ``test_row`` through its own copy of the two-stage synchroniser.

d_cosim with Icarus passes each port through 32-bit words. A 40-bit output set to 0x8000000001 arrived with only bit 32 high, so ``trim`` cannot cross as one port. The wrapper gives every bit a port of its own.

In Icarus 13.0, ``$isunknown`` of a concatenation returned 1 for known values. The testbench tests for unknown bits with a reduction XOR.

A reset held low from its declaration gives no falling edge in Icarus, so the flip-flops with an asynchronous reset stayed unknown until the first clock edge, and the first run of the reset test counted all 162 output bits. The reset test therefore takes ``rst_n`` from unknown to 0 at 1 ns.

slang refuses rise and fall delays on a continuous assignment to a variable, so the switch timing of the macro model is assigned to nets.
