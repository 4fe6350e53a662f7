import math
from dataclasses import replace

import numpy as np
import pytest
from scipy.integrate import quad

from tubcell import model

THERMAL = 1.6567788e-20  # 4kT at 300 K, in J
FULL_SCALE = 300e-9
CALIBRATION = 150e-9  # the two-point calibration sits at +-half the full scale


def front_end(**changes):
    """rct 10 MOhm, cdl 1 nF, references 10 kOhm, rf 1 MOhm, cf 100 pF, a linear TIA, 300 K."""
    values = dict(
        temperature=300.0,
        cell=model.Cell(rct=10e6, cdl=1e-9, reference_resistance=10e3),
        tia=model.Amplifier(flicker=3e-12, white=1.7e-14, offset=0.25e-3, shift=-500.0),
        control=model.Amplifier(flicker=6e-12, white=1.5e-13, offset=1e-3, shift=2000.0),
        rf=1e6, cf=100e-12, a2=0.0, a3=0.0, leakage=0.0,
    )
    values.update(changes)
    return model.FrontEnd(**values)


def amplifiers(flicker, white):
    """The TIA with flicker and white, the control OTA with twice each, so that neither is zero
    where the other is not."""
    return dict(tia=model.Amplifier(flicker=flicker, white=white, offset=0.0, shift=0.0),
                control=model.Amplifier(flicker=2 * flicker, white=2 * white, offset=0.0, shift=0.0))


def integrated(function, low=0.1, high=100.0):
    """Integral of function(f) df over low to high, by quad in ln f, one decade at a time."""
    edges = np.geomspace(low, high, round(math.log10(high / low)) + 1)
    total = 0.0
    for lower, upper in zip(edges[:-1], edges[1:]):
        value, _ = quad(lambda u: function(math.exp(u)) * math.exp(u), math.log(lower), math.log(upper),
                        epsabs=0, epsrel=1e-12, limit=200)
        total += value
    return total


# ADMITTANCES
def test_thermal_is_4kt():
    assert front_end().thermal == pytest.approx(THERMAL, rel=1e-9)


def test_admittance_tia_at_dc():
    # 1/10 MOhm + 1/1 MOhm
    assert model.admittance_tia(front_end(), 0.0) == pytest.approx(1.1e-6 + 0j, rel=1e-12)


def test_admittance_tia_at_100_hz():
    # w (Cdl + Cf) = 2 pi 100 Hz 1.1 nF
    assert model.admittance_tia(front_end(), 100.0) == pytest.approx(1.1e-6 + 6.9115038379e-7j, rel=1e-9)


def test_admittance_control_at_dc():
    assert model.admittance_control(front_end(), 0.0) == pytest.approx(1e-7 + 0j, rel=1e-12)


def test_admittance_control_at_100_hz():
    # Neither Rf nor Cf: w Cdl = 2 pi 100 Hz 1 nF
    assert model.admittance_control(front_end(), 100.0) == pytest.approx(1e-7 + 6.2831853072e-7j, rel=1e-9)


def test_admittances_on_an_array():
    frequency = np.array([0.0, 100.0])
    assert model.admittance_tia(front_end(), frequency) == pytest.approx([1.1e-6, 1.1e-6 + 6.9115038379e-7j],
                                                                         rel=1e-9)


# NOISE TERMS
@pytest.fixture
def terms_at_100_hz():
    return model.noise_terms(front_end(), 100.0)


def test_noise_terms_are_the_five(terms_at_100_hz):
    assert set(terms_at_100_hz) == {"tia", "control", "references", "rf", "rct"}


def test_noise_term_tia(terms_at_100_hz):
    # |Y_T|^2 = 1.6876889e-12 S^2, S_T(100 Hz) = 3e-14 + 1.7e-14 V^2/Hz
    assert terms_at_100_hz["tia"] == pytest.approx(7.9321376e-26, rel=1e-6)


def test_noise_term_control(terms_at_100_hz):
    # |Y_C|^2 = 4.0478418e-13 S^2, S_C(100 Hz) = 6e-14 + 1.5e-13 V^2/Hz
    assert terms_at_100_hz["control"] == pytest.approx(8.5004677e-26, rel=1e-6)


def test_noise_term_references(terms_at_100_hz):
    # (|Y_T|^2 + |Y_C|^2) 4kT 10 kOhm
    assert terms_at_100_hz["references"] == pytest.approx(3.4667650e-28, rel=1e-6)


def test_noise_terms_of_the_resistors(terms_at_100_hz):
    assert terms_at_100_hz["rf"] == pytest.approx(1.6567788e-26, rel=1e-6)
    assert terms_at_100_hz["rct"] == pytest.approx(1.6567788e-27, rel=1e-6)


