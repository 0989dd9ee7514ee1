"""Driver bandwidth from the sizer's levels"""

import math
import re
from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np
from scipy.optimize import brentq

from . import levels as kit, passives, tables
from .characterise import VCE_VALUES
from .simulate import CORNER_FILES, models_folder

# ac bench: source resistance, pad, reference frequency and the end of its sweep
SOURCE_OHM = 50.0
PAD_F = 100e-15
REFERENCE_HZ = 1e9
SEARCH_END_HZ = 200e9
DROP_DB = 3.0
POINTS_PER_DECADE = 200

# The schematic has no wiring capacitance; extraction adds it
WIRING_F = 0.0

# npn13G2 emitter resistance of the kit's VBIC card: 7.13 ohm at Nx = 4, scaled by 4 / Nx, by the corner's
# vbic_re and by the card's temperature exponent xre about tnom. The tables hold no emitter resistance, and on
# the driver's devices it comes close to 1 / gm
RE_OHM_NX4 = 7.13
RE_TEMP_EXPONENT = -0.42
HBT_TNOM = 27.0

GROUND = "0"
INPUT, OUTPUT = "INP", "OUTP"

# Half circuit along the INP path: each device, the pair that it stands for at the balanced point, the record
# field of its emitter count, and its collector, base and emitter. VCC, the taps, the cascode bases, the shared
# load node and the pair emitters carry no differential signal, so they are AC ground. The NMOS sinks are ideal
# current sources under their cascodes (SIP, SON). A switch side drawn as parallel instances is one device of the
# record's total nx, so the larger collector-substrate junction of several smaller devices is not counted
HALF = (
    ("XPRE.XQIP", ("XPRE.XQIP", "XPRE.XQIN"), ("predriver", "input_follower"), (GROUND, "BIP", "EIP")),
    ("XPRE.XQKIP", ("XPRE.XQKIP", "XPRE.XQKIN"), ("predriver", "sink_cascode"), ("EIP", GROUND, "SIP")),
    ("XPRE.XQ1", ("XPRE.XQ1", "XPRE.XQ2"), ("predriver", "pair"), ("CA1", "EIP", GROUND)),
    ("XPRE.XQC1", ("XPRE.XQC1", "XPRE.XQC2"), ("predriver", "cascode"), ("LN", GROUND, "CA1")),
    ("XPRE.XQFN", ("XPRE.XQFN", "XPRE.XQFP"), ("predriver", "output_follower"), ("FCN", "LN", "EON")),
    ("XPRE.XQKON", ("XPRE.XQKON", "XPRE.XQKOP"), ("predriver", "sink_cascode"), ("EON", GROUND, "SON")),
    ("XOUT.XQS1", ("XOUT.XQS1", "XOUT.XQS2"), ("output_stage", "switch"), ("CP", "SWN", GROUND)),
    ("XOUT.XQC1", ("XOUT.XQC1", "XOUT.XQC2"), ("output_stage", "cascode"), ("OUTP", GROUND, "CP")),
)
NODES = ("VCC", "IREF", "INP", "INN", "VCP", "VCAS", "LP", "LN", "FCP", "FCN", "OUTP", "OUTN")
PLACEMENTS = 20
# The table reads step between swept VCE values, so a placement can cycle a few uV apart; 10 uV is the
# settling step of the sizer's own levels
SETTLED_V = 1e-5
SETTLED_SHARE = 1e-5
PARTS = ("hold", "stopper", "load", "collector", "series", "collector_bypass")


class BandwidthError(RuntimeError):
    pass


@dataclass(frozen=True)
class SmallSignal:
    nx: int
    ic_a: float
    vce: float
    gm: float
    r_pi: float
    rb: float
    re: float
    cbe: float
    cbc: float
    ccs: float


