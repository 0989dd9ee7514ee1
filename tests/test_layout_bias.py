"""Bias cell layout tests"""

import copy
from collections import Counter

import klayout.db as db
import pytest

from tupcml import ROOT, record
from tupcml.checks import layout as layout_check
from tupcml.layout import driver_bias, driver_output, tech
from tupcml.layout.draw import LayoutError, box

POLYRES = (128, 0)
METAL1_PIN = (8, tech.PIN_DATATYPE)
KINDS = ("rppd", "cmim", "npn13G2", "nmos", "ptap1")


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The bias cell and the output stage, each drawn once from the committed record."""
    design = record.load(ROOT / "designs" / "cml_driver.json")
    folder = tmp_path_factory.mktemp("bias")
    canvas = driver_bias.build(design)
    bias_path = canvas.write(folder / "driver_bias.gds")
    output_path = driver_output.build(design).write(folder / "driver_output.gds")
    print(f"drew {bias_path} and {output_path}")
    return {"design": design, "canvas": canvas, "bias": read_gds(bias_path), "output": read_gds(output_path),
            "path": bias_path}


def instances(layout):
    top = layout.top_cell()
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        kind = next((kind for kind in KINDS if cell.name.startswith(kind)), None)
        yield kind, cell, instance.dcplx_trans


def shapes(layout, cell, layer, trans):
    index = layout.find_layer(*layer)
    found = []
    if index is None:
        return found
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        found.append(iterator.shape().dbbox().transformed(iterator.dtrans()).transformed(trans))
        iterator.next()
    return found


def rppd_units(layout):
    """Each rppd as (width across its body, length along it, axis that joins its contacts)."""
    units = []
    for kind, cell, trans in instances(layout):
        if kind != "rppd":
            continue
        body = shapes(layout, cell, POLYRES, trans)[0]
        first, second = shapes(layout, cell, METAL1_PIN, trans)
        dx = abs(first.center().x - second.center().x)
        dy = abs(first.center().y - second.center().y)
        along = "y" if dy > dx else "x"
        width, length = (body.width(), body.height()) if along == "y" else (body.height(), body.width())
        units.append((round(width, 3), round(length, 3), along))
    return units


def test_cell_builds(drawn):
    layout = drawn["bias"]
    counts = Counter(kind for kind, _, _ in instances(layout))
    replica = drawn["design"]["bias"]["replica"]
    area = layout.top_cell().dbbox().area()
    print(f"bounding box {layout.top_cell().dbbox()}, {area:.0f} um2, devices {dict(counts)}")
    # replica units and divider segments with two dummies a row, and the bleed
    assert counts["rppd"] == replica["units"] + 2 + 5 + 2 + 1
    assert counts["cmim"] == 6
    assert counts["npn13G2"] == 1
    assert counts["nmos"] == 1
    # the ring's four sides and the sink's two strips
    assert counts["ptap1"] == 6
    assert counts[None] == 0


def test_every_port_labelled_on_its_pin(drawn):
    layout = drawn["bias"]
    top = layout.top_cell()
    metals = {tech.LAYERS[name][0] for name in tech.METALS}
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text() and info.datatype == tech.TEXT_DATATYPE:
                found[shape.text_string] = (info.layer, shape.text_dpos)
    print(found)
    assert set(driver_bias.PORTS) <= set(found)
    for port in driver_bias.PORTS:
        layer, point = found[port]
        assert layer in metals
        pins = shapes(layout, top, (layer, tech.PIN_DATATYPE), db.DCplxTrans())
        assert any(pin.contains(point) for pin in pins), port


def test_replica_units_match_the_rbt_units(drawn):
    design = drawn["design"]
    replica, load = design["bias"]["replica"], design["output_stage"]["load"]
    bias_units = Counter(rppd_units(drawn["bias"]))
    output_units = Counter(rppd_units(drawn["output"]))
    print(f"bias rppd {dict(bias_units)}; output stage rppd {dict(output_units)}")
    (rbt, rbt_count), = output_units.most_common(1)
    (unit, count), = bias_units.most_common(1)
    assert rbt_count == 2 * (load["units"] + 2)
    assert count == replica["units"] + 2
    assert unit[0] == rbt[0] == pytest.approx(replica["unit"]["w_um"])
    assert unit[1] == pytest.approx(replica["unit"]["l_um"])
    assert unit[2] == rbt[2] == "y"


def test_port_wires_hold_their_currents(drawn):
    layout = drawn["bias"]
    top = layout.top_cell()
    currents = drawn["canvas"].currents
    both = currents["divider"] + currents["replica"]
    needs = {"VCC": both, "VSS": both, "VCAS": currents["replica"],
             "VCP": currents["divider"], "VTI": currents["divider"], "VTF": currents["divider"]}
    pins = shapes(layout, top, (tech.LAYERS["Metal4"][0], tech.PIN_DATATYPE), db.DCplxTrans())
    labels = {}
    for shape in top.shapes(layout.find_layer(tech.LAYERS["Metal4"][0], tech.TEXT_DATATYPE)).each():
        labels[shape.text_string] = shape.text_dpos
    for net, current in needs.items():
        pin = next(pin for pin in pins if pin.contains(labels[net]))
        width = min(pin.width(), pin.height())
        print(f"{net}: {width:.2f} um of Metal4 for {current:.3f} mA")
        assert width * tech.EM_MA_PER_UM["Metal4"] >= current


def test_drawn_wires_are_in_the_gds_and_wide_enough(drawn):
    layout = drawn["bias"]
    top = layout.top_cell()
    wires = drawn["canvas"].wires
    assert wires
    for wire in wires:
        number = tech.LAYERS[wire["layer"]][0]
        metal = db.Region(top.begin_shapes_rec(layout.find_layer(number, 0))).merged()
        shape = wire["box"].to_itype(layout.dbu)
        assert (db.Region(shape) - metal).is_empty(), wire
        width = min(wire["box"].width(), wire["box"].height())
        assert width * tech.EM_MA_PER_UM[wire["layer"]] >= wire["current_ma"], wire


def test_layout_check_passes(drawn):
    report = layout_check.check_cell(drawn["path"], "driver_bias")
    assert report.passed, [check["line"] for check in report.checks if not check["pass"]]


def test_branch_currents_against_hand_figures(drawn):
    parts = driver_bias.read_bias(drawn["design"])
    currents = driver_bias.branch_currents(parts)
    # hand figures: 234 ohm a square at res_bcs and 35 ohm um at each head, no temperature terms
    squares = sum(parts["divider_l"]) / parts["divider_w"]
    divider = parts["supply_v"] / (234.0 * squares + 5 * 2 * 35.0 / parts["divider_w"]) * 1e3
    bleed_w, bleed_l = parts["bleed"]
    bleed = parts["supply_v"] / (234.0 * bleed_l / bleed_w + 2 * 35.0 / bleed_w) * 1e3
    sink = 0.1 * parts["sink_fingers"]
    print(f"divider {currents['divider']:.4f} against {divider:.4f} mA, bleed {currents['bleed']:.4f} against "
          f"{bleed:.4f} mA, sink {currents['sink']:.4f} against {sink:.4f} mA")
    assert currents["divider"] == pytest.approx(divider, rel=0.03)
    assert currents["bleed"] == pytest.approx(bleed, rel=0.03)
    assert currents["sink"] == pytest.approx(sink, rel=1e-9)
    assert currents["replica"] == pytest.approx(currents["sink"] + currents["bleed"], rel=1e-9)


def test_least_resistance_in_either_order(drawn, monkeypatch):
    parts = driver_bias.read_bias(drawn["design"])
    first = driver_bias.branch_currents(parts, {"res_wcs": 286.0, "res_bcs": 234.0})
    second = driver_bias.branch_currents(parts, {"res_bcs": 234.0, "res_wcs": 286.0})
    alone = driver_bias.branch_currents(parts, {"res_bcs": 234.0})
    assert first == second == alone
    monkeypatch.setattr(driver_bias, "TEMPERATURES", (70.0, 0.0))
    assert driver_bias.branch_currents(parts, {"res_bcs": 234.0}) == alone
    monkeypatch.setattr(driver_bias, "TEMPERATURES", (27.0,))
    assert driver_bias.branch_currents(parts, {"res_bcs": 234.0})["divider"] < alone["divider"]


@pytest.mark.parametrize("part", ["replica", "divider", "bleed"])
def test_rating_just_past_the_limit(drawn, part):
    parts = driver_bias.read_bias(drawn["design"])
    width = {"replica": parts["unit"][0], "divider": parts["divider_w"], "bleed": parts["bleed"][0]}[part]
    rating = driver_bias.passives.rppd_unit_rating_ma(width)
    currents = {"replica": 0.0, "divider": 0.0, "bleed": 0.0}
    driver_bias.check_ratings(parts, dict(currents, **{part: rating}))
    with pytest.raises(LayoutError, match="over its"):
        driver_bias.check_ratings(parts, dict(currents, **{part: rating * 1.001}))


def garble(design, path, value):
    changed = copy.deepcopy(design)
    place = changed
    for key in path[:-1]:
        place = place[key]
    if value is None:
        del place[path[-1]]
    else:
        place[path[-1]] = value
    return changed


@pytest.mark.parametrize("path, value", [
    (("bias", "compensation"), None),
    (("bias", "vcas_bypass"), None),
    (("bias",), None),
    (("bias", "compensation"), [{"w_um": 10.0, "l_um": 10.0}] * 4),
    (("bias", "divider", "l_um"), [2.0, 2.0, 2.0, 2.0]),
    (("bias", "divider", "w_um"), -1.0),
    (("bias", "replica", "unit", "l_um"), "long"),
    (("bias", "replica", "sink_fingers"), "4"),
    (("bias", "replica", "units"), 0),
    (("bias", "replica", "cascode_nx"), True),
])
def test_garbled_record_refused(drawn, path, value):
    with pytest.raises(LayoutError):
        driver_bias.build(garble(drawn["design"], path, value))


def test_missing_record_fails(tmp_path):
    with pytest.raises(record.RecordError):
        driver_bias.main([str(tmp_path / "absent.json"), "--out", str(tmp_path / "bias.gds")])
    assert not (tmp_path / "bias.gds").exists()


class Sheet:
    """Stands in for a Canvas: keeps every rectangle as given."""

    def rect(self, layer, shape):
        return shape


def test_wire_just_under_its_current_refused():
    wiring = driver_bias.Wiring(Sheet())
    need = tech.em_width("Metal3", 2.0, margin=1.0)
    wiring.rect("VCC", "Metal3", box(0.0, 0.0, need, 10.0), 2.0)
    with pytest.raises(LayoutError, match="narrower"):
        wiring.rect("VCC", "Metal3", box(0.0, 0.0, need - 0.01, 10.0), 2.0)
    with pytest.raises(LayoutError, match="narrower"):
        wiring.rect("VCC", "Metal3", box(0.0, 0.0, 10.0, need - 0.01), 2.0)


def test_clash_just_inside_the_spacing():
    space = tech.MIN_SPACE["Metal3"]
    first = ("VCP", box(0.0, 0.0, 1.0, 10.0))
    apart = ("VTR", box(1.0 + space, 0.0, 2.0 + space, 10.0))
    close = ("VTR", box(1.0 + space - 0.005, 0.0, 2.0 + space, 10.0))
    driver_bias.clash([first, apart], "Metal3")
    driver_bias.clash([apart, first], "Metal3")
    driver_bias.clash([first, ("VCP", close[1])], "Metal3")
    for shapes_ in ([first, close], [close, first]):
        with pytest.raises(LayoutError, match="closer"):
            driver_bias.clash(shapes_, "Metal3")
