import math
from typing import NamedTuple

import numpy as np

from tubcell.measure import (SETPOINT_TOLERANCE, SOURCE_TOLERANCE, SETTLING_LIMIT, check_reaches_stop, check_time,
                             crossing_time, finite_columns, last_exit, settled_value, time_mean)
from tubcell.waveform import MeasurementError, NotReached

EDGE = 0.5  # of a command's swing, where an edge is timed
LOW, HIGH = 0.1, 0.9  # of a command's swing, where an edge starts
SWING_TOLERANCE = 0.05  # of a command's swing, outside 0 to 1
MINIMUM_SAMPLES = 10
BAND = 3e-9  # A, of the settled cell current
FINAL_WINDOW = 200e-6  # s
ARRIVAL = 2e-3  # V, from the set point
CDL = 1e-9  # F, of the bench cell
RCT = 1e6  # ohm, of the bench cell
PROBE_TOLERANCE = 1e-9  # A, between the held cell current and the source
RF_CURRENT = 10e-9  # A, the least settled current that Rf is read from
SLEEP_WINDOW = 300e-6  # s


class Interval(NamedTuple):
    """A stretch of one state of a command. start and end are the edges, or the ends of the record;
    the samples first to last are those in the state up to where the next edge starts."""
    start: float
    end: float
    first: int
    last: int


# HELPERS
def _check_command(name, command):
    if command.min() < -SWING_TOLERANCE or command.max() > 1 + SWING_TOLERANCE:
        raise MeasurementError(f"{name} spans {command.min():.3g} to {command.max():.3g}, not a command of 0 to 1")


def intervals(time, command, high):
    """Intervals over which a 0 to 1 command is high (or low), with the edges timed at half swing.

    The samples of an interval stop where the next edge starts, at a tenth of its swing, since a
    switch may act before its command is halfway.
    """
    state = command >= EDGE if high else command < EDGE
    changes = np.flatnonzero(state[1:] != state[:-1]) + 1
    bounds = [0, *changes, len(time)]
    found = []
    for begin, stop in zip(bounds[:-1], bounds[1:]):
        if not state[begin]:
            continue
        start = float(time[0]) if begin == 0 else crossing_time(time, command, begin, EDGE)
        end = float(time[-1]) if stop == len(time) else crossing_time(time, command, stop, EDGE)
        steady = command[begin:stop] >= HIGH if high else command[begin:stop] <= LOW
        inside = np.flatnonzero(steady)
        last = begin + int(inside[-1]) if inside.size else begin - 1
        found.append(Interval(start, end, begin, last))
    return found


def _final_window(time, interval, window, what):
    """Samples of the last `window` of an interval, as a slice."""
    if interval.end - interval.start < window:
        raise MeasurementError(f"{what} lasts {(interval.end - interval.start) * 1e6:.0f} us, shorter than "
                               f"its {window * 1e6:.0f} us final window")
    first = interval.first + int(np.searchsorted(time[interval.first:interval.last + 1], time[interval.last] - window))
    if interval.last + 1 - first < MINIMUM_SAMPLES:
        raise MeasurementError(f"fewer than {MINIMUM_SAMPLES} samples in the last {window * 1e6:.0f} us of {what}")
    return slice(first, interval.last + 1)


def _describe(run):
    return f"the run after the release at {run.start * 1e3:.3f} ms"


# HOLD
def powerup_mv(re, we, run):
    """Largest |V(RE) - V(WE)| from the start of the record to the end of the first run, in mV."""
    return float(np.max(np.abs(re[:run.last + 1] - we[:run.last + 1])) * 1e3)


def overshoot_mv(setpoint, re, we, run):
    """Largest excursion of the potential past the set point in the set point's direction, in mV,
    0 if it never passes."""
    target = setpoint[run.first]
    span = slice(run.first, run.last + 1)
    past = (re[span] - we[span] - target) * math.copysign(1, target)
    return float(max(np.max(past), 0.0) * 1e3)


def excursion_mv(setpoint, re, we, run):
    """Largest excursion of the potential beyond the held 0 mV, away from the set point, in mV,
    0 if it never moves that way."""
    target = setpoint[run.first]
    span = slice(run.first, run.last + 1)
    away = -(re[span] - we[span]) * math.copysign(1, target)
    return float(max(np.max(away), 0.0) * 1e3)


