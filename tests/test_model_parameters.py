import math

import numpy as np
import pytest

from measure import model_parameters as mp
from measure.waveform import MeasureError


def decisions(t0, tau, overdrives):
    """Delays t0 + tau ln(10 mV / v) at the named overdrives."""
    return {name: t0 + tau * math.log(0.01 / mp.OVERDRIVES[name]) for name in overdrives}


# COMPARATOR

def test_comparator_fit_known_answer():
    delay, tau = mp.comparator(decisions(0.62e-9, 40e-12, mp.OVERDRIVES))
    assert delay == pytest.approx(0.62e-9, rel=1e-6)
    assert tau == pytest.approx(40e-12, rel=1e-6)


def test_comparator_fit_with_two_overdrives():
    # An offset above 30 mV leaves 100 and 300 mV.
    delay, tau = mp.comparator(decisions(0.5e-9, 25e-12, ["decision_1000", "decision_3000"]))
    assert delay == pytest.approx(0.5e-9, rel=1e-6)
    assert tau == pytest.approx(25e-12, rel=1e-6)


def test_comparator_needs_two_overdrives():
    with pytest.raises(MeasureError, match="offset"):
        mp.comparator(decisions(0.5e-9, 25e-12, ["decision_3000"]))


def test_comparator_refuses_delays_that_grow_with_overdrive():
    with pytest.raises(MeasureError, match="do not fall"):
        mp.comparator(decisions(0.5e-9, -25e-12, mp.OVERDRIVES))


def test_read_decisions_takes_what_toggled(tmp_path):
    log = tmp_path / "comparator.log"
    log.write_text("comparator held its state at 300 tenths of a mV\n"
                   "decision_1000 = 4.2E-10\ndecision_3000 = 3.9E-10\n")
    assert mp.read_decisions(log) == {"decision_1000": 4.2e-10, "decision_3000": 3.9e-10}


@pytest.mark.parametrize("text, message", [
    ("", "no comparator delay"),
    ("decision_1000 = 4.2E-10\ndecision_1000 = 4.1E-10\n", "twice"),
    ("decision_1000 = x\n", "unparsed"),
])
def test_read_decisions_refuses_bad_logs(tmp_path, text, message):
    log = tmp_path / "comparator.log"
    log.write_text(text)
    with pytest.raises(MeasureError, match=message):
        mp.read_decisions(log)


# STATIC TABLES

def table_log(tmp_path, gain_i, gain_q):
    lines = [f"static_{path}_{code} = {gains[code]:.6g}"
             for path, gains in (("i", gain_i), ("q", gain_q)) for code in range(32)]
    log = tmp_path / "front_end.log"
    log.write_text("\n".join(lines) + "\n")
    return log


def test_static_tables_change_sign(tmp_path):
    codes = np.arange(32)
    tables = mp.read_tables(table_log(tmp_path, -4.4 * np.ones(32), -4.4 * (1 + 0.001 * (codes - 16))))
    assert tables["i"][5] == pytest.approx(4.4)
    assert tables["q"][20] == pytest.approx(4.4 * 1.004, rel=1e-5)


def test_static_table_changing_sign_fails(tmp_path):
    gains = -4.4 * np.ones(32)
    gains[7] = 4.4
    with pytest.raises(MeasureError, match="change sign"):
        mp.read_tables(table_log(tmp_path, -4.4 * np.ones(32), gains))


def test_static_table_missing_a_code_fails(tmp_path):
    log = table_log(tmp_path, -4.4 * np.ones(32), -4.4 * np.ones(32))
    log.write_text(log.read_text().replace("static_q_31 = -4.4\n", ""))
    with pytest.raises(MeasureError, match="static_q_31"):
        mp.read_tables(log)


# LINEARITY AND NOISE

def test_cubic_term_known_answer():
    voltages = np.array([-0.15, -0.1, -0.05, 0.05, 0.1, 0.15])
    currents = 1e-3 + 2e-5 * voltages - 0.03 * 2e-5 * voltages**3 + 1e-7 * voltages**2
    assert mp.cubic_term(voltages, currents) == pytest.approx(-0.03, rel=1e-6)


def test_cubic_term_needs_five_points():
    with pytest.raises(MeasureError, match="5 points"):
        mp.cubic_term(np.array([-0.1, 0.0, 0.1]), np.array([-1.0, 0.0, 1.0]))


def test_resistor_floor_known_answer():
    # Rin = 1/(2 x 4.444/V x 2.25 uA) = 50 kohm and Rdac = 0.4 V / 2.25 uA = 177.8 kohm.
    floor = mp.resistor_floor(1 / (2 * 50e3 * 2.25e-6), 2.25e-6, 27.0)
    parallel = 50e3 * 177.78e3 / (50e3 + 177.78e3)
    assert floor == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 / (2 * parallel)), rel=1e-4)
