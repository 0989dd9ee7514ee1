"""Driver top-level layout"""

import sys

from . import driver_bias, driver_output, driver_predriver, router, tech
from .draw import Canvas, LayoutError, box, command

# predriver to output stage, a gap that holds the VSS joint, and predriver to bias cell
STAGE_GAP = 5.0
BIAS_GAP = 1.0
SUPPLY_MA = 30.0
# The switch bases ride on the route's capacitance, so it is drawn narrow and lands at the strip's foot.
SIGNAL = 0.6
PAD = 1.0
LINE = 1.0
VIA_RUN = 1.6
PIN = 2.0
# The plate over the predriver's VCC bar stops short of the VSS ties below the bar by the wide-metal space.
PLATE_DROP = 20.3
# bias line stacks in the predriver's centre column, by their offset from the axis
STACKS = {"VCP": -1.6, "VTI": 0.0, "VTF": 1.6}
MARGIN = 0.3
# width of the bias cell's VCC rise to the rail
RISE = 2.0


def centred(x, y, width, height):
    return box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def mirror_x(shape):
    return box(-shape.right, shape.bottom, -shape.left, shape.top)


class Routed:
    """One supply net of a Supply, drawn through the canvas's rect and via."""

    def __init__(self, supply, net):
        self.supply, self.net = supply, net

    def rect(self, layer, shape):
        return self.supply.rect(self.net, layer, shape)

    def via(self, shape, lower, upper):
        return self.supply.via(self.net, shape, lower, upper)


