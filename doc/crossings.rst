Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's ranges allow,
outside CI, by ``make crossings`` at commit bd984bb, with the extracted column and the
other blocks' schematics. Figures and rows are listed as ``signoff sim`` printed them,
failures too; its words 'on the schematic' mean that some blocks are not drawn.

slow 3v6
--------

ss, -40 C, resistors high, VDD 3.6 V.

``trip``
    read_trip_kohm=3.5044, read_static_trip_kohm=3.5132, read_trip_shift_pct=-0.24845, read_leg_v=1.5908, read_leg_fraction=0.44188, pvr_trip_kohm=10.806, pvr_static_trip_kohm=10.833, pvr_trip_shift_pct=-0.24845, pvr_leg_v=1.6357, pvr_leg_fraction=0.45435, unblown_link_ohm=320.67, read_trip_ratio=10.928, link_max_ma=0.48085
    row pvr_trip: met on the schematic: 10.8065 kOhm (at least 8, at most 12) at slow vdd=3.6
    row read_trip: met on the schematic: 3.50445 kOhm (at least 2, at most 5) at slow vdd=3.6
    row read_trip_over_link: met on the schematic: 10.9284 (at least 5) at slow vdd=3.6
    row unblown_link_current: met on the schematic: 0.480853 mA (at most 2) at slow vdd=3.6

``program``
    selected_link_fraction=0.84, unselected_link_max_mv=16.284, series_ohm=47.599, sl_rise_ns=9.0512, sl_fall_ns=8.2781, link_nominal_ohm=320.67
    selected_link_fraction=0.82257, unselected_link_max_mv=14.415, series_ohm=57.08, sl_rise_ns=12.677, sl_fall_ns=10.597, link_nominal_ohm=339.68
    selected_link_fraction=0.80888, unselected_link_max_mv=12.965, series_ohm=65.916, sl_rise_ns=16.099, sl_fall_ns=12.475, link_nominal_ohm=358.21
    row program_selected: met on the schematic: 0.808885 (at least 0.6) at slow temp=85 vdd=3.6; 3 values from 0.80888 to 0.84
    row program_unselected: met on the schematic: 16.284 mV (at most 50) at slow temp=-40 vdd=3.6; 3 values from 12.965 to 16.284

``switch``
    trip_at=4.3402e-05, release_at=0.0001441, trip_vpgm=3.684, release_vpgm=3.6179, ok_at=0.00011625, ok_vdd=1.4833, ok_power_up=0.054067, interlock_trip_v=0.083961, interlock_release_v=0.017929, well_float_mv=690.38, vdd_ok_rise_v=1.4833, vdd_ok_power_up_mv=54.067, idle=-3.7004e-06, late=1.3533e-10..1.4539e-10, program=8.3975e-11..8.7643e-11, reset=6.1334e-11..6.3211e-11, open_v=3.5999, hi_late=1.62, hi_reset=1.62, cross_program_ua=8.7643e-05, cross_fallback_ua=0.00014539, switch_idle_ua=0.1005, fallback_drop_mv=0.097, reverse_contention_us=1.1322, reverse_peak_ma=9.6995, vpgm_hi_fallback_v=1.62, reverse_flag_fraction=1, well_forward_mv=203.45
    row switch_cross_program: met on the schematic: 8.76434e-05 uA (at most 1) at slow vdd=3.6
    row switch_cross_fallback: met on the schematic: 0.000145393 uA (at most 1) at slow vdd=3.6
    row switch_reverse_contention: met on the schematic: 1.13223 us (at most 2) at slow vdd=3.6
    row switch_reverse_flag: met on the schematic: 1 (at least 0.9) at slow vdd=3.6
    row switch_well_bias: met on the schematic: 203.452 mV (at most 400) at slow vdd=3.6
    row switch_interlock_trip: met on the schematic: 0.083961 V (at least 0, at most 0.5) at slow vdd=3.6
    row vdd_ok_rise: met on the schematic: 1.48335 V (at most 1.62) at slow vdd=3.6
    row vdd_ok_power_up: met on the schematic: 54.0668 mV (at most 100) at slow vdd=3.6

