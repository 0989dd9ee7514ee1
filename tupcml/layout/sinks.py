"""Follower and tail current sinks"""

from . import tech
from .draw import LayoutError, box
from .mirror import (BUS_GAP, DEVICE_GAP, DUMMY_POLY, EXTENSION, GATE_BAR, IREF_WIDTH, LINE_GAP, PAD, RING, STRAP_GAP,
                     STRIP, TAP_GAP, TAP_METAL_INSET, _gate_bar, _measure, _strip, _tap, _tie_dummy, _transistor,
                     _via_count)

# Tap strips closer than this are drawn as one
STRIP_MERGE = 1.5
TIE_HEIGHT = 1.0
LANDING = 2.0


def _strips(columns, low, high):
    """Tap strips beside every column, merged where two come close."""
    pieces = []
    for column in columns:
        activ = column["activ"]
        left = activ.left - EXTENSION - GATE_BAR - TAP_GAP - RING
        right = activ.right + DUMMY_POLY + TAP_GAP
        pieces += [[left, left + RING], [right, right + RING]]
    pieces.sort()
    merged = [pieces[0]]
    for piece in pieces[1:]:
        if piece[0] - merged[-1][1] < STRIP_MERGE:
            merged[-1][1] = max(merged[-1][1], piece[1])
        else:
            merged.append(piece)
    return [box(tech.snap(left), low, tech.snap(right), high) for left, right in merged]


