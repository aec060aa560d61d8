"""Draws DVCC1 and DVCC2 from their schematics with the kit's PCells, into build/gds."""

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

# Floorplan, top row first: device kind, side the gates face, and the units from left to right. A name
# is one unit of that device (its fingers shared evenly over its units), ~name a one-finger dummy of
# that device's finger, tied to the rail.
PLANS = {
    "dvcc1": [
        ("p", "up", "~XMpx XMpx XMpz1 XMpz2 XMpz2 XMpx XMpz1 XMpz1 XMpz2 XMpx ~XMpx XMt XMt XMt XMt"),
        ("p", "up", "XMpz1c XMpz1c XMpz1c XMpz2c XMpz2c XMpz2c XMfdc XMfoc XMfoc XMfdc XMfdc XMfoc "
                    "XMpxc XMpxc XMpxc"),
        ("p", "up", "XMoff2 XMfd XMfo XMfo XMfd ~XM1 XM1 XM2 XM2 XM1 ~XM1"),
        ("n", "down", "XMns XMns XMns ~XMx XMx XMz1 XMz2 XMzf XMzf XMz2 XMz1 XMx ~XMx XM3 XM4 XM4 XM3 XMoff1"),
        ("n", "down", "XMnsc XMnsc XMnsc XMz1c XMz1c XMz1c XMz1c XMz2c XMz2c XMz2c XMz2c XMzfc XMzfc XMzfc XMzfc "
                      "XMxc XMxc XMxc XMxc"),
    ],
    "dvcc2": [
        ("n", "up", "~XMnx XMnx XMnx XMnx ~XMnx XMt XMt XMt"),
        ("n", "up", "XMfdc XMfoc XMfoc XMfdc XMnxc XMnxc XMnxc"),
        ("n", "up", "XMoff2 XMfd XMfo XMfo XMfd ~XM1 XM1 XM2 XM2 XM1 ~XM1"),
        ("p", "down", "XMps XMps XMps XMps ~XMx XMx XMzf XMzf XMx ~XMx XM3 XM4 XM4 XM3 XMoff1"),
        ("p", "down", "XMpsc XMpsc XMzfc XMzfc XMxc XMxc"),
    ],
}

# Rows (counted from the top) whose channels anchor the passives: Rz hangs off the G track, Cx off
# the X track, and a rail plate lands on the tap strip of the given index (0 is the top strip).
PASSIVES = {
    "dvcc1": {"rz": (3, "up"), "rz_towards": -1, "cx": (4, "up"), "strip": {"XCc": -1, "XCx": -1}},
    "dvcc2": {"rz": (2, "down"), "rz_towards": 1, "cx": (1, "down"), "strip": {"XCc": 4, "XCx": 2}},
}

# X and XS must not run next to an output, and the nets that set the loop's poles keep their distance
# from every other net
QUIET = {"X", "XS"}
LOUD = {"ZP1", "ZP2", "ZN"}
SENSITIVE = {"G", "D", "F"}
TRACK_ORDER = ["X", "XS", "G", "D", "xn", "xp", "tail", "fd", "fo", "F"]

MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
RAILS = {"n": "VSS", "p": "VDD"}

GRID = 0.005
UNIT_GAP = 0.6
PITCH = 0.6
TRACK = 0.3
FIRST_TRACK = {"sd": 1.0, "gate": 0.6}
BAR = (0.10, 0.46)
EMPTY_CHANNEL = 1.2
STRIP = 1.0
RING_GAP = 0.3
RING_CLEAR = 1.2
WELL_MARGIN = 1.3
WELL_TO_TIE = 1.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(text):
    return round(float(text[:-1]) if text.endswith("u") else float(text) * 1e6, 4)


class Device:
    def __init__(self, name, nets, model, w, l, ng):
        self.name, self.nets, self.model, self.w, self.l, self.ng = name, nets, model, w, l, ng


def read_schematic(cell):
    ports, devices = None, {}
    text = (ROOT / "cells" / f"{cell}.spice").read_text().replace("\n+", " ")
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


class Kit:
    """The kit's PCells, drawn one at a time by KLayout and read back into gdstk."""

    def __init__(self, library):
        for path in KIT, KIT / "pycell4klayout-api" / "source" / "python":
            if str(path) not in sys.path:
                sys.path.append(str(path))
        import klayout.db as kdb
        sys.modules["pya"] = kdb
        import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
        self.kdb, self.library, self.cells = kdb, library, {}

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


