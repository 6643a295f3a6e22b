* efuse128
.subckt efuse128 RA2 RA1 RA0 CA3 CA2 CA1 CA0 DIN PGM RD PRE BL_LOADB PVR SAEN PWSW_EN DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VDD_OK VPGM_HI VDD VCORE VPGM VSS

* supplies: power switch and the vcore-absent detector of the vpgm domain
xswitch VDD VPGM_INT PWSW_EN PGM VCORE VSS VDD_OK VPGM_HI power_switch
xdetpgm VCORE VPGM_INT VSS FORCEP vcore_detector

* pad to the vpgm rail (estimate)
rpad VPGM VPGM_INT 0.5

* address lines on vcore, true and complement
* 4/2 um: a row line drives the decode gates of four row drivers, 20 um, and a true line's inverter
xranb0p RAN0 RA0 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xranb0n RAN0 RA0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrat0p RAT0 RAN0 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrat0n RAT0 RAN0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xranb1p RAN1 RA1 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xranb1n RAN1 RA1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrat1p RAT1 RAN1 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrat1n RAT1 RAN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xranb2p RAN2 RA2 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xranb2n RAN2 RA2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrat2p RAT2 RAN2 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrat2n RAT2 RAN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8/4 um: a column line drives the decode gates of eight sl drivers, 40 um, twice a row line's load
xcanb0p CAN0 CA0 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcanb0n CAN0 CA0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcat0p CAT0 CAN0 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcat0n CAT0 CAN0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcanb1p CAN1 CA1 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcanb1n CAN1 CA1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcat1p CAT1 CAN1 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcat1n CAT1 CAN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcanb2p CAN2 CA2 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcanb2n CAN2 CA2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcat2p CAT2 CAN2 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcat2n CAT2 CAN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcanb3p CAN3 CA3 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcanb3n CAN3 CA3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcat3p CAT3 CAN3 VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcat3n CAT3 CAN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* row drivers, each wired to its own address
xrow0 RAN0 RAN1 RAN2 RD PGM FORCEP RWLD0 WWLD0 VCORE VPGM_INT VSS row_driver
xrow1 RAT0 RAN1 RAN2 RD PGM FORCEP RWLD1 WWLD1 VCORE VPGM_INT VSS row_driver
xrow2 RAN0 RAT1 RAN2 RD PGM FORCEP RWLD2 WWLD2 VCORE VPGM_INT VSS row_driver
xrow3 RAT0 RAT1 RAN2 RD PGM FORCEP RWLD3 WWLD3 VCORE VPGM_INT VSS row_driver
xrow4 RAN0 RAN1 RAT2 RD PGM FORCEP RWLD4 WWLD4 VCORE VPGM_INT VSS row_driver
xrow5 RAT0 RAN1 RAT2 RD PGM FORCEP RWLD5 WWLD5 VCORE VPGM_INT VSS row_driver
xrow6 RAN0 RAT1 RAT2 RD PGM FORCEP RWLD6 WWLD6 VCORE VPGM_INT VSS row_driver
xrow7 RAT0 RAT1 RAT2 RD PGM FORCEP RWLD7 WWLD7 VCORE VPGM_INT VSS row_driver

* reference word lines, one for each reference cell, decoded from pvr like a row address
* 4/2 um, as the row lines, for one reference row driver each
xpvrnp PVRN PVR VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpvrnn PVRN PVR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpvrtp PVRT PVRN VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpvrtn PVRT PVRN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrowrefp PVRT VCORE VCORE RD VSS FORCEP RWLRPD WWLREFP VCORE VPGM_INT VSS row_driver
xrowrefr PVRN VCORE VCORE RD VSS FORCEP RWLRRD WWLREFR VCORE VPGM_INT VSS row_driver

