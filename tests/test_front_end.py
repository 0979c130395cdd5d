import cmath
import math
import shutil

import numpy as np
import pytest

from measure import front_end
from measure.front_end import HOLD_STEP, MeasureError, figures_from_ramps, run_ramps

CASES = __import__("pathlib").Path(__file__).parent / "cases"
PERIOD = 1 / 21.07e6
FIRST_EDGE = 2e-9
SETTLE = 4
WINDOW = 8
START = FIRST_EDGE + SETTLE * PERIOD
STOP = START + WINDOW * PERIOD
LO_PERIOD = 2 * PERIOD

GAIN_I = 0.4 * cmath.exp(-1j * math.radians(132.0))
SCALE = -0.7


def polar(magnitude, degrees):
    return magnitude * cmath.exp(1j * math.radians(degrees))


def window_ramps(gain, scale, offset=0.0, coupling=0.0, isi=0.0):
    """Ramps over the window of one path, from its complex gain and its DAC scale ramp.

    The phases and the rests 1100 and 0011 carry the pattern 1100, whose transitions hold
    isi times the scale; 1010 and 0101 have twice as many transitions and couple with
    opposite signs.
    """
    ramps = {f"phase{phase}": (gain * scale * cmath.exp(1j * math.radians(phase))).real + offset + isi * scale
             for phase in (0, 90, 180, 270)}
    ramps["rest1100"] = offset + isi * scale - HOLD_STEP * scale
    ramps["rest0011"] = offset + isi * scale + HOLD_STEP * scale
    ramps["rest1010"] = offset + 2 * isi * scale + coupling * scale
    ramps["rest0101"] = offset + 2 * isi * scale - coupling * scale
    return ramps


def waveforms(ramps_i, ramps_q, points_per_clock=24, clocks=SETTLE + WINDOW + 1.25, ripple=0.02, seed=3):
    """Records of v1 whose differential ramps are the given ones, with ripple at the LO period."""
    generator = np.random.default_rng(seed)
    count = int(clocks * points_per_clock)
    time = np.linspace(0, FIRST_EDGE + clocks * PERIOD, count)
    time[1:-1] += generator.uniform(-0.2, 0.2, count - 2) * PERIOD / points_per_clock
    phase = 2 * np.pi * time / LO_PERIOD
    records = {}
    for name in front_end.RUNS:
        record = {"time": time}
        for path, ramps in (("i", ramps_i), ("q", ramps_q)):
            rate = ramps[name] / (WINDOW * PERIOD)
            difference = rate * (time - START) + ripple * np.sin(phase + 0.3) + ripple / 3 * np.cos(2 * phase)
            positive, negative = front_end.COLUMNS[path]
            record[positive] = 1.05 + difference / 2
            record[negative] = 1.05 - difference / 2
        records[name] = record
    return records


def measure(records):
    return figures_from_ramps(run_ramps(records, START, STOP, LO_PERIOD))


def pair(gain_q, scale_q=SCALE * 1.01, **extra):
    extra = {"coupling_i": 1e-4, "coupling_q": 2e-4, **extra}
    extra_i = {key[:-2]: value for key, value in extra.items() if key.endswith("_i")}
    extra_q = {key[:-2]: value for key, value in extra.items() if key.endswith("_q")}
    return waveforms(window_ramps(GAIN_I, SCALE, **extra_i), window_ramps(gain_q, scale_q, **extra_q))


# COMPLEX GAIN

def test_known_gain_and_phase_read_back():
    figures = measure(pair(polar(0.4 * 1.0015, -132.0 - 90.0 - 0.02)))
    assert figures["gain_i"] == pytest.approx(0.4, rel=1e-5)
    assert figures["gain_q"] == pytest.approx(0.4 * 1.0015, rel=1e-5)
    assert figures["phase_i_deg"] == pytest.approx(-132.0, abs=1e-4)
    assert figures["phase_q_deg"] == pytest.approx(137.98, abs=1e-4)
    assert figures["gain_pct"] == pytest.approx(0.15, abs=1e-4)
    assert figures["phase_deg"] == pytest.approx(0.02, abs=1e-4)


