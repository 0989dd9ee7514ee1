"""Tail current mirror"""

import math

from . import tech
from .draw import LayoutError, box

ACTIV = tech.LAYERS["Activ"][0]
POLY = tech.LAYERS["GatPoly"][0]
METAL1 = tech.LAYERS["Metal1"][0]

# gate bar, spacings and ring, in um
GATE_BAR = 0.40
DEVICE_GAP = 0.40
TAP_GAP = 0.60
# Ring pieces 1.1 um wide set their contacts 0.13 um in, so contacts of abutting pieces keep Cnt.b.
RING = 1.10
STRAP_GAP = 0.60
BUS_GAP = 0.60
STRIP = 0.30
PAD = 0.30
IREF_WIDTH = 1.50
LINE_GAP = 0.40
# GatPoly beyond Activ at the ends of each nmos finger
EXTENSION = 0.18
# The ptap1 PCell draws pSD 0.03 um beyond its Activ.
TAP_OVERHANG = 0.03
TAP_METAL_INSET = 0.10
# Dummy gates are contacted right of the Activ. The Metal1 there starts 0.2 um out, clear of the inner strips.
DUMMY_POLY = 0.50
DUMMY_METAL = (0.20, 0.46)
DUMMY_CUTS = (0.18, 0.48)
# LU.b wants every N+ Activ within 20 um of a tie, and no tap may stand beside the reference.
# The reference's lower Activ edge is therefore placed this far below the top ring, and a tap strip
# runs between every two adjacent rows.
REFERENCE_REACH = 18.0


def _size(value):
    return f"{round(value, 4):g}u"


def _params(tail, fingers):
    return {
        "model": "sg13_lv_nmos",
        "w": _size(tail["finger_w_um"] * fingers),
        "l": _size(tail["l_um"]),
        "ng": fingers,
    }


def _activ(placed):
    return max(placed.shapes(ACTIV), key=lambda shape: shape.area())


def _measure(canvas, tail, fingers):
    """Activ of an nmos turned on its side, placed at the origin and taken away again."""
    probe = canvas.pcell("nmos", _params(tail, fingers), rotation=90)
    activ = _activ(probe)
    probe.instance.delete()
    return activ


def _transistor(canvas, tail, fingers, left, bottom):
    """Place one nmos turned on its side, Activ lower-left corner at (left, bottom)."""
    origin = _measure(canvas, tail, fingers)
    x, y = left - origin.left, bottom - origin.bottom
    device = canvas.pcell("nmos", _params(tail, fingers), x=x, y=y, rotation=90)
    activ = _activ(device)
    strips = [shape for shape in device.shapes(METAL1) if shape.width() > shape.height()]
    gates = [shape for shape in device.shapes(POLY) if shape.width() > shape.height()]
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise LayoutError(f"nmos with {fingers} fingers drew {len(strips)} S/D strips and {len(gates)} gates")
    for gate in gates:
        if abs(activ.left - gate.left - EXTENSION) > 1e-6 or abs(gate.right - activ.right - EXTENSION) > 1e-6:
            raise LayoutError(f"nmos gate {gate} does not end {EXTENSION} um beyond its Activ")
    return {"device": device, "activ": activ, "strips": strips, "gates": gates, "fingers": fingers}


def _tap(canvas, area):
    """A ptap1 piece whose Activ fills the rectangle."""
    params = {"w": _size(area.width()), "l": _size(area.height())}
    return canvas.pcell("ptap1", params, x=area.left, y=area.bottom)


def _strip(strip, width):
    middle = strip.center().y
    return box(strip.left, tech.snap(middle - width / 2), strip.right, tech.snap(middle + width / 2))


def _gate_bar(canvas, gates, top):
    """Join the fingers on GatPoly left of the Activ, contact every finger and run Metal1 up to top."""
    outer = gates[0].left
    bar = box(outer - GATE_BAR, gates[0].bottom, outer, gates[-1].top)
    canvas.rect("GatPoly", bar)
    middle = bar.center().x
    half = tech.CONT_SIZE / 2
    for gate in gates:
        centre = gate.center().y
        canvas.rect("Cont", box(middle - half, centre - half, middle + half, centre + half))
    enclosure = 0.05
    lowest = gates[0].center().y - half - enclosure
    return canvas.rect("Metal1", box(middle - half - enclosure, lowest, middle + half + enclosure, top))