``startup``
    hi_order=1.62..1.62, link_peak_mv=0.30112, open_vpgm=3.6, open_vdd=3.6, open_ok=1.6197, trap_release=2.0722e-05, trap_vpgm=1.62, trap_vdd=1.62, fallback_error_mv=0.024, trapped_release_us=20.722, vdd_ok_v=1.6197
    row startup_fallback: met on the schematic: 0.024 mV (at most 100) at slow vdd=3.6
    row startup_quiet: met on the schematic: 0.301123 mV (at most 50) at slow vdd=3.6

``standby``
    idd_vdd=-2.6477e-07, idd_vcore=-5.0939e-10, vpgm_idle=3.6, idd=0.26528, idd_ua=0.26528
    row standby_current: met on the schematic: 0.26528 uA (at most 1) at slow vdd=3.6

fast 1v62
---------

ff, 85 C, resistors low, VDD 1.62 V.

``trip``
    read_trip_kohm=2.7633, read_static_trip_kohm=2.8541, read_trip_shift_pct=-3.1821, read_leg_v=1.2538, read_leg_fraction=0.77395, pvr_trip_kohm=8.7483, pvr_static_trip_kohm=8.8138, pvr_trip_shift_pct=-0.7435, pvr_leg_v=1.1257, pvr_leg_fraction=0.69486, unblown_link_ohm=253.31, read_trip_ratio=10.908, link_max_ma=0.099053
    row pvr_trip: met on the schematic: 8.74828 kOhm (at least 8, at most 12) at fast vdd=1.62
    row read_trip: met on the schematic: 2.76327 kOhm (at least 2, at most 5) at fast vdd=1.62
    row read_trip_over_link: met on the schematic: 10.9084 (at least 5) at fast vdd=1.62
    row unblown_link_current: met on the schematic: 0.0990532 mA (at most 2) at fast vdd=1.62

``program``
    selected_link_fraction=0.79265, unselected_link_max_mv=19.69, series_ohm=46.178, sl_rise_ns=7.8537, sl_fall_ns=7.127, link_nominal_ohm=226.77
    selected_link_fraction=0.77244, unselected_link_max_mv=17.265, series_ohm=55.127, sl_rise_ns=11.076, sl_fall_ns=9.1991, link_nominal_ohm=240.21
    selected_link_fraction=0.75649, unselected_link_max_mv=15.386, series_ohm=63.529, sl_rise_ns=14.163, sl_fall_ns=11.111, link_nominal_ohm=253.31
    row program_selected: met on the schematic: 0.756489 (at least 0.6) at fast temp=85 vdd=1.62; 3 values from 0.75649 to 0.79265
    row program_unselected: met on the schematic: 19.6899 mV (at most 50) at fast temp=-40 vdd=1.62; 3 values from 15.386 to 19.69

``switch``
    trip_at=4.6686e-05, release_at=0.00014097, trip_vpgm=1.7368, release_vpgm=1.7005, ok_at=0.00010544, ok_vdd=1.3392, ok_power_up=0.038986, interlock_trip_v=0.1168, interlock_release_v=0.080495, well_float_mv=168.27, vdd_ok_rise_v=1.3392, vdd_ok_power_up_mv=38.986, idle=-1.7525e-06, late=3.1216e-10..3.1236e-10, program=1.9216e-10..1.9221e-10, reset=1.4717e-10..1.4719e-10, open_v=1.6199, hi_late=1.98, hi_reset=1.98, cross_program_ua=0.00019221, cross_fallback_ua=0.00031236, switch_idle_ua=0.13264, fallback_drop_mv=0.142, reverse_contention_us=0.34742, reverse_peak_ma=4.3697, vpgm_hi_fallback_v=1.98, reverse_flag_fraction=1, well_forward_mv=157.7
    row switch_cross_program: met on the schematic: 0.000192214 uA (at most 1) at fast vdd=1.62
    row switch_cross_fallback: met on the schematic: 0.000312363 uA (at most 1) at fast vdd=1.62
    row switch_reverse_contention: met on the schematic: 0.347419 us (at most 2) at fast vdd=1.62
    row switch_reverse_flag: met on the schematic: 1 (at least 0.9) at fast vdd=1.62
    row switch_well_bias: met on the schematic: 157.699 mV (at most 400) at fast vdd=1.62
    row switch_interlock_trip: met on the schematic: 0.116802 V (at least 0, at most 0.5) at fast vdd=1.62
    row vdd_ok_rise: met on the schematic: 1.33924 V (at most 1.62) at fast vdd=1.62
    row vdd_ok_power_up: met on the schematic: 38.986 mV (at most 100) at fast vdd=1.62

