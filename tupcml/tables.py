"""Characterisation tables"""

import bisect
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ROOT
from .characterise import (
    EMITTER_LENGTH_UM, FT_COLUMNS, HBT_CORNERS, MOS_COLUMNS, MOS_CORNERS, ft_table_path, mos_table_path,
)

TEXT_COLUMNS = {"corner", "device"}
# longest corner or device name read at once; a longer one is read field by field
NAME_LENGTH = 32

# Below 10 nA per um a device carries leakage, and a width sized from it means nothing
MIN_DENSITY_UA_PER_UM = 0.01

# The collector current is beta / (beta + 1) of the swept emitter current, so a current up
# to 1 % past either end of a sweep is read from its end segment
END_MARGIN = 1.01
END_PREFIX = "# end of table:"
FT_QUANTITIES = tuple(column for column in FT_COLUMNS if column not in ("corner", "temp_c", "nx", "vce_v"))

# Currents, conductances and capacitances grow with the emitter count and rb shrinks, so
# sweeps are scaled to the wanted Nx before they are interpolated
NX_SCALING = {"ic_ma": 1, "gm_ms": 1, "cbe_ff": 1, "cbc_ff": 1, "ccs_ff": 1, "rb_ohm": -1}


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Peak:
    density_ma_per_um: float
    ft_ghz: float
    index: int


def default_folder():
    return ROOT / "build" / "char"


