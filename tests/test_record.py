"""Design record loader"""

import copy
import json

import pytest

from tupcml import ROOT, record as records

CASES = ROOT / "tests" / "cases"

GARBLED = [
    ("record_missing_i_mod.json", r"missing i_mod_a"),
    ("record_negative_i_mod.json", r"i_mod_a must be a positive number, not -0\.0131"),
    ("record_switch_nx_11.json", r"output_stage\.switch\.nx / instances must lie from 1 to 10 emitters, not 11 / 1"),
    ("record_switch_per_instance_11.json",
     r"output_stage\.switch\.nx / instances must lie from 1 to 10 emitters, not 22 / 2"),
    ("record_switch_per_instance_0.json",
     r"output_stage\.switch\.nx / instances must lie from 1 to 10 emitters, not 0 / 2"),
    ("record_switch_nx_uneven.json", r"output_stage\.switch\.nx of 9 does not split evenly over 2 instances"),
    ("record_switch_nx_fraction.json", r"output_stage\.switch\.nx must be a whole number of emitters, not 10\.5"),
    ("record_switch_instances_0.json", r"output_stage\.switch\.instances must be a whole number of 1 or more, not 0"),
    ("record_switch_instances_fraction.json",
     r"output_stage\.switch\.instances must be a whole number of 1 or more, not 2\.5"),
    ("record_switch_instances_missing.json",
     r"output_stage\.switch\.instances must be a whole number of 1 or more, not None"),
    ("record_cascode_instances_2.json", r"output_stage\.cascode\.instances must be 1, not 2"),
    ("record_cascode_nx_11.json", r"output_stage\.cascode\.nx must be a whole number from 1 to 10, not 11"),
    ("record_tail_rows_short.json", r"tail rows hold 136 fingers, not ratio x reference fingers"),
    ("record_tail_rows_long.json", r"tail rows hold 138 fingers, not ratio x reference fingers"),
    ("record_not_json.json", r"is not valid JSON"),
]


def test_committed_record_loads():
    path = records.default_path()
    design = records.load(path)
    print(f"loaded {path}: i_mod_a = {design['i_mod_a']} A, tail rows {design['output_stage']['tail']['rows']}")
    assert design["design"] == "cml_driver"


@pytest.mark.parametrize("name, message", GARBLED)
def test_garbled_record_fails(name, message):
    path = CASES / name
    with pytest.raises(records.RecordError, match=message) as caught:
        records.load(path)
    print(f"{name}: {caught.value}")
    assert name in str(caught.value)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(records.RecordError, match=r"absent\.json is missing") as caught:
        records.load(path)
    print(f"missing file: {caught.value}")


def test_switch_not_object_fails():
    with pytest.raises(records.RecordError, match=r"switch"):
        records.load(CASES / "record_switch_not_object.json")


# Check the limits at their edges
def good():
    return json.loads(records.default_path().read_text())


def expect(design, passes, pattern):
    """Check the record, which must pass or be refused with a message that matches the pattern."""
    if passes:
        records.check(design)
        return
    with pytest.raises(records.RecordError, match=pattern) as caught:
        records.check(design)
    print(caught.value)


@pytest.mark.parametrize("nx, passes", [(0, False), (1, True), (10, True), (11, False)])
def test_cascode_emitter_count_edges(nx, passes):
    design = good()
    design["output_stage"]["cascode"]["nx"] = nx
    print(f"cascode.nx = {nx}: expected {'pass' if passes else 'failure'}")
    expect(design, passes, r"cascode\.nx")


@pytest.mark.parametrize("nx, instances, passes", [
    (0, 1, False), (1, 1, True), (10, 1, True), (11, 1, False),
    (0, 2, False), (2, 2, True), (20, 2, True), (22, 2, False), (3, 2, False), (21, 2, False),
    (3, 3, True), (30, 3, True), (33, 3, False), (10, 4, False),
])
def test_switch_emitters_an_instance_edges(nx, instances, passes):
    """Each instance holds nx / instances emitters, 1 to 10, and the total splits evenly."""
    design = good()
    design["output_stage"]["switch"].update(nx=nx, instances=instances)
    print(f"switch.nx = {nx} on {instances} instances: expected {'pass' if passes else 'failure'}")
    expect(design, passes, r"switch\.nx")


@pytest.mark.parametrize("part, key, value", [
    ("switch", "instances", 0), ("switch", "instances", -2), ("switch", "instances", 2.0),
    ("switch", "instances", True), ("switch", "instances", "2"), ("switch", "nx", 10.0), ("switch", "nx", "10"),
    ("cascode", "instances", 0), ("cascode", "instances", 2), ("cascode", "instances", True),
    ("cascode", "instances", None),
])
def test_bad_instance_fields_fail(part, key, value):
    design = good()
    if value is None:
        del design["output_stage"][part][key]
    else:
        design["output_stage"][part][key] = value
    with pytest.raises(records.RecordError, match=rf"{part}\.{key}") as caught:
        records.check(design)
    print(f"{part}.{key} = {value!r}: {caught.value}")


