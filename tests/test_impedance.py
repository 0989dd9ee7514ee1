"""Input impedance measurement against synthetic sweeps and a hand-calculated stand-in"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from tupcml import ROOT, simulate
from tupcml.measure import MeasureError, impedance, raw

CASES = ROOT / "tests" / "cases"
# Source levels of the input_z bench by state, as the hand calculation reads them
LEVELS_V = {"balanced": (2.3, 2.3), "inp_high": (2.4, 2.2), "inn_high": (2.2, 2.4)}
SOURCE_OHM = 50.0


def sweep(points_per_decade=100):
    return np.logspace(8, math.log10(200e9), int(round(math.log10(2000) * points_per_decade)) + 1)


# Least real part of one sweep
def test_least_at_either_end_of_the_band():
    frequency = sweep()
    rising = np.linspace(5.0, 60.0, frequency.size) + 1j
    for values, expected_hz in ((rising, frequency[0]), (rising[::-1], frequency[-1])):
        value, at_hz, points = impedance.least_real(frequency, values)
        print(f"least {value:.3f} ohm at {at_hz / 1e9:.4g} GHz over {points} points")
        assert value == pytest.approx(5.0)
        assert at_hz == pytest.approx(expected_hz)
        assert points == frequency.size


def test_least_ignores_points_outside_the_band():
    frequency = np.logspace(7, 12, 501)
    values = np.full(frequency.size, 30.0 + 0j)
    values[frequency < 0.09e9] = -100.0
    values[frequency > 210e9] = -100.0
    values[np.argmin(abs(frequency - 25e9))] = 12.0
    value, at_hz, points = impedance.least_real(frequency, values)
    print(f"least {value:.3f} ohm at {at_hz / 1e9:.4g} GHz over {points} points")
    assert value == 12.0 and at_hz == pytest.approx(25e9, rel=0.02)


def test_imaginary_part_does_not_count():
    frequency = sweep()
    values = 40.0 - 1j * np.linspace(0.0, 500.0, frequency.size)
    assert impedance.least_real(frequency, values)[0] == pytest.approx(40.0)


@pytest.mark.parametrize("case, frequency, values", [
    ("sweep stops short of 200 GHz", np.logspace(8, 11, 301), np.ones(301, complex)),
    ("sweep starts above 0.1 GHz", np.logspace(8.1, 11.31, 301), np.ones(301, complex)),
    ("value not a number", sweep(), np.where(np.arange(sweep().size) == 40, np.nan, 1.0).astype(complex)),
    ("frequencies fall", sweep()[::-1], np.ones(sweep().size, complex)),
    ("one point", np.array([1e8]), np.array([1.0 + 0j])),
    ("lengths differ", sweep(), np.ones(10, complex)),
])
def test_garbled_sweep_fails(case, frequency, values):
    with pytest.raises(MeasureError) as caught:
        impedance.least_real(frequency, values)
    print(f"{case}: {caught.value}")


# Limit and worst across pins and states
def entries(first_ohm, second_ohm):
    return [impedance.Least("inp_high", "inp", first_ohm, 24e9, 331),
            impedance.Least("inp_high", "inn", second_ohm, 31e9, 331)]


@pytest.mark.parametrize("first_ohm, second_ohm", [(-0.01, 0.01), (0.01, -0.01)])
def test_just_past_zero_fails_in_either_order(first_ohm, second_ohm):
    found = entries(first_ohm, second_ohm)
    failed = impedance.failing(found)
    worst = impedance.worst(found)
    print(f"inp {first_ohm:+} ohm, inn {second_ohm:+} ohm: failing {[entry.pin for entry in failed]}, "
          f"worst {worst.pin}")
    negative = "inp" if first_ohm < 0 else "inn"
    assert [entry.pin for entry in failed] == [negative]
    assert worst.pin == negative


def test_just_above_zero_passes_and_zero_fails():
    assert impedance.failing(entries(0.01, 0.02)) == []
    assert [entry.pin for entry in impedance.failing(entries(0.0, 5.0))] == ["inp"]


def test_nothing_measured_fails():
    for pick in (impedance.worst, impedance.failing):
        with pytest.raises(MeasureError):
            pick([])


# Bench on a stand-in whose impedance is known by hand
STABLE = {"shunt": (100.0, 150.0), "inductance": (0.5e-9, 0.3e-9), "series": (12.0, 7.0),
          "capacitance": (200e-15, 150e-15), "square": (2e-4, 3e-4)}


def stand_in(values):
    lines = [f".param {name}_{pin}={values[name][index]!r}" for name in values for index, pin in enumerate("pn")]
    return "\n".join(lines) + "\n" + (CASES / "input_z_stand_in.spice").read_text()


def hand_impedance(frequency, source_v, shunt, inductance, series, capacitance, square):
    """Return the stand-in's impedance at one input, its DC point solved in closed form.

    At DC the inductor shorts the shunt resistor, and the square-law current k Va^2 flows through the
    bench's 50 ohm and the series resistor, so that Va solves (50 + Rs) k Va^2 + Va - Vsource = 0.
    """
    drop = (SOURCE_OHM + series) * square
    node_v = (-1 + math.sqrt(1 + 4 * drop * source_v)) / (2 * drop)
    conductance = 2 * square * node_v
    omega = 2 * math.pi * np.asarray(frequency)
    shunt_part = shunt * 1j * omega * inductance / (shunt + 1j * omega * inductance)
    return shunt_part + series + 1 / (conductance + 1j * omega * capacitance)


def bench_deck(cells, write_pin_inn=True):
    title, _, rest = (ROOT / "benches" / "input_z.sp").read_text().partition("\n")
    if not write_pin_inn:
        rest = rest.replace("write input_z_inn_high_inn.raw v(inn) i(vdatan)", "write input_z_inn_high_inn.raw v(inn)")
    return f"{title}\n.param vdd=2.5\n{cells}{rest}"


def run_bench(folder, values, **options):
    simulate.run("input_z", bench_deck(stand_in(values), **options), (), folder)
    return folder


@pytest.fixture(scope="module")
def stable_folder(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("input_z_stable"), STABLE)


def test_bench_matches_hand_impedance(stable_folder):
    """Check every sweep point of each pin and state against the closed form, then the least real part."""
    found = {(entry.state, entry.pin): entry for entry in impedance.measure(stable_folder)}
    for state, levels in LEVELS_V.items():
        for index, (pin, source) in enumerate(impedance.PINS.items()):
            plot = raw.read(stable_folder / impedance.raw_name(state, pin))
            frequency, measured = impedance.impedance(plot, pin, source)
            hand = hand_impedance(frequency, levels[index], *(STABLE[name][index] for name in STABLE))
            error = np.max(np.abs(measured - hand) / np.abs(hand))
            least = int(np.argmin(hand.real))
            entry = found[state, pin]
            print(f"{state} {pin}: least {entry.real_ohm:.4f} ohm at {entry.frequency_hz / 1e9:.4g} GHz, hand "
                  f"{hand.real[least]:.4f} ohm at {frequency[least] / 1e9:.4g} GHz, largest relative error {error:.2e}")
            assert error < 1e-4
            assert entry.real_ohm == pytest.approx(hand.real[least], rel=1e-4)
            assert entry.frequency_hz == pytest.approx(frequency[least], rel=1e-9)


def test_bench_least_lies_inside_the_band(stable_folder):
    """The stand-in's least real part lies between its low-frequency and high-frequency ends."""
    for entry in impedance.measure(stable_folder):
        assert 0.2e9 < entry.frequency_hz < 150e9


