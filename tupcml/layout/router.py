"""Differential pair router"""

import itertools

import klayout.db as db

from . import tech
from .draw import LayoutError, box

SPACE = tech.WIDE_SPACE
NETS = ("A", "B")
ROUNDING = 4


class Terminal:
    """A pad that a leg starts from, above or below a channel, and the leg's span in x."""

    def __init__(self, pad, x1, x2, side):
        if side not in ("above", "below"):
            raise LayoutError(f"a terminal lies above or below its channel, not {side!r}")
        if x2 - x1 <= 0:
            raise LayoutError(f"a leg from {pad} has no width")
        self.pad, self.x1, self.x2, self.side = pad, x1, x2, side

    def mirrored(self, axis):
        pad = box(2 * axis - self.pad.right, self.pad.bottom, 2 * axis - self.pad.left, self.pad.top)
        return Terminal(pad, 2 * axis - self.x2, 2 * axis - self.x1, self.side)

    def key(self):
        return tuple(round(value, ROUNDING) for value in (self.x1, self.x2, self.pad.left, self.pad.bottom,
                                                            self.pad.right, self.pad.top)) + (self.side,)

    def leg(self, track):
        low, high = track
        if self.side == "above":
            return box(self.x1, low, self.x2, self.pad.top)
        return box(self.x1, self.pad.bottom, self.x2, high)


class Route:
    """The wires and cuts of one net, as drawn."""

    def __init__(self, net):
        self.net, self.wires, self.cuts = net, {}, {}

    def wire(self, canvas, layer, shape):
        drawn = canvas.rect(layer, shape)
        self.wires.setdefault(layer, []).append(drawn)
        return drawn

    def via(self, canvas, shape, lower, upper):
        count = canvas.via(shape, lower, upper)
        for layer in (lower, upper):
            self.wires.setdefault(layer, []).append(shape)
        cut = tech.CUTS[lower, upper]
        self.cuts[cut] = self.cuts.get(cut, 0) + count
        return count

    def region(self, layer):
        region = db.Region()
        for shape in self.wires.get(layer, []):
            region.insert(db.Box(round(shape.left * 1000), round(shape.bottom * 1000),
                                 round(shape.right * 1000), round(shape.top * 1000)))
        return region.merged()

    def length_um(self, layer):
        """Half the outline of the net's merged wires on a layer."""
        return self.region(layer).perimeter() / 2000

    def area_um2(self, layer):
        return self.region(layer).area() / 1e6

    def summary(self):
        layers = sorted(self.wires, key=tech.METALS.index)
        return {
            "length_um": {layer: round(self.length_um(layer), 3) for layer in layers},
            "area_um2": {layer: round(self.area_um2(layer), 4) for layer in layers},
            "cuts": dict(sorted(self.cuts.items())),
        }


def _tracks(bottom, width, near):
    low = (bottom + SPACE, bottom + SPACE + width)
    high = (low[1] + SPACE, low[1] + SPACE + width)
    far = "B" if near == "A" else "A"
    return {near: low, far: high}


def channel_height(track_width):
    """Height of a channel that holds one track a net."""
    return 3 * SPACE + 2 * track_width


def _leg_total(channels, orders, width):
    totals = {net: 0.0 for net in NETS}
    for (bottom, terminals), near in zip(channels, orders):
        tracks = _tracks(bottom, width, near)
        for net in NETS:
            totals[net] += sum(terminal.leg(tracks[net]).height() for terminal in terminals[net])
    return totals


def _check_legs(legs):
    for (net_a, leg_a), (net_b, leg_b) in itertools.combinations(legs, 2):
        if net_a == net_b:
            continue
        apart_x = leg_a.right + SPACE <= leg_b.left + 1e-6 or leg_b.right + SPACE <= leg_a.left + 1e-6
        apart_y = leg_a.top + SPACE <= leg_b.bottom + 1e-6 or leg_b.top + SPACE <= leg_a.bottom + 1e-6
        if not (apart_x or apart_y):
            raise LayoutError(f"legs of {net_a} and {net_b} meet at {leg_a} and {leg_b}")


