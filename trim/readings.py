import math
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError

CODES = 32
NOMINAL_CODE = 16
WORD = 32
RESULT_NAMES = ("code", "trim_mismatch_pct", "untrimmed_mismatch_pct")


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


def ones_density(bits, clocks):
    """Fraction of ones in a reading that must hold exactly `clocks` bits of 0 or 1."""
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
    return float(np.mean(array))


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
