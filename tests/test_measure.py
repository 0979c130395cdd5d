import numpy as np
import pytest

from measure import pair
from measure.tone import (amplitude_error, bitstream_tone, fit_tone, quadrature_error, sinc3,
                          sinc3_gain)
from measure.waveform import MeasureError, read_wrdata, sample_bits, supply_power

CASES = __import__("pathlib").Path(__file__).parent / "cases"
CLOCK = 1 / 21.07e6
TONE = 165e3
VDD = 1.8


def modulate(signal):
    """Second-order error-feedback modulator: NTF (1 - 1/z)^2 and a signal transfer of exactly 1."""
    bits = np.empty_like(signal)
    last, before = 0.0, 0.0
    for index, value in enumerate(signal):
        wanted = value - 2 * last + before
        bits[index] = 1.0 if wanted >= 0 else -1.0
        last, before = bits[index] - wanted, last
    return bits


def tone_bits(amplitude, phase_deg, clocks=384):
    times = np.arange(clocks) * CLOCK
    return modulate(amplitude * np.cos(2 * np.pi * TONE * times + np.radians(phase_deg)))


# SINC3

def test_sinc3_passes_dc_and_nulls_half_rate():
    filtered, index = sinc3(np.ones(384))
    assert np.allclose(filtered, 1.0)
    assert index[0] == 45 and np.all(np.diff(index) == 16)
    alternating, _ = sinc3(np.tile([1.0, -1.0], 192))
    assert np.allclose(alternating, 0.0, atol=1e-12)


def test_sinc3_gain_matches_response():
    taps = np.convolve(np.convolve(np.ones(16), np.ones(16)), np.ones(16)) / 16**3
    omega = 2 * np.pi * TONE * CLOCK
    direct = abs(np.sum(taps * np.exp(-1j * omega * np.arange(len(taps)))))
    assert sinc3_gain(TONE, 1 / CLOCK) == pytest.approx(direct, rel=1e-9)
    assert sinc3_gain(TONE, 1 / CLOCK) == pytest.approx(0.9254, abs=2e-4)


def test_sinc3_refuses_short_record():
    with pytest.raises(MeasureError):
        sinc3(np.ones(50))


# TONE FIT

def test_fit_reads_signed_phase():
    times = np.linspace(0, 20e-6, 40)
    amplitude, phase = fit_tone(0.3 * np.cos(2 * np.pi * TONE * times + np.radians(30)) + 0.1, times, TONE)
    assert amplitude == pytest.approx(0.3, rel=1e-9)
    assert phase == pytest.approx(30.0, abs=1e-9)
    _, lagging = fit_tone(0.3 * np.cos(2 * np.pi * TONE * times - np.radians(30)), times, TONE)
    assert lagging == pytest.approx(-30.0, abs=1e-9)


def test_known_bitstream_pair():
    amplitude = 10 ** (-6 / 20)
    read_i = bitstream_tone(tone_bits(amplitude, 40.0), CLOCK, TONE, 0.0)
    read_q = bitstream_tone(tone_bits(amplitude, -50.0), CLOCK, TONE, 0.0)
    assert 20 * np.log10(read_i[0] / amplitude) == pytest.approx(0, abs=0.05)
    assert 20 * np.log10(read_q[0] / amplitude) == pytest.approx(0, abs=0.05)
    assert read_i[1] == pytest.approx(40.0, abs=0.2)
    assert read_q[1] == pytest.approx(-50.0, abs=0.2)
    assert quadrature_error(read_i[1], read_q[1]) < 0.2
    assert amplitude_error([read_i[0], read_q[0]], amplitude) < 0.05


def test_one_clock_of_timing_error_is_seen():
    amplitude = 10 ** (-6 / 20)
    _, phase = bitstream_tone(tone_bits(amplitude, 0.0), CLOCK, TONE, CLOCK)
    assert abs(phase + 360 * TONE * CLOCK) < 0.2


def test_half_amplitude_is_caught():
    amplitude = 10 ** (-6 / 20)
    read, _ = bitstream_tone(tone_bits(amplitude / 2, 0.0), CLOCK, TONE, 0.0)
    assert amplitude_error([read], amplitude) == pytest.approx(6.02, abs=0.1)


def test_swapped_i_and_q_read_180():
    amplitude = 10 ** (-6 / 20)
    _, phase_i = bitstream_tone(tone_bits(amplitude, 0.0), CLOCK, TONE, 0.0)
    _, phase_q = bitstream_tone(tone_bits(amplitude, -90.0), CLOCK, TONE, 0.0)
    assert quadrature_error(phase_i, phase_q) < 0.2
    assert quadrature_error(phase_q, phase_i) == pytest.approx(180.0, abs=0.2)


