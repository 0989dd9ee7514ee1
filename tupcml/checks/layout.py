"""Matched-array layout check"""

import argparse
import itertools
import json
import math
import re
import sys
from collections import Counter
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from .. import ROOT

ACTIV = (1, 0)
PSD = (14, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
POLYRES = (128, 0)
EMWIND = (33, 0)
PIN_DATATYPE = 2
LABEL_DATATYPE = 25
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}
VIAS = {"Via1": (19, "Metal1", "Metal2"), "Via2": (29, "Metal2", "Metal3"),
        "Via3": (49, "Metal3", "Metal4"), "Via4": (66, "Metal4", "Metal5")}

KINDS = ("rppd", "npn13G2", "nmos")
TAPS = ("ptap1", "ntap1")
MARKINGS = {"rppd": "PolyRes 128/0", "npn13G2": "EmWind 33/0", "nmos": "a channel (Activ under GatPoly) without pSD"}

CENTROID_LIMIT_UM = Fraction(10, 1000)
# Activ under pSD is closed by this much before holes are searched again, so a ring with a gap
# narrower than twice the value still forms an array (whose ring check fails).
GAP_SEARCH_UM = 0.5
# rppd units outside rings form one row up to this gap between outlines. The load array leaves
# 3 um between unit bodies for its routing channel, and a dummy further off than a few um no longer
# gives the end unit the surroundings of the inner units.
ROW_GAP_UM = Fraction(5)
# Only two-terminal devices can be read as units of one resistor in series.
SERIES_KINDS = ("rppd",)

LENGTH_DEFINITION = ("wire length on a metal is half the perimeter of the net's merged shapes on that metal, "
                     "clipped to the ring's outer outline")

DEFAULT_GDS = str(ROOT / "build" / "gds" / "{cell}.gds")
DEFAULT_OUT = str(ROOT / "build" / "check")


class CheckError(RuntimeError):
    pass


def kind_of(cell_name):
    return re.fullmatch(r"(.+?)(\$\d+)?", cell_name).group(1)


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"{path} is not a readable layout ({str(error).splitlines()[0]})") from None
    if layout.cells() == 0:
        raise CheckError(f"{path} holds no cell")
    return layout


def shape_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def pin_boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = set()
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            box = shape.bbox().transformed(shapes.trans())
            found.add((box.left, box.bottom, box.right, box.top))
        shapes.next()
    return [db.Box(*corners) for corners in sorted(found)]


def um(value, dbu):
    return round(value * dbu, 5)


def box_um(box, dbu):
    return [um(box.left, dbu), um(box.bottom, dbu), um(box.right, dbu), um(box.top, dbu)]


def text_box(box, dbu):
    left, bottom, right, top = box_um(box, dbu)
    return f"({left:g}, {bottom:g}; {right:g}, {top:g}) um"


class Device:
    def __init__(self, kind, cell, trans, outline):
        self.kind, self.cell, self.trans, self.outline = kind, cell, trans, outline
        self.name = None
        # (role, label, layer, points); rppd has two terminals of one role, its ends
        self.terminals = []
        # the pin boxes of each terminal, in the cell's coordinates (rppd and npn13G2 only)
        self.boxes = []
        self.nets = []
        self.problems = []
        # nmos only: Activ in the top cell's coordinates, fingers and diffusion strips along the stack
        self.activ = None
        self.axis = None
        self.line2 = None
        self.fingers = []
        self.strips = []
        self.active = []

    @property
    def centre2(self):
        """Outline centre in half database units, so that it stays an integer."""
        return (self.outline.left + self.outline.right, self.outline.bottom + self.outline.top)

    @property
    def parsed(self):
        return not self.problems

    @property
    def dummy(self):
        if self.kind == "nmos":
            return not self.active
        keys = set(self.nets)
        return len(keys) == 1 and len(next(iter(keys))) == 1

    def signature(self):
        return (self.kind, tuple(sorted((terminal[0], key) for terminal, key in zip(self.terminals, self.nets))))


def describe(layout, child, device):
    """Confirm the device by its marking and find its terminals in the cell's own coordinates."""
    kind = device.kind
    if kind == "rppd":
        confirmed = not shape_region(layout, child, POLYRES).is_empty()
    elif kind == "npn13G2":
        confirmed = not shape_region(layout, child, EMWIND).is_empty()
    else:
        channel = shape_region(layout, child, ACTIV) & shape_region(layout, child, GATPOLY)
        confirmed = not channel.is_empty() and (channel & shape_region(layout, child, PSD)).is_empty()
    if not confirmed:
        device.problems.append(f"{child.name} lacks {MARKINGS[kind]}")

    metal1 = sorted(pin_boxes(layout, child, (METALS["Metal1"], PIN_DATATYPE)), key=lambda b: (b.center().y, b.center().x))
    if kind == "rppd":
        if len(metal1) != 2:
            device.problems.append(f"{child.name} has {len(metal1)} Metal1 pins, not 2")
            return
        device.terminals = [("end", "lower end", "Metal1", [metal1[0]]), ("end", "upper end", "Metal1", [metal1[1]])]
    elif kind == "npn13G2":
        metal2 = pin_boxes(layout, child, (METALS["Metal2"], PIN_DATATYPE))
        if len(metal1) != 2 or len(metal2) != 1:
            device.problems.append(f"{child.name} has {len(metal1)} Metal1 and {len(metal2)} Metal2 pins, not 2 and 1")
            return
        device.terminals = [("base", "base", "Metal1", [metal1[0]]), ("collector", "collector", "Metal1", [metal1[1]]),
                            ("emitter", "emitter", "Metal2", metal2)]
    else:
        # The nmos terminals are traced finger by finger once the nets are known.
        device.activ = shape_region(layout, child, ACTIV).transformed(device.trans).merged()
        return
    device.boxes = [[box.transformed(device.trans) for box in boxes] for _, _, _, boxes in device.terminals]
    device.terminals = [(role, label, layer, [device.trans * box.center() for box in boxes])
                        for role, label, layer, boxes in device.terminals]


