import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
NOMINAL = ROOT / "model" / "nominal.params"
ENVIRONMENT = dict(os.environ, TMPDIR="/tmp")


def trim(*arguments, timeout=120):
    return subprocess.run([sys.executable, "-m", "trim.run", *map(str, arguments)], cwd=ROOT,
                          env=ENVIRONMENT, capture_output=True, text=True, timeout=timeout)


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim_build")
    build = subprocess.run([sys.executable, "-m", "trim.build", str(folder)], cwd=ROOT, env=ENVIRONMENT,
                           capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stderr[-2000:]
    return folder


def test_trim_of_nominal_model(simulator, tmp_path):
    result = trim("--build", simulator, "--params", NOMINAL, "--folder", tmp_path)
    assert result.returncode == 0, result.stderr[-3000:]
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["code", "trim_mismatch_pct", "untrimmed_mismatch_pct", "trim_seconds"]
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}

    assert 0 <= values["code"] <= 31
    assert abs(values["trim_mismatch_pct"]) < 0.08
    assert abs(values["trim_mismatch_pct"]) <= abs(values["untrimmed_mismatch_pct"]) + 0.03
    assert values["trim_seconds"] < 60

    datalog = (tmp_path / "trim_table.txt").read_text().splitlines()
    assert len(datalog) == 1 + 32 + 1
    assert re.match(rf"\s*r{int(values['code'])} ", datalog[-1])


def test_garbled_parameters_fail(simulator, tmp_path):
    result = trim("--build", simulator, "--params", CASES / "trim_garbled.params", "--folder", tmp_path)
    assert result.returncode == 1
    assert "unknown parameter nokit" in result.stderr


@pytest.mark.parametrize("options, message", [
    (["--params", NOMINAL.parent / "nokit.params"], "no parameter file"),
    (["--params", CASES / "trim_garbled.params", "--dc", "0.18"], "outside 0 to 0.15 V"),
    (["--params", CASES / "trim_garbled.params", "--clocks", "1000"], "whole words of 32 clocks"),
])
def test_refused_run_fails(simulator, options, message):
    result = trim("--build", simulator, *options)
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_simulator_fails(tmp_path):
    result = trim("--build", tmp_path / "nokit", "--params", NOMINAL)
    assert result.returncode == 1
    assert "no simulator" in result.stderr


def test_missing_model_fails(tmp_path):
    build = subprocess.run([sys.executable, "-m", "trim.build", str(tmp_path / "build"),
                            "--model", str(tmp_path / "nokit.sv")],
                           cwd=ROOT, env=ENVIRONMENT, capture_output=True, text=True, timeout=60)
    assert build.returncode == 1
    assert "no model source" in build.stderr
