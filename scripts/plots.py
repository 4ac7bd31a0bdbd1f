#!/usr/bin/env python3
"""Datasheet curves as small PNGs, from the plot benches' run folders and the model's outputs.

The netlist of the drawn blocks named in a title is read from the run's own cells.spice,
not from the name of its folder.
"""

import argparse
import io
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

PLOTS = ("response", "noise", "trim_search", "startup", "dynamic_range", "calibration")
DRAWN = ("nitvox_icb", "nitvox_s2d", "nitvox_gain", "nitvox_lpf", "nitvox_bias")
CORNERS = ("typical", "slow_cold", "fast_hot")
CORNER_COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
NOISE_LIMIT_UV = 0.8
NOISE_LIMIT_HZ = 1e3
OFFSET_LIMIT_MV = 25
# bench/startup/startup.sp: the supplies' ramp, and a tenth of the model's LSB at fast_hot
STARTUP_RAMP = 100e-6
STARTUP_TOLERANCE_MV = 1.434

# 900 x 540 pixels
FIGURE_SIZE = (7.5, 4.5)
DPI = 120


class CurveError(ValueError):
    pass


# run folders of signoff sim

def run_folder(runs, group, bench, corner):
    folder = runs / group / "spec" / bench / corner
    if not folder.is_dir():
        raise CurveError(f"no run folder {folder}; run `make plots` first")
    return folder


def netlist_of(folder):
    """'extracted' or 'schematic', as the drawn blocks appear in the run's cells.spice."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise CurveError(f"no cells.spice in {folder}")
    text = cells.read_text()
    kinds = set()
    for cell in DRAWN:
        if re.search(rf"^\* {cell}, extracted", text, re.MULTILINE):
            kinds.add("extracted")
        elif re.search(rf"^\.subckt {cell}\b", text, re.MULTILINE):
            kinds.add("schematic")
        else:
            raise CurveError(f"{cells}: {cell} is not in the netlist")
    if len(kinds) != 1:
        raise CurveError(f"{cells}: some drawn blocks are extracted and some are schematics")
    return kinds.pop()


def conditions_of(folder):
    """Process, supply and temperature from the first line of the run's deck."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise CurveError(f"no run.sp in {folder}")
    first = deck.read_text().splitlines()[:1]
    match = re.match(r"\* run at (.+)$", first[0]) if first else None
    if not match:
        raise CurveError(f"{deck}: first line does not give the corner's conditions")
    return match.group(1).strip()


def figures_of(folder):
    """The 'name = number' figures that the run printed."""
    log = folder / "run.log"
    if not log.is_file():
        raise CurveError(f"no run.log in {folder}")
    return figures_of_text(log.read_text(errors="replace"))


def figures_of_command(folder):
    """The 'name = number' figures that a command bench printed in its command.log."""
    log = folder / "command.log"
    if not log.is_file():
        raise CurveError(f"no command.log in {folder}")
    return figures_of_text(log.read_text(errors="replace"))


