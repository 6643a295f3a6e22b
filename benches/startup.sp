* startup: supply ramps in every order, power-up with the pad open, and charge trapped on vpgm
.include ../circuits/efuse128.spice
.include ../circuits/efuse_column.spice
.include ../circuits/control_shifters.spice

* klu factors the whole macro's matrix several times faster than the default solver
.options klu

.param vdd=1.8 vcore=1.8 vpgm=4.6

* ramp starts of each run (a start of 1 s means never), final vdd, the vpgm left by a power-down,
* and the preset of the level shifters
.param tvdd=0.5u tvcore=3.5u tpad=6.5u tclose=1n tenable=1 vddend={vdd} vtrap=0 cvpgm=1p
.param lsa=0.4 lsbp=0

* supplies with 2 us ramps
vvdd vdd 0 pwl(0 0 {tvdd} 0 {tvdd+2u} {vddend})
vvcore vcore 0 pwl(0 0 {tvcore} 0 {tvcore+2u} {vcore})

* Tester on the pad through 10 ohm of probe (estimate), connected from the start in the ramp runs
* and never in the runs with the pad open.
vtester tester 0 pwl(0 0 {tpad} 0 {tpad+2u} {vpgm})
srelay tester vpgm relay_on 0 relay
vrelay relay_on 0 pwl(0 0 {tclose} 0 {tclose+10n} 1)
.model relay sw vt=0.5 vh=0.1 ron=10 roff=1e12

* bond pad, 1 pf; 20 pf in the trapped-charge run, the vpgm estimate of the switch bench
cpad vpgm 0 {cvpgm}

* sequencer in reset: kit buffers on vcore hold PRE and BL_LOADB high and the rest low;
* PWSW_EN rises at tenable
vhigh high_s 0 pwl(0 0 {tvcore} 0 {tvcore+2u} {vcore})
vlow low_s 0 0
vpwsw pwsw_s 0 pwl(0 0 {tenable} 0 {tenable+1n} {vcore})
xbhigh high_s 0 0 vcore vcore high sky130_fd_sc_hd__buf_2
xblow low_s 0 0 vcore vcore low sky130_fd_sc_hd__buf_2
xbpwsw pwsw_s 0 0 vcore vcore pwsw sky130_fd_sc_hd__buf_2

xmacro low low low low low low low low low low high high low low pwsw
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd_ok vpgm_hi vdd vcore vpgm 0 efuse128

* next stage: shadow-register and synchroniser inputs on vcore
xl0 d0 0 0 vcore vcore q0 sky130_fd_sc_hd__buf_2
xl1 d1 0 0 vcore vcore q1 sky130_fd_sc_hd__buf_2
xl2 d2 0 0 vcore vcore q2 sky130_fd_sc_hd__buf_2
xl3 d3 0 0 vcore vcore q3 sky130_fd_sc_hd__buf_2
xl4 d4 0 0 vcore vcore q4 sky130_fd_sc_hd__buf_2
xl5 d5 0 0 vcore vcore q5 sky130_fd_sc_hd__buf_2
xl6 d6 0 0 vcore vcore q6 sky130_fd_sc_hd__buf_2
xl7 d7 0 0 vcore vcore q7 sky130_fd_sc_hd__buf_2
xl8 d8 0 0 vcore vcore q8 sky130_fd_sc_hd__buf_2
xl9 d9 0 0 vcore vcore q9 sky130_fd_sc_hd__buf_2
xl10 d10 0 0 vcore vcore q10 sky130_fd_sc_hd__buf_2
xl11 d11 0 0 vcore vcore q11 sky130_fd_sc_hd__buf_2
xl12 d12 0 0 vcore vcore q12 sky130_fd_sc_hd__buf_2
xl13 d13 0 0 vcore vcore q13 sky130_fd_sc_hd__buf_2
xl14 d14 0 0 vcore vcore q14 sky130_fd_sc_hd__buf_2
xl15 d15 0 0 vcore vcore q15 sky130_fd_sc_hd__buf_2
xlok vdd_ok 0 0 vcore vcore qok sky130_fd_sc_hd__buf_2
xlhi vpgm_hi 0 0 vcore vcore qhi sky130_fd_sc_hd__buf_2

