* vcore_detector
.subckt vcore_detector VCORE VHI VSS ABSENT

* Pull-up gated by VCORE itself. With VCORE present it sees only VHI - VCORE, 1.62 V at
* ff and 85 C with VHI 3.6 V and VCORE 1.98 V, and four 0.42/20 um devices in series keep
* that near 50 nA. With VCORE gone it sees all of VHI and lifts SENSE within a microsecond
* even at ss, -40 C and VHI 1.62 V.
xup1 VHI VCORE STACK1 VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup2 STACK1 VCORE STACK2 VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup3 STACK2 VCORE STACK3 VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4 STACK3 VCORE SENSE VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SENSE rides on VHI through 36 fF of accumulation capacitance, seven times its own load. The
* stack alone lifted it only once VHI reached about 1.7 V at fs and -40 C, where the preset shifters
* had already raised SL and a word line; coupled, ABSENT follows VHI from about 1.1 V. The price is
* a slower answer to losing VCORE, 1.6 us in place of 0.65 us at ss, -40 C and VHI 1.62 V.
xcouple SENSE VHI SENSE SENSE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-down: small and 1 um long, so its leakage at 85 c stays far below the pull-up
xdown SENSE VCORE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* First inverter skewed to trip near an nmos threshold: during a fast VHI ramp SENSE
* trails at about half of VHI, and ABSENT must still follow VHI.
xi1p SENSEB SENSE VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1n SENSEB SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output driver for the force inputs of the shifters
* 6/3 um: up to 36 shifters in the vpgm domain, 5.5 um of force gate each
xi2p ABSENT SENSEB VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi2n ABSENT SENSEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends vcore_detector
