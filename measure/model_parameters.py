"""Parameter files of the pair model from the front-end, loop-filter and timing runs."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import front_end
from .waveform import MeasureError

PATHS = ("i", "q")
BOLTZMANN = 1.380649e-23
FULL_SCALE_V = 0.5          # differential IF amplitude of 0 dBFS
VREFP, VCM = 1.0, 0.6

LOOP_FILTER = [f"{name}_{path}" for path in PATHS
               for name in ("leak1_s", "c1", "gm_c2", "leak2_s", "noise_current")]
SEARCH = ["chosen", "room_dac_i_ua", "room_dac_q_ua"]
OVERDRIVES = {"decision_300": 0.03, "decision_1000": 0.1, "decision_3000": 0.3}  # V
DAC_DELAY = ["i2_over_gm_v", "dac1_delay_s"]


def read_figures(path, names):
    """Values of "name = number" lines of a log; each name must be there once, finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{path}: {match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: unparsed value in {line.strip()!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} in the log")
    return found


def read_decisions(path):
    """The comparator's delays at the overdrives where it toggled; at least one must be there."""
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else None
    if text is None:
        raise MeasureError(f"{path}: no such log")
    names = [name for name in OVERDRIVES if re.search(rf"^\s*{name}\s*=", text, re.M)]
    if not names:
        raise MeasureError(f"{path}: no comparator delay in the log")
    return read_figures(path, names)


def read_tables(path):
    """The static-LO gains per volt of both paths over the 32 codes, from the search.

    The search reads each path's input current over its DAC current with the DAC high. An
    input that the DAC's high state balances therefore reads negative, and the model's gain,
    which raises the ones density, is its negative.
    """
    names = [f"static_{path_name}_{code}" for path_name in PATHS for code in range(32)]
    figures = read_figures(path, names)
    tables = {path_name: -np.array([figures[f"static_{path_name}_{code}"] for code in range(32)])
              for path_name in PATHS}
    for path_name, table in tables.items():
        if not np.all(table > 0):
            raise MeasureError(f"path {path_name}: the static gains change sign over the codes")
    return tables


def read_sweep(path):
    """Input voltages and the two paths' input currents of the linearity sweep, if it ran."""
    rows = []
    for line in Path(path).read_text(errors="replace").splitlines():
        fields = line.split()
        if fields and fields[0] == "sweep":
            try:
                rows.append([float(field) for field in fields[1:4]])
            except (ValueError, IndexError):
                raise MeasureError(f"{path}: unparsed sweep line {line.strip()!r}") from None
    return np.array(rows) if rows else None


def cubic_term(voltages, currents):
    """Third-order coefficient over the linear one of a current against voltage, 1/V^2."""
    if len(voltages) < 5:
        raise MeasureError(f"a cubic fit needs at least 5 points, got {len(voltages)}")
    coefficients = np.polyfit(voltages, currents, 3)
    if coefficients[2] == 0:
        raise MeasureError("the sweep shows no linear gain")
    return float(coefficients[0] / coefficients[2])


def comparator(timing):
    """Delay at 10 mV and regeneration time constant, fitted as t0 - tau ln(v) to the overdrives read."""
    points = [(OVERDRIVES[name], delay) for name, delay in timing.items() if name in OVERDRIVES]
    if len(points) < 2:
        raise MeasureError(f"the comparator decided at {len(points)} of the overdrives 30, 100 and 300 mV; "
                           "its offset is larger than all but the largest")
    overdrives, delays = (np.array(values) for values in zip(*sorted(points)))
    if not all(0 < delay < 20e-9 for delay in delays):
        raise MeasureError(f"comparator delays {list(delays)} are not decisions within half a clock")
    if not all(np.diff(delays) <= 0):
        raise MeasureError(f"comparator delays {list(delays)} do not fall with overdrive")
    slope, intercept = np.polyfit(np.log(overdrives), delays, 1)
    return float(intercept + slope * np.log(0.01)), float(-slope)


def resistor_floor(static_per_volt, dac_current, temperature):
    """Thermal noise current of Rin and Rdac in parallel, per side, at a differential test current.

    Rin follows from the static gain, i/v = 1/(2 Rin), and Rdac from the DAC current,
    (vrefp - VCM)/Rdac.
    """
    r_in = 1 / (2 * static_per_volt * dac_current)
    r_dac = (VREFP - VCM) / dac_current
    parallel = r_in * r_dac / (r_in + r_dac)
    return math.sqrt(4 * BOLTZMANN * (temperature + 273.15) / (2 * parallel))


def parameters(tables, loop, timing, dac_current, temperature, period, chosen, fe=None, window=None,
               tone_v=None, sweep=None):
    """Model parameters by name; dac_current holds the DAC currents in A.

    Without the front end's figures (fe) the file serves the production trim. The static
    mode reads none of the front end's dynamic figures, and the first integrator's step per
    clock then comes from its capacitance in the loop-filter deck.
    """
    values = {"chosen_code": chosen}
    decision, tau = comparator(timing)
    for path in PATHS:
        # FRONT END
        # The bench's tone of tone_v a side gives an ideal path 2 tone_v / 0.5 V of full scale.
        if fe is None:
            values[f"step_v_{path}"] = dac_current[path] * period / abs(loop[f"c1_{path}"])
        else:
            values[f"gain_{path}"] = fe[f"gain_{path}"] / (2 * tone_v / FULL_SCALE_V)
            values[f"phase_deg_{path}"] = fe["phase_error_deg"] if path == "q" else 0.0
            values[f"step_v_{path}"] = fe[f"ramp_{path}_v"] / window
            values[f"isi_{path}"] = fe[f"isi_{path}"]
            values[f"coupling_{path}"] = fe[f"coupling_{path}"]
            values[f"offset_{path}"] = fe[f"offset_{path}"]

        # LOOP FILTER
        values[f"leak1_s_{path}"] = loop[f"leak1_s_{path}"]
        values[f"gm_c2_{path}"] = loop[f"gm_c2_{path}"]
        values[f"i2_c2_{path}"] = timing["i2_over_gm_v"] * loop[f"gm_c2_{path}"]
        values[f"leak2_s_{path}"] = loop[f"leak2_s_{path}"]

        # NOISE
        # An estimate from .noise with the straight switches held, which ngspice's transient
        # cannot give. The poly resistors must be seen to make their thermal noise.
        floor = resistor_floor(tables[path][16], dac_current[path], temperature)
        density = loop[f"noise_current_{path}"]
        if not density >= 0.8 * floor:
            raise MeasureError(f"path {path}: input noise {density:.3g} A/rtHz is below the resistors' "
                               f"thermal floor {floor:.3g}, so the poly resistors make no noise")
        values[f"noise_{path}"] = (density / dac_current[path]) ** 2

        # COMPARATOR AND DAC
        values[f"decision_s_{path}"] = decision
        values[f"tau_s_{path}"] = tau
        values[f"dac1_delay_s_{path}"] = timing["dac1_delay_s"]

        for code in range(32):
            values[f"static_{path}_{code}"] = float(tables[path][code])
        if sweep is not None:
            values[f"cubic_{path}"] = cubic_term(sweep[:, 0], sweep[:, 1 if path == "i" else 2])
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is {value}")
    return values


def write(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.10g}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--search-log", required=True, help="log of the code search")
    parser.add_argument("--loop-filter-log", required=True)
    parser.add_argument("--comparator-log", required=True)
    parser.add_argument("--dac-delay-log", required=True)
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--temperature", type=float, required=True, help="C, the corner's")
    parser.add_argument("--output", required=True, help="parameter file to write")
    parser.add_argument("--front-end-log", help="log of the front end; without it the file serves the trim")
    parser.add_argument("--folder", help="folder of the front end's waveform files")
    parser.add_argument("--first-edge", type=float)
    parser.add_argument("--settle", type=int)
    parser.add_argument("--window", type=int)
    parser.add_argument("--tone-v", type=float, help="V, the front end's tone a side")
    front_end.add_reading_arguments(parser, required=False)
    arguments = parser.parse_args(argv)
    front_end_arguments = (arguments.folder, arguments.first_edge, arguments.settle, arguments.window,
                           arguments.tone_v, *front_end.reading_arguments(arguments))
    if arguments.front_end_log and None in front_end_arguments:
        parser.error("--front-end-log needs --folder, --first-edge, --settle, --window, --tone-v, "
                     "--offset-division, --read-settle, --read-clocks and --test-v")
    try:
        tables = read_tables(arguments.search_log)
        search = read_figures(arguments.search_log, SEARCH)
        loop = read_figures(arguments.loop_filter_log, LOOP_FILTER)
        timing = read_decisions(arguments.comparator_log)
        timing.update(read_figures(arguments.dac_delay_log, DAC_DELAY))
        sweep = read_sweep(arguments.front_end_log) if arguments.front_end_log else None
        fe = None
        chosen = int(search["chosen"])
        dac_current = {path: abs(search[f"room_dac_{path}_ua"]) * 1e-6 for path in PATHS}
        if arguments.front_end_log:
            fe = front_end.measure(arguments.front_end_log, arguments.folder, arguments.period,
                                   arguments.first_edge, arguments.settle, arguments.window,
                                   *front_end.reading_arguments(arguments))
            corner = front_end.read_log(arguments.front_end_log)
            chosen = int(corner["chosen"])
            dac_current = {path: abs(corner[f"dac_{path}_ua"]) * 1e-6 for path in PATHS}
        values = parameters(tables, loop, timing, dac_current, arguments.temperature, arguments.period,
                            chosen, fe, arguments.window, arguments.tone_v, sweep)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    write(arguments.output, values)
    if fe is not None:
        order = ["gain_pct", "phase_deg", "static_pct", "code", "dac_isi_pct", "coupling_i_db", "coupling_q_db"]
        for name in order + sorted(set(fe) - set(order)):
            value = fe[name]
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
        print(f"search_code = {int(search['chosen'])}")
        for name in ("decision_s_i", "tau_s_i", "dac1_delay_s_i", "gm_c2_i", "leak2_s_i", "leak1_s_i"):
            print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
