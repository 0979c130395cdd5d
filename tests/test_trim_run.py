import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from trim.run import dither_plusargs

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

    code = int(values["code"])
    datalog = (tmp_path / "trim_table.txt").read_text().splitlines()
    fine = [f"f{near}" for near in (code - 1, code, code + 1) if 0 <= near <= 31]
    assert len(datalog) == 1 + 32 + len(fine) + 1
    assert [line.split()[0] for line in datalog[33:-1]] == fine
    assert re.match(rf"\s*r{code} ", datalog[-1])


# The ladders' codes 14 and 15 read +0.012 and -0.018 % in the first file and +0.018 and
# -0.012 % in the second, with I and Q on the same loop figures and the model's noise.
@pytest.mark.parametrize("name, code, other", [("trim_close_first.params", 14, 15),
                                                ("trim_close_second.params", 15, 14)])
def test_trim_of_codes_a_fifth_of_a_step_apart(simulator, tmp_path, name, code, other):
    result = trim("--build", simulator, "--params", CASES / name, "--folder", tmp_path)
    assert result.returncode == 0, result.stderr[-3000:]
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert values["code"] == code
    assert abs(values["trim_mismatch_pct"]) == pytest.approx(0.012, abs=0.006)
    fine = {line.split()[0]: float(line.split()[-1])
            for line in (tmp_path / "trim_table.txt").read_text().splitlines() if line.split()[0][0] == "f"}
    assert abs(fine[f"f{other}"]) == pytest.approx(0.018, abs=0.006)


# A slow_cold die whose search found code 16 at +0.004 % and code 17 at -0.096 %. The first
# integrator's leak adds +0.033 % to both on the model, and without the dither the loop's
# DC transfer reads them 0.039 % apart, so the trim took code 17.
def test_dither_takes_the_steps_out(simulator, tmp_path):
    dithered = trim("--build", simulator, "--params", CASES / "trim_steps.params", "--folder", tmp_path / "dithered")
    plain = trim("--build", simulator, "--params", CASES / "trim_steps.params", "--dither-v", "0",
                 "--folder", tmp_path / "plain")
    assert dithered.returncode == 0 and plain.returncode == 0, dithered.stderr[-3000:] + plain.stderr[-3000:]
    assert "code = 16" in dithered.stdout.splitlines()
    assert "code = 17" in plain.stdout.splitlines()
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in dithered.stdout.splitlines()}
    assert values["trim_mismatch_pct"] == pytest.approx(0.0043 + 0.033, abs=0.006)


def test_dither_plusargs(tmp_path):
    assert dither_plusargs(NOMINAL, 0.005, 4096) == ["+tone_hz=5144.04296875", "+level_dbfs=-40.000000"]
    assert dither_plusargs(NOMINAL, 0.0, 4096) == []
    clocked = tmp_path / "clocked.params"
    clocked.write_text("seed 2\nclock_hz 20e6\n")
    assert dither_plusargs(clocked, 0.05, 5000) == ["+tone_hz=4000.0", "+level_dbfs=-20.000000"]


def test_garbled_clock_fails(tmp_path):
    clocked = tmp_path / "clocked.params"
    clocked.write_text("clock_hz 2O.1e6\n")
    with pytest.raises(SystemExit):
        dither_plusargs(clocked, 0.005, 4096)


def test_garbled_parameters_fail(simulator, tmp_path):
    result = trim("--build", simulator, "--params", CASES / "trim_garbled.params", "--folder", tmp_path)
    assert result.returncode == 1
    assert "unknown parameter nokit" in result.stderr


@pytest.mark.parametrize("options, message", [
    (["--params", NOMINAL.parent / "nokit.params"], "no parameter file"),
    (["--params", CASES / "trim_garbled.params", "--dc", "0.18"], "outside 0 to 0.15 V"),
    (["--params", CASES / "trim_garbled.params", "--clocks", "1000"], "whole words of 32 clocks"),
    (["--params", CASES / "trim_garbled.params", "--fine-clocks", "65500"], "whole words of 32 clocks"),
    (["--params", CASES / "trim_garbled.params", "--clocks", "32"], "at least 64 clocks"),
    (["--params", CASES / "trim_garbled.params", "--fine-clocks", "4096"], "a fine reading at least as many"),
    (["--params", CASES / "trim_garbled.params", "--dither-clocks", "3000"], "does not fit each half"),
    (["--params", CASES / "trim_garbled.params", "--dither-v", "0.04"], "outside 0 to 0.15 V together"),
    (["--params", CASES / "trim_garbled.params", "--dither-v", "-0.001"], "outside 0 to 0.15 V together"),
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
