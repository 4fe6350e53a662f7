import math
from typing import Callable, NamedTuple

import numpy as np
import pytest

from tubcell import modes
from tubcell.waveform import MeasurementError

RCT = 1e6  # ohm
RF = 1.33e6  # ohm
RAIL = 0.425  # V, the largest |V(OUT) - V(VWE)|
VWE = 0.55  # V
EDGE_TIME = 100e-9  # s, of hold and sleep
RAMP = 100e-6  # s, of the supply
BAND = 3e-9  # A
# Samples inside every edge, as in ngspice at its breakpoints: the start, 30 %, 40 %, half and end.
EDGE_OFFSETS = (-0.5 * EDGE_TIME, -0.2 * EDGE_TIME, -0.1 * EDGE_TIME, 0.0, 0.5 * EDGE_TIME)
CLOSE = -0.2 * EDGE_TIME  # where a switch acts, 30 % into an edge


# RECORDS
def gaussian(time, centre, width):
    return np.exp(-(((time - centre) / width) ** 2))


def grid(stop, extra, sample=1e-6, dense=None):
    """Uneven steps of 0.6 and 1.4 times sample, with every edge and peak as a sample."""
    steps = sample * np.where(np.arange(int(stop / sample) + 2) % 2, 1.4, 0.6)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    parts = [time, np.asarray(extra, dtype=float), [stop]]
    if dense is not None:
        parts.append(np.arange(*dense))
    # Round to 10 ps, so that no two samples fall together once written with 11 digits.
    time = np.unique(np.round(np.concatenate(parts), 11))
    return time[(time >= 0) & (time <= stop)]


def command(time, edges):
    """A 0 to 1 command that starts high and toggles at every edge, timed at half swing."""
    corners, levels, level = [0.0], [1.0], 1.0
    for edge in edges:
        corners += [edge - EDGE_TIME / 2, edge + EDGE_TIME / 2]
        levels += [level, 1.0 - level]
        level = 1.0 - level
    return np.interp(time, corners, levels)


def edge_samples(edges):
    return [edge + offset for edge in edges for offset in EDGE_OFFSETS]


def supply_ramp(time):
    return VWE * np.minimum(time / RAMP, 1.0)


class Run(NamedTuple):
    release: float  # s
    rise: float  # s, or None for a run to the end of the record
    setpoint: float  # V
    source: float  # A
    potential: Callable  # V(RE) - V(WE) against the time after the release
    cell: Callable  # cell current without the source against the time after the release
    peaks: tuple = ()  # times after the release that are sampled exactly


DELAY = 20e-6  # s, from a release until the potential leaves 0 mV on a step run
AWAY = 10e-6  # s, after a release, where a step run's potential peaks away from its set point


def powerup_run(release=3e-3, rise=5e-3, bump=4e-3):
    return Run(release, rise, 0.0, 0.0, lambda after: bump * gaussian(after, 0.4e-3, 50e-6),
               lambda after: 20e-9 * np.exp(-after / 100e-6), (0.4e-3,))


def step_run(release, rise, setpoint, overshoot, amplitude, tau, away=0.0):
    """A release that first moves `away` from the set point at 10 us, leaves 0 mV at 20 us, passes
    the set point by `overshoot` at 0.5 ms, and whose cell current settles as
    amplitude e^(-t/tau) onto E/Rct."""
    def potential(after):
        past = math.copysign(overshoot, setpoint) * gaussian(after, 0.5e-3, 20e-6)
        wrong = -math.copysign(away, setpoint) * gaussian(after, AWAY, 2e-6)
        return setpoint * (1 - np.exp(-np.maximum(after - DELAY, 0.0) / 20e-6)) + past + wrong

    return Run(release, rise, setpoint, 0.0, potential, lambda after: setpoint / RCT + amplitude * np.exp(-after / tau),
               (AWAY, 0.5e-3))


def full_scale_run(release=14e-3, rise=17e-3, setpoint=-0.2, current=-300e-9, reach=0.22):
    """A release whose potential rises as reach (1 - e^(-t/1 ms)) until it meets the set point,
    with the TIA at its rail while the cell takes more than RAIL / RF."""
    def potential(after):
        return math.copysign(1, setpoint) * np.minimum(reach * (1 - np.exp(-after / 1e-3)), abs(setpoint))

    def cell(after):
        return setpoint / RCT + math.copysign(200e-9, current) * np.exp(-after / 0.3e-3)

    return Run(release, rise, setpoint, current - setpoint / RCT, potential, cell)


