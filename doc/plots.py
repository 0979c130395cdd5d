import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

# Run as a script, so measure is found from the project's root.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import spectrum  # noqa: E402
from measure.model_parameters import read_figures  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

PATHS = ("i", "q")
CORNERS = ("typical", "slow", "slow_cold", "fast")
REFERENCE_DBFS = -20.0      # the slope-1 line of the MSA passes through this level
DROP_DB = 6.0               # SNDR may fall this far below that line
SNDR_LIMIT_DB = 56.0
MARGIN_DB = 3.0
IF_HZ = 165e3
BAND_HZ = (65e3, 265e3)
OVERDRIVES = (("delay_0p1mv_ns", 0.1), ("delay_1mv_ns", 1.0), ("delay_ns", 10.0), ("delay_100mv_ns", 100.0))

LEVEL_COLUMNS = ["corner", "level_dbfs", "sndr_db", "v2_peak_v"]
K2_COLUMNS = ["rc_factor", "k2_typical", "k2", "sndr_db", "v2_peak_v"]
RATIO_COLUMNS = ["corner", "rc_factor", "k2"]
TRIM_COLUMNS = ["code", "static_i", "static_q", "mismatch_pct"]
COMPARATOR_COLUMNS = ["corner", "overdrive_mv", "delay_ns"]
PHASE_COLUMNS = ["code"] + [f"{corner}_deg" for corner in CORNERS]


# TABLES

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def read_table(path, columns):
    """Rows of a result table: one comment line, the header, then values; text in the corner column only."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise MeasureError(f"{path}: expected a comment line, a header and at least one row")
    header = lines[1].split(",")
    if header != columns:
        raise MeasureError(f"{path}: header {lines[1]!r}, expected {','.join(columns)}")
    rows = []
    for line_number, fields in enumerate(csv.reader(lines[2:]), start=3):
        where = f"{path}:{line_number}"
        if len(fields) != len(columns):
            raise MeasureError(f"{where}: {len(fields)} fields, expected {len(columns)}")
        row = {}
        for name, field in zip(columns, fields):
            row[name] = field.strip() if name == "corner" else number(field, where)
        if "corner" in row and not row["corner"]:
            raise MeasureError(f"{where}: no corner")
        rows.append(row)
    return rows


def write_table(path, comment, columns, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[name] for name in columns])


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    params = {}
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{line_number}: unparsed line {line!r}")
        params[fields[0]] = number(fields[1], f"{path}:{line_number}")
    return params


def need(params, name, where):
    if name not in params:
        raise MeasureError(f"{where}: no {name}")
    return params[name]


# MAXIMUM STABLE AMPLITUDE

def maximum_stable_level(levels, sndrs, reference=REFERENCE_DBFS, drop=DROP_DB):
    """Highest level up to which SNDR stays within drop of the slope-1 line through the reference level.

    Returns the level, or None if the lowest level already falls, and whether a higher level fell.
    """
    pairs = sorted(zip(levels, sndrs))
    ordered = [level for level, _ in pairs]
    if len(set(ordered)) != len(ordered):
        raise MeasureError("a level is listed twice")
    at_reference = [sndr for level, sndr in pairs if level == reference]
    if not at_reference:
        raise MeasureError(f"no SNDR at the reference level of {reference:g} dBFS")
    stable = None
    for level, sndr in pairs:
        if sndr < at_reference[0] + (level - reference) - drop:
            return stable, True
        stable = level
    return stable, False


def level_summary(rows):
    corners = {}
    for row in rows:
        corners.setdefault(row["corner"], []).append(row)
    summary = []
    for corner, group in corners.items():
        levels = [row["level_dbfs"] for row in group]
        msa, limited = maximum_stable_level(levels, [row["sndr_db"] for row in group])
        peak = max(group, key=lambda row: row["sndr_db"])
        at_msa = next((row for row in group if row["level_dbfs"] == msa), None)
        summary.append({"corner": corner, "msa": msa, "limited": limited,
                        "sndr_at_msa": at_msa["sndr_db"] if at_msa else None,
                        "v2_at_msa": at_msa["v2_peak_v"] if at_msa else None,
                        "peak_sndr": peak["sndr_db"], "peak_level": peak["level_dbfs"]})
    return summary


def lowest_msa(summary):
    """The corner with the lowest MSA; a corner where no level works counts lowest."""
    return min(summary, key=lambda entry: -math.inf if entry["msa"] is None else entry["msa"])


def print_level_summary(summary):
    print(f"{'corner':<10} {'msa_dbfs':>9} {'sndr_db':>8} {'v2_peak_v':>10} {'best_sndr_db':>13} {'at_dbfs':>8}")
    for entry in summary:
        if entry["msa"] is None:
            print(f"{entry['corner']:<10} {'none':>9}")
            continue
        msa = f"{'>=' if not entry['limited'] else ''}{entry['msa']:g}"
        print(f"{entry['corner']:<10} {msa:>9} {entry['sndr_at_msa']:8.2f} {entry['v2_at_msa']:10.3f} "
              f"{entry['peak_sndr']:13.2f} {entry['peak_level']:8g}")
    worst = lowest_msa(summary)
    shown = "none" if worst["msa"] is None else f"{worst['msa']:g}"
    print(f"msa_dbfs = {shown} ({worst['corner']})")


# K2 SWEEP

def loop_delay(params, where):
    return max(need(params, f"decision_s_{path}", where) + need(params, f"dac1_delay_s_{path}", where)
               for path in PATHS)


def slowest(files):
    """The parameter file with the longest comparator plus DAC1 delay of either path, and that delay."""
    if not files:
        raise MeasureError("no parameter files")
    delays = [(loop_delay(read_params(path), path), str(path)) for path in files]
    delay, path = max(delays, key=lambda entry: entry[0])
    return path, delay


def loop_ratio(params, where):
    """k2 = I2 / (Gm step_v), both paths' mean."""
    return float(np.mean([need(params, f"i2_c2_{path}", where)
                          / (need(params, f"gm_c2_{path}", where) * need(params, f"step_v_{path}", where))
                          for path in PATHS]))


