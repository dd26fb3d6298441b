"""Model bench: fit the Verilog-A model from block simulations, then compare it with the transistors."""

import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import fit  # noqa: E402
from blocks import ModelError  # noqa: E402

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
    return params, costs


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
    return model, transistors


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
