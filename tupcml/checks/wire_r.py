"""Wire resistance at the npn13G2 terminals"""

import argparse
import functools
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from .. import ROOT, simulate
from ..measure import stress
from . import em
from . import layout as layout_check
from .layout import METALS, CheckError

# SG13G2 Process Specification, Rev. 1.2: section 2.13 for the typical sheet resistances and section 2.14 for the
# typical via resistance. Magic extracts the rest of every net with the same figures, which read_ext confirms
# against the resistclasses line of flat.ext (milliohm a square, Metal1 to Metal5 from the third class on).
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088}
VIA_OHM = 9.0
LIMITS = em.Limits(wire={}, via_ma=0.0, sheet=SHEET_OHM, via_ohm=VIA_OHM)
MAGIC_METALS = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5"}
MAGIC_CLASSES = slice(2, 7)

PINS = {"collector": "c", "base": "b", "emitter": "e"}
ORDER = ("c", "b", "e")
# Pins of each model in the extracted netlist. The layout traces all but the bulk, and can't tell the two ends
# of an rppd or the drain from the source of a finger apart.
LINE_PINS = {"npn13g2": ("c", "b", "e", "s"), "rppd": ("1", "2", "bn"), "sg13_lv_nmos": ("d", "g", "s", "b"),
             "cap_cmim": ("plus", "minus")}
TRACED = {"npn13g2": ORDER, "rppd": ("1", "2"), "sg13_lv_nmos": ("d", "g", "s"), "cap_cmim": ("plus", "minus")}
ALIKE = {"rppd": ("1", "2"), "sg13_lv_nmos": ("d", "s")}
# Magic's npn13g2 record in flat.ext names the substrate, base, emitter and collector in this order
RECORD_PINS = ("s", "b", "e", "c")
SIZE_UM = 0.005
SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)
# Resistors over 1 Mohm are left out. They run the long way round through the rest of the net, beside paths of
# a few ohm.
LEAST_SIEMENS = 1e-6

TOP = "cml_driver"
PARTS = ("driver_predriver", "driver_bias", "driver_output")
CORNERS = ("typical", "slow_hot", "low_swing", "fast_cold")
BENCHES = ("dc", "ac", "prbs")
FIGURES = {
    "dc": ("swing_vppd", "offset_mv", "icc_ma", "switch_high_v", "switch_low_v", "output_cascode_vbc_v"),
    "ac": ("dc_gain_db", "bw_ghz"),
    "prbs": ("eye_vppd", "rise_ps", "fall_ps", "icc_ma", "vcas_ripple_mv", "vcp_ripple_mv", "vce_max_v", "mos_v_max"),
}
PROCESSES = 2
OUT = ROOT / "build" / "wire_r"
GDS = str(ROOT / "build" / "gds" / "{cell}.gds")
EXTRACTED = str(ROOT / "build" / "extracted" / "{cell}.spice")
EXT = str(ROOT / "build" / "signoff" / "cml_driver.extract.{cell}" / "cells" / "{cell}" / "rc" / "flat.ext")
SCHEMATIC = ROOT / "build" / "netlist" / "cml_driver.spice"
SUBNODE = re.compile(r"^(.+?)__(.+)[tn]\d+$")
PORT = re.compile(r'^port\s+"([^"\s]+)"\s+-?\d+\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s*$')
NODE = re.compile(r'^node\s+"([^"\s]+)"\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+(\S+)(\s.*)?$')
DEVICE = re.compile(r'^device\s+\w+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+(.*)$')


@dataclass
class Port:
    name: str
    x: float
    y: float
    metal: str

    def text(self):
        return f'port "{self.name}" at ({self.x:g}, {self.y:g}) um on {self.metal}'


@dataclass
class Transistor:
    name: str
    size: int
    nets: tuple
    pins: dict
    outline: tuple = ()


@dataclass
class Instance:
    name: str
    size: int
    nodes: tuple
    index: int


@dataclass
class Line:
    name: str
    model: str
    nodes: tuple
    size: tuple
    index: int

    def pins(self):
        return dict(zip(LINE_PINS[self.model], self.nodes))


@dataclass
class Part:
    """A drawn rppd, nmos finger or cap_cmim, each pin as (net key, metal, boxes in um)."""
    name: str
    model: str
    size: tuple
    pins: dict
    outline: tuple


@dataclass
class Record:
    model: str
    x: float
    y: float
    nodes: tuple


@dataclass
class Network:
    node: str
    names: list
    conductance: np.ndarray
    on_root: tuple = ()
    shared: dict = field(default_factory=dict)
    whole: bool = False
    where: str = ""

    def label(self, name):
        """A terminal as its line and pin, with the other pins on the same contact."""
        return ", ".join(f"{line} {pin}" for line, pin in [name] + list(self.shared.get(name, ())))

    def resistors(self):
        """Every (first, second, ohm) of the reduced network that is a wire."""
        found = []
        scale = np.abs(self.conductance).max()
        for first in range(len(self.names)):
            for second in range(first + 1, len(self.names)):
                siemens = -self.conductance[first, second]
                if siemens < -1e-9 * scale:
                    raise CheckError(f"net {self.node}: the reduction gave a negative conductance between "
                                     f"{self.names[first]} and {self.names[second]}")
                if siemens > LEAST_SIEMENS:
                    found.append((self.names[first], self.names[second], 1.0 / siemens))
        return found

    def between(self, first, second):
        """Resistance between two sets of the network's names, each set shorted, the rest left open."""
        groups = [[self.names.index(name) for name in first], [self.names.index(name) for name in second]]
        return between(self.conductance, *groups)


def between(conductance, first, second):
    """Resistance between two sets of nodes of a conductance matrix, each set shorted, the others left open."""
    count = len(conductance)
    first, second = list(first), list(second)
    if not first or not second or set(first) & set(second):
        raise CheckError("the two sets of terminals must be non-empty and apart")

    # merge each set into one node, then hold the second at 0 and drive 1 A into the first
    others = [node for node in range(count) if node not in first and node not in second]
    merge = np.zeros((count, 2 + len(others)))
    merge[first, 0] = 1.0
    merge[second, 1] = 1.0
    merge[others, np.arange(2, 2 + len(others))] = 1.0
    merged = merge.T @ conductance @ merge
    keep = [0] + list(range(2, len(merged)))
    drive = np.zeros(len(keep))
    drive[0] = 1.0
    return float(np.linalg.solve(merged[np.ix_(keep, keep)], drive)[0])


# Drawn cell

