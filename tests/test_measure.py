import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tubcell import measure
from tubcell.waveform import MeasurementError, read_table

CASES = Path(__file__).parent / "cases"
FULL_SCALE = 300e-9


# RANGES
@pytest.mark.parametrize("level, scale", [(0, 1), (1, 10)])
def test_range_scale(level, scale):
    assert measure.range_scale(level) == scale


@pytest.mark.parametrize("level", [2, -1, 0.5, None])
def test_range_scale_of_no_range(level):
    with pytest.raises(MeasurementError, match="neither 0"):
        measure.range_scale(level)


# LINEARITY
def sweep(points=601):
    isource = np.linspace(-FULL_SCALE, FULL_SCALE, points)
    return isource, isource.copy()


def test_line_has_no_nonlinearity():
    isource, iwe = sweep()
    assert measure.nonlinearity_pct(isource, iwe, 0.55 - 1e6 * iwe) < 1e-9


@pytest.mark.parametrize("transimpedance", [-1e6, 1e6])
def test_cubic_bow(transimpedance):
    # A bow of c (x/FS)^3 is best fitted by 0.6 c x/FS and leaves 0.4 c at both ends of the sweep.
    isource, iwe = sweep()
    bow = 3e-3
    out = 0.55 + transimpedance * iwe + bow * (iwe / FULL_SCALE) ** 3
    slope = abs(transimpedance + 0.6 * bow / FULL_SCALE)
    expected = 100 * 0.4 * bow / slope / FULL_SCALE
    assert measure.nonlinearity_pct(isource, iwe, out) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("first, last", [(2e-3, -1e-3), (-1e-3, 2e-3)])
def test_worst_deviation_at_either_end(first, last):
    isource, iwe = sweep()
    out = 0.55 - 1e6 * iwe
    out[50] += first
    out[-50] += last
    expected = 100 * 2e-3 / 1e6 / FULL_SCALE
    assert measure.nonlinearity_pct(isource, iwe, out) == pytest.approx(expected, rel=0.01)


def test_nonlinearity_uses_the_probe_current():
    # The probe carries 10 % less than the source, so the slope against iwe is 1.11 MOhm.
    isource, _ = sweep()
    iwe = 0.9 * isource
    out = 0.55 - 1e6 * isource
    out[0] += 1e-3
    expected = 100 * 1e-3 / (1e6 / 0.9) / FULL_SCALE
    assert measure.nonlinearity_pct(isource, iwe, out) == pytest.approx(expected, rel=0.01)


def test_partial_sweep_fails():
    isource = np.linspace(-100e-9, 100e-9, 21)
    with pytest.raises(MeasurementError, match="full scale"):
        measure.nonlinearity_pct(isource, isource, -1e6 * isource)


def test_flat_output_fails():
    isource, iwe = sweep(21)
    with pytest.raises(MeasurementError, match="does not follow"):
        measure.nonlinearity_pct(isource, iwe, np.full_like(iwe, 0.55))


def test_too_few_points_fail():
    isource, iwe = sweep(3)
    with pytest.raises(MeasurementError, match="too few"):
        measure.nonlinearity_pct(isource, iwe, -1e6 * iwe)


# SETTLING
def step_record(deviation, start=1e-3, stop=4e-3, sample=1e-6, edge=1e-6, change=0.02, final=20e-9,
                before=lambda ahead: 0 * ahead):
    """A set-point step at `start` and icell = final + deviation(time after the step), with the
    stop column that the deck writes.

    Before the step icell is final - 20 nA + before(time ahead of the step).
    """
    time = np.arange(0, stop + sample / 2, sample)
    setpoint = np.clip((time - start) / edge, 0, 1) * change
    after = np.maximum(time - (start + edge / 2), 0)
    resting = time < start + sample / 2
    icell = np.where(resting, final - 20e-9 + before(start - time), final + deviation(after))
    return time, setpoint, icell, np.full_like(time, stop)


def cut(record, share):
    """The first `share` of every column of a record, as a transient that stopped early leaves it."""
    length = int(share * len(record[0]))
    return tuple(column[:length] for column in record)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("change", [0.02, -0.02])
