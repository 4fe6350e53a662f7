import json
import math

import numpy as np
import pytest

from tubcell import chrono, model
from tubcell.chrono import Step
from tubcell.waveform import MeasurementError

FULL_SCALE = 300e-9
RATE = 1000.0

# Parameters of the typical corner, as the model bench writes them.
PARAMETERS = {
    "corner": "typical",
    "temperature": 300.15,
    "cell": {"rct": 1e6, "cdl": 1e-9, "reference_resistance": 1e4},
    "tia": {"flicker": 2.845e-12, "white": 1.356e-14, "offset": 7.12e-6, "shift": 454.7},
    "control": {"flicker": 5.729e-12, "white": 1.210e-13, "offset": -2.99e-6, "shift": -598.4},
    "rf": 999556.0,
    "cf": 1.014e-10,
    "a2": -226.3,
    "a3": -2.152e8,
    "leakage": 1.84e-11,
}


def front_end(**changes):
    parameters = {**PARAMETERS, **changes}
    return model.FrontEnd(
        temperature=parameters["temperature"],
        cell=model.Cell(**parameters["cell"]),
        tia=model.Amplifier(**parameters["tia"]),
        control=model.Amplifier(**parameters["control"]),
        **{key: parameters[key] for key in ("rf", "cf", "a2", "a3", "leakage")},
    )


def silent(**changes):
    """A front end with no noise at all: no flicker, no white, no thermal noise."""
    quiet = {"flicker": 0.0, "white": 0.0, "offset": 0.0, "shift": 0.0}
    return front_end(**{"temperature": 0.0, "tia": quiet, "control": quiet, **changes})


def seconds(duration, rate=RATE):
    return np.arange(int(round(duration * rate))) / rate


# PARAMETERS
def write(tmp_path, parameters):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    return path


def test_load_gives_the_front_end(tmp_path):
    assert chrono.load(write(tmp_path, PARAMETERS)) == front_end()


@pytest.mark.parametrize("section, key", [(None, "rf"), (None, "leakage"), ("cell", "cdl"), ("tia", "flicker"),
                                          ("control", "offset")])
def test_missing_key_fails(tmp_path, section, key):
    parameters = json.loads(json.dumps(PARAMETERS))
    del (parameters[section] if section else parameters)[key]
    with pytest.raises(MeasurementError, match=f"no {section + '.' if section else ''}{key}"):
        chrono.load(write(tmp_path, parameters))


@pytest.mark.parametrize("value", ["1meg", None, True, [1e6]])
def test_garbled_value_fails(tmp_path, value):
    with pytest.raises(MeasurementError, match="rf is .* not a finite number"):
        chrono.load(write(tmp_path, {**PARAMETERS, "rf": value}))


def test_nan_value_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(PARAMETERS).replace('"a3": -215200000.0', '"a3": NaN'))
    with pytest.raises(MeasurementError, match="a3 is nan"):
        chrono.load(path)


@pytest.mark.parametrize("text", ["", "{\"rf\": 1e6", "not json"])
def test_unreadable_file_fails(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="cannot be read"):
        chrono.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot be read"):
        chrono.load(tmp_path / "parameters.json")


# BAND NOISE
def test_white_noise_of_known_density():
    # Samples of variance s^2 at rate fs have a one-sided density of 2 s^2 / fs. Over 20 s the band
    # holds 2000 bins, so the rms is known to 1.1 % (one sigma), and 5 % is four sigma.
    sigma = 10e-12
    values = np.random.default_rng(1).normal(0, sigma, 20000)
    expected = math.sqrt(2 * sigma**2 / RATE * (100 - 0.1))
    assert chrono.band_rms(values, RATE) == pytest.approx(expected, rel=0.05)


