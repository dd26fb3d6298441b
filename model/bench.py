"""Model bench: fit the Verilog-A model from block simulations, then compare it with the transistors."""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import fit  # noqa: E402
from blocks import ModelError  # noqa: E402

COMPARE_LEVELS_DBM = blocks.CHAIN_LEVELS_DBM[:15]
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "model", "mitvga.va")


def compile_model(folder, source=SOURCE):
    target = os.path.join(folder, "mitvga.osdi")
    result = subprocess.run(["openvaf", source, "-o", target], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        raise ModelError(f"openvaf failed on {source}: {result.stdout}{result.stderr}".strip())
    return target


def characterise(header, netlist, root, folder):
    """Block simulations and the fitted parameters."""
    loads = blocks.wire_loads(os.path.join(root, "cells", "mitvga.spice"))
    c_pad = sum(value for other, value in loads.get("rfin", []) if other in ("vss", "vdd"))
    c_gin = sum(value for other, value in loads.get("b1", []) if other in ("vss", "vdd"))

    log = blocks.run_deck(blocks.gain_stage_deck(header, netlist, root, loads), folder, "gain_stage")
    stage = blocks.read_gain_stage(log)
    stage_params, _ = fit.fit_gain_side(stage, c_gin)

    load = fit.core_load(stage_params)
    log = blocks.run_deck(blocks.core_deck(header, netlist, root, loads, *load), folder, "core")
    core = blocks.read_core(log)
    log = blocks.run_deck(blocks.buffer_deck(header, netlist, root, loads), folder, "buffer")
    buffer = blocks.read_buffer(log)
    params, costs = fit.fit_blocks(stage_params, core, buffer, stage, c_pad, load)
    params = fit_limiters(header, netlist, root, folder, loads, params, core)
    return params, costs


# limiters, from one transient staircase a block
def fit_limiters(header, netlist, root, folder, loads, params, core):
    from compression import emf, fit_limiter, read_waveforms, step_amplitudes, transient_control
    p = dict(params)
    levels = blocks.CHAIN_LEVELS_DBM
    steps = len(levels)

    # core, from the source's staircase
    data = os.path.join(folder, "core_tran.dat")
    control = transient_control(["v(rfin)", "v(o1)", "v(b1)"], steps, data)
    load = fit.core_load(p, fit.S0, code=31)
    blocks.run_deck(blocks.core_transient_deck(header, netlist, root, loads, *load, control), folder, "core_tran")
    time, waves = read_waveforms(data, 3)
    rfin, o1, b1 = (step_amplitudes(time, wave, steps) for wave in waves)
    _, o1_gain = fit.input_response(p, fit.S0)
    amplitude = rfin * abs(o1_gain) * abs(1 + fit.S0 * p["tau_o1"])
    p["v_lim_1"], p["e_1"], p["knee_1"], _ = fit_limiter(amplitude, db(o1 / rfin))
    p["v_lim_5"], p["e_5"], p["knee_5"], _ = fit_limiter(p["a_5"] * o1, db(b1 / o1))

    # gain stage at two codes, driven with b1's small-signal share of each level
    impedance = core["impedance"]
    b1_levels = [emf(level) * abs(impedance / (impedance + fit.SOURCE_OHM) * core["b1_gain"]) for level in levels]
    control = []
    for code in blocks.LIMITER_CODES:
        control += [f"alterparam code = {code}", "reset"]
        control += transient_control(["v(b1)", "v(o2)"], steps, os.path.join(folder, f"stage_tran_{code}.dat"))
    deck = blocks.gain_stage_transient_deck(header, netlist, root, loads, b1_levels, control)
    blocks.run_deck(deck, folder, "stage_tran")
    normalised, change = [], []
    for code in blocks.LIMITER_CODES:
        time, waves = read_waveforms(os.path.join(folder, f"stage_tran_{code}.dat"), 2)
        b1, o2 = (step_amplitudes(time, wave, steps) for wave in waves)
        current = fit.stage_current(p, code)
        normalised += list(b1 * abs(fit.stage_drive(p, fit.S0, current)) / current)
        change += list(db(o2 / b1))
    p["k_lim"], p["e_gv"], p["knee_gv"], _ = fit_limiter(normalised, change)

    # output buffer, driven with o2's share at the top code
    top_gain = abs(fit.gain_stage_response(p, fit.S0, fit.stage_current(p, 31))[0])
    data = os.path.join(folder, "buffer_tran.dat")
    control = transient_control(["v(o2)", "v(out)"], steps, data)
    deck = blocks.buffer_transient_deck(header, netlist, root, loads, [v * top_gain for v in b1_levels], control)
    blocks.run_deck(deck, folder, "buffer_tran")
    time, waves = read_waveforms(data, 2)
    o2, out = (step_amplitudes(time, wave, steps) for wave in waves)
    p["v_lim_out"], p["e_out"], p["knee_out"], _ = fit_limiter(p["a_ob"] * o2, db(out / o2))
    return p


def db(ratio):
    """Gain change in dB of each step against the first."""
    ratio = np.asarray(ratio, dtype=float)
    return 20 * np.log10(ratio / ratio[0])


def compare(header, netlist, root, folder, params):
    card = fit.card(params)
    with open(os.path.join(folder, "mitvga_fit.spice"), "w") as handle:
        handle.write(card + "\n")
    osdi = compile_model(folder)
    model_deck = blocks.chain_deck("mitvga model over the codes", blocks.model_lines(header, card), osdi)
    model = blocks.read_chain(blocks.run_deck(model_deck, folder, "model_chain"))
    transistor_deck = blocks.chain_deck("mitvga transistors over the codes",
                                        blocks.transistor_lines(header, netlist, root))
    transistors = blocks.read_chain(blocks.run_deck(transistor_deck, folder, "transistor_chain"))

    # compression at the top code, one short staircase each
    dut = {"model": blocks.model_lines(header, card), "transistor": blocks.transistor_lines(header, netlist, root)}
    for name, result in (("model", model), ("transistor", transistors)):
        data = os.path.join(folder, f"{name}_compression.dat")
        deck = blocks.chain_transient_deck(f"mitvga {name} compression at code 31", dut[name],
                                           COMPARE_LEVELS_DBM, 31, data, osdi if name == "model" else None)
        blocks.run_deck(deck, folder, f"{name}_compression")
        result.update(compression_figures(data, COMPARE_LEVELS_DBM))
    return model, transistors


def compression_figures(data, levels):
    from compression import compression_point, read_waveforms, step_amplitudes
    time, (rfin, out) = read_waveforms(data, 2)
    gains = 20 * np.log10(step_amplitudes(time, out, len(levels)) / step_amplitudes(time, rfin, len(levels)))
    point = compression_point(levels, gains)
    if point is None:
        raise ModelError(f"{data}: no 1 dB compression up to {levels[-1]} dBm")
    return {"ip1db_dbm": point, "expansion_db": float(np.max(gains) - gains[0])}


def figures(model, transistors):
    errors = {k: model["gain_db"][k] - transistors["gain_db"][k] for k in blocks.CODES}
    worst = max(errors, key=lambda k: abs(errors[k]))
    result = {
        "gain_error_db": abs(errors[worst]),
        "gain_error_code": worst,
        "model_gain_top_db": model["gain_db"][31],
        "transistor_gain_top_db": transistors["gain_db"][31],
        "model_gain_bottom_db": model["gain_db"][0],
        "transistor_gain_bottom_db": transistors["gain_db"][0],
        "model_nf_db": model["nf_db"],
        "transistor_nf_db": transistors["nf_db"],
        "model_s11_top_db": model["s11_db"][31],
        "transistor_s11_top_db": transistors["s11_db"][31],
        "model_ip1db_dbm": model["ip1db_dbm"],
        "transistor_ip1db_dbm": transistors["ip1db_dbm"],
        "model_expansion_db": model["expansion_db"],
        "transistor_expansion_db": transistors["expansion_db"],
        "model_test_offset_db": model["test_db"] - model["gain_db"][16],
        "transistor_test_offset_db": transistors["test_db"] - transistors["gain_db"][16],
    }
    return result, errors


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        sys.exit(f"model bench: {missing} is not set")
    try:
        params, costs = characterise(header, netlist, ROOT, folder)
        model, transistors = compare(header, netlist, ROOT, folder, params)
        result, errors = figures(model, transistors)
    except (ModelError, OSError) as error:
        sys.exit(f"model bench: {error}")
    for code in blocks.CODES:
        print(f"code {code} model {model['gain_db'][code]:.4f} transistors {transistors['gain_db'][code]:.4f}"
              f" error {errors[code]:+.4f}")
    for name, value in result.items():
        print(f"{name} = {value}" if name.endswith("code") else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