def standard_runs(overshoots=(12e-3, 5e-3), settles=((150e-9, 250e-6), (-80e-9, 200e-6)), bump=4e-3,
                  aways=(3e-3, 6e-3), reaches=(0.3, 0.22)):
    return [powerup_run(bump=bump), step_run(6e-3, 9e-3, 0.2, overshoots[0], *settles[0], away=aways[0]),
            step_run(10e-3, 13e-3, -0.2, overshoots[1], *settles[1], away=aways[1]),
            full_scale_run(14e-3, 17e-3, -0.2, -300e-9, reaches[1]), full_scale_run(18e-3, None, 0.2, 300e-9, reaches[0])]


def hold_record(runs=None, stop=22e-3, powerup=8e-3, glitch=50e-3, probe_carries_source=True, deviation=25e-3):
    """Columns of a hold record. While held the potential is 0, but for a power-up bump at 0.3 ms
    and a glitch 0.5 ms into the second hold, and the probe passes the source; a switch closing
    30 % into a rise of hold discharges the cell through the probe. WE strays from VWE by
    `deviation` at 1 ms."""
    runs = standard_runs() if runs is None else runs
    edges = []
    for run in runs:
        edges += [run.release] + ([run.rise] if run.rise is not None else [])
    glitch_time = runs[0].rise + 0.5e-3

    # SET POINT AND SOURCE
    # Each moves while held, 0.3 ms (set point) and 0.5 ms (source) after the rise before its run.
    setpoint_corners, setpoints = [0.0], [runs[0].setpoint]
    source_corners, sources = [0.0], [runs[0].source]
    for before, run in zip(runs[:-1], runs[1:]):
        setpoint_corners += [before.rise + 0.3e-3, before.rise + 0.31e-3]
        setpoints += [before.setpoint, run.setpoint]
        source_corners += [before.rise + 0.5e-3, before.rise + 0.51e-3]
        sources += [before.source, run.source]
    extra = edge_samples(edges) + setpoint_corners + source_corners + [0.3e-3, 1e-3, glitch_time]
    extra += [run.release + peak for run in runs for peak in run.peaks]

    time = grid(stop, extra)
    hold = command(time, edges)
    setpoint = np.interp(time, setpoint_corners, setpoints)
    isource = np.interp(time, source_corners, sources)

    # HELD AND RUN
    potential = powerup * gaussian(time, 0.3e-3, 50e-6) + glitch * gaussian(time, glitch_time, 50e-6)
    icell = isource.copy() if probe_carries_source else np.zeros_like(time)
    for run in runs:
        close = run.rise + CLOSE if run.rise is not None else np.inf
        inside = (time >= run.release) & (time < close)
        after = time[inside] - run.release
        potential[inside] = run.potential(after)
        icell[inside] = run.source + run.cell(after)
        closing = time >= close
        icell[closing] += math.copysign(400e-6, run.setpoint) * np.exp(-(time[closing] - close) / 2e-6)

    vwe = supply_ramp(time)
    we = vwe + deviation * gaussian(time, 1e-3, 30e-6)
    out = vwe + np.clip(-RF * icell, -RAIL, RAIL)
    return {"time": time, "stop_time": np.full_like(time, stop), "hold": hold, "setpoint": setpoint,
            "isource": isource, "re": we + potential, "we": we, "icell": icell, "out": out, "vwe": vwe}


def settle_expected(amplitude, tau):
    return tau * math.log(abs(amplitude) / BAND) * 1e3


def arrival_expected(setpoint=-0.2, reach=0.22):
    return 1e-3 * math.log(reach / (reach - abs(setpoint) + 2e-3)) * 1e3


def estimate_expected(setpoint=-0.2, current=-300e-9, rail=RAIL, cdl=1e-9, rct=RCT):
    """The exponential of the measurement: the TIA's rail current less the source, into Cdl || Rct."""
    source = current - setpoint / RCT
    reach = rct * (rail / RF - math.copysign(1, setpoint) * source)
    return rct * cdl * math.log(reach / (reach - abs(setpoint) + 2e-3)) * 1e3


