import cmath
import math
import shutil

import numpy as np
import pytest

from measure import front_end
from measure.front_end import HOLD_STEP, MeasureError, dac_figures, reading_figures, run_ramps

CASES = __import__("pathlib").Path(__file__).parent / "cases"
PERIOD = 1 / 21.07e6
FIRST_EDGE = 2e-9
SETTLE = 4
WINDOW = 8
START = FIRST_EDGE + SETTLE * PERIOD
STOP = START + WINDOW * PERIOD
LO_PERIOD = 2 * PERIOD

DIVISION = 128
READ_SETTLE = 16
READ_CLOCKS = 128
READ_START = FIRST_EDGE + READ_SETTLE * PERIOD
READ_STOP = READ_START + READ_CLOCKS * PERIOD
OFFSET_HZ = 1 / (DIVISION * PERIOD)
TEST_V = 0.16

GAIN_I = 0.2 * cmath.exp(-1j * math.radians(132.0))
SCALE = -0.7


def polar(magnitude, degrees):
    return magnitude * cmath.exp(1j * math.radians(degrees))


def q_gain(gain_pct=0.0, phase_deg=0.0, gain_i=GAIN_I):
    """Q's complex gain that reads the given I/Q gain and phase errors against gain_i."""
    return gain_i * (1 + gain_pct / 100) * cmath.exp(1j * math.radians(phase_deg - 90.0))


# REST RECORDS

def window_ramps(scale, offset=0.0, coupling=0.0, isi=0.0):
    """Ramps of the rests over the window of one path, from its DAC scale ramp.

    The rests 1100 and 0011 carry the pattern 1100, whose transitions hold isi times the
    scale; 1010 and 0101 have twice as many transitions and couple with opposite signs.
    """
    return {
        "rest1100": offset + isi * scale - HOLD_STEP * scale,
        "rest0011": offset + isi * scale + HOLD_STEP * scale,
        "rest1010": offset + 2 * isi * scale + coupling * scale,
        "rest0101": offset + 2 * isi * scale - coupling * scale,
    }


def time_grid(clocks, points_per_clock, seed):
    generator = np.random.default_rng(seed)
    count = int(clocks * points_per_clock)
    time = np.linspace(0, FIRST_EDGE + clocks * PERIOD, count)
    time[1:-1] += generator.uniform(-0.2, 0.2, count - 2) * PERIOD / points_per_clock
    return time


def rest_records(ramps_i, ramps_q, points_per_clock=24, ripple=0.02, seed=3):
    """Records of v1 whose differential ramps are the given ones, with ripple at the LO period."""
    time = time_grid(SETTLE + WINDOW + 1.25, points_per_clock, seed)
    phase = 2 * np.pi * time / LO_PERIOD
    records = {}
    for name in front_end.RESTS:
        record = {"time": time}
        for path, ramps in (("i", ramps_i), ("q", ramps_q)):
            rate = ramps[name] / (WINDOW * PERIOD)
            difference = rate * (time - START) + ripple * np.sin(phase + 0.3) + ripple / 3 * np.cos(2 * phase)
            positive, negative = front_end.COLUMNS[path]
            record[positive] = 1.05 + difference / 2
            record[negative] = 1.05 - difference / 2
        records[name] = record
    return records


def measure_rests(records):
    return dac_figures(run_ramps(records, START, STOP, LO_PERIOD))


def rests(**extra):
    extra = {"coupling_i": 1e-4, "coupling_q": 2e-4, **extra}
    extra_i = {key[:-2]: value for key, value in extra.items() if key.endswith("_i")}
    extra_q = {key[:-2]: value for key, value in extra.items() if key.endswith("_q")}
    return rest_records(window_ramps(SCALE, **extra_i), window_ramps(SCALE * 1.01, **extra_q))


# READING RECORDS

