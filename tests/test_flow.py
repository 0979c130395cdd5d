import os
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BASE = "sky130hd/dawif_decimator/base"

# Stand-ins for make and openroad. make leaves what the flow would, and openroad prints the
# stored log that belongs to its script and corner.
MAKE = """#!/bin/sh
for argument in "$@"; do
    case "$argument" in WORK_HOME=*) work="${argument#WORK_HOME=}" ;; esac
done
mkdir -p "$work/results/BASE" "$work/reports/BASE" "$work/logs/BASE"
[ -n "$STANDIN_ODB" ] && touch "$work/results/BASE/6_final.odb"
[ -n "$STANDIN_DRC" ] && cp "$STANDIN_DRC" "$work/reports/BASE/5_route_drc.rpt"
[ -n "$STANDIN_LOG_LINE" ] && echo "$STANDIN_LOG_LINE" > "$work/logs/BASE/5_2_route.log"
exit $STANDIN_MAKE_STATUS
""".replace("BASE", BASE)

OPENROAD = """#!/bin/sh
for argument in "$@"; do script="$argument"; done
case "$script" in
    *routing_checks.tcl) cat "$STANDIN_CHECKS" ;;
    *corner_timing.tcl)
        case "$FLOW_LIBERTY" in
            *ss_100C_1v60.lib) cat "$STANDIN_SLOW" ;;
            *ff_n40C_1v95.lib) cat "$STANDIN_FAST" ;;
            *) exit 3 ;;
        esac ;;
    *) exit 3 ;;
esac
exit $STANDIN_OPENROAD_STATUS
"""


def executable(path, text):
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


def run(tmp_path, drc="flow_drc_three.rpt", checks="flow_checks.log", slow="flow_timing_slow.log",
        fast="flow_timing_fast.log", odb=True, make_status=0, openroad_status=0, log_line="", drop=None):
    """benches/flow.tcl with the stand-ins first on PATH and a kit tree of empty files."""
    tools = tmp_path / "tools"
    tools.mkdir()
    executable(tools / "make", MAKE)
    executable(tools / "openroad", OPENROAD)
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("")
    pdk_root = tmp_path / "pdk"
    library = pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    rules = pdk_root / "sky130A/libs.tech/openlane"
    library.mkdir(parents=True)
    rules.mkdir(parents=True)
    for name in ("sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib"):
        (library / name).write_text("")
    for name in ("rules.openrcx.sky130A.max.calibre", "rules.openrcx.sky130A.min.calibre"):
        (rules / name).write_text("")
    case = lambda name: "" if name is None else str(CASES / name)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", FLOW_HOME=str(flow_home),
                       PDK_ROOT=str(pdk_root), SIGNOFF_DIR=str(tmp_path / "run"),
                       STANDIN_ODB="1" if odb else "", STANDIN_DRC=case(drc), STANDIN_CHECKS=case(checks),
                       STANDIN_SLOW=case(slow), STANDIN_FAST=case(fast), STANDIN_LOG_LINE=log_line,
                       STANDIN_MAKE_STATUS=str(make_status), STANDIN_OPENROAD_STATUS=str(openroad_status))
    if drop:
        environment.pop(drop)
    return subprocess.run(["tclsh", "benches/flow.tcl"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_known_figures(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "violations = 6",
        "setup_slack_slow_ns = 12.8356",
        "hold_slack_slow_ns = 0.7401",
        "setup_slack_fast_ns = 20.4417",
        "hold_slack_fast_ns = -0.0312",
    ]


def test_corners_follow_their_liberty(tmp_path):
    result = run(tmp_path, slow="flow_timing_fast.log", fast="flow_timing_slow.log")
    assert result.returncode == 0, result.stderr
    assert "setup_slack_slow_ns = 20.4417" in result.stdout
    assert "hold_slack_fast_ns = 0.7401" in result.stdout


def test_clean_report_counts_nothing(tmp_path):
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    result = run(tmp_path, drc=str(empty))
    assert result.returncode == 0, result.stderr
    assert "violations = 3" in result.stdout.splitlines()


@pytest.mark.parametrize("settings, message", [
    (dict(drc=None), "no DRC report"),
    (dict(drc="flow_drc_garbled.rpt"), "unparsed violation"),
    (dict(drc="flow_drc_stray.rpt"), "unparsed violation"),
    (dict(checks="flow_checks_twice.log"), "found 2"),
    (dict(slow="flow_timing_no_hold.log"), "'hold_slack_ns = ...', found 0"),
    (dict(fast="flow_timing_infinite.log"), "hold_slack_ns is 'INF'"),
    (dict(odb=False), "left no"),
    (dict(make_status=2), "the flow stopped"),
    (dict(openroad_status=1), "openroad failed"),
    (dict(log_line="[ERROR GRT-0118] Routing congestion too high."), "GRT-0118"),
    (dict(drop="SIGNOFF_DIR"), "SIGNOFF_DIR is not set"),
    (dict(drop="PDK_ROOT"), "PDK_ROOT is not set"),
])
def test_unread_figures_fail(tmp_path, settings, message):
    result = run(tmp_path, **settings)
    assert result.returncode == 1
    assert message in result.stderr
    assert "violations" not in result.stdout
