"""Figures of the front-end bench from its integrator ramps and its search log."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasureError, read_wrdata

PATHS = ("i", "q")
COLUMNS = {"i": ("v(v1ip)", "v(v1in)"), "q": ("v(v1qp)", "v(v1qn)")}
PHASES = ("phase0", "phase90", "phase180", "phase270")
RESTS = ("rest1100", "rest0011", "rest1010", "rest0101")
RUNS = PHASES + RESTS
LOG_FIGURES = ("chosen", "static_pct", "dac_i_ua", "dac_q_ua")

# The runs 1100 and 0011 step the bench's hold current by plus and minus an eighth of the
# path's static DAC current, so their difference is a quarter of the full-scale ramp.
HOLD_STEP = 1 / 8


def period_mean(time, value, start, stop):
    """Mean of a waveform over [start, stop], trapezoidal with interpolated ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"record covers {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"a mean is needed over {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def ramp(time, value, start, stop, lo_period):
    """Change of a ramp from start to stop, free of any ripple at the LO period.

    The means over one LO period centred on each end differ by exactly the ramp, however
    the waveform moves inside a period.
    """
    half = lo_period / 2
    return (period_mean(time, value, stop - half, stop + half)
            - period_mean(time, value, start - half, start + half))


def run_ramps(records, start, stop, lo_period):
    """Differential v1 ramp of each path in each run."""
    ramps = {}
    for name in RUNS:
        if name not in records:
            raise MeasureError(f"run {name} is missing")
        record = records[name]
        ramps[name] = {}
        for path in PATHS:
            positive, negative = COLUMNS[path]
            ramps[name][path] = ramp(record["time"], record[positive] - record[negative],
                                     start, stop, lo_period)
    return ramps


def excursion(records, start, stop, lo_period):
    """Largest single-ended v1 move over the measured window, from its value at the start."""
    largest = 0.0
    for record in records.values():
        time = record["time"]
        inside = (time >= start - lo_period / 2) & (time <= stop + lo_period / 2)
        for path in PATHS:
            for column in COLUMNS[path]:
                values = record[column][inside]
                reference = np.interp(start, time, record[column])
                largest = max(largest, float(np.max(np.abs(values - reference))))
    return largest


def figures_from_ramps(ramps):
    """Conversion gains, mismatch, coupling and inter-symbol interference from the ramps."""
    figures = {}
    gains = {}
    for path in PATHS:
        # SCALE
        # The hold steps of opposite sign leave out any even-order bend of the integrator, which
        # a one-sided step on top of the tone read as 0.1 to 0.3% of I/Q gain. The hold current
        # is pulled out of the positive virtual ground, where the DAC's high state pushes its
        # current in, so the full-scale ramp has the opposite sign.
        scale = -(ramps["rest1100"][path] - ramps["rest0011"][path]) / (2 * HOLD_STEP)
        if not np.isfinite(scale) or scale == 0:
            raise MeasureError(f"path {path}: the DAC scale ramp is {scale}")
        common = (ramps["rest1100"][path] + ramps["rest0011"][path]) / 2

        # COMPLEX GAIN
        # A ramp that does not depend on the input drops out of both half differences.
        cosine = (ramps["phase0"][path] - ramps["phase180"][path]) / 2
        sine = (ramps["phase90"][path] - ramps["phase270"][path]) / 2
        gain = complex(cosine, -sine) / scale
        if gain == 0:
            raise MeasureError(f"path {path}: no conversion gain")
        gains[path] = gain
        figures[f"gain_{path}"] = abs(gain)
        figures[f"phase_{path}_deg"] = float(np.degrees(np.angle(gain)))

        # COUPLING AND INTER-SYMBOL INTERFERENCE
        # The pattern 1100 has nothing at fs/2 for the tone at the LO frequency to mix with.
        # The rests 1010 and 0101 couple with opposite signs, and their mean against that of
        # 1100 and 0011, whose hold steps cancel, is the charge of two more transitions every
        # four clocks.
        coupling = (ramps["rest1010"][path] - ramps["rest0101"][path]) / 2 / scale
        if coupling == 0:
            raise MeasureError(f"path {path}: coupling reads exactly zero")
        figures[f"coupling_{path}_db"] = float(-20 * np.log10(abs(coupling)))
        isi = ((ramps["rest1010"][path] + ramps["rest0101"][path]) / 2 - common) / scale
        figures[f"dac_isi_{path}_pct"] = float(100 * abs(isi))
        figures[f"offset_{path}_pct"] = float(100 * np.mean([ramps[name][path] for name in PHASES]) / scale)

        # SIGNED FIGURES FOR THE PAIR MODEL
        # Each in units of the path's full-scale DAC charge, with the sign of the DAC's high
        # state. The pattern 1100 holds one transition every two clocks.
        figures[f"coupling_{path}"] = float(coupling)
        figures[f"isi_{path}"] = float(isi)
        figures[f"offset_{path}"] = float(common / scale - isi)
        figures[f"ramp_{path}_v"] = float(abs(scale))

    # I/Q MISMATCH
    # At the near-zero IF Q lags I by 90 degrees, so j Q / I is 1 for a perfect pair.
    ratio = 1j * gains["q"] / gains["i"]
    figures["gain_pct"] = float(100 * abs(abs(ratio) - 1))
    figures["phase_deg"] = float(abs(np.degrees(np.angle(ratio))))
    figures["phase_error_deg"] = float(np.degrees(np.angle(ratio)))
    figures["dac_isi_pct"] = max(figures["dac_isi_i_pct"], figures["dac_isi_q_pct"])
    return figures


def read_log(path):
    """Figures that the deck's operating points printed as name = number."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in LOG_FIGURES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: unparsed value in {line.strip()!r}") from None
    missing = [name for name in LOG_FIGURES if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} in the log")
    if not all(np.isfinite(value) for value in found.values()):
        raise MeasureError(f"{path}: a search figure is not finite")
    if found["chosen"] != round(found["chosen"]) or not 0 <= found["chosen"] <= 31:
        raise MeasureError(f"{path}: chosen code {found['chosen']} is not a code")
    return found


def measure(log, folder, period, first_edge, settle, window):
    folder = Path(folder)
    lo_period = 2 * period
    if settle < 2 or window < 4 or window % 4:
        raise MeasureError("settle must be at least 2 clocks and the window a whole number of 4-clock patterns")
    start = first_edge + settle * period
    stop = start + window * period
    columns = [column for path in PATHS for column in COLUMNS[path]]
    records = {name: read_wrdata(folder / f"{name}.wr", columns) for name in RUNS}

    search = read_log(log)
    for path in PATHS:
        if not 0.5 < abs(search[f"dac_{path}_ua"]) < 10:
            raise MeasureError(f"path {path}: DAC current {search[f'dac_{path}_ua']} uA "
                               "is far from its design value, so the circuit is not biased")

    figures = figures_from_ramps(run_ramps(records, start, stop, lo_period))
    figures["static_pct"] = search["static_pct"]
    figures["code"] = int(search["chosen"])
    figures["v1_excursion_v"] = excursion(records, start, stop, lo_period)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", required=True, help="ngspice log of the bench")
    parser.add_argument("--folder", required=True, help="folder of the runs' waveform files")
    parser.add_argument("--period", type=float, required=True, help="s, clock period")
    parser.add_argument("--first-edge", type=float, required=True, help="s, first rising clock edge")
    parser.add_argument("--settle", type=int, required=True, help="clocks before the window")
    parser.add_argument("--window", type=int, required=True, help="clocks in the window")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.log, arguments.folder, arguments.period, arguments.first_edge,
                          arguments.settle, arguments.window)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    order = ["gain_pct", "phase_deg", "static_pct", "code", "dac_isi_pct", "coupling_i_db",
             "coupling_q_db"]
    for name in order + sorted(set(figures) - set(order)):
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
