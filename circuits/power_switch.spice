* vdd_ok_detector
.subckt vdd_ok_detector VDD VCORE VSS VDD_OK

* bias current
* 4070 um of 0.35 um xhigh poly in ten bars, about 30 megohm: 17 na at the slow trip, 110 na at
* 3.6 v and 85 c. All bars sit on the substrate, so BIAS holds up for microseconds after a vdd drop.
xref1 VDD REF1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=407
xref2 REF1 REF2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=407
xref3 REF2 REF3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=407
xref4 REF3 REF4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=407
xref5 REF4 REF5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=407
xref6 REF5 REF6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=407
xref7 REF6 REF7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=407
xref8 REF7 REF8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=407
xref9 REF8 REF9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=407
xref10 REF9 BIAS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=407
* 0.42/4 um pair, 6 mv of threshold sigma each; small so that BIAS settles within 1 us of vdd at 1 v
xbias BIAS BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink SENSE BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense divider, TAP at 0.257 vdd, 0.245 vdd while VDD_OK is high
* 5.4 mm of 0.35 um xhigh poly, about 40 megohm, 108 na at 3.6 v and 85 c. The top seven bars lie over
* an n-well on vdd so that TAP leads vdd on a fast rise and the sense device stays off until BIAS is up.
* Twice this length kept TAP above its level for 7 us after a 1 us rise at slow, and VDD_OK fell again.
xtop1 VDD TOP1 VDD sky130_fd_pr__res_xhigh_po w=0.35 l=500
xtop2 TOP1 TOP2 VDD sky130_fd_pr__res_xhigh_po w=0.35 l=500
xtop3 TOP2 TOP3 VDD sky130_fd_pr__res_xhigh_po w=0.35 l=500
xtop4 TOP3 TOP4 VDD sky130_fd_pr__res_xhigh_po w=0.35 l=500
xtop5 TOP4 TOP5 VDD sky130_fd_pr__res_xhigh_po w=0.35 l=500
xtop6 TOP5 TOP6 VDD sky130_fd_pr__res_xhigh_po w=0.35 l=500
xtop7 TOP6 TOP7 VDD sky130_fd_pr__res_xhigh_po w=0.35 l=500
xtop8 TOP7 TAP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=500
xbottom TAP HYST VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1298
xhyst HYST VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=84
* hysteresis: shorting 84 um of the bottom lowers TAP by 1.2% of vdd, about 40 mv at the trip
xhystsw HYST VDD_OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sense pmos. It conducts the sink current once vdd exceeds its own threshold by the 0.26 vdd on TAP,
* so the trip follows the pmos threshold of the corner, as the lowest deciding vdd does.
* 1.5/6 um, 9 um2: 4 mv of threshold sigma, and still light enough for SENSE to fall within 0.2 us
xsense SENSE TAP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* reader on vcore
* The minimum pull-up keeps the charge that a rising vcore couples onto SENSE under 0.1 v, because
* nothing discharges SENSE until vdd and BIAS are up.
xreadp RDB SENSE VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreadn RDB SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 um2 from vcore to RDB, so that RDB rises with vcore at power-up and the pin stays low
xfollow RDB VCORE RDB RDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter
* 1 um long so that it loses to the gate coupling while vcore comes up
xokp VDD_OK RDB VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xokn VDD_OK RDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 25 um2 of gate holds the pin low while vcore comes up
xokc VSS VDD_OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends vdd_ok_detector

* power_switch
.subckt power_switch VDD VPGM PWSW_EN PGM VCORE VSS VDD_OK VPGM_HI

* series switch, wells on n3: 400 um each is about 55 ohm at sf and 1.62 v, so the 20 pf of vpgm
* recovers from a word-line edge within a few ns
xswa MID GATE VDD N3 sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=16 ad=116 as=116 pd=409.3 ps=459.3
xswb MID GATE VPGM N3 sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=16 ad=116 as=116 pd=409.3 ps=459.3

