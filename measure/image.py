"""Figures of the image run, the transistor pair against the model with Q's LO late."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from .model_parameters import read_figures, read_tables
from .spectrum import read_bits
from .tone import bitstream_tone, wrap_degrees
from .waveform import MeasureError, read_wrdata, sample_bits

CODES = (16, 20)
STUCK_DENSITY = 0.05        # a path whose ones density lies outside this margin of 0 or 1 is stuck

RECORD_COLUMNS = ["code", "rin_scale", "static_mismatch_pct", "front_end_gain_pct", "front_end_phase_deg",
                  "transistor_db", "model_db", "difference_db", "transistor_quadrature_deg",
                  "model_quadrature_deg", "transistor_cpu_minutes"]
LOG_NAMES = {
    "rin_scale": "rin_scale_{code}",
    "static_mismatch_pct": "static_mismatch_{code}_pct",
    "front_end_gain_pct": "front_end_gain_{code}_pct",
    "front_end_phase_deg": "front_end_phase_{code}_deg",
    "transistor_db": "transistor_image_{code}_db",
    "model_db": "model_image_{code}_db",
    "difference_db": "image_difference_{code}_db",
    "transistor_quadrature_deg": "transistor_quadrature_{code}_deg",
    "model_quadrature_deg": "model_quadrature_{code}_deg",
    "transistor_cpu_minutes": "transistor_cpu_{code}_minutes",
}
RUN_NAMES = ["lo_error_deg", "lo_delay_ps", "settle_clocks", "transistor_clocks", "model_clocks",
             "cpu_minutes", "wall_minutes"]
AGREEMENT_DB = 1.0
MIN_CLOCKS = 2048


# TRANSISTOR BITSTREAMS

def waveform_bits(path, clock_period, first_edge, settle, clocks, sample_at=0.75):
    """outi and outq as +-1 over the measured clocks, read as the pair bench reads them."""
    wave = read_wrdata(path, ["v(outi)", "v(outq)", "v(vdd)"])
    time = wave["time"]
    after = time > first_edge
    if not np.any(after):
        raise MeasureError(f"{path}: the waveform ends before the first clock edge")
    threshold = 0.5 * float(np.median(wave["v(vdd)"][after]))
    if threshold <= 0:
        raise MeasureError(f"{path}: the supply never came up")
    edges = first_edge + clock_period * np.arange(settle + clocks)
    instants = edges + sample_at * clock_period
    streams = []
    for name in ("i", "q"):
        bits = sample_bits(time, wave[f"v(out{name})"], instants, threshold)[settle:]
        density = float(np.mean(bits > 0))
        if not STUCK_DENSITY < density < 1 - STUCK_DENSITY:
            raise MeasureError(f"{path}: out{name} is stuck, ones density {density:.3f}")
        streams.append(bits)
    return streams[0], streams[1]


def write_bits(path, i_bits, q_bits):
    """A bitstream file of lines "bit_i bit_q", as the model writes it."""
    lines = [f"{int(i > 0)} {int(q > 0)}" for i, q in zip(i_bits, q_bits)]
    Path(path).write_text("\n".join(lines) + "\n")


# QUADRATURE

def quadrature(i_bits, q_bits, clock_period, tone):
    """Signed phase(I) - phase(Q) - 90 degrees and both tones over full scale.

    Q lags I by 90 degrees at the near-zero IF, so Q's LO moved later reads negative.
    """
    amplitude_i, phase_i = bitstream_tone(i_bits, clock_period, tone, 0.0)
    amplitude_q, phase_q = bitstream_tone(q_bits, clock_period, tone, 0.0)
    if min(amplitude_i, amplitude_q) < 0.01:
        raise MeasureError(f"no tone at {tone:.0f} Hz: amplitudes {amplitude_i:.3g} and {amplitude_q:.3g}")
    return wrap_degrees(phase_i - phase_q - 90.0), amplitude_i, amplitude_q


# STATIC MISMATCH

def static_mismatch(search_log, code):
    """Q over I of the code search's static table at one code, in percent, signed."""
    if not 0 <= code < 32:
        raise MeasureError(f"code {code} is not a trim code")
    tables = read_tables(search_log)
    return float(100 * (tables["q"][code] / tables["i"][code] - 1))


# RECORDED TABLE

