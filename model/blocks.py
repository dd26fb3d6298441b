"""ngspice decks for the model's block simulations and whole-circuit comparisons."""

import math
import os
import re
import subprocess

F0 = 403.5e6
CODES = range(32)
SWEEP = "dec 10 1e6 2e9"


class ModelError(RuntimeError):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROW = re.compile(rf"^row\s+(\w+)\s+(-?\d+)((?:\s+{NUMBER})+)\s*$")
CAPACITOR = re.compile(r"^(c\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# wire loads of the top level
def spice_value(text):
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)", text.strip().lower())
    if not match:
        raise ModelError(f"unreadable value {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def wire_loads(top_path):
    """Capacitors that the top level hangs on its nets: {net: [(other net, farad)]}."""
    try:
        with open(top_path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"no top level: {error}") from None
    loads, inside = {}, False
    for line in lines:
        text = line.strip()
        if text.lower().startswith(".subckt mitvga_open"):
            inside = True
        elif text.lower().startswith(".ends"):
            inside = False
        elif inside:
            match = CAPACITOR.match(text)
            if match:
                net, other = match[2].lower(), match[3].lower()
                loads.setdefault(net, []).append((other, spice_value(match[4])))
    if "rfin" not in loads or "out" not in loads:
        raise ModelError(f"{top_path}: no wire loads found at rfin and out")
    return loads


def load_lines(loads, nets):
    lines = []
    for net in nets:
        for index, (other, value) in enumerate(loads.get(net, [])):
            other = "0" if other == "vss" else other
            lines.append(f"cw_{net}_{index} {net} {other} {value:.6g}")
    return lines


# shared fixture
CODE_LINES = """\
.param code=31
.param test=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
vcode0 c0 0 {bit0*vdd}
vcode1 c1 0 {bit1*vdd}
vcode2 c2 0 {bit2*vdd}
vcode3 c3 0 {bit3*vdd}
vcode4 c4 0 {bit4*vdd}
vtest t0 0 {test*vdd}
rcode0 c0 code0 1k
rcode1 c1 code1 1k
rcode2 c2 code2 1k
rcode3 c3 code3 1k
rcode4 c4 code4 1k
rtest t0 test_en 1k
"""

SUPPLY_LINES = """\
vdd vdd 0 {vdd}
biref vdd iref i=10u*(0.7*(temper+273.15)/300.15+0.3)
"""

# Bias outputs that a block deck does not use are ended in resistors near their usual voltage.
BIAS_ENDS = {
    "ib_m2": "rend_m2 ib_m2 0 100k",
    "ib_rep": "rend_rep ib_rep 0 20k",
    "ib_isb": "rend_isb ib_isb 0 100k",
    "ib_out": "rend_out ib_out 0 14k",
    "ib_dac": "rend_dac vdd ib_dac 80k",
}

MIXER_LINES = """\
rmix out 0 5k noisy=0
cmix out 0 0.5p
ctester tout tester 10n
rtester tester 0 50 noisy=0
"""

# The source is moved to 290 K with dtemp once the circuit temperature is known, as in the
# noise bench, because a resistor's temp= does not set its noise temperature in ngspice-45.
SOURCE_TEMP_LINES = """\
btemp celsius 0 v=temper
rtemp celsius 0 1k noisy=0
"""

SOURCE_TO_290K = """\
op
let source_shift = 16.85 - v(celsius)
alter rsrc dtemp = $&source_shift
"""


def bias_ends(used):
    return [line for net, line in BIAS_ENDS.items() if net not in used]


def includes(header, netlist, extra=()):
    return [f".include {header}", f".include {netlist}"] + [f".include {path}" for path in extra]


def needs_core_level(netlist):
    """True when the netlist holds in_stage and isb but no core of its own."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"no netlist: {error}") from None
    return not re.search(r"^\.subckt\s+core\s", text, re.IGNORECASE | re.MULTILINE)


# echo helpers
def echo_rows(tag, values, code="$&code_now", index=None):
    """Control lines that echo one row of real numbers; values are control expressions."""
    names = []
    lines = []
    for number, expression in enumerate(values):
        name = f"q{number}"
        point = expression if index is None else re.sub(r"\((e\d+|frequency)\)", rf"(\1[{index}])", expression)
        lines.append(f"let {name} = {point}")
        names.append(f"$&{name}")
    lines.append(f'echo "row {tag} {code} {" ".join(names)}"')
    return lines


def echo_complex(tag, expressions, code="$&code_now"):
    """Echo the real and imaginary parts of each expression at a single-point analysis."""
    values = []
    for expression in expressions:
        values += [f"real({expression})", f"imag({expression})"]
    return echo_rows(tag, values, code)


def echo_complex_sweep(tag, expressions, code="$&code_now"):
    """Echo frequency and the real and imaginary parts of each expression at every point."""
    lines = [f"let e{n} = {expression}" for n, expression in enumerate(expressions)]
    values = ["real(frequency)"]
    for n in range(len(expressions)):
        values += [f"real(e{n})", f"imag(e{n})"]
    lines += ["let point = 0", "while point < length(frequency)"]
    lines += ["  " + line for line in echo_rows(tag, values, code, index="point")]
    lines += ["  let point = point + 1", "end"]
    return lines


def control(lines):
    return [".control", "set num_threads=1", "set numdgt=12"] + lines + [".endc", ".end"]


def code_loop(body, codes=CODES):
    lines = []
    for code in codes:
        lines += [f"let code_now = {code}", f"alterparam code = {code}", "reset"] + body
    return lines


# gain stage with the DAC, loaded by the output buffer
def gain_stage_deck(header, netlist, root, loads):
    body = [
        "alterparam drive = 1",
        "alterparam inject = 0",
        "reset",
        "op",
        "let replica = @m.xdac.xm8cr.msky130_fd_pr__nfet_01v8[id]",
        *echo_rows("current", ["-i(vddgv)", "replica", "-i(vdddac)"]),
        "destroy all",
        f"ac lin 1 {F0} {F0}",
        *echo_rows("gain", ["real(v(o2))", "imag(v(o2))", "real(-i(vb1))", "imag(-i(vb1))"]),
        "destroy all",
        f"noise v(o2) vb1 lin 1 {F0} {F0} 1",
        *echo_rows("noise", ["onoise_spectrum"]),
        "destroy all",
        "alterparam drive = 0",
        "alterparam inject = 1",
        "reset",
        f"ac lin 1 {F0} {F0}",
        *echo_rows("z_o2", ["real(v(o2))", "imag(v(o2))"]),
        "destroy all",
    ]
    sweep = [
        "let code_now = 16",
        "alterparam code = 16",
        "alterparam drive = 1",
        "alterparam inject = 0",
        "reset",
        f"ac {SWEEP}",
        *echo_complex_sweep("gain_sweep", ["v(o2)", "-i(vb1)"]),
        "destroy all",
        "alterparam drive = 0",
        "alterparam inject = 1",
        "reset",
        f"ac {SWEEP}",
        *echo_complex_sweep("z_o2_sweep", ["v(o2)"]),
        "destroy all",
    ]
    lines = ["mitvga model fit: gain stage with the DAC, loaded by the output buffer"]
    lines += includes(header, netlist)
    lines += [CODE_LINES, SUPPLY_LINES, ".param drive=1", ".param inject=0"]
    lines += [
        "vddgv vddgv 0 {vdd}",
        "xbias iref ib_m2 ib_rep ib_isb ib_out ib_dac vdd 0 bias",
        *bias_ends({"ib_out", "ib_dac"}),
        "vb1 b1 0 dc 0.4 ac {drive}",
        "iinj 0 o2 dc 0 ac {inject}",
        "xgv b1 o2 vg8 vg8c vddgv 0 gv_stage",
        "vdddac vdddac 0 {vdd}",
        "xdac code0 code1 code2 code3 code4 ib_dac vg8 vg8c vdddac 0 dac",
        "xout o2 out tout test_en ib_out vdd 0 vdd 0 out_buf",
        *load_lines(loads, ["b1", "o2", "out", "tout", "vg8", "vg8c", "ib_out", "ib_dac"]),
        MIXER_LINES,
    ]
    lines += control(code_loop(body) + sweep)
    return "\n".join(lines) + "\n"


# core behind the pad, loaded by the gain stage's input
def core_deck(header, netlist, root, loads, load_ohm, load_farad):
    body = [
        SOURCE_TO_290K.strip(),
        *echo_rows("core_op", ["-i(vddbias)", "-i(vddcore)", "v(iref)", "v(celsius)"], code="0"),
        "destroy all",
        f"ac lin 1 {F0} {F0}",
        *echo_complex("core", ["v(rfin)", "-i(vsrc)", "v(b1)", "v(o1)"], code="0"),
        "destroy all",
        f"ac {SWEEP}",
        *echo_complex_sweep("core_sweep", ["v(rfin)", "-i(vsrc)", "v(b1)", "v(o1)"], code="0"),
        "destroy all",
        f"noise v(b1) vsrc lin 1 {F0} {F0} 1",
        *echo_rows("core_noise", ["onoise_spectrum", "onoise_rsrc"], code="0"),
        "destroy all",
        "alter @vsrc[acmag] = 0",
        "alter @iinj[acmag] = 1",
        f"ac lin 1 {F0} {F0}",
        *echo_complex("core_zout", ["v(b1)"], code="0"),
        "destroy all",
        f"ac {SWEEP}",
        *echo_complex_sweep("core_zout_sweep", ["v(b1)"], code="0"),
        "destroy all",
    ]
    lines = ["mitvga model fit: core behind the pad, loaded by the gain stage's input"]
    extra = [os.path.join(root, "cells", "core.spice")] if needs_core_level(netlist) else []
    lines += includes(header, netlist, extra)
    lines += [
        SUPPLY_LINES,
        SOURCE_TEMP_LINES,
        "vsrc src 0 dc 0 ac 1",
        "rsrc src rfin 50",
        "vddbias vddbias 0 {vdd}",
        "vddcore vddcore 0 {vdd}",
        "xbias iref ib_m2 ib_rep ib_isb ib_out ib_dac vddbias 0 bias",
        *bias_ends({"ib_m2", "ib_rep", "ib_isb"}),
        "xcore rfin o1 o1 b1 ib_m2 ib_rep ib_isb vddcore 0 core",
        *load_lines(loads, ["rfin", "ib_m2", "ib_rep", "ib_isb"]),
        *[line.replace(" fb ", " o1 ") for line in load_lines(loads, ["fb"])],
        "* The gain stage's input at the middle code, with b1's wiring in it. The resistor is",
        "* AC coupled, since a DC path would add to M5's current.",
        f"cblock b1 load 1u",
        f"rload load 0 {load_ohm:.6g} noisy=0",
        f"cload b1 0 {load_farad:.6g}",
        "iinj 0 b1 dc 0 ac 0",
    ]
    lines += control(body)
    return "\n".join(lines) + "\n"


# output buffer in both modes, into the mixer and the tester
def buffer_deck(header, netlist, root, loads):
    body = []
    for mode in (0, 1):
        body += [
            f"let code_now = {mode}",
            f"alterparam test = {mode}",
            "alterparam drive = 1",
            "alterparam inject_out = 0",
            "alterparam inject_tout = 0",
            "reset",
            "op",
            *echo_rows("buffer_op", ["-i(vddbuf)", "v(out)", "v(tout)"]),
            "destroy all",
            f"ac lin 1 {F0} {F0}",
            *echo_complex("buffer", ["v(out)", "v(tout)"]),
            "destroy all",
            f"ac {SWEEP}",
            *echo_complex_sweep("buffer_sweep", ["v(out)", "v(tout)"]),
            "destroy all",
            f"noise v(out) vo2 lin 1 {F0} {F0} 1",
                *echo_rows("buffer_noise", ["onoise_spectrum"]),
            "destroy all",
            "alterparam drive = 0",
            "alterparam inject_out = 1",
            "reset",
            f"ac {SWEEP}",
            *echo_complex_sweep("buffer_zout_sweep", ["v(out)"]),
            "destroy all",
            f"ac lin 1 {F0} {F0}",
            *echo_complex("buffer_zout", ["v(out)"]),
            "destroy all",
            "alterparam inject_out = 0",
            "alterparam inject_tout = 1",
            "reset",
            f"ac lin 1 {F0} {F0}",
            *echo_complex("buffer_ztout", ["v(tout)"]),
            "destroy all",
        ]
    lines = ["mitvga model fit: output buffer in both modes, into the mixer and the tester"]
    lines += includes(header, netlist)
    lines += [
        ".param test=0",
        ".param drive=1",
        ".param inject_out=0",
        ".param inject_tout=0",
        SUPPLY_LINES,
        "vtest t0 0 {test*vdd}",
        "rtest t0 test_en 1k",
        "xbias iref ib_m2 ib_rep ib_isb ib_out ib_dac vdd 0 bias",
        *bias_ends({"ib_out"}),
        "vo2 o2 0 dc 1.0 ac {drive}",
        "iout 0 out dc 0 ac {inject_out}",
        "itout 0 tout dc 0 ac {inject_tout}",
        "vddbuf vddbuf 0 {vdd}",
        "xout o2 out tout test_en ib_out vddbuf 0 vddbuf 0 out_buf",
        *load_lines(loads, ["o2", "out", "tout", "ib_out"]),
        MIXER_LINES,
    ]
    lines += control(body)
    return "\n".join(lines) + "\n"


# running and reading
def run_deck(text, folder, name):
    """Run one deck in folder and return its log; a failed run raises."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout)
    with open(os.path.join(folder, f"{name}.err"), "w") as handle:
        handle.write(result.stderr)
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {path} (exit {result.returncode})")
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"^\s*error\b", line, re.IGNORECASE) or "simulation interrupted" in line.lower():
            raise ModelError(f"{path}: {line.strip()}")
    return result.stdout


