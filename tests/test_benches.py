"""Bench measurement tests"""

import os
import shutil
import subprocess
import sys

import pytest

from tupcml import ROOT, simulate

SUPPLY_V = 2.5
REFERENCE_A = 100e-6
LOAD_OHM = 100.0
BASE_HIGH_V = 1.3
BASE_LOW_V = 1.0
BIAS_OHM = 250.0
REFERENCE_OHM = 5.5e3
COMMON_V = 1.5
DC_FIGURES = ("swing_vppd", "offset_mv", "icc_ma")
UNBIASED_FIGURES = ("tail_v", "iref_v")


def bench(name, stand_in, models=""):
    """Return a bench deck with the supply, the models and a stand-in driver_output inserted."""
    title, _, rest = (ROOT / "benches" / name).read_text().partition("\n")
    # Keep the bench's first line first, because ngspice reads it as the title.
    return f"{title}\n.param vdd={SUPPLY_V}\n{models}{stand_in}{rest}"


def dc_stand_in(high_v, low_v, ports="INP INN VCAS IREF OUTP OUTN VCC VSS"):
    """Return a driver_output whose OUTP - OUTN is +high_v with INP high and -low_v with INP low."""
    step_v = BASE_HIGH_V - BASE_LOW_V
    gain = (high_v + low_v) / (2 * step_v)
    offset_v = (high_v - low_v) / 2
    difference = f"({gain!r}*(v(INP)-v(INN))+{offset_v!r})"
    vss = "VSS" if "VSS" in ports.split() else "0"
    # Source OUTP from VCC and sink OUTN to VSS, so that the load current passes through
    # the supply and differs between the two states.
    return f"""
.subckt driver_output {ports}
bp OUTP VCC v={COMMON_V!r}-v(VCC)+0.5*{difference}
bn OUTN {vss} v={COMMON_V!r}-0.5*{difference}
rbias VCC {vss} {BIAS_OHM!r}
rref IREF {vss} {REFERENCE_OHM!r}
vtail TAIL {vss} 0.38
.ends driver_output
"""


def unbiased_stand_in(iref_v, tail_v, tail="TAIL"):
    """Return a driver_output whose one MOS has its gate on IREF and its drain on the tail net, both held.

    Its one npn13G2 stays off, with its base tied down through INP's resistor.
    """
    return f"""
.subckt driver_output INP INN VCAS IREF OUTP OUTN VCC VSS
viref IREF VSS {iref_v!r}
vtail {tail} VSS {tail_v!r}
xmt {tail} IREF VSS VSS sg13_lv_nmos w=1u l=1u
xq OUTP INP VSS VSS npn13G2 Nx=1
rinp INP VSS 10k
rinn INN VSS 10k
rcas VCAS VSS 10k
rp VCC OUTP 50
rn VCC OUTN 50
.ends driver_output
"""


def supply_a(high_v, low_v):
    """Return the supply current of each state by hand, INP high first."""
    # Take the bias resistor, the reference and the load current, +high_v/RL and then -low_v/RL
    static_a = SUPPLY_V / BIAS_OHM + REFERENCE_A
    return static_a + high_v / LOAD_OHM, static_a - low_v / LOAD_OHM


def hand_dc(high_v, low_v):
    """Return swing_vppd, offset_mv and icc_ma for the stand-in by hand."""
    supply_high_a, supply_low_a = supply_a(high_v, low_v)
    return {
        "swing_vppd": high_v + low_v,
        "offset_mv": 1000 * (high_v - low_v) / 2,
        "icc_ma": 1000 * (supply_high_a + supply_low_a) / 2,
    }


def matches(figure, value, hand):
    # Allow 1e-5 of each figure, because the deck carries the first state as six significant digits.
    return value == pytest.approx(hand, rel=1e-5, abs=1e-3 if figure == "offset_mv" else 1e-9)


# stage_dc
@pytest.mark.parametrize("high_v, low_v", [(0.8, 0.5), (0.5, 0.8), (0.62, 0.62)])
def test_stage_dc_matches_hand_values(tmp_path, high_v, low_v):
    deck = bench("stage_dc.sp", dc_stand_in(high_v, low_v))
    values = simulate.run("stage_dc", deck, DC_FIGURES, tmp_path / "stage_dc")
    hand = hand_dc(high_v, low_v)
    print(f"OUTP - OUTN +{high_v} V with INP high, -{low_v} V with INP low")
    for figure in DC_FIGURES:
        print(f"  {figure} = {values[figure]:.6g}, hand {hand[figure]:.6g}")
    assert all(matches(figure, values[figure], hand[figure]) for figure in DC_FIGURES)


@pytest.mark.parametrize("high_v, low_v", [(0.8, 0.5), (0.5, 0.8)])
def test_stage_dc_tolerance_catches_errors(high_v, low_v):
    """Check that a factor of 2, a swapped sense or one state alone falls outside the tolerance."""
    hand = hand_dc(high_v, low_v)
    supply_high_a, supply_low_a = supply_a(high_v, low_v)
    wrong = {
        "swing_vppd": [2 * (high_v + low_v), (high_v + low_v) / 2, -(high_v + low_v), abs(high_v - low_v)],
        "offset_mv": [1000 * (high_v - low_v), 500 * (high_v - low_v) / 2, 1000 * (low_v - high_v) / 2,
                      1000 * (high_v + low_v) / 2],
        "icc_ma": [1000 * (supply_high_a + supply_low_a), 250 * (supply_high_a + supply_low_a),
                   1000 * supply_high_a, 1000 * supply_low_a, 1000 * (supply_high_a - supply_low_a) / 2],
    }
    for figure, readings in wrong.items():
        print(f"{figure}: hand {hand[figure]:.6g}, wrong readings {[round(value, 6) for value in readings]}")
        assert not any(matches(figure, value, hand[figure]) for value in readings)


