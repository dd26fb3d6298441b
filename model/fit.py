"""Parameters of the Verilog-A model of mitvga, fitted from block simulations at one corner."""

import math

import numpy as np

from blocks import F0, ModelError

BOLTZMANN = 1.380649e-23
ROOM_K = 290.0
SOURCE_OHM = 50.0
MIXER_OHM = 5e3
MIXER_FARAD = 0.5e-12
TESTER_FARAD = 10e-9
TESTER_OHM = 50.0
S0 = 2j * math.pi * F0


# Each block is fitted to the small-signal equations below, which model/mitvga.va implements
# node for node. The input stage, the follower and the output buffer are then set to their
# block simulations' gain at 403.5 MHz exactly, with the model's own loads, so what remains
# is the shape of the gain stage's law over the codes.


# Levenberg-Marquardt with a fixed step count
def least_squares(residual, start, steps=80):
    """Minimise |residual(x)|^2 from start; returns x and the final cost."""
    with np.errstate(all="ignore"):
        return _least_squares(residual, start, steps)


def _least_squares(residual, start, steps):
    x = np.asarray(start, dtype=float)
    r = residual(x)
    if not np.all(np.isfinite(r)):
        raise ModelError("fit starts from a point where the model is not finite")
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(steps):
        jacobian = np.empty((r.size, x.size))
        for j in range(x.size):
            delta = np.zeros_like(x)
            delta[j] = 1e-6 * max(1.0, abs(x[j]))
            jacobian[:, j] = (residual(x + delta) - r) / delta[j]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        for _ in range(30):
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = residual(x + step)
            trial_cost = float(trial @ trial) if np.all(np.isfinite(trial)) else math.inf
            if trial_cost < cost:
                improvement = (cost - trial_cost) / max(cost, 1e-300)
                x, r, cost = x + step, trial, trial_cost
                damping = max(damping / 3, 1e-12)
                improved = True
                break
            damping *= 4
        if not improved or improvement < 1e-12:
            break
    return x, cost


def relative(model, measured, weight=1.0):
    """Complex error over the measured magnitude, as real and imaginary parts."""
    error = weight * (np.asarray(model) - np.asarray(measured)) / np.abs(measured)
    return np.concatenate([np.ravel(error.real), np.ravel(error.imag)])


def high_pass(s, tau):
    return s * tau / (1 + s * tau)


def iref_at(temp_c):
    """The benches' reference current at temp_c (10 uA at 27 C, 70 % PTAT)."""
    return 10e-6 * (0.7 * (temp_c + 273.15) / 300.15 + 0.3)


# in_stage: rfin, pad, Cin, x with M1's feedback, o1
def input_response(p, s):
    """Input impedance and V(o1)/V(rfin) of the core."""
    gain = p["a_1"] / (1 + s * p["tau_o1"])
    feedback = p["g_1"] * (1 + gain * high_pass(s, p["tau_fb"]))
    x_ratio = s * p["c_in"] / (s * p["c_in"] + s * p["c_x"] + feedback)
    impedance = 1 / (s * p["c_pad"] + s * p["c_in"] * (1 - x_ratio))
    return impedance, -gain * x_ratio


INPUT_NAMES = ("c_in", "c_x", "g_1", "a_1", "tau_o1", "tau_fb")


def fit_input(frequency, impedance, o1_gain, c_pad, point_impedance, point_o1_gain, steps=80):
    s = 2j * math.pi * np.asarray(frequency)
    low = int(np.argmin(frequency))
    start = {
        "c_in": -1 / (s[low].imag * impedance[low].imag),
        "c_x": 1e-12,
        "g_1": 1 / max(impedance[low].real, 1.0),
        "a_1": float(np.max(np.abs(o1_gain))),
        "tau_o1": 1 / (2 * math.pi * 1e9),
        "tau_fb": 1 / (2 * math.pi * 3e6),
    }
    if not all(value > 0 and math.isfinite(value) for value in start.values()):
        raise ModelError(f"input fit cannot start from {start}")
    band = np.where((np.asarray(frequency) > 100e6) & (np.asarray(frequency) < 1e9), 3.0, 1.0)

    def unpack(x):
        p = dict(zip(INPUT_NAMES, np.exp(x)))
        p["c_pad"] = c_pad
        return p

    def residual(x):
        p = unpack(x)
        z, a = input_response(p, s)
        z0, a0 = input_response(p, S0)
        return np.concatenate([relative(z, impedance, band), relative(a, o1_gain, band),
                               relative(z0, point_impedance, 10.0), relative(a0, point_o1_gain, 10.0)])

    x, cost = least_squares(residual, np.log([start[name] for name in INPUT_NAMES]), steps)
    return unpack(x), cost


