* row_driver
.subckt row_driver RA0 RA1 RA2 RD PGM FORCE RWL WWL VCORE VPGM VSS

* row decode on vcore
* 2 um pmos: 28 uA at slow with the output at half vcore, half the pull of the 1 um nmos here
xdecp0 DECB RA0 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdecp1 DECB RA1 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdecp2 DECB RA2 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3 um nmos, three in series: 72 uA at slow, as much as one 1 um nmos (62 uA)
xdecn0 DECB RA0 DEC1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdecn1 DEC1 RA1 DEC2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdecn2 DEC2 RA2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdecip DEC DECB VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdecin DEC DECB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* read enable
* 2 um nmos, two in series: 69 uA at slow, as one 1 um nmos; 2/1 um inverter as in the decode
xrdp0 READB DEC VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdp1 READB RD VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdn0 READB DEC READ1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdn1 READ1 RD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdip READ READB VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdin READ READB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* program enable, sized as the read enable
xpgp0 PROGB DEC VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgp1 PROGB PGM VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgn0 PROGB DEC PROG1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgn1 PROG1 PGM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgip PROG PROGB VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgin PROG PROGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shifters to vpgm
xreadshift READ READ_HI READ_HIB FORCE VCORE VPGM VSS level_shifter
xprogshift PROG PROG_HI PROG_HIB FORCE VCORE VPGM VSS level_shifter

* rwl driver: 16 read gates of 16 um2 and wire, about 1 pf, charged in a few ns with VPGM at 1.62 v
xrwlp RWL READ_HIB VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xrwln RWL READ_HIB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* wwl driver: weak on purpose, so the 2.5 pf of program gates sees an edge of 7 to 10 ns
* and the links of the row that are not selected see little of it through the program devices
xwwlp WWL PROG_HIB VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwwln WWL PROG_HIB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends row_driver