def collect(layout, cell):
    """Every device, tap and other leaf instance under the cell, each with its outline in the cell's coordinates."""
    devices, taps, others = [], [], []

    def walk(parent, trans):
        for instance in parent.each_inst():
            child = layout.cell(instance.cell_index)
            kind = kind_of(child.name)
            for element in instance.cell_inst.each_cplx_trans():
                placed = trans * element
                outline = child.bbox().transformed(placed)
                if kind in KINDS:
                    device = Device(kind, child.name, placed, outline)
                    describe(layout, child, device)
                    devices.append(device)
                elif kind in TAPS:
                    taps.append((child.name, outline))
                elif child.child_cells() > 0:
                    walk(child, placed)
                else:
                    others.append((child.name, outline))

    walk(cell, db.ICplxTrans())

    # number devices per kind, bottom up and then left to right
    for kind in KINDS:
        of_kind = sorted((d for d in devices if d.kind == kind), key=lambda d: (d.centre2[1], d.centre2[0]))
        for number, device in enumerate(of_kind, 1):
            device.name = f"{kind} #{number}"
    devices.sort(key=lambda d: (KINDS.index(d.kind), int(d.name.split("#")[1])))
    return devices, taps, others


class Nets:
    """Connectivity of a flattened copy of the cell through the metals, vias and MOS gate poly."""

    def __init__(self, layout, cell):
        flat = db.Layout()
        flat.dbu = layout.dbu
        top = flat.create_cell(cell.name)
        top.copy_tree(cell)
        top.flatten(-1, True)

        # fold pin shapes into their drawing layers
        for number in list(METALS.values()) + [GATPOLY[0]]:
            top.shapes(flat.layer(number, 0)).insert(top.shapes(flat.layer(number, PIN_DATATYPE)))

        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
        l2n.threads = 1
        self.layers = {}
        for name, number in METALS.items():
            metal = l2n.make_polygon_layer(flat.layer(number, 0), name)
            labels = l2n.make_text_layer(flat.layer(number, LABEL_DATATYPE), f"{name}.label")
            l2n.connect(metal)
            l2n.connect(metal, labels)
            self.layers[name] = metal
        for name, (number, lower, upper) in VIAS.items():
            cut = l2n.make_polygon_layer(flat.layer(number, 0), name)
            l2n.connect(cut)
            l2n.connect(self.layers[lower], cut)
            l2n.connect(cut, self.layers[upper])
            self.layers[name] = cut

        # Gates are traced through GatPoly and Cont to Metal1. The rppd body under PolyRes is cut out
        # to keep the resistor's two ends apart.
        poly = l2n.make_polygon_layer(flat.layer(*GATPOLY), "GatPoly.drawn") - \
            l2n.make_polygon_layer(flat.layer(*POLYRES), "PolyRes")
        l2n.register(poly, "GatPoly")
        contact = l2n.make_polygon_layer(flat.layer(*CONT), "Cont")
        l2n.connect(poly)
        l2n.connect(contact)
        l2n.connect(poly, contact)
        l2n.connect(contact, self.layers["Metal1"])
        self.layers["GatPoly"] = poly
        self.layers["Cont"] = contact

        l2n.extract_netlist()
        self.nets = {}
        self.names = {}

    def probe(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], point)
        if net is None:
            return None
        self.nets[net.cluster_id] = net
        return net.cluster_id

    def name_all(self, devices):
        """Name each net by its labels, or else by the first device terminal on it."""
        names = {}
        for key, net in self.nets.items():
            if net.name:
                names[key] = net.name
        for device in devices:
            for (role, label, layer, points), keys in zip(device.terminals, device.nets):
                for key in keys:
                    names.setdefault(key, f"{label} of {device.name}")
        # two nets that carry one label are still two nets
        seen = Counter()
        for key in sorted(names):
            seen[names[key]] += 1
            if seen[names[key]] > 1:
                names[key] = f"{names[key]} [{seen[names[key]]}]"
        self.names = names

    def name(self, keys):
        return "+".join(self.names.get(key, f"${key}") for key in keys)

    def labelled(self, key):
        return bool(self.nets[key].name)

    def contacts_within(self, key, boxes):
        """True when every Cont of the net lies inside the boxes."""
        cuts = self.l2n.shapes_of_net(self.nets[key], self.layers["Cont"], True)
        for box in boxes:
            cuts -= db.Region(box)
        return cuts.is_empty()

    def measure(self, key, outline):
        """Per metal the merged shapes' perimeter and area, per via layer the cut count, all inside outline (dbu)."""
        net = self.nets[key]
        figures = {}
        for name in METALS:
            shapes = (self.l2n.shapes_of_net(net, self.layers[name], True) & outline).merged()
            figures[name] = (shapes.perimeter(), shapes.area())
        for name in VIAS:
            cuts = (self.l2n.shapes_of_net(net, self.layers[name], True) & outline).merged()
            figures[name] = cuts.count()
        return figures


def along(box, axis):
    return (box.left, box.right) if axis == 0 else (box.bottom, box.top)


