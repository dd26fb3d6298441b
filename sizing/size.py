"""Widths from gm/ID design points, read off the swept tables at the worst corner."""

import argparse
import bisect
import csv
import math
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from corners import CORNERS, iref_scale  # noqa: E402

NUMERIC = ("l", "wf", "vsb", "vgs", "vds", "id", "gm", "gds", "cgg", "gm_id", "ft", "gm_gds", "id_w")
DEFAULT_CORNERS = ("tt", "ss_cold", "ff_hot")


class TableError(RuntimeError):
    pass


def load(folder, kind, corners=DEFAULT_CORNERS):
    """Curves keyed by (corner, l, wf, vsb, vds), each a list of rows sorted by vgs."""
    curves = {}
    for corner in corners:
        path = os.path.join(folder, f"{kind}_{corner}.csv")
        if not os.path.isfile(path):
            raise TableError(f"table {path} is missing (run make tables)")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = set(NUMERIC + ("device", "corner")) - set(reader.fieldnames or ())
            if missing:
                raise TableError(f"{path}: columns {sorted(missing)} missing")
            count = 0
            for number, row in enumerate(reader, start=2):
                try:
                    values = {k: float(row[k]) for k in NUMERIC}
                except (TypeError, ValueError):
                    raise TableError(f"{path}:{number}: unreadable row") from None
                if not all(math.isfinite(v) for v in values.values()):
                    raise TableError(f"{path}:{number}: non-finite value")
                if row["device"] != kind or row["corner"] != corner:
                    raise TableError(f"{path}:{number}: row is for {row['device']} {row['corner']}")
                key = (corner, values["l"], values["wf"], round(values["vsb"], 4),
                       round(values["vds"], 4))
                curves.setdefault(key, []).append(values)
                count += 1
        if count == 0:
            raise TableError(f"{path}: no rows")
    for rows in curves.values():
        rows.sort(key=lambda r: r["vgs"])
    return curves


def _strong_branch(rows):
    """Points above the gm/ID peak, where gm/ID falls as VGS rises."""
    peak = max(range(len(rows)), key=lambda k: rows[k]["gm_id"])
    branch = [rows[peak]]
    for row in rows[peak + 1:]:
        if row["gm_id"] < branch[-1]["gm_id"]:
            branch.append(row)
    return branch


def _at_gm_id(rows, gm_id):
    branch = _strong_branch(rows)
    falling = [r["gm_id"] for r in reversed(branch)]
    if not falling[0] <= gm_id <= falling[-1]:
        raise TableError(f"gm/ID {gm_id} outside the table's {falling[0]:.3g} to {falling[-1]:.3g}")
    k = bisect.bisect_left(falling, gm_id)
    if falling[k] == gm_id:
        return dict(list(reversed(branch))[k])
    low, high = list(reversed(branch))[k - 1], list(reversed(branch))[k]
    t = (gm_id - low["gm_id"]) / (high["gm_id"] - low["gm_id"])
    return {name: low[name] + t * (high[name] - low[name]) for name in low}


def _blend(a, b, t):
    return {name: a[name] + t * (b[name] - a[name]) for name in a}


def _bracket(values, x, what):
    values = sorted(set(values))
    if x in values:
        return x, x, 0.0
    if not values[0] < x < values[-1]:
        raise TableError(f"{what} {x} outside the table's {values[0]} to {values[-1]}")
    k = bisect.bisect_left(values, x)
    return values[k - 1], values[k], (x - values[k - 1]) / (values[k] - values[k - 1])


