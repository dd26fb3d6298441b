"""Each block's shortest bench at the crossings that the sign-off corners do not reach."""

import argparse
import concurrent.futures
import csv
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
from corners import CROSSINGS, header, write_spiceinit  # noqa: E402

LEAF_CELLS = ("bias", "in_stage", "isb", "gv_stage", "dac", "out_buf")
DECKS = ("ac", "noise", "stab", "supply")
COMMANDS = {"trim": [sys.executable, os.path.join(ROOT, "benches", "trim_bench.py")]}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class RunError(RuntimeError):
    pass


def figures(log):
    """Every 'name = number' line of a run, as lists in the order printed (a loop may print a
    name more than once). A value that is no number fails, and so does a run with no figure."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"figure {name} is not a number: {text!r}") from None
        found.setdefault(name, []).append(value)
    if not found:
        raise RunError("the run printed no figure")
    return found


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


def deck_text(bench, crossing, netlist_path, extracted):
    """The bench deck with the crossing's models and the cells, includes made absolute."""
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        lines = handle.read().splitlines()
    out = [lines[0], header(crossing), f".include {netlist_path}"]
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match:
            target = os.path.normpath(os.path.join(ROOT, "benches", match[1]))
            if extracted and os.path.basename(target) == "core.spice":
                continue
            line = f".include {target}"
        out.append(line)
    return "\n".join(out) + "\n"


def run(bench, crossing, folder, extracted, minutes):
    os.makedirs(folder, exist_ok=True)
    netlist_path = os.path.join(folder, "cells.spice")
    with open(netlist_path, "w") as handle:
        handle.write(netlist(extracted))
    env = dict(os.environ, SPICE_USERINIT_DIR=write_spiceinit(folder))
    if bench in COMMANDS:
        header_path = os.path.join(folder, "header.spice")
        with open(header_path, "w") as handle:
            handle.write(header(crossing))
        point = CROSSINGS[crossing]
        env.update(SIGNOFF_HEADER=header_path, SIGNOFF_NETLIST=netlist_path, SIGNOFF_DIR=folder,
                   SIGNOFF_CORNER=crossing, SIGNOFF_PROCESS=point["process"],
                   SIGNOFF_VDD=str(point["vdd"]), SIGNOFF_TEMP=str(point["temp"]))
        command = COMMANDS[bench]
    else:
        path = os.path.join(folder, "run.sp")
        with open(path, "w") as handle:
            handle.write(deck_text(bench, crossing, netlist_path, extracted))
        command = ["ngspice", "-b", path]
    try:
        result = subprocess.run(command, cwd=ROOT if bench in COMMANDS else folder, env=env,
                                capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise RunError(f"{bench} at {crossing} ran past {minutes} minutes") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise RunError(f"{bench} at {crossing} exited {result.returncode} (see {folder}/run.log)")
    if re.search(r"^Error", log, re.MULTILINE):
        raise RunError(f"{bench} at {crossing}: ngspice reported an error (see {folder}/run.log)")
    return figures(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--minutes", type=int, default=20, help="time-out of one run")
    parser.add_argument("--extracted", help="extracted core netlist to use in place of in_stage and isb")
    parser.add_argument("--only", nargs="*", help="crossings to run (default: all)")
    args = parser.parse_args(argv)
    args.out = os.path.abspath(args.out)
    if args.extracted:
        args.extracted = os.path.abspath(args.extracted)
    crossings = args.only or list(CROSSINGS)
    unknown = [c for c in crossings if c not in CROSSINGS]
    if unknown:
        sys.exit(f"crossings: unknown crossing {unknown}")
    jobs = [(bench, crossing) for crossing in crossings for bench in DECKS + tuple(COMMANDS)]
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = {pool.submit(run, bench, crossing, os.path.join(args.out, crossing, bench),
                               args.extracted, args.minutes): (bench, crossing)
                   for bench, crossing in jobs}
        for future in concurrent.futures.as_completed(futures):
            bench, crossing = futures[future]
            try:
                results[(bench, crossing)] = future.result()
            except RunError as error:
                failures.append(str(error))
    path = os.path.join(args.out, "figures.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "bench", "figure", "value"])
        for (bench, crossing), found in sorted(results.items(), key=lambda item: (item[0][1], item[0][0])):
            for name, values in found.items():
                for value in values:
                    writer.writerow([crossing, bench, name, f"{value:.6g}"])
    print(f"crossings: {len(results)} of {len(jobs)} runs gave figures, written to {path}")
    print(f"crossings: core is {'extracted from ' + args.extracted if args.extracted else 'the schematic'}")
    for failure in failures:
        print(f"crossings: FAILED {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