def trace_fingers(device, nets, poly, contacts):
    """Find the fingers of an nmos (GatPoly over its Activ) and the diffusion strips between them."""
    channels = (device.activ & poly).merged()
    diffusion = (device.activ - poly).merged()
    if channels.is_empty():
        device.problems.append("no GatPoly crosses its Activ")
        return

    # find the stack's axis, where the Activ reaches past the outer fingers
    outline, hull = device.activ.bbox(), channels.bbox()
    beyond = (outline.left < hull.left or outline.right > hull.right,
              outline.bottom < hull.bottom or outline.top > hull.top)
    if beyond[0] == beyond[1]:
        device.problems.append("its Activ does not reach past its outer fingers along one axis only")
        return
    axis = 0 if beyond[0] else 1

    # check that fingers and strips alternate, a strip at both ends
    fingers = sorted(channels.each(), key=lambda p: along(p.bbox(), axis))
    strips = sorted(diffusion.each(), key=lambda p: along(p.bbox(), axis))
    if len(strips) != len(fingers) + 1:
        device.problems.append(f"{len(fingers)} fingers but {len(strips)} diffusion strips")
        return
    sequence = [strips[0]] + [piece for pair in zip(fingers, strips[1:]) for piece in pair]
    spans = [along(piece.bbox(), axis) for piece in sequence]
    if any(first[1] > second[0] for first, second in zip(spans, spans[1:])):
        device.problems.append("its fingers and diffusion strips do not alternate along the stack")
        return
    device.axis = axis
    device.line2 = hull.bottom + hull.top if axis == 0 else hull.left + hull.right

    # probe the gate of each finger
    for number, finger in enumerate(fingers, 1):
        point = finger.bbox().center()
        key = nets.probe("GatPoly", point) if finger.inside(point) else None
        if key is None:
            device.problems.append(f"finger {number} of {len(fingers)}: no gate net found at its centre")
        device.fingers.append({"gate": key, "point": point})

    # probe each strip through the Metal1 over its contacts
    cuts = (contacts & device.activ).merged()
    for number, strip in enumerate(strips, 1):
        points = [cut.bbox().center() for cut in cuts.interacting(db.Region(strip)).each()]
        keys = [nets.probe("Metal1", point) for point in points]
        if not points:
            device.problems.append(f"diffusion strip {number} of {len(strips)} has no Cont")
        elif None in keys:
            device.problems.append(f"a Cont on diffusion strip {number} of {len(strips)} has no Metal1")
        device.strips.append({"nets": tuple(sorted({key for key in keys if key is not None})), "points": points})
    if device.problems:
        device.fingers, device.strips = [], []


def blocked(first, second, axis, blockers):
    """True when a tap or another device stands in the gap between two stacks on one line."""
    start, end = along(first.activ.bbox(), axis)[1], along(second.activ.bbox(), axis)[0]
    if start >= end:
        return False
    low = max(along(first.activ.bbox(), 1 - axis)[0], along(second.activ.bbox(), 1 - axis)[0])
    high = min(along(first.activ.bbox(), 1 - axis)[1], along(second.activ.bbox(), 1 - axis)[1])
    gap = db.Box(start, low, end, high) if axis == 0 else db.Box(low, start, high, end)
    for owner, box in blockers:
        if owner is first or owner is second:
            continue
        common = box & gap
        if not common.empty() and common.area() > 0:
            return True
    return False


def finger_rows(devices, blockers):
    """Rows of nmos fingers: one device's own stack, joined by stacks that continue it on the same line."""
    lines = {}
    for device in devices:
        if device.kind == "nmos" and device.fingers:
            lines.setdefault((device.axis, device.line2), []).append(device)
    rows = []
    for (axis, _), group in lines.items():
        group.sort(key=lambda d: along(d.activ.bbox(), axis))
        rows.append([group[0]])
        for device in group[1:]:
            if blocked(rows[-1][-1], device, axis, blockers):
                rows.append([device])
            else:
                rows[-1].append(device)
    rows.sort(key=lambda row: devices.index(row[0]))
    return [judge_row(row) for row in rows]


def judge_row(row):
    """Mark the end fingers that are dummies and the active fingers of every device in the row."""
    entries = [(device, index) for device in row for index in range(len(device.fingers))]

    def gate(entry):
        return entry[0].fingers[entry[1]]["gate"]

    def strip(entry, side):
        return entry[0].strips[entry[1] + side]["nets"]

    def shorted(entry):
        return strip(entry, 0) == (gate(entry),) == strip(entry, 1)

    # An end finger is a dummy when its gate is tied to its outer strip and is no gate of the
    # active fingers. A diode-connected finger next to its drain is tied but not a dummy.
    active_gates = {gate(entry) for entry in entries[1:-1] if not shorted(entry)}
    ends = []
    for entry, side in ((entries[0], 0), (entries[-1], 1)):
        tied = strip(entry, side) == (gate(entry),)
        ends.append({"entry": entry, "gate": gate(entry), "outer": strip(entry, side), "tied": tied,
                     "dummy": tied and gate(entry) not in active_gates})
    dummies = {end["entry"] for end in ends if end["dummy"]}
    for device in row:
        device.active = [index for index in range(len(device.fingers))
                         if (device, index) not in dummies and not shorted((device, index))]
        set_terminals(device)
    gates = sorted({device.fingers[index]["gate"] for device in row for index in device.active})
    return {"devices": row, "axis": row[0].axis, "line2": row[0].line2, "fingers": len(entries),
            "active": sum(len(device.active) for device in row), "gates": gates, "ends": ends}


def set_terminals(device):
    """Gate and the two S/D strip sets of the active fingers; a dummy device keeps every finger."""
    fingers = device.active or range(len(device.fingers))
    strips = sorted({index + side for index in fingers for side in (0, 1)})
    device.terminals = [("gate", "gate", "GatPoly", [device.fingers[index]["point"] for index in fingers])]
    device.nets = [tuple(sorted({device.fingers[index]["gate"] for index in fingers}))]
    # source and drain can't be told apart in the layout, so the strips are split by parity only
    for parity in (0, 1):
        chosen = [index for index in strips if index % 2 == parity]
        label = f"S/D strip {chosen[0] + 1}" if chosen else "S/D"
        device.terminals.append(("S/D", label, "Metal1", [point for index in chosen for point in device.strips[index]["points"]]))
        device.nets.append(tuple(sorted({key for index in chosen for key in device.strips[index]["nets"]})))


