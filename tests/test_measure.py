import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

PERIOD = measure.CLOCK_PERIOD


def write_waves(path, columns):
    names = list(columns)
    rows = np.column_stack([np.broadcast_to(columns[name], np.shape(columns["time"])) for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def latch_wave(bits, start, vdd=1.8, points=40):
    """Q as the latch drives it: each decision holds from just after a rising edge to the next one."""
    time = start + np.linspace(0, len(bits) * PERIOD, len(bits) * points, endpoint=False)
    index = np.minimum(((time - start - 2e-9) // PERIOD).astype(int), len(bits) - 1)
    return time, vdd * np.asarray(bits)[np.maximum(index, 0)]


# counting

def test_count_ones_known_pattern():
    bits = [1, 0, 0, 1, 1, 1, 0, 1] * 32
    time, q = latch_wave(bits, 10e-6)
    assert measure.count_ones(time, q, 10e-6 + PERIOD / 2, len(bits), 0.9) == sum(bits)


def test_count_ones_samples_each_cycle_once():
    bits = [1] * 100 + [0] * 156
    time, q = latch_wave(bits, 0.0)
    assert measure.count_ones(time, q, PERIOD / 2, 256, 0.9) == 100
    assert measure.count_ones(time, q, PERIOD / 2, 128, 0.9) == 100


def test_count_ones_outside_the_run_fails():
    time, q = latch_wave([1, 0] * 10, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.count_ones(time, q, PERIOD / 2, 40, 0.9)


# arithmetic

def test_gain_error_known_answer():
    # 256 cycles, Rref 14.29 k and R 20 k give 182.912 ideal counts
    assert measure.gain_error_pct(184, 256, 14290, 20000) == pytest.approx(100 * (184 / 182.912 - 1), rel=1e-9)
    assert measure.gain_error_pct(182.912, 256, 14290, 20000) == pytest.approx(0, abs=1e-9)


def test_gain_error_sign_and_swapped_resistors():
    assert measure.gain_error_pct(190, 256, 14290, 20000) > 0
    assert measure.gain_error_pct(170, 256, 14290, 20000) < 0
    assert measure.gain_error_pct(184, 256, 20000, 14290) < -40


def test_gain_error_rejects_zero_resistance():
    with pytest.raises(measure.MeasureError):
        measure.gain_error_pct(184, 256, 0, 20000)


CLEAR = (0, 0, 0)


def test_host_resistance_known_ratios():
    # NEXT - N0 of 600 with the sensor at twice, equal to and half of it
    for nsns, sensor in ((308, 99.8e3), (608, 49.9e3), (1208, 24.95e3)):
        assert measure.host_resistance(8, 608, nsns, CLEAR, 2048, 49.9e3) == pytest.approx(sensor, rel=1e-12)


def test_host_resistance_order_matters():
    assert measure.host_resistance(8, 594, 1471, CLEAR, 2048, 49.9e3) == pytest.approx(49.9e3 * 586 / 1463)
    # the sensor's and Rext's counts swapped put NEXT - N0 far outside its window
    with pytest.raises(measure.HostRejection, match="invalid calibration"):
        measure.host_resistance(8, 1471, 594, CLEAR, 2048, 49.9e3)


def test_host_resistance_undefined():
    with pytest.raises(measure.HostRejection, match="open or above range"):
        measure.host_resistance(8, 594, 8, CLEAR, 2048, 49.9e3)


# host verdicts

@pytest.mark.parametrize("cycles,window", [(2048, (461, 733)), (256, (55, 94)), (16, (1, 8))])
def test_calibration_window_known_answer(cycles, window):
    # 2048*(0.2 V/49.9 kOhm) is 486.0 counts at 16.89 uA and 698.0 at 11.76 uA, then 4.7 % and 2 counts outward
    assert measure.calibration_window(cycles) == window


@pytest.mark.parametrize("cycles", [0, -256, 256.0, "256", True, None])
def test_calibration_window_garbled_cycles_fail(cycles):
    with pytest.raises(measure.MeasureError):
        measure.calibration_window(cycles)


@pytest.mark.parametrize("counts,flags,verdict", [
    ((8, 594, 1471), CLEAR, measure.VALID),
    ((8, 594, 301), CLEAR, measure.VALID),
    # Rext shorted: NEXT saturates and raises its flag
    ((8, 2047, 1471), (0, 1, 0), measure.INVALID_CALIBRATION),
    # Rext open: NEXT - N0 of zero
    ((8, 8, 1471), CLEAR, measure.INVALID_CALIBRATION),
    # sensor shorted with the pad current limited: K - 3
    ((8, 594, 2045), (0, 0, 1), measure.BELOW_RANGE),
    # sensor open
    ((8, 594, 9), CLEAR, measure.OPEN_OR_ABOVE_RANGE),
    ((8, 594, 7), CLEAR, measure.OPEN_OR_ABOVE_RANGE),
])
def test_host_verdict_known_answers(counts, flags, verdict):
    assert measure.host_verdict(*counts, flags, 2048) == verdict


@pytest.mark.parametrize("counts,flags,verdict", [
    # a bad calibration comes first, then the sensor's flag, then the open pad
    ((8, 8, 2045), (0, 0, 1), measure.INVALID_CALIBRATION),
    ((8, 2047, 9), (0, 1, 0), measure.INVALID_CALIBRATION),
    ((8, 594, 8), (0, 0, 1), measure.BELOW_RANGE),
])
def test_host_verdict_order(counts, flags, verdict):
    assert measure.host_verdict(*counts, flags, 2048) == verdict


@pytest.mark.parametrize("flags", [(1, 0, 0), (0, 1, 0), (1, 1, 0), (1, 0, 1)])
def test_host_verdict_flag_on_a_calibration_conversion(flags):
    assert measure.host_verdict(8, 594, 1471, flags, 2048) == measure.INVALID_CALIBRATION


@pytest.mark.parametrize("cycles,n0", [(2048, 8), (2048, 40), (256, 1), (256, 12)])
def test_host_verdict_calibration_window_edges(cycles, n0):
    low, high = measure.calibration_window(cycles)
    nsns = n0 + 2 * low
    expected = {low - 1: measure.INVALID_CALIBRATION, low: measure.VALID, high: measure.VALID,
                high + 1: measure.INVALID_CALIBRATION}
    assert {difference: measure.host_verdict(n0, n0 + difference, nsns, CLEAR, cycles)
            for difference in expected} == expected


@pytest.mark.parametrize("cycles,n0", [(2048, 8), (256, 1), (16, 1)])
def test_host_verdict_open_edge(cycles, n0):
    low, _ = measure.calibration_window(cycles)
    verdicts = [measure.host_verdict(n0, n0 + low, n0 + difference, CLEAR, cycles) for difference in (-1, 0, 3, 4)]
    assert verdicts == [measure.OPEN_OR_ABOVE_RANGE] * 3 + [measure.VALID]


def test_host_resistance_is_never_negative_or_infinite():
    accepted = 0
    for nsns in range(0, 2049):
        for flags in (CLEAR, (0, 0, 1)):
            try:
                resistance = measure.host_resistance(300, 900, nsns, flags, 2048, 49.9e3)
            except measure.HostRejection as rejection:
                assert rejection.verdict in (measure.BELOW_RANGE, measure.OPEN_OR_ABOVE_RANGE)
                continue
            assert 0 < resistance < math.inf
            accepted += 1
    assert accepted == 2048 - 303


@pytest.mark.parametrize("rext", [0, -49.9e3, math.inf, math.nan])
def test_host_resistance_rejects_a_bad_rext(rext):
    with pytest.raises(measure.MeasureError):
        measure.host_resistance(8, 594, 1471, CLEAR, 2048, rext)


@pytest.mark.parametrize("verdict,counts,flags", [
    (measure.INVALID_CALIBRATION, (8, 700, 1471), (1, 0, 0)),
    (measure.BELOW_RANGE, (8, 594, 1946), (0, 0, 1)),
    (measure.OPEN_OR_ABOVE_RANGE, (8, 594, 11), CLEAR),
])
def test_host_resistance_names_the_condition(verdict, counts, flags):
    with pytest.raises(measure.HostRejection) as caught:
        measure.host_resistance(*counts, flags, 2048, 49.9e3)
    assert caught.value.verdict == verdict
    assert str(caught.value).startswith(verdict)
    assert isinstance(caught.value, measure.MeasureError)


@pytest.mark.parametrize("counts,flags", [
    ((-1, 594, 1471), CLEAR), ((8, 594, 4096), CLEAR), ((8, 594.5, 1471), CLEAR), ((8, None, 1471), CLEAR),
    ((8, 594, 1471), (0, 2, 0)), ((8, 594, 1471), (0, 0.5, 0)), ((8, 594, 1471), (0, 0)),
])
def test_host_verdict_garbled_input_fails(counts, flags):
    with pytest.raises(measure.MeasureError) as caught:
        measure.host_verdict(*counts, flags, 2048)
    assert not isinstance(caught.value, measure.HostRejection)


# deviations and settling

def test_largest_deviation_picks_the_worst_of_either_sign():
    time = np.linspace(0, 1, 101)
    reference = np.full_like(time, 0.9)
    for first, second in ((0.02, -0.05), (-0.05, 0.02)):
        values = reference.copy()
        values[30] += first
        values[60] += second
        assert measure.largest_deviation(time, values, reference, 0, 1) == pytest.approx(0.05)


def test_largest_deviation_respects_its_window():
    time = np.linspace(0, 1, 101)
    values = np.zeros_like(time)
    values[5] = 1.0
    assert measure.largest_deviation(time, values, np.zeros_like(time), 0.1, 1) == 0
    with pytest.raises(measure.MeasureError):
        measure.largest_deviation(time, values, values, 2, 3)


def test_settling_time_first_order():
    tau, start = 1e-6, 2e-6
    time = np.linspace(0, 20e-6, 20001)
    values = np.where(time < start, 0, 0.2 * (1 - np.exp(-(time - start) / tau)))
    assert measure.settling_time(time, values, 0.2, 0.005, start) == pytest.approx(tau * math.log(200), rel=1e-3)
    assert measure.settling_time(time, values, 0.2, 0.01, start) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settling_time_from_above():
    time = np.linspace(0, 10e-6, 10001)
    values = 0.2 * (1 + np.exp(-time / 1e-6))
    assert measure.settling_time(time, values, 0.2, 0.005, 0) == pytest.approx(1e-6 * math.log(200), rel=1e-3)


def test_settling_time_unsettled_run_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, time, 1e-6 / 2, 0.01, 0)


def test_first_rise_interpolates():
    time = np.linspace(0, 1, 11)
    assert measure.first_rise(time, 2 * time, 0.5) == pytest.approx(0.25)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, time, 2)


# loop gain

def two_pole_loop(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_two_poles():
    frequency = np.logspace(0, 9, 2000)
    loop = two_pole_loop(frequency, 1e4, 100.0, 1e6)
    margin, unity = measure.phase_margin(frequency, loop)
    # crossover near 786 kHz, where the second pole costs atan(0.786)
    assert unity == pytest.approx(7.86e5, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(unity / 1e6)), abs=0.2)


def test_phase_margin_takes_the_worst_of_two_crossings():
    frequency = np.logspace(0, 9, 4000)
    loop = two_pole_loop(frequency, 1e4, 100.0, 1e6)
    # a sharp resonance near 5 MHz lifts the loop above one again, far into its phase lag
    resonance = 1 / (1 - (frequency / 5e6) ** 2 + 1j * frequency / 5e6 / 100)
    margin, unity = measure.phase_margin(frequency, loop * resonance)
    clean_margin, _ = measure.phase_margin(frequency, loop)
    assert margin < clean_margin - 30
    assert unity > 4e6


def test_phase_margin_inverted_loop_is_not_stable():
    frequency = np.logspace(0, 9, 2000)
    margin, _ = measure.phase_margin(frequency, -two_pole_loop(frequency, 1e4, 100.0, 1e6))
    assert margin < 0 or margin > 180


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole_loop(frequency, 1e4, 1e6, 1e7))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole_loop(frequency, 0.5, 1e6, 1e7))


# files

def test_read_waves_round_trip(tmp_path):
    write_waves(tmp_path / "w.txt", {"time": np.array([0.0, 1.0, 2.0]), "v(a)": np.array([1.0, 2.0, 3.0])})
    waves = measure.read_waves(tmp_path / "w.txt")
    assert list(waves) == ["time", "v(a)"]
    assert waves["v(a)"][-1] == 3.0


@pytest.mark.parametrize("text", ["", "time v\n", "time v\n0 1\n1\n", "time v\n0 1\n1 x\n", "time v\n1 1\n0 2\n"])
def test_read_waves_garbled(tmp_path, text):
    (tmp_path / "w.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_waves(tmp_path / "w.txt")


def test_read_waves_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waves(tmp_path / "absent.txt")


def write_values(path, values):
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))


