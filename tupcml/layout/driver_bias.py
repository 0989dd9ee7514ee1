"""Driver bias cell layout"""

import math
import sys

from .. import passives
from ..levels import rppd_sheets
from . import tech
from .draw import Canvas, LayoutError, box, command
from .driver_output import draw_npn
from .loads import CONTACT_ABOVE, CONTACT_BELOW, IMPLANT_MARGIN, RING_CLEARANCE, RING_WIDTH, draw_ring, tie_dummies
from .mirror import (BUS_GAP, DUMMY_POLY, EXTENSION, GATE_BAR, LINE_GAP, PAD, RING, STRAP_GAP, STRIP, TAP_GAP,
                     TAP_METAL_INSET, _gate_bar, _measure, _strip, _tap, _tie_dummy, _transistor)

# lowest and highest temperature of the corners, in degC
TEMPERATURES = (0.0, 70.0)

COLUMN_GAP = 3.0
DIVIDER_GAP = 2.0
JUMPER = 0.6
CLEARANCE = 1.0
DEVICE_GAP = 3.0
RAIL = 2.0
VERTICAL = 1.0
TRACK = 1.0
TRACK_GAP = 0.6
PORTS = ("IREF", "VCAS", "VCP", "VTI", "VTF", "VCC", "VSS")

# Gaps of the MIM row, measured from the left plate's MIM edge. The TopMetal1 over every plate reaches
# MIM.e beyond its MIM on all sides, so that no TopMetal1 edge stands outside a MIM closer than that.
# A pad TM1.b beyond it holds one TopVia1 column over the left plate's Metal5 tab and joins the right
# plate's TopMetal1.
MIM_GAP = 5.0
TAB_RIGHT = 3.3
TOP_PAD_LEFT = 2.3
TAB_BELOW = 1.0
TOP_VIA_ROWS = 3
STACK = (1.0, 2.0)


def read_bias(design):
    """The bias section's parts as numbers, refusing a record that lacks one."""
    try:
        bias = design["bias"]
        divider, replica = bias["divider"], bias["replica"]
        parts = {
            "divider_w": float(divider["w_um"]),
            "divider_l": [float(length) for length in divider["l_um"]],
            "plates": [(float(plate["w_um"]), float(plate["l_um"])) for plate in bias["compensation"]],
            "bypass": (float(bias["vcas_bypass"]["w_um"]), float(bias["vcas_bypass"]["l_um"])),
            "units": replica["units"],
            "unit": (float(replica["unit"]["w_um"]), float(replica["unit"]["l_um"])),
            "cascode_nx": replica["cascode_nx"],
            "sink_fingers": replica["sink_fingers"],
            "bleed": (float(replica["bleed"]["w_um"]), float(replica["bleed"]["l_um"])),
            "tail": design["output_stage"]["tail"],
            "supply_v": float(design["supply_v"]),
            "i_ref_a": float(design["i_ref_a"]),
        }
    except (KeyError, TypeError, ValueError) as error:
        raise LayoutError(f"the record's bias section can't be drawn: {type(error).__name__} {error}") from None
    if len(parts["divider_l"]) != 5 or len(parts["plates"]) != 5:
        raise LayoutError(f"the divider has five segments and five compensation plates, not "
                          f"{len(parts['divider_l'])} and {len(parts['plates'])}")
    for key in ("units", "cascode_nx", "sink_fingers"):
        if isinstance(parts[key], bool) or not isinstance(parts[key], int) or parts[key] < 1:
            raise LayoutError(f"bias.replica {key} must be a whole number of at least 1, not {parts[key]!r}")
    sizes = [parts["divider_w"], *parts["divider_l"], *parts["unit"], *parts["bleed"], *parts["bypass"]]
    sizes += [side for plate in parts["plates"] for side in plate]
    if not all(math.isfinite(size) and size > 0 for size in sizes):
        raise LayoutError(f"every width and length of the bias section must be positive, not {sizes}")
    return parts


