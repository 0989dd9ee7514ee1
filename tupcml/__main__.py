"""tupcml command line"""

import argparse
import sys
from pathlib import Path

from . import ROOT, recompute, sizer, tables
from .levels import LevelError
from .simulate import SimulationError


def size(args):
    config = sizer.load_config(args.config)
    flat = config["_flat"]
    print(f"size: {args.config} ({flat['configuration']}, {flat['output.swing_vppd']:g} Vppd into "
          f"{flat['output.r_l_ohm']:g} ohm, R_BT {flat['output.r_bt_ohm']:g} ohm, {flat['output.rate_gbps']:g} Gb/s, "
          f"{flat['output.supply_v']:g} V)", flush=True)

    # recompute the two claims of thesis section 3.2.3
    folder = Path(args.runs) / flat["design"]
    for line in recompute.report_lines(flat["output.r_l_ohm"], flat["output.r_bt_ohm"], flat["recompute.v_bias_v"],
                                       folder):
        print(f"  {line}", flush=True)

    # size and report
    devices = sizer.kit.Devices(args.tables)
    sizing = sizer.Sizer(config, devices).size()
    for line in sizer.report(sizing):
        print(f"  {line}" if line else "", flush=True)
    if sizing.infeasible:
        print("size: infeasible, nothing written:", file=sys.stderr)
        for reason in sizing.infeasible:
            print(f"  {reason}", file=sys.stderr)
        return 1
    if args.record:
        command = f"make resize DESIGN={flat['design']}"
        found = sizer.record(sizing, command)
        path = Path(args.record)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(sizer.dumps(found) + "\n")
        print(f"size: wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tupcml")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("size", help="size a driver from a configuration and print its headroom")
    sizing.add_argument("config")
    sizing.add_argument("--record", help="write the design record here")
    sizing.add_argument("--tables", default=None, help="characterisation tables (default build/char)")
    sizing.add_argument("--runs", default=str(ROOT / "build" / "resize"), help="folder for the recomputation runs")
    args = parser.parse_args(argv)
    try:
        return size(args)
    except (sizer.SizingError, LevelError, tables.TableError, SimulationError, sizer.configurations.ConfigurationError,
            sizer.records.RecordError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
