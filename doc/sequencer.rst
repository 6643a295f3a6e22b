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

The synthesis of ``make build`` (Yosys with ``read_slang``, ``synth``, ``dfflibmap`` and ``abc`` on sky130_fd_sc_hd__tt_025C_1v80) maps it to 589 cells, of which 189 are flip-flops. The same recipe gave 485 cells for the design before the verify repair, whose trim multiplexers ABC mapped to mux2 cells where it now maps most of them to a nand2 and an o21ai each. The limit is 600 cells. The routed flow was not run.

Verification
------------

tb/efuse_sequencer_tb.sv checks the sequencer against a behavioural macro model whose ``dout`` resolves 60 ns after ``saen`` rises, and only when ``rd`` is high, ``bl_loadb`` low and ``pre`` low (``dout`` is unknown otherwise). A monitor samples every output 1 ns after each clock edge and checks each read against the cycle table, each program pulse against the address rules, and ``pwsw_en`` against ``vpgm_hi`` and ``test_pgm_en`` at every change. The bench covers reset values with no unknown output, a supply ramp with ``vdd_ok`` 5 us ahead of ``vdd_good``, a pad driven at power-up, the load of all rows, verify reads by pulse and by level, program pulses with the pad open and driven, restarts on ``vdd_ok``, ``vdd_good`` and ``vpgm_hi`` during the load, verify requests held while the pad is driven and while a load is stopped and answered once the pad is released, ``vdd_ok`` falling in a verify read, and a reset in operation. Its macro model keeps ``dout`` unchanged when a strobe comes with the switch open, as the comparators do with the pad driven, so a verify answered in that state reads the old latch and fails the bench. A copy of the RTL that serves a waiting verify from the wait state, as the first design did, failed seven of its checks. It is run with::

    iverilog -g2012 -o efuse_sequencer_tb.vvp tb/efuse_sequencer_tb.sv rtl/efuse_sequencer.sv
    vvp -n efuse_sequencer_tb.vvp

and ends with ``59 passed, 0 failed`` in Icarus 13.0. Mutations of the RTL that shorten ``saen`` to one cycle, settle for 39 cycles, drop the gating of ``pwsw_en``, ignore ``vdd_good``, capture one cycle early, write ``trim`` in a verify read, skip the settle after program mode, or drive ``pgm`` from the unsynchronised ``test_pgm`` each made the bench fail. Freezing the address one cycle later than the design does was not caught, because the bench never changes the test port while a pulse is pending.

Co-simulation
-------------

tools/cosim.py places the sequencer RTL in an ngspice deck through d_cosim with Icarus. It compiles the RTL with a generated wrapper that has one scalar port for every bit, reads inputs through adc_bridge at half of VCORE, and drives each control through dac_bridge and a kit sky130_fd_sc_hd__buf_2 (sky130_fd_sc_hd__buf_4 for ``ca``, ``din`` and ``pgm``, which reach all sixteen columns) on VCORE. Bits that only the bench reads (``trim``, ``ready``) leave through dac_bridge alone. The API is given in the module's docstring.

A smoke deck at tt (27 C, VCORE 1.8 V) with ``dout`` tied to 0xA5C3 by resistors from analog sources, 50 fF on every control and all 128 ``trim`` bits monitored ran 5.4 us at 20 MHz. ``pwsw_en`` rose 123 ns after ``vdd_good``, ``pre`` fell 40.0 cycles later, ``rd`` and ``saen`` followed the cycle table, ``ready`` rose 4.35 us after ``pwsw_en``, and all 128 captured bits matched. ngspice took 16 s, of which 11 s were the transient. tests/test_cosim.py runs the same load with a 100 MHz clock and takes about 11 s, and checks the cycle counts, the row address bits and all 128 bits, and that a missing or broken RTL file, an unknown port name and an unconnected clock are refused.

Design failures
---------------

Back-to-back five-cycle reads leave no precharge, because ``pre`` would rise and fall on the same edge between rows. A sixth cycle with ``pre`` high was added between rows of the load, so the load takes 2.4 us instead of the 2 us in the architecture's read sequence.

d_cosim with Icarus passes each port through 32-bit words. A 40-bit output set to 0x8000000001 arrived with only bit 32 high, so ``trim`` cannot cross as one port. The wrapper gives every bit a port of its own.

In Icarus 13.0, ``$isunknown`` of a concatenation returned 1 for known values. The testbench tests for unknown bits with a reduction XOR.