def branch_currents(parts, sheets=None):
    """Highest DC current in mA of the divider and of the replica string over the sheet and temperature range."""
    sheets = rppd_sheets() if sheets is None else sheets
    low = min(sheets.values())
    supply = parts["supply_v"]

    def least_ohm(width, lengths):
        return min(sum(passives.rppd_ohm(width, length, low, temp) for length in lengths) for temp in TEMPERATURES)

    divider = supply / least_ohm(parts["divider_w"], parts["divider_l"]) * 1e3
    sink = parts["i_ref_a"] * parts["sink_fingers"] / parts["tail"]["ref_fingers"] * 1e3
    # the bleed never sees more than the supply
    bleed = supply / least_ohm(parts["bleed"][0], [parts["bleed"][1]]) * 1e3
    return {"divider": divider, "replica": sink + bleed, "bleed": bleed, "sink": sink}


def check_ratings(parts, currents):
    """Refuse an rppd unit that carries more than its rating."""
    for name, width, current in (("replica unit", parts["unit"][0], currents["replica"]),
                                 ("divider segment", parts["divider_w"], currents["divider"]),
                                 ("bleed", parts["bleed"][0], currents["bleed"])):
        rating = passives.rppd_unit_rating_ma(width)
        if current > rating:
            raise LayoutError(f"a {width:g} um {name} carries {current:.3f} mA, over its {rating:.3f} mA "
                              f"({passives.rppd_contact_cuts(width)} Via1 cuts a contact, "
                              f"{tech.EM_MA_PER_UM['rppd']} mA per um of body)")


class Wiring:
    """Metal drawn for a net, with the current that it must carry."""

    def __init__(self, canvas):
        self.canvas, self.wires = canvas, []

    def rect(self, net, layer, shape, current_ma):
        drawn = self.canvas.rect(layer, shape)
        need = tech.em_width(layer, current_ma, margin=1.0)
        if min(drawn.width(), drawn.height()) < need - 1e-9:
            raise LayoutError(f"{net} on {layer} at {drawn} is narrower than the {need} um that {current_ma:.3f} mA needs")
        self.wires.append({"net": net, "layer": layer, "box": drawn, "current_ma": current_ma})
        return drawn

    def via(self, net, shape, lower, upper, current_ma):
        count = self.canvas.via(shape, lower, upper)
        if count * tech.EM_MA_PER_VIA < current_ma:
            raise LayoutError(f"{net}: {count} cuts between {lower} and {upper} at {shape} carry less than {current_ma:.3f} mA")
        return count

    def stack(self, net, shape, lower, upper, current_ma):
        first, last = tech.METALS.index(lower), tech.METALS.index(upper)
        for level in range(first, last):
            self.via(net, shape, tech.METALS[level], tech.METALS[level + 1], current_ma)


def unit_contacts(cell, unit, width):
    """Lower and upper Metal1 contacts of an rppd, each with the Via1 array that its rating counts."""
    low, high = sorted(unit.pins("Metal1"), key=lambda b: b.bottom)
    counted = passives.rppd_contact_cuts(width)
    for contact in (low, high):
        cuts = cell.via(contact, "Metal1", "Metal2")
        if cuts != counted:
            raise LayoutError(f"a {width} um rppd contact holds {cuts} Via1 cuts, and its rating counts {counted}")
    return low, high