def cut(columns, end):
    keep = columns["time"] <= end
    return {name: values[keep] for name, values in columns.items()}


FULL_SCALE_FIGURES = {"release_full_scale_ms", "release_full_scale_us", "release_full_scale_positive_ms", "release_full_scale_negative_ms",
                      "release_estimate_positive_ms", "release_estimate_negative_ms", "full_scale_current_positive_na",
                      "full_scale_current_negative_na"}


# HOLD
@pytest.mark.parametrize("overshoots", [(12e-3, 5e-3), (5e-3, 12e-3)])
@pytest.mark.parametrize("settles", [((150e-9, 250e-6), (-80e-9, 200e-6)), ((80e-9, 200e-6), (-150e-9, 250e-6))])
def test_hold_known_figures(overshoots, settles):
    figures = modes.hold_figures(**hold_record(standard_runs(overshoots, settles)))
    positive, negative = (settle_expected(*settle) for settle in settles)
    assert list(figures) == ["powerup_mv", "we_deviation_mv", "overshoot_mv", "overshoot_positive_mv",
                             "overshoot_negative_mv", "excursion_mv", "excursion_positive_mv", "excursion_negative_mv",
                             "settle_ms", "settle_positive_ms", "settle_negative_ms", "release_full_scale_ms",
                             "release_full_scale_us", "release_full_scale_positive_ms", "release_estimate_positive_ms",
                             "full_scale_current_positive_na", "release_full_scale_negative_ms",
                             "release_estimate_negative_ms", "full_scale_current_negative_na"]
    assert figures == {
        "powerup_mv": pytest.approx(8.0, rel=1e-6),
        "we_deviation_mv": pytest.approx(25.0, rel=1e-6),
        "overshoot_mv": pytest.approx(12.0, rel=1e-6),
        "overshoot_positive_mv": pytest.approx(overshoots[0] * 1e3, rel=1e-6),
        "overshoot_negative_mv": pytest.approx(overshoots[1] * 1e3, rel=1e-6),
        "excursion_mv": pytest.approx(6.0, rel=1e-6),
        "excursion_positive_mv": pytest.approx(3.0, rel=1e-6),
        "excursion_negative_mv": pytest.approx(6.0, rel=1e-6),
        "settle_ms": pytest.approx(max(positive, negative), rel=1e-3),
        "settle_positive_ms": pytest.approx(positive, rel=1e-3),
        "settle_negative_ms": pytest.approx(negative, rel=1e-3),
        "release_full_scale_ms": pytest.approx(arrival_expected(-0.2, 0.22), rel=1e-4),
        "release_full_scale_us": pytest.approx(1e3 * arrival_expected(-0.2, 0.22), rel=1e-4),
        "release_full_scale_positive_ms": pytest.approx(arrival_expected(0.2, 0.3), rel=1e-4),
        "release_estimate_positive_ms": pytest.approx(estimate_expected(0.2, 300e-9), rel=1e-4),
        "full_scale_current_positive_na": pytest.approx(300.0, rel=1e-4),
        "release_full_scale_negative_ms": pytest.approx(arrival_expected(-0.2, 0.22), rel=1e-4),
        "release_estimate_negative_ms": pytest.approx(estimate_expected(-0.2, -300e-9), rel=1e-4),
        "full_scale_current_negative_na": pytest.approx(-300.0, rel=1e-4),
    }


def test_hold_known_values_by_hand():
    # ln(150/3) 0.25 ms, ln(80/3) 0.2 ms, ln(220/22) 1 ms and ln(300/102) 1 ms; the estimate has
    # 319.55 nA at the rail less the 100 nA source, 219.55 mV across Rct, and needs 198 mV of it.
    figures = modes.hold_figures(**hold_record())
    assert figures["settle_positive_ms"] == pytest.approx(0.978, abs=1e-3)
    assert figures["settle_negative_ms"] == pytest.approx(0.657, abs=1e-3)
    assert figures["release_full_scale_negative_ms"] == pytest.approx(2.303, abs=1e-3)
    assert figures["release_full_scale_positive_ms"] == pytest.approx(1.079, abs=1e-3)
    assert figures["release_full_scale_ms"] == pytest.approx(2.303, abs=1e-3)
    assert figures["release_full_scale_us"] == pytest.approx(2303, abs=1)
    assert figures["release_estimate_negative_ms"] == pytest.approx(2.321, abs=1e-3)
    assert figures["release_estimate_positive_ms"] == pytest.approx(2.321, abs=1e-3)


