import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from tubcell import model
from tubcell.measure import finite_columns
from tubcell.waveform import MeasurementError

SEED = 20
RATE = 1000.0  # S/s
DURATION = 600.0  # s
SETTLED = 0.25  # last share of each plateau that is read
MINIMUM_SAMPLES = 10


# PROGRAMME
@dataclass(frozen=True)
class Step:
    start: float  # s
    setpoint: float  # V, V(RE) - V(WE)
    steady: float  # A, cell current once settled
    cottrell: float  # A s^0.5, k of k / sqrt(t - start + delay)


# The steady currents lie on one oxidation wave with a 200 nA limit and a half-wave potential of
# +80 mV. Each step's transient starts DELAY after the step so that its first sample stays finite
# and inside full scale.
DELAY = 2e-3  # s
STEPS = (
    Step(start=0.0, setpoint=0.10, steady=137e-9, cottrell=3.0e-9),
    Step(start=120.0, setpoint=0.20, steady=198e-9, cottrell=4.0e-9),
    Step(start=240.0, setpoint=0.15, steady=187e-9, cottrell=-1.5e-9),
    Step(start=360.0, setpoint=0.0, steady=8.7e-9, cottrell=-5.0e-9),
    Step(start=480.0, setpoint=-0.10, steady=0.19e-9, cottrell=-3.0e-9),
)


def programme(time, steps=STEPS, delay=DELAY):
    """Set point and cell current at each time of the record."""
    time = np.asarray(time, dtype=float)
    starts = np.array([step.start for step in steps])
    if len(steps) == 0 or starts[0] > time[0] or np.any(np.diff(starts) <= 0):
        raise MeasurementError("the steps must start with the record and follow one another")
    index = np.searchsorted(starts, time, side="right") - 1
    setpoint = np.array([step.setpoint for step in steps])[index]
    steady = np.array([step.steady for step in steps])[index]
    cottrell = np.array([step.cottrell for step in steps])[index]
    current = steady + cottrell / np.sqrt(time - starts[index] + delay)
    return setpoint, current


