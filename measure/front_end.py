"""Figures of the front-end bench from its integrator records and its search log."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasureError, read_wrdata

PATHS = ("i", "q")
COLUMNS = {"i": ("v(v1ip)", "v(v1in)"), "q": ("v(v1qp)", "v(v1qn)")}
RESTS = ("rest1100", "rest0011", "rest1010", "rest0101")
READINGS = ("read_tone", "read_test")
LOG_FIGURES = ("chosen", "static_pct", "dac_i_ua", "dac_q_ua")

# The runs 1100 and 0011 step the bench's hold current by plus and minus an eighth of the
# path's static DAC current, so their difference is a quarter of the full-scale ramp.
HOLD_STEP = 1 / 8

# The DAC's differential full scale, vrefp - vrefn.
FULL_SCALE_DAC_V = 0.8

# A v1 tone of the test reading below this is no tone; the bench's is some 40 mV.
SMALLEST_TEST_V = 1e-4

# Q must lag I by 90 degrees within this, or the paths or the LO order are swapped.
LARGEST_PHASE_DEG = 45.0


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
    """Differential v1 ramp of each path in each rest."""
    ramps = {}
    for name in RESTS:
        if name not in records:
            raise MeasureError(f"run {name} is missing")
        record = records[name]
        ramps[name] = {}
        for path in PATHS:
            positive, negative = COLUMNS[path]
            ramps[name][path] = ramp(record["time"], record[positive] - record[negative],
                                     start, stop, lo_period)
    return ramps


def excursion(records, start, stop):
    """Largest single-ended v1 move over [start, stop], from its value at the start."""
    largest = 0.0
    for record in records.values():
        time = record["time"]
        inside = (time >= start) & (time <= stop)
        for path in PATHS:
            for column in COLUMNS[path]:
                reference = np.interp(start, time, record[column])
                largest = max(largest, float(np.max(np.abs(record[column][inside] - reference))))
    return largest


def dac_figures(ramps):
    """Each path's full-scale ramp, coupling, inter-symbol interference and offset from the rests."""
    figures = {}
    for path in PATHS:
        # SCALE
        # The hold steps of opposite sign leave out any even-order bend of the integrator. The
        # hold current is pulled out of the positive virtual ground, where the DAC's high state
        # pushes its current in, so the full-scale ramp has the opposite sign.
        scale = -(ramps["rest1100"][path] - ramps["rest0011"][path]) / (2 * HOLD_STEP)
        if not np.isfinite(scale) or scale == 0:
            raise MeasureError(f"path {path}: the DAC scale ramp is {scale}")
        common = (ramps["rest1100"][path] + ramps["rest0011"][path]) / 2

        # COUPLING AND INTER-SYMBOL INTERFERENCE
        # The rests 1010 and 0101 couple with opposite signs, and their mean against that of
        # 1100 and 0011, whose hold steps cancel, is the charge of two more transitions every
        # four clocks.
        coupling = (ramps["rest1010"][path] - ramps["rest0101"][path]) / 2 / scale
        if coupling == 0:
            raise MeasureError(f"path {path}: coupling reads exactly zero")
        isi = ((ramps["rest1010"][path] + ramps["rest0101"][path]) / 2 - common) / scale
        figures[f"coupling_{path}_db"] = float(-20 * np.log10(abs(coupling)))
        figures[f"dac_isi_{path}_pct"] = float(100 * abs(isi))

        # SIGNED FIGURES FOR THE PAIR MODEL
        # Each in units of the path's full-scale DAC charge, with the sign of the DAC's high
        # state. The pattern 1100 holds one transition every two clocks.
        figures[f"coupling_{path}"] = float(coupling)
        figures[f"isi_{path}"] = float(isi)
        figures[f"offset_{path}"] = float(common / scale - isi)
        figures[f"offset_{path}_pct"] = 100 * figures[f"offset_{path}"]
        figures[f"ramp_{path}_v"] = float(abs(scale))
    figures["dac_isi_pct"] = max(figures["dac_isi_i_pct"], figures["dac_isi_q_pct"])
    return figures