@pytest.mark.parametrize("edge", [1e-6, 100e-6])
def test_exponential_settling(sign, change, edge):
    # The response starts halfway up the edge, where the step is timed.
    amplitude, tau = 100e-9, 100e-6
    record = step_record(lambda after: sign * amplitude * np.exp(-after / tau), edge=edge, change=change)
    expected = tau * math.log(amplitude / 3e-9) * 1e3
    assert measure.settle_ms(*record) == pytest.approx(expected, rel=2e-3)


def test_ringing_takes_the_last_exit():
    amplitude, tau, period = 100e-9, 150e-6, 200e-6

    def ringing(after):
        return amplitude * np.exp(-after / tau) * np.cos(2 * np.pi * after / period)

    fine = np.arange(0, 3e-3, 1e-9)
    expected = fine[np.flatnonzero(np.abs(ringing(fine)) > 3e-9)[-1]] * 1e3
    result = measure.settle_ms(*step_record(ringing))
    assert result == pytest.approx(expected, abs=1e-3)
    # Its envelope alone would settle later, and the first exit much earlier.
    assert expected < tau * math.log(amplitude / 3e-9) * 1e3
    assert expected > 0.3


def test_uneven_steps_and_a_late_step():
    amplitude, tau = 50e-9, 200e-6
    record = step_record(lambda after: amplitude * np.exp(-after / tau), start=2e-3, stop=5e-3)
    keep = np.ones_like(record[0], dtype=bool)
    keep[2500:3500:3] = False
    expected = tau * math.log(amplitude / 3e-9) * 1e3
    assert measure.settle_ms(*(column[keep] for column in record)) == pytest.approx(expected, rel=3e-3)