def reading_records(gain_i, gain_q, transfer_i=0.05j, transfer_q=0.05j, points_per_clock=96, ripple=0.02,
                    offset=0.004, clocks=READ_SETTLE + READ_CLOCKS + 1, seed=5):
    """Records of both readings in which each path reads the given complex gain.

    transfer is a path's v1 tone for the test tone on its DAC resistors, in volts per volt,
    and the tone reading's v1 tone follows from the gain. Each record carries ripple at the
    LO period and its harmonic, and an offset.
    """
    time = time_grid(clocks, points_per_clock, seed)
    carrier = np.exp(2j * np.pi * OFFSET_HZ * time)
    phase = 2 * np.pi * time / LO_PERIOD
    records = {}
    for name in front_end.READINGS:
        record = {"time": time}
        for path, gain, transfer in (("i", gain_i, transfer_i), ("q", gain_q, transfer_q)):
            test_tone = transfer * TEST_V
            tone = test_tone if name == "read_test" else -gain * test_tone * front_end.FULL_SCALE_DAC_V / TEST_V
            difference = ((tone * carrier).real + offset + ripple * np.sin(phase + 0.7)
                          + ripple / 2 * np.cos(2 * phase + 0.2))
            positive, negative = front_end.COLUMNS[path]
            record[positive] = 1.05 + difference / 2
            record[negative] = 1.05 - difference / 2
        records[name] = record
    return records


def measure_reading(records):
    return reading_figures(records, READ_START, READ_STOP, OFFSET_HZ, TEST_V)


# COMPLEX GAIN WITH THE LO RUNNING

def test_known_gain_and_phase_read_back():
    figures = measure_reading(reading_records(GAIN_I, q_gain(0.15, -0.02)))
    assert figures["gain_i"] == pytest.approx(0.2, rel=1e-4)
    assert figures["gain_q"] == pytest.approx(0.2 * 1.0015, rel=1e-4)
    assert figures["phase_i_deg"] == pytest.approx(-132.0, abs=1e-3)
    assert figures["phase_q_deg"] == pytest.approx(-222.02 + 360, abs=1e-3)
    assert figures["gain_pct"] == pytest.approx(0.15, abs=1e-3)
    assert figures["gain_error_pct"] == pytest.approx(0.15, abs=1e-3)
    assert figures["phase_error_deg"] == pytest.approx(-0.02, abs=2e-4)
    assert figures["phase_deg"] == pytest.approx(0.02, abs=2e-4)


def test_resolution_is_finer_than_the_reading_needs():
    # A fifth of the 0.02% and 0.005 degree that the reading must resolve, on uneven time steps.
    figures = measure_reading(reading_records(GAIN_I, q_gain(0.004, 0.001), seed=9))
    assert figures["gain_error_pct"] == pytest.approx(0.004, abs=1e-3)
    assert figures["phase_error_deg"] == pytest.approx(0.001, abs=2e-4)


def test_mismatch_reads_in_both_orders_with_its_sign():
    for gain_pct, phase_deg in ((0.2, 0.01), (-0.2, -0.01)):
        figures = measure_reading(reading_records(GAIN_I, q_gain(gain_pct, phase_deg)))
        assert figures["gain_error_pct"] == pytest.approx(gain_pct, abs=1e-3)
        assert figures["gain_pct"] == pytest.approx(0.2, abs=1e-3)
        assert figures["phase_error_deg"] == pytest.approx(phase_deg, abs=2e-4)
        assert figures["phase_deg"] == pytest.approx(0.01, abs=2e-4)


def test_each_paths_own_transfer_cancels():
    # Q's C1 3% smaller and its feedback loop 2 degrees later must not read as mismatch.
    figures = measure_reading(reading_records(GAIN_I, q_gain(0.1, 0.03), transfer_q=0.05j * polar(1.03, -2.0)))
    assert figures["gain_error_pct"] == pytest.approx(0.1, abs=1e-3)
    assert figures["phase_error_deg"] == pytest.approx(0.03, abs=2e-4)
    assert figures["gain_q"] == pytest.approx(0.2 * 1.001, rel=1e-4)


def test_test_amplitude_sets_the_scale():
    records = reading_records(GAIN_I, q_gain())
    doubled = reading_figures(records, READ_START, READ_STOP, OFFSET_HZ, 2 * TEST_V)
    assert doubled["gain_i"] == pytest.approx(0.4, rel=1e-4)
    assert doubled["gain_pct"] == pytest.approx(0.0, abs=1e-3)


def test_offset_and_ripple_cancel():
    clean = measure_reading(reading_records(GAIN_I, q_gain(0.15, -0.02), ripple=0.0, offset=0.0))
    dirty = measure_reading(reading_records(GAIN_I, q_gain(0.15, -0.02), ripple=0.05, offset=0.03))
    assert dirty["gain_i"] == pytest.approx(clean["gain_i"], rel=1e-4)
    assert dirty["gain_error_pct"] == pytest.approx(clean["gain_error_pct"], abs=1e-3)
    assert dirty["phase_error_deg"] == pytest.approx(clean["phase_error_deg"], abs=2e-4)