def phasor(time, value, start, stop, frequency):
    """Complex amplitude A of Re(A exp(j 2 pi f t)) in a waveform over [start, stop].

    A least-squares fit of the tone and an offset over whole periods of f, on the waveform
    taken as straight between its time points, each weighted by the time it stands for. Every
    mixer product of a tone at the LO plus f lies on a multiple of f, so each falls out.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"record covers {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"a fit is needed over {start:.4g} to {stop:.4g} s")
    cycles = frequency * (stop - start)
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"{stop - start:.4g} s holds {cycles:.4g} periods of {frequency:.4g} Hz, "
                           "not a whole number")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, value)
    weights = np.zeros(len(grid))
    steps = np.diff(grid)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack((np.cos(angle), np.sin(angle), np.ones(len(grid))))
    root = np.sqrt(weights)
    solution, *_ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    return complex(solution[0], -solution[1])


def reading_figures(records, start, stop, frequency, test_v):
    """Each path's complex gain with the LO running, in units of its full-scale DAC current.

    The tone reading drives the IF at the LO frequency plus the offset, and the test reading
    drives the same offset into the DAC resistors instead. The same feedback holds both, so
    the ratio of a path's two v1 tones leaves out its C1, OTA and feedback, and the test's
    amplitude sets the scale.
    """
    for name in READINGS:
        if name not in records:
            raise MeasureError(f"run {name} is missing")
    figures = {}
    gains = {}
    for path in PATHS:
        positive, negative = COLUMNS[path]
        tones = {}
        for name in READINGS:
            record = records[name]
            tones[name] = phasor(record["time"], record[positive] - record[negative], start, stop, frequency)
        if not abs(tones["read_test"]) > SMALLEST_TEST_V:
            raise MeasureError(f"path {path}: the test reading holds no tone, {abs(tones['read_test']):.3g} V on v1")
        gain = -tones["read_tone"] / tones["read_test"] * test_v / FULL_SCALE_DAC_V
        if gain == 0 or not np.isfinite(abs(gain)):
            raise MeasureError(f"path {path}: no conversion gain")
        gains[path] = gain
        figures[f"gain_{path}"] = abs(gain)
        figures[f"phase_{path}_deg"] = float(np.degrees(np.angle(gain)))

    # I/Q MISMATCH
    # Q lags I by 90 degrees at the wanted side, so j Q / I is 1 for a perfect pair.
    ratio = 1j * gains["q"] / gains["i"]
    phase = float(np.degrees(np.angle(ratio)))
    if abs(phase) > LARGEST_PHASE_DEG:
        raise MeasureError(f"Q leads I's 90 degrees by {phase:.2f} degrees, so the paths or the LO order are swapped")
    figures["gain_pct"] = float(100 * abs(abs(ratio) - 1))
    figures["gain_error_pct"] = float(100 * (abs(ratio) - 1))
    figures["phase_deg"] = abs(phase)
    figures["phase_error_deg"] = phase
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


def measure(log, folder, period, first_edge, settle, window, offset_division, read_settle, read_clocks,
            test_v):
    folder = Path(folder)
    if settle < 2 or window < 4 or window % 4:
        raise MeasureError("settle must be at least 2 clocks and the window a whole number of 4-clock patterns")
    columns = [column for path in PATHS for column in COLUMNS[path]]
    records = {name: read_wrdata(folder / f"{name}.wr", columns) for name in RESTS + READINGS}

    search = read_log(log)
    for path in PATHS:
        if not 0.5 < abs(search[f"dac_{path}_ua"]) < 10:
            raise MeasureError(f"path {path}: DAC current {search[f'dac_{path}_ua']} uA "
                               "is far from its design value, so the circuit is not biased")

    start = first_edge + settle * period
    figures = dac_figures(run_ramps(records, start, start + window * period, 2 * period))
    read_start = first_edge + read_settle * period
    read_stop = read_start + read_clocks * period
    figures.update(reading_figures(records, read_start, read_stop, 1 / (offset_division * period), test_v))
    figures["static_pct"] = search["static_pct"]
    figures["code"] = int(search["chosen"])
    figures["v1_excursion_v"] = excursion({name: records[name] for name in READINGS}, read_start, read_stop)
    return figures


def add_reading_arguments(parser, required=True):
    parser.add_argument("--offset-division", type=int, required=required,
                        help="the tone's offset from the LO is the clock rate over this")
    parser.add_argument("--read-settle", type=int, required=required, help="clocks before the reading")
    parser.add_argument("--read-clocks", type=int, required=required, help="clocks in the reading")
    parser.add_argument("--test-v", type=float, required=required,
                        help="V, differential amplitude of the test tone on the DAC resistors")


def reading_arguments(arguments):
    return arguments.offset_division, arguments.read_settle, arguments.read_clocks, arguments.test_v


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", required=True, help="ngspice log of the bench")
    parser.add_argument("--folder", required=True, help="folder of the runs' waveform files")
    parser.add_argument("--period", type=float, required=True, help="s, clock period")
    parser.add_argument("--first-edge", type=float, required=True, help="s, first rising clock edge")
    parser.add_argument("--settle", type=int, required=True, help="clocks before the window")
    parser.add_argument("--window", type=int, required=True, help="clocks in the window")
    add_reading_arguments(parser)
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.log, arguments.folder, arguments.period, arguments.first_edge,
                          arguments.settle, arguments.window, *reading_arguments(arguments))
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
