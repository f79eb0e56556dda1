"""Behavioural model of the ARMOS channel: incremental first-order conversions cycle by cycle, the host's
calibration, and the error and noise figures built on them."""

import math
import numbers
from dataclasses import dataclass, fields, replace

import numpy as np

class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Channel:
    """Block parameters of one corner. Currents are in A, voltages in V, x is OUT - VCM."""

    period: float           # clock period T
    cint: float             # integrating capacitance
    iref: float             # feedback step: current into SUM with Q high less that with Q low
    feedback_low: float     # current from the feedback switch into SUM with Q low
    pedestal: float         # Iped, sunk from SUM
    vref: float             # reference at the amplifier inputs
    pad_offset: float       # drive loop offset, V_pad - VREF, at the sensor channel
    pad_slope: float        # change of the pad offset per siemens of load conductance
    leak_sensor: float      # current from SUM into the off cascodes with the sensor channel selected
    leak_ext: float         # the same with Rext selected, at Rext's own pad offset
    ext_pad_offset: float   # V_pad - VREF at the Rext channel
    open_current: float     # current from SUM into the channel selector with the open input selected
    reset_state: float      # x while INT_RST is held: the integrator's own offset
    comparator_offset: float  # x at which Q flips
    leak_per_cycle: float   # share of x lost each cycle through the integrator's finite DC gain
    transition_charge: float  # charge into SUM at each change of Q beyond the ideal steering

    def validated(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {field.name} is not a finite number ({value!r})")
        for name in ("period", "cint", "iref", "vref"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive ({getattr(self, name)!r})")
        if not 0 <= self.leak_per_cycle < 1:
            raise ModelError(f"leak per cycle {self.leak_per_cycle!r} lies outside [0, 1)")
        return self

    def pad_current(self, resistance):
        """Sensor current V_pad/R, with V_pad = VREF plus the drive loop's offset at that load."""
        conductance = 1 / np.asarray(resistance, dtype=float)
        return (self.vref + self.pad_offset + self.pad_slope * conductance) * conductance

    def input_current(self, channel, resistance=None):
        """Net current that leaves SUM with Q low: the selected channel, the pedestal, less the switch's leak."""
        if channel == "open":
            through_selector = np.asarray(self.open_current, dtype=float)
        elif channel == "ext":
            through_selector = (self.vref + self.ext_pad_offset) / np.asarray(resistance, dtype=float) + self.leak_ext
        elif channel == "sensor":
            through_selector = self.pad_current(resistance) + self.leak_sensor
        else:
            raise ModelError(f"unknown channel {channel!r}")
        return through_selector + self.pedestal - self.feedback_low


def convert(channel, input_current, cycles):
    """Count of Q over an incremental conversion of `cycles` cycles, for one input current or an array of them.

    x[0] = reset state
    q[k] = x[k] > comparator offset
    x[k+1] = (1 - leak) x[k] + (Iin - q[k] Iref) T / Cint - Qtr |q[k] - q[k-1]| / Cint
    """
    current = np.atleast_1d(np.asarray(input_current, dtype=float))
    step = channel.period / channel.cint
    keep = 1 - channel.leak_per_cycle
    x = np.full(current.shape, float(channel.reset_state))
    previous = x > channel.comparator_offset
    count = np.zeros(current.shape, dtype=np.int64)
    for _ in range(cycles):
        q = x > channel.comparator_offset
        count += q
        transitions = q != previous
        x = keep * x + (current - q * channel.iref) * step - transitions * channel.transition_charge / channel.cint
        previous = q
    return count if np.ndim(input_current) else int(count[0])


def open_count_floor(channel, cycles):
    """Open-input count from the input's own charge, with the integrator starting one whole step below the
    comparator's threshold.

    The decision taken in reset compares the integrator's offset with the comparator's, which the model does
    not simulate, and any offset that lies above the reset state puts the first one off until the input has
    charged the difference. Starting a whole step low bounds every such offset, so only the pedestal and the
    channel's own offset currents raise the count, and zero means that the offset is clipped.
    """
    low = replace(channel, reset_state=channel.comparator_offset - channel.iref * channel.period / channel.cint)
    return convert(low, low.input_current("open"), cycles)


# host rules

VALID = "valid"
INVALID_CALIBRATION = "invalid calibration"
BELOW_RANGE = "below range"
OPEN_OR_ABOVE_RANGE = "open or above range"
# in the order the host tests them
VERDICTS = (INVALID_CALIBRATION, BELOW_RANGE, OPEN_OR_ABOVE_RANGE, VALID)

# A healthy part's NEXT - N0 is K (VREF/Rext)/Iref with Iref anywhere in its range at the crossings, widened by
# 3 sigma of mismatch on the count and a margin of two counts
HOST_VREF = 0.2
HOST_REXT = 49.9e3
IREF_RANGE = (11.76e-6, 16.89e-6)
CALIBRATION_MISMATCH = 0.047
CALIBRATION_MARGIN_COUNTS = 2
OPEN_COUNTS = 3


class HostRangeError(ModelError):
    """A sequence that the host rejects, with its verdict."""

    def __init__(self, verdict, message):
        super().__init__(f"{verdict}: {message}")
        self.verdict = verdict


def checked_cycles(cycles):
    if not isinstance(cycles, numbers.Integral) or isinstance(cycles, bool) or cycles < 1:
        raise ModelError(f"the cycle count must be a positive integer ({cycles!r})")
    return int(cycles)


def checked_count(count, cycles, name):
    if not isinstance(count, numbers.Integral) or isinstance(count, bool) or not 0 <= count <= checked_cycles(cycles):
        raise ModelError(f"{name} must be an integer from 0 to {cycles} ({count!r})")
    return int(count)


def over_range_threshold(cycles):
    """Smallest count of ones that raises the sequencer's over-range flag: 0.95 K, rounded up."""
    return -(-95 * checked_cycles(cycles) // 100)


def over_range(count, cycles):
    return checked_count(count, cycles, "count") >= over_range_threshold(cycles)


def calibration_window(cycles):
    """Lowest and highest NEXT - N0 of a healthy part, with 3 sigma of mismatch and the margin, rounded outward."""
    ideal = [checked_cycles(cycles) * HOST_VREF / HOST_REXT / iref for iref in IREF_RANGE]
    low = math.floor(min(ideal) * (1 - CALIBRATION_MISMATCH)) - CALIBRATION_MARGIN_COUNTS
    high = math.ceil(max(ideal) * (1 + CALIBRATION_MISMATCH)) + CALIBRATION_MARGIN_COUNTS
    # A window reaching down to zero would pass a zero or negative R, which happens below about ten cycles.
    return max(low, 1), high


def host_verdict(n0, next_count, nsns, cycles):
    """What the host makes of one sequence, tested in the order of VERDICTS."""
    n0, next_count, nsns = (checked_count(count, cycles, name)
                            for count, name in ((n0, "N0"), (next_count, "NEXT"), (nsns, "NSNS")))
    low, high = calibration_window(cycles)
    if over_range(n0, cycles) or over_range(next_count, cycles) or not low <= next_count - n0 <= high:
        return INVALID_CALIBRATION
    if over_range(nsns, cycles):
        return BELOW_RANGE
    if nsns - n0 <= OPEN_COUNTS:
        return OPEN_OR_ABOVE_RANGE
    return VALID


def calibrated_resistance(rext, n0, next_count, nsns, cycles):
    """R = Rext (NEXT - N0) / (NSNS - N0), as the host computes it from a sequence it accepts."""
    if not isinstance(rext, numbers.Real) or not math.isfinite(rext) or rext <= 0:
        raise ModelError(f"Rext must be a positive number ({rext!r})")
    verdict = host_verdict(n0, next_count, nsns, cycles)
    if verdict != VALID:
        low, high = calibration_window(cycles)
        raise HostRangeError(verdict, f"N0 {n0}, NEXT {next_count}, NSNS {nsns} of {cycles} cycles "
                                      f"(NEXT - N0 from {low} to {high}, flags from {over_range_threshold(cycles)})")
    return rext * (next_count - n0) / (nsns - n0)


def worst(values):
    """The value farthest from zero, with its sign."""
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


@dataclass(frozen=True)
class Calibration:
    n0: int
    next_count: int
    sensor_counts: np.ndarray
    resistance: np.ndarray
    calibrated: np.ndarray
    verdicts: tuple

    @property
    def rejected(self):
        """Number of sweep points that the host's rules reject."""
        return sum(verdict != VALID for verdict in self.verdicts)

    @property
    def error(self):
        return self.calibrated / self.resistance - 1


def ratio_resistance(rext, n0, next_count, nsns):
    """Rext (NEXT - N0) / (NSNS - N0) for counts of the model's own sweep, before the host's rules."""
    n0, next_count, nsns = (np.asarray(value, dtype=float) for value in (n0, next_count, nsns))
    if np.any(nsns == n0):
        raise ModelError("a sensor count equals the open-input count, so the ratio is undefined")
    return rext * (next_count - n0) / (nsns - n0)


def calibration_sweep(channel, rext, resistances, cycles):
    """Wake-up sequence over a sweep of sensors: N0, NEXT and each sensor's count, the ratio that gives R, and the
    host's verdict on each point. A point that the host rejects keeps its ratio, so that a broken calibration
    shows as a large error and not as a missing one."""
    n0 = convert(channel, channel.input_current("open"), cycles)
    next_count = convert(channel, channel.input_current("ext", rext), cycles)
    resistances = np.asarray(resistances, dtype=float)
    counts = convert(channel, channel.input_current("sensor", resistances), cycles)
    verdicts = tuple(host_verdict(n0, next_count, int(count), cycles) for count in counts)
    return Calibration(n0, next_count, counts, resistances, ratio_resistance(rext, n0, next_count, counts), verdicts)


def straight_line(x, y):
    slope, intercept = np.polyfit(np.asarray(x, dtype=float), np.asarray(y, dtype=float), 1)
    return float(slope), float(intercept)


def errors_before_and_after(channel, rext, rref, sweep, cycles):
    """Offset (counts) and gain (%) of the channel against the ideal count cycles Rref/R.

    Before calibration the raw counts are fitted against the ideal counts over the sweep. After calibration
    the host's R is turned back into an ideal count, cycles Rref/R_cal, and fitted the same way.
    """
    ideal = cycles * rref / sweep.resistance
    slope, intercept = straight_line(ideal, sweep.sensor_counts)
    slope_cal, intercept_cal = straight_line(ideal, cycles * rref / sweep.calibrated)
    return {"offset_before_counts": intercept, "gain_before_pct": 100 * (slope - 1),
            "offset_after_counts": intercept_cal, "gain_after_pct": 100 * (slope_cal - 1)}


def gain_error_sigma(vref, drive_offset_sigma, reference_sigma):
    """Sigma of the uncalibrated gain from mismatch, as a fraction.

    N/(K Rref/R) = (VREF + Vos,drive) / (Iref Rref,nominal), with the reference's own spread of Iref Rref/VREF
    """
    return math.sqrt((drive_offset_sigma / vref) ** 2 + reference_sigma ** 2)


def window_weight(frequency, duration):
    """|H(f)|^2 of a rectangular window of length `duration`, the integral of a current over a conversion.
    Above ten inverse durations sin^2 is replaced by its mean, since a spectrum on a log grid aliases it."""
    frequency = np.asarray(frequency, dtype=float)
    exact = (np.sin(math.pi * frequency * duration) / (math.pi * frequency)) ** 2
    mean = 0.5 / (math.pi * frequency) ** 2
    return np.where(frequency * duration < 10, exact, mean)


def count_sigma(frequency, input_psd, reference_psd, ones_density, threshold_rms, channel, cycles):
    """Standard deviation of a count from current noise at SUM and voltage noise at the comparator threshold.

    dN = (1 / (Iref T)) int_0^{K T} (di_in - (N/K) di_ref) dt, plus (vn(end) - vn(start)) Cint / (Iref T)
    for a threshold noise vn that does not accumulate. Spectra are one-sided, in A^2/Hz.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("noise frequencies must be positive and rising")
    psd = np.asarray(input_psd, dtype=float) + ones_density ** 2 * np.asarray(reference_psd, dtype=float)
    if psd.shape != frequency.shape or np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise ModelError("noise spectra must be finite, non-negative and on the frequency grid")
    duration = cycles * channel.period
    grid = np.geomspace(frequency[0], frequency[-1], 20000)
    spectrum = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(psd, 1e-300))))
    weighted = spectrum * window_weight(grid, duration)
    charge_variance = float(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(grid)))
    step_charge = channel.iref * channel.period
    current_part = math.sqrt(charge_variance) / step_charge
    threshold_part = math.sqrt(2) * threshold_rms * channel.cint / step_charge
    return math.hypot(current_part, threshold_part), current_part, threshold_part
