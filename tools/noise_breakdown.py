import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tubcell.characterise import device_noise  # noqa: E402
from tubcell.waveform import MeasurementError  # noqa: E402

WORK = ROOT / "build" / "noise_breakdown"
RUNS = WORK / "signoff"

# GROUPS
# Patterns match the flattened instance paths of the schematic netlist. The run takes the
# schematics even where a block has a layout, because an extracted tia_core is flat with
# renumbered devices, and its groups would match nothing.
GROUPS = [
    ("TIA input pair", r"xtia\.xamplifier\.xin[np]_(lower|upper)\."),
    ("TIA mirror", r"xtia\.xamplifier\.xload"),
    ("TIA tail, sink, diode and drive", r"xtia\.xamplifier\."),
    ("Rf (rhigh)", r"xtia\.xfeedback\."),
    ("TIA nulling resistor (rhigh)", r"xtia\.xnulling\."),
    ("control OTA input pair", r"xcontrol\.xin[np]_(lower|upper)\."),
    ("control OTA mirror", r"xcontrol\.xload(_diode)?\."),
    ("control OTA tail, sink, diode and drive", r"xcontrol\."),
    ("bias block", r"xbias\."),
    ("bench cell and references", r"."),
]


def run_deck(corner, rs):
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = ["signoff", "sim", "signoff/tubcell.toml", "noise", "--corner", corner, "--at", f"rs={rs}",
               "--schematic", "--out", str(RUNS), "-j", "1"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        sys.exit(f"{' '.join(command)} failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    # The range-2 noise row runs in a folder of its own, which names the range.
    folders = [folder for folder in (RUNS / "spec" / "noise").glob(f"{corner}_*")
               if folder.is_dir() and "_range_" not in folder.name]
    if len(folders) != 1:
        sys.exit(f"{len(folders)} noise runs at the {corner} corner in {RUNS}, where one was asked for")
    source = folders[0]
    shutil.copy(source / "cells.spice", WORK)
    shutil.copy(RUNS / "spice" / ".spiceinit", WORK)
    deck = (source / "run.sp").read_text()
    if "setplot noise2\n" not in deck:
        sys.exit(f"{source / 'run.sp'} has no 'setplot noise2' line to print the device noise after")
    deck = deck.replace("setplot noise2\n", "setplot noise2\nprint all\n", 1)
    (WORK / "run.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=WORK, capture_output=True, text=True)
    if log.returncode != 0:
        sys.exit(f"ngspice failed:\n{log.stdout[-2000:]}{log.stderr[-2000:]}")
    return log.stdout


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "fast"
    rs = sys.argv[2] if len(sys.argv) > 2 else "10000"
    try:
        totals, whole = device_noise(run_deck(corner, rs))
    except MeasurementError as error:
        sys.exit(str(error))
    power = {label: 0.0 for label, _ in GROUPS}
    members = {label: 0 for label, _ in GROUPS}
    for name, value in totals.items():
        label = next(label for label, pattern in GROUPS if re.search(pattern, name))
        power[label] += value**2
        members[label] += 1
    empty = [label for label, count in members.items() if count == 0]
    if empty:
        names = ", ".join(f"'{label}'" for label in empty)
        sys.exit(f"no device in the group{'s' if len(empty) > 1 else ''} {names}: "
                 "the netlist does not hold the schematic's instance paths")
    print(f"Input-referred noise, 0.1 to 100 Hz, {corner} corner, Rs = {rs} ohm, "
          "schematic of every block (signoff sim --schematic)")
    print(f"{'group':44s} {'pA rms':>8s} {'share':>7s}")
    for label, _ in GROUPS:
        print(f"{label:44s} {math.sqrt(power[label]) * 1e12:8.2f} {100 * power[label] / whole**2:6.1f}%")
    print(f"{'total':44s} {whole * 1e12:8.2f}")
    summed = math.sqrt(sum(power.values()))
    if abs(summed - whole) > 0.001 * whole:
        sys.exit(f"groups sum to {summed * 1e12:.2f} pA, not {whole * 1e12:.2f} pA")


if __name__ == "__main__":
    main()
