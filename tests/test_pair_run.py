import os
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SUMMARY = "pair typical: quadrature_error_deg=0.013, amplitude_error_db=0.0107, power_mw=0.99"


def run(tmp_path, log_name=None, status=2, corner="typical", signoff=None):
    """benches/pair_run.tcl against a stand-in signoff that leaves a stored command log."""
    folder = tmp_path / "out"
    if signoff is None:
        signoff = tmp_path / "signoff"
        copy = "" if log_name is None else (
            f"mkdir -p {folder}/spec/pair/typical\ncp {CASES / log_name} {folder}/spec/pair/typical/command.log\n")
        signoff.write_text(f"#!/bin/sh\necho \"$@\" > {tmp_path / 'arguments'}\n{copy}echo '{SUMMARY}'\nexit {status}\n")
        signoff.chmod(signoff.stat().st_mode | stat.S_IEXEC)
    environment = dict(os.environ, SIGNOFF=str(signoff))
    return subprocess.run(["tclsh", "benches/pair_run.tcl", corner, str(folder)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_measured_pair_exits_zero_despite_signoff_status(tmp_path):
    result = run(tmp_path, "pair_run_clean.log", status=2)
    assert result.returncode == 0, result.stderr
    assert SUMMARY in result.stdout
    assert (tmp_path / "arguments").read_text().split() == [
        "sim", "signoff/dawif.toml", "pair", "--corner", "typical", "--out", str(tmp_path / "out")]


@pytest.mark.parametrize("name, message", [
    ("pair_run_failed.log", "printed no quadrature_error_deg"),
    ("pair_run_missing.log", "printed no amplitude_error_db"),
    ("pair_run_garbled.log", "not a number"),
    (None, "left no"),
])
def test_unmeasured_pair_fails(tmp_path, name, message):
    result = run(tmp_path, name, status=0)
    assert result.returncode == 1
    assert message in result.stderr


def test_stale_log_is_not_taken(tmp_path):
    assert run(tmp_path, "pair_run_clean.log").returncode == 0
    result = run(tmp_path, None, status=0)
    assert result.returncode == 1
    assert "left no" in result.stderr


def test_other_corner_is_not_taken(tmp_path):
    result = run(tmp_path, "pair_run_clean.log", corner="slow")
    assert result.returncode == 1


def test_missing_signoff_fails(tmp_path):
    result = run(tmp_path, signoff=tmp_path / "absent")
    assert result.returncode == 1
