# Model tests

import cmath
import json
import math
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from quotl import DataError, model

CASES = Path(__file__).parent / "cases"
CUTOFF = 8000.0
DEPTH = 0.02
TONE = model.TONE_HZ
MODULATION = model.MODULATION_HZ
W0 = 2 * math.pi * CUTOFF / math.sqrt(2)
WM = 2 * math.pi * MODULATION


def small_drive():
    return model.Drive(bias_a=10e-9, tone_a=5e-9, tone_hz=TONE, g_mean=0.8, depth=DEPTH)


def core(frequency):
    """x to y2 (H) and an integrator's input to its own state (T), of the lossy Butterworth core."""
    s = 2j * math.pi * frequency
    denominator = s * s + 2 * W0 * s + 2 * W0 * W0
    return W0 * W0 / denominator, W0 * (s + W0) / denominator


def log_g():
    # l = ln(1 + m sin) to first order, as a phasor on the cosine
    return -1j * DEPTH


def products(p):
    difference, upper, _ = model.sidebands(p, small_drive())
    return difference, upper


def expected(modulation, before, after_difference, after_sum):
    """Products of a modulation phasor on a signal, then through the given transfers.

    The window starts at WINDOW_START, where the modulation has turned by w_m t.
    """
    turn = cmath.exp(1j * WM * model.WINDOW_START)
    return (modulation.conjugate() / 2 * before * after_difference / turn,
            modulation / 2 * before * after_sum * turn)


def assert_products(p, expect):
    difference, upper = products(p)
    for name, got, want in (("difference", difference, expect[0]), ("sum", upper, expect[1])):
        assert abs(got / want - 1) < 0.04, f"{name} product {got:.4g}, expected {want:.4g}"


H_TONE, T_TONE = core(TONE)
H_DIFF, T_DIFF = core(TONE - MODULATION)
H_SUM, T_SUM = core(TONE + MODULATION)


def path_error(gain, delay):
    return gain * (1 - 1j * WM * delay) - 1


# error terms alone against known answers

def test_ideal_macro_has_no_products():
    difference, upper = products(model.ideal(CUTOFF))
    assert abs(difference) < 1e-5 and abs(upper) < 1e-5


@pytest.mark.parametrize("gain, delay", [(1.1, 0.0), (1.0, 3e-6), (0.95, -2e-6)])
def test_compressor_path(gain, delay):
    p = model.ideal(CUTOFF, compressor_gain=gain, compressor_delay_s=delay)
    modulation = path_error(gain, delay) * log_g()
    assert_products(p, expected(modulation, 1, H_DIFF / H_TONE, H_SUM / H_TONE))


@pytest.mark.parametrize("gain, delay", [(1.1, 0.0), (1.0, 3e-6)])
def test_expander_path(gain, delay):
    p = model.ideal(CUTOFF, expander_gain=gain, expander_delay_s=delay)
    modulation = -path_error(gain, delay) * log_g()
    assert_products(p, expected(modulation, 1, 1, 1))


@pytest.mark.parametrize("gain, delay", [(0.9, 0.0), (1.0, 3e-6)])
def test_integrator1_compensation(gain, delay):
    p = model.ideal(CUTOFF, ic1_gain=gain, ic1_delay_s=delay)
    # I1 eps enters integrator 1 as an input current I1 eps / w0
    modulation = 1j * WM * path_error(gain, delay) * log_g() / W0
    assert_products(p, expected(modulation, T_TONE / H_TONE, H_DIFF, H_SUM))


@pytest.mark.parametrize("gain, delay", [(0.9, 0.0), (1.0, 3e-6)])
def test_integrator2_compensation(gain, delay):
    p = model.ideal(CUTOFF, ic2_gain=gain, ic2_delay_s=delay)
    modulation = 1j * WM * path_error(gain, delay) * log_g() / W0
    assert_products(p, expected(modulation, 1, T_DIFF, T_SUM))


def test_integrator1_static_loss():
    p = model.ideal(CUTOFF, static1=0.05)
    # the input of integrator 1 carries (1 - H) of the tone
    modulation = -0.05 * log_g()
    assert_products(p, expected(modulation, (1 - H_TONE) / H_TONE, H_DIFF, H_SUM))


