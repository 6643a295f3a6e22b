* efuse_column
.subckt efuse_column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 RWLR_PVR RWLR_READ CA0 CA1 CA2 CA3 DIN PGM FORCE PRE BL_LOADB PVR PVRB SAEN DOUT VDD VCORE VPGM VSS

* cells, row 0 next to the sense amplifier
xcell0 BL SL RWL0 WWL0 VSS efuse_cell
xcell1 BL SL RWL1 WWL1 VSS efuse_cell
xcell2 BL SL RWL2 WWL2 VSS efuse_cell
xcell3 BL SL RWL3 WWL3 VSS efuse_cell
xcell4 BL SL RWL4 WWL4 VSS efuse_cell
xcell5 BL SL RWL5 WWL5 VSS efuse_cell
xcell6 BL SL RWL6 WWL6 VSS efuse_cell
xcell7 BL SL RWL7 WWL7 VSS efuse_cell

* reference leg: two reference cells and six dummy drains, so that REF carries
* eight read-device drains and the same wire as BL
* each reference cell has its own word line, so that only the selected one loads REF
* like the addressed cell loads BL and the strobe kicks both legs alike
xrefp REF RWLR_PVR PVR VSS efuse_refcell rlength=29.3
xrefr REF RWLR_READ PVRB VSS efuse_refcell rlength=8.7
xdummy0 REF VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy1 REF VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy2 REF VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy3 REF VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy4 REF VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy5 REF VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* source-line driver and sense amplifier
xsl CA0 CA1 CA2 CA3 DIN PGM FORCE SL VCORE VPGM VSS sl_driver
xsa BL REF PRE BL_LOADB PVR PVRB SAEN DOUT VDD VCORE VSS sense_amp
.ends efuse_column
