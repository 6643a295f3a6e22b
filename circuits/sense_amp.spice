* sense_amp
.subckt sense_amp BL REF PRE BL_LOADB PVR PVRB SAEN DOUT VDD VCORE VSS

* precharge to vss
* 2 um each: bl and ref from vdd to 5% of it in 3.3 ns at slow, in a 50 ns precharge cycle
xprebl BL PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreref REF PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* strong load enable, low only for a read without pvr
* 4 um pmos, two in series: ens rises 1.1 ns after bl_loadb falls at slow
xnorp NOR PVR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnorp2 ENS BL_LOADB NOR VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 um nmos: ens falls 0.6 ns after bl_loadb rises at slow
xnorn1 ENS PVR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorn2 ENS BL_LOADB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4/2 um into 40 um of strong-load gates: strongb falls 2.0 ns after bl_loadb at slow
xstrp STRONGB ENS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstrn STRONGB ENS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bitline load, weak always and strong in read
* weak: 40 squares, about 13.3 kohm, puts the pvr leg at the trip at 0.67 vdd at tt and 0.72 vdd at slow
* 10 um switch: 91 mV across it at the strobe of an unblown read at slow
xblwp BLW BL_LOADB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xblwr BLW BL VSS sky130_fd_pr__res_high_po w=1 l=40
* strong: 30 squares beside the weak one, about 5.7 kohm, read leg at 0.73 vdd at tt and 0.53 vdd at fast
* 20 um switch: 58 mV across it at the same strobe
xblsp BLS STRONGB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xblsr BLS BL VSS sky130_fd_pr__res_high_po w=1 l=30

* reference load, a copy of the bitline load, device for device
xrfwp RFW BL_LOADB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrfwr RFW REF VSS sky130_fd_pr__res_high_po w=1 l=40
xrfsp RFS STRONGB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrfsr RFS REF VSS sky130_fd_pr__res_high_po w=1 l=30

* clocked comparator, nmos input
* 8 um tail: from 0.42 v at the strobe's edge to within 17 mV of vss 3 ns later at slow
xtail TAIL SAEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair: 12 um2 each, so the pair's 3-sigma offset is about 10 mV (8.2 mV um)
xinp X1 BL TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinn X2 REF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 4 um cross-coupled pairs: outm or outp falls 0.95 to 1.9 ns after saen at slow, legs 0.37 v apart
xlatn1 OUTM OUTP X1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatn2 OUTP OUTM X2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatp1 OUTM OUTP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatp2 OUTP OUTM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 um resets: outm, outp, x1 and x2 back to 90% of vdd within 2.8 ns of saen falling at slow
xrst1 OUTM SAEN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst2 OUTP SAEN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst3 X1 SAEN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst4 X2 SAEN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverters, so that both comparator outputs see the same load whatever the latch holds
* 2/1 um on each output: seth or rsth rises 2.2 to 3.4 ns after saen at slow
xsetp SETH OUTM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsetn SETH OUTM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstp RSTH OUTP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstn RSTH OUTP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sr latch of nor gates, set when outm falls
* 4 um pmos, two in series, and 1 um nmos: q settles 4.6 to 5.0 ns after saen at slow
xqp1 QM RSTH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqp2 Q QB QM VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqn1 Q RSTH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn2 Q QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbp1 QBM SETH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqbp2 QB Q QBM VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqbn1 QB SETH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbn2 QB Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Latch presets: a strobe during precharge leaves the comparator idle, its inputs at vss, and
* drives the latch to the value of pvr instead. pre sits next to the latch so that the stacks
* are cut off from q and qb during a read.
* three 4 um in series beat the nor's two 4 um pmos in series by about four to one at slow
xp0pre Q PRE P0S VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0saen P0S SAEN P0V VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0pvrb P0V PVRB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1pre QB PRE P1S VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1saen P1S SAEN P1V VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1pvr P1V PVR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dout stage on vcore
* 2/1 um: db follows q within 1.1 ns at slow and adds 3 um of gate to q
xo1p DB Q VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1n DB Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4/2 um: dout follows db within 0.7 ns at slow, 6.2 to 6.7 ns after saen into a register input
xo2p DOUT DB VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2n DOUT DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sense_amp