def test_integrator2_static_loss():
    p = model.ideal(CUTOFF, static2=0.05)
    modulation = -0.05 * log_g()
    assert_products(p, expected(modulation, T_TONE / H_TONE, T_DIFF, T_SUM))


def test_generator_pole_and_pin_delay():
    # a pure compressor gain error shows l itself, which the generator filters and delays
    pole, delay = 6000.0, 3e-6
    p = model.ideal(CUTOFF, compressor_gain=1.1, generator_pole_hz=pole, pin_delay_s=delay)
    generator = cmath.exp(-1j * WM * delay) / (1 + 1j * MODULATION / pole)
    modulation = 0.1 * log_g() * generator
    assert_products(p, expected(modulation, 1, H_DIFF / H_TONE, H_SUM / H_TONE))


def tone_phasor(p, drive):
    grid = model.window_grid()
    macro = model.Macro(p, drive)
    _, _, output = macro.outputs(macro.run(grid[-1], grid))
    return model.lines(output, (drive.tone_hz,))[0]


@pytest.mark.parametrize("node", ["compressor", "a1", "expander"])
def test_node_pole_follows_g(node):
    # a node of charge Q has its pole at I/Q, and halving g halves I
    charge = 20e-15
    levels = {"compressor": 3 * 0.8 * 10e-9, "a1": 1.5 * 0.8 * 10e-9, "expander": 1.5 * 0.8 * 10e-9}
    s = 2j * math.pi * TONE
    for g in (0.8, 0.4):
        drive = model.Drive(bias_a=10e-9, tone_a=0.2e-9, tone_hz=TONE, g_mean=g)
        reference = tone_phasor(model.ideal(CUTOFF), drive)
        delayed = tone_phasor(model.ideal(CUTOFF, **{f"{node}_charge": charge}), drive)
        pole = levels[node] * g / 0.8 / charge
        response = 1 / (1 + s / pole)
        if node == "a1":
            # A1 sits inside the loop, ahead of integrator 1
            want = response * ((s + W0) ** 2 + W0 ** 2) / ((s + W0) ** 2 + response * W0 ** 2)
        else:
            want = response
        assert abs(delayed / reference / want - 1) < 0.01


def test_input_node_pole_does_not_follow_g():
    charge = 20e-15
    for g in (0.8, 0.4):
        drive = model.Drive(bias_a=10e-9, tone_a=0.2e-9, tone_hz=TONE, g_mean=g)
        ratio = (tone_phasor(model.ideal(CUTOFF, input_charge=charge), drive)
                 / tone_phasor(model.ideal(CUTOFF), drive))
        assert abs(ratio * (1 + 2j * math.pi * TONE * charge / 10e-9) - 1) < 0.01


def test_fixed_pole():
    drive = model.Drive(bias_a=10e-9, tone_a=0.2e-9, tone_hz=TONE, g_mean=0.8)
    ratio = (tone_phasor(model.ideal(CUTOFF, expander_fixed_pole_hz=50e3), drive)
             / tone_phasor(model.ideal(CUTOFF), drive))
    assert abs(ratio * (1 + 1j * TONE / 50e3) - 1) < 0.005


def test_class_a_trough_distorts():
    # the A1 node slows where integrator 1's input nears zero, as it does at 5.6 kHz
    clean = model.thd(model.ideal(CUTOFF), 80e-9, 1 / 16, tone_hz=TONE)
    trough = model.thd(model.ideal(CUTOFF, a1_charge=20e-15), 80e-9, 1 / 16, tone_hz=TONE)
    assert clean < 1e-4 and trough > 10 * clean


def test_input_below_zero_clips():
    # 160 nA of bias at g = 1/16, so a 240 nA tone spends a quarter of its period below zero
    p = model.ideal(CUTOFF, input_charge=20e-15)
    assert model.thd(p, 150e-9, 1 / 16) < 0.01 < 0.05 < model.thd(p, 240e-9, 1 / 16)


