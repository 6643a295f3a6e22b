* control_shifters
.subckt control_shifters PRE BL_LOADB PVR SAEN PRE_H BL_LOADB_H PVR_H PVRB_H SAEN_H VCORE VDD VSS

* vcore-absent detector of the vdd domain
xdet VCORE VDD VSS ABSENT vcore_detector

* pre and bl_loadb must rise while vcore is absent, so they enter inverted and leave on outb
* 2/1 um, the shifter's own input inverter repeated
xiprep PREN PRE VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xipren PREN PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xilbp LBN BL_LOADB VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xilbn LBN BL_LOADB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlspre PREN PRE_X PRE_S ABSENT VCORE VDD VSS level_shifter
xlslb LBN LB_X LB_S ABSENT VCORE VDD VSS level_shifter
xlspvr PVR PVR_S PVRB_S ABSENT VCORE VDD VSS level_shifter
xlssaen SAEN SAEN_S SAEN_X ABSENT VCORE VDD VSS level_shifter

* buffers for sixteen columns, about 1 pF each at the end
* edges below at slow into sixteen columns of gates, wire left out
* 4/2 um first stages: vcore input to the columns in 2.4 to 8.5 ns at slow, inside a shifter's 20 ns
xb1pre_hp PRE_M PRE_S VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1pre_hn PRE_M PRE_S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 24/12 um: 192 um of pre gates, 1.3 ns rise and 0.8 ns fall
xb2pre_hp PRE_H PRE_M VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb2pre_hn PRE_H PRE_M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xb1bl_loadb_hp LB_M LB_S VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1bl_loadb_hn LB_M LB_S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 48/24 um: 400 um of bl_loadb gates, 1.2 ns rise and 1.1 ns fall
xb2bl_loadb_hp BL_LOADB_H LB_M VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 ad=13.9 as=13.9 pd=96.58 ps=96.58
xb2bl_loadb_hn BL_LOADB_H LB_M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb1pvr_hp PVR_M PVR_S VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1pvr_hn PVR_M PVR_S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 48/24 um: 368 um of pvr gates with the reference selects, 1.4 ns rise and 1.1 ns fall
xb2pvr_hp PVR_H PVR_M VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 ad=13.9 as=13.9 pd=96.58 ps=96.58
xb2pvr_hn PVR_H PVR_M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb1pvrb_hp PVRB_M PVRB_S VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1pvrb_hn PVRB_M PVRB_S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 48/24 um: 288 um of pvrb gates with the reference selects, the same stage as pvr
xb2pvrb_hp PVRB_H PVRB_M VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 ad=13.9 as=13.9 pd=96.58 ps=96.58
xb2pvrb_hn PVRB_H PVRB_M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb1saen_hp SAEN_M SAEN_S VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1saen_hn SAEN_M SAEN_S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 32/16 um: 384 um of saen gates, 1.7 ns rise and 1.0 ns fall
xb2saen_hp SAEN_H SAEN_M VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xb2saen_hn SAEN_H SAEN_M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends control_shifters
