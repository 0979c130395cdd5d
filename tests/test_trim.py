from pathlib import Path

import numpy as np
import pytest

from measure.waveform import MeasureError
from trim.readings import (CODES, NOMINAL_CODE, choose_code, format_result, mismatch, ones_density,
                           path_gain, read_result, unpack_words)

CASES = Path(__file__).parent / "cases"
CLOCKS = 16384
GAIN_I = 0.2667   # half the straight-crossed density difference of the model at 0.12 V
STEP = 0.001      # Q gain per ladder code


def first_order(density, clocks=CLOCKS):
    """Bits of a first-order sigma-delta modulator with 0/1 feedback and a DC input equal to density.

    The integrator stays within one step, so the count of ones is density * clocks within 1/2.
    """
    bits = np.zeros(clocks, dtype=np.uint8)
    integrator = 0.5
    for clock in range(clocks):
        integrator += density
        if integrator >= 1:
            integrator -= 1
            bits[clock] = 1
    return bits


def read_code(gain_i, gain_q, offset_i=0.0, offset_q=0.0):
    """Mismatch of one code from four modulated readings, as the tester takes it."""
    densities = []
    for gain, offset in ((gain_i, offset_i), (gain_q, offset_q)):
        for sign in (1, -1):
            densities.append(ones_density(first_order(0.5 + sign * gain + offset), CLOCKS))
    i_straight, i_crossed, q_straight, q_crossed = densities
    return mismatch(path_gain(i_straight, i_crossed), path_gain(q_straight, q_crossed))


def code_table(q_over_i, offset_i=0.0, offset_q=0.0):
    return [read_code(GAIN_I, GAIN_I * q_over_i * (1 + STEP * (code - NOMINAL_CODE)), offset_i, offset_q)
            for code in range(CODES)]


# DENSITY

@pytest.mark.parametrize("density", [0.2333, 0.5, 0.7667])
def test_density_of_known_bitstream(density):
    assert ones_density(first_order(density), CLOCKS) == pytest.approx(density, abs=0.5 / CLOCKS)


def test_density_counts_ones_not_zeros():
    bits = np.zeros(64, dtype=np.uint8)
    bits[:16] = 1
    assert ones_density(bits, 64) == 0.25
    assert ones_density(bits.astype(bool), 64) == 0.25


