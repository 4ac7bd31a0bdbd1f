#!/usr/bin/env python3
"""Place and route the SAR with OpenROAD-flow-scripts and print its slack at both corners."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow" / "sar"
STAGE = Path("ihp-sg13g2") / "nitvox_sar" / "base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TIME_UNITS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# reports

def parse_time_unit(text):
    """Scale to ns of the 'time' line that report_units prints."""
    found = re.findall(r"(?m)^\s*time\s+1(ps|ns|us)\s*$", text)
    if len(found) != 1:
        raise FlowError("no single time unit in the timing report")
    return TIME_UNITS[found[0]]


def parse_worst_slack(text):
    """Setup and hold worst slack in ns from report_units and report_worst_slack."""
    scale = parse_time_unit(text)
    slack = {}
    for side in ("max", "min"):
        found = re.findall(rf"(?m)^\s*worst slack {side}\s+(\S+)\s*$", text)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowError(f"worst slack {side} is '{found[0]}', not a number")
        slack[side] = float(found[0]) * scale
    return {"setup": slack["max"], "hold": slack["min"]}


def parse_route_violations(log_text, drc_text):
    """Violations left by the detailed router, from its log and checked against its report."""
    if not re.search(r"(?m)^\[INFO DRT-0198\] Complete detail routing\.", log_text):
        raise FlowError("the route log does not show detailed routing complete")
    found = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (.*)$", log_text)
    if not found:
        raise FlowError("the route log has no violation count")
    last = re.fullmatch(r"(\d+)\.?\s*", found[-1])
    if not last:
        raise FlowError(f"the last violation count reads '{found[-1]}'")
    count = int(last[1])
    listed = len(re.findall(r"(?m)^violation type:", drc_text))
    if listed != count:
        raise FlowError(f"the route log counts {count} violations and its report lists {listed}")
    return count


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_figures(work):
    reports = work / "reports" / STAGE
    figures = {}
    for corner in LIBERTY:
        slack = parse_worst_slack(read_text(reports / f"sta_{corner}.rpt"))
        figures[f"setup_slack_{corner}_ns"] = slack["setup"]
        figures[f"hold_slack_{corner}_ns"] = slack["hold"]
    figures["route_violations"] = parse_route_violations(
        read_text(work / "logs" / STAGE / "5_2_route.log"), read_text(reports / "5_route_drc.rpt"))
    return figures


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return "\n".join(lines)


# flow

def run(command, log, cwd, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} failed with code {result.returncode}, see {log}")


def run_flow(work, env):
    # Results left in place would let make skip steps, so every run starts empty.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    make = ["make", f"--file={env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={work}", "NUM_CORES=1", str(work / "logs" / STAGE / "6_report.log")]
    run(make, work / "flow.log", work, env)


def run_sta(work, env, corner):
    """One OpenROAD session on the final database with only this corner's Liberty."""
    results = work / "results" / STAGE
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} is missing")
    kit = Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    corner_env = dict(env, SAR_LIBERTY=str(kit / LIBERTY[corner]), SAR_ODB=str(results / "6_final.odb"),
                      SAR_SPEF=str(results / "6_final.spef"), SAR_SDC=str(FLOW_DIR / "constraint.sdc"))
    command = [env.get("OPENROAD_EXE", "openroad"), "-no_init", "-threads", "1", "-exit",
               str(FLOW_DIR / "sta.tcl")]
    run(command, work / "reports" / STAGE / f"sta_{corner}.rpt", work, corner_env)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sar_flow"))
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run without running anything")
    args = parser.parse_args(argv)

    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    work = args.work.resolve()

    try:
        if not args.reports_only:
            work.mkdir(parents=True, exist_ok=True)
            run_flow(work, env)
            for corner in LIBERTY:
                run_sta(work, env, corner)
        figures = read_figures(work)
    except (FlowError, OSError) as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1

    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