@dataclass(frozen=True)
class Estimate:
    """Small-signal figures at the balanced point. dc_gain is isothermal, as ngspice shows it above about
    100 MHz, where self-heating no longer follows the signal."""
    case: str
    bandwidth_hz: float
    dc_gain: float
    reference_gain: float
    zero_value_hz: float
    time_constants: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)

    @property
    def dominant(self):
        """Node with the largest zero-value time constant."""
        return max(self.time_constants, key=self.time_constants.get)


# Linear network

class Network:
    """Conductances, capacitors and transconductances between named nodes, GROUND being the reference."""

    def __init__(self):
        self.nodes = []
        self.conductances = []
        self.capacitors = []
        self.transconductances = []

    def _index(self, node):
        if node == GROUND:
            return None
        if node not in self.nodes:
            self.nodes.append(node)
        return self.nodes.index(node)

    def resistor(self, first, second, ohm):
        if not _positive(ohm):
            raise BandwidthError(f"resistor {first}-{second} must have a positive resistance, not {ohm!r}")
        self.conductances.append((self._index(first), self._index(second), 1.0 / ohm))

    def capacitor(self, first, second, farad, label):
        if not _positive(farad) and farad != 0:
            raise BandwidthError(f"capacitor {first}-{second} must be zero or positive, not {farad!r}")
        if first != second and farad > 0:
            self.capacitors.append((self._index(first), self._index(second), farad, label))

    def transconductance(self, source, sink, plus, minus, siemens):
        """A current of siemens x v(plus, minus) drawn out of source and delivered into sink."""
        if not _positive(siemens):
            raise BandwidthError(f"the transconductance into {source} must be positive, not {siemens!r}")
        self.transconductances.append(tuple(self._index(node) for node in (source, sink, plus, minus)) + (siemens,))

    def matrices(self):
        size = len(self.nodes)
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        for first, second, value in self.conductances:
            _stamp(conductance, first, second, value)
        for first, second, value, _ in self.capacitors:
            _stamp(capacitance, first, second, value)
        for source, sink, plus, minus, siemens in self.transconductances:
            for row, row_sign in ((source, 1.0), (sink, -1.0)):
                for column, column_sign in ((plus, 1.0), (minus, -1.0)):
                    if row is not None and column is not None:
                        conductance[row, column] += row_sign * column_sign * siemens
        return conductance, capacitance

    def transfer(self, source, output, frequencies, source_ohm):
        """v(output) over the open-circuit voltage of a source behind source_ohm; the network must already hold
        source_ohm from the source node to ground."""
        conductance, capacitance = self.matrices()
        drive = np.zeros(len(self.nodes))
        drive[self.nodes.index(source)] = 1.0 / source_ohm
        omega = 2 * math.pi * np.atleast_1d(np.asarray(frequencies, dtype=float))
        systems = conductance[None, :, :] + 1j * omega[:, None, None] * capacitance[None, :, :]
        right = np.broadcast_to(drive, (len(omega), len(drive)))[..., None]
        return _solve(systems, right)[:, self.nodes.index(output), 0]

    def time_constants(self):
        """Zero-value time constant of every capacitor, summed by label: its capacitance times the resistance
        that it sees with every other capacitor open."""
        conductance, _ = self.matrices()
        found = {}
        for first, second, farad, label in self.capacitors:
            current = np.zeros(len(self.nodes))
            if first is not None:
                current[first] += 1.0
            if second is not None:
                current[second] -= 1.0
            voltage = _solve(conductance, current)
            ohm = (voltage[first] if first is not None else 0.0) - (voltage[second] if second is not None else 0.0)
            found[label] = found.get(label, 0.0) + farad * ohm
        return found


def _stamp(matrix, first, second, value):
    if first is not None:
        matrix[first, first] += value
    if second is not None:
        matrix[second, second] += value
    if first is not None and second is not None:
        matrix[first, second] -= value
        matrix[second, first] -= value


def _solve(matrix, right):
    try:
        return np.linalg.solve(matrix, right)
    except np.linalg.LinAlgError:
        raise BandwidthError("the small-signal network is singular, so some node has no path to ground") from None


