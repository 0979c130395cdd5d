import pytest

from measure import switch_nodes
from measure.waveform import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
KNOWN = CASES / "switch_nodes.spice"


def write(tmp_path, text):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    return path


# KNOWN NETLIST

def test_known_capacitances():
    figures = switch_nodes.measure(KNOWN)
    assert figures["cp_sip_ff"] == pytest.approx(6.52)
    assert figures["cp_sqp_ff"] == pytest.approx(6.70)
    assert figures["cp_sin_ff"] == pytest.approx(8.0)
    assert figures["cp_sqn_ff"] == pytest.approx(8.55)
    assert figures["cp_match_ff"] == pytest.approx(0.55)
    assert figures["cp_dac_sip_ff"] == pytest.approx(0.02)
    assert figures["cp_dac_sqn_ff"] == pytest.approx(0.1)
    assert figures["cp_dac_sqp_ff"] == 0.0
    assert figures["cp_dac_ff"] == pytest.approx(0.1)


def test_virtual_ground_ends_the_dac_side():
    coupling, resistors = switch_nodes.read(KNOWN)
    side = switch_nodes.dac_side(resistors)
    assert {"dip_a", "dqp_a", "daip", "dain"} <= side
    assert not side & {"vgip", "vgqp", "vgin", "vgqn", "sip"}


def test_each_difference_counts(tmp_path):
    text = KNOWN.read_text()
    positive = switch_nodes.measure(write(tmp_path, text.replace("C2 sqp vss 6.2e-15", "C2 sqp vss 7.2e-15")))
    assert positive["cp_match_ff"] == pytest.approx(1.18)
    negative = switch_nodes.measure(write(tmp_path, text.replace("+ 8.45f", "+ 7.9f")))
    assert negative["cp_match_ff"] == pytest.approx(0.18)


def test_swapped_i_and_q_read_the_same(tmp_path):
    text = KNOWN.read_text()
    swapped = text.replace("sip", "TMP").replace("sqp", "sip").replace("TMP", "sqp")
    swapped = swapped.replace("sin", "TMP").replace("sqn", "sin").replace("TMP", "sqn")
    straight = switch_nodes.measure(KNOWN)
    crossed = switch_nodes.measure(write(tmp_path, swapped))
    assert crossed["cp_match_ff"] == pytest.approx(straight["cp_match_ff"])
    assert crossed["cp_sip_ff"] == pytest.approx(straight["cp_sqp_ff"])


# INPUT-PATH NETS

def test_known_path_figures():
    figures = switch_nodes.measure(KNOWN)
    assert figures["cp_path_match_ff"] == pytest.approx(1.0)
    assert figures["cp_path_max_ff"] == pytest.approx(15.5)


def test_each_path_difference_counts(tmp_path):
    text = KNOWN.read_text()
    q_larger = switch_nodes.measure(write(tmp_path, text.replace("qp_r4 vss 1.8f", "qp_r4 vss 3.5f")))
    assert q_larger["cp_path_match_ff"] == pytest.approx(2.0)
    i_larger = switch_nodes.measure(write(tmp_path, text.replace("ip_r4 vss 1.5f", "ip_r4 vss 4.3f")))
    assert i_larger["cp_path_match_ff"] == pytest.approx(2.5)


def test_largest_path_net_on_either_side(tmp_path):
    text = KNOWN.read_text()
    q_side = switch_nodes.measure(write(tmp_path, text.replace("qn_l4 vss 15.5f", "qn_l4 vss 31f")))
    assert q_side["cp_path_max_ff"] == pytest.approx(31.0)
    assert q_side["cp_path_match_ff"] == pytest.approx(15.5)
    i_side = switch_nodes.measure(write(tmp_path, text.replace("in_l4 vss 15.5f", "in_l4 vss 31f")))
    assert i_side["cp_path_max_ff"] == pytest.approx(31.0)


def test_missing_path_net_fails(tmp_path):
    text = "\n".join(line for line in KNOWN.read_text().splitlines() if " qp_r6 " not in line)
    with pytest.raises(MeasureError, match="qp_r6"):
        switch_nodes.measure(write(tmp_path, text + "\n"))


# LO GATES

def test_known_lo_figures():
    figures = switch_nodes.measure(KNOWN)
    assert figures["lo_hand_over_max_ff"] == pytest.approx(0.16)
    assert figures["lo_hand_over_spread_ff"] == pytest.approx(0.07)
    assert figures["lo_opposite_spread_ff"] == pytest.approx(0.05)
    assert figures["lo_total_spread_ff"] == pytest.approx(0.42)


