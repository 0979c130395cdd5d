from pathlib import Path

import numpy as np
import pytest

from measure.waveform import MeasureError
from trim.readings import (CODES, NOMINAL_CODE, choose_code, choose_fine, format_result, mismatch, neighbours,
                           path_gain, read_datalog, read_result, read_static_table, triangular_window,
                           unpack_words, weighted_density)
from trim.resolution import seeded_copy, spread_figures
from trim.static import static_figures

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


def second_order(densities, clocks=CLOCKS):
    """Bits of second-order sigma-delta modulators, one row per density, NTF (1 - 1/z)^2.

    Their first integrator swings over a few steps, so a plain count of ones is off by up to
    a few in `clocks`.
    """
    inputs = 2 * np.asarray(densities, dtype=float) - 1
    first, second = np.zeros_like(inputs), np.zeros_like(inputs)
    bits = np.zeros((inputs.size, clocks), dtype=np.uint8)
    for clock in range(clocks):
        output = np.where(second >= 0, 1.0, -1.0)
        bits[:, clock] = output > 0
        first += inputs - output
        second += first - 2 * output
    return bits


def read_code(gain_i, gain_q, offset_i=0.0, offset_q=0.0):
    """Mismatch of one code from four modulated readings, as the tester takes it."""
    densities = []
    for gain, offset in ((gain_i, offset_i), (gain_q, offset_q)):
        for sign in (1, -1):
            densities.append(weighted_density(first_order(0.5 + sign * gain + offset), CLOCKS))
    i_straight, i_crossed, q_straight, q_crossed = densities
    return mismatch(path_gain(i_straight, i_crossed), path_gain(q_straight, q_crossed))


def code_table(q_over_i, offset_i=0.0, offset_q=0.0):
    return [read_code(GAIN_I, GAIN_I * q_over_i * (1 + STEP * (code - NOMINAL_CODE)), offset_i, offset_q)
            for code in range(CODES)]


# DENSITY

@pytest.mark.parametrize("density", [0.2333, 0.5, 0.7667])
def test_density_of_known_bitstream(density):
    assert weighted_density(first_order(density), CLOCKS) == pytest.approx(density, abs=1e-6)


def test_density_of_second_order_loop():
    densities = [0.2333, 0.2334, 0.7661234, 0.7667, 0.123457]
    for density, bits in zip(densities, second_order(densities)):
        assert weighted_density(bits, CLOCKS) == pytest.approx(density, abs=1e-6)


def test_density_counts_ones_not_zeros():
    bits = first_order(0.2333)
    assert weighted_density(bits, CLOCKS) == pytest.approx(0.2333, abs=1e-6)
    assert weighted_density(1 - bits, CLOCKS) == pytest.approx(0.7667, abs=1e-6)


def test_triangular_window_weights():
    bits = np.zeros(64, dtype=np.uint8)
    bits[:32] = 1
    assert weighted_density(bits, 64) == 528 / 1024
    assert weighted_density(bits.astype(bool), 64) == 528 / 1024
    assert weighted_density(bits[::-1].copy(), 64) == 496 / 1024
    assert triangular_window(65).tolist() == list(range(1, 34)) + list(range(32, 0, -1))
    assert triangular_window(64)[[0, 31, 32, 62, 63]].tolist() == [1, 32, 31, 1, 0]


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
        weighted_density(bits, CLOCKS)


