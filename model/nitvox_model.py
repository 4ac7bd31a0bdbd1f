"""Behavioural model of the Nitvox read-out channel.

A Channel holds one corner's block parameters, as fitted from the block benches in
model/model_bench.py, and computes the chain from them: gain and band edges, noise at the
source, distortion, offset, the start-up trim search and the input node's settling.
"""

import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

C_MCM = 1e-12
CLOCK_PERIOD = 20e-6
RESET_RISE = 25e-6
FIRST_CLOCK_RISE = 10e-6
CODE_BITS = 6
MID_CODE = 32
AUDIO_BAND = (20.0, 20e3)

# MIC's tap, VREF/2 at the pin, and where the supply ramp leaves MIC (startup bench)
MIC_TAP = 1.19
MIC_AT_SUPPLY_VALID = 0.33


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / ELECTRON


@dataclass
class Transfer:
    """Static transfer of a block: input deviation against output deviation from its operating point."""

    x: list
    y: list

    def __call__(self, value):
        value = np.asarray(value)
        if np.min(value) < self.x[0] or np.max(value) > self.x[-1]:
            raise ValueError(f"input {np.min(value):.3g} to {np.max(value):.3g} V is outside the swept {self.x[0]:.3g} to {self.x[-1]:.3g} V")
        return np.interp(value, self.x, self.y)

    def coefficients(self, span):
        """a1, a2, a3 of a cubic fitted over +/-span."""
        x = np.asarray(self.x)
        y = np.asarray(self.y)
        keep = np.abs(x) <= span
        if keep.sum() < 7:
            raise ValueError(f"transfer has {keep.sum()} points within +/-{span} V, need 7")
        a3, a2, a1, _ = np.polyfit(x[keep], y[keep], 3)
        return a1, a2, a3


