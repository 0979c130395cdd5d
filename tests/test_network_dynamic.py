import math
import os
import stat
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import network_dynamic as nd
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PERIOD = round(1 / 21.07e6 / 2**-44) * 2**-44
TONE = 1 / (64 * PERIOD)
START = 8 * PERIOD
POINTS = 32


def write_record(path, gain=1.0, phase_deg=-90.0, amplitude=3e-5, points=POINTS, clocks=72, swap=False):
    """I and Q currents with Q/I = gain e^(j phase) at the near-zero IF, beside the mixer's other products."""
    time = np.arange(clocks * points + 1) * PERIOD / points
    omega = 2 * np.pi * TONE
    others = 4e-6 + 2e-5 * np.cos(33 * omega * time + 0.3) + 1e-5 * np.cos(95 * omega * time - 1.1)
    current_i = amplitude * np.cos(omega * time + 0.7) + others
    current_q = gain * amplitude * np.cos(omega * time + 0.7 + math.radians(phase_deg)) - others
    if swap:
        current_i, current_q = current_q, current_i
    rows = ["time i_path q_path"] + [f"{t:.10e} {i:.10e} {q:.10e}" for t, i, q in zip(time, current_i, current_q)]
    path.write_text("\n".join(rows) + "\n")
    return path


def records(tmp_path, changes):
    """A record at each code from 12 to 20, each given as (gain, phase) against code 16 or left at it."""
    base_gain, base_phase = 1.003, -90.04
    entries = []
    for code in range(12, 21):
        gain, phase = changes.get(code, (1.0, 0.0))
        path = write_record(tmp_path / f"code_{code}.wr", base_gain * gain, base_phase + phase)
        entries.append(f"{code}={path}")
    return entries


def run(entries, capsys):
    status = nd.main(["--clock-period", repr(PERIOD), "--start", repr(START), *entries])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


# TONE

def test_phasor_reads_amplitude_and_phase(tmp_path):
    time, current_i, current_q = nd.record(write_record(tmp_path / "run.wr", 0.5, 30.0), START, PERIOD, 64)
    assert len(time) == 64 * POINTS
    assert time[0] == pytest.approx(START)
    assert nd.phasor(current_i, time, TONE) == pytest.approx(3e-5 * np.exp(0.7j), rel=1e-9)
    assert nd.phasor(current_q, time, TONE) == pytest.approx(1.5e-5 * np.exp(1j * (0.7 + math.radians(30))), rel=1e-9)


def test_phasor_refuses_a_part_period():
    time = START + np.arange(100) * PERIOD / POINTS
    with pytest.raises(MeasureError, match="whole number"):
        nd.phasor(np.ones(100), time, TONE)


def test_ratio_known_answer(tmp_path):
    ratio = nd.ratio(write_record(tmp_path / "run.wr", 1.002, -90.03), START, PERIOD, 64)
    assert abs(ratio) == pytest.approx(1.002, rel=1e-9)
    assert math.degrees(np.angle(ratio)) == pytest.approx(-90.03, abs=1e-7)


def test_swapped_paths_read_the_inverse(tmp_path):
    ratio = nd.ratio(write_record(tmp_path / "run.wr", 1.002, -90.03, swap=True), START, PERIOD, 64)
    assert abs(ratio) == pytest.approx(1 / 1.002, rel=1e-9)
    assert math.degrees(np.angle(ratio)) == pytest.approx(90.03, abs=1e-7)


def test_open_path_fails(tmp_path):
    with pytest.raises(MeasureError, match="open"):
        nd.ratio(write_record(tmp_path / "run.wr", 0.0), START, PERIOD, 64)


# FIGURES

