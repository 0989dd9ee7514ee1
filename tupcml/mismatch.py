"""Tail mirror mismatch"""

import math
import re
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

from .levels import MOS_DEVICE
from .simulate import models_folder

PARAMETER_FILE = "sg13g2_moslv_mismatch.lib"
USAGE_FILE = "sg13g2_moslv_mod_mismatch.lib"
PARAMETERS = ("delvto", "factuo", "dw", "dl")

# Every use of a parameter in the device's subcircuit, whitespace removed. The kit spreads VT and mobility
# over the whole instance area (m w l in um2) and W and L by a fixed amount per instance
USAGE = {
    "delvto": "delvto='agauss(0,{prefix}_delvto_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))'",
    "factuo": "factuo='agauss(1,{prefix}_factuo_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))'",
    "dw": "w='agauss(w,{prefix}_dw_mm,(mm_ok!=1?0:1))'",
    "dl": "l='agauss(l,{prefix}_dl_mm,(mm_ok!=1?0:1))'",
}
PARAMETER_LINE = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(.*?)\s*$", re.IGNORECASE)

# The mirror table is linear between VGS points 10 mV apart, so gm/ID is taken over one point either side
SLOPE_STEP_V = 0.01
MOST_FINGERS = 64


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class KitMismatch:
    device: str
    delvto_v_um: float
    factuo_um: float
    dw_m: float
    dl_m: float


@dataclass(frozen=True)
class Contribution:
    device: str
    w_um: float
    l_um: float
    gm_over_id: float
    weight: float
    threshold: float
    mobility: float
    width: float
    length: float

    @property
    def sigma(self):
        return self.weight * math.hypot(self.threshold, self.mobility, self.width, self.length)


@dataclass(frozen=True)
class MirrorSigma:
    case: str
    sigma: float
    contributions: tuple

    @property
    def three_sigma(self):
        return 3 * self.sigma


@dataclass(frozen=True)
class ReferenceSize:
    fingers: int
    three_sigma: float
    case: str


# Kit parameters

def kit_mismatch(device=MOS_DEVICE, folder=None):
    """Pelgrom coefficients and W and L spreads of an lv MOS, read from the kit's model files."""
    if device not in ("sg13_lv_nmos", "sg13_lv_pmos"):
        raise MismatchError(f"no lv MOS mismatch for device {device!r}")
    prefix = device.replace("sg13_", "sg13g2_", 1)
    folder = Path(folder) if folder is not None else models_folder()
    values = _parameters(folder / PARAMETER_FILE, prefix)
    _check_usage(folder / USAGE_FILE, device, prefix)
    return KitMismatch(device, values["delvto"], values["factuo"], values["dw"], values["dl"])