class Supply:
    """The top level's own VCC and VSS metal, and where each cell draws on it, for the current-density check."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.wires = {"VCC": [], "VSS": []}
        self.vias = {"VCC": [], "VSS": []}
        self.taps = {"VCC": {}, "VSS": {}}

    def rect(self, net, layer, shape):
        drawn = self.canvas.rect(layer, shape)
        self.wires[net].append((layer, drawn))
        return drawn

    def via(self, net, shape, lower, upper):
        self.canvas.via(shape, lower, upper)
        self.wires[net] += [(lower, shape), (upper, shape)]
        self.vias[net].append((shape, lower, upper))

    def tap(self, net, cell, layer, shape):
        self.taps[net][cell] = (layer, shape)


def build(design, name="cml_driver"):
    canvas = Canvas(name)
    canvas.differential = {}

    # predriver at the bottom, turned over so that its VSS rail faces the output stage
    predriver = driver_predriver.build(design, parent=canvas)
    pre_box = predriver.bbox
    if abs(pre_box.center().x) > 1e-6 or abs(pre_box.bottom) > 1e-6:
        raise LayoutError(f"the predriver is expected centred on x = 0 with its foot at y = 0, not at {pre_box}")
    pre = canvas.place(predriver, 0.0, pre_box.top, mirror=True)
    pre_top = pre_box.height()

    # output stage above it, mirrored left to right so that its INP strip lies over the predriver's OUTP head
    output = driver_output.build(design, parent=canvas)
    out_box = output.bbox
    out_y = pre_top + STAGE_GAP
    out = canvas.place(output, out_box.center().x, out_y - out_box.bottom, mirror=True, rotation=180)

    # bias cell right of the predriver, transposed, with its VCP track level with the predriver's VCP line
    bias_cell = driver_bias.build(design, parent=canvas)
    bias_box = bias_cell.bbox
    bias_x = pre_box.right + BIAS_GAP - bias_box.bottom
    bias_y = pre["VCP"].box.center().y - bias_cell.ports["VCP"].box.center().x
    bias = canvas.place(bias_cell, bias_x, bias_y, mirror=True, rotation=90)

    # switch bases: each predriver output up a Metal4 column, over the gap on Metal5, onto the switch strip
    head, strip = pre["OUTP"].box, out["INP"].box
    x = head.center().x
    if not strip.right < x < 0:
        raise LayoutError(f"the output stage's INP strip {strip} is not left of the predriver's OUTP head {head}")
    pad = centred(x, head.center().y, PAD, PAD)
    turn = box(x - SIGNAL / 2, pre_top + 1.0, x + SIGNAL / 2, pre_top + 1.0 + VIA_RUN)
    landing = box(strip.left, strip.bottom, strip.right, strip.bottom + VIA_RUN)
    canvas.differential["SWP/SWN"] = router.mirror_pair(canvas, 0.0, [
        ("wire", "Metal2", pad),
        ("via", pad, "Metal2", "Metal3"),
        ("via", pad, "Metal3", "Metal4"),
        ("wire", "Metal4", box(turn.left, pad.bottom, turn.right, turn.top)),
        ("via", turn, "Metal4", "Metal5"),
        ("wire", "Metal5", box(turn.left, turn.bottom, turn.right, landing.top)),
        ("wire", "Metal5", box(landing.left, landing.bottom, turn.right, landing.top)),
        ("via", landing, "Metal4", "Metal5"),
    ], names=("SWP", "SWN"))

    # data inputs down to the bottom edge
    head = pre["INN"].box
    pad = centred(head.center().x, head.center().y, PAD, PAD)
    inputs = box(pad.center().x - SIGNAL / 2, pre_box.bottom, pad.center().x + SIGNAL / 2, pad.top)
    canvas.differential["INN/INP"] = router.mirror_pair(canvas, 0.0, [
        ("wire", "Metal2", pad),
        ("via", pad, "Metal2", "Metal3"),
        ("via", pad, "Metal3", "Metal4"),
        ("wire", "Metal4", inputs),
    ], names=("INN", "INP"))

    # bias lines: stacks in the predriver's centre column, Metal5 runs straight across onto the bias tracks
    runs = {}
    for net, offset in STACKS.items():
        line, track = pre[net].box, bias[net].box
        if not (track.bottom + MARGIN <= line.bottom and line.top <= track.top - MARGIN):
            raise LayoutError(f"the {net} run at y = {line.center().y:.3f} misses the bias cell's {net} track {track}")
        stack = box(offset - LINE / 2, line.bottom, offset + LINE / 2, line.top)
        canvas.stack(stack, "Metal2", "Metal5")
        runs[net] = canvas.rect("Metal5", box(stack.left, line.bottom, track.right, line.top))
        canvas.via(box(track.left, line.bottom, track.right, line.top), "Metal4", "Metal5")

    # VCAS and the bias cell's VCC leave their tracks on Metal4 under the runs, then rise on Metal5
    supplies = canvas.supply = Supply(canvas)
    clear = max(run.top for run in runs.values()) + 2.0
    rises = {}
    for net in ("VCAS", "VCC"):
        track = bias[net].box
        if track.top >= clear:
            raise LayoutError(f"the bias cell's {net} track reaches over the bias runs")
        shapes = canvas if net == "VCAS" else Routed(supplies, net)
        shapes.rect("Metal4", box(track.left, track.top - 0.5, track.right, clear + VIA_RUN))
        shapes.via(box(track.left, clear, track.right, clear + VIA_RUN), "Metal4", "Metal5")
        rises[net] = track
    track = rises["VCC"]
    supplies.tap("VCC", "bias", "Metal4", box(track.left, track.top - 0.5, track.right, track.top))

    # VCAS over to the cascode bases in the middle of the output stage
    vcas = out["VCAS"].box
    canvas.stack(vcas, "Metal2", "Metal5")
    rise = rises["VCAS"]
    canvas.rect("Metal5", box(vcas.left, vcas.bottom, rise.right, vcas.top))
    canvas.rect("Metal5", box(rise.left, clear, rise.right, vcas.top))

    # supply: a Metal5 rail over the output stage, a strap down the left side and a plate over the
    # predriver's VCC bar, each wide enough for the supply limit
    strap = tech.em_width("Metal5", SUPPLY_MA)
    supply, bar = out["VCC"].box, pre["VCC"].box
    left = pre_box.left - tech.WIDE_SPACE - strap
    rise = rises["VCC"]
    rail = supplies.rect("VCC", "Metal5", box(left, supply.top, rise.left + RISE, supply.top + strap))
    top = rail.top
    plate = supplies.rect("VCC", "Metal5", box(left, bar.bottom, driver_predriver.VCC_LANE + 1.0, bar.top + PLATE_DROP))
    supplies.rect("VCC", "Metal5", box(left, plate.bottom, left + strap, top))
    supplies.rect("VCC", "Metal5", box(rise.left, clear, rise.left + RISE, rail.bottom + 1.0))
    supplies.tap("VCC", "output", "Metal5", box(supply.left, rail.bottom, supply.right, rail.bottom + 0.5))
    supplies.tap("VCC", "predriver", "Metal5", bar)

    # VSS: the predriver's and the output stage's rails joined across the gap on Metal3, out to the left edge,
    # and the bias cell's rail onto the predriver's edge strap on Metal4
    low, high = pre["VSS"].box, out["VSS"].box
    joint = supplies.rect("VSS", "Metal3", box(left, low.bottom, low.right, high.top))
    supplies.tap("VSS", "output", "Metal3", high)
    supplies.tap("VSS", "predriver", "Metal3", low)
    rail = bias["VSS"].box
    bridge = supplies.rect("VSS", "Metal4", box(pre_box.right - 0.2, rail.bottom, rail.left + 0.2, rail.top))
    supplies.tap("VSS", "bias", "Metal4", box(rail.left, rail.bottom, bridge.right, rail.top))
    supplies.tap("VSS", "bias strap", "Metal4", box(bridge.left, rail.bottom, pre_box.right, rail.top))

    # IBIAS: the mirror gates of the three cells on one Metal5 column, out on Metal3 at the left edge
    reference, gate, gates = out["IREF"].box, pre["IREF"].box, pre["GATES"].box
    column = reference.center().x
    if not gates.left < column < gates.right:
        raise LayoutError(f"the predriver's gate line {gates} does not reach the IBIAS column at x = {column:.3f}")
    # the gate line is a thin Metal2 strip, which a pad widens under the stack
    pad = centred(column, gates.center().y, PAD, PAD)
    canvas.rect("Metal2", pad)
    canvas.stack(pad, "Metal2", "Metal5")
    canvas.stack(reference, "Metal3", "Metal5")
    canvas.rect("Metal5", box(column - PAD / 2, pad.bottom, column + PAD / 2, reference.top))
    tap = bias["IREF"].box
    canvas.stack(tap, "Metal3", "Metal5")
    canvas.rect("Metal5", box(column - PAD / 2, tap.bottom, tap.right, tap.top))
    canvas.rect("Metal3", box(left, gate.bottom, gate.right, gate.top))

    # outputs up through the rail to the top edge
    stem = out["OUTN"].box
    if stem.right >= 0:
        raise LayoutError(f"the output stage's OUTN stem {stem} is not left of the axis")
    outputs = box(stem.left, stem.top - 0.5, stem.right, top)
    canvas.differential["OUTN/OUTP"] = router.mirror_pair(canvas, 0.0, [("wire", "Metal4", outputs)],
                                                           names=("OUTN", "OUTP"))

    # ports
    foot = box(inputs.left, inputs.bottom, inputs.right, inputs.bottom + PIN)
    canvas.pin("INN", "Metal4", foot)
    canvas.pin("INP", "Metal4", mirror_x(foot))
    head = box(outputs.left, top - PIN, outputs.right, top)
    canvas.pin("OUTN", "Metal4", head)
    canvas.pin("OUTP", "Metal4", mirror_x(head))
    canvas.pin("IBIAS", "Metal3", box(left, gate.bottom, left + PIN, gate.top))
    canvas.pin("VCC", "Metal5", box(left, top - strap, left + strap, top))
    canvas.pin("VSS", "Metal3", box(left, joint.bottom, left + PIN, joint.top))
    supplies.tap("VCC", "pin", "Metal5", box(left, top - strap, left + strap, top))
    supplies.tap("VSS", "pin", "Metal3", box(left, joint.bottom, left + PIN, joint.top))
    return canvas


def main(argv=None):
    return command(build, "cml_driver", "Draw the whole driver from its design record.", argv)


if __name__ == "__main__":
    sys.exit(main())
