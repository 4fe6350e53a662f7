import argparse
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tubcell import chrono, measure, model  # noqa: E402
from tubcell.waveform import MeasurementError, read_table  # noqa: E402

CONFIGURATION = "signoff/tubcell.toml"
RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
CORNERS = (("typical", "tab:blue"), ("slow", "tab:green"), ("fast", "tab:red"))
SIZE = (6.4, 4.0)  # in
DPI = 90


# RUNS
class Runs:
    """Bench runs at one corner each, one folder each, made at most once per call of the script."""

    def __init__(self, keep=False):
        self.keep = keep
        self.done = {}
        self.failed = []

    def folder(self, bench, corner):
        key = (bench, corner)
        if key in self.done:
            return self.done[key]
        folder = RUNS / f"{bench}.{corner}"
        if not self.keep:
            # Empty the folder first so that a failed run leaves no old file to be drawn.
            shutil.rmtree(folder, ignore_errors=True)
            command = ["signoff", "sim", CONFIGURATION, bench, "--corner", corner, "--samples", "0", "-j", "1",
                       "--out", str(folder.relative_to(ROOT))]
            run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            log = RUNS / f"{bench}.{corner}.log"
            log.write_text(run.stdout + run.stderr)
            if run.returncode != 0:
                # A missed row still leaves a record worth drawing; a broken run leaves none and fails below.
                self.failed.append(f"{bench} at {corner}")
                print(f"plots: {' '.join(command)} exited with status {run.returncode}, see "
                      f"{log.relative_to(ROOT)}", file=sys.stderr)
        elif not folder.is_dir():
            raise MeasurementError(f"{folder.relative_to(ROOT)}: no run of {bench} at {corner}")
        self.done[key] = folder
        return folder

    def files(self, bench, corner, name):
        """The files NAME of the run in range 1, one for each point (such as each Rs), in sorted order."""
        folder = self.folder(bench, corner)
        # The rows of range 2 run the same benches, in folders that name the range.
        found = sorted(path for path in folder.rglob(name) if "_range_" not in path.parent.name)
        if not found:
            raise MeasurementError(f"{folder.relative_to(ROOT)}: no {name} from the {bench} bench at {corner}")
        return found

    def file(self, bench, corner, name):
        found = self.files(bench, corner, name)
        if len(found) != 1:
            raise MeasurementError(f"{bench} at {corner}: {len(found)} files {name} where one was expected")
        return found[0]

    def file_at_rs(self, bench, corner, name, rs):
        """The file NAME of the run at Rs, in kOhm."""
        found = [path for path in self.files(bench, corner, name) if point_of(path) == rs]
        if len(found) != 1:
            raise MeasurementError(f"{bench} at {corner}: {len(found)} records at Rs {rs:g} kOhm where one was expected")
        return found[0]

    def default_file(self, bench, corner, name):
        """The file NAME of the run at the decks' own parameters, whose folder is named after the
        corner alone, where rows of the bench run at other points as well."""
        found = [path for path in self.files(bench, corner, name) if path.parent.name == corner]
        if len(found) != 1:
            raise MeasurementError(f"{bench} at {corner}: {len(found)} files {name} in a folder {corner} "
                                   "where one was expected")
        return found[0]


def core_source():
    """Which leaves the benches of the configuration simulate from their extracted layouts."""
    with open(ROOT / CONFIGURATION, "rb") as handle:
        settings = tomllib.load(handle)
    leaves = settings.get("library", {}).get("cells", [])
    drawn = [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]
    if not drawn:
        return "schematic"
    if set(drawn) >= set(leaves):
        return "extracted leaves"
    return "extracted " + ", ".join(sorted(drawn))


def point_of(path):
    """The Rs of a run folder such as typical_rs_10000, in kOhm."""
    name = path.parent.name
    if "_rs_" not in name:
        raise MeasurementError(f"{path}: the folder {name} names no Rs")
    return float(name.rsplit("_rs_", 1)[1]) / 1000


