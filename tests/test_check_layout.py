"""Layout check tests"""

import json
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from tupcml import ROOT
from tupcml.checks import layout as check
from tupcml.layout.draw import load_kit

CASES = ROOT / "tests" / "cases"
EDITS = ("move", "drop", "resize", "reshape", "extra_via", "extra_cell")
METAL = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}
CUT = {"Metal1": 19, "Metal2": 29, "Metal3": 49, "Metal4": 66}
ORDER = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIA = 0.19
PAD = 0.29
# listed misses, run by tests of their own
MISSES = ("layout_rppd_outside_column_no_bottom_dummy.toml",)
CASE_FILES = sorted(path.name for path in CASES.glob("layout_*.toml") if path.name not in MISSES)


def load_case(name):
    data = tomllib.loads((CASES / name).read_text())
    if "base" not in data:
        return data
    merged = load_case(data.pop("base"))
    for key, value in data.items():
        if key in EDITS:
            merged[key] = merged.get(key, []) + value
        elif isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = {**merged[key], **value}
        else:
            merged[key] = value
    return merged


def rect(cell, layout, layer, x1, y1, x2, y2, datatype=0):
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layout, layer, x, y, size):
    rect(cell, layout, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pins(layout, cell, layer):
    index = layout.find_layer(layer, 2)
    return sorted((shape.dbbox() for shape in cell.shapes(index).each()), key=lambda b: (b.center().y, b.center().x))


def terminals(layout, cell, kind):
    """Terminals in the cell's own coordinates, each as its metal, a point on it and any shapes it needs drawn.

    rppd: lower and upper end; npn13G2: base, collector, emitter; nmos: source, drain and a Metal1 pad
    contacted to the gate on a GatPoly extension above the device.
    """
    metal1 = [("Metal1", box.center(), []) for box in pins(layout, cell, 8)]
    if kind == "rppd":
        return metal1
    if kind == "npn13G2":
        return metal1 + [("Metal2", box.center(), []) for box in pins(layout, cell, 10)]
    metal1.sort(key=lambda terminal: terminal[1].x)
    (gate,) = pins(layout, cell, 5)
    pad = db.DPoint(gate.center().x, gate.top + 0.4)
    shapes = [(5, db.DBox(gate.left, gate.top, gate.right, gate.top + 0.62)),
              (6, db.DBox(pad.x - 0.08, pad.y - 0.08, pad.x + 0.08, pad.y + 0.08)),
              (8, db.DBox(pad.x - PAD / 2, pad.y - PAD / 2, pad.x + PAD / 2, pad.y + PAD / 2))]
    return metal1 + [("Metal1", pad, shapes)]


def draw_case(case, folder):
    """Draw a test array into a GDS of its own and return its path."""
    if "stacks" in case:
        return draw_stacks(case, folder)
    load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case["cell"])
    unit = layout.create_cell(case["pcell"], "SG13_dev", case["params"])
    route = case["route"]
    dropped = {(d["row"], d["column"]) for d in case.get("drop", [])}
    moved = {(m["row"], m["column"]): (m.get("dx", 0.0), m.get("dy", 0.0)) for m in case.get("move", [])}
    resized = {(r["row"], r["column"]): layout.create_cell(case["pcell"], "SG13_dev", r["params"]) for r in case.get("resize", [])}

    # units, placed by outline centre, each terminal stacked up to a Metal4 stub that reaches its net's track
    for row_index, row in enumerate(case["rows"]):
        rotation = row.get("rotation", 0)
        for column, name in enumerate(row["units"]):
            if (row_index, column) in dropped:
                continue
            dx, dy = moved.get((row_index, column), (0.0, 0.0))
            x = case["x"] + column * case["pitch"] + dx
            device = resized.get((row_index, column), unit)
            turn = db.DCplxTrans(1.0, rotation, False, 0.0, 0.0)
            centre = device.dbbox().transformed(turn).center()
            trans = db.DCplxTrans(1.0, rotation, False, x - centre.x, row["y"] + dy - centre.y)
            top.insert(db.DCellInstArray(device.cell_index(), trans))
            for (metal, point, shapes), net, offset in zip(terminals(layout, device, case["pcell"]), case["nets"][name], route["offsets"]):
                for layer, shape in shapes:
                    top.shapes(layout.layer(layer, 0)).insert(shape.transformed(trans))
                pin = trans * point
                stub_x = pin.x + offset + row.get("shift", 0.0)
                rect(top, layout, METAL[metal], pin.x, pin.y - PAD / 2, stub_x, pin.y + PAD / 2)
                for level in range(ORDER.index(metal), ORDER.index("Metal4")):
                    square(top, layout, METAL[ORDER[level]], stub_x, pin.y, PAD)
                    square(top, layout, CUT[ORDER[level]], stub_x, pin.y, VIA)
                square(top, layout, METAL["Metal4"], stub_x, pin.y, PAD)
                track_y = route["tracks"][net]
                half = route["stub"] / 2
                rect(top, layout, METAL["Metal4"], stub_x - half, pin.y, stub_x + half, track_y)
                square(top, layout, METAL["Metal4"], stub_x, track_y, PAD)
                square(top, layout, CUT["Metal4"], stub_x, track_y, VIA)
                square(top, layout, METAL["Metal5"], stub_x, track_y, PAD)

    # tracks and their labels
    reshaped = {edit["net"]: edit for edit in case.get("reshape", [])}
    for net, y in route["tracks"].items():
        width = reshaped.get(net, {}).get("width", route["track_width"])
        left, right = reshaped.get(net, {}).get("span", route["span"])
        rect(top, layout, METAL["Metal5"], left, y - width / 2, right, y + width / 2)
        if net not in case.get("unlabelled", []):
            top.shapes(layout.layer(METAL["Metal5"], 25)).insert(db.DText(net, left + 0.1, y))
    for extra in case.get("extra_via", []):
        square(top, layout, CUT["Metal4"], extra["x"], route["tracks"][extra["net"]], VIA)

    # ring of Activ under pSD, its left side cut by the gap
    ring = case["ring"]
    if ring.get("draw", True):
        draw_ring(top, layout, ring, ring["outer"])
    draw_extra_cells(top, layout, case)

    path = folder / f"{case['cell']}.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