``startup``
    hi_order=1.98..1.98, link_peak_mv=0.19989, open_vpgm=1.62, open_vdd=1.62, open_ok=1.9799, trap_release=9.8287e-06, trap_vpgm=1.62, trap_vdd=1.62, fallback_error_mv=0.025, trapped_release_us=9.8287, vdd_ok_v=1.9799
    row startup_fallback: met on the schematic: 0.025 mV (at most 100) at fast vdd=1.62
    row startup_quiet: met on the schematic: 0.199887 mV (at most 50) at fast vdd=1.62

``standby``
    idd_vdd=-1.6981e-07, idd_vcore=-2.6984e-08, vpgm_idle=1.62, idd=0.19679, idd_ua=0.19679
    row standby_current: met on the schematic: 0.196793 uA (at most 1) at fast vdd=1.62

ff res high
-----------

ff, 85 C, resistors and capacitors high, VDD 1.62 V.

``trip``
    read_trip_kohm=3.7334, read_static_trip_kohm=3.799, read_trip_shift_pct=-1.7262, read_leg_v=1.198, read_leg_fraction=0.73951, pvr_trip_kohm=11.73, pvr_static_trip_kohm=11.759, pvr_trip_shift_pct=-0.24845, pvr_leg_v=1.0881, pvr_leg_fraction=0.67165, unblown_link_ohm=334.54, read_trip_ratio=11.16, link_max_ma=0.096416
    row pvr_trip: met on the schematic: 11.7301 kOhm (at least 8, at most 12) at ff_res_high
    row read_trip: met on the schematic: 3.73338 kOhm (at least 2, at most 5) at ff_res_high
    row read_trip_over_link: met on the schematic: 11.1596 (at least 5) at ff_res_high
    row unblown_link_current: met on the schematic: 0.096416 mA (at most 2) at ff_res_high

``program``
    selected_link_fraction=0.83838, unselected_link_max_mv=17.317, series_ohm=44.971, sl_rise_ns=7.1711, sl_fall_ns=7.2911, link_nominal_ohm=299.49
    selected_link_fraction=0.82188, unselected_link_max_mv=15.403, series_ohm=53.556, sl_rise_ns=9.987, sl_fall_ns=9.3829, link_nominal_ohm=317.24
    selected_link_fraction=0.80879, unselected_link_max_mv=13.876, series_ohm=61.612, sl_rise_ns=12.661, sl_fall_ns=11.335, link_nominal_ohm=334.54
    row program_selected: met on the schematic: 0.808792 (at least 0.6) at ff_res_high temp=85; 3 values from 0.80879 to 0.83838
    row program_unselected: met on the schematic: 17.3173 mV (at most 50) at ff_res_high temp=-40; 3 values from 13.876 to 17.317

