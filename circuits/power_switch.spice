* power_switch
.subckt power_switch VDD VPGM PWSW_EN PGM VCORE VSS VDD_OK VPGM_HI

* series switch, wells on n3: 400 um each is about 55 ohm at sf and 1.62 v, so the 20 pf of vpgm
* recovers from a word-line edge within a few ns
xswa MID GATE VDD N3 sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=16 ad=116 as=116 pd=409.3 ps=459.3
xswb MID GATE VPGM N3 sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=16 ad=116 as=116 pd=409.3 ps=459.3

* n3 = max(vdd, vpgm): 10 um follows a pad edge of 1 v/us
xwellv N3 VPGM VDD N3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xwellp N3 VDD VPGM N3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ties n3 to vdd while the switch is on, where neither well device conducts
xwellon N3 GATE VDD N3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

* gate buffer on n3: 16 um pulls the 1.2 pf of both switch gates down in under 10 ns
xgatebp GATE_B GATE_IN N3 N3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgatebn GATE_B GATE_IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatep GATE GATE_B N3 N3 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16
xgaten GATE GATE_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Coarse interlock, always on and free of static current: a wide pmos with vdd on its gate
* against a pull-down of 0.1 to 0.2 ua, so it trips well below a threshold (0.43 v at ff and
* 85 c, 0.89 v at ss and -40 c). It guards the fallback state.
xcoarse COARSE VDD VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=8 ad=58 as=58 pd=204.6 ps=254.6
xcoarse1 COARSE VCORE COARSE1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse2 COARSE1 VCORE COARSE2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse3 COARSE2 VCORE COARSE3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse4 COARSE3 VCORE COARSE4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse5 COARSE4 VCORE COARSE5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse6 COARSE5 VCORE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Fine interlock: a pair with common sources compares vpgm with vdd, so its body effect cancels.
* The vdd side has 14 times the W/L and both run in strong inversion, so vpgm must exceed vdd by
* 0.37 to 0.65 v to take the tail. It is on only while PWSW_EN is low or VPGM_HI is high, since
* its tail draws 0.5 to 1.2 ua.
xfinea STAGE1 VDD TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfineb MIRROR VPGM TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtail TAIL FINE_ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmirrord MIRROR MIRROR VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirroro STAGE1 MIRROR VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STAGE1 falls only to the tail, one vgs below vpgm, so a ratioed inverter on vpgm reads it;
* its long pull-down also leaves STAGE2 high when vpgm is too low to run the pair
xstage2p STAGE2 STAGE1 VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstage2n1 STAGE2 STAGE1 STAGE2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage2n2 STAGE2_1 STAGE1 STAGE2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage2n3 STAGE2_2 FINE_ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfinep FINE STAGE2 VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfinen FINE STAGE2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Off state: STAGE2 is held high from vpgm. A reset of STAGE1 to vss would open a path from
* vpgm through the pair, so the enable is shifted to vpgm instead (4 um against a 1/1 pmos, as in
* the level shifter).
xresetp STAGE2 FINE_ON_HI VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarmp FINE_ON_HI FINE_OFF_HI VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarmbp FINE_OFF_HI FINE_ON_HI VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarmn FINE_ON_HI FINE_OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xarmbn FINE_OFF_HI FINE_ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bleed of vpgm while VPGM_HI is high and PGM low: 0.42/8 draws 1 to 3 ua, so 20 pf trapped at
* 3.6 v release the interlock within 20 us, and a 4.6 v pad sees under 5 ua.
xbleed VPGM BLEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VDD_OK: vdd on gates only, fed from vcore. The pmos is off once vdd nears vcore, and the stack
* of two thresholds then wins, at 0.93 to 1.36 v; 20 um settles within 4 us at ss and -40 c.
xlowp VDD_LOW VDD VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=21.16 ps=41.16
xlown VDD_LOW VDD VDD_LOW1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlowd VDD_LOW1 VDD_LOW1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xokp VDD_OK VDD_LOW VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xokn VDD_OK VDD_LOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* logic on vcore; the vpgm-level inputs stop at gates
xenbp PWSW_ENB PWSW_EN VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenbn PWSW_ENB PWSW_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VPGM_HI = coarse or fine
xhip1 VPGM_HI_B1 COARSE VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhip2 VPGM_HI_B FINE VPGM_HI_B1 VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhin1 VPGM_HI_B COARSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhin2 VPGM_HI_B FINE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhip VPGM_HI VPGM_HI_B VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhin VPGM_HI VPGM_HI_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCH_ON = PWSW_EN and not VPGM_HI
xonp1 SWITCH_ON1 PWSW_ENB VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xonp2 SWITCH_ON VPGM_HI SWITCH_ON1 VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xonn1 SWITCH_ON PWSW_ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonn2 SWITCH_ON VPGM_HI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FINE_ON = not PWSW_EN or VPGM_HI, so a trip holds the fine comparator on until it clears
xfonp1 FINE_ON PWSW_EN VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfonp2 FINE_ON VPGM_HI_B VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfonn1 FINE_ON PWSW_EN FINE_ON1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfonn2 FINE_ON1 VPGM_HI_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoffp FINE_OFF FINE_ON VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoffn FINE_OFF FINE_ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BLEED = VPGM_HI and not PGM
xblp1 BLEED1 VPGM_HI_B VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xblp2 BLEED PGM BLEED1 VCORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbln1 BLEED VPGM_HI_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbln2 BLEED PGM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends power_switch