class Drawn:
    """The devices of a drawn cell, the nets of their terminals and each net's metal as a mesh."""

    def __init__(self, gds, cell):
        self.layout = layout_check.read_layout(gds)
        self.cell = self.layout.cell(cell)
        if self.cell is None:
            raise CheckError(f"{gds} holds no cell {cell}")
        self.dbu = self.layout.dbu
        devices, _, _, self.nets = layout_check.parse(self.layout, self.cell)
        self.nets.name_all(devices)
        self.devices, self._parts = devices, None
        found = [self._transistor(device) for device in devices if device.kind == "npn13G2"]

        # A dummy, with every pin on one net, carries no current, so its pins stay on the root. Magic also
        # merges dummies into lines of its own choosing.
        self.dummies = [transistor for transistor in found if len(set(transistor.nets)) == 1]
        self.transistors = [transistor for transistor in found if len(set(transistor.nets)) > 1]
        if not self.transistors:
            raise CheckError(f"{cell} holds no npn13G2 other than dummies")
        self.resistors = [(device.nets[0][0], device.nets[1][0]) for device in devices
                          if device.kind == "rppd" and device.parsed and len(device.nets) == 2
                          and all(len(keys) == 1 for keys in device.nets) and device.nets[0] != device.nets[1]]

    def _transistor(self, device):
        where = layout_check.text_box(device.outline, self.dbu)
        if device.problems:
            raise CheckError(f"{device.name} at {where}: {'; '.join(device.problems)}")
        nets, pins = {}, {}
        for (role, label, layer, _), boxes, keys in zip(device.terminals, device.boxes, device.nets):
            if len(keys) != 1:
                raise CheckError(f"the {label} of {device.name} at {where} lies on {len(keys)} nets")
            pin = PINS[role]
            nets[pin] = keys[0]
            pins[pin] = (layer, [tuple(layout_check.box_um(box, self.dbu)) for box in boxes])
        windows = layout_check.shape_region(self.layout, self.layout.cell(device.cell), layout_check.EMWIND)
        return Transistor(device.name, windows.merged().count(), tuple(nets[pin] for pin in ORDER), pins,
                          tuple(layout_check.box_um(device.outline, self.dbu)))

    def parts(self):
        """Every rppd, nmos finger and cap_cmim of the cell as Part, traced when a net first needs them."""
        if self._parts is None:
            self._parts = self._resistors() + self._fingers() + self._capacitors()
        return self._parts

    def _um(self, boxes):
        return [tuple(layout_check.box_um(box, self.dbu)) for box in boxes]

    def _problems(self, device):
        if device.problems:
            where = layout_check.text_box(device.outline, self.dbu)
            raise CheckError(f"{device.name} at {where}: {'; '.join(device.problems)}")

    def _key(self, keys, what):
        if len(keys) != 1:
            raise CheckError(f"the {what} lies on {len(keys)} nets")
        return keys[0]

    def _resistors(self):
        found = []
        for device in self.devices:
            if device.kind != "rppd":
                continue
            self._problems(device)
            child = self.layout.cell(device.cell)
            body = layout_check.shape_region(self.layout, child, layout_check.POLYRES).bbox()
            ends = [box.center() for box in layout_check.pin_boxes(self.layout, child,
                                                                   (METALS["Metal1"], layout_check.PIN_DATATYPE))]
            along_y = abs(ends[1].y - ends[0].y) >= abs(ends[1].x - ends[0].x)
            size = (body.width(), body.height()) if along_y else (body.height(), body.width())
            pins = {}
            for pin, (_, label, _, _), boxes, keys in zip(("1", "2"), device.terminals, device.boxes, device.nets):
                pins[pin] = (self._key(keys, f"{label} of {device.name}"), "Metal1", self._um(boxes))
            found.append(Part(device.name, "rppd", tuple(value * self.dbu for value in size), pins,
                              tuple(layout_check.box_um(device.outline, self.dbu))))
        return found

    def _region(self, layer):
        return layout_check.shape_region(self.layout, self.cell, layer)

    def _fingers(self):
        gate = layout_check.GATPOLY
        poly = self._region(gate) + self._region((gate[0], layout_check.PIN_DATATYPE))
        pieces = poly.merged()
        contacts = self._region(layout_check.CONT)
        field_contacts = contacts.not_interacting(self._region(layout_check.ACTIV))
        found = []
        for device in self.devices:
            if device.kind != "nmos":
                continue
            self._problems(device)
            axis = device.axis
            channels = sorted((device.activ & poly).merged().each(),
                              key=lambda piece: layout_check.along(piece.bbox(), axis))
            if len(channels) != len(device.fingers) or len(device.strips) != len(channels) + 1:
                raise CheckError(f"{device.name}: {len(channels)} channels against {len(device.fingers)} "
                                 f"traced fingers")

            # take each strip's Cont and each gate's Cont outside Activ as Metal1 contacts
            strips = []
            for number, strip in enumerate(device.strips, 1):
                boxes = [cut.bbox() for point in strip["points"]
                         for cut in contacts.interacting(db.Region(db.Box(point, point).enlarged(1))).each()]
                strips.append((self._key(strip["nets"], f"strip {number} of {device.name}"), "Metal1",
                               sorted(set(self._um(boxes)))))
            for number, (finger, channel) in enumerate(zip(device.fingers, channels), 1):
                box = channel.bbox()
                size = (box.height(), box.width()) if axis == 0 else (box.width(), box.height())
                piece = pieces.interacting(db.Region(db.Box(finger["point"], finger["point"]).enlarged(1)))
                cuts = sorted(set(self._um(cut.bbox() for cut in field_contacts.interacting(piece).each())))
                if not cuts:
                    raise CheckError(f"the gate of finger {number} of {device.name} has no Cont outside Activ")
                name = f"{device.name} finger {number}"
                pins = {"d": strips[number - 1], "g": (finger["gate"], "Metal1", cuts), "s": strips[number]}
                found.append(Part(name, "sg13_lv_nmos", tuple(value * self.dbu for value in size), pins,
                                  tuple(layout_check.box_um(box, self.dbu))))
        return found

    def _capacitors(self):
        plates, vias = self._region(MIM).merged(), self._region(VMIM)
        cuts, tops = self._region(TOPVIA1), self._region(TOPMETAL1).merged()
        found = []
        ordered = sorted(plates.each(), key=lambda item: (item.bbox().bottom, item.bbox().left))
        for number, plate in enumerate(ordered, 1):
            box = plate.bbox()
            name = f"cap_cmim #{number}"

            # follow the top plate through Vmim and TopMetal1 down its TopVia1 to Metal5
            top = tops.interacting(vias.interacting(db.Region(plate)))
            keys = {self.nets.probe("Metal5", cut.bbox().center()) for cut in cuts.interacting(top).each()} - {None}
            pins = {"plus": (keys.pop() if len(keys) == 1 else None, "TopMetal1", []),
                    "minus": (self.nets.probe("Metal5", box.center()), "Metal5", self._um([box]))}
            found.append(Part(name, "cap_cmim", (box.width() * self.dbu, box.height() * self.dbu), pins,
                              tuple(layout_check.box_um(box, self.dbu))))
        return found

    def label(self, key):
        return self.nets.nets[key].name or None

    def name(self, key):
        return self.nets.name((key,))

    def describe(self, key):
        """A net's label, or else the npn13G2 terminals on it."""
        if self.label(key):
            return self.label(key)
        pins = [f"{pin} of {transistor.name}" for transistor in self.transistors
                for pin, net in zip(ORDER, transistor.nets) if net == key]
        return "the net of " + ", ".join(pins[:3]) + (" and more" if len(pins) > 3 else "")

    def net_at(self, port):
        """The net under a port record, or a failure when no metal of the cell lies there."""
        if port.metal not in METALS:
            raise CheckError(f"{port.text()}: the mesh holds Metal1 to Metal5 only")
        point = db.Point(round(port.x / self.dbu), round(port.y / self.dbu))
        key = self.nets.probe(port.metal, point)
        if key is None:
            raise CheckError(f"{port.text()} lies on no net of the drawn cell")
        return key

    def mesh(self, key):
        metals, cuts = em.net_shapes(self.nets, key)
        return em.Mesh(metals, cuts, self.dbu, LIMITS)


