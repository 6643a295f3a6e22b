* level_shifter
.subckt level_shifter IN OUT OUTB FORCE VCORE VHI VSS

* input complement on vcore
* 2/1 um, the decode logic's gate pair, into the 4 um pull-down of the shifter
xinp INB IN VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn INB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* force complement on vhi
* 1/0.5 um: drives only the 6 um switch, which moves when vcore comes or goes
xfbp FORCEB FORCE VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbn FORCEB FORCE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Pull-downs at vgs 1.62 against a 1/1 pmos at vgs 4.6. The B side goes through a
* switch that FORCE opens, so IN cannot pull B down while forced.
xpdb B IN GATED VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgate GATED FORCEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpda A INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pull-ups, long to lose the fight at 4.6 v
xpub B A VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpua A B FEED VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* force: cut the pull-up of A and discharge it
* 2 um each: out low within 7.1 ns of force at every corner, vhi 1.62 to 4.6 v
xcut FEED FORCE VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclr A FORCE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Weak keepers: with VCORE gone both pull-downs are off and the low side would
* float. The outputs hang on B, whose pmos gate load couples it up with VHI, so
* a latch that wakes up before FORCE wakes with B high.
xkeepa A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepb B A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs
* 4/2 um: an rwl driver's gate and 1 pf moved in 6.3 ns or less at ss, -40 c, vhi 1.62 v
xoutp OUT B VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutn OUT B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.5 um: drives only the 6 um of the outb stage
xbufp BB B VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufn BB B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoutbp OUTB BB VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutbn OUTB BB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends level_shifter
