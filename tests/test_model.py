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


# trip

def test_trip_adds_each_term():
    found = model.trip(3200, 280, 270, 19850, 19800, 0.002, 2e-6)
    assert found == pytest.approx(3200 + 10 + 50 + 1000)


def test_trip_moves_with_the_sign_of_each_difference():
    base = model.trip(3200, 275, 275, 19800, 19800, 0, 2e-6)
    assert base == pytest.approx(3200)
    assert model.trip(3200, 285, 275, 19800, 19800, 0, 2e-6) == pytest.approx(3210)
    assert model.trip(3200, 275, 285, 19800, 19800, 0, 2e-6) == pytest.approx(3190)
    assert model.trip(3200, 275, 275, 19800, 19800, -0.001, 2e-6) == pytest.approx(2700)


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


@pytest.mark.parametrize("first, second", [(-3.0, -5.0), (-5.0, -3.0)])
def test_worst_takes_the_larger_failure_in_either_order(first, second):
    assert model.worst(first, second) == -3.0


def test_array_fail_known_answers():
    assert model.array_fail_log10(math.log(1e-3)) == pytest.approx(math.log10(1 - 0.999 ** 128))
    assert model.array_fail_log10(math.log(1e-20)) == pytest.approx(math.log10(128e-20), rel=1e-9)
    assert model.array_fail_log10(math.log(1e-20), bits=1) == pytest.approx(-20)


# missing or garbled inputs

@pytest.mark.parametrize("values", [
    (None, 280, 270, 19850, 19800, 0, 2e-6),
    (3200, float("nan"), 270, 19850, 19800, 0, 2e-6),
    (3200, 280, 270, "19850", 19800, 0, 2e-6),
    (3200, 280, 270, 19850, 19800, 0, 0),
    (3200, 280, 270, 19850, 19800, 0, -2e-6),
    (3200, 280, 270, 19850, 19800, float("inf"), 2e-6),
    (3200, 274, 271, 19836, 41134, 0, 2e-6),
])
def test_trip_refuses_a_bad_input(values):
    with pytest.raises(model.ModelError):
        model.trip(*values)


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