* In the ramp runs every level shifter starts in its unsafe state (word lines and sl on, PRE and
* BL_LOADB low), so the forcing must win as the supplies come up. The power switch has no latch
* on its gate. In the trapped-charge run the vpgm shifters start in the state that the last
* power-down left.
.ic v(xmacro.xrow0.xreadshift.a)={lsa} v(xmacro.xrow0.xreadshift.b)={lsbp}
.ic v(xmacro.xrow1.xreadshift.a)={lsa} v(xmacro.xrow1.xreadshift.b)={lsbp}
.ic v(xmacro.xrow2.xreadshift.a)={lsa} v(xmacro.xrow2.xreadshift.b)={lsbp}
.ic v(xmacro.xrow3.xreadshift.a)={lsa} v(xmacro.xrow3.xreadshift.b)={lsbp}
.ic v(xmacro.xrow4.xreadshift.a)={lsa} v(xmacro.xrow4.xreadshift.b)={lsbp}
.ic v(xmacro.xrow5.xreadshift.a)={lsa} v(xmacro.xrow5.xreadshift.b)={lsbp}
.ic v(xmacro.xrow6.xreadshift.a)={lsa} v(xmacro.xrow6.xreadshift.b)={lsbp}
.ic v(xmacro.xrow7.xreadshift.a)={lsa} v(xmacro.xrow7.xreadshift.b)={lsbp}
.ic v(xmacro.xrowrefp.xreadshift.a)={lsa} v(xmacro.xrowrefp.xreadshift.b)={lsbp}
.ic v(xmacro.xrowrefr.xreadshift.a)={lsa} v(xmacro.xrowrefr.xreadshift.b)={lsbp}
.ic v(xmacro.xrow0.xprogshift.a)={lsa} v(xmacro.xrow0.xprogshift.b)={lsbp}
.ic v(xmacro.xrow1.xprogshift.a)={lsa} v(xmacro.xrow1.xprogshift.b)={lsbp}
.ic v(xmacro.xrow2.xprogshift.a)={lsa} v(xmacro.xrow2.xprogshift.b)={lsbp}
.ic v(xmacro.xrow3.xprogshift.a)={lsa} v(xmacro.xrow3.xprogshift.b)={lsbp}
.ic v(xmacro.xrow4.xprogshift.a)={lsa} v(xmacro.xrow4.xprogshift.b)={lsbp}
.ic v(xmacro.xrow5.xprogshift.a)={lsa} v(xmacro.xrow5.xprogshift.b)={lsbp}
.ic v(xmacro.xrow6.xprogshift.a)={lsa} v(xmacro.xrow6.xprogshift.b)={lsbp}
.ic v(xmacro.xrow7.xprogshift.a)={lsa} v(xmacro.xrow7.xprogshift.b)={lsbp}
.ic v(xmacro.xrowrefp.xprogshift.a)={lsa} v(xmacro.xrowrefp.xprogshift.b)={lsbp}
.ic v(xmacro.xrowrefr.xprogshift.a)={lsa} v(xmacro.xrowrefr.xprogshift.b)={lsbp}
* the sl shifters and fuse nodes carry the names of the extracted column
.ic v(xmacro.xcol0.xsl_xshift_a)={lsa} v(xmacro.xcol0.xsl_xshift_b)={lsbp}
.ic v(xmacro.xcol1.xsl_xshift_a)={lsa} v(xmacro.xcol1.xsl_xshift_b)={lsbp}
.ic v(xmacro.xcol2.xsl_xshift_a)={lsa} v(xmacro.xcol2.xsl_xshift_b)={lsbp}
.ic v(xmacro.xcol3.xsl_xshift_a)={lsa} v(xmacro.xcol3.xsl_xshift_b)={lsbp}
.ic v(xmacro.xcol4.xsl_xshift_a)={lsa} v(xmacro.xcol4.xsl_xshift_b)={lsbp}
.ic v(xmacro.xcol5.xsl_xshift_a)={lsa} v(xmacro.xcol5.xsl_xshift_b)={lsbp}
.ic v(xmacro.xcol6.xsl_xshift_a)={lsa} v(xmacro.xcol6.xsl_xshift_b)={lsbp}
.ic v(xmacro.xcol7.xsl_xshift_a)={lsa} v(xmacro.xcol7.xsl_xshift_b)={lsbp}
.ic v(xmacro.xcol8.xsl_xshift_a)={lsa} v(xmacro.xcol8.xsl_xshift_b)={lsbp}
.ic v(xmacro.xcol9.xsl_xshift_a)={lsa} v(xmacro.xcol9.xsl_xshift_b)={lsbp}
.ic v(xmacro.xcol10.xsl_xshift_a)={lsa} v(xmacro.xcol10.xsl_xshift_b)={lsbp}
.ic v(xmacro.xcol11.xsl_xshift_a)={lsa} v(xmacro.xcol11.xsl_xshift_b)={lsbp}
.ic v(xmacro.xcol12.xsl_xshift_a)={lsa} v(xmacro.xcol12.xsl_xshift_b)={lsbp}
.ic v(xmacro.xcol13.xsl_xshift_a)={lsa} v(xmacro.xcol13.xsl_xshift_b)={lsbp}
.ic v(xmacro.xcol14.xsl_xshift_a)={lsa} v(xmacro.xcol14.xsl_xshift_b)={lsbp}
.ic v(xmacro.xcol15.xsl_xshift_a)={lsa} v(xmacro.xcol15.xsl_xshift_b)={lsbp}
.ic v(xmacro.xctl.xlspre.a)={lsa} v(xmacro.xctl.xlspre.b)=0
.ic v(xmacro.xctl.xlslb.a)={lsa} v(xmacro.xctl.xlslb.b)=0
.ic v(xmacro.xctl.xlspvr.a)={lsa} v(xmacro.xctl.xlspvr.b)=0
.ic v(xmacro.xctl.xlssaen.a)={lsa} v(xmacro.xctl.xlssaen.b)=0
.ic v(vpgm)={vtrap}