def rows(log):
    """Every 'row TAG CODE values...' line as {tag: [(code, [values])]}; a garbled row fails."""
    found = {}
    for line in log.splitlines():
        text = line.strip()
        if not text.startswith("row"):
            continue
        match = ROW.match(text)
        if not match:
            raise ModelError(f"unreadable row: {text!r}")
        values = [float(value) for value in match[3].split()]
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"non-finite value in row: {text!r}")
        found.setdefault(match[1], []).append((int(match[2]), values))
    return found


def table(found, tag, width, codes=None):
    """One value list per code for tag, each of width numbers, every expected code once."""
    entries = found.get(tag)
    if not entries:
        raise ModelError(f"no {tag} rows in the log")
    result = {}
    for code, values in entries:
        if len(values) != width:
            raise ModelError(f"{tag} row for code {code} has {len(values)} values, not {width}")
        if code in result:
            raise ModelError(f"{tag} row for code {code} appears twice")
        result[code] = values
    if codes is not None:
        missing = [code for code in codes if code not in result]
        if missing:
            raise ModelError(f"{tag} rows missing for codes {missing}")
    return result


def sweep(found, tag, code, width):
    """The rows of one frequency sweep, in order, each [frequency, re, im, ...]."""
    entries = [values for row_code, values in found.get(tag, []) if row_code == code]
    if len(entries) < 2:
        raise ModelError(f"no {tag} sweep for code {code}")
    for values in entries:
        if len(values) != width:
            raise ModelError(f"{tag} sweep row has {len(values)} values, not {width}")
    frequencies = [values[0] for values in entries]
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ModelError(f"{tag} sweep frequencies are not rising")
    return entries