# isb: M5 follower from o1 to b1
def follower_admittance(p, s):
    return p["g_5"] / (1 + s * p["tau_5"]) + s * p["c_b1"]


def follower_gain(p, s, load):
    """V(b1)/V(o1) into load (siemens)."""
    drive = p["g_5"] / (1 + s * p["tau_5"]) * p["a_5"] * high_pass(s, p["tau_g5"])
    return drive / (follower_admittance(p, s) + load)


def fit_follower(frequency, b1_impedance, b1_gain, load, steps=80):
    """b1_impedance is seen with load at b1; b1_gain is V(b1)/V(o1) with the same load."""
    s = 2j * math.pi * np.asarray(frequency)
    own = 1 / np.asarray(b1_impedance) - load(s)
    low = int(np.argmin(frequency))
    start = {"g_5": own[low].real, "tau_5": 1 / (2 * math.pi * 2e9), "c_b1": 0.5e-12}
    if start["g_5"] <= 0:
        raise ModelError(f"isb output conductance {start['g_5']} S is not positive")
    names = tuple(start)

    def residual(x):
        p = dict(zip(names, np.exp(x)))
        return relative(follower_admittance(p, s), own)

    x, _ = least_squares(residual, np.log([start[name] for name in names]), steps)
    p = dict(zip(names, np.exp(x)))

    def residual_gain(x):
        q = dict(p, a_5=math.exp(x[0]), tau_g5=math.exp(x[1]))
        return relative(follower_gain(q, s, load(s)), b1_gain)

    x, cost = least_squares(residual_gain, np.log([1.0, 1 / (2 * math.pi * 0.3e6)]), steps)
    p.update(a_5=math.exp(x[0]), tau_g5=math.exp(x[1]))
    return p, cost


# gv_stage: M7 over cascoded M8 with the DAC's current
def stage_current(p, code):
    return p["mirror"] * p["i_unit"] * (p["pedestal"] + np.asarray(code, dtype=float))


def stage_gm(p, current):
    return p["gm_ref"] * (np.asarray(current) / p["i_ref"]) ** p["alpha"]


def gain_stage_response(p, s, current, drive=1.0, inject=0.0):
    """V(o2) and the current drawn from b1, for drive volts at b1 and inject amps into o2."""
    gm = stage_gm(p, current)
    gm7 = p["share"] * gm
    gm8 = (1 - p["share"]) * gm
    tau8 = p["tau_8"] * p["i_ref"] / np.asarray(current)
    output = (p["g_o2"] + p["g_o2_per_amp"] * np.asarray(current) + s * p["c_o2"]
              + s * p["c_s"] / (1 + s * p["r_s"] * p["c_s"]))
    gate8 = s * p["c_8"] * drive / (s * p["c_8"] + p["g_r8"] + s * p["c_g8"])
    feedback = p["g_r7"] + s * p["c_m"]
    a11 = s * p["c_7"] + s * p["c_g7"] + feedback
    a12 = -feedback
    a21 = gm7 - feedback
    a22 = output + feedback
    r1 = s * p["c_7"] * drive
    r2 = inject - gm8 * gate8 / (1 + s * tau8)
    det = a11 * a22 - a12 * a21
    o2 = (a11 * r2 - a21 * r1) / det
    gate7 = (r1 * a22 - a12 * r2) / det
    drawn = s * p["c_7"] * (drive - gate7) + s * p["c_8"] * (drive - gate8) + s * p["c_gin"] * drive
    return o2, drawn


def stage_drive(p, s, current):
    """The transconductors' current at o2 per volt at b1, which the stage's limiter sees."""
    gm = stage_gm(p, current)
    o2, _ = gain_stage_response(p, s, current, 1.0, 0.0)
    gate8 = s * p["c_8"] / (s * p["c_8"] + p["g_r8"] + s * p["c_g8"])
    feedback = p["g_r7"] + s * p["c_m"]
    gate7 = (s * p["c_7"] + feedback * o2) / (s * p["c_7"] + s * p["c_g7"] + feedback)
    tau8 = p["tau_8"] * p["i_ref"] / np.asarray(current)
    return gm * (p["share"] * gate7 + (1 - p["share"]) * gate8 / (1 + s * tau8))


STAGE_NAMES = ("c_7", "g_r7", "c_8", "g_r8", "c_g7", "c_g8", "c_m", "gm_ref", "tau_8",
               "g_o2", "g_o2_per_amp", "c_o2", "r_s", "c_s")


