import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import armos_model as model  # noqa: E402
import model_bench as bench  # noqa: E402

IREF = 14e-6
IDEAL = model.Channel(period=200e-9, cint=9e-12, iref=IREF, feedback_low=0.0, pedestal=0.0, vref=0.2,
                      pad_offset=0.0, pad_slope=0.0, leak_sensor=0.0, leak_ext=0.0, ext_pad_offset=0.0,
                      open_current=0.0, reset_state=0.0, comparator_offset=0.0, leak_per_cycle=0.0,
                      transition_charge=0.0)


# calibration arithmetic

# puts NEXT - N0 = 100 inside the calibration window (65 to 110)
ROUND_CYCLES = 300


def test_exact_counts_give_the_exact_resistance():
    assert model.calibrated_resistance(50e3, 10, 110, 210, ROUND_CYCLES) == pytest.approx(25e3, rel=1e-12)
    assert model.calibrated_resistance(49.9e3, 8, 594, 1471, 2048) == pytest.approx(49.9e3 * 586 / 1463, rel=1e-12)


def test_one_count_off_moves_r_by_the_right_amount_and_sign():
    nominal = model.calibrated_resistance(50e3, 10, 110, 210, ROUND_CYCLES)
    open_high = model.calibrated_resistance(50e3, 11, 110, 210, ROUND_CYCLES)
    ext_high = model.calibrated_resistance(50e3, 10, 111, 210, ROUND_CYCLES)
    sensor_high = model.calibrated_resistance(50e3, 10, 110, 211, ROUND_CYCLES)
    assert open_high == pytest.approx(50e3 * 99 / 199, rel=1e-12) and open_high < nominal
    assert ext_high == pytest.approx(50e3 * 101 / 200, rel=1e-12) and ext_high > nominal
    assert sensor_high == pytest.approx(50e3 * 100 / 201, rel=1e-12) and sensor_high < nominal


def test_sensor_count_equal_to_open_count_fails():
    with pytest.raises(model.ModelError):
        model.calibrated_resistance(50e3, 10, 110, 10, ROUND_CYCLES)


# host rules

# healthy sequences at 20 kOhm: N0, NEXT and NSNS near the typical counts
HEALTHY = {256: (2, 75, 186), 2048: (8, 594, 1471)}


def test_windows_and_flag_thresholds_known_answers():
    assert model.calibration_window(256) == (55, 94)
    assert model.calibration_window(2048) == (461, 733)
    assert model.calibration_window(ROUND_CYCLES) == (65, 110)
    assert model.over_range_threshold(256) == 244
    assert model.over_range_threshold(2048) == 1946
    assert model.over_range_threshold(20) == 19


def test_window_never_reaches_zero():
    assert model.calibration_window(4)[0] == 1


@pytest.mark.parametrize("cycles, resistance", [(256, 19797.28), (2048, 19987.29)])
def test_healthy_sequence_reads_its_resistance(cycles, resistance):
    n0, next_count, nsns = HEALTHY[cycles]
    assert model.host_verdict(n0, next_count, nsns, cycles) == model.VALID
    assert model.calibrated_resistance(49.9e3, n0, next_count, nsns, cycles) == pytest.approx(resistance, rel=1e-6)


@pytest.mark.parametrize("cycles", [256, 2048])
def test_calibration_window_edges(cycles):
    n0, _, nsns = HEALTHY[cycles]
    low, high = model.calibration_window(cycles)
    assert model.host_verdict(n0, n0 + low - 1, nsns, cycles) == model.INVALID_CALIBRATION
    assert model.host_verdict(n0, n0 + low, nsns, cycles) == model.VALID
    assert model.host_verdict(n0, n0 + high, nsns, cycles) == model.VALID
    assert model.host_verdict(n0, n0 + high + 1, nsns, cycles) == model.INVALID_CALIBRATION


