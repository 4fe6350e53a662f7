import math
import os
from typing import NamedTuple

import numpy as np

from tubcell.waveform import MeasurementError, NotReached

FULL_SCALE = 300e-9  # A, of the WE-lead current, range 1
RF_NOMINAL = 1e6  # ohm, for the raw reading, range 1
SETTLING_BAND = 3e-9  # A, of the settling row, range 1
SETPOINT_TOLERANCE = 1e-6  # V
SOURCE_TOLERANCE = 1e-12  # A
SETTLING_LIMIT = 2e-3  # s, of the settling row


# RANGES
def range_scale(level):
    """Full scale of the range that the RANGE level selects against that of range 1.

    Level 0 (RANGE low) is range 1 and level 1 (RANGE high) range 2, which reads ten times the
    current through a tenth of the feedback resistance, so its full scale, raw reading and
    settling band scale by ten.
    """
    if level not in (0, 1):
        raise MeasurementError(f"RANGE level {level!r} is neither 0 (range 1) nor 1 (range 2)")
    return 10 if level else 1


FULL_SCALES = {level: FULL_SCALE * range_scale(level) for level in (0, 1)}  # A, by the level of RANGE


def signoff_range():
    """RANGE level that signoff set for the row, or None for a row that names no range."""
    text = os.environ.get("SIGNOFF_RANGE")
    if text is None:
        return None
    try:
        level = float(text)
    except ValueError:
        level = math.nan
    if level not in (0, 1):
        raise MeasurementError(f"SIGNOFF_RANGE is {text!r}, neither 0 (range 1) nor 1 (range 2)")
    return int(level)


# HELPERS
def finite_columns(minimum, **columns):
    arrays = {name: np.asarray(values, dtype=float) for name, values in columns.items()}
    for name, values in arrays.items():
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name} is not a finite one-dimensional record")
    lengths = {len(values) for values in arrays.values()}
    if len(lengths) != 1:
        sizes = ", ".join(f"{name} {len(values)}" for name, values in arrays.items())
        raise MeasurementError(f"columns differ in length: {sizes}")
    if lengths.pop() < minimum:
        raise MeasurementError(f"too few points, at least {minimum} are needed")
    return arrays.values()


def check_time(time):
    if not np.all(np.diff(time) > 0):
        raise MeasurementError("time does not increase from sample to sample")


def check_reaches_stop(time, stop):
    """Fail a record that ends before the stop time that its deck scheduled.

    A transient that fails inside a .control block leaves its vectors cut where it stopped, and
    the commands after it still write them, so every transient record carries its stop time.
    """
    if not np.all(stop == stop[0]):
        raise MeasurementError("the scheduled stop time changes within the record")
    if time[-1] < stop[0] * (1 - 1e-9):
        raise MeasurementError(f"the record ends at {time[-1] * 1e3:.4g} ms, before its scheduled stop "
                               f"at {stop[0] * 1e3:.4g} ms")


def time_mean(time, values):
    """Time-weighted mean, because the simulator's steps are uneven."""
    span = time[-1] - time[0]
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)) / span)


def crossing_time(time, values, index, level):
    """Time at which values pass level between samples index - 1 and index."""
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def settled_value(time, values, window, band, what):
    """Time-weighted mean of values over the samples `window`, failing where they stray more than
    band from it."""
    final = time_mean(time[window], values[window])
    drift = float(np.max(np.abs(values[window] - final)))
    if drift > band:
        raise NotReached(f"not settled: icell strays {drift * 1e9:.2f} nA from its final value {final * 1e9:.2f} nA "
                         f"in {what}")
    return final


def last_exit(time, values, final, band, span, what):
    """Time at which values last come back within final +- band among the samples `span`."""
    outside = span.start + np.flatnonzero(np.abs(values[span] - final) > band)
    if outside.size == 0:
        raise NotReached(f"icell never leaves +-{band * 1e9:g} nA of its final value {what}, "
                         "so there is no response to time")
    index = int(outside[-1])
    return crossing_time(time, values, index + 1, final + math.copysign(band, values[index] - final))


