import numpy as np
import pytest

from measure import pair
from measure.loop import dac1_step, dac2_ratio, swing
from measure.waveform import MeasureError

CLOCK = 1 / 21.07e6
TONE = 165e3
SUBSTEPS = 40
STEP = 0.0889  # differential v1 step per clock
I2_OVER_GM = 0.1333
GAIN = 4.6e7  # Gm/C2 in 1/s
LEAK = 1.5e5  # gout/C2 in 1/s
DELAY = 0.12  # DAC delay after the edge, in clocks


def run_loop(clocks=320, level=0.5, step=STEP, ratio=I2_OVER_GM):
    """Second-order continuous-time loop stepped finely, as the transistors would draw it."""
    time = np.arange(clocks * SUBSTEPS + 1) * (CLOCK / SUBSTEPS)
    v1 = np.zeros_like(time)
    v2 = np.zeros_like(time)
    bits = np.zeros(clocks)
    dac2 = GAIN * ratio
    bit, last = 1.0, 1.0
    dt = CLOCK / SUBSTEPS
    for index in range(1, len(time)):
        clock, phase = divmod(index - 1, SUBSTEPS)
        if phase == 0:
            last = bit
            bit = 1.0 if v2[index - 1] >= 0 else -1.0
            bits[clock] = bit
        acting = last if phase < DELAY * SUBSTEPS else bit
        drive = level * step * np.cos(2 * np.pi * TONE * time[index]) * (1 + 0.3 * (-1) ** clock)
        v1[index] = v1[index - 1] + (drive - step * acting) * dt / CLOCK
        v2[index] = v2[index - 1] + (GAIN * v1[index - 1] - dac2 * acting - LEAK * v2[index - 1]) * dt
    edges = np.arange(clocks) * CLOCK
    return time, v1, v2, edges, bits


def loop_figures(time, v1, v2, edges, bits, settle=32):
    instants = edges[settle:] + 0.75 * CLOCK
    return (dac1_step(time, v1, instants[:-1], bits[settle:], TONE),
            dac2_ratio(time, v1, v2, instants[:-1], bits[settle:]))


# KNOWN LOOP

def test_loop_reads_known_step_and_ratio():
    time, v1, v2, edges, bits = run_loop()
    step, ratio = loop_figures(time, v1, v2, edges, bits)
    assert step == pytest.approx(STEP, rel=0.01)
    assert ratio == pytest.approx(I2_OVER_GM, rel=0.01)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_loop_follows_a_changed_step(scale):
    time, v1, v2, edges, bits = run_loop(step=STEP * scale)
    step, ratio = loop_figures(time, v1, v2, edges, bits)
    assert step == pytest.approx(STEP * scale, rel=0.01)
    assert ratio / step == pytest.approx(I2_OVER_GM / (STEP * scale), rel=0.02)


def test_positive_dac1_feedback_fails():
    time, v1, v2, edges, bits = run_loop()
    with pytest.raises(MeasureError, match="DAC1"):
        dac1_step(time, -v1, edges[32:-1] + 0.75 * CLOCK, bits[32:], TONE)


def test_reversed_gm_fails():
    time, v1, v2, edges, bits = run_loop()
    with pytest.raises(MeasureError, match="reversed"):
        dac2_ratio(time, -v1, v2, edges[32:-1] + 0.75 * CLOCK, bits[32:])


def test_positive_dac2_feedback_fails():
    time, v1, v2, edges, bits = run_loop()
    with pytest.raises(MeasureError, match="DAC2"):
        dac2_ratio(time, v1, v2, edges[32:-1] + 0.75 * CLOCK, -bits[32:])


def test_too_few_clocks_fail():
    time, v1, v2, edges, bits = run_loop(clocks=40)
    with pytest.raises(MeasureError):
        loop_figures(time, v1, v2, edges, bits, settle=30)


