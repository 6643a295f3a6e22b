Sequencer
=========

The sequencer (rtl/efuse_sequencer.sv) runs on the 1.8 V core rail in sky130_fd_sc_hd cells from a 20 MHz clock. At power-up it reads the eight rows of the macro in read mode into 128 shadow registers and then raises ``ready``. A test port lets a wafer tester run program-verify reads and program pulses. Every control that reaches the macro comes straight from a flip-flop, so no decoding glitch can reach a level shifter (a glitch on ``saen`` would fire the comparators). The one exception is ``pwsw_en``, described below.

Reset is asynchronous and active low. ``rst_n`` clears a two-stage reset synchroniser, whose output resets every other flip-flop at once and is released on a clock edge. The asynchronous inputs ``vdd_ok``, ``vdd_good``, ``vpgm_hi``, ``test_pvr_read``, ``test_pgm_en`` and ``test_pgm`` each pass through two flip-flops.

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
=================  =========  =====  =====  ==========================================================

Power-up load
-------------

The load waits until ``vdd_ok`` and ``vdd_good`` are both high and ``vpgm_hi`` is low, as seen after the synchronisers. ``pwsw_en`` then rises on the third clock edge after the last of these inputs changed. After 40 cycles (2 us) for VPGM to settle, rows 0 to 7 are read in read mode (``pvr`` low) with the cycle pattern below. A precharge cycle separates two reads, so rows start every six cycles and the load takes 48 cycles. ``ready`` rises at the capture of row 7, 87 cycles (4.35 us) after ``pwsw_en``.

=====  ===  ==  ========  ====  ==========================================================
Cycle  pre  rd  bl_loadb  saen  Event
=====  ===  ==  ========  ====  ==========================================================
0      0    0   1         0     ``ra`` is set (and ``pvr`` for a verify read)
1      0    1   0         0
2      0    1   0         1
3      0    1   0         1
4      0    1   0         0     ``dout`` is captured on the clock edge that ends this cycle
5      1    0   1         0     precharge, only between rows of the load
=====  ===  ==  ========  ====  ==========================================================

The load starts again from the wait state, with ``ready`` and ``pwsw_en`` low, whenever ``vdd_ok`` or ``vdd_good`` falls or ``vpgm_hi`` rises, at any time. A load that is stopped never captures the row it was reading. Shadow registers are only written by the reads of a load, so the rows that a stopped load has not reached keep their previous values. A stop that lands on the capture edge itself discards that row.

``pwsw_en`` is the registered enable gated by ``vpgm_hi`` and ``test_pgm_en`` directly, without the synchronisers, so the switch opens in a gate delay when the pad is driven. This is the only combinational path from an input to an output, and timing constraints should treat it as asynchronous.

Test port
---------

A verify read is served only from the idle state, that is with the supplies good, the pad released (``vpgm_hi`` low), the switch on and settled for 40 cycles, and the shadow registers loaded. A request that comes at any other time is held, with ``busy`` high and ``test_valid`` low, and served once the sequencer is idle. At wafer test this means that a verify asked for while the pad is driven waits until the tester releases the pad. With the pad driven the word lines and the SL pull-down gates sit at the pad's 4.6 V, the legs settle near 0.41 VDD at slow, under the comparator's threshold, and a strobe then leaves the latches as they were, so such a read is never made.

A verify read starts on a rising edge of ``test_pvr_read``, so a pulse of one clock period or a held level both give exactly one read. The read uses the five cycles above with ``pvr`` high and ``ra`` = ``test_row``, puts ``dout`` on ``test_data``, and leaves ``trim`` unchanged. It starts three to four cycles after the request when the sequencer is idle. ``test_valid`` falls on every new request, three to four cycles after its rising edge because the request passes a synchroniser, and rises with the capture of its answer. A tester polls ``test_valid`` no sooner than four cycles after its request. A verify read that is interrupted, because ``vdd_ok`` or ``vdd_good`` falls, ``vpgm_hi`` rises or ``test_pgm_en`` rises, captures nothing. The request stays held and the read is made again from its first cycle once the sequencer is idle.

