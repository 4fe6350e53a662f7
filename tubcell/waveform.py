from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A record that does not allow the measurement."""


class NotReached(MeasurementError):
    """A whole record in which the circuit never reaches the state that a figure is read in, such
    as a current that never settles. A measurement that gives several figures may leave that one
    out, so that its row fails for want of it while the others are still judged."""


def read_table(path, names):
    """Return the columns `names` of a file written by wrdata with wr_singlescale and wr_vecnames.

    The first line holds the vector names, the scale first, and every other line one number for
    each name. ngspice writes names in lower case, so names are matched without regard to case.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    # Trailing blank lines are harmless, blank lines inside the data are not.
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header = [name.lower() for name in lines[0].split()]
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}: column names repeated in the header: {', '.join(repeated)}")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasurementError(f"{path}: missing columns {', '.join(missing)} (header: {' '.join(header)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}, line {number}: {len(fields)} fields where the header names {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise MeasurementError(f"{path}: no data below the header")

    table = np.array(rows)
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(f"{path}, line {row + 2}: {header[column]} is {table[row, column]}")
    return {name: table[:, header.index(name.lower())] for name in names}
