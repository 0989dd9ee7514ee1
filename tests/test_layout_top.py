"""Driver top-level layout tests"""

from collections import Counter

import klayout.db as db
import pytest

from tupcml import ROOT, record
from tupcml.layout import cml_driver, driver_bias, driver_output, driver_predriver, tech

CELLS = {"driver_output": driver_output, "driver_predriver": driver_predriver, "driver_bias": driver_bias}
KINDS = ("rppd", "cmim", "npn13G2", "nmos", "ptap1")
PORTS = {"INP": "bottom", "INN": "bottom", "OUTP": "top", "OUTN": "top", "IBIAS": "left", "VCC": "left", "VSS": "left"}
METAL_NUMBERS = {tech.LAYERS[name][0]: name for name in (*tech.METALS, "TopMetal1")}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The top level, drawn once from the committed record, as a canvas and as its written GDS."""
    design = record.load(ROOT / "designs" / "cml_driver.json")
    canvas = cml_driver.build(design)
    cells = {name: canvas.layout.cell(name) for name in CELLS}
    flat = {name: region_set(canvas.layout, cell) for name, cell in cells.items()}
    path = canvas.write(tmp_path_factory.mktemp("top") / "cml_driver.gds")
    layout = db.Layout()
    layout.read(str(path))
    print(f"drew {path}, outline {layout.top_cell().dbbox()}")
    return {"design": design, "canvas": canvas, "layout": layout, "cells": flat}


def region_set(layout, cell):
    """Every drawn layer of a cell and its subcells as merged regions, pins and labels left out."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (tech.PIN_DATATYPE, tech.TEXT_DATATYPE):
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            found[info.layer, info.datatype] = region
    return found


def device_counts(layout):
    top = layout.top_cell()
    counts = Counter()
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name
        kind = next((kind for kind in KINDS if name.startswith(kind)), name)
        counts[kind] += 1
    return counts


# Each cell inside the top level is the cell drawn alone, shape for shape
@pytest.mark.parametrize("name", CELLS)
def test_cells_unchanged(drawn, name):
    alone = CELLS[name].build(drawn["design"])
    expected = region_set(alone.layout, alone.top)
    found = drawn["cells"][name]
    differing = sorted(key for key in set(expected) | set(found)
                       if not (expected.get(key, db.Region()) ^ found.get(key, db.Region())).is_empty())
    print(f"{name}: {len(expected)} layers drawn alone, {len(found)} in the top level, differing {differing}")
    assert not differing


# The top level adds no device of its own
def test_devices_are_the_cells(drawn, tmp_path):
    expected = Counter()
    for name, module in CELLS.items():
        path = module.build(drawn["design"]).write(tmp_path / f"{name}.gds")
        layout = db.Layout()
        layout.read(str(path))
        expected += device_counts(layout)
    found = device_counts(drawn["layout"])
    print(f"top level {dict(found)}, cells {dict(expected)}")
    assert found == expected


# Every port of the schematic is labelled once on metal in the top cell, on a pin shape at its edge
def test_ports_on_edges(drawn):
    layout = drawn["layout"]
    top = layout.top_cell()
    outline = top.dbbox()
    labels, pins = {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        metal = METAL_NUMBERS.get(info.layer)
        for shape in top.shapes(index).each():
            if info.datatype == tech.TEXT_DATATYPE and shape.is_text():
                labels.setdefault(shape.text.string, []).append((metal, shape.dtext.trans.disp))
            elif info.datatype == tech.PIN_DATATYPE:
                pins.setdefault(metal, []).append(shape.dbbox())
    print(f"labels {sorted(labels)}")
    assert set(labels) == set(PORTS)
    for name, edge in PORTS.items():
        ((metal, where),) = labels[name]
        (shape,) = [pin for pin in pins.get(metal, []) if pin.contains(where)]
        reach = {"top": outline.top - shape.top, "bottom": shape.bottom - outline.bottom, "left": shape.left - outline.left}
        print(f"{name} on {metal} at {shape}, {reach[edge]:.3f} um from the {edge} edge")
        assert metal and reach[edge] == pytest.approx(0.0, abs=1e-6)


# The switch bases, the data inputs and the outputs are routed as mirror images, equal layer by layer
@pytest.mark.parametrize("pair", ["SWP/SWN", "INN/INP", "OUTN/OUTP"])
def test_routes_matched(drawn, pair):
    routes = drawn["canvas"].differential[pair]
    first, second = pair.split("/")
    summaries = {net: routes[net].summary() for net in (first, second)}
    print(f"{pair}: {summaries[first]}")
    assert summaries[first] == summaries[second]
    assert summaries[first]["length_um"]


# The supply metal the top level draws is at least as wide as the supply limit needs
def test_straps_sized_for_the_supply_limit(drawn):
    supply = drawn["canvas"].supply
    need = tech.em_width("Metal5", cml_driver.SUPPLY_MA)
    widths = sorted(min(shape.width(), shape.height()) for layer, shape in supply.wires["VCC"] if layer == "Metal5")
    print(f"VCC Metal5 widths {widths}, {need} um needed for {cml_driver.SUPPLY_MA} mA")
    # rail, strap and plate; the bias cell's rise and its via landing carry the bias cell's current only
    assert len([width for width in widths if width >= need - 1e-6]) == 3
