import math
import os
import sys
from pathlib import Path

import numpy as np

from tubcell import measure, modes, stability
from tubcell.waveform import MeasurementError, read_table


# RANGE
def run_scale(recorded):
    """Full-scale factor of the range that the deck recorded in its bench_range column.

    signoff sets SIGNOFF_RANGE only for a row that names the range, so the specification's rows run
    without it at the decks' own level 0. Where it is set, the record must agree with it.
    """
    levels = np.unique(recorded)
    if levels.size != 1:
        raise MeasurementError(f"bench_range changes within the record, from {levels[0]:g} to {levels[-1]:g}")
    if levels[0] not in (0, 1):
        raise MeasurementError(f"bench_range is {levels[0]:g}, not the RANGE level 0 or 1")
    level = int(levels[0])
    expected = measure.signoff_range()
    if expected is not None and expected != level:
        raise MeasurementError(f"SIGNOFF_RANGE is {expected}, but the deck ran at RANGE level {level}")
    return measure.range_scale(level)


# MEASUREMENTS
def linearity(folder):
    columns = read_table(folder / "linearity.txt", ["isource", "iwe", "out", "bench_range"])
    full_scale = measure.FULL_SCALE * run_scale(columns["bench_range"])
    return {"nonlinearity_pct": measure.nonlinearity_pct(columns["isource"], columns["iwe"], columns["out"],
                                                         full_scale=full_scale)}


def step(folder):
    names = ["time", "setpoint", "icell", "stop_time"]
    columns = read_table(folder / "step.txt", names + ["bench_range"])
    band = measure.SETTLING_BAND * run_scale(columns["bench_range"])
    record = [columns[name] for name in names]
    return {"settle_ms": measure.settle_ms(*record, band=band), "prestep_na": measure.prestep_na(*record)}


PLATEAU_COLUMNS = ["time", "setpoint", "isource", "re", "we", "iwe", "out", "vwe", "stop_time"]


def plateau_errors(columns):
    scale = run_scale(columns["bench_range"])
    readout, potential = measure.function_errors(*(columns[name] for name in PLATEAU_COLUMNS),
                                                 full_scale=measure.FULL_SCALE * scale,
                                                 feedback=measure.RF_NOMINAL / scale)
    return {"readout_error_pct": readout, "potential_error_mv": potential}


def function(folder):
    columns = read_table(folder / "function.txt", PLATEAU_COLUMNS + ["bench_range"])
    excursion = measure.powerup_excursion_mv(*(columns[name] for name in
                                               ["time", "setpoint", "isource", "re", "we", "stop_time"]))
    return {**plateau_errors(columns), "powerup_excursion_mv": excursion}


def ends(folder):
    return plateau_errors(read_table(folder / "ends.txt", PLATEAU_COLUMNS + ["bench_range"]))


def noise(folder):
    columns = read_table(folder / "noise.txt", ["frequency", "inoise_spectrum"])
    rms = measure.integrated_noise(columns["frequency"], columns["inoise_spectrum"], 0.1, 100.0)
    return {"input_noise_pa": rms * 1e12}


def leaving_out(name, measurement, columns, names):
    """The figures of a record from which a figure never reached is left out, with each reason."""
    missing = []
    figures = measurement(*(columns[column] for column in names), missing=missing)
    for reason in missing:
        print(f"{name}: not measured, {reason}", file=sys.stderr)
    return figures


def hold(folder):
    names = ["time", "stop_time", "hold", "setpoint", "isource", "re", "we", "icell", "out", "vwe"]
    return leaving_out("hold", modes.hold_figures, read_table(folder / "hold.txt", names), names)


def sleep(folder):
    names = ["time", "stop_time", "hold", "sleep", "setpoint", "re", "we", "idd", "vwe"]
    columns = read_table(folder / "sleep.txt", names)
    return modes.sleep_figures(*(columns[name] for name in names))


def loop(name):
    def measurement(folder):
        columns = read_table(folder / f"{name}.txt", ["frequency", "loop_real", "loop_imag"])
        return stability.loop_figures(columns["frequency"], columns["loop_real"], columns["loop_imag"])
    return measurement


def kick(folder):
    names = ["time", "stop_time", "kick", "setpoint", "out", "re"]
    columns = read_table(folder / "kick.txt", names)
    return stability.kick_figures(*(columns[name] for name in names))


def range_change(folder):
    names = ["time", "stop_time", "range", "setpoint", "isource", "re", "we", "iwe", "out", "vwe"]
    return leaving_out("range", measure.range_figures, read_table(folder / "range.txt", names), names)


MEASUREMENTS = {"linearity": linearity, "step": step, "function": function, "ends": ends, "noise": noise, "hold": hold,
                "sleep": sleep,
                "loop_control": loop("loop_control"), "loop_tia": loop("loop_tia"), "kick": kick,
                "range": range_change}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MEASUREMENTS:
        names = ",".join(MEASUREMENTS)
        print(f"usage: python3 -m tubcell.post {{{names}}}, with SIGNOFF_DIR naming the run folder", file=sys.stderr)
        return 2
    name = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        # A bad SIGNOFF_RANGE fails every post, not only those that scale with the range.
        measure.signoff_range()
        figures = MEASUREMENTS[name](Path(folder))
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    # Every figure is checked before the first is printed, so a failed run prints none.
    for figure, value in figures.items():
        if not math.isfinite(value):
            print(f"{name}: {figure} came out as {value}", file=sys.stderr)
            return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