@dataclass
class Channel:
    corner: str
    temp_c: float

    # input node
    r_ds: float                  # Ohm, tap resistance
    c_tot: float                 # F, Cp1 + Cp2 at MIC
    stack_current: float         # A, through the divider
    devices_a_side: int

    # stage gains at 1 kHz and the filter section
    follower_gain: float
    s2d_gain: float
    gain_stage_gain: float
    lpf_gain: float
    lpf_fc: float
    lpf_q: float

    # noise of each block at its own input, V/rtHz, on the grid noise_hz
    noise_hz: list
    noise_in: dict

    # static transfers
    transfers: dict = field(default_factory=dict)

    # trim DAC at the output, V a code, and the comparator's threshold at the output
    lsb_up: float = 0.0
    lsb_down: float = 0.0
    comparator_offset: float = 0.0

    @classmethod
    def from_record(cls, record):
        """A channel from the params.json that model/model_bench.py writes."""
        record = dict(record)
        try:
            record["transfers"] = {name: Transfer(t["x"], t["y"]) for name, t in record["transfers"].items()}
            return cls(**record)
        except (KeyError, TypeError) as error:
            raise ValueError(f"not a channel record: {error}") from None

    # gain and band edges

    @property
    def k(self):
        return C_MCM / (C_MCM + self.c_tot)

    @property
    def f_low(self):
        return 1 / (2 * math.pi * self.r_ds * (C_MCM + self.c_tot))

    @property
    def tau_mic(self):
        return self.r_ds * (C_MCM + self.c_tot)

    def highpass(self, f):
        s = 1j * np.asarray(f, dtype=float) / self.f_low
        return s / (1 + s)

    def lowpass(self, f):
        x = np.asarray(f, dtype=float) / self.lpf_fc
        return self.lpf_gain / (1 - x**2 + 1j * x / self.lpf_q)

    @property
    def midband_gain(self):
        """Source to differential output, without the band edges."""
        return self.k * self.follower_gain * self.s2d_gain * self.gain_stage_gain

    def gain(self, f):
        return self.midband_gain * self.highpass(f) * self.lowpass(f)

    def gain_db(self, f):
        return 20 * np.log10(np.abs(self.gain(f)))

    def f_high(self):
        reference = self.gain_db(1e3)
        grid = np.logspace(3, 6, 3001)
        below = np.nonzero(self.gain_db(grid) < reference - 3)[0]
        if not len(below):
            raise ValueError("no upper -3 dB point below 1 MHz")
        i = below[0]
        f0, f1 = grid[i - 1], grid[i]
        g0, g1 = self.gain_db(f0) - reference + 3, self.gain_db(f1) - reference + 3
        return math.exp(math.log(f0) + (math.log(f1) - math.log(f0)) * g0 / (g0 - g1))

    # noise at the source

    @property
    def slope_factor(self):
        """Subthreshold slope n of one divider device, from r_DS = N r_dev / 2 and r_dev = n U_T / I."""
        r_dev = 2 * self.r_ds / self.devices_a_side
        return r_dev * self.stack_current / thermal_voltage(self.temp_c)

    def divider_noise(self, f):
        """The divider's noise current (n/2) 4kT/r_DS on the MIC node's impedance, at the source."""
        kt = BOLTZMANN * (self.temp_c + 273.15)
        current = math.sqrt(self.slope_factor / 2 * 4 * kt / self.r_ds)
        omega = 2 * math.pi * np.asarray(f, dtype=float)
        z_mic = self.r_ds / (1 + 1j * omega * self.tau_mic)
        return current * np.abs(z_mic) / np.abs(self.k * self.highpass(f))

    def block_noise(self, name, f):
        return np.exp(np.interp(np.log(f), np.log(self.noise_hz), np.log(self.noise_in[name])))

    def gain_ahead(self, name, f):
        front = np.abs(self.k * self.highpass(f))
        ahead = {
            "follower": front,
            "vcm": front * self.follower_gain,
            "s2d": front * self.follower_gain,
            "gain": front * self.follower_gain * self.s2d_gain,
            "dac": front * self.follower_gain * self.s2d_gain,
            "lpf": front * self.follower_gain * self.s2d_gain * self.gain_stage_gain,
        }
        return ahead[name]

    def noise_contributions(self, f):
        parts = {"divider": self.divider_noise(f)}
        for name in self.noise_in:
            parts[name] = self.block_noise(name, f) / self.gain_ahead(name, f)
        return parts

    def noise(self, f):
        return np.sqrt(sum(part**2 for part in self.noise_contributions(f).values()))

    def output_noise_rms(self, band=AUDIO_BAND, points=400):
        f = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
        density = (self.noise(f) * np.abs(self.gain(f))) ** 2
        return math.sqrt(np.trapezoid(density, f))

    # distortion

    def divider_third(self, v_mic, f):
        """Third harmonic at MIC from the stack's -2 I sinh(v / (N n U_T)), relative to the fundamental."""
        knee = self.devices_a_side * self.slope_factor * thermal_voltage(self.temp_c)
        return v_mic**2 / (72 * knee**2) * self.f_low / f

    def output_waveform(self, amplitude, f=1e3, points=1024):
        """One period at the differential output for a source tone of the given peak."""
        phase = 2 * np.pi * np.arange(points) / points
        v_mic = amplitude * self.k * np.abs(self.highpass(f))
        mic = v_mic * (np.sin(phase) + self.divider_third(v_mic, f) * np.cos(3 * phase))
        follower = self.transfers["follower"](mic)
        s2d = self.transfers["s2d"](follower)
        gain = self.transfers["gain"](s2d)
        lpf = self.transfers["lpf"](gain / 2) - self.transfers["lpf"](-gain / 2)
        return lpf * np.abs(self.lowpass(f)) / self.lpf_gain

    def harmonics(self, amplitude, f=1e3, count=9):
        spectrum = np.fft.rfft(self.output_waveform(amplitude, f)) * 2 / 1024
        return np.abs(spectrum[1:count + 1])

    def thd_percent(self, amplitude, f=1e3):
        h = self.harmonics(amplitude, f)
        return 100 * math.sqrt(np.sum(h[1:] ** 2)) / h[0]

    def sinad_db(self, amplitude, f=1e3):
        h = self.harmonics(amplitude, f)
        signal = h[0] / math.sqrt(2)
        distortion = math.sqrt(np.sum(h[1:] ** 2) / 2)
        noise = self.output_noise_rms()
        return 20 * math.log10(signal / math.hypot(noise, distortion))

    def snr_db(self, amplitude, f=1e3):
        signal = amplitude * abs(self.gain(f)) / math.sqrt(2)
        return 20 * math.log10(signal / self.output_noise_rms())

    # offset

    def output_offset(self, offsets):
        """Output offset at code 32 from each block's own offset, V. The tap, follower and VCM
        offsets are node voltages against VREF/2, the S2D's and gain stage's are referred to
        their inputs (INP - INN), and both stages invert. The DAC leaves a quarter of an LSB at
        code 32, where 32 units and the half unit's absence give 32 against 31.5."""
        tap = offsets.get("tap", 0.0)
        s2d_in = self.follower_gain * (tap + offsets.get("follower", 0.0)) - offsets.get("vcm", 0.0)
        s2d_out = -self.s2d_gain * (s2d_in + offsets.get("s2d", 0.0))
        gain_out = -self.gain_stage_gain * (s2d_out + offsets.get("gain", 0.0))
        return gain_out + offsets.get("lpf", 0.0) + self.lsb_up / 4

    # trim search

    def dac_step(self, code):
        """Output move from code 32 to the given code."""
        code = np.asarray(code, dtype=float)
        return np.where(code >= MID_CODE, (code - MID_CODE) * self.lsb_up, (code - MID_CODE) * self.lsb_down)

    def settle(self, elapsed):
        """Step response of the filter section at the output."""
        zeta = 1 / (2 * self.lpf_q)
        omega = 2 * math.pi * self.lpf_fc
        if zeta >= 1:
            return 1 - math.exp(-omega * elapsed) * (1 + omega * elapsed)
        damped = omega * math.sqrt(1 - zeta**2)
        decay = math.exp(-zeta * omega * elapsed)
        return 1 - decay * (math.cos(damped * elapsed) + zeta / math.sqrt(1 - zeta**2) * math.sin(damped * elapsed))

    def search(self, offset, threshold=None, code_errors=None):
        """The SAR's trials against an output offset at code 32, with the filter settling between them."""
        threshold = self.comparator_offset if threshold is None else threshold
        errors = np.zeros(64) if code_errors is None else np.asarray(code_errors, dtype=float)

        def level(code, half=0):
            return offset + float(self.dac_step(code)) + errors[code] + half * self.lsb_up / 2

        changes = []

        def output(time):
            return level(MID_CODE) + sum(step * self.settle(time - start) for start, step in changes if time > start)

        edges = clock_edges()
        code = MID_CODE
        for bit, strobe in zip(range(CODE_BITS - 1, -1, -1), strobe_edges()):
            above = output(edges[strobe]) > threshold
            trial = code - (1 << bit) * above + ((1 << (bit - 1)) if bit else 0)
            if trial != code:
                changes.append((edges[strobe + 1], level(trial) - level(code)))
                code = trial
        done = edges[strobe_edges()[-1] + 1]
        return {"code": code, "offset_after": level(code, half=1), "search_time": done - RESET_RISE}

    # start-up

    def host_wait(self, lsb=None, start=MIC_AT_SUPPLY_VALID):
        """Wait from supply-valid before RST_N, until MIC is within a tenth of an LSB of its tap.

        The stack drives MIC with its large-signal current, dV/dt = -(V0/tau) sinh(dV/V0) for
        dV = V(MIC) - tap and V0 = N n U_T, whose solution is tanh(dV/2V0) = tanh(dV(0)/2V0)
        exp(-t/tau). From the supply ramp's 0.33 V the first 0.7 tau bring MIC to the knee, and
        the small-signal settling takes the rest."""
        lsb = lsb or self.lsb_up
        knee = self.devices_a_side * self.slope_factor * thermal_voltage(self.temp_c)
        tolerance = lsb / 10 / (self.follower_gain * self.s2d_gain * self.gain_stage_gain)
        step = abs(MIC_TAP - start)
        if step <= tolerance:
            return 0.0
        return self.tau_mic * math.log(math.tanh(step / (2 * knee)) / math.tanh(tolerance / (2 * knee)))