class Ring:
    def __init__(self, polygon, closed, gaps=()):
        self.closed, self.gaps = closed, list(gaps)
        self.hull = db.Polygon(list(polygon.each_point_hull()))
        self.region = db.Region(polygon)
        self.hull_region = db.Region(self.hull)
        self.holes = []
        self.hole_region = db.Region()

    def with_holes(self, holes):
        self.holes = list(holes)
        self.hole_region = db.Region()
        for hole in self.holes:
            self.hole_region.insert(hole)
        self.hole_region.merge()
        return self

    @property
    def hole_box(self):
        return self.hole_region.bbox()

    def holds(self, box):
        return (db.Region(box) - self.hole_region).is_empty()

    def touches(self, box):
        return not (db.Region(box) & self.hole_region).is_empty()


def find_rings(layout, cell, devices):
    """Closed rings from Activ under pSD, and rings that close only when gaps up to the search width are bridged.

    A ring with tap strips across it has several holes; they all belong to one array.
    """
    region = (shape_region(layout, cell, ACTIV) & shape_region(layout, cell, PSD)).merged()

    def holes_of(polygons):
        for polygon in polygons.each():
            # the npn13G2 draws its own ring, which is part of the device
            if any(polygon.bbox().inside(device.outline) for device in devices):
                continue
            if polygon.holes():
                yield polygon, [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]

    closed = [Ring(polygon, True).with_holes(holes) for polygon, holes in holes_of(region)]

    step = round(GAP_SEARCH_UM / layout.dbu)
    bridged = region.sized(step).sized(-step).merged()
    opened = []
    for polygon, holes in holes_of(bridged):
        ring = Ring(polygon, False).with_holes(holes)
        # a closed ring comes out of the bridging again, with its hole no larger
        if any((ring.hole_region - other.hole_region).is_empty() and not ring.region.interacting(other.region).is_empty()
               for other in closed):
            continue
        outside = db.Region(ring.hull.bbox().enlarged(1, 1)) - ring.hull_region
        pieces = (ring.region - region).merged()
        ring.gaps = [piece.bbox() for piece in pieces.interacting(ring.hole_region).interacting(outside).each()]
        opened.append(ring)
    return closed, opened


def multiset_pairs(first, second):
    """Pair the nets of one terminal role that differ between two matched devices."""
    common = Counter(first) & Counter(second)
    rest_first = sorted((Counter(first) - common).elements())
    rest_second = sorted((Counter(second) - common).elements())
    return list(zip(rest_first, rest_second))


class Report:
    def __init__(self, cell, gds):
        self.cell, self.gds = cell, str(gds)
        self.checks = []
        self.notes = []
        self.arrays = []
        self.outside = {}
        self.dbu = None

    def add(self, check, passed, text, where=None):
        line = f"{'PASS' if passed else 'FAIL'} {self.cell}{' ' + where if where else ''} {check}: {text}"
        print(line, flush=True)
        self.checks.append({"check": check, "where": where, "pass": bool(passed), "line": line})
        return passed

    def note(self, check, text, where=None):
        """Print a figure that is not judged; it never counts as a pass."""
        line = f"INFO {self.cell}{' ' + where if where else ''} {check}: {text}"
        print(line, flush=True)
        self.notes.append({"check": check, "where": where, "line": line})

    @property
    def passed(self):
        return bool(self.checks) and all(check["pass"] for check in self.checks)

    def as_dict(self):
        return {"cell": self.cell, "gds": self.gds, "dbu_um": self.dbu, "length_definition": LENGTH_DEFINITION,
                "centroid_limit_nm": float(CENTROID_LIMIT_UM * 1000), "arrays": self.arrays, "outside": self.outside,
                "checks": self.checks, "notes": self.notes, "verdict": "PASS" if self.passed else "FAIL"}


def terminal_names(device, nets):
    names = {}
    for (_, label, _, _), keys in zip(device.terminals, device.nets):
        names.setdefault(label, []).append(nets.name(keys))
    return {label: " and ".join(found) for label, found in names.items()}


def describe_row(row, nets, dbu):
    """The row's devices, finger count, active gate nets and both end fingers, and whether both ends are dummies."""
    sides = ("left", "right") if row["axis"] == 0 else ("bottom", "top")
    names = [device.name for device in row["devices"]]
    where = names[0] if len(names) == 1 else \
        f"{', '.join(names[:-1])} and {names[-1]} in one row at {'xy'[1 - row['axis']]} = {um(row['line2'] / 2, dbu):g} um"
    gates = [nets.name((key,)) for key in row["gates"]]
    active = f"{row['active']} active on gate{'s' if len(gates) > 1 else ''} {' and '.join(gates)}" if gates else "no active finger"
    parts, missing = [], []
    for side, end in zip(sides, row["ends"]):
        if end["dummy"]:
            verdict = "a dummy"
        elif end["tied"]:
            verdict = "not a dummy, its gate is on the active fingers' gate net"
        else:
            verdict = "not a dummy, its gate is not on its outer strip"
        owner = f" ({end['entry'][0].name})" if len(names) > 1 else ""
        parts.append(f"{side} finger{owner} gate {nets.name((end['gate'],))}, outer strip {nets.name(end['outer'])}, {verdict}")
        if not end["dummy"]:
            missing.append(side)
    text = f"{where}: {row['fingers']} fingers, {active}; " + "; ".join(parts)
    entry = {"devices": names, "stack_along": "xy"[row["axis"]], "line_um": um(row["line2"] / 2, dbu),
             "fingers": row["fingers"], "active": row["active"], "active_gates": gates,
             "ends": [{"side": side, "device": end["entry"][0].name, "gate": nets.name((end["gate"],)),
                       "outer_strip": nets.name(end["outer"]), "dummy": end["dummy"]} for side, end in zip(sides, row["ends"])]}
    return not missing, text, entry


def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def centroid_um(units, dbu):
    count = len(units)
    return [um(sum(d.centre2[axis] for d in units) / (2 * count), dbu) for axis in (0, 1)]