``switch``
    trip_at=4.6012e-05, release_at=0.00014217, trip_vpgm=1.73, release_vpgm=1.6766, ok_at=8.6268e-05, ok_vdd=1.0836, ok_power_up=0.038725, interlock_trip_v=0.11005, interlock_release_v=0.056643, well_float_mv=161.93, vdd_ok_rise_v=1.0836, vdd_ok_power_up_mv=38.725, idle=-1.6926e-06, late=3.1225e-10..3.1246e-10, program=1.9219e-10..1.9225e-10, reset=1.4718e-10..1.4721e-10, open_v=1.6199, hi_late=1.62, hi_reset=1.62, cross_program_ua=0.00019225, cross_fallback_ua=0.00031246, switch_idle_ua=0.072774, fallback_drop_mv=0.138, reverse_contention_us=0.39236, reverse_peak_ma=5.0435, vpgm_hi_fallback_v=1.62, reverse_flag_fraction=1, well_forward_mv=209.81
    trip_at=4.6012e-05, release_at=0.00014217, trip_vpgm=1.73, release_vpgm=1.6766, ok_at=8.6268e-05, ok_vdd=1.0836, ok_power_up=0.038725, interlock_trip_v=0.11005, interlock_release_v=0.056643, well_float_mv=161.93, vdd_ok_rise_v=1.0836, vdd_ok_power_up_mv=38.725, idle=-1.6926e-06, late=3.1225e-10..3.1246e-10, program=1.9219e-10..1.9225e-10, reset=1.4718e-10..1.4721e-10, open_v=1.6199, hi_late=1.62, hi_reset=1.62, cross_program_ua=0.00019225, cross_fallback_ua=0.00031246, switch_idle_ua=0.072774, fallback_drop_mv=0.138, reverse_contention_us=0.39236, reverse_peak_ma=5.0435, vpgm_hi_fallback_v=1.62, reverse_flag_fraction=1, well_forward_mv=209.81
    trip_at=4.49e-05, release_at=0.00014344, trip_vpgm=3.6989, release_vpgm=3.6311, ok_at=8.6268e-05, ok_vdd=1.0836, ok_power_up=0.038725, interlock_trip_v=0.098915, interlock_release_v=0.031066, well_float_mv=502.68, vdd_ok_rise_v=1.0836, vdd_ok_power_up_mv=38.725, idle=-3.7207e-06, late=2.3889e-10..2.4014e-10, program=1.4241e-10..1.4279e-10, reset=1.0529e-10..1.0547e-10, open_v=3.5999, hi_late=1.62, hi_reset=1.62, cross_program_ua=0.0001428, cross_fallback_ua=0.00024014, switch_idle_ua=0.12083, fallback_drop_mv=0.125, reverse_contention_us=1.0374, reverse_peak_ma=7.4684, vpgm_hi_fallback_v=1.62, reverse_flag_fraction=1, well_forward_mv=270.87
    row switch_cross_program: met on the schematic: 0.00019225 uA (at most 1) at ff_res_high
    row switch_cross_fallback: met on the schematic: 0.000312463 uA (at most 1) at ff_res_high
    row switch_reverse_contention: met on the schematic: 1.03738 us (at most 2) at ff_res_high vdd=3.6; 2 values from 0.39236 to 1.0374
    row switch_reverse_flag: met on the schematic: 1 (at least 0.9) at ff_res_high vdd=1.62; 2 values from 1 to 1
    row switch_well_bias: met on the schematic: 270.868 mV (at most 400) at ff_res_high vdd=3.6; 2 values from 209.81 to 270.87
    row switch_interlock_trip: met on the schematic: 0.098915 V (at least 0, at most 0.5) at ff_res_high vdd=3.6; 2 values from 0.098915 to 0.11005
    row vdd_ok_rise: met on the schematic: 1.08357 V (at most 1.62) at ff_res_high
    row vdd_ok_power_up: met on the schematic: 38.7246 mV (at most 100) at ff_res_high

``startup``
    hi_order=1.62..1.62, link_peak_mv=0.2246, open_vpgm=1.6196, open_vdd=1.62, open_ok=1.62, trap_release=1.707e-05, trap_vpgm=1.62, trap_vdd=1.62, fallback_error_mv=0.362, trapped_release_us=17.07, vdd_ok_v=1.62
    row startup_fallback: met on the schematic: 0.362 mV (at most 100) at ff_res_high
    row startup_quiet: met on the schematic: 0.224599 mV (at most 50) at ff_res_high

