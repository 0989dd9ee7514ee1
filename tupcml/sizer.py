"""Driver sizing"""

import copy
import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, bandwidth, configurations, levels as kit, mismatch, passives, record as records, tables, taps
from .simulate import KIT

# npn13G2 mismatch in the kit's model: a 10 % spread of emitter area on every instance, whatever its Nx
HBT_AREA_SIGMA = 0.1
MAX_NX = records.MAX_NX
# Output switch instances a side: the least count that a two-row common-centroid grid (A B over B A) can place
SWITCH_INSTANCES = 2
# The predriver pair, its input followers and their loads are drawn in the same grid, so two a side
PREDRIVER_INSTANCES = 2
PREDRIVER_UNITS = 2
SIZING_PASSES = 8
TAIL_STEPS = 40
REPLICA_LONGEST_UM = 100.0
# output follower current raised in these steps while the bandwidth falls short of the specification
FOLLOWER_STEP = 1.1
FOLLOWER_STEPS = 8
BANDWIDTH_FIGURE = "ac.bw_ghz"
CALIBRATED = ("swing_vppd", "supply_ma", "bandwidth_ghz")
REPLICA_STEPS = 40
# R_BT unit widened from the configured width in whole 0.1 um steps, which keep the load array on the grid
LOAD_WIDTH_STEP_UM = 0.1
LOAD_WIDTH_STEPS = 40

FIELDS = {
    "design": str, "kit": str, "configuration": str, "limits": str, "typical": str,
    "output.swing_vppd": "positive", "output.r_l_ohm": "positive", "output.r_bt_ohm": "positive",
    "output.v_bias_v": "not_negative", "output.rate_gbps": "positive", "output.supply_v": "positive",
    "output.v_x_v": "positive",
    "rules.vce_design_v": "positive", "rules.vce_limit_v": "positive", "rules.vbc_max_v": "positive",
    "rules.mos_max_v": "positive", "rules.sink_vds_min_v": "positive", "rules.off_fraction": "fraction",
    "rules.tail_mismatch_3sigma": "fraction",
    "inputs.cm_v": "positive", "inputs.swing_vppd": "positive",
    "reference.current_a": "positive",
    "tail.l_um": "positive", "tail.finger_w_um": "positive", "tail.ref_fingers": "whole", "tail.rows": "whole",
    "tail.bleed_ohm": "positive", "tail.bleed_w_um": "positive",
    "load.units": "whole", "load.w_um": "positive",
    "predriver.input_follower_a": "positive", "predriver.pair_a": "positive",
    "predriver.output_follower_a": "positive", "predriver.common_drop_v": "positive",
    "predriver.load_w_um": "positive", "predriver.common_w_um": "positive",
    "predriver.collector_ohm": "positive", "predriver.collector_w_um": "positive",
    "predriver.series_ohm": "positive", "predriver.series_w_um": "positive",
    "predriver.hold_ohm": "positive", "predriver.hold_w_um": "positive",
    "predriver.pair_bleed_ohm": "positive", "predriver.pair_bleed_w_um": "positive",
    "predriver.bypass_ff": "positive", "predriver.collector_bypass_ff": "positive",
    "predriver.stopper_ohm": "positive", "predriver.stopper_w_um": "positive",
    "bias.taps_v": "taps", "bias.divider_a": "positive", "bias.divider_w_um": "positive",
    "bias.divider_top_ff": "positive", "bias.vcas_ff": "positive",
    "bias.replica_units": "whole", "bias.replica_fingers": "whole",
    "bias.replica_bleed_ohm": "positive", "bias.replica_bleed_w_um": "positive",
    "loop.passes": "whole", "loop.tolerance": "fraction",
}
OPTIONAL = ("recompute.v_bias_v",)
DIFFERENTIAL = ("differential_dc", "differential_ac")

# npn13G2 roles: the record field that holds the emitter count, and the instances that carry it
ROLES = {
    "output switch": (("output_stage", "switch", "nx"), ("XOUT.XQS1", "XOUT.XQS2")),
    "output cascode": (("output_stage", "cascode", "nx"), ("XOUT.XQC1", "XOUT.XQC2")),
    "predriver pair": (("predriver", "pair", "nx"), ("XPRE.XQ1", "XPRE.XQ2")),
    "predriver cascode": (("predriver", "cascode", "nx"), ("XPRE.XQC1", "XPRE.XQC2")),
    "input follower": (("predriver", "input_follower", "nx"), ("XPRE.XQIP", "XPRE.XQIN")),
    "output follower": (("predriver", "output_follower", "nx"), ("XPRE.XQFP", "XPRE.XQFN")),
    "sink cascode": (("predriver", "sink_cascode", "nx"),
                     ("XPRE.XQKIP", "XPRE.XQKIN", "XPRE.XQKOP", "XPRE.XQKON")),
    "replica cascode": (("bias", "replica", "cascode_nx"), ("XBIAS.XQKR",)),
}
# Roles drawn as parallel instances a side, and the record field of the count. The levels and the bandwidth
# estimate read such a side as one device of the total nx; only the peak-fT current is taken per instance
INSTANCES = {"output switch": ("output_stage", "switch", "instances"),
             "predriver pair": ("predriver", "pair", "instances"),
             "input follower": ("predriver", "input_follower", "instances")}
SINKS = ("XOUT.XMT", "XPRE.XMT", "XPRE.XMKIP", "XPRE.XMKIN", "XPRE.XMKOP", "XPRE.XMKON", "XBIAS.XMKR")
TAPS = taps.TAPS

class SizingError(ValueError):
    pass


# Configuration

