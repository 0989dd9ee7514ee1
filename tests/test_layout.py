"""Layout generator tests"""

import json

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
    assert counts["npn13G2"] == 4
    # two rows of active units, a dummy at each row's ends, and the bleed
    assert counts["rppd"] == 2 * stage["load"]["units"] + 4 + 1
    assert counts["nmos"] == len(stage["tail"]["rows"]) + 1