def terminal_counts(devices):
    """Device terminals on each net, nmos fingers and strips counted one by one."""
    counts = Counter()
    for device in devices:
        if device.kind == "nmos":
            keys = [finger["gate"] for finger in device.fingers] + [key for strip in device.strips for key in strip["nets"]]
        else:
            keys = [key for keys in device.nets for key in keys]
        counts.update(key for key in keys if key is not None)
    return counts


def series_chains(singles, counts, nets):
    """Chains of units joined end to end by nets without a label that reach no other terminal or contact."""
    ends = {}
    for device in singles:
        for keys in device.nets:
            if len(keys) == 1:
                ends.setdefault(keys[0], []).append(device)
    neighbours = {id(device): [] for device in singles}
    for key, touching in sorted(ends.items()):
        if len(touching) != 2 or counts[key] != 2 or nets.labelled(key):
            continue
        first, second = touching
        if first is second or not nets.contacts_within(key, [first.outline, second.outline]):
            continue
        neighbours[id(first)].append((key, second))
        neighbours[id(second)].append((key, first))

    # walk each chain from a unit with one link
    chains, seen = [], set()
    for device in singles:
        if id(device) in seen or len(neighbours[id(device)]) != 1:
            continue
        units, links, previous = [device], [], None
        seen.add(id(device))
        while True:
            step = [(key, other) for key, other in neighbours[id(units[-1])] if other is not previous]
            if not step:
                break
            key, other = step[0]
            previous = units[-1]
            units.append(other)
            links.append(key)
            seen.add(id(other))
        chains.append((units, links))
    loops = [device for device in singles if id(device) not in seen and neighbours[id(device)]]
    return chains, loops


def chain_ends(units, links):
    first = [keys for keys in units[0].nets if keys != (links[0],)]
    last = [keys for keys in units[-1].nets if keys != (links[-1],)]
    return first[0], last[0]


