"""Switch-node capacitances of the extracted input network."""

import argparse
import os
import re
import sys
from collections import defaultdict

from .waveform import MeasureError

NODES = ("sip", "sin", "sqp", "sqn")
DAC_PORTS = ("daip", "dain", "daqp", "daqn")
VIRTUAL_GROUNDS = ("vgip", "vgin", "vgqp", "vgqn")
LO_ORDER = ("gq1", "gi2", "gq3", "gi4")  # each a quarter LO period after the one before
STAGES = [f"l{stage}" for stage in range(5)]
BRANCHES = [f"b{stage}{branch}" for stage in range(5) for branch in "ab"]
UNITS = [f"r{unit}" for unit in range(1, 8)]
I_PATH = [f"{leg}_{net}" for leg in ("ip", "in") for net in STAGES + BRANCHES + UNITS] + ["sip", "sin"]
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([afpnum]?)f?$", re.IGNORECASE)


def femtofarads(text):
    match = VALUE.match(text)
    if not match:
        raise MeasureError(f"unreadable capacitance {text!r}")
    number, prefix = match.groups()
    if prefix:
        return float(number) * SCALE[prefix.lower()]
    return float(number) * 1e15


def subcircuit(path, name="network"):
    """Lines of one subcircuit, continuation lines joined."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
        elif keyword == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append(line)
    raise MeasureError(f"no complete subcircuit {name} in {path}")


def read(path, name="network"):
    """Capacitances between net pairs, in fF, and the resistors' terminal pairs."""
    coupling = defaultdict(float)
    resistors = []
    for line in subcircuit(path, name):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise MeasureError(f"short capacitor line: {line}")
            first, second = words[1].lower(), words[2].lower()
            value = femtofarads(words[3])
            coupling[(first, second)] += value
            coupling[(second, first)] += value
        elif kind == "x" and any("res_" in word for word in words[1:]):
            resistors.append((words[1].lower(), words[2].lower()))
    return coupling, resistors


def dac_side(resistors):
    """The DAC ports and every net that resistors reach from them short of a virtual ground."""
    reached = set(DAC_PORTS)
    frontier = list(DAC_PORTS)
    while frontier:
        net = frontier.pop()
        for first, second in resistors:
            for here, there in ((first, second), (second, first)):
                if here == net and there not in reached and there not in VIRTUAL_GROUNDS:
                    reached.add(there)
                    frontier.append(there)
    return reached


def twin(net):
    """The Q net that mirrors an I net of the input path."""
    if net in ("sip", "sin"):
        return "sq" + net[2]
    return {"ip": "qp", "in": "qn"}[net[:2]] + net[2:]


def lo_figures(coupling, total):
    """Couplings of the LO gates at each hand-over and between opposite phases, and their totals."""
    missing = [gate for gate in LO_ORDER if gate not in total]
    if missing:
        raise MeasureError(f"no capacitance on {', '.join(missing)}")
    hand_overs = [coupling.get((gate, LO_ORDER[(index + 1) % 4]), 0.0) for index, gate in enumerate(LO_ORDER)]
    opposite = [coupling.get((LO_ORDER[index], LO_ORDER[index + 2]), 0.0) for index in (0, 1)]
    totals = [total[gate] for gate in LO_ORDER]
    return {
        "lo_hand_over_max_ff": max(hand_overs),
        "lo_hand_over_spread_ff": max(hand_overs) - min(hand_overs),
        "lo_opposite_spread_ff": max(opposite) - min(opposite),
        "lo_total_spread_ff": max(totals) - min(totals),
    }


def measure(path):
    coupling, resistors = read(path)
    total = defaultdict(float)
    for (first, _), value in coupling.items():
        total[first] += value
    missing = [node for node in NODES if node not in total]
    missing += [net for net in I_PATH + [twin(net) for net in I_PATH] if net not in total and net not in NODES]
    missing += [gate for gate in LO_ORDER if gate not in total]
    if missing:
        raise MeasureError(f"no capacitance on {', '.join(missing)} in {path}")
    dac = dac_side(resistors)
    if dac == set(DAC_PORTS):
        raise MeasureError(f"no resistor joins the DAC ports in {path}")

    figures = {}
    for node in NODES:
        figures[f"cp_{node}_ff"] = total[node]
    for node in NODES:
        figures[f"cp_dac_{node}_ff"] = sum(coupling.get((node, net), 0.0) for net in dac)
    figures["cp_match_ff"] = max(abs(total["sip"] - total["sqp"]), abs(total["sin"] - total["sqn"]))
    figures["cp_dac_ff"] = max(figures[f"cp_dac_{node}_ff"] for node in NODES)
    figures["cp_path_match_ff"] = max(abs(total[net] - total[twin(net)]) for net in I_PATH)
    figures["cp_path_max_ff"] = max(max(total[net], total[twin(net)]) for net in I_PATH)
    figures.update(lo_figures(coupling, total))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    arguments = parser.parse_args(argv)
    if not arguments.netlist:
        print("switch_nodes: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(arguments.netlist)
    except MeasureError as error:
        print(f"switch_nodes: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