def test_quadrature_error_wraps():
    assert quadrature_error(170.0, 80.0) == pytest.approx(0.0)
    assert quadrature_error(170.0, -100.0) == pytest.approx(180.0)
    assert quadrature_error(-135.0, 135.0) == pytest.approx(0.0)
    assert quadrature_error(10.0, -82.0) == pytest.approx(2.0)
    assert quadrature_error(10.0, -78.0) == pytest.approx(2.0)


@pytest.mark.parametrize("amplitudes", [(0.6, 0.45), (0.45, 0.6)])
def test_amplitude_error_takes_worst_in_both_orders(amplitudes):
    assert amplitude_error(amplitudes, 0.5) == pytest.approx(20 * np.log10(0.6 / 0.5))


def test_amplitude_error_refuses_zero():
    with pytest.raises(MeasureError):
        amplitude_error([0.0, 0.5], 0.5)


# POWER

def test_power_average_of_a_pulse():
    time = np.array([0.0, 1e-6, 1e-6 + 1e-12, 2e-6, 2e-6 + 1e-12, 4e-6])
    amps = -np.array([1e-3, 1e-3, 3e-3, 3e-3, 1e-3, 1e-3])
    power = supply_power(time, np.full(6, VDD), amps, 0.0, 4e-6)
    assert power == pytest.approx(VDD * 1.5e-3, rel=1e-3)


def test_power_refuses_wrong_sign_and_window():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        supply_power(time, np.full(11, VDD), np.full(11, 1e-3), 0.0, 1e-6)
    with pytest.raises(MeasureError):
        supply_power(time, np.full(11, VDD), np.full(11, -1e-3), 0.0, 2e-6)


# WAVEFORM FILES

@pytest.mark.parametrize("name", ["truncated.wr", "garbled.wr", "no_header.wr", "absent.wr"])
def test_bad_waveform_fails(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, ["v(outi)", "v(outq)", "v(vdd)", "i(vvdd)"])


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "wave.wr"
    path.write_text(" time v(outi)\n 0 0\n 1e-9 1.8\n")
    with pytest.raises(MeasureError, match="v\\(outq\\)"):
        read_wrdata(path, ["v(outi)", "v(outq)"])


def test_sampling_outside_waveform_fails():
    with pytest.raises(MeasureError):
        sample_bits(np.array([0.0, 1e-6]), np.array([0.0, 1.8]), [0.5e-6, 2e-6], 0.9)


# WHOLE BENCH FILE

def write_pair_waveform(path, bits_i, bits_q, clocks, first_edge, amps=-1e-3):
    steps = np.arange(clocks)
    rows = [[0.0, 0.0, 0.0, VDD, amps]]
    for step in steps:
        for fraction in (0.1, 0.9):
            time = first_edge + (step + fraction) * CLOCK
            rows.append([time, VDD * (bits_i[step] > 0), VDD * (bits_q[step] > 0), VDD, amps])
    rows.append([first_edge + (clocks + 0.5) * CLOCK, *rows[-1][1:]])
    text = " time v(outi) v(outq) v(vdd) i(vvdd)\n" + "".join(
        " " + " ".join(f"{value:.15e}" for value in row) + "\n" for row in rows)
    path.write_text(text)


def run_pair_command(tmp_path, capsys, swapped=False):
    amplitude = 10 ** (-6 / 20)
    clocks, first_edge = 448, 1e-6
    times = np.arange(clocks) * CLOCK
    bits_i = modulate(amplitude * np.cos(2 * np.pi * TONE * times))
    bits_q = modulate(amplitude * np.cos(2 * np.pi * TONE * times - np.pi / 2))
    if swapped:
        bits_i, bits_q = bits_q, bits_i
    path = tmp_path / "pair.wr"
    write_pair_waveform(path, bits_i, bits_q, clocks, first_edge)
    code = pair.main([str(path), "--clock-period", str(CLOCK), "--first-edge", str(first_edge),
                      "--tone", str(TONE), "--expected", str(amplitude)])
    assert code == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_pair_command_end_to_end(tmp_path, capsys):
    figures = run_pair_command(tmp_path, capsys)
    assert figures["quadrature_error_deg"] < 0.2
    assert figures["amplitude_error_db"] < 0.05
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-6)


def test_pair_command_swapped_outputs(tmp_path, capsys):
    figures = run_pair_command(tmp_path, capsys, swapped=True)
    assert figures["quadrature_error_deg"] == pytest.approx(180, abs=0.2)


def test_pair_command_fails_on_truncated_file(capsys):
    code = pair.main([str(CASES / "truncated.wr"), "--clock-period", str(CLOCK), "--first-edge", "0",
                      "--tone", str(TONE), "--expected", "0.5"])
    assert code == 1
    assert "fields where the header has" in capsys.readouterr().err
