* efuse_column
.subckt efuse_column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 RWLR CA0 CA1 CA2 CA3 DIN PGM FORCE PRE BL_LOADB PVR PVRB SAEN DOUT VDD VCORE VPGM VSS

* cells, row 0 next to the sense amplifier
xcell0 BL0 SL0 RWL0 WWL0 VSSC0 efuse_cell
xcell1 BL1 SL1 RWL1 WWL1 VSSC1 efuse_cell
xcell2 BL2 SL2 RWL2 WWL2 VSSC2 efuse_cell
xcell3 BL3 SL3 RWL3 WWL3 VSSC3 efuse_cell
xcell4 BL4 SL4 RWL4 WWL4 VSSC4 efuse_cell
xcell5 BL5 SL5 RWL5 WWL5 VSSC5 efuse_cell
xcell6 BL6 SL6 RWL6 WWL6 VSSC6 efuse_cell
xcell7 BL7 SL7 RWL7 WWL7 VSSC7 efuse_cell

* bitline wire, 6 um pitch of metal 1 (estimate)
rbl0 BL BL0 2.5
cbl0 BL0 VSS 2.5f
rbl1 BL0 BL1 2.5
cbl1 BL1 VSS 2.5f
rbl2 BL1 BL2 2.5
cbl2 BL2 VSS 2.5f
rbl3 BL2 BL3 2.5
cbl3 BL3 VSS 2.5f
rbl4 BL3 BL4 2.5
cbl4 BL4 VSS 2.5f
rbl5 BL4 BL5 2.5
cbl5 BL5 VSS 2.5f
rbl6 BL5 BL6 2.5
cbl6 BL6 VSS 2.5f
rbl7 BL6 BL7 2.5
cbl7 BL7 VSS 2.5f

* source line, 2 um of metal 2 (estimate), driven from the row 0 end
rsl0 SL SL0 0.4
csl0 SL0 VSS 2f
rsl1 SL0 SL1 0.4
csl1 SL1 VSS 2f
rsl2 SL1 SL2 0.4
csl2 SL2 VSS 2f
rsl3 SL2 SL3 0.4
csl3 SL3 VSS 2f
rsl4 SL3 SL4 0.4
csl4 SL4 VSS 2f
rsl5 SL4 SL5 0.4
csl5 SL5 VSS 2f
rsl6 SL5 SL6 0.4
csl6 SL6 VSS 2f
rsl7 SL6 SL7 0.4
csl7 SL7 VSS 2f

* cell ground straps to the column rail (estimate)
rvss0 VSSC0 VSS 0.5
rvss1 VSSC1 VSS 0.5
rvss2 VSSC2 VSS 0.5
rvss3 VSSC3 VSS 0.5
rvss4 VSSC4 VSS 0.5
rvss5 VSSC5 VSS 0.5
rvss6 VSSC6 VSS 0.5
rvss7 VSSC7 VSS 0.5

* reference leg: two reference cells and six dummy drains, so that REF carries
* eight read-device drains and the same wire as BL
xrefp REF7 RWLR PVR VSS efuse_refcell rlength=29.3
xrefr REF6 RWLR PVRB VSS efuse_refcell rlength=8.7
xdummy0 REF0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy1 REF1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy2 REF2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy3 REF3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy4 REF4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy5 REF5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference wire, a copy of the bitline wire (estimate)
rref0 REF REF0 2.5
cref0 REF0 VSS 2.5f
rref1 REF0 REF1 2.5
cref1 REF1 VSS 2.5f
rref2 REF1 REF2 2.5
cref2 REF2 VSS 2.5f
rref3 REF2 REF3 2.5
cref3 REF3 VSS 2.5f
rref4 REF3 REF4 2.5
cref4 REF4 VSS 2.5f
rref5 REF4 REF5 2.5
cref5 REF5 VSS 2.5f
rref6 REF5 REF6 2.5
cref6 REF6 VSS 2.5f
rref7 REF6 REF7 2.5
cref7 REF7 VSS 2.5f

* source-line driver and sense amplifier
xsl CA0 CA1 CA2 CA3 DIN PGM FORCE SL VCORE VPGM VSS sl_driver
xsa BL REF PRE BL_LOADB PVR SAEN DOUT VDD VCORE VSS sense_amp
.ends efuse_column
