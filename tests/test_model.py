"""Known answers of the pair model, built by make model."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import spectrum

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "dawif_run"
IDEAL = ROOT / "tests" / "cases" / "model_ideal.params"
CLOCK_HZ = 21.07e6
IF_HZ = 165e3
WANTED_HZ, IMAGE_HZ = 10.7e6, 10.37e6
CLOCKS = 2**17
SETTLE = 1024


def run_model(tmp_path, name, extra_parameters=(), clocks=CLOCKS, **plusargs):
    """I and Q of one model run on the ideal pair with some parameters changed."""
    if not MODEL.exists():
        raise FileNotFoundError(f"{MODEL} is missing; run make model first")
    params = tmp_path / f"{name}.params"
    params.write_text(IDEAL.read_text() + "".join(f"{key} {value}\n" for key, value in extra_parameters))
    bits = tmp_path / f"{name}.bits"
    arguments = [str(MODEL), f"+params={params}", f"+clocks={clocks}", f"+settle={SETTLE}", f"+bits={bits}"]
    arguments += [f"+{key}={value}" for key, value in plusargs.items()]
    subprocess.run(arguments, check=True, capture_output=True, timeout=120)
    return spectrum.read_bits(bits, clocks)


def tones(tmp_path, name, frequency, extra_parameters=(), lo_error_deg=0.0):
    streams = run_model(tmp_path, name, extra_parameters, tone_hz=frequency, level_dbfs=-6,
                        lo_error_deg=lo_error_deg)
    return spectrum.complex_tones(*streams, IF_HZ)


def rejection_db(wanted, image):
    return 20 * np.log10(abs(wanted) / abs(image))


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    """The ideal pair's own wanted tone and its image leak at +165 kHz, with no LO error.

    The ideal pair leaks about -88 dB of the image into +165 kHz by itself: the image's
    sum products at fs - 165 kHz and fs + 165 kHz, which the sampled loop folds back. That
    vector adds to the leak of any error, so the known answers below take it out
    coherently, from runs on the same stimulus.
    """
    folder = tmp_path_factory.mktemp("ideal")
    wanted, _ = tones(folder, "wanted", WANTED_HZ)
    leak, _ = tones(folder, "image", IMAGE_HZ)
    return wanted, leak


def error_rejection(tmp_path, ideal, name, extra_parameters=(), lo_error_deg=0.0):
    wanted, ideal_leak = ideal
    leak, _ = tones(tmp_path, name, IMAGE_HZ, extra_parameters, lo_error_deg)
    return rejection_db(wanted, leak - ideal_leak)


# IMAGE REJECTION

def test_ideal_pair_leak_is_small(ideal):
    wanted, leak = ideal
    assert rejection_db(wanted, leak) > 80


@pytest.mark.parametrize("direction", [1, -1])
def test_lo_error_alone(tmp_path, ideal, direction):
    assert error_rejection(tmp_path, ideal, "lo", lo_error_deg=0.1 * direction) == pytest.approx(61.2, abs=0.3)


@pytest.mark.parametrize("gain_i, gain_q", [(1.0, 1.002), (1.002, 1.0)])
def test_gain_mismatch_alone(tmp_path, ideal, gain_i, gain_q):
    parameters = [("gain_i", gain_i), ("gain_q", gain_q)]
    assert error_rejection(tmp_path, ideal, "gain", parameters) == pytest.approx(60.0, abs=0.3)


@pytest.mark.parametrize("path_phase", [0.05, -0.05])
def test_path_phase_with_lo_error_both_ways(tmp_path, ideal, path_phase):
    parameters = [("phase_deg_q", path_phase)]
    same = error_rejection(tmp_path, ideal, "same", parameters, 0.1 * np.sign(path_phase))
    opposite = error_rejection(tmp_path, ideal, "opposite", parameters, -0.1 * np.sign(path_phase))
    assert same == pytest.approx(57.7, abs=0.3)
    assert opposite == pytest.approx(67.2, abs=0.3)
    assert min(same, opposite) == pytest.approx(57.7, abs=0.3)


@pytest.mark.xfail(strict=True, reason="listed miss: the ideal pair's own -88 dB alias leak adds to the "
                   "LO error's, so the direct reading is 61.7 dB one way and 60.8 dB the other")
def test_lo_error_direct_reading(tmp_path, ideal):
    wanted, _ = ideal
    readings = [rejection_db(wanted, tones(tmp_path, f"direct{index}", IMAGE_HZ, lo_error_deg=shift)[0])
                for index, shift in enumerate((0.1, -0.1))]
    assert min(readings) == pytest.approx(61.2, abs=0.3)


def test_swapped_lo_order_puts_wanted_tone_at_negative_frequency(tmp_path):
    positive, negative = tones(tmp_path, "swapped", WANTED_HZ, [("lo_order", -1)])
    assert abs(negative) > 100 * abs(positive)
    assert 20 * np.log10(abs(negative)) == pytest.approx(-6.0, abs=0.2)


# NOISE AGAINST A REFERENCE MODULATOR

def reference_modulator(clocks, settle, parameters, frequency, amplitude):
    """I and Q of the ideal loop, written as a clocked difference equation.

    Each path's input charge per clock is the tone integrated exactly over its half-clock
    LO window (I in the second half, Q in the first), and taken as spread evenly over that
    half when the second integrator sums the first. The DAC switches at the clock edge.
    """
    period = 1 / CLOCK_HZ
    scale = 1 / (0.5 * np.sqrt(2) / np.pi)
    omega = 2 * np.pi * frequency
    total = clocks + settle
    starts = np.arange(total) * period
    sign = np.where(np.arange(total) % 2 == 0, 1.0, -1.0)

    def window_charge(start):
        return amplitude * scale * (np.sin(omega * (start + period / 2)) - np.sin(omega * start)) / omega

    charges = {"i": sign * window_charge(starts + period / 2), "q": sign * window_charge(starts)}
    centre = {"i": 0.25, "q": 0.75}
    streams = {}
    for path, charge in charges.items():
        step = parameters[f"step_v_{path}"]
        gm_c2 = parameters[f"gm_c2_{path}"]
        i2_c2 = parameters[f"i2_c2_{path}"]
        v1 = v2 = 0.0
        bits = np.empty(total)
        for clock in range(total):
            bit = 1.0 if v2 > 0 else -1.0
            bits[clock] = bit
            area = period * v1 + step * (centre[path] * charge[clock] - 0.5 * bit * period)
            v2 += gm_c2 * area - i2_c2 * period * bit
            v1 += step / period * (charge[clock] - bit * period)
        streams[path] = bits[settle:]
    return streams["i"], streams["q"]


def in_band_noise_db(i, q, tone):
    frequency, power, _ = spectrum.spectrum(i, q)
    band = (frequency >= 65e3) & (frequency <= 265e3)
    _, near = spectrum.tone_power(frequency, power, tone, 5 * CLOCK_HZ / len(frequency))
    return 10 * np.log10(np.sum(power[band & ~near]))


def test_in_band_noise_agrees_with_reference(tmp_path):
    clocks = 2**15
    parameters = {}
    for line in IDEAL.read_text().splitlines():
        name, value = line.split()
        parameters[name] = float(value)
    model = run_model(tmp_path, "noise", clocks=clocks, tone_hz=WANTED_HZ, level_dbfs=-6)
    amplitude = 0.5 * 10 ** (-6 / 20)
    reference = reference_modulator(clocks, SETTLE, parameters, WANTED_HZ, amplitude)
    model_noise = in_band_noise_db(*model, IF_HZ)
    reference_noise = in_band_noise_db(*reference, IF_HZ)
    assert model_noise == pytest.approx(reference_noise, abs=2.0)
    assert spectrum.complex_tones(*reference, IF_HZ)[0] == pytest.approx(
        spectrum.complex_tones(*model, IF_HZ)[0], rel=0.05)