# whole circuit, as transistors or as the model, over the codes
DUT = "{prefix}dut rfin out tout code0 code1 code2 code3 code4 test_en iref {supplies} {subckt}"


def transistor_lines(header, netlist, root):
    extra = [os.path.join(root, "cells", "core.spice")] if needs_core_level(netlist) else []
    extra.append(os.path.join(root, "cells", "mitvga.spice"))
    return includes(header, netlist, extra) + [DUT.format(prefix="x", supplies="vdd 0 vdd 0", subckt="mitvga")]


CONDITION = re.compile(r"^\s*(\.temp\s|\.param\s+vdd\s*=)", re.IGNORECASE)


def model_lines(header, card):
    """The corner's temperature and supply from its header, the fitted card and the instance."""
    try:
        with open(header) as handle:
            condition = [line.strip() for line in handle if CONDITION.match(line)]
    except OSError as error:
        raise ModelError(f"no model header: {error}") from None
    if len(condition) != 2:
        raise ModelError(f"model header has {len(condition)} temperature and supply lines, not two")
    return condition + [card, DUT.format(prefix="n", supplies="vdd 0", subckt="mitvga_fit")]


def osdi_lines(osdi):
    return [] if osdi is None else [f"pre_osdi {osdi}"]


def chain_deck(title, dut, osdi=None, codes=CODES, noise_code=31, offset_code=16):
    body = osdi_lines(osdi)
    for code in codes:
        body += [f"let code_now = {code}", f"alterparam code = {code}", "reset",
                 f"ac lin 1 {F0} {F0}",
                 *echo_complex("chain_gain", ["v(out)/v(rfin)"]),
                 "destroy all"]
    for code in (0, 31):
        body += [f"let code_now = {code}", f"alterparam code = {code}", "reset",
                 "ac lin 11 401e6 406e6",
                 "let s11 = db(2*v(rfin)/v(src) - 1)",
                 *echo_rows("chain_s11", ["vecmax(s11)"]),
                 "destroy all"]
    body += [f"let code_now = {offset_code}", f"alterparam code = {offset_code}", "alterparam test = 1", "reset",
             f"ac lin 1 {F0} {F0}",
             *echo_complex("chain_test", ["v(tester)/v(rfin)"]),
             "destroy all",
             f"let code_now = {noise_code}", f"alterparam code = {noise_code}", "alterparam test = 0", "reset",
             "* reset undoes an alter, so the source goes to 290 K after it",
             SOURCE_TO_290K.strip(),
             f"noise v(out) vsrc lin 1 {F0} {F0} 1",
             *echo_rows("chain_noise", ["onoise_spectrum", "onoise_rsrc"]),
             "destroy all"]
    lines = [title] + dut + [CODE_LINES, SUPPLY_LINES, SOURCE_TEMP_LINES,
                             "vsrc src 0 dc 0 ac 1", "rsrc src rfin 50", MIXER_LINES]
    lines += control(body)
    return "\n".join(lines) + "\n"


