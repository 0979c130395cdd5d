import importlib.util
import random
import re
import shutil
from pathlib import Path

import pytest

from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

specification = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def line_with_falls(falls):
    """Levels -20 to 0 on the slope-1 line through 50 dB at -20 dBFS, less the given falls."""
    levels = list(range(-20, 1))
    return levels, [70.0 + level - falls.get(level, 0.0) for level in levels]


# MAXIMUM STABLE AMPLITUDE

def test_msa_is_last_level_before_a_fall_of_more_than_6_db():
    levels, sndrs = line_with_falls({-4: 4.0, -3: 5.5, -2: 8.0, -1: 0.0})
    assert plots.maximum_stable_level(levels, sndrs) == (-3, True)


def test_msa_ignores_the_order_of_the_rows():
    levels, sndrs = line_with_falls({-3: 5.5, -2: 8.0})
    pairs = list(zip(levels, sndrs))
    random.Random(3).shuffle(pairs)
    assert plots.maximum_stable_level(*zip(*pairs)) == (-3, True)
    assert plots.maximum_stable_level(levels[::-1], sndrs[::-1]) == (-3, True)


def test_msa_threshold_is_6_db():
    levels, sndrs = line_with_falls({-5: 3.5})
    assert plots.maximum_stable_level(levels, sndrs) == (0, False)
    levels, sndrs = line_with_falls({-5: 12.5})
    assert plots.maximum_stable_level(levels, sndrs) == (-6, True)


def test_msa_counts_only_falls_not_rises():
    levels, sndrs = line_with_falls({-8: -8.0, -2: -20.0})
    assert plots.maximum_stable_level(levels, sndrs) == (0, False)


def test_msa_line_has_slope_one_through_minus_20_dbfs():
    # 0.5 dB a dB of slope would leave -4 dBFS 8 dB short of a slope-1 line
    levels = [-20, -12, -4]
    assert plots.maximum_stable_level(levels, [50.0, 54.0, 58.0]) == (-12, True)
    assert plots.maximum_stable_level(levels, [50.0, 58.0, 66.0]) == (-4, False)


def test_msa_none_when_the_lowest_level_falls():
    assert plots.maximum_stable_level([-30, -20, -10], [30.0, 50.0, 60.0]) == (None, True)


def test_msa_needs_the_reference_level():
    with pytest.raises(MeasureError, match="reference"):
        plots.maximum_stable_level([-21, -12, -6], [50.0, 58.0, 64.0])


def test_msa_refuses_a_level_listed_twice():
    with pytest.raises(MeasureError, match="twice"):
        plots.maximum_stable_level([-20, -6, -6], [50.0, 64.0, 63.0])


def test_level_summary_of_the_case_table():
    summary = plots.level_summary(plots.read_table(CASES / "sweep_level.csv", plots.LEVEL_COLUMNS))
    by_corner = {entry["corner"]: entry for entry in summary}
    assert by_corner["slow"]["msa"] == -6 and by_corner["slow"]["limited"]
    assert by_corner["slow"]["sndr_at_msa"] == 63.0 and by_corner["slow"]["v2_at_msa"] == 0.40
    assert by_corner["fast"]["msa"] == -3 and by_corner["fast"]["v2_at_msa"] == 0.41
    assert by_corner["fast"]["peak_sndr"] == 63.0 and by_corner["fast"]["peak_level"] == -3


def test_lowest_msa_in_both_orders():
    first = {"corner": "slow", "msa": -6.0}
    second = {"corner": "fast", "msa": -3.0}
    assert plots.lowest_msa([first, second])["corner"] == "slow"
    assert plots.lowest_msa([second, first])["corner"] == "slow"
    broken = {"corner": "slow_cold", "msa": None}
    assert plots.lowest_msa([second, broken])["corner"] == "slow_cold"
    assert plots.lowest_msa([broken, second])["corner"] == "slow_cold"


def test_level_summary_command_prints_lowest_corner(capsys):
    assert plots.main(["level-summary", str(CASES / "sweep_level.csv")]) == 0
    assert "msa_dbfs = -6 (slow)" in capsys.readouterr().out


