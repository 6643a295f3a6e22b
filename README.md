# efuse128

efuse128 is a 128-bit eFuse one-time-programmable macro for SKY130, built from the kit's 5 V
devices only (nfet_g5v0d10v5 and pfet_g5v0d10v5). Eight rows of sixteen dual-port cells hold
the analog trim of a biosensor chip. At power-up a SystemVerilog sequencer on the 1.8 V core
rail reads every row in read mode into 128 shadow registers. It reads each row twice, with the
sense latches preset to 0 and then to 1, and keeps a word only when both reads agree, so that a
comparator that did not decide never leaves a stale bit. Links are blown once, at wafer
test, from a 4.6 V pad; after packaging the pad is open and the macro runs from VDD alone
(1.62 to 3.6 V, -40 to 85 C).

Each bit line is compared with a reference leg of its own column. Both legs are precharged to
VSS and pulled up by identical mode-selected loads, so the trip is a resistance ratio: about
9.9 kOhm in program-verify-read (PVR) and 3.2 kOhm in read. A link that passed PVR can drift
by a factor of three before it reads zero.

```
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
```

Each reference cell has a word line and a row driver of its own, decoded from PVR, so that only
the selected reference loads REF when the comparator strobes (design review R16). The
architecture's plan had one ninth row driver for both.

## Results

Figures from `.ci/run` on a clean clone at commit 85a1e0d (`signoff run` of each configuration in
signoff/, eight cores), which ended in SIGNOFF PASS on all three with every planted fault caught.
In every bench of signoff/efuse128.toml that holds the column, the column is Magic's extraction
of the drawn layout, with the fingers of each transistor merged and every extracted capacitance
kept. The power switch, VCORE detectors, row drivers, control shifters and the sequencer's kit
buffers stay schematic. Where a row runs at several corners, the worst value and its corner are
given. Rows not yet met or built, and the project's open items, stand in signoff/pending.

| Row | Limit | Figure | Corner | Column | Status |
|---|---|---|---|---|---|
| main_function_tt (macro.read_errors) | 0 bits | 0 | tt | extracted | met |
| write_pattern, read_pattern, verify_pattern, drifted_link_read | 0 bits | 0 | all five | extracted | met |
| pvr_trip | 8 to 12 kOhm | 8.75 to 10.70 | fast, slow | extracted | met |
| read_trip | 2 to 5 kOhm | 2.83 to 3.44 | fast, slow | extracted | met |
| read_trip_over_link | 5 or more | 10.61 | sf | extracted | met |
| read_trip_3sigma (stretch) | 2 to 5 kOhm | 2.90 to 3.38 | tt, 30 samples, seeds 1 to 30 | extracted | met |
| program_selected | 0.6 or more | 0.809 | slow, 85 C | schematic (no column in the bench) | met |
| program_unselected | under 50 mV | 16.3 mV (11.7 mV in two pulses back to back) | slow, -40 C | schematic for one pulse; extracted in the whole macro for two back to back | met |
| standby_current | under 1 uA | 0.686 uA | fast | extracted | met |
| switch_cross_program | under 1 uA | 0.00016 uA | sf | no column in the bench | met |
| switch_cross_fallback | under 1 uA | 0.00028 uA | sf | no column in the bench | met |
| read_supply | under 15 mA | 2.69 mA | tt | extracted | met |
| unblown_link_current | under 2 mA | 0.517 mA | fast | extracted | met |
| startup_fallback | under 100 mV | 0.50 mV | fs | extracted | met |
| startup_quiet | under 50 mV | 0.32 mV | fs | extracted | met |
| read_access | under 200 ns | 55.7 ns | slow | extracted | met |
| model_agreement | under 15% | 12.65% | sf | extracted | met |
| logic_bench (logic.failures) | 0 | 0 of 385 checks | Icarus, no corner | RTL | met |
| logic_reset (reset.unknown_outputs) | 0 | 0 of 218 samples | Icarus, no corner | RTL | met |
| flow_route | 0 | 0 | stock OpenROAD flow, sky130hd | routed sequencer | met |
| flow_setup_slack | 0 ns or more | 0.758 ns | slow library, 5% derate | routed sequencer | met |
| flow_hold_slack | 0 ns or more | 0.112 ns | fast library, 5% derate | routed sequencer | met |

Rows of the project's own configuration, from the same run:

