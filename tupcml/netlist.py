"""Netlist rendering"""

import argparse
import sys
from pathlib import Path

import jinja2

from . import ROOT, record as records

CELLS = ("driver_output",)


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(ROOT / "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(cell, design):
    stage = design["output_stage"]
    template = environment().get_template(f"{cell}.sp.j2")
    return template.render(design=design["design"], **stage)


def write(cell, design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    path.write_text(render(cell, design))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the cells' netlists from a design record.")
    parser.add_argument("record", nargs="?", default=str(records.default_path()))
    parser.add_argument("--out", default=str(ROOT / "build" / "netlist"))
    args = parser.parse_args(argv)
    design = records.load(args.record)
    for cell in CELLS:
        print(f"netlist: {write(cell, design, args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
