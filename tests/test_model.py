import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import nitvox_model as model  # noqa: E402

UT27 = model.thermal_voltage(27)


def linear(span=0.5, gain=1.0, cubic=0.0):
    x = np.linspace(-span, span, 201)
    return model.Transfer(list(x), list(gain * x + cubic * x**3))


def channel(**changes):
    values = dict(
        corner="typical", temp_c=27, r_ds=10e9, c_tot=0.125e-12,
        stack_current=1.5 * UT27 / 5e9, devices_a_side=4,
        follower_gain=1.0, s2d_gain=1.0, gain_stage_gain=12.0,
        lpf_gain=1.0, lpf_fc=11.5e3, lpf_q=1 / math.sqrt(2),
        noise_hz=[10.0, 1e3, 1e5], noise_in={"s2d": [1e-7, 1e-7, 1e-7]},
        transfers={"follower": linear(), "s2d": linear(), "gain": linear(), "lpf": linear(2.0)},
        lsb_up=0.0158, lsb_down=0.0158,
    )
    values.update(changes)
    return model.Channel(**values)


# gain and band edges

def test_k_and_low_corner():
    c = channel()
    assert c.k == pytest.approx(1 / 1.125, rel=1e-9)
    assert c.f_low == pytest.approx(1 / (2 * math.pi * 10e9 * 1.125e-12), rel=1e-9)


def test_midband_gain_and_upper_corner():
    c = channel()
    assert c.gain_db(1e3) == pytest.approx(20 * math.log10(12 / 1.125), abs=0.01)
    assert c.f_high() == pytest.approx(11.5e3, rel=0.02)
    assert abs(channel(s2d_gain=2.0).gain_db(1e3) - c.gain_db(1e3) - 6.02) < 0.01


# noise

def test_slope_factor_from_stack():
    assert channel().slope_factor == pytest.approx(1.5, rel=1e-9)


def test_divider_noise_at_source_is_its_current_on_the_microphone():
    c = channel()
    kt = 1.380649e-23 * 300.15
    current = math.sqrt(1.5 / 2 * 4 * kt / 10e9)
    assert c.divider_noise(1e3) == pytest.approx(current / (2 * math.pi * 1e3 * 1e-12), rel=1e-6)


def test_block_noise_refers_through_the_gain_ahead():
    c = channel()
    ahead = abs(c.k * c.highpass(1e3))
    assert c.noise_contributions(1e3)["s2d"] == pytest.approx(1e-7 / ahead, rel=1e-6)
    doubled = channel(follower_gain=2.0).noise_contributions(1e3)["s2d"]
    assert doubled == pytest.approx(0.5e-7 / ahead, rel=1e-6)


# distortion

def test_cubic_gives_its_third_harmonic():
    # y = x - x^3/30 at 0.1 V peak after the gain ahead: HD3 = a3 V^2 / 4 a1
    c = channel(transfers={"follower": linear(cubic=-1 / 30), "s2d": linear(), "gain": linear(), "lpf": linear(3.0)},
                r_ds=1e15)
    v_mic = 0.1 * c.k
    expected = 100 * (v_mic**2 / 30 / 4) / (1 - 3 * v_mic**2 / 30 / 4)
    assert c.thd_percent(0.1) == pytest.approx(expected, rel=0.03)


def test_transfer_refuses_inputs_outside_its_sweep():
    with pytest.raises(ValueError):
        linear(0.1)(np.array([0.0, 0.2]))


def test_transfer_coefficients():
    x = np.linspace(-0.3, 0.3, 61)
    a1, a2, a3 = model.Transfer(list(x), list(2 * x + 0.1 * x**2 - 0.5 * x**3)).coefficients(0.3)
    assert (a1, a2, a3) == pytest.approx((2.0, 0.1, -0.5), rel=1e-6)


# trim search

def test_search_ends_below_the_threshold_then_moves_half_an_lsb():
    low = channel().search(-0.100)
    high = channel().search(+0.100)
    assert low["code"] == 38 and high["code"] == 25
    assert 1e3 * low["offset_after"] == pytest.approx(-100 + 6 * 15.8 + 7.9, abs=0.05)
    assert 1e3 * high["offset_after"] == pytest.approx(100 - 7 * 15.8 + 7.9, abs=0.05)
    assert low["search_time"] == pytest.approx(605e-6)


def test_comparator_offset_shifts_the_result():
    moved = channel().search(0.0, threshold=0.030)
    assert moved["code"] == 33


def test_slow_filter_leaves_the_search_a_code_off():
    assert channel(lpf_fc=300.0).search(-0.100)["code"] != 38


def test_dac_unit_errors_by_code():
    errors = np.zeros(63)
    errors[62] = 0.01          # one unit of bit 5
    codes = model.dac_code_errors(errors, 0.016)
    assert codes[63] == pytest.approx(+0.008 * 0.01)
    assert codes[0] == pytest.approx(-0.008 * 0.01)
    with pytest.raises(ValueError):
        model.dac_code_errors(np.zeros(62), 0.016)


def test_sar_timing():
    assert model.strobe_edges() == [2, 9, 15, 20, 25, 29]


def settle_by_steps(c, start, steps_per_tau=20000):
    """The stack's dV/dt = -(V0/tau) sinh(dV/V0) stepped until MIC is within the host's tolerance."""
    knee = 4 * 1.5 * UT27
    tolerance = 0.0158 / 10 / 12
    step, time, dt = model.MIC_TAP - start, 0.0, c.tau_mic / steps_per_tau
    while abs(step) > tolerance:
        step -= dt * knee / c.tau_mic * math.sinh(step / knee)
        time += dt
    return time