``standby``
    idd_vdd=-1.0975e-07, idd_vcore=-1.3618e-08, vpgm_idle=1.62, idd=0.12337, idd_ua=0.12337
    row standby_current: met on the schematic: 0.123369 uA (at most 1) at ff_res_high

ss res low
----------

ss, -40 C, resistors and capacitors low, VDD 1.62 V.

``trip``
    read_trip_kohm=2.5828, read_static_trip_kohm=2.6413, read_trip_shift_pct=-2.214, read_leg_v=1.2749, read_leg_fraction=0.78699, pvr_trip_kohm=8.1001, pvr_static_trip_kohm=8.1202, pvr_trip_shift_pct=-0.24845, pvr_leg_v=1.1789, pvr_leg_fraction=0.72771, unblown_link_ohm=242.81, read_trip_ratio=10.637, link_max_ma=0.1091
    row pvr_trip: met on the schematic: 8.10007 kOhm (at least 8, at most 12) at ss_res_low
    row read_trip: met on the schematic: 2.58284 kOhm (at least 2, at most 5) at ss_res_low
    row read_trip_over_link: met on the schematic: 10.6372 (at least 5) at ss_res_low
    row unblown_link_current: met on the schematic: 0.1091 mA (at most 2) at ss_res_low

``program``
    selected_link_fraction=0.79443, unselected_link_max_mv=18.528, series_ohm=48.958, sl_rise_ns=10.029, sl_fall_ns=8.119, link_nominal_ohm=242.81
    selected_link_fraction=0.77305, unselected_link_max_mv=16.162, series_ohm=58.824, sl_rise_ns=14.1, sl_fall_ns=10.382, link_nominal_ohm=257.2
    selected_link_fraction=0.75638, unselected_link_max_mv=14.36, series_ohm=68.043, sl_rise_ns=18.042, sl_fall_ns=12.207, link_nominal_ohm=271.23
    row program_selected: met on the schematic: 0.756377 (at least 0.6) at ss_res_low temp=85; 3 values from 0.75638 to 0.79443
    row program_unselected: met on the schematic: 18.5276 mV (at most 50) at ss_res_low temp=-40; 3 values from 14.36 to 18.528