# LINEARITY
def nonlinearity_pct(isource, iwe, out, full_scale=FULL_SCALE):
    """Largest deviation of out from its least-squares line against iwe, in % of full scale."""
    isource, iwe, out = finite_columns(5, isource=isource, iwe=iwe, out=out)
    if isource.min() > -0.99 * full_scale or isource.max() < 0.99 * full_scale:
        raise MeasurementError(f"the source spans {isource.min() * 1e9:.1f} to {isource.max() * 1e9:.1f} nA, "
                               f"not the full scale of +-{full_scale * 1e9:.0f} nA")

    # Fit on a normalised current so the two columns of the design matrix are of one size.
    centre, scale = iwe.mean(), iwe.std()
    if scale == 0:
        raise MeasurementError("iwe does not move")
    normalised = (iwe - centre) / scale
    slope, intercept = np.polyfit(normalised, out, 1)
    if slope == 0:
        raise MeasurementError("out does not follow iwe")
    deviation = np.max(np.abs(out - (slope * normalised + intercept)))
    return float(100 * deviation / (abs(slope) / scale) / full_scale)


# SETTLING
def step_edge(time, setpoint):
    """Last sample before the step at which the set point still has its first value, and the time
    at which the set point is halfway through its change."""
    change = setpoint[-1] - setpoint[0]
    if abs(change) <= SETPOINT_TOLERANCE:
        raise MeasurementError("the set point does not step")
    progress = (setpoint - setpoint[0]) / change
    after = int(np.argmax(progress > 0.5))
    before = after - 1
    share = (0.5 - progress[before]) / (progress[after] - progress[before])
    step = time[before] + share * (time[after] - time[before])
    resting = np.abs(setpoint[:after] - setpoint[0]) <= SETPOINT_TOLERANCE
    return int(np.flatnonzero(resting)[-1]), step


def settle_ms(time, setpoint, icell, stop, band=SETTLING_BAND, window=200e-6, longest=SETTLING_LIMIT):
    """Time from the set-point step until icell last leaves final +- band, in ms.

    The record must run on past the step for `longest`, the longest settling time that can be
    read, and then the final window, so that any settling time up to `longest` ends before the
    final value is taken.
    """
    time, setpoint, icell, stop = finite_columns(10, time=time, setpoint=setpoint, icell=icell, stop=stop)
    check_time(time)
    check_reaches_stop(time, stop)
    _, step = step_edge(time, setpoint)

    last = slice(int(np.searchsorted(time, time[-1] - window)), len(time))
    if time[-1] - step < longest + window:
        raise MeasurementError(f"the record ends {(time[-1] - step) * 1e3:.3f} ms after the step, short of the "
                               f"{longest * 1e3:g} ms settling limit and the {window * 1e6:.0f} us final window")
    if last.stop - last.start < 10:
        raise MeasurementError(f"fewer than 10 samples in the last {window * 1e6:.0f} us")
    final = settled_value(time, icell, last, band, f"the last {window * 1e6:.0f} us")
    after = slice(int(np.searchsorted(time, step, side="right")), len(time))
    return (last_exit(time, icell, final, band, after, "after the step") - step) * 1e3


def prestep_na(time, setpoint, icell, stop, window=500e-6):
    """Largest |icell - its value where the set point starts to move| over `window` before that, in nA.

    A start-up transient that decays moves the cell current less over as long a time after the
    step, where the settling time is read, than over the window before it.
    """
    time, setpoint, icell, stop = finite_columns(10, time=time, setpoint=setpoint, icell=icell, stop=stop)
    check_time(time)
    check_reaches_stop(time, stop)
    start, _ = step_edge(time, setpoint)

    if time[start] - window < time[0]:
        raise MeasurementError(f"the set point starts to move {time[start] * 1e6:.0f} us into the record, "
                               f"inside the {window * 1e6:.0f} us window before the step")
    opening = time[start] - window
    before = (time > opening) & (time <= time[start])
    if np.count_nonzero(before) < 10:
        raise MeasurementError(f"fewer than 10 samples in the {window * 1e6:.0f} us before the step")
    values = np.append(icell[before], np.interp(opening, time, icell))
    return float(np.max(np.abs(values - icell[start])) * 1e9)


