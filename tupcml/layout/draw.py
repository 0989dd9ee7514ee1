"""Drawing helpers over klayout.db"""

import argparse
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from .. import ROOT, record as records
from . import tech


class LayoutError(RuntimeError):
    pass


def load_kit():
    """Register the kit's SG13_dev PCell library and return it."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the SG13_dev PCells can't be loaded")
    python = Path(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not python.is_dir():
        raise LayoutError(f"no IHP SG13G2 PCell library under {python}")
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    # The library writes preprocessed modules into the temporary folder under fixed names,
    # so runs in parallel each get a folder of their own.
    shared, tempfile.tempdir = tempfile.tempdir, tempfile.mkdtemp(prefix="tupcml-pcells-")
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise LayoutError("the SG13_dev PCell library did not register")
    return library


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Placed:
    """A PCell instance, with its shapes in the parent's coordinates."""

    def __init__(self, canvas, instance, cell, trans):
        self.canvas, self.instance, self.cell, self.trans = canvas, instance, cell, trans

    @property
    def bbox(self):
        return self.cell.dbbox().transformed(self.trans)

    def shapes(self, layer, datatype=0):
        index = self.canvas.layout.find_layer(layer, datatype)
        if index is None:
            return []
        found = []
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                found.append(shape.dbbox().transformed(shapes.dtrans()).transformed(self.trans))
            shapes.next()
        return sorted(found, key=lambda b: (b.bottom, b.left))

    def pins(self, metal):
        number = tech.LAYERS[metal][0]
        return self.shapes(number, tech.PIN_DATATYPE)


class Port:
    """A named landing of a cell: a rectangle on a metal."""

    def __init__(self, layer, shape):
        self.layer, self.box = layer, shape

    def moved(self, trans):
        return Port(self.layer, self.box.transformed(trans))

    def __repr__(self):
        return f"Port({self.layer}, {self.box})"


class Canvas:
    def __init__(self, name, parent=None):
        self.parent = parent
        if parent is None:
            load_kit()
            self.layout = db.Layout()
            self.layout.dbu = 0.001
            self.layout.technology_name = "sg13g2"
            self.pcells, self.blocks = {}, set()
        else:
            self.layout, self.pcells, self.blocks = parent.layout, parent.pcells, parent.blocks
        self.top = self.layout.create_cell(name)
        self.ports = {}

    def child(self, name):
        """A new cell of the same layout, to be drawn on its own and placed."""
        block = Canvas(name, parent=self)
        self.blocks.add(block.top.cell_index())
        return block

    def place(self, block, x=0.0, y=0.0, mirror=False, rotation=0):
        """Insert a child cell, mirrored about its x axis if asked and then turned, and return its ports where they land."""
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        self.top.insert(db.DCellInstArray(block.top.cell_index(), trans))
        return {name: port.moved(trans) for name, port in block.ports.items()}

    def port(self, name, layer, shape):
        self.ports[name] = Port(layer, shape)
        return self.ports[name]

    @property
    def bbox(self):
        return self.top.dbbox()

    def index(self, name, datatype=None):
        number, default = tech.LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def rect(self, layer, shape):
        if shape.width() <= 0 or shape.height() <= 0:
            raise LayoutError(f"empty {layer} rectangle {shape}")
        snapped = db.DBox(tech.snap(shape.left), tech.snap(shape.bottom), tech.snap(shape.right), tech.snap(shape.top))
        self.top.shapes(self.index(layer)).insert(snapped)
        return snapped

    def cuts(self, layer, shape, size, space, enclosure):
        """Fill a rectangle with a centred array of square cuts."""
        columns = tech.cut_count(shape.width(), size, space, enclosure)
        rows = tech.cut_count(shape.height(), size, space, enclosure)
        if columns < 1 or rows < 1:
            raise LayoutError(f"{layer}: {shape} is too small for one cut")
        pitch = size + space
        x0 = tech.snap(shape.center().x - (columns * pitch - space) / 2)
        y0 = tech.snap(shape.center().y - (rows * pitch - space) / 2)
        shapes = self.top.shapes(self.index(layer))
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                shapes.insert(db.DBox(x, y, x + size, y + size))
        return columns * rows

    def via(self, shape, lower, upper):
        """Metal on both layers over the rectangle, joined by a via array."""
        pair = tech.CUTS.get((lower, upper))
        if pair is None:
            raise LayoutError(f"no via joins {lower} and {upper}")
        self.rect(lower, shape)
        self.rect(upper, shape)
        return self.cuts(pair, shape, tech.VIA_SIZE, tech.VIA_SPACE, tech.VIA_ENCLOSURE)

    def stack(self, shape, lower, upper):
        """Vias from one metal up to another through every metal between."""
        first, last = tech.METALS.index(lower), tech.METALS.index(upper)
        if first >= last:
            raise LayoutError(f"a stack goes up, not from {lower} to {upper}")
        count = 0
        for level in range(first, last):
            count += self.via(shape, tech.METALS[level], tech.METALS[level + 1])
        return count

    def pcell(self, name, params, x=0.0, y=0.0, rotation=0, mirror=False):
        key = (name, tuple(sorted(params.items())))
        cell = self.pcells.get(key)
        if cell is None:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"the kit has no PCell {name}")
            self.pcells[key] = cell
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return Placed(self, instance, cell, trans)

    def label(self, text, metal, x, y):
        number = tech.LAYERS[metal][0]
        self.top.shapes(self.layout.layer(number, tech.TEXT_DATATYPE)).insert(db.DText(text, x, y))

    def pin(self, text, metal, shape):
        """A port: its pin shape and a label at its centre, on the metal.

        A cell drawn inside another keeps the port for the level above and draws neither, so that only the
        top cell's labels name nets.
        """
        number = tech.LAYERS[metal][0]
        shape = db.DBox(tech.snap(shape.left), tech.snap(shape.bottom), tech.snap(shape.right), tech.snap(shape.top))
        self.port(text, metal, shape)
        if self.parent is not None:
            return
        self.top.shapes(self.layout.layer(number, tech.PIN_DATATYPE)).insert(shape)
        self.label(text, metal, shape.center().x, shape.center().y)

    def flatten_blocks(self):
        """Dissolve the project's own cells into the top, keeping the kit's devices as cells."""
        while True:
            nested = [instance for instance in self.top.each_inst() if instance.cell_index in self.blocks]
            if not nested:
                break
            for instance in nested:
                instance.flatten(1)
        for index in sorted(self.blocks, reverse=True):
            if self.layout.is_valid_cell_index(index):
                self.layout.delete_cell(index)
        self.blocks.clear()

    def write(self, path):
        # Extraction then sees every device at the top with labelled ports, as before the cells were split.
        self.flatten_blocks()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)
        return path


def command(build, cell, description, argv=None):
    """Draw a cell from a design record named on the command line into its GDS."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("record", nargs="?", default=str(records.default_path()))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / f"{cell}.gds"))
    args = parser.parse_args(argv)
    design = records.load(args.record)
    canvas = build(design)
    outline = canvas.bbox
    path = canvas.write(args.out)
    print(f"layout: {path} ({outline.width():.2f} x {outline.height():.2f} um)")
    return 0
