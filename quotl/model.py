# Behavioural model of the QUOTL macro

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from quotl import DataError, print_figures

K = 3
TONE_HZ = 5600.0
MODULATION_HZ = 5120.0
WINDOW_START = 2e-3
WINDOW = 6.25e-3
POINTS = 12500
NODES = ("input", "compressor", "a1", "loop", "a2", "expander")
# current at which a node's log state w is zero
UNIT = 1e-9
# lowest log state of a node, 45 fA against the 1 nA of UNIT
FLOOR = -10.0
# decay rate of the state of a node that the parameters leave out, which keeps the solver's Jacobian sound
IDLE = 1e3


@dataclass(frozen=True)
class Parameters:
    """Error terms of one corner, each as the block runs gave it.

    A g path is a gain and a delay against V(C_G), so that its log-current follows
    gain * l(t - delay), l = ln(G / g_mean), G being g through the generator's pole.
    A node is the charge Q = Cx n UT of a diode node, whose pole I/Q moves with the
    current I through it. A fixed pole belongs to a node whose current does not
    follow g. A zero charge or a null pole means that no such node was measured.
    """

    corner: str
    g_mean: float
    bias_a: float
    cutoff_hz: float
    generator_pole_hz: float | None
    pin_delay_s: float
    compressor_gain: float
    compressor_delay_s: float
    expander_gain: float
    expander_delay_s: float
    ic1_gain: float
    ic1_delay_s: float
    ic2_gain: float
    ic2_delay_s: float
    static1: float
    static2: float
    static_gain_db_per_octave: float
    input_charge: float
    compressor_charge: float
    compressor_fixed_pole_hz: float | None
    a1_charge: float
    loop_charge: float
    loop_fixed_pole_hz: float | None
    a2_charge: float
    expander_charge: float
    expander_fixed_pole_hz: float | None
    output_scale: float
    noise_pa2: dict

    @property
    def omega0(self):
        return 2 * math.pi * self.cutoff_hz / math.sqrt(2)

    @property
    def omega_generator(self):
        return None if self.generator_pole_hz is None else 2 * math.pi * self.generator_pole_hz


def ideal(cutoff_hz=8000.0, g_mean=0.8, bias_a=10e-9, generator_pole_hz=None, **changes):
    """A macro without errors: g_f equal to g, every g path exact, no node, no static loss."""
    values = dict(
        corner="ideal", g_mean=g_mean, bias_a=bias_a, cutoff_hz=cutoff_hz,
        generator_pole_hz=generator_pole_hz, pin_delay_s=0.0,
        compressor_gain=1.0, compressor_delay_s=0.0, expander_gain=1.0, expander_delay_s=0.0,
        ic1_gain=1.0, ic1_delay_s=0.0, ic2_gain=1.0, ic2_delay_s=0.0,
        static1=0.0, static2=0.0, static_gain_db_per_octave=0.0,
        input_charge=0.0, compressor_charge=0.0, compressor_fixed_pole_hz=None,
        a1_charge=0.0, loop_charge=0.0, loop_fixed_pole_hz=None, a2_charge=0.0,
        expander_charge=0.0, expander_fixed_pole_hz=None, output_scale=2.0 / K / g_mean,
        noise_pa2={},
    )
    values.update(changes)
    return Parameters(**values)


# parameter file