def sink_array(canvas, mirror, sinks, x0, y0):
    """Draw the sinks as one nmos array, each a column on its side with a dummy finger at both ends.

    sinks lists (name, fingers, current_ma, activ_left) from left to right. The gates share one
    Metal2 line that joins the IREF landing on the left, every source goes down to the VSS strap
    and every drain up to a Metal3 landing of its own above the gate line. Tap strips stand
    between the columns and at both ends, and no ring is closed around the array.
    """
    if not sinks:
        raise LayoutError("the sink array needs at least one column")
    finger_w = mirror["finger_w_um"]
    widest = max(current / fingers for _, fingers, current, _ in sinks)
    strap = tech.em_width("Metal3", sum(current for _, _, current, _ in sinks))
    strip_width = max(STRIP, tech.em_width("Metal1", 2 * widest), tech.em_width("Metal2", 2 * widest))
    bus = tech.snap(int((finger_w - BUS_GAP) / 2 / tech.GRID) * tech.GRID)
    for name, fingers, current, _ in sinks:
        if fingers <= 0 or current <= 0:
            raise LayoutError(f"sink {name} needs fingers and a current")
        if bus < tech.em_width("Metal3", current):
            raise LayoutError(f"fingers of {finger_w} um leave {bus} um for a bus of {name} that carries {current} mA")

    # stack the VSS strap, the tap ties, the columns on one centre line and the gate line
    length = {fingers: _measure(canvas, mirror, fingers + 2).height() for _, fingers, _, _ in sinks}
    tallest = max(length.values())
    tie_low = tech.snap(y0 + strap + STRAP_GAP)
    bottom = tech.snap(tie_low + TIE_HEIGHT + TAP_GAP)
    top = tech.snap(bottom + tallest)
    centre = tech.snap(bottom + tallest / 2)
    line_bottom, line_top = tech.snap(top + strip_width / 2 + LINE_GAP), tech.snap(top + strip_width / 2 + LINE_GAP + PAD)
    landing_low = tech.snap(line_top + STRAP_GAP)
    landing_high = tech.snap(landing_low + LANDING)

    # place the columns left to right
    columns = []
    previous = x0 + IREF_WIDTH + STRAP_GAP
    for name, fingers, current, left in sinks:
        if left - EXTENSION - GATE_BAR - TAP_GAP - RING < previous - 1e-6:
            raise LayoutError(f"sink {name} at x = {left} leaves no room for the tap strip on its left")
        column = _transistor(canvas, mirror, fingers + 2, left, tech.snap(centre - length[fingers] / 2))
        column.update(name=name, current=current)
        columns.append(column)
        previous = column["activ"].right + DUMMY_POLY + DEVICE_GAP

    # tap strips, each tied down to the VSS strap at its lower end
    strips = _strips(columns, tie_low, top)
    right = tech.snap(strips[-1].right + STRAP_GAP)
    taps = [_tap(canvas, strip) for strip in strips]
    vss = canvas.rect("Metal3", box(x0, y0, right, y0 + strap))
    for strip in strips:
        inner = box(strip.left + TAP_METAL_INSET, strip.bottom + TAP_METAL_INSET, strip.right - TAP_METAL_INSET,
                    strip.top - TAP_METAL_INSET)
        canvas.rect("Metal1", inner)
        tie = box(inner.left, inner.bottom, inner.right, tie_low + TIE_HEIGHT)
        canvas.stack(tie, "Metal1", "Metal3")
        canvas.rect("Metal3", box(inner.left, vss.top - 0.1, inner.right, tie.top))

    # the IREF landing on the left of the gate line
    iref = canvas.rect("Metal3", box(x0, line_bottom, x0 + IREF_WIDTH, landing_high))
    line_right = iref.right

    # wire every column: gates to the line, dummy gates to VSS, sources down and the drain up
    drains = {}
    for column in columns:
        activ, strips_, gates = column["activ"], column["strips"], column["gates"]
        finger_ma = column["current"] / (len(gates) - 2)
        wide = [_strip(strip, strip_width) for strip in strips_]
        gate_metal = _gate_bar(canvas, gates[1:-1], line_top)
        gate_x = gate_metal.center().x
        canvas.via(box(gate_x - PAD / 2, line_bottom, gate_x + PAD / 2, line_top), "Metal1", "Metal2")
        line_right = max(line_right, gate_x + PAD / 2)
        _tie_dummy(canvas, activ, gates[0], wide[0])
        _tie_dummy(canvas, activ, gates[-1], wide[-1])

        # strips 0 and last are the dummies' outer diffusion, so they go to VSS with the sources
        last = len(wide) - 1
        grounded, drained = [], []
        for index, strip in enumerate(wide):
            carried = 0.0 if index in (0, last) else finger_ma * (1 if index in (1, last - 1) else 2)
            if index not in (0, last) and index % 2 == 0:
                drained.append(strip)
                landing = box(activ.right - bus, strip.bottom, activ.right, strip.top)
            else:
                grounded.append(strip)
                landing = box(activ.left, strip.bottom, activ.left + bus, strip.top)
            first = canvas.via(strip, "Metal1", "Metal2")
            second = canvas.via(landing, "Metal2", "Metal3")
            if min(first, second) < _via_count(carried):
                raise LayoutError(f"an S/D strip of {column['name']} at y = {strip.bottom} has too few vias "
                                  f"for {carried:.3f} mA")
        canvas.rect("Metal3", box(activ.left, vss.top - 0.1, activ.left + bus, grounded[-1].top))
        canvas.rect("Metal3", box(activ.right - bus, drained[0].bottom, activ.right, landing_high))
        drains[column["name"]] = box(activ.right - bus, landing_low, activ.right, landing_high)

    # join the gates to IREF
    canvas.via(box(x0 + 0.1, line_bottom, iref.right - 0.1, line_top), "Metal2", "Metal3")
    line = canvas.rect("Metal2", box(x0 + 0.1, line_bottom, line_right, line_top))

    outline = box(x0, y0, right, landing_high)
    for placed in [column["device"] for column in columns] + taps:
        if not placed.bbox.inside(outline.enlarged(1e-6, 1e-6)):
            raise LayoutError(f"a {placed.cell.basic_name()} at {placed.bbox} sticks out of {outline}")
    return {"drains": drains, "IREF": iref, "line": line, "VSS": vss, "bbox": outline, "strips": strips,
            "columns": {column["name"]: column["activ"] for column in columns}}
