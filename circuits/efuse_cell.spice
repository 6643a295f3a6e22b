* efuse_cell
.subckt efuse_cell BL SL RWL WWL VSS

* read device: W/L 4 and 16 um2 so its threshold offset stays small against V(FN)
xmr BL RWL FN VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* program device: 70 um in ten fingers, about 36 ohm on at ss and 85 c with wwl at 4.6 v
xmp FN WWL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=70 l=0.5 nf=10 ad=10.15 as=12.18 pd=75.8 ps=91.16

* link: 5.9 squares of n+ poly, about 284 ohm at tt, 2.7 um2 for matching
xlink FN SL sky130_fd_pr__res_generic_po w=0.7 l=3.8
.ends efuse_cell
