"""DC levels of the driver from the characterisation tables"""

import bisect
import math
import re
import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import tables
from .characterise import EMITTER_LENGTH_UM, VCE_VALUES
from .passives import rppd_ohm
from .simulate import CORNER_FILES, models_folder

BOLTZMANN_OVER_Q = 8.617333e-5

MOS_DEVICE = "sg13_lv_nmos"
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap", "hbt"}
LOW_FIT_POINTS = 8
OFF_STEPS = 50
OFF_LOWEST = math.log(1e-18)


class LevelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    mos: str
    hbt: str
    rsh: float
    temp: float
    vcc: float


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


# Kit resistors and capacitors

def rppd_sheets():
    """Sheet resistance of rppd in each cornerRES section, read from the kit."""
    text = (models_folder() / CORNER_FILES["res"]).read_text()
    sheets = {}
    section = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            section = words[1].lower()
        match = re.match(r"\s*\.param\s+rsh_rppd\s*=\s*([0-9.eE+-]+)", line)
        if match and section:
            sheets[section] = float(match.group(1))
    for wanted in ("res_typ", "res_bcs", "res_wcs"):
        if wanted not in sheets:
            raise LevelError(f"{CORNER_FILES['res']} gives no rsh_rppd for {wanted}")
    return sheets


# Devices read from the tables

class Devices:
    def __init__(self, folder=None):
        self.folder = folder
        self._ft = {}
        self._mos = {}

    def ft(self, corner):
        if corner not in self._ft:
            self._ft[corner] = tables.load_ft(corner, self.folder)
        return self._ft[corner]

    def mos(self, corner):
        if corner not in self._mos:
            self._mos[corner] = tables.load_mos(corner, self.folder)
        return self._mos[corner]

    def npn(self, case, nx, ic_a, vce):
        """VBE and beta of an npn13G2 at a collector current, read at the current to nine significant digits and
        VCE to 0.1 mV, which are also the cache's key."""
        return _npn(self, case.hbt, case.temp, nx, _nine_digits(ic_a), math.floor(vce * 1e4 + 0.5) / 1e4)

    def peak_current_a(self, case, nx, vce):
        """Collector current at peak fT, read at the nearest swept VCE at or below the device's."""
        return _peak_current_a(self, case.hbt, case.temp, nx, _vce_at_or_below(vce))

    def reference_vgs(self, case, mirror, current_a):
        return _reference_vgs(self, case.mos, case.temp, mirror["l_um"], mirror["finger_w_um"],
                              mirror["ref_fingers"], round(current_a, 12))

    def sink_a(self, case, mirror, fingers, vgs, vds):
        """Drain current of a mirror output of some fingers."""
        if vds <= 0:
            return 0.0
        grid = self.mos(case.mos).sweep(MOS_DEVICE, mirror["l_um"], mirror["finger_w_um"], case.temp)
        return grid.density(vgs, min(vds, grid.top_vds)) * 1e-6 * mirror["finger_w_um"] * fingers


def _nine_digits(value):
    """A current to nine significant digits, as float(f"{value:.9g}") gives it, by arithmetic where the power of
    ten is exact and the value lies clear of a half step."""
    if 1e-14 <= value < 1e6:
        scale = _POWERS[8 - math.floor(math.log10(value))]
        scaled = value * scale
        if 1e8 <= scaled < 1e9 and abs(scaled % 1 - 0.5) > 1e-6:
            return round(scaled) / scale
    return float(f"{value:.9g}")


_POWERS = {exponent: 10.0 ** exponent for exponent in range(2, 23)}


@lru_cache(maxsize=4096)
def _peak_current_a(devices, hbt, temp, nx, vce):
    return devices.ft(hbt).peak(temp, vce, nx).density_ma_per_um * nx * EMITTER_LENGTH_UM * 1e-3


def _vce_at_or_below(vce):
    return VCE_VALUES[max(bisect.bisect_right(VCE_VALUES, vce + 1e-9) - 1, 0)]


@lru_cache(maxsize=200000)
def _npn(devices, hbt, temp, nx, ic_a, vce):
    # Outside the swept VCE the nearest sweep is read, because VBE moves only by the Early effect
    vce = min(max(vce, VCE_VALUES[0]), VCE_VALUES[-1])
    lower = _vce_at_or_below(vce)
    above = bisect.bisect_left(VCE_VALUES, vce - 1e-9)
    upper = VCE_VALUES[above] if above < len(VCE_VALUES) else lower
    if upper == lower:
        return _npn_at(devices, hbt, temp, nx, ic_a, lower)

    # Blend VBE and beta read at the two swept VCE values; the tables refuse a blended read past the
    # fT peak, which holds for fT and the capacitances but not for these two
    fraction = (vce - lower) / (upper - lower)
    vbe_low, beta_low = _npn_at(devices, hbt, temp, nx, ic_a, lower)
    vbe_high, beta_high = _npn_at(devices, hbt, temp, nx, ic_a, upper)
    return vbe_low + fraction * (vbe_high - vbe_low), beta_low + fraction * (beta_high - beta_low)