# PARAMETERS
def _number(parameters, *keys):
    value = parameters
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise MeasurementError(f"parameters: no {'.'.join(keys[:depth + 1])}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"parameters: {'.'.join(keys)} is {value!r}, not a finite number")
    return float(value)


def load(path):
    """The FrontEnd of a parameters.json written by the model bench."""
    path = Path(path)
    try:
        parameters = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    def amplifier(name):
        return model.Amplifier(**{field.name: _number(parameters, name, field.name)
                                  for field in fields(model.Amplifier)})

    return model.FrontEnd(
        temperature=_number(parameters, "temperature"),
        cell=model.Cell(**{field.name: _number(parameters, "cell", field.name) for field in fields(model.Cell)}),
        tia=amplifier("tia"),
        control=amplifier("control"),
        **{field.name: _number(parameters, field.name) for field in fields(model.FrontEnd)
           if field.name not in ("temperature", "cell", "tia", "control")},
    )


# SYNTHESIS
def _check_rate(rate, high=model.BAND[1]):
    if not (isinstance(rate, (int, float)) and math.isfinite(rate) and rate > 2 * high):
        raise MeasurementError(f"a rate of {rate!r} S/s does not reach {high:g} Hz")


def synthesise_noise(front_end, count, rate, generator):
    """Input-referred noise current whose one-sided density is model.noise_density, in A.

    The record is periodic and holds nothing below 1/(count/rate), since the DC bin is left at zero.
    """
    _check_rate(rate)
    frequency = np.fft.rfftfreq(count, 1 / rate)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(model.noise_density(front_end, frequency[1:]) * rate / 2)
    white = np.fft.rfft(generator.standard_normal(count))
    return np.fft.irfft(white * shape, n=count)


def record(front_end, duration=DURATION, rate=RATE, seed=SEED, steps=STEPS):
    """One chronoamperometry record: time, set point, cell current, OUT - VWE and calibrated reading."""
    _check_rate(rate)
    if not (isinstance(duration, (int, float)) and math.isfinite(duration) and duration > 0):
        raise MeasurementError(f"a duration of {duration!r} s")
    count = int(round(duration * rate))
    time = np.arange(count) / rate
    setpoint, current = programme(time, steps)
    if np.max(np.abs(current)) > model.FULL_SCALE:
        raise MeasurementError(f"the programme reaches {np.max(np.abs(current)) * 1e9:.1f} nA, "
                               f"beyond the full scale of {model.FULL_SCALE * 1e9:.0f} nA")
    noise = synthesise_noise(front_end, count, rate, np.random.default_rng(seed))
    out = model.readout(front_end, current + noise)
    gain, offset = model.calibrate(front_end)
    return {"time": time, "setpoint": setpoint, "current": current, "out": out, "reading": (out - offset) / gain}


# MEASUREMENT
def _finite(name, values, minimum=2):
    (values,) = finite_columns(minimum, **{name: values})
    return values


def sample_rate(time):
    """Rate of an evenly sampled time column, in S/s."""
    time = _finite("time", time)
    spacing = np.diff(time)
    if spacing[0] <= 0 or np.any(np.abs(spacing - spacing[0]) > 1e-6 * spacing[0]):
        raise MeasurementError("time is not evenly sampled")
    return 1 / float(np.mean(spacing))


def band_rms(values, rate, low=model.BAND[0], high=model.BAND[1]):
    """RMS of values from low to high, from the periodogram of the whole record.

    Bins on a band edge count half, so that the sum is the trapezoidal rule of the density.
    """
    values = _finite("values", values)
    _check_rate(rate, high)
    count = len(values)
    if count / rate * low < 1 - 1e-9:
        raise MeasurementError(f"a record of {count / rate:g} s does not resolve {low:g} Hz")
    frequency = np.fft.rfftfreq(count, 1 / rate)
    power = 2 * np.abs(np.fft.rfft(values - values.mean())) ** 2 / count**2
    if count % 2 == 0:
        power[-1] /= 2
    edge = 1e-9 * rate / count
    weight = ((frequency > low - edge) & (frequency < high + edge)).astype(float)
    weight[np.abs(frequency - low) <= edge] = 0.5
    weight[np.abs(frequency - high) <= edge] = 0.5
    return math.sqrt(float(np.sum(weight * power)))


def plateau_means(time, values, steps=STEPS, settled=SETTLED):
    """Mean of values over the last `settled` share of each plateau that the record holds."""
    time = _finite("time", time)
    values = _finite("values", values)
    if len(values) != len(time):
        raise MeasurementError(f"time has {len(time)} samples and values {len(values)}")
    sample_rate(time)
    starts = [step.start for step in steps if step.start < time[-1]]
    if not starts or starts[0] > time[0]:
        raise MeasurementError("the record holds no plateau")
    ends = starts[1:] + [time[-1] + (time[1] - time[0])]
    means = []
    for number, (start, end) in enumerate(zip(starts, ends), start=1):
        window = (time >= end - settled * (end - start)) & (time < end)
        if np.count_nonzero(window) < MINIMUM_SAMPLES:
            raise MeasurementError(f"plateau {number} has {np.count_nonzero(window)} settled samples, "
                                   f"fewer than {MINIMUM_SAMPLES}")
        means.append(float(np.mean(values[window])))
    return np.array(means)


def plateau_errors_pct(time, reading, steps=STEPS, settled=SETTLED):
    """Error of each plateau's reading against its steady current, in % of full scale."""
    means = plateau_means(time, reading, steps, settled)
    steady = np.array([step.steady for step in steps[:len(means)]])
    return 100 * (means - steady) / model.FULL_SCALE


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = _finite("errors", errors, minimum=1)
    return float(errors[np.argmax(np.abs(errors))])


def measure(chrono, steps=STEPS):
    """Noise of a record in 0.1 to 100 Hz (A rms), and its worst plateau errors in % of full scale,
    against the steady current and against the cell current over the same window."""
    time = chrono["time"]
    error = np.asarray(chrono["reading"], dtype=float) - np.asarray(chrono["current"], dtype=float)
    return {
        "noise": band_rms(error, sample_rate(time)),
        "plateau_error_pct": worst(plateau_errors_pct(time, chrono["reading"], steps)),
        "front_end_error_pct": worst(100 * plateau_means(time, error, steps) / model.FULL_SCALE),
    }