def _positive(value):
    return (not isinstance(value, bool) and isinstance(value, (int, float, np.floating)) and math.isfinite(value)
            and value > 0)


def add_npn(network, name, collector, base, emitter, device):
    """Hybrid-pi of one npn13G2, each capacitance labelled with the signal node that it loads."""
    # The substrate is AC ground. Collector resistance is left out, because it lies in series only with the
    # collector current and with Cbc and Ccs
    inner_base, inner_emitter = f"{name}.b", f"{name}.e"
    network.resistor(base, inner_base, device.rb)
    network.resistor(inner_base, inner_emitter, device.r_pi)
    network.resistor(inner_emitter, emitter, device.re)
    network.transconductance(collector, inner_emitter, inner_base, inner_emitter, device.gm)

    # Cbe and Cbc load the base, or the emitter and the collector where the base is AC ground
    loaded = base if base != GROUND else None
    network.capacitor(inner_base, inner_emitter, device.cbe, loaded or emitter)
    network.capacitor(inner_base, collector, device.cbc, loaded or collector)
    network.capacitor(collector, GROUND, device.ccs, collector)


def corner_frequency(gain, reference_hz=REFERENCE_HZ, end_hz=SEARCH_END_HZ):
    """First frequency above the reference at which a gain falls DROP_DB under its value at the reference."""
    reference = abs(gain(np.array([reference_hz]))[0])
    if not _positive(reference):
        raise BandwidthError(f"the gain at {reference_hz / 1e9:g} GHz is {reference!r}")
    target = reference * 10 ** (-DROP_DB / 20)
    points = int(round(POINTS_PER_DECADE * math.log10(end_hz / reference_hz))) + 1
    grid = np.geomspace(reference_hz, end_hz, points)
    magnitudes = np.abs(gain(grid))
    if not np.all(np.isfinite(magnitudes)):
        raise BandwidthError("the gain is not finite at every frequency of the search")
    below = np.nonzero(magnitudes < target)[0]
    if len(below) == 0:
        raise BandwidthError(f"the gain stays within {DROP_DB:g} dB of its {reference_hz / 1e9:g} GHz value up to "
                             f"{end_hz / 1e9:g} GHz")

    # refine between the two grid points around the first crossing
    excess = lambda log_f: abs(gain(np.array([10 ** log_f]))[0]) - target
    return 10 ** brentq(excess, math.log10(grid[below[0] - 1]), math.log10(grid[below[0]]), xtol=1e-9)


# Kit constants

@lru_cache(maxsize=None)
def re_scales():
    """vbic_re of every cornerHBT section, read from the kit."""
    text = (models_folder() / CORNER_FILES["hbt"]).read_text()
    scales = {}
    section = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            section = words[1].lower()
        match = re.match(r"\s*\.param\s+vbic_re\s*=\s*([0-9.eE+-]+)\s*$", line)
        if match and section:
            scales[section] = float(match.group(1))
    return scales


def emitter_resistance(hbt, nx, temp):
    scales = re_scales()
    if hbt not in scales:
        raise BandwidthError(f"{CORNER_FILES['hbt']} gives no vbic_re for {hbt}")
    ratio = (temp + 273.15) / (HBT_TNOM + 273.15)
    return RE_OHM_NX4 * 4 / nx * scales[hbt] * ratio ** RE_TEMP_EXPONENT


def record_parts(design):
    """The record's resistors and capacitors on the half circuit, and R_L."""
    try:
        parts = {name: design["predriver"][name] for name in PARTS}
        parts["r_bt"] = design["output_stage"]["load"]
        units = parts["r_bt"]["units"]
        r_l = design["r_l_ohm"]
    except (KeyError, TypeError) as error:
        raise BandwidthError(f"the design record has no {error}") from None
    for name, part in parts.items():
        for key in ("w_um", "l_um"):
            value = part.get(key) if isinstance(part, dict) else None
            if not _positive(value):
                raise BandwidthError(f"the design record's {name} {key} is {value!r}")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise BandwidthError(f"the design record's R_BT units are {units!r}")
    if not _positive(r_l):
        raise BandwidthError(f"the design record's R_L is {r_l!r}")
    return parts, units, r_l


