#!/usr/bin/env python3
"""Figures of the ARMOS benches, computed from the waveforms that each deck writes with wrdata."""

import math
import os
import sys
from pathlib import Path

import numpy as np

CLOCK_PERIOD = 200e-9
PAD_LEVEL = 0.2
SHORTED_PAD_DENSITY = 0.9


class MeasureError(Exception):
    pass


def read_waves(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: {name: column}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path} has no header of vector names")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2:
        raise MeasureError(f"{path}: {data.shape} values do not fit the {len(names)} names of its header")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def sample(time, values, at):
    at = np.atleast_1d(at)
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasureError(f"sample times {at.min():g} to {at.max():g} s lie outside the run ({time[0]:g} to {time[-1]:g} s)")
    return np.interp(at, time, values)


def count_ones(time, q, first_sample, cycles, threshold, period=CLOCK_PERIOD):
    """Ones among the latch outputs sampled once a cycle, as the logic counts them on the falling edge."""
    levels = sample(time, q, first_sample + period * np.arange(cycles))
    return int(np.sum(levels > threshold))


def gain_error_pct(count, cycles, rref, rsens):
    """Uncalibrated count against the ideal cycles*Rref/R."""
    if rref <= 0 or rsens <= 0:
        raise MeasureError(f"resistances must be positive (Rref {rref:g}, R {rsens:g})")
    return 100 * (count / (cycles * rref / rsens) - 1)


# host rules
# NEXT - N0 = K*(VREF/Rext)/Iref for a healthy part. Its window takes Iref from 11.76 to 16.89 uA, the extremes of
# the crossing runs (high resistors at 85 C, low ones at -20 C), and widens that by 3 sigma of mismatch (4.7 % of
# the count, the design review, finding 26) and two counts.
HOST_VREF = 0.2
HOST_REXT = 49.9e3
IREF_LOWEST = 11.76e-6
IREF_HIGHEST = 16.89e-6
CALIBRATION_MISMATCH = 0.047
CALIBRATION_MARGIN_COUNTS = 2
# An open pad reads 0 +- 1 counts above N0, and 100 kOhm at least 261 of 2048.
OPEN_COUNTS = 3
COUNT_LIMIT = 4095

VALID = "valid"
INVALID_CALIBRATION = "invalid calibration"
BELOW_RANGE = "below range"
OPEN_OR_ABOVE_RANGE = "open or above range"


class HostRejection(MeasureError):
    """A sequence that the host must not turn into a resistance."""

    def __init__(self, verdict, detail):
        super().__init__(f"{verdict}: {detail}")
        self.verdict = verdict