# PLATEAUS AND READOUT
def find_plateaus(time, setpoint, isource, minimum_duration=1e-6):
    """Maximal runs of samples over which setpoint and isource stay constant, as (start, stop) slices.

    Every sample of a run lies within the tolerance of the run's first sample, so a slow ramp
    cannot pass for a plateau. Runs shorter than minimum_duration are taken as part of an edge,
    since two samples placed very close together on a ramp can agree within the tolerance.
    """
    plateaus = []
    start = 0
    for index in range(1, len(time) + 1):
        if index < len(time) and abs(setpoint[index] - setpoint[start]) <= SETPOINT_TOLERANCE \
                and abs(isource[index] - isource[start]) <= SOURCE_TOLERANCE:
            continue
        if index - start >= 2 and time[index - 1] - time[start] >= minimum_duration:
            plateaus.append((start, index))
        start = index
    return plateaus


def plateau_means(time, columns, plateaus, fraction=0.25, minimum_samples=10):
    """Time-weighted mean of every column over the last `fraction` of each plateau."""
    means = []
    for number, (start, stop) in enumerate(plateaus, start=1):
        begin, end = time[start], time[stop - 1]
        window = np.flatnonzero(time[start:stop] >= end - fraction * (end - begin)) + start
        if window.size < minimum_samples:
            raise MeasurementError(
                f"plateau {number} ({begin * 1e3:.3f} to {end * 1e3:.3f} ms) has {window.size} samples in its last "
                f"{fraction:.0%}, fewer than {minimum_samples}")
        means.append({name: time_mean(time[window], values[window]) for name, values in columns.items()})
    return means


def function_errors(time, setpoint, isource, re, we, iwe, out, vwe, stop, full_scale=FULL_SCALE,
                    feedback=RF_NOMINAL):
    """Readout error in % of full scale after a two-plateau calibration, and potential error in mV.

    Every plateau that the deck schedules ends by its stop time, so a record that reaches the stop
    holds them all, the last one whole.
    """
    arrays = finite_columns(10, time=time, setpoint=setpoint, isource=isource, re=re, we=we, iwe=iwe, out=out, vwe=vwe,
                            stop=stop)
    time, setpoint, isource, re, we, iwe, out, vwe, stop = arrays
    check_time(time)
    check_reaches_stop(time, stop)

    plateaus = find_plateaus(time, setpoint, isource)
    if len(plateaus) < 3:
        raise MeasurementError(f"{len(plateaus)} plateaus found, where two calibration plateaus and at least "
                               "one judged plateau are needed")
    columns = {"setpoint": setpoint, "re": re, "we": we, "iwe": iwe, "iread": (vwe - out) / feedback}
    means = plateau_means(time, columns, plateaus)

    # CALIBRATION
    calibration, judged = means[:2], means[2:]
    for number, plateau in enumerate(calibration, start=1):
        if abs(plateau["setpoint"]) > SETPOINT_TOLERANCE:
            raise MeasurementError(f"calibration plateau {number} is at {plateau['setpoint'] * 1e3:.3f} mV, not 0 mV")
    spread = calibration[1]["iread"] - calibration[0]["iread"]
    if abs(spread) < 1e-9:
        raise MeasurementError(f"the calibration plateaus read within {abs(spread) * 1e9:.3f} nA of each other")
    gain = (calibration[1]["iwe"] - calibration[0]["iwe"]) / spread
    offset = calibration[0]["iwe"] - gain * calibration[0]["iread"]

    # ERRORS
    readout = max(abs(gain * plateau["iread"] + offset - plateau["iwe"]) for plateau in judged)
    potential = max(abs(plateau["re"] - plateau["we"] - plateau["setpoint"]) for plateau in means)
    return float(100 * readout / full_scale), float(potential * 1e3)


def powerup_excursion_mv(time, setpoint, isource, re, we, stop):
    """Largest |V(RE) - V(WE) - set point| from the start of the record to the end of the first
    plateau, in mV: the supply ramp and the loop's recovery from it."""
    time, setpoint, isource, re, we, stop = finite_columns(10, time=time, setpoint=setpoint, isource=isource, re=re,
                                                           we=we, stop=stop)
    check_time(time)
    check_reaches_stop(time, stop)
    plateaus = find_plateaus(time, setpoint, isource)
    if not plateaus:
        raise MeasurementError("no plateau follows the supply ramp")
    end = plateaus[0][1]
    return float(np.max(np.abs(re[:end] - we[:end] - setpoint[:end])) * 1e3)


