import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure import CALIBRATION, FULL_SCALE, decay, function_record, step_record
from test_modes import (arrival_expected, cut, estimate_expected, hold_record, settle_expected, sleep_record,
                        standard_runs)

ROOT = Path(__file__).resolve().parents[1]


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<17s}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def post(folder, name, signoff_range=None):
    """Run the post on folder, with SIGNOFF_RANGE set as a row that names the range sets it."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_RANGE", None)
    if signoff_range is not None:
        environment["SIGNOFF_RANGE"] = signoff_range
    return subprocess.run([sys.executable, "-m", "tubcell.post", name], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        values[name] = float(value)
    return values


def assert_failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def linearity_columns(level=0):
    full_scale = FULL_SCALE * (1 + 9 * level)
    isource = np.linspace(-full_scale, full_scale, 601)
    out = 0.55 - 1e6 / (1 + 9 * level) * isource + 3e-3 * (isource / full_scale) ** 3
    return {"isource": isource, "iwe": isource, "out": out, "bench_range": np.full_like(isource, level)}


STEP_NAMES = ["time", "setpoint", "icell", "stop_time"]
FUNCTION_NAMES = ["time", "setpoint", "isource", "re", "we", "iwe", "out", "vwe", "stop_time"]


def step_columns(level=0):
    """A settling of 100 nA in range 1, and ten times every current in range 2."""
    record = step_record(lambda after: 100e-9 * np.exp(-after / 100e-6), before=decay(100e-9))
    columns = dict(zip(STEP_NAMES, record))
    columns["icell"] = columns["icell"] * (1 + 9 * level)
    columns["bench_range"] = np.full_like(columns["time"], level)
    return columns


def function_columns(level=0):
    """Plateaus of range 1, and ten times every current through a tenth of Rf in range 2."""
    scale = 1 + 9 * level
    judged = [(0.2, 100e-9, 1.1e-3, 0.6e-9), (-0.2, 0.0, 0.2e-3, -0.9e-9)]
    plateaus = [(setpoint, source * scale, potential, readout * scale)
                for setpoint, source, potential, readout in CALIBRATION + judged]
    columns = dict(zip(FUNCTION_NAMES, function_record(plateaus, feedback=1e6 / scale)))
    columns["bench_range"] = np.full_like(columns["time"], level)
    return columns


def ends_columns():
    """Calibration at 0 mV, then both set-point ends with a same-sign 300 nA source, the worst
    readout and potential on the last plateau."""
    judged = [(0.2, 300e-9, -40e-3, -20e-9), (-0.2, -300e-9, 45e-3, 35e-9)]
    columns = dict(zip(FUNCTION_NAMES, function_record(CALIBRATION + judged)))
    columns["bench_range"] = np.zeros_like(columns["time"])
    return columns


def cut_columns(columns, share):
    """The first `share` of every column, as a transient that stopped early leaves it."""
    length = int(share * len(columns["time"]))
    return {name: values[:length] for name, values in columns.items()}


# FIGURES
def test_linearity(tmp_path):
    write_table(tmp_path / "linearity.txt", linearity_columns())
    assert figures(post(tmp_path, "linearity")) == {"nonlinearity_pct": pytest.approx(0.4024, rel=0.01)}


def test_step(tmp_path):
    write_table(tmp_path / "step.txt", step_columns())
    assert figures(post(tmp_path, "step")) == {
        "settle_ms": pytest.approx(0.3507, rel=2e-3),
        "prestep_na": pytest.approx(7.535, rel=1e-3),
    }


def test_function(tmp_path):
    write_table(tmp_path / "function.txt", function_columns())
    assert figures(post(tmp_path, "function")) == {
        "readout_error_pct": pytest.approx(0.3, rel=1e-3),
        "potential_error_mv": pytest.approx(1.1, rel=1e-3),
        "powerup_excursion_mv": pytest.approx(50.4, rel=1e-3),
    }


def test_ends(tmp_path):
    write_table(tmp_path / "ends.txt", ends_columns())
    assert figures(post(tmp_path, "ends")) == {
        "readout_error_pct": pytest.approx(100 * 35e-9 / 300e-9, rel=1e-3),
        "potential_error_mv": pytest.approx(45.0, rel=1e-3),
    }


def test_noise(tmp_path):
    frequency = np.logspace(-1, 2, 61)
    write_table(tmp_path / "noise.txt", {"frequency": frequency, "inoise_spectrum": np.full_like(frequency, 2e-12)})
    assert figures(post(tmp_path, "noise")) == {"input_noise_pa": pytest.approx(2 * np.sqrt(99.9), rel=1e-6)}


def test_hold(tmp_path):
    write_table(tmp_path / "hold.txt", hold_record())
    positive, negative = settle_expected(150e-9, 250e-6), settle_expected(-80e-9, 200e-6)
    assert figures(post(tmp_path, "hold")) == {
        "powerup_mv": pytest.approx(8.0, rel=1e-4),
        "we_deviation_mv": pytest.approx(25.0, rel=1e-4),
        "overshoot_mv": pytest.approx(12.0, rel=1e-4),
        "overshoot_positive_mv": pytest.approx(12.0, rel=1e-4),
        "overshoot_negative_mv": pytest.approx(5.0, rel=1e-4),
        "excursion_mv": pytest.approx(6.0, rel=1e-4),
        "excursion_positive_mv": pytest.approx(3.0, rel=1e-4),
        "excursion_negative_mv": pytest.approx(6.0, rel=1e-4),
        "settle_ms": pytest.approx(positive, rel=1e-3),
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


def test_sleep(tmp_path):
    write_table(tmp_path / "sleep.txt", sleep_record(levels=(9e-9, 2.5e-9)))
    assert figures(post(tmp_path, "sleep")) == {
        "potential_mv": pytest.approx(7.0, rel=1e-4),
        "we_deviation_mv": pytest.approx(30.0, rel=1e-4),
        "idd_sleep_na": pytest.approx(9.0, rel=1e-4),
        "idd_sleep_1_na": pytest.approx(9.0, rel=1e-4),
        "idd_sleep_2_na": pytest.approx(2.5, rel=1e-4),
    }


# RANGES
# Range 2 reads ten times the current through a tenth of Rf, so records of range 2 scaled from
# those of range 1 give the same figures in % of their own full scale, and the settling band is
# 30 nA.
@pytest.mark.parametrize("signoff_range", [None, "1", "1.0"])
def test_linearity_in_range_2(tmp_path, signoff_range):
    write_table(tmp_path / "linearity.txt", linearity_columns(level=1))
    assert figures(post(tmp_path, "linearity", signoff_range)) == {"nonlinearity_pct": pytest.approx(0.4024, rel=0.01)}


@pytest.mark.parametrize("signoff_range", [None, "0"])
def test_range_1_row(tmp_path, signoff_range):
    write_table(tmp_path / "linearity.txt", linearity_columns())
    assert figures(post(tmp_path, "linearity", signoff_range)) == {"nonlinearity_pct": pytest.approx(0.4024, rel=0.01)}


def test_step_in_range_2(tmp_path):
    write_table(tmp_path / "step.txt", step_columns(level=1))
    assert figures(post(tmp_path, "step", "1")) == {
        "settle_ms": pytest.approx(0.3507, rel=2e-3),
        "prestep_na": pytest.approx(75.35, rel=1e-3),
    }


def test_step_band_follows_the_range(tmp_path):
    # The same 1 uA settling read in range 1 leaves a 3 nA band: 100 us ln(1 uA / 3 nA).
    columns = step_columns(level=1)
    columns["bench_range"] = np.zeros_like(columns["time"])
    write_table(tmp_path / "step.txt", columns)
    assert figures(post(tmp_path, "step"))["settle_ms"] == pytest.approx(0.1 * np.log(1e-6 / 3e-9), rel=2e-3)


def test_function_in_range_2(tmp_path):
    write_table(tmp_path / "function.txt", function_columns(level=1))
    assert figures(post(tmp_path, "function", "1")) == {
        "readout_error_pct": pytest.approx(0.3, rel=1e-3),
        "potential_error_mv": pytest.approx(1.1, rel=1e-3),
        "powerup_excursion_mv": pytest.approx(50.4, rel=1e-3),
    }


@pytest.mark.parametrize("text", ["2", "-1", "0.5", "high", "", "nan"])
@pytest.mark.parametrize("name, columns", [("linearity", linearity_columns), ("step", step_columns),
                                           ("function", function_columns), ("ends", ends_columns)])
def test_bad_signoff_range(tmp_path, name, columns, text):
    write_table(tmp_path / f"{name}.txt", columns())
    result = post(tmp_path, name, text)
    assert_failed(result)
    assert "SIGNOFF_RANGE" in result.stderr


def test_bad_signoff_range_fails_every_post(tmp_path):
    write_table(tmp_path / "sleep.txt", sleep_record(levels=(9e-9, 2.5e-9)))
    result = post(tmp_path, "sleep", "2")
    assert_failed(result)
    assert "SIGNOFF_RANGE" in result.stderr


@pytest.mark.parametrize("level, signoff_range", [(0, "1"), (1, "0")])
def test_signoff_range_against_the_record(tmp_path, level, signoff_range):
    write_table(tmp_path / "linearity.txt", linearity_columns(level))
    result = post(tmp_path, "linearity", signoff_range)
    assert_failed(result)
    assert "the deck ran at RANGE level" in result.stderr


@pytest.mark.parametrize("damage", ["missing", "mixed", "other level"])
def test_bad_range_record(tmp_path, damage):
    columns = step_columns()
    if damage == "missing":
        del columns["bench_range"]
    elif damage == "mixed":
        columns["bench_range"][len(columns["time"]) // 2:] = 1
    else:
        columns["bench_range"][:] = 2
    write_table(tmp_path / "step.txt", columns)
    result = post(tmp_path, "step")
    assert_failed(result)
    assert "bench_range" in result.stderr


# BROKEN INPUTS
@pytest.mark.parametrize("name", ["step", "ends"])
def test_missing_file(tmp_path, name):
    assert_failed(post(tmp_path, name))


def test_missing_column(tmp_path):
    columns = function_columns()
    del columns["vwe"]
    write_table(tmp_path / "function.txt", columns)
    result = post(tmp_path, "function")
    assert_failed(result)
    assert "vwe" in result.stderr


def test_step_without_icell(tmp_path):
    columns = step_columns()
    del columns["icell"]
    write_table(tmp_path / "step.txt", columns)
    result = post(tmp_path, "step")
    assert_failed(result)
    assert "icell" in result.stderr


def test_step_too_early_for_the_prestep_window(tmp_path):
    record = step_record(lambda after: 100e-9 * np.exp(-after / 100e-6), start=0.3e-3)
    write_table(tmp_path / "step.txt", dict(zip(STEP_NAMES, record)))
    assert_failed(post(tmp_path, "step"))


@pytest.mark.parametrize("name, columns", [("step", step_columns), ("function", function_columns),
                                           ("ends", ends_columns)])
def test_record_without_its_stop(tmp_path, name, columns):
    record = columns()
    del record["stop_time"]
    write_table(tmp_path / f"{name}.txt", record)
    result = post(tmp_path, name)
    assert_failed(result)
    assert "stop_time" in result.stderr


@pytest.mark.parametrize("share", [0.3, 0.6, 0.95])
@pytest.mark.parametrize("name, columns", [("step", step_columns), ("function", function_columns),
                                           ("ends", ends_columns)])
def test_cut_record(tmp_path, name, columns, share):
    write_table(tmp_path / f"{name}.txt", cut_columns(columns(), share))
    result = post(tmp_path, name)
    assert_failed(result)
    assert "before its scheduled stop" in result.stderr


@pytest.mark.parametrize("damage", ["garbled", "truncated", "nan"])
def test_damaged_line(tmp_path, damage):
    path = tmp_path / "linearity.txt"
    write_table(path, linearity_columns())
    lines = path.read_text().splitlines()
    fields = lines[30].split()
    if damage == "garbled":
        fields[2] = "5.4998e-0x"
    elif damage == "truncated":
        fields = fields[:2]
    else:
        fields[1] = "nan"
    lines[30] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = post(tmp_path, "linearity")
    assert_failed(result)
    assert "line 31" in result.stderr


@pytest.mark.parametrize("damage", ["garbled", "truncated"])
def test_damaged_step_line(tmp_path, damage):
    path = tmp_path / "step.txt"
    write_table(path, step_columns())
    lines = path.read_text().splitlines()
    fields = lines[700].split()
    fields = fields[:2] if damage == "truncated" else fields[:2] + ["-1.2e-0.8"]
    lines[700] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = post(tmp_path, "step")
    assert_failed(result)
    assert "line 701" in result.stderr


def test_unsettled_record(tmp_path):
    columns = step_columns()
    columns["icell"] = columns["icell"] + 50e-6 * columns["time"]
    write_table(tmp_path / "step.txt", columns)
    assert_failed(post(tmp_path, "step"))


@pytest.mark.parametrize("name, column", [("hold", "vwe"), ("hold", "stop_time"), ("sleep", "idd"), ("sleep", "hold"),
                                          ("sleep", "vwe")])
def test_modes_missing_column(tmp_path, name, column):
    columns = hold_record() if name == "hold" else sleep_record()
    del columns[column]
    write_table(tmp_path / f"{name}.txt", columns)
    result = post(tmp_path, name)
    assert_failed(result)
    assert column in result.stderr


@pytest.mark.parametrize("name", ["hold", "sleep"])
@pytest.mark.parametrize("damage", ["garbled", "truncated"])
def test_modes_damaged_line(tmp_path, name, damage):
    path = tmp_path / f"{name}.txt"
    write_table(path, hold_record() if name == "hold" else sleep_record())
    lines = path.read_text().splitlines()
    fields = lines[4000].split()
    fields = fields[:3] if damage == "truncated" else fields[:3] + ["4.4e-0.3"] + fields[4:]
    lines[4000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = post(tmp_path, name)
    assert_failed(result)
    assert "line 4001" in result.stderr


@pytest.mark.parametrize("name", ["hold", "sleep"])
def test_modes_record_cut_short(tmp_path, name):
    columns = cut(hold_record(), 17e-3) if name == "hold" else cut(sleep_record(), 7e-3)
    write_table(tmp_path / f"{name}.txt", columns)
    result = post(tmp_path, name)
    assert_failed(result)
    assert "before its scheduled stop" in result.stderr


def test_hold_without_a_release(tmp_path):
    columns = hold_record()
    columns["hold"] = np.ones_like(columns["time"])
    write_table(tmp_path / "hold.txt", columns)
    assert_failed(post(tmp_path, "hold"))


def test_sleep_without_a_sleep(tmp_path):
    columns = sleep_record()
    columns["sleep"] = np.zeros_like(columns["time"])
    write_table(tmp_path / "sleep.txt", columns)
    assert_failed(post(tmp_path, "sleep"))


def test_hold_full_scale_release_that_never_arrives(tmp_path):
    # Every other figure is printed, so that a fault elsewhere in the circuit is still judged.
    write_table(tmp_path / "hold.txt", hold_record(standard_runs(reaches=(0.3, 0.19))))
    result = post(tmp_path, "hold")
    values = figures(result)
    assert "never comes within 2 mV" in result.stderr
    assert not {"release_full_scale_ms", "release_full_scale_us", "release_full_scale_negative_ms", "release_estimate_negative_ms",
                "full_scale_current_negative_na"} & set(values)
    assert {"powerup_mv", "overshoot_mv", "settle_ms", "excursion_mv", "release_full_scale_positive_ms"} <= set(values)


def test_hold_settling_that_never_ends(tmp_path):
    columns = hold_record()
    positive = (columns["time"] >= 6e-3) & (columns["time"] < 9e-3)
    columns["icell"][positive] += 50e-6 * (columns["time"][positive] - 6e-3)
    write_table(tmp_path / "hold.txt", columns)
    result = post(tmp_path, "hold")
    values = figures(result)
    assert "not settled" in result.stderr
    assert not {"settle_ms", "settle_positive_ms"} & set(values)
    assert values["settle_negative_ms"] > 0
    assert values["powerup_mv"] == pytest.approx(8.0, rel=1e-6)


def test_unknown_measurement(tmp_path):
    assert_failed(post(tmp_path, "bandwidth"))
