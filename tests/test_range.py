import math

import numpy as np
import pytest

from test_post import assert_failed, figures, post, write_table
from tubcell import measure
from tubcell.waveform import MeasurementError, NotReached

STEP = 1e-6  # s, of the synthetic record
EDGE = 2e-6  # s, of each switch, so that half swing falls on a sample
SWITCHES = (3e-3, 5e-3, 10e-3, 12e-3)  # s, where each edge starts
LEVELS = (1, 0, 1, 0)  # RANGE after each switch
REVERSAL = 7e-3  # s, where the source turns from +300 to -300 nA
STOP = 14e-3  # s
VWE = 0.55  # V
CURRENT = 300e-9  # A


def range_record(tau_up=50e-6, tau_down=100e-6, bumps=(5e-3, -2e-3, -4e-3, 1e-3), rf=1e6, rf2=1e5,
                 setpoint=0.0, stop=STOP):
    """A record of the range bench: at +300 nA RANGE rises at 3 ms and falls at 5 ms, at -300 nA at
    10 and 12 ms. OUT moves to VWE - R I of the new range exponentially from the switch's half
    swing, with tau_up into range 2 and tau_down into range 1. The potential carries one bump a
    switch, of the given height 10 us after its half swing."""
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    command = np.zeros_like(time)
    for start, level in zip(SWITCHES, LEVELS):
        ramp = np.clip((time - start) / EDGE, 0.0, 1.0)
        command = np.where(time >= start, level + (1 - 2 * level) * (1 - ramp), command)
    isource = np.where(time <= REVERSAL, CURRENT, -CURRENT)
    isource = np.where((time > REVERSAL) & (time < REVERSAL + STEP * 1.5), 0.0, isource)

    resistance = {0: rf, 1: rf2}
    out = VWE - rf * isource
    potential = np.zeros_like(time)
    for start, level, bump in zip(SWITCHES, LEVELS, bumps):
        middle = start + EDGE / 2
        after = time >= middle
        current = isource[np.searchsorted(time, middle)]
        before = VWE - resistance[1 - level] * current
        final = VWE - resistance[level] * current
        tau = tau_up if level else tau_down
        out = np.where(after, final + (before - final) * np.exp(-(time - middle) / tau), out)
        potential[np.argmin(np.abs(time - (middle + 10e-6)))] = bump
    # Between the switch at 5 ms and the reversal, OUT follows the source in range 1.
    reversed_out = VWE - rf * isource
    out = np.where((time > REVERSAL) & (time < SWITCHES[2]), reversed_out, out)

    keep = time <= stop
    columns = {"time": time, "stop_time": np.full_like(time, STOP), "range": command,
               "setpoint": np.full_like(time, setpoint), "isource": isource, "re": VWE + setpoint + potential,
               "we": np.full_like(time, VWE), "iwe": isource.copy(), "out": out, "vwe": np.full_like(time, VWE)}
    return {name: values[keep] for name, values in columns.items()}


def settle_expected(tau, rf=1e6, rf2=1e5, level=1):
    """tau ln(step / band): OUT moves by I (Rf - Rf2), the band is 1 % of the new full scale."""
    band = 0.01 * (3e-6 * rf2 if level else 300e-9 * rf)
    return tau * math.log(CURRENT * (rf - rf2) / band) * 1e3


def run(record, missing=None):
    names = ["time", "stop_time", "range", "setpoint", "isource", "re", "we", "iwe", "out", "vwe"]
    return measure.range_figures(*(record[name] for name in names), missing=missing)


# KNOWN ANSWERS
def test_range_record_known_figures():
    result = run(range_record())
    assert result["excursion_mv"] == pytest.approx(5.0, rel=1e-9)
    assert result["excursion_to_range2_mv"] == pytest.approx(5.0, rel=1e-9)
    assert result["excursion_to_range1_mv"] == pytest.approx(2.0, rel=1e-9)
    assert result["settle_to_range2_ms"] == pytest.approx(settle_expected(50e-6), rel=2e-3)
    assert result["settle_to_range1_ms"] == pytest.approx(settle_expected(100e-6, level=0), rel=2e-3)
    assert result["settle_ms"] == pytest.approx(settle_expected(100e-6, level=0), rel=2e-3)


@pytest.mark.parametrize("tau_up, tau_down", [(40e-6, 120e-6), (120e-6, 40e-6)])
def test_range_settling_worst_of_either_direction(tau_up, tau_down):
    result = run(range_record(tau_up=tau_up, tau_down=tau_down))
    worst = max(settle_expected(tau_up), settle_expected(tau_down, level=0))
    assert result["settle_ms"] == pytest.approx(worst, rel=2e-3)


@pytest.mark.parametrize("bumps, worst", [((1e-3, 2e-3, 3e-3, 7e-3), 7.0), ((-7e-3, 3e-3, 2e-3, 1e-3), 7.0),
                                          ((1e-3, -6e-3, 2e-3, 1e-3), 6.0)])
def test_range_excursion_worst_switch_and_sign(bumps, worst):
    assert run(range_record(bumps=bumps))["excursion_mv"] == pytest.approx(worst, rel=1e-9)


