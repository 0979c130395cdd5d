"""Figures of the pair bench from its waveform file."""

import argparse
import sys

import numpy as np

from .tone import amplitude_error, bitstream_tone, quadrature_error
from .waveform import MeasureError, read_wrdata, sample_bits, supply_power


def measure(path, clock_period, first_edge, settle, clocks, tone, expected, sample_at=0.75):
    wave = read_wrdata(path, ["v(outi)", "v(outq)", "v(vdd)", "i(vvdd)"])
    time = wave["time"]
    threshold = 0.5 * float(np.median(wave["v(vdd)"][time > first_edge]))

    # BITS
    edges = first_edge + clock_period * np.arange(settle + clocks)
    instants = edges + sample_at * clock_period
    figures = {}
    phases = {}
    for path_name in ("i", "q"):
        bits = sample_bits(time, wave[f"v(out{path_name})"], instants, threshold)[settle:]
        amplitude, phase = bitstream_tone(bits, clock_period, tone, edges[settle])
        figures[f"amplitude_{path_name}"] = amplitude
        figures[f"amplitude_{path_name}_dbfs"] = 20 * np.log10(amplitude)
        figures[f"phase_{path_name}_deg"] = phase
        figures[f"ones_density_{path_name}"] = float(np.mean(bits > 0))
        phases[path_name] = phase

    # ERRORS AND POWER
    figures["quadrature_error_deg"] = quadrature_error(phases["i"], phases["q"])
    figures["amplitude_error_db"] = amplitude_error([figures["amplitude_i"], figures["amplitude_q"]], expected)
    start, stop = edges[settle], edges[-1] + clock_period
    figures["power_mw"] = 1e3 * supply_power(time, wave["v(vdd)"], wave["i(vvdd)"], start, stop)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--clock-period", type=float, required=True, help="s")
    parser.add_argument("--first-edge", type=float, required=True, help="s, rising clock edge of bit 0")
    parser.add_argument("--settle", type=int, default=64, help="clocks before the measured ones")
    parser.add_argument("--clocks", type=int, default=384, help="measured clocks")
    parser.add_argument("--tone", type=float, required=True, help="Hz, near-zero IF")
    parser.add_argument("--expected", type=float, required=True, help="tone amplitude over full scale")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.waveform, arguments.clock_period, arguments.first_edge,
                          arguments.settle, arguments.clocks, arguments.tone, arguments.expected)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
