"""Common-centroid back-termination array"""

from .. import passives
from . import router, tech
from .draw import LayoutError, box

# rppd PCell geometry: contacts below the body and above it, and the implant margin
CONTACT_BELOW = (-0.43, -0.13)
CONTACT_ABOVE = (0.13, 0.43)
IMPLANT_MARGIN = 0.61

RING_WIDTH = 1.0
RING_CLEARANCE = 1.5
COLUMN_GAP = 3.0
PAD_HEIGHT = 2.0
SPACE = tech.WIDE_SPACE


def pattern(units):
    """Two rows of active units, A on OUTP and B on OUTN, that the mirror about the vertical axis swaps."""
    if units < 2 or units % 2:
        raise LayoutError(f"the load grid needs an even number of units a side, not {units}")
    top = ["A" if column % 2 == 0 else "B" for column in range(units)]
    bottom = ["B" if name == "A" else "A" for name in top]
    return [top, bottom]


def plan_rows(load, current_ma):
    """Heights of the array's straps, rows and channel, from the ring's outer bottom edge at y = 0."""
    length = float(load["l_um"])
    strap = tech.em_width("Metal2", current_ma)
    track = tech.em_width("Metal3", current_ma)
    ring_in = RING_WIDTH
    strap_low = (ring_in + RING_CLEARANCE, ring_in + RING_CLEARANCE + strap)
    row_low = max(strap_low[1] - CONTACT_BELOW[1], ring_in + RING_CLEARANCE + IMPLANT_MARGIN)
    channel = row_low + length + CONTACT_ABOVE[0] + PAD_HEIGHT
    row_high = channel + router.channel_height(track) + PAD_HEIGHT - CONTACT_BELOW[1]
    high_supply = row_high + length + CONTACT_ABOVE[0]
    strap_high = (high_supply, high_supply + strap)
    top = max(strap_high[1], row_high + length + IMPLANT_MARGIN) + RING_CLEARANCE
    return {"strap_low": strap_low, "row_low": row_low, "channel": channel, "row_high": row_high,
            "strap_high": strap_high, "ring_top": top + RING_WIDTH, "track": track}


def place_units(cell, load, plan, centres):
    """Both rows of units, a dummy at each end; returns {(row, column): (name, placed)} with row 0 on top."""
    rows = pattern(load["units"])
    width, length = float(load["w_um"]), float(load["l_um"])
    placed = {}
    for row_index, (row_y, names) in enumerate(((plan["row_high"], rows[0]), (plan["row_low"], rows[1]))):
        for column, centre in enumerate(centres):
            name = "D" if column in (0, len(centres) - 1) else names[column - 1]
            unit = cell.pcell("rppd", {"w": f"{width}u", "l": f"{length}u"}, centre - width / 2, row_y)
            placed[row_index, column] = (name, unit)
    return placed


def tie_dummies(cell, placed, ring):
    """Both ends of every dummy to the ring's Metal1."""
    last = max(column for _, column in placed)
    for (_, column), (name, unit) in placed.items():
        if name != "D":
            continue
        for contact in unit.pins("Metal1"):
            if column == 0:
                cell.rect("Metal1", box(ring.left, contact.bottom, contact.right, contact.top))
            else:
                cell.rect("Metal1", box(contact.left, contact.bottom, ring.right, contact.top))


def contact_pads(cell, placed, width):
    """Vias on both contacts of every active unit; returns the supply contacts and the Metal2 pads of the outputs."""
    supplies, pads = [], {}
    counted = passives.rppd_contact_cuts(width)
    for (row_index, column), (name, unit) in placed.items():
        if name == "D":
            continue
        low_contact, high_contact = sorted(unit.pins("Metal1"), key=lambda b: b.bottom)
        outer, inner = (high_contact, low_contact) if row_index == 0 else (low_contact, high_contact)
        # refuse an array other than the one that the unit's current rating counts
        for contact in (outer, inner):
            cuts = cell.via(contact, "Metal1", "Metal2")
            if cuts != counted:
                raise LayoutError(f"a {width} um rppd unit's contact holds {cuts} Via1 cuts, and its current "
                                  f"rating counts {counted}")
        supplies.append(outer)
        if row_index == 0:
            pads[row_index, column] = cell.rect("Metal2", box(inner.left, inner.top - PAD_HEIGHT, inner.right, inner.top))
        else:
            pads[row_index, column] = cell.rect("Metal2", box(inner.left, inner.bottom, inner.right, inner.bottom + PAD_HEIGHT))
    return supplies, pads


def supply_straps(cell, plan, span, supply_ma, top):
    """Metal2 straps over both rows' outer contacts, stacked up to one Metal5 spine on the axis."""
    supply = tech.em_width("Metal5", supply_ma)
    straps = [cell.rect("Metal2", box(span[0], low, span[1], high)) for low, high in (plan["strap_low"], plan["strap_high"])]
    for strap in straps:
        cell.stack(box(-supply / 2, strap.bottom, supply / 2, strap.top), "Metal2", "Metal5")
    cell.rect("Metal5", box(-supply / 2, straps[0].bottom, supply / 2, top))
    return box(-supply / 2, top - supply, supply / 2, top)


