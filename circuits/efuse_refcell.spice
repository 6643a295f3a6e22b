* efuse_refcell
.subckt efuse_refcell REF RWLR SEL VSS rlength=30

* replica of the read device
xmr REF RWLR FNR VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica of the program device, held off, so FNR loads like FN
xmp FNR VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=70 l=0.5 nf=10 ad=10.15 as=12.18 pd=75.8 ps=91.16

* reference, 1 um wide for matching; rlength sets 9.9 kohm or 3.2 kohm
xref FNR SLR VSS sky130_fd_pr__res_high_po w=1 l={rlength}

* select, a copy of the sl pull-down so that both legs see the same switch
xsel SLR SEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
.ends efuse_refcell