def _read(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MismatchError(f"kit model file {path} is missing") from None


def _parameters(path, prefix):
    names = {f"{prefix}_{parameter}_mm": parameter for parameter in PARAMETERS}
    values = {}
    for number, line in enumerate(_read(path).splitlines(), start=1):
        if line.lstrip().startswith("*"):
            continue
        words = re.findall(r"\w+", line.lower())
        named = [word for word in words if word in names]
        if not named:
            continue
        match = PARAMETER_LINE.match(line)
        if not match or match.group(1).lower() not in names or len(named) > 1:
            raise MismatchError(f"{path}, line {number}: cannot read {line.strip()!r}")
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise MismatchError(f"{path}, line {number}: {name} = {match.group(2)!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise MismatchError(f"{path}, line {number}: {name} = {match.group(2)!r} is not a spread")
        if names[name] in values:
            raise MismatchError(f"{path}, line {number}: {name} is given twice")
        values[names[name]] = value

    # Require all four spreads of the device
    for name, parameter in names.items():
        if parameter not in values:
            raise MismatchError(f"{path} gives no {name}")
    return values


def _check_usage(path, device, prefix):
    """Hold the subcircuit to the scaling that the sigma formula assumes."""
    text = _read(path)
    match = re.search(rf"^\.subckt\s+{device}\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MismatchError(f"{path} has no subcircuit {device}")
    block = match.group(1)

    # Check the default that switches mismatch on
    header = re.match(r"[^\n]*\n((?:\s*\+[^\n]*\n)*)", block).group(0)
    default = re.search(r"(?:^|\s)mm_ok\s*=\s*(\S+)", header)
    if not default or default.group(1) != "1":
        raise MismatchError(f"{path}: {device} does not switch mismatch on by default (mm_ok=1)")

    # Compare every use of each parameter with its expected form
    code = "\n".join(line for line in block.splitlines() if not line.lstrip().startswith("*"))
    compact = re.sub(r"\s+", "", code).lower()
    for parameter, form in USAGE.items():
        name = f"{prefix}_{parameter}_mm"
        uses = compact.count(name)
        expected = compact.count(form.format(prefix=prefix))
        if uses == 0:
            raise MismatchError(f"{path}: {device} does not use {name}")
        if uses != expected:
            raise MismatchError(f"{path}: {device} uses {name} in {uses - expected} place(s) in another form than "
                                f"{form.format(prefix=prefix)}")


# Mirror sigma

def mirror_sigma(devices, case, mirror, reference_a, output_vds, kit=None):
    """Relative 1-sigma of the tail's current against its reference, from every instance of the mirror."""
    ref_fingers, rows = _checked_mirror(mirror)
    reference_a = _positive(reference_a, "reference current", "A")
    output_vds = _positive(output_vds, "output VDS", "V")
    kit = kit or kit_mismatch(mirror["device"])
    table = devices.mos(case.mos)
    l_um, finger_w_um = mirror["l_um"], mirror["finger_w_um"]

    def current(vgs, vds):
        value = table.current_per_um(MOS_DEVICE, l_um, finger_w_um, case.temp, vgs, vds)
        if value <= 0:
            raise MismatchError(f"{case.name}: the mirror carries no current at VGS {vgs:.3f} V, VDS {vds:.3f} V")
        return value

    # Operating points: the diode's slope is taken along VGS = VDS
    vgs = devices.reference_vgs(case, mirror, reference_a)
    step = SLOPE_STEP_V
    output_slope = (math.log(current(vgs + step, output_vds)) - math.log(current(vgs - step, output_vds))) / (2 * step)
    diode_slope = (math.log(current(vgs + step, vgs + step)) - math.log(current(vgs - step, vgs - step))) / (2 * step)

    # An error in the reference moves the shared gate by its relative current error over the diode's slope,
    # and the rows follow with their own gm/ID, so the reference's terms reach the output scaled by that ratio
    contributions = [contribution(kit, "XMR", finger_w_um * ref_fingers, l_um, diode_slope,
                                   output_slope / diode_slope)]
    total = sum(rows)
    for index, fingers in enumerate(rows, start=1):
        contributions.append(contribution(kit, f"XMT{index}", finger_w_um * fingers, l_um, output_slope,
                                           fingers / total))
    sigma = math.sqrt(sum(part.sigma ** 2 for part in contributions))
    return MirrorSigma(case.name, sigma, tuple(contributions))


def contribution(kit, device, w_um, l_um, gm_over_id, weight=1.0):
    """Relative current spreads of one instance at a fixed gate voltage."""
    area = w_um * l_um
    return Contribution(
        device=device, w_um=w_um, l_um=l_um, gm_over_id=gm_over_id, weight=weight,
        threshold=gm_over_id * kit.delvto_v_um / math.sqrt(area),
        mobility=kit.factuo_um / math.sqrt(area),
        width=kit.dw_m * 1e6 / w_um,
        length=kit.dl_m * 1e6 / l_um)


def reference_fingers(devices, cases, mirror, reference_a, limit_3sigma, output_vds, kit=None,
                      most=MOST_FINGERS):
    """Least reference finger count, with the tail ratio held, whose 3 sigma holds the limit at every case.

    output_vds is the tail's VDS, one value for every case or a mapping from case name to value.
    """
    _checked_mirror(mirror)
    limit_3sigma = _positive(limit_3sigma, "3-sigma limit")
    cases = list(cases)
    if not cases:
        raise MismatchError("no cases to size the reference for")
    if isinstance(most, bool) or not isinstance(most, int) or most < 1:
        raise MismatchError(f"the finger search needs a whole number of at least 1, not {most!r}")
    kit = kit or kit_mismatch(mirror["device"])

    # Step the reference up until its worst case holds the limit
    worst = None
    for fingers in range(1, most + 1):
        sized = dict(mirror, ref_fingers=fingers, rows=split_rows(mirror["ratio"] * fingers, len(mirror["rows"])))
        found = [mirror_sigma(devices, case, sized, reference_a, _vds_for(output_vds, case), kit) for case in cases]
        worst = max(found, key=lambda result: result.sigma)
        if worst.three_sigma <= limit_3sigma:
            return ReferenceSize(fingers, worst.three_sigma, worst.case)
    raise MismatchError(f"no reference of 1 to {most} fingers holds 3 sigma at {limit_3sigma:g}; "
                        f"{most} fingers leave {worst.three_sigma:.4f} at {worst.case}")


def split_rows(total, count):
    """Fingers of each tail row, as even as whole fingers allow, the larger rows first."""
    count = min(count, total)
    base, extra = divmod(total, count)
    return [base + 1 if index < extra else base for index in range(count)]


def _vds_for(output_vds, case):
    if isinstance(output_vds, Mapping):
        if case.name not in output_vds:
            raise MismatchError(f"no tail VDS given for case {case.name}")
        return output_vds[case.name]
    return output_vds


def _checked_mirror(mirror):
    if not isinstance(mirror, Mapping):
        raise MismatchError(f"the mirror must be the record's tail table, not {mirror!r}")
    for key in ("device", "l_um", "finger_w_um", "ref_fingers", "ratio", "rows"):
        if key not in mirror:
            raise MismatchError(f"the mirror has no {key}")
    if mirror["device"] != MOS_DEVICE:
        raise MismatchError(f"the mirror tables cover {MOS_DEVICE}, not {mirror['device']!r}")
    _positive(mirror["l_um"], "mirror length", "um")
    _positive(mirror["finger_w_um"], "mirror finger width", "um")
    ref_fingers = _whole(mirror["ref_fingers"], "reference finger count")
    ratio = _whole(mirror["ratio"], "mirror ratio")
    rows = mirror["rows"]
    if not isinstance(rows, list) or not rows:
        raise MismatchError(f"the mirror's rows must list the fingers of each row, not {rows!r}")
    rows = [_whole(fingers, "row finger count") for fingers in rows]
    if sum(rows) != ratio * ref_fingers:
        raise MismatchError(f"the tail rows hold {sum(rows)} fingers, not ratio x reference fingers "
                            f"({ratio * ref_fingers})")
    return ref_fingers, rows


def _whole(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise MismatchError(f"the {name} must be a whole number of at least 1, not {value!r}")
    return value


def _positive(value, name, unit=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MismatchError(f"the {name} must be a positive number{f' of {unit}' if unit else ''}, not {value!r}")
    return float(value)