While ``test_pgm_en`` is high, ``pwsw_en`` is held low and ``pre``, ``rd``, ``bl_loadb`` and ``saen`` stay idle. ``ra``, ``ca`` and ``din`` follow ``test_row``, ``test_col`` and ``test_din`` while no pulse is asked for, and are frozen from the cycle before ``pgm`` rises to the cycle after it falls. ``pgm`` follows ``test_pgm`` two to three cycles late with its width kept to within one cycle. Program mode does not touch ``trim`` or ``ready``, also when it is entered during the settle that follows program mode. Program mode ends when ``test_pgm_en`` falls and ``pgm`` has fallen, so a ``test_pgm`` left high is ignored. When it ends with ``ready`` still high, ``pwsw_en`` rises again and the sequencer waits 40 cycles before it serves a request. A driven pad raises ``vpgm_hi`` and so clears ``ready``, and the load then runs once the pad is released. The tester releases the pad by driving it to the level of VDD and then opening it, or by opening it and waiting for the bleed of the power switch to discharge VPGM. The pad must never be held below VDD once ``vpgm_hi`` has fallen: the switch then turns on into the tester, VPGM sits near VSS with ``vdd_ok`` still high, the legs rise to VDD, and every read gives ones. The tester must hold ``test_row``, ``test_col`` and ``test_din`` steady while a request is served, because they are sampled without synchronisers.

Size
----

The RTL has 187 flip-flops: 128 shadow bits, 16 test data bits, 12 synchroniser stages, 2 reset stages, 18 registered controls and status bits, a 3-bit state, a 6-bit counter shared by the settle wait and the reads, and 2 request bits. This is above the architecture's estimate of about 150, mostly because of the registered controls and the synchronisers.

The synthesis of ``make build`` (Yosys with ``read_slang``, ``synth``, ``dfflibmap`` and ``abc`` on sky130_fd_sc_hd__tt_025C_1v80) maps it to 476 cells in Yosys 0.69, of which 189 are flip-flops. The limit is 600 cells. The routed flow was not run.

The entries into program mode and into a verify read are the tasks ``enter_program`` and ``enter_verify``. Program mode is entered from the wait and idle states by one test ahead of the state case, which synthesises to the same 476 cells. The same tasks called from inside both states gave 541 cells for the same logic, so that form was not kept. Yosys ``equiv_make``, ``equiv_simple -seq 5`` and ``equiv_induct -seq 5`` proved all 231 matched signals of the RTL with the tasks equal to those of the RTL before them.

Verification
------------

tb/efuse_sequencer_tb.sv checks the sequencer against a behavioural macro model whose ``dout`` resolves 60 ns after ``saen`` rises, and only when ``rd`` is high, ``bl_loadb`` low and ``pre`` low (``dout`` is unknown otherwise). A monitor samples every output 1 ns after each clock edge and checks each read against the cycle table, each program pulse against the address rules, and ``pwsw_en`` against ``vpgm_hi`` and ``test_pgm_en`` at every change. The bench covers reset values with no unknown output, a supply ramp with ``vdd_ok`` 5 us ahead of ``vdd_good``, a pad driven at power-up, the load of all rows, verify reads by pulse and by level, program pulses with the pad open and driven, restarts on ``vdd_ok``, ``vdd_good`` and ``vpgm_hi`` during the load, verify requests held while the pad is driven and while a load is stopped and answered once the pad is released, ``vdd_ok`` falling in a verify read, and a reset in operation. Its macro model keeps ``dout`` unchanged when a strobe comes with the switch open, as the comparators do with the pad driven, so a verify answered in that state reads the old latch and fails the bench. A copy of the RTL that serves a waiting verify from the wait state, as the first design did, failed seven of its checks. It is run with::

    iverilog -g2012 -o efuse_sequencer_tb.vvp tb/efuse_sequencer_tb.sv rtl/efuse_sequencer.sv
    vvp -n efuse_sequencer_tb.vvp

and ends with ``59 passed, 0 failed`` in Icarus 13.0. Mutations of the RTL that shorten ``saen`` to one cycle, settle for 39 cycles, drop the gating of ``pwsw_en``, ignore ``vdd_good``, capture one cycle early, write ``trim`` in a verify read, skip the settle after program mode, or drive ``pgm`` from the unsynchronised ``test_pgm`` each made the bench fail. Freezing the address one cycle later than the design does was not caught, because the bench never changes the test port while a pulse is pending.

Macro model
-----------

rtl/efuse128_model.sv holds the module ``efuse128``, a behavioural model of the macro that can serve as its Verilog view. Its pins are those of circuits/efuse128.spice in the same order, with ``RA``, ``CA`` and ``DOUT`` as buses (most significant bit first). The model does not run in ngspice and has no timing of the analog blocks other than its parameters.

