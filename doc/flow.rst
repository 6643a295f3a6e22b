Sequencer flow
==============

flow/run.sh takes the sequencer (rtl/efuse_sequencer.sv, top module ``efuse_sequencer``) through the stock OpenROAD flow for sky130hd, the ORFS Makefile under ``$FLOW_HOME``. The flow runs every stage from Yosys synthesis (``read_slang``) through floorplan, placement, clock tree, global and detailed routing and fill to the final report and GDS. Timing repair and the reports use two corners in one session (``CORNERS = slow fast``). The typical library serves synthesis only.

=======  =================================  ===========================
Corner   Liberty                            Use
=======  =================================  ===========================
slow     sky130_fd_sc_hd__ss_100C_1v60      setup repair, reports
fast     sky130_fd_sc_hd__ff_n40C_1v95      hold repair, reports
=======  =================================  ===========================

The flow works in build/flow/ (``WORK_HOME``), which run.sh empties at every start, so no report of an earlier run can be read. It is run from that folder, because the final extraction writes a scratch file in the current folder. The flow uses two threads unless ``NUM_CORES`` says otherwise.

The command bench ``flow`` is benches/flow.py. It runs flow/run.sh and reads the figures from the flow's reports of that run:

=====================  ==============================================================
Figure                 Source
=====================  ==============================================================
route_violations       ``detailedroute__route__drc_errors`` in logs/.../5_2_route.json
setup_slack_ns         worse of the two corners in reports/.../6_corner_slack.rpt
hold_slack_ns          worse of the two corners in reports/.../6_corner_slack.rpt
period_ns              the clock of results/.../6_final.sdc
=====================  ==============================================================

The slack of each corner is also printed (``setup_slack_slow_ns`` and so on). flow/corner_slack.tcl writes 6_corner_slack.rpt in the final report's session (``POST_FINAL_REPORT_TCL``), after the routed design has been extracted. The worse corner must agree within 1 ps with the flow's own worst slack over all corners (``finish__timing__setup__ws`` and ``finish__timing__hold__ws`` in 6_report.json). The final SDC must hold derates of 0.95 early and 1.05 late. A missing report, key, corner or derate, or a failed flow, makes the bench exit non-zero and print no figure. ``python3 benches/flow.py --reports-only`` reads the reports of an earlier run without running the flow.

Constraints
-----------

flow/efuse_sequencer.sdc constrains the 20 MHz clock ``clk`` (50 ns) with 0.2 ns of setup and 0.05 ns of hold uncertainty, and derates every cell and net delay by 5%, early and late. The flow repairs hold to a margin of 0.1 ns (``HOLD_SLACK_MARGIN``). Inputs are driven by sky130_fd_sc_hd__buf_2 and every output carries 50 fF.

=======================================================  =========  =========  =========================================================
Ports                                                    Max (ns)   Min (ns)   Reason
=======================================================  =========  =========  =========================================================
dout                                                     45 in      0 in       DOUT is valid 5 ns before capture at slow, hold cut
rst_n, vdd_ok, vdd_good, vpgm_hi, test_pvr_read,         10 in      0 in       asynchronous, into synchronisers, hold cut
test_pgm_en, test_pgm
test_row, test_col, test_din                             10 in      0 in       held steady by the tester while sampled, hold cut
pwsw_en, pre, rd, bl_loadb, saen, pvr, pgm, din, ra, ca  20 out     0 out      the macro's level shifters take up to 20 ns at slow
test_data, test_valid, trim, ready, busy, load_error     10 out     0 out      a fifth of the period
=======================================================  =========  =========  =========================================================

The hold check of ``dout`` is cut because the sense-amplifier latches move only while ``saen`` is high. ``saen`` falls one cycle before each capture edge and rises again one cycle after it, for the preset strobe of the next read. The asynchronous inputs and the tester's address and data have no hold or removal relation to ``clk``. Their setup and recovery checks stay, with 10 ns of input delay, to bound their wires. The same port delays bound the combinational path from ``vpgm_hi`` and ``test_pgm_en`` to ``pwsw_en`` to 20 ns. The SDC stops the flow with an error if a port of the RTL belongs to none of the groups above.

The floorplan is set by a core utilisation of 40% with an aspect ratio of 1 and a 2 um margin.

Results
-------

The bench runs in CI. In the clean-clone CI run at commit 85a1e0d, whose sequencer has the rest after a program pulse (Sequencer, Program mode), it printed a setup slack of 0.758 ns at slow (3.642 ns at fast), a hold slack of 0.112 ns at fast (0.333 ns at slow) and no route violation, and the flow's Yosys script mapped the sequencer to 731 instances in 9,291 um2. The run at commit 16e13dd, before the rest, had printed 0.415 ns and 0.113 ns. The figures below, each corner's slack among them, are from an earlier run, before the rest, of ``signoff sim signoff/efuse128.toml flow`` on this machine with two threads, on commit 54d3551 with the binary state register of Sequencer (Size), the RTL that commit 2b7e770 committed (git blob 4f5ef51). The same run on commit 54d3551 itself, with the one-hot state, gave a setup slack of 0.2642 ns at slow and a hold slack of 0.1169 ns at fast.

=====================  ==========  ==========  ==============
Figure                 Slow        Fast        Bench figure
=====================  ==========  ==========  ==============
setup slack            0.4150 ns   3.4536 ns   0.4150 ns
hold slack             0.3327 ns   0.1128 ns   0.1128 ns
route violations                               0
=====================  ==========  ==========  ==============

The worst setup path runs at slow from ``dout[14]`` through its input buffer, the comparison of the two words of a row, the write enable of row 7 and a mux2 to ``trim[118]``, within the 5 ns that DOUT leaves. The worst hold check is the removal of the reset synchroniser's output at ``trim[118]`` at fast. Detailed routing ended with no violation, and no net breaks the antenna rule. The final report counts no slew, capacitance or fanout violation.

===============================  ==========================================
Item                             Value
===============================  ==========================================
instances after synthesis        740, 9,231 um2 (the flow's Yosys script)
flip-flops                       217
combinational cells, inverters   472
port and repair buffers          262
clock buffers and inverters      43
die                              24,310 um2, core 22,641 um2
wall time                        212 s
===============================  ==========================================

The bench fails when the timing is wrong. In a copy of the project whose SDC set a 2 ns clock, the flow ran for 327 s and the bench printed ``setup_slack_ns = -20.4775`` (slow, -19.0417 at fast), with ``route_violations = 0``, and ``signoff sim`` reported the row flow_setup_slack as missed. tests/test_flow.py checks the parsing with a known run and refuses runs with a missing corner line, a corner without a path, a missing route report or key, a missing hold figure, a missing derate, an unparsed line, and corner figures that disagree with the flow's own.

Not covered
-----------

The flow times the port delays from the ideal clock edge, with the clock tree propagated only inside the block. The routed GDS is not checked by DRC or LVS here (the stock flow's ``make lvs`` fails as installed).