@pytest.mark.parametrize("cycles", [256, 2048])
def test_sensor_flag_edge_is_below_range(cycles):
    n0, next_count, _ = HEALTHY[cycles]
    threshold = model.over_range_threshold(cycles)
    assert not model.over_range(threshold - 1, cycles) and model.over_range(threshold, cycles)
    assert model.host_verdict(n0, next_count, threshold - 1, cycles) == model.VALID
    assert model.host_verdict(n0, next_count, threshold, cycles) == model.BELOW_RANGE
    assert model.host_verdict(n0, next_count, cycles, cycles) == model.BELOW_RANGE


@pytest.mark.parametrize("cycles", [256, 2048])
def test_open_edge_is_three_counts_above_n0(cycles):
    n0, next_count, _ = HEALTHY[cycles]
    assert model.host_verdict(n0, next_count, n0 + 4, cycles) == model.VALID
    assert model.host_verdict(n0, next_count, n0 + 3, cycles) == model.OPEN_OR_ABOVE_RANGE
    assert model.host_verdict(n0, next_count, n0, cycles) == model.OPEN_OR_ABOVE_RANGE
    assert model.host_verdict(n0, next_count, n0 - 1, cycles) == model.OPEN_OR_ABOVE_RANGE


@pytest.mark.parametrize("cycles", [256, 2048])
def test_flagged_calibration_counts_are_invalid(cycles):
    n0, next_count, nsns = HEALTHY[cycles]
    threshold = model.over_range_threshold(cycles)
    assert model.host_verdict(threshold, cycles, nsns, cycles) == model.INVALID_CALIBRATION
    assert model.host_verdict(n0, threshold, nsns, cycles) == model.INVALID_CALIBRATION


@pytest.mark.parametrize("cycles", [256, 2048])
def test_invalid_calibration_is_judged_before_the_sensor(cycles):
    # REXT shorted or open, each with a sensor shorted or open
    n0, _, _ = HEALTHY[cycles]
    for next_count in (cycles - 1, n0):
        for nsns in (cycles - 1, n0):
            assert model.host_verdict(n0, next_count, nsns, cycles) == model.INVALID_CALIBRATION
    # one rule alone
    _, next_count, _ = HEALTHY[cycles]
    assert model.host_verdict(n0, next_count, cycles - 1, cycles) == model.BELOW_RANGE
    assert model.host_verdict(n0, next_count, n0, cycles) == model.OPEN_OR_ABOVE_RANGE


def test_sensor_below_n0_no_longer_gives_a_negative_r():
    with pytest.raises(model.HostRangeError) as raised:
        model.calibrated_resistance(50e3, 10, 110, 8, ROUND_CYCLES)
    assert raised.value.verdict == model.OPEN_OR_ABOVE_RANGE


@pytest.mark.parametrize("cycles", [256, 2048])
def test_every_sensor_count_gives_a_positive_finite_r_or_a_verdict(cycles):
    n0, next_count, _ = HEALTHY[cycles]
    verdicts = set()
    for nsns in range(cycles + 1):
        try:
            resistance = model.calibrated_resistance(49.9e3, n0, next_count, nsns, cycles)
        except model.HostRangeError as error:
            verdicts.add(error.verdict)
        else:
            assert 0 < resistance < math.inf
            verdicts.add(model.VALID)
    assert verdicts == {model.VALID, model.BELOW_RANGE, model.OPEN_OR_ABOVE_RANGE}


@pytest.mark.parametrize("arguments", [(49.9e3, 2, 75, 257, 256), (49.9e3, -1, 75, 186, 256),
                                       (49.9e3, 2, 75.5, 186, 256), (49.9e3, 2, None, 186, 256),
                                       (49.9e3, 2, 75, 186, 0), (49.9e3, 2, 75, 186, 256.0),
                                       (-49.9e3, 2, 75, 186, 256), (math.nan, 2, 75, 186, 256)])
