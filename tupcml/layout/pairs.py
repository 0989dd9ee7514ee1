"""Matched npn13G2 pair in common centroid"""

import math

from . import router, tech
from .draw import LayoutError, box
from .loads import RING_CLEARANCE, RING_WIDTH, draw_ring, pattern

GAP = 2.0
SPACE = tech.WIDE_SPACE
# The base feed is drawn wider than its current needs, to keep its series resistance low.
BASE_TRACK = 1.0
BASE_EXTENSION = 1.28
BASE_PAD = 0.9
COLLECTOR_EXTENSION = 1.58
EXIT_GAP = 1.0
PAD_MARGIN = 0.1


def npn_pins(device):
    """Base and collector Metal1 pins and the emitter's Metal2 strip of a placed npn13G2, as placed."""
    first, second = sorted(device.pins("Metal1"), key=lambda b: b.bottom)
    emitter = max(device.shapes(*tech.LAYERS["Metal2"]), key=lambda b: b.width())
    flipped = device.trans.is_mirror()
    base, collector = (second, first) if flipped else (first, second)
    return base, collector, emitter


def npn_offset(cell, nx):
    """x of an npn13G2's outline centre, and its outline, for a device placed at the origin."""
    probe = cell.pcell("npn13G2", {"Nx": nx}, 0.0, 0.0)
    outline = probe.bbox
    probe.instance.delete()
    return outline.center().x, outline


def _widened(pin, width):
    """The pin's span in x, widened about its middle to at least width."""
    if width <= pin.width():
        return pin.left, pin.right
    middle = pin.center().x
    return tech.snap(middle - width / 2), tech.snap(middle + width / 2)


def npn_unit(cell, nx, centre_x, y, flipped=False, dummy=False, pad_width=0.0):
    """Place one npn13G2 centred on x; an active one gets its base and collector out on Metal2 pads, away from the emitter.

    A pad narrower than pad_width is widened about the pin's middle, so that two legs fit side by side.
    """
    offset, _ = npn_offset(cell, nx)
    device = cell.pcell("npn13G2", {"Nx": nx}, centre_x - offset, y, mirror=flipped)
    base, collector, emitter = npn_pins(device)
    unit = {"device": device, "bbox": device.bbox, "base_pin": base, "collector_pin": collector, "emitter": emitter}
    if dummy:
        return unit
    outward = 1 if flipped else -1

    # base pad on the far side from the collector
    edge = base.top if not flipped else base.bottom
    left, right = _widened(base, pad_width)
    extension = box(left, edge, right, edge + outward * BASE_EXTENSION)
    cell.rect("Metal1", extension)
    far = edge + outward * BASE_EXTENSION
    pad = box(left, far, right, far - outward * BASE_PAD)
    cell.via(pad, "Metal1", "Metal2")

    # collector pad towards the channel
    edge = collector.bottom if not flipped else collector.top
    left, right = _widened(collector, pad_width)
    extension = box(left, edge, right, edge - outward * COLLECTOR_EXTENSION)
    cell.via(extension, "Metal1", "Metal2")

    # emitter up to Metal3
    cell.via(emitter, "Metal2", "Metal3")
    unit.update(base=pad, collector=extension)
    return unit


def tie_dummy(cell, unit, ring, left):
    """Base, collector and the outermost emitter contact of a dummy on the ring's Metal1."""
    base, collector = unit["base_pin"], unit["collector_pin"]
    low, high = min(base.bottom, collector.bottom), max(base.top, collector.top)
    inner = (min(base.top, collector.top), max(base.bottom, collector.bottom))
    contacts = [shape for shape in unit["device"].shapes(*tech.LAYERS["Metal1"])
                if shape.bottom > inner[0] - 1e-6 and shape.top < inner[1] + 1e-6]
    if not contacts:
        raise LayoutError("a dummy npn13G2 shows no emitter contact on Metal1")
    if left:
        reach = min(contacts, key=lambda shape: shape.left).right
        cell.rect("Metal1", box(ring.left + 0.1, low, reach, high))
    else:
        reach = max(contacts, key=lambda shape: shape.right).left
        cell.rect("Metal1", box(reach, low, ring.right - 0.1, high))


