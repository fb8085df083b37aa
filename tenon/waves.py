# ----------------------------------------------------------------------------
# waves.py               ngspice wrdata and printed-figure readers
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)(.*)$")
MEASURE_TAIL = re.compile(r"^(\s+\w+=\s*\S+)*\s*$")


def read_wrdata(path, names=None):
    """Arrays of a wrdata file written with wr_singlescale and wr_vecnames.

    The result is keyed by "time" and by each name as the header spells it
    (v(out), i(vdd), out). Without names every column is returned.
    """
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header
    header = lines[0].split()
    if header[0] != "time" or header.count("time") != 1:
        raise ValueError(f"{path}: header must hold one time column, first "
                         f"(write with wr_singlescale and wr_vecnames)")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: header repeats a vector name")
    wanted = header[1:] if names is None else list(names)
    missing = [name for name in wanted if name not in header]
    if missing:
        raise ValueError(f"{path}: header lacks {', '.join(missing)}")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    # rows
    data = np.empty((len(lines) - 1, len(header)))
    for row, line in enumerate(lines[1:]):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}: data row {row + 1} has {len(fields)} "
                             f"columns, the header {len(header)}")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: data row {row + 1} holds a "
                             f"non-numeric field") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is NaN or infinite")

    time = data[:, 0]
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        raise ValueError(f"{path}: time does not increase after data row "
                         f"{steps[0] + 1}")

    columns = {name: data[:, header.index(name)] for name in wanted}
    return {"time": time, **columns}


def read_figures(text):
    """Figures printed as lines "name = number" by echo, print or .meas.

    A .meas line keeps only its value (targ=, trig=, from= and to= are
    dropped). A later line of the same name overrides an earlier one.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value, tail = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number) or not MEASURE_TAIL.match(tail):
            raise ValueError(f"figure {name}: garbled value in {line.strip()!r}")
        figures[name] = number

    if not figures:
        raise ValueError("no 'name = number' line in the output")
    return figures
