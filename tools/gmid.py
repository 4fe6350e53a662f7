import math
import os
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tubcell.waveform import MeasurementError, read_table  # noqa: E402

BUILD = ROOT / "build" / "gmid"
OUTPUT = ROOT / "doc" / "gmid.rst"

CORNERS = [  # name, model section, supply V, temperature C
    ("typical", "mos_tt", 1.2, 27),
    ("slow", "mos_ss", 1.08, 0),
    ("fast", "mos_ff", 1.32, 70),
]
KINDS = ["nmos", "pmos"]
LENGTHS = [1, 2, 5, 10]  # um
SWEEP_WIDTH = 10  # um
GATE_LOW, GATE_STEP = -0.5, 0.005  # V, the sweep ends at the corner's supply
DENSITIES = [0.1, 0.3, 1, 3, 10, 30, 100, 300, 1000]  # nA/um, table rows
NOISE_SIZES = [(2, 1), (10, 2), (20, 5), (40, 10)]  # W, L in um
NOISE_CURRENT = 100e-9  # A
VDS = 0.3  # V, magnitude
DIFFUSION = 0.34  # um, source and drain length of one finger
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
TIMEOUT = 120  # s for one ngspice run


class SweepError(Exception):
    pass


# DECKS
def header(title, section, vdd, temperature):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    return [title, f".lib {models} {section}", f".temp {temperature}", f"vdd vdd 0 {vdd}", ""]


def transistor(name, kind, width, length, gate, vdd):
    """A device with source and bulk on its rail and its drain held 0.3 V away on a source."""
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    rail = "0" if kind == "nmos" else "vdd"
    drain = VDS if kind == "nmos" else vdd - VDS
    return [f"x{name} d_{name} {gate} {rail} {rail} sg13_lv_{kind} w={width}u l={length}u ng=1 "
            f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u",
            f"v{name} d_{name} 0 {drain:.4g}"]


def devices():
    """Name, kind, W and L of the sweep devices and then the noise devices."""
    sweep = [(f"{kind}_sweep_{length}", kind, SWEEP_WIDTH, length) for kind in KINDS for length in LENGTHS]
    noise = [(f"{kind}_noise_{width}x{length}", kind, width, length) for kind in KINDS for width, length in NOISE_SIZES]
    return sweep, noise


def sweep_deck(corner, section, vdd, temperature):
    """Every device on one gate sweep; x is Vgs of the NMOS and source less gate of the PMOS."""
    lines = header(f"gm/ID sweep of sg13_lv MOS, {corner} corner", section, vdd, temperature)
    lines += ["vgate x 0 0", "egate_pmos gate_pmos 0 vdd x 1", ""]
    sweep, noise = devices()
    for name, kind, width, length in sweep + noise:
        lines += transistor(name, kind, width, length, "x" if kind == "nmos" else "gate_pmos", vdd)

    columns = []
    control = ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    control.append("save v(x) " + " ".join(f"@n.x{name}.nsg13_lv_{kind}[{value}]"
                                          for name, kind, _, _ in sweep + noise for value in ("gm", "ids")))
    control += [f"dc vgate {GATE_LOW} {vdd + GATE_STEP / 2:.4f} {GATE_STEP}", "let vgs = v(x)", "setscale vgs"]
    for name, kind, _, _ in sweep + noise:
        control += [f"let gm_{name} = abs(@n.x{name}.nsg13_lv_{kind}[gm])",
                    f"let id_{name} = abs(@n.x{name}.nsg13_lv_{kind}[ids])"]
        columns += [f"gm_{name}", f"id_{name}"]
    control += ["wrdata sweep.txt " + " ".join(columns), ".endc", ".end", ""]
    return "\n".join(lines + control)


def noise_deck(corner, section, vdd, temperature, gates):
    """Each noise device on its own gate source at the Vgs that gives 100 nA.

    The drain current, read through a unit transresistance, is the output, and the gate source
    the input, so inoise_spectrum is the input-referred gate noise.
    """
    lines = header(f"flicker noise of sg13_lv MOS at {NOISE_CURRENT * 1e9:.0f} nA, {corner} corner",
                   section, vdd, temperature)
    _, noise = devices()
    for name, kind, width, length in noise:
        level = gates[name] if kind == "nmos" else vdd - gates[name]
        lines += transistor(name, kind, width, length, f"g_{name}", vdd)
        lines += [f"vg{name} g_{name} 0 dc {level:.6f} ac 1", f"h{name} o_{name} 0 v{name} 1"]

    control = ["", ".control", "set wr_singlescale", "set wr_vecnames", "op"]
    control += [f"let id_{name} = abs(@n.x{name}.nsg13_lv_{kind}[ids])" for name, kind, _, _ in noise]
    control.append("wrdata bias.txt " + " ".join(f"id_{name}" for name, _, _, _ in noise))
    for name, _, _, _ in noise:
        control += ["destroy all", f"noise v(o_{name}) vg{name} dec 10 1 1meg", "setplot noise1",
                    f"wrdata noise_{name}.txt inoise_spectrum"]
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def spiceinit():
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    (folder / f"{name}.spice").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=TIMEOUT)
    found = [line for line in (folder / f"{name}.log").read_text().splitlines()
             if any(word in line.lower() for word in ("error", "failed", "aborted", "trouble"))]
    if result.returncode != 0 or found:
        raise SweepError(f"ngspice failed on {folder / name}.spice (exit {result.returncode}): {' | '.join(found[:4])}")