def _halves(pin, width):
    """Leg spans of net A (left of the pin's middle) and net B (right of it)."""
    middle = pin.center().x
    if width > pin.width() / 2 - SPACE / 2:
        raise LayoutError(f"a {width} um leg does not fit half of a {pin.width()} um pin")
    return {"A": (middle - SPACE / 2 - width, middle - SPACE / 2), "B": (middle + SPACE / 2, middle + SPACE / 2 + width)}


def _split(parent, nx, instances, name):
    """A new cell for a pair of nx emitters a side in equal instances, its A B over B A rows and the instance's Nx."""
    if instances < 2 or instances % 2:
        raise LayoutError(f"a common-centroid pair needs an even number of instances a side, not {instances}")
    if nx % instances:
        raise LayoutError(f"{nx} emitters do not split into {instances} equal instances")
    per_instance = nx // instances
    if not 1 <= per_instance <= 10:
        raise LayoutError(f"an npn13G2 has 1 to 10 emitters, not {per_instance}")
    return parent.child(name), pattern(instances), per_instance


def _rows_in_ring(cell, rows, per_instance, centres, outline, pad_width, heights, ring_top):
    """Both rows with a dummy at each end, the upper one flipped so that every collector faces the middle
    channel, and the ring around them with the dummies tied to it; returns the units, the ring and its half width."""
    units = {}
    last = len(centres) - 1
    for row_index, (y, flipped) in enumerate(zip(heights, (True, False))):
        for column, centre in enumerate(centres):
            dummy = column in (0, last)
            name_ = "D" if dummy else rows[row_index][column - 1]
            units[row_index, column] = (name_, npn_unit(cell, per_instance, centre, y, flipped, dummy, pad_width))

    half = centres[-1] + outline.width() / 2 + RING_CLEARANCE + RING_WIDTH
    ring = draw_ring(cell, box(-half, 0.0, half, ring_top), RING_WIDTH)
    for (_, column), (name_, unit) in units.items():
        if name_ == "D":
            tie_dummy(cell, unit, ring, column == 0)
    return units, ring, half


def matched_pair(parent, nx, instances, tail_ma, name="switch_pair"):
    """A differential npn13G2 pair split into parallel instances, A B over B A, centred on x = 0.

    A is the device whose collector leaves on the left (CP, base INN) and B its mirror (CN, base INP).
    Every row has a dummy at both ends, and one ptap ring encloses the rows, with the ring's outer
    bottom edge at y = 0. Ports: CP, CN (Metal4, on the collector exits), INN, INP (Metal4 verticals
    outside the ring), TAIL_L and TAIL_R (Metal4 emitter straps at the bottom) and the ring.
    """
    cell, rows, per_instance = _split(parent, nx, instances, name)

    # widths
    collector_leg = tech.em_width("Metal2", tail_ma / instances)
    collector_track = tech.em_width("Metal3", tail_ma)
    collector_exit = tech.em_width("Metal4", tail_ma)
    emitter_strap = tech.em_width("Metal4", tail_ma / 2)

    # relative geometry of one device, its pads wide enough for a leg of each net
    pad_width = 2 * max(collector_leg, BASE_TRACK) + SPACE + 2 * PAD_MARGIN
    offset, outline = npn_offset(cell, per_instance)
    probe = npn_unit(cell, per_instance, 0.0, -1000.0, pad_width=pad_width)
    for key in ("base", "collector"):
        probe[key] = box(probe[key].left, probe[key].bottom + 1000.0, probe[key].right, probe[key].top + 1000.0)
    base_pad_bottom, collector_pad_top = probe["base"].bottom, probe["collector"].top
    # the probe's pads stay in place far below: take them away with a fresh cell
    cell.top.clear()
    pitch = outline.width() + GAP
    columns = instances + 2
    centres = [(index - (columns - 1) / 2) * pitch for index in range(columns)]

    # vertical plan, bottom up
    base_channel = router.channel_height(BASE_TRACK)
    bottom_channel = RING_WIDTH + RING_CLEARANCE
    y_bottom = bottom_channel + base_channel - base_pad_bottom
    middle_channel = y_bottom + collector_pad_top
    y_top = middle_channel + router.channel_height(collector_track) + collector_pad_top
    top_channel = y_top - base_pad_bottom
    ring_top = top_channel + base_channel + RING_CLEARANCE + RING_WIDTH

    units, ring, half = _rows_in_ring(cell, rows, per_instance, centres, outline, pad_width, (y_top, y_bottom),
                                      ring_top)

    # collectors through the middle channel, out beyond the ring
    collector_x = -(half + EXIT_GAP + collector_exit / 2)
    terminals = {"A": [], "B": []}
    for (row_index, column), (name_, unit) in units.items():
        if name_ != "D":
            span = _halves(unit["collector"], collector_leg)[name_]
            terminals[name_].append(router.Terminal(unit["collector"], *span, "above" if row_index == 0 else "below"))
    collectors, collector_landings = router.route_pair(
        cell, 0.0, [(middle_channel, terminals)], collector_x, collector_track, collector_exit, collector_exit)

    # bases through the top and bottom channels, joined outside the collector exits
    base_x = collector_x - collector_exit / 2 - EXIT_GAP - BASE_TRACK / 2
    channels = []
    for row_index, bottom, side in ((0, top_channel, "below"), (1, bottom_channel, "above")):
        terminals = {"A": [], "B": []}
        for (row, column), (name_, unit) in units.items():
            if row == row_index and name_ != "D":
                span = _halves(unit["base"], BASE_TRACK)[name_]
                terminals[name_].append(router.Terminal(unit["base"], *span, side))
        channels.append((bottom, terminals))
    bases, base_landings = router.route_pair(cell, 0.0, channels, base_x, BASE_TRACK, BASE_TRACK, BASE_TRACK)

    # emitters: one Metal4 strap down each active column
    straps = []
    for column in range(1, columns - 1):
        x = centres[column]
        strap = cell.rect("Metal4", box(x - emitter_strap / 2, 0.0, x + emitter_strap / 2,
                                         units[0, column][1]["emitter"].top))
        for row_index in (0, 1):
            emitter = units[row_index, column][1]["emitter"]
            cell.via(box(strap.left, emitter.bottom, strap.right, emitter.top), "Metal3", "Metal4")
        straps.append(strap)

    # ports
    for port, net in (("CP", "A"), ("CN", "B")):
        cell.port(port, "Metal4", collector_landings[net][0])
    for port, net in (("INN", "A"), ("INP", "B")):
        landings = base_landings[net]
        cell.port(port, "Metal4", box(landings[0].left, min(b.bottom for b in landings),
                                      landings[0].right, max(b.top for b in landings)))
    cell.port("TAIL_L", "Metal4", straps[0])
    cell.port("TAIL_R", "Metal4", straps[-1])
    cell.port("ring", "Metal1", ring)
    cell.routes = {"collector": collectors, "base": bases}
    return cell


