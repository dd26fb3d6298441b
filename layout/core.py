#!/usr/bin/env python3
"""Draw the core (in_stage and isb) as one matched block and write it to GDS."""
import argparse
import contextlib
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005
LAYER = dict(nwell=(64, 20), dnwell=(64, 18), diff=(65, 20), tap=(65, 44), poly=(66, 20),
             licon=(66, 44), li=(67, 20), mcon=(67, 44), met1=(68, 20), via=(68, 44),
             met2=(69, 20), via2=(69, 44), met3=(70, 20), via3=(70, 44), met4=(71, 20),
             capm=(89, 44), nsdm=(93, 44), psdm=(94, 20), npc=(95, 20), rpm=(86, 20),
             polyres=(66, 13))
TEXT = dict(met3=(70, 5), met4=(71, 5))

# row geometry
END = 0.31           # outer diffusion beyond the last gate
GAP = 0.33           # diffusion between two gates
STRIP_GAP = 1.0      # diffusion to diffusion between strips of one row
TRACK_W = 0.4
TRACK_PITCH = 0.7
FIRST_TRACK = 1.0    # track centre from the diffusion edge
RAIL_W = 1.2


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """Flat drawing in one cell, with an offset and an optional flip about y."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.ox, self.oy, self.sy = 0.0, 0.0, 1

    @contextlib.contextmanager
    def frame(self, ox, oy, flip=False):
        saved = self.ox, self.oy, self.sy
        self.ox, self.oy, self.sy = ox, oy, -1 if flip else 1
        yield
        self.ox, self.oy, self.sy = saved

    def y(self, value):
        return self.oy + self.sy * value

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(self.ox + x0), snap(self.ox + x1)))
        y0, y1 = sorted((snap(self.y(y0)), snap(self.y(y1))))
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))

    def label(self, layer, text, x, y):
        layer_number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(self.ox + x), snap(self.y(y))),
                                  layer=layer_number, texttype=texttype))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        nx = max(1, int((x1 - x0 + space + 1e-9) // (size + space)))
        ny = max(1, int((y1 - y0 + space + 1e-9) // (size + space)))
        cx = snap((x0 + x1 - nx * size - (nx - 1) * space) / 2)
        cy = snap((y0 + y1 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                xa, ya = snap(cx + i * (size + space)), snap(cy + j * (size + space))
                self.rect(layer, xa, ya, xa + size, ya + size)

    # via stacks centred on a point
    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.rect("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via3(self, x, y):
        x, y = snap(x), snap(y)
        self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met3", x - 0.16, y - 0.19, x + 0.16, y + 0.19)
        self.rect("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via12(self, x, y):
        x, y = snap(x), snap(y)
        self.via1(x, y)
        self.rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.via2(x, y)

    def stack(self, x0, y0, x1, y1):
        """met1 to met3 over a box, with via1 and via2 arrays."""
        for layer in ("met1", "met2", "met3"):
            self.rect(layer, x0, y0, x1, y1)
        self.via_array("via", x0, y0, x1, y1)
        self.via_array("via2", x0, y0, x1, y1)

    def via_array(self, via, x0, y0, x1, y1):
        """Fill a box that is drawn on both metals with cuts of one via layer."""
        size, space, inset = dict(via=(0.15, 0.17, 0.085), via2=(0.2, 0.2, 0.085),
                                  via3=(0.2, 0.2, 0.09))[via]
        self.cuts(via, x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space)


# netlist

def read_netlist(paths):
    """Every instance of the listed subcircuits: name -> model, nets and w, l, nf."""
    devices = {}
    for path in paths:
        cell = None
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                cell = words[1]
            elif words[0].lower() == ".ends":
                cell = None
            elif words[0][0] in "Xx" and cell:
                params = dict(word.split("=") for word in words if "=" in word)
                nets = [word for word in words[1:] if "=" not in word]
                devices[f"{cell}.{words[0]}"] = dict(
                    model=nets[-1], nets=nets[:-1],
                    w=float(params.get("w", 0)), l=float(params.get("l", 0)),
                    nf=int(params.get("nf", 1)))
    return devices


def poly_width(model):
    """res_high_po_0p35 -> 0.35"""
    return float(model.rsplit("_", 1)[1].replace("p", "."))


class Ledger:
    """What has been drawn, per schematic instance, for the closing comparison."""

    def __init__(self):
        self.mos = {}
        self.res = {}
        self.cap = {}
        self.positions = {}
        self.centre = {}

    def place(self, device, x, y):
        self.positions.setdefault(device, []).append((x, y))

    def centroids(self):
        """Each matched device's finger centroid less the centre of its block."""
        for device, points in sorted(self.positions.items()):
            cx, cy = self.centre[device]
            dx = sum(x for x, _ in points) / len(points) - cx
            dy = sum(y for _, y in points) / len(points) - cy
            yield device, len(points), round(dx, 3) + 0.0, round(dy, 3) + 0.0

    def finger(self, device, kind, width, length, gate, diffusions):
        entry = self.mos.setdefault(device, dict(w=0.0, l=set(), nf=0, kind=set(), nets=set()))
        entry["w"] += width
        entry["l"].add(length)
        entry["nf"] += 1
        entry["kind"].add(kind)
        entry["nets"].add((gate, frozenset(diffusions)))

    def compare(self, netlist):
        problems = []
        for name, device in netlist.items():
            model = device["model"]
            if "fet" in model:
                drawn = self.mos.get(name)
                if not drawn:
                    problems.append(f"{name} is not drawn")
                    continue
                if abs(drawn["w"] - device["w"]) > 1e-6 or drawn["nf"] != device["nf"] \
                        or drawn["l"] != {device["l"]}:
                    lengths = "/".join(f"{v:g}" for v in sorted(drawn["l"]))
                    problems.append(f"{name}: netlist w={device['w']:g} l={device['l']:g} "
                                    f"nf={device['nf']}, drawn w={drawn['w']:g} l={lengths} "
                                    f"nf={drawn['nf']}")
                drain, gate, source, _ = device["nets"]
                if drawn["kind"] != {model.split("__")[1][0]}:
                    kinds = "/".join(sorted(drawn["kind"]))
                    problems.append(f"{name}: drawn as {kinds}fet, netlist {model}")
                if drawn["nets"] != {(gate, frozenset((drain, source)))}:
                    fingers = sorted((g, sorted(d)) for g, d in drawn["nets"])
                    problems.append(f"{name}: netlist gate {gate} between {drain} and {source}, "
                                    f"drawn {fingers}")
            elif "res_high_po" in model:
                if self.res.get(name) != (poly_width(model), device["l"]):
                    problems.append(f"{name}: netlist {model} l={device['l']:g}, "
                                    f"drawn {self.res.get(name)}")
            elif "cap_mim" in model:
                if self.cap.get(name) != (device["w"], device["l"]):
                    problems.append(f"{name}: netlist w={device['w']:g} l={device['l']:g}, "
                                    f"drawn {self.cap.get(name)}")
            else:
                problems.append(f"{name}: no drawing for model {model}")
        for name in sorted((set(self.mos) | set(self.res) | set(self.cap)) - set(netlist)):
            problems.append(f"{name} is drawn but not in the netlist")
        return problems