def route_pair(canvas, axis, channels, exit_x, track_width, exit_width, landing_height,
               layers=("Metal2", "Metal3", "Metal4")):
    """Route nets A and B through horizontal channels as mirror images about x = axis.

    channels lists (bottom, {"A": [Terminal], "B": [Terminal]}); B's terminals must be A's mirrored.
    A leaves at exit_x and B at its mirror, each on the exit layer at the middle of every channel,
    and the landings of one net are joined by a vertical. Where a net crosses the axis it keeps its
    own track height in the channel, and the channels' track orders are picked so that both nets
    have the same leg length. Returns the routes and each net's landings.
    """
    leg_layer, track_layer, exit_layer = layers
    if not exit_x < axis:
        raise LayoutError("net A leaves on the left of the axis")
    for bottom, terminals in channels:
        mirrored = sorted(terminal.mirrored(axis).key() for terminal in terminals["A"])
        if mirrored != sorted(terminal.key() for terminal in terminals["B"]):
            raise LayoutError(f"the terminals in the channel at y = {bottom} are not mirror images about x = {axis}")
        # the other net's track must stop short of an exit's jog
        reach = min(terminal.x1 for terminal in terminals["B"]) if terminals["B"] else axis
        if reach < exit_x + exit_width / 2 + SPACE - 1e-6:
            raise LayoutError(f"net B's track in the channel at y = {bottom} runs into net A's exit")

    # pick track orders that give both nets the same leg length
    for orders in itertools.product(NETS, repeat=len(channels)):
        totals = _leg_total(channels, orders, track_width)
        if abs(totals["A"] - totals["B"]) < 1e-6:
            break
    else:
        raise LayoutError("no order of tracks gives the two nets equal legs")

    routes = {net: Route(net) for net in NETS}
    exits = {"A": exit_x, "B": 2 * axis - exit_x}
    landings = {net: [] for net in NETS}
    legs = []
    for (bottom, terminals), near in zip(channels, orders):
        tracks = _tracks(bottom, track_width, near)
        centre = bottom + channel_height(track_width) / 2
        for net in NETS:
            route, (low, high) = routes[net], tracks[net]
            spans = []

            # legs down or up to the net's track
            for terminal in terminals[net]:
                leg = terminal.leg(tracks[net])
                legs.append((net, leg))
                route.wire(canvas, leg_layer, leg)
                route.via(canvas, box(terminal.x1, low, terminal.x2, high), leg_layer, track_layer)
                spans += [terminal.x1, terminal.x2]

            # track out to the exit, a jog to the middle and a via up
            left, right = exits[net] - exit_width / 2, exits[net] + exit_width / 2
            route.wire(canvas, track_layer, box(min(spans + [left]), low, max(spans + [right]), high))
            landing = box(left, centre - landing_height / 2, right, centre + landing_height / 2)
            route.wire(canvas, track_layer, box(left, min(low, landing.bottom), right, max(high, landing.top)))
            route.via(canvas, landing, *sorted((track_layer, exit_layer), key=tech.METALS.index))
            landings[net].append(landing)
    _check_legs(legs)

    # join each net's landings
    for net in NETS:
        if len(landings[net]) > 1:
            joined = box(landings[net][0].left, min(b.bottom for b in landings[net]),
                         landings[net][0].right, max(b.top for b in landings[net]))
            routes[net].wire(canvas, exit_layer, joined)

    # refuse a pair that does not match
    summaries = {net: routes[net].summary() for net in NETS}
    if summaries["A"] != summaries["B"]:
        raise LayoutError(f"the routed pair does not match: {summaries}")
    return routes, landings


def mirror_pair(canvas, axis, steps, names=NETS):
    """Draw net A's wires and vias left of x = axis and their mirror images for net B.

    steps lists ("wire", layer, box) and ("via", box, lower, upper) in net A's coordinates. Every
    shape must keep half the wide-metal space from the axis, so that the two nets never meet there.
    Returns both routes; a pair whose summaries differ is refused.
    """
    first, second = names
    routes = {first: Route(first), second: Route(second)}
    for step in steps:
        if step[0] not in ("wire", "via"):
            raise LayoutError(f"a step is a wire or a via, not {step[0]!r}")
        shape = step[2] if step[0] == "wire" else step[1]
        if shape.right > axis - SPACE / 2 + 1e-6:
            raise LayoutError(f"a wire of {first} at {shape} comes within {SPACE / 2} um of the axis at x = {axis}")
    for net, flip in ((first, False), (second, True)):
        for step in steps:
            kind, rest = step[0], list(step[1:])
            index = 1 if kind == "wire" else 0
            if flip:
                shape = rest[index]
                rest[index] = box(2 * axis - shape.right, shape.bottom, 2 * axis - shape.left, shape.top)
            if kind == "wire":
                routes[net].wire(canvas, *rest)
            else:
                routes[net].via(canvas, *rest)
    summaries = {net: route.summary() for net, route in routes.items()}
    if summaries[first] != summaries[second]:
        raise LayoutError(f"the mirrored pair does not match: {summaries}")
    return routes
