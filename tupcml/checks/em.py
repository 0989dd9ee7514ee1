"""Current density in drawn metal"""

import math
from dataclasses import dataclass

import klayout.db as db
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

from .layout import METALS, VIAS, CheckError

PITCH_UM = 0.1
# cuts with a gap of up to twice this count as one array
ARRAY_REACH_UM = 0.25


@dataclass
class Limits:
    """The process figures the mesh is judged and weighted by.

    wire: per metal, the current a narrow line may carry (mA) and the current per um of width above
    it; sheet: ohm per square; via_ohm: ohm per cut.
    """
    wire: dict
    via_ma: float
    sheet: dict
    via_ohm: float


@dataclass
class Finding:
    kind: str
    layer: str
    current_ma: float
    allowed_ma: float
    size: float
    where: tuple

    @property
    def passed(self):
        return self.current_ma <= self.allowed_ma * (1 + 1e-9)

    @property
    def ratio(self):
        return self.current_ma / self.allowed_ma

    def text(self):
        x, y = self.where
        if self.kind == "wire":
            size = f"{self.size:.2f} um wide"
        else:
            size = f"{int(self.size)} cuts"
        return (f"{self.layer} {size} at ({x:.2f}, {y:.2f}) um carries {self.current_ma:.3f} mA "
                f"of {self.allowed_ma:.3f} mA allowed")