def fit_dac(codes, replica, stage):
    """Unit current and pedestal from the replica's current, and the mirror from the stage's."""
    codes = np.asarray(codes, dtype=float)
    replica = np.asarray(replica, dtype=float)
    slope, offset = np.polyfit(codes, replica, 1)
    if slope <= 0:
        raise ModelError(f"replica current does not rise with code (slope {slope} A)")
    mirror = float(np.mean(np.asarray(stage) / replica))
    return {"i_unit": float(slope), "pedestal": float(offset / slope), "mirror": mirror}


def fit_gain_stage(dac, codes, gain, drawn, impedance, sweep, c_gin, steps=80):
    """gain, drawn and impedance are per code at 403.5 MHz; sweep holds the middle code's
    frequency, gain, drawn current and impedance."""
    codes = np.asarray(codes)
    current = stage_current(dac, codes)
    middle = len(codes) // 2
    frequency, sweep_gain, sweep_drawn, sweep_impedance = (np.asarray(v) for v in sweep)
    s = 2j * math.pi * frequency
    i_ref = float(current[middle])
    start = {
        "c_7": 4e-12, "g_r7": 1 / 20e3, "c_8": 4e-12, "g_r8": 1 / 20e3, "c_g7": 0.5e-12,
        "c_g8": 0.5e-12, "c_m": 0.05e-12, "gm_ref": float(np.abs(gain[middle] / impedance[middle])),
        "tau_8": 1e-10, "g_o2": 1e-4, "g_o2_per_amp": 0.5, "c_o2": 0.5e-12, "r_s": 300.0,
        "c_s": 0.8e-12,
    }
    fixed = {"i_ref": i_ref, "c_gin": c_gin, **dac}

    def unpack(x):
        p = dict(zip(STAGE_NAMES, np.exp(x[:-2])))
        p.update(fixed, alpha=x[-2], share=1 / (1 + math.exp(-x[-1])))
        return p

    def residual(x):
        p = unpack(x)
        o2, taken = gain_stage_response(p, S0, current, 1.0, 0.0)
        z, _ = gain_stage_response(p, S0, current, 0.0, 1.0)
        o2_sweep, taken_sweep = gain_stage_response(p, s, i_ref, 1.0, 0.0)
        z_sweep, _ = gain_stage_response(p, s, i_ref, 0.0, 1.0)
        return np.concatenate([
            relative(o2, gain, 5.0), relative(taken, drawn), relative(z, impedance),
            relative(o2_sweep, sweep_gain, 0.3), relative(taken_sweep, sweep_drawn, 0.3),
            relative(z_sweep, sweep_impedance, 0.3)])

    x0 = np.concatenate([np.log([start[name] for name in STAGE_NAMES]), [0.9, 0.0]])
    x, cost = least_squares(residual, x0, steps)
    return unpack(x), cost


# out_buf: AC-coupled followers into the mixer and, in test mode, the tester
def mixer_admittance(s):
    return 1 / MIXER_OHM + s * MIXER_FARAD


def tester_admittance(s):
    return 1 / (TESTER_OHM + 1 / (s * TESTER_FARAD))


def buffer_admittance(p, s, test=0.0):
    own = p["g_fn"] / (1 + s * p["tau_fn"]) + s * p["c_out"]
    tap = 1 / (p["r_tap"] + 1 / (s * p["c_tap"]))
    return own + test * tap


def buffer_gain(p, s, test=0.0):
    """V(out)/V(o2) into the mixer load."""
    drive = p["g_fn"] / (1 + s * p["tau_fn"]) * p["a_ob"] * high_pass(s, p["tau_cc"])
    return drive / (buffer_admittance(p, s, test) + mixer_admittance(s))


def tout_admittance(p, s, test):
    follower = test * p["g_ft"] / (1 + s * p["tau_ft"]) + (1 - test) * p["g_keep"]
    return follower + s * p["c_tout"]


def test_path_gain(p, s):
    """V(tout)/V(out) in test mode, into the tester."""
    drive = p["g_ft"] / (1 + s * p["tau_ft"]) * p["a_t"] * high_pass(s, p["tau_ct"])
    return drive / (tout_admittance(p, s, 1.0) + tester_admittance(s))


