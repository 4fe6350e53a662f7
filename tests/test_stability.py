import math

import numpy as np
import pytest

from test_post import assert_failed, figures, post, write_table
from tubcell.stability import EARLY, LATE, kick_figures, kick_ratio, kick_time, loop_figures
from tubcell.waveform import MeasurementError

FREQUENCY = np.logspace(0, 9, 451)


def poles(frequency, gain, *corners):
    loop = gain * np.ones_like(frequency, dtype=complex)
    for corner in corners:
        loop = loop / (1 + 1j * frequency / corner)
    return loop


def figures_of(loop, frequency=FREQUENCY):
    return loop_figures(frequency, loop.real, loop.imag)


def exact_crossover(gain, first, second):
    """Crossover and phase margin of a two-pole loop, solved in closed form."""
    a, b = 1 / first**2 + 1 / second**2, 1 / (first * second) ** 2
    square = (-a + math.sqrt(a * a + 4 * b * (gain**2 - 1))) / (2 * b)
    crossover = math.sqrt(square)
    phase = -math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return crossover, 180 + phase


# LOOP GAIN
def test_two_pole_loop_matches_the_closed_form():
    loop = poles(FREQUENCY, 1e4, 10.0, 2e5)
    crossover, margin = exact_crossover(1e4, 10.0, 2e5)
    result = figures_of(loop * poles(FREQUENCY, 1.0, 1e8, 1e8))
    assert result["crossings"] == 1
    assert result["ugf_hz"] == pytest.approx(crossover, rel=0.01)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_three_equal_poles_give_the_textbook_gain_margin():
    # Three equal poles reach -180 deg at sqrt(3) times the pole, where |T| is the gain over 8.
    loop = poles(FREQUENCY, 4.0, 1e4, 1e4, 1e4)
    assert figures_of(loop)["gain_margin_db"] == pytest.approx(20 * math.log10(8 / 4.0), abs=0.05)


def test_gain_margin_halves_with_twice_the_gain():
    once = figures_of(poles(FREQUENCY, 2.0, 1e4, 1e4, 1e4))["gain_margin_db"]
    twice = figures_of(poles(FREQUENCY, 4.0, 1e4, 1e4, 1e4))["gain_margin_db"]
    assert once - twice == pytest.approx(20 * math.log10(2), abs=0.05)


def resonant(frequency, gain, centre, height):
    """A second-order peak of `height` at `centre` on a one-pole loop, so that T rises above 0 dB again."""
    peak = 1 / (1 - (frequency / centre) ** 2 + 1j * frequency / (centre * height))
    return poles(frequency, gain, 10.0, 1e7, 1e7) * peak


def test_a_second_crossing_is_counted_and_its_margin_taken():
    loop = resonant(FREQUENCY, 1e4, 1e6, 30.0)
    result = figures_of(loop)
    magnitude = np.abs(loop)
    assert result["crossings"] == 3
    assert magnitude[FREQUENCY > 1e5].max() > 1
    assert result["ugf_hz"] > 5e5
    assert result["pm_deg"] < figures_of(poles(FREQUENCY, 1e4, 10.0, 1e7, 1e7))["pm_deg"]


def profile(magnitude_points, phase_points, frequency=FREQUENCY):
    """A loop gain whose dB and degrees are piecewise linear in log frequency."""
    decades = np.log10(frequency)
    magnitude = np.interp(decades, *zip(*magnitude_points))
    phase = np.interp(decades, *zip(*phase_points))
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


# Three crossings, at 10^2.743, 10^3.7 and 10^5.45 Hz.
MAGNITUDE = [(0, 60), (3.2, -10), (4.2, 10), (5.2, 10), (6.2, -30), (9, -60)]


@pytest.mark.parametrize("phases, margin, gain_margin", [
    ([(0, -60), (2.8, -150), (3.8, -120), (5.6, -100), (9, -260)], 180 - 60 - 90 * 2.743 / 2.8,
     30 + 30 * (5.6 + 80 * 3.4 / 160 - 6.2) / 2.8),
    ([(0, -60), (2.8, -100), (3.8, -120), (5.6, -150), (9, -260)], 180 - 120 - 30 * 1.65 / 1.8,
     30 + 30 * (5.6 + 30 * 3.4 / 110 - 6.2) / 2.8),
], ids=["first crossing worst", "last crossing worst"])
def test_the_worst_of_several_crossings_is_taken_in_either_order(phases, margin, gain_margin):
    result = figures_of(profile(MAGNITUDE, phases))
    assert result["crossings"] == 3
    assert result["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert result["ugf_hz"] == pytest.approx(10**5.45, rel=0.01)
    assert result["gain_margin_db"] == pytest.approx(gain_margin, abs=0.5)


def test_a_sweep_that_ends_above_the_tail_fails():
    # A feed-through of 0.3 levels the gain at -10.5 dB, as one voltage source reads a loop.
    with pytest.raises(MeasurementError, match="last decade"):
        figures_of(poles(FREQUENCY, 1e4, 10.0, 2e5, 1e8) + 0.3)


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="negative feedback"):
        figures_of(-poles(FREQUENCY, 1e4, 10.0, 2e5, 1e8))


def test_a_loop_below_unity_fails():
    with pytest.raises(MeasurementError, match="negative feedback"):
        figures_of(poles(FREQUENCY, 0.5, 10.0, 2e5, 1e8))


def test_a_loop_without_phase_crossover_fails():
    with pytest.raises(MeasurementError, match="gain margin"):
        figures_of(poles(FREQUENCY, 1e4, 10.0, 1e6))