``switch``
    trip_at=4.4664e-05, release_at=0.00014252, trip_vpgm=1.7166, release_vpgm=1.6697, ok_at=0.00011625, ok_vdd=1.4833, ok_power_up=0.054067, interlock_trip_v=0.096604, interlock_release_v=0.049663, well_float_mv=420.95, vdd_ok_rise_v=1.4833, vdd_ok_power_up_mv=54.067, idle=-1.6807e-06, late=3.5198e-11..1.438e-10, program=3.3183e-11..9.9031e-11, reset=3.1484e-11..7.682e-11, open_v=1.6199, hi_late=1.62, hi_reset=1.62, cross_program_ua=9.9031e-05, cross_fallback_ua=0.0001438, switch_idle_ua=0.06085, fallback_drop_mv=0.148, reverse_contention_us=0.43449, reverse_peak_ma=5.6752, vpgm_hi_fallback_v=1.62, reverse_flag_fraction=1, well_forward_mv=206.55
    trip_at=4.4664e-05, release_at=0.00014252, trip_vpgm=1.7166, release_vpgm=1.6697, ok_at=0.00011625, ok_vdd=1.4833, ok_power_up=0.054067, interlock_trip_v=0.096604, interlock_release_v=0.049663, well_float_mv=420.95, vdd_ok_rise_v=1.4833, vdd_ok_power_up_mv=54.067, idle=-1.6807e-06, late=3.5198e-11..1.438e-10, program=3.3183e-11..9.9031e-11, reset=3.1484e-11..7.682e-11, open_v=1.6199, hi_late=1.62, hi_reset=1.62, cross_program_ua=9.9031e-05, cross_fallback_ua=0.0001438, switch_idle_ua=0.06085, fallback_drop_mv=0.148, reverse_contention_us=0.43449, reverse_peak_ma=5.6752, vpgm_hi_fallback_v=1.62, reverse_flag_fraction=1, well_forward_mv=206.55
    trip_at=4.3402e-05, release_at=0.0001441, trip_vpgm=3.684, release_vpgm=3.6179, ok_at=0.00011625, ok_vdd=1.4833, ok_power_up=0.054067, interlock_trip_v=0.083961, interlock_release_v=0.017929, well_float_mv=690.38, vdd_ok_rise_v=1.4833, vdd_ok_power_up_mv=54.067, idle=-3.7004e-06, late=1.3533e-10..1.4539e-10, program=8.3975e-11..8.7643e-11, reset=6.1334e-11..6.3211e-11, open_v=3.5999, hi_late=1.62, hi_reset=1.62, cross_program_ua=8.7643e-05, cross_fallback_ua=0.00014539, switch_idle_ua=0.1005, fallback_drop_mv=0.097, reverse_contention_us=1.1322, reverse_peak_ma=9.6995, vpgm_hi_fallback_v=1.62, reverse_flag_fraction=1, well_forward_mv=203.45
    row switch_cross_program: met on the schematic: 9.90314e-05 uA (at most 1) at ss_res_low
    row switch_cross_fallback: met on the schematic: 0.000143804 uA (at most 1) at ss_res_low
    row switch_reverse_contention: met on the schematic: 1.13223 us (at most 2) at ss_res_low vdd=3.6; 2 values from 0.43449 to 1.1322
    row switch_reverse_flag: met on the schematic: 1 (at least 0.9) at ss_res_low vdd=1.62; 2 values from 1 to 1
    row switch_well_bias: met on the schematic: 206.548 mV (at most 400) at ss_res_low vdd=1.62; 2 values from 203.45 to 206.55
    row switch_interlock_trip: met on the schematic: 0.083961 V (at least 0, at most 0.5) at ss_res_low vdd=3.6; 2 values from 0.083961 to 0.096604
    row vdd_ok_rise: met on the schematic: 1.48335 V (at most 1.62) at ss_res_low
    row vdd_ok_power_up: met on the schematic: 54.0668 mV (at most 100) at ss_res_low

``startup``
    hi_order=1.62..1.62, link_peak_mv=0.26384, open_vpgm=1.6201, open_vdd=1.62, open_ok=1.6198, trap_release=1.8783e-05, trap_vpgm=1.62, trap_vdd=1.62, fallback_error_mv=0.096, trapped_release_us=18.783, vdd_ok_v=1.6198
    row startup_fallback: met on the schematic: 0.096 mV (at most 100) at ss_res_low
    row startup_quiet: met on the schematic: 0.263841 mV (at most 50) at ss_res_low

``standby``
    idd_vdd=-6.2863e-08, idd_vcore=-1.3584e-09, vpgm_idle=1.62, idd=0.064221, idd_ua=0.064221
    row standby_current: met on the schematic: 0.064221 uA (at most 1) at ss_res_low

tt 3v6 cold
-----------

tt, -40 C, VDD 3.6 V.

``trip``
    read_trip_kohm=3.1154, read_static_trip_kohm=3.1231, read_trip_shift_pct=-0.24845, read_leg_v=1.6161, read_leg_fraction=0.44891, pvr_trip_kohm=9.5998, pvr_static_trip_kohm=9.6238, pvr_trip_shift_pct=-0.24845, pvr_leg_v=1.6438, pvr_leg_fraction=0.45662, unblown_link_ohm=268.5, read_trip_ratio=11.603, link_max_ma=0.54896
    row pvr_trip: met on the schematic: 9.59985 kOhm (at least 8, at most 12) at tt temp=-40.0 vdd=3.6
    row read_trip: met on the schematic: 3.11539 kOhm (at least 2, at most 5) at tt temp=-40.0 vdd=3.6
    row read_trip_over_link: met on the schematic: 11.603 (at least 5) at tt temp=-40.0 vdd=3.6
    row unblown_link_current: met on the schematic: 0.548956 mA (at most 2) at tt temp=-40.0 vdd=3.6

