import argparse
import math
import os
import signal
import sys
import tempfile
import time
from pathlib import Path

from measure.waveform import MeasureError
from trim.build import HARNESS, MODEL, ROOT, TOPLEVEL, fail
from trim.readings import MIN_WEIGHTED_CLOCKS, WORD, read_result

MAX_DC_V = 0.15
FULL_SCALE_V = 0.5        # the model's 0 dBFS amplitude
MODEL_CLOCK_HZ = 21.07e6  # the model's clock unless the parameter file sets clock_hz


def alarm(signal_number, frame):
    raise TimeoutError


def log_tail(log, lines=20):
    if not log.is_file():
        return "(no simulator log)"
    return "\n".join(log.read_text(errors="replace").splitlines()[-lines:])


def model_clock_hz(params):
    for line in params.read_text(errors="replace").splitlines():
        fields = line.split()
        if fields[:1] == ["clock_hz"]:
            try:
                return float(fields[1])
            except (IndexError, ValueError):
                fail(f"{params}: unparsed line {line.strip()[:60]!r}")
    return MODEL_CLOCK_HZ


def dither_plusargs(params, dither_v, dither_clocks):
    """The model's tone plusargs for a sine dither of dither_v volts and dither_clocks clocks a period."""
    if dither_v == 0:
        return []
    return [f"+tone_hz={model_clock_hz(params) / dither_clocks!r}",
            f"+level_dbfs={20 * math.log10(dither_v / FULL_SCALE_V):.6f}"]


def run(build, params, dc, clocks, fine_clocks, settle, dither_v, dither_clocks, folder, timeout):
    try:
        from cocotb_tools import runner
        from cocotb_tools.check_results import get_results
    except ImportError:
        fail("cocotb is not installed (pip install -r requirements.txt)")
    executable = build / TOPLEVEL
    if not executable.is_file():
        fail(f"no simulator {executable}: run python3 -m trim.build {build} first")
    for source in (MODEL, HARNESS):
        if source.is_file() and source.stat().st_mtime > executable.stat().st_mtime:
            fail(f"simulator {executable} is older than {source}: run python3 -m trim.build {build}")
    if not params.is_file():
        fail(f"no parameter file {params}")
    if not 0 < dc <= MAX_DC_V:
        fail(f"DC input {dc} V is outside 0 to {MAX_DC_V} V, where the loop stays linear")
    if any(length < WORD or length % WORD for length in (clocks, fine_clocks)) or settle < 0 or settle % WORD:
        fail(f"{clocks} clocks a reading, {fine_clocks} a fine reading and {settle} to settle: "
             f"the harness needs whole words of {WORD} clocks")
    if clocks < MIN_WEIGHTED_CLOCKS or fine_clocks < clocks:
        fail(f"{clocks} clocks a reading and {fine_clocks} a fine reading: a reading needs at least "
             f"{MIN_WEIGHTED_CLOCKS} clocks, and a fine reading at least as many")

    # DITHER
    # Without it the loop's DC transfer has steps of up to 0.05 % of gain at slow_cold, which
    # no reading length removes. Each half of a triangular window spans whole periods of the
    # sine, so the sine drops out of every reading.
    if not 0 <= dither_v <= MAX_DC_V - dc:
        fail(f"dither of {dither_v} V on {dc} V is outside 0 to {MAX_DC_V} V together")
    if dither_v and (dither_clocks < 1 or clocks % (2 * dither_clocks) or fine_clocks % (2 * dither_clocks)):
        fail(f"a dither of {dither_clocks} clocks a period does not fit each half of the "
             f"{clocks}-clock and {fine_clocks}-clock readings whole times")

    # The simulator's Python imports the tester from this tree and sees no pytest.
    sys.path.insert(0, str(ROOT))
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    log = folder / "simulator.log"
    results = folder / "results.xml"
    for stale in ("trim_result.txt", "trim_table.txt"):
        (folder / stale).unlink(missing_ok=True)
    simulator = runner.get_runner("verilator")

    # Raising from the alarm makes subprocess.run kill the simulator.
    signal.signal(signal.SIGALRM, alarm)
    signal.alarm(timeout)
    start = time.monotonic()
    try:
        simulator.test(test_module="trim.tester", hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog",
                       build_dir=build, test_dir=folder, results_xml=str(results), log_file=log, seed=1,
                       plusargs=[f"+params={params}", f"+dc={dc}", f"+trim_clocks={clocks}",
                                 f"+trim_fine_clocks={fine_clocks}", f"+trim_settle={settle}",
                                 f"+trim_folder={folder}", *dither_plusargs(params, dither_v, dither_clocks)])
    except TimeoutError:
        fail(f"trim ran past {timeout} s and was stopped\n{log_tail(log)}")
    except (RuntimeError, SystemExit) as error:
        fail(f"simulator failed ({error})\n{log_tail(log)}")
    finally:
        signal.alarm(0)
    seconds = time.monotonic() - start

    try:
        tests, failures = get_results(results)
    except RuntimeError as error:
        fail(f"{error}\n{log_tail(log)}")
    if tests != 1 or failures:
        fail(f"trim test failed ({tests} run, {failures} failed)\n{log_tail(log)}")
    try:
        result = read_result(folder / "trim_result.txt")
    except MeasureError as error:
        fail(str(error))

    print(f"code = {result['code']}")
    print(f"trim_mismatch_pct = {result['trim_mismatch_pct']:.4f}")
    print(f"untrimmed_mismatch_pct = {result['untrimmed_mismatch_pct']:.4f}")
    print(f"trim_seconds = {seconds:.1f}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m trim.run",
                                     description="Trim the Q gain of the pair model to I.")
    parser.add_argument("--build", type=Path, required=True, help="folder of python3 -m trim.build")
    parser.add_argument("--params", type=Path, required=True, help="model parameter file")
    parser.add_argument("--dc", type=float, default=0.12, help="differential DC input, V")
    parser.add_argument("--clocks", type=int, default=8192, help="clocks a reading of every code")
    parser.add_argument("--fine-clocks", type=int, default=65536,
                        help="clocks a reading of the codes either side of the first pick, and of the recheck")
    parser.add_argument("--settle", type=int, default=256,
                        help="clocks after each change of code or LO mode")
    parser.add_argument("--dither-v", type=float, default=0.005, help="amplitude of the sine dither on the DC input, V")
    parser.add_argument("--dither-clocks", type=int, default=4096, help="clocks a period of the dither")
    parser.add_argument("--folder", type=Path,
                        help="run folder that keeps the datalog and simulator log")
    parser.add_argument("--timeout", type=int, default=300, help="seconds")
    arguments = parser.parse_args()

    build = arguments.build.resolve()
    params = arguments.params.resolve()
    options = (arguments.dc, arguments.clocks, arguments.fine_clocks, arguments.settle, arguments.dither_v,
               arguments.dither_clocks)
    if arguments.folder is not None:
        folder = arguments.folder.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        run(build, params, *options, folder, arguments.timeout)
    else:
        with tempfile.TemporaryDirectory(prefix="trim.") as temporary:
            run(build, params, *options, Path(temporary), arguments.timeout)


if __name__ == "__main__":
    main()