@pytest.mark.parametrize("reaches", [(0.3, 0.22), (0.22, 0.3)])
def test_full_scale_worst_sign_in_both_orders(reaches):
    figures = modes.hold_figures(**hold_record(standard_runs(reaches=reaches)))
    positive, negative = arrival_expected(0.2, reaches[0]), arrival_expected(-0.2, reaches[1])
    assert figures["release_full_scale_positive_ms"] == pytest.approx(positive, rel=1e-4)
    assert figures["release_full_scale_negative_ms"] == pytest.approx(negative, rel=1e-4)
    assert figures["release_full_scale_ms"] == pytest.approx(max(positive, negative), rel=1e-4)


@pytest.mark.parametrize("aways, expected", [((3e-3, 6e-3), 6.0), ((6e-3, 3e-3), 6.0), ((0.0, 2e-3), 2.0),
                                             ((0.0, 0.0), 0.0)])
def test_excursion_worst_sign(aways, expected):
    figures = modes.hold_figures(**hold_record(standard_runs(aways=aways)))
    assert figures["excursion_positive_mv"] == pytest.approx(aways[0] * 1e3, rel=1e-6, abs=1e-9)
    assert figures["excursion_negative_mv"] == pytest.approx(aways[1] * 1e3, rel=1e-6, abs=1e-9)
    assert figures["excursion_mv"] == pytest.approx(expected, rel=1e-6, abs=1e-9)


