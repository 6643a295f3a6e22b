# efuse128

efuse128 is a 128-bit eFuse one-time-programmable macro for SKY130, built from the kit's 5 V
devices only (nfet_g5v0d10v5 and pfet_g5v0d10v5). Eight rows of sixteen dual-port cells hold
the analog trim of a biosensor chip. At power-up a SystemVerilog sequencer on the 1.8 V core
rail reads every row in read mode into 128 shadow registers. Links are blown once, at wafer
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

Figures from `.ci/run` on a clean clone at commit 48f14dd (`signoff run` of each configuration in
signoff/, eight cores), which ended in SIGNOFF PASS on all three; the run at 6feb938 gave the same
figure for every row that it had. In every bench of signoff/efuse128.toml that holds the column, the
column is Magic's extraction of the drawn layout, with the fingers of each transistor merged and
every extracted capacitance kept. The power switch, VCORE detectors, row drivers, control
shifters and the sequencer's kit buffers stay schematic. Where a row runs at several corners,
the worst value and its corner are given. Rows not yet met or built stand in signoff/pending.

| Row | Limit | Figure | Corner | Column | Status |
|---|---|---|---|---|---|
| main_function_tt (macro.read_errors) | 0 bits | 0 | tt | extracted | met |
| write_pattern, read_pattern, verify_pattern, drifted_link_read | 0 bits | 0 | all five | extracted | met |
| pvr_trip | 8 to 12 kOhm | 8.79 to 10.81 | fast, slow | extracted | met |
| read_trip | 2 to 5 kOhm | 2.83 to 3.47 | fast, slow | extracted | met |
| read_trip_over_link | 5 or more | 10.77 | sf | extracted | met |
| read_trip_3sigma (stretch) | 2 to 5 kOhm | 2.99 to 3.38 | tt, 30 samples, seeds 1 to 30 | extracted | met |
| program_selected | 0.6 or more | 0.809 | slow, 85 C | schematic (no column in the bench) | met |
| program_unselected | under 50 mV | 16.3 mV | slow, -40 C | schematic (no column in the bench) | met |
| standby_current | under 1 uA | 0.354 uA | fast | extracted | met |
| switch_cross_program | under 1 uA | 0.00016 uA | sf | no column in the bench | met |
| switch_cross_fallback | under 1 uA | 0.00028 uA | sf | no column in the bench | met |
| read_supply | under 15 mA | 2.82 mA | tt | extracted | met |
| unblown_link_current | under 2 mA | 0.519 mA | fast | extracted | met |
| startup_fallback | under 100 mV | 0.36 mV | sf | extracted | met |
| startup_quiet | under 50 mV | 0.34 mV | fs | extracted | met |
| read_access | under 200 ns | 54.4 ns | slow | extracted | met |
| model_agreement | under 15% | 4.77% | sf | extracted | met |
| logic_bench (logic.failures) | 0 | 0 of 341 checks | Icarus, no corner | RTL | met |
| logic_reset (reset.unknown_outputs) | 0 | 0 of 198 samples | Icarus, no corner | RTL | met |
| flow_route | 0 | 0 | stock OpenROAD flow, sky130hd | routed sequencer | met |
| flow_setup_slack | 0 ns or more | 3.71 ns | ss, 100 C, 1.60 V library, 5% derate | routed sequencer | met |
| flow_hold_slack | 0 ns or more | 0.123 ns | ff, -40 C, 1.95 V library, 5% derate | routed sequencer | met |

Rows of the project's own configuration, from the same run:

| Row | Limit | Figure | Corner | Column |
|---|---|---|---|---|
| read_trip_3sigma_extremes (stretch) | 2 to 5 kOhm | 2.73 to 3.72 | fast and slow, 30 samples each, seeds 1 to 30 | extracted |
| pvr_trip_3sigma_extremes (stretch) | 8 to 12 kOhm | 8.59 to 11.29 | fast and slow, 30 samples each, seeds 1 to 30 | extracted |
| switch_reverse_contention | under 2 us | 1.13 us | slow, 3.6 V | no column in the bench |
| switch_reverse_flag | 0.9 or more | 1 | all five, 1.62 and 3.6 V | no column in the bench |
| switch_well_bias | under 400 mV | 245 mV | fast, 3.6 V | no column in the bench |
| switch_interlock_trip | 0 to 0.5 V | 0.084 to 0.117 V | all five, 1.62 and 3.6 V | no column in the bench |
| switch_interlock_trip_3sigma | 0 to 0.5 V | 0.072 to 0.128 V | tt, 30 samples, seeds 1 to 30 | no column in the bench |
| vdd_ok_rise | under 1.62 V | 1.55 V | fs | no column in the bench |
| vdd_ok_power_up | under 100 mV | 54 mV | slow | no column in the bench |
| vdd_ok_rise_3sigma | under 1.62 V | 1.21 V | tt, 30 samples, seeds 1 to 30 | no column in the bench |
| verify_held_while_pad_driven | 0 answers | 0 | all five | extracted |
| pvr_trip, read_trip (signoff/crossings.toml) | as above | 8.10 to 11.73, 2.58 to 3.79 kOhm | ss with resistors low at 1.62 V and -40 C, ff with resistors high at 3.6 V and 85 C | extracted |
| column_read_access (signoff/efuse_column.toml) | under 200 ns | 55.8 ns | slow | extracted, column alone |