def draw_ring(top, layout, ring, outer):
    """Activ under pSD around the array, its left side cut by the gap."""
    x1, y1, x2, y2 = outer
    band, gap, at = ring["width"], ring.get("gap", 0.0), ring.get("gap_at", 0.0)
    sides = [(x1, y1, x2, y1 + band), (x1, y2 - band, x2, y2), (x2 - band, y1, x2, y2)]
    sides += [(x1, y1, x1 + band, at), (x1, at + gap, x1 + band, y2)] if gap else [(x1, y1, x1 + band, y2)]
    for side in sides:
        rect(top, layout, 1, *side)
        rect(top, layout, 14, *side)


def draw_extra_cells(top, layout, case):
    for extra in case.get("extra_cell", []):
        other = layout.create_cell(extra["name"])
        for layer, datatype, *corners in extra["shapes"]:
            rect(other, layout, layer, *corners, datatype=datatype)
        top.insert(db.DCellInstArray(other.cell_index(), db.DTrans()))


def draw_stacks(case, folder):
    """Draw nmos finger stacks wired like the tail mirror into a GDS of its own and return its path.

    Each stack is the kit's nmos with ng = active + 2. Its gates join on GatPoly below the Activ,
    a tied end gate is contacted above the Activ and joined on Metal1 to its outer strip, and an
    untied end gate joins the others. Every net has a Metal3 trunk left of the stacks, reached by a
    Metal2 bus across each stack and by the gate bar on Metal1. The ring encloses every stack, or
    only the stacks that its list around names.
    """
    load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case["cell"])
    place = db.DCplxTrans(1.0, case.get("rotation", 0), False, *case["origin"])
    width, length = case["finger_w"], case["l"]

    def put(layer, x1, y1, x2, y2, datatype=0):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        top.shapes(layout.layer(layer, datatype)).insert(box.transformed(place))

    def cut(layer, x, y, size):
        put(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # place one trunk a net left of every stack
    names = []
    for stack in case["stacks"]:
        for name in [stack["gate"], stack["source"], stack["drain"], *stack["outer"]]:
            if name not in names:
                names.append(name)
    trunk = {name: -1.0 - 0.7 * index for index, name in enumerate(names)}
    reach = {name: [] for name in names}
    outlines = []

    for stack in case["stacks"]:
        active, tie = stack["active"], stack["tie"]
        params = {"model": "sg13_lv_nmos", "w": f"{round(width * (active + 2), 4):g}u", "l": f"{length:g}u", "ng": active + 2}
        device = layout.create_cell("nmos", "SG13_dev", params)
        x0, y0 = stack.get("x", 0.0), stack["y"]
        top.insert(db.DCellInstArray(device.cell_index(), place * db.DCplxTrans(x0, y0)))
        outlines.append(device.dbbox().transformed(place * db.DCplxTrans(x0, y0)))
        gates = sorted((s.dbbox().moved(x0, y0) for s in device.shapes(layout.layer(5, 0)).each()), key=lambda b: b.left)
        strips = sorted((s.dbbox().moved(x0, y0) for s in device.shapes(layout.layer(8, 0)).each()), key=lambda b: b.left)
        assert len(gates) == active + 2 and len(strips) == active + 3

        # join every gate but the tied dummies below the Activ
        joined = [index for index, gate in enumerate(gates)
                  if not (index == 0 and tie[0]) and not (index == len(gates) - 1 and tie[1])]
        bar = y0 - 0.38
        put(5, gates[joined[0]].left, y0 - 0.58, gates[joined[-1]].right, y0 - 0.18)
        for index in joined:
            cut(6, gates[index].center().x, bar, 0.16)
        put(8, trunk[stack["gate"]] - 0.15, bar - 0.13, gates[joined[-1]].center().x + 0.13, bar + 0.13)
        cut(19, trunk[stack["gate"]], bar, 0.19)
        cut(10, trunk[stack["gate"]], bar, 0.3)
        cut(29, trunk[stack["gate"]], bar, 0.19)
        reach[stack["gate"]].append(bar)

        # contact the tied dummy gates above the Activ and join them to their outer strips
        for index, outer, tied in ((0, strips[0], tie[0]), (len(gates) - 1, strips[-1], tie[1])):
            if not tied:
                continue
            gate = gates[index]
            put(5, gate.left, gate.top, gate.right, gate.top + 0.5)
            cut(6, gate.center().x, gate.top + 0.28, 0.16)
            put(8, min(outer.left, gate.center().x - 0.13), y0 + width - 0.3,
                max(outer.right, gate.center().x + 0.13), gate.top + 0.41)

        # wire the end strips to the outer nets, sources on odd and drains on even strips
        nets = [stack["outer"][0]] + [stack["source"] if index % 2 else stack["drain"] for index in range(1, active + 2)] + [stack["outer"][1]]
        for name in [name for name in names if name in nets]:
            y = y0 + 0.35 + 0.6 * names.index(name)
            mine = [strip for strip, net in zip(strips, nets) if net == name]
            put(10, trunk[name] - 0.15, y - 0.15, max(strip.center().x for strip in mine) + 0.15, y + 0.15)
            cut(29, trunk[name], y, 0.19)
            reach[name].append(y)
            for strip in mine:
                cut(8, strip.center().x, y, 0.29)
                cut(19, strip.center().x, y, 0.19)

    # draw and label the trunks
    for name, points in reach.items():
        put(30, trunk[name] - 0.15, min(points) - 0.2, trunk[name] + 0.15, max(points) + 0.2)
        label = db.DText(name, trunk[name], (min(points) + max(points)) / 2)
        top.shapes(layout.layer(30, 25)).insert(label.transformed(place))

    # place the tap islands
    for island in case.get("taps", []):
        tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{island['w']:g}u", "l": f"{island['l']:g}u"})
        top.insert(db.DCellInstArray(tap.cell_index(), place * db.DCplxTrans(island["x"], island["y"])))

    draw_extra_cells(top, layout, case)
    ring = case["ring"]
    outline = top.dbbox()
    if "around" in ring:
        outline = db.DBox()
        for index in ring["around"]:
            outline += outlines[index]
    outline = outline.enlarged(ring["margin"], ring["margin"])
    draw_ring(top, layout, ring, (outline.left - ring["width"], outline.bottom - ring["width"],
                                  outline.right + ring["width"], outline.top + ring["width"]))

    path = folder / f"{case['cell']}.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


def run_case(name, folder):
    case = load_case(name)
    path = draw_case(case, folder)
    print(f"case {name}: {path}")
    report = check.check_cell(path, case["cell"])
    return case, report


def failed(report):
    return {entry["check"] for entry in report.checks if not entry["pass"]}


@pytest.mark.parametrize("name", CASE_FILES)
def test_case_fails_exactly_where_expected(name, tmp_path):
    case, report = run_case(name, tmp_path)
    expected = set(case["expect"]["fail"])
    print(f"expected failures {sorted(expected)}, found {sorted(failed(report))}")
    assert failed(report) == expected
    assert report.passed == (not expected)
    if "text" in case["expect"]:
        lines = [entry["line"] for entry in report.checks if not entry["pass"]]
        assert any(case["expect"]["text"] in line for line in lines)
    json.dumps(report.as_dict())


def test_hand_figures(tmp_path):
    """One of two A units moved 22 nm moves A's centroid 11 nm; each output track is the only Metal5 of its net."""
    case, report = run_case("layout_rppd_centroid_hand.toml", tmp_path)
    (pair,) = report.arrays[0]["pairs"]
    print(pair["centroids_um"], pair["difference_nm"])
    assert pair["difference_nm"] == pytest.approx(22.0 / 2, abs=1e-6)
    assert abs(pair["centroids_um"][0][0] - pair["centroids_um"][1][0]) == pytest.approx(0.011, abs=1e-9)

    route = case["route"]
    length = route["span"][1] - route["span"][0]
    width = route["track_width"]
    (routes,) = pair["routes"]
    metal5 = routes["layers"]["Metal5"]
    print(routes["nets"], metal5, routes["vias"]["Via4"])
    assert sorted(routes["nets"]) == ["OUTN", "OUTP"]
    # each net's Metal5 is its straight track, whose half outline is its length plus its width
    for side in (0, 1):
        assert metal5["length_um"][side] == pytest.approx(length + width, abs=1e-9)
        assert metal5["area_um2"][side] == pytest.approx(length * width, abs=1e-9)
        assert routes["vias"]["Via4"][side] == 2


def test_finger_hand_count(tmp_path):
    """A row drawn as 4 active fingers and 2 tied dummies: 6 fingers, 4 active, a dummy at both ends."""
    case, report = run_case("layout_nmos_stack.toml", tmp_path)
    (stack,) = case["stacks"]
    drawn = stack["active"] + 2
    (device,) = report.arrays[0]["devices"]
    (row,) = report.arrays[0]["rows"]
    print(device, row)
    assert (device["fingers"], device["active_fingers"]) == (drawn, stack["active"]) == (6, 4)
    assert (row["fingers"], row["active"], row["active_gates"]) == (6, 4, ["IREF"])
    assert [end["dummy"] for end in row["ends"]] == [True, True]
    assert [end["outer_strip"] for end in row["ends"]] == ["VSS", "VSS"]


def test_unequal_centroids_hand(tmp_path):
    """One A unit at (12, 4) um against B units at (8, 4), (8, 12) and (12, 12) um: printed, not judged."""
    case, report = run_case("layout_rppd_unequal.toml", tmp_path)
    (figure,) = report.arrays[0]["centroids"]
    print(figure)
    # unit centres follow the case's column pitch and row heights
    x = [case["x"] + column * case["pitch"] for column in range(4)]
    a = (x[2], 4.0)
    b = ((x[1] + x[1] + x[2]) / 3, (4.0 + 12.0 + 12.0) / 3)
    assert figure["units"] == [3, 1]
    assert figure["distance_um"] == pytest.approx(((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2) ** 0.5, abs=1e-5)
    assert figure["distance_um"] == pytest.approx(5.96285, abs=1e-5)
    assert not report.arrays[0]["pairs"]
    assert "pairs" not in {entry["check"] for entry in report.checks}
    assert {note["check"] for note in report.notes} == {"pairs", "centroid"}
    assert report.passed


def test_mirror_centroid_hand(tmp_path):
    """Reference of 1 + 2 fingers between two rows of 4 + 2, all starting on one edge.

    The reference's outline centre sits half of 3 finger pitches (0.88 um for l = 0.5 um in the
    kit's nmos) short of the rows' along their stacks, so the reference and the rows lie 1.32 um apart.
    """
    case, report = run_case("layout_nmos_mirror.toml", tmp_path)
    (figure,) = report.arrays[0]["centroids"]
    print(figure)
    assert figure["units"] == [1, 2]
    assert figure["distance_um"] == pytest.approx(3 * 0.88 / 2, abs=1e-6)
    assert figure["centroids_um"][0][0] == pytest.approx(figure["centroids_um"][1][0], abs=1e-6)


def test_unlabelled_net_named_inside_the_ring(tmp_path):
    """VCC reaches rppd #1 below the ring first, but inside the ring it is named after rppd #3."""
    case, report = run_case("layout_rppd_outside_unit.toml", tmp_path)
    assert report.outside["devices"] == ["rppd #1"]
    matched = report.arrays[0]["matched"]
    print(matched)
    assert all("upper end of rppd #3" in entry["terminals"] for entry in matched)
    assert not any("rppd #1" in entry["terminals"] for entry in matched)


def test_series_string_found(tmp_path):
    """Five units joined by unlabelled links read as one resistor from VCC to VCAS, printed as a string."""
    case, report = run_case("layout_rppd_string.toml", tmp_path)
    array = report.arrays[0]
    print(array["strings"], array["matched"])
    (string,) = array["strings"]
    assert string["units"] == [f"rppd #{number}" for number in range(2, 7)]
    assert string["ends"] == ["VCC", "VCAS"]
    assert len(string["links"]) == 4
    (matched,) = array["matched"]
    assert matched["series"] and len(matched["units"]) == 5
    assert any(note["check"] == "strings" for note in report.notes)
    assert report.passed


@pytest.mark.parametrize("name", ["layout_rppd_string_tapped.toml", "layout_rppd_string_labelled.toml",
                                  "layout_rppd_string_contact.toml"])
def test_series_links_not_merged(name, tmp_path):
    """A link that reaches a third terminal, carries a label or reaches a contact elsewhere splits the string."""
    case, report = run_case(name, tmp_path)
    array = report.arrays[0]
    print(array["strings"])
    (string,) = array["strings"]
    assert len(string["units"]) == 3
    singles = [entry for entry in array["matched"] if not entry["series"]]
    assert [len(entry["units"]) for entry in singles] == [1, 1]
    (pair,) = array["pairs"]
    assert not pair["centroid_pass"]


@pytest.mark.parametrize("name", ["layout_rppd_string_mixed.toml", "layout_rppd_string_mixed_end.toml"])
def test_series_of_two_cells_not_merged(name, tmp_path):
    """A chain with one unit of another length is no string, wherever the odd unit sits."""
    case, report = run_case(name, tmp_path)
    array = report.arrays[0]
    assert array["strings"] == []
    assert len(array["matched"]) == 5
    assert any("are not of one unit cell" in note["line"] for note in report.notes)


def test_series_strings_paired_hand(tmp_path):
    """Strings A (12, 4) + (8, 12) um and B (8, 4) + (12, 12) um are paired, both centroids at (10, 8) um."""
    case, report = run_case("layout_rppd_strings_pair.toml", tmp_path)
    array = report.arrays[0]
    assert [len(string["units"]) for string in array["strings"]] == [2, 2]
    (pair,) = array["pairs"]
    print(pair)
    x = [case["x"] + column * case["pitch"] for column in range(4)]
    rows = [row["y"] for row in case["rows"]]
    for centroid in pair["centroids_um"]:
        assert centroid == pytest.approx([(x[1] + x[2]) / 2, (rows[0] + rows[1]) / 2], abs=1e-9)
        assert centroid == pytest.approx([10.0, 8.0], abs=1e-9)
    (route,) = pair["routes"]
    assert sorted(route["nets"]) == ["OUTN", "OUTP"] and route["pass"]
    assert report.passed


def test_outside_rows_json(tmp_path):
    """Rows below the ring: an array with its ends, two units without a dummy, a lone unit."""
    case, report = run_case("layout_rppd_outside_row.toml", tmp_path)
    (row,) = report.outside["rows"]
    print(row)
    assert row == {"y_um": -3.5, "devices": ["rppd #1", "rppd #2", "rppd #3", "rppd #4"],
                   "left_dummy": True, "right_dummy": True, "judged": True}

    case, report = run_case("layout_rppd_outside_pair.toml", tmp_path)
    (row,) = report.outside["rows"]
    assert not row["judged"] and not row["left_dummy"] and not row["right_dummy"]
    assert [note["check"] for note in report.notes if note["where"] == "outside rings"] == ["dummies"]

    case, report = run_case("layout_rppd_outside_unit.toml", tmp_path)
    (row,) = report.outside["rows"]
    assert row["devices"] == ["rppd #1"] and not row["judged"]
    assert any("rppd #1 alone" in note["line"] for note in report.notes)
    assert report.passed


@pytest.mark.xfail(strict=True, reason="rppd rows are read along x only, so a column of units is not judged")
def test_outside_column_without_end_dummy(tmp_path):
    """The row below the ring turned into a column whose lowest unit, rppd #1, is active."""
    case, report = run_case("layout_rppd_outside_column_no_bottom_dummy.toml", tmp_path)
    lines = [entry["line"] for entry in report.checks if entry["check"] == "dummies" and entry["where"] == "outside rings"]
    print(f"outside dummies lines {lines}, failures {sorted(failed(report))}")
    assert failed(report) == set(case["expect"]["fail"])
    assert any(line.startswith("FAIL") and "rppd #1" in line for line in lines)


@pytest.mark.parametrize("name, device", [("layout_npn_outside_unmarked.toml", "npn13G2 #1"),
                                          ("layout_npn_outside_pinless.toml", "npn13G2 #1"),
                                          ("layout_rppd_outside_lone_unmarked.toml", "rppd #1")])
def test_unread_device_outside_rings_named(name, device, tmp_path):
    """A device outside rings that can't be read is named on its own line and in the JSON, whatever else passes."""
    case, report = run_case(name, tmp_path)
    (line,) = [entry["line"] for entry in report.checks if entry["check"] == "outside devices"]
    print(line)
    assert line.startswith("FAIL") and f"{device}: " in line
    assert list(report.outside["problems"]) == [device]
    assert all(entry["pass"] for entry in report.checks if entry["check"] != "outside devices")


def test_outside_finger_row_json(tmp_path):
    """The nmos row outside the ring is written as rows inside rings are."""
    case, report = run_case("layout_nmos_outside.toml", tmp_path)
    (inside,) = report.arrays[0]["rows"]
    (outside,) = report.outside["rows"]
    print(outside)
    assert set(outside) == set(inside)
    assert (outside["fingers"], outside["active"]) == (4, 2)
    assert [end["dummy"] for end in outside["ends"]] == [True, True]


def test_terminals_follow_the_instance(tmp_path):
    """A turned npn13G2 keeps its base on the pin that is lowest in the cell's own coordinates."""
    case, report = run_case("layout_npn_turned.toml", tmp_path)
    devices = {d["name"]: d for d in report.arrays[0]["devices"]}
    turned = [d for d in devices.values() if d["centre_um"][1] == pytest.approx(5.0) and not d["dummy"]]
    print([(d["name"], d["terminals"]) for d in turned])
    assert sorted(d["terminals"]["base"] for d in turned) == ["INN", "INP"]
    assert sorted(d["terminals"]["collector"] for d in turned) == ["OUTN", "OUTP"]


def test_missing_gds_fails(tmp_path):
    report = check.check_cell(tmp_path / "absent.gds", "driver_output")
    print(report.checks)
    assert not report.passed
    assert failed(report) == {"gds"}


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    report = check.check_cell(path, "driver_output")
    print(report.checks)
    assert not report.passed
    assert failed(report) == {"gds"}


def test_missing_cell_fails(tmp_path):
    case = load_case("layout_rppd_array.toml")
    path = draw_case(case, tmp_path)
    report = check.check_cell(path, "nokit_cell")
    print(report.checks)
    assert failed(report) == {"gds"}


def test_command_line(tmp_path, capsys):
    case = load_case("layout_rppd_array.toml")
    draw_case(case, tmp_path)
    gds = str(tmp_path / "{cell}.gds")
    assert check.main([case["cell"], "--gds", gds, "--out", str(tmp_path / "check")]) == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == "PASS"
    written = json.loads((tmp_path / "check" / f"{case['cell']}.json").read_text())
    assert written["verdict"] == "PASS" and written["arrays"][0]["pairs"]

    (tmp_path / "broken.gds").write_text("garbled\n")
    assert check.main(["broken", "--gds", gds, "--out", str(tmp_path / "check")]) == 1
    assert capsys.readouterr().out.strip().splitlines()[-1] == "FAIL"
    assert json.loads((tmp_path / "check" / "broken.json").read_text())["verdict"] == "FAIL"


def judge_driver_output(report):
    """The R_BT load array and the tail mirror must pass, the switch pair's emitters read as its own."""
    loads = [a for a in report.arrays if "rppd" in a["name"]]
    assert len(loads) == 1
    name = loads[0]["name"]
    mine = [entry for entry in report.checks if entry["where"] == name]
    assert {entry["check"] for entry in mine} >= {"devices", "pairs", "centroid", "dummies", "ring", "routes"}
    assert all(entry["pass"] for entry in mine)

    # tail mirror: every row and the reference between dummy fingers, the reference against the rows printed only
    (mirror,) = [a for a in report.arrays if "nmos" in a["name"]]
    mine = [entry for entry in report.checks if entry["where"] == mirror["name"]]
    assert {entry["check"] for entry in mine} == {"devices", "dummies", "ring"}
    assert all(entry["pass"] for entry in mine)
    assert len(mirror["rows"]) == len(mirror["devices"])
    assert all(end["dummy"] for row in mirror["rows"] for end in row["ends"])
    assert [len(entry["units"]) for entry in mirror["matched"]] == [len(mirror["devices"]) - 1, 1]
    (figure,) = mirror["centroids"]
    assert figure["distance_um"] > 0

    (switches,) = [a for a in report.arrays if "npn13G2" in a["name"]]
    emitters = {device["terminals"]["emitter"] for device in switches["devices"] if not device["dummy"]}
    assert len(emitters) == 1 and emitters.pop().startswith("emitter of npn13G2 #")


def test_driver_output(tmp_path):
    """The drawn output stage: everything it finds is printed, then judged."""
    path = tmp_path / "driver_output.gds"
    subprocess.run([sys.executable, "-m", "tupcml.layout.driver_output", str(ROOT / "designs" / "cml_driver.json"),
                    "--out", str(path)], check=True, cwd=ROOT)
    report = check.check_cell(path, "driver_output")
    judge_driver_output(report)