def load_config(path):
    """Read a sizing configuration; a missing key, a bad value or an unknown name is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"configuration {path} is missing") from None
    return load_config_text(text, str(path))


def load_config_text(text, path):
    try:
        config = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"configuration {path} is not valid TOML: {error}") from None
    flat = {}
    for key, kind in FIELDS.items():
        value = config
        for part in key.split("."):
            if not isinstance(value, dict) or part not in value:
                raise SizingError(f"configuration {path}: missing {key}")
            value = value[part]
        flat[key] = _checked(path, key, kind, value)
    if flat["kit"] != KIT:
        raise SizingError(f"configuration {path}: kit {flat['kit']!r} is not on this machine; the sizer reads {KIT}")
    try:
        configurations.known(flat["configuration"])
    except configurations.ConfigurationError as error:
        raise SizingError(f"configuration {path}: {error}") from None
    if flat["rules.vce_design_v"] > flat["rules.vce_limit_v"]:
        raise SizingError(f"configuration {path}: the design VCE lies above the VCE limit")
    unknown = sorted(set(_keys(config)) - set(FIELDS) - set(OPTIONAL))
    if unknown:
        raise SizingError(f"configuration {path}: unknown key {unknown[0]}")
    biases = config.get("recompute", {}).get("v_bias_v", [flat["output.v_bias_v"]])
    if not isinstance(biases, list) or not biases:
        raise SizingError(f"configuration {path}: recompute.v_bias_v must list reverse biases in V")
    flat["recompute.v_bias_v"] = [_checked(path, "recompute.v_bias_v", "not_negative", value) for value in biases]
    config["_flat"] = flat
    config["_path"] = path
    return config


def _keys(table, prefix=""):
    for key, value in table.items():
        if isinstance(value, dict):
            yield from _keys(value, f"{prefix}{key}.")
        else:
            yield f"{prefix}{key}"


def _checked(path, key, kind, value):
    if kind is str:
        if not isinstance(value, str) or not value:
            raise SizingError(f"configuration {path}: {key} must be a name, not {value!r}")
        return value
    if kind == "taps":
        if not isinstance(value, list) or len(value) != len(TAPS):
            raise SizingError(f"configuration {path}: {key} must list the {len(TAPS)} tap voltages from VCC down")
        values = [_checked(path, f"{key}[{index}]", "positive", item) for index, item in enumerate(value)]
        if any(upper <= lower for upper, lower in zip(values, values[1:])):
            raise SizingError(f"configuration {path}: {key} must fall from VCC down")
        return values
    if kind == "whole":
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SizingError(f"configuration {path}: {key} must be a whole number of 1 or more, not {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"configuration {path}: {key} must be a number, not {value!r}")
    if kind == "positive" and value <= 0:
        raise SizingError(f"configuration {path}: {key} must be positive, not {value!r}")
    if kind == "not_negative" and value < 0:
        raise SizingError(f"configuration {path}: {key} must not be negative, not {value!r}")
    if kind == "fraction" and not 0 < value < 1:
        raise SizingError(f"configuration {path}: {key} must lie between 0 and 1, not {value!r}")
    return float(value)


def equations(config):
    """The configuration's own equations from thesis section 3.2."""
    flat = config["_flat"]
    try:
        return configurations.operating(
            flat["configuration"], flat["output.swing_vppd"], flat["output.r_l_ohm"], flat["output.r_bt_ohm"],
            flat["output.v_bias_v"], flat["output.v_x_v"])
    except configurations.ConfigurationError as error:
        raise SizingError(f"configuration {config['_path']}: {error}") from None


# Headroom

@dataclass(frozen=True)
class Row:
    device: str
    quantity: str
    value: float
    limit: float
    kind: str
    case: str

    @property
    def margin(self):
        return self.limit - self.value if self.kind == "max" else self.value - self.limit


@dataclass
class Sizing:
    config: dict
    design: dict
    operating: object
    levels: dict
    rows: list
    infeasible: list = field(default_factory=list)
    window: dict = field(default_factory=dict)
    passes: int = 0
    unbiased: dict = field(default_factory=dict)
    follower_a: float = 0.0
    calibration: dict = field(default_factory=dict)


def headroom_rows(all_levels, config):
    """Every rule at every case, as rows with their margins; unbiased levels give only the breakdown rules."""
    return [Row(*item) for item in rule_items(all_levels, config)]


def rule_items(all_levels, config):
    """Device, quantity, value, limit, sense and case of every rule at every case."""
    flat = config["_flat"]
    vce_design, vce_limit, vbc_max = flat["rules.vce_design_v"], flat["rules.vce_limit_v"], flat["rules.vbc_max_v"]
    mos_max, sink_min = flat["rules.mos_max_v"], flat["rules.sink_vds_min_v"]
    for levels in all_levels:
        name = levels.label
        for device, values in levels.npn.items():
            yield device, "VCE", values["vce"], vce_design, "max", name
            yield device, "VCE limit", values["vce"], vce_limit, "max", name
            if levels.biased:
                yield device, "VBC", values["vbc"], vbc_max, "max", name
                if "peak_a" in values:
                    yield device, "Ic at peak fT", values["ic_a"] * 1e3, values["peak_a"] * 1e3, "max", name
        for device, values in levels.mos.items():
            for quantity in ("vgs", "vds", "vgd"):
                yield device, quantity.upper(), abs(values[quantity]), mos_max, "max", name
            if levels.biased and device in SINKS:
                yield device, "VDS min", values["vds"], sink_min, "min", name
        if not levels.biased:
            continue
        figures = levels.figures
        yield "OUTP/OUTN", "swing", figures["swing_vppd"], figures["swing_min_vppd"], "min", name
        yield "SWP/SWN", "switch drive", figures["switch_drive_v"], figures["switch_drive_min_v"], "min", name
        if "bandwidth_ghz" in figures:
            yield "OUTP/OUTN", "bandwidth", figures["bandwidth_ghz"], figures["bandwidth_min_ghz"], "min", name


def unbiased_rows(rows):
    return [row for row in rows if row.case.endswith(f"/{kit.UNBIASED}")]


def biased_rows(rows):
    return [row for row in rows if not row.case.endswith(f"/{kit.UNBIASED}")]


def worst(rows):
    """The least margin of each device and quantity; the first case wins a tie."""
    found = {}
    for row in rows:
        key = (row.device, row.quantity)
        if key not in found or row.margin < found[key].margin:
            found[key] = row
    return list(found.values())


def failures(rows):
    return [row for row in rows if row.margin < 0]


def describe(row):
    sense = "at most" if row.kind == "max" else "at least"
    return f"{row.device} {row.quantity} {row.value:.3f} at {row.case}, {sense} {row.limit:.3f}"


# Sizing steps