def replica_array(parent, parts, current_ma, name="replica_array"):
    """The replica string as one row in a ptap1 ring, a dummy at both ends, centred on x = 0 with the ring's bottom at y = 0.

    Ports: VCC and VCAS as Metal3 verticals that end on the ring's top edge, and the ring.
    """
    cell = parent.child(name)
    units = parts["units"]
    width, length = parts["unit"]
    jumper = max(JUMPER, tech.em_width("Metal2", current_ma))

    # units, ring and dummies
    columns = units + 2
    pitch = width + COLUMN_GAP
    centres = [(index - (columns - 1) / 2) * pitch for index in range(columns)]
    body = RING_WIDTH + RING_CLEARANCE + max(IMPLANT_MARGIN, -CONTACT_BELOW[0] + jumper)
    placed = {}
    for column, centre in enumerate(centres):
        label = "D" if column in (0, columns - 1) else f"R{column - 1}"
        placed[0, column] = (label, cell.pcell("rppd", {"w": f"{width}u", "l": f"{length}u"}, centre - width / 2, body))
    top = body + length + max(IMPLANT_MARGIN, CONTACT_ABOVE[1] + jumper) + RING_CLEARANCE + RING_WIDTH
    half = centres[-1] + width / 2 + RING_CLEARANCE + RING_WIDTH
    ring = draw_ring(cell, box(-half, 0.0, half, top), RING_WIDTH)
    tie_dummies(cell, placed, ring)

    # series joints, lower ends first
    ends = [unit_contacts(cell, placed[0, index + 1][1], width) for index in range(units)]
    for index in range(units - 1):
        side = index % 2
        first, second = ends[index][side], ends[index + 1][side]
        if side == 0:
            cell.rect("Metal2", box(first.left, first.bottom - jumper, second.right, first.top))
        else:
            cell.rect("Metal2", box(first.left, first.bottom, second.right, first.top + jumper))

    # free ends up to the ring's top edge on Metal3
    last_free = 1 if units % 2 == 0 else 0
    for port, contact, centre in (("VCC", ends[0][1], centres[1]), ("VCAS", ends[-1][last_free], centres[units])):
        landing = box(contact.left, contact.bottom - jumper, contact.right, contact.top + jumper)
        cell.via(landing, "Metal2", "Metal3")
        cell.port(port, "Metal3", cell.rect("Metal3", box(centre - VERTICAL / 2, landing.bottom, centre + VERTICAL / 2, ring.top)))
    cell.port("ring", "Metal1", ring)
    return cell


def divider_row(parent, parts, current_ma, name="divider_row"):
    """XRD1 to XRD5 in one row, every unit centred on one line, a dummy at both ends; no ring.

    Ports: VCC, VCP, VTR, VTI and VTF as Metal3 verticals ending on the cell's top, VSS landings on its bottom.
    """
    cell = parent.child(name)
    width, lengths = parts["divider_w"], parts["divider_l"]
    jumper = max(JUMPER, tech.em_width("Metal2", current_ma))
    ordered = [lengths[0]] + lengths + [lengths[-1]]
    pitch = width + DIVIDER_GAP
    centres = [index * pitch for index in range(len(ordered))]
    longest = max(lengths)
    line = CLEARANCE + jumper - CONTACT_BELOW[0] + longest / 2
    top = line + longest / 2 + CONTACT_ABOVE[1] + jumper + CLEARANCE
    units = [cell.pcell("rppd", {"w": f"{width}u", "l": f"{length}u"}, centre - width / 2, tech.snap(line - length / 2))
             for centre, length in zip(centres, ordered)]
    ends = [unit_contacts(cell, unit, width) for unit in units[1:-1]]

    # serpentine joints: VCP, VTI below and VTR, VTF above
    ports = {}
    for index, net in enumerate(("VCP", "VTR", "VTI", "VTF")):
        side = index % 2
        first, second = ends[index][side], ends[index + 1][side]
        x = (centres[index + 1] + centres[index + 2]) / 2
        if side == 0:
            level = min(first.bottom, second.bottom) - jumper
            for contact in (first, second):
                cell.rect("Metal2", box(contact.left, level, contact.right, contact.top))
            bar = cell.rect("Metal2", box(first.left, level, second.right, level + jumper))
        else:
            level = max(first.top, second.top) + jumper
            for contact in (first, second):
                cell.rect("Metal2", box(contact.left, contact.bottom, contact.right, level))
            bar = cell.rect("Metal2", box(first.left, level - jumper, second.right, level))
        cell.via(box(x - VERTICAL / 2, bar.bottom, x + VERTICAL / 2, bar.top), "Metal2", "Metal3")
        ports[net] = box(x - VERTICAL / 2, bar.bottom, x + VERTICAL / 2, top)

    # VCC from XRD1's upper end
    contact = ends[0][1]
    landing = box(contact.left, contact.bottom, contact.right, contact.top + jumper)
    cell.via(landing, "Metal2", "Metal3")
    ports["VCC"] = box(centres[1] - VERTICAL / 2, landing.bottom, centres[1] + VERTICAL / 2, top)
    for net, shape in ports.items():
        cell.port(net, "Metal3", cell.rect("Metal3", shape))

    # VSS from XRD5's lower end, and both ends of each dummy on an outer Metal1 bar
    contact = ends[-1][0]
    cell.port("VSS_XRD5", "Metal2", cell.rect("Metal2", box(contact.left, 0.0, contact.right, contact.top)))
    for label, unit, sign in (("VSS_left", units[0], -1), ("VSS_right", units[-1], 1)):
        low, high = sorted(unit.pins("Metal1"), key=lambda b: b.bottom)
        edge = low.left if sign < 0 else low.right
        inner, outer = edge + sign * 0.3, edge + sign * 0.8
        bar = cell.rect("Metal1", box(inner, 0.0, outer, high.top))
        for end in (low, high):
            cell.rect("Metal1", box(min(end.left, bar.left), end.bottom, max(end.right, bar.right), end.top))
        cell.port(label, "Metal1", bar)
    return cell