``program``
    selected_link_fraction=0.81691, unselected_link_max_mv=18.022, series_ohm=46.888, sl_rise_ns=8.3835, sl_fall_ns=7.6548, link_nominal_ohm=268.5
    row program_selected: met on the schematic: 0.816908 (at least 0.6) at tt temp=-40.0 vdd=3.6
    row program_unselected: met on the schematic: 18.0223 mV (at most 50) at tt temp=-40.0 vdd=3.6

``switch``
    trip_at=4.2202e-05, release_at=0.00014357, trip_vpgm=3.672, release_vpgm=3.6286, ok_at=0.00011137, ok_vdd=1.4183, ok_power_up=0.052665, interlock_trip_v=0.071952, interlock_release_v=0.028606, well_float_mv=666.86, vdd_ok_rise_v=1.4183, vdd_ok_power_up_mv=52.666, idle=-3.7492e-06, late=1.5255e-10..1.5513e-10, program=8.9727e-11..9.0587e-11, reset=6.4065e-11..6.4487e-11, open_v=3.5999, hi_late=1.8, hi_reset=1.8, cross_program_ua=9.0587e-05, cross_fallback_ua=0.00015513, switch_idle_ua=0.14928, fallback_drop_mv=0.094, reverse_contention_us=0.89427, reverse_peak_ma=7.7972, vpgm_hi_fallback_v=1.8, reverse_flag_fraction=1, well_forward_mv=192.05
    row switch_cross_program: met on the schematic: 9.05867e-05 uA (at most 1) at tt temp=-40.0 vdd=3.6
    row switch_cross_fallback: met on the schematic: 0.000155131 uA (at most 1) at tt temp=-40.0 vdd=3.6
    row switch_reverse_contention: met on the schematic: 0.894268 us (at most 2) at tt temp=-40.0 vdd=3.6
    row switch_reverse_flag: met on the schematic: 1 (at least 0.9) at tt temp=-40.0 vdd=3.6
    row switch_well_bias: met on the schematic: 192.046 mV (at most 400) at tt temp=-40.0 vdd=3.6
    row switch_interlock_trip: met on the schematic: 0.071952 V (at least 0, at most 0.5) at tt temp=-40.0 vdd=3.6
    row vdd_ok_rise: met on the schematic: 1.41829 V (at most 1.62) at tt temp=-40.0 vdd=3.6
    row vdd_ok_power_up: met on the schematic: 52.6655 mV (at most 100) at tt temp=-40.0 vdd=3.6

``startup``
    hi_order=1.8..1.8, link_peak_mv=0.25717, open_vpgm=3.6, open_vdd=3.6, open_ok=1.7999, trap_release=1.1367e-05, trap_vpgm=1.62, trap_vdd=1.62, fallback_error_mv=0.014, trapped_release_us=11.367, vdd_ok_v=1.7999
    row startup_fallback: met on the schematic: 0.014 mV (at most 100) at tt temp=-40.0 vdd=3.6
    row startup_quiet: met on the schematic: 0.257168 mV (at most 50) at tt temp=-40.0 vdd=3.6

``standby``
    idd_vdd=-2.7881e-07, idd_vcore=-1.0924e-09, vpgm_idle=3.6, idd=0.2799, idd_ua=0.2799
    row standby_current: met on the schematic: 0.279902 uA (at most 1) at tt temp=-40.0 vdd=3.6

ff 3v6 cold
-----------

ff, -40 C, resistors low, VDD 3.6 V.

