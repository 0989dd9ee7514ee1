"""Device voltages"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import MeasureError

LEAF_PINS = {
    "npn13g2": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
}
NPN = ("npn13g2",)
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = ("0", "gnd")
OPENERS = {"{": "}", "(": ")", "[": "]"}
BAD_NODE = re.compile(r"[(){}\[\]=\"',]")
INLINE_COMMENT = re.compile(r"(\s\$|;|//).*$")


class NetlistError(MeasureError):
    pass


@dataclass
class Instance:
    name: str
    nodes: tuple
    model: str
    where: str


@dataclass
class Subckt:
    name: str
    pins: tuple
    where: str
    instances: list = field(default_factory=list)


@dataclass
class Netlist:
    subckts: dict
    top: list
    globals: set


@dataclass
class Device:
    name: str
    kind: str
    nodes: dict


@dataclass
class Worst:
    value: float
    device: Device
    term: str
    signed: float
    time: float | None


def logical_lines(text, source, title=False):
    """Return (line number, text) of each statement, continuation lines joined and comments dropped."""
    statements = []
    lines = text.splitlines()
    for number, line in enumerate(lines, start=1):
        if title and number == 1:
            continue
        if any(ord(character) < 32 and character != "\t" for character in line) or "\ufffd" in line:
            raise NetlistError(f"{source}:{number}: line holds control characters, the netlist is garbled")
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = INLINE_COMMENT.sub("", stripped).strip()
        if stripped.startswith("+"):
            if not statements:
                raise NetlistError(f"{source}:{number}: continuation line with nothing to continue")
            statements[-1][1] += " " + stripped[1:].strip()
            continue
        if stripped:
            statements.append([number, stripped])
    return [(number, statement) for number, statement in statements]


def tokens(statement, where):
    """Split a statement at blanks outside brackets and quotes, with no blanks around '='."""
    statement = re.sub(r"\s*=\s*", "=", statement)
    words, word, closing = [], "", []
    quote = None
    for character in statement:
        if quote:
            word += character
            if character == quote:
                quote = None
            continue
        if character in "'\"":
            quote = character
        elif character in OPENERS:
            closing.append(OPENERS[character])
        elif character in OPENERS.values():
            if not closing or closing.pop() != character:
                raise NetlistError(f"{where}: unbalanced {character!r}, the netlist is garbled")
        if character.isspace() and not closing:
            if word:
                words.append(word)
            word = ""
        else:
            word += character
    if quote or closing:
        raise NetlistError(f"{where}: unclosed bracket or quote, the netlist is garbled")
    if word:
        words.append(word)
    return words


def positional(words):
    """Return the words before the first parameter."""
    for index, word in enumerate(words):
        if "=" in word or word.lower() == "params:":
            return words[:index]
    return words


def parse(text, source, title=False):
    """Parse subcircuit definitions, instance lines and .global lines of a netlist."""
    subckts, top, nets = {}, [], set()
    current = None
    in_control = False
    for number, statement in logical_lines(text, source, title):
        where = f"{source}:{number}"
        card = statement.split()[0].lower()

        # Skip control blocks and the cards that name no subckt, node or instance
        if in_control:
            in_control = card != ".endc"
            continue
        if card == ".control":
            in_control = True
            continue
        if card == ".end":
            break
        if card.startswith(".") and card not in (".subckt", ".ends", ".global"):
            continue
        if not card[0].isalpha() and not card.startswith("."):
            raise NetlistError(f"{where}: {statement[:40]!r} is neither a device nor a control line, the "
                               f"netlist is garbled")
        if card[0] not in "x.":
            continue
        words = tokens(statement.lower(), where)

        # Open and close subcircuits
        if card == ".subckt":
            header = positional(words[1:])
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current.name}, nested definitions are "
                                   f"not supported")
            if not header:
                raise NetlistError(f"{where}: .subckt without a name")
            if header[0] in subckts:
                raise NetlistError(f"{where}: subckt {header[0]} is defined twice")
            bad = [pin for pin in header[1:] if BAD_NODE.search(pin)]
            if bad:
                raise NetlistError(f"{where}: pin {bad[0]!r} of {header[0]} is not a node name")
            current = Subckt(header[0], tuple(header[1:]), where)
            subckts[current.name] = current
            continue
        if card == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if len(words) > 1 and words[1] != current.name:
                raise NetlistError(f"{where}: .ends {words[1]} closes subckt {current.name}")
            current = None
            continue
        if card == ".global":
            nets.update(words[1:])
            continue

        # Read an instance line
        fields = positional(words[1:])
        if len(fields) < 2:
            raise NetlistError(f"{where}: instance {card} needs nodes and a subckt name")
        bad = [node for node in fields[:-1] if BAD_NODE.search(node)]
        if bad:
            raise NetlistError(f"{where}: {bad[0]!r} of instance {card} is not a node name")
        instance = Instance(card, tuple(fields[:-1]), fields[-1], where)
        (current.instances if current is not None else top).append(instance)
    if current is not None:
        raise NetlistError(f"{source}: subckt {current.name} from {current.where} has no .ends (file truncated)")
    return Netlist(subckts, top, nets)


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise NetlistError(f"{path}: netlist not found") from None
    except OSError as error:
        raise NetlistError(f"{path}: netlist cannot be read: {error}") from None


def flatten(cells, instances, globals_=()):
    """Return every leaf device under the instances, its pins on ngspice's dotted node names."""
    devices = []
    shared = set(GROUND) | set(globals_)

    def expand(instance, path, nets, parents):
        name = f"{path}.{instance.name}" if path else instance.name
        nodes = tuple(nets(node) for node in instance.nodes)

        # Keep a leaf kind, leave other kit devices
        if instance.model not in cells.subckts:
            pins = LEAF_PINS.get(instance.model)
            if pins is None:
                return
            if len(nodes) != len(pins):
                raise NetlistError(f"{instance.where}: {instance.model} {instance.name} has {len(nodes)} nodes, "
                                   f"its pins are {' '.join(pins)}")
            devices.append(Device(name, instance.model, dict(zip(pins, nodes))))
            return

        # Descend into a cell
        subckt = cells.subckts[instance.model]
        if subckt.name in parents:
            raise NetlistError(f"{instance.where}: subckt {subckt.name} instantiates itself")
        if len(nodes) != len(subckt.pins):
            raise NetlistError(f"{instance.where}: instance {instance.name} of {subckt.name} has {len(nodes)} "
                               f"nodes, the subckt has {len(subckt.pins)} pins")
        ports = dict(zip(subckt.pins, nodes))

        def inner(node):
            if node in shared:
                return "0" if node in GROUND else node
            return ports.get(node, f"{name}.{node}")

        for child in subckt.instances:
            expand(child, name, inner, parents | {subckt.name})

    def outer(node):
        return "0" if node in GROUND else node

    for instance in instances:
        expand(instance, "", outer, frozenset())
    return devices