| Row | Limit | Figure | Corner | Column |
|---|---|---|---|---|
| read_trip_model | 2 to 5 kOhm | 2.85 to 3.58 | model, fast and sf | extracted |
| read_trip_3sigma_model_low, _high (stretch) | 2 to 5 kOhm | 2.77 to 3.75 | model, fast and slow | extracted |
| pvr_trip_3sigma_model_low, _high (stretch) | 8 to 12 kOhm | 8.66 to 11.30 | model, fast and slow | extracted |
| switch_reverse_contention | under 2 us | 1.09 us | slow, 3.6 V | no column in the bench |
| switch_reverse_flag | 0.9 or more | 1 | all five, 1.62 and 3.6 V | no column in the bench |
| switch_well_bias | under 400 mV | 298 mV | sf, 3.6 V | no column in the bench |
| switch_interlock_trip | 0 to 0.5 V | 0.084 to 0.117 V | all five, 1.62 and 3.6 V | no column in the bench |
| switch_interlock_trip_3sigma | 0 to 0.5 V | 0.072 to 0.128 V | tt, 30 samples, seeds 1 to 30 | no column in the bench |
| vdd_ok_rise | under 1.62 V | 1.554 V | slow | no column in the bench |
| vdd_ok_power_up | under 100 mV | 45 mV | fs | no column in the bench |
| vdd_ok_rise_3sigma | under 1.62 V | 1.398 V | tt, 30 samples, seeds 1 to 30 | no column in the bench |
| vdd_ok_fall_tt, _slow, _fast, _sf, _fs | 1.11, 1.31, 1.03, 1.15, 1.25 V or more | 1.291, 1.486, 1.117, 1.287, 1.314 V | one corner each | no column in the bench |
| vdd_ok_fall_3sigma | 1.11 V or more | 1.234 V | tt, 30 samples, seeds 1 to 30 | no column in the bench |
| verify_held_while_pad_driven | 0 answers | 0 | all five | extracted |
| pvr_trip, read_trip (signoff/crossings.toml) | as above | 8.02 to 11.67, 2.53 to 3.77 kOhm | ss with resistors low at 1.62 V and -40 C, ff with resistors high at 3.6 V and 85 C | extracted |
| column_read_access (signoff/efuse_column.toml) | under 200 ns | 56.9 ns | slow | extracted, column alone |

The model's rows are its trip plus and minus three times its mismatch sigma. The mismatch samples
themselves run outside CI in `make mismatch` (doc/mismatch.rst, commit 7845196), where the
3-sigma trips at slow and fast were 3.14 to 3.73 and 2.70 to 2.96 kOhm (read) and 10.25 to 11.15
and 8.57 to 8.94 kOhm (PVR). At the slow, resistors-low crossing the PVR trip reached 7.64 kOhm
at minus three sigma, under its window, which stands on signoff/pending. One sample there failed
the trip bench's check that DOUT follows the comparator; the check took DOUT too early, and the
bench now takes it 20 ns after the strobe (doc/design_notes.rst).

The drawn column (signoff/efuse_column.toml) passed DRC (the kit's KLayout deck and Magic's full
rules) and LVS against its schematic, in 17501 um2 (doc/layout.png, made by layout/plot.py).
The six planted faults were caught in the same run.

The selected link saw at least 0.815 of the pad voltage in every program pulse of the macro
bench (fast). The shadow registers were loaded 10.33 us (tt) to 10.78 us (fast) after the start
of the power-up, with each row read twice, and the supply current of a row read was at most
9.7 mA (fast; the row is judged at tt).

Runs outside CI: `make mismatch` at commit 7845196 (doc/mismatch.rst) and the stall and open-pad
runs of `make supply` at commit 512522a (doc/supply_cases.rst). With power-good held high and
VDD stalled at 1.0 V at sf and at slow, VDD_OK stayed low and the load ran once VDD was up, with
every shadow bit right; the same run at sf with the first VDD_OK detector had ended with 110
wrong shadow bits and ready high. With VDD held at 1.4 V every shadow bit was right too, and no
program request with the pad open reached the macro (at most 0.11 mV on any link). The supply
bench's dip and ramp and `make crossings` were last run at commit bd984bb, before the sequencer
and the sense amplifier changed.

### Time

The clean-clone CI run at commit 85a1e0d took 69.4 minutes of wall time and 381.5 CPU-minutes
(user plus system, as ../shared/tools/clean-ci prints it) on eight cores with nothing else
running. That is over the aims of 30 minutes and 130 CPU-minutes, and over the 150 CPU-minutes
that the project allows itself; both stand on signoff/pending (ci_time). The run before, at
commit 16e13dd, took 45.6 minutes and 270.1 CPU-minutes. CPU time of each bench in the run at
85a1e0d, from samples of /proc twice a second by tools/cpu_by_bench.py (378.9 of the 381.5
minutes were seen), with the run at 16e13dd beside it:

| Bench or step | CPU-minutes at 85a1e0d | at 16e13dd |
|---|---|---|
| macro (two runs at each of five corners) | 164.6 | 133.7 |
| trip (five corners, 30 mismatch samples at tt) | 59.3 | 38.8 |
| startup (five corners) | 40.7 | 29.2 |
| switch (15 corner runs, 30 samples) | 21.8 | 14.4 |
| planted faults read_reference_pvr_length and refcell_select_narrow | 36.7 | 20.2 |
| planted fault read_reference_pvr_length_model | 13.8 | 7.2 |
| model (five corners) | 8.7 | 5.1 |
| program (slow at three temperatures) | 7.4 | in the last row |
| flow (stock OpenROAD flow) | 6.2 | 4.8 |
| trip in signoff/crossings.toml (two corners) | 5.3 | 4.3 |
| column (signoff/efuse_column.toml, five corners) | 3.8 | 2.2 |
| access (slow) | 3.1 | 1.7 |
| standby (fast) | 1.9 | 1.3 |
| make test, make build, logic, reset, DRC, LVS, extraction, the other faults and the time no poll saw | 8.2 | 7.2 |

Between the two runs the program bench gained its run of two pulses back to back through the
whole macro, and the macro's program run grew from 7.3 to 9.1 us of simulated time, since its
pulses now keep the sequencer's rest between them. The benches that did not change took more
as well: trip 53%, startup 39% and switch 51% more than in the run before, on the same decks.
Why the same work takes that much more CPU time from one clean-clone run to the next on this
machine was not looked into (doc/design_notes.rst, Sign-off time).

doc/datasheet.rst is the reference manual of the macro: pins and the Verilog model's ports, modes,
sequences and their timing, the wafer-test procedure, absolute maximum ratings, the electrical
characteristics with the run that made each figure, the read model and the column's area. It
names this CI run, and says where a figure or plot comes from another. Its plots are generated by `make datasheet-plots` (tools/datasheet_plots.py).

## Use

| Command | What it does |
|---|---|
| `make macro` | the whole macro with its sequencer at typical: the column is Magic's extraction of the drawn layout (built first if needed), the other blocks are schematics and the sequencer runs in Icarus; it programs the pattern, runs the power-up load, prints the shadow registers against the pattern and ends with one line that says whether they match (about 10 minutes) |
| `make test` | the project's own tests (blown-link replacement, trip search, co-simulation, sequencer bench) |
| `make build` | compiles the sequencer bench in Icarus, maps the sequencer to sky130_fd_sc_hd in Yosys, draws the column and extracts it |
| `make layout` | draws the column (build/layout/efuse_column.gds) and extracts it with its fingers merged |
| `make layout-plot` | redraws doc/layout.png from the layout |
| `make datasheet-plots` | redraws the plots of doc/datasheet.rst from a sign-off run |
| `make mismatch` | 30 mismatch samples of the trip bench at slow, fast and the two crossed resistor corners, outside CI, into doc/mismatch.rst (`JOBS=N` runs at once) |
| `make crossings` | each block's shortest bench at the crossings, outside CI, into doc/crossings.rst (`JOBS=N` benches at once) |
| `make supply` | the power-up load under a VDD dip, a slow VDD ramp and VDD stalled at 1.0 and 1.4 V, and a program request with the pad open, outside CI, into doc/supply_cases.rst |
| `make signoff`, or `signoff run signoff/efuse128.toml` | the sign-off of the macro; also signoff/efuse_column.toml (the drawn column) and signoff/crossings.toml (trip rows at the crossed resistor corners) |

`signoff sim` and `signoff run` print "on the schematic" for every row, because the
configuration is of kind models. In every bench that holds the column, the column simulated is
the extraction of the drawn layout (each run folder's cells.spice holds it); the other blocks are
schematics.

The project needs the `signoff` command installed on this machine: it judges every row of the
specification against the benches here. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands on the pending list, signoff/pending.

Other tools: ngspice 45 with its Icarus bridge (ivlng), Icarus Verilog, Yosys with read_slang,
Magic, netgen, KLayout with its Python module, OpenROAD with the stock OpenROAD flow scripts
(their Makefile at `$FLOW_HOME`), and the sky130A kit under `$PDK_ROOT`. The benches and tools
use the Python standard library only. The packages that the tests and the plots import are
listed in requirements.txt; `make test` and `make datasheet-plots` install them with pip into a
virtual environment under build/venv, once for each change of the list.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the column and macro netlists |
| layout/ | the klayout.db script that draws the column, and the plot of it |
| rtl/ | the sequencer |
| tb/ | its Icarus testbench |
| benches/ | ngspice decks and command benches, one per sign-off bench, and the configuration of the long runs |
| tools/ | the blown-link step, the co-simulation set-up, finger merging and the shared parts of the command benches |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design notes, the design review, the power switch, the program path, the sequencer, and the pages of the long runs |
| tests/ | tests of the project's own tools (inputs in tests/cases, planted faults in tests/faults) |
