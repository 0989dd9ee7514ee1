"""Driver predriver layout"""

import math
import sys

from . import router, tech
from .draw import Canvas, LayoutError, box, command
from .driver_output import collector_feed, draw_npn
from .loads import load_array
from .pairs import follower_pair, matched_pair
from .sinks import sink_array

SPACE = tech.WIDE_SPACE
CLEARANCE = 1.0
GAP_ROW = 3.0
NPN_GAP = 2.0
# lanes of the P side, in x; the N side mirrors them
INNER_LANE = 30.0
OUTER_LANE = 50.0
HOLD_LANE = 58.0
SERIES_LANE = 40.0
VCC_LANE = 63.0
VSS_LANE = 67.0
EDGE_STRAP = 1.2
RISER = 1.0
TIE = 0.84
CAP_GAP = 2.0
TOP_BAR = 2.0


def currents(design):
    """Each sink's current in mA, from the reference current and its fingers, or the record's figure if larger."""
    predriver, tail = design["predriver"], design["output_stage"]["tail"]
    per_finger = design["i_ref_a"] * 1e3 / tail["ref_fingers"]
    found = {
        "input": per_finger * predriver["input_follower"]["sink_fingers"],
        "pair": per_finger * predriver["pair"]["sink_fingers"],
        "output": per_finger * predriver["output_follower"]["sink_fingers"],
    }
    found["output"] = max(found["output"], design["sizing"].get("output_follower_a", 0.0) * 1e3)
    return found