def test_host_wait_follows_the_stacks_large_signal_current():
    c = channel()
    for start in (0.3, model.MIC_TAP - 4 * 1.5 * UT27, 1.5):
        assert c.host_wait(start=start) == pytest.approx(settle_by_steps(c, start), rel=1e-3)


def test_host_wait_counts_the_climb_to_the_knee():
    c = channel()
    knee = 4 * 1.5 * UT27
    tolerance = 0.0158 / 10 / 12
    from_knee = c.host_wait(start=model.MIC_TAP - knee)
    # from the knee it is the small-signal settling within a tenth of tau
    assert from_knee == pytest.approx(c.tau_mic * math.log(knee / tolerance), abs=0.1 * c.tau_mic)
    # and from the supply ramp's 0.3 V the climb adds about 0.7 tau
    assert 0.6 * c.tau_mic < c.host_wait() - from_knee < 0.9 * c.tau_mic
    assert c.host_wait(start=model.MIC_TAP) == 0.0


def test_offsets_add_through_the_stages():
    c = channel(lsb_up=0.0)
    assert c.output_offset({"tap": 1e-3}) == pytest.approx(12e-3)
    assert c.output_offset({"vcm": 1e-3}) == pytest.approx(-12e-3)
    assert c.output_offset({"gain": 1e-3}) == pytest.approx(-12e-3)
    assert c.output_offset({"lpf": 1e-3}) == pytest.approx(1e-3)
    assert channel().output_offset({}) == pytest.approx(0.0158 / 4)


def test_record_round_trip_and_garbled_record():
    c = channel()
    record = json.loads(json.dumps(model_bench.channel_record(c)))
    assert model.Channel.from_record(record).gain_db(1e3) == pytest.approx(c.gain_db(1e3))
    del record["r_ds"]
    with pytest.raises(ValueError):
        model.Channel.from_record(record)


# reading the block benches

def test_figures_missing_or_garbled_fail():
    text = "rds_gohm = 7.0867e+01\ng_mic               =  1.41e-11\n"
    assert model_bench.read_figures(text, ["rds_gohm", "g_mic"], "t")["g_mic"] == pytest.approx(1.41e-11)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures(text, ["c_tot_ff"], "t")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures("rds_gohm = nan\n", ["rds_gohm"], "t")


def test_filter_fit_known_section(tmp_path):
    f = np.logspace(1, 5.3, 200)
    x = f / 10e3
    h = 0.99 / (1 - x**2 + 1j * x / 0.707)
    gain, fc, q = model_bench.filter_fit(np.column_stack([f, h.real, h.imag]))
    assert (gain, fc, q) == pytest.approx((0.99, 10e3, 0.707), rel=0.005)


def write_raw(path, names, rows):
    lines = ["Title: t", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:e}")
        lines += [f"\t{value:e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_noise_groups_sum_device_totals(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_n.xdut.xa.n", "onoise_n.xdut.xa.n_flicker",
             "onoise_n.xdut.xb.n", "onoise_n.xbias.xc.n", "onoise_spectrum"]
    rows = [[1e3, 1.0, 3e-9, 2e-9, 4e-9, 1e-9, 5e-9], [2e3, 1.0, 3e-9, 2e-9, 4e-9, 1e-9, 5e-9]]
    write_raw(tmp_path / "n.raw", names, rows)
    raw = model_bench.read_raw(tmp_path / "n.raw")
    groups = model_bench.noise_groups(raw, {"first": ["xdut.xa."], "dut": ["xdut."], "bias": ["xbias."]})
    assert groups["first"][0] == pytest.approx(3e-9)
    assert groups["dut"][0] == pytest.approx(4e-9)
    assert groups["bias"][0] == pytest.approx(1e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_groups(raw, {"none": ["xload."]})


def test_garbled_or_missing_raw_fails(tmp_path):
    (tmp_path / "bad.raw").write_text("Title: t\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tf\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_raw(tmp_path / "bad.raw")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_raw(tmp_path / "absent.raw")
    (tmp_path / "dc.txt").write_text("0.1 0.2\n0.2 x\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(tmp_path / "dc.txt", 2)


def test_divider_devices_by_size(tmp_path):
    body = ["X%d a b c d sg13_hv_pmos w=0.3u l=5.6u" % i for i in range(8)]
    other = ["X9 a b c d sg13_hv_pmos w=60u l=3u"]
    (tmp_path / "n.spice").write_text("\n".join([".subckt nitvox_icb A B"] + body + other + [".ends"]) + "\n")
    assert model_bench.divider_devices(tmp_path / "n.spice") == ["x%d" % i for i in range(8)]
    (tmp_path / "m.spice").write_text("\n".join([".subckt nitvox_icb A B"] + body[:7] + [".ends"]) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.divider_devices(tmp_path / "m.spice")


def test_comparator_noise_estimate():
    text = "input_nv = 2.0000e+01\nintegration_ns = 5.0\n"
    assert model_bench.comparator_noise(text) == pytest.approx(20e-9 * 1e4, rel=1e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.comparator_noise("input_nv = 20\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.comparator_noise("input_nv = 20\nintegration_ns = -1\n")