def network(mesh, node, root, terminals):
    """The DC network between a net's root and its device terminals, reduced from the net's mesh.

    root is a Port or the name of the terminal that holds it, and terminals maps a name to (metal, boxes in um).
    Each terminal is taken as one equipotential contact over its pin boxes, so the reduction is exact for that
    contact and leaves out the spread along the device's own strip.
    """
    cells = {}
    for name, (metal, boxes) in terminals.items():
        cells[name] = np.unique(np.concatenate([em.cells(mesh, metal, box) for box in boxes]))
        if not len(cells[name]):
            raise CheckError(f"terminal {name} of net {node} has no {metal} of the net under its pin")
    if isinstance(root, Port):
        half = mesh.pitch / 2
        start = em.cells(mesh, root.metal, (root.x - half, root.y - half, root.x + half, root.y + half))
        if not len(start):
            raise CheckError(f"{root.text()} lies on no {root.metal} of net {node} in the mesh")
    else:
        start = cells[root]

    # keep a terminal under the root on the root
    names, groups, on_root = ["root"], [start], []
    for name, found in cells.items():
        if np.intersect1d(found, start).size:
            on_root.append(name)
            groups[0] = np.union1d(groups[0], found)
            continue
        names.append(name)
        groups.append(found)
    if len(groups) < 2:
        return Network(node, names, np.zeros((1, 1)), tuple(on_root))

    # name two terminals that share mesh cells, which the reduction can't hold apart
    everything = np.concatenate(groups)
    owners = np.repeat(np.arange(len(groups)), [len(group) for group in groups])
    order = np.argsort(everything, kind="stable")
    twice = np.flatnonzero(np.diff(everything[order]) == 0)
    if twice.size:
        first, second = sorted({int(owners[order[twice[0]]]), int(owners[order[twice[0] + 1]])})
        raise CheckError(f"net {node}: terminals {names[first]} and {names[second]} overlap on the mesh")
    return Network(node, names, em.reduce(mesh, groups), tuple(on_root))


# Magic's files

def read_ports(path):
    """Every port record of a flat.ext, as Port by name, in um."""
    return read_ext(path)[0]


def scaled_lines(path):
    """The lines of one of Magic's extraction files and its length unit in um."""
    if not path.is_file():
        raise CheckError(f"{path} not found; run signoff extract for the cell first")
    lines = path.read_text(errors="replace").splitlines()
    scale = [line.split() for line in lines if line.startswith("scale ")]
    if len(scale) != 1 or len(scale[0]) != 4:
        raise CheckError(f"{path}: no single 'scale rscale cscale lscale' line")
    return lines, float(scale[0][3]) / 100


def read_ext(path):
    """The port records and node records of a flat.ext, each as Port by name (without Magic's #), and its device
    records as Record, all in um."""
    path = Path(path)
    lines, unit = scaled_lines(path)
    classes = [line.split()[1:] for line in lines if line.startswith("resistclasses ")]
    expected = [str(round(SHEET_OHM[name] * 1000)) for name in METALS]
    if len(classes) != 1 or classes[0][MAGIC_CLASSES] != expected:
        raise CheckError(f"{path}: Metal1 to Metal5 resist classes are not {' '.join(expected)} milliohm a square")

    ports, nodes, devices = {}, {}, []
    for number, line in enumerate(lines, start=1):
        if line.startswith("device"):
            devices.append(device_record(line, unit, f"{path}:{number}"))
            continue
        if line.startswith("port"):
            match = PORT.match(line)
            if not match:
                raise CheckError(f"{path}:{number}: {line.strip()[:60]!r} is not a port record")
            left, bottom, right, top = (int(match.group(index)) for index in range(2, 6))
            x, y, layer, found = (left + right) / 2, (bottom + top) / 2, match.group(6), ports
        elif line.startswith("node"):
            match = NODE.match(line)
            if not match:
                raise CheckError(f"{path}:{number}: {line.strip()[:60]!r} is not a node record")
            x, y, layer, found = int(match.group(2)), int(match.group(3)), match.group(4), nodes
        else:
            continue
        name = match.group(1).rstrip("#")
        if name in found:
            raise CheckError(f"{path}:{number}: {name} is recorded twice")
        found[name] = Port(name, round(x * unit, 6), round(y * unit, 6), MAGIC_METALS.get(layer, layer))
    if not ports:
        raise CheckError(f"{path} holds no port record")
    return ports, nodes, devices


def read_res(path):
    """The device records of a flat.res.ext, which name the sub-nodes on each device's pins, as Record in um."""
    path = Path(path)
    lines, unit = scaled_lines(path)
    devices = [device_record(line, unit, f"{path}:{number}") for number, line in enumerate(lines, start=1)
               if line.startswith("device")]
    if not devices:
        raise CheckError(f"{path} holds no device record")
    return devices


def device_record(line, unit, where):
    """A device record as Record: its model, the corner it is placed by, in um, and the nodes it names."""
    match = DEVICE.match(line)
    names = re.findall(r'"([^"]*)"', match.group(4)) if match else []
    if not names:
        raise CheckError(f"{where}: {line.strip()[:60]!r} is not a device record")
    x, y = (int(match.group(index)) * unit for index in (2, 3))
    return Record(match.group(1), round(x, 6), round(y, 6), tuple(names))


