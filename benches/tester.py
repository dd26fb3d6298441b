"""Simulated production tester: S21 and S11 at 403.5 MHz over every code, in ngspice."""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "trim"))
from trim import CODES, TrimError  # noqa: E402

FIXTURE = """\
.param code=0
.param test=1
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

vdd vdd 0 {vdd}
biref vdd iref i=10u*(0.7*(temper+273.15)/300.15+0.3)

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

* tester port 1 (50 ohm, 1 V EMF) at rfin, port 2 (50 ohm behind its DC block) at tout
vport1 emf 0 dc 0 ac 1
rport1 emf rfin 50
ctester tout port2 10n
rport2 port2 0 50

* mixer load
rmix out 0 5k
cmix out 0 0.5p

xdut rfin out tout code0 code1 code2 code3 code4 test_en iref vdd 0 vdd 0 mitvga
"""

CONTROL = """\
.control
set num_threads=1
set numdgt=12
foreach mode 1 0
  let code_now = 0
  while code_now < 32
    alterparam test = $mode
    alterparam code = $&code_now
    reset
    ac lin 1 403.5e6 403.5e6
    let a1 = v(emf)/2
    let v1 = v(rfin)
    let i1 = (v(emf) - v(rfin))/50
    let s11 = (v1 - 50*i1)/(v1 + 50*i1)
    let s21 = v(port2)/a1
    let gain = db(v(out)/v(rfin))
    let s11r = real(s11)
    let s11i = imag(s11)
    let s21r = real(s21)
    let s21i = imag(s21)
    if $mode = 1
      echo "reading $&code_now $&s21r $&s21i $&s11r $&s11i"
    else
      echo "normal $&code_now $&gain"
    end
    destroy all
    let code_now = code_now + 1
  end
end
.endc
.end
"""

# every part is trimmed at this one condition, whatever its corner
TESTER_TEMP_C = 27
TESTER_VDD = 1.8

TEMP_LINE = re.compile(r"^\s*\.temp\s", re.IGNORECASE)
VDD_LINE = re.compile(r"^\s*\.param\s+vdd\s*=", re.IGNORECASE)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
READING = re.compile(rf"^reading (\d+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$")
NORMAL = re.compile(rf"^normal (\d+) ({NUMBER})\s*$")


def deck(header, netlist, root, shunt=None):
    """The tester deck; shunt (ohm) puts a resistor across rfin, as a die of lower Rin."""
    cells = os.path.join(root, "cells")
    lines = ["mitvga production trim on the simulated tester", f".include {header}", f".include {netlist}"]

    # The core's own level is needed only when the netlist holds its two blocks, not the core.
    try:
        with open(netlist) as handle:
            drawn_core = re.search(r"^\.subckt\s+core\s", handle.read(), re.IGNORECASE | re.MULTILINE)
    except OSError as error:
        raise TrimError(f"no netlist: {error}") from None
    if not drawn_core:
        lines.append(f".include {os.path.join(cells, 'core.spice')}")
    lines += [f".include {os.path.join(cells, 'mitvga.spice')}", FIXTURE]
    if shunt is not None:
        lines.append(f"rdie rfin 0 {float(shunt)}")
    lines.append(CONTROL)
    return "\n".join(lines)


def at_condition(header, temp_c=TESTER_TEMP_C, vdd=TESTER_VDD):
    """The corner's model header with its temperature and supply replaced, and nothing else.

    Process, passives and the mismatch seed stay as the corner has them, so the tester
    sees the same part. A header without exactly one .temp and one vdd line is refused.
    """
    lines = header.splitlines()
    for name, pattern in (("temperature", TEMP_LINE), ("supply", VDD_LINE)):
        found = [k for k, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise TrimError(f"model header has {len(found)} {name} lines, not one")
    return "\n".join(f".temp {temp_c}" if TEMP_LINE.match(line)
                     else f".param vdd={vdd}" if VDD_LINE.match(line)
                     else line for line in lines) + "\n"


def parse(log):
    """Test-mode readings and normal-mode gains from the ngspice log; any gap is an error."""
    readings, normal = {}, {}
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("reading"):
            match = READING.match(line)
            if not match:
                raise TrimError(f"unreadable tester line: {line!r}")
            code = int(match[1])
            values = [float(v) for v in match.groups()[1:]]
            if code in readings:
                raise TrimError(f"code {code} was read twice")
            readings[code] = (complex(values[0], values[1]), complex(values[2], values[3]))
        elif line.startswith("normal"):
            match = NORMAL.match(line)
            if not match:
                raise TrimError(f"unreadable gain line: {line!r}")
            code = int(match[1])
            if code in normal:
                raise TrimError(f"code {code} was measured twice")
            normal[code] = float(match[2])
    for name, table in (("test-mode readings", readings), ("normal-mode gains", normal)):
        missing = [code for code in CODES if code not in table]
        if missing:
            raise TrimError(f"{name} missing for codes {missing}")
        extra = [code for code in table if code not in CODES]
        if extra:
            raise TrimError(f"{name} for unknown codes {extra}")
    for code, (s21, s11) in readings.items():
        if not all(math.isfinite(x) for x in (s21.real, s21.imag, s11.real, s11.imag)):
            raise TrimError(f"code {code}: non-finite reading")
    return readings, normal


def measure(header, netlist, root, folder, shunt=None):
    """Run the tester deck in folder and return its readings and normal-mode gains."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "tester.sp")
    with open(path, "w") as handle:
        handle.write(deck(header, netlist, root, shunt))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "tester.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise TrimError(f"ngspice failed on {path} (exit {result.returncode})")
    return parse(log)