def rc_factor(typical, params, where):
    """Rdac C1 over typical, from the first integrator's step per clock."""
    return float(np.mean([need(typical, f"step_v_{path}", "typical") / need(params, f"step_v_{path}", where)
                          for path in PATHS]))


def k2_summary(rows, limit=SNDR_LIMIT_DB + MARGIN_DB):
    """Per k2 at typical Rdac C1, the worst SNDR over the RC factors, where it falls, and the largest v2."""
    groups = {}
    for row in rows:
        groups.setdefault(row["k2_typical"], []).append(row)
    factors = None
    summary = []
    for ratio in sorted(groups):
        group = groups[ratio]
        present = sorted(row["rc_factor"] for row in group)
        if len(set(present)) != len(present):
            raise MeasureError(f"k2 {ratio:g}: an RC factor is listed twice")
        if factors is None:
            factors = present
        elif present != factors:
            raise MeasureError(f"k2 {ratio:g}: RC factors {present}, other rows have {factors}")
        worst = min(group, key=lambda row: row["sndr_db"])
        summary.append({"k2_typical": ratio, "worst_sndr": worst["sndr_db"], "worst_factor": worst["rc_factor"],
                        "v2_peak": max(row["v2_peak_v"] for row in group), "passes": worst["sndr_db"] >= limit})
    return summary


def passing_spans(summary):
    spans = []
    for entry in summary:
        if entry["passes"]:
            if spans and spans[-1][2]:
                spans[-1][1] = entry["k2_typical"]
            else:
                spans.append([entry["k2_typical"], entry["k2_typical"], True])
        elif spans:
            spans[-1][2] = False
    return [(low, high) for low, high, _ in spans]


def present_design(ratios):
    typical = [row for row in ratios if row["corner"] == "typical"]
    if len(typical) != 1:
        raise MeasureError("the loop ratio table needs exactly one typical row")
    return typical[0]["k2"]