def test_sine_inside_the_band():
    time = seconds(20)
    assert chrono.band_rms(3e-12 * np.sin(2 * np.pi * 10 * time), RATE) == pytest.approx(3e-12 / math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("frequency", [0.05, 150.0, 400.0])
def test_sine_outside_the_band(frequency):
    time = seconds(20)
    inside = 2e-12 * np.sin(2 * np.pi * 20 * time)
    outside = 50e-12 * np.sin(2 * np.pi * frequency * time)
    assert chrono.band_rms(inside + outside, RATE) == pytest.approx(2e-12 / math.sqrt(2), rel=1e-6)


@pytest.mark.parametrize("frequency", [0.1, 100.0])
def test_sine_on_a_band_edge_counts_half(frequency):
    time = seconds(20)
    assert chrono.band_rms(4e-12 * np.sin(2 * np.pi * frequency * time + 0.3), RATE) == pytest.approx(2e-12, rel=1e-6)


def test_offset_is_outside_the_band():
    time = seconds(20)
    assert chrono.band_rms(1e-9 + 2e-12 * np.cos(2 * np.pi * 1 * time), RATE) == pytest.approx(
        2e-12 / math.sqrt(2), rel=1e-6)


def test_record_too_short_for_the_band_fails():
    with pytest.raises(MeasurementError, match="does not resolve 0.1 Hz"):
        chrono.band_rms(np.sin(np.arange(9000)), RATE)


@pytest.mark.parametrize("rate", [200.0, 150.0, 0.0, -1000.0, float("nan"), float("inf"), "1000"])
def test_bad_rate_fails(rate):
    with pytest.raises(MeasurementError, match="does not reach 100 Hz"):
        chrono.band_rms(np.sin(np.arange(20000)), rate)


def test_nan_samples_fail():
    values = np.zeros(20000)
    values[500] = np.nan
    with pytest.raises(MeasurementError, match="not a finite one-dimensional record"):
        chrono.band_rms(values, RATE)


def test_uneven_time_fails():
    time = seconds(20)
    time[100] += 0.3e-3
    with pytest.raises(MeasurementError, match="not evenly sampled"):
        chrono.sample_rate(time)


# SYNTHESIS
def expected_spread(model_front_end, duration, low, high):
    """One sigma of the rms that a periodogram gives of Gaussian noise, relative to the rms.

    Each bin's power is exponential, with a sigma equal to its mean, so the band power has a
    relative sigma of sqrt(sum S^2) / sum S, and the rms half that.
    """
    frequency = np.arange(1, int(high * duration) + 1) / duration
    density = model.noise_density(model_front_end, frequency[frequency >= low])
    return math.sqrt(np.sum(density**2)) / np.sum(density) / 2


@pytest.mark.parametrize("low, high", [(0.1, 100.0), (1.0, 100.0), (10.0, 100.0)])
def test_synthesis_matches_the_model(low, high):
    # 60 s of the typical model; the spread is 3.1 % over the whole band, dominated by 1/f.
    typical = front_end()
    noise = chrono.synthesise_noise(typical, 60000, RATE, np.random.default_rng(chrono.SEED))
    tolerance = 4 * expected_spread(typical, 60, low, high)
    assert tolerance < 0.15
    measured = chrono.band_rms(noise, RATE, low, high)
    assert measured == pytest.approx(model.input_noise(typical, low, high), rel=tolerance)


def test_synthesis_is_seeded():
    first = chrono.synthesise_noise(front_end(), 1000, RATE, np.random.default_rng(5))
    again = chrono.synthesise_noise(front_end(), 1000, RATE, np.random.default_rng(5))
    other = chrono.synthesise_noise(front_end(), 1000, RATE, np.random.default_rng(6))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# PLATEAUS
TWO = (Step(start=0.0, setpoint=0.1, steady=100e-9, cottrell=0.0),
       Step(start=10.0, setpoint=0.2, steady=200e-9, cottrell=0.0))


def test_cottrell_plateau_with_an_offset():
    # k / sqrt(t + t0) averages 2k (sqrt(b + t0) - sqrt(a + t0)) / (b - a) over the last quarter.
    steps = (Step(start=0.0, setpoint=0.1, steady=50e-9, cottrell=20e-9),)
    time = seconds(20)
    _, current = chrono.programme(time, steps)
    offset = -1.5e-9
    a, b = 15.0, 20.0
    tail = 2 * 20e-9 * (math.sqrt(b + chrono.DELAY) - math.sqrt(a + chrono.DELAY)) / (b - a)
    errors = chrono.plateau_errors_pct(time, current + offset, steps)
    assert errors == pytest.approx([100 * (tail + offset) / FULL_SCALE], rel=1e-3)


@pytest.mark.parametrize("offset", [2e-9, -2e-9])
def test_flat_plateaus_with_an_offset(offset):
    time = seconds(20)
    _, current = chrono.programme(time, TWO)
    assert chrono.plateau_errors_pct(time, current + offset, TWO) == pytest.approx([100 * offset / FULL_SCALE] * 2)


def test_only_the_settled_end_is_read():
    time = seconds(20)
    _, current = chrono.programme(time, TWO)
    current[(time > 2) & (time < 7)] += 50e-9
    assert chrono.plateau_errors_pct(time, current, TWO) == pytest.approx([0, 0], abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.6e-9, -1.5e-9), (-1.5e-9, 0.6e-9)])
def test_worst_plateau_in_either_order(first, second):
    time = seconds(20)
    _, current = chrono.programme(time, TWO)
    current[time < 10] += first
    current[time >= 10] += second
    assert chrono.worst(chrono.plateau_errors_pct(time, current, TWO)) == pytest.approx(-0.5)


@pytest.mark.parametrize("errors, expected", [([0.2, -0.1], 0.2), ([-0.1, 0.2], 0.2), ([0.1, -0.3], -0.3)])
def test_worst_keeps_the_sign(errors, expected):
    assert chrono.worst(errors) == expected