def _npn_at(devices, hbt, temp, nx, ic_a, vce):
    sweep = _sweep(devices, hbt, temp, nx, vce)
    if ic_a <= 0:
        raise LevelError(f"an npn13G2 current of {ic_a:g} A has no VBE")
    vbes, betas = sweep.vbes, sweep.betas
    if ic_a < sweep.first:
        slope, offset, ohmic = sweep.low_end
        return float(slope * thermal_voltage(temp) * math.log(ic_a) + offset + ohmic * ic_a), betas[0]
    if ic_a > sweep.top:
        raise LevelError(f"{ic_a * 1e3:.4g} mA lies past the sweep's {sweep.last * 1e3:.4g} mA at Nx={nx}")

    # numpy.interp in log current, in its own order of operations, for both at once
    position = math.log(ic_a)
    logs = sweep.logs
    if position >= logs[-1]:
        return vbes[-1], betas[-1]
    index = bisect.bisect_right(logs, position) - 1
    if logs[index] == position:
        return vbes[index], betas[index]
    span, offset = logs[index + 1] - logs[index], position - logs[index]
    return ((vbes[index + 1] - vbes[index]) / span * offset + vbes[index],
            (betas[index + 1] - betas[index]) / span * offset + betas[index])


@dataclass(frozen=True)
class Sweep:
    rising: bool
    first: float
    last: float
    top: float
    logs: list
    vbes: list
    betas: list
    low_end: tuple


@lru_cache(maxsize=4096)
def _sweep(devices, hbt, temp, nx, vce):
    """Collector current, VBE and beta along one swept VCE, interpolated in temperature and Nx, and the
    low-current fit."""
    curve = devices.ft(hbt).curve(temp, vce, nx)
    currents, vbes = curve["ic_ma"] * 1e-3, curve["vbe_v"]

    # Below the sweep VBE follows n VT ln(I) + offset + R I fitted to its lowest points; the ohmic term
    # matters, because the lowest point already carries a few mV across the emitter and base resistance
    points = slice(0, LOW_FIT_POINTS)
    matrix = np.vstack([thermal_voltage(temp) * np.log(currents[points]), np.ones(LOW_FIT_POINTS),
                        currents[points]]).T
    fit = np.linalg.lstsq(matrix, vbes[points], rcond=None)[0]
    rising = bool(np.all(np.diff(vbes) > 0))
    return Sweep(rising, float(currents[0]), float(currents[-1]), float(currents[-1] * tables.END_MARGIN),
                 np.log(currents).tolist(), vbes.tolist(), curve["beta"].tolist(), tuple(float(value) for value in fit))


@lru_cache(maxsize=4096)
def _reference_vgs(devices, mos, temp, l_um, finger_w_um, fingers, current_a):
    table = devices.mos(mos)
    return table.diode_vgs(MOS_DEVICE, l_um, finger_w_um, temp, current_a * 1e6, finger_w_um * fingers)


# Corners