class Mesh:
    """One net's metal on a square grid, each cell a node, joined to its neighbours and through its cuts."""

    def __init__(self, metals, cuts, dbu, limits, pitch=PITCH_UM):
        self.dbu, self.pitch, self.limits = dbu, pitch, limits
        drawn = [name for name in METALS if name in metals and not metals[name].is_empty()]
        if not drawn:
            raise CheckError("the net has no metal")
        outline = db.Box()
        for name in drawn:
            outline += metals[name].bbox()
        self.x0, self.y0 = outline.left * dbu, outline.bottom * dbu
        self.shape = (math.ceil(outline.height() * dbu / pitch) + 1, math.ceil(outline.width() * dbu / pitch) + 1)

        # number the cells of every metal
        self.index, count = {}, 0
        for name in drawn:
            mask = self._raster(metals[name], name)
            index = np.full(self.shape, -1, dtype=np.int64)
            index[mask] = np.arange(count, count + mask.sum())
            count += int(mask.sum())
            self.index[name] = index
        self.count = count

        # neighbours on each metal
        rows, columns, values = [], [], []
        for name, index in self.index.items():
            conductance = 1.0 / limits.sheet[name]
            for first, second in ((index[:, :-1], index[:, 1:]), (index[:-1, :], index[1:, :])):
                both = (first >= 0) & (second >= 0)
                rows.append(first[both])
                columns.append(second[both])
                values.append(np.full(int(both.sum()), conductance))

        # cuts between metals, grouped into arrays
        self.cuts = {}
        for via, (_, lower, upper) in VIAS.items():
            region = cuts.get(via)
            if region is None or region.is_empty():
                continue
            if lower not in self.index or upper not in self.index:
                raise CheckError(f"{via} cuts without {lower} or {upper} on the net")
            below, above, arrays, centres = self._cuts(region, via, lower, upper)
            self.cuts[via] = (below, above, arrays, centres)
            rows.append(below)
            columns.append(above)
            values.append(np.full(len(below), 1.0 / limits.via_ohm))
        first, second = np.concatenate(rows), np.concatenate(columns)
        weight = np.concatenate(values)
        diagonal = np.bincount(first, weight, count) + np.bincount(second, weight, count)
        matrix = coo_matrix((np.concatenate([-weight, -weight, diagonal]),
                             (np.concatenate([first, second, np.arange(count)]),
                              np.concatenate([second, first, np.arange(count)]))), shape=(count, count))
        self.matrix = matrix.tocsc()
        self.parts, self.part = connected_components(self.matrix, directed=False)
        self._factor = None

    def _span(self, low, high, origin, size):
        """Grid indices whose cell centres lie in [low, high] um."""
        first = max(0, math.ceil((low - origin) / self.pitch - 0.5 - 1e-9))
        last = min(size - 1, math.floor((high - origin) / self.pitch - 0.5 + 1e-9))
        return first, last

    def _raster(self, region, name):
        mask = np.zeros(self.shape, dtype=bool)
        for piece in region.merged().decompose_trapezoids_to_region().each():
            if not piece.is_box():
                raise CheckError(f"a {name} shape at {piece.bbox()} is not a rectangle after splitting, "
                                 "and the mesh takes rectangles only")
            box = piece.bbox()
            low, high = self._span(box.bottom * self.dbu, box.top * self.dbu, self.y0, self.shape[0])
            left, right = self._span(box.left * self.dbu, box.right * self.dbu, self.x0, self.shape[1])
            mask[low:high + 1, left:right + 1] = True
        return mask

    def _cuts(self, region, via, lower, upper):
        reach = int(round(ARRAY_REACH_UM / self.dbu))
        groups = region.sized(reach).merged()
        below, above, arrays, centres = [], [], [], []
        for number, group in enumerate(groups.each()):
            for cut in region.interacting(db.Region(group)).each():
                centre = cut.bbox().center()
                x, y = centre.x * self.dbu, centre.y * self.dbu
                row = math.floor((y - self.y0) / self.pitch)
                column = math.floor((x - self.x0) / self.pitch)
                inside = 0 <= row < self.shape[0] and 0 <= column < self.shape[1]
                low = self.index[lower][row, column] if inside else -1
                high = self.index[upper][row, column] if inside else -1
                if low < 0 or high < 0:
                    missing = f"{lower} under" if low < 0 else f"{upper} over"
                    raise CheckError(f"a {via} cut at ({x:.3f}, {y:.3f}) um has no {missing} it on the grid")
                below.append(low)
                above.append(high)
                arrays.append(number)
                centres.append((x, y))
        return np.array(below), np.array(above), np.array(arrays), centres

    def feed(self, sources):
        """Node currents from (metal, box in um, mA) sources, each spread evenly over the cells it covers."""
        current = np.zeros(self.count)
        for metal, (left, bottom, right, top), ma in sources:
            index = self.index.get(metal)
            cells = np.empty(0, dtype=np.int64)
            if index is not None:
                low, high = self._span(bottom, top, self.y0, self.shape[0])
                first, last = self._span(left, right, self.x0, self.shape[1])
                cells = index[low:high + 1, first:last + 1]
                cells = cells[cells >= 0]
            if not len(cells):
                raise CheckError(f"a source of {ma:g} mA at ({left:g}, {bottom:g}; {right:g}, {top:g}) um "
                                 f"touches no {metal} of the net")
            np.add.at(current, cells, ma / len(cells))
        return current

    def solve(self, current):
        """Node potentials in mV, with one node of every separate part held at 0."""
        total = np.abs(current).sum()
        balance = np.bincount(self.part, current, self.parts)
        if np.any(np.abs(balance) > 1e-9 * max(total, 1.0)):
            part = int(np.argmax(np.abs(balance)))
            raise CheckError(f"{balance[part]:.4f} mA goes into a part of the net that has no way out")
        if self._factor is None:
            self.held = np.unique(self.part, return_index=True)[1]
            self.free = np.setdiff1d(np.arange(self.count), self.held)
            self._factor = splu(self.matrix[self.free][:, self.free].tocsc())
        potential = np.zeros(self.count)
        potential[self.free] = self._factor.solve(current[self.free])
        return potential

    def wires(self, potential):
        """The worst cross-section of every metal, as a Finding."""
        found = {}
        for name, index in self.index.items():
            grid = np.zeros(self.shape)
            grid[index >= 0] = potential[index[index >= 0]]
            conductance = 1.0 / self.limits.sheet[name]
            worst = None
            # flow across columns is cut by vertical runs, flow across rows by horizontal ones
            for flow, exists, transposed in (
                    (conductance * (grid[:, :-1] - grid[:, 1:]), (index[:, :-1] >= 0) & (index[:, 1:] >= 0), True),
                    (conductance * (grid[:-1, :] - grid[1:, :]), (index[:-1, :] >= 0) & (index[1:, :] >= 0), False)):
                if transposed:
                    flow, exists = flow.T, exists.T
                finding = self._runs(name, flow, exists, transposed)
                if finding and (worst is None or finding.ratio > worst.ratio):
                    worst = finding
            if worst:
                found[name] = worst
        return found

    def _runs(self, name, flow, exists, transposed):
        """Sum the flow over every unbroken run of cells along each line and keep the worst run."""
        padded = np.pad(exists, ((0, 0), (0, 1)))
        flat = padded.ravel()
        starts = flat & ~np.concatenate(([False], flat[:-1]))
        run = np.cumsum(starts) * flat
        if not run.any():
            return None
        values = np.pad(np.where(exists, flow, 0.0), ((0, 0), (0, 1))).ravel()
        forward = np.bincount(run, np.clip(values, 0, None))[1:]
        backward = np.bincount(run, np.clip(-values, 0, None))[1:]
        length = np.bincount(run)[1:]
        current = np.maximum(forward, backward)
        width = length * self.pitch
        narrow, per_um = self.limits.wire[name]
        allowed = np.maximum(narrow, per_um * width)
        worst = int(np.argmax(current / allowed))
        line, offset = divmod(int(np.flatnonzero(starts)[worst]), padded.shape[1])
        # place the run between its two lines of cells, at its middle
        middle = offset + (length[worst] - 1) / 2
        if transposed:
            x, y = self.x0 + (line + 1) * self.pitch, self.y0 + (middle + 0.5) * self.pitch
        else:
            x, y = self.x0 + (middle + 0.5) * self.pitch, self.y0 + (line + 1) * self.pitch
        return Finding("wire", name, float(current[worst]), float(allowed[worst]), float(width[worst]), (x, y))

    def arrays(self, potential):
        """Every via array with the current through it, as Findings."""
        found = []
        for via, (below, above, arrays, centres) in self.cuts.items():
            flow = (potential[below] - potential[above]) / self.limits.via_ohm
            for number in np.unique(arrays):
                members = arrays == number
                current = max(flow[members].clip(0).sum(), (-flow[members]).clip(0).sum())
                count = int(members.sum())
                where = np.mean([centres[k] for k in np.flatnonzero(members)], axis=0)
                found.append(Finding("vias", via, float(current), count * self.limits.via_ma, count, tuple(where)))
        return found


