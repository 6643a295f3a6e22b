Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. Each fault they could show with a concrete case is listed below with its severity, the
fix taken into the plan, and the bench or run of this project that covers it. A later review of
the plan added the cases R12 and R13, and a review of the first circuit, with each case simulated
on the kit models, added R14 to R18. A review of that repair and of the second reference word
line added R19 to R22. A review of the drawn column and of the sign-off added R23 to R28. The
decision check and the program rule that answer R24 and R26 were reviewed before they were built
by a reviewer who had no part in them, given the specification and the new sequences, and that
review added R34 to R37. R29, R31 and R32 have entries of their own. R30 and R33 belong to
later work on the trip under mismatch and the drawn macro, and have no entry yet. R30's PVR
trip at the slow, resistors-low crossing and R33's drawn macro with its supply straps stand on
signoff/pending. Where the covering part of an entry below is not built yet, the entry says so
and names its row on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The PVR trip follows the res_high_po reference, whose corner spread and temperature
       coefficient alone move a 10 kOhm reference from 8.3 to 11.7 kOhm at the crossings.
     - erodes pvr_trip
     - Nominal 9.9 kOhm, the centre of the window in logarithm. Leg asymmetry held under 2%.
     - trip bench at the five corners (pvr_trip); trip rows at the crossed resistor corners in
       signoff/crossings.toml; each block's shortest bench at the crossings by ``make
       crossings``, outside CI, with its figures in doc/crossings.rst.
   * - R2
     - The reference leg is no replica of the bitline: MR works as a source follower, the SL
       pull-down is on BL only, and REF had two drains against eight.
     - erodes read_trip, pvr_trip, read_trip_3sigma
     - MR and its replica are 8 um by 2 um. Each reference cell carries a copy of the SL
       pull-down as its select switch and a replica of the program device. REF has six dummy
       drains and a copy of the bitline wire.
     - trip bench at the five corners and with 30 mismatch samples at tt (read_trip_3sigma).
   * - R3
     - At slow and 1.62 V a leg at 0.5 VDD sits below the NMOS threshold, and the comparator
       takes about 0.5 us.
     - breaks read_access
     - NMOS-input comparator only, with the leg at the trip at 0.65 VDD or more at slow.
     - trip bench prints read_leg_fraction and pvr_leg_fraction at every corner. access bench.
   * - R4
     - A one-cycle strobe leaves no time at slow, and a D latch passes the comparator's reset
       level, so one bit value reads right even when the comparator never decides.
     - erodes read_pattern, verify_pattern; can fake read_access
     - Five-cycle read with SAEN high for two cycles, a set-reset latch on the comparator
       outputs behind equal inverters, DOUT captured in cycle 4.
     - macro bench (every column reads 0 after 1 and 1 after 0), access bench (both edges),
       trip bench (latch preset against the expected value).
   * - R5
     - At ss and 85 C the drops of the program path leave a 150 Ohm link 0.587 of VPGM, and a
       low link fails at 80 Ohm in series.
     - breaks program_selected
     - Link of 250 to 300 Ohm (2.7 um2), series resistance of 70 Ohm at most at ss and 85 C.
     - program bench at slow for -40, 27 and 85 C with the link swept.
   * - R6
     - A fast SL edge couples through the fuse node of an unselected cell, so its link sees more
       than 50 mV on the edge.
     - risk to program_unselected
     - Slew-limited SL pull-up, and the figure is the peak over the whole pulse.
     - program bench.
   * - R7
     - Level shifters are bare latches while VCORE is absent, and may wake with a word line and
       a source line on together at wafer test.
     - breaks startup_quiet; risk of unintended blows
     - A VCORE-absent detector in each output domain forces every shifter to its safe state.
     - startup bench, every ramp order, latches preset by .ic to their unsafe state.
   * - R8
     - With VCORE first and VDD late, the load ends before VDD is up, and all 128 bits are
       wrong with no sign.
     - breaks main_function_tt and read_pattern
     - VDD_OK output; the sequencer waits for it and restarts the load when it falls.
     - macro bench (VCORE first, VDD ramped late), the sequencer's own Icarus bench; the VDD
       dip during the strobe of row 3 on transistors by ``make supply``, outside CI, with its
       figures in doc/supply_cases.rst.
   * - R9
     - A tester reset at wafer test raises PWSW_EN while the pad is at 4.6 V and VDD at
       1.62 V, and the switch conducts from the pad into VDD.
     - risk to the product
     - Interlock that holds the switch open while VPGM exceeds VDD by 0.5 V and raises VPGM_HI;
       the sequencer keeps PWSW_EN low while it is high.
     - switch bench in both states with the pad driven at 4.6 V.
   * - R10
     - In the extracted column a blown link cannot be found, because every cell's link has the
       same name and the fuse nodes are not labelled.
     - blind spot on read_access
     - FN0 to FN7, SL, BL and REF labelled; the replacement fails unless exactly one device
       matches; cells are made unique in schematic copies.
     - tests/test_blown.py (known netlist, no match, two matches, garbled input; on an
       extracted column: a committed case with either node order, the label name, no match, two
       matches and a link off SL, and the drawn column built and extracted in the test), and
       column.access_ns in signoff/efuse_column.toml, which blows row 0 of the extracted column
       at every corner.
   * - R11
     - Sign-off runs over the CI aim of 30 minutes.
     - breaks the CI aim
     - Trip search as one .dc sweep and two confirming transients; two macro runs a corner
       with 1 us program pulses.
     - CI time of a clean clone: 69.4 minutes and 381.5 CPU-minutes on eight cores at commit
       85a1e0d, against the aims of 30 minutes and 130 CPU-minutes, 164.6 CPU-minutes of it in
       the macro bench (README, Time). Both stand on signoff/pending (ci_time).
   * - R12
     - The VDD_OK detector can rise at about 1.45 V, below the 1.62 V to which reads are
       budgeted, so a slow ramp or a dip can load wrong trim that nothing reloads.
     - breaks read_pattern on a slow supply ramp
     - The sequencer starts every load, restarts included, only while a chip power-good input
       (vdd_good) is also high; it guarantees VDD of 1.62 V or more.
     - the sequencer's Icarus bench (slow ramp with VDD_OK early, dip); the slow ramp on
       transistors by ``make supply``, outside CI, with its figures in doc/supply_cases.rst.
   * - R13
     - Charge left on VPGM after a power-down at 3.6 V keeps the interlock set at the next
       power-up at 1.8 V, so the load never starts.
     - breaks main_function at power-up after a high-supply power-down
     - A weak discharge of VPGM to VSS while VPGM_HI is high and PGM is low.
     - startup bench, power-up with VPGM precharged to 3.6 V.
   * - R14
     - A verify asked for at wafer test is served with the switch open and the pad driven. RWL,
       RWLR and the SL pull-down gate sit at 4.6 V, the legs settle at 0.41 VDD at slow (REF
       0.669 V at the strobe, under the NMOS threshold), the comparator never decides, and a
       virgin, a 20 kOhm and a virgin bit read 0, 1, 1.
     - breaks verify_pattern at wafer test; a link that did not blow passes its verify
     - The sequencer serves a verify only from its idle state, with the pad released, the
       switch on and settled and the rows loaded. A request made at any other time is held with
       ``busy`` high, and a new output ``test_valid`` rises only with the capture of its answer.
       A verify interrupted by a supply, the pad or program mode captures nothing and is made
       again.
     - the sequencer's Icarus bench (verify held while the pad is driven, held during a stopped
       load and after a supply drop, each answered correctly afterwards, with a macro model that
       keeps the old latch value under a strobe with the switch open); the macro bench at every
       corner (the pad driven at power-up, a verify of row 0 asked for then, all latches preset
       against its answer; figure macro.pad_verify_answers and row 0 in verify_pattern)
   * - R15
     - A 4.6 V pad behind 10 Ohm, driven while the switch is on, at ss, -40 C and VDD 3.6 V: 29.2
       mA into VDD, VPGM 0.71 V above VDD, the coarse interlock tripping only at 0.84 to 0.89 V
       when cold, the fine one disarmed while PWSW_EN was high, and N3 held at VDD, so the
       well junction of the VPGM-side device was forward-biased by 0.7 V for as long as the
       pad was driven. At slow 48.2 mA flowed for 1.8 us that the switch bench did not score.
     - breaks standby_current and the switch's cross-conduction rows under a tester misuse;
       risk of latch-up in the wells
     - One comparator, always on while VCORE is up, trips about 0.1 V above VDD whatever the
       switch does; its trip opens the switch at once through an opener on the gate input and
       ties N3 to VPGM through a 40 um device. While the switch is on, N3 is tied to both
       rails.
     - switch bench at every corner, scored from the pad's edge with 10 and 50 Ohm sources at
       VDD 1.62 and 3.6 V: switch_reverse_contention, switch_reverse_flag, switch_well_bias,
       switch_interlock_trip and its 30-sample row
   * - R16
     - The strobe pulled BL further down than REF at 3.6 V, because the unselected reference
       cell's read device was on and its internal node loaded REF. The trip landed 3 to 5%
       above the static crossing, and the PVR trip at ff, resistors high, 3.6 V, 85 C was
       12.1 to 12.2 kOhm.
     - breaks pvr_trip at a crossed corner
     - Each reference cell has its own word line and row driver, decoded from PVR, so only the
       selected one is on and the strobe moves both legs alike (11.79 kOhm at that corner on
       the schematic column).
     - trip bench in signoff/crossings.toml (ff with resistors high at 3.6 V and 85 C, ss with
       resistors low at 1.62 V and -40 C), rows pvr_trip and read_trip; pvr_trip_shift_pct and
       read_trip_shift_pct at every corner.
   * - R17
     - The trip search fell back to steps of 0.95 and 1.05 and reported 0.99875 of the static
       trip, hiding offsets of 2 to 5%.
     - hides read_trip_3sigma misses
     - Bisection of the transient decision to 0.5% from a widening bracket around the static
       crossing. Every read checks that the comparator decided and that DOUT follows it.
     - tests/test_trip.py (a threshold away from the static trip; 160 Ohm in series with the
       reference on a copy moves the transistor-level trip by 160 Ohm); read_trip_3sigma and
       the mismatch rows at slow and fast.
   * - R18
     - The access bench read back to back with no precharge (PWL times not increasing,
       warnings ignored) and drove one column where the drivers drive sixteen.
     - can fake read_access
     - The sequencer's six-cycle rhythm, command benches fail on ngspice warnings about a
       source or a time point, legs must start each read at VSS, and fifteen columns of gate
       load on the macro's wire estimate sit on every control and read word line.
     - access bench at the five corners; tests/test_column.py, tests/test_measure.py; a copy
       without BL precharge fails.
   * - R19
     - The tester releases the pad by driving it to VSS and opens it late. Once VPGM_HI has
       fallen the switch turns on into the tester: VPGM sits at 7 mV at slow (2.8 mA from VDD)
       and 97 mV at fast (38.7 mA), VDD_OK stays high, both legs rise to VDD at the strobe, and
       a virgin, a 20 kOhm and a virgin bit read 1, 1, 1 in both modes.
     - false verify at wafer test under a misuse of the pad
     - No circuit change: as in R9, a pad held below VDD in the fallback state is a misuse. The
       tester releases the pad at the level of VDD, or opens it and waits for the bleed, and the
       sequencer's reference says so.
     - the macro bench, whose tester drives the pad from 4.6 V back to VDD and then opens it
   * - R20
     - After a new verify request, test_valid stays high for three cycles with the old answer,
       because the request passes a synchroniser, so a tester that polls at once reads the last
       answer as the new one.
     - misread verify if the tester polls early
     - test_valid is documented to fall within four cycles of the request, and a tester polls
       no sooner.
     - the sequencer's Icarus bench (test_valid low within four cycles of a request)
   * - R21
     - Program mode entered again during the settle that follows program mode cleared ready, and
       a full reload rewrote the shadow registers.
     - contradicts the test port's rules
     - The settle clears ready only when the supplies fail.
     - the sequencer's Icarus bench (program mode twice, ready kept, no reload)
   * - R22
     - A test_pgm left high after test_pgm_en falls held the sequencer in program mode with the
       switch open, and a verify request was never served.
     - deadlock under a tester misuse
     - Program mode ends once test_pgm_en and pgm have fallen, whatever test_pgm does.
     - the sequencer's Icarus bench (test_pgm left high, verify served)
   * - R23
     - The macro bench programmed rows 1 to 6 only, so a dead WWL0 or WWL7, or a row-0 read path
       stuck at 0, passed write_pattern, read_pattern and verify_pattern at every corner.
     - blind spot on the pattern rows
     - The pattern has the bits (col % 8, col), a blown bit in every row and every column and a
       different word in every row, and two more bits that give columns 0 and 15 both edges
       within the load, in the same 18 program slots. One drifted link is in row 7 and one in
       row 3. The row-0 latch presets of the read run follow the PVR answer, drifted links
       included.
     - macro bench at the five corners; on a copy with WWL7 cut at its driver the macro bench
       gave 2 write errors at tt and missed write_pattern
   * - R24
     - VDD_OK rises at 0.95 V at sf, where the legs sit at 20 and 24 mV at the strobe and the
       comparator does not decide, so DOUT kept the previous row's value and became a shadow
       row with ready high; at slow, 1.42 V, reads near the trip stayed undecided.
     - wrong shadow bits under a slow or stalled supply
     - Built: every read presets the sense latches while the legs are held at VSS, each row of
       the load is read twice, with the latches preset to 0 and then to 1, and written only when
       both words agree; a row that disagrees is read again, and load_error rises at the fourth
       disagreement. And a VDD_OK detector powered from VDD, whose trip follows the pmos
       threshold of the corner as the deciding VDD does: on the switch bench's ramps it rises at
       1.173 (fast) to 1.554 V (slow) and falls at 1.117 to 1.486 V, at least 50 mV above the
       lowest VDD at which every read decides at each corner (rows vdd_ok_fall_tt to
       vdd_ok_fall_fs), with 55 to 68 mV of hysteresis. Two earlier detectors were set aside
       (design notes, VDD_OK under the VDD at which reads decide).
     - the logic bench (VDD_OK high with strobes that cannot decide, then VDD up: no wrong word
       with ready high); the switch bench's rows at every corner and under mismatch at tt; the
       stall runs of ``make supply`` at sf and slow on commit 512522a, where with VDD held at
       1.0 V VDD_OK stays low, the load waits for VDD and ends with no wrong bit
       (doc/supply_cases.rst). With VDD held at 1.4 V at slow, VDD_OK was high for a time about
       3.8 us into the start, under its ramp trip but above the 1.26 V at which reads decide
       there; the load still ended with no wrong bit.
   * - R34
     - Below about 1.15 V at slow the control shifters no longer swing, so neither the preset nor
       the strobe reaches the latch; both reads of a row then give the word that the latch held,
       they agree, and a stale word is written. The first VDD_OK tripped at 0.95 V in DC at slow
       and stayed high for over 400 us after a step to 1.0 V.
     - breaks the decision check under a deep dip or stall
     - Built with R24's detector: VDD_OK falls at 1.486 V at slow, above the presets' floor,
       and at three sigma under mismatch at tt above 1.11 V (row vdd_ok_fall_3sigma); after a
       step of VDD to 1.0 V it falls in 223 ns at slow and 142 ns at sf.
     - the switch bench's fall rows; scratch runs of the detector alone for the step
       (doc/power_switch.rst, VDD_OK). A dip from 1.62 V to 1.0 V of the whole macro on
       transistors is not built.
   * - R25
     - In a mismatch sample the trip bench's static trip and its transient trip came from
       different draws, because the reads deck placed about 90 drive-chain instances ahead of the
       column; the two correlated at -0.46 (read) and +0.41 (PVR) over ten samples at slow.
     - static trip and trip shift described another circuit
     - Both decks place the column's instance first after the cells, so a sample draws the same
       column in both. The reads deck's own circuit swept at DC then gives the static deck's trip
       exactly (3439.067 and 3655.187 Ohm in samples 1 and 6).
     - ten samples at slow, seeds 1 to 10: correlation +0.69 (read) and +0.60 (PVR), against
       about 0.72 and 0.64 that the comparator's offset, which the DC sweep cannot see, leaves;
       tests/test_trip.py (every deck places the column first)
   * - R26
     - A program request with the pad open pulsed row 5, column 5 from the floating rail at
       slow, and after the pulse SL5 and the fuse nodes of column 5 drifted above VDD.
     - pulse with the pad open
     - A pulse starts only on an edge of test_pgm seen with VPGM_HI high, and ends when
       VPGM_HI falls. The drift was traced: after a pulse the SL driver's slow gate edges leave
       the 300 um pull-up in weak inversion for microseconds while the pull-down is still off,
       so the floating SL and every fuse node of its column, whose program devices are off,
       charge toward the rail; the links see no voltage. With no pulse it no longer arises.
     - the logic bench (pad open, no pulse); the open-pad run of benches/stall.py in ``make
       supply``: no pulse and at most 0.04 mV on any link at fast, 3.6 V (0.07 mV at sf, 0.16 mV
       at slow); the drift in a run of the old sequencer at slow
   * - R27
     - A verify queued behind program mode took test_row when it was served, and answered row
       0's word for a request of row 5 with test_valid high.
     - wrong verify answer
     - test_row passes the request's synchroniser and is latched on the request's edge, and the
       verify reads the latched row.
     - the logic bench (a verify of row 5 held behind a pulse on row 0, test_row moved after the
       request)
   * - R28
     - ``make macro`` failed in a fresh clone, printed no verdict and called the extracted column
       a schematic; the README named neither OpenROAD nor FLOW_HOME, and pip installed into the
       system Python.
     - a user's first command fails
     - ``make macro`` builds the drawn column first and ends with one line that says whether the
       shadow registers match the pattern, or lists the bits that do not. The packages of the
       tests and plots go into a virtual environment under build/. The README lists the tools
       and says which blocks are extracted.
     - ``make macro`` in a clean clone; tests/test_measure.py (the verdict line)
   * - R29
     - The model's read trip was the column's DC crossing plus a small correction, so
       model_agreement moved with the transistors and could hardly fail. Its failure rate
       screened blown links at the PVR trip of the read's own corner, not at wafer test.
     - a check that cannot fail; a failure rate at the wrong conditions
     - The trip is solved from DC sweeps of the parts alone (load pair, reference cells, cells of
       a bit line, SL driver) and the comparator's offset with its kickback from the sense
       amplifier alone, with no use of the column's crossing. Blown links are screened at the PVR
       trip of wafer test (1.8 V, 27 C, the run's process) with its mismatch spread and read at
       the run's corner after the assumed drift (doc/model.rst).
     - model_agreement at the five corners; the planted fault read_reference_pvr_length moves
       the model's read trip out of its window; tests/test_model.py
   * - R31
     - The BL and REF labels exchanged on the drawn column pass DRC, LVS and every bench.
     - none to the circuit; a misleading label in the drawing
     - No change. Sign-off renames every drawn label before Magic extracts the column, netgen
       matches the layout to the schematic by its devices, and the extracted netlist takes the
       schematic's net names from that match. BL and REF are not ports of the column and their
       devices differ (eight cells on BL, two reference cells and six dummy drains on REF), so
       each net is named by what it connects and never by its label. layout/efuse_column.py
       writes each label from the net that its riser was routed for.
     - a scratch copy of commit d138412 with the two labels exchanged in layout/efuse_column.py:
       ``signoff extract`` wrote an extracted column equal to the byte to the one as drawn, and
       the LVS check of signoff/efuse_column.toml passed
   * - R32
     - The datasheet gave no pulse width, pulse count, retry rule or pad current for wafer test,
       no absolute maximum ratings and no power-up time with the pad open, and several pages
       contradicted each other or named a deleted bench.
     - an integrator cannot program or power the part from the datasheet
     - Datasheet, Wafer test: one pulse for each bit that must read 1, its width taken from the
       silicon (200 us in the reference document), verify in PVR after the reload, another round
       for a bit that verifies 0; pad current and the time for 128 bits. Absolute maximum ratings
       from the 5 V devices' gate rating. The power-up time with the pad open. Pages mended to
       name the clean-clone CI run (now the one at 85a1e0d) or the run that made each figure.
     - runs LONG and OPEN of the datasheet (a 200 us pulse at slow, 85 C and fast, -40 C, commit
       d138412; a power-up with the pad open at tt, commit f297dfc); the program bench at eight
       corner and temperature pairs at commit d138412 (program path page)
   * - R35
     - A request whose edge came in the cycle that a held verify started was lost: the verify
       cleared the pending request and answered the older row with test_valid high (1 of 60
       timings in a scratch bench of the proposed sequencer).
     - wrong verify answer
     - A request that arrives in the cycle a verify starts stays pending and is read next, with
       its own row.
     - the logic bench (requests at six offsets around the start of a held verify)
   * - R36
     - VPGM_HI stays high for 5.7 us (ff, 1.8 V) to 11.9 us (fs) after the pad is opened from
       4.6 V, so a test_pgm in that window passes the VPGM_HI rule and empties the trapped rail
       into a link; and a test_pgm already high when VPGM_HI rises would start a pulse late and
       short.
     - damaged link under a tester misuse
     - A pulse starts only on an edge of test_pgm seen with VPGM_HI high. The trapped charge
       cannot be told from a driven pad, so the tester rule stands: the pad is released at the
       level of VDD, or the tester waits for the bleed before a pulse, and the macro model counts
       a pulse from a pad that is not driven as a damaged link.
     - the logic bench (test_pgm high before the pad, pad released mid-pulse); the macro model's
       rules
   * - R37
     - The decision check doubles the reads of a load and adds a compare, against the CI time
       and the sequencer's cell budget of 600.
     - risk to the CI aim and the cell budget
     - Measured, not avoided: the load is 152 cycles with the settle, and the macro's read run is
       longer by that. The sequencer mapped to 605 cells with the state recoded one-hot and to
       593 with its binary code kept, and maps to 624 since the rest after a program pulse
       (doc/sequencer.rst, Size; signoff/pending). The cell budget is the architecture's and gates
       no row of the specification.
     - the clean-clone CI time in the README; ``make build`` (Yosys cell count)
   * - R38
     - Pulses with test_pgm low two edges apart: the new row's WWL rose under the old column's
       SL at VPGM, 0.93 V on an unselected link.
     - damaged link
     - PGM rests low six cycles after each pulse.
     - program bench back-to-back run; logic bench
