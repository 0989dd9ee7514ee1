"""Input impedance"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasureError, raw

STATES = ("balanced", "inp_high", "inn_high")
# Each pin's drive source, as the input_z bench names it
PINS = {"inp": "vdatap", "inn": "vdatan"}
BAND_HZ = (0.1e9, 200e9)
# A sweep end within this fraction of a band edge counts as that edge, for ngspice's rounding
EDGE_SLACK = 1e-6
# Every real part must lie above this
LIMIT_OHM = 0.0


@dataclass
class Least:
    """Least real part of one pin's input impedance over the band, in one input state."""

    state: str
    pin: str
    real_ohm: float
    frequency_hz: float
    points: int


def raw_name(state, pin):
    return f"input_z_{state}_{pin}.raw"


def impedance(plot, pin, source):
    """Return the frequencies and the complex impedance v(pin) over the current that source drives into it."""
    if not plot.complex:
        raise MeasureError(f"{plot.name}: the plot is real, so it holds no AC analysis")
    if plot.names[0] != "frequency":
        raise MeasureError(f"{plot.name}: the plot's scale is {plot.names[0]!r}, not frequency")
    frequency = plot.scale.real
    voltage = plot.node(pin)

    # ngspice counts a source's current from its + terminal through the source, so the pin receives minus that
    current = -plot.branch(source)
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise MeasureError(f"{plot.name}: v({pin}) or i({source}) holds a value that is not a number")
    if np.any(current == 0):
        raise MeasureError(f"{plot.name}: no current into {pin} at some frequency, so its impedance is undecided")
    return frequency, voltage / current


def least_real(frequency, impedance, band=BAND_HZ):
    """Return the least real part of an impedance over the band and the frequency where it occurs."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    low, high = band

    # Check the sweep
    if frequency.ndim != 1 or frequency.shape != impedance.shape:
        raise MeasureError(f"{frequency.size} frequencies against {impedance.size} impedance values")
    if frequency.size < 2:
        raise MeasureError(f"a sweep needs two points or more, not {frequency.size}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise MeasureError("the sweep holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies do not rise from point to point")
    if frequency[0] > low * (1 + EDGE_SLACK) or frequency[-1] < high * (1 - EDGE_SLACK):
        raise MeasureError(f"the sweep runs from {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz "
                           f"and does not cover {low / 1e9:g} to {high / 1e9:g} GHz")

    # Take the least real part inside the band
    inside = (frequency >= low * (1 - EDGE_SLACK)) & (frequency <= high * (1 + EDGE_SLACK))
    real = impedance.real[inside]
    index = int(np.argmin(real))
    return float(real[index]), float(frequency[inside][index]), int(inside.sum())


def measure(folder, report=print):
    """Return the least real part of each pin's impedance in each input state, from the bench's raw files."""
    folder = Path(folder)
    found = []
    for state in STATES:
        for pin, source in PINS.items():
            path = folder / raw_name(state, pin)
            plot = raw.read(path)
            frequency, values = impedance(plot, pin, source)
            try:
                real_ohm, at_hz, points = least_real(frequency, values)
            except MeasureError as failure:
                raise MeasureError(f"{path}: {failure}") from None
            least = Least(state, pin, real_ohm, at_hz, points)
            report(f"input_z: {state} {pin}: least real part {real_ohm:+.2f} ohm at {at_hz / 1e9:.4g} GHz "
                   f"over {points} points")
            found.append(least)
    return found


def worst(found):
    """Return the entry with the least real part."""
    if not found:
        raise MeasureError("no input impedance was measured")
    return min(found, key=lambda least: least.real_ohm)


def failing(found, limit_ohm=LIMIT_OHM):
    """Return the entries whose real part does not lie above the limit."""
    if not found:
        raise MeasureError("no input impedance was measured")
    return [least for least in found if not least.real_ohm > limit_ohm]


def figures(found):
    least = worst(found)
    values = {"zin_re_min_ohm": least.real_ohm, "zin_re_min_ghz": least.frequency_hz / 1e9}
    for state in STATES:
        values[f"{state}_re_min_ohm"] = worst([entry for entry in found if entry.state == state]).real_ohm
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m tupcml.measure.impedance",
                                     description="Measure the input_z bench's raw files in its run folder.")
    parser.add_argument("--dir", help="run folder, in place of $SIGNOFF_DIR")
    options = parser.parse_args(arguments)

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("input_z: no run folder, set SIGNOFF_DIR or pass --dir", file=sys.stderr)
        return 2

    # Measure every state before printing a figure
    try:
        found = measure(folder, report=lambda line: print(line, flush=True))
        values = figures(found)
    except MeasureError as failure:
        print(f"input_z: cannot measure: {failure}", file=sys.stderr)
        return 1
    least = worst(found)
    print(f"input_z: worst {least.state} {least.pin}", flush=True)
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