def net_shapes(nets, key):
    """The metals and cuts of one net of a layout.Nets, as regions in database units."""
    net = nets.nets[key]
    metals = {name: nets.l2n.shapes_of_net(net, nets.layers[name], True) for name in METALS}
    cuts = {name: nets.l2n.shapes_of_net(net, nets.layers[name], True) for name in VIAS}
    return metals, cuts


def judge(mesh, sources):
    """Every wire's worst cross-section and every via array, for one set of sources."""
    potential = mesh.solve(mesh.feed(sources))
    return list(mesh.wires(potential).values()) + mesh.arrays(potential)


def cells(mesh, metal, box):
    """The nodes of one metal whose cell centres lie in a box (left, bottom, right, top) in um."""
    index = mesh.index.get(metal)
    if index is None:
        return np.empty(0, dtype=np.int64)
    left, bottom, right, top = box
    low, high = mesh._span(bottom, top, mesh.y0, mesh.shape[0])
    first, last = mesh._span(left, right, mesh.x0, mesh.shape[1])
    found = index[low:high + 1, first:last + 1]
    return np.unique(found[found >= 0])


def reduce(mesh, groups):
    """Kron reduction of the mesh onto groups of nodes, each group held at one potential.

    Returns the reduced conductance matrix in S, one row and column a group, whose off-diagonal terms are the
    negated conductances of the resistors that join the groups at DC.
    """
    groups = [np.unique(np.asarray(group, dtype=np.int64)) for group in groups]
    if len(groups) < 2:
        raise CheckError("a reduction needs at least two groups of nodes")
    port = np.full(mesh.count, -1, dtype=np.int64)
    for number, group in enumerate(groups):
        if not len(group):
            raise CheckError(f"group {number} holds no node of the mesh")
        if np.any(port[group] >= 0):
            raise CheckError(f"groups {int(port[group][port[group] >= 0][0])} and {number} share nodes")
        port[group] = number

    # keep the one part of the net that holds every group
    parts = np.unique(mesh.part[np.concatenate(groups)])
    if len(parts) > 1:
        raise CheckError(f"the groups lie on {len(parts)} separate parts of the net's metal")
    inside = np.flatnonzero(mesh.part == parts[0])
    held = inside[port[inside] >= 0]
    free = inside[port[inside] < 0]

    # sum the rows and columns of each group's nodes into one
    matrix = mesh.matrix
    merge = coo_matrix((np.ones(len(held)), (np.arange(len(held)), port[held])),
                       shape=(len(held), len(groups))).tocsc()
    held_held = (merge.T @ matrix[held][:, held] @ merge).toarray()
    if not len(free):
        return held_held
    free_held = (matrix[free][:, held] @ merge).toarray()
    solved = splu(matrix[free][:, free].tocsc()).solve(free_held)
    return held_held - free_held.T @ solved