def print_k2_summary(summary, ratios, limit=SNDR_LIMIT_DB + MARGIN_DB):
    print(f"{'k2_typical':>10} {'worst_sndr_db':>14} {'at_rc':>6} {'v2_peak_v':>10}")
    for entry in summary:
        print(f"{entry['k2_typical']:10.2f} {entry['worst_sndr']:14.2f} {entry['worst_factor']:6.2f} "
              f"{entry['v2_peak']:10.3f}{'' if entry['passes'] else '  below'}")
    spans = passing_spans(summary)
    if spans:
        text = ", ".join(f"{low:.2f} to {high:.2f}" for low, high in spans)
        print(f"k2 at typical Rdac C1 with SNDR of at least {limit:g} dB over the RC range: {text}")
    else:
        print(f"no k2 keeps SNDR at {limit:g} dB or more over the RC range")
    best = max(summary, key=lambda entry: entry["worst_sndr"])
    print(f"best_k2_typical = {best['k2_typical']:.2f} (worst SNDR {best['worst_sndr']:.2f} dB)")
    design = present_design(ratios)
    below = [entry for entry in summary if entry["k2_typical"] <= design]
    above = [entry for entry in summary if entry["k2_typical"] >= design]
    print(f"present_k2_typical = {design:.3f}")
    if below and above:
        print(f"present design between swept k2 {below[-1]['k2_typical']:.2f} and {above[0]['k2_typical']:.2f}, "
              f"worst SNDR {below[-1]['worst_sndr']:.2f} and {above[0]['worst_sndr']:.2f} dB")
    else:
        print("present design outside the swept k2")
    for row in ratios:
        print(f"loop_ratio_{row['corner']} = {row['k2']:.3f} at Rdac C1 {row['rc_factor']:.3f} of typical")


# RECORDED TABLES

def trim_table(log):
    """Static-LO gain of both paths per code, and Q over I less 1 in %."""
    names = [f"static_{path}_{code}" for path in PATHS for code in range(32)]
    figures = read_figures(log, names)
    rows = []
    for code in range(32):
        static_i, static_q = figures[f"static_i_{code}"], figures[f"static_q_{code}"]
        if static_i == 0:
            raise MeasureError(f"{log}: static_i_{code} is zero")
        rows.append({"code": code, "static_i": static_i, "static_q": static_q,
                     "mismatch_pct": 100 * (static_q / static_i - 1)})
    return rows


def comparator_table(folder, corners):
    """Delay at each overdrive and corner from the comparator deck's logs under folder/CORNER."""
    rows = []
    for corner in corners:
        log = Path(folder) / corner / "spec" / "comparator" / corner / "run.log"
        figures = read_figures(log, [name for name, _ in OVERDRIVES])
        delays = [figures[name] for name, _ in OVERDRIVES]
        if not all(0 < delay < 50 for delay in delays):
            raise MeasureError(f"{log}: delays {delays} ns are not decisions")
        for name, overdrive in OVERDRIVES:
            rows.append({"corner": corner, "overdrive_mv": overdrive, "delay_ns": figures[name]})
    return rows


def phase_table(folder):
    """Phase of the Q path's input current against I's at each code, less that at code 16, in degrees.

    Reads the network_phase deck's logs under folder/CORNER at each of the four corners.
    """
    names = [f"phase_at_{code:02d}" for code in range(32)]
    columns = {}
    for corner in CORNERS:
        run = Path(folder) / corner
        if not run.is_dir():
            raise MeasureError(f"{run}: no network_phase run at {corner}")
        log = run / "spec" / "network_phase" / corner / "run.log"
        figures = read_figures(log, names)
        if figures["phase_at_16"] != 0:
            raise MeasureError(f"{log}: phase_at_16 is {figures['phase_at_16']:g}, not 0 against itself")
        columns[corner] = figures
    return [{"code": code, **{f"{corner}_deg": columns[corner][name] for corner in CORNERS}}
            for code, name in enumerate(names)]