@pytest.mark.parametrize("name, message", [
    ("sweep_level_garbled.csv", "not finite"),
    ("sweep_level_short_row.csv", "fields"),
    ("sweep_level_no_comment.csv", "comment"),
    ("sweep_level_absent.csv", "no such"),
])
def test_bad_level_tables_fail(name, message, capsys):
    with pytest.raises(MeasureError, match=message):
        plots.read_table(CASES / name, plots.LEVEL_COLUMNS)
    assert plots.main(["level-summary", str(CASES / name)]) == 1


def test_level_table_with_other_columns_fails():
    with pytest.raises(MeasureError, match="header"):
        plots.read_table(CASES / "sweep_level.csv", plots.K2_COLUMNS)


# LOOP DELAY AND RATIO

def test_slowest_in_both_orders():
    typical, slow = CASES / "sweep_typical.params", CASES / "sweep_slow.params"
    assert plots.slowest([typical, slow]) == (str(slow), pytest.approx(4.8e-9))
    assert plots.slowest([slow, typical]) == (str(slow), pytest.approx(4.8e-9))


def test_slowest_takes_the_slower_path():
    # fast has the fastest I path and the slowest Q path, 0.4 + 4.5 ns
    files = [CASES / "sweep_slow.params", CASES / "sweep_fast.params", CASES / "sweep_typical.params"]
    assert plots.slowest(files)[0] == str(CASES / "sweep_fast.params")
    assert plots.slowest(files[::-1])[0] == str(CASES / "sweep_fast.params")


@pytest.mark.parametrize("name, message", [
    ("sweep_no_delay.params", "dac1_delay_s_i"),
    ("sweep_garbled.params", "unparsed"),
    ("sweep_absent.params", "no such"),
])
def test_slowest_fails_on_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        plots.slowest([CASES / "sweep_typical.params", CASES / name])


def test_loop_ratio_and_rc_factor():
    typical = plots.read_params(CASES / "sweep_typical.params")
    slow = plots.read_params(CASES / "sweep_slow.params")
    assert plots.loop_ratio(typical, "typical") == pytest.approx(1.5)
    assert plots.loop_ratio(slow, "slow") == pytest.approx(2.0)
    assert plots.rc_factor(typical, slow, "slow") == pytest.approx(4 / 3)
    assert plots.rc_factor(typical, typical, "typical") == pytest.approx(1.0)


def test_loop_ratio_command_writes_table(tmp_path):
    output = tmp_path / "ratio.csv"
    assert plots.main(["loop-ratio", "--typical", str(CASES / "sweep_typical.params"), "--output", str(output),
                       "--run", "test", f"typical={CASES / 'sweep_typical.params'}",
                       f"slow={CASES / 'sweep_slow.params'}"]) == 0
    rows = plots.read_table(output, plots.RATIO_COLUMNS)
    assert [(row["corner"], row["rc_factor"], row["k2"]) for row in rows] == [
        ("typical", 1.0, 1.5), ("slow", 1.3333, 2.0)]
    assert plots.present_design(rows) == 1.5


# K2 SWEEP

def k2_rows(table):
    return [{"rc_factor": factor, "k2_typical": ratio, "k2": factor * ratio, "sndr_db": sndr, "v2_peak_v": v2}
            for (factor, ratio), (sndr, v2) in table.items()]


GRID = {
    (0.73, 1.0): (61.0, 0.5), (1.0, 1.0): (62.0, 0.4), (1.32, 1.0): (58.9, 0.3),
    (0.73, 1.5): (59.1, 0.7), (1.0, 1.5): (61.0, 0.5), (1.32, 1.5): (60.0, 0.4),
    (0.73, 2.0): (57.0, 0.9), (1.0, 2.0): (60.5, 0.6), (1.32, 2.0): (62.0, 0.5),
    (0.73, 2.5): (59.5, 0.9), (1.0, 2.5): (60.0, 0.6), (1.32, 2.5): (59.2, 0.5),
}


