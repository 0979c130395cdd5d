import numpy as np
import pytest

from measure import spectrum
from measure.waveform import MeasureError
from sigma_delta import second_order

CLOCK_HZ = spectrum.CLOCK_HZ
IF_HZ = 165e3


def quadrature_streams(count, frequency, amplitude, q_phase_deg=0.0, q_gain=1.0):
    """I = A cos(wt), Q = g A sin(wt + phase), so I+jQ sits at +frequency when ideal."""
    t = np.arange(count) / CLOCK_HZ
    i = amplitude * np.cos(2 * np.pi * frequency * t)
    q = q_gain * amplitude * np.sin(2 * np.pi * frequency * t + np.radians(q_phase_deg))
    return second_order(i), second_order(q)


def expected_rejection(phase_deg=0.0, gain=1.0):
    ratio = gain * np.exp(1j * np.radians(phase_deg))
    return 20 * np.log10(abs(1 + ratio) / abs(1 - ratio))


# TONES OF I+jQ

def test_tone_at_positive_frequency():
    i, q = quadrature_streams(2**15, IF_HZ, 0.5)
    positive, negative = spectrum.complex_tones(i, q, IF_HZ)
    assert 20 * np.log10(abs(positive)) == pytest.approx(-6.02, abs=0.05)
    assert abs(negative) < 1e-3 * abs(positive)


def test_swapped_q_moves_tone_to_negative_frequency():
    i, q = quadrature_streams(2**15, IF_HZ, 0.5)
    positive, negative = spectrum.complex_tones(i, -q, IF_HZ)
    assert abs(positive) < 1e-3 * abs(negative)


# IMAGE REJECTION

@pytest.mark.parametrize("phase, gain", [(0.5, 1.0), (-0.5, 1.0), (0.0, 1.01), (0.0, 0.99), (1.0, 1.005)])
def test_image_rejection_known_answer(phase, gain):
    wanted = quadrature_streams(2**16, IF_HZ, 0.5, phase, gain)
    image = quadrature_streams(2**16, -IF_HZ, 0.5, phase, gain)
    assert spectrum.image_rejection_db(wanted, image, IF_HZ) == pytest.approx(
        expected_rejection(phase, gain), abs=0.3)


def test_image_rejection_catches_factor_of_two():
    wanted = quadrature_streams(2**16, IF_HZ, 0.5, 1.0)
    image = quadrature_streams(2**16, -IF_HZ, 0.5, 1.0)
    assert abs(spectrum.image_rejection_db(wanted, image, IF_HZ) - expected_rejection(2.0)) > 5


def test_image_rejection_refuses_swapped_lo_order():
    wanted = quadrature_streams(2**15, IF_HZ, 0.5, 0.5)
    image = quadrature_streams(2**15, -IF_HZ, 0.5, 0.5)
    swapped = [(i, -q) for i, q in (wanted, image)]
    with pytest.raises(MeasureError, match="swapped|not above"):
        spectrum.image_rejection_db(*swapped, IF_HZ)


# SNDR

def tone_in_noise(sigma, seed):
    count = 2**17
    rng = np.random.default_rng(seed)
    t = np.arange(count) / CLOCK_HZ
    z = 0.5 * np.exp(2j * np.pi * IF_HZ * t)
    return z.real + sigma * rng.standard_normal(count), z.imag + sigma * rng.standard_normal(count)


@pytest.mark.parametrize("sigma", [0.01, 0.01 * np.sqrt(2)])
def test_sndr_of_tone_in_white_noise(sigma):
    # Complex noise of 2 sigma^2 spread evenly over the clock rate, 200 kHz of it in band.
    expected = 10 * np.log10(0.25 / (2 * sigma**2 * 200e3 / CLOCK_HZ))
    assert spectrum.sndr_db(*tone_in_noise(sigma, 7), IF_HZ) == pytest.approx(expected, abs=0.5)


def test_sndr_needs_a_long_record():
    with pytest.raises(MeasureError, match="2\\^15"):
        spectrum.sndr_db(np.ones(1000), np.ones(1000), IF_HZ)


def test_sndr_refuses_tone_outside_band():
    z = np.ones(2**15)
    with pytest.raises(MeasureError, match="not inside"):
        spectrum.sndr_db(z, z, -IF_HZ)


# IM3

@pytest.mark.parametrize("low, high", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_im3_known_products_in_both_orders(low, high):
    count = 2**16
    t = np.arange(count) / CLOCK_HZ
    z = (0.25 * np.exp(2j * np.pi * 175e3 * t) + 0.25 * np.exp(2j * np.pi * 180e3 * t)
         + low * np.exp(2j * np.pi * 170e3 * t) + high * np.exp(2j * np.pi * 185e3 * t))
    expected = 20 * np.log10(0.25 / max(low, high))
    assert spectrum.im3_dbc(z.real, z.imag, 175e3, 180e3) == pytest.approx(expected, abs=0.1)


# BITSTREAM FILES

def test_read_bits_round_trip(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1 0\n0 1\n1 1\n")
    i, q = spectrum.read_bits(path, 3)
    assert list(i) == [1, -1, 1]
    assert list(q) == [-1, 1, 1]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("1 0\n1\n", "expected two bits"),
    ("1 0\n2 0\n", "expected two bits"),
    ("1 0\nx 1\n", "expected two bits"),
    ("1 0\n0 1\n", "2 clocks, 3"),
])
def test_read_bits_refuses_bad_files(tmp_path, text, message):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        spectrum.read_bits(path, 3)


def test_read_bits_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        spectrum.read_bits(tmp_path / "none.txt")


def test_command_line_fails_on_garbled_file(tmp_path, capsys):
    path = tmp_path / "bits.txt"
    path.write_text("1 0\n0 z\n")
    assert spectrum.main(["tone", str(path)]) == 1
    assert "expected two bits" in capsys.readouterr().err