def record(log, output, run):
    """The bench's figures at both codes into a CSV table; returns its rows and the run's figures."""
    names = list(RUN_NAMES)
    for code in CODES:
        names += [pattern.format(code=code) for pattern in LOG_NAMES.values()]
    figures = read_figures(log, names)
    if figures["transistor_clocks"] < MIN_CLOCKS:
        raise MeasureError(f"{log}: the transistors ran {int(figures['transistor_clocks'])} measured clocks, "
                           f"fewer than the {MIN_CLOCKS} that the image needs above the record's noise")
    rows = []
    for code in CODES:
        row = {"code": code}
        row.update({column: figures[pattern.format(code=code)] for column, pattern in LOG_NAMES.items()})
        difference = row["model_db"] - row["transistor_db"]
        if not math.isclose(difference, row["difference_db"], abs_tol=1e-3):
            raise MeasureError(f"{log}: code {code} prints a difference of {row['difference_db']} dB "
                               f"where its figures differ by {difference:.4f} dB")
        rows.append(row)
    comment = (f"make image at typical without mismatch, {run}, Q's LO late by {figures['lo_error_deg']:.4f} "
               f"degree ({figures['lo_delay_ps']:.2f} ps), transistors {int(figures['transistor_clocks'])} "
               f"clocks after {int(figures['settle_clocks'])}, model {int(figures['model_clocks'])} clocks, "
               f"static mismatch at 27 C and 1.8 V, {figures['cpu_minutes']:.1f} CPU and "
               f"{figures['wall_minutes']:.1f} wall minutes")
    with open(output, "w") as handle:
        handle.write(f"# {comment}\n")
        handle.write(",".join(RECORD_COLUMNS) + "\n")
        for row in rows:
            handle.write(",".join(str(row["code"]) if column == "code" else f"{row[column]:.6g}"
                                  for column in RECORD_COLUMNS) + "\n")
    return rows, figures


# COMMANDS

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("bits", help="a pair waveform's outputs into a bitstream file")
    command.add_argument("waveform")
    command.add_argument("--clock-period", type=float, required=True, help="s")
    command.add_argument("--first-edge", type=float, required=True, help="s, rising clock edge of bit 0")
    command.add_argument("--settle", type=int, required=True, help="clocks before the measured ones")
    command.add_argument("--clocks", type=int, required=True, help="measured clocks")
    command.add_argument("--output", required=True)

    command = commands.add_parser("quadrature", help="signed quadrature error of a bitstream file")
    command.add_argument("bits")
    command.add_argument("--clock-period", type=float, required=True, help="s")
    command.add_argument("--tone", type=float, required=True, help="Hz, near-zero IF")
    command.add_argument("--clocks", type=int, help="clocks that the file must hold")

    command = commands.add_parser("mismatch", help="static I/Q mismatch of the code search at one code")
    command.add_argument("search_log")
    command.add_argument("--code", type=int, required=True)

    command = commands.add_parser("record", help="the bench's figures into the recorded table")
    command.add_argument("log", help="the image bench's command log")
    command.add_argument("--output", required=True)
    command.add_argument("--run", required=True, help="words for the table's first line")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "bits":
            if arguments.settle < 0 or arguments.clocks <= 0:
                raise MeasureError("settle must be at least 0 and clocks at least 1")
            i_bits, q_bits = waveform_bits(arguments.waveform, arguments.clock_period, arguments.first_edge,
                                           arguments.settle, arguments.clocks)
            write_bits(arguments.output, i_bits, q_bits)
            print(f"ones_density_i = {np.mean(i_bits > 0):.4f}")
            print(f"ones_density_q = {np.mean(q_bits > 0):.4f}")
        elif arguments.command == "quadrature":
            error, amplitude_i, amplitude_q = quadrature(*read_bits(arguments.bits, arguments.clocks),
                                                         arguments.clock_period, arguments.tone)
            print(f"quadrature_deg = {error:.4f}")
            print(f"amplitude_i_dbfs = {20 * np.log10(amplitude_i):.4f}")
            print(f"amplitude_q_dbfs = {20 * np.log10(amplitude_q):.4f}")
        elif arguments.command == "mismatch":
            print(f"mismatch_pct = {static_mismatch(arguments.search_log, arguments.code):.6f}")
        else:
            rows, _ = record(arguments.log, arguments.output, arguments.run)
            for row in rows:
                verdict = "within" if abs(row["difference_db"]) <= AGREEMENT_DB else "outside"
                print(f"code {row['code']}: transistors {row['transistor_db']:.2f} dB, model {row['model_db']:.2f} dB, "
                      f"{verdict} {AGREEMENT_DB:g} dB")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
