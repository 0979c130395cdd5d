"""Figures of the pair bench from its waveform file."""

import argparse
import sys

import numpy as np

from .loop import dac1_step, dac2_ratio, swing
from .spectrum import read_bits
from .tone import amplitude_error, bitstream_tone, quadrature_error
from .waveform import MeasureError, read_wrdata, sample_bits, supply_power

PATHS = ("i", "q")


def measure(path, clock_period, first_edge, settle, clocks, tone, expected, sample_at=0.75, internal=None):
    wave = read_wrdata(path, ["v(outi)", "v(outq)", "v(vdd)", "i(vvdd)"])
    time = wave["time"]
    threshold = 0.5 * float(np.median(wave["v(vdd)"][time > first_edge]))

    # BITS
    edges = first_edge + clock_period * np.arange(settle + clocks)
    instants = edges + sample_at * clock_period
    figures = {}
    phases = {}
    streams = {}
    for path_name in PATHS:
        bits = sample_bits(time, wave[f"v(out{path_name})"], instants, threshold)[settle:]
        amplitude, phase = bitstream_tone(bits, clock_period, tone, edges[settle])
        figures[f"amplitude_{path_name}"] = amplitude
        figures[f"amplitude_{path_name}_dbfs"] = 20 * np.log10(amplitude)
        figures[f"phase_{path_name}_deg"] = phase
        figures[f"ones_density_{path_name}"] = float(np.mean(bits > 0))
        phases[path_name] = phase
        streams[path_name] = bits

    # ERRORS AND POWER
    figures["quadrature_error_deg"] = quadrature_error(phases["i"], phases["q"])
    figures["amplitude_error_db"] = amplitude_error([figures["amplitude_i"], figures["amplitude_q"]], expected)
    start, stop = edges[settle], edges[-1] + clock_period
    figures["power_mw"] = 1e3 * supply_power(time, wave["v(vdd)"], wave["i(vvdd)"], start, stop)
    if internal is not None:
        figures.update(measure_loop(internal, instants[settle:], streams, tone, start, stop))
    return figures


def measure_loop(path, instants, streams, tone, start, stop):
    """v1 step, I2/Gm, loop ratio and v2 swing of each path; instants and bits of the measured clocks."""
    names = [f"v(xdut.xpath{path_name}.{node})" for path_name in PATHS for node in ("v1p", "v1n", "v2p", "v2n")]
    wave = read_wrdata(path, names)
    time = wave["time"]
    figures = {}
    for path_name in PATHS:
        node = f"v(xdut.xpath{path_name}."
        v1 = wave[node + "v1p)"] - wave[node + "v1n)"]
        v2 = wave[node + "v2p)"] - wave[node + "v2n)"]
        step = dac1_step(time, v1, instants[:-1], streams[path_name], tone)
        ratio = dac2_ratio(time, v1, v2, instants[:-1], streams[path_name])
        peak, high, low = swing(time, wave[node + "v2p)"], wave[node + "v2n)"], start, stop)
        figures[f"v1_step_{path_name}_mv"] = 1e3 * step
        figures[f"i2_over_gm_{path_name}_mv"] = 1e3 * ratio
        figures[f"loop_ratio_{path_name}"] = ratio / step
        figures[f"v2_peak_diff_{path_name}_mv"] = 1e3 * peak
        figures[f"v2_max_{path_name}_v"] = high
        figures[f"v2_min_{path_name}_v"] = low

    # BOTH PATHS
    figures["v1_step_mv"] = float(np.mean([figures[f"v1_step_{name}_mv"] for name in PATHS]))
    figures["i2_over_gm_mv"] = float(np.mean([figures[f"i2_over_gm_{name}_mv"] for name in PATHS]))
    figures["loop_ratio"] = float(np.mean([figures[f"loop_ratio_{name}"] for name in PATHS]))
    figures["v2_peak_diff_mv"] = max(figures[f"v2_peak_diff_{name}_mv"] for name in PATHS)
    figures["v2_max_v"] = max(figures[f"v2_max_{name}_v"] for name in PATHS)
    figures["v2_min_v"] = min(figures[f"v2_min_{name}_v"] for name in PATHS)
    return figures


def model_agreement(path, figures, clock_period, clocks, tone):
    """The model's filtered tone amplitudes, and the larger of their distances in dB from the pair's."""
    model = dict(zip(PATHS, read_bits(path, clocks)))
    agreement = {}
    for path_name in PATHS:
        amplitude, _ = bitstream_tone(model[path_name], clock_period, tone, 0.0)
        agreement[f"model_amplitude_{path_name}_dbfs"] = 20 * np.log10(amplitude)
    agreement["model_agreement_db"] = max(
        abs(agreement[f"model_amplitude_{path_name}_dbfs"] - figures[f"amplitude_{path_name}_dbfs"])
        for path_name in PATHS)
    return agreement


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--clock-period", type=float, required=True, help="s")
    parser.add_argument("--first-edge", type=float, required=True, help="s, rising clock edge of bit 0")
    parser.add_argument("--settle", type=int, default=64, help="clocks before the measured ones")
    parser.add_argument("--clocks", type=int, default=384, help="measured clocks")
    parser.add_argument("--tone", type=float, required=True, help="Hz, near-zero IF")
    parser.add_argument("--expected", type=float, required=True, help="tone amplitude over full scale")
    parser.add_argument("--internal", help="waveform of the integrator outputs, for the loop figures")
    parser.add_argument("--model", help="the pair model's bits over the measured clocks, same stimulus")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.waveform, arguments.clock_period, arguments.first_edge,
                          arguments.settle, arguments.clocks, arguments.tone, arguments.expected,
                          internal=arguments.internal)
        if arguments.model:
            figures.update(model_agreement(arguments.model, figures, arguments.clock_period,
                                           arguments.clocks, arguments.tone))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
