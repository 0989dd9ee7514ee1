"""Driver output stage layout"""

import argparse
import sys

from .. import ROOT, record as records
from . import tech
from .draw import Canvas, LayoutError, box
from .loads import draw_load_array, ring_frame
from .mirror import draw_tail_mirror

NPN_GAP = 2.0
STACK_PITCH = 8.0
CLEARANCE = 1.0
EDGE_STRAP = 1.2
SPACE = tech.WIDE_SPACE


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


def build(design, name="driver_output"):
    stage = design["output_stage"]
    i_mod_ma = design["i_mod_a"] * 1e3
    r_bt, r_l = design["r_bt_ohm"], design["r_l_ohm"]
    # the conducting side's load carries (R_BT + R_L) / (2 R_BT + R_L) of I_MOD
    out_ma = i_mod_ma * (r_bt + r_l) / (2 * r_bt + r_l)
    canvas = Canvas(name)

    # tail mirror at the bottom
    mirror = draw_tail_mirror(canvas, stage["tail"], i_mod_ma, 0.0, 0.0)
    cx = mirror["bbox"].center().x

    # switching pair and cascodes, the OUTP side on the left
    probe = canvas.pcell("npn13G2", {"Nx": stage["switch"]["nx"]}, 0.0, -1000.0)
    npn_box = probe.bbox
    probe.instance.delete()
    half = npn_box.width() / 2 + NPN_GAP / 2
    y_switch = mirror["bbox"].top + CLEARANCE + (0.0 - (npn_box.bottom + 1000.0))
    y_cascode = y_switch + STACK_PITCH
    sides = {}
    for side, sign in (("P", -1), ("N", 1)):
        switch = draw_npn(canvas, stage["switch"]["nx"], cx + sign * half, y_switch)
        cascode = draw_npn(canvas, stage["cascode"]["nx"], cx + sign * half, y_cascode)
        sides[side] = (switch, cascode)

    tail_w = tech.em_width("Metal3", i_mod_ma)
    out_w = tech.em_width("Metal4", out_ma)
    for side, (switch, cascode) in sides.items():
        centre = switch["emitter"].center().x
        # emitter down to the tail strap
        canvas.rect("Metal3", box(centre - tail_w / 2, mirror["TAIL"].bottom, centre + tail_w / 2, switch["emitter"].top))
        # switch collector up to the cascode emitter
        canvas.rect("Metal3", box(centre - tail_w / 2, switch["collector"].bottom, centre + tail_w / 2, cascode["emitter"].top))
        # cascode collector up to Metal4
        canvas.via(cascode["collector"], "Metal3", "Metal4")

    # cascode bases joined on Metal2
    left_base, right_base = sides["P"][1]["base"], sides["N"][1]["base"]
    vcas = canvas.rect("Metal2", box(left_base.left, left_base.bottom, right_base.right, left_base.top))

    # bleed resistor beside the mirror, from the tail strap down to VSS
    bleed = draw_bleed(canvas, stage["bleed"], mirror)

    # switch bases out to the cell's sides
    outer_left = min(mirror["bbox"].left, sides["P"][0]["bbox"].left) - CLEARANCE - EDGE_STRAP - SPACE
    outer_right = max(bleed["bbox"].right, sides["N"][0]["bbox"].right) + CLEARANCE + EDGE_STRAP + SPACE
    inn = sides["P"][0]["base"]
    inp = sides["N"][0]["base"]
    inn_pin = canvas.rect("Metal2", box(outer_left, inn.bottom, inn.right, inn.top))
    inp_pin = canvas.rect("Metal2", box(inp.left, inp.bottom, outer_right, inp.top))

    # load array above, its output stems down to the cascode collectors
    array_y = max(c["bbox"].top for _, c in sides.values()) + CLEARANCE
    loads = draw_load_array(canvas, stage["load"], out_ma, i_mod_ma, cx, array_y)
    for side, stem in (("P", loads["OUTP"]), ("N", loads["OUTN"])):
        collector = sides[side][1]["collector"]
        if stem.left < collector.left or stem.right > collector.right:
            raise LayoutError(f"the OUT{side} stem misses its cascode's collector")
        canvas.rect("Metal4", box(stem.left - 0.0, collector.bottom, stem.right, stem.bottom + 0.5))

    # VSS: the array's ring down both sides to the mirror's VSS strap on Metal4
    for x in (outer_left + SPACE / 2, outer_right - SPACE / 2 - EDGE_STRAP):
        strap = box(x, mirror["VSS"].bottom, x + EDGE_STRAP, loads["ring"].top)
        canvas.rect("Metal4", strap)
        canvas.stack(box(strap.left, mirror["VSS"].bottom, strap.right, mirror["VSS"].top), "Metal3", "Metal4")
        canvas.rect("Metal3", box(min(strap.left, mirror["VSS"].left), mirror["VSS"].bottom,
                                  max(strap.right, mirror["VSS"].right), mirror["VSS"].top))
        if x > cx:
            # bleed's lower end to this strap
            canvas.rect("Metal4", box(bleed["VSS"].left, bleed["VSS"].bottom, strap.right, bleed["VSS"].top))
        ring_side = loads["ring"]
        tie = box(x, ring_side.bottom + 0.08, x + EDGE_STRAP, ring_side.bottom + 0.92)
        canvas.rect("Metal1", box(min(tie.left, ring_side.left + 0.08), tie.bottom, max(tie.right, ring_side.right - 0.08), tie.top))
        canvas.stack(tie, "Metal1", "Metal4")

    # ports
    canvas.pin("INN", "Metal2", box(outer_left, inn.bottom, outer_left + 1.0, inn.top))
    canvas.pin("INP", "Metal2", box(outer_right - 1.0, inp.bottom, outer_right, inp.top))
    canvas.pin("VCAS", "Metal2", box(cx - 0.5, vcas.bottom, cx + 0.5, vcas.top))
    canvas.pin("IREF", "Metal3", mirror["IREF"])
    canvas.pin("OUTP", "Metal4", loads["OUTP"])
    canvas.pin("OUTN", "Metal4", loads["OUTN"])
    canvas.pin("VCC", "Metal5", loads["VCC"])
    canvas.pin("VSS", "Metal3", mirror["VSS"])
    return canvas


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the driver's output stage from its design record.")
    parser.add_argument("record", nargs="?", default=str(records.default_path()))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "driver_output.gds"))
    args = parser.parse_args(argv)
    design = records.load(args.record)
    path = build(design).write(args.out)
    print(f"layout: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