def test_density_refuses_bad_length():
    with pytest.raises(MeasureError, match="not a positive number"):
        weighted_density([1, 0], 0)
    with pytest.raises(MeasureError, match="32 clocks is too short for a triangular window of at least 64"):
        weighted_density(first_order(0.7, 32), 32)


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
        weighted_density(unpack_words([0x55555555] * (CLOCKS // 32 - 1)), CLOCKS)
    with pytest.raises(MeasureError, match="empty"):
        weighted_density(unpack_words([]), CLOCKS)


# GAIN AND MISMATCH

def test_gain_is_half_the_difference():
    assert path_gain(0.8, 0.2) == pytest.approx(0.3, abs=1e-12)
    straight = weighted_density(first_order(0.5 + GAIN_I), CLOCKS)
    crossed = weighted_density(first_order(0.5 - GAIN_I), CLOCKS)
    assert path_gain(straight, crossed) == pytest.approx(GAIN_I, abs=1e-6)


def test_offset_cancels_in_gain():
    for offset in (0.004, -0.004):
        straight = weighted_density(first_order(0.5 + GAIN_I + offset), CLOCKS)
        crossed = weighted_density(first_order(0.5 - GAIN_I + offset), CLOCKS)
        assert path_gain(straight, crossed) == pytest.approx(GAIN_I, abs=1e-6)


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


def ladder(at_14, at_15):
    """Mismatch of every code of a falling ladder of 0.1% steps, with codes 14 and 15 given."""
    codes = np.arange(CODES)
    return np.where(codes <= 14, at_14 + STEP * (14 - codes), at_15 - STEP * (codes - 15))


@pytest.mark.parametrize("at_14, at_15, code", [
    (0.00012, -0.00018, 14), (0.00018, -0.00012, 15),
    (-0.00012, 0.00018, 14), (-0.00018, 0.00012, 15),
])
def test_codes_a_fifth_of_a_step_apart(at_14, at_15, code):
    table = ladder(at_14, at_15)
    assert choose_code(table) == code
    for coarse in (14, 15):
        assert choose_fine({near: table[near] for near in neighbours(coarse)}) == code


@pytest.mark.parametrize("at_14, at_15, code", [(0.00012, -0.00018, 14), (0.00018, -0.00012, 15)])
def test_modulated_codes_a_fifth_of_a_step_apart(at_14, at_15, code):
    gains_q = GAIN_I * (1 + ladder(at_14, at_15))
    densities = np.concatenate([[0.5 + GAIN_I, 0.5 - GAIN_I], 0.5 + gains_q, 0.5 - gains_q])
    readings = [weighted_density(bits, CLOCKS) for bits in second_order(densities)]
    gain_i = path_gain(readings[0], readings[1])
    table = [mismatch(gain_i, path_gain(readings[2 + near], readings[2 + CODES + near])) for near in range(CODES)]
    assert np.abs(np.array(table) - ladder(at_14, at_15)).max() < 0.00001
    assert choose_code(table) == code
    assert choose_fine({near: table[near] for near in neighbours(code)}) == code


def test_neighbours_stay_on_the_ladder():
    assert neighbours(14) == [13, 14, 15]
    assert neighbours(0) == [0, 1]
    assert neighbours(CODES - 1) == [CODES - 2, CODES - 1]


@pytest.mark.parametrize("code", [-1, CODES, 14.0, "14"])
def test_neighbours_refuse_bad_code(code):
    with pytest.raises(MeasureError, match="outside 0 to 31"):
        neighbours(code)


def test_fine_choice_in_both_orders():
    assert choose_fine({13: 0.00095, 14: 0.00012, 15: -0.00018}) == 14
    assert choose_fine({13: 0.00095, 14: -0.00018, 15: 0.00012}) == 15
    assert choose_fine({30: -0.0002, 31: -0.0001}) == 31


@pytest.mark.parametrize("readings, message", [
    ({}, "no fine readings"),
    ([0.0001, 0.0002], "no fine readings"),
    ({14: float("nan"), 15: 0.0001}, "code 14 is nan, not a finite number"),
    ({14: "0.0001"}, "not a finite number"),
    ({32: 0.0001}, "code 32, outside"),
])
def test_fine_choice_refuses_bad_readings(readings, message):
    with pytest.raises(MeasureError, match=message):
        choose_fine(readings)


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


# DATALOG

def datalog_text(coarse, fine, recheck):
    rows = ["   code i_straight i_crossed q_straight q_crossed mismatch_pct"]
    rows += [f"{code:>7} 0.765850 0.234150 0.765830 0.234160 {value:+.4f}" for code, value in enumerate(coarse)]
    rows += [f"{'f' + str(code):>7} 0.765850 0.234150 0.765830 0.234160 {value:+.4f}" for code, value in fine.items()]
    rows += [f"{'r' + str(recheck[0]):>7} 0.765850 0.234150 0.765830 0.234160 {recheck[1]:+.4f}"]
    return "\n".join(rows) + "\n"


COARSE = [round(0.1 * (14 - code) + 0.0015, 4) for code in range(CODES)]


def test_datalog_round_trip(tmp_path):
    path = tmp_path / "trim_table.txt"
    path.write_text(datalog_text(COARSE, {13: 0.0935, 14: -0.0032, 15: -0.1072}, (14, -0.0048)))
    assert read_datalog(path) == {"coarse": COARSE, "fine": {13: 0.0935, 14: -0.0032, 15: -0.1072},
                                  "recheck": (14, -0.0048)}


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "32 codes, 3 fine readings and no recheck"),
    (lambda lines: lines[:20] + lines[21:], "row '20' out of place"),
    (lambda lines: lines[:33] + [lines[33].replace("f13", "f40")] + lines[34:], "row 'f40' out of place"),
    (lambda lines: lines + [lines[-1]], "row 'r14' out of place"),
    (lambda lines: lines[:-1] + [lines[-1].replace("r14", "r20")], "row 'r20' out of place"),
    (lambda lines: lines[:5] + [lines[5].replace("0.765850", "0.76x850")] + lines[6:], ":6: unparsed row"),
    (lambda lines: lines[:5] + [lines[5] + " 1.0"] + lines[6:], ":6: unparsed row"),
    (lambda lines: lines[:5] + [lines[5].replace("+", "nan ").split(" nan")[0] + " nan"] + lines[6:],
     ":6: unparsed row"),
    (lambda lines: lines[1:], "first line is not the datalog header"),
])
def test_bad_datalog_fails(tmp_path, edit, message):
    lines = datalog_text(COARSE, {13: 0.0935, 14: -0.0032, 15: -0.1072}, (14, -0.0048)).splitlines()
    path = tmp_path / "trim_table.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(MeasureError, match=message):
        read_datalog(path)


