import numpy as np

from .waveform import MeasureError


def sinc3(bits, decimation=16):
    """Decimated output of a sinc3 filter, unity gain at DC.

    The first output is taken at input index 3 * (decimation - 1), the first whose
    whole impulse response lies inside the record. The indices are returned too.
    """
    bits = np.asarray(bits, dtype=float)
    taps = np.ones(decimation)
    response = np.convolve(np.convolve(taps, taps), taps) / decimation**3
    full = np.convolve(bits, response)[: len(bits)]
    first = len(response) - 1
    last = first + decimation * ((len(bits) - 1 - first) // decimation)
    if last < first + decimation:
        raise MeasureError(f"{len(bits)} bits are too few for a sinc3 of decimation {decimation}")
    return full[first: last + 1: decimation], np.arange(first, last + 1, decimation)


def sinc3_gain(frequency, rate, decimation=16):
    x = np.pi * frequency / rate
    return (np.sin(decimation * x) / (decimation * np.sin(x))) ** 3


def fit_tone(values, times, frequency):
    """Amplitude and signed phase (degrees) of A cos(2 pi f t + phase) + offset, least squares."""
    values = np.asarray(values, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(values) != len(times) or len(values) < 4:
        raise MeasureError(f"a tone fit needs at least 4 points, got {len(values)}")
    if frequency * (times[-1] - times[0]) < 1:
        raise MeasureError("the record holds less than one period of the tone")

    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.cos(omega * times), np.sin(omega * times), np.ones_like(times)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(cosine, sine)), float(np.degrees(np.arctan2(-sine, cosine)))


def bitstream_tone(bits, clock_period, frequency, first_time, decimation=16):
    """Tone in a +-1 bitstream whose bit n was decided at first_time + n * clock_period.

    The sinc3 output is referred back by its group delay of 1.5 * (decimation - 1)
    clocks and divided by its gain at the tone, so the fit reads the tone at the
    comparator's decisions.
    """
    filtered, index = sinc3(bits, decimation)
    delay = 1.5 * (decimation - 1)
    times = first_time + (index - delay) * clock_period
    amplitude, phase = fit_tone(filtered, times, frequency)
    return amplitude / sinc3_gain(frequency, 1 / clock_period, decimation), phase


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def quadrature_error(phase_i, phase_q):
    """abs(phase(I) - phase(Q) - 90) with signed phases, so a swapped Q reads 180."""
    return abs(wrap_degrees(phase_i - phase_q - 90.0))


def amplitude_error(amplitudes, expected):
    """The largest distance in dB of any amplitude from the expected one."""
    if expected <= 0 or any(amplitude <= 0 for amplitude in amplitudes):
        raise MeasureError("amplitudes must be positive")
    return max(abs(20 * np.log10(amplitude / expected)) for amplitude in amplitudes)
