import math
import re

import numpy as np
from scipy.optimize import nnls

from tubcell.measure import finite_columns
from tubcell.model import BOLTZMANN
from tubcell.waveform import MeasurementError

# Parts of one device's noise that ngspice lists beside the device's own total.
COMPONENT = re.compile(r"_(flicker|ib[ds]|idid\w*|ig\w*|r[a-z]+|thermal|1overf)$")


# NOISE
def fit_flicker_white(frequency, density):
    """K and N of S(f) = K/f + N, from a density in V^2/Hz, by least relative error, both >= 0."""
    frequency, density = finite_columns(3, frequency=frequency, density=density)
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise MeasurementError("frequency and density must be positive")
    design = np.column_stack([1 / (frequency * density), 1 / density])
    (flicker, white), _ = nnls(design, np.ones_like(frequency))
    if flicker == 0 and white == 0:
        raise MeasurementError("no K/f + N fits the density")
    return float(flicker), float(white)


def without_resistor_noise(frequency, density, impedance, temperature):
    """Input voltage noise of a follower through Rf || Cf, in V^2/Hz, with 4kT Re(Z) taken out.

    Rf's noise current 4kT/Rf flows round Rf || Cf, so it appears at the output as 4kT Re(Z).
    """
    frequency, density = finite_columns(3, frequency=frequency, density=density)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != frequency.shape:
        raise MeasurementError("the impedance and the density are on different frequency grids")
    if not np.all(np.isfinite(impedance)) or np.any(impedance.real <= 0):
        raise MeasurementError("the impedance of Rf || Cf is not finite with a positive real part")
    remainder = density - 4 * BOLTZMANN * temperature * impedance.real
    if np.any(remainder <= 0):
        worst = frequency[np.argmin(remainder)]
        raise MeasurementError(f"Rf's own noise exceeds the measured noise at {worst:g} Hz")
    return remainder


def feedback_capacitance(frequency, impedance):
    """Cf from Im(1/Z) = w Cf, least squares over the record, in F."""
    (frequency,) = finite_columns(2, frequency=frequency)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != frequency.shape or not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise MeasurementError("the impedance is not a finite, nonzero record on the frequency grid")
    omega = 2 * math.pi * frequency
    susceptance = (1 / impedance).imag
    capacitance = float(np.sum(omega * susceptance) / np.sum(omega**2))
    if capacitance <= 0:
        raise MeasurementError(f"the feedback capacitance comes out as {capacitance:g} F")
    return capacitance


def device_noise(text):
    """Integrated input-referred noise of each device, in A rms, and the total, from 'print all'
    of the noise2 plot. A device's parts, listed beside its own total, are left out."""
    totals = {}
    for match in re.finditer(r"^inoise_total_(\S+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        name, value = match.group(1), float(match.group(2))
        if not COMPONENT.search(name):
            totals[name] = value
    whole = re.search(r"^inoise_total\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not totals or whole is None:
        raise MeasurementError("no per-device noise in the ngspice output")
    return totals, float(whole.group(1))


def group_noise(totals, pattern):
    """RMS sum of the devices whose name matches pattern; an empty group is an error."""
    members = [value for name, value in totals.items() if re.search(pattern, name)]
    if not members:
        raise MeasurementError(f"no device matches {pattern!r}")
    return math.sqrt(sum(value**2 for value in members))


# STATIC
def fit_transimpedance(through, out):
    """Vos, Rf, a2 and a3 of OUT - VINP = Vos - Rf (I + a2 I^2 + a3 I^3), I the current through Rf."""
    through, out = finite_columns(5, through=through, out=out)
    scale = np.max(np.abs(through))
    if scale == 0:
        raise MeasurementError("the current through Rf does not move")
    c3, c2, c1, c0 = np.polyfit(through / scale, out, 3)
    c1, c2, c3 = c1 / scale, c2 / scale**2, c3 / scale**3
    if c1 >= 0:
        raise MeasurementError("OUT does not fall as the current into SUM rises")
    return float(c0), float(-c1), float(c2 / c1), float(c3 / c1)


def value_at_zero(current, values):
    """values where current crosses zero, by linear interpolation between the two nearest points."""
    current, values = finite_columns(2, current=current, values=values)
    if not np.all(np.diff(current) > 0) or not current[0] <= 0 <= current[-1]:
        raise MeasurementError("the current sweep does not rise through zero")
    return float(np.interp(0.0, current, values))


def slope(current, values):
    """Least-squares slope of values against current."""
    current, values = finite_columns(3, current=current, values=values)
    if np.ptp(current) == 0:
        raise MeasurementError("the current does not move")
    return float(np.polyfit(current - current.mean(), values, 1)[0])