def test_static_gain_against_g():
    p = model.ideal(CUTOFF, static_gain_db_per_octave=0.3)
    assert model.static_gain_db(p, 0.2) == pytest.approx(-0.6)


def test_dynamic_range_of_the_noise_figure():
    p = model.ideal(CUTOFF, input_charge=20e-15, noise_pa2={"core": 900.0, "compressor": 700.0})
    dr_db, rms_pa = model.dynamic_range(p)
    assert dr_db == pytest.approx(20 * math.log10(rms_pa / 40.0))
    # the input clips just above its 160 nA of bias
    assert 160e-9 * math.sqrt(2) * 1e12 < rms_pa < 175e-9 * math.sqrt(2) * 1e12


# extraction from block runs with known parameters

def synthetic_runs(p):
    """Block runs that the model's own linear equations give for parameters p."""
    wm, wt = WM, 2 * math.pi * TONE
    w0 = p.omega0
    levels = {"a1": 24e-9, "l1": 12e-9, "a2": 12e-9, "x2": 12e-9}
    levels["out"] = p.output_scale * levels["x2"]
    generator = cmath.exp(-1j * wm * p.pin_delay_s) / (1 + 1j * wm / p.omega_generator)

    def node(charge, level, w):
        return 1 / (1 + 1j * w * charge / level)

    def fixed(pole_hz, w):
        return 1 if pole_hz is None else 1 / (1 + 1j * w / (2 * math.pi * pole_hz))

    def path(gain, delay, w):
        return gain * (1 - 1j * w * delay)

    def g_response(w, gen):
        a1 = path(p.compressor_gain, p.compressor_delay_s, w) * gen * node(p.compressor_charge, levels["a1"], w)
        jw = 1j * w
        ic1 = jw * path(p.ic1_gain, p.ic1_delay_s, w) * gen
        ic2 = jw * path(p.ic2_gain, p.ic2_delay_s, w) * gen
        n1 = node(p.a1_charge, levels["l1"], w)
        loop = node(p.loop_charge, levels["l1"], w) * fixed(p.loop_fixed_pole_hz, w)
        n2 = node(p.a2_charge, levels["a2"], w)
        # integrator 1 and 2, solved together
        matrix = np.array([[jw + w0, w0 * n1 * levels["x2"] / levels["l1"]],
                           [-w0 * n2 * loop, jw + w0]])
        vector = np.array([w0 * n1 * a1 * levels["a1"] / levels["l1"] - w0 * p.static1 * gen + ic1,
                           -w0 * p.static2 * gen + ic2])
        l1, x2 = np.linalg.solve(matrix, vector)
        a2 = l1 * loop
        out = (x2 * node(p.expander_charge, levels["x2"], w)
               - path(p.expander_gain, p.expander_delay_s, w) * gen) * fixed(p.expander_fixed_pole_hz, w)
        return {"a1": a1, "l1": l1, "a2": a2, "x2": x2, "out": out, "vcg": 0.04 * gen}

    def pair(z):
        return [z.real, z.imag]

    def signal(scale):
        star = 3 * 0.8 * scale
        compressor = (star / (1 + 1j * wt * p.input_charge / p.bias_a) * fixed(p.compressor_fixed_pole_hz, wt)
                      * node(p.compressor_charge, levels["a1"] * scale, wt))
        loop = -node(p.loop_charge, levels["l1"] * scale, wt) * fixed(p.loop_fixed_pole_hz, wt)
        expander = (p.output_scale / scale * node(p.expander_charge, levels["x2"] * scale, wt)
                    * fixed(p.expander_fixed_pole_hz, wt))
        conductance = p.bias_a / 0.04
        z_input = 1 / (conductance + 1j * wt * p.input_charge / 0.04)
        return {"compressor": pair(compressor), "loop": pair(loop), "expander": pair(expander),
                "input": pair(z_input)}

    frequencies = [1e5, 2e5, 3e5]

    def admittance(charge, level):
        conductance = level / 0.04
        return [pair(conductance + 2j * math.pi * f * charge / 0.04) for f in frequencies]

    return {
        "corner": "synthetic", "g_mean": p.g_mean, "bias_a": p.bias_a, "modulation_hz": MODULATION,
        "tone_hz": TONE, "cutoff_hz": p.cutoff_hz, "dc": levels,
        "g_dc": {name: pair(value) for name, value in g_response(1e-6, 1.0).items()},
        "g_fm": {name: pair(value) for name, value in g_response(wm, generator).items()},
        "g_diff_dc": {"out": [p.static_gain_db_per_octave / (20 * math.log10(math.e) * math.log(2)), 0.0]},
        "signal": {"full": signal(1.0), "half": signal(0.5)},
        "a_nodes": {"frequency_hz": frequencies, "a1": admittance(p.a1_charge, levels["l1"]),
                    "a2": admittance(p.a2_charge, levels["a2"])},
        "noise_pa2": {"xcore": 600.0, "xcomp": 500.0},
    }