# readers: one dict of numbers per deck, every expected row present
def complex_pairs(values):
    return [complex(values[k], values[k + 1]) for k in range(0, len(values), 2)]


def read_gain_stage(log, codes=CODES):
    found = rows(log)
    current = table(found, "current", 3, codes)
    gain = table(found, "gain", 4, codes)
    noise = table(found, "noise", 1, codes)
    impedance = table(found, "z_o2", 2, codes)
    middle = len(codes) // 2
    gain_sweep = sweep(found, "gain_sweep", codes[middle], 5)
    z_sweep = sweep(found, "z_o2_sweep", codes[middle], 3)
    if [row[0] for row in gain_sweep] != [row[0] for row in z_sweep]:
        raise ModelError("gain stage sweeps do not share their frequencies")
    return {
        "codes": list(codes),
        "stage_current": [current[k][0] for k in codes],
        "replica_current": [current[k][1] for k in codes],
        "dac_supply": [current[k][2] for k in codes],
        "gain": [complex_pairs(gain[k])[0] for k in codes],
        "drawn": [complex_pairs(gain[k])[1] for k in codes],
        "noise": [noise[k][0] for k in codes],
        "impedance": [complex_pairs(impedance[k])[0] for k in codes],
        "sweep": ([row[0] for row in gain_sweep], [complex(*row[1:3]) for row in gain_sweep],
                  [complex(*row[3:5]) for row in gain_sweep], [complex(*row[1:3]) for row in z_sweep]),
    }