class Extracted:
    """Magic's flat netlist of one cell, its device lines and the root of each net's extracted wire."""

    def __init__(self, text, cell, source):
        self.source, self.cell = source, cell
        self.lines = []
        for line in text.splitlines():
            if line.startswith("+"):
                if not self.lines:
                    raise CheckError(f"{source}: continuation line with nothing to continue")
                self.lines[-1] += " " + line[1:].strip()
            else:
                self.lines.append(line)
        headers = [index for index, line in enumerate(self.lines)
                   if line.lower().split()[:2] == [".subckt", cell.lower()]]
        if len(headers) != 1:
            raise CheckError(f"{source}: {len(headers)} definitions of subckt {cell}")
        self.start = headers[0]
        self.end = next((index for index in range(self.start + 1, len(self.lines))
                         if self.lines[index].lower().startswith(".ends")), None)
        if self.end is None:
            raise CheckError(f"{source}: subckt {cell} has no .ends")
        self.ports = self.lines[self.start].split()[2:]

        self.instances, self.dummies, self.nodes, self.elements = [], [], set(self.ports), set()
        self.devices, self.links = [], []
        self.roots = {}
        for index in range(self.start + 1, self.end):
            line = self.lines[index]
            if not line.strip() or line.startswith("*"):
                continue
            words = line.split()
            name = words[0]
            values = [word for word in words[1:] if "=" not in word]
            if name[0] in "RrCc" and len(values) == 3:
                nodes = values[:2]
            elif name[0] in "Xx" and len(values) >= 2:
                nodes = values[:-1]
            else:
                raise CheckError(f"{source}:{index + 1}: {line[:60]!r} is no R, C or X line")
            self.elements.add(name.lower())
            self.nodes.update(nodes)
            if name[0] in "Xx":
                self.devices.append(device_line(name, values[-1].lower(), nodes, line, index, source))
            if values[-1].lower() == "npn13g2":
                if len(nodes) != 4:
                    raise CheckError(f"{source}:{index + 1}: npn13g2 {name} has {len(nodes)} nodes, not 4")
                size = re.search(r"\bnx=(\d+)\b", line, re.IGNORECASE)
                instance = Instance(name, int(size.group(1)) if size else 1, tuple(nodes[:3]), index)
                unique = {node.lower() for node in instance.nodes}
                (self.instances if len(unique) > 1 else self.dummies).append(instance)
            if values[-1].lower() == "rppd" and len(nodes) >= 2:
                ends = tuple(net_of(node) for node in nodes[:2])
                if ends[0] != ends[1]:
                    self.links.append(ends)
            for node in nodes:
                found = SUBNODE.match(node)
                if found:
                    self.roots.setdefault(found.group(1), set()).add(found.group(2))

    @classmethod
    def read(cls, path, cell):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{path} not found; run signoff extract for the cell first")
        return cls(path.read_text(errors="replace"), cell, path)

    def line(self, name):
        found = [device for device in self.devices if device.name == name]
        if len(found) != 1:
            raise CheckError(f"{self.source}: {len(found)} lines named {name}")
        return found[0]

    def on(self, node):
        """Every device line with a traced pin on a node, and every line of another model with any pin on it."""
        found = []
        for device in self.devices:
            pins = device.pins() if device.model in LINE_PINS else {}
            nodes = [pins[pin] for pin in TRACED[device.model]] if pins else device.nodes
            if any(item.lower() == node.lower() for item in nodes):
                found.append(device)
        return found


def device_line(name, model, nodes, text, index, source):
    """One X line as Line, its size as (nx,) for an npn13g2 and as (w, l) in um for the others."""
    where = f"{source}:{index + 1}"
    if model not in LINE_PINS:
        return Line(name, model, tuple(nodes), None, index)
    if len(nodes) != len(LINE_PINS[model]):
        raise CheckError(f"{where}: {model} {name} has {len(nodes)} nodes, not {len(LINE_PINS[model])}")
    if model == "npn13g2":
        size = re.search(r"\bnx=(\d+)\b", text, re.IGNORECASE)
        return Line(name, model, tuple(nodes), (int(size.group(1)) if size else 1,), index)
    size = []
    for key in ("w", "l"):
        found = re.search(rf"(?:^|\s){key}=(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([munp]?)(?=\s|$)", text, re.IGNORECASE)
        if not found:
            raise CheckError(f"{where}: {model} {name} has no readable {key}=")
        size.append(float(found.group(1)) * SCALE[found.group(2).lower()])
    return Line(name, model, tuple(nodes), tuple(size), index)


def magic_name(node):
    """Magic's own name of an extracted sub-node, such as label6x.t15 for VCC__label6xt15, or None for a root."""
    found = SUBNODE.match(node)
    if not found:
        return None
    return f"{found.group(2)}.{node[len(found.group(1)) + 2 + len(found.group(2)):]}"


def net_of(node):
    """The net of an extracted node, which is the node itself or the part of a sub-node before its root."""
    found = SUBNODE.match(node)
    return found.group(1) if found else node


# Devices of the layout against the netlist

def match(transistors, labels, instances, describe=str, resistors=(), links=()):
    """Each layout npn13G2 against an instance line, by size and nets, with labelled nets as anchors.

    Returns the instance of each transistor by name and the node of each net. Transistors with the same nets
    and size are interchangeable and taken in order. Magic writes transistors in parallel as one line whose nx
    is their sum, and that line then stands for all of them. The rppd of the layout (pairs of nets) and of the
    netlist (pairs of nodes) carry the anchors on to nets that no npn13G2 reaches from a label.
    """
    spelled = {node.lower(): node for instance in instances for node in instance.nodes}
    spelled.update((node.lower(), node) for link in links for node in link)
    nodes = {}
    for key, label in labels.items():
        if label and label.lower() in spelled:
            nodes[key] = spelled[label.lower()]
    taken = Counter(nodes.values())
    if taken and taken.most_common(1)[0][1] > 1:
        raise CheckError(f"two labelled nets are both {taken.most_common(1)[0][0]}")

    def fits(transistor, instance):
        if transistor.size > instance.size:
            return False
        pairs = {}
        for key, node in zip(transistor.nets, instance.nodes):
            if pairs.setdefault(key, node) != node:
                return False
            if (key in nodes and nodes[key] != node) or (key not in nodes and node in nodes.values()):
                return False
        return len(set(pairs.values())) == len(pairs)

    # settle each unlabelled net from the instances and rppd that still fit
    progress = True
    while progress:
        progress = False
        for transistor in transistors:
            options = [instance for instance in instances if fits(transistor, instance)]
            if not options:
                raise CheckError(f"{transistor.name} (nx={transistor.size}) fits no npn13g2 line of the netlist")
            for position, key in enumerate(transistor.nets):
                found = {instance.nodes[position] for instance in options}
                if key not in nodes and len(found) == 1:
                    nodes[key] = found.pop()
                    progress = True
        for first, second in resistors:
            for known, other in ((first, second), (second, first)):
                if known not in nodes or other in nodes:
                    continue
                found = {b if a == nodes[known] else a for a, b in links if nodes[known] in (a, b)}
                found -= set(nodes.values())
                if len(found) == 1:
                    nodes[other] = found.pop()
                    progress = True
    open_nets = sorted(describe(key) for key in {key for transistor in transistors for key in transistor.nets
                                                 if key not in nodes})
    if open_nets:
        raise CheckError(f"{len(open_nets)} nets of the npn13G2 fit more than one node of the netlist: "
                         + "; ".join(open_nets[:4]) + ("; and more" if len(open_nets) > 4 else ""))

    # pair off the interchangeable devices, or give a merged line all of its devices
    drawn, listed = {}, {}
    for transistor in transistors:
        drawn.setdefault(tuple(nodes[key] for key in transistor.nets), []).append(transistor)
    for instance in instances:
        listed.setdefault(instance.nodes, []).append(instance)
    chosen = {}
    for signature in sorted(set(drawn) | set(listed)):
        mine = sorted(drawn.get(signature, []), key=lambda item: item.size)
        theirs = sorted(listed.get(signature, []), key=lambda item: (item.size, item.name))
        if [item.size for item in mine] == [item.size for item in theirs]:
            chosen.update((transistor.name, instance) for transistor, instance in zip(mine, theirs))
        elif len(theirs) == 1 and sum(item.size for item in mine) == theirs[0].size:
            chosen.update((transistor.name, theirs[0]) for transistor in mine)
        else:
            c, b, e = signature
            raise CheckError(f"drawn npn13G2 of nx {[item.size for item in mine]} don't match the netlist's "
                             f"nx {[item.size for item in theirs]} on c {c}, b {b}, e {e}")
    return chosen, nodes


