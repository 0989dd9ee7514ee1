"""Level evaluation tests"""

import json
import math
import random

import numpy as np
import pytest

from tupcml import ROOT, sizer
from tupcml import levels as kit
from tupcml.configurations import solve_dc


@pytest.fixture(scope="module")
def engine(devices):
    return sizer.Sizer(sizer.load_config(ROOT / "configs" / "cml_driver.toml"), devices)


@pytest.fixture(scope="module")
def driver(engine):
    record = json.loads((ROOT / "designs" / "cml_driver.json").read_text())
    return kit.Driver(engine.devices, record, engine.level_config)


def case_named(engine, name):
    return next(case for case in engine.cases if case.name == name)


# Resistor networks in closed form, against nodal analysis

@pytest.mark.parametrize("coupling", ["differential_dc", "differential_ac"])
@pytest.mark.parametrize("drawn", [(9e-3, 4e-3), (4e-3, 9e-3)])
def test_output_network_matches_nodal_analysis(engine, driver, coupling, drawn):
    case = case_named(engine, "low_swing")
    design = dict(driver.design, configuration=coupling)
    network = kit.Driver(engine.devices, design, engine.level_config)
    network.ohms = network._resistances(case)
    found = network.output_network(case, {"OUTP": drawn[0], "OUTN": drawn[1]})
    r_bt = network.ohms["r_bt"]
    resistors = [("VCC", "OUTP", r_bt), ("VCC", "OUTN", r_bt)]
    if coupling == "differential_dc":
        resistors.append(("OUTP", "OUTN", design["r_l_ohm"]))
    nodal = solve_dc(resistors, [("OUTP", "0", drawn[0]), ("OUTN", "0", drawn[1])], {"VCC": case.vcc, "0": 0.0})
    print(f"{coupling}, {drawn[0] * 1e3:g} and {drawn[1] * 1e3:g} mA: OUTP {found['OUTP']:.9f} V against "
          f"{nodal['OUTP']:.9f} V, OUTN {found['OUTN']:.9f} V against {nodal['OUTN']:.9f} V")
    for node in ("OUTP", "OUTN"):
        assert found[node] == pytest.approx(nodal[node], abs=1e-12)
    assert (found["OUTP"] > found["OUTN"]) == (drawn[0] < drawn[1])


def test_divider_matches_nodal_analysis(engine, driver):
    case = case_named(engine, "slow_cold/rppd_low")
    driver.ohms = driver._resistances(case)
    base = {"VCP": 31e-6, "VTR": 2e-6, "VTI": 17e-6, "VTF": 23e-6}
    found = driver._divider(case, base, 2.4, 2.2)
    names = ["VCC", "VCP", "VTR", "VTI", "VTF", "0"]
    resistors = [(upper, lower, ohm) for upper, lower, ohm in zip(names, names[1:], driver.ohms["divider"])]
    resistors += [("INP", "VCP", driver.ohms["hold"]), ("INN", "VCP", driver.ohms["hold"])]
    nodal = solve_dc(resistors, [(node, "0", current) for node, current in base.items()],
                     {"VCC": case.vcc, "0": 0.0, "INP": 2.4, "INN": 2.2})
    for tap in base:
        print(f"{tap}: {found[tap]:.9f} V against {nodal[tap]:.9f} V")
        assert found[tap] == pytest.approx(nodal[tap], abs=1e-12)


@pytest.mark.parametrize("drawn", [(2.9e-3, 1e-5), (1e-5, 2.9e-3)])
def test_predriver_loads_match_nodal_analysis(engine, driver, drawn):
    case = case_named(engine, "typical")
    ohms = driver._resistances(case)
    found = kit._predriver_loads(ohms, case.vcc, *drawn)
    nodal = solve_dc([("VCC", "CM", ohms["common"]), ("CM", "LP", ohms["load"]), ("CM", "LN", ohms["load"])],
                     [("LP", "0", drawn[0]), ("LN", "0", drawn[1])], {"VCC": case.vcc, "0": 0.0})
    print(f"LP {found['LP']:.9f} V against {nodal['LP']:.9f} V, LN {found['LN']:.9f} V against {nodal['LN']:.9f} V")
    for node in ("CM", "LP", "LN"):
        assert found[node] == pytest.approx(nodal[node], abs=1e-12)