def test_gain_is_taken_over_each_paths_own_dac():
    # Q's DAC is 3% stronger and its input current 3% larger, so its gain matches I's.
    figures = measure(pair(polar(0.4, -222.0), scale_q=SCALE * 1.03))
    assert figures["gain_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["gain_q"] == pytest.approx(0.4, rel=1e-5)


def test_mismatch_reads_the_same_in_both_orders():
    for magnitude, lag in ((1.002, 90.01), (1 / 1.002, 89.99)):
        figures = measure(pair(polar(0.4 * magnitude, -132.0 - lag)))
        assert figures["gain_pct"] == pytest.approx(100 * abs(magnitude - 1), abs=1e-4)
        assert figures["phase_deg"] == pytest.approx(0.01, abs=1e-4)


def test_swapped_i_and_q_read_180():
    records = pair(polar(0.4, -222.0))
    for record in records.values():
        for positive, negative in zip(front_end.COLUMNS["i"], front_end.COLUMNS["q"]):
            record[positive], record[negative] = record[negative], record[positive]
    figures = measure(records)
    assert figures["phase_deg"] == pytest.approx(180.0, abs=1e-3)


def test_one_dac_wired_backwards_reads_180():
    # The input ramps stay as they were and only Q's DAC ramp turns over.
    figures = measure(pair(-polar(0.4, -222.0), scale_q=-SCALE * 1.01))
    assert figures["phase_deg"] == pytest.approx(180.0, abs=1e-3)


# RAMPS THAT DO NOT DEPEND ON THE INPUT

def test_offset_ramp_cancels():
    # 2 mV of OTA offset drives about 2.5% of the tone's current; inject ten times that.
    clean = measure(pair(polar(0.4 * 1.0015, -222.02)))
    tone = abs(GAIN_I * SCALE)
    dirty = measure(pair(polar(0.4 * 1.0015, -222.02), offset_i=0.25 * tone, offset_q=-0.3 * tone,
                         coupling_i=2e-3, coupling_q=-1e-3, isi_i=4e-4, isi_q=1e-3))
    for name in ("gain_i", "gain_q", "phase_i_deg", "phase_q_deg", "gain_pct", "phase_deg"):
        assert dirty[name] == pytest.approx(clean[name], abs=1e-5)
    assert dirty["offset_i_pct"] == pytest.approx(100 * (0.25 * tone / SCALE + 4e-4), rel=1e-4)


def test_even_order_bend_cancels():
    # An integrator whose ramp bends as r + 2 r^2 (in units of the full-scale ramp) must read
    # the same gain, because each figure is a half-difference of opposite excursions.
    tone_i, tone_q = GAIN_I, polar(0.4 * 1.0015, -222.02)
    straight_i = window_ramps(tone_i, SCALE, coupling=1e-4)
    straight_q = window_ramps(tone_q, SCALE * 1.01, coupling=2e-4)
    bent_i = {name: value + 2 * value**2 / abs(SCALE) for name, value in straight_i.items()}
    bent_q = {name: value + 2 * value**2 / abs(SCALE * 1.01) for name, value in straight_q.items()}
    clean = measure(waveforms(straight_i, straight_q))
    bent = measure(waveforms(bent_i, bent_q))
    for name in ("gain_pct", "phase_deg"):
        assert bent[name] == pytest.approx(clean[name], abs=1e-4)


def test_coupling_is_read_per_path():
    figures = measure(pair(polar(0.4, -222.0), coupling_i=1e-3, coupling_q=-1e-4))
    assert figures["coupling_i_db"] == pytest.approx(60.0, abs=1e-3)
    assert figures["coupling_q_db"] == pytest.approx(80.0, abs=1e-2)


def test_coupling_does_not_leak_into_isi():
    figures = measure(pair(polar(0.4, -222.0), coupling_i=3e-3, coupling_q=3e-3))
    assert figures["dac_isi_pct"] < 1e-4


def test_worst_isi_in_both_orders():
    for isi_i, isi_q in ((5e-4, -2e-4), (2e-4, -5e-4)):
        figures = measure(pair(polar(0.4, -222.0), isi_i=isi_i, isi_q=isi_q))
        assert figures["dac_isi_i_pct"] == pytest.approx(100 * abs(isi_i), abs=1e-5)
        assert figures["dac_isi_q_pct"] == pytest.approx(100 * abs(isi_q), abs=1e-5)
        assert figures["dac_isi_pct"] == pytest.approx(0.05, abs=1e-5)


# BROKEN INPUTS

def test_truncated_record_fails():
    records = pair(polar(0.4, -222.0))
    record = records["phase90"]
    keep = record["time"] < STOP
    records["phase90"] = {name: values[keep] for name, values in record.items()}
    with pytest.raises(MeasureError, match="record covers"):
        measure(records)


def test_missing_run_fails():
    records = pair(polar(0.4, -222.0))
    del records["rest0101"]
    with pytest.raises(MeasureError, match="rest0101 is missing"):
        measure(records)


def test_zero_scale_fails():
    with pytest.raises(MeasureError, match="scale"):
        measure(waveforms({name: 0.0 for name in front_end.RUNS}, window_ramps(GAIN_I, SCALE, coupling=1e-4)))


# COMMAND

def command(capsys, folder, log):
    status = front_end.main(["--log", str(log), "--folder", str(folder), "--period", str(PERIOD),
                             "--first-edge", str(FIRST_EDGE), "--settle", str(SETTLE),
                             "--window", str(WINDOW)])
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
    assert figures["static_pct"] == pytest.approx(0.0291752)
    assert figures["code"] == 13
    assert figures["coupling_i_db"] == pytest.approx(70.0, abs=1e-2)
    assert figures["coupling_q_db"] == pytest.approx(66.0, abs=1e-2)
    assert figures["dac_isi_pct"] == pytest.approx(0.03, abs=1e-4)


def test_command_fails_on_truncated_case(capsys, tmp_path):
    for path in (CASES / "front_end_known").iterdir():
        shutil.copy(path, tmp_path)
    shutil.copy(CASES / "front_end_truncated.wr", tmp_path / "phase180.wr")
    status, figures, error = command(capsys, tmp_path, tmp_path / "front_end.log")
    assert status == 1 and not figures
    assert "record covers" in error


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
    """Writes the known case: Q 0.15% strong and 0.02 degree late, with offsets, coupling and ISI."""
    folder.mkdir(parents=True, exist_ok=True)
    tone = abs(GAIN_I * SCALE)
    records = waveforms(
        window_ramps(GAIN_I, SCALE, offset=0.05 * tone, coupling=10 ** (-70 / 20), isi=3e-4),
        window_ramps(polar(0.4 * 1.0015, -222.02), SCALE * 1.01, offset=-0.02 * tone,
                     coupling=-(10 ** (-66 / 20)), isi=-1e-4),
        points_per_clock=12)
    columns = ["time"] + [column for path in front_end.PATHS for column in front_end.COLUMNS[path]]
    for name, record in records.items():
        rows = np.column_stack([record[column] for column in columns])
        np.savetxt(folder / f"{name}.wr", rows, fmt="%.12e", header=" ".join(columns), comments="")
