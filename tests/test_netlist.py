"""Netlist rendering"""

import json

import jinja2
import pytest

from tupcml import levels as kit, netlist, passives, record as records


def committed():
    return json.loads(records.default_path().read_text())


def sized(switch_nx, cascode_nx, instances=1):
    """Return the committed record with distinct sizes, so that a swapped field shows."""
    design = committed()
    stage = design["output_stage"]
    stage["switch"].update(nx=switch_nx, instances=instances)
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


def switch_names(instances):
    """Switch instances of both sides, then the row-end dummies that come with a split pair."""
    if instances == 1:
        return ["XQS1", "XQS2"]
    letters = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"[:instances]
    return [f"XQS{side}{letter}" for side in (1, 2) for letter in letters] + [f"XQSD{index}" for index in range(1, 5)]


def expected(design):
    stage = design["output_stage"]
    load, tail, bleed = stage["load"], stage["tail"], stage["bleed"]
    rows = {"XRB": ("rppd", {"w": bleed["w_um"], "l": bleed["l_um"]})}
    for unit in range(load["units"]):
        for side in ("P", "N"):
            rows[f"XR{side}{unit}"] = ("rppd", {"w": load["w_um"], "l": load["l_um"]})
    for name in ("XQC1", "XQC2"):
        rows[name] = ("npn13G2", {"Nx": stage["cascode"]["nx"]})
    for name in switch_names(stage["switch"]["instances"]):
        rows[name] = ("npn13G2", {"Nx": stage["switch"]["nx"] // stage["switch"]["instances"]})
    fingers = [("XMR", tail["ref_fingers"])] + [(f"XMT{index}", count) for index, count in enumerate(tail["rows"], 1)]
    for name, count in fingers:
        rows[name] = ("sg13_lv_nmos", {"w": tail["finger_w_um"] * count, "l": tail["l_um"], "ng": count})
    dummies = ["XMDR1", "XMDR2"] + [f"XMD{index}{end}" for index in range(1, len(tail["rows"]) + 1) for end in "AB"]
    for name in dummies:
        rows[name] = ("sg13_lv_nmos", {"w": tail["finger_w_um"], "l": tail["l_um"], "ng": 1})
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


@pytest.mark.parametrize("switch_nx, cascode_nx, instances", [(3, 5, 1), (5, 3, 1), (12, 5, 2), (6, 3, 3)])
def test_record_sizes_reach_netlist(switch_nx, cascode_nx, instances):
    design = sized(switch_nx, cascode_nx, instances)
    print(f"switch nx {switch_nx} on {instances} instance(s) a side, cascode nx {cascode_nx}")
    compare(design, netlist.render("driver_output", design))


def test_committed_switch_is_a_split_pair():
    stage = committed()["output_stage"]
    found = devices(netlist.render("driver_output", committed()))
    switches = sorted(name for name in found if name.startswith("XQS"))
    print(f"switch nx {stage['switch']['nx']} on {stage['switch']['instances']} instances a side: {switches}")
    assert stage["switch"]["instances"] == 2
    assert switches == ["XQS1A", "XQS1B", "XQS2A", "XQS2B", "XQSD1", "XQSD2", "XQSD3", "XQSD4"]


@pytest.mark.parametrize("instances", [2, 3])
def test_split_switch_sides_and_dummies(instances):
    """Check that each side's instances share its collector and base, and that every dummy sits on VSS."""
    found = devices(netlist.render("driver_output", sized(6 * instances, 5, instances)))
    letters = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"[:instances]
    for letter in letters:
        assert found[f"XQS1{letter}"]["nodes"] == ["CP", "INN", "TAIL", "VSS"]
        assert found[f"XQS2{letter}"]["nodes"] == ["CN", "INP", "TAIL", "VSS"]
    dummies = {name: device for name, device in found.items() if name.startswith("XQSD")}
    print(f"{instances} a side: dummies {sorted(dummies)}")
    assert sorted(dummies) == ["XQSD1", "XQSD2", "XQSD3", "XQSD4"]
    for device in dummies.values():
        assert device["nodes"] == ["VSS"] * 4 and device["model"] == "npn13G2"
        assert int(device["parameters"]["Nx"]) == 6


def test_single_switch_keeps_its_names_and_has_no_dummies():
    found = devices(netlist.render("driver_output", sized(9, 5, 1)))
    switches = sorted(name for name in found if name.startswith("XQS"))
    print(switches)
    assert switches == ["XQS1", "XQS2"]


def test_bleed_ties_tail_to_ground():
    found = devices(netlist.render("driver_output", committed()))
    assert found["XRB"]["nodes"] == ["TAIL", "VSS", "VSS"]


@pytest.mark.parametrize("design", [committed(), sized(3, 5)], ids=["committed", "even_reference"])
def test_tail_dummies_follow_row_parity(design):
    """The upper dummy of a row with an odd finger count sits on that row's drain, every other dummy on VSS."""
    tail = design["output_stage"]["tail"]
    found = devices(netlist.render("driver_output", design))
    ends = [("XMDR", tail["ref_fingers"], "IREF")]
    ends += [(f"XMD{index}", fingers, "TAIL") for index, fingers in enumerate(tail["rows"], 1)]
    for prefix, fingers, drain in ends:
        upper = drain if fingers % 2 else "VSS"
        lower_name, upper_name = (prefix + "1", prefix + "2") if prefix == "XMDR" else (prefix + "A", prefix + "B")
        print(f"  {fingers} fingers: {lower_name} {found[lower_name]['nodes']}, {upper_name} {found[upper_name]['nodes']}")
        assert found[lower_name]["nodes"] == ["VSS"] * 4
        assert found[upper_name]["nodes"] == [upper, "VSS", "VSS", "VSS"]


def test_switch_pair_sense():
    """Check that INP drives the device whose collector side ends at OUTN."""
    for instances in (1, 2):
        found = devices(netlist.render("driver_output", sized(2 * instances, 5, instances)))
        first, second = ("XQS1", "XQS2") if instances == 1 else ("XQS1A", "XQS2A")
        assert found[second]["nodes"][:2] == ["CN", "INP"]
        assert found["XQC2"]["nodes"][:3] == ["OUTN", "VCAS", "CN"]
        assert found[first]["nodes"][:2] == ["CP", "INN"]
        assert found["XQC1"]["nodes"][:3] == ["OUTP", "VCAS", "CP"]


@pytest.mark.parametrize("part, key", [("tail", "finger_w_um"), ("cascode", "nx"), ("load", "l_um"),
                                       ("switch", "instances"), ("switch", "nx")])
def test_missing_template_variable_fails(part, key):
    design = committed()
    del design["output_stage"][part][key]
    with pytest.raises(jinja2.UndefinedError, match=key) as caught:
        netlist.render("driver_output", design)
    print(f"without {part}.{key}: {caught.value}")


def test_write_makes_missing_folders(tmp_path):
    folder = tmp_path / "absent" / "netlist"
    path = netlist.write("driver_output", records.load(records.default_path()), folder)
    print(f"wrote {path}")
    assert path == folder / "driver_output.spice"
    assert path.is_file()


def test_command_writes_netlist(tmp_path, capsys):
    assert netlist.main([str(records.default_path()), "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    print(printed.strip())
    assert (tmp_path / "driver_output.spice").is_file()
    assert "driver_output.spice" in printed


# Predriver, bias and top level
KIT_DEVICES = {"npn13G2", "sg13_lv_nmos", "rppd", "cap_cmim"}


def nodes_of(text):
    return {name: device["nodes"] for name, device in devices(text).items()}


@pytest.mark.parametrize("cell", ["driver_predriver", "driver_bias", "cml_driver"])
def test_cells_hold_no_ideal_element(cell):
    text = netlist.render(cell, committed())
    body = [line for line in text.splitlines() if line and line[0] not in "*." and not line.startswith("+")]
    models = {devices(line)[line.split()[0]]["model"] for line in body}
    print(f"{cell}: {len(body)} elements of {sorted(models)}")
    assert all(line.startswith("X") for line in body), "an element that is not a subcircuit instance"
    assert models <= KIT_DEVICES | set(netlist.CELLS)


def test_predriver_sizes_follow_record():
    design = committed()
    predriver, mirror = design["predriver"], design["output_stage"]["tail"]
    found = devices(netlist.render("driver_predriver", design))
    sinks = {"XMKIP": "input_follower", "XMKIN": "input_follower", "XMT": "pair",
             "XMKOP": "output_follower", "XMKON": "output_follower"}
    for name, part in sinks.items():
        fingers = predriver[part]["sink_fingers"]
        parameters = found[name]["parameters"]
        print(f"{name}: {parameters}")
        assert int(parameters["ng"]) == fingers
        assert microns(parameters["w"]) == pytest.approx(mirror["finger_w_um"] * fingers)
        assert microns(parameters["l"]) == pytest.approx(mirror["l_um"])
    emitters = {"XQC2": "cascode", "XQFN": "output_follower", "XQKOP": "sink_cascode"}
    for name, part in emitters.items():
        assert int(found[name]["parameters"]["Nx"]) == predriver[part]["nx"], name

    # sides drawn as instances carry the side's emitters between them, with four dummies of the same size
    for prefix, dummy, part in (("XQIP", "XQID", "input_follower"), ("XQIN", "XQID", "input_follower"),
                                ("XQ1", "XQPD", "pair"), ("XQ2", "XQPD", "pair")):
        count = predriver[part]["instances"]
        names = [f"{prefix}{letter}" for letter in "ABCDEFGHIJKLMNOPQRSTUVWXYZ"[:count]]
        assert sum(int(found[name]["parameters"]["Nx"]) for name in names) == predriver[part]["nx"], prefix
        assert f"{prefix}{'ABCDEFGHIJKLMNOPQRSTUVWXYZ'[count]}" not in found
        for index in range(1, 5):
            assert found[f"{dummy}{index}"]["nodes"][:3] == ["VSS", "VSS", "VSS"]
            assert int(found[f"{dummy}{index}"]["parameters"]["Nx"]) == predriver[part]["nx"] // count

    # parallel units of the loads and collector resistors
    for prefix, part in (("XRLP", "load"), ("XRLN", "load"), ("XRFP", "collector"), ("XRFN", "collector")):
        units = [name for name in found if name[:-1] == prefix and name[-1].isdigit()]
        assert len(units) == predriver[part]["units"], prefix
        for name in units:
            assert microns(found[name]["parameters"]["l"]) == pytest.approx(predriver[part]["l_um"]), name
            assert microns(found[name]["parameters"]["w"]) == pytest.approx(predriver[part]["w_um"]), name
    for name, part in (("XRC", "common"), ("XRSIP", "stopper"), ("XRSIN", "stopper"), ("XRB", "pair")):
        size = predriver[part]["bleed"] if part == "pair" else predriver[part]
        assert microns(found[name]["parameters"]["l"]) == pytest.approx(size["l_um"]), name
        assert microns(found[name]["parameters"]["w"]) == pytest.approx(size["w_um"]), name


def test_predriver_sense():
    """Check that INP high pulls LN low, so that OUTN falls and OUTP rises."""
    found = nodes_of(netlist.render("driver_predriver", committed()))
    assert found["XRSIP"][:2] == ["INP", "BIP"] and found["XQIPA"][:3] == ["VCC", "BIP", "EIP"]
    assert found["XQ1A"][:3] == ["CA1", "EIP", "PTAIL"]
    assert found["XQC1"][:3] == ["LN", "VCP", "CA1"]
    assert found["XQFN"][1:3] == ["LN", "EON"] and found["XRSN"][:2] == ["EON", "OUTN"]
    assert found["XQFP"][1:3] == ["LP", "EOP"] and found["XRSP"][:2] == ["EOP", "OUTP"]


def test_bypass_capacitors_sit_on_quiet_nodes():
    """Check that the MIM capacitors tie the common-mode node and the follower collectors to VCC."""
    found = nodes_of(netlist.render("driver_predriver", committed()))
    capacitors = {name: nodes for name, nodes in found.items() if name.startswith("XC")}
    print(capacitors)
    assert capacitors == {"XCC": ["VCC", "CM"], "XCFP": ["VCC", "FCP"], "XCFN": ["VCC", "FCN"]}


def test_divider_taps_in_order():
    """Check that the divider runs VCC, VCP, VTR, VTI, VTF, VSS, and which cascodes sit on each tap."""
    found = nodes_of(netlist.render("driver_bias", committed()))
    chain = [found[f"XRD{index}"][:2] for index in range(1, 6)]
    print(chain)
    assert chain == [["VCC", "VCP"], ["VCP", "VTR"], ["VTR", "VTI"], ["VTI", "VTF"], ["VTF", "VSS"]]
    predriver = nodes_of(netlist.render("driver_predriver", committed()))
    assert predriver["XQKIP"][1] == predriver["XQKIN"][1] == "VTI"
    assert predriver["XQKOP"][1] == predriver["XQKON"][1] == "VTF"
    assert predriver["XRHP"][:2] == ["INP", "VCP"] and predriver["XRHN"][:2] == ["INN", "VCP"]


def test_every_sink_is_cascoded():
    """Check that each follower and replica sink hangs under an npn13G2 cascode, with no resistor in series.

    A bleed from the drain to VSS is allowed, because it is no series element, and so is a dummy finger (gate on
    VSS) that shares the drain at a column's end.
    """
    design = committed()
    for cell in ("driver_predriver", "driver_bias"):
        found = nodes_of(netlist.render(cell, design))
        for name, nodes in found.items():
            if not name.startswith("XMK") or nodes[1] == "VSS":
                continue
            drain = nodes[0]
            above = [other for other, pins in found.items() if other != name and drain in pins
                     and not (other.startswith("XM") and pins[1] == "VSS")]
            print(f"{cell} {name}: drain {drain} meets {above}")
            cascodes = [other for other in above if other.startswith("XQK") and found[other][2] == drain]
            bleeds = [other for other in above if other.startswith("XRB") and found[other][:2] == [drain, "VSS"]]
            assert len(cascodes) == 1 and len(cascodes) + len(bleeds) == len(above)


def test_bias_divider_and_replica_follow_record():
    design = committed()
    bias = design["bias"]
    unit = bias["replica"]["unit"]
    found = devices(netlist.render("driver_bias", design))
    lengths = [microns(found[f"XRD{index}"]["parameters"]["l"]) for index in range(1, 6)]
    assert lengths == pytest.approx(bias["divider"]["l_um"])
    units = [name for name in found if name.startswith("XRR")]
    print(f"divider {lengths}, replica units {units}")
    assert len(units) == bias["replica"]["units"]
    for name in units:
        assert microns(found[name]["parameters"]["l"]) == pytest.approx(unit["l_um"])
        assert microns(found[name]["parameters"]["w"]) == pytest.approx(unit["w_um"])
    assert int(found["XMKR"]["parameters"]["ng"]) == bias["replica"]["sink_fingers"]


def test_replica_units_run_in_series_from_vcc_to_vcas():
    found = nodes_of(netlist.render("driver_bias", committed()))
    chain, node = [], "VCC"
    while node != "VCAS":
        step = [name for name, nodes in found.items() if name.startswith("XRR") and nodes[0] == node]
        assert len(step) == 1, f"no single replica unit starts at {node}"
        chain.append(step[0])
        node = found[step[0]][1]
    print(" -> ".join(chain))
    assert len(chain) == committed()["bias"]["replica"]["units"]


def test_top_level_wiring():
    found = nodes_of(netlist.render("cml_driver", committed()))
    assert found["XPRE"] == ["INP", "INN", "SWP", "SWN", "VCP", "VTI", "VTF", "IBIAS", "VCC", "VSS"]
    assert found["XBIAS"] == ["IBIAS", "VCAS", "VCP", "VTI", "VTF", "VCC", "VSS"]
    assert found["XOUT"] == ["SWP", "SWN", "VCAS", "IBIAS", "OUTP", "OUTN", "VCC", "VSS"]


@pytest.mark.parametrize("cell, section, part, key", [
    ("driver_predriver", "predriver", "pair", "sink_fingers"),
    ("driver_predriver", "predriver", "collector", "l_um"),
    ("driver_bias", "bias", "replica", "units"),
])
def test_missing_section_variable_fails(cell, section, part, key):
    design = committed()
    del design[section][part][key]
    with pytest.raises(jinja2.UndefinedError, match=key) as caught:
        netlist.render(cell, design)
    print(f"without {section}.{part}.{key}: {caught.value}")


def test_divider_is_compensated_and_vcas_bypassed():
    """Check a MIM across each divider segment, its top plate on the upper tap, in inverse proportion to the
    segment's resistance, and the output cascode base's MIM to VCC."""
    design = committed()
    bias = design["bias"]
    found = devices(netlist.render("driver_bias", design))
    taps = ["VCC", "VCP", "VTR", "VTI", "VTF", "VSS"]
    products = []
    for index in range(5):
        cap = found[f"XCD{index + 1}"]
        assert cap["model"] == "cap_cmim"
        assert cap["nodes"][:2] == taps[index:index + 2]
        plate = bias["compensation"][index]
        assert microns(cap["parameters"]["w"]) == pytest.approx(plate["w_um"])
        farads = passives.cmim_capacitance(plate)
        ohms = passives.rppd_ohm(bias["divider"]["w_um"], bias["divider"]["l_um"][index], kit.rppd_sheets()["res_typ"])
        products.append(farads * ohms)
        print(f"XCD{index + 1}: {farads * 1e15:.1f} fF across {ohms:.0f} ohm, RC {farads * ohms * 1e12:.3f} ps")
    # plates are rounded to 0.05 um, which moves a 13 um plate's capacitance by under 1 %
    assert max(products) / min(products) < 1.02
    assert passives.cmim_capacitance(bias["compensation"][0]) == pytest.approx(1e-12, rel=0.01)
    assert found["XCV"]["nodes"][:2] == ["VCC", "VCAS"] and found["XCV"]["model"] == "cap_cmim"


def test_replica_units_have_the_r_bt_unit_width():
    design = committed()
    assert design["bias"]["replica"]["unit"]["w_um"] == design["output_stage"]["load"]["w_um"]
