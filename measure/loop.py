"""Loop coefficients of one path from its integrator waveforms and its bits."""

import numpy as np

from .waveform import MeasureError

LAGS = (-1, 0, 1)


def running_integral(time, values):
    steps = 0.5 * (values[1:] + values[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(steps)))


def bit_matrix(bits, count):
    """Columns b(n + lag) for n = 1 .. count, from bits that start one clock early.

    bits[0] belongs to the clock before the first interval, so bits needs count + 2 entries.
    """
    bits = np.asarray(bits, dtype=float)
    if len(bits) < count + 2:
        raise MeasureError(f"{len(bits)} bits for {count} intervals, {count + 2} needed")
    return np.column_stack([bits[1 + lag: 1 + lag + count] for lag in LAGS])


def dac1_step(time, v1, instants, bits, tone):
    """First integrator's differential step per clock for a constant bit, positive.

    v1 is read at instants, one a clock. Each step between readings is fitted to the bits
    around it, a constant and the tone, each also alternating from clock to clock as the
    straight and crossed windows take turns, so the step is the sum of the bit coefficients.
    A high bit must pull v1 down; a step of the other sign fails.
    """
    instants = np.asarray(instants, dtype=float)
    check_span(time, instants)
    count = len(instants) - 1
    steps = np.diff(np.interp(instants, time, v1))
    middle = 0.5 * (instants[1:] + instants[:-1])
    omega = 2 * np.pi * tone
    smooth = np.column_stack([np.ones(count), np.cos(omega * middle), np.sin(omega * middle)])
    alternate = smooth * ((-1.0) ** np.arange(count))[:, None]
    basis = np.column_stack([bit_matrix(bits, count), smooth, alternate])
    coefficients, *_ = np.linalg.lstsq(basis, steps, rcond=None)
    step = -float(np.sum(coefficients[: len(LAGS)]))
    if step <= 0:
        raise MeasureError(f"v1 moves {-step * 1e3:.4g} mV with a high bit: the DAC1 feedback is positive")
    return step


def dac2_ratio(time, v1, v2, instants, bits):
    """I2/Gm of the second integrator in volts, from the clock steps of v2.

    Each step of v2 is fitted to the integral of v1 over the clock (Gm/C2), the bits around
    it (I2 Ts/C2), the integral of v2 (the leak) and a constant.
    """
    instants = np.asarray(instants, dtype=float)
    check_span(time, instants)
    count = len(instants) - 1
    period = float(np.mean(np.diff(instants)))
    steps = np.diff(np.interp(instants, time, v2))
    area_v1 = np.diff(np.interp(instants, time, running_integral(time, v1)))
    area_v2 = np.diff(np.interp(instants, time, running_integral(time, v2)))
    basis = np.column_stack([area_v1, bit_matrix(bits, count), area_v2, np.ones(count)])
    coefficients, *_ = np.linalg.lstsq(basis, steps, rcond=None)
    gain = float(coefficients[0])
    dac = -float(np.sum(coefficients[1: 1 + len(LAGS)]))
    if gain <= 0:
        raise MeasureError("v2 falls as v1 rises: the gm-C input is reversed")
    if dac <= 0:
        raise MeasureError("v2 rises with a high bit: the DAC2 feedback is positive")
    return dac / (gain * period)


def swing(time, positive, negative, start, stop):
    """Peak of positive - negative, and the highest and lowest single-ended value, in [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    difference = positive[inside] - negative[inside]
    both = np.concatenate((positive[inside], negative[inside]))
    return float(np.max(np.abs(difference))), float(np.max(both)), float(np.min(both))


def check_span(time, instants):
    if len(instants) < 16:
        raise MeasureError(f"{len(instants)} clocks are too few for a loop fit")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"the fit needs {instants[0]:.4g} to {instants[-1]:.4g} s")
