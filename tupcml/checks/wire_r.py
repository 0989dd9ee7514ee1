"""Wire resistance at the npn13G2 terminals"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from collections import Counter
from dataclasses import dataclass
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
class Network:
    node: str
    names: list
    conductance: np.ndarray
    on_root: tuple = ()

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
    """The npn13G2 of a drawn cell, the nets of their terminals and each net's metal as a mesh."""

    def __init__(self, gds, cell):
        self.layout = layout_check.read_layout(gds)
        self.cell = self.layout.cell(cell)
        if self.cell is None:
            raise CheckError(f"{gds} holds no cell {cell}")
        self.dbu = self.layout.dbu
        devices, _, _, self.nets = layout_check.parse(self.layout, self.cell)
        self.nets.name_all(devices)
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
    """The DC network between a net's root and its npn13G2 terminals, reduced from the net's mesh.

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
    return Network(node, names, em.reduce(mesh, groups), tuple(on_root))


# Magic's files

def read_ports(path):
    """Every port record of a flat.ext, as Port by name, in um."""
    return read_ext(path)[0]


def read_ext(path):
    """The port records and node records of a flat.ext, each as Port by name (without Magic's #), in um."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} not found; run signoff extract for the cell first")
    lines = path.read_text(errors="replace").splitlines()
    scale = [line.split() for line in lines if line.startswith("scale ")]
    if len(scale) != 1 or len(scale[0]) != 4:
        raise CheckError(f"{path}: no single 'scale rscale cscale lscale' line")
    unit = float(scale[0][3]) / 100
    classes = [line.split()[1:] for line in lines if line.startswith("resistclasses ")]
    expected = [str(round(SHEET_OHM[name] * 1000)) for name in METALS]
    if len(classes) != 1 or classes[0][MAGIC_CLASSES] != expected:
        raise CheckError(f"{path}: Metal1 to Metal5 resist classes are not {' '.join(expected)} milliohm a square")

    ports, nodes = {}, {}
    for number, line in enumerate(lines, start=1):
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
    return ports, nodes


class Extracted:
    """Magic's flat netlist of one cell, its npn13G2 lines and the root of each net's extracted wire."""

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
        self.links = []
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
    """Where Magic's root of a net lies: the port record on the net, or the port or node record that the net's
    sub-nodes name. A node record inside an npn13G2 puts the root on that device's terminal, returned as
    (transistor, pin); otherwise the root is returned as a Port."""
    names = extracted.roots.get(node)
    if names and len(names) > 1:
        raise CheckError(f"{extracted.source}: net {node} has sub-nodes under roots {', '.join(sorted(names))}")
    if not names:
        found = [port for port in ports.values() if port.metal in METALS and _probe(drawn, port) == key]
        if len(found) != 1:
            raise CheckError(f"net {node} has no extracted wire in the netlist and {len(found)} port records on it, "
                             f"so Magic left it whole")
        return found[0]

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


def split(extracted, chosen, networks):
    """A copy of the netlist with each npn13G2 pin on a node of its own, joined to the root by the networks."""
    lines = list(extracted.lines)
    instances = {instance.name: instance for instance in extracted.instances}
    existing = {node.lower() for node in extracted.nodes}
    added, count = [], 0
    for network in networks:
        for name in network.names[1:]:
            instance_name, pin = name
            instance = instances[instance_name]
            position = 1 + ORDER.index(pin)
            words = lines[instance.index].split()
            if words[position].lower() != network.node.lower():
                raise CheckError(f"{instance_name} pin {pin} is on {words[position]}, not {network.node}")
            new = split_node(network.node, instance_name, pin)
            if new.lower() in existing:
                raise CheckError(f"{extracted.source}: node {new} exists already")
            words[position] = new
            lines[instance.index] = " ".join(words)
        for first, second, ohm in network.resistors():
            ends = [network.node if name == "root" else split_node(network.node, *name) for name in (first, second)]
            count += 1
            if f"rwire{count}" in extracted.elements:
                raise CheckError(f"{extracted.source}: element Rwire{count} exists already")
            added.append(f"Rwire{count} {ends[0]} {ends[1]} {ohm:.6g}")
    title = f"* {extracted.cell}, extracted by Magic, npn13G2 pins split from their roots by tupcml.checks.wire_r"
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
                rows.append((network.node, f"{name[0]} {name[1]}", 0.0, rest))
            for name in terminals:
                others = [other for other in terminals if other != name] + (["root"] if network.on_root else [])
                rest = network.between([name], others) if others else None
                rows.append((network.node, f"{name[0]} {name[1]}", network.between([name], ["root"]), rest))
        return rows


def plan(cell, gds=None, netlist=None, ext=None, report=print):
    """Every npn13G2 net of a cell reduced to its root and terminals, and the split netlist."""
    gds = gds or GDS.format(cell=cell)
    extracted = Extracted.read(netlist or EXTRACTED.format(cell=cell), cell)
    ports, records = read_ext(ext or EXT.format(cell=cell))
    drawn = Drawn(gds, cell)
    report(f"{cell}: {len(drawn.transistors)} npn13G2 drawn and {len(extracted.instances)} in the netlist, "
           f"{len(drawn.dummies)} and {len(extracted.dummies)} dummies left on their roots, {len(ports)} port records")

    # match the drawn devices to the netlist
    keys = {key for transistor in drawn.transistors for key in transistor.nets}
    labels = {key: drawn.label(key) for pair in drawn.resistors for key in pair}
    labels.update((key, drawn.label(key)) for key in keys)
    chosen, nodes = match(drawn.transistors, labels, extracted.instances, drawn.describe, drawn.resistors,
                          extracted.links)

    # place each net's root
    roots, missing = {}, []
    for key in sorted(keys, key=lambda item: nodes[item].lower()):
        try:
            root = root_of(extracted, nodes[key], ports, records, drawn, key)
            roots[key] = root if isinstance(root, Port) else (chosen[root[0]].name, root[1])
        except CheckError as error:
            missing.append(str(error))
    if missing:
        raise CheckError(f"{cell}: {len(missing)} of {len(keys)} nets can't be split:\n  " + "\n  ".join(missing))

    # reduce each net's mesh onto its root and terminals
    started = time.monotonic()
    networks = []
    for key, root in roots.items():
        node = nodes[key]
        terminals = {}
        for transistor in drawn.transistors:
            for pin, net in zip(ORDER, transistor.nets):
                if net != key:
                    continue
                metal, boxes = transistor.pins[pin]
                name = (chosen[transistor.name].name, pin)
                if terminals.setdefault(name, (metal, []))[0] != metal:
                    raise CheckError(f"the devices of {name[0]} have pin {pin} on different metals")
                terminals[name][1].extend(boxes)
        mesh = drawn.mesh(key)
        networks.append(network(mesh, node, root, dict(sorted(terminals.items()))))
        where = root.text() if isinstance(root, Port) else f"on {root[0]} pin {root[1]}"
        report(f"{cell}: net {node}, root {where}, {len(terminals)} terminals, {mesh.count} mesh nodes")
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
              f"resistors of the Kron-reduced mesh. The whole check took {seconds:.0f} s.", ""]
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
            (out / f"{name}.spice").write_text(split(cell.extracted, cell.chosen, cell.networks))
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