def replica_sink(parent, tail, fingers, current_ma, name="replica_sink"):
    """XMKR turned on its side with a dummy finger at both ends and a ptap1 strip at each side.

    Drains go to a Metal3 bus on the left half, sources to one on the right half and down to a VSS
    strap along the bottom at y = 0. Ports: VSS (strap), SR (drain bus) and IREF (Metal3 pad above).
    """
    cell = parent.child(name)
    finger_ma = current_ma / fingers
    strip_width = max(STRIP, tech.em_width("Metal1", 2 * finger_ma), tech.em_width("Metal2", 2 * finger_ma))
    bus = tech.snap(math.floor((tail["finger_w_um"] - BUS_GAP) / 2 / tech.GRID) * tech.GRID)
    if bus < tech.em_width("Metal3", current_ma):
        raise LayoutError(f"{tail['finger_w_um']} um fingers leave {bus} um for a bus that carries {current_ma:.3f} mA")

    # strips and device
    height = _measure(cell, tail, fingers + 2).height()
    bottom = RAIL + STRAP_GAP
    left_strip = box(0.0, bottom, RING, bottom + height)
    device = _transistor(cell, tail, fingers + 2, left_strip.right + TAP_GAP + GATE_BAR + EXTENSION, bottom)
    activ, gates = device["activ"], device["gates"]
    right_strip = box(activ.right + DUMMY_POLY + TAP_GAP, bottom, activ.right + DUMMY_POLY + TAP_GAP + RING, bottom + height)
    vss = cell.rect("Metal3", box(0.0, 0.0, right_strip.right, RAIL))
    for strip in (left_strip, right_strip):
        _tap(cell, strip)
        cell.rect("Metal1", box(strip.left + TAP_METAL_INSET, STRAP_GAP / 2, strip.right - TAP_METAL_INSET, strip.top - TAP_METAL_INSET))
        cell.stack(box(strip.left + TAP_METAL_INSET, STRAP_GAP / 2, strip.right - TAP_METAL_INSET, RAIL - STRAP_GAP / 2),
                   "Metal1", "Metal3")

    # gates to the IREF pad, dummies to their outer strips
    line_bottom = activ.top + LINE_GAP
    gate_metal = _gate_bar(cell, gates[1:-1], line_bottom + PAD)
    gate_x = gate_metal.center().x
    cell.via(box(gate_x - PAD / 2, line_bottom, gate_x + PAD / 2, line_bottom + PAD), "Metal1", "Metal2")
    iref = box(gate_x - VERTICAL / 2, line_bottom, gate_x + VERTICAL / 2, line_bottom + VERTICAL)
    cell.via(iref, "Metal2", "Metal3")
    wide = [_strip(strip, strip_width) for strip in device["strips"]]
    _tie_dummy(cell, activ, gates[0], wide[0])
    _tie_dummy(cell, activ, gates[-1], wide[-1])

    # strips: even inner ones are drains, the rest sources and the dummies' outer diffusion
    last = len(wide) - 1
    drains, sources = [], []
    for index, strip in enumerate(wide):
        drain = index not in (0, last) and index % 2 == 0
        (drains if drain else sources).append(strip)
        landing = box(activ.left, strip.bottom, activ.left + bus, strip.top) if drain else \
            box(activ.right - bus, strip.bottom, activ.right, strip.top)
        carried = 0.0 if index in (0, last) else finger_ma * (1 if index in (1, last - 1) else 2)
        cuts = min(cell.via(strip, "Metal1", "Metal2"), cell.via(landing, "Metal2", "Metal3"))
        if cuts * tech.EM_MA_PER_VIA < carried:
            raise LayoutError(f"an S/D strip at y = {strip.bottom} has too few vias for {carried:.3f} mA")
    drain_bus = cell.rect("Metal3", box(activ.left, drains[0].bottom, activ.left + bus, drains[-1].top))
    cell.rect("Metal3", box(activ.right - bus, vss.top - 0.1, activ.right, sources[-1].top))

    cell.port("VSS", "Metal3", vss)
    cell.port("SR", "Metal3", drain_bus)
    cell.port("IREF", "Metal3", iref)
    return cell