# NOISE
def integrated_noise(frequency, density, low=0.1, high=100.0):
    """RMS of a noise density over low to high, taking each interval as a power law."""
    frequency, density = finite_columns(2, frequency=frequency, density=density)
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise MeasurementError("frequency is not positive and increasing")
    if np.any(density <= 0):
        raise MeasurementError("the noise density is not positive everywhere")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"the record spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")

    power = density**2
    total = 0.0
    for index in range(len(frequency) - 1):
        f1, f2 = frequency[index], frequency[index + 1]
        lower, upper = max(f1, low), min(f2, high)
        if upper <= lower:
            continue
        exponent = math.log(power[index + 1] / power[index]) / math.log(f2 / f1)
        level = power[index] * (lower / f1) ** exponent
        ratio = upper / lower
        if abs(exponent + 1) < 1e-9:
            total += level * lower * math.log(ratio)
        else:
            total += level * lower * (ratio ** (exponent + 1) - 1) / (exponent + 1)
    return math.sqrt(total)


# RANGE CHANGE
RANGE_BAND = 0.01  # of the new range's full scale
RANGE_SETTLING_LIMIT = 1e-3  # s, of the range-change row
RANGE_FINAL_WINDOW = 200e-6  # s
RANGE_EDGE = 0.5  # of the command's swing, where a switch is timed
RANGE_RESTING = 0.1  # of the command's swing, from a level
RANGE_SWING_TOLERANCE = 0.05  # of the command's swing, outside 0 to 1
RANGE_LEAST_CURRENT = 10e-9  # A, the least settled I_WE that a transimpedance is read from
RANGE_MINIMUM_SAMPLES = 10


class RangeSwitch(NamedTuple):
    """One switch of RANGE. Its span runs from first, the last sample at the old level, up to stop
    (not included): the start of the next switch, a change of the source, or the record's end."""
    time: float  # s, at half swing
    level: int  # the new level of RANGE
    first: int
    stop: int


def range_switches(time, command, isource):
    """Every switch of a 0 to 1 RANGE command, each with the span in which it is judged."""
    if command.min() < -RANGE_SWING_TOLERANCE or command.max() > 1 + RANGE_SWING_TOLERANCE:
        raise MeasurementError(f"range spans {command.min():.3g} to {command.max():.3g}, not a command of 0 to 1")
    high = command >= RANGE_EDGE
    changes = np.flatnonzero(high[1:] != high[:-1]) + 1
    firsts = []
    for change in changes:
        resting = command[:change] >= 1 - RANGE_RESTING if high[change - 1] else command[:change] <= RANGE_RESTING
        found = np.flatnonzero(resting)
        firsts.append(int(found[-1]) if found.size else 0)

    switches = []
    for number, change in enumerate(changes):
        first = firsts[number]
        stop = firsts[number + 1] if number + 1 < len(changes) else len(time)
        moved = np.flatnonzero(np.abs(isource[first:stop] - isource[first]) > SOURCE_TOLERANCE)
        if moved.size:
            if first + int(moved[0]) <= change:
                raise MeasurementError(f"the source moves during the switch of range at "
                                       f"{time[change] * 1e3:.4g} ms")
            stop = first + int(moved[0])
        switches.append(RangeSwitch(crossing_time(time, command, int(change), RANGE_EDGE), int(high[change]),
                                    first, stop))
    return switches