# PLOTS

# matplotlib is imported only to draw, so the sweeps' summaries run without it.
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def figure(title):
    fig, axes = pyplot().subplots(figsize=(6.4, 4.0), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return fig, axes


def save(fig, path):
    from PIL import Image

    fig.tight_layout()
    fig.savefig(path, dpi=100)
    pyplot().close(fig)

    # A 64-color palette keeps a plot at well under half the size of matplotlib's RGBA file.
    with Image.open(path) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)


def note(axes, text, corner="lower left"):
    vertical, horizontal = corner.split()
    axes.text(0.01 if horizontal == "left" else 0.99, 0.02 if vertical == "lower" else 0.97, text,
              transform=axes.transAxes, fontsize=7, ha=horizontal, va="bottom" if vertical == "lower" else "top",
              bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})


def draw_spectrum(bits, output):
    i_bits, q_bits = spectrum.read_bits(bits)
    frequency, power, _ = spectrum.spectrum(i_bits, q_bits)
    sndr = spectrum.sndr_db(i_bits, q_bits, IF_HZ)
    order = np.argsort(frequency)
    frequency, power = frequency[order], power[order]
    shown = np.abs(frequency) <= 600e3
    fig, axes = figure("I+jQ spectrum at -6 dBFS, slow corner (model)")
    axes.axvspan(BAND_HZ[0] / 1e3, BAND_HZ[1] / 1e3, color="tab:green", alpha=0.12, label="band 65 to 265 kHz")
    axes.plot(frequency[shown] / 1e3, 10 * np.log10(power[shown] + 1e-30), linewidth=0.5, color="tab:blue")
    axes.axvline(IF_HZ / 1e3, color="tab:red", linestyle="--", linewidth=0.8, label="wanted, +165 kHz")
    axes.axvline(-IF_HZ / 1e3, color="tab:purple", linestyle=":", linewidth=0.8, label="image position, -165 kHz")
    axes.set_xlim(-600, 600)
    axes.set_ylim(-150, 0)
    axes.set_xlabel("frequency of I+jQ (kHz)")
    axes.set_ylabel(f"dBFS per bin ({spectrum.CLOCK_HZ / len(frequency):.0f} Hz)")
    axes.legend(fontsize=7, loc="upper left")
    note(axes, f"2^{int(round(math.log2(len(frequency))))} clocks, Blackman-Harris, SNDR {sndr:.1f} dB in band.\n"
               "The noise floor is an estimate: the model's input noise is sized from an ngspice .noise run.")
    save(fig, output)


def draw_sndr_level(table, output):
    rows = read_table(table, LEVEL_COLUMNS)
    summary = level_summary(rows)
    fig, axes = figure("SNDR against input level, 65 to 265 kHz (model)")
    for entry in summary:
        group = sorted((row for row in rows if row["corner"] == entry["corner"]), key=lambda row: row["level_dbfs"])
        line, = axes.plot([row["level_dbfs"] for row in group], [row["sndr_db"] for row in group],
                          marker=".", markersize=3, linewidth=0.9, label=entry["corner"])
        if entry["msa"] is not None:
            axes.plot(entry["msa"], entry["sndr_at_msa"], marker="o", fillstyle="none", color=line.get_color())
    axes.plot(-6, SNDR_LIMIT_DB, marker="x", color="black", linestyle="none", label="limit at -6 dBFS, slow")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.legend(fontsize=7, loc="upper left")
    note(axes, f"Circles mark the MSA, the highest level up to which SNDR stays within {DROP_DB:g} dB\n"
               f"of the slope-1 line through {REFERENCE_DBFS:g} dBFS. 2^15 clocks, code 16.", "lower right")
    save(fig, output)


