from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles

from trim.readings import (CODES, NOMINAL_CODE, WORD, choose_code, choose_fine, format_result, mismatch,
                           neighbours, path_gain, unpack_words, weighted_density)

CLOCK_PS = 47460  # 21.07 MHz
STRAIGHT = 1
CROSSED = 2


def plusarg(name):
    if name not in cocotb.plusargs:
        raise RuntimeError(f"trim: +{name}= was not given to the simulator")
    return str(cocotb.plusargs[name])


async def read_words(dut, clocks):
    words_i, words_q = [], []
    for _ in range(clocks // WORD):
        await dut.word_ready.value_change
        words_i.append(dut.word_i.value.to_unsigned())
        words_q.append(dut.word_q.value.to_unsigned())
    return unpack_words(words_i), unpack_words(words_q)


async def measure_code(dut, code, clocks, settle):
    dut.trim.value = code
    readings = {}
    for mode in (STRAIGHT, CROSSED):
        dut.lo_mode.value = mode
        await read_words(dut, settle)
        bits_i, bits_q = await read_words(dut, clocks)
        readings[mode] = weighted_density(bits_i, clocks), weighted_density(bits_q, clocks)
    (i_straight, q_straight), (i_crossed, q_crossed) = readings[STRAIGHT], readings[CROSSED]
    error = mismatch(path_gain(i_straight, i_crossed), path_gain(q_straight, q_crossed))
    return [i_straight, i_crossed, q_straight, q_crossed, error]


def datalog_row(label, row):
    return f"{label:>7} " + " ".join(f"{value:.6f}" for value in row[:4]) + f" {100 * row[4]:+.4f}\n"


@cocotb.test()
async def trim_pair(dut):
    clocks = int(plusarg("trim_clocks"))
    fine_clocks = int(plusarg("trim_fine_clocks"))
    settle = int(plusarg("trim_settle"))
    folder = Path(plusarg("trim_folder"))

    # POWER UP
    Clock(dut.clk, CLOCK_PS, unit="ps").start()
    dut.rst_n.value = 0
    dut.trim.value = NOMINAL_CODE
    dut.lo_mode.value = STRAIGHT
    await ClockCycles(dut.clk, 4, rising=False)
    dut.rst_n.value = 1

    # CODE SEARCH
    table = []
    for code in range(CODES):
        table.append(await measure_code(dut, code, clocks, settle))
    coarse = choose_code([row[4] for row in table])

    # FINE READINGS
    # The input noise, not the window, sets the coarse reading's spread, so the codes either
    # side of the coarse pick are read again over a longer window and the pick is made there.
    fine = {}
    for code in neighbours(coarse):
        fine[code] = await measure_code(dut, code, fine_clocks, settle)
    best = choose_fine({code: row[4] for code, row in fine.items()})

    # RECHECK
    recheck = await measure_code(dut, best, fine_clocks, settle)

    # DATALOG
    with open(folder / "trim_table.txt", "w") as datalog:
        datalog.write("   code i_straight i_crossed q_straight q_crossed mismatch_pct\n")
        for code, row in enumerate(table):
            datalog.write(datalog_row(str(code), row))
        for code, row in fine.items():
            datalog.write(datalog_row(f"f{code}", row))
        datalog.write(datalog_row(f"r{best}", recheck))
    (folder / "trim_result.txt").write_text(format_result(best, recheck[4], table[NOMINAL_CODE][4]))