def judge_array(report, where, ring, members, crossing, unknown, taps, rows, nets, dbu, counts):
    data = {"name": where, "devices": [], "rows": [], "matched": [], "strings": [], "pairs": [], "centroids": [],
            "dummies": [], "taps": taps,
            "ring": {"closed": ring.closed, "outline_um": box_um(ring.hull.bbox(), dbu), "holes": len(ring.holes),
                     "hole_um": box_um(ring.hole_box, dbu), "gaps_um": [box_um(b, dbu) for b in ring.gaps],
                     "crossing": [d.name for d in crossing], "unknown": [{"cell": c, "outline_um": box_um(b, dbu)} for c, b in unknown]}}
    report.arrays.append(data)
    for device in members:
        entry = {"name": device.name, "cell": device.cell, "outline_um": box_um(device.outline, dbu),
                 "centre_um": [um(c / 2, dbu) for c in device.centre2], "dummy": device.parsed and device.dummy,
                 "terminals": terminal_names(device, nets), "problems": device.problems}
        if device.kind == "nmos":
            entry["fingers"] = len(device.fingers)
            entry["active_fingers"] = len(device.active)
        data["devices"].append(entry)

    # devices
    kinds = Counter(device.kind for device in members)
    problems = [f"{d.name}: {p}" for d in members for p in d.problems]
    problems += [f"unknown cell {c} at {text_box(b, dbu)}" for c, b in unknown]
    summary = ", ".join(f"{count} {kind}" for kind, count in sorted(kinds.items()))
    report.add("devices", not problems, f"{summary}; " + ("; ".join(problems) if problems else
               "each confirmed by its marking and its terminals found"), where)

    # matched devices and dummies
    parsed = [d for d in members if d.parsed]
    dummies = [d for d in parsed if d.dummy]
    data["dummies"] = [d.name for d in dummies]
    groups = {}
    for device in parsed:
        if not device.dummy:
            groups.setdefault(device.signature(), []).append(device)
    # Terminals are listed in the signature's order and routes compared in the unit's own order.
    candidates = [{"units": units, "roles": list(signature[1]), "links": [],
                   "route_roles": [(terminal[0], keys) for terminal, keys in zip(units[0].terminals, units[0].nets)]}
                  for signature, units in groups.items()]

    # join single units in series into strings of one unit cell
    singles = [units[0] for units in groups.values() if len(units) == 1 and units[0].kind in SERIES_KINDS]
    chains, loops = series_chains(singles, counts, nets)
    for units, links in chains:
        names = ", ".join(d.name for d in units)
        if len({d.cell for d in units}) > 1:
            report.note("strings", f"{names} are joined in series but are not of one unit cell "
                        f"({', '.join(sorted({d.cell for d in units}))}), so each is a device of its own", where)
            continue
        candidates = [c for c in candidates if c["units"][0] not in units]
        ends = [("end", keys) for keys in chain_ends(units, links)]
        candidates.append({"units": units, "roles": ends, "route_roles": ends, "links": links})
    if loops:
        report.note("strings", f"{', '.join(d.name for d in loops)} are joined in a closed loop, so each is a device of its own", where)

    matched = []
    candidates.sort(key=lambda c: min(members.index(d) for d in c["units"]))
    for index, candidate in enumerate(candidates, 1):
        units = candidate["units"]
        roles = {}
        for role, keys in candidate["roles"]:
            roles.setdefault(role, []).append(nets.name(keys))
        terminals = ", ".join(f"{role}{'s' if len(names) > 1 and role != 'S/D' else ''} {' and '.join(names)}"
                              for role, names in roles.items())
        series = bool(candidate["links"])
        matched.append({"name": f"M{index}", "kind": units[0].kind, "units": units, "terminals": terminals,
                        "route_roles": candidate["route_roles"], "series": series})
        data["matched"].append({"name": f"M{index}", "kind": units[0].kind, "units": [d.name for d in units],
                                "cells": sorted({d.cell for d in units}), "terminals": terminals, "series": series})
        if series:
            links = [nets.name((key,)) for key in candidate["links"]]
            data["strings"].append({"name": f"M{index}", "units": [d.name for d in units], "ends": list(roles["end"]),
                                    "links": links})
            report.note("strings", f"M{index}: {', '.join(d.name for d in units)} in series from {roles['end'][0]} "
                        f"to {roles['end'][1]}, joined by {', '.join(links)}", where)

    pairs = [(a, b) for a, b in itertools.combinations(matched, 2) if a["kind"] == b["kind"] and len(a["units"]) == len(b["units"])]
    listing = "; ".join(f"{m['name']} {len(m['units'])} x {m['kind']}{' in series' if m['series'] else ''} ({m['terminals']})"
                        for m in matched) or "none"
    if not matched:
        report.add("pairs", False, "no matched device, every unit is a dummy or none was found", where)
    elif not pairs:
        report.note("pairs", f"no two matched devices of one kind with equal unit counts, so there is no equal pair "
                    f"to compare; matched devices: {listing}", where)
        others = [(a, b) for a, b in itertools.combinations(matched, 2) if a["kind"] == b["kind"]]
        if not others:
            report.note("centroid", "no second matched device of the same kind, so there is no centroid distance", where)
        # centroids of unequal devices are printed only, each unit at its outline centre
        for a, b in others:
            centroids = [centroid_um(group["units"], dbu) for group in (a, b)]
            distance = math.hypot(centroids[0][0] - centroids[1][0], centroids[0][1] - centroids[1][1])
            data["centroids"].append({"devices": [a["name"], b["name"]], "units": [len(a["units"]), len(b["units"])],
                                      "centroids_um": centroids, "distance_um": round(distance, 6)})
            report.note("centroid", f"{a['name']} ({plural(len(a['units']), 'unit')}) at ({centroids[0][0]:g}, {centroids[0][1]:g}) um, "
                        f"{b['name']} ({plural(len(b['units']), 'unit')}) at ({centroids[1][0]:g}, {centroids[1][1]:g}) um, "
                        f"{distance:.3f} um apart (not judged)", where)
    else:
        mixed = [f"{a['name']}/{b['name']}" for a, b in pairs if len({d.cell for d in a["units"] + b["units"]}) > 1]
        text = ", ".join(f"{a['name']}/{b['name']}" for a, b in pairs)
        report.add("pairs", not mixed, f"{text}; matched devices: {listing}" +
                   (f"; unit cells differ within {', '.join(mixed)}" if mixed else ""), where)

    # (1) centroids
    limit = CENTROID_LIMIT_UM / Fraction(str(dbu))
    for a, b in pairs:
        count = len(a["units"])
        sums = [[sum(d.centre2[axis] for d in group["units"]) for axis in (0, 1)] for group in (a, b)]
        dx, dy = sums[0][0] - sums[1][0], sums[0][1] - sums[1][1]
        # the difference is (dx, dy) / (2 count) in dbu; compare its square exactly
        passed = Fraction(dx * dx + dy * dy) <= (2 * count * limit) ** 2
        difference_nm = math.hypot(dx, dy) / (2 * count) * dbu * 1000
        centroids = [[um(s / (2 * count), dbu) for s in sums[i]] for i in (0, 1)]
        entry = {"devices": [a["name"], b["name"]], "units": count, "centroids_um": centroids,
                 "difference_nm": round(difference_nm, 3), "centroid_pass": passed, "routes": []}
        data["pairs"].append(entry)
        report.add("centroid", passed, f"{a['name']} at ({centroids[0][0]:g}, {centroids[0][1]:g}) um, {b['name']} at "
                   f"({centroids[1][0]:g}, {centroids[1][1]:g}) um, {difference_nm:.1f} nm apart "
                   + ("(limit 10 nm)" if passed else "(over the 10 nm limit)"), where)

    # (2) dummies at both ends of every row, units for rppd and npn13G2 and fingers for nmos
    unit_rows = {}
    for device in members:
        if device.kind != "nmos":
            unit_rows.setdefault(device.centre2[1], []).append(device)
    missing = []
    for y2 in sorted(unit_rows):
        row = sorted(unit_rows[y2], key=lambda d: d.centre2[0])
        left, right = row[0], row[-1]
        ends = {"left": left.parsed and left.dummy, "right": right.parsed and right.dummy}
        data["rows"].append({"y_um": um(y2 / 2, dbu), "devices": [d.name for d in row],
                             "left_dummy": ends["left"], "right_dummy": ends["right"]})
        for side, device in (("left", left), ("right", right)):
            if not ends[side]:
                missing.append(f"row at y = {um(y2 / 2, dbu):g} um ends {side} in {device.name}, not a dummy")
    if unit_rows:
        count = sum(1 for d in dummies if d.kind != "nmos")
        report.add("dummies", not missing, f"{len(unit_rows)} rows, {count} dummies; " +
                   ("; ".join(missing) if missing else "every row has a dummy at both ends"), where)
    for row in rows:
        passed, text, entry = describe_row(row, nets, dbu)
        data["rows"].append(entry)
        report.add("dummies", passed, text, where)
    for device in members:
        if device.kind == "nmos" and not device.fingers:
            report.add("dummies", False, f"{device.name}: its fingers were not traced, so its row can't be judged", where)

    # (3) ring
    outline = text_box(ring.hull.bbox(), dbu)
    faults = []
    if not ring.closed:
        gaps = ", ".join(text_box(b, dbu) for b in ring.gaps) or "not located"
        faults.append(f"open, gap at {gaps}")
    if crossing:
        faults.append("crossed by " + ", ".join(d.name for d in crossing))
    holes = f" in {len(ring.holes)} holes" if len(ring.holes) > 1 else ""
    report.add("ring", not faults, f"outline {outline}, " + ("; ".join(faults) if faults else
               f"closed around all {len(members)} units{holes}"), where)

    # (4) routes of the nets that differ between the two devices of a pair
    clip = ring.hull_region
    for (a, b), entry in zip(pairs, data["pairs"]):
        roles = {}
        for side, group in enumerate((a, b)):
            for role, keys in group["route_roles"]:
                roles.setdefault(role, [[], []])[side].append(keys)
        for role, (mine, theirs) in roles.items():
            for net_a, net_b in multiset_pairs(mine, theirs):
                route = compare_routes(nets, net_a, net_b, clip, dbu)
                route["terminal"] = role
                entry["routes"].append(route)
                report.add("routes", route["pass"], f"{a['name']}/{b['name']} {role} {route['nets'][0]}/{route['nets'][1]}: "
                           f"{route['text']} (length is half the merged outline per metal, inside the ring)", where)
    return data


