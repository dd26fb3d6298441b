"""Corner definitions and the model header that ngspice needs for each."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAF_CELLS = ("bias", "in_stage", "isb", "gv_stage", "dac", "out_buf")

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "nom", "cap": "nom"},
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -20, "res": "high", "cap": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.89, "temp": 85, "res": "low", "cap": "low"},
    "ss_hot": {"process": "ss", "vdd": 1.71, "temp": 85, "res": "high", "cap": "high"},
    "ff_cold": {"process": "ff", "vdd": 1.71, "temp": -20, "res": "low", "cap": "low"},
}

# iref: 10 uA at 27 C, 70 % proportional to absolute temperature and 30 % constant
IREF_PTAT_SHARE = 0.7

_RESCAP_FILE = {"nom": "typical", "high": "high", "low": "low"}

# Start-up lines of the sign-off runs. In HSPICE mode the kit's model bin follows the finger
# width (W/nf); without it the bin follows the total width and mirror ratios move.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def iref_scale(temp):
    """iref at temp (C) over its 27 C value."""
    return IREF_PTAT_SHARE * (temp + 273.15) / 300.15 + 1 - IREF_PTAT_SHARE


def write_spiceinit(folder):
    """Put the start-up file in folder; pass the result as SPICE_USERINIT_DIR."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    return folder


def netlist(extracted=None):
    """The leaf cells, with the extracted core in place of in_stage and isb when one is given."""
    parts = []
    for cell in LEAF_CELLS:
        if extracted and cell in ("in_stage", "isb"):
            continue
        with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
            parts.append(handle.read())
    if extracted:
        with open(extracted) as handle:
            parts.append(handle.read())
    return "\n".join(parts) + "\n"


def pdk_combined():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(root, os.environ.get("PDK", "sky130A"), "libs.tech", "combined")
    if not os.path.isdir(path):
        raise RuntimeError(f"no combined model folder at {path}")
    return path


def header(corner, seed=None):
    """Model lines for one corner, the same set that the sign-off runs load."""
    c = CORNERS.get(corner)
    if c is None:
        raise KeyError(f"unknown corner {corner!r}")
    base = pdk_combined()
    p, res, cap = c["process"], c["res"], c["cap"]
    mismatch = 0 if seed is None else 1
    lines = [
        f"* {corner}: {p}, {c['vdd']} V, {c['temp']} C, res {res}, cap {cap}",
        f".param MC_MM_SWITCH={mismatch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {base}/continuous/parameters_fet_{p}.spice",
        f".include {base}/continuous/parameters_res_{res}.spice",
        f".include {base}/continuous/parameters_cap_{cap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {base}/continuous/models_{name}.spice")
    rescap = f"res_{_RESCAP_FILE[res]}__cap_{_RESCAP_FILE[cap]}"
    lines += [
        f".include {base}/corners/{p}.spice",
        f".include {base}/corners/{p}/specialized_cells.spice",
        f".include {base}/rescap/{rescap}.spice",
        f".include {base}/rescap/{rescap}__lin.spice",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: corners.py CORNER [SEED]")
    sys.stdout.write(header(sys.argv[1], int(sys.argv[2]) if len(sys.argv) == 3 else None))