def read_core(log):
    found = rows(log)
    op = table(found, "core_op", 4, [0])[0]
    point = complex_pairs(table(found, "core", 8, [0])[0])
    noise = table(found, "core_noise", 2, [0])[0]
    z_b1 = complex_pairs(table(found, "core_zout", 2, [0])[0])[0]
    main = sweep(found, "core_sweep", 0, 9)
    z_sweep = sweep(found, "core_zout_sweep", 0, 3)
    if [row[0] for row in main] != [row[0] for row in z_sweep]:
        raise ModelError("core sweeps do not share their frequencies")
    rfin, current, b1, o1 = point
    pairs = [complex_pairs(row[1:]) for row in main]
    return {
        "bias_supply": op[0], "core_supply": op[1], "v_iref": op[2], "temp": op[3],
        "impedance": rfin / current, "o1_gain": o1 / rfin, "b1_gain": b1 / rfin, "z_b1": z_b1,
        "noise_total": noise[0], "noise_source": noise[1],
        "frequency": [row[0] for row in main],
        "sweep_impedance": [p[0] / p[1] for p in pairs],
        "sweep_b1_gain": [p[2] / p[0] for p in pairs],
        "sweep_o1_gain": [p[3] / p[0] for p in pairs],
        "sweep_z_b1": [complex(*row[1:3]) for row in z_sweep],
    }