def compare_routes(nets, net_a, net_b, clip, dbu):
    if len(net_a) != 1 or len(net_b) != 1:
        return {"nets": [nets.name(net_a), nets.name(net_b)], "pass": False, "layers": {}, "vias": {},
                "text": "a terminal of the pair lies on more than one net"}
    figures = [nets.measure(net_a[0], clip), nets.measure(net_b[0], clip)]
    layers, vias, parts, unequal = {}, {}, [], []
    for name in METALS:
        (perimeter_a, area_a), (perimeter_b, area_b) = figures[0][name], figures[1][name]
        layers[name] = {"length_um": [um(perimeter_a / 2, dbu), um(perimeter_b / 2, dbu)],
                        "area_um2": [round(area_a * dbu * dbu, 6), round(area_b * dbu * dbu, 6)]}
        if perimeter_a or perimeter_b:
            parts.append(f"{name} {perimeter_a / 2 * dbu:g}/{perimeter_b / 2 * dbu:g} um "
                         f"{area_a * dbu * dbu:.4g}/{area_b * dbu * dbu:.4g} um2")
        if perimeter_a != perimeter_b:
            unequal.append(f"{name} length")
        if area_a != area_b:
            unequal.append(f"{name} area")
    for name in VIAS:
        count_a, count_b = figures[0][name], figures[1][name]
        vias[name] = [count_a, count_b]
        if count_a or count_b:
            parts.append(f"{name} {count_a}/{count_b}")
        if count_a != count_b:
            unequal.append(f"{name} count")
    text = ", ".join(parts) or "no wire inside the ring"
    if unequal:
        text = f"unequal {', '.join(unequal)}; {text}"
    return {"nets": [nets.name(net_a), nets.name(net_b)], "pass": not unequal, "layers": layers, "vias": vias, "text": text}


def unit_rows(devices, dbu):
    """rppd units whose outline centres share one horizontal line, split where two outlines stand more than the row gap apart."""
    lines = {}
    for device in devices:
        if device.kind == "rppd":
            lines.setdefault(device.centre2[1], []).append(device)
    limit = ROW_GAP_UM / Fraction(str(dbu))
    rows = []
    for y2 in sorted(lines):
        units = sorted(lines[y2], key=lambda d: d.centre2[0])
        rows.append([units[0]])
        for unit in units[1:]:
            if unit.outline.left - rows[-1][-1].outline.right > limit:
                rows.append([unit])
            else:
                rows[-1].append(unit)
    return rows


def judge_outside_rows(report, devices, rows, nets, dbu):
    """Dummy fingers of nmos rows, and dummy units of rppd rows that hold a dummy, outside every ring."""
    where = "outside rings"
    entries = []
    for row in rows:
        passed, text, entry = describe_row(row, nets, dbu)
        entries.append(entry)
        report.add("dummies", passed, text, where)
    for device in devices:
        if device.kind == "nmos" and not device.fingers:
            report.add("dummies", False, f"{device.name}: its fingers were not traced, so its row can't be judged", where)

    # judge rppd rows that hold a dummy as arrays
    for row in unit_rows(devices, dbu):
        y = um(row[0].centre2[1] / 2, dbu)
        names = ", ".join(d.name for d in row)
        dummies = [d for d in row if d.parsed and d.dummy]
        unparsed = [f"{d.name}: {problem}" for d in row for problem in d.problems]
        left, right = row[0], row[-1]
        ends = {"left": left.parsed and left.dummy, "right": right.parsed and right.dummy}
        entry = {"y_um": y, "devices": [d.name for d in row], "left_dummy": ends["left"], "right_dummy": ends["right"],
                 "judged": len(row) > 1 and bool(dummies or unparsed)}
        entries.append(entry)
        if len(row) == 1:
            report.note("dummies", f"{names} alone at y = {y:g} um, no rppd within {float(ROW_GAP_UM):g} um on its line, "
                        "so it is no array (not judged)" + (f"; {'; '.join(unparsed)}" if unparsed else ""), where)
        elif dummies:
            missing = [f"row at y = {y:g} um ends {side} in {device.name}, not a dummy"
                       for side, device in (("left", left), ("right", right)) if not ends[side]]
            report.add("dummies", not missing, f"{names} in one row at y = {y:g} um: {len(row)} units, "
                       f"{len(dummies)} {'dummy' if len(dummies) == 1 else 'dummies'}; " +
                       ("; ".join(missing) if missing else "a dummy at both ends"), where)
        elif unparsed:
            report.add("dummies", False, f"{names} in one row at y = {y:g} um: {'; '.join(unparsed)}, so it can't be "
                       "told whether the row is an array", where)
        else:
            report.note("dummies", f"{names} in one row at y = {y:g} um: {len(row)} units, no dummy, so it is no array "
                        "(not judged)", where)
    return entries


