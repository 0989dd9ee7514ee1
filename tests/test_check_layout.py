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
CASE_FILES = sorted(path.name for path in CASES.glob("layout_*.toml"))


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
    load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case["cell"])
    unit = layout.create_cell(case["pcell"], "SG13_dev", case["params"])
    route = case["route"]
    dropped = {(d["row"], d["column"]) for d in case.get("drop", [])}
    moved = {(m["row"], m["column"]): m.get("dx", 0.0) for m in case.get("move", [])}
    resized = {(r["row"], r["column"]): layout.create_cell(case["pcell"], "SG13_dev", r["params"]) for r in case.get("resize", [])}

    # units, placed by outline centre, each terminal stacked up to a Metal4 stub that reaches its net's track
    for row_index, row in enumerate(case["rows"]):
        rotation = row.get("rotation", 0)
        for column, name in enumerate(row["units"]):
            if (row_index, column) in dropped:
                continue
            x = case["x"] + column * case["pitch"] + moved.get((row_index, column), 0.0)
            device = resized.get((row_index, column), unit)
            turn = db.DCplxTrans(1.0, rotation, False, 0.0, 0.0)
            centre = device.dbbox().transformed(turn).center()
            trans = db.DCplxTrans(1.0, rotation, False, x - centre.x, row["y"] - centre.y)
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
        top.shapes(layout.layer(METAL["Metal5"], 25)).insert(db.DText(net, left + 0.1, y))
    for extra in case.get("extra_via", []):
        square(top, layout, CUT["Metal4"], extra["x"], route["tracks"][extra["net"]], VIA)

    # ring of Activ under pSD, its left side cut by the gap
    ring = case["ring"]
    if ring.get("draw", True):
        x1, y1, x2, y2 = ring["outer"]
        band, gap, at = ring["width"], ring["gap"], ring["gap_at"]
        sides = [(x1, y1, x2, y1 + band), (x1, y2 - band, x2, y2), (x2 - band, y1, x2, y2)]
        sides += [(x1, y1, x1 + band, at), (x1, at + gap, x1 + band, y2)] if gap else [(x1, y1, x1 + band, y2)]
        for side in sides:
            rect(top, layout, 1, *side)
            rect(top, layout, 14, *side)

    for extra in case.get("extra_cell", []):
        other = layout.create_cell(extra["name"])
        for layer, datatype, *corners in extra["shapes"]:
            rect(other, layout, layer, *corners, datatype=datatype)
        top.insert(db.DCellInstArray(other.cell_index(), db.DTrans()))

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


def test_driver_output(tmp_path):
    """The drawn output stage: everything it finds is printed, and its R_BT load array must pass."""
    path = tmp_path / "driver_output.gds"
    subprocess.run([sys.executable, "-m", "tupcml.layout.driver_output", str(ROOT / "designs" / "cml_driver.json"),
                    "--out", str(path)], check=True, cwd=ROOT)
    report = check.check_cell(path, "driver_output")
    loads = [a for a in report.arrays if "rppd" in a["name"]]
    assert len(loads) == 1
    name = loads[0]["name"]
    mine = [entry for entry in report.checks if entry["where"] == name]
    for entry in report.checks:
        print(entry["line"])
    assert {entry["check"] for entry in mine} >= {"devices", "pairs", "centroid", "dummies", "ring", "routes"}
    assert all(entry["pass"] for entry in mine)