def mim_row(canvas, wiring, parts, x0, y0, current_ma):
    """XCV and XCD1 to XCD5 in one row, MIM bottoms on y0; returns each net's Metal3 landing below the row."""
    plates = [("XCV", parts["bypass"], "VCC", "VCAS")]
    nets = ["VCC", "VCP", "VTR", "VTI", "VTF", "VSS"]
    plates += [(f"XCD{index + 1}", plate, nets[index], nets[index + 1]) for index, plate in enumerate(parts["plates"])]
    mims, x = [], x0
    for name, (width, length), top_net, bottom_net in plates:
        device = canvas.pcell("cmim", {"w": f"{width}u", "l": f"{length}u"}, x, y0)
        mim = box(x, y0, x + width, y0 + length)
        canvas.rect("TopMetal1", mim.enlarged(tech.MIM_TOP_METAL_SPACE, tech.MIM_TOP_METAL_SPACE))
        mims.append({"name": name, "box": mim, "top": top_net, "bottom": bottom_net, "device": device})
        x = tech.snap(x + width + MIM_GAP)

    tab_low = y0 - tech.MIM_METAL5_ENCLOSURE - TAB_BELOW
    via_high = y0 + TOP_VIA_ROWS * (tech.TOP_VIA_SIZE + tech.TOP_VIA_SPACE) - tech.TOP_VIA_SPACE
    tab_high = via_high + tech.TOP_VIA_ENCLOSURE["Metal5"]
    landings = {}

    def drop(net, left, right):
        stack = box(left, tab_low, right, tab_low + TAB_BELOW)
        wiring.stack(net, stack, "Metal3", "Metal5", current_ma)
        landings.setdefault(net, []).append(stack)

    def top_vias(left):
        cuts = box(left, y0, left + tech.TOP_VIA_SIZE, via_high)
        canvas.cuts("TopVia1", cuts, tech.TOP_VIA_SIZE, tech.TOP_VIA_SPACE, 0.0)
        enclosure = tech.TOP_VIA_ENCLOSURE["TopMetal1"]
        return box(cuts.left - enclosure, cuts.bottom - enclosure, cuts.right + enclosure, cuts.top + enclosure)

    pad_left = TOP_PAD_LEFT - tech.MIM_TOP_METAL_SPACE
    pad_width = MIM_GAP - tech.MIM_TOP_METAL_SPACE - TOP_PAD_LEFT
    if pad_left < tech.TOP_METAL_SPACE or pad_width < tech.TOP_METAL_WIDTH:
        raise LayoutError(f"a TopMetal1 pad {pad_width:g} um wide, {pad_left:g} um from the plate beside it, breaks TM1.a or TM1.b")

    # left end: XCV's lower plate
    edge = mims[0]["box"].left
    canvas.rect("Metal5", box(edge - TAB_RIGHT, tab_low, edge, tab_high))
    drop(mims[0]["bottom"], edge - STACK[1], edge - STACK[0])

    # gaps: a tab of the left plate's Metal5 into the right plate's TopMetal1, or a Metal5 island where both tops are one net
    for left, right in zip(mims, mims[1:]):
        edge = left["box"].right
        pad = top_vias(edge + TOP_PAD_LEFT + tech.TOP_VIA_ENCLOSURE["TopMetal1"])
        reach = right["box"].left - tech.MIM_TOP_METAL_SPACE + 0.1
        if left["bottom"] == right["top"]:
            canvas.rect("Metal5", box(edge, tab_low, edge + TAB_RIGHT, tab_high))
            canvas.rect("TopMetal1", box(pad.left, pad.bottom, reach, pad.top))
            drop(right["top"], edge + STACK[0], edge + STACK[1])
        elif left["top"] == right["top"]:
            island = edge + tech.MIM_METAL5_ENCLOSURE + tech.WIDE_SPACE
            canvas.rect("Metal5", box(island, tab_low, edge + TAB_RIGHT, tab_high))
            height = min(left["box"].height(), right["box"].height())
            canvas.rect("TopMetal1", box(edge, y0 - tech.MIM_TOP_METAL_SPACE, reach, y0 + height + tech.MIM_TOP_METAL_SPACE))
            drop(right["top"], island + 0.1, island + 0.1 + STACK[1] - STACK[0])
        else:
            raise LayoutError(f"{left['name']} and {right['name']} share no net")

    # right end: XCD5's lower plate
    edge = mims[-1]["box"].right
    canvas.rect("Metal5", box(edge, tab_low, edge + TAB_RIGHT, tab_high))
    drop(mims[-1]["bottom"], edge + STACK[0], edge + STACK[1])
    return mims, landings