def read_devices(folder):
    """Return the leaf devices of the cells under test in a run folder, and the top x lines left out.

    The cells under test are the top-level x lines of run.sp whose subckt cells.spice defines. Other top-level
    x lines, such as kit devices of the bench, are not part of the circuit under test.
    """
    folder = Path(folder)
    cells = parse(read_text(folder / "cells.spice"), folder / "cells.spice")
    deck = parse(read_text(folder / "run.sp"), folder / "run.sp", title=True)
    chosen = [instance for instance in deck.top if instance.model in cells.subckts]
    left_out = [instance for instance in deck.top if instance.model not in cells.subckts]
    if not chosen:
        raise NetlistError(f"{folder / 'run.sp'}: no top-level instance of a cell of cells.spice "
                           f"({', '.join(sorted(cells.subckts)) or 'none defined'})")
    return flatten(cells, chosen, cells.globals | deck.globals), left_out


def time_points(plot, start, stop):
    """Return the indices of the plot's points between start and stop, or all of them without a window."""
    time = plot.vector("time") if plot.names[0] == "time" else None
    if start is None and stop is None:
        return np.arange(plot.points), time
    time = plot.time()
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    chosen = np.flatnonzero((time >= start) & (time <= stop))
    if len(chosen) == 0:
        raise MeasureError(f"the raw file has no time point from {start * 1e9:.4f} ns to {stop * 1e9:.4f} ns")
    return chosen, time


def voltages(plot, device, pins, chosen):
    found = {}
    for pin in pins:
        try:
            found[pin] = np.asarray(plot.node(device.nodes[pin]))[chosen]
        except MeasureError as error:
            raise MeasureError(f"{device.name} ({device.kind}) pin {pin}: {error}") from None
    return found


def worst_vce(plot, devices, start=None, stop=None):
    """Return the largest v(c) - v(e) of any npn13G2 over the plot's points between start and stop."""
    chosen, time = time_points(plot, start, stop)
    npn = [device for device in devices if device.kind in NPN]
    if not npn:
        raise MeasureError("the circuit under test has no npn13G2")
    worst = None
    for device in npn:
        found = voltages(plot, device, ("c", "e"), chosen)
        difference = found["c"] - found["e"]
        index = int(np.argmax(difference))
        if worst is None or difference[index] > worst.value:
            at = None if time is None else float(time[chosen[index]])
            worst = Worst(float(difference[index]), device, "VCE", float(difference[index]), at)
    return worst


def worst_mos(plot, devices, start=None, stop=None):
    """Return the largest |VGS|, |VGD| or |VDS| of any sg13_lv MOS over the plot's points between start and
    stop."""
    chosen, time = time_points(plot, start, stop)
    mos = [device for device in devices if device.kind in MOS]
    if not mos:
        raise MeasureError("the circuit under test has no sg13_lv_nmos or sg13_lv_pmos")
    worst = None
    for device in mos:
        found = voltages(plot, device, ("d", "g", "s"), chosen)
        terms = {
            "VGS": found["g"] - found["s"],
            "VGD": found["g"] - found["d"],
            "VDS": found["d"] - found["s"],
        }
        for term, difference in terms.items():
            index = int(np.argmax(np.abs(difference)))
            value = abs(float(difference[index]))
            if worst is None or value > worst.value:
                at = None if time is None else float(time[chosen[index]])
                worst = Worst(value, device, term, float(difference[index]), at)
    return worst