def _emitters(design, path):
    try:
        nx = design[path[0]][path[1]]["nx"]
    except (KeyError, TypeError):
        raise BandwidthError(f"the design record has no {'.'.join(path)}.nx") from None
    if isinstance(nx, bool) or not isinstance(nx, int) or nx < 1:
        raise BandwidthError(f"{'.'.join(path)}.nx must be a whole number of emitters, not {nx!r}")
    return nx


# Balanced operating point

def small_signal(devices, case, nx, ic_a, vce):
    """Hybrid-pi of an npn13G2 from the table at a collector current and VCE."""
    # Outside the swept VCE the nearest sweep is read, as the levels read VBE
    vce = min(max(vce, VCE_VALUES[0]), VCE_VALUES[-1])
    point = devices.ft(case.hbt).at_current(case.temp, vce, nx, ic_a * 1e3)
    gm = point["gm_ms"] * 1e-3
    if not _positive(gm) or not _positive(point["beta"]):
        raise BandwidthError(f"the table gives gm {gm!r} S and beta {point['beta']!r} at {ic_a * 1e3:.4g} mA")
    return SmallSignal(
        nx=nx, ic_a=ic_a, vce=vce, gm=gm, r_pi=point["beta"] / gm, rb=point["rb_ohm"],
        re=emitter_resistance(case.hbt, nx, case.temp + point["rise_k"]),
        cbe=point["cbe_ff"] * 1e-15, cbc=point["cbc_ff"] * 1e-15, ccs=point["ccs_ff"] * 1e-15)


