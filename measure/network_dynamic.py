"""I/Q gain and phase of the input network at each trim code, with the LO running."""

import argparse
import math
import re
import sys

import numpy as np

from .tone import wrap_degrees
from .waveform import MeasureError, read_wrdata

REFERENCE_CODE = 16
NEAR_CODES = range(12, 21)
NAMES = ("i_path", "q_path")


def record(path, start, clock_period, clocks):
    """Times and I and Q currents of the whole clocks from start, on the file's uniform grid."""
    wave = read_wrdata(path, NAMES)
    time = wave["time"]
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.any(np.abs(np.diff(time) - step) > 1e-3 * step):
        raise MeasureError(f"{path}: the time grid is not uniform")
    points = clock_period / step
    if abs(points - round(points)) > 1e-3:
        raise MeasureError(f"{path}: a clock of {clock_period:.6g} s is not a whole number of {step:.6g} s steps")

    # Half a step of margin at each end, against the file's rounded times.
    wanted = round(points) * clocks
    inside = (time > start - step / 2) & (time < start + clocks * clock_period - step / 2)
    if np.count_nonzero(inside) != wanted:
        raise MeasureError(f"{path}: {np.count_nonzero(inside)} points from {start:.6g} s, not the "
                           f"{wanted} of {clocks} clocks; the record ends at {time[-1]:.6g} s")
    return time[inside], wave["i_path"][inside], wave["q_path"][inside]


def phasor(values, time, frequency):
    """Complex amplitude A e^(j phase) of A cos(2 pi f t + phase), over whole periods of f."""
    cycles = frequency * (time[-1] - time[0]) * len(time) / (len(time) - 1)
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"the record holds {cycles:.6g} periods of {frequency:.6g} Hz, not a whole number")
    return complex(2 * np.mean(values * np.exp(-2j * np.pi * frequency * time)))


def ratio(path, start, clock_period, clocks):
    """Q over I at the near-zero IF of 1/64 of the clock rate."""
    time, current_i, current_q = record(path, start, clock_period, clocks)
    tone = 1 / (64 * clock_period)
    phasor_i = phasor(current_i, time, tone)
    phasor_q = phasor(current_q, time, tone)
    if not (math.isfinite(abs(phasor_i)) and math.isfinite(abs(phasor_q))):
        raise MeasureError(f"{path}: a path's tone is not finite")
    if abs(phasor_i) == 0 or abs(phasor_q) < 1e-3 * abs(phasor_i) or abs(phasor_i) < 1e-3 * abs(phasor_q):
        raise MeasureError(f"{path}: I carries {abs(phasor_i):.3g} A and Q {abs(phasor_q):.3g} A of the tone; "
                           "a path is open")
    return phasor_q / phasor_i


def figures(ratios):
    """Figures from the Q/I ratio at each code, the code-16 one among them."""
    if REFERENCE_CODE not in ratios:
        raise MeasureError(f"no record of code {REFERENCE_CODE}, against which every code is read")
    missing = [code for code in NEAR_CODES if code not in ratios]
    if missing:
        raise MeasureError(f"no record of codes {', '.join(map(str, missing))}, which the code figure covers")
    reference = ratios[REFERENCE_CODE]

    # Q lags I by 90 degrees, so a phase near +90 is a swapped sign or swapped paths.
    phase = math.degrees(np.angle(reference))
    if abs(phase + 90) > 10:
        raise MeasureError(f"the phase of Q/I at code {REFERENCE_CODE} is {phase:.2f} degrees, not near -90")
    result = {
        "dynamic_phase_deg": phase,
        "dynamic_gain_db": 20 * math.log10(abs(reference)),
    }

    # EACH CODE AGAINST CODE 16
    changes = {}
    for code in sorted(ratios):
        relative = ratios[code] / reference
        changes[code] = wrap_degrees(math.degrees(np.angle(relative)))
        result[f"dynamic_phase_at_{code:02d}"] = changes[code]
        result[f"dynamic_gain_pct_at_{code:02d}"] = 100 * (abs(relative) - 1)
    result["dynamic_phase_code_deg"] = max(abs(changes[code]) for code in NEAR_CODES)

    for name, value in result.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", metavar="CODE=FILE", help="a trim code and its wrdata file")
    parser.add_argument("--clock-period", type=float, required=True)
    parser.add_argument("--start", type=float, required=True, help="time of the record's first point, s")
    parser.add_argument("--clocks", type=int, default=64)
    arguments = parser.parse_args(argv)
    try:
        if arguments.clocks % 64:
            raise MeasureError(f"{arguments.clocks} clocks hold no whole period of the near-zero IF")
        ratios = {}
        for entry in arguments.records:
            code, separator, path = entry.partition("=")
            if not separator or not re.fullmatch(r"\d+", code) or not 0 <= int(code) < 32:
                raise MeasureError(f"{entry!r} is not CODE=FILE with a code from 0 to 31")
            if int(code) in ratios:
                raise MeasureError(f"code {code} is given twice")
            ratios[int(code)] = ratio(path, arguments.start, arguments.clock_period, arguments.clocks)
        for name, value in figures(ratios).items():
            print(f"{name} = {value:.5f}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
