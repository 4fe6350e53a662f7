import math
import re
from pathlib import Path

import numpy as np
import pytest

from tubcell import characterise
from tubcell.model import BOLTZMANN
from tubcell.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(-1, 2, 61)
TEMPERATURE = 343.15  # K


def rf_cf(frequency, rf=678e3, cf=92e-12):
    return rf / (1 + 2j * math.pi * frequency * rf * cf)


def current_sweep(points=61):
    return np.linspace(-300e-9, 300e-9, points)


# FLICKER AND WHITE
@pytest.mark.parametrize("flicker, white", [(3e-12, 1.7e-14), (1e-15, 1e-14), (2e-12, 0.0), (0.0, 5e-14)])
def test_flicker_white_recovered(flicker, white):
    density = flicker / FREQUENCY + white
    fitted = characterise.fit_flicker_white(FREQUENCY, density)
    assert fitted == pytest.approx((flicker, white), rel=1e-9, abs=1e-24)


@pytest.mark.parametrize("sign", [-1.0, 0.0])
def test_flicker_white_non_positive_density_fails(sign):
    density = 3e-12 / FREQUENCY + 1.7e-14
    density[20] *= sign
    with pytest.raises(MeasurementError, match="positive"):
        characterise.fit_flicker_white(FREQUENCY, density)


def test_flicker_white_non_positive_frequency_fails():
    frequency = np.linspace(0, 100, 61)
    with pytest.raises(MeasurementError, match="positive"):
        characterise.fit_flicker_white(frequency, np.full_like(frequency, 1e-14))


@pytest.mark.parametrize("damage", ["nan", "short", "lengths"])
def test_flicker_white_garbled_record_fails(damage):
    frequency, density = FREQUENCY.copy(), 3e-12 / FREQUENCY + 1.7e-14
    if damage == "nan":
        density[10] = np.nan
    elif damage == "short":
        frequency, density = frequency[:2], density[:2]
    else:
        density = density[:-1]
    with pytest.raises(MeasurementError):
        characterise.fit_flicker_white(frequency, density)


# RESISTOR NOISE
def test_resistor_noise_removed_exactly():
    impedance = rf_cf(FREQUENCY)
    amplifier = 3e-12 / FREQUENCY + 1.7e-14
    density = amplifier + 4 * BOLTZMANN * TEMPERATURE * impedance.real
    remainder = characterise.without_resistor_noise(FREQUENCY, density, impedance, TEMPERATURE)
    assert remainder == pytest.approx(amplifier, rel=1e-9)


def test_resistor_noise_is_taken_at_the_temperature():
    impedance = rf_cf(FREQUENCY)
    density = 1.7e-14 + 4 * BOLTZMANN * 300.0 * impedance.real
    remainder = characterise.without_resistor_noise(FREQUENCY, density, impedance, 300.0)
    assert remainder == pytest.approx(np.full_like(FREQUENCY, 1.7e-14), rel=1e-9)


def test_resistor_noise_above_measured_fails():
    impedance = rf_cf(FREQUENCY)
    density = 0.5 * 4 * BOLTZMANN * TEMPERATURE * impedance.real
    with pytest.raises(MeasurementError, match="exceeds"):
        characterise.without_resistor_noise(FREQUENCY, density, impedance, TEMPERATURE)


def test_resistor_noise_on_another_grid_fails():
    impedance = rf_cf(FREQUENCY[:-1])
    with pytest.raises(MeasurementError, match="grids"):
        characterise.without_resistor_noise(FREQUENCY, np.full_like(FREQUENCY, 1e-13), impedance, TEMPERATURE)


def test_resistor_noise_with_negative_impedance_fails():
    density = 1.7e-14 + 4 * BOLTZMANN * TEMPERATURE * rf_cf(FREQUENCY).real
    impedance = -rf_cf(FREQUENCY)
    with pytest.raises(MeasurementError):
        characterise.without_resistor_noise(FREQUENCY, density, impedance, TEMPERATURE)


# FEEDBACK CAPACITANCE
@pytest.mark.parametrize("cf", [92e-12, 100e-12])
def test_feedback_capacitance(cf):
    assert characterise.feedback_capacitance(FREQUENCY, rf_cf(FREQUENCY, cf=cf)) == pytest.approx(cf, rel=1e-9)


def test_feedback_capacitance_with_the_sign_of_out_fails():
    # OUT/I(SUM) is -Z; handed over without its sign the capacitance comes out negative.
    with pytest.raises(MeasurementError, match="capacitance"):
        characterise.feedback_capacitance(FREQUENCY, -rf_cf(FREQUENCY))


def test_feedback_capacitance_of_a_resistor_fails():
    with pytest.raises(MeasurementError, match="capacitance"):
        characterise.feedback_capacitance(FREQUENCY, np.full(FREQUENCY.shape, 1e6 + 0j))


def test_feedback_capacitance_garbled_impedance_fails():
    impedance = rf_cf(FREQUENCY)
    impedance[30] = np.nan
    with pytest.raises(MeasurementError):
        characterise.feedback_capacitance(FREQUENCY, impedance)


# DEVICE NOISE
@pytest.fixture(scope="module")
def printed():
    return (CASES / "model_noise_print.txt").read_text()


