"""Layout generator tests"""

import json
import math

import klayout.db as db
import pytest

from tupcml import ROOT
from tupcml.layout import loads, tech
from tupcml.layout.draw import LayoutError

PORTS = {"INP", "INN", "VCAS", "IREF", "OUTP", "OUTN", "VCC", "VSS"}


@pytest.mark.parametrize("units", [2, 4, 6])
def test_grid_mirror_swaps_sides(units):
    for row in loads.pattern(units):
        mirrored = list(reversed(row))
        print(units, row, mirrored)
        assert all({a, b} == {"A", "B"} for a, b in zip(row, mirrored))


@pytest.mark.parametrize("units", [2, 4])
def test_grid_centroids_coincide(units):
    places = {"A": [], "B": []}
    for y, row in enumerate(loads.pattern(units)):
        for x, name in enumerate(row):
            places[name].append((x, y))
    centre = {name: (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))
              for name, points in places.items()}
    print(centre)
    assert centre["A"] == centre["B"]
    assert len(places["A"]) == len(places["B"]) == units


@pytest.mark.parametrize("units", [0, 1, 3])
def test_grid_refuses_odd_units(units):
    with pytest.raises(LayoutError):
        loads.pattern(units)


def test_em_width_just_past_limit():
    # Metal2 carries 2 mA/um: 4 mA needs 2 um, and the generator keeps 10 % over that
    assert tech.em_width("Metal2", 4.0, margin=1.0) == pytest.approx(2.0)
    assert tech.em_width("Metal2", 4.02, margin=1.0) > 2.0
    assert tech.em_width("Metal1", 4.0, margin=1.0) == pytest.approx(4.0)
    assert tech.em_width("Metal3", 8.73) >= 8.73 * 1.1 / 2.0
    assert tech.em_width("Metal2", 0.0) == tech.MIN_WIDTH["Metal2"]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    from tupcml.layout import driver_output
    from tupcml.record import load

    design = load(ROOT / "designs" / "cml_driver.json")
    path = tmp_path_factory.mktemp("layout") / "driver_output.gds"
    driver_output.build(design).write(path)
    layout = db.Layout()
    layout.read(str(path))
    print(f"drew {path}")
    return design, layout


def test_every_port_is_labelled_on_metal(drawn):
    _, layout = drawn
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = info.layer
    print(found)
    assert PORTS <= set(found)
    metals = {tech.LAYERS[name][0] for name in tech.METALS}
    assert all(found[port] in metals for port in PORTS)


def test_devices_follow_the_record(drawn):
    design, layout = drawn
    stage = design["output_stage"]
    counts = {}
    for instance in layout.top_cell().each_inst():
        name = instance.cell.name.split("$")[0]
        counts[name] = counts.get(name, 0) + 1
    print(counts)
    # two cascodes, the switch instances of both sides and a dummy at each end of the pair's two rows
    assert counts["npn13G2"] == 2 + 2 * stage["switch"]["instances"] + 4
    # two rows of active units, a dummy at each row's ends, and the bleed
    assert counts["rppd"] == 2 * stage["load"]["units"] + 4 + 1
    assert counts["nmos"] == len(stage["tail"]["rows"]) + 1


# Tail mirror
CONDUCTORS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")
LATCHUP_UM = 20.0


def region_of(layout, instances, name):
    index = layout.find_layer(*tech.LAYERS[name])
    region = db.Region()
    for instance in instances:
        region += db.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.cplx_trans)
    return region.merged()


def label_points(layout, cell):
    points = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                offset = shape.dtext.trans.disp
                points[shape.text_string] = (info.layer, db.DPoint(offset.x, offset.y))
    return points


def boxes(items):
    region = db.Region()
    for item in items:
        region.insert(item)
    return region


class Device:
    def __init__(self, activ, gates, gate_nets, diffusion_nets):
        self.activ, self.gates = activ, gates
        self.gate_nets, self.diffusion_nets = gate_nets, diffusion_nets


