* switch: vpgm-to-vdd cross-conduction of the power switch with the pad driven at 4.6 v
.include ../circuits/power_switch.spice

.param vdd=1.8 vcore=1.8 vpgm=4.6

* supplies
vvdd vdd 0 {vdd}
vvcore vcore 0 {vcore}

* Tester on the pad, 10 ohm of probe and pad (estimate). Its relay closes at 19 us with the
* tester at the level of the open pad, which then ramps while the switch is on. The pad stays up
* while PWSW_EN is low (program state) and while it rises again (a tester reset that restarts
* the power-up load).
vtester tester 0 pwl(0 {vdd} 20u {vdd} 22u {vpgm})
srelay tester vpgm relay_on 0 relay
vrelay relay_on 0 pwl(0 0 19u 0 19.1u 1)
.model relay sw vt=0.5 vh=0.1 ron=10 roff=1e12

* vpgm net: 20 pf of wire and driver wells, and 1 meg for the idle leakage of nine row drivers and
* sixteen sl drivers (estimate)
cvpgm vpgm 0 20p
rvpgm vpgm 0 1meg

* sequencer outputs from kit buffers on vcore: PWSW_EN high, low at 60 us, high at 100 us
vpwsw pwsw_s 0 pwl(0 {vcore} 60u {vcore} 60.01u 0 100u 0 100.01u {vcore})
vpgm_s pgm_s 0 0
xbpwsw pwsw_s 0 0 vcore vcore pwsw_en sky130_fd_sc_hd__buf_2
xbpgm pgm_s 0 0 vcore vcore pgm sky130_fd_sc_hd__buf_2

xswitch vdd vpgm pwsw_en pgm vcore 0 vdd_ok vpgm_hi power_switch

* next stage: the sequencer's synchronisers
xlok vdd_ok 0 0 vcore vcore okq sky130_fd_sc_hd__buf_2
xlhi vpgm_hi 0 0 vcore vcore hiq sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save i(vvdd) v(vdd) v(vpgm) v(vpgm_hi)
tran 10n 140u

* current into vdd from the switch, positive when vpgm feeds vdd
meas tran idle_a avg i(vvdd) from=15u to=19u
meas tran late_a avg i(vvdd) from=50u to=58u
meas tran program_a avg i(vvdd) from=90u to=98u
meas tran reset_a avg i(vvdd) from=130u to=138u
meas tran contention_a max i(vvdd) from=20u to=40u
meas tran fallback_v find v(vpgm) at=19u
meas tran hi_late_v min v(vpgm_hi) from=50u to=58u
meas tran hi_reset_v min v(vpgm_hi) from=130u to=138u

* The idle figure includes the 1 meg load; the load's own share is taken off.
let idle_ua = (-idle_a - fallback_v / 1e6) * 1e6
let cross_program_ua = program_a * 1e6
let cross_fallback_ua = ((late_a gt reset_a) * late_a + (late_a le reset_a) * reset_a) * 1e6
let fallback_drop_mv = (v(vdd)[0] - fallback_v) * 1000
let contention_peak_ma = contention_a * 1000
let vpgm_hi_fallback_v = (hi_late_v lt hi_reset_v) * hi_late_v + (hi_late_v ge hi_reset_v) * hi_reset_v
echo "cross_program_ua = $&cross_program_ua"
echo "cross_fallback_ua = $&cross_fallback_ua"
echo "switch_idle_ua = $&idle_ua"
echo "fallback_drop_mv = $&fallback_drop_mv"
echo "contention_peak_ma = $&contention_peak_ma"
echo "vpgm_hi_fallback_v = $&vpgm_hi_fallback_v"
.endc
.end