def test_range_band_follows_the_new_ranges_transimpedance():
    # With Rf2 at 50 kOhm the band into range 2 is 1.5 mV, not 3 mV.
    result = run(range_record(rf2=50e3))
    assert result["settle_to_range2_ms"] == pytest.approx(settle_expected(50e-6, rf2=50e3), rel=2e-3)
    assert result["settle_to_range2_ms"] > settle_expected(50e-6, rf2=100e3) * 1.05


def test_range_band_into_range_1_follows_rf():
    result = run(range_record(rf=700e3, rf2=70e3))
    assert result["settle_to_range1_ms"] == pytest.approx(settle_expected(100e-6, 700e3, 70e3, level=0), rel=2e-3)


def test_range_excursion_takes_out_the_setpoint():
    assert run(range_record(setpoint=0.1))["excursion_mv"] == pytest.approx(5.0, rel=1e-6)


# FAILURES
def test_range_record_with_one_sign_fails():
    record = range_record()
    record["isource"] = np.abs(record["isource"])
    record["iwe"] = record["isource"].copy()
    with pytest.raises(MeasurementError, match="no switch of range up with the source negative"):
        run(record)


def test_range_record_without_a_switch_down_fails():
    record = range_record()
    record["range"] = np.where(record["time"] > 5e-3, np.maximum(record["range"], 1.0), record["range"])
    with pytest.raises(MeasurementError, match="no switch of range"):
        run(record)


def test_range_source_moving_in_a_switch_fails():
    record = range_record()
    inside = (record["time"] > 3e-3 - 5e-6) & (record["time"] < 3e-3 + 1e-6)
    record["isource"] = np.where(inside, 250e-9, record["isource"])
    with pytest.raises(MeasurementError, match="source moves during the switch"):
        run(record)


def test_range_span_too_short_fails():
    record = range_record()
    # The source turns at 5.9 ms, 0.9 ms after the switch into range 1.
    record["isource"] = np.where(record["time"] > 5.9e-3, -CURRENT, record["isource"])
    with pytest.raises(MeasurementError, match="shorter than 1 ms"):
        run(record)


def test_range_record_cut_short_fails():
    with pytest.raises(MeasurementError, match="before its scheduled stop"):
        run(range_record(stop=13e-3))


def test_range_garbled_command_fails():
    record = range_record()
    record["range"] = 2 * record["range"]
    with pytest.raises(MeasurementError, match="not a command of 0 to 1"):
        run(record)


def test_range_without_current_fails():
    record = range_record()
    record["iwe"] = np.zeros_like(record["iwe"])
    with pytest.raises(MeasurementError, match="too little"):
        run(record)


def test_range_output_that_never_moves_is_not_reached():
    record = range_record()
    record["out"] = VWE - 1e6 * record["isource"]
    with pytest.raises(NotReached, match="never leaves"):
        run(record)


def test_range_unsettled_output_leaves_out_settling():
    record = range_record()
    late = record["time"] > 13.9e-3
    record["out"] = np.where(late, record["out"] + 5e-3 * np.sin(2 * np.pi * 20e3 * record["time"]), record["out"])
    with pytest.raises(NotReached, match="not settled"):
        run(record)
    missing = []
    result = run(record, missing)
    assert "settle_ms" not in result and "settle_to_range1_ms" not in result
    assert result["settle_to_range2_ms"] == pytest.approx(settle_expected(50e-6), rel=2e-3)
    assert result["excursion_mv"] == pytest.approx(5.0, rel=1e-9)
    assert len(missing) == 1 and "not settled" in missing[0]


# POST
def test_range_post(tmp_path):
    write_table(tmp_path / "range.txt", range_record())
    values = figures(post(tmp_path, "range"))
    assert values["excursion_mv"] == pytest.approx(5.0, rel=1e-5)
    assert values["settle_ms"] == pytest.approx(settle_expected(100e-6, level=0), rel=2e-3)


def test_range_post_missing_column_fails(tmp_path):
    record = range_record()
    del record["iwe"]
    write_table(tmp_path / "range.txt", record)
    assert_failed(post(tmp_path, "range"))


def test_range_post_damaged_line_fails(tmp_path):
    write_table(tmp_path / "range.txt", range_record())
    lines = (tmp_path / "range.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "range.txt").write_text("\n".join(lines) + "\n")
    assert_failed(post(tmp_path, "range"))


def test_range_post_missing_file_fails(tmp_path):
    assert_failed(post(tmp_path, "range"))


def test_range_post_prints_no_settling_that_was_not_reached(tmp_path):
    record = range_record()
    record["out"] = VWE - 1e6 * record["isource"]
    write_table(tmp_path / "range.txt", record)
    result = post(tmp_path, "range")
    values = figures(result)
    assert not {"settle_ms", "settle_to_range2_ms", "settle_to_range1_ms"} & set(values)
    assert values["excursion_mv"] == pytest.approx(5.0, rel=1e-5)
    assert "never leaves" in result.stderr
