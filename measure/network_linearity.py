"""Cubic term of the input network's current and the two-tone IM3 that it sets in the model."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from .model_parameters import FULL_SCALE_V, cubic_term
from .waveform import MeasureError

MODEL_POINTS = (-0.15, -0.1, -0.05, 0.05, 0.1, 0.15)  # V, the model bench's sweep
TONE_DBFS = -12.0
READING = re.compile(r"^sweep_([viq])\[(\d+)\]\s*=\s*(\S+)\s*$")


def read_sweep(path):
    """Input voltages and the I and Q currents printed by benches/network_linearity.sp."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    columns = {"v": {}, "i": {}, "q": {}}
    for line in path.read_text(errors="replace").splitlines():
        match = READING.match(line.strip())
        if match:
            name, index, value = match.groups()
            try:
                columns[name][int(index)] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: unparsed reading {line.strip()!r}") from None
    indices = sorted(columns["v"])
    if not indices or any(sorted(column) != indices for column in columns.values()):
        raise MeasureError(f"{path}: the sweep is missing or incomplete")
    sweep = np.array([[columns[name][index] for name in "viq"] for index in indices])
    if not np.all(np.isfinite(sweep)):
        raise MeasureError(f"{path}: the sweep holds a value that is not finite")
    return sweep


def model_points(sweep):
    """Rows of the sweep at the model bench's six inputs, each of which must be there."""
    rows = []
    for point in MODEL_POINTS:
        found = np.flatnonzero(np.isclose(sweep[:, 0], point, atol=1e-9))
        if len(found) != 1:
            raise MeasureError(f"the sweep has no single point at {point} V")
        rows.append(sweep[found[0]])
    return np.array(rows)


def implied_im3_dbc(cubic, level_dbfs=TONE_DBFS):
    """IM3 of two equal tones through i = g (v + cubic v^3): each product is 3/4 cubic A^2 of a tone."""
    amplitude = FULL_SCALE_V * 10 ** (level_dbfs / 20)
    ratio = 0.75 * abs(cubic) * amplitude**2
    if ratio == 0:
        raise MeasureError("a cubic term of zero gives no IM3 to read")
    return -20 * math.log10(ratio)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="LABEL=LOG", help="a label and the log of its run")
    arguments = parser.parse_args(argv)
    try:
        for run in arguments.runs:
            label, separator, log = run.partition("=")
            if not separator or not re.fullmatch(r"\w+", label):
                raise MeasureError(f"{run!r} is not LABEL=LOG")
            rows = model_points(read_sweep(log))
            for column, path in ((1, "i"), (2, "q")):
                cubic = cubic_term(rows[:, 0], rows[:, column])
                print(f"cubic_{path}_{label} = {cubic:.6g}")
                print(f"im3_{path}_dbc_{label} = {implied_im3_dbc(cubic):.2f}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