The drawn column (signoff/efuse_column.toml) passed DRC (the kit's KLayout deck and Magic's full
rules) and LVS against its schematic, in 16805 um2 (doc/layout.png, made by layout/plot.py).
The four planted faults were caught in the same run: the reference select entered at a tenth of
its width moves pvr_trip out of its window, the serpentine joint drawn at the wrong end fails
LVS, the read reference entered with the PVR length moves read_trip (and the model's read trip)
out of its window, and a load that restarts on VDD_OK alone, not on the combined power-good,
fails the logic bench.

The selected link saw at least 0.815 of the pad voltage in every program pulse of the macro
bench (fast). The shadow registers were loaded 7.08 us (tt) to 8.23 us (slow) after the start of
the power-up, and the supply current of a row read was at most 10.2 mA (fast; the row is judged
at tt). The transient trips at each corner (read, PVR) were 3.17 and 9.87 kOhm at tt, 3.47 and
10.81 at slow, 2.83 and 8.79 at fast, 3.23 and 10.19 at sf, and 3.07 and 9.60 at fs.

Runs outside CI, at commit bd984bb with the extracted column: each block's shortest bench at six
crossings of process, supply, temperature and resistor corner (`make crossings`, doc/crossings.rst),
where every row was met, and the power-up load under a VDD dip during row 3 and under a slow
VDD ramp with VDD_OK early (`make supply`, doc/supply_cases.rst), where all 128 shadow registers
were right at tt, slow and fs.

### Time

The whole CI run at commit 3007514 took 45 minutes (2723 s) on eight cores, over the aim of 30
minutes; the spec check of signoff/efuse128.toml took 36.7 minutes of it and its three planted
faults 6.0 minutes. It printed the same figure for every row as the run at 48f14dd, which took
46 minutes (2750 s); the runs at 6feb938, 618c27b and e4d4609 took 47, 48 and 51 minutes. Times
of each bench in the run at 3007514, with up to thirteen ngspice processes sharing the eight
cores:

| Bench | Runs | Wall time of one run | Sum over runs |
|---|---|---|---|
| macro (two ngspice runs side by side) | 5 corners | 14.5 to 15.6 min | 76 min |
| trip | 5 corners and 90 mismatch samples | 1.4 to 1.9 min at a corner, 0.6 to 2.5 min a sample | 131 min |
| startup | 5 corners | 4.5 to 12.8 min | 37 min |
| switch | 15 corner runs and 30 samples | 0.7 to 1.0 min, 0.4 to 0.6 min a sample | 28 min |
| standby | fast | 5.6 min | 5.6 min |
| model | 5 corners | 0.6 to 0.9 min | 3.9 min |
| flow (two threads) | once | 3.4 min | 3.4 min |
| access | slow | 1.8 min | 1.8 min |
| program | slow at three temperatures | 0.3 min | 0.9 min |
| logic, reset | once each | under 1 s | |

The same trip read took 8.9 to 10.9 s alone in four repeated runs on this machine, and the CI
run at 723a926, which changed only documents, took 54 minutes (3223 s) with the same figures
for every row, its macro runs 21.9 to 22.8 minutes each.

`make macro` took 7.5 minutes at tt on commit 5de141e with only the macro bench's xtrtol setting
of 6feb938 added, with at most one other simulation running beside it. The causes and what was
tried are in doc/design_notes.rst (Sign-off time); the CI time stands on signoff/pending.

doc/datasheet.rst is the reference manual of the macro: pins, modes, sequences and their timing,
the electrical characteristics with the run that made each figure, the read model and the
column's area. Its plots are generated by `make datasheet-plots` (tools/datasheet_plots.py).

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
