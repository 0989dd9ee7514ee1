"""tupcml command line"""

import argparse
import sys
from pathlib import Path

from . import ROOT, loop, recompute, sizer, tables
from .levels import LevelError
from .passives import PassiveError
from .simulate import SimulationError


def sized(args):
    """Print the equations, the recomputations and the sizing of a configuration."""
    config = sizer.load_config(args.config)
    flat = config["_flat"]
    print(f"size: {args.config} ({flat['configuration']}, {flat['output.swing_vppd']:g} Vppd into "
          f"{flat['output.r_l_ohm']:g} ohm, R_BT {flat['output.r_bt_ohm']:g} ohm, {flat['output.rate_gbps']:g} Gb/s, "
          f"{flat['output.supply_v']:g} V)", flush=True)

    # recompute the two claims of thesis section 3.2.3
    folder = Path(args.runs) / flat["design"] / "recompute"
    for line in recompute.report_lines(flat["output.r_l_ohm"], flat["output.r_bt_ohm"], flat["recompute.v_bias_v"],
                                       folder):
        print(f"  {line}", flush=True)

    # size and report
    engine = sizer.Sizer(config, sizer.kit.Devices(args.tables))
    sizing = engine.size()
    for line in sizer.report(sizing):
        print(f"  {line}" if line else "", flush=True)
    return engine, sizing


def size(args):
    _, sizing = sized(args)
    return _infeasible(sizing) if sizing.infeasible else 0


def resize(args):
    engine, sizing = sized(args)
    if sizing.infeasible:
        return _infeasible(sizing)

    # hold the design to its first prediction in ngspice
    flat = engine.flat
    print(f"resize: closed loop at {flat['typical']} in at most {flat['loop.passes']} passes", flush=True)
    folder = Path(args.runs) / flat["design"]
    try:
        found = loop.resize(engine, sizing, folder, args.processes, lambda line: print(f"  {line}", flush=True))
    except loop.LoopError as error:
        print(f"resize: {error}; nothing written", file=sys.stderr)
        for done in error.passes:
            print(f"  pass {done.number}: predicted {loop.describe(done.predicted)}; ngspice "
                  f"{loop.describe(done.measured)}", file=sys.stderr)
        return 1
    path = Path(args.record)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sizer.dumps(found) + "\n")
    print(f"resize: wrote {path}")
    return 0


def _infeasible(sizing):
    print("size: infeasible, nothing written:", file=sys.stderr)
    for reason in sizing.infeasible:
        print(f"  {reason}", file=sys.stderr)
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tupcml")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("size", help="size a driver from a configuration and print its headroom")
    closing = commands.add_parser("resize", help="size a driver, close the loop in ngspice and write its record")
    for command in (sizing, closing):
        command.add_argument("config")
        command.add_argument("--tables", default=None, help="characterisation tables (default build/char)")
        command.add_argument("--runs", default=str(ROOT / "build" / "resize"), help="folder for the ngspice runs")
    closing.add_argument("--record", required=True, help="write the design record here")
    closing.add_argument("--processes", type=int, default=None, help="ngspice runs at once (default: the cores)")
    args = parser.parse_args(argv)
    try:
        return resize(args) if args.command == "resize" else size(args)
    except (sizer.SizingError, LevelError, PassiveError, tables.TableError, SimulationError,
            sizer.configurations.ConfigurationError, sizer.records.RecordError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