def test_swapped_i_and_q_fail():
    records = reading_records(GAIN_I, q_gain(0.1, 0.01))
    for record in records.values():
        for positive, negative in zip(front_end.COLUMNS["i"], front_end.COLUMNS["q"]):
            record[positive], record[negative] = record[negative], record[positive]
    with pytest.raises(MeasureError, match="swapped"):
        measure_reading(records)


def test_reversed_lo_order_fails():
    # Q leading I instead of lagging it, as a reversed LO order would give.
    with pytest.raises(MeasureError, match="swapped"):
        measure_reading(reading_records(GAIN_I, GAIN_I * 1j))


def test_reading_without_test_tone_fails():
    records = reading_records(GAIN_I, q_gain(), transfer_q=0.0)
    with pytest.raises(MeasureError, match="test reading holds no tone"):
        measure_reading(records)


# DAC RESTS

def test_coupling_is_read_per_path():
    figures = measure_rests(rests(coupling_i=1e-3, coupling_q=-1e-4))
    assert figures["coupling_i_db"] == pytest.approx(60.0, abs=1e-3)
    assert figures["coupling_q_db"] == pytest.approx(80.0, abs=1e-2)


def test_coupling_does_not_leak_into_isi():
    figures = measure_rests(rests(coupling_i=3e-3, coupling_q=3e-3))
    assert figures["dac_isi_pct"] < 1e-4


def test_rest_offset_reads_in_full_scale_units():
    figures = measure_rests(rests(offset_i=0.007, offset_q=-0.0035, isi_i=4e-4))
    assert figures["offset_i"] == pytest.approx(0.007 / SCALE, rel=1e-3)
    assert figures["offset_q"] == pytest.approx(-0.0035 / (SCALE * 1.01), rel=1e-3)
    assert figures["ramp_i_v"] == pytest.approx(abs(SCALE), rel=1e-5)


def test_worst_isi_in_both_orders():
    for isi_i, isi_q in ((5e-4, -2e-4), (2e-4, -5e-4)):
        figures = measure_rests(rests(isi_i=isi_i, isi_q=isi_q))
        assert figures["dac_isi_i_pct"] == pytest.approx(100 * abs(isi_i), abs=1e-5)
        assert figures["dac_isi_q_pct"] == pytest.approx(100 * abs(isi_q), abs=1e-5)
        assert figures["dac_isi_pct"] == pytest.approx(0.05, abs=1e-5)


# BROKEN INPUTS

def test_truncated_reading_fails():
    records = reading_records(GAIN_I, q_gain())
    record = records["read_test"]
    keep = record["time"] < READ_STOP - 10 * PERIOD
    records["read_test"] = {name: values[keep] for name, values in record.items()}
    with pytest.raises(MeasureError, match="record covers"):
        measure_reading(records)


def test_reading_moved_or_lengthened_reads_the_same():
    records = reading_records(GAIN_I, q_gain(0.15, -0.02), clocks=READ_SETTLE + 2 * READ_CLOCKS + 1)
    for start, clocks in ((READ_START + READ_CLOCKS * PERIOD, READ_CLOCKS), (READ_START, 2 * READ_CLOCKS)):
        figures = reading_figures(records, start, start + clocks * PERIOD, OFFSET_HZ, TEST_V)
        assert figures["gain_error_pct"] == pytest.approx(0.15, abs=1e-3)
        assert figures["phase_error_deg"] == pytest.approx(-0.02, abs=2e-4)


def test_reading_of_part_of_a_period_fails():
    # A period and a half leaves the LO ripple's products at odd multiples of the offset.
    with pytest.raises(MeasureError, match="not a whole number"):
        records = reading_records(GAIN_I, q_gain(), clocks=READ_SETTLE + 193)
        reading_figures(records, READ_START, READ_START + 192 * PERIOD, OFFSET_HZ, TEST_V)


def test_reading_shorter_than_a_period_fails():
    with pytest.raises(MeasureError, match="not a whole number"):
        reading_figures(reading_records(GAIN_I, q_gain()), READ_START, READ_START + 64 * PERIOD, OFFSET_HZ, TEST_V)