@pytest.mark.parametrize("negative", ["inp", "inn"])
def test_bench_negative_series_fails_at_its_own_pin(tmp_path, negative):
    values = dict(STABLE, series=(-30.0, 7.0) if negative == "inp" else (12.0, -30.0))
    found = impedance.measure(run_bench(tmp_path / "run", values))
    failed = impedance.failing(found)
    worst = impedance.worst(found)
    print(f"series -30 ohm at {negative}: failing {sorted({(entry.state, entry.pin) for entry in failed})}, "
          f"worst {worst.state} {worst.pin} {worst.real_ohm:+.3f} ohm")
    assert {entry.pin for entry in failed} == {negative}
    assert len(failed) == len(impedance.STATES)
    assert worst.pin == negative and worst.real_ohm < -10


def test_bench_missing_current_vector_fails(tmp_path):
    folder = run_bench(tmp_path / "run", STABLE, write_pin_inn=False)
    with pytest.raises(MeasureError) as caught:
        impedance.measure(folder)
    print(caught.value)
    assert "vdatan" in str(caught.value)


def post(folder):
    result = subprocess.run([sys.executable, "-m", "tupcml.measure.impedance", "--dir", str(folder)], cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    print(result.stdout + result.stderr)
    return result


def test_post_prints_worst(stable_folder):
    result = post(stable_folder)
    assert result.returncode == 0
    printed = {name.strip(): float(value) for name, value in
               (line.split("=") for line in result.stdout.splitlines() if "=" in line)}
    least = impedance.worst(impedance.measure(stable_folder))
    assert printed["zin_re_min_ohm"] == pytest.approx(least.real_ohm, rel=1e-5)
    assert printed["zin_re_min_ghz"] == pytest.approx(least.frequency_hz / 1e9, rel=1e-5)
    assert set(printed) == {"zin_re_min_ohm", "zin_re_min_ghz", "balanced_re_min_ohm", "inp_high_re_min_ohm",
                            "inn_high_re_min_ohm"}


@pytest.mark.parametrize("damage", ["missing", "truncated"])
def test_post_fails_on_a_missing_or_truncated_raw_file(tmp_path, stable_folder, damage):
    folder = tmp_path / "copy"
    shutil.copytree(stable_folder, folder)
    path = folder / impedance.raw_name("inp_high", "inn")
    if damage == "missing":
        path.unlink()
    else:
        path.write_bytes(path.read_bytes()[:-100])
    result = post(folder)
    assert result.returncode == 1
    assert "=" not in result.stdout


def test_post_without_folder_fails():
    result = subprocess.run([sys.executable, "-m", "tupcml.measure.impedance"], cwd=ROOT, capture_output=True,
                            text=True, env={name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
                            | {"PYTHONPATH": str(ROOT)})
    print(result.stderr)
    assert result.returncode == 2