The supply pins carry presence only. VCORE and VSS are present at 1 and 0. VDD is at the level of the variable ``vdd_volts`` (1.8 V unless set) while its pin is 1, and at 0 V otherwise. VPGM is the pad: driven 1 it is at ``pad_volts`` (4.6 V unless set), driven 0 it is at 0 V, and undriven it is open.

=========  ====================================================================================
Part       Behaviour
=========  ====================================================================================
VDD_OK     high while VCORE is present and VDD is at ``VDD_OK_VOLTS`` or more
VPGM_HI    high while VCORE is present and the pad is driven more than ``INTERLOCK_VOLTS`` above
           VDD, and for ``BLEED_NS`` after such a pad is opened; a pad brought to the level of VDD
           before it is opened leaves no charge
Switch     closes ``CLOSE_NS`` after PWSW_EN rises if PWSW_EN stays high and VPGM_HI low for that
           time, opens ``OPEN_NS`` after PWSW_EN falls, and opens at once when VPGM_HI rises or
           VCORE goes
Read       a rising SAEN decides each column of row RA ``DECIDE_NS`` later against the read or
           PVR trip, as PVR selects, and DOUT takes the result ``DOUT_NS`` after SAEN rose
Program    a pulse on PGM with DIN high, the pad at ``PROGRAM_VOLTS`` or more and the address
           steady, lasting ``BLOW_NS`` or more, sets the addressed link to ``BLOWN_OHMS``
=========  ====================================================================================

A link above the upper trip of the mode reads 1, below the lower trip 0, and between them unknown. The read is unknown when the rail of the drivers is open (switch and pad open), when VDD is under ``VDD_READ_VOLTS``, when SAEN comes outside a read (RD low, PRE high or BL_LOADB high), when RD, PRE, BL_LOADB, RA or PVR changed less than ``SHIFT_NS`` before SAEN rose or while it was high, and when SAEN is shorter than ``DECIDE_NS``. With the rail above VDD (pad driven, or its charge not yet bled) the latches keep what they held, as the comparators do with the pad driven. With the pad held below VDD every bit reads 1. DOUT is unknown until the first strobe and low while VCORE is absent.

A pulse that has the pad above VDD but is cut short, comes from a pad under ``PROGRAM_VOLTS``, or has its address moved while PGM is high marks the link as damaged, and a damaged link reads unknown in both modes. A pulse with the pad open or at the level of VDD leaves the link as it was. ngspice cannot blow a fuse, so ``BLOW_NS`` is a rule of the model and not a property of the link.

The model counts each misuse of its pins in ``violations`` and prints it with its time:

* PGM high with PWSW_EN high, or during a read (RD high, PRE low, BL_LOADB low or SAEN high), or PWSW_EN or RD rising during PGM;
* RA, CA or DIN moving while PGM is high, less than ``SHIFT_NS`` before PGM rises, or less than ``SHIFT_NS`` after it falls;
* SAEN outside a read, too soon after a change of the read controls, shorter than ``DECIDE_NS``, or with the controls moving while it is high;
* the pad held below VDD against the closed switch.

It also counts strobes (``strobes``), strobes that could not decide (``undecided``) and program pulses (``pulses``). The tasks ``set_link(row, column, ohms)`` and ``preset(pattern)`` set links, where ``preset`` blows every bit that is 1 in a 128-bit pattern (row r in bits 16r+15 to 16r). The parameter ``INIT_FILE`` names a file for ``$readmemh`` with one 16-bit word a row, row 0 first, whose ones are blown at power-up.

=====================  =========  ==================================================================
Parameter              Default    Source
=====================  =========  ==================================================================
READ_TRIP_LOW_OHMS     2830       lowest read trip of the extracted column over the five corners
READ_TRIP_HIGH_OHMS    3470       highest read trip, same runs
PVR_TRIP_LOW_OHMS      8790       lowest PVR trip, same runs
PVR_TRIP_HIGH_OHMS     10810      highest PVR trip, same runs
UNBLOWN_OHMS           275        unblown link, 250 to 300 Ohm nominal
BLOWN_OHMS             20000      blown link of the specification's pattern rows
VDD_OK_VOLTS           1.2        VDD_OK rise at tt in the switch bench
VDD_READ_VOLTS         1.62       lowest VDD of the specification
INTERLOCK_VOLTS        0.1        interlock trip, 0.084 to 0.117 V over the corners
PROGRAM_VOLTS          4.6        program supply of the specification
CLOSE_NS               500        switch closing time after PWSW_EN (power switch, gate shifter)
OPEN_NS                4500       switch opening time after PWSW_EN falls without a trip
BLEED_NS               19000      trapped 20 pF down to the interlock's release at every corner
SHIFT_NS               20         level shifter delay at slow
DECIDE_NS              30         comparator decision time at slow
DOUT_NS                60         strobe to DOUT, as in the model of tb/efuse_sequencer_tb.sv
BLOW_NS                100        rule of the model; the tester's pulses are 200 us nominal
=====================  =========  ==================================================================