def follower_pair(parent, nx, instances, current_ma, name="follower_pair"):
    """Two emitter followers on one collector, split into parallel instances, A B over B A, centred on x = 0.

    A is the device whose base and emitter leave on the left (INN, EN) and B its mirror (INP, EP).
    Every row has a dummy at both ends, and one ptap ring encloses the rows, with the ring's outer
    bottom edge at y = 0. Ports: INN, INP and EN, EP (Metal4 verticals outside the ring), C_L and
    C_R (Metal5 landings of the shared collector beyond the exits) and the ring.
    """
    cell, rows, per_instance = _split(parent, nx, instances, name)

    # widths, the emitter legs wide enough for the cuts that their current needs
    unit_ma = current_ma / instances
    cuts = math.ceil(unit_ma / tech.EM_MA_PER_VIA)
    emitter_leg = max(tech.em_width("Metal4", unit_ma), tech.snap(cuts * (tech.VIA_SIZE + tech.VIA_SPACE)
                                                                  - tech.VIA_SPACE + 2 * tech.VIA_ENCLOSURE))
    emitter_track = tech.em_width("Metal5", current_ma)
    # the exit's landings are square, two cuts a side, so that one landing can carry the whole current
    emitter_exit = max(tech.em_width("Metal4", current_ma), tech.snap(2 * tech.VIA_SIZE + tech.VIA_SPACE
                                                                       + 2 * tech.VIA_ENCLOSURE + 0.01))
    if 4 * tech.EM_MA_PER_VIA < current_ma:
        raise LayoutError(f"an emitter exit's four cuts do not carry {current_ma} mA")
    collector_strap = max(tech.em_width("Metal2", 2 * current_ma), 2 * tech.VIA_SIZE + tech.VIA_SPACE
                          + 2 * tech.VIA_ENCLOSURE)
    pad_width = 2 * BASE_TRACK + SPACE + 2 * PAD_MARGIN

    # relative geometry of one device
    offset, outline = npn_offset(cell, per_instance)
    probe = npn_unit(cell, per_instance, 0.0, -1000.0, pad_width=pad_width)
    base_pad_bottom = probe["base"].bottom + 1000.0
    collector_pad_top = probe["collector"].top + 1000.0
    cell.top.clear()
    pitch = outline.width() + GAP
    columns = instances + 2
    centres = [(index - (columns - 1) / 2) * pitch for index in range(columns)]

    # vertical plan, bottom up; the middle channel holds only the collector strap
    base_channel = router.channel_height(BASE_TRACK)
    if router.channel_height(emitter_track) > base_channel:
        raise LayoutError("the emitter tracks do not fit the base channel")
    bottom_channel = RING_WIDTH + RING_CLEARANCE
    y_bottom = bottom_channel + base_channel - base_pad_bottom
    middle_channel = y_bottom + collector_pad_top
    y_top = middle_channel + 2 * SPACE + collector_strap + collector_pad_top
    top_channel = y_top - base_pad_bottom
    ring_top = top_channel + base_channel + RING_CLEARANCE + RING_WIDTH

    units, ring, half = _rows_in_ring(cell, rows, per_instance, centres, outline, pad_width, (y_top, y_bottom),
                                      ring_top)

    # bases and emitters share the top and bottom channels, bases on Metal3 and emitters on Metal5
    emitter_x = -(half + EXIT_GAP + emitter_exit / 2)
    base_x = emitter_x - emitter_exit / 2 - EXIT_GAP - BASE_TRACK / 2
    base_channels, emitter_channels = [], []
    for row_index, bottom, side in ((0, top_channel, "below"), (1, bottom_channel, "above")):
        bases, emitters = {"A": [], "B": []}, {"A": [], "B": []}
        for (row, column), (name_, unit) in units.items():
            if row != row_index or name_ == "D":
                continue
            bases[name_].append(router.Terminal(unit["base"], *_halves(unit["base"], BASE_TRACK)[name_], side))
            emitter = unit["emitter"]
            middle = emitter.center().x
            span = (tech.snap(middle - emitter_leg / 2), tech.snap(middle + emitter_leg / 2))
            cell.via(box(span[0], emitter.bottom, span[1], emitter.top), "Metal3", "Metal4")
            emitters[name_].append(router.Terminal(emitter, *span, side))
        base_channels.append((bottom, bases))
        emitter_channels.append((bottom, emitters))
    base_routes, base_landings = router.route_pair(cell, 0.0, base_channels, base_x, BASE_TRACK, BASE_TRACK, BASE_TRACK)
    emitter_routes, emitter_landings = router.route_pair(
        cell, 0.0, emitter_channels, emitter_x, emitter_track, emitter_exit, emitter_exit,
        layers=("Metal4", "Metal5", "Metal4"))

    # shared collector: a Metal2 plate over the middle channel's pads, out past the exits on both sides
    pads = [unit["collector"] for name_, unit in units.values() if name_ != "D"]
    cell.rect("Metal2", box(min(p.left for p in pads), min(p.bottom for p in pads),
                            max(p.right for p in pads), max(p.top for p in pads)))
    middle = middle_channel + SPACE + collector_strap / 2
    reach = base_x - BASE_TRACK / 2 - EXIT_GAP
    landing = tech.em_width("Metal5", current_ma * 2)
    strap = cell.rect("Metal2", box(reach - landing, middle - collector_strap / 2, -reach + landing,
                                    middle + collector_strap / 2))
    collectors = {}
    for port, x in (("C_L", reach - landing / 2), ("C_R", -reach + landing / 2)):
        spot = box(x - landing / 2, strap.bottom, x + landing / 2, strap.top)
        cell.stack(spot, "Metal2", "Metal5")
        collectors[port] = spot

    # ports
    for port, net, landings in (("INN", "A", base_landings), ("INP", "B", base_landings),
                                ("EN", "A", emitter_landings), ("EP", "B", emitter_landings)):
        found = landings[net]
        cell.port(port, "Metal4", box(found[0].left, min(b.bottom for b in found), found[0].right, max(b.top for b in found)))
    for port, spot in collectors.items():
        cell.port(port, "Metal5", spot)
    cell.port("ring", "Metal1", ring)
    cell.routes = {"base": base_routes, "emitter": emitter_routes}
    return cell