def test_instants_outside_waveform_fail():
    time, v1, v2, edges, bits = run_loop()
    with pytest.raises(MeasureError):
        dac1_step(time[: len(time) // 2], v1[: len(time) // 2], edges[32:-1] + 0.75 * CLOCK, bits[32:], TONE)


# SWING

def test_swing_reads_known_peak_inside_window():
    time = np.linspace(0, 10e-6, 2001)
    wave = 0.25 * np.sin(2 * np.pi * 1e6 * time)
    positive, negative = 0.9 + wave, 0.9 - wave
    positive[-3] = 1.7  # outside the window
    peak, high, low = swing(time, positive, negative, 1e-6, 9e-6)
    assert peak == pytest.approx(0.5, rel=1e-3)
    assert high == pytest.approx(1.15, abs=1e-3)
    assert low == pytest.approx(0.65, abs=1e-3)


def test_swing_window_outside_waveform_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        swing(time, time, time, 0.5e-6, 2e-6)


# WHOLE BENCH FILES

def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" " + " ".join(names) + "\n" + "".join(
        " " + " ".join(f"{value:.15e}" for value in row) + "\n" for row in rows))


def pair_files(tmp_path, swing_i=1.0, swing_q=1.0, drop=None):
    time, v1, v2, edges, bits = run_loop(clocks=449, level=0.5)
    rotated = run_loop(clocks=449, level=0.5)
    first_edge = 1e-6
    time = time + first_edge
    supply = np.full(len(time), 1.8)
    bit_wave = np.repeat(np.concatenate(([bits[0]], bits)), [1] + [SUBSTEPS] * len(bits))
    level = np.where(bit_wave > 0, 1.8, 0.0)
    write_wrdata(tmp_path / "pair.wr", {"time": time, "v(outi)": level, "v(outq)": level,
                                        "v(vdd)": supply, "i(vvdd)": np.full(len(time), -1e-3)})
    columns = {"time": time}
    for name, scale, (_, w1, w2, _, _) in (("i", swing_i, (time, v1, v2, edges, bits)), ("q", swing_q, rotated)):
        columns[f"v(xdut.xpath{name}.v1p)"] = 1.05 + w1 / 2
        columns[f"v(xdut.xpath{name}.v1n)"] = 1.05 - w1 / 2
        columns[f"v(xdut.xpath{name}.v2p)"] = 0.9 + scale * w2 / 2
        columns[f"v(xdut.xpath{name}.v2n)"] = 0.9 - scale * w2 / 2
    if drop:
        del columns[drop]
    write_wrdata(tmp_path / "internal.wr", columns)
    return first_edge, v2


def run_pair(tmp_path, capsys, **options):
    first_edge, v2 = pair_files(tmp_path, **options)
    code = pair.main([str(tmp_path / "pair.wr"), "--clock-period", str(CLOCK), "--first-edge", str(first_edge),
                      "--tone", str(TONE), "--expected", "0.5", "--internal", str(tmp_path / "internal.wr")])
    captured = capsys.readouterr()
    if code != 0:
        return code, captured.err, v2
    return code, {name: float(value) for name, value in
                  (line.split(" = ") for line in captured.out.splitlines())}, v2


@pytest.mark.parametrize("swings", [(1.0, 0.6), (0.6, 1.0)])
def test_pair_command_takes_worst_swing_in_both_orders(tmp_path, capsys, swings):
    code, figures, v2 = run_pair(tmp_path, capsys, swing_i=swings[0], swing_q=swings[1])
    assert code == 0
    window = slice(64 * SUBSTEPS, 448 * SUBSTEPS + 1)
    peak = np.max(np.abs(v2[window]))
    assert figures["v2_peak_diff_mv"] == pytest.approx(1e3 * peak, rel=0.01)
    assert figures["v2_max_v"] == pytest.approx(0.9 + peak / 2, abs=2e-3)
    assert figures["v2_min_v"] == pytest.approx(0.9 - peak / 2, abs=2e-3)
    assert figures["v1_step_mv"] == pytest.approx(1e3 * STEP, rel=0.01)
    assert figures["loop_ratio"] == pytest.approx(I2_OVER_GM / STEP, rel=0.02)


def test_pair_command_fails_on_missing_internal_column(tmp_path, capsys):
    code, message, _ = run_pair(tmp_path, capsys, drop="v(xdut.xpathq.v2n)")
    assert code == 1
    assert "v(xdut.xpathq.v2n)" in message
