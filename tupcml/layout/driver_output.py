"""Driver output stage layout"""

import sys

from . import tech
from .draw import Canvas, LayoutError, box, command
from .loads import load_array
from .mirror import draw_tail_mirror
from .pairs import matched_pair

NPN_GAP = 2.0
STACK_PITCH = 8.0
CLEARANCE = 1.0
EDGE_STRAP = 1.2
SPACE = tech.WIDE_SPACE
FEED_RUN = 9.5


def npn_terminals(device):
    """Base and collector Metal1 strips and the emitter's Metal2 strap of a placed npn13G2."""
    base, collector = sorted(device.pins("Metal1"), key=lambda b: b.bottom)
    emitter = max(device.shapes(*tech.LAYERS["Metal2"]), key=lambda b: b.width())
    return base, collector, emitter


def draw_npn(canvas, nx, centre_x, y):
    """Place an npn13G2 centred on x and bring its terminals out: base on Metal2 below, emitter and collector on Metal3."""
    probe = canvas.pcell("npn13G2", {"Nx": nx}, 0.0, -1000.0)
    offset = probe.bbox.center().x
    probe.instance.delete()
    device = canvas.pcell("npn13G2", {"Nx": nx}, centre_x - offset, y)
    base, collector, emitter = npn_terminals(device)

    # base: Metal1 widened downwards, up to Metal2
    base_ext = canvas.rect("Metal1", box(base.left, base.top - 1.28, base.right, base.top))
    base_m2 = box(base_ext.left, base_ext.bottom, base_ext.right, base_ext.bottom + 0.9)
    canvas.via(base_m2, "Metal1", "Metal2")

    # collector: Metal1 widened upwards, up to Metal3
    collector_ext = canvas.rect("Metal1", box(collector.left, collector.bottom, collector.right, collector.bottom + 1.58))
    canvas.stack(collector_ext, "Metal1", "Metal3")

    # emitter: Metal2 strap up to Metal3
    canvas.via(emitter, "Metal2", "Metal3")
    return {"device": device, "base": base_m2, "collector": collector_ext, "emitter": emitter, "bbox": device.bbox}


def draw_bleed(canvas, bleed, mirror):
    """An rppd right of the mirror, its upper end on the tail strap and its lower end taken up to Metal4."""
    width, length = float(bleed["w_um"]), float(bleed["l_um"])
    x = mirror["bbox"].right + CLEARANCE + 0.2
    y = mirror["TAIL"].bottom + 1.0 - length - 0.13
    unit = canvas.pcell("rppd", {"w": f"{width}u", "l": f"{length}u"}, x, y)
    low, high = sorted(unit.pins("Metal1"), key=lambda b: b.bottom)
    canvas.stack(high, "Metal1", "Metal3")
    canvas.rect("Metal3", box(mirror["TAIL"].right - 1.0, high.bottom, high.right, high.top))
    canvas.stack(low, "Metal1", "Metal4")
    return {"VSS": low, "bbox": unit.bbox}


def tie_ring(canvas, ring, straps):
    """A Metal1 bar along a ring's bottom side out to both VSS edge straps, stacked up to them."""
    for strap in straps:
        tie = box(strap.left, ring.bottom + 0.08, strap.right, ring.bottom + 0.92)
        canvas.rect("Metal1", box(min(tie.left, ring.left + 0.08), tie.bottom, max(tie.right, ring.right - 0.08), tie.top))
        canvas.stack(tie, "Metal1", "Metal4")


def collector_feed(canvas, landing, cascode, jog, width):
    """A switch collector's exit up to the jog height on Metal4, across on Metal3 and up into its cascode's emitter."""
    canvas.rect("Metal4", box(landing.left, landing.bottom, landing.right, jog[1]))
    canvas.via(box(landing.left, jog[0], landing.right, jog[1]), "Metal3", "Metal4")
    # Widen the feed along the emitter, so that less current runs along the emitter strap. It stays
    # under a 10 um run, because the collector's Metal3 lies closer than the 0.6 um that M3.f asks
    # beside a wide line over a longer run.
    emitter = cascode["emitter"]
    span = max(width, min(emitter.width(), FEED_RUN))
    left, right = emitter.center().x - span / 2, emitter.center().x + span / 2
    canvas.rect("Metal3", box(min(landing.left, left), jog[0], max(landing.right, right), jog[1]))
    canvas.rect("Metal3", box(left, jog[0], right, emitter.top))