def check_outside(report, devices, nets, rows):
    """Every device outside rings read, and no differential npn13G2 pair, emitters on one net and bases on two, among them."""
    # devices that could not be read
    problems = [f"{d.name}: {problem}" for d in devices for problem in d.problems]
    kinds = Counter(d.kind for d in devices)
    summary = ", ".join(f"{count} {kind}" for kind, count in sorted(kinds.items()))
    if not devices:
        text = "no device outside a ring"
    else:
        text = f"{summary} outside rings; " + ("; ".join(problems) if problems else
                                                "each confirmed by its marking and its terminals found")
    report.add("outside devices", not problems, text)

    # differential pairs
    groups = {}
    for device in devices:
        if device.kind == "npn13G2" and device.parsed and not device.dummy:
            groups.setdefault(device.signature(), []).append(device)
    found = []
    for a, b in itertools.combinations(groups.values(), 2):
        role = {name: [dict(zip((t[0] for t in d.terminals), d.nets))[name] for d in (a[0], b[0])] for name in ("emitter", "base")}
        if role["emitter"][0] == role["emitter"][1] and role["base"][0] != role["base"][1]:
            found.append(f"{'+'.join(d.name for d in a)} / {'+'.join(d.name for d in b)} "
                         f"(bases {nets.name(role['base'][0])}, {nets.name(role['base'][1])})")
    outside = [d.name for d in devices]
    report.outside = {"devices": outside, "rows": rows, "unringed_npn13G2_pairs": found,
                      "problems": {d.name: d.problems for d in devices if d.problems}}
    report.add("unringed pairs", not found, ("differential npn13G2 pair outside every ring: " + "; ".join(found)) if found else
               f"no differential npn13G2 pair outside a ring ({len(outside)} devices outside rings)")


def check_cell(gds, cell_name):
    report = Report(cell_name, gds)
    try:
        layout = read_layout(gds)
    except CheckError as error:
        report.add("gds", False, str(error))
        return report
    cell = layout.cell(cell_name)
    if cell is None:
        report.add("gds", False, f"{gds} has no cell {cell_name}")
        return report
    report.dbu = layout.dbu
    try:
        analyse(report, layout, cell)
    except Exception as error:
        # a crash is reported as a failure, never as a pass
        report.add("check", False, f"stopped on {type(error).__name__}: {error}")
    return report


def parse(layout, cell):
    """Devices, taps and other leaf cells of the cell, with their terminals traced to nets."""
    devices, taps, others = collect(layout, cell)
    nets = Nets(layout, cell)
    for device in devices:
        if device.kind == "nmos":
            continue
        device.nets = []
        for role, label, layer, points in device.terminals:
            keys = [nets.probe(layer, point) for point in points]
            if None in keys:
                device.problems.append(f"its {label} is on no {layer}")
            device.nets.append(tuple(sorted(set(k for k in keys if k is not None))))

    # trace the nmos fingers through every GatPoly and Cont of the cell
    poly = shape_region(layout, cell, GATPOLY) + shape_region(layout, cell, (GATPOLY[0], PIN_DATATYPE))
    contacts = shape_region(layout, cell, CONT)
    for device in devices:
        if device.kind == "nmos" and device.parsed:
            trace_fingers(device, nets, poly, contacts)
    return devices, taps, others, nets


def analyse(report, layout, cell):
    dbu = layout.dbu
    devices, taps, others, nets = parse(layout, cell)

    # place every device in the ring that holds it
    closed, opened = find_rings(layout, cell, devices)
    rings = sorted(closed + opened, key=lambda r: r.hole_region.area())
    members = {id(ring): [] for ring in rings}
    placed = set()
    for device in devices:
        for ring in rings:
            if ring.holds(device.outline):
                members[id(ring)].append(device)
                placed.add(id(device))
                break
    arrays = [ring for ring in rings if members[id(ring)]]
    arrays.sort(key=lambda r: (r.hole_box.bottom, r.hole_box.left))
    outside = [d for d in devices if id(d) not in placed]

    # group the nmos fingers into rows, within each array and outside
    blockers = [(None, box) for _, box in taps] + [(device, device.outline) for device in devices]
    rows = {id(ring): finger_rows(members[id(ring)], blockers) for ring in arrays}
    outside_rows = finger_rows(outside, blockers)
    ordered = [d for ring in arrays for d in members[id(ring)]] + outside
    counts = terminal_counts(devices)

    if not arrays:
        report.add("arrays", False, f"no device inside a guard ring (Activ under pSD with a hole) among {len(devices)} devices")
    for number, ring in enumerate(arrays, 1):
        crossing = [d for d in devices if id(d) not in placed and ring.touches(d.outline)]
        unknown = [(name, box) for name, box in others if ring.holds(box)]
        ring_taps = [name for name, box in taps if ring.holds(box)]
        kinds = Counter(d.kind for d in members[id(ring)])
        where = f"ring {number} ({', '.join(f'{n} {k}' for k, n in sorted(kinds.items()))})"
        # Nets without a label are named after a terminal in this array where there is one, so that
        # a net shared with a device elsewhere reads as the array's own.
        own = members[id(ring)]
        nets.name_all(own + [d for d in ordered if d not in own])
        judge_array(report, where, ring, members[id(ring)], crossing, unknown, ring_taps, rows[id(ring)], nets, dbu, counts)

    nets.name_all(ordered)
    entries = judge_outside_rows(report, outside, outside_rows, nets, dbu)
    check_outside(report, outside, nets, entries)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the matched device arrays of layout cells from their GDS.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds", default=DEFAULT_GDS, help="GDS path, {cell} is replaced by the cell name")
    parser.add_argument("--out", default=DEFAULT_OUT, help="folder for <cell>.json")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    passed = True
    for cell in args.cells:
        report = check_cell(args.gds.format(cell=cell), cell)
        path = out / f"{cell}.json"
        path.write_text(json.dumps(report.as_dict(), indent=1) + "\n")
        print(f"{'PASS' if report.passed else 'FAIL'} {cell}: {path}", flush=True)
        passed = passed and report.passed
    print("PASS" if passed else "FAIL", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