def read_buffer(log):
    found = rows(log)
    op = table(found, "buffer_op", 3, [0, 1])
    point = table(found, "buffer", 4, [0, 1])
    z_out = table(found, "buffer_zout", 2, [0, 1])
    z_tout = table(found, "buffer_ztout", 2, [0, 1])
    noise = table(found, "buffer_noise", 1, [0, 1])
    result = {
        "supply": [op[m][0] for m in (0, 1)], "out_dc": op[0][1], "tout_dc": op[1][2],
        "out_gain": [complex_pairs(point[m])[0] for m in (0, 1)],
        "tout_gain": [complex_pairs(point[m])[1] for m in (0, 1)],
        "z_out": [complex_pairs(z_out[m])[0] for m in (0, 1)],
        "z_tout": [complex_pairs(z_tout[m])[0] for m in (0, 1)],
        "noise": noise[0][0],
    }
    for mode, name in ((0, "normal"), (1, "test")):
        main = sweep(found, "buffer_sweep", mode, 5)
        z_sweep = sweep(found, "buffer_zout_sweep", mode, 3)
        if [row[0] for row in main] != [row[0] for row in z_sweep]:
            raise ModelError("buffer sweeps do not share their frequencies")
        result[f"sweep_{name}"] = ([row[0] for row in main], [complex(*row[1:3]) for row in main],
                                   [complex(*row[3:5]) for row in main], [complex(*row[1:3]) for row in z_sweep])
    return result


def read_chain(log, codes=CODES):
    found = rows(log)
    gain = table(found, "chain_gain", 2, codes)
    s11 = table(found, "chain_s11", 1, [0, 31])
    test = [values for _, values in found.get("chain_test", [])]
    noise = [values for _, values in found.get("chain_noise", [])]
    if len(test) != 1 or len(test[0]) != 2:
        raise ModelError("no single test-mode row in the log")
    if len(noise) != 1 or len(noise[0]) != 2:
        raise ModelError("no single noise row in the log")
    total, source = noise[0]
    if source <= 0 or total < source:
        raise ModelError(f"noise row is not physical: total {total}, source {source}")
    return {
        "gain_db": {k: 20 * math.log10(abs(complex(*gain[k]))) for k in codes},
        "s11_db": {k: s11[k][0] for k in (0, 31)},
        "test_db": 20 * math.log10(abs(complex(*test[0]))),
        "nf_db": 10 * math.log10(total ** 2 / source ** 2),
    }


# transients for the limiters, one power staircase a run
# The blocks see the levels that they see in the whole circuit, stepped alike, because their
# bias networks move with the swing over hundreds of nanoseconds and the staircase sets how far.
CHAIN_LEVELS_DBM = (-40, -34, -30, -28, -27, -26, -25, -24, -23, -22, -21, -20, -18, -16, -14, -12, -10)
LIMITER_CODES = (31, 0)


def core_transient_deck(header, netlist, root, loads, load_ohm, load_farad, control_lines):
    from compression import emf, staircase
    lines = ["mitvga model fit: core compression, one power staircase"]
    extra = [os.path.join(root, "cells", "core.spice")] if needs_core_level(netlist) else []
    lines += includes(header, netlist, extra)
    lines += [
        SUPPLY_LINES,
        staircase("vlevel", [emf(level) for level in CHAIN_LEVELS_DBM]),
        f"bsrc src 0 v=v(vlevel)*sin(2*pi*{F0}*time)",
        "rsrc src rfin 50",
        "xbias iref ib_m2 ib_rep ib_isb ib_out ib_dac vdd 0 bias",
        *bias_ends({"ib_m2", "ib_rep", "ib_isb"}),
        "xcore rfin o1 o1 b1 ib_m2 ib_rep ib_isb vdd 0 core",
        *load_lines(loads, ["rfin", "ib_m2", "ib_rep", "ib_isb"]),
        *[line.replace(" fb ", " o1 ") for line in load_lines(loads, ["fb"])],
        "cblock b1 load 1u",
        f"rload load 0 {load_ohm:.6g}",
        f"cload b1 0 {load_farad:.6g}",
    ]
    lines += control(control_lines)
    return "\n".join(lines) + "\n"


