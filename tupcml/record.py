"""Design record"""

import json
import math

from . import ROOT


class RecordError(ValueError):
    pass


REQUIRED = {
    "design": str, "supply_v": float, "r_l_ohm": float, "r_bt_ohm": float, "i_mod_a": float, "i_ref_a": float,
}
STAGE_PARTS = ("switch", "cascode", "load", "tail", "bleed")
LOOP_FIGURES = ("swing_vppd", "supply_ma", "bandwidth_ghz")

# Kinds of field in the predriver and bias sections
EMITTERS, FINGERS, UNITS, RESISTOR, CAPACITOR, DIVIDER = "emitters", "fingers", "units", "resistor", "capacitor", "divider"
INSTANCES, UNIT_ARRAY, PLATES = "instances", "unit array", "plates"
DIVIDER_TAPS = 5
# Nx range of one npn13G2 instance in the kit
MAX_NX = 10
# least side of a cap_cmim plate, in um
MIM_SIDE = 1.14
PREDRIVER = {
    "input_follower": {"nx": "total emitters", "instances": INSTANCES, "sink_fingers": FINGERS},
    "pair": {"nx": "total emitters", "instances": INSTANCES, "sink_fingers": FINGERS, "bleed": RESISTOR},
    "cascode": {"nx": EMITTERS},
    "sink_cascode": {"nx": EMITTERS},
    "output_follower": {"nx": EMITTERS, "sink_fingers": FINGERS},
    "load": UNIT_ARRAY,
    "common": RESISTOR,
    "collector": UNIT_ARRAY,
    "series": RESISTOR,
    "hold": RESISTOR,
    "stopper": RESISTOR,
    "bypass": CAPACITOR,
    "collector_bypass": CAPACITOR,
}
BIAS = {
    "divider": DIVIDER,
    "compensation": PLATES,
    "vcas_bypass": CAPACITOR,
    "replica": {"units": UNITS, "unit": RESISTOR, "cascode_nx": EMITTERS, "sink_fingers": FINGERS, "bleed": RESISTOR},
}


def load(path):
    """Read a design record and check that it holds what the netlist and layout need."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except FileNotFoundError:
        raise RecordError(f"design record {path} is missing") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"design record {path} is not valid JSON: {error}") from None
    check(record, str(path))
    return record


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _whole(value):
    return not isinstance(value, bool) and isinstance(value, int)


def check(record, where="record"):
    if not isinstance(record, dict):
        raise RecordError(f"{where}: a design record is a JSON object")
    for key, kind in REQUIRED.items():
        if key not in record:
            raise RecordError(f"{where}: missing {key}")
        value = record[key]
        if kind is str and not (isinstance(value, str) and value):
            raise RecordError(f"{where}: {key} must be a name, not {value!r}")
        if kind is float and not (_number(value) and value > 0):
            raise RecordError(f"{where}: {key} must be a positive number, not {value!r}")
    stage = record.get("output_stage")
    if not isinstance(stage, dict):
        raise RecordError(f"{where}: missing output_stage")
    for part in STAGE_PARTS:
        if part not in stage:
            raise RecordError(f"{where}: output_stage has no {part}")
        if not isinstance(stage[part], dict):
            raise RecordError(f"{where}: output_stage.{part} must be an object")
    _check_switch(stage["switch"], where)
    cascode = stage["cascode"]
    if not _whole(cascode.get("nx")) or not 1 <= cascode["nx"] <= MAX_NX:
        raise RecordError(f"{where}: output_stage.cascode.nx must be a whole number from 1 to {MAX_NX}, "
                          f"not {cascode.get('nx')!r}")
    # The netlist draws one cascode a side, so a record must not claim more
    if not _whole(cascode.get("instances")) or cascode["instances"] != 1:
        raise RecordError(f"{where}: output_stage.cascode.instances must be 1, not {cascode.get('instances')!r}")
    load_ = stage["load"]
    for key in ("w_um", "l_um"):
        if not _number(load_.get(key)) or load_[key] < 0.5:
            raise RecordError(f"{where}: output_stage.load.{key} must be at least 0.5 um")
    for key in ("w_um", "l_um"):
        if not _number(stage["bleed"].get(key)) or stage["bleed"][key] < 0.5:
            raise RecordError(f"{where}: output_stage.bleed.{key} must be at least 0.5 um")
    if not _whole(load_.get("units")) or load_["units"] < 1:
        raise RecordError(f"{where}: output_stage.load.units must be a whole number of 1 or more")
    tail = stage["tail"]
    for key, least in (("l_um", 0.13), ("finger_w_um", 0.15)):
        if not _number(tail.get(key)) or tail[key] < least:
            raise RecordError(f"{where}: output_stage.tail.{key} must be at least {least} um, not {tail.get(key)!r}")
    for key in ("ratio", "ref_fingers"):
        if not _whole(tail.get(key)) or tail[key] < 1:
            raise RecordError(f"{where}: output_stage.tail.{key} must be a whole number of 1 or more")
    rows = tail.get("rows")
    if not isinstance(rows, list) or not rows or not all(_whole(n) and n > 0 for n in rows):
        raise RecordError(f"{where}: output_stage.tail.rows must list the finger count of each row")
    if sum(rows) != tail["ratio"] * tail["ref_fingers"]:
        raise RecordError(f"{where}: tail rows hold {sum(rows)} fingers, not ratio x reference fingers")
    for section, shape in (("predriver", PREDRIVER), ("bias", BIAS)):
        _check_part(record.get(section), shape, section, where)
    if "loop" in record:
        _check_loop(record, where)
    return record


def _check_switch(switch, where):
    """Total emitters a side, split evenly over parallel instances within the kit's Nx range."""
    nx, count = switch.get("nx"), switch.get("instances")
    if not _whole(count) or count < 1:
        raise RecordError(f"{where}: output_stage.switch.instances must be a whole number of 1 or more, not {count!r}")
    if not _whole(nx):
        raise RecordError(f"{where}: output_stage.switch.nx must be a whole number of emitters, not {nx!r}")
    if nx % count:
        raise RecordError(f"{where}: output_stage.switch.nx of {nx} does not split evenly over {count} instances")
    if not 1 <= nx // count <= MAX_NX:
        raise RecordError(f"{where}: output_stage.switch.nx / instances must lie from 1 to {MAX_NX} emitters, "
                          f"not {nx} / {count}")


