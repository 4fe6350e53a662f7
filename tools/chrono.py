import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tubcell import chrono, model  # noqa: E402
from tubcell.waveform import MeasurementError  # noqa: E402

CORNERS = ["typical", "slow", "fast"]
WORK = ROOT / "build" / "chrono"


def fit(corner):
    """Run the model bench at the corner; its parameters.json, and whether signoff passed the run."""
    folder = WORK / corner
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", "signoff/tubcell.toml", "model", "--corner", corner, "--out", str(folder), "-j", "1"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (WORK / f"{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(f"{corner}: {' '.join(command)} exited with status {run.returncode}, "
              f"see {(WORK / f'{corner}.log').relative_to(ROOT)}", file=sys.stderr)
    return folder / "spec" / "model" / corner / "parameters.json", run.returncode == 0


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    status = 0
    for corner in CORNERS:
        parameters, passed = fit(corner)
        status |= not passed

        # Make the record after a failed row too, since the model bench writes parameters.json
        # only once its own fit has succeeded; the exit status still reports the row.
        try:
            front_end = chrono.load(parameters)
            start = time.perf_counter()
            record = chrono.record(front_end)
            seconds = time.perf_counter() - start
            np.savez(WORK / corner / "record.npz", **record)
            figures = chrono.measure(record)
        except MeasurementError as error:
            print(f"{corner}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{corner}: record {seconds:.2f} s, noise {figures['noise'] * 1e12:.2f} pA "
              f"(model {model.input_noise(front_end) * 1e12:.2f} pA), worst plateau error "
              f"{figures['plateau_error_pct']:+.4f} % of full scale "
              f"(front end {figures['front_end_error_pct']:+.4f} %)")
    return status


if __name__ == "__main__":
    sys.exit(main())