* word lines across sixteen columns, four segments of 20 ohm and 8 fF each (estimate)
rRWL0_0 RWLD0 RWL0_0 20
cRWL0_0 RWL0_0 VSS 8f
rRWL0_1 RWL0_0 RWL0_1 20
cRWL0_1 RWL0_1 VSS 8f
rRWL0_2 RWL0_1 RWL0_2 20
cRWL0_2 RWL0_2 VSS 8f
rRWL0_3 RWL0_2 RWL0_3 20
cRWL0_3 RWL0_3 VSS 8f
rWWL0_0 WWLD0 WWL0_0 20
cWWL0_0 WWL0_0 VSS 8f
rWWL0_1 WWL0_0 WWL0_1 20
cWWL0_1 WWL0_1 VSS 8f
rWWL0_2 WWL0_1 WWL0_2 20
cWWL0_2 WWL0_2 VSS 8f
rWWL0_3 WWL0_2 WWL0_3 20
cWWL0_3 WWL0_3 VSS 8f
rRWL1_0 RWLD1 RWL1_0 20
cRWL1_0 RWL1_0 VSS 8f
rRWL1_1 RWL1_0 RWL1_1 20
cRWL1_1 RWL1_1 VSS 8f
rRWL1_2 RWL1_1 RWL1_2 20
cRWL1_2 RWL1_2 VSS 8f
rRWL1_3 RWL1_2 RWL1_3 20
cRWL1_3 RWL1_3 VSS 8f
rWWL1_0 WWLD1 WWL1_0 20
cWWL1_0 WWL1_0 VSS 8f
rWWL1_1 WWL1_0 WWL1_1 20
cWWL1_1 WWL1_1 VSS 8f
rWWL1_2 WWL1_1 WWL1_2 20
cWWL1_2 WWL1_2 VSS 8f
rWWL1_3 WWL1_2 WWL1_3 20
cWWL1_3 WWL1_3 VSS 8f
rRWL2_0 RWLD2 RWL2_0 20
cRWL2_0 RWL2_0 VSS 8f
rRWL2_1 RWL2_0 RWL2_1 20
cRWL2_1 RWL2_1 VSS 8f
rRWL2_2 RWL2_1 RWL2_2 20
cRWL2_2 RWL2_2 VSS 8f
rRWL2_3 RWL2_2 RWL2_3 20
cRWL2_3 RWL2_3 VSS 8f
rWWL2_0 WWLD2 WWL2_0 20
cWWL2_0 WWL2_0 VSS 8f
rWWL2_1 WWL2_0 WWL2_1 20
cWWL2_1 WWL2_1 VSS 8f
rWWL2_2 WWL2_1 WWL2_2 20
cWWL2_2 WWL2_2 VSS 8f
rWWL2_3 WWL2_2 WWL2_3 20
cWWL2_3 WWL2_3 VSS 8f
rRWL3_0 RWLD3 RWL3_0 20
cRWL3_0 RWL3_0 VSS 8f
rRWL3_1 RWL3_0 RWL3_1 20
cRWL3_1 RWL3_1 VSS 8f
rRWL3_2 RWL3_1 RWL3_2 20
cRWL3_2 RWL3_2 VSS 8f
rRWL3_3 RWL3_2 RWL3_3 20
cRWL3_3 RWL3_3 VSS 8f
rWWL3_0 WWLD3 WWL3_0 20
cWWL3_0 WWL3_0 VSS 8f
rWWL3_1 WWL3_0 WWL3_1 20
cWWL3_1 WWL3_1 VSS 8f
rWWL3_2 WWL3_1 WWL3_2 20
cWWL3_2 WWL3_2 VSS 8f
rWWL3_3 WWL3_2 WWL3_3 20
cWWL3_3 WWL3_3 VSS 8f
rRWL4_0 RWLD4 RWL4_0 20
cRWL4_0 RWL4_0 VSS 8f
rRWL4_1 RWL4_0 RWL4_1 20
cRWL4_1 RWL4_1 VSS 8f
rRWL4_2 RWL4_1 RWL4_2 20
cRWL4_2 RWL4_2 VSS 8f
rRWL4_3 RWL4_2 RWL4_3 20
cRWL4_3 RWL4_3 VSS 8f
rWWL4_0 WWLD4 WWL4_0 20
cWWL4_0 WWL4_0 VSS 8f
rWWL4_1 WWL4_0 WWL4_1 20
cWWL4_1 WWL4_1 VSS 8f
rWWL4_2 WWL4_1 WWL4_2 20
cWWL4_2 WWL4_2 VSS 8f
rWWL4_3 WWL4_2 WWL4_3 20
cWWL4_3 WWL4_3 VSS 8f
rRWL5_0 RWLD5 RWL5_0 20
cRWL5_0 RWL5_0 VSS 8f
rRWL5_1 RWL5_0 RWL5_1 20
cRWL5_1 RWL5_1 VSS 8f
rRWL5_2 RWL5_1 RWL5_2 20
cRWL5_2 RWL5_2 VSS 8f
rRWL5_3 RWL5_2 RWL5_3 20
cRWL5_3 RWL5_3 VSS 8f
rWWL5_0 WWLD5 WWL5_0 20
cWWL5_0 WWL5_0 VSS 8f
rWWL5_1 WWL5_0 WWL5_1 20
cWWL5_1 WWL5_1 VSS 8f
rWWL5_2 WWL5_1 WWL5_2 20
cWWL5_2 WWL5_2 VSS 8f
rWWL5_3 WWL5_2 WWL5_3 20
cWWL5_3 WWL5_3 VSS 8f
rRWL6_0 RWLD6 RWL6_0 20
cRWL6_0 RWL6_0 VSS 8f
rRWL6_1 RWL6_0 RWL6_1 20
cRWL6_1 RWL6_1 VSS 8f
rRWL6_2 RWL6_1 RWL6_2 20
cRWL6_2 RWL6_2 VSS 8f
rRWL6_3 RWL6_2 RWL6_3 20
cRWL6_3 RWL6_3 VSS 8f
rWWL6_0 WWLD6 WWL6_0 20
cWWL6_0 WWL6_0 VSS 8f
rWWL6_1 WWL6_0 WWL6_1 20
cWWL6_1 WWL6_1 VSS 8f
rWWL6_2 WWL6_1 WWL6_2 20
cWWL6_2 WWL6_2 VSS 8f
rWWL6_3 WWL6_2 WWL6_3 20
cWWL6_3 WWL6_3 VSS 8f
rRWL7_0 RWLD7 RWL7_0 20
cRWL7_0 RWL7_0 VSS 8f
rRWL7_1 RWL7_0 RWL7_1 20
cRWL7_1 RWL7_1 VSS 8f
rRWL7_2 RWL7_1 RWL7_2 20
cRWL7_2 RWL7_2 VSS 8f
rRWL7_3 RWL7_2 RWL7_3 20
cRWL7_3 RWL7_3 VSS 8f
rWWL7_0 WWLD7 WWL7_0 20
cWWL7_0 WWL7_0 VSS 8f
rWWL7_1 WWL7_0 WWL7_1 20
cWWL7_1 WWL7_1 VSS 8f
rWWL7_2 WWL7_1 WWL7_2 20
cWWL7_2 WWL7_2 VSS 8f
rWWL7_3 WWL7_2 WWL7_3 20
cWWL7_3 WWL7_3 VSS 8f
rRWLR_PVR_0 RWLRPD RWLR_PVR_0 20
cRWLR_PVR_0 RWLR_PVR_0 VSS 8f
rRWLR_PVR_1 RWLR_PVR_0 RWLR_PVR_1 20
cRWLR_PVR_1 RWLR_PVR_1 VSS 8f
rRWLR_PVR_2 RWLR_PVR_1 RWLR_PVR_2 20
cRWLR_PVR_2 RWLR_PVR_2 VSS 8f
rRWLR_PVR_3 RWLR_PVR_2 RWLR_PVR_3 20
cRWLR_PVR_3 RWLR_PVR_3 VSS 8f
rRWLR_READ_0 RWLRRD RWLR_READ_0 20
cRWLR_READ_0 RWLR_READ_0 VSS 8f
rRWLR_READ_1 RWLR_READ_0 RWLR_READ_1 20
cRWLR_READ_1 RWLR_READ_1 VSS 8f
rRWLR_READ_2 RWLR_READ_1 RWLR_READ_2 20
cRWLR_READ_2 RWLR_READ_2 VSS 8f
rRWLR_READ_3 RWLR_READ_2 RWLR_READ_3 20
cRWLR_READ_3 RWLR_READ_3 VSS 8f

