import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or bitstream that cannot be measured."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first line is not a vector-name header starting with 'time'")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: vectors {', '.join(missing)} not in header {' '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, header.index(name)] for name in ["time", *names]}


def sample_bits(time, level, instants, threshold):
    """Bits (+1, -1) of a logic waveform read at the given instants."""
    instants = np.asarray(instants, dtype=float)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"bits are needed from {instants[0]:.4g} to {instants[-1]:.4g} s")
    values = np.interp(instants, time, level)
    return np.where(values > threshold, 1.0, -1.0)


def supply_power(time, volts, amps, start, stop):
    """Average power delivered by a supply over [start, stop].

    amps is ngspice's branch current of the voltage source, which is negative while
    the source delivers power.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"power window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = -np.interp(grid, time, volts) * np.interp(grid, time, amps)
    average = np.trapezoid(power, grid) / (stop - start)
    if average <= 0:
        raise MeasureError(f"supply absorbs {-average:.4g} W on average: current sign or wiring is wrong")
    return average
