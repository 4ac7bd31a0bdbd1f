#!/usr/bin/env python3
"""Run the SAR bench and reset test on the RTL and on the synthesised netlist, and print the sums."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "nitvox_sar.sv"
TOOLS = ("make", "yosys", "iverilog", "vvp")

# bench name, source, summary fields (the first must be above zero, the second is the figure)
BENCHES = {
    "sar_bench": (ROOT / "bench" / "sar" / "nitvox_sar_tb.sv", ("checks", "failures")),
    "sar_reset": (ROOT / "bench" / "sar" / "nitvox_sar_reset_tb.sv", ("samples", "unknown_outputs")),
}


class BenchError(Exception):
    pass


def parse_summary(text, bench):
    """The counts of the one summary line that a bench printed."""
    count_name, figure_name = BENCHES[bench][1]
    pattern = re.compile(rf"{bench} summary: {count_name} = (\d+), {figure_name} = (\d+)")
    if re.search(rf"(?m)^{bench} timeout:", text):
        raise BenchError(f"{bench} reached its cycle limit")
    lines = [line.strip() for line in text.splitlines() if line.startswith(f"{bench} summary")]
    if not lines:
        raise BenchError(f"{bench} ended without its summary line")
    if len(lines) > 1:
        raise BenchError(f"{bench} printed {len(lines)} summary lines")
    match = pattern.fullmatch(lines[0])
    if not match:
        raise BenchError(f"{bench} summary line not understood: {lines[0]!r}")
    counts = {count_name: int(match[1]), figure_name: int(match[2])}
    if counts[count_name] == 0:
        raise BenchError(f"{bench} made no {count_name}")
    return counts


def total(summaries, name):
    return sum(summary[name] for summary in summaries)


def run(command, log, cwd=ROOT):
    """Runs a tool, keeps its output in log, and returns its standard output."""
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}") from error
    log.write_text(f"$ {' '.join(map(str, command))}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def gate_netlist(out):
    """Synthesises the SAR with the Makefile's own recipe into out, and writes it as Verilog."""
    json = out / "sar" / "nitvox_sar.json"
    verilog = out / "sar" / "nitvox_sar_gates.v"
    run(["make", "-s", f"BUILD={out}", str(json)], out / "synth.log")
    run(["yosys", "-q", "-p", f"read_json {json}; write_verilog -noattr {verilog}"], out / "gates.log")
    return verilog


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sar_bench").resolve()
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"not on PATH: {', '.join(missing)}")
        for source in [RTL, kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"] + [b[0] for b in BENCHES.values()]:
            if not source.is_file():
                raise BenchError(f"missing {source}")
        out.mkdir(parents=True, exist_ok=True)

        netlists = {
            "rtl": ([], [RTL]),
            "gates": (["-DGATES"], [gate_netlist(out), kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]),
        }
        summaries = {bench: [] for bench in BENCHES}
        report = []
        for bench, (source, _) in BENCHES.items():
            for netlist, (defines, design) in netlists.items():
                name = f"{bench}_{netlist}"
                image = out / f"{name}.vvp"
                run(["iverilog", "-g2012", *defines, "-o", image, source, *design], out / f"{name}.compile.log")
                summary = parse_summary(run(["vvp", "-n", image], out / f"{name}.log"), bench)
                summaries[bench].append(summary)
                report.append(f"{name}: " + ", ".join(f"{key} = {value}" for key, value in summary.items()))
        (out / "sar_bench.txt").write_text("\n".join(report) + "\n")
    except BenchError as error:
        print(f"sar_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {total(summaries['sar_bench'], 'failures')}")
    print(f"unknown_outputs = {total(summaries['sar_reset'], 'unknown_outputs')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