def checked_cycles(cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasureError(f"the cycle count must be a positive integer, not {cycles!r}")
    return int(cycles)


def calibration_window(cycles):
    """Lowest and highest NEXT - N0 of a healthy part at K cycles, rounded outward."""
    cycles = checked_cycles(cycles)
    low = cycles * HOST_VREF / HOST_REXT / IREF_HIGHEST * (1 - CALIBRATION_MISMATCH) - CALIBRATION_MARGIN_COUNTS
    high = cycles * HOST_VREF / HOST_REXT / IREF_LOWEST * (1 + CALIBRATION_MISMATCH) + CALIBRATION_MARGIN_COUNTS
    # At a few cycles the low end would reach zero and pass a zero or negative R.
    return max(math.floor(low), 1), math.ceil(high)


def host_verdict(n0, next_count, nsns, flags, cycles):
    """The host's verdict on one sequence from its counts and its flags (OVR0, OVREXT, OVRSNS), tested in the
    order invalid calibration, below range, open or above range."""
    counts = (n0, next_count, nsns)
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or not 0 <= count <= COUNT_LIMIT:
            raise MeasureError(f"a count must be an integer from 0 to {COUNT_LIMIT}, not {count!r}")
    if len(flags) != 3 or any(flag not in (0, 1) for flag in flags):
        raise MeasureError(f"the flags must be three values of 0 or 1, not {flags!r}")
    low, high = calibration_window(cycles)
    if flags[0] or flags[1] or not low <= next_count - n0 <= high:
        return INVALID_CALIBRATION
    if flags[2]:
        return BELOW_RANGE
    if nsns - n0 <= OPEN_COUNTS:
        return OPEN_OR_ABOVE_RANGE
    return VALID


def host_resistance(n0, next_count, nsns, flags, cycles, rext):
    """R = Rext*(NEXT-N0)/(NSNS-N0), as the host computes it from a sequence it accepts."""
    if not 0 < rext < math.inf:
        raise MeasureError(f"Rext must be a positive resistance, not {rext!r}")
    verdict = host_verdict(n0, next_count, nsns, flags, cycles)
    if verdict != VALID:
        low, high = calibration_window(cycles)
        raise HostRejection(verdict, f"N0 {n0}, NEXT {next_count}, NSNS {nsns}, flags {tuple(int(flag) for flag in flags)}"
                                     f" at {cycles} cycles (NEXT - N0 from {low} to {high})")
    return rext * (next_count - n0) / (nsns - n0)


def largest_deviation(time, values, reference, start, stop):
    """Largest |values - reference| inside [start, stop]."""
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise MeasureError(f"no points between {start:g} and {stop:g} s")
    return float(np.max(np.abs(values[window] - reference[window])))


def settling_time(time, values, final, tolerance, start):
    """Time from start until values last leave final*(1 +- tolerance); the run must end inside the band."""
    outside = np.abs(values - final) > tolerance * abs(final)
    if outside[-1]:
        raise MeasureError("the waveform ends outside its settling band")
    after = time >= start
    late = np.nonzero(outside & after)[0]
    if len(late) == 0:
        return 0.0
    index = late[-1]
    # crossing into the band, between the last point outside and the next one
    edge = np.abs(values[index:index + 2] - final) - tolerance * abs(final)
    crossing = time[index] + (time[index + 1] - time[index]) * edge[0] / (edge[0] - edge[1])
    return float(crossing - start)


def phase_margin(frequency, loop):
    """Phase margin and unity-gain frequency of a complex loop gain T(f), positive T meaning negative feedback at
    low frequency. Where |T| crosses one more than once, the worst margin counts."""
    magnitude = np.abs(loop)
    above = magnitude >= 1
    if not above[0]:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    if above[-1]:
        raise MeasureError("the loop gain never falls below one")
    phase = np.unwrap(np.angle(loop))
    phase = phase - 2 * math.pi * round(phase[0] / (2 * math.pi))
    margins = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
        unity = math.exp(math.log(frequency[index]) + fraction * (math.log(frequency[index + 1]) - math.log(frequency[index])))
        crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append((180 + math.degrees(crossing), unity))
    return min(margins)


def integral_at(time, values, at):
    """Integral of values from the first point to each of at, with values linear between points."""
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    step = time[index + 1] - time[index]
    slope = (values[index + 1] - values[index]) / step
    offset = at - time[index]
    return charge[index] + offset * values[index] + offset**2 * slope / 2


def window_average_max(time, values, window):
    """Largest mean of values over a span of the given length, taken with the span starting at every point
    and ending at every point of the run."""
    if window <= 0:
        raise MeasureError(f"the averaging window must be positive, not {window:g} s")
    if time[-1] - time[0] < window:
        raise MeasureError(f"the run lasts {time[-1] - time[0]:g} s, less than the {window:g} s window")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise at every point")
    starts = np.concatenate((time[time <= time[-1] - window], time[time >= time[0] + window] - window))
    means = (integral_at(time, values, starts + window) - integral_at(time, values, starts)) / window
    return float(np.max(means))


def read_values(path):
    """Lines of 'name value', as a deck writes them with echo: {name: value}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for line in path.read_text().split("\n"):
        if not line.strip():
            continue
        words = line.split()
        try:
            values[words[0].lower()] = float(words[1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}: unreadable line '{line}'") from None
        if len(words) != 2:
            raise MeasureError(f"{path}: unreadable line '{line}'")
    return values


def scalar(waves, name):
    if name not in waves:
        raise MeasureError(f"vector {name} was not written")
    return float(waves[name][-1])


# benches

def channel(folder):
    waves = read_waves(folder / "channel.txt")
    time = waves["time"]
    start = scalar(waves, "t_count")
    cycles = int(scalar(waves, "cycles"))
    stop = start + cycles * CLOCK_PERIOD
    vdd = float(np.max(waves["vdda_level"]))
    count = count_ones(time, waves["q"], start + CLOCK_PERIOD / 2, cycles, vdd / 2)
    cycle_ends = start + CLOCK_PERIOD * (np.arange(cycles) + 0.95)
    sum_error = sample(time, waves["sum_node"], cycle_ends) - sample(time, waves["vcm"], cycle_ends)
    rref = scalar(waves, "rref_ohm")
    # SUM against VCM just before the integrator's reset is released, where the output source limit shows as a
    # SUM pulled below VCM
    reset_error = sample(time, waves["sum_node"], start - 2e-9) - sample(time, waves["vcm"], start - 2e-9)
    figures = {
        "n_counts": count,
        "sum_reset_mv": 1e3 * float(reset_error[0]),
        "sum_dev_mv": 1e3 * float(np.max(np.abs(sum_error))),
        "vcm_dev_mv": 1e3 * float(np.ptp(waves["vcm"][(time >= start) & (time <= stop)])),
        "dump_dev_mv": 1e3 * largest_deviation(time, waves["dump"], waves["vcm"], start, stop),
    }
    if scalar(waves, "select_sensor") > 0.5:
        figures["gain_error_pct"] = gain_error_pct(count, cycles, rref, scalar(waves, "rsens_ohm"))
    return figures


def pad_short(folder):
    """Supply current of a channel run with one pad shorted: its largest 1 us average and its peak over the
    whole run, from the enable through the pad's settling and the count."""
    waves = read_waves(folder / "supply.txt")
    time, current = waves["time"], 1e6 * waves["idd"]
    figures = {"idd_1us_max_ua": window_average_max(time, current, 1e-6), "idd_peak_ua": float(np.max(current))}
    figures.update({name: value for name, value in channel(folder).items() if name in ("n_counts", "sum_reset_mv")})
    # A low current means nothing unless the pad really was shorted and selected: then the loop saturates, which
    # no sensor in range does (at most 0.89 of the cycles).
    cycles = int(scalar(read_waves(folder / "channel.txt"), "cycles"))
    if figures["n_counts"] < SHORTED_PAD_DENSITY * cycles:
        raise MeasureError(f"{figures['n_counts']} ones in {cycles} cycles, so the selected pad was not shorted")
    return figures


def crossings(time, values, level, rising):
    """Times at which values cross level upwards (rising) or downwards, interpolated."""
    above = values > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


SELECTS = (("n0", "sel_open_level"), ("next", "sel_ext_level"), ("nsns", "sel_sns_level"))
FLAGS = (("n0", "ovr0"), ("next", "ovrext"), ("nsns", "ovrsns"))


def conversion_window(waves, select, threshold, must_fall=True):
    """The clock periods of one channel's conversion and the ones of Q in them, read from the waveforms. A
    conversion runs from the release of INT_RST while its select is high to the fall of that select or the next
    rise of INT_RST, whichever comes first. The logic counts Q at every falling clock edge inside it. A run that
    ends with the select still high (one segment of a sequence) passes only with must_fall off."""
    time = waves["time"]
    starts = crossings(time, waves[select], threshold, rising=True)
    ends = crossings(time, waves[select], threshold, rising=False)
    if len(starts) != 1 or len(ends) > 1 or (must_fall and len(ends) != 1) or (len(ends) and ends[0] <= starts[0]):
        raise MeasureError(f"{select} is not one clean pulse ({len(starts)} rises, {len(ends)} falls)")
    select_end = ends[0] if len(ends) else time[-1]
    releases = crossings(time, waves["int_rst_level"], threshold, rising=False)
    release = releases[(releases > starts[0]) & (releases < select_end)]
    if not len(release):
        raise MeasureError(f"INT_RST is never released while {select} is high")
    resets = crossings(time, waves["int_rst_level"], threshold, rising=True)
    resets = resets[(resets > release[0]) & (resets < select_end)]
    end = resets[0] if len(resets) else select_end
    if not len(resets) and not len(ends):
        raise MeasureError(f"the conversion under {select} does not end inside the run")
    falling_clock = crossings(time, waves["clk_level"], threshold, rising=False)
    edges = falling_clock[(falling_clock > release[0]) & (falling_clock < end)]
    ones = int(np.sum(sample(time, waves["q_level"], edges) > threshold))
    return len(edges), ones


def conversion_windows(waves, threshold):
    """conversion_window for each channel of a whole sequence."""
    return {name: conversion_window(waves, select, threshold) for name, select in SELECTS}


def read_sequence(folder, needs_ready=True):
    """The logic's counts and the bench's values of one sequence run, and its waveforms."""
    waves = read_values(folder / "sequence.txt")
    missing = {"cycles", "ready", "n0", "next", "nsns", "rsens_value", "rext_value"} | {flag for _, flag in FLAGS}
    missing -= set(waves)
    if missing:
        raise MeasureError(f"{folder.name}/sequence.txt lacks {', '.join(sorted(missing))}")
    # The dac bridge shows an unknown output at half its swing.
    for _, flag in FLAGS:
        if min(abs(waves[flag]), abs(waves[flag] - 1)) > 0.05:
            raise MeasureError(f"{folder.name}/sequence.txt: {flag} is {waves[flag]:g}, neither 0 nor 1")
        waves[flag] = int(round(waves[flag]))
    if needs_ready and waves["ready"] < 0.5:
        raise MeasureError(f"READY never rose in {folder.name}")
    traces = read_waves(folder / "sequence_waves.txt")
    missing = {"clk_level", "q_level", "int_rst_level"} | {select for _, select in SELECTS}
    missing -= set(traces)
    if missing:
        raise MeasureError(f"{folder.name}/sequence_waves.txt lacks {', '.join(sorted(missing))}")
    return waves, traces


def sequence_figures(counts, flags, windows, cycles, rsens, rext):
    """Counts, flags and the host's verdict of one sequence, R only where the host accepts it, and the check of
    the counts against the waveforms."""
    values = (counts["n0"], counts["next"], counts["nsns"], tuple(flags[name] for name, _ in FLAGS), cycles)
    figures = {f"{name}_counts": counts[name] for name, _ in SELECTS}
    figures.update({flag: flags[name] for name, flag in FLAGS})
    valid = host_verdict(*values) == VALID
    figures["host_valid"] = int(valid)
    if valid:
        resistance = host_resistance(*values, rext)
        figures.update({"r_ohm": resistance, "r_error_pct": 100 * (resistance / rsens - 1)})
    figures.update({f"{name}_periods": windows[name][0] for name, _ in SELECTS})
    figures.update({f"{name}_wave_counts": windows[name][1] for name, _ in SELECTS})
    figures["period_miss"] = max(abs(windows[name][0] - cycles) for name, _ in SELECTS)
    figures["count_miss"] = max(abs(windows[name][1] - counts[name]) for name, _ in SELECTS)
    return figures


def sequence(folder):
    waves, traces = read_sequence(folder)
    windows = conversion_windows(traces, float(np.max(traces["clk_level"])) / 2)
    counts = {name: int(round(waves[name])) for name, _ in SELECTS}
    flags = {name: waves[flag] for name, flag in FLAGS}
    return sequence_figures(counts, flags, windows, int(round(waves["cycles"])), waves["rsens_value"],
                            waves["rext_value"])


def sequence_segments(folders):
    """One sequence run as three segments, {channel: folder}, each converting its own channel first. Each count
    and flag comes from its own segment, the other selects must stay low there, and READY must rise after the
    sensor's."""
    counts, flags, windows, settings = {}, {}, {}, []
    for name, select in SELECTS:
        if name not in folders:
            raise MeasureError(f"no segment for {name}")
        waves, traces = read_sequence(folders[name], needs_ready=name == "nsns")
        threshold = float(np.max(traces["clk_level"])) / 2
        for other_name, other in SELECTS:
            if other != select and np.max(traces[other]) > threshold:
                raise MeasureError(f"{other} rose in the segment of {name}")
        windows[name] = conversion_window(traces, select, threshold, must_fall=name == "nsns")
        counts[name] = int(round(waves[name]))
        flags[name] = waves[dict(FLAGS)[name]]
        settings.append((waves["cycles"], waves["rsens_value"], waves["rext_value"]))
    if len(set(settings)) != 1:
        raise MeasureError(f"the segments ran with different cycles or resistors: {settings}")
    cycles, rsens, rext = settings[0]
    return sequence_figures(counts, flags, windows, int(round(cycles)), rsens, rext)


def first_rise(time, values, level):
    """Time at which values first reach level, interpolated."""
    above = np.nonzero(values >= level)[0]
    if len(above) == 0:
        raise MeasureError(f"the waveform never reaches {level:g}")
    index = above[0]
    if index == 0:
        return float(time[0])
    low, high = values[index - 1], values[index]
    return float(time[index - 1] + (time[index] - time[index - 1]) * (level - low) / (high - low))


def wakeup(folder):
    waves = read_waves(folder / "wakeup.txt")
    time, pad, gate = waves["time"], waves["sns"], waves["gate"]
    enable = scalar(waves, "t_enable")
    end = time >= time[-1] - 2e-6
    pad_final, gate_final = float(np.mean(pad[end])), float(np.mean(gate[end]))
    if abs(pad_final / PAD_LEVEL - 1) > 0.1:
        raise MeasureError(f"the pad ends at {pad_final:.4g} V, not near the {PAD_LEVEL} V reference")
    g10, g20, g80, g90 = (first_rise(time, gate, share * gate_final) for share in (0.1, 0.2, 0.8, 0.9))
    wake = settling_time(time, pad, pad_final, 0.005, enable)
    return {"t_wake_us": 1e6 * wake, "t_bias_us": 1e6 * (g10 - enable), "t_slew_us": 1e6 * (g90 - g10),
            "t_settle_us": 1e6 * (enable + wake - g90), "slew_vus": 0.6 * gate_final / (g80 - g20) / 1e6,
            "i_sensor_ua": 1e6 * pad_final / scalar(waves, "rsens_value")}


def startup(folder):
    waves = read_waves(folder / "startup.txt")
    time = waves["time"]
    ramp_end = scalar(waves, "t_ramp")
    end = time >= time[-1] - 5e-6
    if abs(float(np.mean(waves["sns"][end])) / PAD_LEVEL - 1) > 0.1:
        raise MeasureError("the sensor pad does not end near the reference, so the channel did not start")
    if min(float(np.mean(waves[name][end])) for name in ("ibias", "vrref")) <= 0:
        raise MeasureError("a bias current ends at zero, so a block did not start")
    times = [settling_time(time, waves[name], float(np.mean(waves[name][end])), 0.01, ramp_end) for name in ("ibias", "vrref", "vcm", "sns")]
    return {"t_start_us": 1e6 * max(times), "idd_ua": 1e6 * float(np.mean(waves["idd"][end]))}


def change(folder):
    """Settling of each newly selected pad to 0.05%: Rext from t_ext until the sensor is selected, then the sensor."""
    waves = read_waves(folder / "change.txt")
    time = waves["time"]
    t_ext, t_sns = scalar(waves, "t_ext"), scalar(waves, "t_sns")
    figures = {}
    for name, pad, start, stop in (("t_open_to_ext_us", "rext_pad", t_ext, t_sns), ("t_ext_to_sns_us", "sns_pad", t_sns, time[-1])):
        window = (time >= start) & ((time < stop) | (stop >= time[-1]))
        tail = window & (time >= stop - 2e-6)
        final = float(np.mean(waves[pad][tail]))
        if abs(final / PAD_LEVEL - 1) > 0.1:
            raise MeasureError(f"{pad} ends at {final:.4g} V, not near the {PAD_LEVEL} V reference")
        figures[name] = 1e6 * settling_time(time[window], waves[pad][window], final, 0.0005, start)
    figures["t_change_us"] = max(figures.values())
    return figures


def loop(folder):
    waves = read_waves(folder / "loop.txt")
    gain = waves["loop_re"] + 1j * waves["loop_im"]
    margin, unity = phase_margin(waves["frequency"], gain)
    return {"pm_deg": margin, "ugf_khz": unity / 1e3, "loop_gain_db": 20 * math.log10(abs(gain[0]))}


BENCHES = {"channel": channel, "pad_short": pad_short, "sequence": sequence, "wakeup": wakeup, "startup": startup, "change": change, "loop": loop}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
