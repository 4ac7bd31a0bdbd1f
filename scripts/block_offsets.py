#!/usr/bin/env python3
"""Sigma and mean of each block's offset over the mismatch samples of bench/calibration/calibration.toml.

Reads the figures that the calibration benches printed in every sample's run folder, as
`signoff sim --out RUNS` leaves them (RUNS/spec/BENCH/CORNER_sample_SEED/run.log), and writes
them with their statistics as JSON for the calibration model. A missing run, a missing figure,
an unreadable value or a failed simulation stops it with a message.
"""

import argparse
import json
import math
import re
import statistics
import sys
from pathlib import Path

# block name in the JSON: (bench, figure in mV)
OFFSETS = {
    "tap": ("cal_offsets", "tap_mv"),
    "follower": ("cal_offsets", "follower_mv"),
    "vcm": ("cal_offsets", "vcm_mv"),
    "s2d": ("cal_offsets", "s2d_mv"),
    "gain": ("cal_offsets", "gain_mv"),
    "lpf": ("cal_offsets", "lpf_mv"),
    "comparator": ("cal_comp", "comparator_mv"),
}
DAC_UNIT = ("cal_dac", "dac_unit_err_pct")

# figures that must read exactly this in every sample
REQUIRED = {("cal_comp", "comparator_out_of_range"): 0.0}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
# an undecided comparator trial would steer the bisection by a latch left midway
FAILED_RUN = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|Transient op finished"
                        r"|^undecided at ", re.M)


class FigureError(ValueError):
    pass


def run_log(runs, bench, corner, seed):
    path = Path(runs) / "spec" / bench / f"{corner}_sample_{seed}" / "run.log"
    if not path.is_file():
        raise FigureError(f"no run of {bench} at {corner} sample {seed}: {path} is missing")
    return path


def read_figures(path):
    """{name: text of its last printed value} from the `name = value` lines of a log."""
    text = Path(path).read_text(errors="replace")
    if failed := FAILED_RUN.search(text):
        raise FigureError(f"{path}: the simulation failed or fell back to a transient operating point ({failed[0].strip()})")
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line):
            found[match[1].lower()] = match[2]
    return found


def figure(found, name, path):
    if name not in found:
        raise FigureError(f"{path}: {name} was not printed")
    try:
        value = float(found[name])
    except ValueError:
        raise FigureError(f"{path}: {name} = {found[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{path}: {name} = {found[name]} is not finite")
    return value


def collect(runs, samples, corner="typical"):
    """{(bench, figure): [value of each sample in seed order]} for every figure that is used."""
    if samples < 2:
        raise FigureError(f"a sigma needs 2 samples or more, not {samples}")
    wanted = [*OFFSETS.values(), DAC_UNIT, *REQUIRED]
    benches = dict.fromkeys(bench for bench, _ in wanted)
    values = {key: [] for key in wanted}
    for bench in benches:
        for seed in range(1, samples + 1):
            path = run_log(runs, bench, corner, seed)
            found = read_figures(path)
            for key in wanted:
                if key[0] == bench:
                    values[key].append(figure(found, key[1], path))
    for (bench, name), expected in REQUIRED.items():
        if bad := [seed for seed, value in enumerate(values[(bench, name)], 1) if value != expected]:
            raise FigureError(f"{bench}: {name} is not {expected:g} in samples {bad}")
    return values


def summary(values, samples, corner="typical"):
    offsets = {block: values[key] for block, key in OFFSETS.items()}
    return {
        "corner": corner,
        "samples": samples,
        "sigma_mv": {block: statistics.stdev(numbers) for block, numbers in offsets.items()},
        "mean_mv": {block: statistics.fmean(numbers) for block, numbers in offsets.items()},
        "dac_unit_sigma_pct": statistics.stdev(values[DAC_UNIT]),
        "values": offsets,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", help="the --out folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        result = summary(collect(args.runs, args.samples, args.corner), args.samples, args.corner)
    except FigureError as error:
        print(f"block_offsets: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(result, indent=2) + "\n")
    for block, sigma in result["sigma_mv"].items():
        print(f"{block:<11} sigma {sigma:8.3f} mV   mean {result['mean_mv'][block]:8.3f} mV")
    print(f"dac unit    sigma {result['dac_unit_sigma_pct']:8.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
