#!/usr/bin/env python3
"""Amplitude and THD of a tone in a transient record, by a least-squares fit over whole periods.

The fit takes DC, a linear trend and the first harmonics together, because subtracting a
trend fitted on its own would bend the tone and read as distortion. The record is ngspice
`wrdata` output: time in the first column, the signal in the second.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

HARMONICS = 9
POINTS_PER_PERIOD = 400


class RecordError(ValueError):
    pass


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) < 2 or not all(map(math.isfinite, values)):
            raise RecordError(f"{path}:{number}: needs a time and a finite value")
        rows.append(values[:2])
    if len(rows) < 10:
        raise RecordError(f"{path}: only {len(rows)} rows")
    record = np.array(rows)
    if np.any(np.diff(record[:, 0]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return record[:, 0], record[:, 1]


def harmonics(time, value, frequency, start, periods=2, count=HARMONICS):
    """Peak amplitudes of harmonics 1..count over `periods` whole periods from `start`."""
    period = 1.0 / frequency
    stop = start + periods * period
    if start < time[0] or stop > time[-1]:
        raise RecordError(f"window {start:g} to {stop:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4 * count * periods:
        raise RecordError("too few simulated points in the window for the harmonics asked")

    grid = start + (np.arange(periods * POINTS_PER_PERIOD) + 0.5) * period / POINTS_PER_PERIOD
    signal = np.interp(grid, time, value)

    # DC, trend and harmonics in one fit
    phase = 2 * math.pi * frequency * (grid - start)
    columns = [np.ones_like(grid), (grid - grid.mean()) / period]
    for order in range(1, count + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)
    pairs = solution[2:].reshape(count, 2)
    return np.hypot(pairs[:, 0], pairs[:, 1])


def thd_percent(amplitudes):
    if amplitudes[0] <= 0:
        raise RecordError("no fundamental in the window")
    return 100.0 * math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("record", type=Path)
    parser.add_argument("--frequency", type=float, default=1e3)
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--periods", type=int, default=2)
    parser.add_argument("--source", type=float, help="source peak, V: also print the gain in dB")
    parser.add_argument("--name", default="", help="prefix of the printed figures")
    args = parser.parse_args(argv)
    try:
        time, value = read_record(args.record)
        amplitudes = harmonics(time, value, args.frequency, args.start, args.periods)
        print(f"{args.name}thd_pct = {thd_percent(amplitudes):.6g}")
        print(f"{args.name}fundamental_v = {amplitudes[0]:.6g}")
        if args.source:
            print(f"{args.name}gain_db = {20 * math.log10(amplitudes[0] / args.source):.6g}")
    except RecordError as error:
        print(f"tonefit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
