"""Fit the Nitvox model from its block benches at one corner and compare it with the chain.

Run by signoff as the command bench `model`: SIGNOFF_HEADER and SIGNOFF_NETLIST give the
corner's models and the cells, SIGNOFF_DIR the run folder. Prints the agreement figures and
writes the fitted parameters to params.json there.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import nitvox_model as model  # noqa: E402
import tonefit  # noqa: E402

DECKS = ["icb_mic", "icb_follower", "s2d", "gain", "lpf", "comp_noise", "chain"]
THD_AMPLITUDE = 50e-3

# each block's input swing for a 0.1 V peak at the source, over which its harmonic
# coefficients are fitted (the filter section sees half the gain stage's output)
COEFFICIENT_SPANS = {"follower": 0.1, "s2d": 0.1, "gain": 0.1, "lpf": 0.6}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BenchError(Exception):
    pass


# running the decks

def deck_text(name, header, netlist):
    body = (ROOT / "bench" / "model" / f"{name}.sp").read_text().splitlines()
    title, rest = body[0], body[1:]
    lines = [title, f".include {header}", f".include {netlist}"]
    for line in rest:
        include = re.match(r"^\.include\s+(\S+)", line)
        if include and not Path(include.group(1)).is_absolute():
            line = f".include {ROOT / include.group(1)}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    return text.replace(".control\n", ".control\nset num_threads=1\n", 1)


def run_deck(name, folder, header, netlist):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(name, header, netlist))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    for fatal in ("Error:", "error:", "Timestep too small", "timestep too small"):
        if fatal in text:
            raise BenchError(f"{name}: '{fatal}' in {log}")
    return text


# reading what the decks wrote

def read_figures(text, names, deck):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck}: no value printed for {', '.join(missing)}")
    values = {name: found[name] for name in names}
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{deck}: {name} is {value}")
    return values


def read_columns(path, count):
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"{path.name}:{number}: not a row of numbers") from None
        if len(row) != count:
            raise BenchError(f"{path.name}:{number}: {len(row)} columns, expected {count}")
        rows.append(row)
    if len(rows) < 3:
        raise BenchError(f"{path.name}: {len(rows)} rows")
    return np.array(rows)


def read_raw(path):
    """An ASCII rawfile of one real plot, as {vector: array}."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split()[1] for i in range(count)]
        values = lines.index("Values:") + 1
        words = " ".join(lines[values:]).split()
        numbers = []
        for point in range(points):
            chunk = words[point * (count + 1):(point + 1) * (count + 1)]
            if len(chunk) != count + 1 or int(chunk[0]) != point:
                raise ValueError
            numbers.append([float(word) for word in chunk[1:]])
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path.name}: not an ASCII rawfile of real values") from None
    table = np.array(numbers)
    return {name: table[:, i] for i, name in enumerate(names)}


def divider_devices(netlist):
    """Instance names of the eight divider devices in nitvox_icb, schematic or extracted,
    known by their 0.3u/5.6u size."""
    names, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "nitvox_icb"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and "sg13_hv_pmos" in words and "w=0.3u" in words and "l=5.6u" in words:
            names.append(words[0].lower())
    if len(names) != 8:
        raise BenchError(f"found {len(names)} divider devices in nitvox_icb, expected 8")
    return names


def noise_groups(raw, groups):
    """Output noise of each group of devices, summed in power. A device's total is the vector
    onoise_DEVICE that no other device name extends. Groups match on instance paths, and a
    device counts in the first group that matches it."""
    names = [name[len("onoise_"):] for name in raw if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in names if not any(other != name and name.startswith(other + "_") for other in names)]
    if not devices:
        raise BenchError("no device noise in the rawfile")
    power = {group: np.zeros_like(raw["frequency"]) for group in groups}
    for device in devices:
        for group, markers in groups.items():
            if any(marker in device for marker in markers):
                power[group] += raw["onoise_" + device] ** 2
                break
    for group, value in power.items():
        if not np.any(value > 0):
            raise BenchError(f"no noise from the devices of {group} ({groups[group]})")
    return {group: np.sqrt(value) for group, value in power.items()}


def centred_transfer(columns, centre):
    x = columns[:, 0] - centre
    y = columns[:, 1] - np.interp(0.0, x, columns[:, 1])
    return model.Transfer(list(x), list(y))


