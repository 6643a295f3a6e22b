import math

import pytest

from benches import model as model_bench
from model import efuse_model as model
from tools import bench

CELL = """.subckt pair A B VSS
xin A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=3.48
+ as=3.48
xres A B VSS sky130_fd_pr__res_high_po w=1 l={rlength}
.ends pair
"""


# trip from the parts

VDD = 1.8
GATE = 1.8
THRESHOLD = 0.7
GAIN = 2e-4


def follower_current(source_v):
    """A read device as an ideal source follower: its current set by its source alone."""
    overdrive = max(GATE - THRESHOLD - source_v, 0.0)
    return GAIN * overdrive ** 2


def follower_source(current):
    return GATE - THRESHOLD - math.sqrt(current / GAIN)


def sweep(function, low, high, points=2001):
    xs = [low + (high - low) * index / (points - 1) for index in range(points)]
    return model.Curve(tuple(xs), tuple(function(x) for x in xs))


def parts(reference=3200.0, select=275.0, pull_down=270.0, load=4000.0, bit_load=None):
    """Linear loads, a follower and resistors on each leg, as curves like the bench's sweeps."""

    def leg_current(leg_v, series):
        # the follower's source sits where its current meets the series resistors
        low, high = 0.0, GATE - THRESHOLD
        for _ in range(80):
            middle = (low + high) / 2
            if follower_current(middle) > middle / series:
                low = middle
            else:
                high = middle
        return low / series

    def reference_current(leg_v):
        return leg_current(leg_v, reference + select)

    fnr = sweep(lambda v: leg_current(v, reference + select) * (reference + select), 0, VDD)
    slr = sweep(lambda v: leg_current(v, reference + select) * select, 0, VDD)
    cell = {level: model.Curve(*zip(*[(fn, follower_current(fn)) for fn in
                                      [(GATE - THRESHOLD) * index / 1000 for index in range(1001)]]))
            for level in (0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7)}
    return {"load_ref": sweep(lambda v: (VDD - v) / load, 0, VDD),
            "load_bl": sweep(lambda v: (VDD - v) / (bit_load or load), 0, VDD),
            "reference": sweep(reference_current, 0, VDD), "fnr": fnr, "slr": slr, "cell": cell,
            "pull_down": sweep(lambda v: v / pull_down, 0, 0.5)}


def test_curve_reads_between_points_and_finds_a_level():
    curve = model.Curve((0.0, 1.0, 2.0), (0.0, 10.0, 30.0))
    assert curve.at(1.5) == pytest.approx(20.0)
    assert curve.where(5.0) == pytest.approx(0.5)
    falling = model.Curve((0.0, 1.0), (4.0, 2.0))
    assert falling.where(3.0) == pytest.approx(0.5)


@pytest.mark.parametrize("call", [
    lambda: model.Curve((0.0, 1.0), (0.0, 1.0)).at(1.5),
    lambda: model.Curve((0.0, 1.0), (0.0, 1.0)).where(2.0),
    lambda: model.Curve((0.0,), (0.0,)),
    lambda: model.Curve((0.0, 1.0, 1.0), (0.0, 1.0, 2.0)),
    lambda: model.Curve((0.0, 1.0), (0.0, float("nan"))),
    lambda: model.Curve((0.0, 1.0), (0.0,)),
])
def test_curve_refuses_a_bad_sweep_or_a_point_outside_it(call):
    with pytest.raises(model.ModelError):
        call()


def test_reference_leg_where_two_straight_lines_meet():
    load = model.Curve((0.0, 1.8), (1.8 / 4000, 0.0))
    reference = model.Curve((0.0, 1.8), (0.0, 1.8 / 2000))
    leg = model.reference_leg(load, reference, reference, reference)
    assert leg.leg_v == pytest.approx(1.8 * 2000 / 6000)
    assert leg.current == pytest.approx(1.2 / 4000)


def test_trip_of_matched_followers_is_the_resistor_difference():
    found = model.trip(parts(), 0.0)
    assert found == pytest.approx(3200 + 275 - 270, rel=2e-4)


def test_trip_moves_with_each_series_part():
    base = model.trip(parts(), 0.0)
    assert model.trip(parts(select=375.0), 0.0) - base == pytest.approx(100, rel=0.01)
    assert model.trip(parts(pull_down=370.0), 0.0) - base == pytest.approx(-100, rel=0.01)
    assert model.trip(parts(reference=9900.0), 0.0) == pytest.approx(9900 + 5, rel=2e-4)


def test_offset_raises_the_trip_by_the_known_answer():
    offset = 0.005
    reference, _ = model.trip_legs(parts(), 0.0)
    bl_v = reference.leg_v + offset
    current = (VDD - bl_v) / 4000
    expected = (follower_source(current) - current * 270) / current
    assert model.trip(parts(), offset) == pytest.approx(expected, rel=2e-4)
    assert model.trip(parts(), -offset) < model.trip(parts(), 0.0) < model.trip(parts(), offset)