* n3 = max(vdd, vpgm): 10 um follows a pad edge of 1 v/us
xwellv N3 VPGM VDD N3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xwellp N3 VDD VPGM N3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* While the switch is on neither well device conducts, so n3 is tied to both rails. With the pad
* pushing vpgm above vdd it then sits halfway, and the pad-side junctions see half the drop.
xwellon N3 GATE VDD N3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwellonp N3 GATE VPGM N3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gate shifter without a latch: GATE_IN is pulled up to n3 unless SWITCH_ON pulls it down, so
* the switch is open whenever vcore is absent and nothing can wake in the on state. The pull-up
* sees only vdd - vcore while the switch is on: 160 um of 0.42 um channel keep that near 25 na at
* ff, 3.6 v and 85 c, and still open the switch within 5 us at ss and -40 c.
xpull1 PULLUP1 SWITCH_ON N3 N3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull2 PULLUP2 SWITCH_ON PULLUP1 N3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull3 PULLUP3 SWITCH_ON PULLUP2 N3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull4 PULLUP4 SWITCH_ON PULLUP3 N3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull5 PULLUP5 SWITCH_ON PULLUP4 N3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull6 PULLUP6 SWITCH_ON PULLUP5 N3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull7 PULLUP7 SWITCH_ON PULLUP6 N3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull8 GATE_IN SWITCH_ON PULLUP7 N3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The pull-up is far too slow to follow a supply edge, so GATE_IN rides on n3 through 36 fF of
* accumulation capacitance, six times its own load.
xfollow GATE_IN N3 GATE_IN GATE_IN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-down, cut by vcore itself: SWITCH_ON floats while vcore is absent
xpulldown GATE_IN SWITCH_ON PULLDOWN1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpullcut PULLDOWN1 VCORE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate buffer on n3. The pull-down is slow on purpose: closing onto an empty vpgm at 3.6 v in 10 ns
* left the interlock's tail behind and raised VPGM_HI for 0.2 us, while 0.42/4 um still closes the
* switch within 0.5 us. The pull-up is only 4 um because the gate charge comes out of n3: at 16 um
* it dragged n3 0.6 v below a reversed vpgm for a few ns when the interlock opened the switch.
xgatebp GATE_B GATE_IN N3 N3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgatebn GATE_B GATE_IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatep GATE GATE_B N3 N3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgaten GATE GATE_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Interlock, always on while vcore is up. An nmos pair with common sources compares vpgm with vdd,
* so vdd reaches the pair at gates only and the body effect cancels. The vdd side is four times
* wider and the pair runs near weak inversion, so vpgm must exceed vdd by about 0.1 v to take half
* the tail.
* That is low enough to see a pad driven against the closed switch through 50 ohm.
xcmpv VPGM VDD CTAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmpp COUT VPGM CTAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail and reference, 25 to 70 na each
xctail1 CTAIL VCORE CTAIL1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctail2 CTAIL1 VCORE CTAIL2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctail3 CTAIL2 VCORE CTAIL3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctail4 CTAIL3 VCORE CTAIL4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctail5 CTAIL4 VCORE CTAIL5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctail6 CTAIL5 VCORE CTAIL6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctail7 CTAIL6 VCORE CTAIL7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctail8 CTAIL7 VCORE CTAIL8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctail9 CTAIL8 VCORE CTAIL9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctail10 CTAIL9 VCORE CTAIL10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctail11 CTAIL10 VCORE CTAIL11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctail12 CTAIL11 VCORE CTAIL12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctail13 CTAIL12 VCORE CTAIL13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctail14 CTAIL13 VCORE CTAIL14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctail15 CTAIL14 VCORE CTAIL15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctail16 CTAIL15 VCORE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref1 CREF VCORE CREF1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref2 CREF1 VCORE CREF2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref3 CREF2 VCORE CREF3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref4 CREF3 VCORE CREF4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref5 CREF4 VCORE CREF5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref6 CREF5 VCORE CREF6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref7 CREF6 VCORE CREF7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref8 CREF7 VCORE CREF8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref9 CREF8 VCORE CREF9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref10 CREF9 VCORE CREF10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref11 CREF10 VCORE CREF11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref12 CREF11 VCORE CREF12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref13 CREF12 VCORE CREF13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref14 CREF13 VCORE CREF14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref15 CREF14 VCORE CREF15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref16 CREF15 VCORE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Load of half the reference current, mirrored on vpgm. Short and wide, so that COUT keeps up with
* a vpgm edge and the reader below does not see it as a trip.
xcrefd CREF CREF VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xcload COUT CREF VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Reference reset while vpgm is low. Supply ramps couple CREF above an empty vpgm, where the diode
* cannot pull it down, and closing the switch then lifts it further: the load stayed off for 2 us
* at ss and 1.62 v, and VPGM_HI rose. CREF is held at vss until vpgm is within a pmos threshold of
* vdd, which leaves the load strong while it settles from below. VPGM_LOW is pulled down by vpgm
* itself, not by vcore: floating with vcore absent, it let the diode drain 40 ua from a charged vpgm.
xvlowp VPGM_LOW VPGM VDD N3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvlown1 VPGM_LOW VPGM VPGM_LOW1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvlown2 VPGM_LOW1 VPGM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrefclr CREF VPGM_LOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COUT falls only to the tail, one nmos gate voltage below vpgm, so a wide pmos on vpgm reads it
* against a weak pull-down; nothing flows here until the interlock trips
xchip CHI COUT VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Coarse trip into the same node, a pmos with vdd on its gate. It needs no bias, so it holds CHI up
* while vcore arrives under a driven pad; the comparator takes up to 5 us to wake at fs and -40 c.
xcoarse CHI VDD VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
xchidn1 CHI VCORE CHIDN1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchidn2 CHIDN1 VCORE CHIDN2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchidn3 CHIDN2 VCORE CHIDN3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchidn4 CHIDN3 VCORE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Opener. Once the gate shifter has lost SWITCH_ON its pull-up needs microseconds, and a pad driven
* against the closed switch pushes milliamperes into vdd meanwhile. A trip therefore pulls GATE_IN
* to n3 at once, and ties n3 to vpgm hard, because the switch gates draw their charge from n3.
xopenbp OPENB CHI N3 N3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xopenbn OPENB CHI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xopen GATE_IN OPENB N3 N3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwellhi N3 OPENB VPGM N3 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* Bleed of vpgm while VPGM_HI is high and PGM low: 0.42/4 draws 2 to 5 ua, so 20 pf trapped at
* 3.6 v come down to the interlock's release within 20 us, and a 4.6 v pad sees 3 to 7 ua in all.
xbleed VPGM BLEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xvddok VDD VCORE VSS VDD_OK vdd_ok_detector

* logic on vcore; the vpgm-level inputs stop at gates
xenbp PWSW_ENB PWSW_EN VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenbn PWSW_ENB PWSW_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VPGM_HI
xhibp VPGM_HI_B CHI VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhibn VPGM_HI_B CHI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhip VPGM_HI VPGM_HI_B VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhin VPGM_HI VPGM_HI_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCH_ON = PWSW_EN and not VPGM_HI
xonp1 SWITCH_ON1 PWSW_ENB VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xonp2 SWITCH_ON VPGM_HI SWITCH_ON1 VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xonn1 SWITCH_ON PWSW_ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonn2 SWITCH_ON VPGM_HI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BLEED = VPGM_HI and not PGM
xblp1 BLEED1 VPGM_HI_B VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xblp2 BLEED PGM BLEED1 VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbln1 BLEED VPGM_HI_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbln2 BLEED PGM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends power_switch