def test_noise_terms_flat_parts_on_an_array():
    terms = model.noise_terms(front_end(), np.array([0.1, 1.0, 100.0]))
    assert terms["rf"] == pytest.approx([1.6567788e-26] * 3, rel=1e-6)
    assert terms["rct"] == pytest.approx([1.6567788e-27] * 3, rel=1e-6)


def test_noise_terms_follow_the_temperature():
    terms = model.noise_terms(front_end(temperature=343.15), 100.0)
    assert terms["rf"] == pytest.approx(1.6567788e-26 * 343.15 / 300, rel=1e-6)


def test_noise_density_sums_the_terms():
    expected = 7.9321376e-26 + 8.5004677e-26 + 3.4667650e-28 + 1.6567788e-26 + 1.6567788e-27
    assert model.noise_density(front_end(), 100.0) == pytest.approx(expected, rel=1e-6)


# BAND POWERS
@pytest.mark.parametrize("flicker, white", [(3e-12, 0.0), (0.0, 1.7e-14), (3e-12, 1.7e-14)],
                         ids=["flicker", "white", "both"])
def test_band_powers_against_integration(flicker, white):
    subject = front_end(**amplifiers(flicker, white))
    powers = model.band_powers(subject)
    total = integrated(lambda frequency: float(model.noise_density(subject, frequency)))
    assert sum(powers.values()) == pytest.approx(total, rel=1e-8)
    for name, power in powers.items():
        term = integrated(lambda frequency: float(model.noise_terms(subject, frequency)[name]))
        assert power == pytest.approx(term, rel=1e-8, abs=1e-40), name


def test_band_powers_in_another_band():
    subject = front_end()
    powers = model.band_powers(subject, 1.0, 10.0)
    total = integrated(lambda frequency: float(model.noise_density(subject, frequency)), 1.0, 10.0)
    assert sum(powers.values()) == pytest.approx(total, rel=1e-8)


def test_band_power_of_a_white_tia():
    # N (G^2 (h - l) + (2 pi C)^2 (h^3 - l^3) / 3), G = 1.1 uS, C = 1.1 nF, N = 1.7e-14 V^2/Hz
    powers = model.band_powers(front_end(**amplifiers(0.0, 1.7e-14)))
    assert powers["tia"] == pytest.approx(2.3256333e-24, rel=1e-6)


# INPUT NOISE
def test_input_noise_of_the_resistors_alone():
    # sqrt(4kT (1/Rf + 1/Rct) 99.9 Hz)
    quiet = front_end(cell=model.Cell(rct=10e6, cdl=1e-9, reference_resistance=0.0), **amplifiers(0.0, 0.0))
    assert model.input_noise(quiet) == pytest.approx(1.3493088e-12, rel=1e-6)


def test_input_noise_is_the_root_of_the_integral():
    subject = front_end()
    total = integrated(lambda frequency: float(model.noise_density(subject, frequency)))
    assert model.input_noise(subject) == pytest.approx(math.sqrt(total), rel=1e-8)


# READOUT
def test_readout_offset_and_falling_slope():
    subject = front_end()
    out = model.readout(subject, [0.0, 100e-9, -100e-9])
    assert out == pytest.approx([0.25e-3, 0.25e-3 - 0.1, 0.25e-3 + 0.1], rel=1e-12)


def test_readout_takes_the_leakage_from_the_current():
    # INN draws 50 pA out of WE, so Rf carries I - 50 pA.
    subject = front_end(leakage=50e-12)
    assert model.readout(subject, 0.0) == pytest.approx(0.25e-3 + 50e-6, rel=1e-12)
    assert model.readout(subject, 50e-12) == pytest.approx(0.25e-3, rel=1e-12)
    assert model.readout(subject, 100e-9) == pytest.approx(0.25e-3 - 0.09995, rel=1e-12)


def test_readout_nonlinear_terms():
    # Rf (1 + a2 I + a3 I^2) at 200 nA: 1 + 0.04 + 0.012
    subject = front_end(a2=2e5, a3=3e11)
    assert model.readout(subject, 200e-9) == pytest.approx(0.25e-3 - 1.052e6 * 200e-9, rel=1e-12)
    # At -200 nA the a2 term turns over and the a3 term does not: 1 - 0.04 + 0.012
    assert model.readout(subject, -200e-9) == pytest.approx(0.25e-3 + 0.972e6 * 200e-9, rel=1e-12)


def test_readout_nonlinearity_at_the_current_through_rf():
    # With 100 nA of leakage, 300 nA into WE puts 200 nA through Rf.
    subject = front_end(a2=2e5, a3=3e11, leakage=100e-9)
    assert model.readout(subject, 300e-9) == pytest.approx(0.25e-3 - 1.052e6 * 200e-9, rel=1e-12)


