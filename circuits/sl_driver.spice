* sl_driver
.subckt sl_driver CA0 CA1 CA2 CA3 DIN PGM FORCE SL VCORE VPGM VSS

* column decode on vcore
* 2 um pmos and three 3 um nmos in series, as in the row decode: 28 and 72 uA at slow
xcolp0 COLB CA0 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcolp1 COLB CA1 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcolp2 COLB CA2 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcoln0 COLB CA0 COL1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcoln1 COL1 CA1 COL2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcoln2 COL2 CA2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* data and pulse, sized as the column decode
xdatp0 DATB CA3 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdatp1 DATB DIN VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdatp2 DATB PGM VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdatn0 DATB CA3 DAT1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdatn1 DAT1 DIN DAT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdatn2 DAT2 PGM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* write select, a nor of both halves
* 4 um pmos, two in series: 26 uA at slow, as one 2 um pmos; 1 um nmos as elsewhere
xselp0 VCORE COLB SEL1 VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xselp1 SEL1 DATB WRITE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xseln0 WRITE COLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseln1 WRITE DATB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shifter to vpgm
xshift WRITE WRITE_HI WRITE_HIB FORCE VCORE VPGM VSS level_shifter

* Pull-up gate: both devices are starved, so the gate walks across its Miller plateau
* on either edge and SL takes 7 ns or more (10 to 90 %) to move at any corner.
xgpp GP WRITE_HI VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgpn GP WRITE_HI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up off sense, skewed to trip only once GP is within about a threshold of VPGM
* 4 um pmos against a 0.42/8 um nmos sets that trip
xoffp GPB GP VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoffn GPB GP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pull-down gate: falls fast, so the pull-down is off before GP gets low. It rises
* slowly and only after GPB has fallen, so the pull-down never fights the pull-up.
* 1 um: feeds the gn stack only once gpb is low, the stack sets the edge
xgnq GNFEED GPB VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnp GNSTACK WRITE_HI GNFEED VPGM sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnr GN WRITE_HI GNSTACK VPGM sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 um: gn falls first, so the pull-down is off before gp gets low
xgnn GN WRITE_HI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sl pull-up: about 23 ohm at ss and 85 c with 4.6 v on the gate, which leaves room for the 36 ohm of MP
xpu SL GP VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28

* sl pull-down: about 320 ohm at ss, -40 c and 1.62 v, so 0.45 ma of read current drops
* 0.15 v (about 0.22 v at the ss and 85 c crossing)
xpd SL GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
.ends sl_driver