@pytest.mark.parametrize("figure", DC_FIGURES)
def test_stage_dc_missing_print_fails(tmp_path, figure):
    deck = bench("stage_dc.sp", dc_stand_in(0.8, 0.5))
    garbled = "\n".join(line for line in deck.splitlines() if line.strip() != f"print {figure}") + "\n"
    assert garbled != deck
    with pytest.raises(simulate.SimulationError, match=f"printed no value {figure}") as error:
        simulate.run("stage_dc", garbled, DC_FIGURES, tmp_path / "stage_dc")
    print(error.value)


def test_stage_dc_stand_in_short_of_a_port_fails(tmp_path):
    deck = bench("stage_dc.sp", dc_stand_in(0.8, 0.5, ports="INP INN VCAS IREF OUTP OUTN VCC"))
    with pytest.raises(simulate.SimulationError) as error:
        simulate.run("stage_dc", deck, DC_FIGURES, tmp_path / "stage_dc")
    print(error.value)


# stage_unbiased
# Hold IREF and TAIL so that each of |VGS|, |VDS| and |VGD| leads in turn, in every order of the
# other two, and with each difference negative once.
UNBIASED_CASES = [
    # iref_v, tail_v, |VGS|, |VDS|, |VGD|, mos_v_max
    (1.1, 0.6, 1.1, 0.6, 0.5, 1.1),
    (1.2, 0.3, 1.2, 0.3, 0.9, 1.2),
    (0.6, 1.3, 0.6, 1.3, 0.7, 1.3),
    (0.3, 1.4, 0.3, 1.4, 1.1, 1.4),
    (0.7, -0.4, 0.7, 0.4, 1.1, 1.1),
    (0.4, -0.8, 0.4, 0.8, 1.2, 1.2),
    (-0.2, -1.0, 0.2, 1.0, 0.8, 1.0),
    (-0.9, -0.2, 0.9, 0.2, 0.7, 0.9),
    (-0.4, 0.9, 0.4, 0.9, 1.3, 1.3),
]


@pytest.fixture(scope="module")
def typical():
    return simulate.corner_lines("mos_tt", "res_typ", "cap_typ", "hbt_typ", 27)


def run_unbiased(ngspice_runs, folder, stand_in, models):
    """Run stage_unbiased as signoff lays out a run folder (run.sp and cells.spice), then its post in a copy."""
    deck = bench("stage_unbiased.sp", ".include cells.spice\n", models)
    shared = ngspice_runs.run("stage_unbiased", deck, UNBIASED_FIGURES[:2],
                              files={"cells.spice": stand_in, "run.sp": deck})
    shutil.copytree(shared.folder, folder)
    result = subprocess.run([sys.executable, "-m", "tupcml.measure.post", "unbiased", "--dir", str(folder)],
                            cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    print(result.stdout + result.stderr)
    return shared.values, result


def post_figures(result):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines() if "=" in line)}


@pytest.mark.parametrize("iref_v, tail_v, gate_source, drain_source, gate_drain, greatest", UNBIASED_CASES)
def test_stage_unbiased_picks_greatest(tmp_path, typical, ngspice_runs, iref_v, tail_v, gate_source, drain_source,
                                       gate_drain, greatest):
    assert greatest == max(gate_source, drain_source, gate_drain)
    values, result = run_unbiased(ngspice_runs, tmp_path / "run", unbiased_stand_in(iref_v, tail_v), typical)
    assert result.returncode == 0
    found = post_figures(result)
    print(f"IREF {iref_v} V, TAIL {tail_v} V: |VGS| {gate_source}, |VDS| {drain_source}, |VGD| {gate_drain}; "
          f"mos_v_max = {found['mos_v_max']:.6g}, hand {greatest}")
    assert values["tail_v"] == pytest.approx(tail_v, abs=1e-9)
    assert values["iref_v"] == pytest.approx(iref_v, abs=1e-9)
    assert found["mos_v_max"] == pytest.approx(greatest, abs=1e-9)


def test_stage_unbiased_without_tail_fails(tmp_path, typical, ngspice_runs):
    """Check that the run fails, rather than printing a figure, when the tail net is missing."""
    with pytest.raises(simulate.SimulationError, match="xdut.tail") as error:
        run_unbiased(ngspice_runs, tmp_path / "run", unbiased_stand_in(0.3, 1.4, tail="TAIL_MOVED"), typical)
    print(error.value)


def test_stage_unbiased_post_fails_on_missing_device_node(tmp_path, typical, ngspice_runs):
    """Check that the post fails when a MOS terminal is absent from the raw file."""
    stand_in = unbiased_stand_in(0.3, 1.4)
    folder = tmp_path / "run"
    values, result = run_unbiased(ngspice_runs, folder, stand_in, typical)
    assert result.returncode == 0

    # Point the device at a net that the simulation never saw
    (folder / "cells.spice").write_text(stand_in.replace("xmt TAIL IREF", "xmt TAIL GHOST"))
    again = subprocess.run([sys.executable, "-m", "tupcml.measure.post", "unbiased", "--dir", str(folder)],
                           cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    print(again.stdout + again.stderr)
    assert again.returncode != 0 and "=" not in again.stdout and "ghost" in again.stderr.lower()


def test_stage_unbiased_post_without_mos_fails(tmp_path, typical, ngspice_runs):
    stand_in = unbiased_stand_in(0.3, 1.4).replace("xmt TAIL IREF VSS VSS sg13_lv_nmos w=1u l=1u\n", "")
    values, result = run_unbiased(ngspice_runs, tmp_path / "run", stand_in, typical)
    assert result.returncode != 0 and "=" not in result.stdout