``trip``
    read_trip_kohm=2.6911, read_static_trip_kohm=2.6978, read_trip_shift_pct=-0.24845, read_leg_v=1.6545, read_leg_fraction=0.45959, pvr_trip_kohm=8.2793, pvr_static_trip_kohm=8.3, pvr_trip_shift_pct=-0.24845, pvr_leg_v=1.6566, pvr_leg_fraction=0.46016, unblown_link_ohm=226.77, read_trip_ratio=11.867, link_max_ma=0.59088
    row pvr_trip: met on the schematic: 8.27933 kOhm (at least 8, at most 12) at fast temp=-40.0 vdd=3.6
    row read_trip: met on the schematic: 2.69106 kOhm (at least 2, at most 5) at fast temp=-40.0 vdd=3.6
    row read_trip_over_link: met on the schematic: 11.8669 (at least 5) at fast temp=-40.0 vdd=3.6
    row unblown_link_current: met on the schematic: 0.590875 mA (at most 2) at fast temp=-40.0 vdd=3.6

``program``
    selected_link_fraction=0.79265, unselected_link_max_mv=19.69, series_ohm=46.178, sl_rise_ns=7.8537, sl_fall_ns=7.127, link_nominal_ohm=226.77
    row program_selected: met on the schematic: 0.792651 (at least 0.6) at fast temp=-40.0 vdd=3.6
    row program_unselected: met on the schematic: 19.6899 mV (at most 50) at fast temp=-40.0 vdd=3.6

``switch``
    trip_at=4.1509e-05, release_at=0.00014329, trip_vpgm=3.665, release_vpgm=3.6341, ok_at=0.0001089, ok_vdd=1.3853, ok_power_up=0.052148, interlock_trip_v=0.064985, interlock_release_v=0.034054, well_float_mv=648.31, vdd_ok_rise_v=1.3853, vdd_ok_power_up_mv=52.148, idle=-3.8264e-06, late=1.5708e-10..1.5792e-10, program=9.07e-11..9.0968e-11, reset=6.4302e-11..6.443e-11, open_v=3.5999, hi_late=1.98, hi_reset=1.98, cross_program_ua=9.0968e-05, cross_fallback_ua=0.00015792, switch_idle_ua=0.22649, fallback_drop_mv=0.091, reverse_contention_us=0.75615, reverse_peak_ma=6.6041, vpgm_hi_fallback_v=1.98, reverse_flag_fraction=1, well_forward_mv=189.78
    row switch_cross_program: met on the schematic: 9.09684e-05 uA (at most 1) at fast temp=-40.0 vdd=3.6
    row switch_cross_fallback: met on the schematic: 0.000157923 uA (at most 1) at fast temp=-40.0 vdd=3.6
    row switch_reverse_contention: met on the schematic: 0.756148 us (at most 2) at fast temp=-40.0 vdd=3.6
    row switch_reverse_flag: met on the schematic: 1 (at least 0.9) at fast temp=-40.0 vdd=3.6
    row switch_well_bias: met on the schematic: 189.777 mV (at most 400) at fast temp=-40.0 vdd=3.6
    row switch_interlock_trip: met on the schematic: 0.064985 V (at least 0, at most 0.5) at fast temp=-40.0 vdd=3.6
    row vdd_ok_rise: met on the schematic: 1.38533 V (at most 1.62) at fast temp=-40.0 vdd=3.6
    row vdd_ok_power_up: met on the schematic: 52.1485 mV (at most 100) at fast temp=-40.0 vdd=3.6

``startup``
    hi_order=1.98..1.98, link_peak_mv=0.28619, open_vpgm=3.6, open_vdd=3.6, open_ok=1.9799, trap_release=7.5756e-06, trap_vpgm=1.6201, trap_vdd=1.62, fallback_error_mv=0.15, trapped_release_us=7.5756, vdd_ok_v=1.98
    row startup_fallback: met on the schematic: 0.15 mV (at most 100) at fast temp=-40.0 vdd=3.6
    row startup_quiet: met on the schematic: 0.286187 mV (at most 50) at fast temp=-40.0 vdd=3.6

``standby``
    idd_vdd=-3.2694e-07, idd_vcore=-1.0036e-09, vpgm_idle=3.6, idd=0.32795, idd_ua=0.32795
    row standby_current: met on the schematic: 0.327947 uA (at most 1) at fast temp=-40.0 vdd=3.6