# The off current, against the VBE that it inverts

def bisected(devices, case, nx, vbe):
    """The off current as a bisection of devices.npn over 1e-18 A to 0.1 A finds it."""
    low, high = math.log(1e-18), math.log(1e-1)
    for _ in range(60):
        middle = (low + high) / 2
        if devices.npn(case, nx, math.exp(middle), 0.8)[0] < vbe:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


@pytest.mark.parametrize("name, nx, current", [
    ("typical", 10, 5e-6), ("slow_hot", 2, 1e-7), ("slow_cold", 10, 2e-3), ("fast_cold/rppd_high", 1, 3e-4),
])
def test_off_current_reads_back_its_vbe(engine, name, nx, current):
    """Below the sweep and inside it. The bisection probes 8.66 mA on its way up, so the currents stay where that
    lies inside the sweep."""
    case = case_named(engine, name)
    vbe = engine.devices.npn(case, nx, current, 0.8)[0]
    found = kit._off_current(engine.devices, case, nx, vbe)
    reference = bisected(engine.devices, case, nx, vbe)
    print(f"{name}, Nx={nx}, {current:.3e} A at VBE {vbe:.6f} V: off current {found:.9e} A, bisection "
          f"{reference:.9e} A")
    assert found == pytest.approx(current, rel=1e-7)
    assert found == pytest.approx(reference, rel=1e-7)


def test_off_current_past_the_sweep_fails(engine):
    with pytest.raises(kit.LevelError, match="past the sweep"):
        kit._off_current(engine.devices, case_named(engine, "typical"), 1, 1.5)


# Cache keys of the npn13G2 lookup

def test_nine_digits_match_formatting():
    generator = random.Random(20261220)
    values = [10 ** generator.uniform(-16, 6.5) for _ in range(20000)]
    values += [float(f"{generator.randint(100000000, 999999999)}5e{exponent - 9}") for exponent in range(-14, 5)]
    values += [1e-14, 9.99999999e-15, 1e-3, 1.0, 123456789.5, 999999.9999]
    mismatched = [value for value in values if kit._nine_digits(value) != float(f"{value:.9g}")]
    print(f"{len(values)} currents, {len(mismatched)} rounded otherwise than by formatting")
    assert not mismatched


def test_npn_at_a_swept_vce_is_the_sweep_interpolated(engine):
    """At a swept VCE the lookup is numpy.interp of VBE and beta in log current, and the low-current fit below."""
    case = case_named(engine, "slow_hot")
    curve = engine.devices.ft(case.hbt).curve(case.temp, 0.8, 4)
    currents = curve["ic_ma"] * 1e-3
    for current in (currents[3] * 1.37, currents[20], currents[-1] * 1.005):
        vbe, beta = engine.devices.npn(case, 4, current, 0.8)
        expected = np.interp(np.log(float(f"{current:.9g}")), np.log(currents), curve["vbe_v"])
        print(f"{current * 1e3:.4f} mA: VBE {vbe:.6f} V, numpy.interp {expected:.6f} V, beta {beta:.1f}")
        assert vbe == float(expected)
    # a decade under the sweep VBE falls by about ln(10) n VT, with n near 1 (68 mV at 70 degC)
    below = currents[0] / 10
    vbe, _ = engine.devices.npn(case, 4, below, 0.8)
    drop = curve["vbe_v"][0] - vbe
    print(f"{below * 1e6:.2f} uA: VBE {vbe:.6f} V, {drop * 1e3:.1f} mV under the sweep's first point, "
          f"ln(10) VT {math.log(10) * kit.thermal_voltage(case.temp) * 1e3:.1f} mV")
    assert 0.9 < drop / (math.log(10) * kit.thermal_voltage(case.temp)) < 1.3