def cases(limits_path, sheets=None):
    """Every corner of the locked limits at its own rppd sheet and at both ends of the tolerance."""
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except FileNotFoundError:
        raise LevelError(f"limits file {limits_path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise LevelError(f"limits file {limits_path} is not valid TOML: {error}") from None
    corners = limits.get("corner")
    if not isinstance(corners, list) or not corners:
        raise LevelError(f"limits file {limits_path} names no corners")
    sheets = sheets or rppd_sheets()
    found = []
    for corner in corners:
        unknown = sorted(set(corner) - CORNER_KEYS) if isinstance(corner, dict) else ["(not a table)"]
        if unknown:
            raise LevelError(f"limits file {limits_path} has a corner with an unknown key {unknown[0]}")
        try:
            name, process, vcc, temp = corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"])
        except (KeyError, TypeError, ValueError):
            raise LevelError(f"limits file {limits_path} has a garbled corner {corner!r}") from None
        hbt = f"hbt_{corner.get('hbt', 'typ')}"
        own = sheets.get(f"res_{corner.get('res', 'typ')}")
        if own is None:
            raise LevelError(f"corner {name} names an rppd section the kit does not have")
        for suffix, sheet in (("", own), ("/rppd_low", sheets["res_bcs"]), ("/rppd_high", sheets["res_wcs"])):
            if suffix and math.isclose(sheet, own):
                continue
            found.append(Case(name + suffix, name, f"mos_{process}", hbt, sheet, temp, vcc))
    return found


# The driver, one input state

PASSES = 30
SETTLED_V = 1e-5
UNBIASED = "unbiased"


@dataclass
class Levels:
    case: Case
    nodes: dict = field(default_factory=dict)
    npn: dict = field(default_factory=dict)
    mos: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    biased: bool = True

    @property
    def label(self):
        """The case's name, with the state appended while no reference current flows."""
        return self.case.name if self.biased else f"{self.case.name}/{UNBIASED}"


def _resistor(case, part):
    """A part's resistance at a case, its units in parallel where it has several."""
    return rppd_ohm(part["w_um"], part["l_um"], case.rsh, case.temp) / part.get("units", 1)


class Driver:
    """DC levels of the driver with INP high, from a design record's sizes."""

    def __init__(self, devices, design, configuration):
        self.devices = devices
        self.design = design
        self.config = configuration

    @property
    def coupling(self):
        return "AC" if self.design["configuration"].endswith("_ac") else "DC"

    def evaluate(self, case, passes=PASSES, biased=True, start=None):
        """Repeat the levels until every node settles; base currents and VCE come from the pass before, or for the
        first pass from the levels of a nearby design where they are given."""
        once = self._once if biased else self._once_unbiased
        self.ohms = self._resistances(case)
        previous = start
        for _ in range(passes):
            levels = once(case, previous)
            if previous is not None and _settled(levels.nodes, previous.nodes):
                return levels
            previous = levels
        raise LevelError(f"{levels.label}: the driver's levels did not settle in {passes} passes")

    def _resistances(self, case):
        """Every resistor of the design at a case, by its place in the record."""
        stage, pre, bias = self.design["output_stage"], self.design["predriver"], self.design["bias"]
        found = {name: _resistor(case, pre[name]) for name in ("common", "load", "series", "collector", "hold")}
        found.update(pair_bleed=_resistor(case, pre["pair"]["bleed"]), tail_bleed=_resistor(case, stage["bleed"]),
                     r_bt=_resistor(case, stage["load"]),
                     replica_bleed=_resistor(case, bias["replica"]["bleed"]),
                     replica_unit=_resistor(case, bias["replica"]["unit"]), divider=_resistor_list(case, bias["divider"]))
        return found

    def _once(self, case, previous):
        design, config = self.design, self.config
        stage, pre, bias = design["output_stage"], design["predriver"], design["bias"]
        mirror = stage["tail"]
        levels = Levels(case)
        nodes, currents = levels.nodes, levels.currents
        earlier = previous or Levels(case)
        vcc = case.vcc

        def hbt(name, nx, ic, vc_guess):
            """VBE and beta, at the VCE of the pass before."""
            vce = earlier.npn.get(name, {}).get("vce", vc_guess)
            return self.devices.npn(case, nx, ic, vce)

        def npn(name, vc, vb, ve, ic, beta):
            levels.npn[name] = {"vc": vc, "vb": vb, "ve": ve, "ic_a": ic, "beta": beta, "vce": vc - ve, "vbc": vb - vc}

        # reference and divider taps
        half = config["input_swing_vppd"] / 4
        inp, inn = config["input_cm_v"] + half, config["input_cm_v"] - half
        vgs = self.devices.reference_vgs(case, mirror, design["i_ref_a"])
        nodes.update(VCC=vcc, INP=inp, INN=inn, IREF=vgs)
        levels.mos["XOUT.XMR"] = _mos(vgs, vgs)
        taps = self._divider(case, earlier.currents.get("tap_base_a", {}), inp, inn)
        nodes.update(taps)
        tap_base = dict.fromkeys(taps, 0.0)

        # sink stacks: an npn13G2 cascode on a tap over an NMOS sink
        def sink_stack(cascode, sink_name, fingers, tap, nx, bleed_ohm=None):
            ie = earlier.currents.get(f"{sink_name}_a")
            if ie is None:
                ie = self.devices.sink_a(case, mirror, fingers, vgs, 0.4)
            vbe, beta = hbt(cascode, nx, ie * _alpha(200.0), 0.7)
            emitter = nodes[tap] - vbe
            ie = self.devices.sink_a(case, mirror, fingers, vgs, emitter) + (emitter / bleed_ohm if bleed_ohm else 0.0)
            currents[f"{sink_name}_a"] = ie
            levels.mos[sink_name] = _mos(vgs, emitter)
            tap_base[tap] += ie / (beta + 1)
            return emitter, ie * _alpha(beta), beta

        # input followers
        follower_in = {}
        for side, vin in (("P", inp), ("N", inn)):
            emitter_k, ic_k, beta_k = sink_stack(f"XPRE.XQKI{side}", f"XPRE.XMKI{side}",
                                                 pre["input_follower"]["sink_fingers"], "VTI", pre["sink_cascode"]["nx"])
            pair_base = earlier.currents.get(f"pair_base_{side}_a", 0.0)
            ie = ic_k + pair_base
            vbe, beta = hbt(f"XPRE.XQI{side}", pre["input_follower"]["nx"], ie * _alpha(200.0), 1.0)
            emitter = vin - vbe
            npn(f"XPRE.XQI{side}", vcc, vin, emitter, ie * _alpha(beta), beta)
            npn(f"XPRE.XQKI{side}", emitter, nodes["VTI"], emitter_k, ic_k, beta_k)
            nodes[f"EI{side}"] = emitter

        # predriver pair, INP high steers its tail into XQ1
        ie_pair = earlier.currents.get("pair_tail_a", config["pair_a"])
        vbe_on, beta_on = hbt("XPRE.XQ1", pre["pair"]["nx"], ie_pair * _alpha(200.0), 0.8)
        ptail = nodes["EIP"] - vbe_on
        ie_pair = self.devices.sink_a(case, mirror, pre["pair"]["sink_fingers"], vgs, ptail) \
            + ptail / self.ohms["pair_bleed"]
        currents["pair_tail_a"] = ie_pair
        levels.mos["XPRE.XMT"] = _mos(vgs, ptail)
        nodes["PTAIL"] = ptail
        ic_on = ie_pair * _alpha(beta_on)
        ic_off = _off_current(self.devices, case, pre["pair"]["nx"], nodes["EIN"] - ptail)
        currents["pair_base_P_a"], currents["pair_base_N_a"] = ic_on / beta_on, ic_off / beta_on

        # predriver cascodes on VCP
        vcp = nodes["VCP"]
        vbe_c1, beta_c1 = hbt("XPRE.XQC1", pre["cascode"]["nx"], ic_on, 0.8)
        vbe_c2, beta_c2 = self.devices.npn(case, pre["cascode"]["nx"], ic_off, 0.8)
        ca1, ca2 = vcp - vbe_c1, vcp - vbe_c2
        ic_c1, ic_c2 = ic_on * _alpha(beta_c1), ic_off * _alpha(beta_c2)
        tap_base["VCP"] += ic_on / (beta_c1 + 1) + ic_off / (beta_c2 + 1)

        # loads under the shared common-mode drop
        follower_base = {side: earlier.currents.get(f"follower_base_{side}_a", 0.0) for side in "PN"}
        loads = _predriver_loads(self.ohms, vcc, ic_c2 + follower_base["P"], ic_c1 + follower_base["N"])
        nodes.update(CM=loads["CM"], LP=loads["LP"], LN=loads["LN"], CA1=ca1, CA2=ca2)
        npn("XPRE.XQ1", ca1, nodes["EIP"], ptail, ic_on, beta_on)
        npn("XPRE.XQ2", ca2, nodes["EIN"], ptail, ic_off, beta_on)
        npn("XPRE.XQC1", loads["LN"], vcp, ca1, ic_c1, beta_c1)
        npn("XPRE.XQC2", loads["LP"], vcp, ca2, ic_c2, beta_c2)
        currents["common_a"] = (vcc - loads["CM"]) / self.ohms["common"]

        # output followers drive the switch bases through the series resistors
        series = self.ohms["series"]
        collector = self.ohms["collector"]
        switch_base = {"P": earlier.currents.get("switch_base_on_a", 0.0), "N": 0.0}
        for side, load in (("P", "LP"), ("N", "LN")):
            emitter_k, ic_k, beta_k = sink_stack(f"XPRE.XQKO{side}", f"XPRE.XMKO{side}",
                                                 pre["output_follower"]["sink_fingers"], "VTF", pre["sink_cascode"]["nx"])
            ie = ic_k + switch_base[side]
            vbe, beta = hbt(f"XPRE.XQF{side}", pre["output_follower"]["nx"], ie * _alpha(200.0), 1.2)
            ic = ie * _alpha(beta)
            emitter = nodes[load] - vbe
            fc = vcc - collector * ic
            npn(f"XPRE.XQF{side}", fc, nodes[load], emitter, ic, beta)
            npn(f"XPRE.XQKO{side}", emitter, nodes["VTF"], emitter_k, ic_k, beta_k)
            nodes[f"EO{side}"], nodes[f"FC{side}"] = emitter, fc
            nodes[f"SW{side}"] = emitter - series * switch_base[side]
            currents[f"follower_base_{side}_a"] = ic / beta
            currents[f"follower_{side}_a"] = ic

        # output stage, SWP high steers the tail into XQS2 and OUTN
        # A switch side drawn as parallel instances is read as one device of the record's total nx
        ie_tail = earlier.currents.get("tail_a", design["i_mod_a"])
        vbe_s, beta_s = hbt("XOUT.XQS2", stage["switch"]["nx"], ie_tail * _alpha(200.0), 0.8)
        tail = nodes["SWP"] - vbe_s
        mirror_a = self.devices.sink_a(case, mirror, sum(mirror["rows"]), vgs, tail)
        ie_tail = mirror_a + tail / self.ohms["tail_bleed"]
        currents.update(tail_a=ie_tail, tail_mirror_a=mirror_a, switch_base_on_a=ie_tail / (beta_s + 1))
        levels.mos["XOUT.XMT"] = _mos(vgs, tail)
        nodes["TAIL"] = tail
        ic_s2 = ie_tail * _alpha(beta_s)
        ic_s1 = _off_current(self.devices, case, stage["switch"]["nx"], nodes["SWN"] - tail)
        vcas = earlier.nodes.get("VCAS", vcc - 0.5)
        vbe_k2, beta_k2 = hbt("XOUT.XQC2", stage["cascode"]["nx"], ic_s2, 0.6)
        vbe_k1, beta_k1 = self.devices.npn(case, stage["cascode"]["nx"], ic_s1, 0.6)
        cn, cp = vcas - vbe_k2, vcas - vbe_k1
        ic_k2, ic_k1 = ic_s2 * _alpha(beta_k2), ic_s1 * _alpha(beta_k1)
        outputs = self.output_network(case, {"OUTN": ic_k2, "OUTP": ic_k1})
        nodes.update(outputs, CP=cp, CN=cn)
        npn("XOUT.XQS2", cn, nodes["SWP"], tail, ic_s2, beta_s)
        npn("XOUT.XQS1", cp, nodes["SWN"], tail, ic_s1, beta_s)
        npn("XOUT.XQC2", outputs["OUTN"], vcas, cn, ic_k2, beta_k2)
        npn("XOUT.XQC1", outputs["OUTP"], vcas, cp, ic_k1, beta_k1)
        cascode_base = ic_s2 / (beta_k2 + 1) + ic_s1 / (beta_k1 + 1)

        # replica string sets the output cascode base
        replica = bias["replica"]
        emitter_r, ic_r, beta_r = sink_stack("XBIAS.XQKR", "XBIAS.XMKR", replica["sink_fingers"], "VTR",
                                             replica["cascode_nx"], self.ohms["replica_bleed"])
        string = replica["units"] * self.ohms["replica_unit"]
        currents["replica_a"] = ic_r + cascode_base
        nodes["VCAS"] = vcc - string * currents["replica_a"]
        npn("XBIAS.XQKR", nodes["VCAS"], nodes["VTR"], emitter_r, ic_r, beta_r)
        currents["tap_base_a"] = tap_base

        # figures
        divider = self.ohms["divider"]
        currents["divider_a"] = (vcc - nodes["VCP"]) / divider[0]
        currents["supply_a"] = (
            levels.npn["XPRE.XQIP"]["ic_a"] + levels.npn["XPRE.XQIN"]["ic_a"] + currents["common_a"]
            + currents["follower_P_a"] + currents["follower_N_a"] + ic_k1 + ic_k2 + currents["replica_a"]
            + currents["divider_a"] + design["i_ref_a"])
        r_bt = self.ohms["r_bt"]
        r_l = design["r_l_ohm"]
        levels.figures["swing_vppd"] = 2 * (ic_k2 - ic_k1) * r_bt * r_l / (2 * r_bt + r_l)
        levels.figures["switch_drive_v"] = nodes["SWP"] - nodes["SWN"]
        levels.figures["switch_drive_min_v"] = _full_switching(
            self.devices, case, stage["switch"]["nx"], ic_s2, levels.npn["XOUT.XQS2"]["vce"],
            levels.npn["XOUT.XQS1"]["vce"], config["off_fraction"])
        levels.figures["supply_ma"] = currents["supply_a"] * 1e3
        return levels

    def _once_unbiased(self, case, previous):
        """One pass with IBIAS open: every sink leaks at VGS 0, the bleeds carry the tails, and both inputs sit at
        the common mode, so both sides of every pair conduct."""
        design, config = self.design, self.config
        stage, pre, bias = design["output_stage"], design["predriver"], design["bias"]
        mirror = stage["tail"]
        levels = Levels(case, biased=False)
        nodes, currents = levels.nodes, levels.currents
        earlier = previous or Levels(case, biased=False)
        vcc = case.vcc

        def hbt(name, nx, ic, vc_guess):
            vce = earlier.npn.get(name, {}).get("vce", vc_guess)
            return self.devices.npn(case, nx, ic, vce)

        def npn(name, vc, vb, ve, ic, beta):
            levels.npn[name] = {"vc": vc, "vb": vb, "ve": ve, "ic_a": ic, "beta": beta, "vce": vc - ve, "vbc": vb - vc}

        def leak(fingers, vds):
            return self.devices.sink_a(case, mirror, fingers, 0.0, vds)

        # reference off, inputs at the common mode, divider taps nearly unloaded
        common = config["input_cm_v"]
        nodes.update(VCC=vcc, INP=common, INN=common, IREF=0.0)
        levels.mos["XOUT.XMR"] = _mos(0.0, 0.0)
        taps = self._divider(case, earlier.currents.get("tap_base_a", {}), common, common)
        nodes.update(taps)
        tap_base = dict.fromkeys(taps, 0.0)

        # sink stacks: the cascode carries the sink's leakage and any bleed
        def sink_stack(cascode, sink_name, node, fingers, tap, nx, bleed_ohm=None):
            ie = earlier.currents.get(f"{sink_name}_a")
            if ie is None:
                ie = leak(fingers, 0.5) + (0.5 / bleed_ohm if bleed_ohm else 0.0)
            vbe, beta = hbt(cascode, nx, ie * _alpha(200.0), 0.7)
            emitter = nodes[tap] - vbe
            ie = leak(fingers, emitter) + (emitter / bleed_ohm if bleed_ohm else 0.0)
            currents[f"{sink_name}_a"] = ie
            levels.mos[sink_name] = _mos(0.0, emitter)
            nodes[node] = emitter
            tap_base[tap] += ie / (beta + 1)
            return emitter, ie * _alpha(beta), beta

        # input followers
        for side in "PN":
            emitter_k, ic_k, beta_k = sink_stack(f"XPRE.XQKI{side}", f"XPRE.XMKI{side}", f"SI{side}",
                                                 pre["input_follower"]["sink_fingers"], "VTI", pre["sink_cascode"]["nx"])
            ie = ic_k + earlier.currents.get(f"pair_base_{side}_a", 0.0)
            vbe, beta = hbt(f"XPRE.XQI{side}", pre["input_follower"]["nx"], ie * _alpha(200.0), 1.0)
            emitter = common - vbe
            npn(f"XPRE.XQI{side}", vcc, common, emitter, ie * _alpha(beta), beta)
            npn(f"XPRE.XQKI{side}", emitter, nodes["VTI"], emitter_k, ic_k, beta_k)
            nodes[f"EI{side}"] = emitter

        # predriver pair, each side half of the bleed
        bleed = self.ohms["pair_bleed"]
        ie_pair = earlier.currents.get("pair_tail_a", (nodes["EIP"] - 0.8) / bleed)
        vbe_pair, beta_pair = hbt("XPRE.XQ1", pre["pair"]["nx"], ie_pair / 2 * _alpha(200.0), 0.6)
        ptail = nodes["EIP"] - vbe_pair
        ie_pair = leak(pre["pair"]["sink_fingers"], ptail) + ptail / bleed
        currents["pair_tail_a"] = ie_pair
        levels.mos["XPRE.XMT"] = _mos(0.0, ptail)
        nodes["PTAIL"] = ptail
        ic_pair = ie_pair / 2 * _alpha(beta_pair)
        currents["pair_base_P_a"] = currents["pair_base_N_a"] = ic_pair / beta_pair

        # predriver cascodes on VCP
        vbe_c, beta_c = hbt("XPRE.XQC1", pre["cascode"]["nx"], ic_pair, 1.0)
        cascode_emitter = nodes["VCP"] - vbe_c
        ic_c = ic_pair * _alpha(beta_c)
        tap_base["VCP"] += 2 * ic_pair / (beta_c + 1)

        # loads under the shared common-mode drop
        follower_base = {side: earlier.currents.get(f"follower_base_{side}_a", 0.0) for side in "PN"}
        loads = _predriver_loads(self.ohms, vcc, ic_c + follower_base["P"], ic_c + follower_base["N"])
        nodes.update(CM=loads["CM"], LP=loads["LP"], LN=loads["LN"], CA1=cascode_emitter, CA2=cascode_emitter)
        npn("XPRE.XQ1", cascode_emitter, nodes["EIP"], ptail, ic_pair, beta_pair)
        npn("XPRE.XQ2", cascode_emitter, nodes["EIN"], ptail, ic_pair, beta_pair)
        npn("XPRE.XQC1", loads["LN"], nodes["VCP"], cascode_emitter, ic_c, beta_c)
        npn("XPRE.XQC2", loads["LP"], nodes["VCP"], cascode_emitter, ic_c, beta_c)
        currents["common_a"] = (vcc - loads["CM"]) / self.ohms["common"]

        # output followers carry the switches' base current and their sink stacks' leakage
        series = self.ohms["series"]
        collector = self.ohms["collector"]
        switch_base = earlier.currents.get("switch_base_a", 0.0)
        for side, load in (("P", "LP"), ("N", "LN")):
            emitter_k, ic_k, beta_k = sink_stack(f"XPRE.XQKO{side}", f"XPRE.XMKO{side}", f"SO{side}",
                                                 pre["output_follower"]["sink_fingers"], "VTF", pre["sink_cascode"]["nx"])
            ie = ic_k + switch_base
            vbe, beta = hbt(f"XPRE.XQF{side}", pre["output_follower"]["nx"], ie * _alpha(200.0), 0.7)
            ic = ie * _alpha(beta)
            emitter = nodes[load] - vbe
            fc = vcc - collector * ic
            npn(f"XPRE.XQF{side}", fc, nodes[load], emitter, ic, beta)
            npn(f"XPRE.XQKO{side}", emitter, nodes["VTF"], emitter_k, ic_k, beta_k)
            nodes[f"EO{side}"], nodes[f"FC{side}"] = emitter, fc
            nodes[f"SW{side}"] = emitter - series * switch_base
            currents[f"follower_base_{side}_a"] = ic / beta
            currents[f"follower_{side}_a"] = ic

        # output pair shares the bleed, cascodes on the replica's VCAS
        # A switch side drawn as parallel instances is read as one device of the record's total nx
        bleed = self.ohms["tail_bleed"]
        ie_tail = earlier.currents.get("tail_a", (nodes["SWP"] - 0.8) / bleed)
        vbe_s, beta_s = hbt("XOUT.XQS2", stage["switch"]["nx"], ie_tail / 2 * _alpha(200.0), 0.6)
        tail = nodes["SWP"] - vbe_s
        mirror_a = leak(sum(mirror["rows"]), tail)
        ie_tail = mirror_a + tail / bleed
        currents.update(tail_a=ie_tail, tail_mirror_a=mirror_a, switch_base_a=ie_tail / 2 / (beta_s + 1))
        levels.mos["XOUT.XMT"] = _mos(0.0, tail)
        nodes["TAIL"] = tail
        ic_s = ie_tail / 2 * _alpha(beta_s)
        vcas = earlier.nodes.get("VCAS", vcc - 0.1)
        vbe_k, beta_k = hbt("XOUT.XQC2", stage["cascode"]["nx"], ic_s, 0.8)
        cascode_emitter = vcas - vbe_k
        ic_k = ic_s * _alpha(beta_k)
        outputs = self.output_network(case, {"OUTN": ic_k, "OUTP": ic_k})
        nodes.update(outputs, CP=cascode_emitter, CN=cascode_emitter)
        npn("XOUT.XQS1", cascode_emitter, nodes["SWN"], tail, ic_s, beta_s)
        npn("XOUT.XQS2", cascode_emitter, nodes["SWP"], tail, ic_s, beta_s)
        npn("XOUT.XQC1", outputs["OUTP"], vcas, cascode_emitter, ic_k, beta_k)
        npn("XOUT.XQC2", outputs["OUTN"], vcas, cascode_emitter, ic_k, beta_k)

        # replica string, carrying the replica bleed
        replica = bias["replica"]
        emitter_r, ic_r, beta_r = sink_stack("XBIAS.XQKR", "XBIAS.XMKR", "SR", replica["sink_fingers"], "VTR",
                                             replica["cascode_nx"], self.ohms["replica_bleed"])
        string = replica["units"] * self.ohms["replica_unit"]
        currents["replica_a"] = ic_r + 2 * ic_s / (beta_k + 1)
        nodes["VCAS"] = vcc - string * currents["replica_a"]
        npn("XBIAS.XQKR", nodes["VCAS"], nodes["VTR"], emitter_r, ic_r, beta_r)
        currents["tap_base_a"] = tap_base

        # supply current
        divider = self.ohms["divider"]
        currents["divider_a"] = (vcc - nodes["VCP"]) / divider[0]
        currents["supply_a"] = (
            levels.npn["XPRE.XQIP"]["ic_a"] + levels.npn["XPRE.XQIN"]["ic_a"] + currents["common_a"]
            + currents["follower_P_a"] + currents["follower_N_a"] + 2 * ic_k + currents["replica_a"]
            + currents["divider_a"])
        levels.figures["supply_ma"] = currents["supply_a"] * 1e3
        return levels

    def output_network(self, case, sinks):
        """Output nodes with the collector currents drawn; an AC-coupled load carries no DC."""
        stage = self.design["output_stage"]
        r_bt = self.ohms["r_bt"]
        drawn_p, drawn_n = sinks["OUTP"], sinks["OUTN"]
        if self.coupling != "DC":
            return {"OUTP": case.vcc - r_bt * drawn_p, "OUTN": case.vcc - r_bt * drawn_n}

        # the pair's sum sees R_BT alone, its difference R_BT in parallel with R_L / 2
        r_l = self.design["r_l_ohm"]
        common = case.vcc - r_bt * (drawn_p + drawn_n) / 2
        difference = (drawn_n - drawn_p) * r_bt * r_l / (r_l + 2 * r_bt)
        return {"OUTP": common + difference / 2, "OUTN": common - difference / 2}

    def _divider(self, case, base, inp, inn):
        """Tap voltages of the divider, loaded by the cascode bases and held from the inputs."""
        bias, pre = self.design["bias"], self.design["predriver"]
        key = (case.rsh, case.temp, bias["divider"]["w_um"], tuple(bias["divider"]["l_um"]), pre["hold"]["w_um"],
               pre["hold"]["l_um"])
        solved = _DIVIDERS.get(key)
        if solved is None:
            if len(_DIVIDERS) >= DIVIDERS_KEPT:
                _DIVIDERS.clear()
            solved = _DIVIDERS[key] = _divider_inverse(case, bias["divider"], pre["hold"])
        inverse, top, hold = solved
        injected = [top * case.vcc + hold * (inp + inn) - base.get("VCP", 0.0), -base.get("VTR", 0.0),
                    -base.get("VTI", 0.0), -base.get("VTF", 0.0)]
        return {name: sum(weight * value for weight, value in zip(row, injected))
                for name, row in zip(("VCP", "VTR", "VTI", "VTF"), inverse)}


# inverted divider matrices, each kept for a case and a divider
DIVIDERS_KEPT = 20000
_DIVIDERS = {}


def _divider_inverse(case, divider, hold_part):
    """Inverse of the divider's nodal matrix, with the conductances of its top segment and of each hold."""
    conductances = [1.0 / ohm for ohm in _resistor_list(case, divider)]
    hold = 1.0 / _resistor(case, hold_part)
    matrix = np.zeros((4, 4))
    for index in range(4):
        matrix[index, index] = conductances[index] + conductances[index + 1]
        if index:
            matrix[index, index - 1] = matrix[index - 1, index] = -conductances[index]
    matrix[0, 0] += 2 * hold
    return np.linalg.inv(matrix).tolist(), conductances[0], hold


def _predriver_loads(ohms, vcc, drawn_p, drawn_n):
    """Nodes of the predriver loads under the shared common-mode resistor, with the current drawn from each."""
    common = vcc - ohms["common"] * (drawn_p + drawn_n)
    load = ohms["load"]
    return {"CM": common, "LP": common - load * drawn_p, "LN": common - load * drawn_n}


def _settled(nodes, before):
    for name, value in nodes.items():
        if not abs(value - before.get(name, math.inf)) < SETTLED_V:
            return False
    return True


def _resistor_list(case, divider):
    return [rppd_ohm(divider["w_um"], length, case.rsh, case.temp) for length in divider["l_um"]]


def _alpha(beta):
    return beta / (beta + 1)


def _mos(vgs, vds):
    return {"vgs": vgs, "vds": vds, "vgd": vgs - vds}


def _off_current(devices, case, nx, vbe, vce=0.8):
    """Collector current of a device held near or below its threshold by a base-emitter voltage, from the inverse
    of the VBE that devices.npn reads."""
    sweep = _sweep(devices, case.hbt, case.temp, nx, vce)
    slope, offset, ohmic = sweep.low_end
    scale = slope * thermal_voltage(case.temp)
    if not sweep.rising or scale <= 0:
        raise LevelError(f"VBE does not rise with the current at Nx={nx} in {case.hbt}, so an off current has no "
                         "single value")

    # table range: VBE is linear in log current between the swept points
    if vbe >= sweep.vbes[-1]:
        raise LevelError(f"an off device at VBE {vbe:.4f} V lies past the sweep's {sweep.last * 1e3:.4g} mA at Nx={nx}")
    if vbe >= sweep.vbes[0]:
        index = bisect.bisect_right(sweep.vbes, vbe) - 1
        fraction = (vbe - sweep.vbes[index]) / (sweep.vbes[index + 1] - sweep.vbes[index])
        return math.exp(sweep.logs[index] + fraction * (sweep.logs[index + 1] - sweep.logs[index]))

    # below the sweep: Newton on the low-current fit in log current, held inside the searched range
    below = math.log(sweep.first)
    if scale * below + offset + ohmic * sweep.first <= vbe:
        return sweep.first
    position = min((vbe - offset) / scale, below)
    for _ in range(OFF_STEPS):
        current = math.exp(position)
        rate = scale + ohmic * current
        if rate <= 0:
            raise LevelError(f"the low-current VBE fit at Nx={nx} in {case.hbt} falls with the current")
        step = (scale * position + offset + ohmic * current - vbe) / rate
        position = min(max(position - step, OFF_LOWEST), below)
        if abs(step) < 1e-13:
            return math.exp(position)
    raise LevelError(f"no off current for VBE {vbe:.4f} V at Nx={nx} in {case.hbt}")


def _full_switching(devices, case, nx, ic_on, vce_on, vce_off, off_fraction):
    """Base swing at which the off switch carries off_fraction of the on switch's current."""
    vbe_on, _ = devices.npn(case, nx, ic_on, vce_on)
    vbe_off, _ = devices.npn(case, nx, ic_on * off_fraction, vce_off)
    return vbe_on - vbe_off