def test_garbled_host_input_fails(arguments):
    with pytest.raises(model.ModelError):
        model.calibrated_resistance(*arguments)


def test_sweep_marks_points_past_the_range():
    channel = replace(IDEAL, pedestal=IREF / 256)
    sweep = model.calibration_sweep(channel, 49.9e3, [20e3, 10e3], 256)
    assert sweep.verdicts == (model.VALID, model.BELOW_RANGE)
    assert sweep.rejected == 1
    assert sweep.calibrated[0] == pytest.approx(model.calibrated_resistance(49.9e3, sweep.n0, sweep.next_count,
                                                                            int(sweep.sensor_counts[0]), 256))


def test_sweep_with_a_broken_calibration_shows_a_large_error():
    # the open input reading Rext, as with its cascode's source on the REXT pad
    channel = replace(IDEAL, pedestal=IREF / 256)
    healthy = model.calibration_sweep(channel, 49.9e3, np.geomspace(20e3, 100e3, 21), 2048)
    broken = model.calibration_sweep(replace(channel, open_current=channel.vref / 49.9e3), 49.9e3,
                                     np.geomspace(20e3, 100e3, 21), 2048)
    assert healthy.rejected == 0
    assert broken.rejected == 21
    assert abs(model.worst(broken.error)) > 0.5