# CALIBRATION
def test_calibrate_linear_front_end():
    # The leakage shows up in the offset as +Rf I_leak.
    gain, offset = model.calibrate(front_end(leakage=50e-12))
    assert gain == pytest.approx(-1e6, rel=1e-9)
    assert offset == pytest.approx(0.25e-3 + 50e-6, rel=1e-9)


def test_calibrate_cubic_front_end():
    # Gain -Rf (1 + a3 c^2), offset Vos - Rf a2 c^2, c the calibration current
    gain, offset = model.calibrate(front_end(a2=2e5, a3=3e11))
    assert gain == pytest.approx(-1e6 * (1 + 3e11 * CALIBRATION**2), rel=1e-9)
    assert offset == pytest.approx(0.25e-3 - 1e6 * 2e5 * CALIBRATION**2, rel=1e-9)


def test_readout_error_linear_is_zero():
    currents = np.linspace(-FULL_SCALE, FULL_SCALE, 61)
    errors = model.readout_error_pct(front_end(leakage=50e-12), currents)
    assert np.max(np.abs(errors)) < 1e-7


def test_readout_error_cubic():
    # Reading (I + a3 I^3) / (1 + a3 c^2): zero at 0 and at the calibration points, 2.0114 % at full scale
    errors = model.readout_error_pct(front_end(a3=3e11), [-CALIBRATION, 0.0, CALIBRATION, FULL_SCALE, -FULL_SCALE])
    assert errors[:3] == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)
    assert errors[3:] == pytest.approx([2.0114229, -2.0114229], rel=1e-6)


def test_readout_error_square():
    # Reading I + a2 (I^2 - c^2): -1.5 % at zero, +4.5 % at full scale
    errors = model.readout_error_pct(front_end(a2=2e5), [0.0, FULL_SCALE, -FULL_SCALE])
    assert errors == pytest.approx([-1.5, 4.5, 4.5], rel=1e-6)


# POTENTIAL ERROR
def test_potential_error():
    # RE at 1 mV + 2000 V/A I, WE at 0.25 mV - 500 V/A I
    errors = model.potential_error(front_end(), [0.0, 200e-9, -200e-9])
    assert errors == pytest.approx([0.75e-3, 1.25e-3, 0.25e-3], rel=1e-9)


def test_potential_error_with_the_amplifiers_swapped():
    subject = front_end()
    swapped = replace(subject, tia=subject.control, control=subject.tia)
    errors = model.potential_error(swapped, [0.0, 200e-9, -200e-9])
    assert errors == pytest.approx([-0.75e-3, -1.25e-3, -0.25e-3], rel=1e-9)


# RANGE 2
def test_full_scales():
    assert model.FULL_SCALES == {0: 300e-9, 1: 3e-6}


def test_admittance_tia_with_the_range_2_feedback():
    # 1/10 MOhm + 1/100 kOhm, and w (Cdl + Cf + Cf2) = 2 pi 100 Hz 1.175 nF
    subject = front_end(rf=100e3, cf=175e-12)
    assert model.admittance_tia(subject, 0.0) == pytest.approx(1.01e-5 + 0j, rel=1e-12)
    assert model.admittance_tia(subject, 100.0) == pytest.approx(1.01e-5 + 7.3827427359e-7j, rel=1e-9)


def test_rf_noise_term_with_the_range_2_feedback():
    assert model.noise_terms(front_end(rf=100e3), 100.0)["rf"] == pytest.approx(1.6567788e-25, rel=1e-6)


def test_readout_error_cubic_in_range_2():
    # a3 a hundred times smaller over ten times the current gives the range-1 errors of the same shape
    currents = [-1.5e-6, 0.0, 1.5e-6, 3e-6, -3e-6]
    errors = model.readout_error_pct(front_end(rf=100e3, a3=3e9), currents, full_scale=3e-6)
    assert errors[:3] == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)
    assert errors[3:] == pytest.approx([2.0114229, -2.0114229], rel=1e-6)


def test_readout_error_square_in_range_2():
    # Reading I + a2 (I^2 - c^2) with c = 1.5 uA: -1.5 % at zero, +4.5 % at full scale
    errors = model.readout_error_pct(front_end(rf=100e3, a2=2e4), [0.0, 3e-6, -3e-6], full_scale=3e-6)
    assert errors == pytest.approx([-1.5, 4.5, 4.5], rel=1e-6)


def test_readout_error_takes_range_1_by_default():
    subject = front_end(a2=2e5, a3=3e11)
    currents = [-300e-9, 50e-9, 300e-9]
    assert model.readout_error_pct(subject, currents) == pytest.approx(
        model.readout_error_pct(subject, currents, full_scale=300e-9), rel=1e-12)