def test_known_figures(tmp_path, capsys):
    changes = {12: (0.996, 0.012), 17: (1.001, -0.005), 20: (1.004, -0.02)}
    status, figures, error = run(records(tmp_path, changes), capsys)
    assert status == 0, error
    assert figures["dynamic_phase_deg"] == pytest.approx(-90.04, abs=1e-5)
    assert figures["dynamic_gain_db"] == pytest.approx(20 * math.log10(1.003), abs=1e-5)
    assert figures["dynamic_phase_at_16"] == 0.0
    assert figures["dynamic_gain_pct_at_16"] == 0.0
    assert figures["dynamic_phase_at_12"] == pytest.approx(0.012, abs=1e-5)
    assert figures["dynamic_gain_pct_at_12"] == pytest.approx(-0.4, abs=1e-5)
    assert figures["dynamic_phase_at_17"] == pytest.approx(-0.005, abs=1e-5)
    assert figures["dynamic_gain_pct_at_17"] == pytest.approx(0.1, abs=1e-5)
    assert figures["dynamic_gain_pct_at_20"] == pytest.approx(0.4, abs=1e-5)
    assert figures["dynamic_phase_code_deg"] == pytest.approx(0.02, abs=1e-5)


@pytest.mark.parametrize("low, high, worst", [
    (-0.03, 0.02, 0.03), (0.02, -0.03, 0.03), (0.03, -0.02, 0.03), (-0.02, 0.03, 0.03), (0.01, 0.01, 0.01),
])
def test_code_figure_takes_the_largest_change(tmp_path, capsys, low, high, worst):
    status, figures, error = run(records(tmp_path, {13: (1.0, low), 19: (1.0, high)}), capsys)
    assert status == 0, error
    assert figures["dynamic_phase_code_deg"] == pytest.approx(worst, abs=1e-5)


def test_codes_outside_12_to_20_are_printed_but_not_taken(tmp_path, capsys):
    entries = records(tmp_path, {15: (1.0, 0.004)})
    entries.append(f"0={write_record(tmp_path / 'code_0.wr', 1.003 * 0.984, -90.04 + 0.5)}")
    status, figures, error = run(entries, capsys)
    assert status == 0, error
    assert figures["dynamic_phase_at_00"] == pytest.approx(0.5, abs=1e-5)
    assert figures["dynamic_gain_pct_at_00"] == pytest.approx(-1.6, abs=1e-5)
    assert figures["dynamic_phase_code_deg"] == pytest.approx(0.004, abs=1e-5)


def test_swapped_sign_fails(tmp_path, capsys):
    entries = records(tmp_path, {})
    write_record(tmp_path / "code_16.wr", 1.003, 89.96)
    status, figures, error = run(entries, capsys)
    assert status == 1
    assert "not near -90" in error
    assert not figures


def test_swapped_paths_fail(tmp_path, capsys):
    entries = records(tmp_path, {})
    write_record(tmp_path / "code_16.wr", 1.003, -90.04, swap=True)
    status, _, error = run(entries, capsys)
    assert status == 1
    assert "not near -90" in error


@pytest.mark.parametrize("left_out, message", [(16, "code 16"), (19, "codes 19")])
def test_missing_code_fails(tmp_path, capsys, left_out, message):
    entries = [entry for entry in records(tmp_path, {}) if not entry.startswith(f"{left_out}=")]
    status, figures, error = run(entries, capsys)
    assert status == 1
    assert message in error
    assert not figures


def test_code_given_twice_fails(tmp_path, capsys):
    entries = records(tmp_path, {})
    status, _, error = run(entries + [entries[0]], capsys)
    assert status == 1
    assert "twice" in error


# FILES

@pytest.mark.parametrize("name, message", [
    ("dynamic_truncated.wr", "not the 2048 of 64 clocks"),
    ("dynamic_garbled.wr", "unparsed line"),
    ("dynamic_not_finite.wr", "not finite"),
    ("dynamic_no_header.wr", "header"),
    ("absent.wr", "no such waveform file"),
])
def test_bad_file_fails(tmp_path, capsys, name, message):
    entries = [entry for entry in records(tmp_path, {}) if not entry.startswith("17=")]
    status, figures, error = run(entries + [f"17={CASES / name}"], capsys)
    assert status == 1
    assert message in error
    assert not figures