@pytest.fixture(scope="module")
def mirror(drawn):
    """The mirror's nmos and ptap pieces, with nets traced through the drawn shapes."""
    _, layout = drawn
    top = layout.top_cell()
    instances = {}
    for instance in top.each_inst():
        instances.setdefault(instance.cell.name.split("$")[0], []).append(instance)
    nmos = instances["nmos"]
    window = boxes(instance.bbox().enlarged(2000, 2000) for instance in nmos).merged()
    ptaps = [instance for instance in instances["ptap1"] if not window.interacting(db.Region(instance.bbox())).is_empty()]

    # Flatten a copy and keep only the mirror's GatPoly, so that no resistor body joins its two ends
    flat = layout.dup()
    flat_top = flat.top_cell()
    flat_top.flatten(True)
    poly_shapes = flat_top.shapes(flat.find_layer(*tech.LAYERS["GatPoly"]))
    kept = db.Region(poly_shapes) & window
    poly_shapes.clear()
    poly_shapes.insert(kept)

    # Trace nets from Activ up to Metal5
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
    layers = {name: l2n.make_layer(flat.find_layer(*tech.LAYERS[name]), name) for name in CONDUCTORS}
    diffusion = layers["Activ"] - layers["GatPoly"]
    l2n.register(diffusion, "diffusion")
    stack = [diffusion, layers["GatPoly"]] + [layers[name] for name in CONDUCTORS[2:]]
    for layer in stack:
        l2n.connect(layer)
    l2n.connect(diffusion, layers["Cont"])
    l2n.connect(layers["GatPoly"], layers["Cont"])
    for lower, upper in zip(CONDUCTORS[2:], CONDUCTORS[3:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    def net(layer, point):
        found = l2n.probe_net(layer, point)
        assert found is not None, f"nothing to probe at {point}"
        return found.cluster_id

    # Find each nmos's gates and S/D diffusions from Activ and GatPoly
    dbu = flat.dbu
    activ_all = db.Region(flat_top.begin_shapes_rec(flat.find_layer(*tech.LAYERS["Activ"])))
    devices = []
    for instance in nmos:
        own = max(region_of(layout, [instance], "Activ").each(), key=lambda polygon: polygon.area())
        area = db.Region(own.bbox())
        gates = sorted((area & kept).each(), key=lambda polygon: polygon.bbox().bottom)
        diffusions = sorted(((area & activ_all) - kept).each(), key=lambda polygon: polygon.bbox().bottom)
        gate_nets = [net(layers["GatPoly"], gate.bbox().center().to_dtype(dbu)) for gate in gates]
        diffusion_nets = [net(diffusion, piece.bbox().center().to_dtype(dbu)) for piece in diffusions]
        gate_boxes = [gate.bbox().to_dtype(dbu) for gate in gates]
        devices.append(Device(own.bbox().to_dtype(dbu), gate_boxes, gate_nets, diffusion_nets))

    labels = label_points(flat, flat_top)
    ports = {}
    for port in ("VSS", "IREF"):
        number, point = labels[port]
        metal = next(name for name in tech.METALS if tech.LAYERS[name][0] == number)
        ports[port] = net(layers[metal], point)
    print(f"traced {len(devices)} nmos and {len(ptaps)} ptap pieces")
    return {"devices": sorted(devices, key=lambda device: device.activ.left), "ptaps": ptaps,
            "ports": ports, "layout": layout}


def reference_of(mirror):
    """The one nmos with a drain on its own gate net."""
    vss = mirror["ports"]["VSS"]
    found = [device for device in mirror["devices"] if (set(device.gate_nets) & set(device.diffusion_nets)) - {vss}]
    assert len(found) == 1, f"{len(found)} diode-connected nmos in the mirror"
    return found[0]


def test_mirror_rows_end_in_dummies(mirror):
    vss, iref = mirror["ports"]["VSS"], mirror["ports"]["IREF"]
    for device in mirror["devices"]:
        gates, diffusions = device.gate_nets, device.diffusion_nets
        print(f"nmos at x = {device.activ.left:.2f}: {len(gates)} gates, {len(diffusions)} S/D pieces")
        assert len(gates) >= 3 and len(diffusions) == len(gates) + 1
        assert gates[0] == gates[-1] == vss, "an end finger's gate is not on VSS"
        assert diffusions[0] == diffusions[-1] == vss, "an end finger's outer diffusion is not on VSS"
        assert set(gates[1:-1]) == {iref}, "an inner finger is not driven from IREF"
        inner = set(diffusions[1:-1])
        assert vss in inner and len(inner) == 2, "the inner strips are not split between VSS and one drain"


def test_reference_sits_between_active_rows(mirror):
    reference = reference_of(mirror)
    devices = mirror["devices"]
    place = devices.index(reference)
    print(f"reference is column {place + 1} of {len(devices)}, at {reference.activ}")
    assert 0 < place < len(devices) - 1
    for neighbour in (devices[place - 1], devices[place + 1]):
        assert mirror["ports"]["VSS"] in neighbour.diffusion_nets
        assert mirror["ports"]["IREF"] not in neighbour.diffusion_nets, "a neighbour of the reference is not an output row"
        # the neighbour's active fingers flank the reference's active finger
        assert neighbour.gates[1].bottom <= reference.gates[1].bottom
        assert neighbour.gates[-2].top >= reference.gates[-2].top


def test_no_tap_touches_the_reference_column(mirror):
    reference = reference_of(mirror)
    devices = mirror["devices"]
    place = devices.index(reference)
    left, right = devices[place - 1].activ, devices[place + 1].activ
    column = db.DBox(left.right, min(left.bottom, right.bottom), right.left, max(left.top, right.top))
    layout = mirror["layout"]
    taps = region_of(layout, mirror["ptaps"], "Activ") + region_of(layout, mirror["ptaps"], "pSD")
    touching = taps.interacting(db.Region(column.to_itype(layout.dbu)))
    print(f"reference column {column}: {touching.count()} ptap shapes touch it")
    assert touching.is_empty()


def test_one_closed_ring_around_the_mirror(mirror):
    layout = mirror["layout"]
    taps = region_of(layout, mirror["ptaps"], "Activ")
    activ = boxes(device.activ.to_itype(layout.dbu) for device in mirror["devices"])
    outer = [polygon for polygon in taps.each()]
    print(f"{len(outer)} merged ptap polygons, {sum(p.holes() for p in outer)} holes")
    assert len(outer) == 1
    hull = db.Region(db.Polygon(list(outer[0].each_point_hull())))
    inside = hull - taps
    assert (activ - inside).is_empty(), "an nmos of the mirror lies outside the ring's holes"


def test_every_mirror_finger_is_within_latchup_reach(mirror):
    # octagon sizing reaches 8 % further on the diagonals, so size short of the rule's distance
    layout = mirror["layout"]
    reach = LATCHUP_UM * math.cos(math.pi / 8) / layout.dbu
    ties = region_of(layout, mirror["ptaps"], "Activ") & region_of(layout, mirror["ptaps"], "pSD")
    activ = boxes(device.activ.to_itype(layout.dbu) for device in mirror["devices"])
    beyond = activ - ties.sized(int(reach))
    print(f"mirror Activ farther than {LATCHUP_UM} um from a tie: {beyond.area() * layout.dbu ** 2:.2f} um2")
    assert beyond.is_empty()


def draw_mirror_alone(ref_fingers, current_ma, rows=None):
    from tupcml.layout.draw import Canvas
    from tupcml.layout.mirror import draw_tail_mirror
    from tupcml.record import load

    tail = dict(load(ROOT / "designs" / "cml_driver.json")["output_stage"]["tail"], ref_fingers=ref_fingers)
    if rows is not None:
        tail.update(rows=rows, ratio=sum(rows))
    print(f"mirror of rows {tail['rows']}, reference of {ref_fingers} fingers, {current_ma} mA")
    return draw_tail_mirror(Canvas("mirror_only"), tail, current_ma, 0.0, 0.0)


# A reference of 4 fingers and its dummies spans 14.58 um, of 5 fingers 16.96 um, and 16.9 um are free below the top ring
@pytest.mark.parametrize("ref_fingers, fits", [(4, True), (5, False)])
def test_reference_length_limit(ref_fingers, fits):
    if fits:
        assert draw_mirror_alone(ref_fingers, 6.0)["bbox"].width() > 0
    else:
        with pytest.raises(LayoutError, match="does not fit"):
            draw_mirror_alone(ref_fingers, 6.0)


# Two reference fingers of 133 carry 0.2361 mA at 15.7 mA and 0.2376 mA at 15.8 mA. The 0.26 um bar carries 0.2364 mA with its margin.
@pytest.mark.parametrize("current_ma, fits", [(15.7, True), (15.8, False)])
def test_reference_gate_bar_current_limit(current_ma, fits):
    rows = [34, 33, 33, 33]
    if fits:
        assert draw_mirror_alone(2, current_ma, rows)["bbox"].width() > 0
    else:
        with pytest.raises(LayoutError, match="too narrow"):
            draw_mirror_alone(2, current_ma, rows)


# The mirror_cut fault halves the rows with the current kept, which widens every strip. A ratio of 33 puts
# 0.41 mA on the reference, past what its gate bar carries.
@pytest.mark.parametrize("rows, fits", [([34, 33, 33, 33], True), ([17, 17, 16, 16], True), ([26, 25, 25, 25], True),
                                        ([9, 8, 8, 8], False)])
def test_mirror_draws_other_row_counts(rows, fits):
    from tupcml.layout.draw import Canvas
    from tupcml.layout.mirror import draw_tail_mirror
    from tupcml.record import load

    design = load(ROOT / "designs" / "cml_driver.json")
    tail = dict(design["output_stage"]["tail"], rows=rows, ratio=sum(rows))
    if not fits:
        with pytest.raises(LayoutError, match="too narrow"):
            draw_tail_mirror(Canvas("mirror_rows"), tail, design["i_mod_a"] * 1e3, 0.0, 0.0)
        return
    drawn = draw_tail_mirror(Canvas("mirror_rows"), tail, design["i_mod_a"] * 1e3, 0.0, 0.0)
    print(rows, drawn["bbox"])
    assert drawn["TAIL"].bottom > drawn["VSS"].top


# Via1 and Via2 carry 0.4 mA a cut (SG13G2 Process Specification, section 2.15 Maximum Current Densities,
# JMAXVIA1 to JMAXVIA4). The figure is written here rather than read from tech, so that a wrong kit figure shows.
VIA_MA = 0.4
# The record's 12 um fingers put 12 Via2 cuts on each S/D strip, and the reference's gate bar refuses any
# current that would need more than 2, so the via rule is drawn on a tail of 2 um fingers in rows of 6.
NARROW_ROWS = [6, 6, 6, 6]


def draw_narrow_mirror(current_ma):
    from tupcml.layout.draw import Canvas
    from tupcml.layout.mirror import draw_tail_mirror
    from tupcml.record import load

    tail = dict(load(ROOT / "designs" / "cml_driver.json")["output_stage"]["tail"],
                finger_w_um=2.0, rows=NARROW_ROWS, ratio=sum(NARROW_ROWS), ref_fingers=1)
    print(f"mirror of 2 um fingers in rows {NARROW_ROWS}, {current_ma:.3f} mA")
    canvas = Canvas("mirror_narrow")
    draw_tail_mirror(canvas, tail, current_ma, 0.0, 0.0)
    return canvas


def strip_cuts(canvas):
    """Least Via1 or Via2 cut count of an S/D strip, each strip's Metal2 being one shape inside an nmos."""
    def region(layer):
        return db.Region(canvas.top.begin_shapes_rec(canvas.index(layer)))

    nmos = db.Region()
    for instance in canvas.top.each_inst():
        if instance.cell.basic_name() == "nmos":
            nmos.insert(instance.bbox())
    via1, via2 = region("Via1"), region("Via2")
    counts = []
    for polygon in region("Metal2").merged().each():
        strip = db.Region(polygon)
        if (strip - nmos).is_empty():
            counts.append(min((strip & via1).count(), (strip & via2).count()))
    assert counts, "no S/D strip found on Metal2"
    return min(counts)


# An inner strip carries the current of two fingers
@pytest.mark.parametrize("offset_ma, fits", [(-0.01, True), (0.01, False)])
def test_strip_via_current_limit(offset_ma, fits):
    cuts = strip_cuts(draw_narrow_mirror(4.0))
    limit_ma = cuts * VIA_MA * sum(NARROW_ROWS) / 2
    current_ma = limit_ma + offset_ma
    print(f"{cuts} cut(s) a strip carry {cuts * VIA_MA:.2f} mA, so the mirror takes up to {limit_ma:.2f} mA")
    if fits:
        assert strip_cuts(draw_narrow_mirror(current_ma)) == cuts
    else:
        with pytest.raises(LayoutError, match="too few vias") as caught:
            draw_narrow_mirror(current_ma)
        print(caught.value)


# rppd carries 1.2 mA per um of width (SG13G2 Process Specification, section 2.8 Rppd, IMRPPD), and each end's
# Via1 array 0.4 mA a cut. The figures are written here rather than read from tech. A 5 um unit's contact is
# 4.96 um wide and holds one row of (4.96 - 0.10 + 0.29) / 0.48 = 10.7, so 10 cuts: 4.0 mA, under the body's 6.0 mA.
RPPD_MA_PER_UM = 1.2
UNIT_CUTS_5UM = 10


@pytest.mark.parametrize("offset_ma, fits", [(-0.01, True), (0.01, False)])
def test_load_unit_current_limit(offset_ma, fits):
    from tupcml.layout.draw import Canvas

    load = {"units": 2, "w_um": 5.0, "l_um": 4.35}
    unit_ma = min(UNIT_CUTS_5UM * VIA_MA, RPPD_MA_PER_UM * load["w_um"])
    current_ma = load["units"] * (unit_ma + offset_ma)
    print(f"two 5 um units rated {unit_ma:.2f} mA each, {current_ma:.3f} mA")
    if fits:
        cell = loads.load_array(Canvas("loads"), load, current_ma, current_ma)
        via1 = db.Region(cell.top.begin_shapes_rec(cell.index("Via1")))
        print(f"{via1.count()} Via1 cuts on the four units' contacts")
        assert via1.count() == 4 * 2 * UNIT_CUTS_5UM
    else:
        with pytest.raises(LayoutError, match="rppd unit carries") as caught:
            loads.load_array(Canvas("loads"), load, current_ma, current_ma)
        print(caught.value)


# A rating that counts a contact as wide as the body finds 13 cuts at 6.05 um, where the drawn 6.01 um holds 12
def test_load_unit_refuses_uncounted_contact(monkeypatch):
    from tupcml import passives
    from tupcml.layout.draw import Canvas

    monkeypatch.setattr(passives, "RPPD_CONTACT_INSET_UM", 0.0)
    load = {"units": 2, "w_um": 6.05, "l_um": 4.35}
    with pytest.raises(LayoutError, match="holds 12 Via1 cuts, and its current rating counts 13") as caught:
        loads.load_array(Canvas("loads"), load, 8.0, 8.0)
    print(caught.value)