def output_terminals(placed, pads, centres, width):
    """Each output's pads as router terminals: OUTP's legs in the left half of a column, OUTN's in the right."""
    terminals = {"A": [], "B": []}
    for (row_index, column), pad in pads.items():
        name = placed[row_index, column][0]
        centre = centres[column]
        if name == "A":
            span = (centre - width / 2 - COLUMN_GAP / 2 + SPACE / 2, centre - SPACE / 2)
        else:
            span = (centre + SPACE / 2, centre + width / 2 + COLUMN_GAP / 2 - SPACE / 2)
        terminals[name].append(router.Terminal(pad, *span, "above" if row_index == 0 else "below"))
    return terminals


def load_array(parent, load, current_ma, supply_ma, name="load_array"):
    """The R_BT array as a cell centred on x = 0 with its ring's outer bottom edge at y = 0.

    Ports: OUTP and OUTN as Metal4 stems on the bottom edge, VCC as a Metal5 landing on the top
    edge on the axis, and the ring.
    """
    if load["units"] != 2:
        raise LayoutError("the load array handles two units a side")
    cell = parent.child(name)
    width = float(load["w_um"])
    unit_ma = current_ma / load["units"]
    rating = passives.rppd_unit_rating_ma(width)
    if unit_ma > rating:
        raise LayoutError(f"a {width} um wide rppd unit carries {unit_ma:.3f} mA, over its {rating:.3f} mA "
                          f"({passives.rppd_contact_cuts(width)} Via1 cuts a contact, "
                          f"{tech.EM_MA_PER_UM['rppd']} mA per um of body)")
    leg = tech.em_width("Metal2", unit_ma)
    # The stems carry the whole switch current, because the external load's current joins at the pin
    stem = tech.em_width("Metal4", max(current_ma, supply_ma))
    if leg > width / 2 + COLUMN_GAP / 2 - SPACE:
        raise LayoutError(f"a {leg} um leg does not fit half a column")

    # plan, units and ring
    plan = plan_rows(load, current_ma)
    columns = load["units"] + 2
    pitch = width + COLUMN_GAP
    centres = [(index - (columns - 1) / 2) * pitch for index in range(columns)]
    placed = place_units(cell, load, plan, centres)
    half = centres[-1] + width / 2 + RING_CLEARANCE + RING_WIDTH
    ring = draw_ring(cell, box(-half, 0.0, half, plan["ring_top"]), RING_WIDTH)
    tie_dummies(cell, placed, ring)

    # supply straps and output pads
    span = (centres[1] - width / 2, centres[-2] + width / 2)
    _, pads = contact_pads(cell, placed, width)
    vcc = supply_straps(cell, plan, span, supply_ma, ring.top)

    # outputs through the channel, OUTP out on the left and OUTN on the right
    terminals = output_terminals(placed, pads, centres, width)
    _, landings = router.route_pair(cell, 0.0, [(plan["channel"], terminals)], centres[1] - pitch / 2,
                                    plan["track"], stem, stem)
    for port, net in (("OUTP", "A"), ("OUTN", "B")):
        landing = landings[net][0]
        cell.port(port, "Metal4", cell.rect("Metal4", box(landing.left, 0.0, landing.right, landing.top)))
    cell.port("VCC", "Metal5", vcc)
    cell.port("ring", "Metal1", ring)
    return cell


def draw_ring(canvas, outer, width):
    """A closed ptap1 ring in the rectangle, one piece a side."""
    gap = 0.6
    sides = [
        box(outer.left, outer.bottom, outer.left + width, outer.top),
        box(outer.right - width, outer.bottom, outer.right, outer.top),
        box(outer.left + width + gap, outer.bottom, outer.right - width - gap, outer.bottom + width),
        box(outer.left + width + gap, outer.top - width, outer.right - width - gap, outer.top),
    ]
    for side in sides:
        canvas.pcell("ptap1", {"w": f"{tech.snap(side.width())}u", "l": f"{tech.snap(side.height())}u"}, side.left, side.bottom)
    # join the pieces at the corners with p+ active, and cover the ring with one Metal1 frame
    for y in (outer.bottom, outer.top - width):
        for x in (outer.left + width - 0.1, outer.right - width - gap - 0.1):
            joint = box(x, y, x + gap + 0.2, y + width)
            canvas.rect("Activ", joint)
            canvas.rect("pSD", box(joint.left, joint.bottom - 0.03, joint.right, joint.top + 0.03))
    inset = 0.08
    for side in ring_frame(outer, width, inset):
        canvas.rect("Metal1", side)
    return outer


def ring_frame(outer, width, inset=0.0):
    """The four sides of a rectangular ring, as rectangles that overlap at the corners."""
    x1, y1, x2, y2 = outer.left + inset, outer.bottom + inset, outer.right - inset, outer.top - inset
    band = width - 2 * inset
    return [box(x1, y1, x1 + band, y2), box(x2 - band, y1, x2, y2), box(x1, y1, x2, y1 + band), box(x1, y2 - band, x2, y2)]
