* a two-row column in the flat form of an extraction, with two columns of the macro, for the blown-link step
.subckt efuse_column RWL0 RWL1 WWL0 WWL1 DOUT VSS
X0 bl RWL0 xcell0_fn VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=2
X1 xcell0_fn RWL0 bl VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=2
X2 xcell0_fn WWL0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=0.5
X3 xcell0_fn sl sky130_fd_pr__res_generic_po w=0.7 l=3.8
X4 bl RWL1 xcell1_fn VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=2
X5 xcell1_fn RWL1 bl VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=2
X6 VSS WWL1 xcell1_fn VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=0.5
X7 sl xcell1_fn sky130_fd_pr__res_generic_po w=0.7
+ l=3.8
X8 xsa_rfw ref VSS sky130_fd_pr__res_high_po w=1 l=10
Cw0 bl VSS 2.1e-15
Cw1 xcell0_fn sl 3e-16
Cw2 VSS xcell1_fn 1.8e-15
Rload bl DOUT 1k
Rsl sl VSS 10
Rref ref VSS 1k
.ends efuse_column
.subckt efuse128 RWL0 RWL1 WWL0 WWL1 DOUT0 DOUT1 VSS
xcol0 RWL0 RWL1 WWL0 WWL1 DOUT0 VSS efuse_column
xcol1 RWL0 RWL1 WWL0 WWL1 DOUT1 VSS efuse_column
.ends efuse128