def _number(name, value, low=-math.inf, high=math.inf, strict_low=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DataError(f"parameter {name}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise DataError(f"parameter {name}: {value} is not finite")
    if value < low or (strict_low and value == low) or value > high:
        raise DataError(f"parameter {name}: {value:g} lies outside {low:g} to {high:g}")
    return value


LIMITS = {
    "g_mean": (0.0, 1.5, True), "bias_a": (0.0, 1e-6, True), "cutoff_hz": (0.0, 1e6, True),
    "pin_delay_s": (-1e-4, 1e-4, False),
    "compressor_gain": (0.0, 2.0, True), "expander_gain": (0.0, 2.0, True),
    "ic1_gain": (0.0, 2.0, True), "ic2_gain": (0.0, 2.0, True),
    "compressor_delay_s": (-1e-4, 1e-4, False), "expander_delay_s": (-1e-4, 1e-4, False),
    "ic1_delay_s": (-1e-4, 1e-4, False), "ic2_delay_s": (-1e-4, 1e-4, False),
    "static1": (-1.0, 1.0, False), "static2": (-1.0, 1.0, False),
    "static_gain_db_per_octave": (-6.0, 6.0, False),
    "output_scale": (0.0, 100.0, True),
}


def check(values):
    names = {field.name for field in fields(Parameters)}
    missing = sorted(names - set(values))
    unknown = sorted(set(values) - names)
    if missing:
        raise DataError(f"parameters missing: {', '.join(missing)}")
    if unknown:
        raise DataError(f"unknown parameters: {', '.join(unknown)}")

    checked = {"corner": str(values["corner"])}
    for name, (low, high, strict) in LIMITS.items():
        checked[name] = _number(name, values[name], low, high, strict)
    for node in NODES:
        checked[f"{node}_charge"] = _number(f"{node}_charge", values[f"{node}_charge"], 0.0, 1e-6)
    for name in ("generator_pole_hz", *(f"{node}_fixed_pole_hz" for node in ("compressor", "loop", "expander"))):
        value = values[name]
        checked[name] = None if value is None else _number(name, value, 0.0, 1e10, True)

    noise = values["noise_pa2"]
    if not isinstance(noise, dict):
        raise DataError("parameter noise_pa2 is not a table of blocks")
    checked["noise_pa2"] = {str(block): _number(f"noise_pa2.{block}", power, 0.0)
                            for block, power in noise.items()}
    return Parameters(**checked)


def write_parameters(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters), indent=2, sort_keys=True) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: not a parameter file: {error}") from None
    if not isinstance(values, dict):
        raise DataError(f"{path}: not a parameter file: no table at the top")
    try:
        return check(values)
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


# drives

@dataclass(frozen=True)
class Drive:
    """The bench's sources: per-side input and g = IG/IREF as functions of time."""

    bias_a: float
    tone_a: float
    tone_hz: float
    g_mean: float
    depth: float = 0.0
    modulation_hz: float = MODULATION_HZ

    def input(self, t, side):
        return self.bias_a + side * self.tone_a * np.sin(2 * np.pi * self.tone_hz * t)

    def g(self, t):
        phase = 2 * np.pi * self.modulation_hz * t
        return self.g_mean * (1 + self.depth * np.sin(phase))

    def g_slope(self, t):
        omega = 2 * np.pi * self.modulation_hz
        return self.g_mean * self.depth * omega * np.cos(omega * t)

    def g_curvature(self, t):
        omega = 2 * np.pi * self.modulation_hz
        return -self.g_mean * self.depth * omega * omega * np.sin(omega * t)


def imd_drive(g_mean=0.8, depth=0.2, modulation_hz=MODULATION_HZ):
    return Drive(bias_a=10e-9, tone_a=5e-9, tone_hz=TONE_HZ, g_mean=g_mean, depth=depth,
                 modulation_hz=modulation_hz)


# state equations

class Macro:
    """The companded state equations of both sides, with the error terms of p."""

    SIDE = ("input", "input_fixed", "compressor", "a1", "i1", "loop", "loop_fixed", "a2", "i2",
            "expander", "output")
    LOGS = np.array([True, False, True, True, False, True, False, True, False, True, False])
    SIGNS = np.array([1.0, -1.0])

    def __init__(self, p, drive):
        self.p = p
        self.drive = drive
        self.w0 = p.omega0
        self.wg = p.omega_generator

    def logs(self, t, generator):
        # g reaches the generator after the IG pin's delay, then its pole
        p = self.p
        shifted = t - p.pin_delay_s
        g = self.drive.g(shifted)
        slope = self.drive.g_slope(shifted)
        if self.wg is None:
            rate = slope / g
            return np.log(g / p.g_mean), rate, self.drive.g_curvature(shifted) / g - rate * rate, slope
        generator_rate = self.wg * (g - generator)
        generator_accel = self.wg * (slope - generator_rate)
        level = np.log(generator / p.g_mean)
        rate = generator_rate / generator
        accel = generator_accel / generator - rate * rate
        return level, rate, accel, generator_rate

    @staticmethod
    def node(state, into, charge):
        # A diode node holds V = n UT ln(I/IS) on Cx, so Q dw/dt = Iin - I with w = V/(n UT)
        # and Q = Cx n UT. Its pole I/Q follows the current, and an input below zero
        # discharges it at a constant slope, as the node would.
        if charge == 0:
            return into, -IDLE * state
        current = UNIT * np.exp(state)
        rate = (into - current) / charge
        # A junction clamps a node that its input pulls far below its bias, which is
        # taken as a fall that stops smoothly at FLOOR.
        return current, np.where(rate < 0, rate * np.minimum(1.0, np.exp(state - FLOOR)), rate)

    @staticmethod
    def pole(state, into, pole_hz):
        if pole_hz is None:
            return into, -IDLE * state
        return state, 2 * math.pi * pole_hz * (into - state)

    def side(self, t, x, side, level, rate, accel):
        p = self.p
        inp, inp_fixed, star, a1, i1, loop, loop_fixed, a2, i2, exp_in, out = x

        # compressor, I* = 3 Iin g_c
        inp_out, d_inp = self.node(inp, self.drive.input(t, side), p.input_charge)
        inp_fixed_out, d_inp_fixed = self.pole(inp_fixed, inp_out, p.compressor_fixed_pole_hz)
        compressor_log = p.compressor_gain * (level - p.compressor_delay_s * rate)
        star_in = K * p.g_mean * inp_fixed_out * np.exp(compressor_log)
        star_out, d_star = self.node(star, star_in, p.compressor_charge)

        # integrator 1, fed with I* less the copy of I2, through the class-A node A1
        a1_out, d_a1 = self.node(a1, star_out - i2, p.a1_charge)
        ic1 = p.ic1_gain * (rate - p.ic1_delay_s * accel)
        d_i1 = self.w0 * (a1_out * np.exp(-p.static1 * level) - i1) + ic1 * i1

        # loop mirror and integrator 2
        loop_out, d_loop = self.node(loop, i1, p.loop_charge)
        loop_fixed_out, d_loop_fixed = self.pole(loop_fixed, loop_out, p.loop_fixed_pole_hz)
        a2_out, d_a2 = self.node(a2, loop_fixed_out, p.a2_charge)
        ic2 = p.ic2_gain * (rate - p.ic2_delay_s * accel)
        d_i2 = self.w0 * (a2_out * np.exp(-p.static2 * level) - i2) + ic2 * i2

        # expander, Iout = (2/3) I2 / g_e
        exp_out, d_exp = self.node(exp_in, i2, p.expander_charge)
        expander_log = p.expander_gain * (level - p.expander_delay_s * rate)
        out_in = p.output_scale * exp_out * np.exp(-expander_log)
        _, d_out = self.pole(out, out_in, p.expander_fixed_pole_hz)

        return [d_inp, d_inp_fixed, d_star, d_a1, d_i1, d_loop, d_loop_fixed, d_a2, d_i2, d_exp, d_out], out_in

    def rates(self, t, y):
        # both sides at once, and many states at once when the solver asks for its Jacobian
        level, rate, accel, generator_rate = self.logs(t, y[0])
        width = len(self.SIDE)
        states = y[1:].reshape((2, width) + y.shape[1:]).swapaxes(0, 1)
        sides = self.SIGNS if y.ndim == 1 else self.SIGNS[:, None]
        derivatives, _ = self.side(t, states, sides, level, rate, accel)
        result = np.empty_like(y)
        result[0] = generator_rate
        per_state = result[1:].reshape((2, width) + y.shape[1:])
        for index, derivative in enumerate(derivatives):
            per_state[:, index] = derivative
        return result

    def start(self):
        # the static operating point at the drive's bias and g at t = 0
        p = self.p
        g = self.drive.g(-p.pin_delay_s)
        level = math.log(g / p.g_mean)
        star = K * p.g_mean * self.drive.bias_a * math.exp(p.compressor_gain * level)
        state = star / 2
        out = p.output_scale * state * math.exp(-p.expander_gain * level)

        def log(current):
            return math.log(current / UNIT)

        side = [log(self.drive.bias_a), self.drive.bias_a, log(star), log(state), state, log(state), state,
                log(state), state, log(state), out]
        return [g, *side, *side]

    def run(self, t_end, t_eval, max_step=5e-6):
        # log states to 1e-9, currents to 1e-18 A
        tolerance = np.where(np.tile(self.LOGS, 2), 1e-9, 1e-18)
        solution = solve_ivp(self.rates, (0.0, t_end), self.start(), t_eval=t_eval, method="BDF",
                             vectorized=True, rtol=1e-6, atol=np.concatenate(([1e-9], tolerance)),
                             max_step=max_step)
        if not solution.success:
            raise DataError(f"model: the state equations failed: {solution.message}")
        if not np.all(np.isfinite(solution.y)):
            raise DataError("model: the state equations ran away to an infinite or NaN current")
        return solution

    def outputs(self, solution):
        """Each side's output current and their difference, Iop - Ion."""
        width = len(self.SIDE)
        level, rate, accel, _ = self.logs(solution.t, solution.y[0])
        states = solution.y[1:].reshape(2, width, -1).swapaxes(0, 1)
        _, out_in = self.side(solution.t, states, np.array([[1.0], [-1.0]]), level, rate, accel)
        currents = states[-1] if self.p.expander_fixed_pole_hz else np.broadcast_to(out_in, states[-1].shape)
        return currents[0], currents[1], currents[0] - currents[1]


# measurements on the model

def window_grid(t_start=WINDOW_START, period=WINDOW, points=POINTS):
    return t_start + np.arange(points) * (period / points)


def lines(signal, frequencies, period=WINDOW, points=POINTS):
    spectrum = np.fft.rfft(signal) / points
    result = []
    for frequency in frequencies:
        cycles = frequency * period
        index = round(cycles)
        if abs(cycles - index) > 1e-6 or not 0 <= index < points // 2:
            raise DataError(f"{frequency} Hz does not fall on a bin of the {period} s window")
        result.append(2 * spectrum[index] if index else spectrum[0])
    return result


def sidebands(p, drive, period=WINDOW, points=POINTS):
    """Difference and sum products as phasors relative to the tone, on Iop - Ion."""
    grid = window_grid(WINDOW_START, period, points)
    macro = Macro(p, drive)
    _, _, output = macro.outputs(macro.run(grid[-1], grid))
    tone, difference, upper = lines(output, (drive.tone_hz, abs(drive.tone_hz - drive.modulation_hz),
                                             drive.tone_hz + drive.modulation_hz), period, points)
    if abs(tone) == 0:
        raise DataError("model: no tone at the output")
    return difference / tone, upper / tone, abs(tone)


def intermodulation(p, drive=None):
    drive = drive or imd_drive(p.g_mean)
    difference, upper, tone = sidebands(p, drive)
    figures = {
        "imd_diff_dbc": 20 * math.log10(max(abs(difference), 1e-15)),
        "imd_sum_dbc": 20 * math.log10(max(abs(upper), 1e-15)),
        "tone_na": tone * 1e9,
    }
    figures["imd_worst_dbc"] = max(figures["imd_diff_dbc"], figures["imd_sum_dbc"])
    return figures


def thd(p, amplitude_a, g, tone_hz=1000.0, cycles=5):
    """THD of Iop - Ion for a tone of amplitude_a per side, on the bias 10 nA/g."""
    drive = Drive(bias_a=10e-9 / g, tone_a=amplitude_a, tone_hz=tone_hz, g_mean=g)
    settle = 2e-3
    period = cycles / tone_hz
    points = 64 * cycles
    grid = settle + np.arange(points) * (period / points)

    macro = Macro(p, drive)
    _, _, output = macro.outputs(macro.run(grid[-1], grid, max_step=5e-6))
    harmonics = lines(output, [tone_hz * order for order in range(1, 11)], period, points)
    fundamental = abs(harmonics[0])
    if fundamental == 0:
        raise DataError("model: no tone at the output")
    return math.sqrt(sum(abs(line) ** 2 for line in harmonics[1:])) / fundamental


def largest_input(p, g=1 / 16, limit=0.01, steps=8):
    """Largest per-side amplitude with THD at or under limit, by bisection on the bias."""
    bias = 10e-9 / g
    low, high = 0.2 * bias, 1.5 * bias
    if thd(p, low, g) > limit:
        raise DataError(f"model: THD exceeds {limit:.0%} already at {low * 1e9:.1f} nA")
    if thd(p, high, g) <= limit:
        return high
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if thd(p, middle, g) <= limit:
            low = middle
        else:
            high = middle
    return low


def input_noise_pa(p):
    if not p.noise_pa2:
        raise DataError("model: no block noise figures")
    return math.sqrt(sum(p.noise_pa2.values()))


def dynamic_range(p, g=1 / 16):
    amplitude = largest_input(p, g)
    # a per-side amplitude A gives Ip - In = 2 A sin, so sqrt(2) A rms
    rms_pa = math.sqrt(2) * amplitude * 1e12
    return 20 * math.log10(rms_pa / input_noise_pa(p)), rms_pa


def static_gain_db(p, g):
    """1 kHz gain at g against the gain at g_mean, from the static gain term."""
    return p.static_gain_db_per_octave * math.log2(g / p.g_mean)


# extraction from the block runs

def _phasor(pair, name):
    if not (isinstance(pair, (list, tuple)) and len(pair) == 2):
        raise DataError(f"block runs: {name} is not a pair of real and imaginary parts")
    return complex(_number(name, pair[0]), _number(name, pair[1]))


def _lag(phasor):
    return -math.atan2(phasor.imag, phasor.real)


def _split(lag_full, lag_half):
    """Split lags at g_mean and g_mean/2 into atan(x) of a node whose pole follows g, which
    reads atan(2x) at g_mean/2, and atan(y) of a fixed pole. Returns x and y."""
    step = lag_half - lag_full
    if step <= 0:
        return 0.0, max(math.tan(lag_full), 0.0)
    if step >= math.atan(2 / math.sqrt(2)) - math.atan(1 / math.sqrt(2)):
        raise DataError(f"block runs: a lag that grows by {math.degrees(step):.1f} deg at half g is not a node")
    moving = brentq(lambda x: math.atan(2 * x) - math.atan(x) - step, 0.0, 1 / math.sqrt(2))
    return moving, max(math.tan(lag_full - math.atan(moving)), 0.0)


def _moving_charge(current, tangent, omega):
    return current * tangent / omega


def _fixed_pole_hz(tangent, omega):
    return omega / tangent / (2 * math.pi) if tangent > 1e-4 else None


def _response(charge, current, omega):
    return 1.0 if charge == 0 else 1 / (1 + 1j * omega * charge / current)


def _fixed_response(pole_hz, omega):
    return 1.0 if pole_hz is None else 1 / (1 + 1j * omega / (2 * math.pi * pole_hz))


def extract(runs):
    """Parameters from the block runs, as the model bench writes them (see benches/model_bench.py)."""
    try:
        corner = str(runs["corner"])
        g_mean = _number("g_mean", runs["g_mean"], 0, 2, True)
        bias = _number("bias_a", runs["bias_a"], 0, 1e-6, True)
        modulation = 2 * math.pi * _number("modulation_hz", runs["modulation_hz"], 0, 1e6, True)
        tone = 2 * math.pi * _number("tone_hz", runs["tone_hz"], 0, 1e6, True)
        cutoff = _number("cutoff_hz", runs["cutoff_hz"], 0, 1e6, True)
        current = {name: _number(f"dc.{name}", abs(runs["dc"][name]), 0, 1e-6, True)
                   for name in ("a1", "l1", "a2", "x2", "out")}
        g_dc = {name: _phasor(runs["g_dc"][name], f"g_dc.{name}") for name in ("a1", "l1", "a2", "x2", "out", "vcg")}
        g_fm = {name: _phasor(runs["g_fm"][name], f"g_fm.{name}") for name in ("a1", "l1", "a2", "x2", "out", "vcg")}
        static_slope = _phasor(runs["g_diff_dc"]["out"], "g_diff_dc.out").real
        signal = {half: {name: _phasor(runs["signal"][half][name], f"signal.{half}.{name}")
                         for name in ("compressor", "loop", "expander", "input")}
                  for half in ("full", "half")}
        a_nodes = runs["a_nodes"]
        frequencies = [_number("a_nodes.frequency_hz", f, 0, 1e9, True) for f in a_nodes["frequency_hz"]]
        admittance = {node: [_phasor(pair, f"a_nodes.{node}") for pair in a_nodes[node]] for node in ("a1", "a2")}
        noise = {str(block): _number(f"noise_pa2.{block}", power, 0) for block, power in runs["noise_pa2"].items()}
    except KeyError as error:
        raise DataError(f"block runs: {error.args[0]} is missing") from None
    except TypeError as error:
        raise DataError(f"block runs: malformed ({error})") from None
    if g_dc["vcg"].real <= 0:
        raise DataError("block runs: V(C_G) does not follow g at DC")
    for node in ("a1", "a2"):
        if len(admittance[node]) != len(frequencies) or not frequencies:
            raise DataError(f"block runs: {node} admittance does not match its frequencies")

    # generator: V(C_G) against g, as a pole and the IG pin's delay
    generator = g_fm["vcg"] / g_dc["vcg"].real
    magnitude = abs(generator)
    if not 0 < magnitude < 1:
        raise DataError(f"block runs: the generator passes {magnitude:.3f} of g at {modulation / 2 / math.pi:g} Hz")
    generator_pole = modulation / math.sqrt(1 / magnitude ** 2 - 1)
    pin_delay = (_lag(generator) - math.atan(modulation / generator_pole)) / modulation

    # nodes: the lag that doubles at g_mean/2 follows g, the rest is fixed
    input_lag = _lag(signal["full"]["input"])
    input_charge = _moving_charge(bias, math.tan(input_lag), tone)
    compressor_moving, compressor_fixed = _split(_lag(signal["full"]["compressor"]) - input_lag,
                                                 _lag(signal["half"]["compressor"]) - _lag(signal["half"]["input"]))
    loop_moving, loop_fixed = _split(_lag(-signal["full"]["loop"]), _lag(-signal["half"]["loop"]))
    expander_moving, expander_fixed = _split(_lag(signal["full"]["expander"]), _lag(signal["half"]["expander"]))
    compressor_charge = _moving_charge(current["a1"], compressor_moving, tone)
    loop_charge = _moving_charge(current["l1"], loop_moving, tone)
    expander_charge = _moving_charge(current["x2"], expander_moving, tone)

    # A nodes: Y = gm + j w C well above the loop's bandwidth, so Q = C n UT = I C / gm
    def a_charge(node, level):
        capacitance = np.mean([y.imag / (2 * math.pi * f) for y, f in zip(admittance[node], frequencies)])
        conductance = admittance[node][0].real
        if capacitance <= 0 or conductance <= 0:
            raise DataError(f"block runs: the {node} node admittance is not a capacitor beside a diode")
        return level * capacitance / conductance

    a1_charge = a_charge("a1", current["l1"])
    a2_charge = a_charge("a2", current["a2"])

    def node_at(charge, level):
        return _response(charge, level, modulation)

    # compressor: I* follows g through its own g path and then its output node
    compressor = g_fm["a1"] / node_at(compressor_charge, current["a1"])
    loop_fixed_hz = _fixed_pole_hz(loop_fixed, tone)
    expander_fixed_hz = _fixed_pole_hz(expander_fixed, tone)

    # core: solve each integrator's equation for what its C node adds to the state
    jw = 1j * modulation
    w0 = 2 * math.pi * cutoff / math.sqrt(2)
    into_a1_dc = (g_dc["a1"] * current["a1"] - g_dc["x2"] * current["x2"]) / current["l1"]
    into_a1 = (g_fm["a1"] * current["a1"] - g_fm["x2"] * current["x2"]) / current["l1"] * node_at(a1_charge, current["l1"])
    static1 = (into_a1_dc - g_dc["l1"]).real
    ic1 = ((jw + w0) * g_fm["l1"] - w0 * (into_a1 - static1 * generator)) / jw
    into_a2_dc = g_dc["a2"] * current["a2"] / current["x2"]
    into_a2 = g_fm["a2"] * current["a2"] / current["x2"] * node_at(a2_charge, current["a2"])
    static2 = (into_a2_dc - g_dc["x2"]).real
    ic2 = ((jw + w0) * g_fm["x2"] - w0 * (into_a2 - static2 * generator)) / jw

    # expander: Iout follows I2 through its input node, divided by its g path, then a fixed pole
    expander = (g_fm["x2"] * node_at(expander_charge, current["x2"])
                - g_fm["out"] / _fixed_response(expander_fixed_hz, modulation))

    # a path's log-current is gain * (l - delay * dl/dt), gain * (1 - j w delay) at w
    def path(transfer):
        relative = transfer / generator
        return relative.real, -relative.imag / (modulation * relative.real)

    compressor_gain, compressor_delay = path(compressor)
    expander_gain, expander_delay = path(expander)
    ic1_gain, ic1_delay = path(ic1)
    ic2_gain, ic2_delay = path(ic2)

    return check(dict(
        corner=corner, g_mean=g_mean, bias_a=bias, cutoff_hz=cutoff,
        generator_pole_hz=generator_pole / (2 * math.pi), pin_delay_s=pin_delay,
        compressor_gain=compressor_gain, compressor_delay_s=compressor_delay,
        expander_gain=expander_gain, expander_delay_s=expander_delay,
        ic1_gain=ic1_gain, ic1_delay_s=ic1_delay, ic2_gain=ic2_gain, ic2_delay_s=ic2_delay,
        static1=static1, static2=static2,
        static_gain_db_per_octave=20 * math.log10(math.e) * math.log(2) * static_slope,
        input_charge=input_charge, compressor_charge=compressor_charge,
        compressor_fixed_pole_hz=_fixed_pole_hz(compressor_fixed, tone),
        a1_charge=a1_charge, loop_charge=loop_charge, loop_fixed_pole_hz=loop_fixed_hz,
        a2_charge=a2_charge, expander_charge=expander_charge, expander_fixed_pole_hz=expander_fixed_hz,
        output_scale=current["out"] / current["x2"], noise_pa2=noise,
    ))


def read_block_runs(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    try:
        runs = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: not a block-run file: {error}") from None
    if not isinstance(runs, dict):
        raise DataError(f"{path}: not a block-run file")
    return runs


def describe(p):
    """The parameters as figures for a bench's output."""
    figures = {
        "cutoff_khz": p.cutoff_hz / 1e3,
        "generator_pole_khz": p.generator_pole_hz / 1e3 if p.generator_pole_hz else 0.0,
        "pin_delay_us": p.pin_delay_s * 1e6,
    }
    for name in ("compressor", "expander", "ic1", "ic2"):
        figures[f"{name}_gain"] = getattr(p, f"{name}_gain")
        figures[f"{name}_phase_deg"] = -360 * MODULATION_HZ * getattr(p, f"{name}_delay_s")
    figures["static1"] = p.static1
    figures["static2"] = p.static2
    figures["static_gain_db_per_octave"] = p.static_gain_db_per_octave
    for node in NODES:
        figures[f"{node}_charge_fc"] = getattr(p, f"{node}_charge") * 1e15
    for node in ("compressor", "loop", "expander"):
        pole = getattr(p, f"{node}_fixed_pole_hz")
        figures[f"{node}_fixed_pole_khz"] = pole / 1e3 if pole else 0.0
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quotl.model",
                                     description="run the behavioural model on a parameter file")
    parser.add_argument("parameters", metavar="FILE", help="parameter file (JSON), or block runs with --extract")
    parser.add_argument("--extract", metavar="OUT", help="read FILE as block runs and write parameters to OUT")
    parser.add_argument("--imd", action="store_true", help="print the IMD bench's products")
    parser.add_argument("--dynamic-range", action="store_true", help="print the dynamic range")
    arguments = parser.parse_args(argv)

    try:
        if arguments.extract:
            print(f"model: extracting parameters from {arguments.parameters}", flush=True)
            parameters = extract(read_block_runs(arguments.parameters))
            write_parameters(parameters, arguments.extract)
        else:
            parameters = read_parameters(arguments.parameters)
        print_figures(describe(parameters))
        if arguments.imd:
            print("model: IMD bench, g = 0.8 (1 + 0.2 sin) at 5.12 kHz", flush=True)
            print_figures(intermodulation(parameters))
        if arguments.dynamic_range:
            print("model: dynamic range at g = 1/16", flush=True)
            dr_db, rms_pa = dynamic_range(parameters)
            print_figures({"max_input_rms_na": rms_pa / 1e3, "inoise_pa": input_noise_pa(parameters), "dr_db": dr_db})
    except (OSError, DataError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
