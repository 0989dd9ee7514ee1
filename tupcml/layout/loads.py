"""Common-centroid back-termination array"""

from . import tech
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


def draw_load_array(canvas, load, current_ma, supply_ma, cx, y0):
    """Draw the R_BT array centred on x = cx with its guard ring's outer bottom edge at y0.

    The outputs leave the array as Metal4 stems along its bottom edge and VCC as a Metal5
    stem on the axis along its top edge. Returns those boxes, the ring and the bounding box.
    """
    units = load["units"]
    if units != 2:
        raise LayoutError("the load router handles two units a side")
    rows = pattern(units)
    width, length = float(load["w_um"]), float(load["l_um"])
    unit_ma = current_ma / units

    # column centres, dummies at both ends
    columns = units + 2
    pitch = width + COLUMN_GAP
    centres = [cx + (index - (columns - 1) / 2) * pitch for index in range(columns)]

    # wire widths
    leg = tech.em_width("Metal2", unit_ma)
    track = tech.em_width("Metal3", current_ma)
    strap = tech.em_width("Metal2", current_ma)
    stem = tech.em_width("Metal4", current_ma)
    supply = tech.em_width("Metal5", supply_ma)
    if leg > width / 2 + COLUMN_GAP / 2 - SPACE:
        raise LayoutError(f"a {leg} um leg does not fit half a column")

    # vertical plan, bottom up
    ring_in = y0 + RING_WIDTH
    strap_low = (ring_in + RING_CLEARANCE, ring_in + RING_CLEARANCE + strap)
    row_low = strap_low[1] - CONTACT_BELOW[1]
    row_low = max(row_low, ring_in + RING_CLEARANCE + IMPLANT_MARGIN)
    low_out = (row_low + length + CONTACT_ABOVE[0], row_low + length + CONTACT_ABOVE[1])
    pad_low = (low_out[0], low_out[0] + PAD_HEIGHT)
    track_n = (pad_low[1] + SPACE, pad_low[1] + SPACE + track)
    track_p = (track_n[1] + SPACE, track_n[1] + SPACE + track)
    pad_high = (track_p[1] + SPACE, track_p[1] + SPACE + PAD_HEIGHT)
    row_high = pad_high[1] - CONTACT_BELOW[1]
    high_supply = (row_high + length + CONTACT_ABOVE[0], row_high + length + CONTACT_ABOVE[1])
    strap_high = (high_supply[0], high_supply[0] + strap)
    top = max(strap_high[1], row_high + length + IMPLANT_MARGIN) + RING_CLEARANCE
    if row_low - IMPLANT_MARGIN < ring_in + 0.5:
        raise LayoutError("the lower row overlaps the guard ring")

    # units
    placed = {}
    for row_index, (row_y, names) in enumerate(((row_high, rows[0]), (row_low, rows[1]))):
        for column, centre in enumerate(centres):
            name = "D" if column in (0, columns - 1) else names[column - 1]
            unit = canvas.pcell("rppd", {"w": f"{width}u", "l": f"{length}u"}, centre - width / 2, row_y)
            placed[row_index, column] = (name, unit)

    # guard ring, closed, in four ptap1 pieces joined by plain p+ active at the corners
    left = centres[0] - width / 2 - RING_CLEARANCE - RING_WIDTH
    right = centres[-1] + width / 2 + RING_CLEARANCE + RING_WIDTH
    ring = box(left, y0, right, top + RING_WIDTH)
    draw_ring(canvas, ring, RING_WIDTH)

    # dummies: both ends to the ring
    for (row_index, column), (name, unit) in placed.items():
        if name != "D":
            continue
        for contact in unit.pins("Metal1"):
            if column == 0:
                canvas.rect("Metal1", box(left, contact.bottom, contact.right, contact.top))
            else:
                canvas.rect("Metal1", box(contact.left, contact.bottom, right, contact.top))

    # supply straps over the outer contacts, and pads over the channel contacts
    active = [centres[column] for column in range(1, columns - 1)]
    span = (active[0] - width / 2, active[-1] + width / 2)
    pads = {}
    for (row_index, column), (name, unit) in placed.items():
        if name == "D":
            continue
        low_contact, high_contact = sorted(unit.pins("Metal1"), key=lambda b: b.bottom)
        outer = high_contact if row_index == 0 else low_contact
        inner = low_contact if row_index == 0 else high_contact
        canvas.via(outer, "Metal1", "Metal2")
        canvas.via(inner, "Metal1", "Metal2")
        if row_index == 0:
            pads[name, "top"] = canvas.rect("Metal2", box(inner.left, inner.top - PAD_HEIGHT, inner.right, inner.top))
        else:
            pads[name, "bottom"] = canvas.rect("Metal2", box(inner.left, inner.bottom, inner.right, inner.bottom + PAD_HEIGHT))
    low_strap = canvas.rect("Metal2", box(span[0], strap_low[0], span[1], strap_low[1]))
    high_strap = canvas.rect("Metal2", box(span[0], strap_high[0], span[1], strap_high[1]))
    for strap_box in (low_strap, high_strap):
        canvas.stack(box(cx - supply / 2, strap_box.bottom, cx + supply / 2, strap_box.top), "Metal2", "Metal5")
    canvas.rect("Metal5", box(cx - supply / 2, low_strap.bottom, cx + supply / 2, ring.top))

    # channel: legs down or up to each net's track, tracks crossing the axis at two heights
    tracks = {"A": track_p, "B": track_n}
    for (row_index, column), (name, unit) in placed.items():
        if name == "D":
            continue
        centre = centres[column]
        half = (centre - width / 2 - COLUMN_GAP / 2 + SPACE / 2, centre - SPACE / 2) if name == "A" else \
               (centre + SPACE / 2, centre + width / 2 + COLUMN_GAP / 2 - SPACE / 2)
        low, high = tracks[name]
        if row_index == 0:
            leg_box = box(half[0], low, half[1], pads[name, "top"].top)
        else:
            leg_box = box(half[0], pads[name, "bottom"].bottom, half[1], high)
        canvas.rect("Metal2", leg_box)
        canvas.via(box(half[0], low, half[1], high), "Metal2", "Metal3")

    # tracks out to the stems, P to the left and N to the right
    stem_x = {"A": centres[1] - pitch / 2, "B": centres[-2] + pitch / 2}
    stems = {}
    landing = ((track_n[0] + track_p[1]) / 2 - stem / 2, (track_n[0] + track_p[1]) / 2 + stem / 2)
    for name in ("A", "B"):
        low, high = tracks[name]
        legs_x = [centres[column] for column in range(1, columns - 1)]
        if name == "A":
            x1, x2 = stem_x["A"] - stem / 2, legs_x[-1] - SPACE / 2
        else:
            x1, x2 = legs_x[0] + SPACE / 2, stem_x["B"] + stem / 2
        canvas.rect("Metal3", box(x1, low, x2, high))
        stem_box = box(stem_x[name] - stem / 2, min(low, landing[0]), stem_x[name] + stem / 2, max(high, landing[1]))
        canvas.rect("Metal3", stem_box)
        canvas.via(box(stem_box.left, landing[0], stem_box.right, landing[1]), "Metal3", "Metal4")
        stems[name] = canvas.rect("Metal4", box(stem_box.left, y0, stem_box.right, landing[1]))

    return {
        "OUTP": stems["A"], "OUTN": stems["B"],
        "VCC": box(cx - supply / 2, ring.top - supply, cx + supply / 2, ring.top),
        "ring": ring, "bbox": ring,
        "units": {key: (name, unit.bbox) for key, (name, unit) in placed.items()},
    }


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