def test_each_hand_over_counts(tmp_path):
    text = KNOWN.read_text()
    raised = switch_nodes.measure(write(tmp_path, text.replace("C201 gi2 gq3 0.12f", "C201 gi2 gq3 0.5f")))
    assert raised["lo_hand_over_max_ff"] == pytest.approx(0.5)
    assert raised["lo_hand_over_spread_ff"] == pytest.approx(0.41)
    lowered = switch_nodes.measure(write(tmp_path, text.replace("C200 gq1 gi2 0.10f", "C200 gq1 gi2 0.01f")))
    assert lowered["lo_hand_over_spread_ff"] == pytest.approx(0.15)
    closing = switch_nodes.measure(write(tmp_path, text.replace("C203 gq1 gi4 0.09f", "C203 gi4 gq1 0.3f")))
    assert closing["lo_hand_over_spread_ff"] == pytest.approx(0.2)


def test_opposite_phases_are_not_hand_overs(tmp_path):
    text = KNOWN.read_text()
    i_larger = switch_nodes.measure(write(tmp_path, text.replace("C204 gi2 gi4 1.5f", "C204 gi2 gi4 3.5f")))
    assert i_larger["lo_opposite_spread_ff"] == pytest.approx(2.05)
    assert i_larger["lo_hand_over_spread_ff"] == pytest.approx(0.07)
    q_larger = switch_nodes.measure(write(tmp_path, text.replace("C205 gq3 gq1 1.45f", "C205 gq3 gq1 2.45f")))
    assert q_larger["lo_opposite_spread_ff"] == pytest.approx(0.95)


def test_lo_totals_on_either_side(tmp_path):
    text = KNOWN.read_text()
    q_largest = switch_nodes.measure(write(tmp_path, text.replace("C208 gq3 vss 74.9f", "C208 gq3 vss 76.9f")))
    assert q_largest["lo_total_spread_ff"] == pytest.approx(1.99)
    i_smallest = switch_nodes.measure(write(tmp_path, text.replace("C207 gi2 vss 75.1f", "C207 gi2 vss 73.1f")))
    assert i_smallest["lo_total_spread_ff"] == pytest.approx(2.23)


def test_missing_lo_gate_fails(tmp_path):
    text = "\n".join(line for line in KNOWN.read_text().splitlines() if not (line.startswith("C") and " gq3 " in line))
    with pytest.raises(MeasureError, match="gq3"):
        switch_nodes.measure(write(tmp_path, text + "\n"))


# BROKEN INPUTS

def test_missing_node_fails(tmp_path):
    text = KNOWN.read_text().replace("C4 sin vss 8.0f\n", "")
    with pytest.raises(MeasureError, match="sin"):
        switch_nodes.measure(write(tmp_path, text))


def test_garbled_value_fails(tmp_path):
    text = KNOWN.read_text().replace("6.0f", "6.0q")
    with pytest.raises(MeasureError, match="unreadable"):
        switch_nodes.measure(write(tmp_path, text))


def test_short_capacitor_line_fails(tmp_path):
    text = KNOWN.read_text().replace("C4 sin vss 8.0f", "C4 sin vss")
    with pytest.raises(MeasureError, match="short"):
        switch_nodes.measure(write(tmp_path, text))


def test_missing_subcircuit_fails(tmp_path):
    text = KNOWN.read_text().replace(".subckt network", ".subckt other")
    with pytest.raises(MeasureError, match="no complete subcircuit"):
        switch_nodes.measure(write(tmp_path, text))


def test_truncated_netlist_fails(tmp_path):
    text = KNOWN.read_text().replace(".ends\n", "")
    with pytest.raises(MeasureError, match="no complete subcircuit"):
        switch_nodes.measure(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        switch_nodes.measure(tmp_path / "absent.spice")


def test_unjoined_dac_fails(tmp_path):
    text = "\n".join(line for line in KNOWN.read_text().splitlines() if not line.startswith("X"))
    with pytest.raises(MeasureError, match="DAC"):
        switch_nodes.measure(write(tmp_path, text + "\n"))


def test_command_prints_figures_and_fails_on_error(capsys, tmp_path):
    assert switch_nodes.main([str(KNOWN)]) == 0
    assert "cp_match_ff = 0.5500" in capsys.readouterr().out
    assert switch_nodes.main([str(tmp_path / "absent.spice")]) == 1