def deviation_mv(we, vwe):
    """Largest |V(WE) - VWE| over the whole record, in mV: how far the cell's common mode strays."""
    return float(np.max(np.abs(we - vwe)) * 1e3)


def release_settle_ms(time, icell, run, band=BAND, window=FINAL_WINDOW, limit=SETTLING_LIMIT):
    """Time from the release until icell last leaves its final value +- band, in ms."""
    what = _describe(run)
    if run.end - run.start < limit + window:
        raise MeasurementError(f"{what} lasts {(run.end - run.start) * 1e3:.3f} ms, shorter than "
                               f"{limit * 1e3:g} ms and the {window * 1e6:.0f} us final window")
    final_window = _final_window(time, run, window, what)
    final = settled_value(time, icell, final_window, band, f"the last {window * 1e6:.0f} us of {what}")
    return (last_exit(time, icell, final, band, slice(run.first, run.last + 1), f"in {what}") - run.start) * 1e3


def full_scale_release(time, setpoint, isource, re, we, icell, out, vwe, held, run, cdl=CDL, rct=RCT,
                       window=FINAL_WINDOW, band=BAND, limit=SETTLING_LIMIT):
    """Release time at a nonzero source, its estimate and the settled I_WE, in ms, ms, nA.

    The estimate takes the TIA's output at its rail for the whole release, so that it supplies
    I_max = largest |OUT - VWE| / Rf. The potential then rises as
    Cdl d|E|/dt = I_max - s I_source - |E|/Rct, with s the sign of the set point, and the estimate
    is the time that this exponential takes to come within ARRIVAL of |E|. Rf is read from the
    settled end of the run, where WE carries the whole I_WE through Rf.

    I_WE is icell: the probe lies between the cell's node, where the bench source is injected, and
    WE, so it carries the cell's and the source's current. The held plateau checks this, since the
    held cell passes the source current alone.
    """
    target = float(setpoint[run.first])
    sign = math.copysign(1, target)
    what = _describe(run)
    if abs(target) <= ARRIVAL:
        raise MeasurementError(f"{what} is at {target * 1e3:.3f} mV, within {ARRIVAL * 1e3:g} mV of the held potential")
    if run.end - run.start < limit + window:
        raise MeasurementError(f"{what} lasts {(run.end - run.start) * 1e3:.3f} ms, shorter than "
                               f"{limit * 1e3:g} ms and the {window * 1e6:.0f} us final window")

    # HELD PLATEAU
    plateau = _final_window(time, held, window, f"the hold before the release at {run.start * 1e3:.3f} ms")
    if np.max(np.abs(isource[plateau] - isource[plateau.start])) > SOURCE_TOLERANCE:
        raise MeasurementError(f"the source moves in the last {window * 1e6:.0f} us of the hold before {what}")
    held_current = time_mean(time[plateau], icell[plateau])
    held_source = time_mean(time[plateau], isource[plateau])
    # A faulty switch block can drive the held cell as well, so this is the circuit's state, not
    # the record's.
    if abs(held_current - held_source) > PROBE_TOLERANCE:
        raise NotReached(f"the held cell passes {held_current * 1e9:.2f} nA where the source gives "
                         f"{held_source * 1e9:.2f} nA, so icell is not the whole WE current")

    # ARRIVAL
    span = slice(run.first, run.last + 1)
    if np.max(np.abs(isource[span] - isource[run.first])) > SOURCE_TOLERANCE:
        raise MeasurementError(f"the source moves in {what}")
    distance = (re - we - target) * sign
    reached = np.flatnonzero(distance[span] >= -ARRIVAL)
    if reached.size == 0:
        closest = target + sign * np.max(distance[span])
        raise NotReached(f"the potential never comes within {ARRIVAL * 1e3:g} mV of the set point of "
                         f"{target * 1e3:.1f} mV in {what}: it gets to {closest * 1e3:.1f} mV")
    index = run.first + int(reached[0])
    arrival = crossing_time(time, distance, index, -ARRIVAL) if distance[index - 1] < -ARRIVAL else float(time[index])
    arrival = max(arrival, run.start)

    # FINAL CURRENT AND RF
    final = _final_window(time, run, window, what)
    if time[final.start] <= arrival:
        raise NotReached(f"the potential arrives {(arrival - run.start) * 1e3:.3f} ms into {what}, inside "
                         f"its {window * 1e6:.0f} us final window")
    current = settled_value(time, icell, final, band, f"the last {window * 1e6:.0f} us of {what}")
    if abs(current) < RF_CURRENT:
        raise MeasurementError(f"the settled current of {current * 1e9:.2f} nA in {what} is too small to read Rf from")
    rf = time_mean(time[final], vwe[final] - out[final]) / current
    if rf <= 0:
        raise NotReached(f"Rf comes out as {rf:g} ohm at the end of {what}")

    # ESTIMATE
    largest = float(np.max(np.abs(out[span] - vwe[span]))) / rf
    drive = largest - sign * float(isource[run.first])
    reach = rct * drive
    needed = abs(target) - ARRIVAL
    if reach <= needed:
        raise NotReached(f"no estimate: the TIA carries at most {largest * 1e9:.1f} nA through Rf, which leaves "
                         f"{drive * 1e9:.1f} nA for the cell, too little to hold {needed * 1e3:.0f} mV across Rct, in {what}")
    estimate = rct * cdl * math.log(reach / (reach - needed))
    return (arrival - run.start) * 1e3, estimate * 1e3, current * 1e9