def filter_fit(columns):
    """DC gain, f_c at -90 degrees and Q = |H(f_c)| / DC gain of one Sallen-Key section."""
    f, real, imag = columns[:, 0], columns[:, 1], columns[:, 2]
    gain_dc = math.hypot(real[0], imag[0])
    cross = np.nonzero((real[:-1] > 0) & (real[1:] <= 0))[0]
    if not len(cross):
        raise BenchError("lpf_ac.txt: phase never reaches -90 degrees")
    i = cross[0]
    fc = f[i] + (f[i + 1] - f[i]) * real[i] / (real[i] - real[i + 1])
    magnitude = np.interp(fc, f, np.hypot(real, imag))
    return gain_dc, fc, magnitude / gain_dc


# the fit

def fit(folder, texts, corner, temp_c, netlist):
    icb = read_figures(texts["icb_mic"], ["stack_na", "mic_v", "rds_gohm", "c_tot_ff"], "icb_mic")
    follower = read_figures(texts["icb_follower"], ["follower_gain"], "icb_follower")
    s2d = read_figures(texts["s2d"], ["s2d_gain"], "s2d")
    gain = read_figures(texts["gain"], ["gain_stage_gain", "out_0", "out_32", "out_63"], "gain")
    lpf_gain, lpf_fc, lpf_q = filter_fit(read_columns(folder / "lpf_ac.txt", 3))

    divider = [f"xdut.{name}." for name in divider_devices(netlist)]
    icb_noise = noise_groups(read_raw(folder / "icb_mic_noise.raw"), {"divider": divider, "follower": ["xdut."]})
    s2d_noise = noise_groups(read_raw(folder / "s2d_noise.raw"), {"s2d": ["xdut."], "vcm": ["xbias."]})
    gain_noise = noise_groups(read_raw(folder / "gain_noise.raw"), {"gain": ["xdut."], "dac": ["xdac."]})
    lpf_raw = read_raw(folder / "lpf_noise.raw")
    lpf_noise = noise_groups(lpf_raw, {"lpf": ["xdut."]})
    frequency = lpf_raw["frequency"]
    lpf_shape = np.abs(lpf_gain / (1 - (frequency / lpf_fc) ** 2 + 1j * frequency / (lpf_fc * lpf_q)))

    channel = model.Channel(
        corner=corner,
        temp_c=temp_c,
        r_ds=icb["rds_gohm"] * 1e9,
        c_tot=icb["c_tot_ff"] * 1e-15,
        stack_current=abs(icb["stack_na"]) * 1e-9,
        devices_a_side=4,
        follower_gain=follower["follower_gain"],
        s2d_gain=s2d["s2d_gain"],
        gain_stage_gain=gain["gain_stage_gain"],
        lpf_gain=lpf_gain,
        lpf_fc=lpf_fc,
        lpf_q=lpf_q,
        noise_hz=list(frequency),
        noise_in={
            "follower": list(icb_noise["follower"] / follower["follower_gain"]),
            "vcm": list(s2d_noise["vcm"] / s2d["s2d_gain"]),
            "s2d": list(s2d_noise["s2d"] / s2d["s2d_gain"]),
            "gain": list(gain_noise["gain"] / gain["gain_stage_gain"]),
            "dac": list(gain_noise["dac"] / gain["gain_stage_gain"]),
            "lpf": list(math.sqrt(2) * lpf_noise["lpf"] / lpf_shape),
        },
        transfers={
            "follower": centred_transfer(read_columns(folder / "icb_follower_dc.txt", 2), icb["mic_v"]),
            "s2d": centred_transfer(read_columns(folder / "s2d_dc.txt", 2), 0.0),
            "gain": centred_transfer(read_columns(folder / "gain_dc.txt", 2), 0.0),
            "lpf": centred_transfer(read_columns(folder / "lpf_dc.txt", 2), 1.2),
        },
        lsb_up=(gain["out_63"] - gain["out_32"]) / 31 * lpf_gain,
        lsb_down=(gain["out_32"] - gain["out_0"]) / 32 * lpf_gain,
    )
    return channel, icb_noise["divider"] / follower["follower_gain"]