def test_a_weaker_bit_line_load_raises_the_trip():
    # less current through the bit line's follower at the same leg voltage needs a larger link
    reference, _ = model.trip_legs(parts(), 0.0)
    current = (VDD - reference.leg_v) / 4400
    expected = (follower_source(current) - current * 270) / current
    assert model.trip(parts(bit_load=4400.0), 0.0) == pytest.approx(expected, rel=2e-4)
    assert model.trip(parts(bit_load=3600.0), 0.0) < model.trip(parts(), 0.0) < expected


def test_terms_add_up_to_the_trip():
    reference, bit = model.trip_legs(parts(), 0.003)
    terms = model.trip_terms(reference, bit)
    assert sum(terms.values()) == pytest.approx(model.link_at_trip(bit))
    assert terms["reference"] == pytest.approx(3200, rel=1e-3)
    assert terms["select"] == pytest.approx(275, rel=1e-3)
    assert terms["pull_down"] == pytest.approx(-270, rel=1e-3)


def test_bit_current_is_the_inverse_of_the_trip():
    legs = parts()
    reference, bit = model.trip_legs(legs, 0.0)
    assert model.bit_current(legs, bit.leg_v, model.link_at_trip(bit)) == pytest.approx(bit.current, rel=1e-4)


def test_trip_refuses_legs_that_never_meet():
    legs = parts()
    # a load that gives less than the reference cell draws at any voltage
    legs["load_ref"] = sweep(lambda v: 1e-9, 0, VDD)
    with pytest.raises(model.ModelError):
        model.trip(legs, 0.0)


def test_trip_refuses_a_bit_line_outside_the_cell_sweep():
    legs = parts()
    legs["cell"] = {level: legs["cell"][level] for level in (1.4, 1.5)}
    with pytest.raises(model.ModelError, match="outside the cell"):
        model.trip(legs, 0.0)


def test_trip_error_is_symmetric_in_sign():
    assert model.trip_error_pct(3300, 3000) == pytest.approx(10)
    assert model.trip_error_pct(2700, 3000) == pytest.approx(10)


# mismatch

def test_pair_offset_from_the_kit_coefficient():
    # 8.2 mV um over a 12 um2 pair, root two for the pair
    assert model.pair_offset_sigma(8.2e-3, 12, 1) == pytest.approx(3.3476e-3, rel=1e-4)
    assert model.threshold_sigma(8.2e-3, 8, 2) == pytest.approx(2.05e-3)


def test_resistor_and_switch_spread():
    assert model.resistor_sigma(3200, 0.0206, 1, 8.7) == pytest.approx(22.349, rel=1e-4)
    assert model.switch_pair_sigma(-2000, 8.2e-3, 8, 2) == pytest.approx(math.sqrt(2) * 2000 * 2.05e-3)


def test_load_pair_fraction_of_one_and_two_resistors():
    one = model.load_pair_fraction([(0.0206, 1, 40)])
    assert one == pytest.approx(math.sqrt(2) * 0.0206 / math.sqrt(40))
    # two equal resistors in parallel average their mismatch
    assert model.load_pair_fraction([(0.0206, 1, 40), (0.0206, 1, 40)]) == pytest.approx(one / math.sqrt(2))


def test_root_sum_square():
    assert model.root_sum_square(3, 4) == pytest.approx(5)
    with pytest.raises(model.ModelError):
        model.root_sum_square(3, -4)


def test_three_sigma_ends():
    assert model.three_sigma(3200, 64) == pytest.approx((3008, 3392))
    for sigma in (-1, float("nan")):
        with pytest.raises(model.ModelError):
            model.three_sigma(3200, sigma)


# noise

def test_noise_as_resistance():
    assert model.noise_ohms(4.6e-4, 2.3e-6) == pytest.approx(200)
    assert model.strobe_bandwidth(1e-9) == pytest.approx(5e8)


def test_checked_noise_takes_a_consistent_total():
    assert model.checked_noise(5e-4, {"r1": 3e-4, "m1": 4e-4}) == 5e-4


@pytest.mark.parametrize("parts", [{"m1": float("nan"), "r1": 1e-4}, {"m1": 4e-4, "r1": 4e-4}, {}, {"m1": -1e-4}])
def test_checked_noise_refuses_the_kit_trap(parts):
    with pytest.raises(model.ModelError):
        model.checked_noise(5e-4, parts)


# distributions

@pytest.mark.parametrize("z, tail", [(0, 0.5), (1.2, 0.11507), (3, 1.3499e-3), (10, 7.6199e-24)])
def test_upper_tail_known_values(z, tail):
    assert math.exp(model.log_upper_tail(z)) == pytest.approx(tail, rel=1e-4)


