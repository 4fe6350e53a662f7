import math
from dataclasses import dataclass

import numpy as np

from tubcell.measure import FULL_SCALE, FULL_SCALES

BOLTZMANN = 1.380649e-23  # J/K
ZERO_CELSIUS = 273.15  # K
BAND = (0.1, 100.0)  # Hz


# PARAMETERS
@dataclass(frozen=True)
class Cell:
    rct: float  # ohm, charge-transfer resistance between RE and WE
    cdl: float  # F, double-layer capacitance between RE and WE
    reference_resistance: float  # ohm, source resistance of VSET and of VWE


@dataclass(frozen=True)
class Amplifier:
    flicker: float  # V^2, K in S = K/f + N
    white: float  # V^2/Hz, N
    offset: float  # V, V(INN) - V(INP) with the loop closed and no cell current
    shift: float  # V/A, move of V(INN) with the cell current, the finite-gain term

    def density(self, frequency):
        """Input voltage noise S(f) = K/f + N, in V^2/Hz."""
        return self.flicker / frequency + self.white


@dataclass(frozen=True)
class FrontEnd:
    temperature: float  # K
    cell: Cell
    tia: Amplifier
    control: Amplifier
    rf: float  # ohm, of the feedback at the corner: Rf, or Rf || (Rf2 + S7) in range 2
    cf: float  # F, of the feedback at the corner: Cf, or Cf + Cf2 in range 2
    a2: float  # 1/A, Rf(I) = Rf (1 + a2 I + a3 I^2)
    a3: float  # 1/A^2
    leakage: float  # A, current that the TIA's INN draws out of WE

    @property
    def thermal(self):
        return 4 * BOLTZMANN * self.temperature


# NOISE
def admittance_tia(model, frequency):
    """Y_T = 1/Rct + 1/Rf + jw(Cdl + Cf), what the TIA's input noise sees."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1 / model.cell.rct + 1 / model.rf + 1j * omega * (model.cell.cdl + model.cf)


def admittance_control(model, frequency):
    """Y_C = 1/Rct + jw Cdl, what the control OTA's input noise sees."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1 / model.cell.rct + 1j * omega * model.cell.cdl


def noise_terms(model, frequency):
    """Each term of the input-referred current noise density S_I(f), in A^2/Hz.

    S_I = |Y_T|^2 S_T + |Y_C|^2 S_C + 4kT/Rf + 4kT/Rct, where each reference's source resistance
    adds its 4kTR to the input noise of the amplifier that it feeds.
    """
    frequency = np.asarray(frequency, dtype=float)
    reference = model.thermal * model.cell.reference_resistance
    weight_tia = np.abs(admittance_tia(model, frequency)) ** 2
    weight_control = np.abs(admittance_control(model, frequency)) ** 2
    flat = np.ones_like(frequency)
    return {
        "tia": weight_tia * model.tia.density(frequency),
        "control": weight_control * model.control.density(frequency),
        "references": (weight_tia + weight_control) * reference,
        "rf": flat * model.thermal / model.rf,
        "rct": flat * model.thermal / model.cell.rct,
    }


def noise_density(model, frequency):
    """S_I(f), in A^2/Hz."""
    return sum(noise_terms(model, frequency).values())


def _band_power(conductance, capacitance, flicker, white, low, high):
    """Integral of (G^2 + (2 pi f C)^2)(K/f + N) df from low to high."""
    k = (2 * math.pi * capacitance) ** 2
    return (conductance**2 * (flicker * math.log(high / low) + white * (high - low))
            + k * (flicker * (high**2 - low**2) / 2 + white * (high**3 - low**3) / 3))


def band_powers(model, low=BAND[0], high=BAND[1]):
    """Each term of S_I integrated from low to high, in A^2, in closed form."""
    cell = model.cell
    reference = model.thermal * cell.reference_resistance
    conductance_tia = 1 / cell.rct + 1 / model.rf
    conductance_control = 1 / cell.rct
    capacitance_tia = cell.cdl + model.cf
    return {
        "tia": _band_power(conductance_tia, capacitance_tia, model.tia.flicker, model.tia.white, low, high),
        "control": _band_power(conductance_control, cell.cdl, model.control.flicker, model.control.white, low, high),
        "references": (_band_power(conductance_tia, capacitance_tia, 0, reference, low, high)
                       + _band_power(conductance_control, cell.cdl, 0, reference, low, high)),
        "rf": model.thermal / model.rf * (high - low),
        "rct": model.thermal / cell.rct * (high - low),
    }


def input_noise(model, low=BAND[0], high=BAND[1]):
    """Input-referred current noise, rms from low to high, in A."""
    return math.sqrt(sum(band_powers(model, low, high).values()))


# STATIC
def readout(model, current):
    """OUT - VWE = Vos_T - Rf (1 + a2 I + a3 I^2)(I_WE + I_leak), in V.

    I_leak = -leakage is the current that WE gets from the TIA's input, so the current through Rf
    is I_WE + I_leak, and Rf's nonlinearity is taken at that current.
    """
    through = np.asarray(current, dtype=float) - model.leakage
    resistance = model.rf * (1 + model.a2 * through + model.a3 * through**2)
    return model.tia.offset - resistance * through


def calibrate(model, low=-FULL_SCALE / 2, high=FULL_SCALE / 2):
    """Gain and offset of the two-point calibration, from the readout at two known currents."""
    out_low, out_high = readout(model, [low, high])
    gain = (out_high - out_low) / (high - low)
    return gain, out_low - gain * low


def readout_error_pct(model, current, full_scale=FULL_SCALE):
    """Error of the calibrated reading of each current, in % of the range's full scale, calibrated
    at half the full scale of either sign."""
    gain, offset = calibrate(model, -full_scale / 2, full_scale / 2)
    reading = (readout(model, current) - offset) / gain
    return 100 * (reading - np.asarray(current, dtype=float)) / full_scale


def potential_error(model, current):
    """V(RE) - V(WE) less the set point, in V: Vos_C - Vos_T plus the finite-gain terms.

    The cell current moves each OTA's output, CE by Rs I and OUT by Rf I, and each output stage's
    current by I, so each negative input moves by its shift times I.
    """
    current = np.asarray(current, dtype=float)
    re = model.control.offset + model.control.shift * current
    we = model.tia.offset + model.tia.shift * current
    return re - we
