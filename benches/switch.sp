* switch: power switch with the pad driven in both states, its interlock trip and its VDD_OK trip
.include ../circuits/power_switch.spice

.param vdd=1.8 vcore=1.8 vpgm=4.6

* Shape of each run: vdd ramp, pad waveform and source resistance, and whether PWSW_EN is raised.
* The defaults are the pad runs.
.param vddstart={vdd} vddend={vdd}
.param pad0={vdd} padt1=20u padt2=22u pad1={vpgm} padt3=160u padt4=161u pad2={vpgm}
.param closed=0 tclose=19u rsource=10 enable={vcore} vcorestart={vcore}

* Gear integration: with the trapezoidal rule the vdd current rings by 20 ua from step to step when
* the interlock opens the switch.
.options method=gear

* supplies; vdd feeds the switch and the VDD_OK detector, whose copy below is taken off
vvdd vdd 0 pwl(0 {vddstart} 5u {vddstart} 155u {vddend})
* vcore is steady except in the power-up run
vvcore vcore 0 pwl(0 {vcorestart} 1u {vcorestart} 1.1u {vcore})
vhalf half 0 {vcore/2}

* Tester on the pad behind 10 or 50 ohm of probe, pad and cable (estimate). In the pad runs the
* relay closes at 19 us with the tester at the level of the open pad, and the pad edge starts at
* 20 us, while the switch is on. The pad stays up while PWSW_EN is low (program state) and while it
* rises again (a tester reset that restarts the power-up load).
vtester tester 0 pwl(0 {pad0} {padt1} {pad0} {padt2} {pad1} {padt3} {pad1} {padt4} {pad2})
vrelay relay_on 0 pwl(0 {closed} {tclose} {closed} {tclose+0.1u} 1)
.model relay sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
srelay tester pad relay_on 0 relay
rsource pad vpgm {rsource}

* vpgm net: 20 pf of wire and driver wells, and 1 meg for the idle leakage of nine row drivers and
* sixteen sl drivers (estimate)
cvpgm vpgm 0 20p
rvpgm vpgm 0 1meg

* sequencer outputs from kit buffers on vcore: PWSW_EN high, low at 80 us, high at 120 us
vpwsw pwsw_s 0 pwl(0 {enable} 80u {enable} 80.01u 0 120u 0 120.01u {enable})
vlow low_s 0 0
xbpwsw pwsw_s 0 0 vcore vcore pwsw_en sky130_fd_sc_hd__buf_2
xbpgm low_s 0 0 vcore vcore pgm sky130_fd_sc_hd__buf_2

xswitch vdd vpgm pwsw_en pgm vcore 0 vdd_ok vpgm_hi power_switch

* A copy of the VDD_OK detector on a vdd source of its own. The pad runs take its current off the
* vdd current, so that what remains is the switch's cross-conduction. Placed after the switch, so
* that the switch draws the same mismatch with and without it.
vvddcopy vddcopy 0 pwl(0 {vddstart} 5u {vddstart} 155u {vddend})
xdetector vddcopy vcore 0 okcopy vdd_ok_detector
xlcopy okcopy 0 0 vcore vcore okcopyq sky130_fd_sc_hd__buf_2

* next stage: the sequencer's synchronisers
xlok vdd_ok 0 0 vcore vcore okq sky130_fd_sc_hd__buf_2
xlhi vpgm_hi 0 0 vcore vcore hiq sky130_fd_sc_hd__buf_2

* the kit's mismatch switch, 1 in a mismatch sample: a sample runs only the threshold runs
vmm mmflag 0 {MC_MM_SWITCH}

.control
set num_threads=1
save i(vvdd) i(vvddcopy) v(vdd) v(vpgm) v(vpgm_hi) v(vdd_ok) v(half) v(vcore) v(xswitch.n3) v(mmflag)

* interlock trip on a slow pad ramp with the switch off: up at 10 mv/us, down at 20 mv/us
alterparam closed=1
alterparam enable=0
alterparam pad0={vdd-0.3}
alterparam padt1=5u
alterparam padt2=105u
alterparam pad1={vdd+0.7}
alterparam padt3=110u
alterparam padt4=160u
alterparam pad2={vdd-0.3}
reset
tran 10n 160u 0 100n
let is_sample = v(mmflag)[0]
set is_sample = "$&is_sample"
let vcore_v = v(vcore)[0]
set vcore_v = "$&vcore_v"
meas tran trip_at when v(vpgm_hi)=v(half) rise=1
meas tran release_at when v(vpgm_hi)=v(half) fall=1
meas tran trip_vpgm find v(vpgm) at=trip_at
meas tran release_vpgm find v(vpgm) at=release_at
let interlock_trip_v = trip_vpgm - v(vdd)[0]
let interlock_release_v = release_vpgm - v(vdd)[0]
set interlock_trip_v = "$&interlock_trip_v"
set interlock_release_v = "$&interlock_release_v"

* Between vdd and vdd plus the trip neither well device conducts and nothing ties n3, so it sinks
* to where the junctions carry the leakage; printed, not judged.
let rail = (v(vpgm) gt v(vdd)) * v(vpgm) + (v(vpgm) le v(vdd)) * v(vdd)
let well_float_mv = vecmax(rail - v(xswitch.n3)) * 1000
set well_float_mv = "$&well_float_mv"

* VDD_OK on a slow vdd ramp, 0 to 2 v at 13.3 mv/us, pad open
alterparam closed=0
alterparam tclose=1
alterparam vddstart=0
alterparam vddend=2
reset
tran 10n 160u 0 100n
meas tran ok_at when v(vdd_ok)=v(half) rise=1
meas tran ok_vdd find v(vdd) at=ok_at
set vdd_ok_rise_v = "$&ok_vdd"