tb/efuse128_model_tb.sv checks the model alone: the links of a second instance preset from a file given as ``LINKS_FILE``, the decisions of a link at 275, 2700, 3000, 3600, 6000, 9900 and 20000 Ohm in both modes, the VDD_OK threshold, the closing and opening times of the switch, the trip on a driven pad, the latch kept under a driven pad, a full pulse, a pulse with DIN low, a short pulse, a pulse from a 4.0 V pad, an address moved in a pulse, the bleed after the pad opens, a pulse with the pad open, a pulse with PWSW_EN high and the outputs without VCORE. tests/test_logic.py runs it with a links file of its own, 24 checks in all.

Logic bench
-----------

tb/efuse_sequencer_logic_tb.sv places the sequencer around the macro model at 20 MHz. The bench sets VDD through ``vdd_volts`` and drives the chip's power-good ``vdd_good``, which is high from 1.62 V. It drives the pad and the test port as a wafer tester does. It runs these cases in order:

* Power-up. VDD rises from 0 to 1.8 V in 50 mV steps of 200 ns, with no read before power-good, and the load of all eight rows.
* Supply dips. VDD falls to 1.0 V at row 3 of a load while power-good is held high (a power-good that filters short dips), so only ``vdd_ok`` falls. VDD falls to 1.45 V at row 5 of a load, where ``vdd_ok`` stays high and power-good falls. Power-good falls during the settle. Each of the two dips also comes during a verify read, which must be made again once the supplies are back.
* Drifted link. A blown bit of row 2 is set to 6 kOhm. Its verify reads 0 and the next load still reads 1.
* Wafer test. Program mode is entered, the pad is driven 5 us later, and six pulses follow, four with DIN high. A verify asked for with the pad driven is held until the pad is released at the level of VDD, and is then answered after the reload. The second programming ends with the pad opened from 4.6 V, and no read may come before the rail has bled. A pulse with the pad open blows nothing. Program mode ends once with ``test_pgm`` stuck high, and a verify must still be answered.
* Requests during a load. For each row of the load and each of six requests, the request comes at step (row + 2 request) mod 5 of that row's read. The requests are a verify, program mode, a pulse in program mode, ``test_pgm`` outside program mode, ``test_row``, ``test_col`` and ``test_din`` moving for 12 cycles, and the pad driven without program mode and released at the level of VDD. Each of these 48 cases starts from a new link pattern preset in the model while the sequencer is idle, so that a row that the load skips keeps an old value and fails.

Monitors run through the whole bench. They check the static rules of the controls and that none is unknown, each read against the cycle table, the rows of a load in order from row 0 with one precharge cycle between them, the first read at least 40 cycles after ``pwsw_en`` rises, ``pgm`` two to three cycles after each edge of ``test_pgm``, and ``pwsw_en`` against ``vpgm_hi`` and ``test_pgm_en`` at every change. Every row written into ``trim`` must equal the read-mode value of its links, and every verify answer the PVR value of the row asked for. The bench ends with a line such as ``logic bench: 341 checks, 0 failed, 0 monitor faults, 0 model violations`` and with ``failures = N``, the sum of the three counts.

benches/logic.py compiles and runs it (``python3 benches/logic.py --folder DIR``, or as the sign-off bench ``logic`` in $SIGNOFF_DIR) and prints ``failures`` and ``checks``. It exits with 1 and prints no figure when iverilog fails, vvp fails, the bench reaches its limit of 20 ms of simulated time, or the summary is missing, repeated or does not add up. The run takes about 0.3 s in Icarus 13.0 and gives 341 checks and 0 failures.

Copies of the RTL with one slip each were run through the logic bench:

=================================================================  ========
Slip                                                               failures
=================================================================  ========
the load restarts on ``vdd_ok`` alone (the planted fault)          41
``power_ok`` without ``vpgm_hi``                                   52
a verify stopped by a dip is dropped instead of held               4
the settle restarts on ``vdd_ok`` alone                            1
settle of 5 cycles                                                 107
settle of 39 cycles                                                82
a waiting verify served from the wait state (the first design)     10
``pwsw_en`` not gated by ``vpgm_hi``                               16
capture one cycle early                                            3
``pgm`` not gated by ``test_pgm_en``                               2
``saen`` for one cycle                                             576
a verify also writes ``trim``                                      22
address and data not frozen during a pulse                         32
``ready`` kept while the pad is driven                             4
``test_valid`` not cleared by a request                            20
``pgm`` from the unsynchronised ``test_pgm``                       33
no precharge cycle between rows                                    136
``pvr`` low in cycle 2 of a verify                                 47
the load restarts without ``vdd_good``                             4
``ready`` not cleared when a load stops                            0
address and data frozen one cycle later, from the rise of ``pgm``  0
=================================================================  ========

Clearing ``ready`` when a load stops changes no behaviour, because ``ready`` is already low in every load. The later freeze was not caught, because the bench holds the test port steady from four cycles before each pulse, as a tester must.

The planted fault tests/faults/load_restart_vdd_ok_only.patch is the first slip. With it the load reads on through a power-good dip, writes unknown rows into ``trim``, and keeps reading with the pad driven, which writes rows that the latches held from before.

Reset test
----------

tb/efuse_sequencer_reset_tb.sv starts with every input unknown and the clock stopped, and applies ``rst_n`` 1 ns later. It samples all 162 output bits 4 ns after the reset, then 1 ns after every rising edge for 10 cycles of reset with the inputs still unknown, 2 cycles with the inputs idle, 20 cycles after the release of the reset between edges, 160 cycles with the supplies good (settle, load and idle, ``dout`` at 0x5A3C), and after a second reset in operation. A bit that is not 0 or 1 at any sample counts once. The test prints each such bit, ``reset test: N samples, M output bits unknown`` and ``unknown_outputs = M``.

benches/reset.py runs it as benches/logic.py runs the logic bench and prints ``unknown_outputs`` and ``samples``. On the RTL it gives 198 samples and 0 unknown outputs. A copy without the reset value of ``test_data`` gave 16 (``test_data[15]`` to ``test_data[0]``), a copy without the reset value of ``ca`` gave 4, and a copy with ``pwsw_en`` left undriven gave 1.

Co-simulation
-------------

tools/cosim.py places the sequencer RTL in an ngspice deck through d_cosim with Icarus. It compiles the RTL with a generated wrapper that has one scalar port for every bit, reads inputs through adc_bridge at half of VCORE, and drives each control through dac_bridge and a kit sky130_fd_sc_hd__buf_2 (sky130_fd_sc_hd__buf_4 for ``ca``, ``din`` and ``pgm``, which reach all sixteen columns) on VCORE. Bits that only the bench reads (``trim``, ``ready``) leave through dac_bridge alone. The API is given in the module's docstring.

A smoke deck at tt (27 C, VCORE 1.8 V) with ``dout`` tied to 0xA5C3 by resistors from analog sources, 50 fF on every control and all 128 ``trim`` bits monitored ran 5.4 us at 20 MHz. ``pwsw_en`` rose 123 ns after ``vdd_good``, ``pre`` fell 40.0 cycles later, ``rd`` and ``saen`` followed the cycle table, ``ready`` rose 4.35 us after ``pwsw_en``, and all 128 captured bits matched. ngspice took 16 s, of which 11 s were the transient. tests/test_cosim.py runs the same load with a 100 MHz clock and takes about 11 s, and checks the cycle counts, the row address bits and all 128 bits, and that a missing or broken RTL file, an unknown port name and an unconnected clock are refused.

Design failures
---------------

Back-to-back five-cycle reads leave no precharge, because ``pre`` would rise and fall on the same edge between rows. A sixth cycle with ``pre`` high was added between rows of the load, so the load takes 2.4 us instead of the 2 us in the architecture's read sequence.

d_cosim with Icarus passes each port through 32-bit words. A 40-bit output set to 0x8000000001 arrived with only bit 32 high, so ``trim`` cannot cross as one port. The wrapper gives every bit a port of its own.

In Icarus 13.0, ``$isunknown`` of a concatenation returned 1 for known values. The testbench tests for unknown bits with a reduction XOR.

A reset held low from its declaration gives no falling edge in Icarus, so the flip-flops with an asynchronous reset stayed unknown until the first clock edge, and the first run of the reset test counted all 162 output bits. The reset test therefore takes ``rst_n`` from unknown to 0 at 1 ns.

slang refuses rise and fall delays on a continuous assignment to a variable, so the switch timing of the macro model is assigned to nets.