def read_ac(path):
    """Frequency and complex value of one vector written by wrdata with neither scale option set."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    if table.shape[1] != 3 or len(table) < 2:
        raise MeasurementError(f"{path}: {table.shape[1]} columns in {len(table)} lines where frequency, real and "
                               "imaginary part were expected")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=SIZE, dpi=DPI)
    return figure, axes


def save(figure, name):
    for axes in figure.axes:
        axes.grid(alpha=0.3)
    figure.tight_layout()
    path = DOC / f"{name}.png"
    figure.savefig(path)
    plt.close(figure)
    print(f"plots: wrote {path.relative_to(ROOT)}")


# FUNCTION
def function(runs):
    names = ["time", "setpoint", "isource", "re", "we", "iwe", "out", "vwe"]
    figure, (potential, current) = new_figure(2)
    for corner, colour in CORNERS:
        record = read_table(runs.file("function", corner, "function.txt"), names)
        milliseconds = record["time"] * 1e3
        potential.plot(milliseconds, (record["re"] - record["we"]) * 1e3, color=colour, lw=1, label=corner)
        current.plot(milliseconds, (record["vwe"] - record["out"]) * 1e3, color=colour, lw=1, label=corner)
    potential.plot(milliseconds, record["setpoint"] * 1e3, "k--", lw=0.8, label="set point")
    potential.set_ylabel("V(RE) - V(WE) (mV)")
    potential.legend(fontsize=7, ncol=4, loc="lower left")
    current.set_ylabel("VWE - OUT (mV)")
    current.set_xlabel("time (ms)")
    current.set_ylim(-500, 500)
    potential.set_title(f"function bench, {core_source()}, typical, slow and fast", fontsize=9)
    save(figure, "function")


# NOISE DENSITY
def noise_density(runs):
    figure, axes = new_figure()
    for corner, colour in CORNERS:
        table = read_table(runs.default_file("model", corner, "model_noise.txt"),
                           ["frequency", "model_density", "transistor_density"])
        axes.loglog(table["frequency"], table["transistor_density"] * 1e12, color=colour, lw=1.5,
                    label=f"{corner}, transistors")
        axes.loglog(table["frequency"], table["model_density"] * 1e12, color="k", lw=0.8, ls="--",
                    label="model" if corner == "fast" else None)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input current noise (pA/rtHz)")
    axes.legend(fontsize=7)
    axes.set_title(f"model bench, typical, slow and fast: the model against the transistors' .noise\n"
                   f"(whole circuit, {core_source()}, Rs 10 kOhm)", fontsize=9)
    save(figure, "noise_density")


# TRANSIMPEDANCE
def transimpedance(runs):
    figure, axes = new_figure()
    for corner, colour in CORNERS:
        for path in runs.files("tia_ac", corner, "tia_ac.txt"):
            frequency, out = read_ac(path)
            rs = point_of(path)
            # The bench drives WE with 1 A of AC current, so OUT reads in ohms.
            axes.loglog(frequency, np.abs(out) / 1e6, color=colour, lw=1, ls="-" if rs >= 10 else ":",
                          label=f"{corner}, Rs {rs:g} kOhm")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|OUT / I| (MOhm)")
    axes.legend(fontsize=7)
    axes.set_title(f"tia_ac bench, {core_source()}, typical, slow and fast", fontsize=9)
    save(figure, "transimpedance")


# STEP RESPONSE
def step_response(runs):
    figure, (setpoint, current) = new_figure(2)
    for corner, colour in CORNERS:
        for path in runs.files("step", corner, "step.txt"):
            record = read_table(path, ["time", "setpoint", "icell"])
            rs = point_of(path)
            _, edge = measure.step_edge(record["time"], record["setpoint"])
            shown = record["time"] > edge - 0.2e-3
            milliseconds = record["time"][shown] * 1e3
            style = "-" if rs >= 10 else ":"
            setpoint.plot(milliseconds, record["setpoint"][shown] * 1e3, color=colour, lw=1, ls=style)
            current.plot(milliseconds, (record["icell"][shown] - record["icell"][-1]) * 1e9, color=colour, lw=1,
                         ls=style, label=f"{corner}, Rs {rs:g} kOhm")
    current.axhspan(-3, 3, color="0.85", zorder=0, label="3 nA band")
    current.axvline(edge * 1e3 + 2, color="k", lw=0.8, ls="--", label="2 ms after the step")
    setpoint.set_ylabel("set point (mV)")
    current.set_ylabel("cell current less final (nA)")
    current.set_ylim(-25, 25)  # clips the first 0.2 ms after the step
    current.set_xlabel("time (ms)")
    current.legend(fontsize=6, ncol=2)
    setpoint.set_title(f"step bench, {core_source()}, typical, slow and fast", fontsize=9)
    save(figure, "step_response")


# LINEARITY
def linearity_residual(runs):
    figure, axes = new_figure()
    for corner, colour in CORNERS:
        table = read_table(runs.file("linearity", corner, "linearity.txt"), ["isource", "iwe", "out"])
        slope, intercept = np.polyfit(table["iwe"], table["out"], 1)
        residual = (table["out"] - (slope * table["iwe"] + intercept)) / abs(slope)
        axes.plot(table["iwe"] * 1e9, 100 * residual / model.FULL_SCALE, color=colour, lw=1, marker=".", ms=3,
                  label=corner)
    axes.set_xlabel("WE current (nA)")
    axes.set_ylabel("residual (% of full scale)")
    axes.legend(fontsize=7)
    axes.set_title(f"linearity bench, {core_source()}, typical, slow and fast:\n"
                   "OUT against its best-fit line over full scale, set point 0 mV", fontsize=9)
    save(figure, "linearity_residual")


# HOLD AND RELEASE
def hold(runs):
    names = ["time", "hold", "setpoint", "re", "we", "icell"]
    figure, (potential, current) = new_figure(2)
    for corner, colour in CORNERS:
        record = read_table(runs.file_at_rs("hold", corner, "hold.txt", 10), names)
        milliseconds = record["time"] * 1e3
        potential.plot(milliseconds, (record["re"] - record["we"]) * 1e3, color=colour, lw=1, label=corner)
        current.plot(milliseconds, record["icell"] * 1e9, color=colour, lw=1, label=corner)
    held = record["hold"] > 0.5
    for axes in (potential, current):
        axes.fill_between(milliseconds, 0, 1, where=held, color="0.9", transform=axes.get_xaxis_transform(), zorder=0,
                          label="HOLD high" if axes is potential else None)
    potential.plot(milliseconds, record["setpoint"] * 1e3, "k--", lw=0.8, label="set point")
    potential.set_ylabel("V(RE) - V(WE) (mV)")
    potential.legend(fontsize=6, ncol=5, loc="upper left")
    current.set_ylabel("cell current (nA)")
    current.set_ylim(-450, 450)  # clips the spikes at the edges of HOLD
    current.set_xlabel("time (ms)")
    potential.set_title(f"hold bench, {core_source()}, Rs 10 kOhm, typical, slow and fast", fontsize=9)
    save(figure, "hold")


# RANGE CHANGE
def range_change(runs):
    names = ["time", "range", "setpoint", "re", "we", "out"]
    figure, (potential, out) = new_figure(2)
    for corner, colour in CORNERS:
        record = read_table(runs.file_at_rs("range", corner, "range.txt", 10), names)
        milliseconds = record["time"] * 1e3
        potential.plot(milliseconds, (record["re"] - record["we"] - record["setpoint"]) * 1e3, color=colour, lw=1,
                       label=corner)
        out.plot(milliseconds, record["out"], color=colour, lw=1, label=corner)
    high = record["range"] > 0.5
    for axes in (potential, out):
        axes.fill_between(milliseconds, 0, 1, where=high, color="0.9", transform=axes.get_xaxis_transform(), zorder=0,
                          label="RANGE high" if axes is potential else None)
    potential.set_ylabel("potential error (mV)")
    potential.set_ylim(-25, 25)  # clips the supply ramp
    potential.legend(fontsize=6, ncol=4, loc="upper right")
    out.set_ylabel("OUT (V)")
    out.set_xlabel("time (ms)")
    potential.set_title(f"range bench, {core_source()}, Rs 10 kOhm, +300 nA then -300 nA, typical, slow and fast",
                        fontsize=9)
    save(figure, "range_change")


# SUPPLY REJECTION
def supply_rejection(runs):
    figure, axes = new_figure()
    for corner, colour in CORNERS:
        for path in runs.files("psrr", corner, "psrr.txt"):
            # The run at the deck's own Rs repeats the one at 10 kOhm for the stretch row.
            if "_rs_" not in path.parent.name:
                continue
            table = read_table(path, ["frequency", "rejection"])
            rs = point_of(path)
            axes.semilogx(table["frequency"], table["rejection"], color=colour, lw=1, ls="-" if rs >= 10 else ":",
                          label=f"{corner}, Rs {rs:g} kOhm")
    axes.axhline(60, color="k", lw=0.8, ls="--", label="60 dB at 100 Hz")
    axes.axvline(100, color="k", lw=0.5, ls=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("-20 log |v(OUT) / v(VDD)| (dB)")
    axes.legend(fontsize=7)
    axes.set_title(f"psrr bench, {core_source()}, typical, slow and fast", fontsize=9)
    save(figure, "supply_rejection")


# CHRONOAMPEROMETRY
def chronoamperometry(runs):
    front_end = chrono.load(runs.default_file("model", "fast", "parameters.json"))
    record = chrono.record(front_end)
    minutes = record["time"] / 60
    figure, (setpoint, current, error) = new_figure(3)
    setpoint.plot(minutes, record["setpoint"] * 1e3, color="k", lw=1)
    setpoint.set_ylabel("set point\n(mV)", fontsize=8)
    current.plot(minutes, record["current"] * 1e9, color="k", lw=1.5, label="cell current")
    current.plot(minutes, record["reading"] * 1e9, color="tab:red", lw=0.4, label="reading")
    current.set_ylabel("current\n(nA)", fontsize=8)
    current.legend(fontsize=7, loc="upper right")
    error.plot(minutes, (record["reading"] - record["current"]) * 1e12, color="tab:red", lw=0.2)
    error.set_ylabel("reading less\ncurrent (pA)", fontsize=8)
    error.set_xlabel("time (min)")
    setpoint.set_title(f"model at fast, parameters from the model bench ({core_source()}):\n"
                       f"ten-minute chronoamperometry record, seed {chrono.SEED}, {chrono.RATE:g} S/s", fontsize=9)
    save(figure, "chrono")


PLOTS = {
    "function": function,
    "noise_density": noise_density,
    "transimpedance": transimpedance,
    "step_response": step_response,
    "linearity_residual": linearity_residual,
    "hold": hold,
    "supply_rejection": supply_rejection,
    "range_change": range_change,
    "chrono": chronoamperometry,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots into doc/.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"plots to draw (default: all): {', '.join(PLOTS)}")
    parser.add_argument("--keep", action="store_true",
                        help="draw from the runs already in build/plots, without simulating")
    options = parser.parse_args(arguments)
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; there are {', '.join(PLOTS)}")
    RUNS.mkdir(parents=True, exist_ok=True)
    runs = Runs(keep=options.keep)
    status = 0
    for name in options.plots or PLOTS:
        try:
            PLOTS[name](runs)
        except MeasurementError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            status = 1
    if runs.failed:
        print(f"plots: runs that exited with an error: {', '.join(runs.failed)}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
