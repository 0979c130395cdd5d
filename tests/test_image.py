import numpy as np
import pytest

from measure import image, spectrum
from measure.waveform import MeasureError
from sigma_delta import second_order

CLOCK_HZ = spectrum.CLOCK_HZ
PERIOD = round(1 / CLOCK_HZ / 2**-44) * 2**-44
FIRST_EDGE = round(0.4e-6 / 2**-44) * 2**-44
IF_HZ = 165e3


def quadrature_streams(count, frequency, q_phase_deg=0.0, amplitude=0.5):
    """I = A cos(wt), Q = A sin(wt + phase): Q's IF phase advanced by phase."""
    t = np.arange(count) / CLOCK_HZ
    i = amplitude * np.cos(2 * np.pi * frequency * t)
    q = amplitude * np.sin(2 * np.pi * frequency * t + np.radians(q_phase_deg))
    return second_order(i), second_order(q)


def expected_rejection(phase_deg):
    ratio = np.exp(1j * np.radians(phase_deg))
    return 20 * np.log10(abs(1 + ratio) / abs(1 - ratio))


def write_waveform(path, i_bits, q_bits, settle, vdd=1.8, header="time v(outi) v(outq) v(vdd) i(vvdd)",
                   clocks_short=0):
    """A pair waveform whose outputs hold bit k from half a clock after edge k to the next edge.

    The settling clocks carry the opposite of the first measured bits, so a reading that
    keeps them shows.
    """
    i_bits = np.concatenate([-np.full(settle, i_bits[0]), i_bits])
    q_bits = np.concatenate([-np.full(settle, q_bits[0]), q_bits])
    count = len(i_bits) - clocks_short
    rows = [header, f"{0.0:.12e} 0 0 0 0"]
    for clock in range(count):
        edge = FIRST_EDGE + clock * PERIOD
        level_i = vdd if i_bits[clock] > 0 else 0.0
        level_q = vdd if q_bits[clock] > 0 else 0.0
        for fraction in (0.5, 0.9, 1.0):
            rows.append(f"{edge + fraction * PERIOD:.12e} {level_i} {level_q} {vdd} -6e-4")
    path.write_text("\n".join(rows) + "\n")
    return path


# BITSTREAMS OF THE TRANSISTOR WAVEFORM

def test_waveform_bits_read_each_clock_after_settling(tmp_path):
    rng = np.random.default_rng(3)
    i_bits = rng.choice([-1.0, 1.0], 200)
    q_bits = rng.choice([-1.0, 1.0], 200)
    path = write_waveform(tmp_path / "pair.wr", i_bits, q_bits, settle=16)
    read_i, read_q = image.waveform_bits(path, PERIOD, FIRST_EDGE, 16, 200)
    assert np.array_equal(read_i, i_bits)
    assert np.array_equal(read_q, q_bits)


def test_waveform_bits_threshold_follows_the_supply(tmp_path):
    i_bits = np.tile([1.0, -1.0, -1.0], 30)
    q_bits = np.tile([-1.0, 1.0, 1.0], 30)
    path = write_waveform(tmp_path / "pair.wr", i_bits, q_bits, settle=4, vdd=1.7)
    read_i, read_q = image.waveform_bits(path, PERIOD, FIRST_EDGE, 4, 90)
    assert np.array_equal(read_i, i_bits)
    assert np.array_equal(read_q, q_bits)