def draw_k2_sweep(table, ratio_table, output):
    rows = read_table(table, K2_COLUMNS)
    summary = k2_summary(rows)
    design = present_design(read_table(ratio_table, RATIO_COLUMNS))
    fig, axes = figure("SNDR at -6 dBFS against k2, slowest loop delay (model)")
    for factor in sorted({row["rc_factor"] for row in rows}):
        group = sorted((row for row in rows if row["rc_factor"] == factor), key=lambda row: row["k2_typical"])
        axes.plot([row["k2_typical"] for row in group], [row["sndr_db"] for row in group],
                  marker=".", markersize=3, linewidth=0.9, label=f"Rdac C1 x {factor:g}")
    axes.plot([entry["k2_typical"] for entry in summary], [entry["worst_sndr"] for entry in summary],
              color="black", linewidth=1.6, label="worst")
    axes.axhline(SNDR_LIMIT_DB, color="tab:red", linewidth=0.8, label=f"limit, {SNDR_LIMIT_DB:g} dB")
    axes.axhline(SNDR_LIMIT_DB + MARGIN_DB, color="tab:red", linewidth=0.8, linestyle="--",
                 label=f"limit and {MARGIN_DB:g} dB margin")
    axes.axvline(design, color="tab:gray", linestyle=":", linewidth=1.0, label=f"present design, {design:.2f}")
    axes.set_xlabel("k2 = I2 / (Gm step_v) at typical Rdac C1")
    axes.set_ylabel("SNDR (dB)")
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    save(fig, output)


def draw_trim_codes(table, output):
    rows = read_table(table, TRIM_COLUMNS)
    fig, axes = figure("I/Q static gain mismatch against trim code, typical (ngspice front end)")
    axes.plot([row["code"] for row in rows], [row["mismatch_pct"] for row in rows], marker=".", linewidth=0.9)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("trim code")
    axes.set_ylabel("static Q / static I - 1 (%)")
    note(axes, "Static LO, from the code search of the model bench's front end.", "upper right")
    save(fig, output)


