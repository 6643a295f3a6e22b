* a two-by-two array with the names of the macro, for the blown-link step
.subckt efuse_cell BL SL RWL WWL VSS
xmr BL RWL FN VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
xmp FN WWL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=70 l=0.5
xlink FN SL sky130_fd_pr__res_generic_po w=0.7
+ l=3.8
.ends efuse_cell
.subckt efuse_column RWL0 RWL1 WWL0 WWL1 DOUT VSS
xcell0 BL SL RWL0 WWL0 VSS efuse_cell
xcell1 BL SL RWL1 WWL1 VSS efuse_cell
rload BL DOUT 1k
rsl SL VSS 10
.ends efuse_column
.subckt efuse128 RWL0 RWL1 WWL0 WWL1 DOUT0 DOUT1 VSS
xcol0 RWL0 RWL1 WWL0 WWL1 DOUT0 VSS efuse_column
xcol1 RWL0 RWL1 WWL0 WWL1 DOUT1 VSS efuse_column
.ends efuse128
