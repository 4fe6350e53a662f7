import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tubcell import characterise, measure, model
from tubcell.waveform import MeasurementError, read_table

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "tia_block": ROOT / "benches" / "model" / "tia_block.spice",
    "control_block": ROOT / "benches" / "model" / "control_block.spice",
    "circuit_noise": ROOT / "benches" / "model" / "circuit_noise.spice",
}
CELLS = ["bias", "ctrl_ota", "tia_core", "cell_switch", "supply_switch"]
DENSITY_POINTS = [0.1, 1.0, 10.0, 100.0]  # Hz
TIMEOUT = 900  # s, for one ngspice run
PARAMETER_LINE = re.compile(r"^\.param\s", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")
SET_BY_RUN = ("rs", "range")  # .param names that compose sets
SPICE_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
                "t": 1e12, "mil": 25.4e-6}


# RUNS
def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SPICE_SUFFIX.get(match.group(2), 1.0)


def bench_cell():
    """Rct and Cdl of the bench cell and the source resistance of the references."""
    text = (ROOT / "benches" / "bench_cell.spice").read_text()
    values = {}
    for name in ("rct", "cdl", "rsource"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE)
        if not match:
            raise MeasurementError(f"benches/bench_cell.spice has no {name} line")
        values[name] = spice_number(match.group(1))
    return model.Cell(rct=values["rct"], cdl=values["cdl"], reference_resistance=values["rsource"])


def assignments(line):
    """The name=value pairs of a .param line, names in lower case; none for any other line."""
    if not PARAMETER_LINE.match(line):
        return []
    return [(match.group(1).lower(), match.group(2)) for match in ASSIGNMENT.finditer(line)]


def deck_parameter(name, deck="control_block"):
    """The value that the deck's own .param gives name, which must be given exactly once."""
    values = [value for line in DECKS[deck].read_text().splitlines() for key, value in assignments(line)
              if key == name]
    if len(values) != 1:
        raise MeasurementError(f"{deck}: {len(values)} '.param {name}=' lines where one was expected")
    return values[0]


def source_resistance():
    """Rs of the run, in ohms: SIGNOFF_RS where a row sets it, else the control block deck's own
    .param rs, which every bench shares."""
    text = os.environ.get("SIGNOFF_RS")
    if text is None:
        text = deck_parameter("rs")
    value = spice_number(text.strip())
    if not value > 0:
        raise MeasurementError(f"Rs comes out as {value:g} ohm")
    return value


def range_level():
    """Level of RANGE in the run, 0 (range 1) or 1 (range 2): SIGNOFF_RANGE where a row sets it,
    else the control block deck's own .param range, which every bench shares.

    signoff sets SIGNOFF_RANGE only for a row that names the range, and the locked noise agreement
    row names none, so a run without it takes the level that every deck bench takes then.
    """
    level = measure.signoff_range()
    if level is not None:
        return level
    text = deck_parameter("range")
    value = spice_number(text.strip())
    if value not in (0, 1):
        raise MeasurementError(f"the level of RANGE comes out as {text.strip()!r}, not 0 or 1")
    return int(value)


def compose(name, header, netlist, rs, level):
    """The deck NAME with the run's models and cells, project files by absolute path, Rs where the
    deck has a cell, and the level of RANGE, which every deck must take."""
    title, *body = DECKS[name].read_text().splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    values = {"rs": f"{rs:.10g}", "range": str(level)}
    range_count = 0
    for line in body:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        pairs = assignments(line)
        if match:
            line = f".include {ROOT / match.group(1)}"
        elif any(key in SET_BY_RUN for key, _ in pairs):
            range_count += sum(key == "range" for key, _ in pairs)
            line = ".param " + " ".join(f"{key}={values.get(key, value)}" for key, value in pairs)
        lines.append(line)
    if range_count != 1:
        raise MeasurementError(f"{name}: {range_count} '.param range=' lines where one was expected")
    return "\n".join(lines) + "\n"