def test_missing_reading_fails():
    records = reading_records(GAIN_I, q_gain())
    del records["read_tone"]
    with pytest.raises(MeasureError, match="read_tone is missing"):
        measure_reading(records)


def test_truncated_rest_fails():
    records = rests()
    record = records["rest1010"]
    keep = record["time"] < STOP
    records["rest1010"] = {name: values[keep] for name, values in record.items()}
    with pytest.raises(MeasureError, match="record covers"):
        measure_rests(records)


def test_missing_rest_fails():
    records = rests()
    del records["rest0101"]
    with pytest.raises(MeasureError, match="rest0101 is missing"):
        measure_rests(records)


def test_zero_scale_fails():
    with pytest.raises(MeasureError, match="scale"):
        measure_rests(rest_records({name: 0.0 for name in front_end.RESTS}, window_ramps(SCALE, coupling=1e-4)))


# COMMAND

def command(capsys, folder, log, read_clocks=READ_CLOCKS):
    status = front_end.main(["--log", str(log), "--folder", str(folder), "--period", str(PERIOD),
                             "--first-edge", str(FIRST_EDGE), "--settle", str(SETTLE),
                             "--window", str(WINDOW), "--offset-division", str(DIVISION),
                             "--read-settle", str(READ_SETTLE), "--read-clocks", str(read_clocks),
                             "--test-v", str(TEST_V)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def test_command_reads_known_case(capsys):
    folder = CASES / "front_end_known"
    status, figures, _ = command(capsys, folder, folder / "front_end.log")
    assert status == 0
    assert figures["gain_pct"] == pytest.approx(0.15, abs=2e-4)
    assert figures["phase_deg"] == pytest.approx(0.02, abs=2e-4)
    assert figures["phase_error_deg"] == pytest.approx(-0.02, abs=2e-4)
    assert figures["static_pct"] == pytest.approx(0.0291752)
    assert figures["code"] == 13
    assert figures["coupling_i_db"] == pytest.approx(70.0, abs=1e-2)
    assert figures["coupling_q_db"] == pytest.approx(66.0, abs=1e-2)
    assert figures["dac_isi_pct"] == pytest.approx(0.03, abs=1e-4)


def test_command_fails_on_truncated_case(capsys, tmp_path):
    for path in (CASES / "front_end_known").iterdir():
        shutil.copy(path, tmp_path)
    shutil.copy(CASES / "front_end_truncated.wr", tmp_path / "read_tone.wr")
    status, figures, error = command(capsys, tmp_path, tmp_path / "front_end.log")
    assert status == 1 and not figures
    assert "record covers" in error


def test_command_fails_on_part_of_a_period(capsys):
    folder = CASES / "front_end_known"
    status, figures, error = command(capsys, folder, folder / "front_end.log", read_clocks=96)
    assert status == 1 and not figures
    assert "not a whole number" in error


@pytest.mark.parametrize("log, message", [
    ("front_end_no_search.log", "no chosen, static_pct"),
    ("front_end_unbiased.log", "not biased"),
    ("front_end_garbled.log", "unparsed value"),
])
def test_command_fails_on_bad_log(capsys, log, message):
    status, figures, error = command(capsys, CASES / "front_end_known", CASES / log)
    assert status == 1 and not figures
    assert message in error


def write_known_case(folder):
    """Writes the known case: Q 0.15% strong and 0.02 degree late, with offsets, coupling and ISI.

    Run as python3 -m tests.test_front_end FOLDER; tests/cases/front_end_known was written so.
    """
    folder.mkdir(parents=True, exist_ok=True)
    records = rest_records(
        window_ramps(SCALE, offset=0.01, coupling=10 ** (-70 / 20), isi=3e-4),
        window_ramps(SCALE * 1.01, offset=-0.004, coupling=-(10 ** (-66 / 20)), isi=-1e-4),
        points_per_clock=12)
    records.update(reading_records(GAIN_I, q_gain(0.15, -0.02), transfer_q=0.05j * 1.01, points_per_clock=4,
                                   ripple=0.0))
    columns = ["time"] + [column for path in front_end.PATHS for column in front_end.COLUMNS[path]]
    for name, record in records.items():
        rows = np.column_stack([record[column] for column in columns])
        np.savetxt(folder / f"{name}.wr", rows, fmt="%.12e", header=" ".join(columns), comments="")


if __name__ == "__main__":
    import sys
    write_known_case(__import__("pathlib").Path(sys.argv[1]))
