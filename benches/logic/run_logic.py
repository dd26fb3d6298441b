#!/usr/bin/env python3
"""Compile and run the register block's testbench in Icarus, and print its figures."""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SOURCES = ["rtl/mitvga_ctrl.sv", "benches/logic/tb_mitvga_ctrl.sv"]
FIGURES = ["transactions", "failures", "reset_unknown_outputs"]
SEED = 20261224
TRANSACTIONS = 4000


class RunError(Exception):
    pass


def summary(log, transactions=TRANSACTIONS):
    """Read the testbench's summary lines, refusing a log that lacks or garbles any."""
    found = {}
    for line in log.splitlines():
        if re.match(r"^\s*(ERROR|VVP error|Error)\b", line) or "internal error" in line.lower():
            raise RunError(f"simulator error: {line.strip()}")
        match = re.match(r"^(\w+) = (.*)$", line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise RunError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise RunError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RunError("no summary line for " + ", ".join(missing))
    if found["transactions"] != transactions:
        raise RunError(f"the testbench ran {found['transactions']} transactions of {transactions}")
    return found


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic")))
    parser.add_argument("--root", default=ROOT, help="project tree that holds the sources")
    args = parser.parse_args(argv)

    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)
    image = os.path.join(out, "tb_mitvga_ctrl.vvp")
    sources = [os.path.join(os.path.abspath(args.root), path) for path in SOURCES]

    # compile
    # Icarus reports an unsupported construct with "sorry" and goes on, so
    # that counts as a failed compile too.
    status, text = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image] + sources, out)
    with open(os.path.join(out, "compile.log"), "w") as handle:
        handle.write(text)
    if status != 0 or re.search(r"\b(error|sorry)\b", text, re.IGNORECASE):
        sys.stdout.write(text)
        print(f"logic: iverilog failed (exit {status})", file=sys.stderr)
        return 1

    # simulate
    status, text = run(["vvp", "-n", image, f"+seed={SEED}", f"+transactions={TRANSACTIONS}"], out)
    with open(os.path.join(out, "sim.log"), "w") as handle:
        handle.write(text)
    for line in text.splitlines():
        if line.startswith(("FAIL", "unknown")):
            print(line)
    if status != 0:
        sys.stdout.write(text[-2000:])
        print(f"logic: vvp failed (exit {status})", file=sys.stderr)
        return 1
    try:
        found = summary(text)
    except RunError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