def test_device_noise_leaves_out_parts(printed):
    totals, whole = characterise.device_noise(printed)
    assert whole == 1.4294446242e-11
    assert len(totals) == 132
    assert not [name for name in totals if " " in name or characterise.COMPONENT.search(name)]
    assert totals["n.xdut.xbias.xctrl.nsg13_lv_pmos"] == 1.0907594449e-13
    assert totals["n.xdut.xtia.x38.nr1"] == 1.6714829180e-12
    assert totals["r.xcell.rct"] == 1.3754331274e-12


def test_device_noise_sums_to_the_total(printed):
    totals, whole = characterise.device_noise(printed)
    assert math.sqrt(sum(value**2 for value in totals.values())) == pytest.approx(whole, rel=1e-9)


def test_device_noise_groups_add_up(printed):
    totals, whole = characterise.device_noise(printed)
    groups = [r"\.xdut\.xcontrol\.", r"\.xdut\.xtia\.", r"\.xdut\.xbias\.", r"^r\.x(cell|set|we)\."]
    shares = [characterise.group_noise(totals, pattern) for pattern in groups]
    assert math.sqrt(sum(share**2 for share in shares)) == pytest.approx(whole, rel=1e-9)
    # The control OTA's share as the model bench printed it for this run
    assert shares[0] == pytest.approx(7.6706e-12, rel=1e-4)


def test_device_noise_reads_no_onoise(printed):
    lines = [line for line in printed.splitlines() if not line.startswith("inoise_total_")]
    with pytest.raises(MeasurementError, match="per-device"):
        characterise.device_noise("\n".join(lines))


def test_device_noise_without_total_fails(printed):
    text = re.sub(r"^inoise_total = .*$", "", printed, flags=re.MULTILINE)
    with pytest.raises(MeasurementError):
        characterise.device_noise(text)


def test_group_noise_rms():
    totals = {"n.xdut.xcontrol.xd1": 3e-12, "n.xdut.xcontrol.xd2": 4e-12, "n.xdut.xtia.xd1": 12e-12}
    assert characterise.group_noise(totals, r"\.xcontrol\.") == pytest.approx(5e-12, rel=1e-12)


def test_group_noise_empty_group_fails(printed):
    totals, _ = characterise.device_noise(printed)
    with pytest.raises(MeasurementError, match="no device"):
        characterise.group_noise(totals, r"\.xdut\.xspare\.")


# TRANSIMPEDANCE
@pytest.mark.parametrize("offset, rf, a2, a3", [
    (45.6e-6, 678e3, -294.8, -1.969e8),
    (-2e-3, 1.33e6, 2e5, 3e11),
    (2e-3, 1e6, -2e5, -3e11),
])
def test_transimpedance_recovered(offset, rf, a2, a3):
    through = current_sweep()
    out = offset - rf * (through + a2 * through**2 + a3 * through**3)
    fitted = characterise.fit_transimpedance(through, out)
    assert fitted[:2] == pytest.approx((offset, rf), rel=1e-9)
    assert fitted[2] == pytest.approx(a2, rel=1e-6, abs=1e-3)
    assert fitted[3] == pytest.approx(a3, rel=1e-6, abs=1e3)


def test_transimpedance_in_either_sweep_direction():
    through = current_sweep()[::-1]
    out = 1e-3 - 1e6 * (through + 1e5 * through**2 - 2e11 * through**3)
    fitted = characterise.fit_transimpedance(through, out)
    assert fitted == pytest.approx((1e-3, 1e6, 1e5, -2e11), rel=1e-6)


def test_transimpedance_rising_out_fails():
    through = current_sweep()
    with pytest.raises(MeasurementError, match="does not fall"):
        characterise.fit_transimpedance(through, 1e6 * through)


def test_transimpedance_flat_current_fails():
    with pytest.raises(MeasurementError, match="does not move"):
        characterise.fit_transimpedance(np.zeros(61), np.linspace(0.25, -0.25, 61))


def test_transimpedance_short_record_fails():
    through = current_sweep(4)
    with pytest.raises(MeasurementError):
        characterise.fit_transimpedance(through, -1e6 * through)


# VALUE AT ZERO AND SLOPE
def test_value_at_zero_between_points():
    current = np.array([-3e-7, -1e-7, 2e-7, 3e-7])
    values = np.array([1.0, 2.0, 5.0, 9.0])
    assert characterise.value_at_zero(current, values) == pytest.approx(3.0, rel=1e-12)


@pytest.mark.parametrize("current", [np.linspace(1e-9, 3e-7, 11), np.linspace(-3e-7, -1e-9, 11),
                                     np.linspace(3e-7, -3e-7, 11)])
def test_value_at_zero_without_a_rising_crossing_fails(current):
    with pytest.raises(MeasurementError, match="rise through zero"):
        characterise.value_at_zero(current, np.ones_like(current))


@pytest.mark.parametrize("gain", [453.3, -744.0])
def test_slope(gain):
    current = current_sweep()
    assert characterise.slope(current, 0.55 + gain * current) == pytest.approx(gain, rel=1e-9)


def test_slope_flat_current_fails():
    with pytest.raises(MeasurementError, match="does not move"):
        characterise.slope(np.full(61, 1e-7), np.linspace(0.5, 0.6, 61))