@pytest.mark.parametrize("broken", ["nan", "decreasing", "short"])
def test_a_garbled_sweep_fails(broken):
    loop = poles(FREQUENCY, 1e4, 10.0, 2e5, 1e8)
    frequency = FREQUENCY.copy()
    if broken == "nan":
        loop[100] = complex(np.nan, 0)
    elif broken == "decreasing":
        frequency[200], frequency[201] = frequency[201], frequency[200]
    else:
        frequency, loop = frequency[:10], loop[:10]
    with pytest.raises(MeasurementError):
        loop_figures(frequency, loop.real, loop.imag)


# KICK
def kick_record(tau=100e-6, ringing=0.0, growth=0.0, stop=1.9e-3):
    time = np.arange(0, stop + 0.5e-7, 1e-7)
    kick = np.where((time >= 50e-6) & (time < 52e-6), 100e-9, 0.0)
    setpoint = np.where(time >= 1e-3, 0.551, 0.55)
    after_kick = np.clip(time - 52e-6, 0, None)
    after_step = np.clip(time - 1e-3, 0, None)
    out = 0.55 - 2e-3 * np.exp(-after_kick / tau) * (time >= 52e-6)
    re = 0.55 + 1e-3 * (1 - np.exp(-after_step / 80e-6)) * (time >= 1e-3)
    if ringing:
        out = out + ringing * np.sin(2 * np.pi * 7e5 * after_kick) * np.exp(growth * after_kick) * (time >= 52e-6)
    return time, np.full_like(time, stop), kick, setpoint, out, re


def test_a_decay_gives_its_exponential():
    time, stop, kick, setpoint, out, re = kick_record(tau=100e-6)
    result = kick_figures(time, stop, kick, setpoint, out, re)
    start = kick_time(time, kick)
    expected = (math.exp(-(start + LATE[0] - 52e-6) / 100e-6) - math.exp(-(start + LATE[1] - 52e-6) / 100e-6)) / 1.0
    assert result["tia_ratio"] == pytest.approx(expected, rel=0.05)
    assert result["tia_ratio"] < 0.01
    step = kick_time(time, setpoint) - 1e-3
    late = math.exp(-(LATE[0] + step) / 80e-6) - math.exp(-(LATE[1] + step) / 80e-6)
    assert result["control_ratio"] == pytest.approx(late / (1 - math.exp(-(EARLY[1] + step) / 80e-6)), rel=0.02)


def test_a_slower_decay_reads_larger():
    slow = kick_figures(*kick_record(tau=140e-6))["tia_ratio"]
    fast = kick_figures(*kick_record(tau=100e-6))["tia_ratio"]
    assert slow > 4 * fast


def test_a_sustained_ringing_fails_the_row():
    result = kick_figures(*kick_record(ringing=0.09))
    assert result["tia_ratio"] > 0.5


def test_a_growing_ringing_reads_above_one():
    assert kick_figures(*kick_record(ringing=1e-3, growth=3e3))["tia_ratio"] > 1


def test_the_kick_is_timed_at_half_its_move_either_sign():
    time = np.linspace(0, 1e-3, 1001)
    rising = np.clip((time - 100e-6) / 10e-6, 0, 1)
    assert kick_time(time, rising) == pytest.approx(105e-6)
    assert kick_time(time, 0.5 - 0.5 * rising) == pytest.approx(105e-6)


def test_a_record_that_stops_short_fails():
    time, stop, kick, setpoint, out, re = kick_record()
    with pytest.raises(MeasurementError, match="scheduled stop"):
        kick_figures(time, stop * 2, kick, setpoint, out, re)


def test_a_late_window_past_the_step_fails():
    time, stop, kick, setpoint, out, re = kick_record()
    setpoint = np.where(time >= 0.5e-3, 0.551, 0.55)
    with pytest.raises(MeasurementError, match="late window"):
        kick_figures(time, stop, kick, setpoint, out, re)


def test_no_kick_fails():
    time, stop, kick, setpoint, out, re = kick_record()
    with pytest.raises(MeasurementError, match="never moves"):
        kick_figures(time, stop, kick * 0, setpoint, out, re)


def test_a_response_that_never_moves_fails():
    time = np.linspace(0, 1e-3, 10001)
    with pytest.raises(MeasurementError, match="does not move"):
        kick_ratio(time, np.full_like(time, 0.55), 50e-6)


def test_overlapping_windows_fail():
    time = np.linspace(0, 1e-3, 10001)
    with pytest.raises(MeasurementError, match="one after the other"):
        kick_ratio(time, np.sin(time), 50e-6, early=EARLY, late=(50e-6, 200e-6))


# POST
def test_the_loop_post_prints_every_figure(tmp_path):
    loop = poles(FREQUENCY, 1e4, 10.0, 2e5, 1e8)
    write_table(tmp_path / "loop_tia.txt", {"frequency": FREQUENCY, "loop_real": loop.real, "loop_imag": loop.imag})
    values = figures(post(tmp_path, "loop_tia"))
    assert set(values) == {"ugf_hz", "pm_deg", "crossings", "gain_margin_db"}
    assert values["crossings"] == 1


def test_the_loop_post_fails_on_a_missing_column(tmp_path):
    loop = poles(FREQUENCY, 1e4, 10.0, 2e5, 1e8)
    write_table(tmp_path / "loop_control.txt", {"frequency": FREQUENCY, "loop_real": loop.real})
    assert_failed(post(tmp_path, "loop_control"))


def test_the_kick_post_prints_both_ratios(tmp_path):
    names = ["time", "stop_time", "kick", "setpoint", "out", "re"]
    write_table(tmp_path / "kick.txt", dict(zip(names, kick_record())))
    values = figures(post(tmp_path, "kick"))
    assert set(values) == {"tia_ratio", "control_ratio"}
    assert values["tia_ratio"] < 0.1 and values["control_ratio"] < 0.1