def operating_point(curves, corner, length, wf, vds, gm_id, vsb=0.0):
    """Table values at one corner, interpolated in VDS and VSB.

    L and the finger width must both have been swept, because the kit's model bins change
    at fixed finger widths and a value between two bins is not a device.
    """
    keys = [k for k in curves if k[0] == corner]
    if not keys:
        raise TableError(f"no table for corner {corner}")
    if length not in {k[1] for k in keys}:
        raise TableError(f"L {length} was not swept")
    keys = [k for k in keys if k[1] == length]
    if wf not in {k[2] for k in keys}:
        raise TableError(f"finger width {wf} was not swept")
    keys = [k for k in keys if k[2] == wf]
    b0, b1, tb = _bracket([k[3] for k in keys], round(vsb, 4), "VSB")
    v0, v1, tv = _bracket([k[4] for k in keys], round(vds, 4), "VDS")

    def at(b, v):
        return _at_gm_id(curves[(corner, length, wf, b, v)], gm_id)

    return _blend(_blend(at(b0, v0), at(b0, v1), tv), _blend(at(b1, v0), at(b1, v1), tv), tb)


def corner_current(current, corner, follows_iref=True):
    """Every current is a mirror of iref, so it follows iref's temperature law."""
    if not follows_iref:
        return current
    return current * iref_scale(CORNERS[corner]["temp"])


def size(curves, corners, length, wf, vds, current, gm_id, follows_iref=True, vsb=0.0):
    """Width that reaches gm_id at the given current in every corner; the widest one wins."""
    if current <= 0 or gm_id <= 0:
        raise TableError("current and gm/ID must be positive")
    result = None
    points = []
    for corner in corners:
        point = operating_point(curves, corner, length, wf, vds, gm_id, vsb)
        points.append(point)
        width = corner_current(current, corner, follows_iref) / point["id_w"]
        if result is None or width > result["w"]:
            result = {"w": width, "corner": corner, "point": point}
    result["ft_min"] = min(p["ft"] for p in points)
    result["gm_gds_min"] = min(p["gm_gds"] for p in points)
    result["nf"] = max(1, math.ceil(result["w"] / wf - 1e-9))
    return result


def design(entry):
    """gm/ID from a design point given as gm_id, or as gm with the current."""
    current = float(entry["id"])
    if "gm_id" in entry:
        return current, float(entry["gm_id"])
    if "gm" in entry:
        return current, float(entry["gm"]) / current
    raise TableError(f"{entry.get('name', '?')}: needs gm_id or gm")


def size_all(points, tables, corners=DEFAULT_CORNERS):
    cache = {}
    rows = []
    for entry in points:
        kind = entry["kind"]
        if kind not in cache:
            cache[kind] = load(tables, kind, corners)
        current, gm_id = design(entry)
        wf = float(entry["wf"])
        result = size(cache[kind], corners, float(entry["l"]), wf, float(entry["vds"]), current, gm_id,
                      entry.get("follows_iref", True), float(entry.get("vsb", 0.0)))
        rows.append({"block": entry["block"], "name": entry["name"], "kind": kind,
                     "instance": entry.get("instance", ""),
                     "l": float(entry["l"]), "wf": wf, "id": current, "gm_id": gm_id,
                     "w_needed": result["w"], "nf": result["nf"], "w": result["nf"] * wf,
                     "corner": result["corner"], "ft_ghz": result["ft_min"] / 1e9,
                     "gm_gds": result["gm_gds_min"]})
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", nargs="?", default="sizing/devices.toml")
    parser.add_argument("--tables", default="build/tables")
    args = parser.parse_args()
    try:
        with open(args.points, "rb") as handle:
            points = tomllib.load(handle)["device"]
        rows = size_all(points, args.tables)
    except (OSError, KeyError, tomllib.TOMLDecodeError, TableError) as error:
        sys.exit(f"size: {error}")
    print(f"{'block':10} {'device':8} {'L':>5} {'ID uA':>8} {'gm/ID':>6} {'W um':>8} {'nf':>4} "
          f"{'worst':>8} {'fT GHz':>7} {'gm/gds':>7}")
    for r in rows:
        print(f"{r['block']:10} {r['name']:8} {r['l']:5.2f} {r['id'] * 1e6:8.1f} {r['gm_id']:6.1f} "
              f"{r['w']:8.1f} {r['nf']:4d} {r['corner']:>8} {r['ft_ghz']:7.2f} {r['gm_gds']:7.1f}")


if __name__ == "__main__":
    main()