def root_of(extracted, node, ports, records, drawn, key):
    """Where Magic's root of a net with sub-nodes lies: the port or node record that the sub-nodes name. A node
    record inside an npn13G2 puts the root on that device's terminal, returned as (transistor, pin); otherwise
    the root is returned as a Port."""
    names = extracted.roots.get(node)
    if names and len(names) > 1:
        raise CheckError(f"{extracted.source}: net {node} has sub-nodes under roots {', '.join(sorted(names))}")
    if not names:
        raise CheckError(f"net {node} has no extracted wire in the netlist, so Magic left it whole")

    (name,) = names
    record = ports.get(name) or records.get(name)
    if record is None:
        raise CheckError(f"net {node} has no port or node record {name} in flat.ext, so its root can't be placed")
    if record.metal in METALS:
        if _probe(drawn, record) != key:
            raise CheckError(f"{record.text()}, the root of net {node}, lies on no metal of the net")
        return record
    inside = [(transistor.name, pin) for transistor in drawn.transistors for pin, net in zip(ORDER, transistor.nets)
              if net == key and record.metal == "npn" and contains(transistor.outline, record)]
    if len(inside) != 1:
        raise CheckError(f"{record.text()}, the root of net {node}, lies in {len(inside)} npn13G2 terminals of "
                         f"the net, not 1")
    return inside[0]


def natural(name):
    return [int(part) if part.isdigit() else part.lower() for part in re.split(r"(\d+)", name)]


def match_parts(parts, lines, nodes, node, key, records=None, label=lambda key: None):
    """Each drawn part with a pin on a net that Magic left whole against a line with a pin on its node.

    Parts and lines are matched by model, size and the nets of their traced pins, and the nets of a part's other
    pins that no label (label gives a net's label or None) or npn13G2 settled are settled from the lines that
    still fit. Lines of one model, size and nets differ only in the sub-nodes of their other pins, so each is
    placed by the device record of flat.res.ext (records, read when first needed) that names those sub-nodes;
    lines without a sub-node are taken in order. A part or line with every traced pin on the net is a dummy and
    stays on the root. Returns (part, line, {line pin: part pin}) for each pair.
    """
    nodes = dict(nodes)
    nodes[key] = node

    def nets_of(line):
        pins = line.pins()
        return {pin: net_of(pins[pin]) for pin in TRACED[line.model]}

    mine = [part for part in parts if any(pin[0] == key for pin in part.pins.values())
            and any(pin[0] != key for pin in part.pins.values())]
    for part in mine:
        for pin, (net, _, _) in part.pins.items():
            if net is None:
                raise CheckError(f"{part.name} on net {node}: its {pin} pin reaches no single net of Metal1 to Metal5")
            if label(net) and nodes.setdefault(net, label(net)).lower() != label(net).lower():
                raise CheckError(f"{part.name} on net {node}: its {pin} pin is on the net labelled {label(net)}, "
                                 f"which the npn13G2 matching took for {nodes[net]}")
    theirs = []
    for line in lines:
        if line.model == "npn13g2":
            continue
        if line.model not in LINE_PINS:
            raise CheckError(f"{line.name} on net {node} is a {line.model}, which can't be found in the layout")
        if any(net.lower() != node.lower() for net in nets_of(line).values()):
            theirs.append(line)

    def same_size(part, line):
        first, second = part.size, line.size
        if part.model == "cap_cmim":
            first, second = sorted(first), sorted(second)
        return all(abs(a - b) <= SIZE_UM for a, b in zip(first, second))

    def ways(part, line):
        """Each way, as {line pin: part pin}, in which the part fits the line."""
        if part.model != line.model or not same_size(part, line):
            return []
        nets = nets_of(line)
        used = {name.lower() for name in nodes.values()}
        pins = TRACED[part.model]
        options = [dict(zip(pins, pins))]
        if part.model in ALIKE:
            first, second = ALIKE[part.model]
            options.append({**options[0], first: second, second: first})
        found = []
        for way in options:
            pairs, fits = {}, True
            for line_pin, part_pin in way.items():
                net, here = nets[line_pin].lower(), part.pins[part_pin][0]
                fits &= pairs.setdefault(here, net) == net
                fits &= nodes[here].lower() == net if here in nodes else net not in used
            if fits and len(set(pairs.values())) == len(pairs) and way not in found:
                found.append(way)
        return found

    # settle the unlabelled nets from the lines that still fit
    progress = True
    while progress:
        progress = False
        for part in mine:
            options = [(line, way) for line in theirs for way in ways(part, line)]
            if not options:
                raise CheckError(f"{part.name} on net {node} fits no {part.model} line of the netlist on it")
            for here in {pin[0] for pin in part.pins.values()} - set(nodes):
                found = {net_of(line.pins()[line_pin]) for line, way in options
                         for line_pin, part_pin in way.items() if part.pins[part_pin][0] == here}
                if len(found) == 1:
                    nodes[here] = found.pop()
                    progress = True
    open_pins = sorted({f"{pin} of {part.name}" for part in mine for pin, (here, _, _) in part.pins.items()
                        if here not in nodes})
    if open_pins:
        raise CheckError(f"on net {node}, {len(open_pins)} pins fit more than one node of the netlist: "
                         + "; ".join(open_pins[:4]) + ("; and more" if len(open_pins) > 4 else ""))

    # pair off the parts of each signature by size and name
    def signature(model, nets):
        alike = ALIKE.get(model, ())
        return model, tuple(sorted(("alike" if pin in alike else pin, net.lower()) for pin, net in nets.items()))

    def size(item):
        return tuple(sorted(item.size)) if item.model == "cap_cmim" else item.size

    drawn, listed = {}, {}
    for part in mine:
        nets = {pin: nodes[here] for pin, (here, _, _) in part.pins.items()}
        drawn.setdefault(signature(part.model, nets), []).append(part)
    for line in theirs:
        listed.setdefault(signature(line.model, nets_of(line)), []).append(line)
    pairs = []
    for found in sorted(set(drawn) | set(listed)):
        first = sorted(drawn.get(found, []), key=lambda item: (size(item), natural(item.name)))
        second = sorted(listed.get(found, []), key=lambda item: (size(item), natural(item.name)))
        model, pins = found
        where = ", ".join(f"{pin} {net}" for pin, net in pins)
        if len(first) != len(second) or not all(same_size(*pair) for pair in zip(first, second)):
            sizes = [", ".join("x".join(f"{value:g}" for value in size(item)) for item in group) or "none"
                     for group in (first, second)]
            raise CheckError(f"on net {node}, the drawn {model} with {where} ({sizes[0]} um) don't match the "
                             f"netlist's ({sizes[1]} um)")
        if len(first) > 1:
            first, second = placed(first, second, records, node)
        for part, line in zip(first, second):
            pairs.append((part, line, ways(part, line)[0]))
    return pairs