def run(name, folder, header, netlist, rs, level):
    deck = folder / f"{name}.sp"
    deck.write_text(compose(name, header, netlist, rs, level))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name}: ngspice ran past {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise MeasurementError(f"{name}: ngspice failed ({(errors or ['exit status ' + str(done.returncode)])[0]})")
    return log


# PARAMETERS
def check_sweep(name, current, full_scale):
    """Fail a DC sweep that does not span the range's full scale of either sign, as a block run
    left in the other range would."""
    low, high = float(np.min(current)), float(np.max(current))
    if not (abs(low + full_scale) <= 0.01 * full_scale and abs(high - full_scale) <= 0.01 * full_scale):
        raise MeasurementError(f"{name}: the sweep spans {low * 1e9:.1f} to {high * 1e9:.1f} nA, not the full scale "
                               f"of +-{full_scale * 1e9:.0f} nA of the range")


def characterise_blocks(folder, header, netlist, temperature, rs, level):
    """The model's FrontEnd and the gate current into the control OTA's INN, both from block runs
    at the corner with RANGE at level; the leakages are the gate currents at zero cell current."""
    full_scale = model.FULL_SCALES[level]
    run("tia_block", folder, header, netlist, rs, level)
    static = read_table(folder / "tia_dc.txt", ["current", "gate", "we", "out", "inp"])
    leakage = characterise.value_at_zero(static["current"], static["gate"])
    check_sweep("tia_block", static["current"], full_scale)
    through = static["current"] - static["gate"]
    tia_offset, rf, a2, a3 = characterise.fit_transimpedance(through, static["out"] - static["inp"])
    tia_shift = characterise.slope(static["current"], static["we"])
    transfer = read_table(folder / "tia_ac.txt", ["frequency", "impedance_real", "impedance_imaginary"])
    impedance = -(transfer["impedance_real"] + 1j * transfer["impedance_imaginary"])
    cf = characterise.feedback_capacitance(transfer["frequency"], impedance)
    spectrum = read_table(folder / "tia_noise.txt", ["frequency", "inoise_spectrum"])
    if not np.allclose(spectrum["frequency"], transfer["frequency"], rtol=1e-6):
        raise MeasurementError("tia_block: the noise and the transimpedance are on different frequency grids")
    tia_density = characterise.without_resistor_noise(spectrum["frequency"], spectrum["inoise_spectrum"] ** 2,
                                                      impedance, temperature)
    tia_flicker, tia_white = characterise.fit_flicker_white(spectrum["frequency"], tia_density)

    run("control_block", folder, header, netlist, rs, level)
    static = read_table(folder / "control_dc.txt", ["current", "re", "inp", "gate"])
    control_offset = characterise.value_at_zero(static["current"], static["re"] - static["inp"])
    check_sweep("control_block", static["current"], full_scale)
    re_leakage = characterise.value_at_zero(static["current"], static["gate"])
    control_shift = characterise.slope(static["current"], static["re"])
    spectrum = read_table(folder / "control_noise.txt", ["frequency", "inoise_spectrum"])
    control_flicker, control_white = characterise.fit_flicker_white(spectrum["frequency"],
                                                                    spectrum["inoise_spectrum"] ** 2)

    return model.FrontEnd(
        temperature=temperature,
        cell=bench_cell(),
        tia=model.Amplifier(flicker=tia_flicker, white=tia_white, offset=tia_offset, shift=tia_shift),
        control=model.Amplifier(flicker=control_flicker, white=control_white, offset=control_offset,
                                shift=control_shift),
        rf=rf, cf=cf, a2=a2, a3=a3, leakage=leakage,
    ), re_leakage


# FIGURES
def decibels(model_value, transistor_value):
    return 20 * math.log10(model_value / transistor_value)


def compare(front_end, folder, header, netlist, rs, level):
    log = run("circuit_noise", folder, header, netlist, rs, level)
    totals, transistors = characterise.device_noise(log)
    control = characterise.group_noise(totals, r"\.xdut\.xcontrol\.")
    spectrum = read_table(folder / "circuit_noise.txt", ["frequency", "inoise_spectrum"])
    frequency, density = spectrum["frequency"], spectrum["inoise_spectrum"]
    measure.integrated_noise(frequency, density)  # the record spans the band and is positive

    modelled = model.input_noise(front_end)
    figures = {
        "input_noise_pa": modelled * 1e12,
        "transistor_noise_pa": transistors * 1e12,
        "noise_error_db": abs(decibels(modelled, transistors)),
        "control_share_pa": math.sqrt(model.band_powers(front_end)["control"]) * 1e12,
        "transistor_control_share_pa": control * 1e12,
    }
    figures["control_share_error_db"] = abs(decibels(figures["control_share_pa"], figures["transistor_control_share_pa"]))
    for point in DENSITY_POINTS:
        index = np.flatnonzero(np.isclose(frequency, point, rtol=1e-6))
        if len(index) != 1:
            raise MeasurementError(f"circuit_noise: no single point at {point:g} Hz in the spectrum")
        ratio = math.sqrt(model.noise_density(front_end, point)) / density[index[0]]
        figures[f"density_error_{str(point).replace('.', '_').removesuffix('_0')}hz_db"] = abs(20 * math.log10(ratio))

    table = np.column_stack([frequency, np.sqrt(model.noise_density(front_end, frequency)), density])
    np.savetxt(folder / "model_noise.txt", table, header="frequency model_density transistor_density", comments="")
    return figures


def static_figures(front_end, full_scale=model.FULL_SCALE):
    currents = np.linspace(-full_scale, full_scale, 61)
    return {
        "potential_error_mv": float(np.max(np.abs(model.potential_error(front_end, currents)))) * 1e3,
        "readout_error_pct": float(np.max(np.abs(model.readout_error_pct(front_end, currents, full_scale)))),
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"]) + model.ZERO_CELSIUS
    except (KeyError, ValueError) as error:
        print(f"model: the run's environment is incomplete ({error})", file=sys.stderr)
        return 1
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        print(f"model: the netlist cannot be read ({error})", file=sys.stderr)
        return 1
    missing = [cell for cell in CELLS if not re.search(rf"^\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE)]
    if missing:
        print(f"model: the netlist holds no {', '.join(missing)}", file=sys.stderr)
        return 1

    try:
        rs = source_resistance()
        level = range_level()
        front_end, re_leakage = characterise_blocks(folder, header, netlist, temperature, rs, level)
        figures = compare(front_end, folder, header, netlist, rs, level)
        figures.update(static_figures(front_end, model.FULL_SCALES[level]))
    except (MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures.update({
        "rf_mohm": front_end.rf * 1e-6,
        "cf_pf": front_end.cf * 1e12,
        "tia_offset_mv": front_end.tia.offset * 1e3,
        "control_offset_mv": front_end.control.offset * 1e3,
        "leakage_we_pa": front_end.leakage * 1e12,
        "leakage_re_pa": re_leakage * 1e12,
    })
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        print(f"model: {', '.join(bad)} came out as not a number", file=sys.stderr)
        return 1

    parameters = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "rs": rs, "range": level,
                  "full_scale": model.FULL_SCALES[level], "temperature": temperature,
                  "cell": vars(front_end.cell), "tia": vars(front_end.tia), "control": vars(front_end.control),
                  "rf": front_end.rf, "cf": front_end.cf, "a2": front_end.a2, "a3": front_end.a3,
                  "leakage": front_end.leakage}
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