def test_k2_worst_over_rc_in_both_orders():
    rows = k2_rows(GRID)
    for ordered in (rows, rows[::-1]):
        summary = plots.k2_summary(ordered)
        assert [entry["k2_typical"] for entry in summary] == [1.0, 1.5, 2.0, 2.5]
        assert [entry["worst_sndr"] for entry in summary] == [58.9, 59.1, 57.0, 59.2]
        assert [entry["worst_factor"] for entry in summary] == [1.32, 0.73, 0.73, 1.32]
        assert [entry["v2_peak"] for entry in summary] == [0.5, 0.7, 0.9, 0.9]
        assert [entry["passes"] for entry in summary] == [False, True, False, True]


def test_k2_limit_is_56_plus_3_db():
    summary = plots.k2_summary(k2_rows(GRID))
    assert plots.SNDR_LIMIT_DB + plots.MARGIN_DB == 59.0
    assert plots.passing_spans(summary) == [(1.5, 1.5), (2.5, 2.5)]
    assert plots.passing_spans(plots.k2_summary(k2_rows(GRID), limit=56.0)) == [(1.0, 2.5)]


def test_k2_summary_refuses_an_incomplete_grid():
    rows = k2_rows({key: value for key, value in GRID.items() if key != (1.0, 2.0)})
    with pytest.raises(MeasureError, match="RC factors"):
        plots.k2_summary(rows)


def test_k2_summary_prints_present_design(capsys):
    ratios = [{"corner": "slow", "rc_factor": 1.32, "k2": 2.05}, {"corner": "typical", "rc_factor": 1.0, "k2": 1.55}]
    plots.print_k2_summary(plots.k2_summary(k2_rows(GRID)), ratios)
    out = capsys.readouterr().out
    assert "present_k2_typical = 1.550" in out
    assert "between swept k2 1.50 and 2.00, worst SNDR 59.10 and 57.00 dB" in out
    assert "best_k2_typical = 2.50" in out


# RECORDED TABLES

def test_trim_table_known_answer():
    rows = plots.trim_table(CASES / "sweep_front_end.log")
    assert len(rows) == 32
    assert rows[0]["mismatch_pct"] == pytest.approx(3.2)
    assert rows[16]["mismatch_pct"] == pytest.approx(0.0, abs=1e-9)
    assert rows[31]["mismatch_pct"] == pytest.approx(-3.0)
    assert rows[31]["static_i"] == pytest.approx(-4.445)


@pytest.mark.parametrize("name, message", [
    ("sweep_front_end_truncated.log", "static_q_31"),
    ("sweep_front_end_garbled.log", "unparsed value"),
    ("sweep_front_end_absent.log", "no such"),
])
def test_bad_trim_logs_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        plots.trim_table(CASES / name)


def test_trim_log_with_a_name_printed_twice_fails(tmp_path):
    log = tmp_path / "front_end.log"
    text = (CASES / "sweep_front_end.log").read_text()
    log.write_text(text + "static_i_3 = -4.4e+00\n")
    with pytest.raises(MeasureError, match="twice"):
        plots.trim_table(log)


def test_comparator_table_known_answer():
    rows = plots.comparator_table(CASES / "sweep_comparator", ["typical", "slow"])
    table = {(row["corner"], row["overdrive_mv"]): row["delay_ns"] for row in rows}
    assert table == {("typical", 0.1): 0.6039, ("typical", 1.0): 0.5419, ("typical", 10.0): 0.4823,
                     ("typical", 100.0): 0.4255, ("slow", 0.1): 0.93, ("slow", 1.0): 0.82,
                     ("slow", 10.0): 0.71, ("slow", 100.0): 0.6}


@pytest.mark.parametrize("folder, corners, message", [
    ("sweep_comparator_missing", ["typical"], "delay_1mv_ns"),
    ("sweep_comparator_garbled", ["typical"], "unparsed value"),
    ("sweep_comparator", ["typical", "fast"], "no such"),
])
def test_bad_comparator_logs_fail(folder, corners, message):
    with pytest.raises(MeasureError, match=message):
        plots.comparator_table(CASES / folder, corners)