def test_upper_tail_beyond_double_precision():
    # ln Q(40) = -804.608, where erfc itself underflows
    assert model.log_upper_tail(40) == pytest.approx(-804.608, abs=1e-3)
    assert model.log_upper_tail(37) < model.log_upper_tail(36)


def test_unblown_fail_known_answer():
    assert math.exp(model.unblown_fail(3000, 30, 2940, 40)) == pytest.approx(0.11507, rel=1e-4)


def test_blown_fail_without_drift_is_a_lognormal_tail():
    link = model.BlownLink(median_ohms=20e3, sigma_ln=0.3, drift_median=1.0, drift_sigma_ln=0.1)
    found = math.exp(model.blown_fail(10e3, 100, link, drift=False))
    z = math.log(2) / math.sqrt(0.3 ** 2 + 0.01 ** 2)
    assert found == pytest.approx(0.5 * math.erfc(z / math.sqrt(2)), rel=1e-3)


def test_blown_fail_with_drift_and_screen():
    link = model.BlownLink(median_ohms=20e3, sigma_ln=0.3, drift_median=2.0, drift_sigma_ln=0.05)
    drifted = model.blown_fail(10e3, 100, link)
    # a median drift of two brings the median link to the trip
    assert math.exp(drifted) == pytest.approx(0.5, abs=0.01)
    screened = model.blown_fail(10e3, 100, link, screen_ohms=20e3)
    assert screened < drifted
    with pytest.raises(model.ModelError, match="passes no blown link"):
        model.blown_fail(10e3, 100, link, screen_ohms=1e9)


def test_a_spread_screen_tends_to_the_sharp_one():
    link = model.BlownLink(median_ohms=20e3, sigma_ln=0.3, drift_median=2.0, drift_sigma_ln=0.05)
    sharp = model.blown_fail(10e3, 100, link, screen_ohms=15e3)
    assert model.blown_fail(10e3, 100, link, screen_ohms=15e3, screen_sigma=1.0) == pytest.approx(sharp, abs=0.01)
    with pytest.raises(model.ModelError, match="negative screen"):
        model.blown_fail(10e3, 100, link, screen_ohms=15e3, screen_sigma=-1.0)


def test_a_spread_screen_against_a_direct_sum():
    link = model.BlownLink(median_ohms=20e3, sigma_ln=0.3, drift_median=1.0, drift_sigma_ln=0.01)
    trip, trip_sigma, screen, screen_sigma = 15e3, 150.0, 14e3, 1.5e3

    def below(z):
        return 0.5 * math.erfc(-z / math.sqrt(2))

    passed = failed = 0.0
    for index in range(20000):
        ohms = 2e3 + index * 5.0
        density = math.exp(-0.5 * (math.log(ohms / 20e3) / 0.3) ** 2) / ohms
        weight = density * below((ohms - screen) / screen_sigma)
        passed += weight
        failed += weight * (1 - below(math.log(ohms / trip) / (trip_sigma / trip)))
    found = model.blown_fail(trip, trip_sigma, link, screen_ohms=screen, screen_sigma=screen_sigma, drift=False)
    assert math.exp(found) == pytest.approx(failed / passed, rel=0.01)
    # the sharp screen at the same trip gives another answer, so the spread is not ignored
    assert math.exp(model.blown_fail(trip, trip_sigma, link, screen_ohms=screen, drift=False)) != pytest.approx(
        failed / passed, rel=0.01)


@pytest.mark.parametrize("first, second", [(-3.0, -5.0), (-5.0, -3.0)])
def test_worst_takes_the_larger_failure_in_either_order(first, second):
    assert model.worst(first, second) == -3.0


def test_array_fail_known_answers():
    assert model.array_fail_log10(math.log(1e-3)) == pytest.approx(math.log10(1 - 0.999 ** 128))
    assert model.array_fail_log10(math.log(1e-20)) == pytest.approx(math.log10(128e-20), rel=1e-9)
    assert model.array_fail_log10(math.log(1e-20), bits=1) == pytest.approx(-20)


# missing or garbled inputs

@pytest.mark.parametrize("call", [
    lambda: model.worst(),
    lambda: model.worst(-3.0, float("nan")),
    lambda: model.array_fail_log10(0.5),
    lambda: model.load_pair_fraction([]),
    lambda: model.unblown_fail(3000, 0, 2940, 0),
    lambda: model.pair_offset_sigma(8.2e-3, 0, 1),
])
def test_model_refuses_garbled_figures(call):
    with pytest.raises(model.ModelError):
        call()


# bench helpers

def test_device_reads_a_continued_instance():
    values = model_bench.device(CELL, "pair", "xin")
    assert model_bench.size(values, "w", "l", "as") == [12.0, 1.0, 3.48]


