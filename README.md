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
   VDD --------[power switch]---- VPGM rail ----+----------------------+
                 | VDD_OK VPGM_HI               |                      |
                 |                         [row driver] x9        [SL driver] x16
 sequencer       |                          RWL0..7, RWLR           SL per column
 (VCORE) --RA,RD,PGM--------------------------->|  WWL0..7             |
         --CA,DIN,PGM---------------------------------------------->   |
         --PRE,BL_LOADB,PVR,SAEN-->[control shifters]--> VDD level     |
         <--DOUT[15:0]--------------------------------+                |
                                                      |                |
              column x16: 8 cells (MR, MP, link) + 2 reference cells + sense amplifier
```

## Results

All figures below are on the schematic netlists with estimated wire loads, from the sign-off
configuration signoff/efuse128.toml. Rows not yet met stand in signoff/pending with their
reasons.

Figures from `signoff run signoff/efuse128.toml` in .ci/run on a clean clone at commit fd62193
(schematic netlists). Where a row runs at several corners, the worst value and its corner are
given.

| Row | Limit | Result | Corner | Status |
|---|---|---|---|---|
| main_function_tt (macro.read_errors) | 0 bits | 0 | tt | met |
| write_pattern, read_pattern, verify_pattern, drifted_link_read | 0 bits | 0 | all five | met |
| pvr_trip | 8 to 12 kOhm | 8.81 to 10.83 | fast, slow | met |
| read_trip | 2 to 5 kOhm | 2.85 to 3.51 | fast, slow | met |
| read_trip_over_link | 5 or more | 10.95 | slow | met |
| read_trip_3sigma (stretch) | 2 to 5 kOhm | 3.06 to 3.35 | tt, 30 samples | met |
| program_selected | 0.6 or more | 0.809 | slow, 85 C | met |
| program_unselected | under 50 mV | 16.3 mV | slow, -40 C | met |
| standby_current | under 1 uA | 0.209 uA | fast | met |
| switch_cross_program | under 1 uA | 0.00018 uA | fast | met |
| switch_cross_fallback | under 1 uA | 0.00040 uA | fast | met |
| read_supply | under 15 mA | 2.80 mA | tt | met |
| unblown_link_current | under 2 mA | 0.543 mA | fast | met |
| startup_fallback | under 100 mV | 0.76 mV | slow | met |
| startup_quiet | under 50 mV | 130 mV | fs | missed, pending |
| read_access | under 200 ns | 51.4 ns on the schematic column | slow (signoff sim) | pending: the row holds the extracted column |
| model_agreement, logic_bench, logic_reset, flow rows | | not built | | pending |

The selected link saw at least 0.81 of the pad voltage in every program pulse of the macro
bench (fast). The shadow registers were loaded 6.2 us (tt) to 8.4 us (fs) after the start of
the power-up, and the supply current of a row read was at most 10.3 mA (fast; the row is judged
at tt). The whole CI run took 29 minutes on eight cores.

A macro run takes about 14 minutes for programming and 15 minutes for the power-up load and
PVR reads on one core, well over the 8 minutes a corner of the plan.

## Use

| Command | What it does |
|---|---|
| `make macro` | the whole macro with its sequencer at typical: programs the pattern, runs the power-up load, prints the shadow registers against the pattern |
| `make test` | the project's own tests (blown-link replacement, co-simulation, sequencer bench) |
| `make build` | compiles the sequencer bench in Icarus and maps the sequencer to sky130_fd_sc_hd in Yosys |
| `signoff run signoff/efuse128.toml` | the sign-off |

The project needs the `signoff` command installed on this machine: it judges every row of the
specification against the benches here. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands on the pending list, signoff/pending.

Other tools: ngspice 45 with its Icarus bridge (ivlng), Icarus Verilog, Yosys with read_slang,
and the sky130A kit under PDK_ROOT. Python packages are listed in requirements.txt.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the column and macro netlists |
| rtl/ | the sequencer |
| tb/ | its Icarus testbench |
| benches/ | ngspice decks and command benches, one per sign-off bench |
| tools/ | the blown-link step, the co-simulation set-up and the shared parts of the command benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the design review and the sequencer's reference |
| tests/ | tests of the project's own tools (inputs in tests/cases) |