def test_phase_table_known_answer():
    rows = plots.phase_table(CASES / "phase_network")
    assert [row["code"] for row in rows] == list(range(32))
    columns = plots.PHASE_COLUMNS[1:]
    assert [rows[0][name] for name in columns] == [0.73842, 0.90887, 0.60675, 0.57774]
    assert [rows[12][name] for name in columns] == [0.3343, 0.4126, 0.27638, 0.26076]
    assert [rows[16][name] for name in columns] == [0.0, 0.0, 0.0, 0.0]
    assert [rows[17][name] for name in columns] == [-0.0097553, -0.012034, -0.0077813, -0.0076309]
    assert [rows[31][name] for name in columns] == [-0.43735, -0.53698, -0.35735, -0.34313]


def test_phase_table_follows_the_corner_folders(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "phase_network", runs)
    typical = runs / "typical" / "spec" / "network_phase" / "typical" / "run.log"
    fast = runs / "fast" / "spec" / "network_phase" / "fast" / "run.log"
    typical_text, fast_text = typical.read_text(), fast.read_text()
    typical.write_text(fast_text)
    fast.write_text(typical_text)
    for folder, first in ((CASES / "phase_network", (0.73842, 0.57774)), (runs, (0.57774, 0.73842))):
        rows = plots.phase_table(folder)
        assert (rows[0]["typical_deg"], rows[0]["fast_deg"]) == first
        assert rows[0]["slow_deg"] == 0.90887


def test_record_phase_writes_the_table(tmp_path):
    output = tmp_path / "network_phase.csv"
    assert plots.main(["record-phase", str(CASES / "phase_network"), "--output", str(output), "--run", "test"]) == 0
    assert output.read_text().splitlines()[0] == (
        "# doc/plots.py record-phase, signoff sim network_phase at typical, slow, slow_cold, fast "
        "on the extracted network, test")
    rows = plots.read_table(output, plots.PHASE_COLUMNS)
    assert rows == plots.phase_table(CASES / "phase_network")
    assert rows[31] == {"code": 31, "typical_deg": -0.43735, "slow_deg": -0.53698, "slow_cold_deg": -0.35735,
                        "fast_deg": -0.34313}


@pytest.mark.parametrize("corner, log, message", [
    ("slow_cold", "phase_run_open.log", "no phase_at_00, phase_at_01"),
    ("typical", "phase_run_garbled.log", "unparsed value in 'phase_at_07"),
    ("fast", "phase_run_nan.log", "phase_at_07 is nan"),
    ("slow", "phase_run_shifted.log", "phase_at_16 is 0.3343"),
    ("fast", None, "no such log"),
])
def test_bad_phase_runs_fail(tmp_path, corner, log, message):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "phase_network", runs)
    target = runs / corner / "spec" / "network_phase" / corner / "run.log"
    if log is None:
        target.unlink()
    else:
        shutil.copy(CASES / log, target)
    with pytest.raises(MeasureError, match=re.escape(message)):
        plots.phase_table(runs)
    assert plots.main(["record-phase", str(runs), "--output", str(tmp_path / "out.csv"), "--run", "test"]) == 1
    assert not (tmp_path / "out.csv").exists()


def test_phase_table_needs_every_corner(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "phase_network", runs)
    shutil.rmtree(runs / "slow")
    with pytest.raises(MeasureError, match="no network_phase run at slow"):
        plots.phase_table(runs)


# PLOTS

def test_level_and_comparator_plots_are_small(tmp_path):
    plots.draw_sndr_level(CASES / "sweep_level.csv", tmp_path / "level.png")
    output = tmp_path / "comparator.csv"
    assert plots.main(["record-comparator", str(CASES / "sweep_comparator"), "--corners", "typical", "slow",
                       "--output", str(output)]) == 0
    plots.draw_comparator_delay(output, tmp_path / "comparator.png")
    for name in ("level.png", "comparator.png"):
        assert 5e3 < (tmp_path / name).stat().st_size < 60e3


def test_phase_plot_is_small(tmp_path):
    output = tmp_path / "network_phase.csv"
    assert plots.main(["record-phase", str(CASES / "phase_network"), "--output", str(output), "--run", "test"]) == 0
    plots.draw_network_phase(output, tmp_path / "network_phase.png")
    from PIL import Image

    with Image.open(tmp_path / "network_phase.png") as image:
        assert image.size == (640, 400)
    assert 5e3 < (tmp_path / "network_phase.png").stat().st_size < 60e3