def test_bits_file_round_trip_and_image_estimator(tmp_path):
    # A 0.3 degree Q error through waveform, bits file and the model's estimator.
    settle = 8
    records = {}
    for name, tone in (("wanted", IF_HZ), ("image", -IF_HZ)):
        i_bits, q_bits = quadrature_streams(2**14, tone, 0.3)
        wave = write_waveform(tmp_path / f"{name}.wr", i_bits, q_bits, settle)
        records[name] = tmp_path / f"{name}.bits"
        assert image.main(["bits", str(wave), "--clock-period", repr(PERIOD), "--first-edge", repr(FIRST_EDGE),
                           "--settle", str(settle), "--clocks", str(2**14), "--output", str(records[name])]) == 0
        assert np.array_equal(spectrum.read_bits(records[name], 2**14)[0], i_bits)
    rejection = spectrum.image_rejection_db(spectrum.read_bits(records["wanted"]),
                                            spectrum.read_bits(records["image"]), IF_HZ)
    assert rejection == pytest.approx(expected_rejection(0.3), abs=0.3)
    assert abs(rejection - expected_rejection(0.6)) > 5


def test_stuck_output_fails(tmp_path):
    i_bits = np.ones(100)
    q_bits = np.tile([1.0, -1.0], 50)
    path = write_waveform(tmp_path / "pair.wr", i_bits, q_bits, settle=4)
    with pytest.raises(MeasureError, match="outi is stuck"):
        image.waveform_bits(path, PERIOD, FIRST_EDGE, 4, 100)


def test_short_waveform_fails(tmp_path):
    bits = np.tile([1.0, -1.0], 50)
    path = write_waveform(tmp_path / "pair.wr", bits, bits, settle=4, clocks_short=10)
    with pytest.raises(MeasureError, match="waveform covers"):
        image.waveform_bits(path, PERIOD, FIRST_EDGE, 4, 100)


def test_garbled_waveform_fails(tmp_path):
    bits = np.tile([1.0, -1.0], 50)
    path = write_waveform(tmp_path / "pair.wr", bits, bits, settle=4)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("1.8", "1.8x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unparsed line"):
        image.waveform_bits(path, PERIOD, FIRST_EDGE, 4, 100)


def test_waveform_without_outputs_fails(tmp_path):
    bits = np.tile([1.0, -1.0], 50)
    path = write_waveform(tmp_path / "pair.wr", bits, bits, settle=4, header="time v(outi) v(outx) v(vdd) i(vvdd)")
    with pytest.raises(MeasureError, match=r"v\(outq\)"):
        image.waveform_bits(path, PERIOD, FIRST_EDGE, 4, 100)


def test_missing_waveform_fails_on_the_command_line(tmp_path, capsys):
    status = image.main(["bits", str(tmp_path / "none.wr"), "--clock-period", repr(PERIOD), "--first-edge",
                         repr(FIRST_EDGE), "--settle", "4", "--clocks", "100", "--output", str(tmp_path / "x.bits")])
    assert status == 1
    assert "no such waveform file" in capsys.readouterr().err
    assert not (tmp_path / "x.bits").exists()


# SIGNED QUADRATURE

@pytest.mark.parametrize("advance", [0.5, -0.5, 2.0])
def test_quadrature_reads_q_advance_as_negative(advance):
    i_bits, q_bits = quadrature_streams(2**15, IF_HZ, advance)
    error, amplitude_i, amplitude_q = image.quadrature(i_bits, q_bits, 1 / CLOCK_HZ, IF_HZ)
    assert error == pytest.approx(-advance, abs=0.05)
    assert 20 * np.log10(amplitude_i) == pytest.approx(-6.02, abs=0.05)
    assert 20 * np.log10(amplitude_q) == pytest.approx(-6.02, abs=0.05)


def test_quadrature_of_swapped_paths_reads_180():
    i_bits, q_bits = quadrature_streams(2**15, IF_HZ, 0.3)
    error, _, _ = image.quadrature(q_bits, i_bits, 1 / CLOCK_HZ, IF_HZ)
    assert abs(error) == pytest.approx(180.0, abs=0.5)


def test_quadrature_without_tone_fails():
    i_bits, q_bits = quadrature_streams(2**15, IF_HZ, 0.0, amplitude=0.0)
    with pytest.raises(MeasureError, match="no tone"):
        image.quadrature(i_bits, q_bits, 1 / CLOCK_HZ, IF_HZ)