# matched transistor rows

class Strip:
    """One diffusion strip: region nets alternate with gates (net, device) or dummies."""

    def __init__(self, net):
        self.regions = [net]
        self.gates = []

    def finger(self, gate, device, region):
        self.gates.append((gate, device))
        self.regions.append(region)
        return self

    def pair(self, gate, device, drain):
        outer = self.regions[-1]
        return self.finger(gate, device, drain).finger(gate, device, outer)

    def dummy(self):
        self.gates.append(None)
        self.regions.append(self.regions[-1])
        return self


class Row:
    """Strips side by side with gate bars on the rail side. Regions on the rail net run up
    into the met1 rail, the others down to met2 tracks; gate contacts run up to met2 tracks."""

    def __init__(self, kind, length, width, strips, rail, top, bottom, rail_tap=False,
                 gap=STRIP_GAP, axis=None):
        self.kind, self.length, self.width = kind, length, width
        self.strips, self.rail, self.top, self.bottom = strips, rail, top, bottom
        self.rail_tap = rail_tap
        x = 0.0
        for strip in strips:
            count = len(strip.gates)
            strip.x0 = x
            strip.x1 = x + 2 * END + count * length + (count - 1) * GAP
            strip.gate_x = [x + END + k * (length + GAP) for k in range(count)]
            strip.region_x = ([x + 0.145] + [gx + length + GAP / 2 for gx in strip.gate_x[:-1]]
                              + [strip.x1 - 0.145])
            x = strip.x1 + gap
        self.span = strips[-1].x1
        self.axis = self.span / 2 if axis is None else axis(self)
        self.top_y = {net: width + FIRST_TRACK + k * TRACK_PITCH for k, net in enumerate(top)}
        self.bottom_y = {net: -FIRST_TRACK - k * TRACK_PITCH for k, net in enumerate(bottom)}
        last = width + FIRST_TRACK + (len(top) - 1) * TRACK_PITCH
        self.rail_y = (last + 0.46, last + 0.46 + RAIL_W) if rail else None
        self.hi = self.rail_y[1] if rail else last + TRACK_W / 2
        self.lo = min(self.bottom_y.values(), default=-0.5) - TRACK_W / 2

    def draw(self, cv, ledger, ox, oy, flip, track_span, rail_span=None):
        """Draw with the strips starting at ox; returns net -> absolute y of its tracks and rail."""
        wf, length = self.width, self.length
        found = {}
        with cv.frame(ox, oy, flip):
            implant = "nsdm" if self.kind == "n" else "psdm"
            cv.rect(implant, -0.125, -0.125, self.span + 0.125, wf + 0.125)
            bars = []
            for strip in self.strips:
                self._strip(cv, ledger, strip, bars)
            if bars:
                cv.rect("npc", bars[0] - 0.1, wf + 0.26, bars[-1] + 0.1, wf + 0.63)
            for net, y in list(self.top_y.items()) + list(self.bottom_y.items()):
                cv.rect("met2", track_span[0] - ox, y - TRACK_W / 2,
                        track_span[1] - ox, y + TRACK_W / 2)
                found.setdefault(net, []).append((cv.y(y), "track"))
            if self.rail:
                xa, xb = [v - ox for v in (rail_span or track_span)]
                y0, y1 = self.rail_y
                cv.rect("met1", xa, y0, xb, y1)
                if self.rail_tap:
                    tap_implant = "psdm" if self.kind == "n" else "nsdm"
                    cv.rect("tap", xa + 0.3, y0 + 0.3, xb - 0.3, y1 - 0.3)
                    cv.rect(tap_implant, xa - 0.125, y0 + 0.175, xb + 0.125, y1 - 0.175)
                    cv.rect("li", xa + 0.3, y0 + 0.3, xb - 0.3, y1 - 0.3)
                    cv.cuts("licon", xa + 0.42, y0 + 0.36, xb - 0.42, y1 - 0.36, 0.17, 0.17)
                    cv.cuts("mcon", xa + 0.33, y0 + 0.33, xb - 0.33, y1 - 0.33, 0.17, 0.19)
                found.setdefault(self.rail, []).append((cv.y((y0 + y1) / 2), "rail"))
        return found

    def _strip(self, cv, ledger, strip, bars):
        wf, length = self.width, self.length
        cv.rect("diff", strip.x0, 0, strip.x1, wf)

        # diffusion contacts, then a met1 column up to the rail or down to a track
        for net, cx in zip(strip.regions, strip.region_x):
            count = int((wf - 0.13 + 0.17) // 0.34)
            yc = (wf - count * 0.34 + 0.17) / 2
            for j in range(count):
                cv.rect("licon", cx - 0.085, yc + j * 0.34, cx + 0.085, yc + j * 0.34 + 0.17)
            cv.rect("li", cx - 0.085, -0.02, cx + 0.085, wf + 0.02)
            mcount = int((wf - 0.1 + 0.19) // 0.36)
            mspan = mcount * 0.17 + (mcount - 1) * 0.19
            ym = (wf - mspan) / 2
            for j in range(mcount):
                cv.rect("mcon", cx - 0.085, ym + j * 0.36, cx + 0.085, ym + j * 0.36 + 0.17)
            cv.rect("met1", cx - 0.115, ym - 0.06, cx + 0.115, ym + mspan + 0.06)
            if net == self.rail:
                cv.rect("met1", cx - 0.115, ym + mspan, cx + 0.115, self.rail_y[0] + 0.2)
            else:
                ty = self.bottom_y[net]
                cv.rect("met1", cx - 0.115, ty, cx + 0.115, ym)
                cv.via1(cx, ty)

        # gates, dummies strapped below to their left region, bars above
        # A dummy has gate, source and drain on one net, even a signal net, so LVS drops it.
        run = []
        for k, gate in enumerate(strip.gates):
            gx = strip.gate_x[k]
            if gate is None:
                cv.rect("poly", gx, -0.13, gx + length, wf + 0.13)
                centre = gx + length / 2
                cv.rect("poly", centre - 0.165, -0.61, centre + 0.165, -0.13)
                cv.rect("licon", centre - 0.085, -0.53, centre + 0.085, -0.36)
                cv.rect("npc", centre - 0.185, -0.63, centre + 0.185, -0.26)
                lx = strip.region_x[k]
                cv.rect("li", min(lx - 0.085, centre - 0.165), -0.53,
                        max(lx + 0.085, centre + 0.165), -0.36)
                cv.rect("li", lx - 0.085, -0.53, lx + 0.085, 0)
                self._bar(cv, strip, run, bars)
                run = []
                continue
            net, device = gate
            ledger.finger(device, self.kind, wf, length, net, strip.regions[k:k + 2])
            ledger.place(device, cv.ox + gx + length / 2, cv.y(wf / 2))
            cv.rect("poly", gx, -0.13, gx + length, wf + 0.28)
            if run and strip.gates[run[-1]][0] != net:
                self._bar(cv, strip, run, bars)
                run = []
            run.append(k)
        self._bar(cv, strip, run, bars)

    def _bar(self, cv, strip, run, bars):
        if not run:
            return
        wf, length = self.width, self.length
        net = strip.gates[run[0]][0]
        xa, xb = strip.gate_x[run[0]], strip.gate_x[run[-1]] + length
        cv.rect("poly", xa, wf + 0.28, xb, wf + 0.61)
        bars.extend((xa, xb))
        bars.sort()
        contacts = [k for k in run[1:] if strip.regions[k] != self.rail]
        assert contacts, f"gate run of {net} has no contact place"
        ty = self.top_y[net]
        for k in contacts:
            cx = strip.region_x[k]
            cv.rect("licon", cx - 0.085, wf + 0.36, cx + 0.085, wf + 0.53)
            cv.rect("li", cx - 0.09, wf + 0.28, cx + 0.09, wf + 0.61)
            cv.rect("mcon", cx - 0.085, wf + 0.36, cx + 0.085, wf + 0.53)
            cv.rect("met1", cx - 0.13, wf + 0.30, cx + 0.13, ty)
            cv.via1(cx, ty)


def tap_ring(cv, kind, x0, y0, x1, y1, width=0.29):
    """Substrate (p) or n-well (n) tap ring around the inner box, with li and met1 on it."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = ((x0 - width, y0 - width, x1 + width, y0, 0.06),
             (x0 - width, y1, x1 + width, y1 + width, 0.06),
             (x0 - width, y0, x0, y1, 0.2), (x1, y0, x1 + width, y1, 0.2))
    for a, b, c, e, inset in sides:
        horizontal = (c - a) > (e - b)
        ix, iy = (inset, 0) if horizontal else (0, inset)
        cv.rect("tap", a, b, c, e)
        cv.rect(implant, a - 0.125, b - 0.125, c + 0.125, e + 0.125)
        cv.rect("li", a, b, c, e)
        cv.cuts("licon", a + 0.06 + ix, b + 0.06 + iy, c - 0.06 - ix, e - 0.06 - iy, 0.17, 0.17)
        cv.cuts("mcon", a + 0.03 + ix, b + 0.03 + iy, c - 0.03 - ix, e - 0.03 - iy, 0.17, 0.19)
        cv.rect("met1", a, b, c, e)


ROW_SPACE = 0.5


class Block:
    """Rows stacked upwards, each (row, flip, join) where join 'rail' shares the previous
    row's rail and 'track' its single bottom track. Rows are centred on one axis."""

    def __init__(self, rows, ring_net=None, margin=1.2):
        self.rows = rows
        self.ring_net = ring_net
        self.margin = margin
        self.half = max(max(row.axis, row.span - row.axis) for row, _, _ in rows)
        self.width = 2 * self.half
        self.origins = []
        cursor = 0.0
        for index, (row, flip, join) in enumerate(rows):
            if join:
                previous, previous_flip, _ = rows[index - 1]
                base = self.origins[-1]
                if join == "rail":
                    low = base - previous.rail_y[1] if previous_flip else base + previous.rail_y[0]
                    oy = low + row.rail_y[1] if flip else low - row.rail_y[0]
                else:
                    (net,) = previous.bottom
                    shared = base + (-1 if previous_flip else 1) * previous.bottom_y[net]
                    oy = shared + row.bottom_y[net] if flip else shared - row.bottom_y[net]
            else:
                start = cursor + ROW_SPACE if index else 0.0
                oy = start + row.hi if flip else start - row.lo
            self.origins.append(oy)
            cursor = oy - row.lo if flip else oy + row.hi
        self.height = cursor
        self.tracks = {}

    def draw(self, cv, ledger, x0, y0):
        """Rows with their lower left at (x0, y0); returns the inner box of the ring."""
        self.x0, self.y0 = x0, y0
        box = (x0 - self.margin, y0 - self.margin, x0 + self.width + self.margin,
               y0 + self.height + self.margin)
        self.box = box
        span = (x0 - 0.6, x0 + self.width + 0.6)
        for (row, flip, _), oy in zip(self.rows, self.origins):
            ox = snap(x0 + self.half - row.axis)
            reach = (box[0], box[2]) if row.rail == self.ring_net else span
            for net, found in row.draw(cv, ledger, ox, y0 + oy, flip, span, reach).items():
                self.tracks.setdefault(net, {}).update((snap(y), kind) for y, kind in found)
            for strip in row.strips:
                for gate in filter(None, strip.gates):
                    ledger.centre[gate[1]] = (x0 + self.half, y0 + self.height / 2)
        return box

    def strap(self, cv, net, x, lo=None, hi=None):
        """A met3 strap at x over every track and rail of net, stretched to lo and hi."""
        ys = sorted(self.tracks[net])
        top = max(ys[-1] + 0.2, hi if hi is not None else -1e9)
        bottom = min(ys[0] - 0.2, lo if lo is not None else 1e9)
        cv.rect("met3", x - 0.2, bottom, x + 0.2, top)
        for y in ys:
            if self.tracks[net][y] == "rail":
                cv.stack(x - 0.2, y - RAIL_W / 2, x + 0.2, y + RAIL_W / 2)
            else:
                cv.via2(x, y)


# the core's transistor blocks

def mix(major, count, minors):
    """Unit keys with each minor kind spread evenly over the slots left by the ones before."""
    keys = [None] * (count + sum(n for _, n in minors))
    for key, n in minors:
        free = [k for k, v in enumerate(keys) if v is None]
        for i in range(n):
            keys[free[round((i + 0.5) * len(free) / n - 0.5)]] = key
    return [key or major for key in keys]


def halves(total, what):
    """Split a count over the outer and inner row pairs of a four-row array."""
    assert total % 2 == 0, f"{what}: an odd count of units has no point-symmetric place"
    return (total // 2 + 1) // 2, total // 2 // 2


def finger_width(device):
    return snap(device["w"] / device["nf"])


def pair_strip(rail, keys, units):
    """Dummy, one pair per unit key (units: key -> gate, device, drain), dummy."""
    strip = Strip(rail).dummy()
    for key in keys:
        strip.pair(*units[key])
    return strip


def inverter_pmos(netlist):
    """M3 with its diode load M3b interdigitated in four rows, point symmetric."""
    nf3, nf3b = netlist["in_stage.Xm3"]["nf"], netlist["in_stage.Xm3b"]["nf"]
    assert nf3 % 2 == 0 and nf3b % 2 == 0, "M3 and M3b are drawn in pairs"
    m_outer, m_inner = halves(nf3 // 2, "M3")
    odd = (nf3b // 2) % 2
    b_outer, b_inner = halves(nf3b // 2 - odd, "M3b")
    units = dict(M=("g3", "in_stage.Xm3", "o1"), B=("o1", "in_stage.Xm3b", "o1"))
    outer = mix("M", m_outer, [("B", b_outer)])
    inner = mix("M", m_inner, [("B", b_inner)])
    centre = inner[:len(inner) // 2] + ["B"] * odd + inner[len(inner) // 2:]

    def row(keys):
        return Row("p", netlist["in_stage.Xm3"]["l"], finger_width(netlist["in_stage.Xm3"]),
                   [pair_strip("vdd", keys, units).dummy()],
                   "vdd", ["g3", "o1"], ["o1"], rail_tap=True)
    return Block([(row(outer), True, None), (row(centre), False, "track"),
                  (row(inner[::-1]), True, "rail"), (row(outer[::-1]), False, "track")],
                 ring_net="vdd")


def inverter_nmos(netlist):
    """M4, M4l and M4r in the A rows and their cascodes in the B rows, stacked A B B A A B B A
    so that every row has its twin rotated about the block centre."""
    keys = ("m4", "m4l", "m4r", "m4c", "m4lc", "m4cr")
    nf = {key: netlist[f"in_stage.X{key}"]["nf"] for key in keys}
    for key in ("m4", "m4r", "m4c", "m4lc", "m4cr"):
        assert nf[key] % 2 == 0, f"{key} is drawn in pairs"
    m4, m4r, m4l = (halves(nf[key] // 2, key) for key in ("m4", "m4r", "m4l"))
    odd = (nf["m4lc"] // 2) % 2
    m4c, m4cr = halves(nf["m4c"] // 2, "m4c"), halves(nf["m4cr"] // 2, "m4cr")
    m4lc = halves(nf["m4lc"] // 2 - odd, "m4lc")
    lower = dict(M=("g4", "in_stage.Xm4", "n4"), R=("g4r", "in_stage.Xm4r", "d4r"),
                 L=("gl", "in_stage.Xm4l", "nl"))
    upper = dict(C=("ib_rep", "in_stage.Xm4c", "n4"), K=("ib_rep", "in_stage.Xm4lc", "nl"))
    length, length_c = netlist["in_stage.Xm4"]["l"], netlist["in_stage.Xm4c"]["l"]

    a_outer = mix("M", m4[0], [("R", m4r[0]), ("L", m4l[0])])
    a_inner = mix("M", m4[1], [("R", m4r[1]), ("L", m4l[1])])
    if nf["m4l"] % 2:
        # The odd M4l finger closes the last inner row, so that row must end on an M4l pair.
        last = max(k for k, key in enumerate(a_inner) if key == "L")
        a_inner[last], a_inner[-1] = a_inner[-1], a_inner[last]
    b_outer = mix("C", m4c[0], [("K", m4lc[0])])
    b_inner = mix("C", m4c[1], [("K", m4lc[1])])
    b_centre = b_inner[:len(b_inner) // 2] + ["K"] * odd + b_inner[len(b_inner) // 2:]

    def a_row(keys, odd_finger=False):
        strip = pair_strip("vss", keys, lower)
        if odd_finger:
            strip.finger(*lower["L"])
        # The odd finger hangs off the right end, so the rest still mirrors its twin row.
        return Row("n", length, finger_width(netlist["in_stage.Xm4"]), [strip.dummy()], "vss",
                   ["g4", "gl", "g4r"], ["n4", "nl", "d4r"], rail_tap=True,
                   axis=lambda row: (row.span - odd_finger * (length + GAP)) / 2)

    def b_row(keys, count, replica_left, gap=STRIP_GAP):
        replica = Strip("g4r").dummy()
        for _ in range(count):
            replica.pair("ib_rep", "in_stage.Xm4cr", "d4r")
        main = pair_strip("o1", keys, upper).dummy()
        strips = [replica.dummy(), main]
        return Row("n", length_c, finger_width(netlist["in_stage.Xm4c"]),
                   strips if replica_left else strips[::-1], "o1", ["ib_rep"],
                   ["n4", "nl", "g4r", "d4r"], gap=gap, axis=lambda row: (main.x0 + main.x1) / 2)

    # The centre row's extra M4lc pair lengthens its main strip, and its twin's replica strip
    # moves out by half that so that M4cr stays centred.
    return Block([(a_row(a_outer), True, None),
                  (b_row(b_outer, m4cr[0], True), False, None),
                  (b_row(b_centre, m4cr[1], True), True, "rail"),
                  (a_row(a_inner, nf["m4l"] % 2 == 1), False, None),
                  (a_row(a_inner[::-1]), True, "rail"),
                  (b_row(b_inner[::-1], m4cr[1], False, STRIP_GAP + odd * (length_c + GAP)),
                   False, None),
                  (b_row(b_outer[::-1], m4cr[0], False), True, "rail"),
                  (a_row(a_outer[::-1]), False, None)], ring_net="vss")


def diode_strip(source, diode, device, nf):
    strip = Strip(source).dummy()
    for k in range(nf):
        strip.finger(diode, device, diode if k % 2 == 0 else source)
    return strip.dummy()


def mirror_rows(netlist, cell, mirror, diode, nets):
    """A sink and its diode: the diode in the middle of the first row, the rest in the second."""
    gate, drain, source, diode_net, diode_source = nets
    pairs = netlist[f"{cell}.{mirror}"]["nf"]
    assert pairs % 2 == 0, f"{mirror} is drawn in pairs"
    pairs //= 2
    side = pairs // 4
    units = dict(S=(gate, f"{cell}.{mirror}", drain))
    length = netlist[f"{cell}.{mirror}"]["l"]
    width = finger_width(netlist[f"{cell}.{mirror}"])
    assert netlist[f"{cell}.{diode}"]["l"] == length, f"{diode} and {mirror} differ in length"
    first = Row("n", length, width, [pair_strip(source, "S" * side, units).dummy(),
                                   diode_strip(diode_source, diode_net, f"{cell}.{diode}",
                                               netlist[f"{cell}.{diode}"]["nf"]),
                                   pair_strip(source, "S" * side, units).dummy()],
                None, [gate, diode_net], [drain, source, diode_source, diode_net])
    second = Row("n", length, width, [pair_strip(source, "S" * (pairs - 2 * side), units).dummy()],
                 None, [gate], [drain, source])
    return first, second


def follower_m1(netlist):
    """M2 with its diode, and M1 above them: both meet x."""
    m2a, m2b = mirror_rows(netlist, "in_stage", "Xm2", "Xm2d", ("g2", "x", "s2", "d2r", "s2r"))
    device = netlist["in_stage.Xm1"]
    strip = Strip("vdd").dummy()
    for _ in range(device["nf"] // 2):
        strip.pair("g1", "in_stage.Xm1", "x")
    if device["nf"] % 2:
        strip.finger("g1", "in_stage.Xm1", "x")
    m1 = Row("n", device["l"], finger_width(device), [strip.dummy()], "vdd", ["g1"], ["x"])
    return Block([(m2b, True, None), (m2a, False, None), (m1, False, None)], ring_net="vss")


def sink_m6(netlist):
    m6a, m6b = mirror_rows(netlist, "isb", "Xm6", "Xm6d", ("g6", "b1", "s6", "d6r", "s6r"))
    return Block([(m6b, True, None), (m6a, False, None)], ring_net="vss")


def follower_m5(netlist):
    """M5 in its own p-well: source and body on the b1 rail, drain on a vdd track."""
    device = netlist["isb.Xm5"]
    assert device["nf"] % 2 == 0, "M5 is drawn in pairs"
    units = dict(F=("g5", "isb.Xm5", "vdd"))
    strip = pair_strip("b1", "F" * (device["nf"] // 2), units).dummy()
    row = Row("n", device["l"], finger_width(device), [strip], "b1", ["g5"], ["vdd"], rail_tap=True)
    return Block([(row, False, None)], ring_net="b1")


# passives and wells

RPM_HALF = {0.35: 0.635, 0.69: 0.635, 1.41: 0.905}


def resistor(cv, ledger, name, x, y, width, length):
    """res_high_po of the given width, body from y to y + length centred on x (the layers
    of Magic's own generator). Returns the met1 head boxes, lower and upper."""
    ledger.res[name] = (width, length)
    half = width / 2
    cv.rect("poly", x - half, y - 2.08, x + half, y + length + 2.08)
    cv.rect("polyres", x - half, y, x + half, y + length)
    cv.rect("npc", x - half - 0.095, y - 2.175, x + half + 0.095, y + length + 2.175)
    cv.rect("rpm", x - RPM_HALF[width], y - 2.28, x + RPM_HALF[width], y + length + 2.28)
    cv.rect("psdm", x - half - 0.11, y - 2.19, x + half + 0.11, y + length + 2.19)
    # head slots as Magic's generator cuts them: 80 nm border, 190 nm wide, 520 nm apart,
    # so every slot lies on the poly and inside npc by 0.1 um or more (licon.15)
    slots = (round(width * 1000) - 160 + 520) // 710
    heads = []
    for head_y in (y - 2.0, y + length):
        for k in range(slots):
            sx = x + (k - (slots - 1) / 2) * 0.71
            cv.rect("licon", sx - 0.095, head_y, sx + 0.095, head_y + 2.0)
        cv.rect("li", x - half, head_y - 0.08, x + half, head_y + 2.08)
        cv.cuts("mcon", x - half, head_y + 0.01, x + half, head_y + 1.99, 0.17, 0.19)
        edge = half - 0.05 if width > 0.4 else 0.13
        box = (x - edge, head_y - 0.055, x + edge, head_y + 2.05)
        cv.rect("met1", *box)
        heads.append(box)
    return heads


MIM = 30.0
MIM_GAP = 2.0


def mim(cv, x0, y0, w=MIM, l=MIM):
    """cap_mim_m3_1 with its capm corner at (x0, y0): met3 bottom plate, met4 top plate."""
    cv.rect("capm", x0, y0, x0 + w, y0 + l)
    cv.rect("met3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    cv.cuts("via3", x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3, 0.2, 0.8)
    cv.rect("met4", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)


def isolated_pwell(cv, x0, y0, x1, y1):
    """Deep n-well under the box with its n-well ring and n-tap ring; returns the inner box
    of the n-tap ring."""
    a = 1.6
    dx0, dy0, dx1, dy1 = x0 - a, y0 - a, x1 + a, y1 + a
    cv.rect("dnwell", dx0, dy0, dx1, dy1)
    inner, outer = 1.03, 0.4
    for box in ((dx0 - outer, dy0 - outer, dx1 + outer, dy0 + inner),
                (dx0 - outer, dy1 - inner, dx1 + outer, dy1 + outer),
                (dx0 - outer, dy0 + inner, dx0 + inner, dy1 - inner),
                (dx1 - inner, dy0 + inner, dx1 + outer, dy1 - inner)):
        cv.rect("nwell", *box)
    centre = (inner - outer) / 2 + 0.145
    inside = (dx0 + centre, dy0 + centre, dx1 - centre, dy1 - centre)
    tap_ring(cv, "n", *inside)
    return inside


# MIM field: one letter a unit, top row first

FIELD = ("IIIIIIIII",
         "IIIIIIIII",
         "IIIIIIIII",
         "IIIIIIIII",
         "PPIINIIFF",
         "PPPPNNNLF",
         "PPPPNNNLF",
         "PPPPNNNLF",
         "PPPPNNNLF")
GROUPS = dict(I=("in_stage.Xcin", "x", "rfin"), P=("in_stage.Xcp", "g3", "x"),
              N=("in_stage.Xcn", "g4", "x"), L=("in_stage.Xcl", "gl", "o1"),
              F=("isb.Xc5", "g5", "o1"))
PITCH = MIM + MIM_GAP


def mim_field(cv, ledger, netlist, x0, y0):
    """Units of the field with their bottom plates merged and top plates bridged where the
    nets agree. Where a top plate is the neighbour's bottom net (x), a via3 row joins them."""
    units = {}
    count = {}
    for r, line in enumerate(FIELD[::-1]):
        for c, key in enumerate(line):
            prefix, top, bottom = GROUPS[key]
            count[key] = count.get(key, 0) + 1
            name = f"{prefix}_{count[key]}"
            device = netlist.get(name)
            assert device, f"{name} is in the field but not in the netlist"
            assert (device["w"], device["l"]) == (MIM, MIM) and device["nets"] == [top, bottom], \
                f"{name} is not a {MIM:g} um unit from {top} to {bottom}"
            ledger.cap[name] = (MIM, MIM)
            ux, uy = x0 + c * PITCH, y0 + r * PITCH
            mim(cv, ux, uy)
            units[c, r] = (top, bottom, ux, uy)
    for (c, r), unit in units.items():
        for dc, dr in ((1, 0), (0, 1)):
            other = units.get((c + dc, r + dr))
            if other:
                mim_join(cv, unit, other, dc == 1)
    return units


def mim_join(cv, first, second, horizontal):
    """Join two neighbouring units; the gap is along x when horizontal."""
    top1, bottom1, x1, y1 = first
    top2, bottom2, x2, y2 = second

    def box(layer, t0, t1, s0, s1):
        # t across the gap measured from the first unit's far edge, s along it
        if horizontal:
            cv.rect(layer, x1 + MIM + t0, y1 + s0, x1 + MIM + t1, y1 + s1)
        else:
            cv.rect(layer, x1 + s0, y1 + MIM + t0, x1 + s1, y1 + MIM + t1)

    if bottom1 == bottom2:
        box("met3", 0, MIM_GAP, -0.2, MIM + 0.2)
    if top1 == top2:
        box("met4", -0.2, MIM_GAP + 0.2, 4, MIM - 4)
    for plate, sheet, sheet_first in ((top1, bottom2, False), (top2, bottom1, True)):
        if plate != sheet:
            continue
        # d is the distance from the sheet unit's capm edge. The sheet's met3 stops 1.36 um
        # short of the plate unit's capm (Magic's capm.11), and the plate's met4 stops
        # 0.455 um short of the sheet unit's own top plate (met4.5b).
        def across(d0, d1):
            return sorted((d0, d1)) if sheet_first else sorted((MIM_GAP - d0, MIM_GAP - d1))
        box("met3", *across(0, 0.64), 0.5, MIM - 0.5)
        box("met4", *across(0.255, MIM_GAP + 0.2), 0.5, MIM - 0.5)
        for k in range(int((MIM - 1.4) // 0.6)):
            box("via3", *across(0.32, 0.52), 0.9 + k * 0.6, 1.1 + k * 0.6)


# floorplan: the transistor blocks in a strip whose top is y = 0, the MIM field above a
# routing channel, resistors and the bias capacitors below

CHANNEL = 11.0
COLUMN_A = 0.0       # M2 and M1
PMOS_X = 64.0
NMOS_X = 118.0
COLUMN_B = 222.0     # M5 over M6


def hwire(cv, layer, x0, x1, y, width=0.4):
    cv.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(cv, layer, x, y0, y1, width=0.4):
    cv.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def head_via(cv, head):
    """via1 and via2 arrays over a resistor head, which then takes a met3 strap."""
    x0, y0, x1, y1 = head
    cx, cy = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
    half = max(0.2, (x1 - x0) / 2)
    cv.via_array("via", x0, y0, x1, y1)
    cv.rect("met2", cx - half, y0, cx + half, y1)
    cv.rect("met3", cx - half, y0, cx + half, y1)
    cv.via_array("via2", cx - half, y0, cx + half, y1)
    return cx, cy


def ring_via(cv, box, x, side, width=0.29):
    """via1 and via2 onto the met1 of a tap ring's lower or upper side."""
    y = box[1] - width / 2 if side == "bottom" else box[3] + width / 2
    cv.via12(x, y)
    return y


def place(cv, ledger, block, left, top, ring, extra=0.0):
    """Draw a block so that its outer edge (ring plus extra) has the given left and top."""
    edge = block.margin + 0.29 + extra
    x0 = snap(left + edge)
    y0 = snap(top - edge - block.height)
    box = block.draw(cv, ledger, x0, y0)
    if ring:
        tap_ring(cv, ring, *box)
    return box


TAB_Y = CHANNEL - 1.65   # via3 under a tab: its met3 stays 1.34 um from the capm
GL_BUS = 7.6
O1_BUS = 4.5
VSS_BUS = -74.0
VDD_BUS = -80.5
IB_M2 = -70.7        # met4 run of ib_m2 just above the vss bus


def tab(cv, x0, x1, y):
    """A met4 tab from a T0 top plate down to a via3 row at y."""
    cv.rect("met4", x0, y - 0.35, x1, CHANNEL + 0.3)


def build(netlist):
    cv = Canvas("core")
    ledger = Ledger()

    # transistor blocks
    col_a = follower_m1(netlist)
    box_a = place(cv, ledger, col_a, COLUMN_A, 0, "p")
    pmos = inverter_pmos(netlist)
    box_p = place(cv, ledger, pmos, PMOS_X, 0, "n", extra=0.4)
    cv.rect("nwell", box_p[0] - 0.69, box_p[1] - 0.69, box_p[2] + 0.69, box_p[3] + 0.69)
    nmos = inverter_nmos(netlist)
    box_n = place(cv, ledger, nmos, NMOS_X, 0, "p")
    m5 = follower_m5(netlist)
    box_5 = place(cv, ledger, m5, COLUMN_B + 4.0, 0, "p", extra=0.4 + 1.6 + 0.4 - 0.29)
    well = isolated_pwell(cv, box_5[0] - 0.4, box_5[1] - 0.4, box_5[2] + 0.4, box_5[3] + 0.4)
    m6 = sink_m6(netlist)
    box_6 = place(cv, ledger, m6, COLUMN_B, well[1] - 0.29 - 3.0, "p")

    # field and bias capacitors
    mim_field(cv, ledger, netlist, 0, CHANNEL)
    caps = {}
    for name, x0, top in (("in_stage.Xcf", 30.0, -26.5), ("in_stage.Xcf2", 65.0, -36.0),
                          ("in_stage.Xcgc", 191.0, -2.0), ("in_stage.Xcb", 191.0, -36.0),
                          ("isb.Xcf6", 224.0, -38.0)):
        device = netlist[name]
        w, l = device["w"], device["l"]
        mim(cv, x0, top - l, w, l)
        ledger.cap[name] = (w, l)
        caps[name] = (x0, top - l, w, l)

    # straps up into the channel
    strap = {}

    def run(block, net, x, hi=None, lo=None):
        block.strap(cv, net, x, lo, hi)
        strap.setdefault(net, []).append(x)

    for x in (3.0, 12.5, 21.0, 29.0, 38.0, 47.0, 56.0):
        run(col_a, "x", x, hi=CHANNEL)
    for x in (67.0, 74.5, 82.0, 89.5, 97.0, 104.5):
        run(pmos, "g3", x, hi=TAB_Y)
    for x in (70.5, 78.0, 85.5, 93.0, 100.5, 108.0):
        run(pmos, "o1", x, hi=O1_BUS)
    pattern = ("o1 vss n4 nl o1 g4r n4 g4 d4r n4 vss o1 g4 nl gl n4 g4 ib_rep o1 vss "
               "n4 g4 nl gl n4 o1 g4 d4r vss n4 g4 ib_rep o1 nl g4r gl n4 g4 vss n4").split()
    for k, net in enumerate(pattern):
        x = 120.2 + 1.2 * k
        hi = dict(g4=TAB_Y, gl=GL_BUS, o1=O1_BUS).get(net)
        assert net != "g4" or x > 128.5, "g4 strap outside the N tab"
        run(nmos, net, x, hi=hi, lo=-70.05 if net == "vss" else None)
    for x in (258.0, 264.0, 270.0, 276.0):
        run(m5, "g5", x, hi=TAB_Y)

    # top channel: tabs, the gl and o1 buses
    tab(cv, 66.5, 111.5, TAB_Y)
    tab(cv, 128.5, 169.0, TAB_Y)
    tab(cv, 257.5, 277.0, TAB_Y)
    for net in ("g3", "g4", "g5"):
        for x in strap[net]:
            cv.via3(x, TAB_Y)
    gl_x = sorted(strap["gl"])
    cv.rect("met4", gl_x[0] - 0.3, GL_BUS - 0.8, 252.0, GL_BUS + 0.8)
    cv.rect("met4", 244.0, GL_BUS - 0.8, 252.0, CHANNEL + 0.3)
    for x in gl_x:
        cv.via3(x, GL_BUS)
    cv.rect("met4", 66.0, O1_BUS - 1.5, 242.0, O1_BUS + 1.5)
    for x in strap["o1"]:
        cv.via3(x, O1_BUS)
    cv.rect("met3", 226.0, O1_BUS - 1.3, 240.0, CHANNEL)
    cv.via_array("via3", 226.0, O1_BUS - 1.3, 240.0, O1_BUS + 1.3)

    # resistor banks under the blocks: each top head takes a strap from the block above
    def bank(block, box, items):
        top = box[1] - 0.29 - 1.6
        heads = {}
        for name, x, net in items:
            device = netlist[name]
            lower, upper = resistor(cv, ledger, name, x, top - 2.05 - device["l"],
                                    poly_width(device["model"]), device["l"])
            _, y = head_via(cv, upper)
            block.strap(cv, net, x, lo=y)
            heads[name] = (x, head_via(cv, lower)[1])
        return heads

    heads = bank(col_a, box_a, (("in_stage.Xrb1", 6.0, "g1"), ("in_stage.Xrs2", 8.2, "d2r"),
                                ("in_stage.Xrf2", 10.4, "g2"), ("in_stage.Xr2d", 13.6, "s2r"),
                                ("in_stage.Xr2_1", 16.2, "s2"), ("in_stage.Xr2_2", 19.0, "s2")))
    heads.update(bank(m6, box_6, (("isb.Xrs6", 260.2, "d6r"), ("isb.Xrf6", 262.4, "g6"),
                                  ("isb.Xr6d", 265.6, "s6r"), ("isb.Xr6_1", 268.2, "s6"),
                                  ("isb.Xr6_2", 271.0, "s6"))))
    heads.update(bank(m5, box_6, (("isb.Xrb5", 258.0, "g5"),)))
    heads.update(bank(pmos, box_p, (("in_stage.Xrp", 110.6, "g3"),)))

    # second straps to lower heads and to the bias capacitors' tabs
    def jog(block, net, x, head):
        hx, hy = heads[head]
        block.strap(cv, net, x, lo=hy)
        hwire(cv, "met3", x, hx, hy)

    jog(col_a, "d2r", 11.5, "in_stage.Xrf2")
    jog(m6, "d6r", 263.5, "isb.Xrf6")
    jog(pmos, "o1", 109.3, "in_stage.Xrp")

    def cap_tab(name, x, side="top"):
        """A met4 tab from a bias capacitor's top plate to a via3 1.7 um past its capm."""
        x0, y0, w, l = caps[name]
        y = y0 + l + 1.7 if side == "top" else y0 - 1.7
        inner = y0 + l - 0.5 if side == "top" else y0 + 0.5
        cv.rect("met4", x - 0.6, inner, x + 0.6, y + (0.35 if side == "top" else -0.35))
        cv.via3(x, y)
        return y

    col_a.strap(cv, "g1", 40.0, lo=cap_tab("in_stage.Xcf", 40.0))
    m6.strap(cv, "g6", 240.0, lo=cap_tab("isb.Xcf6", 240.0))
    col_a.strap(cv, "g2", 51.6, lo=-30.0)
    cv.via3(51.6, -30.0)
    hwire(cv, "met4", 51.6, 70.0, -30.0, 0.6)
    cv.via3(70.0, -30.0)
    vwire(cv, "met3", 70.0, -30.0, cap_tab("in_stage.Xcf2", 70.0))

    # ib_m2: both lower heads, a met4 run to the tab under Xcb, and the port
    (x1, y1), (x2, y2) = heads["in_stage.Xrb1"], heads["in_stage.Xrs2"]
    vwire(cv, "met3", x1, y1, IB_M2)
    hwire(cv, "met3", x2, x1, y2)
    cv.via3(x1, IB_M2)
    hwire(cv, "met4", x1, 196.0, IB_M2, 0.6)
    cv.via3(196.0, IB_M2)
    vwire(cv, "met3", 196.0, IB_M2, cap_tab("in_stage.Xcb", 196.0, "bottom"))
    cv.label("met3", "ib_m2", 196.0, IB_M2 + 1.0)

    # ib_isb: both lower heads and the port
    (x1, y1), (x2, y2) = heads["isb.Xrb5"], heads["isb.Xrs6"]
    hwire(cv, "met3", x1, x2, y1)
    vwire(cv, "met3", x2, y1, y2)
    cv.label("met3", "ib_isb", x1, y1)

    # bank beside the cascodes: links from the block's tracks to Rl, Rn and Rsh
    def beside(name, x, y):
        device = netlist[name]
        return resistor(cv, ledger, name, x, y, poly_width(device["model"]), device["l"])

    rl = beside("in_stage.Xrl", 178.0, -47.0)
    rn = beside("in_stage.Xrn", 181.0, -47.0)
    rsh = beside("in_stage.Xrsh", 184.0, -49.0 - netlist["in_stage.Xrsh"]["l"])
    edge = nmos.x0 + nmos.width + 0.6

    def link(net, column, target_y, targets):
        y = min(nmos.tracks[net], key=lambda v: abs(v - target_y))
        hwire(cv, "met2", edge - 0.2, column, y)
        cv.via2(column, y)
        vwire(cv, "met3", column, y, target_y)
        xs = [head_via(cv, head)[0] for head in targets]
        hwire(cv, "met3", column, max(xs), target_y)

    link("gl", 176.5, (rl[1][1] + rl[1][3]) / 2, [rl[1]])
    link("g4", 174.9, (rn[1][1] + rn[1][3]) / 2, [rn[1]])
    link("g4r", 175.7, (rl[0][1] + rl[0][3]) / 2, [rl[0], rn[0], rsh[1]])
    ib_rep_y = (rsh[0][1] + rsh[0][3]) / 2
    link("ib_rep", 174.1, ib_rep_y, [rsh[0]])
    tab_y = cap_tab("in_stage.Xcgc", 196.0, "bottom")
    hwire(cv, "met3", 184.0, 187.4, ib_rep_y)
    vwire(cv, "met3", 187.4, ib_rep_y, tab_y)
    hwire(cv, "met3", 187.4, 196.0, tab_y)
    cv.label("met3", "ib_rep", 187.4, -45.0)

    # power: vss and vdd buses under the strip, wide plates down to them
    cv.rect("met4", -1.0, VSS_BUS - 2.5, 289.0, VSS_BUS + 2.5)
    cv.rect("met4", -1.0, VDD_BUS - 2.5, 289.0, VDD_BUS + 2.5)

    def plate(x0, x1, y, bus):
        cv.rect("met3", x0, bus - 2.3, x1, y)
        cv.via_array("via3", x0, bus - 2.3, x1, bus + 2.3)

    for name, left, right in (("in_stage.Xcf2", 1.0, 29.0), ("isb.Xcf6", 1.0, 29.0),
                              ("in_stage.Xcb", 10.0, 29.0)):
        x0, y0, w, l = caps[name]
        plate(x0 + left, x0 + right, y0, VSS_BUS)
    # Xcgc's bottom plate reaches Xcb's across the gap between them.
    x0, y0, w, l = caps["in_stage.Xcgc"]
    cv.rect("met3", x0 + 20.0, caps["in_stage.Xcb"][1] + 29.0, x0 + 29.0, y0 + 1.0)
    for name, width in (("in_stage.Xr2d", 0.6), ("in_stage.Xr2_1", 1.2), ("in_stage.Xr2_2", 1.2),
                        ("isb.Xr6d", 0.6), ("isb.Xr6_1", 1.2), ("isb.Xr6_2", 1.2)):
        x, y = heads[name]
        plate(x - width / 2, x + width / 2, y, VSS_BUS)
    plate(25.8, 26.2, ring_via(cv, box_a, 26.0, "bottom"), VSS_BUS)
    plate(283.0, 288.0, ring_via(cv, box_6, 285.5, "bottom"), VSS_BUS)
    # the cascode block's vss straps, gathered under it
    cv.rect("met3", 121.2, -70.8, 170.0, -69.3)
    plate(146.0, 170.0, -69.3, VSS_BUS)
    col_a.strap(cv, "vdd", 23.0, lo=-26.0)
    plate(21.0, 24.2, -26.0, VDD_BUS)
    for x in (98.8, 102.5, 106.2):
        pmos.strap(cv, "vdd", x, lo=-29.0)
    plate(98.4, 106.6, -29.0, VDD_BUS)
    m5.strap(cv, "vdd", 278.0, lo=-35.5)
    ring_via(cv, well, 278.0, "bottom")
    plate(276.0, 280.5, -35.5, VDD_BUS)

    # b1 between the follower and its sink
    rail = max(m5.tracks["b1"])
    for x in (232.0, 238.0, 244.0, 250.0):
        m6.strap(cv, "b1", x, hi=rail)
        cv.stack(x - 0.2, rail - RAIL_W / 2, x + 0.2, rail + RAIL_W / 2)

    # ports
    cv.label("met3", "rfin", 31.0, CHANNEL + 8 * PITCH + 15.0)
    cv.label("met4", "o1", 150.0, O1_BUS)
    x0, y0, w, l = caps["in_stage.Xcf"]
    cv.label("met3", "fb", x0 - 0.1, y0 + l / 2)
    cv.label("met3", "b1", 232.0, -10.0)
    cv.label("met4", "vss", 10.0, VSS_BUS)
    cv.label("met4", "vdd", 10.0, VDD_BUS)
    return cv, ledger


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/gds/core.gds"))
    parser.add_argument("--centroids", action="store_true",
                        help="print each transistor's finger centroid against its block centre")
    args = parser.parse_args()
    netlist = read_netlist([ROOT / "cells/in_stage.spice", ROOT / "cells/isb.spice"])
    try:
        cv, ledger = build(netlist)
    except AssertionError as error:
        sys.exit(f"core.py: the netlist cannot be drawn as planned: {error}")
    problems = ledger.compare(netlist)
    if problems:
        sys.exit("core.py: the drawing and the netlist disagree:\n  " + "\n  ".join(problems))
    if args.centroids:
        for device, count, dx, dy in ledger.centroids():
            print(f"{device:18} {count:4} fingers, centroid {dx:+.3f} {dy:+.3f} um "
                  "off the block's centre")
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cv.cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