def placed(parts, lines, records, node):
    """Parts and lines of one signature in pairs, each line with sub-nodes given the part that holds its device
    record, and the others in order."""
    first, second, free = [], [], list(parts)
    for line in lines:
        names = {magic_name(line.pins()[pin]) for pin in TRACED[line.model]} - {None}
        if not names:
            continue
        if callable(records):
            records = records()
        found = [record for record in records or () if record.model == line.model and names <= set(record.nodes)]
        if len(found) != 1:
            raise CheckError(f"on net {node}, {len(found)} {line.model} records of flat.res.ext name "
                             f"{', '.join(sorted(names))} of {line.name}, not 1")
        inside = [part for part in free if contains(part.outline, found[0])]
        if len(inside) != 1:
            raise CheckError(f"on net {node}, the record of {line.name} at ({found[0].x:g}, {found[0].y:g}) um lies "
                             f"in {len(inside)} of the drawn {line.model} that fit it, not 1")
        free.remove(inside[0])
        first.append(inside[0])
        second.append(line)
    rest = [line for line in lines if line not in second]
    return first + free, second + rest


def terminals_on(drawn, chosen, key, pairs=()):
    """The terminals of a net as {(line, pin): (metal, boxes)} and the outlines of the devices that hold each."""
    terminals, outlines = {}, {}
    for transistor in drawn.transistors:
        for pin, net in zip(ORDER, transistor.nets):
            if net != key:
                continue
            metal, boxes = transistor.pins[pin]
            name = (chosen[transistor.name].name, pin)
            if terminals.setdefault(name, (metal, []))[0] != metal:
                raise CheckError(f"the devices of {name[0]} have pin {pin} on different metals")
            terminals[name][1].extend(boxes)
            outlines.setdefault(name, []).append(transistor.outline)
    for part, line, way in pairs:
        for line_pin, part_pin in way.items():
            here, metal, boxes = part.pins[part_pin]
            if here != key:
                continue
            if metal not in METALS:
                raise CheckError(f"the {part_pin} pin of {part.name} joins its net through {metal}, and the mesh "
                                 f"holds Metal1 to Metal5 only")
            terminals[line.name, line_pin] = (metal, list(boxes))
            outlines[line.name, line_pin] = [part.outline]
    return dict(sorted(terminals.items())), outlines


def shared_contacts(terminals, outlines):
    """Terminals on exactly the same boxes, such as the strip between two fingers, as one contact."""
    kept, shared, seen = {}, {}, {}
    for name, (metal, boxes) in terminals.items():
        boxes = sorted(set(boxes))
        found = seen.setdefault((metal, tuple(boxes)), name)
        if found != name:
            shared.setdefault(found, []).append(name)
            outlines[found] = outlines[found] + outlines.pop(name)
            continue
        kept[name] = (metal, boxes)
    return kept, {name: tuple(others) for name, others in shared.items()}, outlines


def whole_root(node, key, drawn, devices, ports, records, outlines):
    """Where Magic's record of a net that it left whole lies: the port or node record of the node that the net's
    npn13g2 device records name. A record on a device layer puts the root on that device's terminal, returned as
    its name; otherwise the root is returned as a Port."""
    named = {}
    for transistor in drawn.transistors:
        pins = [pin for pin, net in zip(ORDER, transistor.nets) if net == key]
        if not pins:
            continue
        for record in devices:
            if record.model != "npn13g2" or not contains(transistor.outline, record):
                continue
            if len(record.nodes) != len(RECORD_PINS):
                raise CheckError(f"the npn13g2 record at ({record.x:g}, {record.y:g}) um names "
                                 f"{len(record.nodes)} nodes, not {len(RECORD_PINS)}")
            for pin in pins:
                name = record.nodes[RECORD_PINS.index(pin)].rstrip("#")
                named.setdefault(name, []).append(f"{pin} of {transistor.name}")
    if not named:
        raise CheckError(f"net {node} was left whole by Magic, and no npn13g2 record of flat.ext lies in an npn13G2 "
                         f"on it, so its root can't be placed")
    if len(named) > 1:
        found = "; ".join(f"{name} at the {', '.join(pins)}" for name, pins in sorted(named.items()))
        raise CheckError(f"net {node} was left whole by Magic, and its npn13g2 records name {len(named)} nodes: "
                         f"{found}")
    (name,) = named
    record = ports.get(name) or records.get(name)
    if record is None:
        raise CheckError(f"net {node} was left whole by Magic as node {name}, which has no port or node record in "
                         f"flat.ext, so its root can't be placed")
    if record.metal in METALS:
        if _probe(drawn, record) != key:
            raise CheckError(f"{record.text()}, the root of net {node}, lies on no metal of the net")
        return record
    inside = sorted(contact for contact, boxes in outlines.items() if any(contains(box, record) for box in boxes))
    if len(inside) != 1:
        raise CheckError(f"{record.text()}, the root of net {node}, lies in {len(inside)} device terminals of the "
                         f"net, not 1")
    return inside[0]


def contains(box, point):
    left, bottom, right, top = box
    return left <= point.x <= right and bottom <= point.y <= top


def _probe(drawn, port):
    try:
        return drawn.net_at(port)
    except CheckError:
        return None


# Split copy of the netlist

def split_node(node, instance, pin):
    return f"{node}_{instance.lower()}_{pin}"


def split(extracted, networks):
    """A copy of the netlist with each terminal on a node of its own, joined to the root by the networks."""
    lines = list(extracted.lines)
    existing = {node.lower() for node in extracted.nodes}
    added, count = [], 0
    for network in networks:
        for name in network.names[1:]:
            new = split_node(network.node, *name)
            if new.lower() in existing:
                raise CheckError(f"{extracted.source}: node {new} exists already")
            for line_name, pin in [name] + list(network.shared.get(name, ())):
                device = extracted.line(line_name)
                position = 1 + LINE_PINS[device.model].index(pin)
                words = lines[device.index].split()
                if words[position].lower() != network.node.lower():
                    raise CheckError(f"{line_name} pin {pin} is on {words[position]}, not {network.node}")
                words[position] = new
                lines[device.index] = " ".join(words)
        for first, second, ohm in network.resistors():
            ends = [network.node if name == "root" else split_node(network.node, *name) for name in (first, second)]
            count += 1
            if f"rwire{count}" in extracted.elements:
                raise CheckError(f"{extracted.source}: element Rwire{count} exists already")
            added.append(f"Rwire{count} {ends[0]} {ends[1]} {ohm:.6g}")
    title = (f"* {extracted.cell}, extracted by Magic, npn13G2 pins split from their roots, and every terminal of a "
             f"net that Magic left whole, by tupcml.checks.wire_r")
    body = lines[:extracted.end] + added + lines[extracted.end:]
    return "\n".join([title] + body) + "\n"


# One cell

@dataclass
class Cell:
    name: str
    extracted: Extracted
    networks: list
    chosen: dict
    seconds: float

    def report_rows(self):
        """(net, terminal, to root, to the net's other terminals) in ohm, one a terminal."""
        rows = []
        for network in self.networks:
            terminals = network.names[1:]
            for name in network.on_root:
                rest = network.between(["root"], terminals) if terminals else None
                rows.append((network.node, network.label(name), 0.0, rest))
            for name in terminals:
                others = [other for other in terminals if other != name] + (["root"] if network.on_root else [])
                rest = network.between([name], others) if others else None
                rows.append((network.node, network.label(name), network.between([name], ["root"]), rest))
        return rows


