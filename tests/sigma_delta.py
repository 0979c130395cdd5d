import numpy as np


def second_order(values):
    """+-1 bitstream of a discrete-time second-order sigma-delta, NTF (1 - 1/z)^2."""
    first = second = 0.0
    bits = np.empty(len(values))
    for index, value in enumerate(values):
        bit = 1.0 if second >= 0 else -1.0
        bits[index] = bit
        first += value - bit
        second += first - bit
    return bits