def test_quadrature_command_reads_a_bits_file(tmp_path, capsys):
    i_bits, q_bits = quadrature_streams(2**15, IF_HZ, 0.4)
    path = tmp_path / "wanted.bits"
    image.write_bits(path, i_bits, q_bits)
    assert image.main(["quadrature", str(path), "--clock-period", repr(1 / CLOCK_HZ), "--tone", "165e3",
                       "--clocks", str(2**15)]) == 0
    line = capsys.readouterr().out.splitlines()[0]
    assert line.startswith("quadrature_deg = ")
    assert float(line.split(" = ")[1]) == pytest.approx(-0.4, abs=0.05)


def test_quadrature_command_fails_on_a_short_file(tmp_path, capsys):
    i_bits, q_bits = quadrature_streams(2**12, IF_HZ, 0.4)
    path = tmp_path / "wanted.bits"
    image.write_bits(path, i_bits, q_bits)
    assert image.main(["quadrature", str(path), "--clock-period", repr(1 / CLOCK_HZ), "--tone", "165e3",
                       "--clocks", str(2**15)]) == 1
    assert "were asked for" in capsys.readouterr().err


# STATIC MISMATCH OF THE CODE SEARCH

def write_search(path, i_gain=-4.445, q_gain=-4.452, step=-0.001, skip=None, garble=None):
    """A search log as ngspice prints it: negative gains, Q's falling by step a code."""
    lines = ["readings = 6.400000e+01", "chosen = 1.400000e+01"]
    for code in range(32):
        values = {"i": i_gain, "q": q_gain * (1 - step * (code - 16))}
        for name in ("i", "q"):
            key = f"static_{name}_{code}"
            if key == skip:
                continue
            text = f"{values[name]:.10e}"
            if key == garble:
                text = "-4.4a5e+00"
            lines.append(f"{key} = {text}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_static_mismatch_known_answer(tmp_path):
    path = write_search(tmp_path / "search.log")
    assert image.static_mismatch(path, 16) == pytest.approx(100 * (4.452 / 4.445 - 1), abs=1e-9)
    assert image.static_mismatch(path, 20) == pytest.approx(100 * (4.452 * 1.004 / 4.445 - 1), abs=1e-9)


def test_static_mismatch_sign_both_ways(tmp_path):
    above = write_search(tmp_path / "above.log", i_gain=-4.445, q_gain=-4.455, step=0.0)
    below = write_search(tmp_path / "below.log", i_gain=-4.455, q_gain=-4.445, step=0.0)
    assert image.static_mismatch(above, 16) == pytest.approx(100 * (4.455 / 4.445 - 1), abs=1e-9)
    assert image.static_mismatch(below, 16) == pytest.approx(100 * (4.445 / 4.455 - 1), abs=1e-9)


def test_static_mismatch_refuses_a_code_outside_the_ladder(tmp_path):
    with pytest.raises(MeasureError, match="not a trim code"):
        image.static_mismatch(write_search(tmp_path / "search.log"), 32)


def test_static_mismatch_missing_code_fails(tmp_path):
    with pytest.raises(MeasureError, match="static_q_20"):
        image.static_mismatch(write_search(tmp_path / "search.log", skip="static_q_20"), 20)


def test_static_mismatch_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError, match="unparsed value"):
        image.static_mismatch(write_search(tmp_path / "search.log", garble="static_i_20"), 20)


def test_static_mismatch_missing_log_fails(tmp_path, capsys):
    assert image.main(["mismatch", str(tmp_path / "none.log"), "--code", "20"]) == 1
    assert "no such log" in capsys.readouterr().err


# RECORDED TABLE

