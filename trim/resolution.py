import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError
from trim.build import ROOT, fail
from trim.readings import read_datalog


def seeded_copy(params, seed, path):
    """The parameter file with the model's noise seed set to `seed`."""
    lines = [line for line in Path(params).read_text().splitlines() if line.split()[:1] != ["seed"]]
    Path(path).write_text("\n".join(lines + [f"seed {seed}"]) + "\n")


def spread_figures(datalogs):
    """How far each finely read code's mismatch moves over several trims of one die, in percent.

    A code's fine readings and its rechecks are taken together, and its coarse readings are
    given beside them.
    """
    if not datalogs:
        raise MeasureError("no trim datalogs")
    fine = {}
    for datalog in datalogs:
        for code, value in list(datalog["fine"].items()) + [datalog["recheck"]]:
            fine.setdefault(code, []).append(value)
    codes = {}
    for code, values in sorted(fine.items()):
        values = np.array(values)
        coarse = np.array([datalog["coarse"][code] for datalog in datalogs])
        codes[code] = {"fine_low": values.min(), "fine_high": values.max(), "fine_readings": values.size,
                       "fine_sd": values.std(ddof=1) if values.size > 1 else 0.0,
                       "coarse_low": coarse.min(), "coarse_high": coarse.max()}
    return {"codes": codes,
            "picks": sorted({datalog["recheck"][0] for datalog in datalogs}),
            "fine_spread_pct": max(row["fine_high"] - row["fine_low"] for row in codes.values()),
            "coarse_spread_pct": max(row["coarse_high"] - row["coarse_low"] for row in codes.values())}


def trim_once(build, params, settle, folder, timeout):
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "trim.run", "--build", str(build), "--params", str(params),
               "--settle", str(settle), "--folder", str(folder), "--timeout", str(timeout)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        fail(f"trim of {params} with {settle} clocks to settle failed:\n{result.stderr[-2000:]}")
    return read_datalog(folder / "trim_table.txt")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m trim.resolution",
                                     description="Trim one die several times, with other noise seeds "
                                                 "and settling times, and print how far its readings move.")
    parser.add_argument("--build", type=Path, required=True, help="folder of python3 -m trim.build")
    parser.add_argument("--params", type=Path, required=True, help="model parameter file")
    parser.add_argument("--seeds", type=int, default=4, help="noise seeds 1 to N")
    parser.add_argument("--settles", default="256,4096", help="clocks to settle, with commas between")
    parser.add_argument("--folder", type=Path, required=True, help="folder of the trims")
    parser.add_argument("--jobs", type=int, default=1, help="trims at a time")
    parser.add_argument("--timeout", type=int, default=300, help="seconds a trim")
    arguments = parser.parse_args()
    if not arguments.params.is_file():
        fail(f"no parameter file {arguments.params}")
    try:
        settles = [int(settle) for settle in arguments.settles.split(",")]
    except ValueError:
        fail(f"settling times {arguments.settles!r} are not whole numbers of clocks")
    if arguments.seeds < 1 or arguments.jobs < 1:
        fail("at least one seed and one job are needed")

    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runs = []
    for seed in range(1, arguments.seeds + 1):
        params = folder / f"seed{seed}.params"
        seeded_copy(arguments.params, seed, params)
        runs += [(params, settle, folder / f"seed{seed}_settle{settle}") for settle in settles]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        datalogs = list(pool.map(lambda run: trim_once(arguments.build.resolve(), *run, arguments.timeout), runs))

    try:
        figures = spread_figures(datalogs)
    except MeasureError as error:
        fail(str(error))
    for code, row in figures["codes"].items():
        print(f"code {code}: fine {row['fine_low']:+.4f} to {row['fine_high']:+.4f} % "
              f"(sd {row['fine_sd']:.4f} % over {row['fine_readings']}), "
              f"coarse {row['coarse_low']:+.4f} to {row['coarse_high']:+.4f} %")
    print(f"trims = {len(datalogs)}")
    print(f"picks = {' '.join(str(code) for code in figures['picks'])}")
    print(f"fine_spread_pct = {figures['fine_spread_pct']:.4f}")
    print(f"coarse_spread_pct = {figures['coarse_spread_pct']:.4f}")


if __name__ == "__main__":
    main()