# RESULTS
def crossing(values, levels, abscissa):
    """Abscissa at each level of an increasing record, NaN outside it."""
    return np.interp(levels, values, abscissa, left=np.nan, right=np.nan)


def sweep_results(folder, vdd):
    sweep, noise = devices()
    names = ["vgs"] + [f"{value}_{name}" for name, _, _, _ in sweep + noise for value in ("gm", "id")]
    columns = read_table(folder / "sweep.txt", names)
    vgs = columns["vgs"]
    if abs(vgs[-1] - vdd) > GATE_STEP:
        raise SweepError(f"{folder}: the gate sweep stops at {vgs[-1]:.3f} V, short of {vdd} V")

    tables, gates = {}, {}
    for name, kind, width, length in sweep + noise:
        current, gm = columns[f"id_{name}"], columns[f"gm_{name}"]
        if np.any(np.diff(current) <= 0):
            raise SweepError(f"{name}: the drain current does not rise with Vgs")
        logarithm = np.log(current)

        # The model's gm against the slope of the sweep itself, above 0.01 nA/um where the
        # model's gm, not the current, runs into its numerical floor
        slope = np.gradient(logarithm, vgs)
        checked = current >= 1e-11 * width
        checked[[0, -1]] = False
        worst = np.max(np.abs(slope[checked] / (gm / current)[checked] - 1))
        if worst > 0.03:
            raise SweepError(f"{name}: the model's gm/ID and the sweep's slope differ by up to {worst:.1%}")

        if "_sweep_" in name:
            levels = np.log(np.array(DENSITIES) * 1e-9 * width)
            tables[kind, length] = (crossing(logarithm, levels, gm / current), crossing(logarithm, levels, vgs))
        else:
            gates[name] = float(crossing(logarithm, math.log(NOISE_CURRENT), vgs))
            if math.isnan(gates[name]):
                raise SweepError(f"{name}: {NOISE_CURRENT * 1e9:.0f} nA lies outside the gate sweep")
    return tables, gates


def noise_results(folder, gates):
    _, noise = devices()
    bias = read_table(folder / "bias.txt", [f"id_{name}" for name, _, _, _ in noise])
    results = {}
    for name, kind, width, length in noise:
        current = bias[f"id_{name}"][0]
        if abs(current / NOISE_CURRENT - 1) > 0.01:
            raise SweepError(f"{name}: biased at {current * 1e9:.2f} nA, not {NOISE_CURRENT * 1e9:.0f} nA")
        spectrum = read_table(folder / f"noise_{name}.txt", ["frequency", "inoise_spectrum"])
        frequency, density = spectrum["frequency"], spectrum["inoise_spectrum"]
        if len(frequency) < 61 or abs(frequency[0] - 1) > 1e-6 or abs(frequency[10] / 10 - 1) > 1e-6:
            raise SweepError(f"{name}: the noise record does not run from 1 Hz to 1 MHz in tenths of a decade")
        white = density[-1] ** 2
        flicker, flicker_decade = density[0] ** 2 - white, density[10] ** 2 - white
        if flicker <= 0 or flicker_decade <= 0:
            raise SweepError(f"{name}: no flicker noise above the white floor at 1 and 10 Hz")
        results[kind, width, length] = {
            "vgs": gates[name],
            "total": density[0],
            "white": math.sqrt(white),
            "flicker": math.sqrt(flicker),
            "exponent": math.log10(flicker / flicker_decade),
        }
    return results


# DOCUMENT
def table(header, rows):
    cells = [header] + rows
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        cells = [row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])]
        return "  ".join(cells).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def describe(corner):
    name, section, vdd, temperature = corner
    return f"{name} corner ({section[4:]}, {vdd:g} V, {temperature} C)"


def number(value, form):
    return "-" if math.isnan(value) else form.format(value)


