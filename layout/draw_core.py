#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_core.py  drawn core: driver, output stage and bias generator
# ----------------------------------------------------------------------------
import contextlib
import io
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path[:0] = [os.path.join(KIT, "python"),
                os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# Widths and lengths in um, one line for each device of cells/*.spice. A
# resize of a cell is an edit of its line here; placement and wiring follow.

SIZES = {
    "driver": {
        "xcin":  dict(w=21.5, l=21.5),
        "xcbd":  dict(w=36,   l=36),
        "xcret": dict(w=36,   l=36),
        "xrret": dict(w=92,   l=0.5),
        "xrs1":  dict(w=5.1,  l=0.5),
        "xrs2":  dict(w=5.1,  l=0.5),
        "xcs1":  dict(w=12.6, l=12.6),
        "xcs2":  dict(w=12.6, l=12.6),
        "xrbl":  dict(w=2,    l=1.64),
        "xq1":   dict(nx=6),
        "xq2":   dict(nx=6),
        "xrdm":  dict(w=2,    l=0.5),
        "xcdm":  dict(w=7.45, l=7.45),
        "xrf":   dict(w=46,   l=0.5),
        "xcfd":  dict(w=36,   l=36),
        "xcf":   dict(w=45,   l=45),
        "xrcf":  dict(w=92,   l=0.5),
    },
    "output": {
        "xcis":  dict(w=9.95, l=9.95),
        "xcret": dict(w=36,   l=36),
        "xrret": dict(w=20,   l=0.5),
        "xrbl":  dict(w=2,    l=0.9),
        "xq1":   dict(nx=10),
        "xq2":   dict(nx=10),
        "xrf":   dict(w=15,   l=0.5),
        "xcfd":  dict(w=36,   l=36),
        "xcf":   dict(w=58,   l=58),
        "xrcf":  dict(w=92,   l=0.5),
        "xct":   dict(w=3.78, l=3.78),
        "xco":   dict(w=5.11, l=5.11),
        "xcb":   dict(w=10.6, l=10.6),
    },
    "bias": {
        "xmn0":  dict(w=10,  l=1,    ng=2),
        "xmn1":  dict(w=10,  l=1,    ng=2),
        "xmp0":  dict(w=19,  l=1,    ng=1),
        "xmp1":  dict(w=171, l=1,    ng=9),
        "xmp2":  dict(w=114, l=1,    ng=6),
        "xmp3":  dict(w=76,  l=1,    ng=4),
        "xmp4":  dict(w=38,  l=1,    ng=2),
        "xqro":  dict(nx=1),
        "xrbo":  dict(w=0.5, l=5.5),
        "xmho":  dict(w=76,  l=0.13, ng=4),
        "xcco":  dict(w=51,  l=51),
        "xcbo":  dict(w=26,  l=26),
        "xqrd":  dict(nx=1),
        "xrbd":  dict(w=0.5, l=5.5),
        "xmhd":  dict(w=76,  l=0.13, ng=4),
        "xccd":  dict(w=51,  l=51),
        "xcbd":  dict(w=26,  l=26),
    },
}

# ----------------------------------------------------------------------------
# Wiring rules
# ----------------------------------------------------------------------------
# Every device pin reaches a horizontal Metal3 track in the channel above
# or below its row by a vertical stub: Metal2 from first-metal pins,
# Metal5 and TopMetal1 from the MIM plates. Stubs of one channel never
# share an x, so tracks can be packed freely.

DBU          = 0.001
GRID         = 5
TRACK_WIDTH  = 0.8
TRACK_PITCH  = 1.3
TRACK_MIN    = 3.0
STUB_M2      = 0.28
STUB_M5      = 1.0
STUB_TOP     = 2.0
MARGIN_ROW   = 1.2
MARGIN_CAP   = 2.6
RISER_PITCH  = 1.3
GAP          = 1.0
WELL_GAP     = 2.4
NPN_PITCH    = 1.85
PAD_EDGE     = 0.6
UNIT_GAP     = 0.62
TIE_GAP      = 0.6

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal2pin": (10, 2),
    "Metal3":    (30, 0),
    "Metal3pin": (30, 2),
    "NWell":     (31, 0),
    "pSD":       (14, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
}


def nm(value):
    return GRID * int(round(value / (GRID * DBU)))


def um(value):
    return value * DBU


def box(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

PIN_COUNT = {"cap_cmim": 2, "rppd": 3, "npn13G2": 4, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4}


def read_subckt(name):
    path = os.path.join(ROOT, "cells", name + ".spice")
    ports, devices, inside = None, {}, False
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt" and words[1] == name:
                ports, inside = words[2:], True
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0].lower().startswith("x"):
                model = next(word for word in words[1:] if word in PIN_COUNT)
                count = PIN_COUNT[model]
                devices[words[0].lower()] = (model, words[1:1 + count])
    if ports is None:
        raise SystemExit(f"no subcircuit {name} in {path}")
    missing = set(devices) ^ set(SIZES[name])
    if missing:
        raise SystemExit(f"{name}: size table and schematic differ in {sorted(missing)}")
    return ports, devices


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.cache = {}
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            said = io.StringIO()
            with contextlib.redirect_stdout(said):
                self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
            message = " ".join("".join(ch for ch in said.getvalue()
                                       if ch.isprintable() or ch.isspace()).split())
            if message:
                print(f"{name} {params}: {message}", file=sys.stderr)
        return self.cache[key]

    def shapes(self, cell, layer):
        number, datatype = LAYERS[layer] if layer in LAYERS else layer
        found = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) != (number, datatype):
                continue
            shapes = cell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_box() or shape.is_polygon() or shape.is_path():
                    found.append(shape.bbox().transformed(shapes.trans()))
                shapes.next()
        return found

    def via(self, bottom, top, columns=1, rows=1):
        return self.pcell("via_stack", b_layer=bottom, t_layer=top,
                          vn_columns=columns, vn_rows=rows, vt1_columns=1, vt1_rows=1)