def via_span(current_ma, width):
    """Least extent of a via array that carries current_ma across a wire of the given width."""
    columns = tech.cut_count(width)
    rows = -(-math.ceil(current_ma / tech.EM_MA_PER_VIA) // columns)
    return tech.snap(rows * (tech.VIA_SIZE + tech.VIA_SPACE) - tech.VIA_SPACE + 2 * tech.VIA_ENCLOSURE + 0.01)


def mirrored(shape):
    return box(-shape.right, shape.bottom, -shape.left, shape.top)


def npn_height(canvas, nx):
    probe = canvas.pcell("npn13G2", {"Nx": nx}, 0.0, -1000.0)
    outline = probe.bbox
    probe.instance.delete()
    return outline.bottom + 1000.0, outline.top + 1000.0


def rppd(canvas, w_um, l_um, centre_x, bottom):
    """An upright rppd centred on x with its lower head's Metal1 at bottom; returns its (lower, upper) heads."""
    unit = canvas.pcell("rppd", {"w": f"{w_um}u", "l": f"{l_um}u"}, centre_x - w_um / 2, bottom + 0.43)
    low, high = sorted(unit.pins("Metal1"), key=lambda b: b.bottom)
    return {"low": low, "high": high, "bbox": unit.bbox}


def mim(canvas, w_um, l_um, left, bottom):
    """A cap_cmim with its MIM's lower-left corner at (left, bottom); returns the plates' outlines."""
    cap = canvas.pcell("cmim", {"model": "cap_cmim", "w": f"{w_um}u", "l": f"{l_um}u"}, left, bottom)
    plate = max(cap.shapes(*tech.LAYERS["Metal5"]), key=lambda b: b.area())
    top = max(cap.shapes(*tech.LAYERS["TopMetal1"]), key=lambda b: b.area())
    return {"bottom": plate, "top": top, "mim": box(left, bottom, left + w_um, bottom + l_um)}


def top_via(canvas, shape):
    """TopVia1 cuts over a rectangle, with Metal5 and TopMetal1 over it."""
    canvas.rect("Metal5", shape)
    canvas.rect("TopMetal1", shape)
    return canvas.cuts("TopVia1", shape, tech.TOP_VIA_SIZE, tech.TOP_VIA_SPACE, tech.TOP_VIA_ENCLOSURE["TopMetal1"])


def build(design, name="driver_predriver", parent=None):
    predriver = design["predriver"]
    mirror = design["output_stage"]["tail"]
    current = currents(design)
    canvas = Canvas(name) if parent is None else parent.child(name)
    differential = {}

    # sinks: one column a sink, each drain under its cascode, the tail under the pair
    finger_w = mirror["finger_w_um"]
    bus = tech.snap(int((finger_w - 0.6) / 2 / tech.GRID) * tech.GRID)
    offset = finger_w - bus / 2
    sinks = [
        ("XMKOP", predriver["output_follower"]["sink_fingers"], current["output"], -OUTER_LANE - offset),
        ("XMKIN", predriver["input_follower"]["sink_fingers"], current["input"], -INNER_LANE - offset),
        ("XMT", predriver["pair"]["sink_fingers"], current["pair"], -offset),
        ("XMKIP", predriver["input_follower"]["sink_fingers"], current["input"], INNER_LANE - offset),
        ("XMKON", predriver["output_follower"]["sink_fingers"], current["output"], OUTER_LANE - offset),
    ]
    array = sink_array(canvas, mirror, sinks, -VCC_LANE - 2.0, 0.0)
    drains = array["drains"]
    sink_top = array["bbox"].top

    # bias lines under the cascode row: VTF below VTI
    vtf = canvas.rect("Metal2", box(-OUTER_LANE - 1.0, sink_top + CLEARANCE, OUTER_LANE + 1.0, sink_top + CLEARANCE + 1.0))
    vti = canvas.rect("Metal2", box(-INNER_LANE - 1.0, vtf.top + SPACE, INNER_LANE + 1.0, vtf.top + SPACE + 1.0))

    # sink cascodes and the pair above the lines
    cascode_y = vti.top + CLEARANCE + 2.3
    cascodes = {}
    for key, lane in (("KOP", -OUTER_LANE), ("KIN", -INNER_LANE), ("KIP", INNER_LANE), ("KON", OUTER_LANE)):
        cascodes[key] = draw_npn(canvas, predriver["sink_cascode"]["nx"], lane, cascode_y)
    for key, line in (("KOP", vtf), ("KIN", vti), ("KIP", vti), ("KON", vtf)):
        pad = cascodes[key]["base"]
        x = pad.center().x
        canvas.rect("Metal2", box(x - 0.5, line.bottom, x + 0.5, pad.top))
    for key, sink in (("KOP", "XMKOP"), ("KIN", "XMKIN"), ("KIP", "XMKIP"), ("KON", "XMKON")):
        landing, emitter = drains[sink], cascodes[key]["emitter"]
        x = emitter.center().x
        riser = box(x - RISER / 2, landing.bottom, x + RISER / 2, emitter.top)
        if riser.left < landing.left or riser.right > landing.right:
            raise LayoutError(f"the {sink} drain landing misses its cascode's emitter")
        canvas.rect("Metal4", riser)
        canvas.via(box(riser.left, landing.bottom, riser.right, landing.top), "Metal3", "Metal4")
        canvas.via(box(riser.left, emitter.bottom, riser.right, emitter.top), "Metal3", "Metal4")

    pair_y = vti.top + CLEARANCE
    pair = matched_pair(canvas, predriver["pair"]["nx"], predriver["pair"]["instances"], current["pair"],
                        name="predriver_pair")
    pair_ports = canvas.place(pair, 0.0, pair_y)

    # tail: the pair's emitter straps down onto the XMT drain, which a Metal3 strap widens
    tail = drains["XMT"]
    straps = [pair_ports["TAIL_L"].box, pair_ports["TAIL_R"].box]
    ptail = canvas.rect("Metal3", box(straps[0].left - 0.5, tail.bottom, straps[1].right + 0.5, tail.top))
    for strap in straps:
        canvas.rect("Metal4", box(strap.left, ptail.bottom, strap.right, strap.bottom))
        canvas.via(box(strap.left, ptail.bottom, strap.right, ptail.top), "Metal3", "Metal4")

    # bleed beside the tail column, from the tail strap down to the next tap strip
    bleed = predriver["pair"]["bleed"]
    bleed_x = (array["columns"]["XMT"].right + array["columns"]["XMKIP"].left) / 2
    bleed_low = ptail.center().y - float(bleed["l_um"]) - 0.58
    xrb = rppd(canvas, float(bleed["w_um"]), float(bleed["l_um"]), bleed_x, bleed_low)
    canvas.stack(xrb["high"], "Metal1", "Metal3")
    canvas.rect("Metal3", box(ptail.right - 0.1, xrb["high"].bottom, xrb["high"].right, xrb["high"].top))
    strip = array["strips"][[s.left > array["columns"]["XMT"].right for s in array["strips"]].index(True)]
    canvas.rect("Metal1", box(strip.left + 0.1, xrb["low"].bottom, xrb["low"].right, xrb["low"].top))

    # input follower emitters: their cascodes' collectors up the inner lanes, and over to the pair's bases
    _, cascode_top = npn_height(canvas, predriver["sink_cascode"]["nx"])
    ein_y = cascode_y + cascode_top + CLEARANCE
    steps = []
    collector = cascodes["KIN"]["collector"]
    x = collector.center().x
    ein_lane = box(x - RISER / 2, collector.bottom, x + RISER / 2, ein_y + RISER)
    steps += [("via", box(ein_lane.left, collector.bottom, ein_lane.right, collector.top), "Metal3", "Metal4"),
              ("wire", "Metal4", ein_lane)]
    port = pair_ports["INN"].box
    steps += [("wire", "Metal3", box(ein_lane.left, ein_y, port.right, ein_y + RISER)),
              ("via", box(ein_lane.left, ein_y, ein_lane.right, ein_y + RISER), "Metal3", "Metal4"),
              ("via", box(port.left, ein_y, port.right, ein_y + RISER), "Metal3", "Metal4")]

    # pair cascodes above the pair, fed through a jog over the ring
    ring = pair_ports["ring"].box
    feed = tech.em_width("Metal3", current["pair"])
    jog = (ring.top + CLEARANCE, ring.top + CLEARANCE + feed)
    nx = predriver["cascode"]["nx"]
    low, high = npn_height(canvas, nx)
    probe = canvas.pcell("npn13G2", {"Nx": nx}, 0.0, -1000.0)
    half = probe.bbox.width() / 2 + NPN_GAP / 2
    probe.instance.delete()
    cascode_y2 = jog[1] + CLEARANCE - low
    pair_cascodes = {side: draw_npn(canvas, nx, sign * half, cascode_y2) for side, sign in (("P", -1), ("N", 1))}
    for side, key in (("P", "CP"), ("N", "CN")):
        collector_feed(canvas, pair_ports[key].box, pair_cascodes[side], jog, feed)
        canvas.via(pair_cascodes[side]["collector"], "Metal3", "Metal4")
    vcp = canvas.rect("Metal2", box(-HOLD_LANE - 1.0, pair_cascodes["P"]["base"].bottom, HOLD_LANE + 1.0,
                                    pair_cascodes["P"]["base"].top))

    # loads above the cascodes, their stems down onto the collectors
    lp_y = cascode_y2 + high + CLEARANCE
    load_y = lp_y + GAP_ROW + 2 * CLEARANCE
    loads = canvas.place(load_array(canvas, predriver["load"], current["pair"], current["pair"], name="predriver_load"),
                         0.0, load_y)
    for side in ("P", "N"):
        stem, collector = loads[f"OUT{side}"].box, pair_cascodes[side]["collector"]
        if stem.left < collector.left or stem.right > collector.right:
            raise LayoutError(f"the L{side} stem misses its cascode's collector")
        canvas.rect("Metal4", box(collector.left, collector.bottom, collector.right, load_y))

    # output followers in the outer lanes, their bases on LP and LN
    follower_nx = predriver["output_follower"]["nx"]
    follower_y = lp_y + 1.4 + 0.45
    followers = {side: draw_npn(canvas, follower_nx, sign * OUTER_LANE, follower_y) for side, sign in (("P", -1), ("N", 1))}
    base = followers["P"]["base"]
    lp_width = tech.em_width("Metal3", current["pair"])
    stem = loads["OUTP"].box
    lp = box(base.left, base.center().y - lp_width / 2, stem.right, base.center().y + lp_width / 2)
    differential["LP/LN"] = router.mirror_pair(canvas, 0.0, [
        ("wire", "Metal3", lp),
        ("via", box(base.left, lp.bottom, base.right, lp.top), "Metal2", "Metal3"),
        ("via", box(stem.left, lp.bottom, stem.right, lp.top), "Metal3", "Metal4"),
    ])

    # output follower emitters down to their sink cascodes and out through the series resistors
    emitter, collector = followers["P"]["emitter"], cascodes["KOP"]["collector"]
    x = emitter.center().x
    eop_width = max(RISER, tech.em_width("Metal4", current["output"]))
    eop = box(x - eop_width / 2, collector.bottom, x + eop_width / 2, emitter.top)
    series = predriver["series"]
    series_y = cascode_y + cascode_top + CLEARANCE
    xrs = rppd(canvas, float(series["w_um"]), float(series["l_um"]), -SERIES_LANE, series_y - float(series["l_um"]) - 0.86)
    rppd(canvas, float(series["w_um"]), float(series["l_um"]), SERIES_LANE, series_y - float(series["l_um"]) - 0.86)
    head = xrs["high"]
    differential["EOP/EON"] = router.mirror_pair(canvas, 0.0, [
        ("via", box(eop.left, collector.bottom, eop.right, collector.top), "Metal3", "Metal4"),
        ("wire", "Metal4", eop),
        ("via", box(eop.left, emitter.bottom, eop.right, emitter.top), "Metal3", "Metal4"),
        ("via", box(head.left, head.bottom, head.right, head.top), "Metal1", "Metal2"),
        ("via", box(head.left, head.bottom, head.right, head.top), "Metal2", "Metal3"),
        ("wire", "Metal3", box(eop.left, head.bottom, head.right, head.top)),
        ("via", box(eop.left, head.bottom, eop.right, head.top), "Metal3", "Metal4"),
    ])
    out = xrs["low"]
    differential["OUTP/OUTN"] = router.mirror_pair(canvas, 0.0, [
        ("via", out, "Metal1", "Metal2"),
    ])

    # common-mode drop and its bypass on the loads' common node
    load_ring = loads["ring"].box
    bypass = predriver["bypass"]
    cap_w, cap_l = float(bypass["w_um"]), float(bypass["l_um"])
    cm = loads["VCC"].box
    xcc = mim(canvas, cap_w, cap_l, -cap_w / 2, cm.top - 0.3 + tech.MIM_METAL5_ENCLOSURE)
    common = predriver["common"]
    xrc_x = xcc["bottom"].right + CAP_GAP + float(common["w_um"]) / 2
    xrc = rppd(canvas, float(common["w_um"]), float(common["l_um"]), xrc_x, xcc["bottom"].bottom + CAP_GAP)
    # widen the resistor's feeds for the whole pair current
    common_feed = max(xrc["high"].height(), tech.em_width("Metal3", current["pair"]))
    canvas.stack(xrc["high"], "Metal1", "Metal5")
    canvas.rect("Metal5", box(xcc["bottom"].right - 0.5, xrc["high"].bottom, xrc["high"].right,
                              xrc["high"].bottom + common_feed))

    # collector bypasses beside the common-mode bypass
    collector_bypass = predriver["collector_bypass"]
    side_w, side_l = float(collector_bypass["w_um"]), float(collector_bypass["l_um"])
    cap_left = -OUTER_LANE + 4.0
    caps = {"P": mim(canvas, side_w, side_l, cap_left, xcc["mim"].bottom),
            "N": mim(canvas, side_w, side_l, -cap_left - side_w, xcc["mim"].bottom)}
    if caps["P"]["bottom"].right + SPACE > xcc["bottom"].left:
        raise LayoutError("the collector bypass runs into the common-mode bypass")
    if caps["N"]["bottom"].left < xrc["bbox"].right + CAP_GAP:
        raise LayoutError("the collector bypass runs into the common-mode resistor")
    cap_top = max(xcc["bottom"].top, caps["P"]["bottom"].top)

    # collector resistors above the caps
    collector_y = cap_top + 3 * GAP_ROW + TOP_BAR
    collectors = canvas.place(load_array(canvas, predriver["collector"], current["output"], 2 * current["output"],
                                         name="predriver_collector"), 0.0, collector_y)

    # FCP: the array's stem, the cap's bottom plate and the follower's collector on one Metal3 run
    fcp_y = cap_top + GAP_ROW
    fcp_width = max(tech.em_width("Metal3", current["output"]), via_span(current["output"], eop_width))
    stem = collectors["OUTP"].box
    plate = caps["P"]["bottom"]
    tab_x = plate.center().x
    collector = followers["P"]["collector"]
    fcp_lane = box(collector.center().x - eop_width / 2, collector.bottom, collector.center().x + eop_width / 2, fcp_y + fcp_width)
    differential["FCP/FCN"] = router.mirror_pair(canvas, 0.0, [
        ("wire", "Metal4", box(stem.left, fcp_y, stem.right, stem.bottom + 0.5)),
        ("via", box(stem.left, fcp_y, stem.right, fcp_y + fcp_width), "Metal3", "Metal4"),
        ("wire", "Metal3", box(fcp_lane.left, fcp_y, stem.right, fcp_y + fcp_width)),
        ("wire", "Metal5", box(tab_x - 1.0, plate.top - 0.5, tab_x + 1.0, fcp_y + fcp_width)),
        ("via", box(tab_x - 1.0, fcp_y, tab_x + 1.0, fcp_y + fcp_width), "Metal3", "Metal4"),
        ("via", box(tab_x - 1.0, fcp_y, tab_x + 1.0, fcp_y + fcp_width), "Metal4", "Metal5"),
        ("wire", "Metal4", fcp_lane),
        ("via", box(fcp_lane.left, fcp_y, fcp_lane.right, fcp_y + fcp_width), "Metal3", "Metal4"),
        ("via", box(fcp_lane.left, collector.bottom, fcp_lane.right, collector.top), "Metal3", "Metal4"),
    ])

    # input followers on top
    follower_array_y = collectors["ring"].box.top + 2 * GAP_ROW
    inputs = canvas.place(follower_pair(canvas, predriver["input_follower"]["nx"], predriver["input_follower"]["instances"],
                                        current["input"], name="predriver_follower"), 0.0, follower_array_y)
    follower_ring = inputs["ring"].box
    ein_top = follower_array_y + 6.0
    en = inputs["EN"].box
    steps += [("wire", "Metal4", box(ein_lane.left, ein_y, ein_lane.right, ein_top + RISER)),
              ("wire", "Metal3", box(ein_lane.left, ein_top, en.right, ein_top + RISER)),
              ("via", box(ein_lane.left, ein_top, ein_lane.right, ein_top + RISER), "Metal3", "Metal4"),
              ("via", box(en.left, ein_top, en.right, ein_top + RISER), "Metal3", "Metal4")]
    differential["EIN/EIP"] = router.mirror_pair(canvas, 0.0, steps)

    # base stoppers and hold resistors beside the followers
    stopper, hold = predriver["stopper"], predriver["hold"]
    bin_port = inputs["INN"].box
    bin_y = follower_array_y + 17.0
    xrsi = rppd(canvas, float(stopper["w_um"]), float(stopper["l_um"]), -SERIES_LANE, bin_y - float(stopper["l_um"]) - 0.86)
    rppd(canvas, float(stopper["w_um"]), float(stopper["l_um"]), SERIES_LANE, bin_y - float(stopper["l_um"]) - 0.86)
    hold_l = float(hold["l_um"])
    xrh = rppd(canvas, float(hold["w_um"]), hold_l, -HOLD_LANE, vcp.bottom)
    rppd(canvas, float(hold["w_um"]), hold_l, HOLD_LANE, vcp.bottom)
    head, foot = xrsi["high"], xrsi["low"]
    hold_head = xrh["high"]
    differential["BIN/BIP"] = router.mirror_pair(canvas, 0.0, [
        ("via", head, "Metal1", "Metal2"),
        ("via", head, "Metal2", "Metal3"),
        ("wire", "Metal3", box(head.left, head.bottom, bin_port.right, head.top)),
        ("via", box(bin_port.left, head.bottom, bin_port.right, head.top), "Metal3", "Metal4"),
    ])
    differential["INN/INP"] = router.mirror_pair(canvas, 0.0, [
        ("via", foot, "Metal1", "Metal2"),
        ("via", hold_head, "Metal1", "Metal2"),
        ("wire", "Metal2", box(hold_head.left, hold_head.bottom, foot.right, hold_head.top)),
        ("wire", "Metal2", box(foot.left, hold_head.bottom, foot.right, foot.top)),
    ], names=("INN", "INP"))
    for side in (-1, 1):
        foot_hold = xrh["low"] if side < 0 else mirrored(xrh["low"])
        canvas.via(foot_hold, "Metal1", "Metal2")

    # VCC: the cap's top plates on a TopMetal1 bar, down at both lanes, and every supply landing
    bar_y = cap_top + 2 * GAP_ROW
    bar = box(-VCC_LANE - 1.0, bar_y, VCC_LANE + 1.0, bar_y + TOP_BAR)
    canvas.rect("TopMetal1", bar)
    for cap in (xcc, caps["P"], caps["N"]):
        plate = cap["top"]
        canvas.rect("TopMetal1", box(plate.center().x - 1.0, plate.top - 1.0, plate.center().x + 1.0, bar.bottom + 0.1))
    vcc_top = inputs["C_L"].box.top
    for sign in (-1, 1):
        x = sign * VCC_LANE
        spot = box(x - 1.0, bar.bottom, x + 1.0, bar.top)
        top_via(canvas, spot)
        canvas.via(spot, "Metal4", "Metal5")
        canvas.rect("Metal4", box(x - 1.0, xrc["low"].top - common_feed, x + 1.0, vcc_top))
        landing = inputs["C_L" if sign < 0 else "C_R"].box
        canvas.rect("Metal5", box(min(x, landing.center().x), landing.bottom, max(x, landing.center().x), landing.top))
        canvas.via(box(x - 1.0, landing.bottom, x + 1.0, landing.top), "Metal4", "Metal5")
    supply = collectors["VCC"].box
    vcc_bar = canvas.rect("Metal5", box(-VCC_LANE + 1.0, supply.top + GAP_ROW, VCC_LANE - 1.0, supply.top + GAP_ROW + 2.0))
    canvas.rect("Metal5", box(supply.left, supply.bottom, supply.right, vcc_bar.top))
    for sign in (-1, 1):
        canvas.via(box(sign * VCC_LANE - 1.0, vcc_bar.bottom, sign * VCC_LANE + 1.0, vcc_bar.top), "Metal4", "Metal5")
    # the common-mode resistor's supply end over to the right lane on Metal3
    canvas.stack(xrc["low"], "Metal1", "Metal3")
    feed = canvas.rect("Metal3", box(xrc["low"].left, xrc["low"].top - common_feed, VCC_LANE + 1.0, xrc["low"].top))
    canvas.via(box(VCC_LANE - 1.0, feed.bottom, VCC_LANE + 1.0, feed.top), "Metal3", "Metal4")

    # VSS: straps down both edges, the sinks' strap and every ring tied to them on Metal5
    vss = array["VSS"]
    top = follower_ring.top
    edges = []
    for sign in (-1, 1):
        x = sign * VSS_LANE
        edge = canvas.rect("Metal4", box(x - EDGE_STRAP / 2, vss.bottom, x + EDGE_STRAP / 2, top))
        canvas.rect("Metal3", box(min(x - EDGE_STRAP / 2, vss.left), vss.bottom, max(x + EDGE_STRAP / 2, vss.right), vss.top))
        canvas.via(box(edge.left, vss.bottom, edge.right, vss.top), "Metal3", "Metal4")
        edges.append(edge)
    for ring_box in (pair_ports["ring"].box, load_ring, collectors["ring"].box, follower_ring):
        y = ring_box.bottom + 0.08
        for sign, edge in zip((-1, 1), edges):
            side = box(ring_box.left + 0.08, y, ring_box.left + 0.08 + TIE, y + TIE) if sign < 0 else \
                box(ring_box.right - 0.08 - TIE, y, ring_box.right - 0.08, y + TIE)
            canvas.stack(side, "Metal1", "Metal5")
            reach = box(min(edge.left, side.left), y, max(edge.right, side.right), y + TIE)
            canvas.rect("Metal5", reach)
            canvas.via(box(edge.left, y, edge.right, y + TIE), "Metal4", "Metal5")

    # ports
    canvas.pin("INN", "Metal2", box(hold_head.left, hold_head.bottom, hold_head.right, hold_head.top))
    canvas.pin("INP", "Metal2", mirrored(box(hold_head.left, hold_head.bottom, hold_head.right, hold_head.top)))
    canvas.pin("OUTP", "Metal2", out)
    canvas.pin("OUTN", "Metal2", mirrored(out))
    canvas.pin("VCP", "Metal2", box(-0.5, vcp.bottom, 0.5, vcp.top))
    canvas.pin("VTI", "Metal2", box(-0.5, vti.bottom, 0.5, vti.top))
    canvas.pin("VTF", "Metal2", box(-0.5, vtf.bottom, 0.5, vtf.top))
    canvas.pin("IREF", "Metal3", array["IREF"])
    canvas.port("GATES", "Metal2", array["line"])
    canvas.pin("VCC", "Metal5", vcc_bar)
    canvas.pin("VSS", "Metal3", vss)
    canvas.differential = differential
    return canvas


def main(argv=None):
    return command(build, "driver_predriver", "Draw the driver's predriver from its design record.", argv)


if __name__ == "__main__":
    sys.exit(main())