def range_settle_ms(time, out, iwe, vwe, switch, window=RANGE_FINAL_WINDOW, limit=RANGE_SETTLING_LIMIT):
    """Time from a switch of RANGE until OUT last leaves its final value +- 1 % of the new full
    scale, in ms. The band in volts takes the new range's transimpedance from the settled end of
    the span, (VWE - OUT) / I_WE."""
    what = f"the span after the switch of range at {switch.time * 1e3:.4g} ms"
    end = time[switch.stop - 1]
    if end - switch.time < limit + window:
        raise MeasurementError(f"{what} lasts {(end - switch.time) * 1e3:.3f} ms, shorter than {limit * 1e3:g} ms "
                               f"and the {window * 1e6:.0f} us final window")
    final = slice(int(np.searchsorted(time, end - window)), switch.stop)
    if final.stop - final.start < RANGE_MINIMUM_SAMPLES:
        raise MeasurementError(f"fewer than {RANGE_MINIMUM_SAMPLES} samples in the last "
                               f"{window * 1e6:.0f} us of {what}")

    current = time_mean(time[final], iwe[final])
    if abs(current) < RANGE_LEAST_CURRENT:
        raise MeasurementError(f"I_WE settles at {current * 1e9:.2f} nA in {what}, too little to read the "
                               "transimpedance from")
    settled = time_mean(time[final], out[final])
    transimpedance = (time_mean(time[final], vwe[final]) - settled) / current
    if transimpedance <= 0:
        raise NotReached(f"OUT does not fall with I_WE at the end of {what}: the transimpedance comes out as "
                         f"{transimpedance:g} ohm")
    band = RANGE_BAND * FULL_SCALES[switch.level] * transimpedance
    drift = float(np.max(np.abs(out[final] - settled)))
    if drift > band:
        raise NotReached(f"not settled: OUT strays {drift * 1e3:.3f} mV from its final value in the last "
                         f"{window * 1e6:.0f} us of {what}, beyond the band of {band * 1e3:.3f} mV")

    after = int(np.searchsorted(time, switch.time, side="right"))
    outside = after + np.flatnonzero(np.abs(out[after:switch.stop] - settled) > band)
    if outside.size == 0:
        raise NotReached(f"OUT never leaves +-{band * 1e3:.3f} mV of its final value in {what}, "
                         "so the range did not change")
    index = int(outside[-1])
    exit_time = crossing_time(time, out, index + 1, settled + math.copysign(band, out[index] - settled))
    return (exit_time - switch.time) * 1e3


def range_figures(time, stop_time, command, setpoint, isource, re, we, iwe, out, vwe, missing=None):
    """Worst potential excursion in mV and worst settling time in ms over every switch of RANGE,
    and the worst of each direction.

    The excursion is the largest |V(RE) - V(WE) - set point| over a switch's span. The record must
    switch both ways at both signs of the source. Given a list as missing, a settling time that
    the circuit never reached its state for is left out and its reason added there, so that the
    excursion is still given.
    """
    arrays = finite_columns(RANGE_MINIMUM_SAMPLES, time=time, stop_time=stop_time, command=command,
                            setpoint=setpoint, isource=isource, re=re, we=we, iwe=iwe, out=out, vwe=vwe)
    time, stop_time, command, setpoint, isource, re, we, iwe, out, vwe = arrays
    check_time(time)
    check_reaches_stop(time, stop_time)

    switches = range_switches(time, command, isource)
    cases = {(switch.level, isource[switch.first] > 0) for switch in switches if abs(isource[switch.first]) > 0}
    for level in (1, 0):
        for positive in (True, False):
            if (level, positive) not in cases:
                raise MeasurementError(f"no switch of range {'up' if level else 'down'} with the source "
                                       f"{'positive' if positive else 'negative'}")

    excursions = {0: [], 1: []}
    settles = {0: [], 1: []}
    for switch in switches:
        span = slice(switch.first, switch.stop)
        excursions[switch.level].append(float(np.max(np.abs(re[span] - we[span] - setpoint[span]))) * 1e3)
        try:
            settles[switch.level].append(range_settle_ms(time, out, iwe, vwe, switch))
        except NotReached as error:
            if missing is None:
                raise
            missing.append(str(error))
            settles[switch.level].append(None)

    names = {1: "range2", 0: "range1"}
    figures = {"excursion_mv": max(max(values) for values in excursions.values())}
    for level, name in names.items():
        figures[f"excursion_to_{name}_mv"] = max(excursions[level])
    if all(None not in values for values in settles.values()):
        figures["settle_ms"] = max(max(values) for values in settles.values())
    for level, name in names.items():
        if None not in settles[level]:
            figures[f"settle_to_{name}_ms"] = max(settles[level])
    return figures