class Unit:
    """One transistor PCell of a row, with its strips and gate fingers relative to its active area."""

    def __init__(self, kit, kind, finger, l, fingers, nets):
        self.kind, self.fingers, self.nets = kind, fingers, nets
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

    def strip_nets(self):
        drain, _, source = self.nets
        return [source if i % 2 == 0 else drain for i in range(self.fingers + 1)]


class Drawing:
    def __init__(self, name, library):
        self.cell = gdstk.Cell(name)
        library.add(self.cell)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=LAYER[layer][0], datatype=LAYER[layer][1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def via1(self, x, y):
        self.rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.square("Via1", x, y, 0.19)

    def via2(self, x, y):
        self.square("Via2", x, y, 0.19)

    def stack(self, x, y, low, high):
        """Vias from one metal to another, with 0.4 um landing squares (Metal2 needs 0.144 um2)."""
        for level in range(METALS.index(low), METALS.index(high)):
            self.square(METALS[level], x, y, 0.4)
            self.square(VIAS[level], x, y, 0.19)
        self.square(high, x, y, 0.4)

    def label(self, net, layer, x, y):
        self.rect(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(layer + ".pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        number, purpose = LAYER[layer + ".pin"]
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=purpose))


class Channel:
    """Metal2 tracks beside one side of a row, one track for each net that is not the rail."""

    def __init__(self, row, side):
        self.row, self.side, self.terminals, self.tracks = row, side, [], {}

    def spans(self):
        spans = {}
        for x, net, _ in self.terminals:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        return spans


def build_units(kit, devices, plan):
    rows = []
    for kind, gates, text in plan:
        units = []
        tokens = text.split()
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
                unit = Unit(kit, kind, device.w / fingers, device.l, 1, (RAILS[kind],) * 3)
            else:
                if fingers % count:
                    sys.exit(f"{name}: {device.ng} fingers do not share evenly over {count} units")
                unit = Unit(kit, kind, device.w / fingers, device.l, fingers // count, tuple(device.nets[:3]))
            unit.device = name if not token.startswith("~") else None
            units.append(unit)
        rows.append({"kind": kind, "gates": gates, "units": units, "rail": RAILS[kind]})
    placed = {name for row in rows for name in (unit.device for unit in row["units"]) if name}
    missing = [name for name, device in devices.items() if device.model.startswith("sg13") and name not in placed]
    if missing:
        sys.exit("not in the floorplan: " + " ".join(missing))
    return rows


def draw(cell_name, kit, library):
    ports, devices = read_schematic(cell_name)
    rows = build_units(kit, devices, PLANS[cell_name])
    top = Drawing(cell_name, library)

    # Units right-justified at x = 0, so that the X stage and the pair line up over each other
    for row in rows:
        width = sum(unit.width for unit in row["units"]) + UNIT_GAP * (len(row["units"]) - 1)
        x = -width
        for unit in row["units"]:
            unit.x = x
            x += unit.width + UNIT_GAP
        row["left"], row["right"] = -width, 0.0
        row["height"] = max(unit.height for unit in row["units"])
    left = min(row["left"] for row in rows) - RING_CLEAR
    right = RING_CLEAR

    # Terminals on each side of each row
    for row in rows:
        sd = "down" if row["gates"] == "up" else "up"
        row["channels"] = {row["gates"]: Channel(row, "gate"), sd: Channel(row, "sd")}
        for unit in row["units"]:
            for offset, net in zip(unit.strips, unit.strip_nets()):
                row["channels"][sd].terminals.append((unit.x + offset, net, unit))
            for (g0, g1) in unit.gates:
                row["channels"][row["gates"]].terminals.append((unit.x + (g0 + g1) / 2, unit.nets[1], unit))

    # Tracks, nearest the row first: the quiet nets, then sources, then outputs
    def order(net):
        return (TRACK_ORDER.index(net) if net in TRACK_ORDER else len(TRACK_ORDER) + (net in LOUD), net)

    for row in rows:
        for channel in row["channels"].values():
            nets = sorted({net for _, net, _ in channel.terminals if net != row["rail"]}, key=order)
            channel.nets, channel.offsets = nets, []
            offset = FIRST_TRACK[channel.side] + (BAR[1] if channel.side == "gate" else 0)
            for i, net in enumerate(nets):
                if i and (net in SENSITIVE or nets[i - 1] in SENSITIVE):
                    offset += PITCH
                channel.offsets.append(offset)
                offset += PITCH
            channel.depth = offset + 0.15 if nets else EMPTY_CHANNEL + (BAR[1] if channel.side == "gate" else 0)

    # Stack from the bottom strip up: strip, channel, row, channel, strip, and two strips across the
    # well edge
    strips = []
    y = 0.0
    strips.append((rows[-1]["kind"], y))
    y += STRIP
    for index in range(len(rows) - 1, -1, -1):
        row = rows[index]
        below, above = row["channels"]["down"], row["channels"]["up"]
        edge = y + below.depth
        row["bottom"], row["top"] = edge, edge + row["height"]
        for unit in row["units"]:
            unit.y = edge if row["gates"] == "up" else edge + row["height"] - unit.height
        for channel, sign, start in ((below, -1, row["bottom"]), (above, 1, row["top"])):
            for net, offset in zip(channel.nets, channel.offsets):
                channel.tracks[net] = start + sign * offset
            channel.strip = start + sign * channel.depth
        y = row["top"] + above.depth
        higher = rows[index - 1]["kind"] if index else row["kind"]
        strips.append((row["kind"], y))
        y += STRIP
        if higher != row["kind"]:
            y += WELL_MARGIN + WELL_TO_TIE
            strips.append((higher, y))
            y += STRIP
    cell_top = y
    strips.reverse()

    # Tap strips, an ntap row in the well and a ptap row outside it, joined at both ends into rings
    ring = (left - STRIP, right + STRIP)
    for kind, y0 in strips:
        length = ring[1] - ring[0]
        name = "ntap1" if kind == "p" else "ptap1"
        tap = kit.cell(name, w=f"{snap(length)}u", l=f"{STRIP}u")
        top.place(tap, ring[0], y0)
        top.rect("Metal1", ring[0] + 0.1, y0 + 0.1, ring[1] - 0.1, y0 + STRIP - 0.1)
    for (kind, upper), (other, lower) in zip(strips, strips[1:]):
        if kind != other:
            continue
        name = "ntap1" if kind == "p" else "ptap1"
        length = snap(upper - lower - STRIP - 2 * RING_GAP)
        side = kit.cell(name, w=f"{STRIP}u", l=f"{length}u")
        for x0 in ring[0], ring[1] - STRIP:
            top.place(side, x0, lower + STRIP + RING_GAP)
            top.rect("Metal1", x0 + 0.1, lower + 0.5, x0 + STRIP - 0.1, upper + 0.5)
            if kind == "n":
                top.rect("pSD", x0 - 0.03, lower - 0.03, x0 + STRIP + 0.03, upper + STRIP + 0.03)

    # Wells, thick oxide and p+ implant
    pstrips = [y0 for kind, y0 in strips if kind == "p"]
    if pstrips:
        top.rect("NWell", ring[0] - WELL_MARGIN, min(pstrips) - WELL_MARGIN,
                 ring[1] + WELL_MARGIN, max(pstrips) + STRIP + WELL_MARGIN)
    top.rect("ThickGateOx", ring[0] - 0.5, -0.5, ring[1] + 0.5, cell_top + 0.5)
    for row in rows:
        if row["kind"] == "p":
            low = min(unit.y for unit in row["units"]) - 0.4
            high = max(unit.y + unit.height for unit in row["units"]) + 0.4
            if row["gates"] == "up":
                high = row["top"] + BAR[1] + 0.2
            else:
                low = row["bottom"] - BAR[1] - 0.2
            top.rect("pSD", row["left"] - 0.3, low, row["right"] + 0.3, high)

    # Devices and their gate bars
    for row in rows:
        for unit in row["units"]:
            top.place(unit.cell, unit.x - unit.x0, unit.y - unit.y0)
            up = row["gates"] == "up"
            edge = unit.y + unit.height if up else unit.y
            sign = 1 if up else -1
            g0, g1 = unit.gates[0][0], unit.gates[-1][1]
            top.rect("GatPoly", unit.x + g0, edge + sign * BAR[0], unit.x + g1, edge + sign * BAR[1])
            for a, b in unit.gates:
                xc = unit.x + (a + b) / 2
                centre = edge + sign * (BAR[0] + BAR[1]) / 2
                top.square("Cont", xc, centre, 0.16)

    # Metal1 from each strip and gate contact out to its track, or on to the tap strip for the rail
    for row in rows:
        for direction, channel in row["channels"].items():
            sign = 1 if direction == "up" else -1
            for x, net, unit in channel.terminals:
                if channel.side == "sd":
                    start = unit.y + unit.height if direction == "up" else unit.y
                    start -= sign * 0.1
                else:
                    edge = unit.y + unit.height if direction == "up" else unit.y
                    start = edge + sign * (BAR[0] + BAR[1]) / 2 - sign * 0.13
                if net == row["rail"]:
                    end = channel.strip + sign * STRIP / 2
                    top.rect("Metal1", x - 0.08, start, x + 0.08, end)
                else:
                    end = channel.tracks[net]
                    top.rect("Metal1", x - 0.08, start, x + 0.08, end)
                    top.via1(x, end)

    channels = [(i, direction, row["channels"][direction]) for i, row in enumerate(rows) for direction in ("up", "down")]
    spans = {(i, direction): {net: list(span) for net, span in channel.spans().items() if net in channel.tracks}
             for i, direction, channel in channels}

    # Nets in more than one channel get a Metal3 riser at one x, inside the rows; X gets a Metal2 riser
    # outside the rings on the right
    passive = PASSIVES[cell_name]
    x_riser = ring[1] + 1.0
    risers = []
    nets = sorted({net for key in spans for net in spans[key]})
    for net in nets:
        where = [key for key in spans if net in spans[key]]
        if len(where) < 2:
            continue
        ys = [channel_of(rows, key).tracks[net] for key in where]
        if net == "X":
            for key in where:
                spans[key][net][1] = x_riser
            top.rect("Metal2", x_riser - 0.2, min(ys) - 0.15, x_riser + 0.2, max(ys) + 0.15)
            continue
        low, high = min(ys) - 0.35, max(ys) + 0.35
        hull = (min(spans[key][net][0] for key in where), max(spans[key][net][1] for key in where))

        def cost(x):
            return sum(max(0.0, spans[key][net][0] - x, x - spans[key][net][1]) for key in where)

        candidates = [snap(hull[0] + 0.2 * k) for k in range(int((hull[1] - hull[0]) / 0.2) + 1)]
        middle = (hull[0] + hull[1]) / 2
        candidates.sort(key=lambda x: (round(cost(x), 3), abs(x - middle)))
        for x in candidates:
            clear = True
            for other, ox, olow, ohigh in risers:
                apart = 0.6
                if net in SENSITIVE or other in SENSITIVE:
                    apart = 1.2
                if (net in QUIET and other in LOUD) or (net in LOUD and other in QUIET):
                    apart = 2.0
                if abs(ox - x) < apart and olow < high + 0.4 and low < ohigh + 0.4:
                    clear = False
                    break
            if clear:
                break
        else:
            sys.exit(f"{cell_name}: no room for the riser of {net}")
        risers.append((net, x, low, high))
        top.rect("Metal3", x - 0.15, low, x + 0.15, high)
        for key, y in zip(where, ys):
            spans[key][net][0] = min(spans[key][net][0], x)
            spans[key][net][1] = max(spans[key][net][1], x)
            top.via2(x, y)

    # Passives to the right: Cx by the X riser, then Rz hanging off G, then Cc
    g_key, x_key = passive["rz"], passive["cx"]
    y_g = channel_of(rows, g_key).tracks["G"]
    y_x = channel_of(rows, x_key).tracks["X"]
    spans[x_key]["X"][1] = x_riser + 1.0
    mims = {}
    cx = devices["XCx"]
    island_x = x_riser + 1.0
    mims["XCx"] = mim(top, kit, cx, island_x + 0.31 + 1.2, y_x - cx.l / 2)
    rz = devices["XRz"]
    resistor = kit.cell("rppd", w=f"{rz.w}u", l=f"{rz.l}u")
    x_rz = mims["XCx"]["plate"][2] + 1.2
    towards = passive["rz_towards"]
    pad = rz.l + 0.28
    y_origin = y_g - pad if towards < 0 else y_g + 0.28
    top.place(resistor, x_rz, y_origin)
    ends = {"top": y_origin + pad, "bottom": y_origin - 0.28}
    far_end = "bottom" if towards < 0 else "top"
    rz_x = x_rz + rz.w / 2
    spans[g_key]["G"][1] = max(spans[g_key]["G"][1], ring[1] + 0.2)
    top.via2(ring[1] + 0.2, y_g)
    top.rect("Metal3", ring[1] + 0.05, y_g - 0.15, rz_x + 0.2, y_g + 0.15)
    top.stack(rz_x, y_g, "Metal1", "Metal3")

    # Cc centred on the far end of Rz, where cz meets one of its plates
    cc = devices["XCc"]
    y_cz = ends[far_end]
    y_cc = y_cz - cc.l / 2
    mims["XCc"] = mim(top, kit, cc, x_rz + rz.w + 3.0, y_cc)
    top.stack(rz_x, y_cz, "Metal1", "Metal5")
    if cc.nets[0] == rz.nets[1]:
        tab_to_island(top, mims["XCc"], rz_x, y_cz)
    else:
        plate = mims["XCc"]["plate"]
        top.rect("Metal5", rz_x - 0.3, y_cz - 0.5, plate[0] + 0.1, y_cz + 0.5)

    # Cx's top plate on X, over a TopMetal1 tab and a via stack from the X track
    top.stack(island_x, y_x, "Metal2", "Metal5")
    tab_to_island(top, mims["XCx"], island_x, y_x)

    # Rail plates land on the right-hand end of a tap strip
    for name, mimdata in mims.items():
        device = devices[name]
        for plate_net, layer in zip(device.nets[:2], ("TopMetal1", "Metal5")):
            if plate_net not in ("VDD", "VSS"):
                continue
            kind, y0 = strips[passive["strip"][name]]
            y_strip = y0 + STRIP / 2
            x_land = ring[1] - STRIP / 2
            top.stack(x_land, y_strip, "Metal1", "Metal5")
            plate = mimdata["plate"]
            if layer == "Metal5":
                top.rect("Metal5", x_land - 0.3, y_strip - 0.3, plate[0] + 1.0, y_strip + 0.3)
                top.rect("Metal5", plate[0], min(y_strip - 0.3, plate[1]), plate[0] + 1.0, max(y_strip + 0.3, plate[3]))
            else:
                tab_to_island(top, mimdata, x_land, y_strip, vertical=True)

    # Tracks
    for i, direction, channel in channels:
        for net, (x0, x1) in spans[(i, direction)].items():
            if x1 - x0 < 0.3:
                x0, x1 = (x0 + x1) / 2 - 0.15, (x0 + x1) / 2 + 0.15
            y = channel.tracks[net]
            top.rect("Metal2", x0 - 0.2, y - TRACK / 2, x1 + 0.2, y + TRACK / 2)

    # Port labels
    for net in ports:
        if net in ("VDD", "VSS"):
            kind = "p" if net == "VDD" else "n"
            y0 = next(y for k, y in strips if k == kind)
            top.label(net, "Metal1", ring[0] + 0.5, y0 + STRIP / 2)
            continue
        for i, direction, channel in channels:
            if net in channel.tracks:
                x0, _ = spans[(i, direction)][net]
                top.label(net, "Metal2", x0 + 0.05, channel.tracks[net])
                break
        else:
            sys.exit(f"{cell_name}: port {net} has no track")
    return top


def channel_of(rows, key):
    return rows[key[0]]["channels"][key[1]]


def mim(top, kit, device, x, y):
    cell = kit.cell("cmim", w=f"{device.w}u", l=f"{device.l}u")
    top.place(cell, x, y)
    plate = boxes(cell, "Metal5")[0]
    upper = boxes(cell, "TopMetal1")[0]
    return {"plate": (x + plate[0], y + plate[1], x + plate[2], y + plate[3]),
            "top": (x + upper[0], y + upper[1], x + upper[2], y + upper[3])}


def tab_to_island(top, mimdata, x, y, vertical=False):
    """TopMetal1 from a MIM's top plate to a Metal5 island at (x, y), through one TopVia1."""
    top.square("Metal5", x, y, 0.8)
    top.square("TopVia1", x, y, 0.42)
    plate = mimdata["top"]
    if vertical:
        top.rect("TopMetal1", x - 0.82, y - 0.82, plate[0] + 1.64, y + 0.82)
        reach = plate[1] + 1.0 if plate[1] > y else plate[3] - 1.0
        top.rect("TopMetal1", plate[0], y - 0.82, plate[0] + 1.64, reach)
    else:
        top.rect("TopMetal1", x - 0.82, y - 0.82, plate[0] + 1.0, y + 0.82)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for name in PLANS:
        library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        kit = Kit(library)
        draw(name, kit, library)
        library.write_gds(str(OUT / f"{name}.gds"))
        print(f"wrote {OUT / name}.gds")


if __name__ == "__main__":
    main()