def balanced_point(devices, design, levels):
    """Emitter count, collector current and VCE of every half-circuit device with both inputs at the common mode.

    The followers and sink cascodes carry the mean of their pair's collector currents with INP high. The two tails
    are evaluated again at their balanced emitter nodes, which sit a VBE of half the tail lower than with one side
    on, and the nodes between the linear ones are placed from the table's VBE.
    """
    case, nodes = levels.case, levels.nodes
    for name in NODES:
        if not isinstance(nodes.get(name), (int, float, np.floating)) or not math.isfinite(nodes[name]):
            raise BandwidthError(f"{case.name}: the levels give node {name} as {nodes.get(name)!r}")
    parts, _, _ = record_parts(design)
    try:
        mirror = design["output_stage"]["tail"]
        output_tail = (sum(mirror["rows"]), design["output_stage"]["bleed"])
        pair_tail = (design["predriver"]["pair"]["sink_fingers"], design["predriver"]["pair"]["bleed"])
    except (KeyError, TypeError) as error:
        raise BandwidthError(f"the design record has no {error}") from None

    # mean current of each pair, and the emitter count of each device
    currents = {}
    for name, pair, path, _ in HALF:
        values = []
        for member in pair:
            if member not in levels.npn:
                raise BandwidthError(f"{case.name}: the levels hold no device {member}")
            current = levels.npn[member].get("ic_a")
            if not _positive(current) and current != 0:
                raise BandwidthError(f"{case.name}: {member} carries {current!r} A")
            values.append(current)
        currents[name] = (_emitters(design, path), sum(values) / 2)
        if not currents[name][1] > 0:
            raise BandwidthError(f"{case.name}: {name} carries no current at the balanced point")
    sink_emitters = {}
    for name, first, second in (("XPRE.XQKIP", "XPRE.XQKIP", "XPRE.XQKIN"), ("XPRE.XQKON", "XPRE.XQKOP", "XPRE.XQKON")):
        emitters = [levels.npn[member].get("ve") for member in (first, second)]
        if not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value) for value in emitters):
            raise BandwidthError(f"{case.name}: the levels give the emitters of {first} and {second} as {emitters!r}")
        sink_emitters[name] = sum(emitters) / 2

    def npn(name):
        return devices.npn(case, *currents[name], vce[name])

    def tail_share(tail, emitter_v, pair, cascode):
        """Collector currents of one side of a pair and its cascode, from the tail at its emitter node."""
        fingers, bleed = tail
        emitter_a = devices.sink_a(case, mirror, fingers, nodes["IREF"], emitter_v) \
            + emitter_v / passives.rppd_ohm(bleed["w_um"], bleed["l_um"], case.rsh, case.temp)
        if not emitter_a > 0:
            raise BandwidthError(f"{case.name}: the tail under {pair} carries no current at {emitter_v:.3f} V")
        collector_a = emitter_a / 2 * _alpha(npn(pair)[1])
        currents[pair] = (currents[pair][0], collector_a)
        currents[cascode] = (currents[cascode][0], collector_a * _alpha(npn(cascode)[1]))

    # place the nodes until the currents and VCEs settle
    mean = lambda first, second: (nodes[first] + nodes[second]) / 2
    series = passives.rppd_ohm(parts["series"]["w_um"], parts["series"]["l_um"], case.rsh, case.temp)
    vce = {name: VCE_VALUES[len(VCE_VALUES) // 2] for name, *_ in HALF}
    try:
        for _ in range(PLACEMENTS):
            before = dict(vce), dict(currents)
            placed = {"IN": mean("INP", "INN"), "L": mean("LP", "LN"), "FC": mean("FCP", "FCN"),
                      "OUT": mean("OUTP", "OUTN")}
            placed["EI"] = placed["IN"] - npn("XPRE.XQIP")[0]
            placed["PTAIL"] = placed["EI"] - npn("XPRE.XQ1")[0]
            placed["CA"] = nodes["VCP"] - npn("XPRE.XQC1")[0]
            placed["EO"] = placed["L"] - npn("XPRE.XQFN")[0]
            placed["SW"] = placed["EO"] - series * currents["XOUT.XQS1"][1] / npn("XOUT.XQS1")[1]
            placed["TAIL"] = placed["SW"] - npn("XOUT.XQS1")[0]
            placed["C"] = nodes["VCAS"] - npn("XOUT.XQC1")[0]
            tail_share(pair_tail, placed["PTAIL"], "XPRE.XQ1", "XPRE.XQC1")
            tail_share(output_tail, placed["TAIL"], "XOUT.XQS1", "XOUT.XQC1")
            vce = {
                "XPRE.XQIP": nodes["VCC"] - placed["EI"],
                "XPRE.XQKIP": placed["EI"] - sink_emitters["XPRE.XQKIP"],
                "XPRE.XQ1": placed["CA"] - placed["PTAIL"],
                "XPRE.XQC1": placed["L"] - placed["CA"],
                "XPRE.XQFN": placed["FC"] - placed["EO"],
                "XPRE.XQKON": placed["EO"] - sink_emitters["XPRE.XQKON"],
                "XOUT.XQS1": placed["C"] - placed["TAIL"],
                "XOUT.XQC1": placed["OUT"] - placed["C"],
            }
            if all(abs(vce[name] - before[0][name]) < SETTLED_V
                   and abs(currents[name][1] / before[1][name][1] - 1) < SETTLED_SHARE for name in vce):
                break
        else:
            raise BandwidthError(f"{case.name}: the balanced point did not settle in {PLACEMENTS} placements")
    except (tables.TableError, kit.LevelError) as error:
        raise BandwidthError(f"{case.name}: {error}") from None
    for name, value in vce.items():
        if not value > 0:
            raise BandwidthError(f"{case.name}: {name} has a VCE of {value:.3f} V at the balanced point")
    return {name: (nx, ic, vce[name]) for name, (nx, ic) in currents.items()}


def _alpha(beta):
    return beta / (beta + 1)


# Half circuit

def hybrid_pis(devices, design, levels):
    """Hybrid-pi of every half-circuit device at the balanced point of one case."""
    case = levels.case
    found = {}
    for name, (nx, ic_a, vce) in balanced_point(devices, design, levels).items():
        try:
            found[name] = small_signal(devices, case, nx, ic_a, vce)
        except (tables.TableError, kit.LevelError) as error:
            raise BandwidthError(f"{case.name}: {name}: {error}") from None
    return found


def half_circuit(found, design, case, bypass_shorted=False):
    """Differential half circuit from the devices' hybrid-pi and the record's resistors.

    With bypass_shorted the output followers' collectors are AC ground, as the zero-value method needs, because
    their bypass is far larger than any device capacitance.
    """
    parts, units, r_l = record_parts(design)
    ohm = lambda part: passives.rppd_ohm(part["w_um"], part["l_um"], case.rsh, case.temp) / part.get("units", 1)
    ends = lambda part: passives.rppd_end_capacitance(part) * part.get("units", 1)

    # devices
    network = Network()
    for name, _, _, terminals in HALF:
        collector, base, emitter = (GROUND if bypass_shorted and node == "FCN" else node for node in terminals)
        add_npn(network, name, collector, base, emitter, found[name])

    # source and input hold
    network.resistor(INPUT, GROUND, SOURCE_OHM)
    network.resistor(INPUT, GROUND, ohm(parts["hold"]))
    network.capacitor(INPUT, GROUND, passives.rppd_end_capacitance(parts["hold"]), INPUT)

    # base stopper
    network.resistor(INPUT, "BIP", ohm(parts["stopper"]))
    network.capacitor(INPUT, GROUND, ends(parts["stopper"]), INPUT)
    network.capacitor("BIP", GROUND, ends(parts["stopper"]), "BIP")

    # predriver load
    network.resistor("LN", GROUND, ohm(parts["load"]))
    network.capacitor("LN", GROUND, ends(parts["load"]), "LN")

    # output follower collector resistor and bypass
    if not bypass_shorted:
        network.resistor("FCN", GROUND, ohm(parts["collector"]))
        network.capacitor("FCN", GROUND, ends(parts["collector"]), "FCN")
        network.capacitor("FCN", GROUND, passives.cmim_capacitance(parts["collector_bypass"]), "FCN")

    # series resistor to the switch base
    network.resistor("EON", "SWN", ohm(parts["series"]))
    network.capacitor("EON", GROUND, passives.rppd_end_capacitance(parts["series"]), "EON")
    network.capacitor("SWN", GROUND, passives.rppd_end_capacitance(parts["series"]), "SWN")

    # back termination, half of R_L, pad and wiring
    network.resistor(OUTPUT, GROUND, ohm(parts["r_bt"]))
    network.capacitor(OUTPUT, GROUND, units * passives.rppd_end_capacitance(parts["r_bt"]), OUTPUT)
    network.resistor(OUTPUT, GROUND, r_l / 2)
    network.capacitor(OUTPUT, GROUND, PAD_F + WIRING_F, OUTPUT)
    return network


def estimate(devices, design, levels):
    """Bandwidth, gain and zero-value time constants of the driver at the balanced point of one case."""
    found = hybrid_pis(devices, design, levels)
    network = half_circuit(found, design, levels.case)
    gain = lambda frequencies: network.transfer(INPUT, OUTPUT, frequencies, SOURCE_OHM)
    constants = half_circuit(found, design, levels.case, bypass_shorted=True).time_constants()
    return Estimate(
        case=levels.case.name, bandwidth_hz=float(corner_frequency(gain)),
        dc_gain=float(abs(gain(np.array([0.0]))[0])), reference_gain=float(abs(gain(np.array([REFERENCE_HZ]))[0])),
        zero_value_hz=1 / (2 * math.pi * sum(constants.values())), time_constants=constants, devices=found)