def draw_bleed(canvas, parts, x_right, y_top):
    """XRBR lying along x, its right end at x_right and its top at y_top; returns its left and right contacts."""
    width, length = parts["bleed"]
    probe = canvas.pcell("rppd", {"w": f"{width}u", "l": f"{length}u"}, 0.0, 0.0, rotation=90)
    outline = probe.bbox
    probe.instance.delete()
    unit = canvas.pcell("rppd", {"w": f"{width}u", "l": f"{length}u"}, tech.snap(x_right - outline.right),
                        tech.snap(y_top - outline.top), rotation=90)
    left, right = sorted(unit.pins("Metal1"), key=lambda b: b.left)
    return left, right, unit.bbox


def track_width(current_ma):
    return max(TRACK, tech.em_width("Metal4", current_ma))


def channel(canvas, wiring, terminals, currents, bottom):
    """One Metal4 track a net from the lowest up; each terminal a Metal3 vertical to its track.

    terminals maps a net to (Metal3 box, 'below' or 'above'); a box below ends under the channel and one above over it.
    """
    tracks, y = {}, bottom
    for net in terminals:
        width = track_width(currents[net])
        left = min(shape.left for shape, _ in terminals[net])
        right = max(shape.right for shape, _ in terminals[net])
        tracks[net] = wiring.rect(net, "Metal4", box(left, y, right, y + width), currents[net])
        y += width + TRACK_GAP
    verticals = []
    for net, ends in terminals.items():
        track = tracks[net]
        for shape, side in ends:
            if side == "below":
                span = box(shape.left, shape.top - 0.1, shape.right, track.top)
            else:
                span = box(shape.left, track.bottom, shape.right, shape.bottom + 0.1)
            wiring.rect(net, "Metal3", span, currents[net])
            wiring.via(net, box(shape.left, track.bottom, shape.right, track.top), "Metal3", "Metal4", currents[net])
            verticals.append((net, span))
    clash(verticals, "Metal3")
    return tracks, y


def clash(shapes, layer):
    """Refuse two nets' shapes on one layer closer than its spacing."""
    space = tech.MIN_SPACE[layer]
    for index, (net, shape) in enumerate(shapes):
        for other, second in shapes[index + 1:]:
            if net != other and shape.enlarged(space - 1e-6, space - 1e-6).overlaps(second):
                raise LayoutError(f"{net} and {other} on {layer} come closer than {space} um at {shape} and {second}")