def read_columns(path, columns):
    """Read one generated table into an array a column; a missing, truncated or garbled file is an error."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table {path} is missing; make char writes it")
    text = path.read_text()
    lines = text.splitlines()

    # the end line, once and last
    if text.count(END_PREFIX) != 1 or not lines[-1].startswith(END_PREFIX):
        ends = [line for line in lines if line.startswith(END_PREFIX)]
        if not ends or lines[-1] != ends[-1] or len(ends) != 1:
            raise TableError(f"table {path} is truncated: its last line is not the end-of-table line")
    try:
        count = int(lines[-1][len(END_PREFIX):].split()[0])
    except (ValueError, IndexError):
        raise TableError(f"table {path} has a garbled end-of-table line {lines[-1]!r}") from None

    # the header, then every row between it and the end line at once; a blank or comment line among the rows,
    # a wrong field count or a field that is no finite number sends the table to the row-by-row reader
    header = next((index for index, line in enumerate(lines) if line.strip() and not line.startswith("#")), None)
    if header is None or lines[header].split(",") != list(columns):
        raise TableError(f"table {path} does not have the columns {','.join(columns)}")
    records = lines[header + 1:-1]
    found = _parsed(records, columns)
    if found is None:
        records = [line for line in records if line.strip() and not line.startswith("#")]
        for number, line in enumerate(records, start=2):
            if line.count(",") != len(columns) - 1:
                raise TableError(f"table {path}, row {number}: {line.count(',') + 1} fields, not {len(columns)}")
        found = _parsed_slowly(path, records, columns)
    if len(records) != count:
        raise TableError(f"table {path} holds {len(records)} rows but says {count}")
    return found


def _parsed(records, columns):
    """Every column at once, or None where a field is not plainly a finite number or a short name."""
    types = [(column, f"U{NAME_LENGTH}" if column in TEXT_COLUMNS else "f8") for column in columns]
    try:
        data = np.loadtxt(records, delimiter=",", dtype=types, comments=None, ndmin=1)
    except ValueError:
        return None
    if len(data) != len(records):
        return None
    found = {}
    for column in columns:
        values = data[column]
        if column in TEXT_COLUMNS:
            if len(values) and np.char.str_len(values).max() >= NAME_LENGTH:
                return None
            found[column] = values
            continue
        if not np.all(np.isfinite(values)):
            return None
        found[column] = np.ascontiguousarray(values)
    return found


def _parsed_slowly(path, records, columns):
    """Every column, field by field, naming the first field that is not a finite number."""
    found = {column: [] for column in columns}
    for number, line in enumerate(records, start=2):
        for column, field in zip(columns, line.split(",")):
            if column in TEXT_COLUMNS:
                found[column].append(field)
                continue
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"table {path}, row {number}: {column} = {field!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"table {path}, row {number}: {column} = {field!r} is not finite")
            found[column].append(value)
    return {column: np.array(values, dtype=str if column in TEXT_COLUMNS else float)
            for column, values in found.items()}


def read_table(path, columns):
    """Read one generated table as a row each."""
    found = read_columns(path, columns)
    count = len(found[columns[0]])
    converted = {column: values.tolist() for column, values in found.items()}
    return [{column: converted[column][index] for column in columns} for index in range(count)]


def find_peak(density, ft):
    """Locate the fT peak on a parabola in log density; the lowest density wins a tie."""
    density = np.asarray(density, dtype=float)
    ft = np.asarray(ft, dtype=float)
    if density.ndim != 1 or density.shape != ft.shape or len(density) < 3:
        raise TableError("a peak needs at least three samples, one fT each")
    if not (np.all(np.isfinite(density)) and np.all(np.isfinite(ft))) or np.any(density <= 0):
        raise TableError("a peak needs positive, finite densities and finite fT")
    order = np.argsort(density, kind="stable")
    density, ft = density[order], ft[order]
    if np.any(np.diff(density) <= 0):
        raise TableError("two samples share a current density")

    # First maximum in rising density, then a parabola through it and its neighbours
    index = int(np.argmax(ft))
    if index == 0:
        raise TableError(f"the highest fT is at the first sample, so the peak may lie below {density[0]:.3g} mA/um")
    if index == len(ft) - 1:
        raise TableError(f"the highest fT is at the last sample, so the peak may lie above {density[-1]:.3g} mA/um")
    x = np.log(density[index - 1:index + 2])
    y = ft[index - 1:index + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return Peak(float(density[index]), float(ft[index]), int(order[index]))
    vertex = -b / (2 * a)
    return Peak(float(density[index] * math.exp(vertex)), float(c - b * b / (4 * a)), int(order[index]))


def finite(value, name, unit):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"the {name} must be a finite number of {unit}, not {value!r}")
    return float(value)


def bracket(values, wanted, name, unit):
    """Return the two grid values around wanted and the weight of the upper one."""
    wanted = finite(wanted, name, unit)
    values = sorted(values)
    for value in values:
        if math.isclose(value, wanted, rel_tol=0, abs_tol=1e-9):
            return value, value, 0.0
    if not values[0] < wanted < values[-1]:
        raise TableError(f"{name} {wanted:g} {unit} lies outside the table's {values[0]:g} to {values[-1]:g} {unit}")
    for lower, upper in zip(values, values[1:]):
        if lower < wanted < upper:
            return lower, upper, (wanted - lower) / (upper - lower)
    raise TableError(f"{name} {wanted:g} {unit} cannot be placed in the table")


def positive(value, name, unit):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TableError(f"the {name} must be a positive number of {unit}, not {value!r}")


class FtTable:
    def __init__(self, corner, rows):
        self.corner = corner
        self.curves = {}
        for row in rows:
            if row["corner"] != corner:
                raise TableError(f"the table for {corner} holds a row of {row['corner']}")
            key = (row["temp_c"], row["nx"], row["vce_v"])
            self.curves.setdefault(key, []).append(row)
        if not self.curves:
            raise TableError(f"the table for {corner} is empty")
        self.temps = sorted({key[0] for key in self.curves})
        self.nxs = sorted({key[1] for key in self.curves})
        self.vces = sorted({key[2] for key in self.curves})
        lengths = {len(curve) for curve in self.curves.values()}
        if len(self.curves) != len(self.temps) * len(self.nxs) * len(self.vces) or len(lengths) != 1:
            raise TableError(f"the table for {corner} does not hold a full grid of equal sweeps")
        for key, curve in self.curves.items():
            curve.sort(key=lambda row: row["ic_ma"])
            if any(first["ic_ma"] >= second["ic_ma"] for first, second in zip(curve, curve[1:])):
                raise TableError(f"the table for {corner} repeats a collector current at {key}")
            self.curves[key] = {name: np.array([row[name] for row in curve]) for name in FT_QUANTITIES}

    def corners(self, temp, vce, nx):
        """Grid points around a bias and their weights, for linear interpolation."""
        if isinstance(nx, bool) or not float(nx).is_integer():
            raise TableError(f"Nx must be a whole number of emitters, not {nx!r}")
        found = []
        for temp_value, temp_weight in self._weights(self.temps, temp, "temperature", "degC"):
            for vce_value, vce_weight in self._weights(self.vces, vce, "VCE", "V"):
                for nx_value, nx_weight in self._weights(self.nxs, nx, "Nx", "emitters"):
                    found.append(((temp_value, nx_value, vce_value), temp_weight * vce_weight * nx_weight))
        return found

    def curve(self, temp, vce, nx):
        """Every quantity along the current sweep, interpolated linearly in temperature, VCE and Nx."""
        result = {name: 0.0 for name in FT_QUANTITIES}
        for key, weight in self.corners(temp, vce, nx):
            curve = self.curves[key]
            for name in FT_QUANTITIES:
                scaled = curve[name] * (nx / key[1]) ** NX_SCALING.get(name, 0)
                result[name] = result[name] + weight * scaled
        return result

    @staticmethod
    def _weights(values, wanted, name, unit):
        lower, upper, fraction = bracket(values, wanted, name, unit)
        if lower == upper:
            return [(lower, 1.0)]
        return [(lower, 1.0 - fraction), (upper, fraction)]

    def peak(self, temp, vce, nx):
        """Peak of fT, interpolated between the peaks of the swept curves around the bias."""
        peaks = []
        for key, weight in self.corners(temp, vce, nx):
            curve = self.curves[key]
            peaks.append((find_peak(curve["jc_ma_per_um"], curve["ft_ghz"]), weight))
        if len(peaks) == 1:
            return peaks[0][0]

        # An interpolated peak has no sample of its own
        density = sum(weight * peak.density_ma_per_um for peak, weight in peaks)
        ft = sum(weight * peak.ft_ghz for peak, weight in peaks)
        return Peak(density, ft, -1)

    def at_current(self, temp, vce, nx, ic_ma):
        """Interpolate every quantity at a collector current, linearly in log current."""
        positive(ic_ma, "collector current", "mA")
        curve = self.curve(temp, vce, nx)
        currents = curve["ic_ma"]
        if np.any(np.diff(currents) <= 0):
            raise TableError("the collector current does not rise along the sweep")
        if not currents[0] / END_MARGIN <= ic_ma <= currents[-1] * END_MARGIN:
            raise TableError(
                f"{ic_ma:g} mA lies outside the sweep's {currents[0]:.4g} to {currents[-1]:.4g} mA at Nx={nx}")

        # Past the peak fT falls steeply and moves with VCE, so blending two VCE sweeps there is wrong
        vces = {key[2] for key, _ in self.corners(temp, vce, nx)}
        if len(vces) > 1:
            limit = min(self.peak(temp, value, nx).density_ma_per_um for value in vces) * nx * EMITTER_LENGTH_UM
            if ic_ma > limit:
                raise TableError(
                    f"{ic_ma:g} mA lies past the fT peak ({limit:.4g} mA) between the swept VCE values"
                    f" {min(vces):g} and {max(vces):g} V; read it at a swept VCE")
        # Interpolate in log current, continuing the end segments a little past the sweep
        position = np.log(ic_ma)
        logs = np.log(currents)
        index = min(max(int(np.searchsorted(logs, position)) - 1, 0), len(logs) - 2)
        fraction = (position - logs[index]) / (logs[index + 1] - logs[index])
        return {name: float(values[index] + fraction * (values[index + 1] - values[index]))
                for name, values in curve.items()}


class MosGrid:
    """Drain current per um of width over |VGS| and |VDS|, read as plain lists."""

    def __init__(self, arrays):
        self.arrays = arrays
        self.gates, self.drains, self.current = (part.tolist() for part in arrays)
        self.top_vds = self.drains[-1]

    def density(self, vgs, vds):
        """Drain current in uA per um of width, bilinear in |VGS| and |VDS|."""
        gates, drains, current = self.gates, self.drains, self.current
        if not gates[0] <= vgs <= gates[-1]:
            self._refuse("VGS", vgs, gates)
        if not drains[0] <= vds <= drains[-1]:
            self._refuse("VDS", vds, drains)
        row = min(max(bisect.bisect_left(gates, vgs) - 1, 0), len(gates) - 2)
        column = min(max(bisect.bisect_left(drains, vds) - 1, 0), len(drains) - 2)
        u = (vgs - gates[row]) / (gates[row + 1] - gates[row])
        v = (vds - drains[column]) / (drains[column + 1] - drains[column])
        low, high = current[row], current[row + 1]
        return (low[column] * (1 - u) * (1 - v) + high[column] * u * (1 - v)
                + low[column + 1] * (1 - u) * v + high[column + 1] * u * v)

    @staticmethod
    def _refuse(name, value, axis):
        raise TableError(f"|{name}| {value:g} V lies outside the table's {axis[0]:g} to {axis[-1]:g} V"
                         " (voltages are magnitudes for both devices)")


class MosTable:
    def __init__(self, corner, rows):
        columns = {column: [row[column] for row in rows] for column in MOS_COLUMNS}
        self._build(corner, {column: (values if column in TEXT_COLUMNS else np.array(values, dtype=float))
                             for column, values in columns.items()})

    @classmethod
    def from_columns(cls, corner, columns):
        table = cls.__new__(cls)
        table._build(corner, columns)
        return table

    def _build(self, corner, columns):
        self.corner = corner
        strangers = np.flatnonzero(np.asarray(columns["corner"]) != corner)
        if len(strangers):
            raise TableError(f"the table for {corner} holds a row of {columns['corner'][strangers[0]]}")
        if not len(columns["corner"]):
            raise TableError(f"the table for {corner} is empty")

        # group the rows by device, length, finger width and temperature, in the order of their first row
        names = list(dict.fromkeys(np.asarray(columns["device"]).tolist()))
        codes = np.zeros(len(columns["device"]))
        for code, name in enumerate(names):
            codes[np.asarray(columns["device"]) == name] = code
        keys = np.column_stack([codes, columns["l_um"], columns["finger_w_um"], columns["temp_c"]])
        unique, first, inverse = np.unique(keys, axis=0, return_index=True, return_inverse=True)
        inverse = inverse.reshape(-1)
        order = np.argsort(inverse, kind="stable")
        bounds = np.cumsum(np.bincount(inverse, minlength=len(unique)))
        groups = {}
        for group in np.argsort(first, kind="stable"):
            code, length, width, temp = unique[group].tolist()
            start = bounds[group - 1] if group else 0
            groups[(names[int(code)], length, width, temp)] = order[start:bounds[group]]
        self.grids = {}
        self._found = {}
        for key, indices in groups.items():
            gates, drains, currents = (columns[name][indices] for name in ("vgs_v", "vds_v", "id_ua_per_um"))
            vgs, vds = np.unique(gates), np.unique(drains)
            cells = np.searchsorted(vgs, gates) * len(vds) + np.searchsorted(vds, drains)
            if len(np.unique(cells)) != len(cells):
                seen = set()
                for cell, gate, drain in zip(cells.tolist(), gates.tolist(), drains.tolist()):
                    if cell in seen:
                        raise TableError(f"the table for {corner} repeats VGS {gate:g} V, VDS {drain:g} V for {key}")
                    seen.add(cell)
            if len(cells) != len(vgs) * len(vds) or len(vgs) < 2 or len(vds) < 2:
                raise TableError(f"the table for {corner} has an incomplete grid for {key}")
            current = np.empty(len(vgs) * len(vds))
            current[cells] = currents
            self.grids[key] = (vgs, vds, current.reshape(len(vgs), len(vds)))

    def _grid(self, device, l_um, finger_w_um, temp):
        return self.sweep(device, l_um, finger_w_um, temp).arrays

    def sweep(self, device, l_um, finger_w_um, temp):
        """The swept grid of one device, length, finger width and temperature."""
        key = (device, l_um, finger_w_um, temp)
        if key not in self._found:
            self._found[key] = self._match(*key)
        return self._found[key]

    def _match(self, device, l_um, finger_w_um, temp):
        for key, grid in self.grids.items():
            if (key[0] == device and math.isclose(key[1], l_um) and math.isclose(key[2], finger_w_um)
                    and math.isclose(key[3], temp)):
                return MosGrid(grid)
        devices = sorted({key[0] for key in self.grids})
        lengths = ", ".join(f"{value:g}" for value in sorted({key[1] for key in self.grids}))
        widths = ", ".join(f"{value:g}" for value in sorted({key[2] for key in self.grids}))
        temps = ", ".join(f"{value:g}" for value in sorted({key[3] for key in self.grids}))
        raise TableError(
            f"no sweep of {device} L={l_um:g} um with {finger_w_um:g} um fingers at {temp:g} degC in {self.corner};"
            f" the table has {', '.join(devices)} at L = {lengths} um, fingers of {widths} um and {temps} degC")

    def current_per_um(self, device, l_um, finger_w_um, temp, vgs, vds):
        """Drain current in uA per um of width, bilinear in |VGS| and |VDS|."""
        grid = self.sweep(device, l_um, finger_w_um, temp)
        return grid.density(finite(vgs, "VGS", "V"), finite(vds, "VDS", "V"))

    def width_for(self, device, l_um, finger_w_um, temp, current_ua, vgs, vds):
        """Width in um that carries a current at a gate and drain voltage."""
        positive(current_ua, "current", "uA")
        density = self.current_per_um(device, l_um, finger_w_um, temp, vgs, vds)
        if density < MIN_DENSITY_UA_PER_UM:
            raise TableError(
                f"{device} carries only {density:.3g} uA/um at |VGS| {vgs:g} V and |VDS| {vds:g} V, so it is off")
        return current_ua / density

    def diode_vgs(self, device, l_um, finger_w_um, temp, current_ua, width_um):
        """Gate voltage of a diode-connected device carrying a current."""
        positive(current_ua, "current", "uA")
        positive(width_um, "width", "um")
        gates, drains, _ = self._grid(device, l_um, finger_w_um, temp)
        top = min(gates[-1], drains[-1])
        wanted = current_ua / width_um

        def excess(vgs):
            return self.current_per_um(device, l_um, finger_w_um, temp, vgs, vgs) - wanted

        low, high = gates[0], top
        if excess(high) < 0:
            raise TableError(f"{current_ua:g} uA needs more than {top:g} V on a {width_um:g} um diode")
        if excess(low) >= 0:
            raise TableError(f"{current_ua:g} uA flows on a {width_um:g} um diode below {low:g} V")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if excess(middle) < 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def mirror_width(self, device, l_um, finger_w_um, temp, reference_ua, reference_width_um, current_ua, vds):
        """Width of a mirror output that carries a current at a VDS, from a diode reference."""
        vgs = self.diode_vgs(device, l_um, finger_w_um, temp, reference_ua, reference_width_um)
        return self.width_for(device, l_um, finger_w_um, temp, current_ua, vgs, vds)


def load_ft(corner, folder=None):
    if corner not in HBT_CORNERS:
        raise TableError(f"no fT table for corner {corner!r}; the corners are {', '.join(HBT_CORNERS)}")
    path = ft_table_path(folder or default_folder(), corner)
    return _loaded(path, lambda: FtTable(corner, read_table(path, FT_COLUMNS)))


def load_mos(corner, folder=None):
    if corner not in MOS_CORNERS:
        raise TableError(f"no MOS table for corner {corner!r}; the corners are {', '.join(MOS_CORNERS)}")
    path = mos_table_path(folder or default_folder(), corner)
    return _loaded(path, lambda: MosTable.from_columns(corner, read_columns(path, MOS_COLUMNS)))


_LOADED = {}


def _loaded(path, build):
    """A table read once a process; a file written again since is read again."""
    try:
        status = Path(path).stat()
    except FileNotFoundError:
        raise TableError(f"table {path} is missing; make char writes it") from None
    key = (str(Path(path).resolve()), status.st_mtime_ns, status.st_size)
    if key not in _LOADED:
        _LOADED[key] = build()
    return _LOADED[key]


def peak_density(corner, temp, vce, nx, folder=None):
    """Collector current density at peak fT, in mA per um of emitter length."""
    return load_ft(corner, folder).peak(temp, vce, nx).density_ma_per_um