* and on a falling ramp, 2 to 0 v at the same rate, from 5 us at 2 v
alterparam vddstart=2
alterparam vddend=0
reset
tran 10n 160u 0 100n
meas tran ok_low_at when v(vdd_ok)=v(half) fall=1
meas tran ok_low_vdd find v(vdd) at=ok_low_at
set vdd_ok_fall_v = "$&ok_low_vdd"

* VDD_OK while vcore comes up in 100 ns with vdd still absent, where the pin must stay low
alterparam vddstart=0
alterparam vcorestart=0
alterparam enable=0
reset
tran 1n 3u
meas tran ok_power_up max v(vdd_ok) from=0 to=3u
let vdd_ok_power_up_mv = ok_power_up * 1000
echo "interlock_trip_v = $interlock_trip_v"
echo "interlock_release_v = $interlock_release_v"
echo "well_float_mv = $well_float_mv"
echo "vdd_ok_rise_v = $vdd_ok_rise_v"
echo "vdd_ok_fall_v = $vdd_ok_fall_v"
echo "vdd_ok_power_up_mv = $&vdd_ok_power_up_mv"

* Pad runs, 10 and 50 ohm, at the corners only: the mismatch rows are the thresholds above.
if $is_sample lt 0.5
alterparam closed=0
alterparam tclose=19u
alterparam enable={vcore}
alterparam vcorestart={vcore}
alterparam vddstart={vdd}
alterparam vddend={vdd}
alterparam pad0={vdd}
alterparam padt1=20u
alterparam padt2=22u
alterparam pad1={vpgm}
alterparam padt3=160u
alterparam padt4=161u
alterparam pad2={vpgm}
* the worst of both is carried in variables, since each run is a new plot
set cross_program = 0
set cross_fallback = 0
set contention = 0
set peak = 0
set hi_min = 10
set well = 0
foreach source 10 50
  alterparam rsource=$source
  reset
  tran 10n 160u 0 100n
  let iswitch = i(vvdd) - i(vvddcopy)

  * Windows, current into vdd positive when vpgm feeds vdd. The interlock's tail node takes some
  * 40 us to settle after a trip, and the gate of its vdd side carries that as a displacement
  * current of up to 1 na out of vdd, so the fallback window starts at 70 us.
  meas tran idle avg iswitch from=15u to=19u
  meas tran late avg iswitch from=70u to=78u
  meas tran program avg iswitch from=110u to=118u
  meas tran reset avg iswitch from=150u to=158u
  meas tran open_v find v(vpgm) at=19u
  meas tran hi_late min v(vpgm_hi) from=70u to=78u
  meas tran hi_reset min v(vpgm_hi) from=150u to=158u
  if $source eq 10
    let switch_idle_ua = (-idle - open_v / 1e6) * 1e6
    let fallback_drop_mv = (v(vdd)[0] - open_v) * 1000
    set switch_idle_ua = "$&switch_idle_ua"
    set fallback_drop_mv = "$&fallback_drop_mv"
  end

  * Contention: from the start of the pad edge to the last time that more than the
  * specification's 1 ua of cross-conduction flows into vdd. A switch that never opens gives 58 us.
  let window = (time ge 19u) * (time le 78u)
  let last = vecmax(time * window * (iswitch gt 1u))
  let run_contention = (last - 20u) * 1e6
  let run_peak = vecmax(iswitch * window) * 1000

  * n3 against the higher rail over the whole run
  let rail = (v(vpgm) gt v(vdd)) * v(vpgm) + (v(vpgm) le v(vdd)) * v(vdd)
  let run_well = vecmax(rail - v(xswitch.n3)) * 1000

  let run_fallback = (late gt reset) * late + (late le reset) * reset
  let run_hi = (hi_late lt hi_reset) * hi_late + (hi_late ge hi_reset) * hi_reset
  let carried = $cross_program
  let carried = (program gt carried) * program + (program le carried) * carried
  set cross_program = "$&carried"
  let carried = $cross_fallback
  let carried = (run_fallback gt carried) * run_fallback + (run_fallback le carried) * carried
  set cross_fallback = "$&carried"
  let carried = $contention
  let carried = (run_contention gt carried) * run_contention + (run_contention le carried) * carried
  set contention = "$&carried"
  let carried = $peak
  let carried = (run_peak gt carried) * run_peak + (run_peak le carried) * carried
  set peak = "$&carried"
  let carried = $hi_min
  let carried = (run_hi lt carried) * run_hi + (run_hi ge carried) * carried
  set hi_min = "$&carried"
  let carried = $well
  let carried = (run_well gt carried) * run_well + (run_well le carried) * carried
  set well = "$&carried"
  echo "source $source ohm: contention $&run_contention us, peak $&run_peak ma, late $&late a"
end

let cross_program_ua = $cross_program * 1e6
let cross_fallback_ua = $cross_fallback * 1e6
let reverse_contention_us = $contention
let reverse_peak_ma = $peak
let vpgm_hi_fallback_v = $hi_min
let reverse_flag_fraction = $hi_min / $vcore_v
let well_forward_mv = $well
echo "cross_program_ua = $&cross_program_ua"
echo "cross_fallback_ua = $&cross_fallback_ua"
echo "switch_idle_ua = $switch_idle_ua"
echo "fallback_drop_mv = $fallback_drop_mv"
echo "reverse_contention_us = $&reverse_contention_us"
echo "reverse_peak_ma = $&reverse_peak_ma"
echo "vpgm_hi_fallback_v = $&vpgm_hi_fallback_v"
echo "reverse_flag_fraction = $&reverse_flag_fraction"
echo "well_forward_mv = $&well_forward_mv"
end
.endc
.end
