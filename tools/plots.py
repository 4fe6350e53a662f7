import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tubcell.waveform import read_table  # noqa: E402

COLUMNS = ["time", "setpoint", "isource", "re", "we", "iwe", "out", "vwe"]


def function_record(corner):
    subprocess.run(["signoff", "sim", "signoff/tubcell.toml", "function", "--corner", corner, "--samples", "0"],
                   cwd=ROOT, check=True, capture_output=True)
    path = ROOT / "build" / "signoff" / "tubcell.sim.function" / "spec" / "function" / corner / "function.txt"
    return read_table(path, COLUMNS)


def main():
    figure, (potential, current) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=90)
    for corner, colour in (("typical", "tab:blue"), ("slow", "tab:green"), ("fast", "tab:red")):
        record = function_record(corner)
        milliseconds = record["time"] * 1e3
        potential.plot(milliseconds, (record["re"] - record["we"]) * 1e3, color=colour, lw=1, label=corner)
        current.plot(milliseconds, (record["vwe"] - record["out"]) * 1e3, color=colour, lw=1, label=corner)
    potential.plot(milliseconds, record["setpoint"] * 1e3, "k--", lw=0.8, label="set point")
    potential.set_ylabel("V(RE) - V(WE) (mV)")
    potential.legend(fontsize=7, ncol=4, loc="lower left")
    current.set_ylabel("VWE - OUT (mV)")
    current.set_xlabel("time (ms)")
    current.set_ylim(-500, 500)
    potential.set_title("Function bench, extracted tia_core, three corners", fontsize=9)
    for axes in (potential, current):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "function.png")


if __name__ == "__main__":
    main()