def ramp(time, edges, rising_first, vdd=1.8, edge_time=1e-9):
    """A logic level that toggles at each of edges with a linear edge, starting low if rising_first."""
    level = np.zeros_like(time) if rising_first else np.full_like(time, vdd)
    for index, edge in enumerate(edges):
        target = vdd if (index % 2 == 0) == rising_first else 0.0
        share = np.clip((time - edge) / edge_time, 0, 1)
        level = np.where(time >= edge, level + (target - level) * share, level)
    return level


def sequence_traces(bits, lengths, settle=4, first_edge=5, vdd=1.8, points=50):
    """Clock, Q, INT_RST and the three selects of one wake-up sequence. Rising clock edges are at k*PERIOD, and
    channel c settles for settle periods and then converts for lengths[c] periods. Q holds bits[k] from just after
    rising edge k."""
    total = first_edge + sum(settle + length for length in lengths) + 4
    time = np.linspace(0, total * PERIOD, total * points + 1)
    clock_edges = np.sort(np.concatenate([np.arange(total) * PERIOD, np.arange(total) * PERIOD + PERIOD / 2]))
    index = np.clip(((time - 2e-9) // PERIOD).astype(int), 0, len(bits) - 1)
    columns = {"time": time, "clk_level": ramp(time, clock_edges, True, vdd), "q_level": vdd * np.asarray(bits)[index]}
    reset_edges, edge = [], first_edge
    for select, length in zip(("sel_open_level", "sel_ext_level", "sel_sns_level"), lengths):
        start, release, end = edge, edge + settle, edge + settle + length
        reset_edges += [start * PERIOD + 1e-9, release * PERIOD + 1e-9]
        columns[select] = ramp(time, [start * PERIOD + 1e-9, end * PERIOD + 1e-9], True, vdd)
        edge = end
    columns["int_rst_level"] = ramp(time, reset_edges, True, vdd)
    return columns, total


def sequence_bits(total, seed=3):
    return list(np.random.default_rng(seed).integers(0, 2, total))


def expected_ones(bits, lengths, settle=4, first_edge=5):
    ones, edge = [], first_edge
    for length in lengths:
        ones.append(sum(bits[edge + settle:edge + settle + length]))
        edge += settle + length
    return ones


def placed_bits(ones, lengths=(16, 16, 16), settle=4, first_edge=5, total=80):
    """Bits with the given number of ones at the start of each conversion's window, and none elsewhere."""
    bits, edge = [0] * total, first_edge
    for count, length in zip(ones, lengths):
        bits[edge + settle:edge + settle + count] = [1] * count
        edge += settle + length
    return bits


def write_sequence(path, counts, cycles=16, lengths=(16, 16, 16), bits=None, ready=1, flags=(0, 0, 0), drop=()):
    bits = sequence_bits(80) if bits is None else bits
    columns, _ = sequence_traces(bits, lengths)
    write_waves(path / "sequence_waves.txt", columns)
    if counts is None:
        counts = expected_ones(bits, lengths)
    values = {"cycles": cycles, "ready": ready, "n0": counts[0], "next": counts[1], "nsns": counts[2],
              "ovr0": flags[0], "ovrext": flags[1], "ovrsns": flags[2], "rsens_value": 20e3, "rext_value": 49.9e3}
    write_values(path / "sequence.txt", {name: value for name, value in values.items() if name not in drop})
    return bits


def test_sequence_bench_figures(tmp_path):
    # At 16 cycles NEXT - N0 may lie from 1 to 8.
    write_sequence(tmp_path, None, bits=placed_bits((1, 6, 11)))
    figures = measure.sequence(tmp_path)
    assert [figures[f"{name}_counts"] for name in ("n0", "next", "nsns")] == [1, 6, 11]
    assert [figures[name] for name in ("ovr0", "ovrext", "ovrsns", "host_valid")] == [0, 0, 0, 1]
    assert figures["r_ohm"] == pytest.approx(49.9e3 * 5 / 10)
    assert figures["r_error_pct"] == pytest.approx(100 * (49.9e3 * 5 / 10 / 20e3 - 1))
    assert [figures[f"{name}_periods"] for name in ("n0", "next", "nsns")] == [16, 16, 16]
    assert figures["period_miss"] == 0
    assert figures["count_miss"] == 0


def test_sequence_with_the_sensor_shorted_gives_figures(tmp_path):
    write_sequence(tmp_path, None, bits=placed_bits((1, 6, 16)), flags=(0, 0, 1))
    figures = measure.sequence(tmp_path)
    assert [figures[name] for name in ("n0_counts", "next_counts", "nsns_counts")] == [1, 6, 16]
    assert [figures[name] for name in ("ovr0", "ovrext", "ovrsns", "host_valid")] == [0, 0, 1, 0]
    assert "r_ohm" not in figures and "r_error_pct" not in figures
    assert figures["period_miss"] == 0 and figures["count_miss"] == 0


@pytest.mark.parametrize("ones,flags", [((1, 6, 3), (0, 0, 0)), ((1, 6, 11), (0, 1, 0)), ((1, 10, 11), (0, 0, 0)),
                                        ((1, 6, 11), (1, 0, 0))])
def test_sequence_rejected_by_the_host_has_no_resistance(tmp_path, ones, flags):
    write_sequence(tmp_path, None, bits=placed_bits(ones), flags=flags)
    figures = measure.sequence(tmp_path)
    assert figures["host_valid"] == 0
    assert [figures[name] for name in ("ovr0", "ovrext", "ovrsns")] == list(flags)
    assert "r_ohm" not in figures and "r_error_pct" not in figures


@pytest.mark.parametrize("flag", ["ovr0", "ovrext", "ovrsns"])
def test_sequence_without_a_flag_line_fails(tmp_path, flag):
    write_sequence(tmp_path, None, bits=placed_bits((1, 6, 11)), drop=(flag,))
    with pytest.raises(measure.MeasureError, match=flag):
        measure.sequence(tmp_path)


@pytest.mark.parametrize("level", [0.5, 2, -1])
def test_sequence_with_an_unknown_flag_fails(tmp_path, level):
    # the dac bridge shows an unknown output at half its swing
    write_sequence(tmp_path, None, bits=placed_bits((1, 6, 11)), flags=(0, level, 0))
    with pytest.raises(measure.MeasureError, match="ovrext"):
        measure.sequence(tmp_path)


def test_sequence_waveform_counts_known_answer(tmp_path):
    # one bit set in each window, one just before the first and one just after the last
    bits = [0] * 80
    lengths = (16, 16, 16)
    for position in (8, 9, 29, 30, 31, 50, 51, 66):
        bits[position] = 1
    write_sequence(tmp_path, None, bits=bits)
    figures = measure.sequence(tmp_path)
    # windows: cycles 9-24, 29-44, 49-64
    assert [figures[f"{name}_wave_counts"] for name in ("n0", "next", "nsns")] == [1, 3, 2]
    assert expected_ones(bits, lengths) == [1, 3, 2]


def test_sequence_samples_q_at_the_falling_edge(tmp_path):
    # Q high only around the middle of each cycle of the first conversion: counted at the falling edges, missed at
    # the rising ones
    write_sequence(tmp_path, [16, 0, 8], bits=[0] * 80)
    waves = measure.read_waves(tmp_path / "sequence_waves.txt")
    phase = (waves["time"] / PERIOD) % 1
    cycle = waves["time"] // PERIOD
    middle = (phase > 0.3) & (phase < 0.7) & (cycle >= 9) & (cycle < 25)
    waves["q_level"] = np.where(middle, 1.8, 0.0)
    write_waves(tmp_path / "sequence_waves.txt", waves)
    figures = measure.sequence(tmp_path)
    assert figures["n0_wave_counts"] == 16
    assert figures["next_wave_counts"] == 0
    assert figures["count_miss"] == 8


def test_sequence_half_length_conversion_is_caught(tmp_path):
    write_sequence(tmp_path, None, lengths=(8, 8, 8))
    assert measure.sequence(tmp_path)["period_miss"] == 8


@pytest.mark.parametrize("lengths,miss", [((15, 16, 19), 3), ((19, 16, 15), 3), ((16, 17, 16), 1)])
def test_sequence_period_miss_takes_the_worst_channel(tmp_path, lengths, miss):
    write_sequence(tmp_path, None, lengths=lengths)
    assert measure.sequence(tmp_path)["period_miss"] == miss


@pytest.mark.parametrize("shift,miss", [((0, 2, -1), 2), ((-1, 2, 0), 2), ((0, 0, -3), 3)])
def test_sequence_count_miss_takes_the_worst_channel(tmp_path, shift, miss):
    bits = sequence_bits(80)
    true = expected_ones(bits, (16, 16, 16))
    write_sequence(tmp_path, [count + delta for count, delta in zip(true, shift)], bits=bits)
    assert measure.sequence(tmp_path)["count_miss"] == miss


def test_sequence_double_counting_is_caught(tmp_path):
    bits = sequence_bits(80)
    true = expected_ones(bits, (16, 16, 16))
    write_sequence(tmp_path, [2 * count for count in true], bits=bits)
    assert measure.sequence(tmp_path)["count_miss"] == max(true)


def test_sequence_without_ready_fails(tmp_path):
    write_sequence(tmp_path, None, ready=0)
    with pytest.raises(measure.MeasureError):
        measure.sequence(tmp_path)


def test_sequence_select_with_two_pulses_fails(tmp_path):
    write_sequence(tmp_path, None)
    waves = measure.read_waves(tmp_path / "sequence_waves.txt")
    glitch = (waves["time"] > 12e-6) & (waves["time"] < 12.05e-6)
    waves["sel_open_level"] = np.where(glitch, 1.8, waves["sel_open_level"])
    write_waves(tmp_path / "sequence_waves.txt", waves)
    with pytest.raises(measure.MeasureError, match="one clean pulse"):
        measure.sequence(tmp_path)


def test_sequence_without_waveforms_fails(tmp_path):
    write_sequence(tmp_path, None)
    (tmp_path / "sequence_waves.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.sequence(tmp_path)


def test_sequence_waveforms_without_the_clock_fail(tmp_path):
    write_sequence(tmp_path, None)
    waves = measure.read_waves(tmp_path / "sequence_waves.txt")
    del waves["clk_level"]
    write_waves(tmp_path / "sequence_waves.txt", waves)
    with pytest.raises(measure.MeasureError, match="clk_level"):
        measure.sequence(tmp_path)


@pytest.mark.parametrize("text", ["cycles 16\nready 1\nn0 8\n",
                                  "cycles 16\nready 1\nn0 x\nnext 594\nnsns 1471\nrsens_value 2e4\nrext_value 4.99e4\n",
                                  "ready\n"])
def test_sequence_garbled_values_fail(tmp_path, text):
    write_sequence(tmp_path, None)
    (tmp_path / "sequence.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.sequence(tmp_path)


# the 2048-cycle sequence as three segments

CHANNELS = ("n0", "next", "nsns")
SELECT_OF = dict(measure.SELECTS)


def segment_traces(bits, channel, length, settle=4, first_edge=5, tail=3, vdd=1.8, points=50):
    """One segment: the channel settles and converts first, then INT_RST rises again with the select still high,
    except for the sensor, whose select falls at the end as in a whole sequence."""
    total = first_edge + settle + length + tail
    time = np.linspace(0, total * PERIOD, total * points + 1)
    clock_edges = np.sort(np.concatenate([np.arange(total) * PERIOD, np.arange(total) * PERIOD + PERIOD / 2]))
    index = np.clip(((time - 2e-9) // PERIOD).astype(int), 0, len(bits) - 1)
    columns = {"time": time, "clk_level": ramp(time, clock_edges, True, vdd), "q_level": vdd * np.asarray(bits)[index]}
    start, release, end = first_edge, first_edge + settle, first_edge + settle + length
    select_edges = [start * PERIOD + 1e-9] + ([end * PERIOD + 1e-9] if channel == "nsns" else [])
    reset_edges = [start * PERIOD + 1e-9, release * PERIOD + 1e-9] + ([] if channel == "nsns" else [end * PERIOD + 1e-9])
    for name in CHANNELS:
        columns[SELECT_OF[name]] = ramp(time, select_edges, True, vdd) if name == channel else np.zeros_like(time)
    columns["int_rst_level"] = ramp(time, reset_edges, True, vdd)
    return columns


def write_segments(root, counts=None, lengths=(16, 16, 16), seed=5, rext=(49.9e3,) * 3, placed=None,
                   flags=(0, 0, 0)):
    """Three segment folders with random Q, or with placed[c] ones at the start of each conversion; counts default
    to the ones in each conversion. Each segment's own flag is flags[c], and the others are clear."""
    folders, ones = {}, []
    for position, (channel, length) in enumerate(zip(CHANNELS, lengths)):
        if placed is None:
            bits = list(np.random.default_rng(seed + position).integers(0, 2, 40))
        else:
            bits = [0] * 9 + [1] * placed[position] + [0] * (31 - placed[position])
        folder = root / f"segment_{channel}"
        folder.mkdir()
        write_waves(folder / "sequence_waves.txt", segment_traces(bits, channel, length))
        ones.append(sum(bits[9:9 + length]))
        registers = {name: 0 for name in CHANNELS}
        registers[channel] = ones[-1] if counts is None else counts[position]
        registers.update({flag: 0 for _, flag in measure.FLAGS})
        registers[dict(measure.FLAGS)[channel]] = flags[position]
        write_values(folder / "sequence.txt", {"cycles": 16, "ready": int(channel == "nsns"), **registers,
                                               "rsens_value": 20e3, "rext_value": rext[position]})
        folders[channel] = folder
    return folders, ones


def test_segments_known_answer(tmp_path):
    folders, ones = write_segments(tmp_path, placed=(2, 9, 14))
    figures = measure.sequence_segments(folders)
    assert ones == [2, 9, 14]
    assert [figures[f"{name}_counts"] for name in CHANNELS] == ones
    assert [figures[f"{name}_wave_counts"] for name in CHANNELS] == ones
    assert [figures[f"{name}_periods"] for name in CHANNELS] == [16, 16, 16]
    assert figures["host_valid"] == 1
    assert figures["r_ohm"] == pytest.approx(49.9e3 * 7 / 12)
    assert figures["period_miss"] == 0 and figures["count_miss"] == 0


@pytest.mark.parametrize("flags", [(1, 0, 0), (0, 1, 0), (0, 0, 1)])
def test_segments_take_each_flag_from_its_own_segment(tmp_path, flags):
    folders, _ = write_segments(tmp_path, placed=(2, 9, 14), flags=flags)
    figures = measure.sequence_segments(folders)
    assert [figures[flag] for _, flag in measure.FLAGS] == list(flags)
    assert figures["host_valid"] == 0 and "r_ohm" not in figures


def test_segments_ignore_a_flag_outside_its_own_segment(tmp_path):
    folders, _ = write_segments(tmp_path, placed=(2, 9, 14))
    values = measure.read_values(folders["n0"] / "sequence.txt")
    values["ovrsns"] = 1
    write_values(folders["n0"] / "sequence.txt", values)
    figures = measure.sequence_segments(folders)
    assert figures["ovrsns"] == 0 and figures["host_valid"] == 1


def test_segment_without_a_flag_line_fails(tmp_path):
    folders, _ = write_segments(tmp_path, placed=(2, 9, 14))
    values = measure.read_values(folders["next"] / "sequence.txt")
    del values["ovr0"]
    write_values(folders["next"] / "sequence.txt", values)
    with pytest.raises(measure.MeasureError, match="ovr0"):
        measure.sequence_segments(folders)


def test_segment_ends_at_the_next_reset(tmp_path):
    # Q high after each conversion too: the open and Rext segments must stop counting where INT_RST rises again
    patterns = {"n0": [1] * 40, "next": [0] * 9 + [1] * 8 + [0] * 8 + [1] * 15, "nsns": [0] * 10 + [1] + [0] * 29}
    folders, _ = write_segments(tmp_path, counts=(16, 8, 1))
    for channel in CHANNELS:
        write_waves(folders[channel] / "sequence_waves.txt", segment_traces(patterns[channel], channel, 16))
    figures = measure.sequence_segments(folders)
    assert [figures[f"{name}_wave_counts"] for name in CHANNELS] == [16, 8, 1]
    assert figures["count_miss"] == 0


@pytest.mark.parametrize("lengths,miss", [((16, 13, 16), 3), ((16, 16, 18), 2), ((17, 16, 16), 1)])
def test_segments_period_miss_takes_the_worst_segment(tmp_path, lengths, miss):
    folders, _ = write_segments(tmp_path, lengths=lengths)
    assert measure.sequence_segments(folders)["period_miss"] == miss


@pytest.mark.parametrize("shift,miss", [((2, 0, -1), 2), ((-1, 0, 2), 2), ((0, -4, 0), 4)])
def test_segments_count_miss_takes_the_worst_segment(tmp_path, shift, miss):
    folders, ones = write_segments(tmp_path)
    for channel, count, delta in zip(CHANNELS, ones, shift):
        values = measure.read_values(folders[channel] / "sequence.txt")
        values[channel] = count + delta
        write_values(folders[channel] / "sequence.txt", values)
    assert measure.sequence_segments(folders)["count_miss"] == miss


def test_segment_with_a_second_select_fails(tmp_path):
    folders, _ = write_segments(tmp_path)
    waves = measure.read_waves(folders["next"] / "sequence_waves.txt")
    waves["sel_open_level"] = waves["sel_ext_level"]
    write_waves(folders["next"] / "sequence_waves.txt", waves)
    with pytest.raises(measure.MeasureError, match="sel_open_level rose"):
        measure.sequence_segments(folders)


def test_segment_cut_before_its_conversion_ends_fails(tmp_path):
    folders, _ = write_segments(tmp_path)
    waves = measure.read_waves(folders["next"] / "sequence_waves.txt")
    keep = waves["time"] < 20 * PERIOD
    write_waves(folders["next"] / "sequence_waves.txt", {name: values[keep] for name, values in waves.items()})
    with pytest.raises(measure.MeasureError, match="does not end"):
        measure.sequence_segments(folders)


def test_segments_without_ready_fail(tmp_path):
    folders, _ = write_segments(tmp_path)
    values = measure.read_values(folders["nsns"] / "sequence.txt")
    values["ready"] = 0
    write_values(folders["nsns"] / "sequence.txt", values)
    with pytest.raises(measure.MeasureError, match="READY"):
        measure.sequence_segments(folders)


def test_segments_with_another_rext_fail(tmp_path):
    folders, _ = write_segments(tmp_path, rext=(49.9e3, 47e3, 49.9e3))
    with pytest.raises(measure.MeasureError, match="different"):
        measure.sequence_segments(folders)


def test_segment_missing_fails(tmp_path):
    folders, _ = write_segments(tmp_path)
    (folders["next"] / "sequence_waves.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.sequence_segments(folders)
    del folders["next"]
    with pytest.raises(measure.MeasureError, match="no segment"):
        measure.sequence_segments(folders)


def test_channel_bench_figures(tmp_path):
    bits = ([1] * 5 + [0] * 2) * 36 + [1] * 4
    start = 14.1e-6
    # one cycle of reset before the count, with SUM pulled 3 mV under VCM
    time, q = latch_wave([0] + bits, start - PERIOD, points=20)
    vcm = np.full_like(time, 0.9)
    summing = vcm.copy()
    summing[time <= start] -= 0.003
    summing[(time > start + 10.5 * PERIOD) & (time < start + 11.5 * PERIOD)] += 0.004
    dump = vcm - 0.002
    write_waves(tmp_path / "channel.txt", {
        "time": time, "q": q, "sum_node": summing, "vcm": vcm, "dump": dump, "vdda_level": np.full_like(time, 1.8),
        "t_count": np.full_like(time, start), "cycles": np.full_like(time, 256), "rref_ohm": np.full_like(time, 14290),
        "rsens_ohm": np.full_like(time, 20e3), "select_sensor": np.ones_like(time)})
    figures = measure.channel(tmp_path)
    assert figures["n_counts"] == sum(bits)
    assert figures["sum_dev_mv"] == pytest.approx(4, abs=1e-6)
    assert figures["dump_dev_mv"] == pytest.approx(2, abs=1e-6)
    assert figures["sum_reset_mv"] == pytest.approx(-3, abs=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(measure.gain_error_pct(sum(bits), 256, 14290, 20e3))


def test_channel_bench_needs_the_reset_before_the_count(tmp_path):
    bits = [1, 0] * 128
    start = 14.1e-6
    time, q = latch_wave(bits, start, points=20)
    vcm = np.full_like(time, 0.9)
    write_waves(tmp_path / "channel.txt", {
        "time": time, "q": q, "sum_node": vcm, "vcm": vcm, "dump": vcm, "vdda_level": np.full_like(time, 1.8),
        "t_count": np.full_like(time, start), "cycles": np.full_like(time, 256), "rref_ohm": np.full_like(time, 14290),
        "rsens_ohm": np.full_like(time, 20e3), "select_sensor": np.ones_like(time)})
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.channel(tmp_path)


def test_command_line_reports_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(Path(measure.__file__)), "channel"], cwd=tmp_path, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert "missing" in done.stderr
    assert " = " not in done.stdout


def settling(time, start, final, tau):
    return np.where(time < start, 0, final * (1 - np.exp(-np.maximum(time - start, 0) / tau)))


@pytest.mark.parametrize("slow", ["ibias", "vcm"])
def test_startup_takes_the_slowest_signal(tmp_path, slow):
    time = np.linspace(0, 60e-6, 60001)
    ramp = 20e-6
    taus = {"ibias": 0.2e-6, "vrref": 0.3e-6, "vcm": 0.4e-6, "sns": 0.5e-6}
    taus[slow] = 1e-6
    finals = {"ibias": 1e-6, "vrref": 0.2, "vcm": 0.9, "sns": 0.2}
    columns = {"time": time, "idd": np.full_like(time, 70e-6), "t_ramp": np.full_like(time, ramp)}
    columns.update({name: settling(time, ramp, finals[name], taus[name]) for name in taus})
    write_waves(tmp_path / "startup.txt", columns)
    assert measure.startup(tmp_path)["t_start_us"] == pytest.approx(math.log(100), rel=2e-3)


def test_startup_without_the_pad_fails(tmp_path):
    time = np.linspace(0, 60e-6, 6001)
    columns = {"time": time, "idd": np.full_like(time, 70e-6), "t_ramp": np.full_like(time, 20e-6),
               "ibias": settling(time, 20e-6, 1e-6, 1e-7), "vrref": settling(time, 20e-6, 0.2, 1e-7),
               "vcm": settling(time, 20e-6, 0.9, 1e-7), "sns": np.zeros_like(time)}
    write_waves(tmp_path / "startup.txt", columns)
    with pytest.raises(measure.MeasureError):
        measure.startup(tmp_path)


def wakeup_columns(time, enable, pad):
    gate = np.clip((time - enable - 0.5e-6) / 0.1e-6, 0, 1) * 0.8
    return {"time": time, "sns": pad, "gate": gate, "t_enable": np.full_like(time, enable),
            "rsens_value": np.full_like(time, 100e3)}


def test_wakeup_known_answer(tmp_path):
    time = np.linspace(0, 24e-6, 24001)
    enable = 2e-6
    pad = settling(time, enable + 0.6e-6, 0.2, 1e-6)
    write_waves(tmp_path / "wakeup.txt", wakeup_columns(time, enable, pad))
    figures = measure.wakeup(tmp_path)
    assert figures["t_wake_us"] == pytest.approx(0.6 + math.log(200), rel=2e-3)
    assert figures["t_bias_us"] == pytest.approx(0.51, rel=1e-2)
    assert figures["t_slew_us"] == pytest.approx(0.08, rel=1e-2)
    assert figures["slew_vus"] == pytest.approx(8.0, rel=1e-2)
    assert figures["i_sensor_ua"] == pytest.approx(2.0, rel=1e-3)


def test_wakeup_with_a_dead_pad_fails(tmp_path):
    time = np.linspace(0, 24e-6, 2401)
    write_waves(tmp_path / "wakeup.txt", wakeup_columns(time, 2e-6, np.zeros_like(time)))
    with pytest.raises(measure.MeasureError):
        measure.wakeup(tmp_path)


@pytest.mark.parametrize("taus", [(1e-6, 0.5e-6), (0.5e-6, 1e-6)])
def test_channel_change_takes_the_slower_change(tmp_path, taus):
    time = np.linspace(0, 50e-6, 50001)
    t_ext, t_sns = 10e-6, 30e-6
    rext = np.where(time < t_sns, settling(time, t_ext, 0.2, taus[0]), 0.0)
    sensor = settling(time, t_sns, 0.2, taus[1])
    write_waves(tmp_path / "change.txt", {"time": time, "rext_pad": rext, "sns_pad": sensor,
                                          "t_ext": np.full_like(time, t_ext), "t_sns": np.full_like(time, t_sns)})
    figures = measure.change(tmp_path)
    assert figures["t_open_to_ext_us"] == pytest.approx(1e6 * taus[0] * math.log(2000), rel=2e-3)
    assert figures["t_ext_to_sns_us"] == pytest.approx(1e6 * taus[1] * math.log(2000), rel=2e-3)
    assert figures["t_change_us"] == pytest.approx(math.log(2000), rel=2e-3)


# supply current of the shorted-pad benches

def pulse_current(time, base, pulses):
    current = np.full_like(time, base)
    for start, width, height in pulses:
        current[(time >= start) & (time < start + width)] = height
    return current


def test_window_average_of_a_pulse():
    time = np.linspace(0, 20e-6, 20001)
    current = pulse_current(time, 50e-6, [(8e-6, 0.5e-6, 150e-6)])
    assert measure.window_average_max(time, current, 1e-6) == pytest.approx(100e-6, rel=2e-3)


def test_window_average_on_uneven_steps():
    coarse = np.linspace(0, 8e-6, 9)
    fine = np.linspace(8e-6, 12e-6, 4001)[1:]
    time = np.concatenate((coarse, fine, np.linspace(12e-6, 20e-6, 9)[1:]))
    current = pulse_current(time, 50e-6, [(9e-6, 0.25e-6, 450e-6)])
    assert measure.window_average_max(time, current, 1e-6) == pytest.approx(150e-6, rel=2e-3)


@pytest.mark.parametrize("order", [(120e-6, 300e-6), (300e-6, 120e-6)])
def test_window_average_takes_the_larger_burst_in_either_order(order):
    time = np.linspace(0, 20e-6, 20001)
    current = pulse_current(time, 40e-6, [(4e-6, 1e-6, order[0]), (14e-6, 1e-6, order[1])])
    assert measure.window_average_max(time, current, 1e-6) == pytest.approx(300e-6, rel=2e-3)


def test_window_average_needs_a_run_longer_than_the_window():
    time = np.linspace(0, 0.5e-6, 101)
    with pytest.raises(measure.MeasureError, match="window"):
        measure.window_average_max(time, np.ones_like(time), 1e-6)


def test_window_average_needs_rising_time():
    time = np.array([0, 1e-6, 1e-6, 2e-6, 3e-6])
    with pytest.raises(measure.MeasureError, match="time"):
        measure.window_average_max(time, np.ones_like(time), 1e-6)


def write_pad_run(folder, current_time, current, bits=None):
    bits = bits or [1] * 64
    start = 13e-6
    time, q = latch_wave([0] + bits, start - PERIOD, points=20)
    vcm = np.full_like(time, 0.9)
    write_waves(folder / "channel.txt", {
        "time": time, "q": q, "sum_node": vcm - 0.7 * (time <= start), "vcm": vcm, "dump": vcm,
        "vdda_level": np.full_like(time, 1.98), "t_count": np.full_like(time, start), "cycles": np.full_like(time, 64),
        "rref_ohm": np.full_like(time, 14290), "rsens_ohm": np.ones_like(time), "select_sensor": np.ones_like(time)})
    write_waves(folder / "supply.txt", {"time": current_time, "idd": current})


def test_pad_short_figures(tmp_path):
    time = np.linspace(0, 26e-6, 26001)
    current = pulse_current(time, 70e-6, [(0, 13e-6, 92e-6), (13e-6, 50e-9, 400e-6)])
    write_pad_run(tmp_path, time, current)
    figures = measure.pad_short(tmp_path)
    assert figures["idd_1us_max_ua"] == pytest.approx(92 * 0.95 + 400 * 0.05, rel=5e-3)
    assert figures["idd_peak_ua"] == pytest.approx(400)
    assert figures["n_counts"] == 64
    assert figures["sum_reset_mv"] == pytest.approx(-700, abs=1e-6)


def test_pad_short_needs_the_supply_file(tmp_path):
    time = np.linspace(0, 26e-6, 2601)
    write_pad_run(tmp_path, time, np.full_like(time, 70e-6))
    (tmp_path / "supply.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.pad_short(tmp_path)


def test_pad_short_rejects_a_garbled_supply_file(tmp_path):
    time = np.linspace(0, 26e-6, 2601)
    write_pad_run(tmp_path, time, np.full_like(time, 70e-6))
    (tmp_path / "supply.txt").write_text("time idd\n0 1e-5\n1e-6 x\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.pad_short(tmp_path)


def test_pad_short_needs_a_saturated_count(tmp_path):
    # a 20 kOhm sensor's density at tt: the pad was not shorted, so the low current proves nothing
    time = np.linspace(0, 26e-6, 2601)
    write_pad_run(tmp_path, time, np.full_like(time, 70e-6), bits=[1, 1, 1, 0] * 16)
    with pytest.raises(measure.MeasureError, match="not shorted"):
        measure.pad_short(tmp_path)