def figures_of_text(text):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def read_table(path, columns, least_rows=10):
    """A wrdata file written with wr_singlescale and wr_vecnames, as named columns."""
    if not path.is_file():
        raise CurveError(f"no curve at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise CurveError(f"{path}: empty")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise CurveError(f"{path}: no column {', '.join(missing)} (header: {' '.join(names)})")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise CurveError(f"{path}:{number}: needs {len(names)} finite values")
        rows.append(values)
    if len(rows) < least_rows:
        raise CurveError(f"{path}: only {len(rows)} rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise CurveError(f"{path}: the scale ({names[0]}) does not rise")
    return {name: table[:, index] for index, name in enumerate(names)}


# model outputs

def read_json(path, lists, numbers=()):
    if not path.is_file():
        raise CurveError(f"no model output at {path}; run the model first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CurveError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise CurveError(f"{path}: not a JSON object")
    length = None
    for key in lists:
        values = data.get(key)
        if not isinstance(values, list) or not values:
            raise CurveError(f"{path}: {key} is not a non-empty list of numbers")
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                   and math.isfinite(value) for value in values):
            raise CurveError(f"{path}: {key} holds a value that is not a finite number")
        if length is not None and len(values) != length:
            raise CurveError(f"{path}: {key} has {len(values)} values, {lists[0]} has {length}")
        length = len(values)
        data[key] = np.array(values, dtype=float)
    for key in numbers:
        value = data.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise CurveError(f"{path}: {key} is not a number")
    return data


# drawing

def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=DPI, **options)
    return figure, axes


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    # A 64-colour palette keeps a plot to a few tens of kB, and Pillow writes no software
    # or date stamp, so an unchanged curve gives an unchanged file.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    print(f"plots: wrote {path}")


def load_response(args):
    curves = []
    for corner in CORNERS:
        folder = run_folder(args.runs, "extracted", "response", corner)
        netlist = netlist_of(folder)
        if netlist != "extracted":
            raise CurveError(f"{folder} simulated the {netlist} drawn blocks, not the extracted ones")
        table = read_table(folder / "response.txt", ("frequency", "gain_db"))
        curves.append((corner, conditions_of(folder), table))
    return curves


def draw_response(args, curves):
    figure, axes = new_figure()
    for corner, conditions, table in curves:
        axes.semilogx(table["frequency"], table["gain_db"], "-", color=CORNER_COLOURS[corner],
                      linewidth=1.5, label=f"{corner} ({conditions})")
    peak = max(float(np.max(table["gain_db"])) for *_, table in curves)
    axes.set_ylim(peak - 40, peak + 15)
    axes.set_xlim(1e-2, 1e6)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("Gain, source to differential output, code 32\n"
                   "transistor simulation, drawn blocks extracted", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper center", ncol=2)
    save(figure, args.out / "response.png")


def load_noise(args):
    folder = run_folder(args.runs, "typical", "noise_spectrum", "typical")
    table = read_table(folder / "noise.txt", ("frequency", "noise_uv"))
    return netlist_of(folder), conditions_of(folder), table


def draw_noise(args, loaded):
    netlist, conditions, table = loaded
    at_limit = float(np.interp(math.log10(NOISE_LIMIT_HZ), np.log10(table["frequency"]), table["noise_uv"]))

    figure, axes = new_figure()
    axes.loglog(table["frequency"], table["noise_uv"], color=CORNER_COLOURS["typical"], linewidth=1.2,
                label="simulated")
    axes.plot([NOISE_LIMIT_HZ], [NOISE_LIMIT_UV], "v", color="tab:red", markersize=8,
              label=f"limit {NOISE_LIMIT_UV:g} uV/rtHz at 1 kHz")
    axes.plot([NOISE_LIMIT_HZ], [at_limit], "o", color=CORNER_COLOURS["typical"], markersize=5,
              label=f"{at_limit:.3f} uV/rtHz at 1 kHz")
    axes.yaxis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (uV/rtHz)")
    axes.set_title(f"Input-referred noise at the source, code 32, typical ({conditions})\n"
                   f"transistor simulation, drawn blocks {netlist}", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, args.out / "noise.png")


def load_trim_search(args):
    folder = run_folder(args.runs, "typical", "trim_search", "typical")
    netlist = netlist_of(folder)
    bits = [f"trim{bit}" for bit in range(6)]
    table = read_table(folder / "trim_search.txt", ("time", "vd", "strobe", "done", "vddl", *bits))
    figures = figures_of(folder)
    for name in ("offset_after_mv", "final_code"):
        if name not in figures:
            raise CurveError(f"{folder / 'run.log'}: no figure {name}")
    if not np.any(table["done"] > table["vddl"] / 2):
        raise CurveError(f"{folder}: DONE never rose")
    return netlist, conditions_of(folder), table, figures


def without_passing_codes(time, code, shortest=100e-9):
    """The code with states shorter than `shortest` replaced by the state before them.

    The flops of one clock edge switch a fraction of a nanosecond apart, so the bits pass
    through other codes on the way (32, 0, 16 at the first decision)."""
    code = code.copy()
    changes = np.flatnonzero(np.diff(code)) + 1
    for start, stop in zip(changes[:-1], changes[1:]):
        if time[stop] - time[start] < shortest:
            code[start:stop] = code[start - 1]
    return code


def draw_trim_search(args, loaded):
    netlist, conditions, table, figures = loaded
    bits = [f"trim{bit}" for bit in range(6)]
    time_us = 1e6 * table["time"]
    threshold = table["vddl"] / 2
    code = sum((table[bit] > threshold).astype(int) << index for index, bit in enumerate(bits))
    code = without_passing_codes(table["time"], code)
    done = np.flatnonzero(table["done"] > threshold)
    done_us = time_us[done[0]]
    strobe = table["strobe"] > threshold

    figure, (offset_axes, code_axes) = new_figure(2, 1, sharex=True,
                                                  gridspec_kw={"height_ratios": [3, 2]})
    offset_axes.plot(time_us, 1e3 * table["vd"], color=CORNER_COLOURS["typical"], linewidth=1.0)
    offset_axes.axhspan(-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV, color="0.85",
                        label=f"+/-{OFFSET_LIMIT_MV} mV limit after trim")
    offset_axes.set_ylabel("Output offset (mV)")
    offset_axes.set_title(f"Offset search from a quiet start, typical ({conditions}), "
                          f"no mismatch\ntransistor simulation, drawn blocks {netlist}", fontsize=10)
    offset_axes.legend(fontsize=8, loc="lower right")

    code_axes.step(time_us, code, where="post", color="k", linewidth=1.0, label="code")
    code_axes.fill_between(time_us, 0, 63, where=strobe, step="post", color="tab:orange", alpha=0.4,
                           linewidth=0, label="strobe")
    code_axes.set_ylim(0, 63)
    code_axes.set_yticks([0, 16, 32, 48, 63])
    code_axes.set_ylabel("Trim code")
    code_axes.set_xlabel("Time (us)")
    code_axes.legend(fontsize=8, loc="upper right")

    for axes in (offset_axes, code_axes):
        axes.axvline(done_us, color="tab:red", linewidth=1.0, linestyle=":")
        axes.grid(True, linewidth=0.3)
        axes.set_xlim(time_us[0], time_us[-1])
    code_axes.annotate(f"DONE, code {int(round(figures['final_code']))}, "
                       f"{figures['offset_after_mv']:.1f} mV left",
                       xy=(done_us, 8), xytext=(-6, 0), textcoords="offset points",
                       ha="right", va="center", fontsize=8, color="tab:red")
    save(figure, args.out / "trim_search.png")


def load_startup(args):
    folder = args.startup / "spec" / "startup" / "fast_hot"
    if not folder.is_dir():
        raise CurveError(f"no run folder {folder}; run `make startup` first")
    table = read_table(folder / "startup_out.txt", ("time", "vd", "mic"))
    figures = figures_of(folder)
    for name in ("startup_ms", "final_v"):
        if name not in figures:
            raise CurveError(f"{folder / 'run.log'}: no figure {name}")
    model = figures_of_command(args.startup / "spec" / "model" / "fast_hot")
    if "host_wait_ms" not in model:
        raise CurveError(f"{args.startup}: the model run printed no host_wait_ms")
    return netlist_of(folder), conditions_of(folder), table, figures, model["host_wait_ms"]


def draw_startup(args, loaded):
    netlist, conditions, table, figures, model_ms = loaded
    valid = STARTUP_RAMP
    late = table["time"] > valid
    time_ms = 1e3 * (table["time"][late] - valid)
    error_mv = 1e3 * np.abs(table["vd"][late] - figures["final_v"])

    figure, (mic_axes, error_axes) = new_figure(2, 1, sharex=True)
    mic_axes.plot(time_ms, table["mic"][late], color=CORNER_COLOURS["fast_hot"], linewidth=1.0)
    mic_axes.set_ylabel("MIC (V)")
    mic_axes.set_title(f"Power-up from zero supplies, fast_hot ({conditions}), code 32, no clock\n"
                       f"transistor simulation, drawn blocks {netlist}", fontsize=10)

    error_axes.semilogy(time_ms, np.maximum(error_mv, 1e-3), color=CORNER_COLOURS["fast_hot"],
                        linewidth=1.0, label="output from its final value")
    error_axes.axhline(STARTUP_TOLERANCE_MV, color="0.4", linewidth=1.0, linestyle="--",
                       label=f"a tenth of an LSB ({STARTUP_TOLERANCE_MV} mV)")
    error_axes.axvline(figures["startup_ms"], color="k", linewidth=1.0, linestyle=":",
                       label=f"settled, {figures['startup_ms']:.1f} ms")
    error_axes.axvline(model_ms, color="tab:blue", linewidth=1.0, linestyle="-.",
                       label=f"model's host wait, {model_ms:.1f} ms")
    error_axes.set_ylabel("Output error (mV)")
    error_axes.set_xlabel("Time after supply-valid (ms)")
    error_axes.legend(fontsize=8, loc="upper right")
    for axes in (mic_axes, error_axes):
        axes.grid(True, linewidth=0.3)
        axes.set_xlim(0, time_ms[-1])
    save(figure, args.out / "startup.png")


def load_dynamic_range(args):
    path = args.dynamic_range
    data = read_json(path, ("amplitude_v", "sinad_db", "snr_db", "thd_db"), ("dynamic_range_db",))
    if not isinstance(data.get("corner"), str):
        raise CurveError(f"{path}: corner is not named")
    if np.any(data["amplitude_v"] <= 0):
        raise CurveError(f"{path}: amplitude_v must be positive for a log axis")
    return data


def draw_dynamic_range(args, data):
    figure, axes = new_figure()
    amplitude = data["amplitude_v"]
    axes.semilogx(amplitude, data["sinad_db"], "-", color="k", linewidth=1.4, label="SINAD")
    axes.semilogx(amplitude, data["snr_db"], "--", color="tab:blue", linewidth=1.0, label="SNR")
    # thd_db is relative to the fundamental, so negative; drawn as -THD it reads upward like the
    # others. Below -120 dB it is the model's numerical floor, so those points are left out.
    resolved = data["thd_db"] > -120
    axes.semilogx(amplitude[resolved], -data["thd_db"][resolved], ":", color="tab:red", linewidth=1.2,
                  label="-THD (above the model's -120 dB floor)")
    axes.set_xlabel("Source amplitude (V peak)")
    axes.set_ylabel("dB")
    axes.set_title(f"SINAD, SNR and THD against source amplitude, {data['corner']}\n"
                   f"model, dynamic range {data['dynamic_range_db']:.1f} dB", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, args.out / "dynamic_range.png")


def load_calibration(args):
    path = args.calibration
    data = read_json(path, ("offset_before_mv", "offset_after_mv", "search_us"), ("seeds", "limit_mv"))
    if len(data["offset_before_mv"]) != data["seeds"]:
        raise CurveError(f"{path}: {len(data['offset_before_mv'])} offsets for {data['seeds']} seeds")
    corner = data.get("corner", args.calibration_corner)
    if not isinstance(corner, str) or not corner:
        raise CurveError(f"{path} names no corner; give --calibration-corner")
    data["corner"] = corner
    return data


def draw_calibration(args, data):
    limit = data["limit_mv"]

    figure, (before_axes, after_axes) = new_figure(1, 2)
    before_axes.hist(data["offset_before_mv"], bins=30, color="0.5")
    before_axes.set_xlabel("Offset before trim (mV)")
    span = max(1.2 * limit, float(np.max(np.abs(data["offset_after_mv"]))))
    after_axes.hist(data["offset_after_mv"], bins=np.linspace(-span, span, 49), color="tab:blue")
    after_axes.set_xlabel("Offset after trim (mV)")
    after_axes.set_xlim(-span, span)
    for axes in (before_axes, after_axes):
        for edge in (-limit, limit):
            axes.axvline(edge, color="tab:red", linewidth=1.0, linestyle="--")
        axes.set_ylabel("Seeds")
        axes.yaxis.set_major_locator(ticker.MaxNLocator(integer=True))
        axes.grid(True, linewidth=0.3)
    after_axes.plot([], [], color="tab:red", linestyle="--", label=f"+/-{limit:g} mV limit")
    after_axes.legend(fontsize=8)
    figure.suptitle(f"Offset before and after trim, {int(data['seeds'])} seeds, {data['corner']}\n"
                    f"model, longest search {np.max(data['search_us']):.0f} us", fontsize=10)
    save(figure, args.out / "calibration.png")


LOAD = {"response": load_response, "noise": load_noise, "trim_search": load_trim_search,
        "startup": load_startup, "dynamic_range": load_dynamic_range, "calibration": load_calibration}
DRAW = {"response": draw_response, "noise": draw_noise, "trim_search": draw_trim_search,
        "startup": draw_startup, "dynamic_range": draw_dynamic_range, "calibration": draw_calibration}


def chosen(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in PLOTS]
    if unknown or not names:
        raise argparse.ArgumentTypeError(f"plots are {', '.join(PLOTS)}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--only", type=chosen, default=list(PLOTS),
                        help=f"plots to make, with commas between them ({', '.join(PLOTS)})")
    parser.add_argument("--runs", type=Path, default=Path("build/plots"),
                        help="folder of the plot benches' runs")
    parser.add_argument("--startup", type=Path, default=Path("build/startup"),
                        help="folder of the `make startup` run")
    parser.add_argument("--dynamic-range", type=Path, default=Path("build/model/dynamic_range.json"))
    parser.add_argument("--calibration", type=Path, default=Path("build/calibration/calibration.json"))
    parser.add_argument("--calibration-corner", help="corner of calibration.json, if it names none")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    # every input is read and checked before the first file is written
    try:
        loaded = {name: LOAD[name](args) for name in args.only}
    except CurveError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name in args.only:
        DRAW[name](args, loaded[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