def size(value):
    return f"{value:g}u"


# ----------------------------------------------------------------------------
# Placed parts
# ----------------------------------------------------------------------------
# A part holds kit cells, extra shapes and pins in its own frame; the row
# moves it. A pin is a net, a metal, a box and the side that its stubs
# leave from, with the x of each stub.

class Pin:
    def __init__(self, net, metal, area, side, xs, via=None):
        self.net, self.metal, self.area, self.side, self.xs = net, metal, area, side, list(xs)
        self.via = via


class Part:
    def __init__(self, name, well=None):
        self.name = name
        self.well = well
        self.insts = []
        self.shapes = []
        self.pins = []
        self.labels = []
        self.anchor = None

    def place(self, cell, trans):
        self.insts.append((cell, trans))

    def extent(self):
        area = db.Box()
        for cell, trans in self.insts:
            area += cell.bbox().transformed(trans)
        for _, shape in self.shapes:
            area += shape
        return area

    def moved(self, dx, dy):
        move = db.Trans(nm(dx), nm(dy))
        self.insts = [(cell, move * trans) for cell, trans in self.insts]
        self.shapes = [(layer, shape.moved(nm(dx), nm(dy))) for layer, shape in self.shapes]
        for pin in self.pins:
            pin.area = pin.area.moved(nm(dx), nm(dy))
            pin.xs = [x + dx for x in pin.xs]
        self.labels = [(net, layer, shape.moved(nm(dx), nm(dy))) for net, layer, shape in self.labels]
        if self.anchor is not None:
            self.anchor = (self.anchor[0] + dx, self.anchor[1] + dy)
        return self


def spread(left, right, count):
    if count <= 1:
        return [(left + right) / 2]
    step = (right - left) / count
    return [left + step * (k + 0.5) for k in range(count)]


def capacitor(kit, name, nets, sizes, side):
    cell = kit.pcell("cmim", w=size(sizes["w"]), l=size(sizes["l"]))
    part = Part(name)
    part.place(cell, db.Trans())
    top = kit.shapes(cell, "TopMetal1")[0]
    bottom = kit.shapes(cell, "Metal5")[0]
    width = um(bottom.width())
    left = um(bottom.left)

    # A TopMetal1 stub that juts past the left edge of a small top plate
    # leaves a diagonal neck under TM1.a between the two inner corners, so it
    # is kept inside the plate, and the Metal5 stub steps right to clear its via.
    x_top = max(left + 0.3 * width, um(top.left) + STUB_TOP / 2)
    x_bottom = max(left + 0.75 * width,
                   x_top + FOOTPRINT["TopMetal1"]["Metal5"] / 2 + SPACE["Metal5"] + STUB_M5 / 2)
    part.pins.append(Pin(nets[0], "TopMetal1", top, side, [x_top]))
    part.pins.append(Pin(nets[1], "Metal5", bottom, side, [x_bottom]))
    return part


