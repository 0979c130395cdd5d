import math
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError

CODES = 32
NOMINAL_CODE = 16
WORD = 32
MIN_WEIGHTED_CLOCKS = 64
RESULT_NAMES = ("code", "trim_mismatch_pct", "untrimmed_mismatch_pct")
DATALOG_HEADER = "code i_straight i_crossed q_straight q_crossed mismatch_pct"


def unpack_words(words):
    """Bits of the harness's 32-clock words in time order, oldest bit of each word first."""
    try:
        array = np.asarray(words)
    except (TypeError, ValueError):
        raise MeasureError("harness words are not integers") from None
    if array.ndim == 1 and array.size == 0:
        return np.zeros(0, dtype=np.uint8)
    if array.dtype.kind not in "iu" or array.ndim != 1:
        raise MeasureError(f"harness words of {array.dtype} values in {array.ndim} dimensions, "
                           "not a sequence of integers")
    if array.min() < 0 or array.max() >= 2**WORD:
        raise MeasureError(f"harness word outside 0 to 2^{WORD} - 1")
    shifts = np.arange(WORD - 1, -1, -1, dtype=np.uint64)
    return ((array.astype(np.uint64)[:, None] >> shifts) & 1).astype(np.uint8).ravel()


def checked_bits(bits, clocks):
    """A reading that must hold exactly `clocks` bits of 0 or 1, as an integer array."""
    if not isinstance(clocks, int) or clocks < 1:
        raise MeasureError(f"reading length {clocks!r} is not a positive number of clocks")
    if bits is None or isinstance(bits, (str, bytes)):
        raise MeasureError(f"bitstream is a {type(bits).__name__}, not a sequence of 0 and 1")
    array = np.asarray(bits)
    if array.dtype.kind not in "biuf" or array.ndim != 1:
        raise MeasureError(f"bitstream of {array.dtype} values in {array.ndim} dimensions, "
                           "not a sequence of 0 and 1")

    if array.size == 0:
        raise MeasureError("empty bitstream")
    if array.size < clocks:
        raise MeasureError(f"truncated bitstream: {array.size} bits where {clocks} were asked")
    if array.size > clocks:
        raise MeasureError(f"bitstream of {array.size} bits where {clocks} were asked")
    garbled = np.flatnonzero((array != 0) & (array != 1))
    if garbled.size:
        raise MeasureError(f"garbled bitstream: bit {garbled[0]} reads {array[garbled[0]].item()!r}, "
                           f"and {garbled.size} bits in all are neither 0 nor 1")
    return array.astype(np.int64)