BENCH_FIGURES = {
    "lo_error_deg": 0.300093, "lo_delay_ps": 79.126, "settle_clocks": 128, "transistor_clocks": 2048,
    "model_clocks": 131072, "cpu_minutes": 171.3, "wall_minutes": 52.4,
    "rin_scale_16": 1.0, "static_mismatch_16_pct": -0.03, "front_end_gain_16_pct": 0.033,
    "front_end_phase_16_deg": 0.035, "transistor_image_16_db": 51.2, "model_image_16_db": 51.7,
    "image_difference_16_db": 0.5, "transistor_quadrature_16_deg": -0.33, "model_quadrature_16_deg": -0.32,
    "transistor_cpu_16_minutes": 80.1,
    "rin_scale_20": 0.99531, "static_mismatch_20_pct": -0.0301, "front_end_gain_20_pct": 0.05,
    "front_end_phase_20_deg": 0.06, "transistor_image_20_db": 50.1, "model_image_20_db": 51.6,
    "image_difference_20_db": 1.5, "transistor_quadrature_20_deg": -0.36, "model_quadrature_20_deg": -0.33,
    "transistor_cpu_20_minutes": 82.0,
}


def write_log(path, changes=None, drop=None):
    figures = dict(BENCH_FIGURES, **(changes or {}))
    lines = ["rin_trial_1_scale = 0.995"] + [f"{name} = {value}" for name, value in figures.items() if name != drop]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_record_writes_both_codes(tmp_path, capsys):
    output = tmp_path / "image.csv"
    assert image.main(["record", str(write_log(tmp_path / "command.log")), "--output", str(output),
                       "--run", "commit abc1234"]) == 0
    lines = output.read_text().splitlines()
    assert lines[0].startswith("# make image at typical without mismatch, commit abc1234")
    assert "0.3001 degree (79.13 ps)" in lines[0]
    assert lines[1] == ",".join(image.RECORD_COLUMNS)
    assert lines[2] == "16,1,-0.03,0.033,0.035,51.2,51.7,0.5,-0.33,-0.32,80.1"
    assert lines[3] == "20,0.99531,-0.0301,0.05,0.06,50.1,51.6,1.5,-0.36,-0.33,82"
    out = capsys.readouterr().out
    assert "code 16: transistors 51.20 dB, model 51.70 dB, within 1 dB" in out
    assert "code 20: transistors 50.10 dB, model 51.60 dB, outside 1 dB" in out


def test_record_missing_code_fails(tmp_path):
    with pytest.raises(MeasureError, match="transistor_image_20_db"):
        image.record(write_log(tmp_path / "command.log", drop="transistor_image_20_db"), tmp_path / "x.csv", "run")
    assert not (tmp_path / "x.csv").exists()


def test_record_garbled_figure_fails(tmp_path):
    with pytest.raises(MeasureError, match="unparsed value"):
        image.record(write_log(tmp_path / "command.log", {"model_image_16_db": "51.7dB"}), tmp_path / "x.csv", "run")


def test_record_not_finite_figure_fails(tmp_path):
    with pytest.raises(MeasureError, match="nan"):
        image.record(write_log(tmp_path / "command.log", {"transistor_image_16_db": "nan"}), tmp_path / "x.csv", "run")


def test_record_refuses_a_difference_that_does_not_match(tmp_path):
    with pytest.raises(MeasureError, match="difference"):
        image.record(write_log(tmp_path / "command.log", {"image_difference_20_db": -1.5}), tmp_path / "x.csv", "run")


def test_record_refuses_a_short_transistor_record(tmp_path):
    with pytest.raises(MeasureError, match="2048"):
        image.record(write_log(tmp_path / "command.log", {"transistor_clocks": 640}), tmp_path / "x.csv", "run")


def test_record_missing_log_fails(tmp_path, capsys):
    assert image.main(["record", str(tmp_path / "none.log"), "--output", str(tmp_path / "x.csv"),
                       "--run", "run"]) == 1
    assert "no such log" in capsys.readouterr().err
    assert not (tmp_path / "x.csv").exists()