def gain_stage_transient_deck(header, netlist, root, loads, amplitudes, control_lines):
    from compression import staircase
    lines = ["mitvga model fit: gain stage compression, one staircase a code"]
    lines += includes(header, netlist)
    lines += [CODE_LINES, SUPPLY_LINES,
              staircase("vlevel", amplitudes),
              f"bb1 b1 0 v=0.4+v(vlevel)*sin(2*pi*{F0}*time)",
              "xbias iref ib_m2 ib_rep ib_isb ib_out ib_dac vdd 0 bias",
              *bias_ends({"ib_out", "ib_dac"}),
              "xgv b1 o2 vg8 vg8c vdd 0 gv_stage",
              "xdac code0 code1 code2 code3 code4 ib_dac vg8 vg8c vdd 0 dac",
              "xout o2 out tout test_en ib_out vdd 0 vdd 0 out_buf",
              *load_lines(loads, ["b1", "o2", "out", "tout", "vg8", "vg8c", "ib_out", "ib_dac"]),
              MIXER_LINES]
    lines += control(control_lines)
    return "\n".join(lines) + "\n"


def buffer_transient_deck(header, netlist, root, loads, amplitudes, control_lines):
    from compression import staircase
    lines = ["mitvga model fit: output buffer compression into the mixer"]
    lines += includes(header, netlist)
    lines += [SUPPLY_LINES,
              "rtest test_en 0 1k",
              staircase("vlevel", amplitudes),
              f"bo2 o2 0 v=1.0+v(vlevel)*sin(2*pi*{F0}*time)",
              "xbias iref ib_m2 ib_rep ib_isb ib_out ib_dac vdd 0 bias",
              *bias_ends({"ib_out"}),
              "xout o2 out tout test_en ib_out vdd 0 vdd 0 out_buf",
              *load_lines(loads, ["o2", "out", "tout", "ib_out"]),
              MIXER_LINES]
    lines += control(control_lines)
    return "\n".join(lines) + "\n"


def chain_transient_deck(title, dut, levels_dbm, code, data_file, osdi=None):
    from compression import emf, staircase, transient_control
    body = osdi_lines(osdi) + [f"alterparam code = {code}", "reset"]
    body += transient_control(["v(rfin)", "v(out)"], len(levels_dbm), data_file)
    lines = [title] + dut + [CODE_LINES, SUPPLY_LINES,
                             staircase("vlevel", [emf(level) for level in levels_dbm]),
                             f"bsrc src 0 v=v(vlevel)*sin(2*pi*{F0}*time)",
                             "rsrc src rfin 50", MIXER_LINES]
    lines += control(body)
    return "\n".join(lines) + "\n"


def frequency_deck(title, dut, codes, osdi=None, sweep_spec="dec 20 1e6 1e9"):
    """Gain V(out)/V(rfin) over frequency at each code, normal mode."""
    body = osdi_lines(osdi)
    for code in codes:
        body += [f"let code_now = {code}", f"alterparam code = {code}", "reset", f"ac {sweep_spec}",
                 *echo_complex_sweep("frequency", ["v(out)/v(rfin)"]), "destroy all"]
    lines = [title] + dut + [CODE_LINES, SUPPLY_LINES, "vsrc src 0 dc 0 ac 1", "rsrc src rfin 50", MIXER_LINES]
    lines += control(body)
    return "\n".join(lines) + "\n"


def read_frequency(log, codes):
    """{code: (frequencies, gains in dB)} from a frequency deck's log."""
    found = rows(log)
    result = {}
    for code in codes:
        entries = sweep(found, "frequency", code, 3)
        result[code] = ([row[0] for row in entries],
                        [20 * math.log10(max(abs(complex(row[1], row[2])), 1e-30)) for row in entries])
    return result