def triangular_window(clocks):
    """Integer weights 1, 2, ... m ... 2, 1 over `clocks` clocks, with a zero last weight if `clocks` is even."""
    if not isinstance(clocks, int) or clocks < MIN_WEIGHTED_CLOCKS:
        raise MeasureError(f"reading of {clocks!r} clocks is too short for a triangular window "
                           f"of at least {MIN_WEIGHTED_CLOCKS}")
    rise = np.arange(1, (clocks + 1) // 2 + 1, dtype=np.int64)
    weights = np.concatenate([rise, rise[-2::-1]])
    return np.concatenate([weights, np.zeros(clocks - weights.size, dtype=np.int64)])


def weighted_density(bits, clocks):
    """Ones density of a reading under a triangular window.

    A plain count of a second-order loop is off by the change of the first integrator's state
    over the count, a few steps in N. The triangle's weights change by a constant step, so that
    state enters only through its mean over each half, which the second integrator holds within
    a few steps. The error then falls to a few steps in N squared, below the model's input noise.
    """
    array = checked_bits(bits, clocks)
    weights = triangular_window(clocks)
    return float(np.dot(weights, array)) / float(weights.sum())


def path_gain(straight, crossed):
    """Input gain of one path as half the difference of its straight and crossed densities.

    The offsets of OTA and comparator move both densities the same way, so they cancel.
    """
    for name, density in (("straight", straight), ("crossed", crossed)):
        if not isinstance(density, (int, float)) or not 0 <= density <= 1:
            raise MeasureError(f"{name} density {density!r} is not a number within 0 to 1")
    gain = (straight - crossed) / 2
    if gain <= 0:
        raise MeasureError(f"path gain {gain:.4g} is not positive: "
                           "the input is missing or the straight and crossed readings are swapped")
    return gain


def mismatch(gain_i, gain_q):
    """Signed I/Q gain mismatch, gain_q / gain_i - 1."""
    return gain_q / gain_i - 1


def choose_code(mismatches):
    """Code of least absolute I/Q mismatch over the whole ladder."""
    try:
        table = np.asarray(mismatches, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("code table does not hold numbers") from None
    if table.shape != (CODES,):
        raise MeasureError(f"code table of shape {table.shape}, where {CODES} codes are needed")
    bad = np.flatnonzero(~np.isfinite(table))
    if bad.size:
        raise MeasureError(f"code table reads {table[bad[0]]} at code {bad[0]}")
    return int(np.argmin(np.abs(table)))


def neighbours(code):
    """The code and the codes either side of it that the ladder has."""
    if not isinstance(code, int) or not 0 <= code < CODES:
        raise MeasureError(f"code {code!r} is outside 0 to {CODES - 1}")
    return [near for near in (code - 1, code, code + 1) if 0 <= near < CODES]


def choose_fine(readings):
    """Code of least absolute mismatch among the fine readings, a mapping of code to mismatch."""
    if not isinstance(readings, dict) or not readings:
        raise MeasureError("no fine readings to choose from")
    for code, value in readings.items():
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise MeasureError(f"fine reading of code {code!r}, outside 0 to {CODES - 1}")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"fine reading of code {code} is {value!r}, not a finite number")
    return min(readings, key=lambda code: abs(readings[code]))


# RESULT FILE

def format_result(code, trimmed, untrimmed):
    return (f"code = {code}\n"
            f"trim_mismatch_pct = {100 * trimmed:.4f}\n"
            f"untrimmed_mismatch_pct = {100 * untrimmed:.4f}\n")


def read_result(path):
    """The three result lines of a trim, each "name = value", every one required."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no trim result")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = (part.strip() for part in line.partition("="))
        if not equals or name not in RESULT_NAMES or name in values:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()[:60]!r}")
        try:
            value = int(text) if name == "code" else float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} reads {text[:30]!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        values[name] = value

    missing = [name for name in RESULT_NAMES if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    if not 0 <= values["code"] < CODES:
        raise MeasureError(f"{path}: code {values['code']} is outside 0 to {CODES - 1}")
    return values


# DATALOG

def read_datalog(path):
    """Mismatches in percent of a trim's datalog: every code, the fine readings and the recheck."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no trim datalog")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != DATALOG_HEADER.split():
        raise MeasureError(f"{path}: the first line is not the datalog header")
    coarse, fine, recheck = [], {}, None
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            values = []
        if len(fields) != 6 or len(values) != 5 or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: unparsed row {line.strip()[:60]!r}")
        label, value = fields[0], values[4]
        kind, digits = (label[0], label[1:]) if label[0] in "fr" else ("", label)
        if not digits.isdigit() or not 0 <= int(digits) < CODES or recheck is not None:
            raise MeasureError(f"{path}:{number}: row {label!r} out of place")
        code = int(digits)
        if kind == "" and code == len(coarse) and not fine:
            coarse.append(value)
        elif kind == "f" and len(coarse) == CODES and code not in fine:
            fine[code] = value
        elif kind == "r" and code in fine:
            recheck = (code, value)
        else:
            raise MeasureError(f"{path}:{number}: row {label!r} out of place")
    if len(coarse) != CODES or recheck is None:
        raise MeasureError(f"{path}: {len(coarse)} codes, {len(fine)} fine readings and "
                           f"{'a' if recheck else 'no'} recheck, where {CODES} codes and a recheck are needed")
    return {"coarse": coarse, "fine": fine, "recheck": recheck}


# STATIC TABLE

def read_static_table(path):
    """Static I/Q mismatch of every code from a model parameter file's static_i_N and static_q_N lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no parameter file")
    gains = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0].startswith("static_"):
            continue
        try:
            value = float(fields[1]) if len(fields) == 2 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value == 0 or fields[0] in gains:
            raise MeasureError(f"{path}:{number}: unparsed static gain {line.strip()[:60]!r}")
        gains[fields[0]] = value
    names = [f"static_{path_name}_{code}" for path_name in "iq" for code in range(CODES)]
    missing = [name for name in names if name not in gains]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    extra = sorted(set(gains) - set(names))
    if extra:
        raise MeasureError(f"{path}: unknown static gain {extra[0]}")
    return np.array([gains[f"static_q_{code}"] / gains[f"static_i_{code}"] - 1 for code in range(CODES)])