* control shifters to vdd, with the vcore-absent detector of the vdd domain
xctl PRE BL_LOADB PVR SAEN PRE_H BL_LOADB_H PVR_H PVRB_H SAEN_H VCORE VDD VSS control_shifters

* columns; column c takes word-line segment c/4 and its own column address
xcol0 RWL0_0 RWL1_0 RWL2_0 RWL3_0 RWL4_0 RWL5_0 RWL6_0 RWL7_0 WWL0_0 WWL1_0 WWL2_0 WWL3_0 WWL4_0 WWL5_0 WWL6_0 WWL7_0 RWLR_PVR_0 RWLR_READ_0 CAN0 CAN1 CAN2 CAN3 DIN PGM FORCEP PRE_H BL_LOADB_H PVR_H PVRB_H SAEN_H DOUT0 VDD VCORE VPGM_INT VSSCOL0 efuse_column
xcol1 RWL0_0 RWL1_0 RWL2_0 RWL3_0 RWL4_0 RWL5_0 RWL6_0 RWL7_0 WWL0_0 WWL1_0 WWL2_0 WWL3_0 WWL4_0 WWL5_0 WWL6_0 WWL7_0 RWLR_PVR_0 RWLR_READ_0 CAT0 CAN1 CAN2 CAN3 DIN PGM FORCEP PRE_H BL_LOADB_H PVR_H PVRB_H SAEN_H DOUT1 VDD VCORE VPGM_INT VSSCOL1 efuse_column
xcol2 RWL0_0 RWL1_0 RWL2_0 RWL3_0 RWL4_0 RWL5_0 RWL6_0 RWL7_0 WWL0_0 WWL1_0 WWL2_0 WWL3_0 WWL4_0 WWL5_0 WWL6_0 WWL7_0 RWLR_PVR_0 RWLR_READ_0 CAN0 CAT1 CAN2 CAN3 DIN PGM FORCEP PRE_H BL_LOADB_H PVR_H PVRB_H SAEN_H DOUT2 VDD VCORE VPGM_INT VSSCOL2 efuse_column
xcol3 RWL0_0 RWL1_0 RWL2_0 RWL3_0 RWL4_0 RWL5_0 RWL6_0 RWL7_0 WWL0_0 WWL1_0 WWL2_0 WWL3_0 WWL4_0 WWL5_0 WWL6_0 WWL7_0 RWLR_PVR_0 RWLR_READ_0 CAT0 CAT1 CAN2 CAN3 DIN PGM FORCEP PRE_H BL_LOADB_H PVR_H PVRB_H SAEN_H DOUT3 VDD VCORE VPGM_INT VSSCOL3 efuse_column
xcol4 RWL0_1 RWL1_1 RWL2_1 RWL3_1 RWL4_1 RWL5_1 RWL6_1 RWL7_1 WWL0_1 WWL1_1 WWL2_1 WWL3_1 WWL4_1 WWL5_1 WWL6_1 WWL7_1 RWLR_PVR_1 RWLR_READ_1 CAN0 CAN1 CAT2 CAN3 DIN PGM FORCEP PRE_H BL_LOADB_H PVR_H PVRB_H SAEN_H DOUT4 VDD VCORE VPGM_INT VSSCOL4 efuse_column
xcol5 RWL0_1 RWL1_1 RWL2_1 RWL3_1 RWL4_1 RWL5_1 RWL6_1 RWL7_1 WWL0_1 WWL1_1 WWL2_1 WWL3_1 WWL4_1 WWL5_1 WWL6_1 WWL7_1 RWLR_PVR_1 RWLR_READ_1 CAT0 CAN1 CAT2 CAN3 DIN PGM FORCEP PRE_H BL_LOADB_H PVR_H PVRB_H SAEN_H DOUT5 VDD VCORE VPGM_INT VSSCOL5 efuse_column
xcol6 RWL0_1 RWL1_1 RWL2_1 RWL3_1 RWL4_1 RWL5_1 RWL6_1 RWL7_1 WWL0_1 WWL1_1 WWL2_1 WWL3_1 WWL4_1 WWL5_1 WWL6_1 WWL7_1 RWLR_PVR_1 RWLR_READ_1 CAN0 CAT1 CAT2 CAN3 DIN PGM FORCEP PRE_H BL_LOADB_H PVR_H PVRB_H SAEN_H DOUT6 VDD VCORE VPGM_INT VSSCOL6 efuse_column
xcol7 RWL0_1 RWL1_1 RWL2_1 RWL3_1 RWL4_1 RWL5_1 RWL6_1 RWL7_1 WWL0_1 WWL1_1 WWL2_1 WWL3_1 WWL4_1 WWL5_1 WWL6_1 WWL7_1 RWLR_PVR_1 RWLR_READ_1 CAT0 CAT1 CAT2 CAN3 DIN PGM FORCEP PRE_H BL_LOADB_H PVR_H PVRB_H SAEN_H DOUT7 VDD VCORE VPGM_INT VSSCOL7 efuse_column
xcol8 RWL0_2 RWL1_2 RWL2_2 RWL3_2 RWL4_2 RWL5_2 RWL6_2 RWL7_2 WWL0_2 WWL1_2 WWL2_2 WWL3_2 WWL4_2 WWL5_2 WWL6_2 WWL7_2 RWLR_PVR_2 RWLR_READ_2 CAN0 CAN1 CAN2 CAT3 DIN PGM FORCEP PRE_H BL_LOADB_H PVR_H PVRB_H SAEN_H DOUT8 VDD VCORE VPGM_INT VSSCOL8 efuse_column
xcol9 RWL0_2 RWL1_2 RWL2_2 RWL3_2 RWL4_2 RWL5_2 RWL6_2 RWL7_2 WWL0_2 WWL1_2 WWL2_2 WWL3_2 WWL4_2 WWL5_2 WWL6_2 WWL7_2 RWLR_PVR_2 RWLR_READ_2 CAT0 CAN1 CAN2 CAT3 DIN PGM FORCEP PRE_H BL_LOADB_H PVR_H PVRB_H SAEN_H DOUT9 VDD VCORE VPGM_INT VSSCOL9 efuse_column
xcol10 RWL0_2 RWL1_2 RWL2_2 RWL3_2 RWL4_2 RWL5_2 RWL6_2 RWL7_2 WWL0_2 WWL1_2 WWL2_2 WWL3_2 WWL4_2 WWL5_2 WWL6_2 WWL7_2 RWLR_PVR_2 RWLR_READ_2 CAN0 CAT1 CAN2 CAT3 DIN PGM FORCEP PRE_H BL_LOADB_H PVR_H PVRB_H SAEN_H DOUT10 VDD VCORE VPGM_INT VSSCOL10 efuse_column
xcol11 RWL0_2 RWL1_2 RWL2_2 RWL3_2 RWL4_2 RWL5_2 RWL6_2 RWL7_2 WWL0_2 WWL1_2 WWL2_2 WWL3_2 WWL4_2 WWL5_2 WWL6_2 WWL7_2 RWLR_PVR_2 RWLR_READ_2 CAT0 CAT1 CAN2 CAT3 DIN PGM FORCEP PRE_H BL_LOADB_H PVR_H PVRB_H SAEN_H DOUT11 VDD VCORE VPGM_INT VSSCOL11 efuse_column
xcol12 RWL0_3 RWL1_3 RWL2_3 RWL3_3 RWL4_3 RWL5_3 RWL6_3 RWL7_3 WWL0_3 WWL1_3 WWL2_3 WWL3_3 WWL4_3 WWL5_3 WWL6_3 WWL7_3 RWLR_PVR_3 RWLR_READ_3 CAN0 CAN1 CAT2 CAT3 DIN PGM FORCEP PRE_H BL_LOADB_H PVR_H PVRB_H SAEN_H DOUT12 VDD VCORE VPGM_INT VSSCOL12 efuse_column
xcol13 RWL0_3 RWL1_3 RWL2_3 RWL3_3 RWL4_3 RWL5_3 RWL6_3 RWL7_3 WWL0_3 WWL1_3 WWL2_3 WWL3_3 WWL4_3 WWL5_3 WWL6_3 WWL7_3 RWLR_PVR_3 RWLR_READ_3 CAT0 CAN1 CAT2 CAT3 DIN PGM FORCEP PRE_H BL_LOADB_H PVR_H PVRB_H SAEN_H DOUT13 VDD VCORE VPGM_INT VSSCOL13 efuse_column
xcol14 RWL0_3 RWL1_3 RWL2_3 RWL3_3 RWL4_3 RWL5_3 RWL6_3 RWL7_3 WWL0_3 WWL1_3 WWL2_3 WWL3_3 WWL4_3 WWL5_3 WWL6_3 WWL7_3 RWLR_PVR_3 RWLR_READ_3 CAN0 CAT1 CAT2 CAT3 DIN PGM FORCEP PRE_H BL_LOADB_H PVR_H PVRB_H SAEN_H DOUT14 VDD VCORE VPGM_INT VSSCOL14 efuse_column
xcol15 RWL0_3 RWL1_3 RWL2_3 RWL3_3 RWL4_3 RWL5_3 RWL6_3 RWL7_3 WWL0_3 WWL1_3 WWL2_3 WWL3_3 WWL4_3 WWL5_3 WWL6_3 WWL7_3 RWLR_PVR_3 RWLR_READ_3 CAT0 CAT1 CAT2 CAT3 DIN PGM FORCEP PRE_H BL_LOADB_H PVR_H PVRB_H SAEN_H DOUT15 VDD VCORE VPGM_INT VSSCOL15 efuse_column

* column ground straps to the macro ground (estimate)
rvsscol0 VSSCOL0 VSS 0.3
rvsscol1 VSSCOL1 VSS 0.3
rvsscol2 VSSCOL2 VSS 0.3
rvsscol3 VSSCOL3 VSS 0.3
rvsscol4 VSSCOL4 VSS 0.3
rvsscol5 VSSCOL5 VSS 0.3
rvsscol6 VSSCOL6 VSS 0.3
rvsscol7 VSSCOL7 VSS 0.3
rvsscol8 VSSCOL8 VSS 0.3
rvsscol9 VSSCOL9 VSS 0.3
rvsscol10 VSSCOL10 VSS 0.3
rvsscol11 VSSCOL11 VSS 0.3
rvsscol12 VSSCOL12 VSS 0.3
rvsscol13 VSSCOL13 VSS 0.3
rvsscol14 VSSCOL14 VSS 0.3
rvsscol15 VSSCOL15 VSS 0.3
.ends efuse128