def fit_buffer(sweep_normal, sweep_test, point, steps=80):
    """sweep_*: frequency, V(out)/V(o2), V(tout)/V(o2), Z(out); point: the 403.5 MHz values
    out_gain, tout_gain, z_out and z_tout for mode 0 and 1, and the DC levels."""
    frequency, out_gain, _, z_out = (np.asarray(v) for v in sweep_normal)
    s = 2j * math.pi * frequency
    own = 1 / z_out - mixer_admittance(s)
    low = int(np.argmin(frequency))
    names = ("g_fn", "tau_fn", "c_out")
    band = np.where((frequency > 100e6) & (frequency < 1e9), 3.0, 1.0)

    def residual(x):
        q = dict(zip(names, np.exp(x)))
        return relative(q["g_fn"] / (1 + s * q["tau_fn"]) + s * q["c_out"], own, band)

    x, _ = least_squares(residual, np.log([own[low].real, 1 / (2 * math.pi * 3e9), 0.2e-12]), steps)
    p = dict(zip(names, np.exp(x)))

    # tap of the test path on out, exactly at 403.5 MHz
    tap = 1 / point["z_out"][1] - 1 / point["z_out"][0]
    tap_impedance = 1 / tap
    p["r_tap"] = max(tap_impedance.real, 1.0)
    p["c_tap"] = -1 / (S0.imag * tap_impedance.imag) if tap_impedance.imag < 0 else 1e-15

    def residual_gain(x):
        q = dict(p, a_ob=math.exp(x[0]), tau_cc=math.exp(x[1]))
        return relative(buffer_gain(q, s), out_gain)

    x, cost = least_squares(residual_gain, np.log([1.0, 1 / (2 * math.pi * 1.5e6)]), steps)
    p.update(a_ob=math.exp(x[0]), tau_cc=math.exp(x[1]))
    p["a_ob"] *= abs(point["out_gain"][0]) / abs(buffer_gain(p, S0))

    # test follower, exactly at 403.5 MHz
    off = 1 / point["z_tout"][0] - tester_admittance(S0)
    on = 1 / point["z_tout"][1] - tester_admittance(S0)
    p["c_tout"] = max(off.imag / S0.imag, 1e-15)
    p["g_keep"] = max(off.real, 1e-9)
    follower = on - S0 * p["c_tout"]
    p["g_ft"] = abs(follower) ** 2 / follower.real
    p["tau_ft"] = max(-follower.imag / (follower.real * S0.imag), 1e-15)
    ratio = point["tout_gain"][1] / point["out_gain"][1]
    frequency_t, out_t, tout_t, _ = (np.asarray(v) for v in sweep_test)
    s_t = 2j * math.pi * frequency_t

    def residual_test(x):
        q = dict(p, a_t=math.exp(x[0]), tau_ct=math.exp(x[1]))
        return relative(test_path_gain(q, s_t), tout_t / out_t)

    x, _ = least_squares(residual_test, np.log([abs(ratio), 1 / (2 * math.pi * 0.5e6)]), steps)
    p.update(a_t=math.exp(x[0]), tau_ct=math.exp(x[1]))
    p["a_t"] *= abs(ratio) / abs(test_path_gain(p, S0))

    # DC levels: out into the mixer's 5 kohm, tout into the tester's blocking capacitor
    p["v_out"] = point["out_dc"] * (1 + 1 / (MIXER_OHM * p["g_fn"]))
    p["v_tout"] = point["tout_dc"]
    return p, cost


# noise, as white currents at rfin, o2 and out
def fit_noise(core_total, core_source, stage_noise, stage_impedance, stage_gm_values, out_noise, out_impedance):
    """Densities in V/sqrt(Hz) as ngspice prints them; returns the model's current densities."""
    excess = core_total ** 2 / core_source ** 2 - 1
    if excess <= 0:
        raise ModelError(f"core noise factor {excess + 1} is not above 1")
    rfin = excess * 4 * BOLTZMANN * ROOM_K / SOURCE_OHM
    stage = np.asarray(stage_noise) ** 2 / np.abs(np.asarray(stage_impedance)) ** 2
    slope, floor = np.polyfit(np.asarray(stage_gm_values), stage, 1)
    out = out_noise ** 2 / abs(out_impedance) ** 2
    return {"noise_in": float(rfin), "noise_o2": float(max(floor, 0.0)),
            "noise_o2_per_gm": float(max(slope, 0.0)), "noise_out": float(out)}


# whole chain in normal mode
def chain_gain(p, s, code):
    """V(out)/V(rfin) of the model with the mixer load, in normal mode."""
    current = stage_current(p, code)
    o2, taken = gain_stage_response(p, s, current, 1.0, 0.0)
    _, o1_gain = input_response(p, s)
    b1_gain = follower_gain(p, s, taken + s * 0)
    return o1_gain * b1_gain * o2 * buffer_gain(p, s)