def test_record_that_stops_early_fails(tmp_path):
    path = write_record(tmp_path / "run.wr", clocks=71)
    with pytest.raises(MeasureError, match="ends at"):
        nd.record(path, START, PERIOD, 64)


def test_uneven_grid_fails(tmp_path):
    path = write_record(tmp_path / "run.wr")
    lines = path.read_text().splitlines()
    del lines[1000]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not uniform"):
        nd.record(path, START, PERIOD, 64)


def test_grid_off_the_clock_fails(tmp_path):
    path = write_record(tmp_path / "run.wr", points=POINTS)
    text = path.read_text().splitlines()
    header, rows = text[0], [line.split() for line in text[1:]]
    scaled = [f"{float(t) * 1.01:.10e} {i} {q}" for t, i, q in rows]
    path.write_text("\n".join([header, *scaled]) + "\n")
    with pytest.raises(MeasureError, match="whole number"):
        nd.record(path, START, PERIOD, 64)


# BENCH

def bench(tmp_path, codes, ngspice):
    """benches/network_dynamic.tcl with a stand-in ngspice."""
    tools = tmp_path / "bin"
    tools.mkdir()
    stand_in = tools / "ngspice"
    stand_in.write_text(f"#!/bin/sh\n{ngspice}\n")
    stand_in.chmod(stand_in.stat().st_mode | stat.S_IEXEC)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_VDD="1.8", NETWORK_DYNAMIC_CODES=codes)
    return subprocess.run(["tclsh", "benches/network_dynamic.tcl"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("codes, message", [
    ("12,40", "'40', not a code from 0 to 31"),
    ("12 x", "'x', not a code"),
    ("15,17", "leave out code 16"),
])
def test_bench_refuses_bad_codes(tmp_path, codes, message):
    result = bench(tmp_path, codes, "exit 0")
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "run").exists()


def test_bench_fails_when_ngspice_fails(tmp_path):
    result = bench(tmp_path, "16", "echo 'Error: no such vector i(vgip)' > run.log; exit 1")
    assert result.returncode == 1
    assert "ngspice failed" in result.stderr


def test_bench_fails_without_a_record(tmp_path):
    result = bench(tmp_path, "16,17", "echo done > run.log")
    assert result.returncode == 1
    assert "no such waveform file" in result.stderr


def test_bench_writes_every_code_deck(tmp_path):
    bench(tmp_path, "all", "echo done > run.log")
    decks = sorted((tmp_path / "run").glob("code_*/run.sp"))
    assert len(decks) == 32
    deck = (tmp_path / "run" / "code_17" / "run.sp").read_text()
    for bit, level in enumerate(["1.8", "0", "0", "0", "1.8"]):
        assert f"vtrim{bit} trim{bit}_source 0 {level}\n" in deck
    assert "set num_threads=1" in deck
    assert "save i(vgip) i(vgin) i(vgqp) i(vgqn)\n" in deck


def test_bench_drives_the_lo_phases_in_time_order(tmp_path):
    bench(tmp_path, "16", "echo done > run.log")
    deck = (tmp_path / "run" / "code_16" / "run.sp").read_text()
    delays = {}
    for line in deck.splitlines():
        if line.startswith("vg") and "pulse(" in line:
            words = line.split("pulse(")[1].rstrip(")").split()
            delays[line.split()[0][1:]] = float(words[2])
            assert float(words[6]) == pytest.approx(2 * PERIOD, rel=1e-12)
            assert float(words[5]) + float(words[3]) == pytest.approx(PERIOD / 2, rel=1e-12)
    assert sorted(delays, key=delays.get) == ["gq1", "gi2", "gq3", "gi4"]
    assert delays["gi2"] - delays["gq1"] == pytest.approx(PERIOD / 2, rel=1e-12)