def test_ratio_of_known_counts():
    assert model.ratio_resistance(50e3, 10, 110, 210) == pytest.approx(25e3, rel=1e-12)
    assert model.ratio_resistance(50e3, 10, 210, 110) == pytest.approx(100e3, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.ratio_resistance(50e3, 10, 110, [210, 10])


# conversions

def test_ideal_loop_at_three_eighths_counts_exactly_768():
    assert model.convert(IDEAL, 3 / 8 * IREF, 2048) == 768


def test_counts_follow_the_current_ratio():
    assert model.convert(IDEAL, 3 / 4 * IREF, 2048) == 1536
    assert model.convert(IDEAL, 3 / 8 * IREF, 256) == 96
    assert list(model.convert(IDEAL, np.array([1 / 8, 3 / 8]) * IREF, 2048)) == [256, 768]


def test_pedestal_gives_the_open_count():
    channel = replace(IDEAL, pedestal=IREF / 256)
    assert model.convert(channel, channel.input_current("open"), 2048) == 8


def test_pad_current_is_the_pad_voltage_over_r():
    channel = replace(IDEAL, pad_offset=1e-3)
    assert channel.input_current("sensor", 20e3) == pytest.approx(0.201 / 20e3, rel=1e-12)
    assert channel.input_current("ext", 50e3) == pytest.approx(0.2 / 50e3, rel=1e-12)


def test_transition_charge_into_sum_lowers_the_count():
    charged = replace(IDEAL, transition_charge=0.01 * IREF * 200e-9)
    count = model.convert(charged, IREF / 2, 2048)
    assert 1000 < count < 1024


def test_reset_state_above_the_threshold_starts_with_a_one():
    early = replace(IDEAL, reset_state=1e-3)
    assert model.convert(early, IREF / 2, 1) == 1
    assert model.convert(IDEAL, IREF / 2, 1) == 0


def test_open_count_floor_counts_only_the_input_charge():
    # The pedestal brings 2048/256 = 8 steps of charge, so just over 8 steps count 8 and just under count 7,
    # wherever the reset state sat. With no pedestal and no offset current nothing is counted.
    for reset_state in (0.2, 1e-3, -1e-3, -0.2):
        above = replace(IDEAL, pedestal=IREF / 256 * 1.001, reset_state=reset_state)
        below = replace(IDEAL, pedestal=IREF / 256 * 0.999, reset_state=reset_state)
        assert model.open_count_floor(above, 2048) == 8
        assert model.open_count_floor(below, 2048) == 7
    without = replace(IDEAL, reset_state=1e-3)
    assert model.convert(without, without.input_current("open"), 2048) == 1
    assert model.open_count_floor(without, 2048) == 0
    leaking = replace(IDEAL, open_current=IREF / 512 * 1.001, reset_state=-1e-3)
    assert model.open_count_floor(leaking, 2048) == 4


def test_ideal_calibration_stays_within_the_quantization():
    channel = replace(IDEAL, pedestal=IREF / 256)
    sweep = model.calibration_sweep(channel, 49.9e3, np.geomspace(20e3, 100e3, 101), 2048)
    assert sweep.n0 == 8
    assert abs(model.worst(sweep.error)) < 0.004


def test_gain_offset_before_calibration():
    channel = replace(IDEAL, pedestal=IREF / 256, pad_offset=2e-3, ext_pad_offset=2e-3)
    rref = 0.2 / IREF
    sweep = model.calibration_sweep(channel, 49.9e3, np.geomspace(20e3, 100e3, 201), 2048)
    errors = model.errors_before_and_after(channel, 49.9e3, rref, sweep, 2048)
    assert errors["gain_before_pct"] == pytest.approx(1.0, abs=0.1)
    assert errors["offset_before_counts"] == pytest.approx(8, abs=0.6)
    assert abs(errors["gain_after_pct"]) < 0.05
    assert abs(errors["offset_after_counts"]) < 0.6


# worst case

@pytest.mark.parametrize("values, expected", [([0.3, -0.5], -0.5), ([-0.5, 0.3], -0.5), ([0.5, -0.3], 0.5),
                                              ([-0.3, 0.5], 0.5)])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert model.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(model.ModelError):
        model.worst([])
    with pytest.raises(model.ModelError):
        model.worst([0.1, math.nan])


# mismatch and noise

def test_gain_sigma_adds_the_two_terms_in_quadrature():
    assert model.gain_error_sigma(0.2, 1e-3, 0) == pytest.approx(0.005)
    assert model.gain_error_sigma(0.2, 0, 0.005) == pytest.approx(0.005)
    assert model.gain_error_sigma(0.2, 0.6e-3, 0.004) == pytest.approx(0.005)
    assert model.gain_error_sigma(0.2, 0.8e-3, 0.003) == pytest.approx(0.005)


def test_white_current_noise_gives_the_window_variance():
    # A white one-sided density S over a window tau has a charge variance of S tau / 2.
    density = 1e-24
    frequency = np.geomspace(0.1, 1e9, 200)
    sigma, current_part, threshold_part = model.count_sigma(frequency, np.full(200, density), np.zeros(200), 0.5,
                                                            0.0, IDEAL, 2048)
    expected = math.sqrt(density * 2048 * 200e-9 / 2) / (IREF * 200e-9)
    assert current_part == pytest.approx(expected, rel=0.02)
    assert sigma == pytest.approx(expected, rel=0.02) and threshold_part == 0


def test_reference_noise_is_weighted_by_the_ones_density():
    frequency = np.geomspace(0.1, 1e9, 200)
    flat = np.full(200, 1e-24)
    alone, _, _ = model.count_sigma(frequency, flat, np.zeros(200), 0.5, 0.0, IDEAL, 2048)
    reference, _, _ = model.count_sigma(frequency, np.zeros(200), flat, 0.5, 0.0, IDEAL, 2048)
    assert reference == pytest.approx(alone / 2, rel=1e-9)


def test_threshold_noise_counts_twice_in_power():
    frequency = np.geomspace(1, 1e8, 50)
    sigma, _, threshold_part = model.count_sigma(frequency, np.zeros(50), np.zeros(50), 0.5, 1e-3, IDEAL, 2048)
    assert threshold_part == pytest.approx(math.sqrt(2) * 1e-3 * 9e-12 / (IREF * 200e-9))


def test_garbled_spectrum_fails():
    frequency = np.geomspace(1, 1e8, 50)
    with pytest.raises(model.ModelError):
        model.count_sigma(frequency, np.full(50, -1.0), np.zeros(50), 0.5, 0.0, IDEAL, 2048)
    with pytest.raises(model.ModelError):
        model.count_sigma(frequency[::-1], np.zeros(50), np.zeros(50), 0.5, 0.0, IDEAL, 2048)


# block figures

def test_printed_figures_are_read():
    output = "Doing analysis\nfb_open_1 = 13.9644\nrref_ohm = 14291.6\n"
    assert bench.read_printed(output, ["fb_open_1", "rref_ohm"], "deck") == {"fb_open_1": 13.9644,
                                                                            "rref_ohm": 14291.6}


@pytest.mark.parametrize("output", ["rref_ohm = 14291.6\n",
                                    "fb_open_1 = 1.2.3\nrref_ohm = 14291.6\n",
                                    "fb_open_1 = nan\nrref_ohm = 14291.6\n",
                                    "fb_open_1 = 1\nfb_open_1 = 2\nrref_ohm = 14291.6\n",
                                    "fb_open_1 = $&fb_open_1\nrref_ohm = 14291.6\n"])
def test_missing_or_garbled_block_figure_fails(output):
    with pytest.raises(bench.BenchError):
        bench.read_printed(output, ["fb_open_1", "rref_ohm"], "deck")


def test_parameter_that_is_not_a_number_fails():
    with pytest.raises(model.ModelError):
        replace(IDEAL, iref=math.nan).validated()
    with pytest.raises(model.ModelError):
        replace(IDEAL, iref=-1e-6).validated()


def test_open_network_figures_become_parameters():
    output = "\n".join(["ch_open_0 = 5e-06", "ped_open_0 = 0.0541982", "fb_open_0 = 1.1e-07", "ch_open_1 = 5e-06",
                        "ped_open_1 = 0.0541986", "fb_open_1 = 13.9644", "sum_open = 0.5308",
                        "rref_ohm = 14291.6", "cint_pf = 9.12"])
    parameters = bench.open_parameters(output)
    assert parameters["iref"] == pytest.approx((13.9644 - 1.1e-07) * 1e-6)
    assert parameters["pedestal"] == pytest.approx(54.1982e-9)
    assert parameters["reset_state"] == pytest.approx(0.5308e-3)
    assert parameters["reference_offset"] == pytest.approx((13.9644 - 1.1e-07) * 1e-6 * 14291.6 - 0.2, abs=1e-9)
    assert parameters["reference_offset"] < 0
    assert parameters["cint"] == pytest.approx(9.12e-12)
    with pytest.raises(bench.BenchError):
        bench.open_parameters(output.replace("fb_open_1 = 13.9644", "fb_open_1 ="))
    with pytest.raises(bench.BenchError):
        bench.open_parameters(output.replace("cint_pf = 9.12", "cint = 9.12"))


def test_mismatch_copies_give_the_reference_spread():
    # Iref of 14 uA in every copy but two, which sit 1 % high and 1 % low, over Rref = 0.2 V / 14 uA
    currents = [14.0] * bench.MISMATCH_COPIES
    currents[0], currents[1] = 14.14, 13.86
    lines = []
    for index, current in enumerate(currents, start=1):
        lines += [f"ch_m{index} = 4.0", f"fb_m{index} = {current}", f"drive_m{index} = {0.5 if index % 2 else -0.5}"]
    parameters = bench.mismatch_parameters("\n".join(lines), 0.2 / 14e-6)
    expected = math.sqrt(2 * 0.01 ** 2 / (bench.MISMATCH_COPIES - 1))
    assert parameters["reference_sigma"] == pytest.approx(expected, rel=1e-3)
    assert parameters["drive_offset_sigma"] == pytest.approx(0.5e-3 * math.sqrt(12 / 11), rel=1e-3)
    with pytest.raises(bench.BenchError):
        bench.mismatch_parameters("\n".join(lines[:-1]), 0.2 / 14e-6)