def test_device_and_size_refuse_what_is_not_there():
    with pytest.raises(bench.BenchError, match="no xout"):
        model_bench.device(CELL, "pair", "xout")
    with pytest.raises(bench.BenchError, match="no .subckt"):
        model_bench.device(CELL, "nopair", "xin")
    with pytest.raises(bench.BenchError, match="numeric l"):
        model_bench.size(model_bench.device(CELL, "pair", "xres"), "w", "l")


def test_kit_coefficients_read_and_refused(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ; note\n"
                      "+ sw_mm_sky130_fd_pr__res_generic_po = 1.200e-01\n"
                      "+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02\n")
    header = tmp_path / "header.spice"
    header.write_text(f".include {models}\n.temp 27\n")
    assert model_bench.kit_coefficients(header) == {"vth": 8.2e-3, "high_po": 2.06e-2, "generic_po": 0.12}
    models.write_text(".param\n+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02\n")
    with pytest.raises(bench.BenchError, match="sw_mm_vth0"):
        model_bench.kit_coefficients(header)
    header.write_text(".temp 27\n")
    with pytest.raises(bench.BenchError, match="no models_global"):
        model_bench.kit_coefficients(header)


def test_bounded_noise_stands_in_the_largest_channel_noise():
    devices = {"m1": 3e-4, "m2": float("nan")}
    parts = {"m1.id": 2e-4, "m1.1overf": 1e-4, "m2.id": float("nan"), "m2.1overf": 1e-5}
    bounded, named = model.bounded_noise(devices, parts)
    assert named == ["m2"]
    assert bounded["m1"] == 3e-4
    assert bounded["m2"] == pytest.approx((2e-4 ** 2 + 1e-5 ** 2) ** 0.5)


def test_bounded_noise_refuses_nan_outside_the_channel_part():
    with pytest.raises(model.ModelError, match="not a number"):
        model.bounded_noise({"m2": float("nan")}, {"m1.id": 2e-4, "m2.id": 1e-4, "m2.1overf": float("nan")})


def test_bounded_noise_needs_a_finite_channel_noise():
    with pytest.raises(model.ModelError, match="stand in"):
        model.bounded_noise({"m2": float("nan")}, {"m2.id": float("nan")})


DRAWN = """.subckt efuse_column REF BL VSS
X14 xrefp_fnr xrefp_slr VSS sky130_fd_pr__res_high_po w=1 l=29.3
X131 xrefr_fnr xrefr_slr VSS sky130_fd_pr__res_high_po w=1 l=8.7
XM78 xrefr_fnr RWLR_READ ref VSS sky130_fd_pr__nfet_g5v0d10v5 l=2 nf=2 w=8
.ends efuse_column
"""

SCHEMATIC = """.subckt efuse_column REF VSS
xrefp REF RWLR_PVR PVR VSS efuse_refcell rlength=29.3
xrefr REF RWLR_READ PVRB VSS efuse_refcell rlength=8.7
xcell0 BL SL RWL0 WWL0 VSS efuse_cell
.ends efuse_column
"""


@pytest.mark.parametrize("text", [DRAWN, SCHEMATIC])
def test_reference_length_from_either_column(text):
    assert model_bench.reference_length(text, "xrefr") == 8.7
    assert model_bench.reference_length(text, "xrefp") == 29.3


def test_reference_length_needs_exactly_one_resistor():
    with pytest.raises(bench.BenchError, match="0 resistors"):
        model_bench.reference_length(DRAWN.replace("xrefr_slr", "xother"), "xrefr")
    doubled = DRAWN.replace(".ends", "X132 xrefr_slr xrefr_fnr VSS sky130_fd_pr__res_high_po w=1 l=8.7\n.ends")
    with pytest.raises(bench.BenchError, match="2 resistors"):
        model_bench.reference_length(doubled, "xrefr")


def test_read_table_by_name(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep i(vbl) i(vref)\n 0.0 -2e-4 -1e-4\n 0.9 -1e-4 -5e-5\n")
    assert model_bench.read_table(path, ["i(vref)", "v-sweep"]) == [[-1e-4, -5e-5], [0.0, 0.9]]


@pytest.mark.parametrize("text, message", [
    (" v-sweep i(vbl)\n 0.0 -2e-4\n", "no i\\(vref\\)"),
    (" v-sweep i(vref)\n 0.0\n", "a row of 1 values"),
    (" v-sweep i(vref)\n", "no rows"),
])
def test_read_table_refuses_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        model_bench.read_table(path, ["v-sweep", "i(vref)"])
    with pytest.raises(bench.BenchError, match="wrote no"):
        model_bench.read_table(tmp_path / "missing.txt", ["v-sweep"])