def test_short_plateau_fails():
    steps = (Step(start=0.0, setpoint=0.1, steady=100e-9, cottrell=0.0),
             Step(start=19.97, setpoint=0.2, steady=200e-9, cottrell=0.0))
    time = seconds(20)
    _, current = chrono.programme(time, steps)
    with pytest.raises(MeasurementError, match=r"plateau 2 has \d settled samples"):
        chrono.plateau_errors_pct(time, current, steps)


def test_nan_in_a_plateau_fails():
    time = seconds(20)
    _, current = chrono.programme(time, TWO)
    current[-3] = np.nan
    with pytest.raises(MeasurementError, match="not a finite one-dimensional record"):
        chrono.plateau_errors_pct(time, current, TWO)


def test_steps_out_of_order_fail():
    with pytest.raises(MeasurementError, match="follow one another"):
        chrono.programme(seconds(20), TWO[::-1])


# RECORD
def test_record_of_a_silent_linear_front_end_reads_the_current():
    # Offset and leakage are taken out by the calibration, and no noise is left.
    linear = silent(a2=0.0, a3=0.0, leakage=40e-12, tia={"flicker": 0.0, "white": 0.0, "offset": 3e-3, "shift": 0.0})
    chrono_record = chrono.record(linear, duration=20, steps=TWO)
    assert np.allclose(chrono_record["reading"], chrono_record["current"], rtol=0, atol=1e-15)
    assert np.allclose(chrono_record["out"], 3e-3 - linear.rf * (chrono_record["current"] - 40e-12))


def test_record_shows_the_nonlinearity():
    bowed = silent(a3=-5e11)
    chrono_record = chrono.record(bowed, duration=20, steps=TWO)
    expected = model.readout_error_pct(bowed, [100e-9, 200e-9])
    assert expected[0] > 0.1 and expected[1] < -0.1
    assert chrono.plateau_errors_pct(chrono_record["time"], chrono_record["reading"], TWO) == pytest.approx(expected)


def test_record_columns():
    chrono_record = chrono.record(front_end(), duration=20, steps=TWO)
    assert sorted(chrono_record) == ["current", "out", "reading", "setpoint", "time"]
    assert all(len(values) == 20000 for values in chrono_record.values())
    assert chrono.sample_rate(chrono_record["time"]) == pytest.approx(RATE)
    assert np.array_equal(np.unique(chrono_record["setpoint"]), [0.1, 0.2])
    figures = chrono.measure(chrono_record, TWO)
    assert figures["noise"] == pytest.approx(model.input_noise(front_end()), rel=0.25)


def test_programme_stays_inside_full_scale():
    _, current = chrono.programme(seconds(chrono.DURATION, 100), chrono.STEPS)
    assert np.max(np.abs(current)) < FULL_SCALE


def test_programme_beyond_full_scale_fails():
    steps = (Step(start=0.0, setpoint=0.2, steady=250e-9, cottrell=5e-9),)
    with pytest.raises(MeasurementError, match="beyond the full scale"):
        chrono.record(front_end(), duration=20, steps=steps)


@pytest.mark.parametrize("rate", [100.0, 0.0, float("nan")])
def test_record_at_a_bad_rate_fails(rate):
    with pytest.raises(MeasurementError, match="does not reach"):
        chrono.record(front_end(), duration=20, rate=rate, steps=TWO)


def test_short_record_fails_the_measurement():
    chrono_record = chrono.record(front_end(), duration=8, steps=TWO)
    with pytest.raises(MeasurementError, match="does not resolve"):
        chrono.measure(chrono_record, TWO)


# FRONT-END ERROR
@pytest.mark.parametrize("first, second, expected", [(0.6e-9, -1.5e-9, -0.5), (-1.5e-9, 0.6e-9, -0.5),
                                                     (1.5e-9, -0.6e-9, 0.5), (-0.6e-9, 1.5e-9, 0.5)])
def test_front_end_error_known_answer(first, second, expected):
    # The reading is the cell current plus `first` on the first plateau and `second` on the second.
    # Over each plateau's last quarter (7.5 to 10 s, 17.5 to 20 s) reading - current is exactly that
    # offset, so the plateau errors are 100 * offset / 300 nA: 0.6 nA is 0.2 % and 1.5 nA is 0.5 %
    # of full scale, and the worst keeps its sign. The first plateau's Cottrell tail, 6.8 nA over
    # its last quarter, is in the cell current and so in no front-end error.
    steps = (Step(start=0.0, setpoint=0.1, steady=100e-9, cottrell=20e-9),
             Step(start=10.0, setpoint=0.2, steady=200e-9, cottrell=0.0))
    time = seconds(20)
    _, current = chrono.programme(time, steps)
    reading = current + np.where(time < 10, first, second)
    figures = chrono.measure({"time": time, "current": current, "reading": reading}, steps)
    assert figures["front_end_error_pct"] == pytest.approx(expected, rel=1e-9)
