"""Netlist rendering"""

import argparse
import sys
from pathlib import Path

import jinja2

from . import ROOT, record as records

CELLS = ("driver_output", "driver_predriver", "driver_bias", "cml_driver")


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(ROOT / "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(cell, design):
    stage = design["output_stage"]
    context = dict(stage)
    # Every sink copies the tail mirror's finger, so that one reference device serves them all
    if cell == "driver_predriver":
        context = dict(design["predriver"], mirror=stage["tail"])
    elif cell == "driver_bias":
        context = dict(design["bias"], mirror=stage["tail"])
    template = environment().get_template(f"{cell}.sp.j2")
    return template.render(design=design["design"], **context)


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
