import os
import re
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BITS = CASES / "logic_bits.txt"  # written by tclsh tests/cases/logic_bits.tcl
RTL = ROOT / "rtl" / "dawif_decimator.sv"


def compile_bench(tmp_path, top, rtl=RTL):
    program = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", top,
                    str(ROOT / "tb" / f"{top}.sv"), str(rtl)],
                   check=True, capture_output=True, text=True, timeout=60)
    return program


def run_bench(program, *plusargs):
    return subprocess.run(["vvp", "-n", str(program), *plusargs],
                          capture_output=True, text=True, timeout=60)


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, output
    return int(found[0])


def mutant(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text
    path = tmp_path / "dawif_decimator.sv"
    path.write_text(text.replace(old, new))
    return path


def patched(tmp_path, patch):
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True,
                   capture_output=True, text=True, timeout=30)
    return copy / "rtl" / "dawif_decimator.sv"


# SELF-CHECKING BENCH

def test_clean_case_passes(tmp_path):
    result = run_bench(compile_bench(tmp_path, "decimator_tb"), f"+bits={BITS}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "failures") == 0
    # 1152 lines, 4 in reset and 12 clocks of latency give 71 words, less 3 of settling.
    assert figure(result.stdout, "compared_words") == 68


def test_case_generator_matches_committed_case(tmp_path):
    shutil.copy(CASES / "logic_bits.tcl", tmp_path)
    subprocess.run(["tclsh", str(tmp_path / "logic_bits.tcl")], check=True, timeout=30)
    assert (tmp_path / "logic_bits.txt").read_text() == BITS.read_text()


@pytest.mark.parametrize("cut", ["lines", "mid_line", "missing", "garbled", "unknown", "extra", "empty"])
def test_bad_bitstream_fails(tmp_path, cut):
    lines = BITS.read_text().splitlines()
    path = tmp_path / "bits.txt"
    if cut == "lines":
        path.write_text("\n".join(lines[:1000]) + "\n")
    elif cut == "mid_line":
        path.write_text("\n".join(lines[:1100]) + "\n1")
    elif cut == "garbled":
        path.write_text("\n".join(lines[:500] + ["1 2"] + lines[501:]) + "\n")
    elif cut == "unknown":
        path.write_text("\n".join(lines[:500] + ["x 1"] + lines[501:]) + "\n")
    elif cut == "extra":
        path.write_text("\n".join(lines[:500] + ["1 1 0"] + lines[501:]) + "\n")
    elif cut == "empty":
        path.write_text("")
    result = run_bench(compile_bench(tmp_path, "decimator_tb"), f"+bits={path}")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_no_plusarg_fails(tmp_path):
    result = run_bench(compile_bench(tmp_path, "decimator_tb"))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


@pytest.mark.parametrize("old, new", [
    ("return value ? word_t'(1) : word_t'(-1);", "return value ? word_t'(-1) : word_t'(1);"),
    ("return value ? word_t'(1) : word_t'(-1);", "return value ? word_t'(2) : word_t'(-2);"),
    ("always_ff @(negedge clk) begin", "always_ff @(posedge clk) begin"),
    ("valid <= take;", "valid <= (phase == 4'd0);"),
], ids=["sign", "double", "rising_edge_capture", "early_strobe"])
def test_broken_decimator_fails(tmp_path, old, new):
    rtl = mutant(tmp_path, old, new)
    result = run_bench(compile_bench(tmp_path, "decimator_tb", rtl), f"+bits={BITS}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "failures") > 0


def test_comb_delay_fault_fails(tmp_path):
    rtl = patched(tmp_path, ROOT / "tests" / "faults" / "logic_comb_delay.patch")
    result = run_bench(compile_bench(tmp_path, "decimator_tb", rtl), f"+bits={BITS}")
    assert figure(result.stdout, "failures") > 0
    assert "failure: channel I word 3 expected 4096 got" in result.stdout


# RESET TEST

def test_reset_clean(tmp_path):
    result = run_bench(compile_bench(tmp_path, "reset_tb"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "reset_unknowns") == 0


def test_reset_unreset_word_counted(tmp_path):
    # 4 clocks in reset and 16 until the first word, in both decimators.
    rtl = mutant(tmp_path, "      data_i  <= '0;\n", "")
    result = run_bench(compile_bench(tmp_path, "reset_tb", rtl))
    assert figure(result.stdout, "reset_unknowns") == 40


def test_reset_unreset_strobe_counted(tmp_path):
    # The strobe stays unknown over the 4 clocks in reset and the first one after.
    rtl = mutant(tmp_path, "      valid   <= 1'b0;\n", "")
    result = run_bench(compile_bench(tmp_path, "reset_tb", rtl))
    assert figure(result.stdout, "reset_unknowns") == 10


# COMMAND BENCH

def bench_copy(tmp_path, model=None):
    copy = tmp_path / "project"
    for folder in ("benches", "tb", "rtl"):
        (copy / folder).mkdir(parents=True)
    for path in ("benches/logic.tcl", "benches/command_bench.tcl", "tb/decimator_tb.sv",
                 "tb/reset_tb.sv", "rtl/dawif_decimator.sv"):
        shutil.copy(ROOT / path, copy / path)
    if model is not None:
        run = copy / "build" / "model" / "dawif_run"
        run.parent.mkdir(parents=True)
        run.write_text(model)
        run.chmod(run.stat().st_mode | stat.S_IEXEC)
    folder = tmp_path / "run"
    folder.mkdir()
    return copy, folder


def run_command_bench(copy, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(["tclsh", "benches/logic.tcl"], cwd=copy, env=environment,
                          capture_output=True, text=True, timeout=60)


# Stand-in for the model that repeats the committed case to the clocks asked for.
REPLAY = f"""#!/bin/sh
for argument in "$@"; do
  case "$argument" in
    +clocks=*) clocks="${{argument#+clocks=}}" ;;
    +bits=*) bits="${{argument#+bits=}}" ;;
  esac
done
for copy in 1 2 3 4 5; do cat {BITS}; done | head -n "$clocks" > "$bits"
"""


def test_command_bench_prints_figures(tmp_path):
    copy, folder = bench_copy(tmp_path, REPLAY)
    result = run_command_bench(copy, folder)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "compared_words = 296", "reset_unknowns = 0"]


def test_command_bench_counts_fault(tmp_path):
    copy, folder = bench_copy(tmp_path, REPLAY)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "logic_comb_delay.patch")],
                   cwd=copy, check=True, capture_output=True, timeout=30)
    result = run_command_bench(copy, folder)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") > 0


@pytest.mark.parametrize("model, message", [
    (None, "run make model first"),
    ("#!/bin/sh\nexit 3\n", "failed"),
    (REPLAY.replace('head -n "$clocks"', "head -n 2000"), "2000 lines of bits for 4800 clocks"),
    (REPLAY.replace('> "$bits"', '| sed "7s/.*/1 x/" > "$bits"'), "vvp failed"),
])
def test_command_bench_fails(tmp_path, model, message):
    copy, folder = bench_copy(tmp_path, model)
    result = run_command_bench(copy, folder)
    assert result.returncode != 0
    assert message in result.stderr
    assert "failures =" not in result.stdout
