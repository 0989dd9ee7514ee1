"""Predriver layout tests"""

import copy

import klayout.db as db
import pytest

from tupcml import ROOT, netlist, record
from tupcml.checks import layout as layout_check
from tupcml.layout import driver_predriver, router, tech
from tupcml.layout.draw import Canvas, LayoutError, box

DIFFERENTIAL = ("LP/LN", "FCP/FCN", "EOP/EON", "OUTP/OUTN")


@pytest.fixture(scope="module")
def design():
    return record.load(ROOT / "designs" / "cml_driver.json")


@pytest.fixture(scope="module")
def drawn(design, tmp_path_factory):
    canvas = driver_predriver.build(design)
    differential = canvas.differential
    path = canvas.write(tmp_path_factory.mktemp("predriver") / "driver_predriver.gds")
    print(f"drew {path}")
    layout = layout_check.read_layout(path)
    return {"path": path, "layout": layout, "cell": layout.cell("driver_predriver"), "differential": differential}


def labels(layout, cell):
    found = []
    for metal, number in layout_check.METALS.items():
        index = layout.find_layer(number, layout_check.LABEL_DATATYPE)
        if index is not None:
            found += [(shape.text.string, metal) for shape in cell.shapes(index).each() if shape.is_text()]
    return found


def test_area_and_devices(drawn):
    cell, dbu = drawn["cell"], drawn["layout"].dbu
    devices, _, _ = layout_check.collect(drawn["layout"], cell)
    outline = cell.bbox()
    area = outline.width() * outline.height() * dbu * dbu
    kinds = {kind: sum(1 for d in devices if d.kind == kind) for kind in layout_check.KINDS}
    print(f"driver_predriver: {outline.width() * dbu:.2f} x {outline.height() * dbu:.2f} um, {area:.0f} um2, {kinds}")
    # every npn13G2 and rppd of the schematic, the arrays' dummies and one nmos column a sink
    assert kinds == {"rppd": 24, "npn13G2": 24, "nmos": 5}


def test_every_port_labelled_once(design, drawn):
    text = netlist.render("driver_predriver", design)
    (line,) = [line for line in text.splitlines() if line.startswith(".subckt driver_predriver")]
    ports = line.split()[2:]
    found = labels(drawn["layout"], drawn["cell"])
    print(f"ports {ports}, labels {found}")
    assert sorted(name for name, _ in found) == sorted(ports)


def test_differential_routes_match(drawn):
    differential = drawn["differential"]
    assert set(DIFFERENTIAL) <= set(differential)
    for pair, routes in differential.items():
        first, second = (route.summary() for route in routes.values())
        print(f"{pair}: {first}")
        assert first == second
        assert sum(first["cuts"].values()) > 0


def test_layout_check_passes(drawn, tmp_path):
    report = layout_check.check_cell(str(drawn["path"]), "driver_predriver")
    failed = [check["line"] for check in report.checks if not check["pass"]]
    assert report.passed, "\n".join(failed)
    rings = {check["where"] for check in report.checks if check["where"] and check["where"].startswith("ring")}
    assert len(rings) == 4


# 0.1 mA a finger from the reference, the record's follower current where it is larger
@pytest.mark.parametrize("given, expected", [(0.002, 2.1), (0.003, 3.0)])
def test_sink_currents(design, given, expected):
    edited = copy.deepcopy(design)
    edited["sizing"]["output_follower_a"] = given
    found = driver_predriver.currents(edited)
    print(found)
    per_finger = edited["i_ref_a"] * 1e3 / edited["output_stage"]["tail"]["ref_fingers"]
    assert found["input"] == pytest.approx(per_finger * edited["predriver"]["input_follower"]["sink_fingers"])
    assert found["pair"] == pytest.approx(per_finger * edited["predriver"]["pair"]["sink_fingers"])
    assert found["output"] == pytest.approx(max(expected, per_finger * edited["predriver"]["output_follower"]["sink_fingers"]))


def test_record_without_instances_fails(design):
    edited = copy.deepcopy(design)
    del edited["predriver"]["input_follower"]["instances"]
    with pytest.raises(KeyError):
        driver_predriver.build(edited)


@pytest.mark.parametrize("instances", [1, 3])
def test_follower_pair_refuses_odd_instances(instances):
    canvas = Canvas("odd")
    with pytest.raises(LayoutError, match="even number"):
        from tupcml.layout.pairs import follower_pair
        follower_pair(canvas, instances, instances, 1.0)


def test_follower_pair_routes_emitters_on_metal5():
    from tupcml.layout.pairs import follower_pair
    canvas = Canvas("followers")
    cell = follower_pair(canvas, 2, 2, 1.0)
    emitters = [route.summary() for route in cell.routes["emitter"].values()]
    print(emitters[0])
    assert emitters[0] == emitters[1]
    assert emitters[0]["cuts"]["Via4"] > 0 and "Via2" not in emitters[0]["cuts"]


@pytest.mark.parametrize("right, refused", [(-tech.WIDE_SPACE / 2 - 0.005, False), (-tech.WIDE_SPACE / 2 + 0.005, True)])
def test_mirror_pair_keeps_off_the_axis(right, refused):
    canvas = Canvas("axis")
    steps = [("wire", "Metal3", box(-5.0, 0.0, right, 1.0))]
    if refused:
        with pytest.raises(LayoutError, match="axis"):
            router.mirror_pair(canvas, 0.0, steps)
    else:
        routes = router.mirror_pair(canvas, 0.0, steps)
        assert routes["A"].summary() == routes["B"].summary()


def test_mirror_pair_refuses_an_unknown_step():
    canvas = Canvas("garbled")
    with pytest.raises(LayoutError, match="wire or a via"):
        router.mirror_pair(canvas, 0.0, [("jog", "Metal3", box(-5.0, 0.0, -1.0, 1.0))])


def test_sink_array_refuses_crowded_columns(design):
    from tupcml.layout.sinks import sink_array
    tail = design["output_stage"]["tail"]
    canvas = Canvas("crowded")
    sink_array(canvas, tail, [("A", 2, 0.2, 0.0), ("B", 2, 0.2, 20.0)], -10.0, 0.0)
    canvas = Canvas("crowded")
    with pytest.raises(LayoutError, match="no room"):
        sink_array(canvas, tail, [("A", 2, 0.2, 0.0), ("B", 2, 0.2, 13.0)], -10.0, 0.0)


def test_mim_plates_on_their_layers(drawn):
    layout, cell = drawn["layout"], drawn["cell"]
    mim = layout.find_layer(*tech.LAYERS["MIM"])
    plates = db.Region(cell.begin_shapes_rec(mim)).merged()
    sides = sorted(round(p.bbox().width() * layout.dbu, 3) for p in plates.each())
    print(f"MIM plates {sides} um")
    assert sides == [20.0, 20.0, 25.0]
