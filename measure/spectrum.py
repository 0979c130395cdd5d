"""Figures of the pair model's I and Q bitstreams: tones of I+jQ, image rejection, SNDR and IM3."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .tone import sinc3, sinc3_gain
from .waveform import MeasureError

CLOCK_HZ = 21.07e6
DECIMATION = 16


def read_bits(path, clocks=None):
    """I and Q as +-1 arrays from a file of lines "bit_i bit_q"."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such bitstream file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or any(field not in ("0", "1") for field in fields):
            raise MeasureError(f"{path}:{number}: expected two bits, got {line!r}")
        rows.append((int(fields[0]), int(fields[1])))
    if not rows:
        raise MeasureError(f"{path}: empty bitstream file")
    if clocks is not None and len(rows) != clocks:
        raise MeasureError(f"{path}: {len(rows)} clocks, {clocks} were asked for")
    bits = 2.0 * np.array(rows, dtype=float) - 1.0
    return bits[:, 0], bits[:, 1]


def complex_tones(i_bits, q_bits, frequency, clock_hz=CLOCK_HZ, decimation=DECIMATION):
    """Complex amplitudes of I+jQ at +frequency and -frequency, after the sinc3.

    Both tones and an offset are fitted together by least squares to the decimated words,
    and each is divided by the sinc3's gain at the tone.
    """
    i_bits = np.asarray(i_bits, dtype=float)
    q_bits = np.asarray(q_bits, dtype=float)
    if i_bits.shape != q_bits.shape or i_bits.ndim != 1:
        raise MeasureError("I and Q must be bitstreams of equal length")
    if not np.all(np.isin(i_bits, (-1.0, 1.0))) or not np.all(np.isin(q_bits, (-1.0, 1.0))):
        raise MeasureError("a bitstream holds values other than +-1")
    words_i, index = sinc3(i_bits, decimation)
    words_q, _ = sinc3(q_bits, decimation)
    words = words_i + 1j * words_q
    times = index / clock_hz
    if frequency * (times[-1] - times[0]) < 4:
        raise MeasureError("the record holds fewer than four periods of the tone")
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.exp(1j * omega * times), np.exp(-1j * omega * times), np.ones_like(times)])
    (positive, negative, _), *_ = np.linalg.lstsq(basis, words, rcond=None)
    gain = sinc3_gain(frequency, clock_hz, decimation)
    return positive / gain, negative / gain


def image_rejection_db(wanted_bits, image_bits, frequency, clock_hz=CLOCK_HZ):
    """The +frequency tone of the wanted run over the +frequency tone of the image run, in dB."""
    wanted, _ = complex_tones(*wanted_bits, frequency, clock_hz)
    image, main = complex_tones(*image_bits, frequency, clock_hz)
    if abs(wanted) < 10 * abs(image):
        raise MeasureError(f"the wanted tone {abs(wanted):.3g} is not above the image {abs(image):.3g}")
    if abs(main) < 10 * abs(image):
        raise MeasureError("the image run's tone is not at -frequency, so the LO order is swapped")
    return float(20 * np.log10(abs(wanted) / abs(image)))


def spectrum(i_bits, q_bits, clock_hz=CLOCK_HZ):
    """Power spectrum of I+jQ with a Blackman-Harris window, in full-scale units per bin."""
    z = np.asarray(i_bits, dtype=float) + 1j * np.asarray(q_bits, dtype=float)
    count = len(z)
    if count < 2**15:
        raise MeasureError(f"a spectrum needs at least 2^15 clocks, got {count}")
    n = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / count) + 0.14128 * np.cos(4 * np.pi * n / count)
              - 0.01168 * np.cos(6 * np.pi * n / count))
    power = np.abs(np.fft.fft(z * window)) ** 2 / np.sum(window) ** 2
    frequency = np.fft.fftfreq(count, 1 / clock_hz)
    return frequency, power, window


def tone_power(frequency, power, tone, half_width):
    near = np.abs(frequency - tone) <= half_width
    return float(np.sum(power[near])), near


def sndr_db(i_bits, q_bits, tone, low=65e3, high=265e3, clock_hz=CLOCK_HZ):
    """Tone over everything else from low to high of I+jQ, from a windowed record."""
    frequency, power, _ = spectrum(i_bits, q_bits, clock_hz)
    half_width = 5 * clock_hz / len(frequency)
    if not low + half_width < tone < high - half_width:
        raise MeasureError(f"the tone at {tone:.0f} Hz is not inside {low:.0f} to {high:.0f} Hz")
    band = (frequency >= low) & (frequency <= high)
    signal, near = tone_power(frequency, power, tone, half_width)
    rest = float(np.sum(power[band & ~near]))
    if signal <= 0 or rest <= 0:
        raise MeasureError("no signal or no noise in band")
    return float(10 * np.log10(signal / rest))


def im3_dbc(i_bits, q_bits, first, second, clock_hz=CLOCK_HZ):
    """Smaller of the two tones over the larger third-order product, in dB."""
    frequency, power, _ = spectrum(i_bits, q_bits, clock_hz)
    half_width = 5 * clock_hz / len(frequency)
    if abs(second - first) < 2 * half_width:
        raise MeasureError("the two tones are closer than the window resolves")
    tones = [tone_power(frequency, power, tone, half_width)[0] for tone in (first, second)]
    products = [tone_power(frequency, power, tone, half_width)[0]
                for tone in (2 * first - second, 2 * second - first)]
    if min(products) <= 0:
        raise MeasureError("a product bin holds no power")
    return float(10 * np.log10(min(tones) / max(products)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=("tone", "image", "sndr", "im3"))
    parser.add_argument("files", nargs="+", help="bitstream files")
    parser.add_argument("--tone", type=float, default=165e3, help="Hz of I+jQ")
    parser.add_argument("--second", type=float, help="Hz of I+jQ, second tone of the IM3 test")
    parser.add_argument("--clocks", type=int, help="clocks that each file must hold")
    arguments = parser.parse_args(argv)
    try:
        streams = [read_bits(path, arguments.clocks) for path in arguments.files]
        if arguments.figure == "tone":
            positive, negative = complex_tones(*streams[0], arguments.tone)
            print(f"tone_dbfs = {20 * np.log10(abs(positive)):.4f}")
            print(f"tone_phase_deg = {np.degrees(np.angle(positive)):.4f}")
            print(f"mirror_dbfs = {20 * np.log10(abs(negative)):.4f}")
        elif arguments.figure == "image":
            if len(streams) != 2:
                raise MeasureError("image rejection needs the wanted and the image run")
            print(f"image_rejection_db = {image_rejection_db(streams[0], streams[1], arguments.tone):.4f}")
        elif arguments.figure == "sndr":
            print(f"sndr_db = {sndr_db(*streams[0], arguments.tone):.4f}")
        else:
            if arguments.second is None:
                raise MeasureError("the IM3 test needs --second")
            print(f"im3_dbc = {im3_dbc(*streams[0], arguments.tone, arguments.second):.4f}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
