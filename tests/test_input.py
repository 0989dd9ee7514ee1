"""Driver input impedance and the eye behind 2 nH"""

import os
import shutil
import subprocess
import sys
import time
import tomllib

import numpy as np
import pytest

from tupcml import ROOT, record as records, simulate
from tupcml.measure import impedance, raw

LIMITS = tomllib.loads((ROOT / "signoff" / "cml_driver.limits.toml").read_text())
CORNERS = {corner["name"]: corner for corner in LIMITS["corner"]}
EYE_MIN_V = next(row["min"] for row in LIMITS["spec"] if row["figure"] == "prbs.eye_vppd")
CELLS = ("driver_output", "driver_predriver", "driver_bias", "cml_driver")
SOURCE_OHM = 50.0


def models(name):
    corner = CORNERS[name]
    lines = simulate.corner_lines(f"mos_{corner['process']}", f"res_{corner.get('res', 'typ')}",
                                  f"cap_{corner.get('cap', 'typ')}", f"hbt_{corner.get('hbt', 'typ')}",
                                  float(corner["temp"]))
    return lines, float(corner["vdd"])


def deck(path, cells, corner):
    """Return a deck with the corner's supply, models and the cells inserted after its title."""
    lines, vdd = models(corner)
    title, _, rest = path.read_text().partition("\n")
    return f"{title}\n.param vdd={vdd!r}\n{lines}{cells}{rest}"


@pytest.fixture(scope="module")
def driver_cells(netlists):
    rendered = netlists(records.load(records.default_path()))
    return "".join(rendered[cell] for cell in CELLS)


@pytest.fixture(scope="module")
def input_runs(driver_cells, tmp_path_factory):
    """The input_z bench at each corner, run once a module."""
    found = {}

    def run(corner):
        if corner not in found:
            folder = tmp_path_factory.mktemp(f"input_z_{corner}")
            start = time.monotonic()
            simulate.run("input_z", deck(ROOT / "benches" / "input_z.sp", driver_cells, corner), (), folder)
            print(f"input_z at {corner}: ngspice {time.monotonic() - start:.1f} s in {folder}")
            found[corner] = folder
        return found[corner]

    return run


# Real part of each input's impedance
@pytest.mark.parametrize("corner", CORNERS)
def test_input_real_part_positive(input_runs, corner):
    found = impedance.measure(input_runs(corner), report=lambda line: print(f"{corner}: {line}"))
    failed = impedance.failing(found)
    for entry in failed:
        print(f"{corner}: {entry.state} {entry.pin} {entry.real_ohm:+.2f} ohm at {entry.frequency_hz / 1e9:.4g} GHz "
              f"is not above {impedance.LIMIT_OHM:g} ohm")
    assert not failed


# The bench's impedance against the two-port admittance
def two_port(folder, state):
    """Return each input's impedance with the other input on 50 ohm, from the short-circuit admittances."""
    columns = {}
    for side in "pn":
        plot = raw.read(folder / f"y_{state}_{side}.raw")
        columns[side] = (-plot.branch("vp"), -plot.branch("vn"))
        frequency = plot.scale.real
    (y11, y21), (y12, y22) = columns["p"], columns["n"]
    return frequency, {"inp": 1 / (y11 - y12 * y21 / (y22 + 1 / SOURCE_OHM)),
                       "inn": 1 / (y22 - y21 * y12 / (y11 + 1 / SOURCE_OHM))}


def test_input_impedance_matches_two_port(input_runs, driver_cells, tmp_path):
    """Check the bench's impedance at typical against a second computation from the admittance matrix.

    The ideal sources leave out the drop of base and hold current on the bench's 50 ohm, so each input sits
    a fraction of a millivolt higher. A run with the 180 ohm stopper differed by 1.3e-4 at most.
    """
    corner = "typical"
    bench_folder = input_runs(corner)
    simulate.run("two_port", deck(ROOT / "tests" / "cases" / "input_z_two_port.sp", driver_cells, corner), (),
                 tmp_path)
    for state in ("balanced", "inp_high"):
        frequency, expected = two_port(tmp_path, state)
        for pin, source in impedance.PINS.items():
            measured_frequency, measured = impedance.impedance(
                raw.read(bench_folder / impedance.raw_name(state, pin)), pin, source)
            assert np.array_equal(frequency, measured_frequency)
            error = np.max(np.abs(measured - expected[pin]) / np.abs(expected[pin]))
            bench_least = impedance.least_real(frequency, measured)
            port_least = impedance.least_real(frequency, expected[pin])
            print(f"{state} {pin}: bench least {bench_least[0]:+.2f} ohm at {bench_least[1] / 1e9:.4g} GHz, "
                  f"two-port {port_least[0]:+.2f} ohm at {port_least[1] / 1e9:.4g} GHz, "
                  f"largest relative difference {error:.2e}")
            assert error < 1e-3
            assert bench_least[0] == pytest.approx(port_least[0], abs=0.5)


# Eye behind 2 nH at fast_cold
def test_eye_with_2nh_at_fast_cold(driver_cells, tmp_path):
    folder = tmp_path
    (folder / "cells.spice").write_text(driver_cells)
    shutil.copy(ROOT / "benches" / "prbs7_sources.inc", folder)
    text = deck(ROOT / "benches" / "prbs_2nh.sp", ".include cells.spice\n", "fast_cold")
    (folder / "run.sp").write_text(text)
    start = time.monotonic()
    simulate.run("prbs", text, (), folder)
    print(f"prbs_2nh at fast_cold: ngspice {time.monotonic() - start:.1f} s in {folder}")

    result = subprocess.run([sys.executable, "-m", "tupcml.measure.post", "prbs", "--dir", str(folder)], cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    figures = {name.strip(): float(value) for name, value in
               (line.split("=") for line in result.stdout.splitlines() if "=" in line)}
    print(f"eye_vppd = {figures['eye_vppd']:.4g} with 2 nH in series with each input (at least {EYE_MIN_V:g} V)")
    assert figures["eye_vppd"] >= EYE_MIN_V