@pytest.mark.parametrize("bits, message", [
    ([], "empty bitstream"),
    (first_order(0.7)[:-1], f"truncated bitstream: {CLOCKS - 1} bits where {CLOCKS} were asked"),
    (np.ones(CLOCKS + 1), f"{CLOCKS + 1} bits where {CLOCKS}"),
    (np.concatenate([first_order(0.7)[:-1], [2]]), f"garbled bitstream: bit {CLOCKS - 1} reads 2"),
    (np.concatenate([first_order(0.7)[:-1], [np.nan]]), "garbled bitstream"),
    (np.full(CLOCKS, -1), "garbled bitstream: bit 0"),
    ("01" * (CLOCKS // 2), "is a str"),
    (None, "is a NoneType"),
    ([0, 1, None] * 3, "not a sequence of 0 and 1"),
    (np.ones((2, CLOCKS // 2)), "in 2 dimensions"),
])
def test_density_refuses_bad_bitstream(bits, message):
    with pytest.raises(MeasureError, match=message.replace("(", r"\(")):
        ones_density(bits, CLOCKS)


def test_density_refuses_bad_length():
    with pytest.raises(MeasureError, match="not a positive number"):
        ones_density([1, 0], 0)


# HARNESS WORDS

def test_words_unpack_oldest_bit_first():
    bits = unpack_words([0xC0000001, 0x00000002])
    assert bits.tolist() == [1, 1] + [0] * 29 + [1] + [0] * 30 + [1, 0]


def test_words_keep_density():
    bits = first_order(0.7667)
    words = [int("".join(str(bit) for bit in bits[start:start + 32]), 2) for start in range(0, CLOCKS, 32)]
    assert np.array_equal(unpack_words(words), bits)


@pytest.mark.parametrize("words, message", [
    ([1.0, 2.0], "not a sequence of integers"),
    (["1"], "not a sequence of integers"),
    ([-1], "outside"),
    ([2**32], "outside"),
])
def test_words_refuse_garbage(words, message):
    with pytest.raises(MeasureError, match=message):
        unpack_words(words)


def test_short_word_record_is_truncated():
    with pytest.raises(MeasureError, match="truncated"):
        ones_density(unpack_words([0x55555555] * (CLOCKS // 32 - 1)), CLOCKS)
    with pytest.raises(MeasureError, match="empty"):
        ones_density(unpack_words([]), CLOCKS)


# GAIN AND MISMATCH

def test_gain_is_half_the_difference():
    assert path_gain(0.8, 0.2) == pytest.approx(0.3, abs=1e-12)
    straight = ones_density(first_order(0.5 + GAIN_I), CLOCKS)
    crossed = ones_density(first_order(0.5 - GAIN_I), CLOCKS)
    assert path_gain(straight, crossed) == pytest.approx(GAIN_I, abs=0.5 / CLOCKS)


def test_offset_cancels_in_gain():
    for offset in (0.004, -0.004):
        straight = ones_density(first_order(0.5 + GAIN_I + offset), CLOCKS)
        crossed = ones_density(first_order(0.5 - GAIN_I + offset), CLOCKS)
        assert path_gain(straight, crossed) == pytest.approx(GAIN_I, abs=0.5 / CLOCKS)


@pytest.mark.parametrize("straight, crossed, message", [
    (0.2, 0.8, "not positive"),
    (0.5, 0.5, "not positive"),
    (float("nan"), 0.2, "straight density nan"),
    (0.8, 1.2, "crossed density 1.2"),
    ("0.8", 0.2, "straight density '0.8'"),
])
def test_gain_refuses_bad_readings(straight, crossed, message):
    with pytest.raises(MeasureError, match=message):
        path_gain(straight, crossed)


def test_mismatch_sign_and_size():
    assert mismatch(1.0, 1.005) == pytest.approx(0.005, abs=1e-12)
    assert mismatch(1.005, 1.0) == pytest.approx(-0.004975, abs=1e-6)


# CODE CHOICE

def test_best_code_of_synthetic_table():
    table = np.full(CODES, 0.01)
    table[7] = 0.0004
    table[23] = -0.0003
    assert choose_code(table) == 23
    table[23] = -0.0005
    assert choose_code(table) == 7


def test_least_magnitude_wins_in_both_orders():
    table = np.where(np.arange(CODES) % 2, 0.01, -0.01)
    table[3], table[28] = -0.0002, 0.0003
    assert choose_code(table) == 3
    table[3], table[28] = 0.0003, -0.0002
    assert choose_code(table) == 28


@pytest.mark.parametrize("q_over_i, code", [(1.005, 11), (0.995, 21), (1.0, 16)])
def test_search_on_modulated_table(q_over_i, code):
    table = code_table(q_over_i)
    best = choose_code(table)
    assert best == code
    assert abs(table[best]) < 0.0002
    assert table[NOMINAL_CODE] == pytest.approx(q_over_i - 1, abs=0.0002)


def test_q_above_and_below_i_trim_to_opposite_sides():
    above, below = code_table(1.0053), code_table(0.9947)
    assert choose_code(above) < NOMINAL_CODE < choose_code(below)
    assert above[NOMINAL_CODE] > 0.005 and below[NOMINAL_CODE] < -0.005
    assert above[choose_code(above)] > 0 > below[choose_code(below)]


def test_offsets_leave_code_but_one_polarity_moves_it():
    clean = choose_code(code_table(1.005))
    assert choose_code(code_table(1.005, offset_i=0.001, offset_q=-0.001)) == clean
    assert choose_code(code_table(1.005, offset_i=-0.001, offset_q=0.001)) == clean

    # The straight reading alone, less one half, is the gain plus the offset.
    one_polarity = [mismatch(GAIN_I + 0.001, GAIN_I * 1.005 * (1 + STEP * (code - NOMINAL_CODE)) - 0.001)
                    for code in range(CODES)]
    assert abs(choose_code(one_polarity) - clean) >= 5


@pytest.mark.parametrize("table, message", [
    (np.zeros(CODES - 1), r"shape \(31,\)"),
    (np.zeros(CODES + 1), r"shape \(33,\)"),
    (np.zeros((2, CODES)), r"shape \(2, 32\)"),
    (np.where(np.arange(CODES) == 9, np.nan, 0.01), "nan at code 9"),
    (np.where(np.arange(CODES) == 30, np.inf, 0.01), "inf at code 30"),
    (["x"] * CODES, "does not hold numbers"),
])
def test_code_choice_refuses_bad_table(table, message):
    with pytest.raises(MeasureError, match=message):
        choose_code(table)


# RESULT FILE

def test_result_round_trip(tmp_path):
    path = tmp_path / "trim_result.txt"
    path.write_text(format_result(21, -0.00033, 0.0052))
    assert read_result(path) == {"code": 21, "trim_mismatch_pct": -0.033, "untrimmed_mismatch_pct": 0.52}


def test_stored_result_is_read():
    assert read_result(CASES / "trim_result_good.txt") == {
        "code": 19, "trim_mismatch_pct": 0.0115, "untrimmed_mismatch_pct": -0.3666}


@pytest.mark.parametrize("name, message", [
    ("trim_result_truncated.txt", "no untrimmed_mismatch_pct"),
    ("trim_result_garbled.txt", "trim_mismatch_pct reads '0.01x5', not a number"),
    ("trim_result_extra.txt", "unparsed line 'seconds = 12'"),
    ("trim_result_code.txt", "code 32 is outside"),
    ("trim_result_nan.txt", "is not finite"),
    ("trim_result_absent.txt", "no trim result"),
])
def test_bad_result_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        read_result(CASES / name)
