"""Draws DVCC1 and DVCC2 from their schematics with the kit's PCells, into build/gds."""

import argparse
import math
import os
import sys
from pathlib import Path

import gdstk

from layers import numbers

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"

LAYER = numbers("Activ", "GatPoly", "Cont", "pSD", "NWell", "ThickGateOx", "Metal1", "Via1", "Metal2", "Via2",
                "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "Metal1.pin", "Metal2.pin")
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# Floorplan, top band first. A band holds one kind of device and lists its groups from left to right.
# Each group gives the side that its gates, drains and sources face (u or d, in that order) and its
# units: a name is one unit of that device (its fingers shared evenly over its units), ~name a
# one-finger dummy of that device's finger tied to the rail. "|" leaves a lane for a riser, and
# "ring" draws a guard ring around the group. The band that lists the resistor carries the
# compensation capacitor over it, and the lead capacitor on X sits beside the X riser on the right.
PLANS = {
    "dvcc1": [
        ("p", [("ddu", "~XMfd XMfd XMfo XMfo XMfd ~XMfd"),
               ("ddu", "~XMpx XMpx XMpz1 XMpz2 XMpz2 XMpx XMpz1 XMpz1 XMpz2 XMpx ~XMpx")]),
        ("p", [("ddu", "XMpz1c XMpz1c XMpz1c"), ("ddu", "XMpz2c XMpz2c XMpz2c"), "|", ("ddu", "XMoff2"),
               ("ddu", "XMfdc XMfoc XMfoc XMfdc XMfdc XMfoc"), ("udu", "XMt"), ("ddu", "XMpxc XMpxc XMpxc")]),
        ("p", ["XRz", ("udd", "~XM1 XM1 XM2 XM2 XM1 ~XM1", "ring")]),
        ("n", [("dud", "XMnsc XMnsc XMnsc"), ("dud", "XMz1c XMz1c XMz1c XMz1c"), ("dud", "XMz2c XMz2c XMz2c XMz2c"),
               ("dud", "XMzfc XMzfc XMzfc XMzfc"), "|", ("dud", "XMxc XMxc XMxc XMxc")]),
        ("n", [("uud", "XMns XMns XMns"), ("uud", "~XMx XMx XMz1 XMz2 XMzf XMzf XMz2 XMz1 XMx ~XMx"),
               ("uud", "~XM3 XM3 XM4 XM4 XM3 ~XM3"), ("uud", "XMoff1")]),
    ],
    "dvcc2": [
        ("n", [("ddu", "~XMfd XMfd XMfo XMfo XMfd ~XMfd"), ("ddu", "~XMnx XMnx XMnx XMnx ~XMnx")]),
        ("n", [("ddu", "XMoff2"), ("ddu", "XMfdc XMfoc XMfoc XMfdc"), ("udu", "XMt"), ("ddu", "XMnxc XMnxc XMnxc")]),
        ("n", ["XRz", ("udd", "~XM1 XM1 XM2 XM2 XM1 ~XM1", "ring")]),
        ("p", [("dud", "XMpsc XMpsc"), ("dud", "XMzfc XMzfc"), "|", ("dud", "XMxc XMxc")]),
        ("p", [("uud", "XMps XMps XMps XMps"), ("uud", "~XMx XMx XMzf XMzf XMx ~XMx"),
               ("uud", "~XM3 XM3 XM4 XM4 XM3 ~XM3"), ("uud", "XMoff1")]),
    ],
}

# X and XS stay on Metal1 and Metal2 and keep their distance from the outputs, and the nets that set
# the loop's poles keep their distance from every other net
QUIET = {"X", "XS"}
LOUD = {"ZP1", "ZP2", "ZN"}
SENSITIVE = {"G", "D", "F"}
TRACK_ORDER = ["X", "XS", "G", "tail", "D", "Y", "F", "fd", "fo"]
RIGHT_PORTS = {"X", "XS"}
LEFT_PORTS = LOUD | {"Y"}

MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
RAILS = {"n": "VSS", "p": "VDD"}
SIDES = {"u": "up", "d": "down"}

GRID = 0.005
UNIT_GAP = 0.6
LANE = 1.5
PITCH = 0.6
TRACK = 0.3
BAR = (0.10, 0.46)
FIRST_TRACK = {"sd": 1.0, "gate": 0.6 + BAR[1]}
EMPTY_CHANNEL = 1.2
STRIP = 1.0
RING_GAP = 0.3
RING_CLEAR = 1.2
WELL_MARGIN = 1.3
WELL_TO_TIE = 1.0
GUARD_CLEAR = 1.0
RISER = 0.3
RISER_CLEAR = 0.3
RISER_REACH = 6.0
QUIET_DISTANCE = 2.0
X_RISER_GAP = 1.5
ISLAND_CLEAR = 1.4
FAR = 1e6


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(text):
    return round(float(text[:-1]) if text.endswith("u") else float(text) * 1e6, 4)


class Device:
    def __init__(self, name, nets, model, w, l, ng):
        self.name, self.nets, self.model, self.w, self.l, self.ng = name, nets, model, w, l, ng


def read_schematic(cell, folder=None):
    ports, devices = None, {}
    text = (Path(folder or ROOT / "cells") / f"{cell}.spice").read_text().replace("\n+", " ")
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if line.lower().startswith(".subckt"):
            ports = line.split()[2:]
        if not line or line[0] in "*.":
            continue
        words = line.split()
        if words[0][0] not in "Xx":
            sys.exit(f"{cell}: {words[0]} is not a kit device, and LVS refuses ideal elements")
        params = dict(word.split("=") for word in words[1:] if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if model not in ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"):
            sys.exit(f"{cell}: {words[0]} is a {model}, which this script cannot draw")
        devices[words[0]] = Device(words[0], nodes, model, um(params["w"]), um(params["l"]), int(params.get("ng", 1)))
    if ports is None:
        sys.exit(f"{cell}: no .subckt line")
    return ports, devices


def pcell_library():
    """KLayout's database module, with the kit's SG13_dev PCell library registered in it."""
    for path in KIT, KIT / "pycell4klayout-api" / "source" / "python":
        if str(path) not in sys.path:
            sys.path.append(str(path))
    import klayout.db as kdb
    sys.modules["pya"] = kdb
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
    return kdb


class Kit:
    """The kit's PCells, drawn one at a time by KLayout and read back into gdstk."""

    def __init__(self, library):
        self.kdb, self.library, self.cells = pcell_library(), library, {}

    def cell(self, name, **params):
        key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        key = key.replace(".", "p").replace("-", "m")
        if key not in self.cells:
            layout = self.kdb.Layout()
            layout.dbu = 0.001
            made = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
            if made is None or made.bbox().empty():
                sys.exit(f"the kit drew nothing for {name} {params}")
            path = OUT / "pcells" / f"{key}.gds"
            path.parent.mkdir(parents=True, exist_ok=True)
            options = self.kdb.SaveLayoutOptions()
            options.add_cell(made.cell_index())
            options.write_context_info = False
            layout.write(str(path), options)
            cell = gdstk.read_gds(str(path)).top_level()[0]
            cell.name = key
            self.library.add(cell)
            self.cells[key] = cell
        return self.cells[key]


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == LAYER[layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return found


def overlap(a0, a1, b0, b1):
    return a0 < b1 and b0 < a1


class Unit:
    """One transistor PCell of a band, with its strips and gate fingers relative to its active area."""

    def __init__(self, kit, kind, finger, l, fingers, nets, sides):
        self.kind, self.fingers, self.nets = kind, fingers, nets
        self.gate_side, self.drain_side, self.source_side = sides
        self.cell = kit.cell("nmosHV" if kind == "n" else "pmosHV", w=f"{snap(finger * fingers)}u", l=f"{l}u",
                             ng=fingers)
        active = max(boxes(self.cell, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.x0, self.y0 = active[0], active[1]
        self.width, self.height = active[2] - active[0], active[3] - active[1]
        strips = [b for b in boxes(self.cell, "Metal1") if b[3] - b[1] > self.height - 0.01]
        self.strips = sorted((b[0] + b[2]) / 2 - self.x0 for b in strips)
        self.gates = sorted((b[0] - self.x0, b[2] - self.x0) for b in boxes(self.cell, "GatPoly"))
        if len(self.strips) != fingers + 1 or len(self.gates) != fingers:
            sys.exit(f"unexpected {self.cell.name}: {len(self.strips)} strips, {len(self.gates)} gates")
        self.device = None

    def terminals(self):
        """(x offset, net, kind, side) of every strip and gate contact."""
        drain, gate, source = self.nets
        found = []
        for i, offset in enumerate(self.strips):
            if i % 2 == 0:
                found.append((offset, source, "sd", self.source_side))
            else:
                found.append((offset, drain, "sd", self.drain_side))
        for a, b in self.gates:
            found.append(((a + b) / 2, gate, "gate", self.gate_side))
        return found

    def stub_start(self, kind, side):
        sign = 1 if side == "up" else -1
        edge = self.y + self.height if side == "up" else self.y
        if kind == "gate":
            return edge + sign * ((BAR[0] + BAR[1]) / 2 - 0.13)
        return edge - sign * 0.1


class Resistor:
    """The rppd drawn lengthwise along x with its G end on the right, and the MIM on its other end
    above it."""

    def __init__(self, kit, device, g_net, cap):
        self.device, self.cap = device, cap
        self.cell = kit.cell("rppd", w=f"{device.w}u", l=f"{device.l}u")
        if device.nets[0] == g_net:
            self.right_net, self.left_net = device.nets[0], device.nets[1]
        else:
            self.right_net, self.left_net = device.nets[1], device.nets[0]
        pads = sorted(boxes(self.cell, "Metal1"), key=lambda b: b[1])
        self.pad_offset = (pads[0][1] + pads[0][3]) / 2
        reach = max(-b[1] for b in boxes(self.cell, "pSD"))
        self.cap_cell = kit.cell("cmim", w=f"{cap.w}u", l=f"{cap.l}u")
        plate = boxes(self.cap_cell, "Metal5")[0]
        self.cap_size = (plate[2] - plate[0], plate[3] - plate[1])

        # A top plate on the far end reaches an island beside the plate. A bottom plate drops onto it
        # and stops short of the G end, where it would load G.
        body_start = reach
        pad = body_start + self.pad_offset
        g_pad = body_start + device.l - self.pad_offset
        if cap.nets[0] == self.left_net:
            cap_start = pad + ISLAND_CLEAR
        else:
            cap_start = min(pad - 1.0, g_pad - 1.0 - self.cap_size[0])
        shift = max(0.0, -cap_start)
        self.body_start, self.cap_start = body_start + shift, cap_start + shift
        self.width = max(self.body_start + device.l + reach, self.cap_start + self.cap_size[0])
        self.height = device.w
        self.side = "up"

    def pads(self):
        """x of the left and right contact bars."""
        left = self.x + self.body_start + self.pad_offset
        right = self.x + self.body_start + self.device.l - self.pad_offset
        return left, right

    def terminals(self):
        return [(self.pads()[1] - self.x, self.right_net, "pad", self.side)]

    def stub_start(self, kind, side):
        return self.y + self.height - 0.1 if side == "up" else self.y + 0.1

    def footprint(self):
        """The box of the PCell as placed, turned a quarter to the right."""
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        left, top = self.x + self.body_start, self.y + self.device.w
        return left + y0, top - x1, left + y1, top - x0


class Band:
    def __init__(self, index, kind):
        self.index, self.kind, self.rail = index, kind, RAILS[kind]
        self.items, self.groups, self.units, self.resistor = [], [], [], None
        self.pad = 0.0

    def blocks(self, net=None):
        """x intervals that a riser crossing this band must keep off."""
        found = [(unit.x - RISER / 2 - RISER_CLEAR, unit.x + unit.width + RISER / 2 + RISER_CLEAR)
                 for unit in self.units]
        if self.resistor:
            start = self.resistor.x + self.resistor.body_start
            found.append((start - 1.0, start + self.resistor.device.l + 1.0))
        for group in self.groups:
            if group.ring and net not in group.nets:
                found.append((group.ring_x[0] - 0.6, group.ring_x[1] + 0.6))
        return found


class Group:
    def __init__(self, units, ring):
        self.units, self.ring = units, ring
        self.nets = {net for unit in units for net in unit.nets}


class Channel:
    """Metal2 tracks beside one side of a band."""

    def __init__(self, band, side, order):
        self.band, self.side, self.order = band, side, order
        self.terminals, self.spans, self.levels = [], {}, {}

    def extend(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def first(self):
        return FIRST_TRACK["gate" if any(kind != "sd" for _, _, kind, _ in self.terminals) else "sd"]

    def offset(self, level):
        return self.first() + level * PITCH

    def depth(self):
        if not self.levels:
            return EMPTY_CHANNEL + (BAR[1] if self.first() > FIRST_TRACK["sd"] else 0)
        return self.offset(max(self.levels.values())) + PITCH / 2 + 0.45

    def y(self, net):
        sign = 1 if self.side == "up" else -1
        edge = self.band.top if self.side == "up" else self.band.bottom
        return edge + sign * self.offset(self.levels[net])


class Drawing:
    def __init__(self, name, library):
        self.cell = gdstk.Cell(name)
        library.add(self.cell)
        self.shapes = []

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        box = (snap(x0), snap(y0), snap(x1), snap(y1))
        self.cell.add(gdstk.rectangle(box[:2], box[2:], layer=LAYER[layer][0], datatype=LAYER[layer][1]))
        self.shapes.append((layer, box, net))

    def square(self, layer, x, y, size, net=None):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def place(self, cell, x, y, rotation=0):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))

    def via1(self, x, y, net=None):
        self.rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145, net)
        self.square("Via1", x, y, 0.19)

    def via2(self, x, y):
        self.square("Via2", x, y, 0.19)

    def stack(self, x, y, low, high, net=None):
        """Vias from one metal to another, with 0.4 um landing squares (Metal2 needs 0.144 um2)."""
        for level in range(METALS.index(low), METALS.index(high)):
            self.square(METALS[level], x, y, 0.4, net)
            self.square(VIAS[level], x, y, 0.19)
        self.square(high, x, y, 0.4, net)

    def island(self, x, y, plate, net=None):
        """TopMetal1 from a MIM's top plate to a Metal5 island at (x, y), through one TopVia1."""
        self.square("Metal5", x, y, 0.8, net)
        self.square("TopVia1", x, y, 0.42)
        if plate[0] < x < plate[2]:
            inner = plate[1] + 1.0 if y < plate[1] else plate[3] - 1.0
            self.rect("TopMetal1", x - 0.82, y - 0.82 if y < plate[1] else y + 0.82, x + 0.82, inner, net)
            return
        inner = plate[0] + 1.0 if x < plate[0] else plate[2] - 1.0
        self.rect("TopMetal1", x - 0.82 if x < plate[0] else x + 0.82, y - 0.82, inner, y + 0.82, net)

    def label(self, net, layer, x, y):
        self.rect(layer + ".pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        number, purpose = LAYER[layer + ".pin"]
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=purpose))


def build_bands(kit, devices, plan):
    bands = []
    mos_nets = {net for device in devices.values() if device.model.startswith("sg13") for net in device.nets}
    for index, (kind, items) in enumerate(plan):
        band = Band(index, kind)
        for item in items:
            if item == "|":
                band.items.append("|")
                continue
            if isinstance(item, str):
                device = devices.get(item)
                if device is None or device.model != "rppd":
                    sys.exit(f"{item}: no rppd of that name in the schematic")
                g_net = next((net for net in device.nets if net in mos_nets), None)
                far = device.nets[1] if device.nets[0] == g_net else device.nets[0]
                caps = [d for d in devices.values() if d.model == "cap_cmim" and far in d.nets]
                if len(caps) != 1:
                    sys.exit(f"{item}: expected one MIM on {far}, found {len(caps)}")
                band.resistor = Resistor(kit, device, g_net, caps[0])
                band.items.append(band.resistor)
                continue
            sides, text, *options = item
            sides = tuple(SIDES[c] for c in sides)
            tokens = text.split()
            units = []
            for token in tokens:
                name = token.lstrip("~")
                device = devices.get(name)
                if device is None or device.model != MODELS[kind]:
                    sys.exit(f"{token}: no {MODELS[kind]} of that name in the schematic")
                if device.nets[3] != RAILS[kind]:
                    sys.exit(f"{name}: body on {device.nets[3]}, but every {kind}MOS body here is on {RAILS[kind]}")
                count = tokens.count(name)
                fingers = max(device.ng, count)
                if token.startswith("~"):
                    unit = Unit(kit, kind, device.w / fingers, device.l, 1, (RAILS[kind],) * 3, sides)
                else:
                    if fingers % count:
                        sys.exit(f"{name}: {device.ng} fingers do not share evenly over {count} units")
                    unit = Unit(kit, kind, device.w / fingers, device.l, fingers // count, tuple(device.nets[:3]),
                                sides)
                    unit.device = name
                units.append(unit)
            group = Group(units, "ring" in options)
            if band.resistor and group.ring:
                band.resistor.side = sides[1]
            band.groups.append(group)
            band.units += units
            band.items.append(group)
        bands.append(band)
    placed = {unit.device for band in bands for unit in band.units if unit.device}
    missing = [name for name, device in devices.items() if device.model.startswith("sg13") and name not in placed]
    if missing:
        sys.exit("not in the floorplan: " + " ".join(missing))
    return bands


def quiet_gap(left, right):
    """Least distance from the left unit's origin to the right one's that keeps X off the outputs on Metal1."""
    least = left.width + UNIT_GAP
    for xa, na, _, _ in left.terminals():
        for xb, nb, _, _ in right.terminals():
            if (na in QUIET and nb in LOUD) or (na in LOUD and nb in QUIET):
                least = max(least, xa - xb + QUIET_DISTANCE)
    return least


def place_columns(band):
    """Units, lanes and the resistor from left to right, then shifted so that the band ends at x = 0."""
    x = 0.0
    previous = None
    for item in band.items:
        if item == "|":
            x += LANE
            previous = None
            continue
        if isinstance(item, Resistor):
            item.x = x
            x += item.width + GUARD_CLEAR + 0.6
            previous = None
            continue
        if item.ring:
            x += GUARD_CLEAR + STRIP + (UNIT_GAP if previous else 0)
            previous = None
        for unit in item.units:
            if previous is not None:
                x = previous.x + quiet_gap(previous, unit)
            unit.x = x
            x = unit.x + unit.width
            previous = unit
        if item.ring:
            item.ring_x = (item.units[0].x - GUARD_CLEAR - STRIP, x + GUARD_CLEAR + STRIP)
            x += GUARD_CLEAR + STRIP
            previous = None
        x += UNIT_GAP
    width = x - UNIT_GAP
    for item in band.items:
        if isinstance(item, Resistor):
            item.x -= width
        elif item != "|":
            for unit in item.units:
                unit.x -= width
            if item.ring:
                item.ring_x = (item.ring_x[0] - width, item.ring_x[1] - width)
    band.left, band.right = -width, 0.0
    band.height = max([unit.height for unit in band.units] + ([band.resistor.height] if band.resistor else []))


def rank(net):
    return (TRACK_ORDER.index(net) if net in TRACK_ORDER else len(TRACK_ORDER) + (net in LOUD), net)


def assign_levels(channel):
    """Interval packing of the channel's spans, the quiet nets nearest the band and the outputs last."""
    placed = []
    for net in sorted(channel.spans, key=rank):
        low, high = channel.spans[net]
        for other, (olow, ohigh), _ in placed:
            if ((net in QUIET and other in LOUD) or (net in LOUD and other in QUIET)) and \
                    overlap(low - QUIET_DISTANCE, high + QUIET_DISTANCE, olow, ohigh):
                sys.exit(f"{net} and {other} share an x range in one channel of band {channel.band.index}")
        level = 0
        while True:
            clash = False
            for other, (olow, ohigh), olevel in placed:
                if not overlap(low - 0.5, high + 0.5, olow, ohigh):
                    continue
                apart = 2 if {net, other} & (SENSITIVE | QUIET) else 1
                if abs(level - olevel) < apart:
                    clash = True
                    break
            if not clash:
                break
            level += 1
        placed.append((net, (low, high), level))
        channel.levels[net] = level


def stack_bands(bands, channels):
    """Bands from the bottom up with their channels, tap strips between them and two across the well edge."""
    strips = []
    y = 0.0
    strips.append((bands[-1].kind, y))
    y += STRIP
    for index in range(len(bands) - 1, -1, -1):
        band = bands[index]
        below, above = channels[(index, "down")], channels[(index, "up")]
        band.bottom = y + below.depth() + band.pad / 2
        band.top = band.bottom + band.height
        for unit in band.units:
            unit.y = band.top - unit.height if unit.gate_side == "up" else band.bottom
        if band.resistor:
            band.resistor.y = (band.bottom + band.top - band.resistor.height) / 2
        below.strip = y - STRIP / 2
        y = band.top + band.pad / 2 + above.depth()
        above.strip = y + STRIP / 2
        higher = bands[index - 1].kind if index else band.kind
        strips.append((band.kind, y))
        y += STRIP
        if higher != band.kind:
            y += WELL_MARGIN + WELL_TO_TIE
            strips.append((higher, y))
            y += STRIP
    strips.reverse()
    return strips, y


def find_riser(net, upper, lower, bands, risers, low_x, high_x):
    """x of a Metal3 riser between two channels: clear of the units it crosses, short on both tracks."""
    crossed = [band for band in bands if upper.order <= 2 * band.index < lower.order]
    blocked = [block for band in crossed for block in band.blocks(net)]

    def cost(x):
        total = 0.0
        for channel in (upper, lower):
            low, high = channel.spans[net]
            total += max(0.0, low - x, x - high)
        return total

    best = None
    steps = int((high_x - low_x) / 0.05)
    for step in range(steps + 1):
        x = snap(low_x + 0.05 * step)
        if any(a < x < b for a, b in blocked):
            continue
        clear = True
        for other, ox, oupper, olower in risers:
            if other == net or not (oupper.order <= lower.order and upper.order <= olower.order):
                continue
            apart = PITCH
            if net in SENSITIVE or other in SENSITIVE:
                apart = 2 * PITCH
            if {net, other} & SENSITIVE and {net, other} & (SENSITIVE | LOUD):
                apart = 4 * PITCH
            if (net in QUIET and other in LOUD) or (net in LOUD and other in QUIET):
                apart = QUIET_DISTANCE
            if abs(ox - x) < apart:
                clear = False
                break
        if not clear:
            continue
        key = (round(cost(x), 3), abs(x - sum(sum(c.spans[net]) for c in (upper, lower)) / 4))
        if best is None or key < best[0]:
            best = (key, x)
    if best is None:
        sys.exit(f"no room for a riser of {net} between channels {upper.order} and {lower.order}")
    return best[1]


def plate_bottom(bands, zone, span, height, needs, cell_top):
    """Lowest y of a MIM plate over the passive band that clears every unit above and below it and
    brings each (y, margin) of needs inside it by the margin, or the height still missing."""
    lowest, highest = STRIP, cell_top - STRIP
    for band in bands:
        if band is zone:
            continue
        for unit in band.units:
            if overlap(unit.x - 0.5, unit.x + unit.width + 0.5, *span):
                if unit.y > zone.top:
                    highest = min(highest, unit.y - 0.5)
                else:
                    lowest = max(lowest, unit.y + unit.height + 0.5)
    if highest - lowest < height:
        return None, height - (highest - lowest)
    centre = (zone.top + zone.bottom) / 2 - height / 2
    spots = [snap(lowest + 0.05 * k) for k in range(int((highest - height - lowest) / 0.05) + 1)]
    spots.sort(key=lambda b: abs(b - centre))
    for bottom in spots:
        if all(any(bottom + margin < y < bottom + height - margin for y in ys) for ys, margin in needs):
            return bottom, 0.0
    return None, 1.0


def draw(cell_name, kit, library, folder=None):
    ports, devices = read_schematic(cell_name, folder)
    bands = build_bands(kit, devices, PLANS[cell_name])
    top = Drawing(cell_name, library)
    for band in bands:
        place_columns(band)
    inner = (min(band.left for band in bands), max(band.right for band in bands))

    # Terminals on both sides of every band
    channels = {}
    for band in bands:
        for side, order in (("up", 2 * band.index), ("down", 2 * band.index + 1)):
            channels[(band.index, side)] = Channel(band, side, order)
        for owner in band.units + ([band.resistor] if band.resistor else []):
            for offset, net, kind, side in owner.terminals():
                channels[(band.index, side)].terminals.append((owner.x + offset, net, kind, owner))
    ordered = sorted(channels.values(), key=lambda channel: channel.order)
    for channel in ordered:
        for x, net, _, _ in channel.terminals:
            if net != channel.band.rail:
                channel.extend(net, x)

    # Metal3 risers between consecutive channels of a net, those that cross a band first. X keeps to
    # Metal2 and rises outside the ring on the right.
    segments = []
    for net in sorted({net for channel in ordered for net in channel.spans} - QUIET):
        where = [channel for channel in ordered if net in channel.spans]
        for upper, lower in zip(where, where[1:]):
            crossing = any(upper.order <= 2 * band.index < lower.order for band in bands)
            segments.append(((not crossing, rank(net), upper.order), net, upper, lower))
    risers = []
    for _, net, upper, lower in sorted(segments, key=lambda segment: segment[0]):
        x = find_riser(net, upper, lower, bands, risers, inner[0] - RISER_REACH, inner[1] + RISER_REACH)
        risers.append((net, x, upper, lower))
        upper.extend(net, x)
        lower.extend(net, x)
    riser_xs = [x for _, x, _, _ in risers]

    # Cc over Rz in the passive band, Cx right of every band, X's riser outside the ring
    zone = next(band for band in bands if band.resistor)
    rz, cc = zone.resistor, zone.resistor.cap
    cc_span = (rz.x + rz.cap_start, rz.x + rz.cap_start + rz.cap_size[0])
    cx = next((d for d in devices.values() if d.model == "cap_cmim" and d.nets[0] == "X"), None)
    if cx is None:
        sys.exit(f"{cell_name}: no MIM with X on its top plate")
    cx_cell = kit.cell("cmim", w=f"{cx.w}u", l=f"{cx.l}u")
    cx_plate = boxes(cx_cell, "Metal5")[0]
    cx_size = (cx_plate[2] - cx_plate[0], cx_plate[3] - cx_plate[1])
    cx_left = inner[1] + 0.6
    outer = (min([inner[0], cc_span[0]] + [x - RISER / 2 for x in riser_xs]) - RING_CLEAR,
             max([inner[1]] + [x + RISER / 2 for x in riser_xs]) + RING_CLEAR)
    ring = (outer[0] - STRIP, outer[1] + STRIP)
    x_riser = ring[1] + X_RISER_GAP

    # Ports: X's tracks reach its riser, and every other port's track the edge on its own side
    port_tracks = {}
    for net in ports:
        if net in ("VDD", "VSS"):
            continue
        where = [channel for channel in ordered if net in channel.spans]
        if not where:
            sys.exit(f"{cell_name}: port {net} has no track")
        if net == "X":
            for channel in where:
                channel.extend(net, FAR)
            continue
        if net in RIGHT_PORTS:
            edge = "right"
        elif net in LEFT_PORTS:
            edge = "left"
        else:
            low = min(channel.spans[net][0] for channel in where)
            high = max(channel.spans[net][1] for channel in where)
            edge = "left" if low - ring[0] <= ring[1] - high else "right"
        channel = min(where, key=lambda c: c.spans[net][0] if edge == "left" else -c.spans[net][1])
        channel.extend(net, -FAR if edge == "left" else FAR)
        port_tracks[net] = (channel, edge)
    for channel in ordered:
        assign_levels(channel)

    # Vertical stack, the passive band padded until Cc clears the units above and below it and covers
    # what its plates land on
    cz_on_top = cc.nets[0] == rz.left_net
    cc_rail = cc.nets[1] if cz_on_top else cc.nets[0]
    for _ in range(60):
        strips, cell_top = stack_bands(bands, channels)
        y_rz = rz.y + rz.height / 2
        rail_ys = [y0 + STRIP / 2 for kind, y0 in strips if RAILS[kind] == cc_rail]
        needs = [([y_rz], 1.0 if cz_on_top else 0.6), (rail_ys, 0.6 if cz_on_top else 1.0)]
        cc_bottom, missing = plate_bottom(bands, zone, cc_span, rz.cap_size[1], needs, cell_top)
        if cc_bottom is not None:
            break
        zone.pad += snap(missing + 0.1)
    else:
        sys.exit(f"{cell_name}: no room for {cc.name} over {rz.device.name}")

    # Tap strips, an ntap row in the well and a ptap row outside it, joined at both ends into rings,
    # and the guard ring of the input pair
    for kind, y0 in strips:
        name = "ntap1" if kind == "p" else "ptap1"
        tap = kit.cell(name, w=f"{snap(ring[1] - ring[0])}u", l=f"{STRIP}u")
        top.place(tap, ring[0], y0)
        top.rect("Metal1", ring[0] + 0.1, y0 + 0.1, ring[1] - 0.1, y0 + STRIP - 0.1, RAILS[kind])
    bars = [(ring[0], None), (ring[1] - STRIP, None)]
    for group in zone.groups:
        if group.ring:
            bars += [(group.ring_x[0], zone), (group.ring_x[1] - STRIP, zone)]
    for (kind, upper), (other, lower) in zip(strips, strips[1:]):
        if kind != other:
            continue
        name = "ntap1" if kind == "p" else "ptap1"
        length = snap(upper - lower - STRIP - 2 * RING_GAP)
        side = kit.cell(name, w=f"{STRIP}u", l=f"{length}u")
        for x0, only in bars:
            if only is not None and not lower < only.bottom < upper:
                continue
            top.place(side, x0, lower + STRIP + RING_GAP)
            top.rect("Metal1", x0 + 0.1, lower + 0.5, x0 + STRIP - 0.1, upper + 0.5, RAILS[kind])
            if kind == "n":
                top.rect("pSD", x0 - 0.03, lower - 0.03, x0 + STRIP + 0.03, upper + STRIP + 0.03)

    # Wells, thick oxide and p+ implant. Rz's body is the well or substrate under it, so a p band's well
    # is cut away around a resistor whose schematic puts its body on VSS.
    pstrips = [y0 for kind, y0 in strips if kind == "p"]
    body = rz.device.nets[2]
    if body != RAILS[zone.kind]:
        if zone.kind == "n":
            sys.exit(f"{cell_name}: {rz.device.name} has its body on {body}, and an n band has no well to give it")
        if body != "VSS":
            sys.exit(f"{cell_name}: {rz.device.name} has its body on {body}, neither the well's VDD nor VSS")
    if pstrips:
        well = (ring[0] - WELL_MARGIN, min(pstrips) - WELL_MARGIN, ring[1] + WELL_MARGIN,
                max(pstrips) + STRIP + WELL_MARGIN)
        if zone.kind == "p" and body == "VSS":
            x0, y0, x1, y1 = rz.footprint()
            hole = (x0 - WELL_MARGIN, y0 - WELL_MARGIN, x1 + WELL_MARGIN, y1 + WELL_MARGIN)
            top.rect("NWell", well[0], well[1], well[2], hole[1])
            top.rect("NWell", well[0], hole[3], well[2], well[3])
            top.rect("NWell", well[0], hole[1], hole[0], hole[3])
            top.rect("NWell", hole[2], hole[1], well[2], hole[3])
        else:
            top.rect("NWell", *well)
    top.rect("ThickGateOx", ring[0] - 0.5, -0.5, ring[1] + 0.5, cell_top + 0.5)
    for band in bands:
        if band.kind != "p":
            continue
        for group in band.groups:
            low = min(unit.y for unit in group.units) - 0.4
            high = max(unit.y + unit.height for unit in group.units) + 0.4
            if any(unit.gate_side == "up" for unit in group.units):
                high += BAR[1] - 0.2
            if any(unit.gate_side == "down" for unit in group.units):
                low -= BAR[1] - 0.2
            top.rect("pSD", group.units[0].x - 0.3, low, group.units[-1].x + group.units[-1].width + 0.3, high)

    # Devices and their gate bars
    for band in bands:
        for unit in band.units:
            top.place(unit.cell, unit.x - unit.x0, unit.y - unit.y0)
            up = unit.gate_side == "up"
            edge = unit.y + unit.height if up else unit.y
            sign = 1 if up else -1
            g0, g1 = unit.gates[0][0], unit.gates[-1][1]
            top.rect("GatPoly", unit.x + g0, edge + sign * BAR[0], unit.x + g1, edge + sign * BAR[1])
            for a, b in unit.gates:
                top.square("Cont", unit.x + (a + b) / 2, edge + sign * (BAR[0] + BAR[1]) / 2, 0.16)
            for offset, net, kind, _ in unit.terminals():
                if kind == "sd":
                    top.shapes.append(("Metal1", (unit.x + offset - 0.08, unit.y, unit.x + offset + 0.08,
                                                  unit.y + unit.height), net))

    # Metal1 from each strip and gate contact out to its track, or on to the tap strip for the rail
    for channel in ordered:
        for x, net, kind, owner in channel.terminals:
            if isinstance(owner, Resistor):
                continue
            start = owner.stub_start(kind, channel.side)
            if net == channel.band.rail:
                top.rect("Metal1", x - 0.08, start, x + 0.08, channel.strip, net)
                continue
            end = channel.y(net)
            top.rect("Metal1", x - 0.08, start, x + 0.08, end, net)
            top.via1(x, end, net)

    # Risers
    for net, x, upper, lower in risers:
        y0, y1 = lower.y(net), upper.y(net)
        top.rect("Metal3", x - RISER / 2, y0 - 0.15, x + RISER / 2, y1 + 0.15, net)
        top.via2(x, y0)
        top.via2(x, y1)

    # Tracks, cut at the cell's edge, and on the right before the X riser
    edge_left = ring[0] - WELL_MARGIN
    x_levels = [channel.y("X") for channel in ordered if "X" in channel.spans]
    middle = (min(x_levels) + max(x_levels)) / 2
    cx_rail = cx.nets[1]
    centre = min((y0 + STRIP / 2 for kind, y0 in strips if RAILS[kind] == cx_rail), key=lambda y: abs(y - middle))
    cx_box = (cx_left, centre - cx_size[1] / 2, cx_left + cx_size[0], centre + cx_size[1] / 2)
    y_island = cx_box[1] - ISLAND_CLEAR if cx_box[0] - 1.0 < x_riser < cx_box[2] + 1.0 else centre
    x_levels.append(y_island)
    crossing = (min(x_levels) - 0.5, max(x_levels) + 0.5)
    for channel in ordered:
        for net, (x0, x1) in channel.spans.items():
            if x1 - x0 < 0.3:
                x0, x1 = (x0 + x1) / 2 - 0.15, (x0 + x1) / 2 + 0.15
            y = channel.y(net)
            x0 = max(x0 - 0.2, edge_left)
            if net == "X":
                x1 = x_riser + 0.2
            elif crossing[0] < y < crossing[1]:
                x1 = min(x1 + 0.2, x_riser - 0.6)
            else:
                x1 = min(x1 + 0.2, x_riser + 0.6)
            top.rect("Metal2", x0, y - TRACK / 2, x1, y + TRACK / 2, net)

    # Rz, with G brought down from its track
    top.place(rz.cell, rz.x + rz.body_start, rz.y + rz.device.w, rotation=-math.pi / 2)
    pad_left, pad_right = rz.pads()
    y_g = channels[(zone.index, rz.side)].y(rz.right_net)
    top.rect("Metal1", pad_right - 0.08, rz.stub_start("pad", rz.side), pad_right + 0.08, y_g, rz.right_net)
    top.via1(pad_right, y_g, rz.right_net)

    # Cc over Rz, the far end of Rz on its plate
    cc_plate = boxes(rz.cap_cell, "Metal5")[0]
    cc_x, cc_y = cc_span[0] - cc_plate[0], cc_bottom - cc_plate[1]
    top.place(rz.cap_cell, cc_x, cc_y)
    cc_box = (cc_span[0], cc_bottom, cc_span[1], cc_bottom + rz.cap_size[1])
    cc_top = [(cc_x + b[0], cc_y + b[1], cc_x + b[2], cc_y + b[3]) for b in boxes(rz.cap_cell, "TopMetal1")][0]
    top.stack(pad_left, y_rz, "Metal1", "Metal5", rz.left_net)
    if cz_on_top:
        top.island(pad_left, y_rz, cc_top, rz.left_net)
    plates = [(cc_rail, not cz_on_top, cc_box, cc_top, cc.name)]

    # Cx on the rail strip nearest the middle of the X riser, over the ring's edge and the riser, its
    # top plate on an island of the riser just under it
    cx_x, cx_y = cx_left - cx_plate[0], centre - cx_size[1] / 2 - cx_plate[1]
    top.place(cx_cell, cx_x, cx_y)
    cx_top = [(cx_x + b[0], cx_y + b[1], cx_x + b[2], cx_y + b[3]) for b in boxes(cx_cell, "TopMetal1")][0]
    top.stack(x_riser, y_island, "Metal2", "Metal5", "X")
    top.island(x_riser, y_island, cx_top, "X")
    top.rect("Metal2", x_riser - 0.2, min(x_levels) - 0.15, x_riser + 0.2, max(x_levels) + 0.15, "X")
    plates.append((cx_rail, False, cx_box, cx_top, cx.name))

    # A rail on the bottom plate drops onto a tap strip under it, one on the top plate reaches an
    # island on a strip beside it
    for net, on_top, box, upper, name in plates:
        ys = [y0 + STRIP / 2 for kind, y0 in strips if RAILS[kind] == net]
        if not on_top:
            under = [y for y in ys if box[1] + 0.6 < y < box[3] - 0.6]
            if not under:
                sys.exit(f"{cell_name}: no {net} strip under {name}")
            for x in landing_spots(box[0] + 0.6, min(box[2] - 0.6, ring[1] - 0.5), riser_xs + [x_riser]):
                top.stack(x, under[0], "Metal1", "Metal5", net)
            continue
        beside = [y for y in ys if box[1] + 1.0 < y < box[3] - 1.0]
        spots = [x for x in (box[2] + ISLAND_CLEAR, box[0] - ISLAND_CLEAR)
                 if ring[0] + 0.5 < x < ring[1] - 0.5 and all(abs(x - rx) > 1.0 for rx in riser_xs)]
        if not beside or not spots:
            sys.exit(f"{cell_name}: no {net} strip beside {name} for its top plate")
        top.stack(spots[0], beside[0], "Metal1", "Metal5", net)
        top.island(spots[0], beside[0], upper, net)

    # Port labels on the cell's edge: supplies on their Metal1 strips, the rest on Metal2. A track on
    # the right steps down to Metal1 under the X riser.
    (left_edge, _), (right_edge, _) = top.cell.bounding_box()
    right_edge = max(right_edge, x_riser + 1.8)
    top.pins = []
    for net in ports:
        if net in ("VDD", "VSS"):
            kind = "p" if net == "VDD" else "n"
            y = next(y0 for k, y0 in strips if k == kind) + STRIP / 2
            top.rect("Metal1", left_edge, y - 0.3, ring[0] + 0.2, y + 0.3, net)
            top.label(net, "Metal1", left_edge + 0.15, y)
            top.pins.append((net, "left", "Metal1", left_edge, y))
            continue
        if net == "X":
            y = middle
            top.rect("Metal2", x_riser, y - TRACK / 2, right_edge, y + TRACK / 2, net)
            top.label(net, "Metal2", right_edge - 0.15, y)
            top.pins.append((net, "right", "Metal2", right_edge, y))
            continue
        channel, edge = port_tracks[net]
        y = channel.y(net)
        if edge == "left":
            top.rect("Metal2", left_edge, y - TRACK / 2, edge_left + 0.3, y + TRACK / 2, net)
            top.label(net, "Metal2", left_edge + 0.15, y)
            top.pins.append((net, "left", "Metal2", left_edge, y))
            continue
        if crossing[0] < y < crossing[1]:
            top.via1(x_riser - 0.8, y, net)
            top.rect("Metal1", x_riser - 0.9, y - 0.15, x_riser + 0.9, y + 0.15, net)
            top.via1(x_riser + 0.8, y, net)
            top.rect("Metal2", x_riser + 0.6, y - TRACK / 2, right_edge, y + TRACK / 2, net)
        else:
            top.rect("Metal2", x_riser, y - TRACK / 2, right_edge, y + TRACK / 2, net)
        top.label(net, "Metal2", right_edge - 0.15, y)
        top.pins.append((net, "right", "Metal2", right_edge, y))
    top.bands = bands
    return top


def landing_spots(low, high, riser_xs):
    """x positions on a tap strip, between low and high, that keep off every riser."""
    spots = []
    x = low
    while x <= high:
        if all(abs(x - rx) > 0.8 for rx in riser_xs) and all(abs(x - s) > 1.0 for s in spots):
            spots.append(snap(x))
        x += 0.1
    if not spots:
        sys.exit("no riser-free spot on a tap strip")
    return [spots[0], spots[-1]]


def report(top):
    """Metal3 over each matched unit and the least distance from X and XS to an output, per metal."""
    lines = []
    metal3 = [box for layer, box, _ in top.shapes if layer == "Metal3"]
    worst = 0.0
    for band in top.bands:
        for group in band.groups:
            if len({unit.device for unit in group.units}) < 2:
                continue
            areas = []
            for unit in group.units:
                area = 0.0
                for x0, y0, x1, y1 in metal3:
                    w = min(x1, unit.x + unit.width) - max(x0, unit.x)
                    h = min(y1, unit.y + unit.height) - max(y0, unit.y)
                    if w > 0 and h > 0:
                        area += w * h
                areas.append(area)
            worst = max(worst, max(areas))
    lines.append(f"Metal3 over matched units at most {worst:.2f} um2")
    for layer in ("Metal1", "Metal2", "Metal3"):
        quiet = [box for lay, box, net in top.shapes if lay == layer and net in QUIET]
        loud = [box for lay, box, net in top.shapes if lay == layer and net in LOUD]
        least = min((gap(a, b) for a in quiet for b in loud), default=math.inf)
        lines.append(f"X to Z on {layer} at least {least:.2f} um")
    return lines


def gap(a, b):
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def to_origin(top):
    """Moves the cell so that its lower left corner is at (0, 0), where a top layout expects it."""
    (x0, y0), _ = top.cell.bounding_box()
    for polygon in top.cell.polygons:
        polygon.translate(-x0, -y0)
    for item in top.cell.references + top.cell.labels:
        item.origin = (snap(item.origin[0] - x0), snap(item.origin[1] - y0))
    top.pins = [(net, edge, layer, x - x0, y - y0) for net, edge, layer, x, y in top.pins]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default=None, help="folder of the schematics (default cells/)")
    parser.add_argument("--out", default=None, help="folder of the GDS (default build/gds)")
    parser.add_argument("--ports", action="store_true", help="print where each port sits")
    options = parser.parse_args(arguments)
    out = Path(options.out) if options.out else OUT
    out.mkdir(parents=True, exist_ok=True)
    for name in PLANS:
        library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        kit = Kit(library)
        top = draw(name, kit, library, options.cells)
        to_origin(top)
        library.write_gds(str(out / f"{name}.gds"))
        (x0, y0), (x1, y1) = top.cell.bounding_box()
        print(f"wrote {out / name}.gds, {x1 - x0:.1f} x {y1 - y0:.1f} um; " + "; ".join(report(top)))
        if options.ports:
            for net, edge, layer, x, y in top.pins:
                print(f"  {name} {net:4s} {edge:5s} {layer} x = {x:.2f} y = {y:.2f}")


if __name__ == "__main__":
    main()
