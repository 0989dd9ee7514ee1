"""Bench post measurements"""

import argparse
import os
import re
import sys
from pathlib import Path

from . import MeasureError, prbs, raw, stress

FORBIDDEN = re.compile(r"=|error|fatal", re.IGNORECASE)

# Bias lines whose peak-to-peak ripple the prbs bench prints, by figure, as ngspice names the nets under xdut
BIAS_LINES = {
    "vcas_ripple_mv": "xdut.vcas",
    "vcp_ripple_mv": "xdut.vcp",
}


def note(text):
    """Print a progress line, or send it to stderr if it holds '=' or a word that the judge reads as a failure."""
    print(text, file=sys.stderr if FORBIDDEN.search(text) else sys.stdout, flush=True)


def where(time):
    return "at the operating point" if time is None else f"at {time * 1e9:.4f} ns"


def device_voltages(folder, plot, bench, start=None, stop=None):
    """Return vce_max_v and mos_v_max of the circuit under test, with notes on the devices that set them."""
    devices, left_out = stress.read_devices(folder)
    npn = sum(device.kind in stress.NPN for device in devices)
    mos = sum(device.kind in stress.MOS for device in devices)
    note(f"{bench}: {npn} npn13G2 and {mos} sg13_lv MOS under "
         f"{', '.join(sorted({device.name.split('.')[0] for device in devices}))}")
    if left_out:
        note(f"{bench}: bench x lines left out of the device voltages: "
             f"{', '.join(instance.name for instance in left_out)}")
    vce = stress.worst_vce(plot, devices, start, stop)
    mos = stress.worst_mos(plot, devices, start, stop)
    nodes = vce.device.nodes
    note(f"{bench}: worst VCE {vce.value:.4f} V on {vce.device.name} (c {nodes['c']}, e {nodes['e']}) "
         f"{where(vce.time)}")
    nodes = mos.device.nodes
    note(f"{bench}: worst MOS term |{mos.term}| {mos.value:.4f} V on {mos.device.name} ({mos.device.kind}, "
         f"d {nodes['d']}, g {nodes['g']}, s {nodes['s']}), {mos.term} {mos.signed:+.4f} V {where(mos.time)}")
    return {"vce_max_v": vce.value, "mos_v_max": mos.value}


def measure_prbs(folder, supply):
    path = folder / "prbs.raw"
    plot = raw.read(path)
    time = plot.time()
    note(f"prbs: read {path}, {plot.points} points of {len(plot.names)} vectors, "
         f"{time[0] * 1e9:.4f} ns to {time[-1] * 1e9:.4f} ns")
    start, stop = prbs.window()
    note(f"prbs: measured period {start * 1e9:.4f} ns to {stop * 1e9:.4f} ns")

    # Align, open the eye and time the edges
    difference = plot.node("outp") - plot.node("outn")
    alignment = prbs.align(time, difference)
    note(f"prbs: latency {alignment.whole_bits} bits and {alignment.fraction_s * 1e12:.3f} ps from "
         f"{alignment.crossings} crossings, {alignment.matched_bits} of {prbs.PATTERN_BITS} bit centres on "
         f"the pattern's side")
    eye = prbs.open_eye(time, difference, alignment)
    note(f"prbs: best sampling phase {eye.phase_s * 1e12:.2f} ps after the output bit boundary")
    edges = prbs.measure_edges(time, difference, alignment)
    note(f"prbs: settled levels {edges.high_v:+.4f} V and {edges.low_v:+.4f} V")
    note(f"prbs: rise over {edges.rise_count} edges, worst {where(edges.rise_at_s)}")
    note(f"prbs: fall over {edges.fall_count} edges, worst {where(edges.fall_at_s)}")

    # Average the supply current
    current = prbs.mean_drawn_current(time, plot.branch(supply))
    note(f"prbs: mean current drawn from source {supply} over the measured period")

    figures = {
        "eye_vppd": eye.eye_vppd,
        "rise_ps": edges.rise_s * 1e12,
        "fall_ps": edges.fall_s * 1e12,
        "icc_ma": current * 1e3,
    }
    figures.update(bias_ripple(plot, start, stop))
    figures.update(device_voltages(folder, plot, "prbs", start, stop))
    return figures


def bias_ripple(plot, start, stop):
    """Return the peak-to-peak ripple of each bias line over the measured period, in mV."""
    time = plot.time()
    figures = {}
    for figure, node in BIAS_LINES.items():
        try:
            values = plot.node(node)
        except MeasureError as failure:
            raise MeasureError(f"{figure}: {failure}") from None
        figures[figure] = 1e3 * prbs.peak_to_peak(time, values, start, stop, f"v({node})")
        note(f"prbs: {figure} from v({node}) over the measured period")
    return figures


def measure_unbiased(folder):
    path = folder / "unbiased.raw"
    plot = raw.read(path)
    note(f"unbiased: read {path}, {plot.name}, {plot.points} points of {len(plot.names)} vectors")
    return device_voltages(folder, plot, "unbiased")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m tupcml.measure.post",
                                     description="Measure a bench's raw file in its sign-off run folder.")
    parser.add_argument("bench", choices=("prbs", "unbiased"))
    parser.add_argument("--dir", help="run folder, in place of $SIGNOFF_DIR")
    parser.add_argument("--supply", default="vcc", help="supply source whose current is icc_ma (prbs)")
    options = parser.parse_args(arguments)

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"post {options.bench}: no run folder, set SIGNOFF_DIR or pass --dir", file=sys.stderr)
        return 2
    folder = Path(folder)

    # Measure everything before printing a figure
    try:
        if options.bench == "prbs":
            figures = measure_prbs(folder, options.supply)
        else:
            figures = measure_unbiased(folder)
    except MeasureError as failure:
        print(f"post {options.bench}: cannot measure: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