def plan(cell, gds=None, netlist=None, ext=None, res=None, report=print):
    """Every npn13G2 net of a cell reduced to its root and terminals, and the split netlist."""
    gds = gds or GDS.format(cell=cell)
    extracted = Extracted.read(netlist or EXTRACTED.format(cell=cell), cell)
    ext = Path(ext or EXT.format(cell=cell))
    ports, records, devices = read_ext(ext)
    resistance_records = functools.cache(lambda: read_res(res or ext.with_name("flat.res.ext")))
    drawn = Drawn(gds, cell)
    report(f"{cell}: {len(drawn.transistors)} npn13G2 drawn and {len(extracted.instances)} in the netlist, "
           f"{len(drawn.dummies)} and {len(extracted.dummies)} dummies left on their roots, {len(ports)} port records")

    # match the drawn npn13G2 to the netlist
    keys = {key for transistor in drawn.transistors for key in transistor.nets}
    labels = {key: drawn.label(key) for pair in drawn.resistors for key in pair}
    labels.update((key, drawn.label(key)) for key in keys)
    chosen, nodes = match(drawn.transistors, labels, extracted.instances, drawn.describe, drawn.resistors,
                          extracted.links)

    # place each net's root, and map every device of a net that Magic left whole
    places, missing = {}, []
    for key in sorted(keys, key=lambda item: nodes[item].lower()):
        node = nodes[key]
        try:
            if extracted.roots.get(node):
                root = root_of(extracted, node, ports, records, drawn, key)
                root = root if isinstance(root, Port) else (chosen[root[0]].name, root[1])
                terminals, _ = terminals_on(drawn, chosen, key)
                places[key] = (root, terminals, {}, False)
                continue
            pairs = match_parts(drawn.parts(), extracted.on(node), nodes, node, key, resistance_records,
                                drawn.label)
            terminals, shared, outlines = shared_contacts(*terminals_on(drawn, chosen, key, pairs))
            root = whole_root(node, key, drawn, devices, ports, records, outlines)
            places[key] = (root, terminals, shared, True)
            kinds = Counter(part.model for part, _, _ in pairs)
            report(f"{cell}: net {node} was left whole by Magic; its npn13G2 and "
                   + (", ".join(f"{count} {model}" for model, count in sorted(kinds.items())) or "no other device")
                   + " matched to the netlist")
        except CheckError as error:
            missing.append(str(error))
    if missing:
        raise CheckError(f"{cell}: {len(missing)} of {len(keys)} nets can't be split:\n  " + "\n  ".join(missing))

    # reduce each net's mesh onto its root and terminals
    started = time.monotonic()
    networks = []
    for key, (root, terminals, shared, whole) in places.items():
        node = nodes[key]
        mesh = drawn.mesh(key)
        where = root.text() if isinstance(root, Port) else f"on {root[0]} pin {root[1]}"
        found = network(mesh, node, root, terminals)
        found.shared, found.whole, found.where = shared, whole, where
        networks.append(found)
        count = len(terminals) + sum(len(others) for others in shared.values())
        report(f"{cell}: net {node}{' (whole)' if whole else ''}, root {where}, {count} terminals, "
               f"{mesh.count} mesh nodes")
    seconds = time.monotonic() - started
    report(f"{cell}: meshes reduced in {seconds:.1f} s")
    return Cell(cell, extracted, networks, chosen, seconds)


# Benches

def models(corner):
    lines = simulate.corner_lines(f"mos_{corner['process']}", f"res_{corner.get('res', 'typ')}",
                                  f"cap_{corner.get('cap', 'typ')}", f"hbt_{corner.get('hbt', 'typ')}",
                                  float(corner["temp"]))
    return lines, float(corner["vdd"])


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "cml_driver.limits.toml").read_text())
    found = {corner["name"]: corner for corner in limits["corner"]}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise CheckError(f"the limits have no corner {', '.join(missing)}")
    return {name: found[name] for name in CORNERS}


def flat_probes(text):
    """Bench probes of nets inside the driver's cells, as the flat extracted top level names them."""
    return re.sub(r"\bxdut\.((?:x\w+\.)+)(\w+)", lambda m: "xdut." + m.group(1).replace(".", "_") + m.group(2),
                  text, flags=re.IGNORECASE)


def npn_under(cells, bench_text):
    """Every npn13G2 under the bench's xdut line by name, its pins as ngspice names the nodes."""
    parsed = stress.parse(cells, "cells.spice")
    deck = stress.parse(bench_text, "bench", title=True)
    chosen = [instance for instance in deck.top if instance.model in parsed.subckts]
    devices = stress.flatten(parsed, chosen, parsed.globals | deck.globals)
    return {device.name: device for device in devices if device.kind in stress.NPN}


def vbc_probes(versions, bench_text):
    """The output cascode that conducts with INP high and its switches, found in the extracted netlist, with
    (name, role, base, collector) for each version of the netlist."""
    plain = npn_under(versions["extracted"], bench_text)
    cascodes = [device for device in plain.values() if device.nodes["c"] == "outn"]
    if len(cascodes) != 1:
        raise CheckError(f"{len(cascodes)} npn13G2 have their collector on OUTN, not 1")
    switches = [device for device in plain.values() if device.nodes["c"] == cascodes[0].nodes["e"]]
    if not switches:
        raise CheckError(f"no npn13G2 has its collector on the emitter of {cascodes[0].name}")
    roles = [(device.name, "cascode") for device in cascodes] + [(device.name, "switch") for device in switches]
    probes = {}
    for version, cells in versions.items():
        found = npn_under(cells, bench_text)
        missing = [name for name, _ in roles if name not in found]
        if missing:
            raise CheckError(f"the {version} netlist has no {', '.join(missing)}")
        probes[version] = [(name, role, found[name].nodes["b"], found[name].nodes["c"]) for name, role in roles]
    return probes


def with_vbc(text, probes):
    """The dc bench with the VBC of each probed device printed after the sweep with INP high."""
    lines = text.splitlines()
    sweep = next((index for index, line in enumerate(lines) if line.lower().startswith("dc ")), None)
    last = next((index for index in range(sweep or 0, len(lines)) if lines[index].startswith("let last =")), None)
    if sweep is None or last is None:
        raise CheckError("the dc bench has no 'dc' sweep followed by 'let last =' to probe after")
    added = []
    for number, (_, _, base, collector) in enumerate(probes):
        added += [f"let wire_vbc_{number} = v({base})[last] - v({collector})[last]", f"print wire_vbc_{number}"]
    return "\n".join(lines[:last + 1] + added + lines[last + 1:]) + "\n"