def _reading(missing, measurement, *arguments):
    """The measurement's value, or None with its reason added to missing where the circuit never
    reached the state that it is read in. With missing None, that case raises."""
    try:
        return measurement(*arguments)
    except NotReached as error:
        if missing is None:
            raise
        missing.append(str(error))
        return None


def hold_figures(time, stop_time, hold, setpoint, isource, re, we, icell, out, vwe, cdl=CDL, rct=RCT, missing=None):
    """Figures of the hold bench, found from the releases in its record.

    The first release gives the power-up figure. Every later one at a nonzero set point gives the
    excursion away from the set point of its sign; with the source at 0 it gives the overshoot and
    settling figures of its sign (the worst, where a sign has several), and with the source on the
    full-scale figures of its sign, which must have exactly one such release. Given a list as
    missing, a figure that the circuit never reached its state for is left out and its reason added
    there, so that a faulty circuit still gives every other figure.
    """
    arrays = finite_columns(MINIMUM_SAMPLES, time=time, stop_time=stop_time, hold=hold, setpoint=setpoint,
                            isource=isource, re=re, we=we, icell=icell, out=out, vwe=vwe)
    time, stop_time, hold, setpoint, isource, re, we, icell, out, vwe = arrays
    check_reaches_stop(time, stop_time)
    check_time(time)
    _check_command("hold", hold)
    if hold[0] < EDGE:
        raise MeasurementError("hold is low at the start of the record, so the supply ramp is not held")

    runs = intervals(time, hold, high=False)
    helds = intervals(time, hold, high=True)
    if not runs:
        raise MeasurementError("hold never falls, so the record has no release")
    for run in runs:
        if run.last + 1 - run.first < MINIMUM_SAMPLES:
            raise MeasurementError(f"fewer than {MINIMUM_SAMPLES} samples in {_describe(run)}")
        span = slice(run.first, run.last + 1)
        if np.max(np.abs(setpoint[span] - setpoint[run.first])) > SETPOINT_TOLERANCE:
            raise MeasurementError(f"the set point moves in {_describe(run)}")

    # POWER-UP
    powerup = runs[0]
    if abs(setpoint[powerup.first]) > SETPOINT_TOLERANCE:
        raise MeasurementError(f"the first release, at {powerup.start * 1e3:.3f} ms, is at "
                               f"{setpoint[powerup.first] * 1e3:.3f} mV, not 0 mV")
    figures = {"powerup_mv": powerup_mv(re, we, powerup), "we_deviation_mv": deviation_mv(we, vwe)}

    # RELEASES
    # The record starts held, so the held interval before each run has the run's number. A later
    # release at 0 mV gives no figure.
    signs = ("positive", "negative")
    steps = {sign: [] for sign in signs}
    full_scale = {sign: [] for sign in signs}
    excursions = {sign: [] for sign in signs}
    for held, run in list(zip(helds, runs))[1:]:
        span = slice(run.first, run.last + 1)
        target = setpoint[run.first]
        if abs(target) <= SETPOINT_TOLERANCE:
            continue
        sign = "positive" if target > 0 else "negative"
        excursions[sign].append(excursion_mv(setpoint, re, we, run))
        if np.max(np.abs(isource[span])) >= SOURCE_TOLERANCE:
            full_scale[sign].append((held, run))
        else:
            steps[sign].append((overshoot_mv(setpoint, re, we, run), _reading(missing, release_settle_ms, time, icell, run)))
    for sign in signs:
        if not steps[sign]:
            raise MeasurementError(f"no release at a {sign} set point with the source at 0")
        if len(full_scale[sign]) != 1:
            raise MeasurementError(f"{len(full_scale[sign])} releases at a {sign} set point with the source on, "
                                   "where one full-scale release is needed")
    figures["overshoot_mv"] = max(overshoot for found in steps.values() for overshoot, _ in found)
    for sign, found in steps.items():
        figures[f"overshoot_{sign}_mv"] = max(overshoot for overshoot, _ in found)
    figures["excursion_mv"] = max(max(values) for values in excursions.values())
    for sign, values in excursions.items():
        figures[f"excursion_{sign}_mv"] = max(values)
    settles = {sign: [settle for _, settle in found] for sign, found in steps.items()}
    if all(None not in values for values in settles.values()):
        figures["settle_ms"] = max(max(values) for values in settles.values())
    for sign, values in settles.items():
        if None not in values:
            figures[f"settle_{sign}_ms"] = max(values)

    # FULL SCALE
    readings = {}
    for sign in signs:
        held, run = full_scale[sign][0]
        readings[sign] = _reading(missing, full_scale_release, time, setpoint, isource, re, we, icell, out, vwe, held,
                                  run, cdl, rct)
    if all(reading is not None for reading in readings.values()):
        figures["release_full_scale_ms"] = max(reading[0] for reading in readings.values())
        # The same in us, for RANGE high, where the TIA drives ten times the current and the
        # release at 300 nA takes tens of us.
        figures["release_full_scale_us"] = 1e3 * figures["release_full_scale_ms"]
    for sign, reading in readings.items():
        if reading is not None:
            release, estimate, current = reading
            figures.update({f"release_full_scale_{sign}_ms": release, f"release_estimate_{sign}_ms": estimate,
                            f"full_scale_current_{sign}_na": current})
    return figures