KNOWN = model.ideal(
    CUTOFF, generator_pole_hz=5600.0, pin_delay_s=2.5e-6, compressor_gain=0.97, compressor_delay_s=1.2e-6,
    expander_gain=0.98, expander_delay_s=-0.4e-6, ic1_gain=0.94, ic1_delay_s=0.9e-6, ic2_gain=0.95,
    ic2_delay_s=1.1e-6, static1=0.03, static2=0.02, static_gain_db_per_octave=-0.1, input_charge=23e-15,
    compressor_charge=18e-15, a1_charge=4.4e-15, loop_charge=1.3e-15, a2_charge=6.5e-15,
    expander_charge=11e-15, compressor_fixed_pole_hz=280e3, loop_fixed_pole_hz=4e6, expander_fixed_pole_hz=220e3,
    output_scale=0.84, noise_pa2={"xcore": 600.0, "xcomp": 500.0})


def test_extraction_recovers_known_parameters():
    got = asdict(model.extract(synthetic_runs(KNOWN)))
    for name, want in asdict(KNOWN).items():
        if name in ("corner", "noise_pa2"):
            continue
        if want is None:
            assert got[name] is None, name
        else:
            assert got[name] == pytest.approx(want, rel=2e-3, abs=2e-9 if name.endswith("_s") else 1e-6), name


def test_extraction_sees_a_wrong_sign():
    runs = synthetic_runs(KNOWN)
    flipped = synthetic_runs(model.ideal(**{**asdict(KNOWN), "ic1_delay_s": -KNOWN.ic1_delay_s,
                                           "corner": "ideal"}))
    assert model.extract(runs).ic1_delay_s == pytest.approx(KNOWN.ic1_delay_s, rel=2e-3)
    assert model.extract(flipped).ic1_delay_s == pytest.approx(-KNOWN.ic1_delay_s, rel=2e-3)


def test_extraction_refuses_missing_run():
    runs = synthetic_runs(KNOWN)
    del runs["g_fm"]["x2"]
    with pytest.raises(DataError, match="x2"):
        model.extract(runs)


# parameter file

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.write_parameters(KNOWN, path)
    assert model.read_parameters(path) == KNOWN


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_parameters(tmp_path / "none.json")


@pytest.mark.parametrize("case, message", [
    ("model_parameters_garbled.json", "not a parameter file"),
    ("model_parameters_missing.json", "parameters missing: ic2_gain"),
    ("model_parameters_text.json", "compressor_gain"),
])
def test_garbled_parameter_file_fails(case, message):
    with pytest.raises(DataError, match=message):
        model.read_parameters(CASES / case)


def test_unknown_parameter_fails(tmp_path):
    values = asdict(KNOWN)
    values["tuning"] = 1.0
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(DataError, match="unknown parameters: tuning"):
        model.read_parameters(path)


def test_command_line_prints_products(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    model.write_parameters(model.ideal(CUTOFF, compressor_gain=1.05), path)
    assert model.main([str(path), "--imd"]) == 0
    assert "imd_worst_dbc = " in capsys.readouterr().out


def test_command_line_fails_on_garbled_file(capsys):
    assert model.main([str(CASES / "model_parameters_garbled.json")]) == 1
    assert "not a parameter file" in capsys.readouterr().err