def post(folder):
    result = subprocess.run([sys.executable, "-m", "tupcml.measure.post", "prbs", "--dir", str(folder)], cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    (folder / "post.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CheckError(f"post prbs failed in {folder} (log {folder / 'post.out'})")

    # drop the raw file once read, because it holds every node of the extracted driver
    (folder / "prbs.raw").unlink()
    return simulate.printed_values(result.stdout)


def benches(versions, flat, out, report=print):
    """dc, ac and prbs at every corner on each version of the driver's cells; figures by version, bench, corner."""
    chosen = corners()
    jobs, places, probes = [], [], {}
    for version, cells in versions.items():
        for bench in BENCHES:
            text = (ROOT / "benches" / f"{bench}.sp").read_text()
            text = flat_probes(text) if flat else text
            if bench == "dc":
                probes = probes or vbc_probes(versions, text)
                text = with_vbc(text, probes[version])
            title, _, rest = text.partition("\n")
            for corner_name, corner in chosen.items():
                folder = out / "runs" / f"{version}_{bench}_{corner_name}"
                if folder.exists():
                    shutil.rmtree(folder)
                folder.mkdir(parents=True)
                lines, vdd = models(corner)
                deck = f"{title}\n.param vdd={vdd!r}\n{lines}.include cells.spice\n{rest}"
                (folder / "cells.spice").write_text(cells)
                (folder / "run.sp").write_text(deck)
                if bench == "prbs":
                    shutil.copy(ROOT / "benches" / "prbs7_sources.inc", folder)
                values = FIGURES[bench] if bench != "prbs" else ()
                if bench == "dc":
                    values += tuple(f"wire_vbc_{number}" for number in range(len(probes[version])))
                jobs.append(simulate.Job(bench, deck, values, folder))
                places.append((version, bench, corner_name, folder))
    report(f"running {len(jobs)} ngspice runs, {PROCESSES} at a time, under {out / 'runs'}")
    started = time.monotonic()
    results = simulate.run_all(jobs, processes=PROCESSES)
    report(f"ngspice runs done in {time.monotonic() - started:.0f} s")

    figures = {}
    for (version, bench, corner, folder), values in zip(places, results):
        if bench == "prbs":
            values = {name: simulate.number(texts[-1]) for name, texts in post(folder).items()}
        for name in FIGURES[bench]:
            if values.get(name) is None:
                raise CheckError(f"{bench} at {corner} on the {version} netlist gave no {name} (folder {folder})")
            figures[version, f"{bench}.{name}", corner] = values[name]
        if bench == "dc":
            for number, (device, role, _, _) in enumerate(probes[version]):
                figures[version, f"vbc {role} {device}", corner] = values[f"wire_vbc_{number}"]
        report(f"{version} {bench} at {corner}: read")
    return figures


# Report

def table(figures, versions):
    names = list(dict.fromkeys(name for _, name, _ in figures))
    first, second = versions
    lines = [f"| figure | {' | '.join(CORNERS)} |", "|---|" + "---|" * len(CORNERS)]
    for name in names:
        cells = []
        for corner in CORNERS:
            pair = [figures.get((version, name, corner)) for version in versions]
            cells.append(" / ".join("-" if value is None else f"{value:.5g}" for value in pair))
        lines.append(f"| {name} | {' | '.join(cells)} |")
    return [f"Each entry is {first} / {second}."] + [""] + lines


def write_report(path, cells, figures, flat, seconds):
    lines = ["# Wire resistance at the npn13G2 terminals", ""]
    where = ("the flat extracted top level" if flat else
             "the schematic top level over the extracted driver_predriver, driver_bias and driver_output")
    lines += [f"The benches ran on {where}. The split netlist has every npn13G2 pin of "
              f"{', '.join(cell.name for cell in cells)} on a node of its own, joined to the net's root by the "
              f"resistors of the Kron-reduced mesh. On a net that Magic left whole, every device terminal is split "
              f"in the same way. The whole check took {seconds:.0f} s.", ""]
    whole = [(cell, network) for cell in cells for network in cell.networks if network.whole]
    if whole:
        lines += ["## Nets left whole", "",
                  "Magic's resistance extraction left these nets whole, with every terminal on one node and no wire "
                  "resistance. The root is Magic's own node record of the net, found through the node that the "
                  "net's npn13g2 records in flat.ext name, and it keeps the net's capacitors.", "",
                  "| cell | net | root | terminals | widest terminal to root (ohm) |", "|---|---|---|---|---|"]
        for cell, network in whole:
            count = len(network.names) - 1 + len(network.on_root) + sum(len(others) for others in
                                                                         network.shared.values())
            widest = max((network.between([name], ["root"]) for name in network.names[1:]), default=0.0)
            lines.append(f"| {cell.name} | {network.node} | {network.where} | {count} | {widest:.4g} |")
        lines.append("")
    lines += ["## Resistances", "",
              "| cell | net | terminal | to root (ohm) | to the other terminals (ohm) |", "|---|---|---|---|---|"]
    for cell in cells:
        for node, terminal, root, rest in cell.report_rows():
            rest = "-" if rest is None else f"{rest:.4g}"
            lines.append(f"| {cell.name} | {node} | {terminal} | {root:.4g} | {rest} |")
    lines += ["", "Mesh reduction took " + ", ".join(f"{cell.seconds:.1f} s on {cell.name}" for cell in cells) + ".",
              "", "## Bench figures", ""]
    lines += table(figures, ("extracted", "split"))
    lines += ["", "A vbc row is the VBC at the device's own pins with INP high, at the dc bench's settled point.",
              "", "Note that every terminal reaches the rest of its net through the root, where Magic placed it. On a "
              "net whose other devices carry the current, such as the tail to its mirror, the split netlist "
              "overstates that path by up to the terminal's resistance to the root."]
    Path(path).write_text("\n".join(lines) + "\n")
    return lines


def versions_of(cells, out):
    """The extracted and the split driver, as the text of cells.spice."""
    if [cell.name for cell in cells] == [TOP]:
        (cell,) = cells
        plain = "\n".join(cell.extracted.lines) + "\n"
        return {"extracted": plain, "split": (out / f"{TOP}.spice").read_text()}, True
    if TOP in [cell.name for cell in cells]:
        raise CheckError(f"{TOP} is checked alone, as it holds the other cells")
    if not SCHEMATIC.is_file():
        raise CheckError(f"{SCHEMATIC} not found; run make netlist first")
    top = SCHEMATIC.read_text()
    plain, split_text = top, top
    mine = {cell.name: cell for cell in cells}
    for part in PARTS:
        path = Path(EXTRACTED.format(cell=part))
        if not path.is_file():
            raise CheckError(f"{path} not found; run signoff extract for {part} first")
        text = path.read_text()
        plain += text
        split_text += (out / f"{part}.spice").read_text() if part in mine else text
    return {"extracted": plain, "split": split_text}, False


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tupcml.checks.wire_r",
                                     description="Add the wire resistance at the npn13G2 terminals that the "
                                                 "extraction leaves out, and run the driver's benches with it.")
    parser.add_argument("cells", nargs="+", help=f"{TOP}, or some of {', '.join(PARTS)} under the schematic top")
    parser.add_argument("--out", default=str(OUT))
    options = parser.parse_args(argv)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.md").unlink(missing_ok=True)
    started = time.monotonic()

    def report(text):
        print(text, flush=True)

    try:
        cells = []
        for name in options.cells:
            if name != TOP and name not in PARTS:
                raise CheckError(f"unknown cell {name}")
            cell = plan(name, report=report)
            (out / f"{name}.spice").write_text(split(cell.extracted, cell.networks))
            report(f"{name}: wrote {out / f'{name}.spice'}")
            cells.append(cell)
        versions, flat = versions_of(cells, out)
        figures = benches(versions, flat, out, report)
        lines = write_report(out / "report.md", cells, figures, flat, time.monotonic() - started)
    except (CheckError, simulate.SimulationError, stress.NetlistError) as error:
        print(f"wire_r: FAIL: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"wire_r: wrote {out / 'report.md'} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