# each size just inside and just past its least value
@pytest.mark.parametrize("part, key, value, passes", [
    ("load", "w_um", 0.49, False), ("load", "w_um", 0.5, True), ("load", "l_um", 0.49, False), ("load", "l_um", 0.5, True),
    ("tail", "finger_w_um", 0.149, False), ("tail", "finger_w_um", 0.15, True),
    ("tail", "l_um", 0.129, False), ("tail", "l_um", 0.13, True),
])
def test_size_edges(part, key, value, passes):
    design = good()
    design["output_stage"][part][key] = value
    print(f"{part}.{key} = {value}: expected {'pass' if passes else 'failure'}")
    expect(design, passes, rf"{part}\.{key} must be at least")


@pytest.mark.parametrize("key", ["supply_v", "r_l_ohm", "r_bt_ohm", "i_mod_a", "i_ref_a"])
@pytest.mark.parametrize("value", [0, -1.0, "13 mA", float("nan"), True])
def test_bad_number_fails(key, value):
    design = good()
    design[key] = value
    with pytest.raises(records.RecordError, match=key) as caught:
        records.check(design)
    print(f"{key} = {value!r}: {caught.value}")


@pytest.mark.parametrize("part", ["switch", "cascode", "load", "tail"])
def test_missing_stage_part_fails(part):
    design = good()
    del design["output_stage"][part]
    with pytest.raises(records.RecordError, match=rf"output_stage has no {part}") as caught:
        records.check(design)
    print(f"without {part}: {caught.value}")


def test_rows_with_zero_fails():
    design = good()
    design["output_stage"]["tail"]["rows"] = [137, 0]
    with pytest.raises(records.RecordError, match=r"tail\.rows") as caught:
        records.check(design)
    print(f"rows [137, 0]: {caught.value}")


def test_check_leaves_record_unchanged():
    design = good()
    before = copy.deepcopy(design)
    assert records.check(design) == before


# Listed misses of the loader
def test_boolean_emitter_count_fails():
    design = good()
    design["output_stage"]["switch"]["nx"] = True
    with pytest.raises(records.RecordError, match=r"switch\.nx"):
        records.check(design)


@pytest.mark.parametrize("key, value", [("l_um", -1.0), ("finger_w_um", None)])
def test_bad_tail_size_fails(key, value):
    design = good()
    if value is None:
        del design["output_stage"]["tail"][key]
    else:
        design["output_stage"]["tail"][key] = value
    with pytest.raises(records.RecordError, match=rf"tail\.{key}"):
        records.check(design)


# Predriver and bias sections
@pytest.mark.parametrize("path, nx, passes", [
    (("predriver", "cascode"), 0, False), (("predriver", "cascode"), 1, True),
    (("predriver", "sink_cascode"), 10, True), (("predriver", "sink_cascode"), 11, False),
])
def test_section_emitter_count_edges(path, nx, passes):
    design = good()
    design[path[0]][path[1]]["nx"] = nx
    print(f"{'.'.join(path)}.nx = {nx}: expected {'pass' if passes else 'failure'}")
    expect(design, passes, rf"{path[1]}\.nx")


# Pair and input followers: two instances a side, each of 1 to 10 emitters
@pytest.mark.parametrize("part", ["pair", "input_follower"])
@pytest.mark.parametrize("nx, passes", [(1, False), (2, True), (3, False), (20, True), (22, False), (2.0, False)])
def test_split_side_emitter_edges(part, nx, passes):
    design = good()
    design["predriver"][part]["instances"] = 2
    design["predriver"][part]["nx"] = nx
    print(f"{part}.nx = {nx!r} over 2 instances: expected {'pass' if passes else 'failure'}")
    expect(design, passes, rf"{part}\.nx")


@pytest.mark.parametrize("part", ["pair", "input_follower"])
@pytest.mark.parametrize("count, passes", [(None, False), (1, False), (2, True), (3, False), (4, True), (True, False)])
def test_split_side_instance_edges(part, count, passes):
    design = good()
    design["predriver"][part]["nx"] = 4
    if count is None:
        del design["predriver"][part]["instances"]
    else:
        design["predriver"][part]["instances"] = count
    print(f"{part}.instances = {count!r}: expected {'pass' if passes else 'failure'}")
    expect(design, passes, rf"{part}\.instances")