def _tie_dummy(canvas, activ, gate, outer):
    """Contact a dummy gate right of the Activ and join it on Metal1 to its outer strip."""
    canvas.rect("GatPoly", box(activ.right, gate.bottom, activ.right + DUMMY_POLY, gate.top))
    canvas.cuts("Cont", box(activ.right + DUMMY_CUTS[0], gate.bottom, activ.right + DUMMY_CUTS[1], gate.top),
                tech.CONT_SIZE, tech.CONT_SPACE, tech.CONT_ENCLOSURE)
    left, right = activ.right + DUMMY_METAL[0], activ.right + DUMMY_METAL[1]
    canvas.rect("Metal1", box(left, min(gate.bottom, outer.bottom), right, max(gate.top, outer.top)))
    canvas.rect("Metal1", box(outer.right - 0.1, outer.bottom, right, outer.top))


def _via_count(current_ma):
    return max(1, math.ceil(current_ma / tech.EM_MA_PER_VIA))


def draw_tail_mirror(canvas, tail, current_ma, x0, y0):
    """Draw the mirror with its lower-left corner at (x0, y0) and return its straps and outline in um."""
    rows = list(tail["rows"])
    reference = int(tail["ref_fingers"])
    if not rows or min(rows) <= 0 or reference <= 0 or current_ma <= 0:
        raise LayoutError("the tail needs rows of fingers, a reference finger and a current")
    finger_ma = current_ma / sum(rows)
    finger_w = tail["finger_w_um"]
    strap = tech.em_width("Metal3", current_ma)
    strip_width = max(STRIP, tech.em_width("Metal1", 2 * finger_ma), tech.em_width("Metal2", 2 * finger_ma))

    # Size the S and D buses of each row
    bus = tech.snap(math.floor((finger_w - BUS_GAP) / 2 / tech.GRID) * tech.GRID)
    widest = tech.em_width("Metal3", max(rows) * finger_ma)
    if bus < widest:
        raise LayoutError(f"fingers of {finger_w} um leave {bus} um for a row bus that needs {widest} um")

    # Check the reference's gate bar carries its own current
    if tech.CONT_SIZE + 0.1 < tech.em_width("Metal1", reference * finger_ma):
        raise LayoutError(f"the reference's gate bar is too narrow for {reference * finger_ma:.3f} mA")

    # Stack the bottom strap, ring, devices, gate line and top ring
    length = {n: _measure(canvas, tail, n + 2).height() for n in set(rows + [reference])}
    tallest = max(length[n] for n in rows)
    bottom = tech.snap(y0 + max(strap + STRAP_GAP, TAP_OVERHANG + RING + TAP_GAP))
    top = tech.snap(bottom + tallest)
    centre = tech.snap(bottom + tallest / 2)
    line_bottom, line_top = top + LINE_GAP, top + LINE_GAP + PAD
    ring_low, ring_high = bottom - TAP_GAP - RING, bottom - TAP_GAP
    ring_top_low, ring_top_high = line_top + LINE_GAP, line_top + LINE_GAP + RING
    # The end strips are widened about their middles for current, so they may stand proud of the Activ
    upper = tech.snap(max(top + strip_width / 2 + STRAP_GAP + strap, ring_top_high + TAP_OVERHANG))

    # Place the rows left to right, each with a dummy finger at both ends, and the reference in the middle
    half = len(rows) // 2
    order = rows[:half] + [None] + rows[half:]
    ring_left = box(x0 + TAP_OVERHANG, ring_high, x0 + TAP_OVERHANG + RING, ring_top_low)
    cursor = ring_left.right + TAP_GAP
    columns, strips = [], []
    for index, fingers in enumerate(order):
        # Put a tap strip between two rows
        if index > 0 and fingers is not None and order[index - 1] is not None:
            cursor += TAP_GAP - DEVICE_GAP
            strips.append(box(cursor, ring_high, cursor + RING, ring_top_low))
            cursor = strips[-1].right + TAP_GAP
        left = cursor + GATE_BAR + EXTENSION
        if fingers is None:
            low = tech.snap(ring_top_low - REFERENCE_REACH)
            if low + length[reference] > top or low < bottom:
                raise LayoutError(f"a reference {length[reference]} um long does not fit within "
                                  f"{REFERENCE_REACH} um of the top ring and beside the rows")
            transistor = _transistor(canvas, tail, reference + 2, left, low)
        else:
            transistor = _transistor(canvas, tail, fingers + 2, left, tech.snap(centre - length[fingers] / 2))
        transistor["reference"] = fingers is None
        cursor = transistor["activ"].right + DUMMY_POLY + DEVICE_GAP
        columns.append(transistor)
    cursor += TAP_GAP - DEVICE_GAP
    ring_right = box(cursor, ring_high, cursor + RING, ring_top_low)
    right = tech.snap(ring_right.right + TAP_OVERHANG)
    outline = box(x0, y0, right, upper)

    # Close the guard ring and fill the strips between rows
    ring_bottom = box(ring_left.left, ring_low, ring_right.right, ring_high)
    ring_top = box(ring_left.left, ring_top_low, ring_right.right, ring_top_high)
    taps = [_tap(canvas, piece) for piece in [ring_bottom, ring_top, ring_left, ring_right] + strips]

    # Cover the ring with one Metal1 loop, because the pieces' own Metal1 leaves notches at the corners
    inset = TAP_METAL_INSET
    outer = box(ring_left.left + inset, ring_bottom.bottom + inset, ring_right.right - inset, ring_top.top - inset)
    canvas.rect("Metal1", box(outer.left, outer.bottom, outer.right, ring_bottom.top - inset))
    canvas.rect("Metal1", box(outer.left, ring_top.bottom + inset, outer.right, outer.top))
    canvas.rect("Metal1", box(outer.left, outer.bottom, ring_left.right - inset, outer.top))
    canvas.rect("Metal1", box(ring_right.left + inset, outer.bottom, outer.right, outer.top))
    for strip in strips:
        canvas.rect("Metal1", box(strip.left + inset, outer.bottom, strip.right - inset, outer.top))

    # Draw the straps and the IREF landing
    vss = canvas.rect("Metal3", box(x0, y0, right, y0 + strap))
    iref = canvas.rect("Metal3", box(x0, line_bottom, x0 + IREF_WIDTH, upper))
    tail_strap = canvas.rect("Metal3", box(iref.right + STRAP_GAP, upper - strap, right, upper))

    # Tie the ring to VSS
    tie = box(ring_left.right, ring_bottom.bottom + 0.1, ring_right.left, ring_bottom.top - 0.1)
    canvas.stack(tie, "Metal1", "Metal3")

    # Wire every column: gates to the IREF line, dummy gates to VSS, S/D strips to their buses
    line_right = iref.right
    for transistor in columns:
        activ, strips, gates = transistor["activ"], transistor["strips"], transistor["gates"]
        wide = [_strip(strip, strip_width) for strip in strips]
        gate_metal = _gate_bar(canvas, gates[1:-1], line_top)
        gate_x = gate_metal.center().x
        pad = box(gate_x - PAD / 2, line_bottom, gate_x + PAD / 2, line_top)
        canvas.via(pad, "Metal1", "Metal2")
        line_right = max(line_right, pad.right)
        _tie_dummy(canvas, activ, gates[0], wide[0])
        _tie_dummy(canvas, activ, gates[-1], wide[-1])

        # Strips 0 and last are the dummies' outer diffusion, so they go to VSS with the sources
        last = len(strips) - 1
        grounded, drains = [], []
        for index, strip in enumerate(wide):
            if index in (0, last):
                carried = 0.0
            else:
                carried = finger_ma * (1 if index in (1, last - 1) else 2)
            if index not in (0, last) and index % 2 == 0:
                drains.append(strip)
                if transistor["reference"]:
                    # diode: the reference's drain joins its gate bar on Metal1
                    canvas.rect("Metal1", strip)
                    canvas.rect("Metal1", box(gate_metal.left, strip.bottom, strip.left + 0.1, strip.top))
                    continue
                landing = box(activ.right - bus, strip.bottom, activ.right, strip.top)
            else:
                grounded.append(strip)
                landing = box(activ.left, strip.bottom, activ.left + bus, strip.top)
            first = canvas.via(strip, "Metal1", "Metal2")
            second = canvas.via(landing, "Metal2", "Metal3")
            if min(first, second) < _via_count(carried):
                raise LayoutError(f"an S/D strip at y = {strip.bottom} has too few vias for {carried:.3f} mA")

        if drains[0].bottom < vss.top + STRAP_GAP - 1e-6 or grounded[-1].top > tail_strap.bottom - STRAP_GAP + 1e-6:
            raise LayoutError("a row bus would come too close to the other strap")
        canvas.rect("Metal3", box(activ.left, vss.top - 0.1, activ.left + bus, grounded[-1].top))
        if not transistor["reference"]:
            canvas.rect("Metal3", box(activ.right - bus, drains[0].bottom, activ.right, tail_strap.bottom + 0.1))

    # Join the gates to IREF
    canvas.via(box(x0 + 0.1, line_bottom, iref.right - 0.1, line_top), "Metal2", "Metal3")
    canvas.rect("Metal2", box(x0 + 0.1, line_bottom, line_right, line_top))

    # Check the outline holds every device
    for placed in [transistor["device"] for transistor in columns] + taps:
        if not placed.bbox.inside(outline.enlarged(1e-6, 1e-6)):
            raise LayoutError(f"a {placed.cell.basic_name()} at {placed.bbox} sticks out of {outline}")
    return {"TAIL": tail_strap, "IREF": iref, "VSS": vss, "bbox": outline}