class Sizer:
    def __init__(self, config, devices=None, cases=None):
        self.config = config
        self.flat = config["_flat"]
        if self.flat["configuration"] not in DIFFERENTIAL:
            raise SizingError(
                f"{self.flat['configuration']}: the driver's cells are differential, so only "
                f"{' and '.join(DIFFERENTIAL)} are sized into a record; the single-ended configurations are "
                "given by their equations alone")
        self.devices = devices or kit.Devices()
        limits = Path(self.flat["limits"])
        self.cases = cases or kit.cases(limits if limits.is_absolute() else ROOT / limits)
        supplies = sorted({case.vcc for case in self.cases})
        if supplies != [self.flat["output.supply_v"]]:
            raise SizingError(f"the configuration's supply of {self.flat['output.supply_v']:g} V differs from the "
                              f"limits' corners ({', '.join(f'{value:g}' for value in supplies)} V)")
        if self.flat["output.v_bias_v"] != 0:
            raise SizingError(f"V_BIAS of {self.flat['output.v_bias_v']:g} V needs a bias current source that the "
                              "driver's cells do not have; size it with V_BIAS = 0")
        typical = [case for case in self.cases if case.name == self.flat["typical"]]
        if not typical:
            raise SizingError(f"the limits name no corner {self.flat['typical']!r}")
        self.typical = typical[0]
        self.sheet = self.typical.rsh
        self.swing_min = self.flat["output.swing_vppd"] * (1 + self.flat["rules.tail_mismatch_3sigma"])
        self.bandwidth_min_ghz = _spec_min(limits if limits.is_absolute() else ROOT / limits, BANDWIDTH_FIGURE)
        self.follower_a = self.flat["predriver.output_follower_a"]
        # ngspice over the model at typical, set by the closed loop
        self.calibration = dict.fromkeys(CALIBRATED, 1.0)
        self.warm = None
        self.level_config = {
            "input_swing_vppd": self.flat["inputs.swing_vppd"], "input_cm_v": self.flat["inputs.cm_v"],
            "pair_a": self.flat["predriver.pair_a"], "off_fraction": self.flat["rules.off_fraction"],
        }

    # evaluation

    def evaluate(self, design, cases=None, start=None):
        """Levels at each case. Levels given in start, or kept while sizing, by case and state, begin each case's
        passes and are replaced by the new ones."""
        start = self.warm if start is None else start
        driver = kit.Driver(self.devices, design, self.level_config)
        found = []
        for case in cases or self.cases:
            levels = driver.evaluate(case, start=None if start is None else start.get(case.name))
            if start is not None:
                start[case.name] = levels
            levels.figures["swing_model_vppd"] = levels.figures["swing_vppd"]
            levels.figures["swing_vppd"] *= self.calibration["swing_vppd"]
            levels.figures["swing_min_vppd"] = self.swing_min

            # peak-fT current of a side, with each of its instances at the peak of its own emitters
            for role, (path, names) in ROLES.items():
                nx, count = _get(design, path), instances(design, role)
                for name in names:
                    values = levels.npn[name]
                    values["peak_a"] = count * self.devices.peak_current_a(case, nx // count, values["vce"])
            found.append(levels)
        return found

    def bandwidths(self, design, all_levels):
        """Bandwidth in GHz at each case from the half-circuit estimate, with the loop's calibration."""
        try:
            return {levels.case.name: bandwidth.estimate(self.devices, design, levels).bandwidth_hz / 1e9
                    * self.calibration["bandwidth_ghz"] for levels in all_levels}
        except bandwidth.BandwidthError as error:
            raise SizingError(f"bandwidth estimate: {error}") from None

    def evaluate_unbiased(self, design, cases=None, start=None):
        start = self.warm if start is None else start
        driver = kit.Driver(self.devices, design, self.level_config)
        found = []
        for case in cases or self.cases:
            label = f"{case.name}/{kit.UNBIASED}"
            found.append(driver.evaluate(case, biased=False, start=None if start is None else start.get(label)))
            if start is not None:
                start[label] = found[-1]
        return found

    def margins(self, design, cases=None, start=None):
        """Margin of every rule in both states, by device, quantity and case."""
        all_levels = self.evaluate(design, cases, start) + self.evaluate_unbiased(design, cases, start)
        return {(device, quantity, case): limit - value if sense == "max" else value - limit
                for device, quantity, value, limit, sense, case in rule_items(all_levels, self.config)}

    def resistor(self, ohm, w_um, up=False):
        length = passives.rppd_length(ohm, w_um, self.sheet, up)
        return {"w_um": w_um, "l_um": length}

    def parallel(self, ohm, w_um, units, up=False):
        """A resistor of some equal units in parallel, which share its width."""
        unit = self.resistor(ohm * units, round(w_um / units, 4), up)
        unit["units"] = units
        return unit

    def ohm(self, part):
        return passives.rppd_ohm(part["w_um"], part["l_um"], self.sheet) / part.get("units", 1)

    def compensate(self, design):
        """MIMs across the divider's segments in inverse proportion to their resistance, and the VCAS bypass."""
        bias = design["bias"]
        divider = bias["divider"]
        segments = [passives.rppd_ohm(divider["w_um"], length, self.sheet) for length in divider["l_um"]]
        top = self.flat["bias.divider_top_ff"]
        bias["compensation"] = [_plate(top * segments[0] / segment) for segment in segments]
        bias["vcas_bypass"] = _plate(self.flat["bias.vcas_ff"])

    # first design from the configuration

    def start(self):
        flat = self.flat
        r_bt = flat["output.r_bt_ohm"]
        units = flat["load.units"]
        unit_ohm = r_bt * units
        load = self.resistor(unit_ohm, flat["load.w_um"])
        load.update(device="rppd", units=units, connection="parallel", unit_ohm=round(unit_ohm, 3))
        equation = equations(self.config)
        ratio = max(1, round(equation.i_mod_a / flat["reference.current_a"]))
        tail = {"device": "sg13_lv_nmos", "l_um": flat["tail.l_um"], "finger_w_um": flat["tail.finger_w_um"],
                "ref_fingers": flat["tail.ref_fingers"], "ratio": ratio}
        tail["rows"] = _rows(ratio * tail["ref_fingers"], flat["tail.rows"])
        per_finger = flat["reference.current_a"] / flat["tail.ref_fingers"]
        pre = {
            "input_follower": {"nx": PREDRIVER_INSTANCES, "instances": PREDRIVER_INSTANCES,
                               "sink_fingers": _fingers(flat["predriver.input_follower_a"], per_finger)},
            "pair": {"nx": PREDRIVER_INSTANCES, "instances": PREDRIVER_INSTANCES,
                     "sink_fingers": _fingers(flat["predriver.pair_a"], per_finger),
                     "bleed": self.resistor(flat["predriver.pair_bleed_ohm"], flat["predriver.pair_bleed_w_um"])},
            "cascode": {"nx": 1},
            "sink_cascode": {"nx": 1},
            "output_follower": {"nx": 1, "sink_fingers": _fingers(flat["predriver.output_follower_a"], per_finger)},
            "load": self.parallel(0.3 / flat["predriver.pair_a"], flat["predriver.load_w_um"], PREDRIVER_UNITS),
            "common": self.resistor(flat["predriver.common_drop_v"] / flat["predriver.pair_a"],
                                    flat["predriver.common_w_um"]),
            "collector": self.parallel(flat["predriver.collector_ohm"], flat["predriver.collector_w_um"],
                                       PREDRIVER_UNITS),
            "series": self.resistor(flat["predriver.series_ohm"], flat["predriver.series_w_um"]),
            "hold": self.resistor(flat["predriver.hold_ohm"], flat["predriver.hold_w_um"]),
            "stopper": self.resistor(flat["predriver.stopper_ohm"], flat["predriver.stopper_w_um"]),
            "bypass": _plate(flat["predriver.bypass_ff"]),
            "collector_bypass": _plate(flat["predriver.collector_bypass_ff"]),
        }
        bias = {
            "divider": self.divider(flat["bias.taps_v"]),
            "replica": {"units": flat["bias.replica_units"], "cascode_nx": 1, "sink_fingers": flat["bias.replica_fingers"],
                        "unit": {"w_um": load["w_um"], "l_um": load["l_um"]},
                        "bleed": self.resistor(flat["bias.replica_bleed_ohm"], flat["bias.replica_bleed_w_um"])},
        }
        design = {
            "design": flat["design"], "configuration": flat["configuration"], "supply_v": flat["output.supply_v"],
            "r_l_ohm": flat["output.r_l_ohm"], "r_bt_ohm": r_bt, "i_mod_a": equation.i_mod_a,
            "i_ref_a": flat["reference.current_a"],
            "output_stage": {
                "switch": {"device": "npn13G2", "nx": SWITCH_INSTANCES, "instances": SWITCH_INSTANCES},
                "cascode": {"device": "npn13G2", "nx": 1, "instances": 1},
                "load": load, "tail": tail,
                "bleed": {"device": "rppd", **self.resistor(flat["tail.bleed_ohm"], flat["tail.bleed_w_um"])},
            },
            "predriver": pre, "bias": bias,
        }

        # first emitter counts at the lowest swept VCE, which has the lowest peak-fT current
        currents = {
            "output switch": equation.i_mod_a, "output cascode": equation.i_mod_a,
            "predriver pair": flat["predriver.pair_a"], "predriver cascode": flat["predriver.pair_a"],
            "input follower": flat["predriver.input_follower_a"],
            "output follower": flat["predriver.output_follower_a"],
            "sink cascode": max(flat["predriver.input_follower_a"], flat["predriver.output_follower_a"]),
            "replica cascode": per_finger * flat["bias.replica_fingers"],
        }
        for role, (path, _) in ROLES.items():
            count = instances(design, role)
            nx = next((nx for nx in range(count, MAX_NX * count + 1, count)
                       if all(currents[role] / count <= self.devices.peak_current_a(case, nx // count, 0.0)
                              for case in self.cases)),
                      MAX_NX * count)
            _set(design, path, nx)
        self.compensate(design)
        return design

    def divider(self, taps):
        """Divider lengths from VCC down for the wanted taps, at the configured current."""
        flat = self.flat
        vcc = flat["output.supply_v"]
        total = vcc / flat["bias.divider_a"]
        points = [vcc] + list(taps) + [0.0]
        lengths = [passives.rppd_length(total * (upper - lower) / vcc, flat["bias.divider_w_um"], self.sheet)
                   for upper, lower in zip(points, points[1:])]
        return {"w_um": flat["bias.divider_w_um"], "l_um": lengths}

    # steps

    def size_sinks(self, design, typical):
        """Finger counts of the follower and predriver sinks for their currents at typical."""
        flat, pre = self.flat, design["predriver"]
        mirror = design["output_stage"]["tail"]
        vgs = self.devices.reference_vgs(self.typical, mirror, design["i_ref_a"])
        scale = self.calibration["supply_ma"]
        per_finger = lambda device: scale * self.devices.sink_a(self.typical, mirror, 1, vgs,
                                                                typical.mos[device]["vds"])
        pre["input_follower"]["sink_fingers"] = _fingers(flat["predriver.input_follower_a"], per_finger("XPRE.XMKIP"))
        pre["output_follower"]["sink_fingers"] = _fingers(self.follower_a, per_finger("XPRE.XMKOP"))
        bleed = typical.nodes["PTAIL"] / self.ohm(pre["pair"]["bleed"])
        pre["pair"]["sink_fingers"] = _fingers(flat["predriver.pair_a"] - bleed, per_finger("XPRE.XMT"))

    def choose_followers(self, design, all_levels):
        """Raise the output followers' current while the bandwidth falls short at any case."""
        found = self.bandwidths(design, all_levels)
        case = min(found, key=found.get)
        if found[case] >= self.bandwidth_min_ghz:
            return False
        if self.follower_a >= self.flat["predriver.output_follower_a"] * FOLLOWER_STEP ** FOLLOWER_STEPS:
            raise SizingError(f"the bandwidth at {case} is {found[case]:.2f} GHz, under {self.bandwidth_min_ghz:g} GHz, "
                              f"with the output followers at {self.follower_a * 1e3:.2f} mA")
        self.follower_a *= FOLLOWER_STEP
        return True

    def size_predriver_loads(self, design, all_levels, typical):
        """Load resistors that fully switch the output pair at every case, and the shared drop at typical."""
        pre = design["predriver"]
        shortfall = max(levels.figures["switch_drive_min_v"] / levels.figures["switch_drive_v"]
                        for levels in all_levels)
        load = pre["load"]
        pre["load"] = self.parallel(self.ohm(load) * shortfall, load["w_um"] * load["units"], load["units"], up=True)
        common = self.flat["predriver.common_drop_v"] / typical.currents["common_a"]
        pre["common"] = self.resistor(common, pre["common"]["w_um"])

    def size_reference(self, design, all_levels):
        """Least reference fingers for the mirror's 3-sigma limit; the window's low end adds that 3 sigma."""
        tail = design["output_stage"]["tail"]
        try:
            found = mismatch.reference_fingers(
                self.devices, [levels.case for levels in all_levels], tail, design["i_ref_a"],
                self.flat["rules.tail_mismatch_3sigma"], {levels.case.name: levels.nodes["TAIL"] for levels in all_levels})
        except mismatch.MismatchError as error:
            raise SizingError(f"tail mirror: {error}") from None
        if found.fingers != tail["ref_fingers"]:
            tail["ref_fingers"] = found.fingers
            tail["rows"] = _rows(tail["ratio"] * found.fingers, self.flat["tail.rows"])
        self.mirror = found
        self.swing_min = self.flat["output.swing_vppd"] * (1 + found.three_sigma)

    def choose_tail(self, design):
        """I_MOD in the middle of its window: swing at the low rppd end, VBC at the high end."""
        tail = design["output_stage"]["tail"]

        def set_ratio(ratio):
            tail["ratio"] = ratio
            tail["rows"] = _rows(ratio * tail["ref_fingers"], self.flat["tail.rows"])

        def swing_ok(ratio):
            set_ratio(ratio)
            return min(levels.figures["swing_vppd"] for levels in self.evaluate(design)) >= self.swing_min

        def vbc_ok(ratio):
            set_ratio(ratio)
            try:
                return self.choose_replica(design, self.evaluate(design))[0] >= 0
            except (kit.LevelError, passives.PassiveError, tables.TableError):
                return False

        # least ratio for the swing: scale from the present one, then step to the edge
        set_ratio(tail["ratio"])
        least = min(levels.figures["swing_vppd"] for levels in self.evaluate(design))
        low = max(1, round(tail["ratio"] * self.swing_min / least))
        while low > 1 and swing_ok(low - 1):
            low -= 1
        for _ in range(TAIL_STEPS):
            if swing_ok(low):
                break
            low += 1
        else:
            raise SizingError(f"no tail ratio near {low} gives {self.swing_min:.3f} Vppd at every case")
        if not vbc_ok(low):
            set_ratio(low)
            _, detail = self.choose_replica(design, self.evaluate(design))
            self.window = {"low_ratio": low, "high_ratio": None}
            raise SizingError(
                f"I_MOD has no window: the least ratio for the swing ({low}) already leaves no cascode base "
                f"that holds the VBC and VCE rules ({detail})")

        # greatest ratio that a replica can still hold within the VBC and VCE rules
        high = low
        for _ in range(TAIL_STEPS):
            if not vbc_ok(high + 1):
                break
            high += 1
        else:
            raise SizingError(f"the I_MOD window's upper end lies more than {TAIL_STEPS} fingers above {low}")
        ratio = round((low + high) / 2)
        set_ratio(ratio)
        all_levels = self.evaluate(design)
        self.choose_replica(design, all_levels)
        window = {}
        for name, value in (("low", low), ("high", high)):
            set_ratio(value)
            window[f"{name}_ratio"] = value
            window[f"{name}_i_mod_a"] = self.evaluate(design, [self.typical])[0].currents["tail_a"]
        set_ratio(ratio)
        self.window = window
        return ratio

    def size_load(self, design, all_levels):
        """R_BT unit width for a conducting unit's current at every case, and its length again for its resistance."""
        load = design["output_stage"]["load"]
        width, _ = load_width(unit_currents(all_levels, load), self.flat["load.w_um"])
        if width != load["w_um"]:
            load.update(self.resistor(self.flat["output.r_bt_ohm"] * self.flat["load.units"], width))
        design["bias"]["replica"]["unit"]["w_um"] = load["w_um"]

    def choose_replica(self, design, all_levels):
        """Replica unit length that balances the margins of the rules that the output cascode base sets."""
        replica = design["bias"]["replica"]
        width = replica["unit"]["w_um"]
        shortest = passives.rppd_length(2 * passives.RPPD_HEAD_OHM_UM / width * 1.05, width, self.sheet, up=True)
        low, high = shortest, REPLICA_LONGEST_UM

        # A longer string lowers the cascode base; bisect on which side the binding rule lies
        for _ in range(REPLICA_STEPS):
            middle = (low + high) / 2
            margin, detail, wants_lower = self.replica_margin(design, all_levels, middle)
            if wants_lower:
                low = middle
            else:
                high = middle
        replica["unit"]["l_um"] = round((low + high) / 2, 2)
        margin, detail, _ = self.replica_margin(design, all_levels, replica["unit"]["l_um"])
        return margin, detail

    def replica_margin(self, design, all_levels, length):
        """Least margin of the rules that the output cascode base sets, for one replica unit length."""
        flat = self.flat
        stage = design["output_stage"]
        replica = design["bias"]["replica"]
        vbc, vce = flat["rules.vbc_max_v"], flat["rules.vce_design_v"]
        least = (math.inf, "", False)
        for levels in all_levels:
            case = levels.case
            nodes, npn = levels.nodes, levels.npn
            unit = passives.rppd_ohm(replica["unit"]["w_um"], length, case.rsh, case.temp)
            shift = case.vcc - replica["units"] * unit * levels.currents["replica_a"] - nodes["VCAS"]

            # rule, margin, and whether a lower cascode base helps it
            checks = (
                ("XOUT.XQC2 VBC", vbc - (npn["XOUT.XQC2"]["vbc"] + shift), True),
                ("XOUT.XQC1 VBC", vbc - (npn["XOUT.XQC1"]["vbc"] + shift), True),
                ("XOUT.XQS2 VBC", vbc - (npn["XOUT.XQS2"]["vbc"] - shift), False),
                ("XOUT.XQC2 VCE", vce - (npn["XOUT.XQC2"]["vce"] - shift), False),
                ("XOUT.XQC1 VCE", vce - (npn["XOUT.XQC1"]["vce"] - shift), False),
                ("XOUT.XQS2 VCE", vce - (npn["XOUT.XQS2"]["vce"] + shift), True),
                ("XOUT.XQS1 VCE", vce - (npn["XOUT.XQS1"]["vce"] + shift), True),
                ("XBIAS.XQKR VBC", vbc - (npn["XBIAS.XQKR"]["vbc"] - shift), False),
                ("XBIAS.XQKR VCE", vce - (npn["XBIAS.XQKR"]["vce"] + shift), True),
            )
            for name, margin, lower in checks:
                if margin < least[0]:
                    least = (margin, f"{name} at {case.name} with {length:.2f} um replica units", lower)
        return least

    def choose_emitters(self, design, all_levels):
        """Least emitter count, a multiple of the role's instances, that keeps each instance at or below the peak-fT
        current of its own emitters at every case."""
        changed = False
        for role, (path, names) in ROLES.items():
            count = instances(design, role)
            need = count
            for levels in all_levels:
                for name in names:
                    values = levels.npn[name]
                    share = values["ic_a"] / count
                    for nx in range(need, MAX_NX * count + 1, count):
                        if share <= self.devices.peak_current_a(levels.case, nx // count, values["vce"]):
                            break
                    else:
                        raise SizingError(
                            f"{role} ({name}) carries {share * 1e3:.2f} mA an instance at {levels.case.name}, past "
                            f"the peak-fT current of {MAX_NX} emitters; it needs more than {count} parallel "
                            "instance(s)")
                    need = max(need, nx)
            if _get(design, path) != need:
                _set(design, path, need)
                changed = True
        return changed

    # whole sizing

    def size(self):
        self.follower_a = self.flat["predriver.output_follower_a"]
        design = self.start()
        self.window = {}

        # Each evaluation while sizing starts from the last levels of its case, because the designs tried differ
        # little. The finished design is evaluated from a cold start, so its record does not hang on the order
        # of the steps
        self.warm = {}
        try:
            for passes in range(1, SIZING_PASSES + 1):
                before = json.dumps(design, sort_keys=True)
                all_levels = self.evaluate(design)
                typical = self.typical_levels(all_levels)
                self.size_sinks(design, typical)
                self.size_predriver_loads(design, all_levels, typical)
                self.choose_emitters(design, self.evaluate(design))
                self.size_reference(design, self.evaluate(design))
                self.choose_tail(design)
                self.size_load(design, self.evaluate(design))
                self.choose_followers(design, self.evaluate(design))
                if json.dumps(design, sort_keys=True) == before:
                    break
            else:
                raise SizingError(f"the sizing did not settle in {SIZING_PASSES} passes")
        finally:
            self.warm = None
        return self.conclude(design, passes)

    def conclude(self, design, passes=0):
        """Derived taps, levels in both states, bandwidth and rules of a finished design."""
        try:
            windows = taps.Search(self).settle(design)
            self.compensate(design)
        except taps.TapError as error:
            raise SizingError(str(error)) from None
        all_levels = self.evaluate(design)
        for levels in all_levels:
            levels.figures["bandwidth_ghz"] = self.bandwidths(design, [levels])[levels.case.name]
            levels.figures["bandwidth_min_ghz"] = self.bandwidth_min_ghz
        typical = self.typical_levels(all_levels)
        design["i_mod_a"] = round(typical.currents["tail_a"], 7)
        open_levels = self.evaluate_unbiased(design)
        rows = headroom_rows(all_levels + open_levels, self.config)
        infeasible = [describe(row) for row in failures(rows)]
        load = design["output_stage"]["load"]
        currents = unit_currents(all_levels, load)
        needed, case = load_width(currents, self.flat["load.w_um"])
        if needed > load["w_um"]:
            infeasible.append(f"an R_BT unit carries {currents[case]:.3f} mA at {case} on the settled taps, past "
                              f"the {passives.rppd_unit_rating_ma(load['w_um']):.3f} mA of a {load['w_um']:g} um unit")
        operating = equations(self.config)
        if operating.vcc_min_v > self.flat["output.supply_v"]:
            infeasible.append(f"the equations' least VCC of {operating.vcc_min_v:.3f} V at V_x "
                              f"{self.flat['output.v_x_v']:g} V lies above the {self.flat['output.supply_v']:g} V supply")
        window = dict(self.window, taps=windows, mirror_3sigma=self.mirror.three_sigma, mirror_case=self.mirror.case)
        return Sizing(self.config, design, operating, {lv.case.name: lv for lv in all_levels}, rows, infeasible,
                      window, passes, {lv.case.name: lv for lv in open_levels}, self.follower_a,
                      dict(self.calibration))

    def typical_levels(self, all_levels):
        return next(levels for levels in all_levels if levels.case == self.typical)


def matched_instances(sigma_max_v, temp_c):
    """Parallel instances a side that hold a pair's VBE-difference sigma, from the kit's emitter-area spread."""
    if isinstance(sigma_max_v, bool) or not isinstance(sigma_max_v, (int, float)) or not sigma_max_v > 0:
        raise SizingError(f"a matched pair's sigma must be a positive voltage, not {sigma_max_v!r}")
    single = pair_sigma_v(1, temp_c)
    return max(1, math.ceil((single / sigma_max_v) ** 2 - 1e-9))


def pair_sigma_v(instances, temp_c):
    """Sigma of the VBE difference of a pair with some parallel instances a side."""
    return kit.thermal_voltage(temp_c) * math.sqrt(2) * HBT_AREA_SIGMA / math.sqrt(instances)


# R_BT units

def unit_currents(all_levels, load):
    """Current in mA of a conducting R_BT unit at each case, from VCC to the low output over one unit."""
    found = {}
    for levels in all_levels:
        case = levels.case
        missing = [node for node in ("OUTP", "OUTN") if node not in levels.nodes]
        if missing:
            raise SizingError(f"the levels at {case.name} have no {missing[0]} node")
        low = min(levels.nodes["OUTP"], levels.nodes["OUTN"])
        found[case.name] = (case.vcc - low) / passives.rppd_ohm(load["w_um"], load["l_um"], case.rsh, case.temp) * 1e3
    return found


def load_width(currents_ma, least_um):
    """Least R_BT unit width from the configured one up whose current rating holds the worst case's current;
    returns the width and that case."""
    if isinstance(least_um, bool) or not isinstance(least_um, (int, float)) or not least_um > 0:
        raise SizingError(f"an R_BT unit's least width must be a positive length in um, not {least_um!r}")
    if not isinstance(currents_ma, dict) or not currents_ma:
        raise SizingError("no R_BT unit current was given")
    for case, current in currents_ma.items():
        if isinstance(current, bool) or not isinstance(current, (int, float)) or not current >= 0:
            raise SizingError(f"an R_BT unit's current at {case} must be a current in mA of 0 or more, not {current!r}")
    case = max(currents_ma, key=currents_ma.get)
    for step in range(LOAD_WIDTH_STEPS + 1):
        width = round(least_um + step * LOAD_WIDTH_STEP_UM, 4)
        if currents_ma[case] <= passives.rppd_unit_rating_ma(width):
            return width, case
    raise SizingError(f"an R_BT unit carries {currents_ma[case]:.3f} mA at {case}, past the rating of every width up "
                      f"to {width:g} um")


# Helpers

def _spec_min(limits, figure):
    """The least value that the limits' rows without mismatch allow a figure."""
    try:
        rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"limits file {limits} cannot be read: {error}") from None
    found = [row["min"] for row in rows if isinstance(row, dict) and row.get("figure") == figure
             and "min" in row and "samples" not in row]
    if not found:
        raise SizingError(f"limits file {limits} has no row that holds {figure} to a least value")
    return max(float(value) for value in found)


def _rows(total, count):
    count = min(count, total)
    base, extra = divmod(total, count)
    return [base + 1 if index < extra else base for index in range(count)]


def _fingers(current, per_finger):
    if per_finger <= 0:
        raise SizingError("a sink finger carries no current")
    return max(1, round(current / per_finger))


def _plate(capacitance_ff):
    side = passives.cmim_side(capacitance_ff)
    return {"w_um": side, "l_um": side}


def instances(design, role):
    """Parallel instances a side of an npn13G2 role; a role without a count in the record is one instance."""
    return _get(design, INSTANCES[role]) if role in INSTANCES else 1


def _get(design, path):
    value = design
    for part in path:
        value = value[part]
    return value


def _set(design, path, value):
    for part in path[:-1]:
        design = design[part]
    design[path[-1]] = value


# Record and report

def _rounded(value, digits=5):
    if isinstance(value, float):
        return float(f"{value:.{digits}g}") if value else 0.0
    if isinstance(value, dict):
        return {key: _rounded(item, digits) for key, item in value.items()}
    if isinstance(value, list):
        return [_rounded(item, digits) for item in value]
    return value


def record(sizing, command, closed=None):
    """The design record: the sizes the netlist and layout read, the sizer's figures and the loop's."""
    flat = sizing.config["_flat"]
    design = copy.deepcopy(sizing.design)
    typical = sizing.levels[flat["typical"]]
    supply = typical.currents["supply_a"]
    source = Path(sizing.config["_path"]).resolve()
    source = str(source.relative_to(ROOT)) if source.is_relative_to(ROOT) else str(source)
    found = {
        "about": (f"Design record of {flat['design']}, generated by `{command}` from {source} and "
                  "the characterisation tables; change the configuration and run it again rather than editing this "
                  "file. " + (f"The closed loop held it to its first prediction in {closed['passes']} ngspice "
                              "passes at the typical corner." if closed else
                              "The closed loop has not run on it, so passes is 0.")),
        "generated_by": command,
        "config": source,
    }
    found.update(design)
    found.update({
        "i_bias_a": _rounded(sizing.operating.i_bias_a),
        "r_dummy_ohm": None,
        "power_w": _rounded(supply * flat["output.supply_v"]),
        "passes": 0,
        "sizing": _rounded({
            "equations": {"i_mod_a": sizing.operating.i_mod_a, "i_bias_a": sizing.operating.i_bias_a,
                          "vcc_min_v": sizing.operating.vcc_min_v, "p_dc_w": sizing.operating.p_dc_w},
            "i_mod_window_a": [sizing.window["low_i_mod_a"], sizing.window["high_i_mod_a"]],
            "mirror_3sigma": {"value": sizing.window["mirror_3sigma"], "case": sizing.window["mirror_case"],
                              "limit": flat["rules.tail_mismatch_3sigma"]},
            "ratio_window": [sizing.window["low_ratio"], sizing.window["high_ratio"]],
            "supply_current_a": supply,
            "bandwidth_hz": {levels.case.name: levels.figures["bandwidth_ghz"] * 1e9 for levels in sizing.levels.values()},
            "output_follower_a": sizing.follower_a,
            "calibration": sizing.calibration,
            "emitters": {role: {"nx": _get(design, path), "instances": instances(design, role)}
                         for role, (path, _) in ROLES.items()},
            "taps": sizing.window["taps"],
            "levels_typical": {name: value for name, value in sorted(typical.nodes.items())},
            "sizing_passes": sizing.passes,
        }),
        "headroom": [_rounded({"device": row.device, "quantity": row.quantity, "value": row.value,
                               "limit": row.limit, "margin": row.margin, "case": row.case})
                     for row in sorted(worst(biased_rows(sizing.rows)), key=lambda row: (row.device, row.quantity))],
        "headroom_unbiased": [_rounded({"device": row.device, "quantity": row.quantity, "value": row.value,
                                        "limit": row.limit, "margin": row.margin, "case": row.case})
                              for row in sorted(worst(unbiased_rows(sizing.rows)),
                                                key=lambda row: (row.device, row.quantity))],
    })
    if closed:
        found.update(closed)
    records.check(found, "sized record")
    return found


def report(sizing):
    """Lines that print the sizing and the headroom table."""
    flat = sizing.config["_flat"]
    design = sizing.design
    typical = sizing.levels[flat["typical"]]
    operating = sizing.operating
    stage, pre, bias = design["output_stage"], design["predriver"], design["bias"]
    currents = unit_currents(sizing.levels.values(), stage["load"])
    heaviest = max(currents, key=currents.get)
    lines = [
        f"equations ({flat['configuration']}): I_MOD {operating.i_mod_a * 1e3:.2f} mA, "
        f"I_BIAS {operating.i_bias_a * 1e3:.2f} mA, least VCC {operating.vcc_min_v:.3f} V at V_x "
        f"{flat['output.v_x_v']:.2f} V, P_DC {operating.p_dc_w * 1e3:.1f} mW",
        f"tail mirror 3 sigma {sizing.window['mirror_3sigma']:.2%} at {sizing.window['mirror_case']} with "
        f"{stage['tail']['ref_fingers']} reference finger(s), at most {flat['rules.tail_mismatch_3sigma']:.0%}",
        f"I_MOD window {sizing.window['low_i_mod_a'] * 1e3:.2f} to {sizing.window['high_i_mod_a'] * 1e3:.2f} mA "
        f"(tail ratio {sizing.window['low_ratio']} to {sizing.window['high_ratio']}); chosen ratio "
        f"{stage['tail']['ratio']}, I_MOD {design['i_mod_a'] * 1e3:.2f} mA at {flat['typical']}",
        f"bandwidth {min(levels.figures['bandwidth_ghz'] for levels in sizing.levels.values()):.2f} GHz at least "
        f"(at least {sizing.levels[flat['typical']].figures['bandwidth_min_ghz']:g}), "
        f"{typical.figures['bandwidth_ghz']:.2f} GHz at {flat['typical']}; output followers "
        f"{sizing.follower_a * 1e3:.2f} mA",
        f"supply current {typical.currents['supply_a'] * 1e3:.2f} mA, power "
        f"{typical.currents['supply_a'] * flat['output.supply_v'] * 1e3:.1f} mW at {flat['typical']}",
        f"loads: R_BT {stage['load']['units']} x {stage['load']['unit_ohm']:g} ohm rppd in parallel "
        f"({stage['load']['w_um']:g} x {stage['load']['l_um']:g} um); predriver loads {pre['load']['units']} x "
        f"{pre['load']['w_um']:g} x {pre['load']['l_um']:g} um in parallel, shared drop {pre['common']['w_um']:g} x "
        f"{pre['common']['l_um']:g} um; replica {bias['replica']['units']} x {bias['replica']['unit']['w_um']:g} x "
        f"{bias['replica']['unit']['l_um']:g} um on {bias['replica']['sink_fingers']} fingers",
        f"R_BT unit current {currents[heaviest]:.3f} mA at most ({heaviest}), rated "
        f"{passives.rppd_unit_rating_ma(stage['load']['w_um']):.3f} mA with "
        f"{passives.rppd_contact_cuts(stage['load']['w_um'])} Via1 cuts a contact",
        f"sinks: tail {stage['tail']['ratio']} x {stage['tail']['finger_w_um']:g}/{stage['tail']['l_um']:g} um "
        f"fingers in rows {stage['tail']['rows']}; input followers {pre['input_follower']['sink_fingers']}, pair "
        f"{pre['pair']['sink_fingers']}, output followers {pre['output_follower']['sink_fingers']} fingers",
        "",
        f"{'npn13G2 role':<18} {'Nx':>3} {'inst':>4} {'Ic (mA)':>8} {'peak-fT Ic (mA)':>16}  case",
    ]
    for role, (path, names) in ROLES.items():
        current = max(((levels.npn[name]["ic_a"], levels.npn[name]["peak_a"], levels.case.name)
                       for levels in sizing.levels.values() for name in names),
                      key=lambda item: item[0] / item[1])
        lines.append(f"{role:<18} {_get(design, path):>3} {instances(design, role):>4} {current[0] * 1e3:>8.3f} "
                     f"{current[1] * 1e3:>16.3f}  {current[2]}")
    for title, rows in (("with the reference current", biased_rows(sizing.rows)),
                        ("with IBIAS open (unbiased)", unbiased_rows(sizing.rows))):
        lines += ["", f"{'device':<12} {'quantity':<14} {'worst':>8} {'limit':>8} {'margin':>8}  case, {title}"]
        for row in sorted(worst(rows), key=lambda row: (row.device, row.quantity)):
            sense = "<=" if row.kind == "max" else ">="
            lines.append(f"{row.device:<12} {row.quantity:<14} {row.value:>8.3f} {sense}{row.limit:>6.3f} "
                         f"{row.margin:>8.3f}  {row.case}")
    tightest = min(sizing.rows, key=lambda row: row.margin)
    lines.append(f"tightest margin: {describe(tightest)} (margin {tightest.margin:.3f})")
    lines += ["", "output stack at each case: VCC = R_BT drop + cascode VCE + switch VCE + tail VDS"]
    for levels in sizing.levels.values():
        nodes, npn = levels.nodes, levels.npn
        drop = nodes["VCC"] - nodes["OUTN"]
        terms = (drop, npn["XOUT.XQC2"]["vce"], npn["XOUT.XQS2"]["vce"], nodes["TAIL"])
        lines.append(f"  {levels.case.name:<22} {levels.case.vcc:.3f} = " + " + ".join(f"{term:.3f}" for term in terms)
                     + f"  (tail VDS margin {nodes['TAIL'] - flat['rules.sink_vds_min_v']:+.3f})")
    lines += ["", "divider taps, each in the middle of the range over which the rules that follow it hold in both "
              f"states (configured {', '.join(f'{value:.3f}' for value in flat['bias.taps_v'])} V)"]
    for tap, window in sizing.window["taps"].items():
        open_level = sizing.unbiased[flat["typical"]].nodes[tap]
        span = "no range" if window["low_v"] > window["high_v"] else "in"
        lines.append(f"  {tap:<4} {window['tap_v']:.3f} V ({typical.nodes[tap]:.3f} V loaded, {open_level:.3f} V unbiased "
                     f"at {flat['typical']}) {span} {window['low_v']:.3f} ({window['low_set_by']}) to "
                     f"{window['high_v']:.3f} V ({window['high_set_by']})")
    return lines


def dumps(value, indent=0):
    """JSON with every short object or list of plain values kept on one line."""
    one_line = json.dumps(value)
    plain = lambda item: not isinstance(item, (dict, list))
    items = value.values() if isinstance(value, dict) else value if isinstance(value, list) else ()
    if not isinstance(value, (dict, list)) or (all(plain(item) for item in items) and len(one_line) + indent <= 110):
        return one_line
    pad, inner = " " * indent, " " * (indent + 2)
    if isinstance(value, dict):
        body = [f'{inner}{json.dumps(key)}: {dumps(item, indent + 2)}' for key, item in value.items()]
        return "{\n" + ",\n".join(body) + f"\n{pad}}}"
    body = [f"{inner}{dumps(item, indent + 2)}" for item in value]
    return "[\n" + ",\n".join(body) + f"\n{pad}]"