def comparator_noise(text):
    """Input-referred rms noise of one decision: the pair's white density while it integrates,
    over the integrator's noise bandwidth 1/(2 T). An estimate from .noise, because ngspice's
    devices are silent in a transient."""
    figures = read_figures(text, ["input_nv", "integration_ns"], "comp_noise")
    if figures["integration_ns"] <= 0:
        raise BenchError(f"comp_noise: integration time {figures['integration_ns']} ns")
    return figures["input_nv"] * 1e-9 * math.sqrt(1 / (2 * figures["integration_ns"] * 1e-9))


def compare(channel, divider_at_mic, folder, texts):
    text = texts["chain"]
    chain = read_figures(text, ["chain_gain_db", "chain_f_low_hz", "chain_f_high_hz"], "chain")
    noise = read_columns(folder / "chain_noise.txt", 2)
    chain_noise_1k = float(np.exp(np.interp(math.log(1e3), np.log(noise[:, 0]), np.log(noise[:, 1]))))
    time, value = tonefit.read_record(folder / "chain_tran.txt")
    chain_thd = tonefit.thd_percent(tonefit.harmonics(time, value, 1e3, 1e-3))

    icb_raw = read_raw(folder / "icb_mic_noise.raw")
    divider_1k = float(np.interp(1e3, icb_raw["frequency"], divider_at_mic)) / abs(complex(channel.k * channel.highpass(1e3)))
    model_gain_db = float(channel.gain_db(1e3))
    model_noise_1k = float(channel.noise(1e3))
    parts = {name: float(part) for name, part in channel.noise_contributions(1e3).items()}
    figures = {
        "gain_err_db": abs(model_gain_db - chain["chain_gain_db"]),
        "model_gain_db": model_gain_db,
        "chain_gain_db": chain["chain_gain_db"],
        "model_f_low_hz": channel.f_low,
        "chain_f_low_hz": chain["chain_f_low_hz"],
        "f_low_err_pct": 100 * abs(channel.f_low - chain["chain_f_low_hz"]) / chain["chain_f_low_hz"],
        "model_f_high_khz": channel.f_high() / 1e3,
        "chain_f_high_khz": chain["chain_f_high_hz"] / 1e3,
        "model_noise_1k_uv": 1e6 * model_noise_1k,
        "chain_noise_1k_uv": 1e6 * chain_noise_1k,
        "noise_err_pct": 100 * abs(model_noise_1k - chain_noise_1k) / chain_noise_1k,
        "divider_sim_1k_uv": 1e6 * divider_1k,
        "model_thd_pct": channel.thd_percent(THD_AMPLITUDE),
        "chain_thd_pct": chain_thd,
        "k_ratio": channel.k,
        "slope_factor": channel.slope_factor,
        "tau_mic_ms": 1e3 * channel.tau_mic,
        "host_wait_ms": 1e3 * channel.host_wait(),
        "lsb_mv": 1e3 * (channel.lsb_up + channel.lsb_down) / 2,
        "comparator_noise_estimate_uv": 1e6 * comparator_noise(texts["comp_noise"]),
    }
    for name, part in parts.items():
        figures[f"noise_{name}_1k_uv"] = 1e6 * float(part)
    for name, span in COEFFICIENT_SPANS.items():
        a1, a2, a3 = channel.transfers[name].coefficients(span)
        figures[f"{name}_a2_per_v"] = a2 / a1
        figures[f"{name}_a3_per_v2"] = a3 / a1
    return figures


def channel_record(channel):
    record = dict(vars(channel))
    record["transfers"] = {name: {"x": list(map(float, t.x)), "y": list(map(float, t.y))}
                           for name, t in channel.transfers.items()}
    return record


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as missing:
        print(f"model_bench: needs SIGNOFF_HEADER, _NETLIST, _CORNER and _TEMP ({missing})", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        texts = {name: run_deck(name, folder, header, netlist) for name in DECKS}
        channel, divider_at_mic = fit(folder, texts, corner, temp_c, netlist)
        figures = compare(channel, divider_at_mic, folder, texts)
    except (BenchError, ValueError, tonefit.RecordError) as failure:
        print(f"model_bench: {failure}", file=sys.stderr)
        return 1

    (folder / "params.json").write_text(json.dumps(channel_record(channel), indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
