import math

import numpy as np

from tubcell.measure import check_reaches_stop, check_time, crossing_time, finite_columns, step_edge
from tubcell.waveform import MeasurementError

TAIL_DB = -20.0  # dB, the loop gain's ceiling over the last decade of a sweep
TAIL_DECADE = 10.0
MINIMUM_POINTS = 20
MINIMUM_SAMPLES = 10


# LOOP GAIN
def _interpolate(values, index, fraction):
    """values between points index and index + 1, at `fraction` of the way in log frequency."""
    return float(values[index] + fraction * (values[index + 1] - values[index]))


def loop_figures(frequency, real, imag, tail_db=TAIL_DB):
    """Crossover, phase margin, number of 0 dB crossings and gain margin of a loop gain T.

    The phase is unwrapped from the lowest frequency, where a negative feedback loop has T near the
    positive real axis, and the phase margin is 180 deg plus that phase. With several crossings
    the highest crossover and the least phase margin are given. The gain margin is the least
    -|T| in dB where T crosses the negative real axis above the first crossover. The sweep must
    end with |T| below tail_db over its last decade, so that no crossing lies beyond it.
    """
    frequency, real, imag = finite_columns(MINIMUM_POINTS, frequency=frequency, real=real, imag=imag)
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise MeasurementError("frequency is not positive and increasing")
    loop = real + 1j * imag
    if np.any(loop == 0):
        raise MeasurementError("the loop gain is zero at some frequency")
    if frequency[-1] < frequency[0] * TAIL_DECADE * 10:
        raise MeasurementError(f"the sweep spans {frequency[0]:g} to {frequency[-1]:g} Hz, less than two decades")

    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if real[0] <= 0 or magnitude[0] <= 0:
        raise MeasurementError(f"the loop gain at {frequency[0]:g} Hz is {loop[0]:.3g}, not a negative feedback "
                               "loop above unity")
    tail = frequency >= frequency[-1] / TAIL_DECADE
    if magnitude[tail].max() >= tail_db:
        raise MeasurementError(f"the loop gain reaches {magnitude[tail].max():.1f} dB in the last decade of the "
                               f"sweep, not below {tail_db:g} dB, so a crossing may lie beyond it")
    logf = np.log10(frequency)

    # CROSSOVERS
    above = magnitude > 0
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if crossings.size == 0:
        raise MeasurementError("the loop gain never crosses 0 dB")
    margins, crossovers = [], []
    for index in crossings:
        fraction = -magnitude[index] / (magnitude[index + 1] - magnitude[index])
        crossovers.append(10 ** _interpolate(logf, index, fraction))
        margins.append(180 + _interpolate(phase, index, fraction))

    # GAIN MARGIN
    # T crosses the negative real axis where its imaginary part changes sign with the real part below zero.
    turns = np.flatnonzero(np.sign(imag[1:]) != np.sign(imag[:-1]))
    gains = []
    for index in turns[turns >= crossings[0]]:
        fraction = imag[index] / (imag[index] - imag[index + 1])
        if _interpolate(real, index, fraction) < 0:
            gains.append(-_interpolate(magnitude, index, fraction))
    if not gains:
        raise MeasurementError("the loop gain never crosses the negative real axis above its crossover, "
                               "so the sweep gives no gain margin")
    return {"ugf_hz": max(crossovers), "pm_deg": min(margins), "crossings": float(crossings.size),
            "gain_margin_db": min(gains)}


# KICK
# Windows from the kick, in s. Rf Cf is 100 us at typical and 140 us at slow, and the control
# loop's crossover of 3 to 4 kHz gives it a time constant near 50 us, so both responses are read
# over their first 100 us and again after six to eight Rf Cf.
EARLY = (0.0, 100e-6)
LATE = (600e-6, 800e-6)


def kick_time(time, command):
    """Moment at which the command is first half of the way to its largest move from its start."""
    move = command - command[0]
    largest = np.max(np.abs(move))
    if largest == 0:
        raise MeasurementError("the command never moves, so there is no kick")
    index = int(np.argmax(np.abs(move) >= largest / 2))
    return crossing_time(time, move, index, math.copysign(largest / 2, move[index]))


def kick_ratio(time, response, kick, early=EARLY, late=LATE, until=None):
    """Peak-to-peak of the response over the late window against the early one, both in seconds
    from the kick. A response that decays gives a small ratio, and a sustained or growing
    oscillation one near or above 1. Both windows must end before `until`, the next event."""
    if not (0 <= early[0] < early[1] <= late[0] < late[1]):
        raise MeasurementError(f"windows {early} and {late} are not two spans, one after the other, after the kick")
    end = time[-1] if until is None else until
    if kick + late[1] > end:
        raise MeasurementError(f"the late window ends {late[1] * 1e6:.0f} us after the kick at {kick * 1e3:.3f} ms, "
                               f"after {end * 1e3:.3f} ms, where the record or the next event begins")
    spans = {}
    for name, (begin, finish) in (("early", early), ("late", late)):
        inside = (time >= kick + begin) & (time <= kick + finish)
        if np.count_nonzero(inside) < MINIMUM_SAMPLES:
            raise MeasurementError(f"fewer than {MINIMUM_SAMPLES} samples in the {name} window")
        spans[name] = float(np.ptp(response[inside]))
    if spans["early"] == 0:
        raise MeasurementError("the response does not move in the early window")
    return spans["late"] / spans["early"]


def kick_figures(time, stop, kick, setpoint, out, re):
    """Kick ratios of the TIA loop, read at OUT after the current pulse, and of the control loop,
    read at RE after the set-point step that follows it."""
    time, stop, kick, setpoint, out, re = finite_columns(MINIMUM_SAMPLES, time=time, stop=stop, kick=kick,
                                                         setpoint=setpoint, out=out, re=re)
    check_time(time)
    check_reaches_stop(time, stop)
    pulse = kick_time(time, kick)
    resting, step = step_edge(time, setpoint)
    if step <= pulse:
        raise MeasurementError("the set point steps before the current pulse")
    return {"tia_ratio": kick_ratio(time, out, pulse, until=float(time[resting])),
            "control_ratio": kick_ratio(time, re, step)}