def resistor(kit, name, nets, sizes, turn=False, flip=False, side="up"):
    cell = kit.pcell("rppd", w=size(sizes["w"]), l=size(sizes["l"]))
    body = kit.shapes(cell, (128, 0))[0]
    drawn = (um(body.width()), um(body.height()))
    if abs(drawn[0] - sizes["w"]) > 0.001 or abs(drawn[1] - sizes["l"]) > 0.001:
        print(f"warning: {name} is drawn as w={drawn[0]:g}u l={drawn[1]:g}u, not "
              f"w={sizes['w']:g}u l={sizes['l']:g}u, because the kit's rppd is at least "
              "0.5 um wide and long", file=sys.stderr)
    part = Part(name)
    trans = db.Trans(db.Trans.R90) if turn else db.Trans()
    part.place(cell, trans)
    pads = sorted((pad.transformed(trans) for pad in kit.shapes(cell, (8, 2))),
                  key=lambda pad: (pad.center().y, -pad.center().x))
    order = [nets[1], nets[0]] if flip else [nets[0], nets[1]]
    for net, pad in zip(order, pads):
        if turn:
            where = side
        else:
            where = "down" if pad is pads[0] else "up"
        width = um(pad.width())
        count = max(1, int(width // 8))
        part.pins.append(Pin(net, "Metal1", pad, where,
                             spread(um(pad.left), um(pad.right), count)))
    return part


def substrate_tap(kit, name, height, side):
    cell = kit.pcell("ptap1", w="1u", l=size(height))
    part = Part(name)
    part.place(cell, db.Trans())
    pad = kit.shapes(cell, (8, 2))[0]
    part.pins.append(Pin("gnd", "Metal1", pad, side, [um(pad.center().x)]))
    return part


def npn(kit, name, nets, sizes, turn=False, mirror=False):
    """One npn13G2; C pins face up unless turned. Returns the part and its emitter box."""
    cell = kit.pcell("npn13G2", Nx=sizes["nx"])
    trans = db.Trans(db.Trans.R180) if turn else db.Trans()
    if mirror:
        trans = db.Trans(db.Trans.M90) * trans
    part = Part(name)
    part.place(cell, trans)
    strips = sorted((pad.transformed(trans) for pad in kit.shapes(cell, (8, 2))),
                    key=lambda pad: pad.center().y)
    fingers = [um(window.transformed(trans).center().x) for window in kit.shapes(cell, (33, 0))]
    collector = nets[0]
    base = nets[1]
    if turn:
        part.pins.append(Pin(collector, "Metal1", strips[0], "down", fingers))
        part.pins.append(Pin(base, "Metal1", strips[1], "up", fingers))
    else:
        part.pins.append(Pin(base, "Metal1", strips[0], "down", fingers))
        part.pins.append(Pin(collector, "Metal1", strips[1], "up", fingers))
    emitter = kit.shapes(cell, (10, 0))[0].transformed(trans)
    return part, emitter


def npn_pair(kit, names, nets, sizes, turn, emitter_side):
    """Two devices mirrored about one axis, emitters joined between them on Metal2."""
    first, emitter_a = npn(kit, names[0], nets[0], sizes[0], turn)
    second, emitter_b = npn(kit, names[1], nets[1], sizes[1], turn, mirror=True)
    shift = um(first.extent().right) - um(second.extent().left)
    second.moved(shift, 0)
    emitter_b = emitter_b.moved(nm(shift), 0)
    pair = Part(names[0] + "_" + names[1])
    pair.insts = first.insts + second.insts
    pair.pins = first.pins + second.pins
    bridge = db.Box(emitter_a.right - 10, emitter_a.bottom, emitter_b.left + 10, emitter_a.top)
    pair.shapes.append(("Metal2", bridge))
    centre = um(bridge.center().x)
    net = nets[0][2]
    if emitter_side is None:
        pin_box = box(centre - 0.5, um(bridge.bottom), centre + 0.5, um(bridge.top))
        pair.labels.append((net, "Metal2pin", pin_box))
    else:
        pair.pins.append(Pin(net, "Metal2", bridge, emitter_side, [centre]))
    pair.anchor = (centre, um(bridge.center().y))
    return pair


def single_npn(kit, name, nets, sizes, emitter_side):
    """One device with its emitter led out on Metal2 past the right end of its collector."""
    part, emitter = npn(kit, name, nets, sizes)
    edge = max(part.pins[0].xs) + NPN_PITCH / 2
    stub = box(um(emitter.left), um(emitter.bottom), edge + 0.9, um(emitter.top))
    x = edge + 0.6
    part.shapes.append(("Metal2", stub))
    part.pins.append(Pin(nets[2], "Metal2", stub, emitter_side, [x]))
    part.anchor = (um(emitter.center().x), um(emitter.center().y))
    return part


def mos_group(kit, name, units, kind, gate, end_gate=False):
    """MOS units side by side with one gate and a well or substrate tie below.

    Units are (name, nets, sizes, fingers). Every unit has its bulk on its
    source, so the tie strip is strapped to the source fingers in Metal1.
    """
    well = units[0][1][3] if kind == "pmos" else None
    part = Part(name, well=well)
    contact = kit.via("GatPoly", "Metal1")
    cursor = None
    gate_contacts = []
    fingers_all = []
    sources = []
    implant = db.Box()
    for unit_name, nets, sizes, fingers in units:
        if nets[2] != nets[3]:
            raise SystemExit(f"{unit_name}: bulk {nets[3]} is not on the source {nets[2]}")
        width = sizes["w"] * fingers / sizes["ng"]
        cell = kit.pcell(kind, w=size(width), l=size(sizes["l"]), ng=fingers)
        active = max(kit.shapes(cell, "Activ"), key=lambda shape: shape.area())
        x = 0 if cursor is None else cursor + nm(UNIT_GAP) - active.left
        trans = db.Trans(x, 0)
        part.place(cell, trans)
        active = active.transformed(trans)
        cursor = active.right
        for shape in kit.shapes(cell, (14, 0)):
            implant += shape.transformed(trans)
        strips = sorted({strip.transformed(trans) for strip in kit.shapes(cell, "Metal1")},
                        key=lambda strip: strip.left)
        polys = sorted({poly.transformed(trans) for poly in kit.shapes(cell, "GatPoly")},
                       key=lambda poly: poly.left)
        for k, strip in enumerate(strips):
            net = nets[2] if k % 2 == 0 else nets[0]
            if k % 2 == 0:
                sources.append(strip)
            part.pins.append(Pin(net, "Metal1", strip, "up", [um(strip.center().x)]))
        bar_bottom = um(active.top) + 0.25
        for poly in polys:
            part.shapes.append(("GatPoly", db.Box(poly.left, poly.top - 10, poly.right,
                                                  nm(bar_bottom + 0.4))))
            gate_contacts.append(um(poly.center().x))
            fingers_all.append((um(poly.center().x), um(poly.width())))
        part.shapes.append(("GatPoly", box(um(polys[0].left), bar_bottom,
                                           um(polys[-1].right), bar_bottom + 0.4)))
    if not implant.empty():
        part.shapes.append(("pSD", implant))

    # gate bar
    bar_y = bar_bottom + 0.2
    for x in gate_contacts:
        part.place(contact, db.Trans(nm(x), nm(bar_y)))
    if end_gate or fingers_all[0][1] < 0.6:
        right = max(um(strip.right) for strip in sources)
        stubs = [right + 0.45]
        bar_right = stubs[0] + 0.2
    else:
        stubs = [x for k, (x, _) in enumerate(fingers_all) if k % 8 == 0]
        bar_right = gate_contacts[-1] + 0.2
    gate_pin = box(gate_contacts[0] - 0.2, bar_y - 0.13, bar_right, bar_y + 0.13)
    part.shapes.append(("Metal1", gate_pin))
    part.pins.append(Pin(gate, "Metal1", gate_pin, "up", stubs, via=(1, 1)))

    # tie strip under the units, strapped to every source finger
    first = um(min(strip.left for strip in sources)) - 0.3
    last = um(max(strip.right for strip in sources)) + 0.3
    tie = kit.pcell("ntap1" if kind == "pmos" else "ptap1", w=size(last - first), l="1u")
    tie_active = kit.shapes(tie, "Activ")[0]
    tie_trans = db.Trans(nm(first) - tie_active.left, -nm(TIE_GAP) - tie_active.top)
    part.place(tie, tie_trans)
    tie_metal = max(kit.shapes(tie, "Metal1"), key=lambda shape: shape.area()).transformed(tie_trans)
    for strip in sources:
        part.shapes.append(("Metal1", db.Box(strip.left, tie_metal.top - 50, strip.right,
                                             strip.bottom + 10)))
    return part


# ----------------------------------------------------------------------------
# Rows, channels and tracks
# ----------------------------------------------------------------------------

class Stub:
    def __init__(self, net, channel, x, metal, y_pin):
        self.net, self.channel, self.x, self.metal, self.y_pin = net, channel, x, metal, y_pin


FOOTPRINT = {"Metal1":    {"Metal2": STUB_M2},
             "Metal2":    {"Metal2": STUB_M2},
             "Metal5":    {"Metal5": STUB_M5},
             "TopMetal1": {"TopMetal1": STUB_TOP, "Metal5": 0.7}}
SPACE = {"Metal2": 0.22, "Metal5": 0.6, "TopMetal1": 1.7}


def spacing(first, second):
    if first is None:
        return 0.0
    if (first.well or second.well) and first.well != second.well:
        return WELL_GAP
    return GAP


def place_row(left, right, centre=None, align="centre"):
    """Parts of a row outward from the axis x = 0, each list nearest first.

    A centre part sits on the axis. Parts line up on their middles, or on
    their bottoms or tops where the row's stubs all leave one side.
    """
    def level(area):
        if align == "bottom":
            return -um(area.bottom)
        if align == "top":
            return -um(area.top)
        return -um(area.center().y)

    placed = []
    right_edge, left_edge, first = 0.0, 0.0, None
    if centre is not None:
        area = centre.extent()
        centre.moved(-um(area.center().x), level(area))
        right_edge, left_edge = um(centre.extent().right), um(centre.extent().left)
        placed.append(centre)
        first = centre
    cursor, last = right_edge, first
    for part in right:
        area = part.extent()
        part.moved(cursor + spacing(last, part) - um(area.left), level(area))
        cursor, last = um(part.extent().right), part
        placed.append(part)
    cursor, last = left_edge, (first or (right[0] if right else None))
    for part in left:
        area = part.extent()
        part.moved(cursor - spacing(last, part) - um(area.right), level(area))
        cursor, last = um(part.extent().left), part
        placed.insert(0, part)
    return placed


class Builder:
    def __init__(self, kit, name):
        self.kit = kit
        self.name = name
        self.cell = kit.layout.create_cell(name)
        self.ports, self.devices = read_subckt(name)
        self.sizes = SIZES[name]
        self.rows = []
        self.anchors = {}

    def nets(self, instance):
        return self.devices[instance][1]

    def size(self, instance):
        return self.sizes[instance]

    def row(self, left, right, centre=None, cap_row=None):
        """cap_row is the side that a row of capacitors faces, or None."""
        align = {"down": "bottom", "up": "top", None: "centre"}[cap_row]
        self.rows.append((place_row(left, right, centre, align), cap_row is not None))

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def build(self):
        kit = self.kit
        channel_count = len(self.rows) + 1
        stubs = [[] for _ in range(channel_count)]
        row_boxes = []
        for index, (parts, _) in enumerate(self.rows):
            area = db.Box()
            for part in parts:
                area += part.extent()
            row_boxes.append(area)
            for part in parts:
                for pin in part.pins:
                    channel = index + 1 if pin.side == "up" else index
                    edge = um(pin.area.top) if pin.side == "up" else um(pin.area.bottom)
                    for x in pin.xs:
                        stubs[channel].append((part, pin, Stub(pin.net, channel, x, pin.metal, edge)))

        # nets of several channels get a Metal2 riser at the left edge
        channels_of = {}
        for channel, entries in enumerate(stubs):
            for _, _, stub in entries:
                channels_of.setdefault(stub.net, set()).add(channel)
        left_edge = min(um(area.left) for area in row_boxes)
        risers = {}
        for net in sorted(net for net, used in channels_of.items() if len(used) > 1):
            risers[net] = left_edge - MARGIN_ROW - RISER_PITCH * (len(risers) + 0.5)
        self.risers = sorted(risers)

        # stubs of one channel never share an x on one metal
        for channel, entries in enumerate(stubs):
            spans = []
            for _, pin, stub in entries:
                for metal, width in FOOTPRINT[stub.metal].items():
                    spans.append((stub.x - width / 2, stub.x + width / 2, metal, stub.net))
            for net, x in risers.items():
                if channel in channels_of[net]:
                    spans.append((x - STUB_M2 / 2, x + STUB_M2 / 2, "Metal2", net))
            spans.sort()
            for k, first in enumerate(spans):
                for second in spans[k + 1:]:
                    if second[0] > first[1] + 2:
                        break
                    if first[2] == second[2] and first[3] != second[3]:
                        if second[0] - first[1] < SPACE[first[2]]:
                            raise SystemExit(f"{self.name}: stubs of {first[3]} and {second[3]} "
                                             f"meet near x = {first[0]:.2f} in channel {channel}")

        # tracks, packed by left edge
        tracks = []
        for channel, entries in enumerate(stubs):
            extents = {}
            for _, _, stub in entries:
                low, high = extents.get(stub.net, (stub.x, stub.x))
                extents[stub.net] = (min(low, stub.x), max(high, stub.x))
            for net, x in risers.items():
                if channel in channels_of[net]:
                    low, high = extents[net]
                    extents[net] = (min(low, x), max(high, x))
            for net, (low, high) in extents.items():
                if high - low < TRACK_MIN:
                    extents[net] = (low - TRACK_MIN / 2, high + TRACK_MIN / 2)
            lanes = []
            assigned = {}
            for net, (low, high) in sorted(extents.items(), key=lambda item: item[1]):
                for lane, last in enumerate(lanes):
                    if low > last + 1.0:
                        lanes[lane] = high
                        assigned[net] = lane
                        break
                else:
                    assigned[net] = len(lanes)
                    lanes.append(high)
            tracks.append((extents, assigned, len(lanes)))

        # heights: channel k lies below row k
        y = 0.0
        row_shift = []
        track_y = []
        for channel in range(channel_count):
            extents, assigned, lanes = tracks[channel]
            below = self.rows[channel - 1][1] if channel > 0 else False
            above = self.rows[channel][1] if channel < len(self.rows) else False
            ys = {}
            if lanes:
                y += MARGIN_CAP if below else MARGIN_ROW
                for net, lane in assigned.items():
                    ys[net] = y + TRACK_PITCH * lane + TRACK_WIDTH / 2
                y += TRACK_PITCH * (lanes - 1) + TRACK_WIDTH
                y += MARGIN_CAP if above else MARGIN_ROW
            elif 0 < channel < len(self.rows):
                y += 2 * GAP
            track_y.append(ys)
            if channel < len(self.rows):
                area = row_boxes[channel]
                row_shift.append(y - um(area.bottom))
                y += um(area.height())

        # parts
        top = self.cell
        for index, (parts, _) in enumerate(self.rows):
            dy = row_shift[index]
            for part in parts:
                part.moved(0, dy)
                for cell, trans in part.insts:
                    top.insert(db.CellInstArray(cell.cell_index(), trans))
                for layer, shape in part.shapes:
                    top.shapes(kit.index[layer]).insert(shape)
                for net, layer, shape in part.labels:
                    self.label(net, layer, shape)
                if part.anchor is not None:
                    self.anchors[part.name] = part.anchor
        for channel in range(channel_count):
            shift_below = row_shift[channel - 1] if channel > 0 else 0.0
            shift_above = row_shift[channel] if channel < len(self.rows) else 0.0
            for part, pin, stub in stubs[channel]:
                stub.y_pin += shift_below if pin.side == "up" else shift_above
                self.stub(pin, stub, track_y[channel][stub.net])

        # tracks and risers
        for channel, (extents, assigned, _) in enumerate(tracks):
            for net, (low, high) in extents.items():
                y_track = track_y[channel][net]
                top.shapes(kit.index["Metal3"]).insert(
                    box(low - 0.4, y_track - TRACK_WIDTH / 2, high + 0.4, y_track + TRACK_WIDTH / 2))
        for net, x in risers.items():
            ys = [track_y[channel][net] for channel in sorted(channels_of[net])]
            top.shapes(kit.index["Metal2"]).insert(
                box(x - STUB_M2 / 2, min(ys) - 0.35, x + STUB_M2 / 2, max(ys) + 0.35))
            for y_track in ys:
                top.insert(db.CellInstArray(kit.via("Metal2", "Metal3", 1, 2).cell_index(),
                                            db.Trans(nm(x), nm(y_track))))

        # wells, one for each MOS group whose bulk is its source
        for parts, _ in self.rows:
            for part in parts:
                if part.well is not None:
                    area = db.Box()
                    for cell, trans in part.insts:
                        area += cell.bbox().transformed(trans)
                    top.shapes(kit.index["NWell"]).insert(area)

        # ports
        labelled = {label[0] for parts, _ in self.rows for part in parts for label in part.labels}
        for net in self.ports:
            if net in labelled:
                continue
            for channel, (extents, _, _) in enumerate(tracks):
                if net in extents:
                    low, _ = extents[net]
                    y_track = track_y[channel][net]
                    self.label(net, "Metal3pin",
                               box(low - 0.4, y_track - TRACK_WIDTH / 2,
                                   low + 0.4, y_track + TRACK_WIDTH / 2))
                    break
            else:
                raise SystemExit(f"{self.name}: port {net} reaches no metal")
        return self.cell

    def label(self, net, layer, shape):
        index = self.kit.index[layer]
        self.cell.shapes(index).insert(shape)
        self.cell.shapes(index).insert(db.Text(net, db.Trans(shape.center().x, shape.center().y)))

    def stub(self, pin, stub, y_track):
        kit = self.kit
        top = self.cell
        up = y_track > stub.y_pin
        x = stub.x
        if pin.metal == "Metal1":
            tall = pin.area.height() > pin.area.width()
            if pin.via is not None:
                y_via = um(pin.area.center().y)
                via = kit.via("Metal1", "Metal2", *pin.via)
            elif tall:
                y_via = um(pin.area.top) - 0.4 if up else um(pin.area.bottom) + 0.4
                via = kit.via("Metal1", "Metal2", 1, 2)
            else:
                y_via = um(pin.area.center().y)
                wide = um(pin.area.width()) >= 0.8
                via = kit.via("Metal1", "Metal2", 2 if wide else 1, 1)
            top.insert(db.CellInstArray(via.cell_index(), db.Trans(nm(x), nm(y_via))))
            start = y_via
            metal, width = "Metal2", STUB_M2
            landing = kit.via("Metal2", "Metal3", 1, 2)
            reach = 0.35
        elif pin.metal == "Metal2":
            start = um(pin.area.center().y)
            metal, width = "Metal2", STUB_M2
            landing = kit.via("Metal2", "Metal3", 1, 2)
            reach = 0.35
        elif pin.metal == "Metal5":
            start = um(pin.area.top) - PAD_EDGE if up else um(pin.area.bottom) + PAD_EDGE
            metal, width = "Metal5", STUB_M5
            landing = kit.pcell("via_stack", b_layer="Metal3", t_layer="Metal5",
                                vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)
            reach = 0.35
        else:
            start = um(pin.area.top) - PAD_EDGE if up else um(pin.area.bottom) + PAD_EDGE
            metal, width = "TopMetal1", STUB_TOP
            landing = kit.pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1",
                                vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)
            reach = 1.0
        end = y_track + (reach if up else -reach)
        top.shapes(kit.index[metal]).insert(box(x - width / 2, start, x + width / 2, end))
        top.insert(db.CellInstArray(landing.cell_index(), db.Trans(nm(x), nm(y_track))))


# ----------------------------------------------------------------------------
# Floorplans
# ----------------------------------------------------------------------------

def draw_driver(kit):
    cell = Builder(kit, "driver")
    n, s = cell.nets, cell.size
    pair = npn_pair(kit, ["xq1", "xq2"], [n("xq1"), n("xq2")], [s("xq1"), s("xq2")],
                    turn=True, emitter_side="down")
    cell.row(left=[resistor(kit, "xrs1", n("xrs1"), s("xrs1"), turn=True),
                   substrate_tap(kit, "tap_left", 2, "down"),
                   resistor(kit, "xrbl", n("xrbl"), s("xrbl"), turn=True),
                   resistor(kit, "xrret", n("xrret"), s("xrret"), flip=True)],
             right=[pair,
                    resistor(kit, "xrs2", n("xrs2"), s("xrs2"), turn=True),
                    substrate_tap(kit, "tap_right", 2, "down"),
                    resistor(kit, "xrdm", n("xrdm"), s("xrdm")),
                    resistor(kit, "xrf", n("xrf"), s("xrf")),
                    resistor(kit, "xrcf", n("xrcf"), s("xrcf"), flip=True)])
    cell.row(centre=capacitor(kit, "xcin", n("xcin"), s("xcin"), "down"),
             left=[capacitor(kit, "xcs1", n("xcs1"), s("xcs1"), "down"),
                   capacitor(kit, "xcret", n("xcret"), s("xcret"), "down"),
                   capacitor(kit, "xcbd", n("xcbd"), s("xcbd"), "down")],
             right=[capacitor(kit, "xcs2", n("xcs2"), s("xcs2"), "down"),
                    capacitor(kit, "xcdm", n("xcdm"), s("xcdm"), "down"),
                    capacitor(kit, "xcf", n("xcf"), s("xcf"), "down"),
                    capacitor(kit, "xcfd", n("xcfd"), s("xcfd"), "down")],
             cap_row="down")
    return cell


def draw_output(kit):
    cell = Builder(kit, "output")
    n, s = cell.nets, cell.size
    cell.row(left=[],
             right=[capacitor(kit, "xcis", n("xcis"), s("xcis"), "up"),
                    capacitor(kit, "xcret", n("xcret"), s("xcret"), "up")],
             cap_row="up")
    pair = npn_pair(kit, ["xq1", "xq2"], [n("xq1"), n("xq2")], [s("xq1"), s("xq2")],
                    turn=False, emitter_side=None)
    cell.row(left=[substrate_tap(kit, "tap_left", 2, "down")],
             right=[pair,
                    substrate_tap(kit, "tap_right", 2, "down"),
                    resistor(kit, "xrbl", n("xrbl"), s("xrbl"), turn=True, side="down"),
                    resistor(kit, "xrret", n("xrret"), s("xrret")),
                    resistor(kit, "xrf", n("xrf"), s("xrf"), turn=True),
                    resistor(kit, "xrcf", n("xrcf"), s("xrcf"), flip=True)])
    cell.row(left=[],
             right=[capacitor(kit, "xct", n("xct"), s("xct"), "down"),
                    capacitor(kit, "xco", n("xco"), s("xco"), "down"),
                    capacitor(kit, "xcb", n("xcb"), s("xcb"), "down"),
                    capacitor(kit, "xcf", n("xcf"), s("xcf"), "down"),
                    capacitor(kit, "xcfd", n("xcfd"), s("xcfd"), "down")],
             cap_row="down")
    return cell


def mirror_order(counts):
    """Unit sequence whose halves mirror, so each device's centroid is the middle."""
    half = {name: count // 2 for name, count in counts.items()}
    total = max(1, sum(half.values()))
    placed = {name: 0 for name in half}
    sequence = []
    for step in range(sum(half.values())):
        name = max(half, key=lambda key: (half[key] * (step + 1) / total - placed[key], half[key]))
        placed[name] += 1
        sequence.append(name)
    middle = [name for name, count in counts.items() if count % 2]
    return list(reversed(sequence)) + middle + sequence


def draw_bias(kit):
    cell = Builder(kit, "bias")
    n, s = cell.nets, cell.size
    def units(names, unit):
        counts = {name: s(name)["ng"] // unit for name in names}
        return [(name, n(name), s(name), unit) for name in mirror_order(counts)]

    # one 19 um finger is the mirror's unit: the tallest PMOS finger whose far
    # end stays within the 20 um latch-up distance of the tie strip below it
    nmos = mos_group(kit, "input", units(["xmn0", "xmn1"], 2), "nmos", "iref")
    mirror = mos_group(kit, "mirror", units(["xmp0", "xmp1", "xmp2", "xmp3", "xmp4"], 1), "pmos", "pg")
    helper_drv = mos_group(kit, "xmhd", [("xmhd", n("xmhd"), s("xmhd"), s("xmhd")["ng"])],
                           "pmos", n("xmhd")[1], end_gate=True)
    helper_out = mos_group(kit, "xmho", [("xmho", n("xmho"), s("xmho"), s("xmho")["ng"])],
                           "pmos", n("xmho")[1], end_gate=True)
    reference_drv = single_npn(kit, "xqrd", n("xqrd"), s("xqrd"), "up")
    reference_out = single_npn(kit, "xqro", n("xqro"), s("xqro"), "up")
    # Both rows end at the right edge, which faces the output stage, so the
    # output reference and its ballast sit next to the output devices. Each
    # line's decoupling capacitor ends the row on the side of its stage.
    top = [reference_drv,
           resistor(kit, "xrbd", n("xrbd"), s("xrbd"), flip=True),
           substrate_tap(kit, "tap_drv", 2, "up"),
           nmos, mirror, helper_drv, helper_out,
           substrate_tap(kit, "tap_out", 2, "up"),
           reference_out,
           resistor(kit, "xrbo", n("xrbo"), s("xrbo"), flip=True)]
    caps = [capacitor(kit, "xcbd", n("xcbd"), s("xcbd"), "down"),
            capacitor(kit, "xccd", n("xccd"), s("xccd"), "down"),
            capacitor(kit, "xcco", n("xcco"), s("xcco"), "down"),
            capacitor(kit, "xcbo", n("xcbo"), s("xcbo"), "down")]
    cell.row(left=list(reversed(top)), right=[])
    cell.row(left=list(reversed(caps)), right=[], cap_row="down")
    return cell


# ----------------------------------------------------------------------------
# Core and pictures
# ----------------------------------------------------------------------------

def write_cell(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    layout.write(path, options)


def picture(path_gds, path_png, width=900):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(path_gds, "sg13g2")
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    area = view.active_cellview().cell.bbox()
    height = int(width * area.height() / area.width()) + 20
    view.save_image(path_png, width, max(120, min(height, 1200)))


def main():
    pictures = "--pictures" in sys.argv[1:]
    layout = db.Layout()
    layout.dbu = DBU
    kit = Kit(layout)
    out = os.path.join(ROOT, "build", "layout")
    os.makedirs(out, exist_ok=True)
    builders = [draw_driver(kit), draw_output(kit), draw_bias(kit)]
    cells = {builder.name: builder.build() for builder in builders}
    anchors = {builder.name: builder.anchors for builder in builders}

    # core: bias beside the output pair, driver to the left
    core = layout.create_cell("core")
    bias_box, output_box = cells["bias"].bbox(), cells["output"].bbox()
    reference = anchors["bias"]["xqro"]
    pair = anchors["output"]["xq1_xq2"]
    dx_out = um(bias_box.right) + 2.0 - um(output_box.left)
    dy_out = reference[1] - pair[1]
    driver_box = cells["driver"].bbox()
    dx_drv = um(bias_box.left) - 20.0 - um(driver_box.right)
    for name, dx, dy in (("bias", 0, 0), ("output", dx_out, dy_out), ("driver", dx_drv, 0)):
        core.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(nm(dx), nm(dy))))

    spacing = abs(pair[0] + dx_out - reference[0])
    print(f"output reference to the output pair's centre: {spacing:.2f} um")

    for name, cell in list(cells.items()) + [("core", core)]:
        path = os.path.join(out, name + ".gds")
        write_cell(layout, cell, path)
        if pictures:
            picture(path, os.path.join(ROOT, "doc", f"layout_{name}.png"))
        area = cell.bbox()
        risers = next((builder.risers for builder in builders if builder.name == name), [])
        print(f"{name:8s} {um(area.width()):8.1f} x {um(area.height()):7.1f} um"
              + (f", risers {' '.join(risers)}" if risers else ""))


if __name__ == "__main__":
    main()