def test_missing_datalog_fails(tmp_path):
    with pytest.raises(MeasureError, match="no trim datalog"):
        read_datalog(tmp_path / "trim_table.txt")


# SPREAD OVER TRIMS

def test_spread_of_fine_and_coarse_readings():
    first = {"coarse": COARSE, "fine": {13: 0.0935, 14: -0.0032, 15: -0.1072}, "recheck": (14, -0.0048)}
    second = {"coarse": [value + 0.004 for value in COARSE], "fine": {13: 0.0950, 14: 0.0010, 15: -0.1060},
              "recheck": (14, -0.0008)}
    figures = spread_figures([first, second])
    assert figures["picks"] == [14]
    assert sorted(figures["codes"]) == [13, 14, 15]
    assert figures["codes"][14]["fine_readings"] == 4
    assert figures["codes"][14]["fine_low"] == -0.0048 and figures["codes"][14]["fine_high"] == 0.0010
    assert figures["fine_spread_pct"] == pytest.approx(0.0058, abs=1e-9)
    assert figures["coarse_spread_pct"] == pytest.approx(0.004, abs=1e-9)

    third = {"coarse": COARSE, "fine": {14: -0.0010, 15: -0.1040, 16: -0.2}, "recheck": (15, -0.1041)}
    figures = spread_figures([first, second, third])
    assert figures["picks"] == [14, 15]
    assert figures["codes"][16]["fine_readings"] == 1 and figures["codes"][16]["fine_sd"] == 0.0
    assert figures["fine_spread_pct"] == pytest.approx(0.0058, abs=1e-9)


def test_spread_needs_trims():
    with pytest.raises(MeasureError, match="no trim datalogs"):
        spread_figures([])


def test_seeded_copy_sets_one_seed(tmp_path):
    copy = tmp_path / "seed3.params"
    seeded_copy(CASES / "trim_garbled.params", 3, copy)
    lines = copy.read_text().splitlines()
    assert [line for line in lines if line.startswith("seed")] == ["seed 3"]
    assert "nokit 1" in lines


# STATIC TABLE

@pytest.mark.parametrize("name, best, other", [("trim_close_first.params", 14, 15),
                                                ("trim_close_second.params", 15, 14)])
def test_static_table_of_close_codes(name, best, other):
    table = read_static_table(CASES / name)
    figures = static_figures(table, other)
    assert figures["search_best_code"] == best
    assert abs(figures["search_best_static_pct"]) == pytest.approx(0.012, abs=1e-5)
    assert abs(figures["trim_static_pct"]) == pytest.approx(0.018, abs=1e-5)
    assert figures["trim_static_pct"] * figures["search_best_static_pct"] < 0
    assert static_figures(table, 0)["trim_static_pct"] - static_figures(table, 14)["trim_static_pct"] \
        == pytest.approx(1.4, abs=1e-4)
    assert static_figures(table, 31)["trim_static_pct"] < -1.5


def test_static_table_sign_is_q_over_i(tmp_path):
    path = tmp_path / "negative.params"
    path.write_text("".join(f"static_i_{code} -4.0\nstatic_q_{code} {-4.0 * (1 + 0.001 * (16 - code))}\n"
                            for code in range(CODES)))
    table = read_static_table(path)
    assert table[12] == pytest.approx(0.004, abs=1e-12)
    assert static_figures(table, 12)["search_best_code"] == 16


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("static_q_7 ")], "no static_q_7"),
    (lambda lines: [line.replace("static_i_3 4.4453", "static_i_3 4.44x3") for line in lines],
     "unparsed static gain 'static_i_3 4.44x3'"),
    (lambda lines: [line.replace("static_i_3 4.4453", "static_i_3 0") for line in lines], "unparsed static gain"),
    (lambda lines: [line.replace("static_i_3 4.4453", "static_i_3 inf") for line in lines], "unparsed static gain"),
    (lambda lines: lines + ["static_i_3 4.4453"], "unparsed static gain"),
    (lambda lines: lines + ["static_q_32 4.4453"], "unknown static gain static_q_32"),
])
def test_bad_static_table_fails(tmp_path, edit, message):
    path = tmp_path / "trim.params"
    path.write_text("\n".join(edit((CASES / "trim_close_first.params").read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=message):
        read_static_table(path)


def test_parameters_without_table_fail(tmp_path):
    with pytest.raises(MeasureError, match="no static_i_0"):
        read_static_table(CASES.parent.parent / "model" / "nominal.params")
    with pytest.raises(MeasureError, match="no parameter file"):
        read_static_table(tmp_path / "nokit.params")
    with pytest.raises(MeasureError, match="code 32 is outside"):
        static_figures(read_static_table(CASES / "trim_close_first.params"), 32)