def core_load(p, s=S0, code=16):
    """The gain stage's input admittance at one code, as the core deck's R and C."""
    _, taken = gain_stage_response(p, s, stage_current(p, code), 1.0, 0.0)
    if taken.real <= 0 or taken.imag <= 0:
        raise ModelError(f"gain stage input admittance {taken} S is not a resistor and capacitor")
    return 1 / taken.real, taken.imag / s.imag


def fit_gain_side(stage, c_gin, steps=80):
    """DAC and gain stage from the gain-stage deck."""
    dac = fit_dac(stage["codes"], stage["replica_current"], stage["stage_current"])
    p, cost = fit_gain_stage(dac, stage["codes"], np.asarray(stage["gain"]), np.asarray(stage["drawn"]),
                             np.asarray(stage["impedance"]), stage["sweep"], c_gin, steps)
    p["dac_supply"] = float(np.mean(stage["dac_supply"]))
    return p, cost


def fit_blocks(stage_params, core, buffer, stage, c_pad, load, steps=80):
    """The whole parameter set; stage_params from fit_gain_side, load the core deck's (R, C)."""
    p = dict(stage_params)
    costs = {}
    frequency = np.asarray(core["frequency"])
    s = 2j * math.pi * frequency

    # input stage
    input_params, costs["input"] = fit_input(frequency, np.asarray(core["sweep_impedance"]),
                                             np.asarray(core["sweep_o1_gain"]), c_pad,
                                             core["impedance"], core["o1_gain"], steps)
    p.update(input_params)

    # inter-stage follower, its gain set exactly at 403.5 MHz with the deck's load
    resistance, capacitance = load

    def deck_load(s_value):
        return 1 / resistance + s_value * capacitance

    follower_params, costs["follower"] = fit_follower(
        frequency, np.asarray(core["sweep_z_b1"]),
        np.asarray(core["sweep_b1_gain"]) / np.asarray(core["sweep_o1_gain"]), deck_load, steps)
    p.update(follower_params)
    _, o1_gain = input_response(p, S0)
    p["a_5"] *= abs(core["b1_gain"]) / abs(o1_gain * follower_gain(p, S0, deck_load(S0)))

    # output buffer and test path
    buffer_params, costs["buffer"] = fit_buffer(buffer["sweep_normal"], buffer["sweep_test"], buffer, steps)
    p.update(buffer_params)

    # noise
    gm_values = stage_gm(p, stage_current(p, np.asarray(stage["codes"])))
    p.update(fit_noise(core["noise_total"], core["noise_source"], stage["noise"], stage["impedance"],
                       gm_values, buffer["noise"], buffer["z_out"][0]))

    # reference, supply
    iref = iref_at(core["temp"])
    p["i_ref_fit"] = iref
    p["r_iref"] = core["v_iref"] / iref
    p["i_dd"] = core["bias_supply"] + core["core_supply"] + p.pop("dac_supply") + buffer["supply"][0]
    p["i_dd_test"] = buffer["supply"][1] - buffer["supply"][0]
    return p, costs


CARD_ORDER = (
    "c_pad", "c_in", "c_x", "g_1", "a_1", "tau_o1", "tau_fb", "v_lim_1", "e_1", "knee_1",
    "g_5", "tau_5", "a_5", "tau_g5", "c_b1", "v_lim_5", "e_5", "knee_5",
    "i_unit", "pedestal", "mirror", "i_ref", "gm_ref", "alpha", "share", "tau_8", "c_gin",
    "c_7", "c_g7", "g_r7", "c_m", "c_8", "c_g8", "g_r8", "g_o2", "g_o2_per_amp", "c_o2", "r_s", "c_s",
    "k_lim", "e_gv", "knee_gv",
    "tau_cc", "a_ob", "g_fn", "tau_fn", "c_out", "v_out", "v_lim_out", "e_out", "knee_out", "r_tap", "c_tap",
    "tau_ct", "a_t", "g_ft", "tau_ft", "c_tout", "g_keep", "v_tout",
    "noise_in", "noise_o2", "noise_o2_per_gm", "noise_out",
    "i_ref_fit", "r_iref", "i_dd", "i_dd_test",
)


def card(p, name="mitvga_fit"):
    """The .model line of the fitted parameters; limiters not fitted keep the model's defaults."""
    missing = [key for key in CARD_ORDER if key not in p and not key.startswith(("v_lim", "e_", "k_lim", "knee"))]
    if missing:
        raise ModelError(f"parameters missing from the fit: {missing}")
    values = []
    for key in CARD_ORDER:
        if key in p:
            value = float(p[key])
            if not math.isfinite(value):
                raise ModelError(f"parameter {key} is not finite")
            values.append(f"+ {key}={value:.9g}")
    return "\n".join([f".model {name} mitvga"] + values)