def test_excursion_counts_the_full_scale_releases():
    # At 5 us the positive full-scale release has risen by 0.3 V (1 - e^-0.005), 1.496 mV, and
    # dips 9 mV below it.
    runs = standard_runs(aways=(1e-3, 1e-3))
    rise = runs[4].potential
    runs[4] = runs[4]._replace(potential=lambda after: rise(after) - 9e-3 * gaussian(after, 5e-6, 1e-6), peaks=(5e-6,))
    figures = modes.hold_figures(**hold_record(runs))
    assert figures["excursion_positive_mv"] == pytest.approx(9.0 - 300 * (1 - math.exp(-0.005)), rel=1e-3)
    assert figures["excursion_negative_mv"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("deviation", [25e-3, -40e-3])
def test_we_deviation_either_sign(deviation):
    figures = modes.hold_figures(**hold_record(deviation=deviation))
    assert figures["we_deviation_mv"] == pytest.approx(abs(deviation) * 1e3, rel=1e-6)
    assert figures["powerup_mv"] == pytest.approx(8.0, rel=1e-6)


@pytest.mark.parametrize("powerup, bump, expected", [(8e-3, -3e-3, 8.0), (-3e-3, 11e-3, 11.0), (-6e-3, 2e-3, 6.0)])
def test_powerup_worst_of_the_ramp_and_the_first_run(powerup, bump, expected):
    # The 50 mV glitch in the hold after the first run and the later releases are not counted.
    record = hold_record(standard_runs(bump=bump), powerup=powerup)
    assert modes.hold_figures(**record)["powerup_mv"] == pytest.approx(expected, rel=1e-6)


def test_overshoot_zero_when_the_potential_never_passes():
    figures = modes.hold_figures(**hold_record(standard_runs(overshoots=(0.0, 5e-3))))
    assert figures["overshoot_positive_mv"] == 0.0
    assert figures["overshoot_mv"] == pytest.approx(5.0, rel=1e-6)


def test_schedule_found_from_the_record():
    # Every release and rise later, the runs of unequal length, and the signs in another order.
    runs = [powerup_run(2.6e-3, 4.4e-3), step_run(5.3e-3, 8.1e-3, -0.2, 9e-3, -60e-9, 150e-6),
            step_run(9.2e-3, 12.4e-3, 0.2, 3e-3, 120e-9, 300e-6),
            full_scale_run(13.4e-3, 16.9e-3, setpoint=0.2, current=290e-9, reach=0.25),
            full_scale_run(17.7e-3, None, setpoint=-0.2, current=-280e-9, reach=0.21)]
    figures = modes.hold_figures(**hold_record(runs, stop=22.5e-3))
    assert figures["overshoot_negative_mv"] == pytest.approx(9.0, rel=1e-6)
    assert figures["overshoot_positive_mv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["settle_negative_ms"] == pytest.approx(settle_expected(60e-9, 150e-6), rel=1e-3)
    assert figures["settle_positive_ms"] == pytest.approx(settle_expected(120e-9, 300e-6), rel=1e-3)
    assert figures["release_full_scale_positive_ms"] == pytest.approx(arrival_expected(0.2, 0.25), rel=1e-4)
    assert figures["release_full_scale_negative_ms"] == pytest.approx(arrival_expected(-0.2, 0.21), rel=1e-4)
    assert figures["release_estimate_positive_ms"] == pytest.approx(estimate_expected(0.2, 290e-9), rel=1e-4)
    assert figures["release_estimate_negative_ms"] == pytest.approx(estimate_expected(-0.2, -280e-9), rel=1e-4)
    assert figures["full_scale_current_positive_na"] == pytest.approx(290.0, rel=1e-4)
    assert figures["full_scale_current_negative_na"] == pytest.approx(-280.0, rel=1e-4)


def test_cdl_and_rct_scale_the_estimate():
    figures = modes.hold_figures(**hold_record(), cdl=2.2e-9, rct=1.5e6)
    assert figures["release_estimate_negative_ms"] == pytest.approx(
        estimate_expected(cdl=2.2e-9, rct=1.5e6), rel=1e-4)


def test_run_intervals_stop_where_hold_starts_to_rise():
    record = hold_record()
    runs = modes.intervals(record["time"], record["hold"], high=False)
    assert [run.start for run in runs] == pytest.approx([3e-3, 6e-3, 10e-3, 14e-3, 18e-3], abs=1e-12)
    assert [run.end for run in runs] == pytest.approx([5e-3, 9e-3, 13e-3, 17e-3, 22e-3], abs=1e-12)
    for run in runs[:-1]:
        assert record["time"][run.last] == pytest.approx(run.end - EDGE_TIME / 2, abs=1e-12)
        assert record["hold"][run.last + 1] > modes.LOW


def test_smaller_rct_leaves_no_estimate():
    # The 219.55 nA left for the cell holds only 197.6 mV across 0.9 MOhm, short of 198 mV.
    with pytest.raises(MeasurementError, match="no estimate"):
        modes.hold_figures(**hold_record(), rct=0.9e6)


def test_full_scale_release_that_never_arrives_fails():
    # 190 mV (1 - e^-3) at the end of the run
    with pytest.raises(MeasurementError, match="never comes within 2 mV .* gets to -180.5 mV"):
        modes.hold_figures(**hold_record(standard_runs(reaches=(0.3, 0.19))))


def test_full_scale_release_inside_the_final_window_fails():
    # ln(209.5/11.5) ms is 2.90 ms, after the 2.8 ms at which the final window of the last run starts.
    with pytest.raises(MeasurementError, match="inside"):
        modes.hold_figures(**hold_record(standard_runs(reaches=(0.2095, 0.22)), stop=21e-3))


def test_settling_that_never_ends_fails():
    record = hold_record()
    negative = (record["time"] >= 10e-3) & (record["time"] < 13e-3)
    record["icell"][negative] += 50e-6 * (record["time"][negative] - 10e-3)
    with pytest.raises(MeasurementError, match="not settled"):
        modes.hold_figures(**record)


def test_settling_that_never_ends_is_left_out_with_its_reason():
    record = hold_record()
    negative = (record["time"] >= 10e-3) & (record["time"] < 13e-3)
    record["icell"][negative] += 50e-6 * (record["time"][negative] - 10e-3)
    missing = []
    figures = modes.hold_figures(**record, missing=missing)
    assert "settle_ms" not in figures and "settle_negative_ms" not in figures
    assert figures["settle_positive_ms"] == pytest.approx(0.978, abs=1e-3)
    assert len(missing) == 1 and "not settled" in missing[0]


@pytest.mark.parametrize("sign, reaches", [("negative", (0.3, 0.19)), ("positive", (0.19, 0.22))])
def test_full_scale_release_that_never_arrives_is_left_out_with_its_reason(sign, reaches):
    # The worst is left out with the sign's own figures, so that its row fails.
    missing = []
    figures = modes.hold_figures(**hold_record(standard_runs(reaches=reaches)), missing=missing)
    gone = {"release_full_scale_ms", "release_full_scale_us", f"release_full_scale_{sign}_ms", f"release_estimate_{sign}_ms",
            f"full_scale_current_{sign}_na"}
    assert not gone & set(figures)
    assert FULL_SCALE_FIGURES - gone <= set(figures)
    assert figures["settle_negative_ms"] == pytest.approx(0.657, abs=1e-3)
    assert len(missing) == 1 and "never comes within 2 mV" in missing[0]


def test_broken_record_still_fails_with_a_missing_list():
    with pytest.raises(MeasurementError, match="before its scheduled stop"):
        modes.hold_figures(**cut(hold_record(), 20e-3), missing=[])


# SCHEDULE ERRORS
# A slip of the bench's schedule fails the run, even with a missing list, and is never left out
# as a figure that the circuit did not reach.
def schedule_error(record, match):
    with pytest.raises(MeasurementError, match=match) as raised:
        modes.hold_figures(**record, missing=[])
    assert not isinstance(raised.value, modes.NotReached)


def test_step_run_too_short_for_the_settling_row_fails():
    runs = standard_runs()
    runs[2] = runs[2]._replace(rise=12.1e-3)
    schedule_error(hold_record(runs), "shorter than 2 ms")


def test_full_scale_run_too_short_for_the_release_row_fails():
    runs = standard_runs()
    runs[3] = runs[3]._replace(rise=16.1e-3)
    schedule_error(hold_record(runs), "shorter than 2 ms")


def test_source_moving_in_the_run_fails():
    record = hold_record()
    moving = (record["time"] > 15e-3) & (record["time"] < 15.1e-3)
    record["isource"][moving] += 1e-9
    schedule_error(record, "source moves in the run after the release at 14.000 ms")


def test_source_moving_in_the_held_plateau_fails():
    record = hold_record()
    moving = (record["time"] > 13.9e-3) & (record["time"] < 13.92e-3)
    record["isource"][moving] += 1e-9
    record["icell"][moving] += 1e-9
    schedule_error(record, "source moves in the last 200 us of the hold")


def test_settled_current_too_small_to_read_rf_fails():
    # The source of the positive full-scale release makes I_WE 5 nA.
    runs = standard_runs()
    runs[4] = full_scale_run(18e-3, None, 0.2, 5e-9, 0.3)
    schedule_error(hold_record(runs), "too small to read Rf")


def test_settling_without_a_response_fails():
    runs = standard_runs()
    runs[1] = runs[1]._replace(cell=lambda after: 0 * after + 0.2 / RCT)
    with pytest.raises(MeasurementError, match="never leaves"):
        modes.hold_figures(**hold_record(runs))


def test_record_cut_short_fails():
    with pytest.raises(MeasurementError, match="before its scheduled stop"):
        modes.hold_figures(**cut(hold_record(), 20e-3))


def test_record_without_a_release_fails():
    record = hold_record()
    record["hold"] = np.ones_like(record["time"])
    with pytest.raises(MeasurementError, match="no release"):
        modes.hold_figures(**record)


def test_glitch_of_hold_fails():
    record = hold_record()
    glitch = (record["time"] > 9.5e-3) & (record["time"] < 9.5021e-3)
    record["hold"][glitch] = 0.0
    with pytest.raises(MeasurementError, match="fewer than 10 samples"):
        modes.hold_figures(**record)


def test_record_starting_in_run_fails():
    record = hold_record()
    record["hold"][record["time"] < 1e-3] = 0.0
    with pytest.raises(MeasurementError, match="not held"):
        modes.hold_figures(**record)


def test_first_release_off_zero_fails():
    runs = standard_runs()
    runs[0] = runs[0]._replace(setpoint=0.05)
    with pytest.raises(MeasurementError, match="not 0 mV"):
        modes.hold_figures(**hold_record(runs))


@pytest.mark.parametrize("sign, setpoint", [("negative", 0.1), ("positive", -0.1)])
def test_release_missing_at_one_sign_fails(sign, setpoint):
    runs = standard_runs()
    index = 2 if sign == "negative" else 1
    runs[index] = step_run(runs[index].release, runs[index].rise, setpoint, 0.0, 100e-9, 200e-6)
    with pytest.raises(MeasurementError, match=f"no release at a {sign} set point"):
        modes.hold_figures(**hold_record(runs))


@pytest.mark.parametrize("sign, index", [("negative", 3), ("positive", 4)])
def test_record_without_a_full_scale_release_at_one_sign_fails(sign, index):
    runs = standard_runs()
    run = runs[index]
    runs[index] = step_run(run.release, run.rise, run.setpoint, 0.0, math.copysign(80e-9, run.setpoint), 200e-6)
    with pytest.raises(MeasurementError, match=f"0 releases at a {sign} set point with the source on"):
        modes.hold_figures(**hold_record(runs))


def test_probe_without_the_source_fails():
    with pytest.raises(MeasurementError, match="not the whole WE current"):
        modes.hold_figures(**hold_record(probe_carries_source=False))


def test_held_cell_driven_leaves_out_the_full_scale_figures():
    # A faulty switch block that drives the held cell gives every other figure.
    missing = []
    figures = modes.hold_figures(**hold_record(probe_carries_source=False), missing=missing)
    assert not FULL_SCALE_FIGURES & set(figures)
    assert figures["settle_positive_ms"] == pytest.approx(0.978, abs=1e-3)
    assert len(missing) == 2 and all("not the whole WE current" in reason for reason in missing)


def test_set_point_moving_in_run_fails():
    record = hold_record()
    record["setpoint"][(record["time"] > 7e-3) & (record["time"] < 7.1e-3)] += 0.01
    with pytest.raises(MeasurementError, match="set point moves"):
        modes.hold_figures(**record)


def test_hold_in_volts_fails():
    record = hold_record()
    record["hold"] = 1.2 * record["hold"]
    with pytest.raises(MeasurementError, match="not a command of 0 to 1"):
        modes.hold_figures(**record)


@pytest.mark.parametrize("name", ["re", "icell", "time", "vwe"])
def test_hold_not_finite_fails(name):
    record = hold_record()
    record[name][5000] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        modes.hold_figures(**record)


# SLEEP
SLEEP_EDGES = (1e-3, 4.1e-3, 6e-3)
HOLD_EDGES = (3e-3, 4e-3, 8e-3)
BUMPS = ((0.5e-3, 3e-3), (1.3e-3, -7e-3), (3.4e-3, 4e-3), (6.3e-3, 2e-3), (8.4e-3, -5e-3))
AWAKE = 3e-6  # A


def sleep_record(sleep_edges=SLEEP_EDGES, hold_edges=HOLD_EDGES, stop=9e-3, levels=(4e-9, 7e-9), bumps=BUMPS,
                 setpoint=0.0, dense=None, deviation=-30e-3):
    """Columns of a sleep record. The header turns on 25 % into a fall of sleep, so an edge's
    samples inside the window would show; each sleep starts with a tail that its last 300 us do
    not see, the first from the supply ramp. WE strays from VWE by `deviation` 2 us after the first
    wake."""
    extra = edge_samples(sleep_edges) + edge_samples(hold_edges) + [centre for centre, _ in bumps]
    extra += [sleep_edges[0] + 2e-6]
    time = grid(stop, extra, dense=dense)
    sleep = command(time, sleep_edges)
    hold = command(time, hold_edges)

    rises = np.array(sleep_edges[1::2])
    number = np.searchsorted(rises, time, side="right")
    starts = np.concatenate([[0.0], rises])[number]
    tails = np.where(number == 0, 50e-6 * np.exp(-time / 30e-6), 1e-6 * np.exp(-(time - starts) / 50e-6))
    idd = np.where(sleep > 0.75, np.asarray(levels)[np.minimum(number, len(levels) - 1)] + tails, AWAKE)

    vwe = supply_ramp(time)
    we = vwe + deviation * gaussian(time, sleep_edges[0] + 2e-6, 1e-6)
    potential = sum(amplitude * gaussian(time, centre, 30e-6) for centre, amplitude in bumps)
    return {"time": time, "stop_time": np.full_like(time, stop), "hold": hold, "sleep": sleep,
            "setpoint": np.full_like(time, setpoint), "re": we + setpoint + potential, "we": we, "idd": idd, "vwe": vwe}


@pytest.mark.parametrize("levels", [(4e-9, 7e-9), (7e-9, 4e-9)])
def test_sleep_known_figures(levels):
    figures = modes.sleep_figures(**sleep_record(levels=levels))
    assert list(figures) == ["potential_mv", "we_deviation_mv", "idd_sleep_na", "idd_sleep_1_na", "idd_sleep_2_na"]
    assert figures == {
        "potential_mv": pytest.approx(7.0, rel=1e-6),
        "we_deviation_mv": pytest.approx(30.0, rel=1e-6),
        "idd_sleep_na": pytest.approx(7.0, rel=1e-4),
        "idd_sleep_1_na": pytest.approx(levels[0] * 1e9, rel=1e-4),
        "idd_sleep_2_na": pytest.approx(levels[1] * 1e9, rel=1e-4),
    }


@pytest.mark.parametrize("bumps, expected", [
    (((0.5e-3, 3e-3), (8.4e-3, 9e-3)), 9.0),
    (((0.5e-3, -9e-3), (8.4e-3, 4e-3)), 9.0),
    (((2.0e-3, 1e-3), (5.0e-3, -2.5e-3)), 2.5),
])
def test_sleep_potential_worst_anywhere(bumps, expected):
    assert modes.sleep_figures(**sleep_record(bumps=bumps))["potential_mv"] == pytest.approx(expected, rel=1e-6)


def test_sleep_potential_against_the_set_point():
    figures = modes.sleep_figures(**sleep_record(setpoint=0.1))
    assert figures["potential_mv"] == pytest.approx(7.0, rel=1e-6)


def test_sleep_current_is_time_weighted():
    # Samples 20 times denser over the last 100 us of the second sleep, where idd is 2 nA higher.
    record = sleep_record(dense=(5.9e-3, 6e-3 - EDGE_TIME, 0.05e-6))
    record["idd"][(record["time"] >= 5.9e-3) & (record["sleep"] > 0.75)] += 2e-9
    figures = modes.sleep_figures(**record)
    assert figures["idd_sleep_2_na"] == pytest.approx(7.0 + 2.0 / 3, abs=0.02)


@pytest.mark.parametrize("deviation", [12e-3, -45e-3])
def test_sleep_we_deviation_either_sign(deviation):
    figures = modes.sleep_figures(**sleep_record(deviation=deviation))
    assert figures["we_deviation_mv"] == pytest.approx(abs(deviation) * 1e3, rel=1e-6)
    assert figures["potential_mv"] == pytest.approx(7.0, rel=1e-6)


@pytest.mark.parametrize("levels", [(-1.28e-9, 7e-9), (4e-9, -0.2e-9)])
def test_negative_sleep_current_fails(levels):
    # A swapped sign must not read as a small current that meets its limit.
    with pytest.raises(MeasurementError, match="negative"):
        modes.sleep_figures(**sleep_record(levels=levels))


def test_sleep_to_the_end_of_the_record():
    figures = modes.sleep_figures(**sleep_record(sleep_edges=(1e-3, 4.1e-3), hold_edges=(3e-3, 4e-3), stop=5.5e-3))
    assert figures["idd_sleep_2_na"] == pytest.approx(7.0, rel=1e-4)


def test_record_without_a_sleep_fails():
    record = sleep_record()
    record["sleep"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError, match="no sleep"):
        modes.sleep_figures(**record)


def test_sleep_shorter_than_the_window_fails():
    record = sleep_record(sleep_edges=(1e-3, 4.1e-3, 4.35e-3))
    with pytest.raises(MeasurementError, match="sleep 2 .* shorter than"):
        modes.sleep_figures(**record)


def test_wake_with_hold_low_fails():
    with pytest.raises(MeasurementError, match="hold low"):
        modes.sleep_figures(**sleep_record(hold_edges=(0.5e-3, 4e-3, 8e-3)))


def test_sleep_record_cut_short_fails():
    with pytest.raises(MeasurementError, match="before its scheduled stop"):
        modes.sleep_figures(**cut(sleep_record(), 7e-3))


@pytest.mark.parametrize("name", ["idd", "we", "sleep", "vwe"])
def test_sleep_not_finite_fails(name):
    record = sleep_record()
    record[name][3000] = np.inf
    with pytest.raises(MeasurementError, match="finite"):
        modes.sleep_figures(**record)
