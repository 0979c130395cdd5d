import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "dawif_model.sv"
HARNESS = Path(__file__).resolve().parent / "trim_harness.sv"
TOPLEVEL = "trim_harness"


def fail(message):
    print(f"trim: {message}", file=sys.stderr)
    sys.exit(1)


def build(folder, model=MODEL):
    try:
        from cocotb_tools import runner
    except ImportError:
        fail("cocotb is not installed (pip install -r requirements.txt)")
    model = Path(model).resolve()
    if not model.is_file():
        fail(f"no model source {model}")
    os.environ.setdefault("TMPDIR", "/tmp")

    # The machine is shared, so the C++ build gets two jobs. Lint warnings belong to the
    # model's own checks, so they are printed here but do not stop the build. Verilator's
    # default -Os makes the trim about 40% slower than -O2.
    runner.MAX_PARALLEL_BUILD_JOBS = 2
    simulator = runner.get_runner("verilator")
    try:
        simulator.build(sources=[model, HARNESS], hdl_toplevel=TOPLEVEL, build_dir=folder,
                        build_args=["-Wno-fatal", "-CFLAGS", "-O2"])
    except (RuntimeError, SystemExit) as error:
        fail(f"Verilator build of {model} failed: {error}")
    executable = Path(folder) / TOPLEVEL
    if not executable.is_file():
        fail(f"Verilator left no simulator {executable}")

    # An unchanged model is not relinked, so the simulator is touched to mark it current.
    executable.touch()


def main():
    parser = argparse.ArgumentParser(prog="python3 -m trim.build",
                                     description="Build the cocotb simulator of the pair model.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--model", type=Path, default=MODEL)
    arguments = parser.parse_args()
    build(arguments.folder.resolve(), arguments.model)


if __name__ == "__main__":
    main()
