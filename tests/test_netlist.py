"""Netlist rendering"""

import json

import jinja2
import pytest

from tupcml import netlist, record as records


def committed():
    return json.loads(records.default_path().read_text())


def sized(switch_nx, cascode_nx):
    """Return the committed record with distinct sizes, so that a swapped field shows."""
    design = committed()
    stage = design["output_stage"]
    stage["switch"]["nx"] = switch_nx
    stage["cascode"]["nx"] = cascode_nx
    stage["load"].update(units=3, w_um=5.5, l_um=2.25)
    stage["tail"].update(l_um=0.8, finger_w_um=2.5, ref_fingers=2, ratio=9, rows=[4, 5, 9])
    stage["bleed"].update(w_um=1.5, l_um=9.5)
    return records.check(design)


def microns(text):
    assert text.endswith("u"), f"size {text} is not in um"
    return float(text[:-1])


def devices(text):
    """Parse the X lines of a rendered subckt into name, nodes, model and parameters."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        found[words[0]] = {"nodes": positional[:-1], "model": positional[-1], "parameters": parameters}
    return found


def expected(design):
    stage = design["output_stage"]
    load, tail, bleed = stage["load"], stage["tail"], stage["bleed"]
    rows = {"XRB": ("rppd", {"w": bleed["w_um"], "l": bleed["l_um"]})}
    for unit in range(load["units"]):
        for side in ("P", "N"):
            rows[f"XR{side}{unit}"] = ("rppd", {"w": load["w_um"], "l": load["l_um"]})
    for name, part in (("XQC1", "cascode"), ("XQC2", "cascode"), ("XQS1", "switch"), ("XQS2", "switch")):
        rows[name] = ("npn13G2", {"Nx": stage[part]["nx"]})
    fingers = [("XMR", tail["ref_fingers"])] + [(f"XMT{index}", count) for index, count in enumerate(tail["rows"], 1)]
    for name, count in fingers:
        rows[name] = ("sg13_lv_nmos", {"w": tail["finger_w_um"] * count, "l": tail["l_um"], "ng": count})
    return rows


def compare(design, text):
    found = devices(text)
    wanted = expected(design)
    print(f"rendered {len(found)} devices, record gives {len(wanted)}")
    assert sorted(found) == sorted(wanted)
    for name, (model, sizes) in wanted.items():
        device = found[name]
        assert device["model"] == model, name
        for key, value in sizes.items():
            text_value = device["parameters"][key]
            got = microns(text_value) if key in ("w", "l") else int(text_value)
            assert got == pytest.approx(value, rel=1e-9), f"{name} {key}: {text_value} against {value}"
        print(f"  {name} {model} {' '.join(f'{k}={v}' for k, v in device['parameters'].items())}")


def test_committed_record_renders(tmp_path):
    design = records.load(records.default_path())
    path = netlist.write("driver_output", design, tmp_path)
    print(f"wrote {path}")
    compare(design, path.read_text())


@pytest.mark.parametrize("switch_nx, cascode_nx", [(3, 5), (5, 3)])
def test_record_sizes_reach_netlist(switch_nx, cascode_nx):
    design = sized(switch_nx, cascode_nx)
    print(f"switch nx {switch_nx}, cascode nx {cascode_nx}")
    compare(design, netlist.render("driver_output", design))


def test_bleed_ties_tail_to_ground():
    found = devices(netlist.render("driver_output", committed()))
    assert found["XRB"]["nodes"] == ["TAIL", "VSS", "VSS"]


def test_switch_pair_sense():
    """Check that INP drives the device whose collector side ends at OUTN."""
    found = devices(netlist.render("driver_output", committed()))
    assert found["XQS2"]["nodes"][:2] == ["CN", "INP"]
    assert found["XQC2"]["nodes"][:3] == ["OUTN", "VCAS", "CN"]
    assert found["XQS1"]["nodes"][:2] == ["CP", "INN"]
    assert found["XQC1"]["nodes"][:3] == ["OUTP", "VCAS", "CP"]


@pytest.mark.parametrize("part, key", [("tail", "finger_w_um"), ("cascode", "nx"), ("load", "l_um")])
def test_missing_template_variable_fails(part, key):
    design = committed()
    del design["output_stage"][part][key]
    with pytest.raises(jinja2.UndefinedError, match=key) as caught:
        netlist.render("driver_output", design)
    print(f"without {part}.{key}: {caught.value}")


def test_command_writes_netlist(tmp_path, capsys):
    assert netlist.main([str(records.default_path()), "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    print(printed.strip())
    assert (tmp_path / "driver_output.spice").is_file()
    assert "driver_output.spice" in printed