def draw_comparator_delay(table, output):
    rows = read_table(table, COMPARATOR_COLUMNS)
    fig, axes = figure("Comparator delay against overdrive (schematic)")
    for corner in dict.fromkeys(row["corner"] for row in rows):
        group = sorted((row for row in rows if row["corner"] == corner), key=lambda row: row["overdrive_mv"])
        axes.plot([row["overdrive_mv"] for row in group], [row["delay_ns"] for row in group],
                  marker="o", markersize=3, linewidth=0.9, label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("overdrive (mV)")
    axes.set_ylabel("delay (ns)")
    axes.legend(fontsize=7)
    save(fig, output)


def draw_network_phase(table, output):
    rows = read_table(table, PHASE_COLUMNS)
    codes = [row["code"] for row in rows]
    fig, axes = figure("Q against I input phase over the trim code (extracted network)")
    axes.axvspan(12, 20, color="tab:green", alpha=0.12, label="codes 12 to 20, input_phase_code")
    values = []
    for corner in CORNERS:
        phases = [row[f"{corner}_deg"] for row in rows]
        values += phases
        axes.plot(codes, phases, marker=".", markersize=3, linewidth=0.9, label=corner)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("trim code")
    axes.set_ylabel("phase against code 16 (deg)")

    # room above the curves for the legend and below them for the note
    span = max(values) - min(values) or 1.0
    axes.set_ylim(min(values) - 0.3 * span, max(values) + 0.45 * span)
    axes.legend(fontsize=7, loc="upper center", ncol=5)
    note(axes, "Input currents at 10.535 MHz, straight switches held on, C-only extraction.")
    save(fig, output)


# COMMANDS

def main(argv=None):
    parser = argparse.ArgumentParser(description="Result tables and datasheet plots of the model sweeps.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("level-summary", help="MSA per corner of an SNDR-against-level table")
    command.add_argument("table")
    command = commands.add_parser("slowest", help="parameter file with the longest loop delay")
    command.add_argument("files", nargs="+")
    command = commands.add_parser("loop-ratio", help="table of the present k2 at each corner")
    command.add_argument("--typical", required=True)
    command.add_argument("--output", required=True)
    command.add_argument("--run", required=True, help="words for the table's first line")
    command.add_argument("params", nargs="+", help="CORNER=FILE")
    command = commands.add_parser("k2-summary", help="k2 that hold SNDR over the RC range")
    command.add_argument("table")
    command.add_argument("ratios")
    command = commands.add_parser("record-trim", help="static table of a front-end log")
    command.add_argument("log")
    command.add_argument("--output", required=True)
    command.add_argument("--run", required=True)
    command = commands.add_parser("record-comparator", help="comparator delays of signoff sim runs")
    command.add_argument("folder", help="holds CORNER/spec/comparator/CORNER/run.log")
    command.add_argument("--corners", nargs="+", default=list(CORNERS))
    command.add_argument("--output", required=True)
    command = commands.add_parser("record-phase", help="network phase over the codes of signoff sim runs")
    command.add_argument("folder", help="holds CORNER/spec/network_phase/CORNER/run.log for the four corners")
    command.add_argument("--output", required=True)
    command.add_argument("--run", required=True, help="words for the table's first line")
    command = commands.add_parser("draw", help="the datasheet's PNGs")
    command.add_argument("--bits", required=True, help="2^15-clock record at -6 dBFS, slow corner")
    command.add_argument("--results", default=str(ROOT / "doc" / "results"))
    command.add_argument("--output", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "level-summary":
            print_level_summary(level_summary(read_table(arguments.table, LEVEL_COLUMNS)))
        elif arguments.command == "slowest":
            path, delay = slowest(arguments.files)
            print(f"slowest = {path}")
            print(f"loop_delay_ns = {delay * 1e9:.4f}")
        elif arguments.command == "loop-ratio":
            typical = read_params(arguments.typical)
            rows = []
            for pair in arguments.params:
                corner, _, path = pair.partition("=")
                if not corner or not path:
                    raise MeasureError(f"{pair!r} is not CORNER=FILE")
                params = read_params(path)
                rows.append({"corner": corner, "rc_factor": round(rc_factor(typical, params, path), 4),
                             "k2": round(loop_ratio(params, path), 4)})
            write_table(arguments.output, f"doc/plots.py loop-ratio, {arguments.run}", RATIO_COLUMNS, rows)
        elif arguments.command == "k2-summary":
            print_k2_summary(k2_summary(read_table(arguments.table, K2_COLUMNS)),
                             read_table(arguments.ratios, RATIO_COLUMNS))
        elif arguments.command == "record-trim":
            rows = trim_table(arguments.log)
            for row in rows:
                row["mismatch_pct"] = round(row["mismatch_pct"], 5)
            write_table(arguments.output, f"doc/plots.py record-trim, {arguments.run}", TRIM_COLUMNS, rows)
        elif arguments.command == "record-comparator":
            rows = comparator_table(arguments.folder, arguments.corners)
            write_table(arguments.output, "doc/plots.py record-comparator, signoff sim comparator at "
                        f"{', '.join(arguments.corners)} on the schematic", COMPARATOR_COLUMNS, rows)
        elif arguments.command == "record-phase":
            rows = phase_table(arguments.folder)
            write_table(arguments.output, f"doc/plots.py record-phase, signoff sim network_phase at "
                        f"{', '.join(CORNERS)} on the extracted network, {arguments.run}", PHASE_COLUMNS, rows)
        else:
            results, output = Path(arguments.results), Path(arguments.output)
            draw_spectrum(arguments.bits, output / "spectrum.png")
            draw_sndr_level(results / "sndr_level.csv", output / "sndr_level.png")
            draw_k2_sweep(results / "k2_sweep.csv", results / "loop_ratio.csv", output / "k2_sweep.png")
            draw_trim_codes(results / "trim_codes.csv", output / "trim_codes.png")
            draw_comparator_delay(results / "comparator_delay.csv", output / "comparator_delay.png")
            draw_network_phase(results / "network_phase.csv", output / "network_phase.png")
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
