"""Fold the extracted core's MOS fingers back into one multi-finger device each.

Magic extracts every finger as its own transistor, 1,500 of them in the core, which made one
ac bench take minutes. Fingers that share gate, body, length and the same pair of diffusion
nets are one device in parallel, so they become one instance with the summed width, areas and
perimeters and nf set to their count, as in the schematic. A finger whose four terminals sit
on one net is a shorted dummy and is dropped, as LVS drops it. Every other line (resistors,
MIMs and the extracted capacitances) is kept as it is.
"""

import argparse
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=([-+0-9.eE]+)")
NEEDED = ("w", "l", "ad", "as", "pd", "ps")


class MergeError(RuntimeError):
    pass


def parse_mos(line):
    match = MOS.match(line)
    if not match:
        return None
    name, drain, gate, source, body, model, rest = match.groups()
    values = {key: float(value) for key, value in PARAMETER.findall(rest)}
    missing = [key for key in NEEDED if key not in values]
    if missing:
        raise MergeError(f"{name}: no {', '.join(missing)} in {line.strip()!r}")
    return name, drain, gate, source, body, model, values


def merge(text):
    """The netlist with parallel fingers folded; returns (text, fingers read, devices written)."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the extracted netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("the extracted netlist has no .ends")
    groups, kept = {}, []
    fingers = dummies = 0
    for line in lines:
        if line.startswith("+"):
            raise MergeError("continuation lines are not expected in Magic's netlist")
        if re.match(r"^X\S+\s.*[np]fet", line):
            device = parse_mos(line)
            if device is None:
                raise MergeError(f"unreadable transistor line: {line.strip()!r}")
            name, drain, gate, source, body, model, values = device
            fingers += 1
            if drain == gate == source == body:
                dummies += 1
                continue
            key = (model, gate, body, frozenset((drain, source)), values["l"])
            if key not in groups:
                groups[key] = {"drain": drain, "source": source, "gate": gate, "body": body,
                               "model": model, "l": values["l"], "w": 0.0, "nf": 0,
                               "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                kept.append(("mos", key))
            group = groups[key]
            flipped = drain != group["drain"]
            group["w"] += values["w"]
            group["nf"] += 1
            group["ad"] += values["as" if flipped else "ad"]
            group["as"] += values["ad" if flipped else "as"]
            group["pd"] += values["ps" if flipped else "pd"]
            group["ps"] += values["pd" if flipped else "ps"]
        else:
            kept.append(("line", line))
    if fingers == 0:
        raise MergeError("no transistor in the extracted netlist")
    out, count = [], 0
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            if item.startswith("* ") and "extracted by Magic" in item:
                out.append(f"* fingers folded by layout/merge_fingers.py: {fingers} fingers, "
                           f"{dummies} shorted dummies dropped, {len(groups)} devices")
            continue
        g = groups[item]
        count += 1
        out.append(f"XM{count} {g['drain']} {g['gate']} {g['source']} {g['body']} {g['model']} "
                   f"w={g['w']:.6g} l={g['l']:.6g} nf={g['nf']} ad={g['ad']:.6g} as={g['as']:.6g} "
                   f"pd={g['pd']:.6g} ps={g['ps']:.6g}")
    return "\n".join(out) + "\n", fingers, count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="Magic's netlist of the core")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            text, fingers, devices = merge(handle.read())
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, written to {args.out}")


if __name__ == "__main__":
    main()