@pytest.mark.parametrize("part", ["load", "collector"])
@pytest.mark.parametrize("units, passes", [(None, False), (1, False), (2, True), (3, False), (4, True)])
def test_predriver_unit_count_edges(part, units, passes):
    design = good()
    if units is None:
        del design["predriver"][part]["units"]
    else:
        design["predriver"][part]["units"] = units
    print(f"{part}.units = {units!r}: expected {'pass' if passes else 'failure'}")
    expect(design, passes, rf"{part}\.units")


def test_missing_stopper_fails():
    design = good()
    del design["predriver"]["stopper"]
    expect(design, False, r"missing predriver\.stopper")


@pytest.mark.parametrize("plates", [4, 6])
def test_compensation_plate_count_fails(plates):
    design = good()
    design["bias"]["compensation"] = (design["bias"]["compensation"] * 2)[:plates]
    expect(design, False, r"compensation must list a MIM plate across each of the 5")


@pytest.mark.parametrize("side, passes", [(1.13, False), (1.14, True)])
def test_compensation_and_vcas_plate_edges(side, passes):
    design = good()
    design["bias"]["compensation"][4]["w_um"] = side
    expect(design, passes, r"compensation\[4\]\.w_um must be at least 1\.14 um")
    design = good()
    design["bias"]["vcas_bypass"]["l_um"] = side
    expect(design, passes, r"vcas_bypass\.l_um must be at least 1\.14 um")


@pytest.mark.parametrize("fingers, passes", [(0, False), (1, True), (2.5, False), (True, False)])
def test_sink_finger_edges(fingers, passes):
    design = good()
    design["predriver"]["output_follower"]["sink_fingers"] = fingers
    print(f"output_follower.sink_fingers = {fingers!r}: expected {'pass' if passes else 'failure'}")
    expect(design, passes, r"output_follower\.sink_fingers")


@pytest.mark.parametrize("part", ["load", "common", "collector", "series"])
@pytest.mark.parametrize("width, passes", [(0.49, False), (0.5, True)])
def test_predriver_resistor_edges(part, width, passes):
    design = good()
    design["predriver"][part]["w_um"] = width
    expect(design, passes, rf"predriver\.{part}\.w_um")


@pytest.mark.parametrize("part", ["bypass", "collector_bypass"])
@pytest.mark.parametrize("side, passes", [(1.13, False), (1.14, True)])
def test_mim_side_edges(part, side, passes):
    design = good()
    design["predriver"][part]["l_um"] = side
    expect(design, passes, rf"predriver\.{part}\.l_um must be at least 1\.14 um")


@pytest.mark.parametrize("taps", [4, 6])
def test_divider_tap_count_fails(taps):
    design = good()
    lengths = design["bias"]["divider"]["l_um"]
    design["bias"]["divider"]["l_um"] = (lengths * 2)[:taps]
    print(f"{taps} lengths")
    expect(design, False, r"divider\.l_um must list the 5")


@pytest.mark.parametrize("length, passes", [(0.49, False), (0.5, True)])
def test_divider_length_edges(length, passes):
    design = good()
    design["bias"]["divider"]["l_um"][2] = length
    expect(design, passes, r"divider\.l_um\[2\] must be at least 0\.5 um")


@pytest.mark.parametrize("section", ["predriver", "bias"])
def test_missing_section_fails(section):
    design = good()
    del design[section]
    expect(design, False, rf"missing {section}")


def test_replica_bleed_not_object_fails():
    design = good()
    design["bias"]["replica"]["bleed"] = 20000
    expect(design, False, r"bias\.replica\.bleed must be an object")


# Loop fields
def loop_cases():
    cases = {}
    design = good()
    design["passes"] += 1
    cases["count off by one"] = (design, r"passes is \d+, but the loop lists \d+")
    design = good()
    del design["loop"]["passes"][0]["measured"]["bandwidth_ghz"]
    cases["figure missing"] = (design, r"loop\.passes\[0\]\.measured must give")
    design = good()
    design["loop"]["passes"][-1]["predicted"]["swing_vppd"] = -0.9
    cases["negative figure"] = (design, r"swing_vppd must be a positive number, not -0\.9")
    design = good()
    design["prediction"]["supply_ma"] = "23 mA"
    cases["figure as text"] = (design, r"prediction\.supply_ma must be a positive number")
    design = good()
    design["loop"]["passes"] = []
    cases["no passes"] = (design, r"loop\.passes must list")
    return cases


@pytest.mark.parametrize("name", ["count off by one", "figure missing", "negative figure", "figure as text",
                                  "no passes"])
def test_garbled_loop_fields_fail(name):
    design, message = loop_cases()[name]
    with pytest.raises(records.RecordError, match=message) as caught:
        records.check(design)
    print(f"{name}: {caught.value}")


def test_committed_record_has_its_loop():
    design = good()
    print(f"passes {design['passes']}, prediction {design['prediction']}")
    assert design["passes"] == len(design["loop"]["passes"]) >= 1