def clock_edges(count=40):
    """Rising clock edges after RST_N rises, the first at index 0."""
    first = FIRST_CLOCK_RISE + math.ceil((RESET_RISE - FIRST_CLOCK_RISE) / CLOCK_PERIOD) * CLOCK_PERIOD
    return [first + i * CLOCK_PERIOD for i in range(count)]


def strobe_edges():
    """Edges on which each strobe rises, MSB first. The synchroniser lets the search run from
    edge 2, and each later trial is held 6, 5, 4, 4 and 3 periods before its strobe."""
    edges = [2]
    for hold in (6, 5, 4, 4, 3):
        edges.append(edges[-1] + 1 + hold)
    return edges


def dac_code_errors(unit_errors, lsb):
    """Output error at each code from the relative errors of the 63 unit currents, bit k
    owning 2**k units. Moving one unit from N to P moves the output by one LSB."""
    unit_errors = np.asarray(unit_errors, dtype=float)
    if unit_errors.shape != (63,):
        raise ValueError("need 63 unit errors")
    owner = np.repeat(np.arange(CODE_BITS), [1 << bit for bit in range(CODE_BITS)])
    errors = np.empty(64)
    for code in range(64):
        to_p = (code >> owner) & 1
        errors[code] = lsb / 2 * np.sum((2 * to_p - 1) * unit_errors)
    return errors
