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

RESULTS_TABLE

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