def test_rc_cell_written_by_ngspice(tmp_path):
    shutil.copy(CASES / "rc_step.spice", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_step.spice"], cwd=tmp_path, check=True, capture_output=True)
    names = ["time", "setpoint", "icell", "stop_time"]
    columns = read_table(tmp_path / "rc_step.txt", names)
    tau = 1 / (1 / 100e3 + 1 / 1e6) * 1e-9
    excess = 0.02 / 100e3 - 0.02 / 1.1e6
    expected = tau * math.log(excess / 3e-9) * 1e3
    assert measure.settle_ms(*(columns[name] for name in names)) == pytest.approx(expected, rel=1e-3)
    assert columns["stop_time"] == pytest.approx(np.full_like(columns["time"], 3e-3), rel=1e-9)


def test_drift_in_final_window_fails():
    record = step_record(lambda after: 100e-9 * np.exp(-after / 100e-6) + 50e-6 * after)
    with pytest.raises(MeasurementError, match="not settled"):
        measure.settle_ms(*record)


def test_no_step_fails():
    time, _, icell, stop = step_record(lambda after: 0 * after)
    with pytest.raises(MeasurementError, match="does not step"):
        measure.settle_ms(time, np.zeros_like(time), icell, stop)


def test_no_response_fails():
    with pytest.raises(MeasurementError, match="never leaves"):
        measure.settle_ms(*step_record(lambda after: 1e-9 * np.exp(-after / 1e-4)))


def test_step_inside_final_window_fails():
    with pytest.raises(MeasurementError, match="record ends"):
        measure.settle_ms(*step_record(lambda after: 0 * after, start=3.9e-3))


# The step is halfway up its 1 us edge at 1.0005 ms, so the record must run to 3.2005 ms: the
# 2 ms settling limit and the 200 us final window. Its stop is where the deck scheduled it.
def test_record_just_past_the_settling_limit_and_the_final_window():
    record = step_record(lambda after: 100e-9 * np.exp(-after / 100e-6), stop=3.201e-3)
    expected = 100e-6 * math.log(100 / 3) * 1e3
    assert measure.settle_ms(*record) == pytest.approx(expected, rel=2e-3)


def test_record_short_of_the_settling_limit_and_the_final_window_fails():
    record = step_record(lambda after: 100e-9 * np.exp(-after / 100e-6), stop=3.199e-3)
    with pytest.raises(MeasurementError, match="short of the 2 ms settling limit"):
        measure.settle_ms(*record)


@pytest.mark.parametrize("share", [0.3, 0.6, 0.95])
def test_cut_step_record_fails(share):
    record = cut(step_record(lambda after: 100e-9 * np.exp(-after / 100e-6), before=decay(100e-9)), share)
    with pytest.raises(MeasurementError, match="before its scheduled stop at 4 ms"):
        measure.settle_ms(*record)
    with pytest.raises(MeasurementError, match="before its scheduled stop at 4 ms"):
        measure.prestep_na(*record)


def test_step_record_with_a_changing_stop_fails():
    time, setpoint, icell, stop = step_record(lambda after: 100e-9 * np.exp(-after / 100e-6))
    stop[-100:] = 3e-3
    with pytest.raises(MeasurementError, match="stop time changes"):
        measure.settle_ms(time, setpoint, icell, stop)
    with pytest.raises(MeasurementError, match="stop time changes"):
        measure.prestep_na(time, setpoint, icell, stop)


def test_step_record_with_a_short_stop_column_fails():
    time, setpoint, icell, stop = step_record(lambda after: 100e-9 * np.exp(-after / 100e-6))
    with pytest.raises(MeasurementError, match="differ in length"):
        measure.settle_ms(time, setpoint, icell, stop[:-1])


# BEFORE THE STEP
def decay(amplitude, tau=200e-6, start=1e-3):
    """A start-up transient that began at time 0, as a function of the time ahead of the step."""
    return lambda ahead: amplitude * np.exp(-(start - ahead) / tau)


@pytest.mark.parametrize("amplitude", [100e-9, -100e-9])
@pytest.mark.parametrize("change", [0.02, -0.02])
def test_prestep_decay(amplitude, change):
    # Over the 0.5 ms before a step at 1 ms, e^(-t/0.2 ms) falls from e^-2.5 to e^-5.
    record = step_record(lambda after: 100e-9 * np.exp(-after / 100e-6), change=change, before=decay(amplitude))
    expected = 100 * (math.exp(-2.5) - math.exp(-5))
    assert measure.prestep_na(*record) == pytest.approx(expected, rel=1e-6)


def test_prestep_window():
    record = step_record(lambda after: 0 * after, before=decay(100e-9))
    expected = 100 * (math.exp(-4) - math.exp(-5))
    assert measure.prestep_na(*record, window=200e-6) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("early, late", [(4e-9, -1.5e-9), (-1.5e-9, 4e-9)])
def test_prestep_worst_of_either_sign(early, late):
    def bumps(ahead):
        return np.where(np.abs(ahead - 400e-6) < 5e-6, early, 0) + np.where(np.abs(ahead - 100e-6) < 5e-6, late, 0)

    record = step_record(lambda after: 100e-9 * np.exp(-after / 100e-6), before=bumps)
    assert measure.prestep_na(*record) == pytest.approx(4.0, rel=1e-9)


def test_prestep_reference_is_where_the_set_point_starts_to_move():
    # The response during a 100 us edge and a large early transient outside the window are
    # not counted, and the resting value at the edge is the reference.
    def before(ahead):
        return np.where(ahead > 600e-6, 300e-9, 0) + np.where(ahead < 2e-6, 0, 1e-9)

    record = step_record(lambda after: 200e-9 * np.exp(-after / 100e-6), edge=100e-6, before=before)
    assert measure.prestep_na(*record) == pytest.approx(1.0, rel=1e-9)


def test_prestep_of_an_rc_cell_written_by_ngspice(tmp_path):
    shutil.copy(CASES / "rc_prestep.spice", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_prestep.spice"], cwd=tmp_path, check=True, capture_output=True)
    names = ["time", "setpoint", "icell", "stop_time"]
    columns = read_table(tmp_path / "rc_prestep.txt", names)
    tau = 1 / (1 / 100e3 + 1 / 1e6) * 10e-9
    excess = 0.01 / 100e3 - 0.01 / 1.1e6
    expected = excess * (math.exp(-1e-3 / tau) - math.exp(-1.5e-3 / tau)) * 1e9
    assert measure.prestep_na(*(columns[name] for name in names)) == pytest.approx(expected, rel=2e-3)


def test_prestep_window_before_the_record_fails():
    record = step_record(lambda after: 0 * after, start=0.3e-3)
    with pytest.raises(MeasurementError, match="starts to move"):
        measure.prestep_na(*record)


def test_prestep_without_a_step_fails():
    time, _, icell, stop = step_record(lambda after: 0 * after)
    with pytest.raises(MeasurementError, match="does not step"):
        measure.prestep_na(time, np.zeros_like(time), icell, stop)


def test_prestep_sparse_record_fails():
    record = step_record(lambda after: 0 * after, sample=100e-6, edge=100e-6)
    with pytest.raises(MeasurementError, match="fewer than 10"):
        measure.prestep_na(*record)


# PLATEAUS AND READOUT
GAIN, OFFSET = 0.8, 4e-9  # true iwe = GAIN * iread + OFFSET


def function_record(plateaus, duration=1e-3, edge=10e-6, sample=2e-6, feedback=1e6):
    """Plateaus of (setpoint V, isource A, potential error V, readout error A), with edges between,
    and the stop column that the deck writes, at the end of the last plateau. OUT reads the current
    through `feedback`.

    The first 70 % of every plateau carries a large disturbance on every measured column, which
    the last quarter must not see.
    """
    corners_time, setpoints, sources = [], [], []
    for number, (setpoint, isource, _, _) in enumerate(plateaus):
        begin = number * (duration + edge)
        corners_time += [begin, begin + duration]
        setpoints += [setpoint, setpoint]
        sources += [isource, isource]
    time = np.arange(0, corners_time[-1] + sample / 2, sample)
    setpoint = np.interp(time, corners_time, setpoints)
    isource = np.interp(time, corners_time, sources)

    index = np.minimum((time // (duration + edge)).astype(int), len(plateaus) - 1)
    potential_error = np.array([plateau[2] for plateau in plateaus])[index]
    readout_error = np.array([plateau[3] for plateau in plateaus])[index]
    early = (time - index * (duration + edge)) < 0.7 * duration

    we = np.full_like(time, 0.45)
    re = we + setpoint + potential_error + np.where(early, 0.05, 0)
    iwe = isource + (re - we) / 1e6
    iread = (iwe - OFFSET) / GAIN + readout_error / GAIN + np.where(early, 100e-9, 0)
    vwe = np.full_like(time, 0.55)
    out = vwe - feedback * iread
    return time, setpoint, isource, re, we, iwe, out, vwe, np.full_like(time, corners_time[-1])


CALIBRATION = [(0.0, -200e-9, 0.4e-3, 0.0), (0.0, 200e-9, -0.3e-3, 0.0)]


def test_function_known_errors():
    judged = [(0.2, 100e-9, 1.1e-3, 0.6e-9), (0.2, -300e-9, -0.5e-3, -0.9e-9), (-0.2, 0.0, 0.2e-3, 0.3e-9)]
    readout, potential = measure.function_errors(*function_record(CALIBRATION + judged))
    assert readout == pytest.approx(100 * 0.9e-9 / FULL_SCALE, rel=1e-3)
    assert potential == pytest.approx(1.1, rel=1e-3)


@pytest.mark.parametrize("first, last", [(-2.5e-9, 1.0e-9), (1.0e-9, -2.5e-9)])
def test_worst_readout_first_or_last(first, last):
    judged = [(0.1, 50e-9, 0.0, first), (0.0, 0.0, 0.0, 0.2e-9), (-0.1, -50e-9, 0.0, last)]
    readout, _ = measure.function_errors(*function_record(CALIBRATION + judged))
    assert readout == pytest.approx(100 * 2.5e-9 / FULL_SCALE, rel=1e-3)


@pytest.mark.parametrize("first, last", [(-3e-3, 1e-3), (1e-3, 3e-3)])
def test_worst_potential_first_or_last(first, last):
    calibration = [(0.0, -200e-9, first, 0.0), (0.0, 200e-9, 0.1e-3, 0.0)]
    judged = [(0.1, 50e-9, 0.2e-3, 0.0), (-0.1, -50e-9, last, 0.0)]
    _, potential = measure.function_errors(*function_record(calibration + judged))
    assert potential == pytest.approx(3.0, rel=1e-3)


def test_function_errors_in_range_2():
    # Ten times the currents through a tenth of Rf, judged in % of 3 uA.
    calibration = [(0.0, -2e-6, 0.4e-3, 0.0), (0.0, 2e-6, -0.3e-3, 0.0)]
    judged = [(0.2, 1e-6, 1.1e-3, 6e-9), (0.2, -3e-6, -0.5e-3, -9e-9)]
    record = function_record(calibration + judged, feedback=1e5)
    readout, potential = measure.function_errors(*record, full_scale=3e-6, feedback=1e5)
    assert readout == pytest.approx(100 * 9e-9 / 3e-6, rel=1e-3)
    assert potential == pytest.approx(1.1, rel=1e-3)


def test_judged_against_the_probe_not_the_source():
    # At 200 mV the cell's Rct adds 200 nA to the WE lead, so a reading judged against the
    # source current would be 67 % off; the calibration uses the probe too.
    judged = [(0.2, -100e-9, 0.0, 0.0)]
    readout, _ = measure.function_errors(*function_record(CALIBRATION + judged))
    assert readout < 1e-6


def test_calibration_with_a_potential_error():
    # A part whose cell potential is 4 mV off puts 4 nA of Rct current into the WE lead on every
    # plateau. Calibrated against the commanded source, every later reading would be 4 nA (1.3 %
    # of full scale) low; calibrated against the probe, nothing is left.
    calibration = [(0.0, -200e-9, 4e-3, 0.0), (0.0, 200e-9, 4e-3, 0.0)]
    judged = [(0.0, 100e-9, 4e-3, 0.0), (0.2, -300e-9, 4e-3, 0.0)]
    readout, potential = measure.function_errors(*function_record(calibration + judged))
    assert readout < 1e-6
    assert potential == pytest.approx(4.0, rel=1e-3)


def test_plateaus_are_found_between_edges():
    record = function_record(CALIBRATION + [(0.2, 100e-9, 0.0, 0.0), (0.2, -100e-9, 0.0, 0.0)])
    plateaus = measure.find_plateaus(record[0], record[1], record[2])
    assert len(plateaus) == 4
    starts = [record[0][start] for start, _ in plateaus]
    assert starts == pytest.approx([0, 1.01e-3, 2.02e-3, 3.03e-3], abs=2.1e-6)


def test_calibration_off_zero_fails():
    plateaus = [(0.01, -200e-9, 0.0, 0.0), (0.0, 200e-9, 0.0, 0.0), (0.1, 0.0, 0.0, 0.0)]
    with pytest.raises(MeasurementError, match="calibration plateau 1"):
        measure.function_errors(*function_record(plateaus))


def test_two_plateaus_fail():
    with pytest.raises(MeasurementError, match="2 plateaus"):
        measure.function_errors(*function_record(CALIBRATION))


def test_short_plateau_fails():
    record = function_record(CALIBRATION + [(0.1, 0.0, 0.0, 0.0)], duration=20e-6, edge=10e-6, sample=1e-6)
    with pytest.raises(MeasurementError, match="fewer than 10"):
        measure.function_errors(*record)


JUDGED = [(0.2, 100e-9, 1.1e-3, 0.6e-9), (0.2, -300e-9, -0.5e-3, -0.9e-9), (-0.2, 0.0, 0.2e-3, 0.3e-9)]


@pytest.mark.parametrize("share", [0.3, 0.6, 0.95])
def test_cut_function_record_fails(share):
    # Cut at 60 % or 95 %, the record still holds the calibration and at least one judged plateau.
    record = cut(function_record(CALIBRATION + JUDGED), share)
    with pytest.raises(MeasurementError, match="before its scheduled stop at 5.04 ms"):
        measure.function_errors(*record)
    with pytest.raises(MeasurementError, match="before its scheduled stop at 5.04 ms"):
        measure.powerup_excursion_mv(*record[:5], record[-1])


def test_function_record_reaching_a_later_stop_fails():
    record = function_record(CALIBRATION + JUDGED)
    stop = np.full_like(record[0], 6e-3)
    with pytest.raises(MeasurementError, match="before its scheduled stop at 6 ms"):
        measure.function_errors(*record[:-1], stop)


def test_function_record_with_a_garbled_stop_fails():
    record = function_record(CALIBRATION + JUDGED)
    stop = record[-1].copy()
    stop[10] = np.nan
    with pytest.raises(MeasurementError, match="stop is not a finite"):
        measure.function_errors(*record[:-1], stop)


# POWER-UP
def powerup_record(bump, dip, setpoint_level=0.0, sample=2e-6):
    """A 100 us ramp of the source, a plateau to 3 ms with a bump and a dip of V(RE) - V(WE) less the
    set point, then a step of the source and a 200 mV glitch that the measurement must not see."""
    time = np.arange(0, 4e-3, sample)
    isource = np.interp(time, [0, 100e-6, 3e-3, 3.01e-3], [0, -200e-9, -200e-9, 200e-9])
    setpoint = np.full_like(time, setpoint_level)
    error = (bump * np.exp(-(((time - 0.3e-3) / 50e-6) ** 2)) + dip * np.exp(-(((time - 0.6e-3) / 50e-6) ** 2))
             + 0.2 * np.exp(-(((time - 3.5e-3) / 50e-6) ** 2)))
    we = np.full_like(time, 0.55)
    re = we + setpoint + error
    return time, setpoint, isource, re, we, np.full_like(time, time[-1])


@pytest.mark.parametrize("bump, dip, expected", [(0.08, -0.03, 80.0), (0.03, -0.08, 80.0), (-0.012, 0.005, 12.0)])
def test_powerup_excursion(bump, dip, expected):
    assert measure.powerup_excursion_mv(*powerup_record(bump, dip)) == pytest.approx(expected, rel=1e-3)


def test_powerup_excursion_takes_out_the_setpoint():
    assert measure.powerup_excursion_mv(*powerup_record(0.005, 0.0, setpoint_level=0.1)) == pytest.approx(5.0, rel=1e-3)


def test_powerup_without_a_plateau_fails():
    time, setpoint, _, re, we, stop = powerup_record(0.08, 0.0)
    with pytest.raises(MeasurementError, match="no plateau"):
        measure.powerup_excursion_mv(time, setpoint, time * 1e-4, re, we, stop)


def test_powerup_garbled_record_fails():
    time, setpoint, isource, re, we, stop = powerup_record(0.08, 0.0)
    re[100] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        measure.powerup_excursion_mv(time, setpoint, isource, re, we, stop)


def test_powerup_record_cut_inside_the_first_plateau_fails():
    # Cut at 0.5 ms, before the dip at 0.6 ms: the first plateau would end at the cut and read 30 mV.
    record = cut(powerup_record(0.03, -0.08), 0.125)
    with pytest.raises(MeasurementError, match="before its scheduled stop"):
        measure.powerup_excursion_mv(*record)


# NOISE
def test_white_noise():
    frequency = np.logspace(-2, 3, 51)
    density = np.full_like(frequency, 10e-12)
    assert measure.integrated_noise(frequency, density) == pytest.approx(10e-12 * math.sqrt(99.9), rel=1e-9)


def test_flicker_noise():
    frequency = np.logspace(-1, 2, 16)
    density = 20e-12 / np.sqrt(frequency)
    assert measure.integrated_noise(frequency, density) == pytest.approx(20e-12 * math.sqrt(math.log(1000)), rel=1e-9)


def test_noise_band_outside_record_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(MeasurementError, match="spans"):
        measure.integrated_noise(frequency, np.full_like(frequency, 1e-12))
