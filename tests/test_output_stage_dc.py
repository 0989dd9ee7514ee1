"""Output stage DC hand check"""

import pytest

from tupcml import netlist, record as records, simulate

SUPPLY_V = 2.5
REFERENCE_A = 100e-6
CASCODE_BASE_V = 1.95
LOAD_OHM = 100.0
STATES = {"inp_high": (1.3, 1.0), "inp_low": (1.0, 1.3)}
VALUES = ("v(outp)", "v(outn)", "i(vcc)", "i(vss)")

# Allow 5 % of each drop. The cascode base current and the finite beta make under 1 %, while
# a factor of 2 in I or R moves a drop by 50 % and swapped sides move it by half.
TOLERANCE = 0.05
CURRENT_TOLERANCE = 0.10


def rppd_ohm(w_um, l_um):
    return 260.0 * l_um / (w_um + 0.006) + 70.0 / w_um


def side_resistances(design):
    """Return the termination and the low- and high-side transfer resistances."""
    load = design["output_stage"]["load"]
    termination_ohm = rppd_ohm(load["w_um"], load["l_um"]) / load["units"]
    low_ohm = termination_ohm * (termination_ohm + LOAD_OHM) / (2 * termination_ohm + LOAD_OHM)
    high_ohm = termination_ohm ** 2 / (2 * termination_ohm + LOAD_OHM)
    return termination_ohm, low_ohm, high_ohm


def check_state(state, values, design):
    """Compare one state's levels and tail current with the hand calculation and list the misses."""
    _, low_ohm, high_ohm = side_resistances(design)
    tail_a = values["i(vss)"] - REFERENCE_A
    load_a = -values["i(vcc)"] - REFERENCE_A
    high_node, low_node = ("v(outp)", "v(outn)") if state == "inp_high" else ("v(outn)", "v(outp)")
    print(f"{state}: tail {tail_a * 1e3:.3f} mA, supply less reference {load_a * 1e3:.3f} mA, "
          f"record i_mod_a {design['i_mod_a'] * 1e3:.3f} mA")
    misses = []
    if abs(tail_a - design["i_mod_a"]) > CURRENT_TOLERANCE * design["i_mod_a"]:
        misses.append(f"{state}: tail {tail_a * 1e3:.3f} mA is not within 10 % of i_mod_a")
    for side, node, ohm in (("high", high_node, high_ohm), ("low", low_node, low_ohm)):
        drop = tail_a * ohm
        hand_v = SUPPLY_V - drop
        error_v = values[node] - hand_v
        print(f"  {side} {node} = {values[node]:.4f} V, hand {hand_v:.4f} V, "
              f"error {error_v * 1e3:+.1f} mV ({error_v / drop * 100:+.2f} % of the drop)")
        if abs(error_v) > TOLERANCE * drop:
            misses.append(f"{state}: {side} side {node} = {values[node]:.4f} V against {hand_v:.4f} V by hand")
    return misses


def deck(netlist_path, inp_v, inn_v):
    corner = simulate.corner_lines("mos_tt", "res_typ", "cap_typ", "hbt_typ", 27)
    return f"""* driver_output DC operating point
{corner}.include {netlist_path}
X1 INP INN VCAS IREF OUTP OUTN VCC VSS driver_output
VCC VCC 0 {SUPPLY_V}
VSS VSS 0 0
IREF VCC IREF {REFERENCE_A}
VCAS VCAS 0 {CASCODE_BASE_V}
VINP INP 0 {inp_v}
VINN INN 0 {inn_v}
RL OUTP OUTN {LOAD_OHM}
.control
op
print {' '.join(VALUES)}
.endc
.end
"""


def test_output_levels_match_hand_calculation(tmp_path):
    design = records.load(records.default_path())
    path = netlist.write("driver_output", design, tmp_path / "netlist")
    termination_ohm, low_ohm, high_ohm = side_resistances(design)
    print(f"rendered {path}")
    print(f"termination {termination_ohm:.2f} ohm a side, low side {low_ohm:.2f} ohm, high side {high_ohm:.2f} ohm")

    # Simulate both input states
    jobs = [
        simulate.Job(state, deck(path, inp_v, inn_v), VALUES, tmp_path / state)
        for state, (inp_v, inn_v) in STATES.items()
    ]
    results = simulate.run_all(jobs, processes=2)

    misses = []
    for state, values in zip(STATES, results):
        misses += check_state(state, values, design)
    assert not misses, "\n".join(misses)


# Check the comparison on planted values
def planted(design, state, tail_a, high_scale=1.0, low_scale=1.0):
    """Return the values that the hand model gives, with each drop scaled."""
    _, low_ohm, high_ohm = side_resistances(design)
    high_v = SUPPLY_V - tail_a * high_ohm * high_scale
    low_v = SUPPLY_V - tail_a * low_ohm * low_scale
    outp, outn = (high_v, low_v) if state == "inp_high" else (low_v, high_v)
    return {"v(outp)": outp, "v(outn)": outn, "i(vss)": tail_a + REFERENCE_A, "i(vcc)": -(tail_a + REFERENCE_A)}


@pytest.fixture
def design():
    return records.load(records.default_path())


@pytest.mark.parametrize("state", STATES)
def test_planted_hand_values_pass(design, state):
    assert check_state(state, planted(design, state, design["i_mod_a"]), design) == []


@pytest.mark.parametrize("state", STATES)
@pytest.mark.parametrize("scale, caught", [(0.949, True), (0.951, False), (1.049, False), (1.051, True)])
def test_drop_edges(design, state, scale, caught):
    for side in ("high_scale", "low_scale"):
        values = planted(design, state, design["i_mod_a"], **{side: scale})
        misses = check_state(state, values, design)
        print(f"{side} {scale}: {misses}")
        assert bool(misses) == caught


@pytest.mark.parametrize("state", STATES)
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_is_caught(design, state, factor):
    values = planted(design, state, design["i_mod_a"], high_scale=factor, low_scale=factor)
    misses = check_state(state, values, design)
    print(misses)
    assert len(misses) == 2


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_termination_factor_of_two_is_caught(design, factor):
    """Check a record whose rppd units differ by a factor of 2 from the circuit simulated."""
    other = records.load(records.default_path())
    other["output_stage"]["load"]["units"] = round(design["output_stage"]["load"]["units"] / factor)
    values = planted(other, "inp_high", design["i_mod_a"])
    misses = check_state("inp_high", values, design)
    print(misses)
    assert len(misses) == 2


@pytest.mark.parametrize("state", STATES)
def test_swapped_sides_are_caught(design, state):
    values = planted(design, state, design["i_mod_a"])
    values["v(outp)"], values["v(outn)"] = values["v(outn)"], values["v(outp)"]
    misses = check_state(state, values, design)
    print(misses)
    assert len(misses) == 2


@pytest.mark.parametrize("factor, caught", [(0.899, True), (0.901, False), (1.099, False), (1.101, True)])
def test_tail_current_edges(design, factor, caught):
    values = planted(design, "inp_high", design["i_mod_a"] * factor)
    misses = check_state("inp_high", values, design)
    print(f"tail x {factor}: {misses}")
    assert bool(misses) == caught