def _check_loop(record, where):
    """The loop's passes: a count that matches the list, and three positive figures in each."""
    loop = record["loop"]
    passes = loop.get("passes") if isinstance(loop, dict) else None
    if not isinstance(passes, list) or not passes:
        raise RecordError(f"{where}: loop.passes must list the loop's passes")
    if record.get("passes") != len(passes):
        raise RecordError(f"{where}: passes is {record.get('passes')!r}, but the loop lists {len(passes)}")
    figures = [("prediction", record.get("prediction")), ("loop.measured", loop.get("measured"))]
    figures += [(f"loop.passes[{index}].{kind}", item.get(kind) if isinstance(item, dict) else None)
                for index, item in enumerate(passes) for kind in ("predicted", "measured")]
    for name, values in figures:
        if not isinstance(values, dict) or set(values) != set(LOOP_FIGURES):
            raise RecordError(f"{where}: {name} must give {', '.join(LOOP_FIGURES)}")
        for key, value in values.items():
            if not (_number(value) and value > 0):
                raise RecordError(f"{where}: {name}.{key} must be a positive number, not {value!r}")


def _check_part(value, shape, name, where):
    """Check one field of the predriver or bias section against its kind."""
    if isinstance(shape, dict):
        if not isinstance(value, dict):
            raise RecordError(f"{where}: {name} must be an object" if value is not None else f"{where}: missing {name}")
        for key, kind in shape.items():
            _check_part(value.get(key), kind, f"{name}.{key}", where)
        if shape.get("instances") == INSTANCES:
            nx, count = value["nx"], value["instances"]
            if nx % count or not 1 <= nx // count <= MAX_NX:
                raise RecordError(f"{where}: {name}.nx of {nx} does not split into {count} instances of 1 to "
                                  f"{MAX_NX} emitters")
    elif shape == INSTANCES:
        # a side drawn as equal instances in a two-row common-centroid grid
        if not _whole(value) or value < 2 or value % 2:
            raise RecordError(f"{where}: {name} must be an even whole number of 2 or more, not {value!r}")
    elif shape == "total emitters":
        if not _whole(value) or value < 1:
            raise RecordError(f"{where}: {name} must be a whole number of emitters, not {value!r}")
    elif shape == UNIT_ARRAY:
        _check_part(value, {"w_um": "size", "l_um": "size", "units": UNITS}, name, where)
        if value["units"] < 2 or value["units"] % 2:
            raise RecordError(f"{where}: {name}.units must be an even number of units a side, not {value['units']!r}")
    elif shape == PLATES:
        if not isinstance(value, list) or len(value) != DIVIDER_TAPS:
            raise RecordError(f"{where}: {name} must list a MIM plate across each of the {DIVIDER_TAPS} divider "
                              "segments from VCC down")
        for index, plate in enumerate(value):
            _check_part(plate, CAPACITOR, f"{name}[{index}]", where)
    elif shape == EMITTERS:
        if not _whole(value) or not 1 <= value <= MAX_NX:
            raise RecordError(f"{where}: {name} must be a whole number from 1 to {MAX_NX}, not {value!r}")
    elif shape in (FINGERS, UNITS):
        if not _whole(value) or value < 1:
            raise RecordError(f"{where}: {name} must be a whole number of 1 or more, not {value!r}")
    elif shape == RESISTOR:
        _check_part(value, {"w_um": "size", "l_um": "size"}, name, where)
    elif shape == CAPACITOR:
        _check_part(value, {"w_um": "plate", "l_um": "plate"}, name, where)
    elif shape == "plate":
        if not _number(value) or value < MIM_SIDE:
            raise RecordError(f"{where}: {name} must be at least {MIM_SIDE} um, not {value!r}")
    elif shape == DIVIDER:
        lengths = value.get("l_um") if isinstance(value, dict) else None
        if not isinstance(lengths, list) or len(lengths) != DIVIDER_TAPS:
            raise RecordError(f"{where}: {name}.l_um must list the {DIVIDER_TAPS} divider lengths from VCC down")
        _check_part(value, {"w_um": "size"}, name, where)
        for index, length in enumerate(lengths):
            _check_part(length, "size", f"{name}.l_um[{index}]", where)
    elif not _number(value) or value < 0.5:
        raise RecordError(f"{where}: {name} must be at least 0.5 um, not {value!r}")


def default_path(design="cml_driver"):
    return ROOT / "designs" / f"{design}.json"
