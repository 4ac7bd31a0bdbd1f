import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sar_flow  # noqa: E402

UNITS_NS = """\
[INFO ORD-0030] Using 1 thread(s).
 time 1ns
 capacitance 1pF
 resistance 1kohm
"""
UNITS_PS = UNITS_NS.replace("time 1ns", "time 1ps")


def sta_report(setup, hold, units=UNITS_NS):
    return (f"{units}Found 0 unannotated drivers.\n"
            "                                 9.7534   data required time\n"
            f"worst slack max {setup}\nworst slack min {hold}\n")


ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 38.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0267] cpu time = 00:00:06, elapsed time = 00:00:06, memory = 577.17 (MB), peak = 576.88 (MB)
[INFO DRT-0198] Complete detail routing.
"""

VIOLATION = """\
violation type: Metal Spacing
\tsrcs: net:_040_ net:clknet_0_CLK
\tbbox = (67.3000, 43.4050) - (67.5800, 43.5800) on Layer Metal2
"""


def write_work(work, slow, fast, last=0, listed=0):
    reports = work / "reports" / sar_flow.STAGE
    logs = work / "logs" / sar_flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "sta_slow.rpt").write_text(sta_report(*slow))
    (reports / "sta_fast.rpt").write_text(sta_report(*fast))
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(last=last))
    (reports / "5_route_drc.rpt").write_text(VIOLATION * listed)


# slack

def test_negative_setup_slack_stays_negative():
    assert sar_flow.parse_worst_slack(sta_report("-0.1234", "0.5000")) == {"setup": -0.1234, "hold": 0.5}


def test_picoseconds_become_nanoseconds():
    slack = sar_flow.parse_worst_slack(sta_report("1500.0", "-25.0", units=UNITS_PS))
    assert slack["setup"] == pytest.approx(1.5)
    assert slack["hold"] == pytest.approx(-0.025)


@pytest.mark.parametrize("setup, hold", [("9.1635", "0.3673"), ("0.3673", "9.1635")])
def test_setup_and_hold_keep_their_sides(setup, hold):
    slack = sar_flow.parse_worst_slack(sta_report(setup, hold))
    assert (slack["setup"], slack["hold"]) == (float(setup), float(hold))


@pytest.mark.parametrize("slow, fast", [(("9.16", "0.37"), ("9.61", "0.10")),
                                        (("9.61", "0.10"), ("9.16", "0.37"))])
def test_slow_and_fast_keep_their_corners(tmp_path, slow, fast):
    write_work(tmp_path, slow, fast)
    figures = sar_flow.read_figures(tmp_path)
    assert figures["setup_slack_slow_ns"] == float(slow[0])
    assert figures["hold_slack_slow_ns"] == float(slow[1])
    assert figures["setup_slack_fast_ns"] == float(fast[0])
    assert figures["hold_slack_fast_ns"] == float(fast[1])


@pytest.mark.parametrize("text", [
    sta_report("INF", "0.1"),
    sta_report("9.1", "nan"),
    sta_report("9.1", "0.1", units=" capacitance 1pF\n"),
    sta_report("9.1", "0.1").replace("worst slack min 0.1\n", ""),
    sta_report("9.1", "0.1") + "worst slack max 3.0\n",
    sta_report("9.1", "0.1")[:-40],
    "Error: sta.tcl, 3 cannot open 6_final.odb\n",
    "",
])
def test_garbled_timing_report_fails(text):
    with pytest.raises(sar_flow.FlowError):
        sar_flow.parse_worst_slack(text)


# routing

def test_last_violation_count_is_taken():
    assert sar_flow.parse_route_violations(ROUTE_LOG.format(last=0), "") == 0


def test_violations_left_are_counted():
    assert sar_flow.parse_route_violations(ROUTE_LOG.format(last=2), VIOLATION * 2) == 2


def test_log_and_report_that_disagree_fail():
    with pytest.raises(sar_flow.FlowError, match="lists 1"):
        sar_flow.parse_route_violations(ROUTE_LOG.format(last=0), VIOLATION)


@pytest.mark.parametrize("log", [
    ROUTE_LOG.format(last=0).replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    "[INFO DRT-0198] Complete detail routing.\n",
    ROUTE_LOG.format(last="many"),
])
def test_unfinished_or_garbled_route_log_fails(log):
    with pytest.raises(sar_flow.FlowError):
        sar_flow.parse_route_violations(log, "")


# whole command

def test_figures_print_in_order(tmp_path, capsys):
    write_work(tmp_path, ("9.1635", "0.3673"), ("9.6065", "-0.0953"), last=1, listed=1)
    assert sar_flow.main(["--work", str(tmp_path), "--reports-only"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_slow_ns = 9.1635",
        "hold_slack_slow_ns = 0.3673",
        "setup_slack_fast_ns = 9.6065",
        "hold_slack_fast_ns = -0.0953",
        "route_violations = 1",
    ]


@pytest.mark.parametrize("missing", [
    Path("reports") / sar_flow.STAGE / "sta_fast.rpt",
    Path("reports") / sar_flow.STAGE / "5_route_drc.rpt",
    Path("logs") / sar_flow.STAGE / "5_2_route.log",
])
def test_missing_report_fails_and_prints_no_figure(tmp_path, capsys, missing):
    write_work(tmp_path, ("9.16", "0.37"), ("9.61", "0.10"))
    (tmp_path / missing).unlink()
    assert sar_flow.main(["--work", str(tmp_path), "--reports-only"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert missing.name in captured.err


def test_failed_step_fails(tmp_path):
    command = [sys.executable, "-c", "raise SystemExit(2)"]
    with pytest.raises(sar_flow.FlowError, match="code 2"):
        sar_flow.run(command, tmp_path / "step.log", tmp_path, None)