def npn_emitter_offset(canvas, nx):
    """Height of an npn13G2's emitter centre over the y that draw_npn places it at."""
    probe = canvas.pcell("npn13G2", {"Nx": nx}, 0.0, 0.0)
    emitter = max(probe.shapes(*tech.LAYERS["Metal2"]), key=lambda b: b.width())
    outline = probe.bbox
    probe.instance.delete()
    return emitter.center().y, outline


def to_rail(wiring, net, layer, landing, rail, current_ma):
    """A landing taken down to the VSS rail and stacked onto its Metal4."""
    wiring.canvas.rect(layer, box(landing.left, rail.bottom, landing.right, landing.bottom + 0.1))
    foot = box(landing.left, rail.bottom, landing.right, rail.top)
    if layer != "Metal4":
        wiring.stack(net, foot, layer, "Metal4", current_ma)


def build(design, name="driver_bias", parent=None):
    parts = read_bias(design)
    currents = branch_currents(parts)
    check_ratings(parts, currents)
    both = currents["divider"] + currents["replica"]
    net_ma = {"VCC": both, "VSS": both, "VCAS": currents["replica"], "SR": currents["replica"],
              "VCP": currents["divider"], "VTR": currents["divider"], "VTI": currents["divider"], "VTF": currents["divider"]}
    canvas = Canvas(name) if parent is None else parent.child(name)
    wiring = Wiring(canvas)
    row = RAIL + CLEARANCE
    below = {}

    # replica string in its ring, on the left
    replica = replica_array(canvas, parts, currents["replica"])
    ports = canvas.place(replica, -replica.bbox.left, row)
    ring = ports["ring"].box
    for net in ("VCC", "VCAS"):
        below.setdefault(net, []).append(ports[net].box)
    x = ring.right + DEVICE_GAP

    # divider row beside it
    divider = divider_row(canvas, parts, currents["divider"])
    shift = x - divider.bbox.left
    ports_divider = canvas.place(divider, shift, row)
    for net in ("VCC", "VCP", "VTR", "VTI", "VTF"):
        below.setdefault(net, []).append(ports_divider[net].box)
    x = shift + divider.bbox.right + DEVICE_GAP

    # cascode, its base out on the left and its emitter level with the sink's drains
    vtr_x = x + VERTICAL / 2
    emitter_y, outline = npn_emitter_offset(canvas, parts["cascode_nx"])
    npn_x = vtr_x + VERTICAL / 2 + DEVICE_GAP + outline.width() / 2
    sr_x = npn_x + outline.width() / 2 + DEVICE_GAP + VERTICAL / 2
    sink = replica_sink(canvas, parts["tail"], parts["sink_fingers"], currents["sink"])
    sink_x = sr_x + VERTICAL / 2 + DEVICE_GAP - sink.bbox.left
    ports_sink = canvas.place(sink, sink_x, 0.0)
    drains = ports_sink["SR"].box
    npn = draw_npn(canvas, parts["cascode_nx"], npn_x, tech.snap(drains.center().y - emitter_y))
    if npn["bbox"].bottom < row:
        raise LayoutError(f"the cascode at {npn['bbox']} reaches below the row at y = {row}")
    base, collector, emitter = npn["base"], npn["collector"], npn["emitter"]
    wiring.rect("VTR", "Metal2", box(vtr_x - VERTICAL / 2, base.bottom, base.right, base.top), net_ma["VTR"])
    canvas.via(box(vtr_x - VERTICAL / 2, base.bottom, vtr_x + VERTICAL / 2, base.top), "Metal2", "Metal3")
    below["VTR"].append(box(vtr_x - VERTICAL / 2, base.bottom, vtr_x + VERTICAL / 2, base.top))
    centre = collector.center().x
    below["VCAS"].append(box(centre - VERTICAL / 2, collector.bottom, centre + VERTICAL / 2, collector.top))
    line = wiring.rect("SR", "Metal3", box(emitter.right - 0.1, emitter.bottom, drains.left + 0.1, emitter.top), net_ma["SR"])

    # bleed under the rail, from SR down to VSS
    low, high, bleed_box = draw_bleed(canvas, parts, sr_x + VERTICAL / 2 + 1.0, -CLEARANCE)
    canvas.stack(high, "Metal1", "Metal3")
    wiring.rect("SR", "Metal3", box(high.left, high.bottom, sr_x + VERTICAL / 2, high.top), currents["bleed"])
    wiring.rect("SR", "Metal3", box(sr_x - VERTICAL / 2, high.bottom, sr_x + VERTICAL / 2, line.top), currents["bleed"])

    # channel over the row
    content = canvas.bbox
    top_of_row = max(ring.top, *(shape.top for shapes in below.values() for shape in shapes),
                     ports_sink["IREF"].box.top, npn["bbox"].top)
    routed = ("VCAS", "VCC", "VCP", "VTR", "VTI", "VTF")
    height = sum(track_width(net_ma[net]) + TRACK_GAP for net in routed)
    mim_y = tech.snap(top_of_row + height + 2 * CLEARANCE + tech.MIM_METAL5_ENCLOSURE + TAB_BELOW)
    mims, above = mim_row(canvas, wiring, parts, TAB_RIGHT, mim_y, currents["divider"])
    terminals = {net: [(shape, "below") for shape in below.get(net, [])] + [(shape, "above") for shape in above.get(net, [])]
                 for net in routed}
    tracks, channel_top = channel(canvas, wiring, terminals, net_ma, top_of_row + CLEARANCE)
    if channel_top > mim_y - tech.MIM_METAL5_ENCLOSURE - TAB_BELOW - CLEARANCE + 1e-6:
        raise LayoutError(f"the channel reaches y = {channel_top}, into the MIM row's tabs")

    # VSS rail along the bottom, the ring, divider, sink, bleed and last plate on it
    landing = above["VSS"][0]
    if landing.left < content.right + CLEARANCE:
        raise LayoutError("the last plate's VSS drop would cross the row's devices")
    rail = wiring.rect("VSS", "Metal4", box(min(0.0, bleed_box.left), 0.0, landing.right, RAIL), net_ma["VSS"])
    for x_tie in (ring.left + 2 * RING_WIDTH, ring.right - 2 * RING_WIDTH - 1.0):
        tie = box(x_tie, rail.bottom, x_tie + 1.0, ring.bottom + RING_WIDTH - 0.1)
        canvas.rect("Metal1", tie)
        wiring.stack("VSS", box(tie.left, rail.bottom, tie.right, rail.top), "Metal1", "Metal4", net_ma["VSS"])
    for key, port in ports_divider.items():
        if key.startswith("VSS"):
            to_rail(wiring, "VSS", port.layer, port.box, rail, currents["divider"])
    wiring.via("VSS", ports_sink["VSS"].box, "Metal3", "Metal4", currents["sink"])
    canvas.stack(low, "Metal1", "Metal4")
    wiring.rect("VSS", "Metal4", box(low.center().x - VERTICAL / 2, low.bottom, low.center().x + VERTICAL / 2, rail.top),
                currents["bleed"])
    wiring.rect("VSS", "Metal3", box(landing.left, rail.bottom, landing.right, landing.top), net_ma["VSS"])
    wiring.via("VSS", box(landing.left, rail.bottom, landing.right, rail.top), "Metal3", "Metal4", net_ma["VSS"])

    # ports
    for net in ("VCC", "VCAS", "VCP", "VTI", "VTF"):
        canvas.pin(net, "Metal4", tracks[net])
    canvas.pin("VSS", "Metal4", rail)
    canvas.pin("IREF", "Metal3", ports_sink["IREF"].box)
    canvas.wires = wiring.wires
    canvas.currents = currents
    canvas.mims = mims
    return canvas


def main(argv=None):
    return command(build, "driver_bias", "Draw the driver's bias cell from its design record.", argv)


if __name__ == "__main__":
    sys.exit(main())