.control
set num_threads=1
save v(vdd) v(vpgm) v(vpgm_hi) v(vdd_ok)
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xmacro.xcol{$column}.sl)
  foreach row 0 1 2 3 4 5 6 7
    save v(xmacro.xcol{$column}.xcell{$row}_fn)
  end
end

* the six orders of vdd, vcore and the pad, 3 us apart; each run is a new plot, so the running
* peak is carried in a variable
set link_peak = 0
foreach order 1 2 3 4 5 6
  if $order eq 1
    alterparam tvdd=0.5u
    alterparam tvcore=3.5u
    alterparam tpad=6.5u
  end
  if $order eq 2
    alterparam tvdd=0.5u
    alterparam tvcore=6.5u
    alterparam tpad=3.5u
  end
  if $order eq 3
    alterparam tvdd=3.5u
    alterparam tvcore=0.5u
    alterparam tpad=6.5u
  end
  if $order eq 4
    alterparam tvdd=6.5u
    alterparam tvcore=0.5u
    alterparam tpad=3.5u
  end
  if $order eq 5
    alterparam tvdd=3.5u
    alterparam tvcore=6.5u
    alterparam tpad=0.5u
  end
  if $order eq 6
    alterparam tvdd=6.5u
    alterparam tvcore=3.5u
    alterparam tpad=0.5u
  end
  reset
  tran 10n 10u 0 200n
  let peak = $link_peak
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach row 0 1 2 3 4 5 6 7
      let across = vecmax(abs(v(xmacro.xcol{$column}.xcell{$row}_fn) - v(xmacro.xcol{$column}.sl)))
      let peak = peak + (across gt peak) * (across - peak)
    end
  end
  set link_peak = "$&peak"
  meas tran hi_order find v(vpgm_hi) at=9.9u
  echo "order $order: vpgm_hi $&hi_order"
end
let link_peak_mv = $link_peak * 1000
echo "link_peak_mv = $&link_peak_mv"

* power-up with the pad open; PWSW_EN rises once both supplies are up, vpgm is read 3 us later
alterparam tvdd=0.5u
alterparam tvcore=0.5u
alterparam tpad=1
alterparam tclose=1
alterparam tenable=4u
reset
tran 10n 7u 0 200n
meas tran open_vpgm find v(vpgm) at=7u
meas tran open_vdd find v(vdd) at=7u
meas tran open_ok find v(vdd_ok) at=6.9u
let open_error = abs(open_vpgm - open_vdd)
set open_error = "$&open_error"
set open_ok = "$&open_ok"

* vpgm left at 3.6 v by a power-down at 3.6 v, vdd back at 1.62 v, sequencer in reset until 30 us
alterparam tvcore=0.1u
alterparam tvdd=0.5u
alterparam vddend=1.62
alterparam vtrap=3.6
alterparam cvpgm=20p
alterparam tenable=30u
alterparam lsa=0
alterparam lsbp=3.6
reset
tran 10n 33u 0 200n
* VPGM_HI also pulses while vcore ramps, so the release is the first fall after 3 us
meas tran trap_release when v(vpgm_hi)=0.8 fall=1 td=3u
meas tran trap_vpgm find v(vpgm) at=33u
meas tran trap_vdd find v(vdd) at=33u
let trapped_release_us = trap_release * 1e6
let trap_error = abs(trap_vpgm - trap_vdd)
let open_error = $open_error
let fallback_error_mv = 1000 * ((open_error gt trap_error) * open_error + (open_error le trap_error) * trap_error)
let vdd_ok_v = $open_ok
echo "fallback_error_mv = $&fallback_error_mv"
echo "trapped_release_us = $&trapped_release_us"
echo "vdd_ok_v = $&vdd_ok_v"
.endc
.end