def build(design, name="driver_output", parent=None):
    stage = design["output_stage"]
    i_mod_ma = design["i_mod_a"] * 1e3
    r_bt, r_l = design["r_bt_ohm"], design["r_l_ohm"]
    # the conducting side's load carries (R_BT + R_L) / (2 R_BT + R_L) of I_MOD, or all of it with R_L AC-coupled
    if design["configuration"].endswith("_ac"):
        out_ma = i_mod_ma
    else:
        out_ma = i_mod_ma * (r_bt + r_l) / (2 * r_bt + r_l)
    tail_w = tech.em_width("Metal3", i_mod_ma)
    canvas = Canvas(name) if parent is None else parent.child(name)

    # tail mirror at the bottom, the switch pair above it
    mirror = draw_tail_mirror(canvas, stage["tail"], i_mod_ma, 0.0, 0.0)
    cx = mirror["bbox"].center().x
    switch = stage["switch"]
    pair = matched_pair(canvas, switch["nx"], switch["instances"], i_mod_ma)
    pair_y = mirror["bbox"].top + CLEARANCE
    ports = canvas.place(pair, cx, pair_y)

    # emitter straps down onto the mirror's tail strap
    for key in ("TAIL_L", "TAIL_R"):
        strap = ports[key].box
        if strap.left < mirror["TAIL"].left or strap.right > mirror["TAIL"].right:
            raise LayoutError(f"the pair's {key} strap misses the mirror's tail strap")
        canvas.rect("Metal4", box(strap.left, mirror["TAIL"].bottom, strap.right, strap.bottom))
        canvas.via(box(strap.left, mirror["TAIL"].bottom, strap.right, mirror["TAIL"].top), "Metal3", "Metal4")

    # cascodes above the pair, the OUTP side on the left
    ring = ports["ring"].box
    jog = (ring.top + CLEARANCE, ring.top + CLEARANCE + tail_w)
    probe = canvas.pcell("npn13G2", {"Nx": stage["cascode"]["nx"]}, 0.0, -1000.0)
    npn_box = probe.bbox
    probe.instance.delete()
    half = npn_box.width() / 2 + NPN_GAP / 2
    y_cascode = jog[1] + CLEARANCE - (npn_box.bottom + 1000.0)
    cascodes = {side: draw_npn(canvas, stage["cascode"]["nx"], cx + sign * half, y_cascode)
                for side, sign in (("P", -1), ("N", 1))}
    for side, key in (("P", "CP"), ("N", "CN")):
        collector_feed(canvas, ports[key].box, cascodes[side], jog, tail_w)
        canvas.via(cascodes[side]["collector"], "Metal3", "Metal4")

    # cascode bases joined on Metal2
    left_base, right_base = cascodes["P"]["base"], cascodes["N"]["base"]
    vcas = canvas.rect("Metal2", box(left_base.left, left_base.bottom, right_base.right, left_base.top))

    # bleed resistor beside the mirror, from the tail strap down to VSS
    bleed = draw_bleed(canvas, stage["bleed"], mirror)

    # load array above, its output stems down to the cascode collectors
    array_y = max(c["bbox"].top for c in cascodes.values()) + CLEARANCE
    loads = canvas.place(load_array(canvas, stage["load"], out_ma, i_mod_ma), cx, array_y)
    for side in ("P", "N"):
        stem = loads[f"OUT{side}"].box
        collector = cascodes[side]["collector"]
        if stem.left < collector.left or stem.right > collector.right:
            raise LayoutError(f"the OUT{side} stem misses its cascode's collector")
        canvas.rect("Metal4", box(stem.left, collector.bottom, stem.right, stem.bottom + 0.5))
        # A plate over the whole collector up to the array carries its current along the strip to the stem
        canvas.rect("Metal4", box(collector.left, collector.bottom, collector.right, array_y))

    # VSS: straps down both sides from the array's ring to the mirror's VSS strap on Metal4
    content = canvas.bbox
    outer_left = min(content.left, mirror["bbox"].left) - CLEARANCE - EDGE_STRAP - SPACE
    outer_right = max(content.right, bleed["bbox"].right) + CLEARANCE + EDGE_STRAP + SPACE
    straps = []
    for x in (outer_left + SPACE / 2, outer_right - SPACE / 2 - EDGE_STRAP):
        strap = canvas.rect("Metal4", box(x, mirror["VSS"].bottom, x + EDGE_STRAP, loads["ring"].box.top))
        canvas.stack(box(strap.left, mirror["VSS"].bottom, strap.right, mirror["VSS"].top), "Metal3", "Metal4")
        canvas.rect("Metal3", box(min(strap.left, mirror["VSS"].left), mirror["VSS"].bottom,
                                  max(strap.right, mirror["VSS"].right), mirror["VSS"].top))
        straps.append(strap)
    canvas.rect("Metal4", box(bleed["VSS"].left, bleed["VSS"].bottom, straps[1].right, bleed["VSS"].top))
    tie_ring(canvas, loads["ring"].box, straps)
    tie_ring(canvas, ring, straps)

    # ports
    canvas.pin("INN", "Metal4", ports["INN"].box)
    canvas.pin("INP", "Metal4", ports["INP"].box)
    canvas.pin("VCAS", "Metal2", box(cx - 0.5, vcas.bottom, cx + 0.5, vcas.top))
    canvas.pin("IREF", "Metal3", mirror["IREF"])
    canvas.pin("OUTP", "Metal4", loads["OUTP"].box)
    canvas.pin("OUTN", "Metal4", loads["OUTN"].box)
    canvas.pin("VCC", "Metal5", loads["VCC"].box)
    canvas.pin("VSS", "Metal3", mirror["VSS"])
    return canvas


def main(argv=None):
    return command(build, "driver_output", "Draw the driver's output stage from its design record.", argv)


if __name__ == "__main__":
    sys.exit(main())