def document(results):
    lines = [".. This file is generated by tools/gmid.py (make gmid). Do not edit it by hand.", "",
             "gm/ID and flicker noise of sg13_lv MOS", "=" * 38, "",
             "We sweep the gate of sg13_lv_nmos and sg13_lv_pmos in ngspice at the three corners, from "
             f"{GATE_LOW} V to the corner's supply in {GATE_STEP * 1e3:g} mV steps, with the drain held {VDS} V "
             "from the source (not diode-connected) and the bulk tied to the source. The drain current of the "
             "sweep is then read at the listed ID/W. gm is the model's own operating-point value, and the tool "
             "checks it against the slope of ln(ID) over Vgs within 3 % above 0.01 nA/um. Every sweep device is "
             f"{SWEEP_WIDTH} um wide with one finger. Vgs of sg13_lv_pmos is given as source less gate. A dash "
             "marks a current density that lies outside the sweep.",
             "",
             f"Flicker noise comes from .noise with each device at {NOISE_CURRENT * 1e9:.0f} nA (its Vgs read from "
             "the sweep, checked within 1 % at the operating point) and the same drain bias. The input is the "
             "gate source and the output the drain current, so the figures are input-referred gate voltage "
             "noise. The flicker part at 1 Hz is the total less the white floor read at 1 MHz, and its exponent "
             "is taken between 1 and 10 Hz. A device of gate area A (um2) has the figure of the last column "
             "divided by sqrt(A).",
             ""]

    # SUMMARY
    lines += ["Summary", "-------", "",
              "gm/ID at 1 nA/um and L = 2 um, in weak inversion, and flicker noise at 1 Hz of the 20 um x 5 um "
              f"device at {NOISE_CURRENT * 1e9:.0f} nA, scaled to a 1 um2 gate.", ""]
    rows = []
    for corner in CORNERS:
        tables, noises = results[corner[0]]
        row = [describe(corner)]
        row += [number(tables[kind, 2][0][DENSITIES.index(1)], "{:.1f}") for kind in KINDS]
        row += [f"{noises[kind, 20, 5]['flicker'] * math.sqrt(20 * 5) * 1e6:.1f}" for kind in KINDS]
        rows.append(row)
    lines += table(["Corner", "NMOS gm/ID (1/V)", "PMOS gm/ID (1/V)", "NMOS flicker (uV um/rtHz)",
                    "PMOS flicker (uV um/rtHz)"], rows)

    for corner in CORNERS:
        tables, noises = results[corner[0]]
        title = describe(corner)
        title = title[0].upper() + title[1:]
        lines += [title, "-" * len(title), ""]
        for kind in KINDS:
            for label, index, unit, form, scale in [("gm/ID", 0, "1/V", "{:.1f}", 1), ("Vgs", 1, "mV", "{:.0f}", 1e3)]:
                lines += [f"sg13_lv_{kind}, {describe(corner)}, W = {SWEEP_WIDTH} um, drain {VDS} V from source, "
                          f"bulk at source: {label} in {unit}.", ""]
                rows = [[f"{density:g}"] + [number(tables[kind, length][index][row] * scale, form) for length in LENGTHS]
                        for row, density in enumerate(DENSITIES)]
                lines += table(["ID/W (nA/um)"] + [f"L = {length} um" for length in LENGTHS], rows)

        lines += [f"Input-referred noise at 1 Hz, {describe(corner)}, ID = {NOISE_CURRENT * 1e9:.0f} nA, "
                  f"drain {VDS} V from source, bulk at source.", ""]
        rows = []
        for kind in KINDS:
            for width, length in NOISE_SIZES:
                noise = noises[kind, width, length]
                rows.append([f"sg13_lv_{kind}", f"{width} x {length}", f"{noise['vgs'] * 1e3:.0f}",
                             f"{noise['total'] * 1e6:.3f}", f"{noise['white'] * 1e9:.0f}",
                             f"{noise['flicker'] * 1e6:.3f}", f"{noise['exponent']:.2f}",
                             f"{noise['flicker'] * math.sqrt(width * length) * 1e6:.2f}"])
        lines += table(["Device", "W x L (um)", "Vgs (mV)", "Total (uV/rtHz)", "White (nV/rtHz)",
                        "Flicker (uV/rtHz)", "Exponent", "Flicker x sqrt(WL) (uV um/rtHz)"], rows)
    text = [line if line.startswith(("=", ".. ")) or "  " in line else textwrap.fill(line, 100) for line in lines]
    return "\n".join(text).rstrip() + "\n"


def main():
    if not os.environ.get("PDK_ROOT"):
        print("gmid: PDK_ROOT is not set", file=sys.stderr)
        return 1
    start = time.monotonic()
    results = {}
    try:
        for corner in CORNERS:
            began = time.monotonic()
            folder = BUILD / corner[0]
            folder.mkdir(parents=True, exist_ok=True)
            for old in folder.glob("*.txt"):
                old.unlink()
            (folder / ".spiceinit").write_text(spiceinit())
            run(folder, "sweep", sweep_deck(*corner))
            tables, gates = sweep_results(folder, corner[2])
            run(folder, "noise", noise_deck(*corner, gates))
            results[corner[0]] = (tables, noise_results(folder, gates))
            print(f"gmid: {corner[0]} corner in {time.monotonic() - began:.1f} s")
    except (SweepError, MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    OUTPUT.write_text(document(results))
    print(f"gmid: wrote {OUTPUT.relative_to(ROOT)} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