# SLEEP
def sleep_figures(time, stop_time, hold, sleep, setpoint, re, we, idd, vwe, window=SLEEP_WINDOW):
    """Figures of the sleep bench: the potential and the common mode's deviation over the whole
    record, and the supply current in each sleep, numbered from the start of the record."""
    arrays = finite_columns(MINIMUM_SAMPLES, time=time, stop_time=stop_time, hold=hold, sleep=sleep,
                            setpoint=setpoint, re=re, we=we, idd=idd, vwe=vwe)
    time, stop_time, hold, sleep, setpoint, re, we, idd, vwe = arrays
    check_reaches_stop(time, stop_time)
    check_time(time)
    _check_command("hold", hold)
    _check_command("sleep", sleep)

    sleeps = intervals(time, sleep, high=True)
    if not sleeps:
        raise MeasurementError("sleep is never high, so the record has no sleep")

    # SEQUENCE
    # The potential row holds only in the datasheet's sequence, with the cell held at every sleep edge.
    for interval in sleeps:
        for moment in (interval.start, interval.end):
            if time[0] < moment < time[-1] and np.interp(moment, time, hold) < HIGH:
                raise MeasurementError(f"sleep moves at {moment * 1e3:.3f} ms with hold low, outside the sequence")

    figures = {"potential_mv": float(np.max(np.abs(re - we - setpoint)) * 1e3), "we_deviation_mv": deviation_mv(we, vwe)}
    currents = []
    for number, interval in enumerate(sleeps, start=1):
        what = f"sleep {number} (from {interval.start * 1e3:.3f} ms)"
        span = _final_window(time, interval, window, what)
        current = time_mean(time[span], idd[span])
        # idd is the current drawn from VDD, so a negative mean is a swapped sign, not a small current.
        if current < 0:
            raise MeasurementError(f"the supply current in {what} comes out as {current * 1e9:.3g} nA, negative")
        currents.append(current * 1e9)
    figures["idd_sleep_na"] = max(currents)
    for number, current in enumerate(currents, start=1):
        figures[f"idd_sleep_{number}_na"] = current
    return figures
