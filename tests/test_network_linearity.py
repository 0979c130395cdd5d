import numpy as np
import pytest

from measure import network_linearity as nl
from measure.waveform import MeasureError


def write_log(tmp_path, voltages, currents_i, currents_q):
    lines = []
    for index, (v, i, q) in enumerate(zip(voltages, currents_i, currents_q)):
        lines += [f"sweep_v[{index}] = {v:.12e}", f"sweep_i[{index}] = {i:.12e}", f"sweep_q[{index}] = {q:.12e}"]
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


VOLTAGES = -0.15 + 0.025 * np.arange(13)


# IMPLIED IM3

def test_implied_im3_known_answer():
    # Two -12 dBFS tones of 0.1256 V: 3/4 x 0.05 x 0.1256^2 is 5.91e-4, or 64.6 dBc.
    assert nl.implied_im3_dbc(-0.05) == pytest.approx(64.57, abs=0.01)
    assert nl.implied_im3_dbc(-0.05) == nl.implied_im3_dbc(0.05)


def test_implied_im3_falls_with_the_square_of_the_level():
    assert nl.implied_im3_dbc(0.05, -6.0) == pytest.approx(nl.implied_im3_dbc(0.05, -12.0) - 12.0)


def test_zero_cubic_term_fails():
    with pytest.raises(MeasureError, match="zero"):
        nl.implied_im3_dbc(0.0)


# SWEEP

def test_cubic_term_from_a_sweep(tmp_path, capsys):
    currents = 2e-5 * (VOLTAGES - 0.04 * VOLTAGES**3) + 1e-6
    log = write_log(tmp_path, VOLTAGES, currents, 2 * currents)
    assert nl.main([f"drawn={log}"]) == 0
    output = capsys.readouterr().out
    assert "cubic_i_drawn = -0.04\n" in output
    assert "cubic_q_drawn = -0.04\n" in output
    assert "im3_q_dbc_drawn = 66.50\n" in output


def test_sweep_without_a_model_point_fails(tmp_path):
    voltages = VOLTAGES[VOLTAGES < 0.14]
    log = write_log(tmp_path, voltages, voltages, voltages)
    with pytest.raises(MeasureError, match="0.15 V"):
        nl.model_points(nl.read_sweep(log))


def test_incomplete_sweep_fails(tmp_path):
    log = write_log(tmp_path, VOLTAGES, VOLTAGES, VOLTAGES)
    log.write_text(log.read_text().replace("sweep_q[4]", "sweep_x[4]"))
    with pytest.raises(MeasureError, match="incomplete"):
        nl.read_sweep(log)


def test_missing_log_fails(tmp_path, capsys):
    assert nl.main([f"drawn={tmp_path / 'none.log'}"]) == 1
    assert "no such log" in capsys.readouterr().err
