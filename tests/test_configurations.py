"""Output-stage configurations and section 3.2.3 recomputations"""

import math

import pytest

from tupcml import configurations, recompute, simulate
from tupcml.configurations import ConfigurationError, operating, optimum_ratio, solve_dc

FIELDS = ("i_mod_a", "i_bias_a", "vcc_min_v", "p_dc_w", "i_load_a", "v_l_v")


def check(label, found, hand):
    """Print every figure next to its hand value, then compare them."""
    for field in FIELDS:
        if field in hand:
            print(f"{label} {field}: {getattr(found, field):.6g} against {hand[field]:.6g} by hand")
    for field in FIELDS:
        if field in hand:
            assert getattr(found, field) == pytest.approx(hand[field], rel=1e-9), field
        else:
            assert getattr(found, field) is None, field


# Single-ended DC-coupled, equations 3.3 to 3.7

def test_single_ended_dc_hand_values():
    # R_L // R_BT = 33.333 ohm, so I_MOD = 2.5 / 33.333 and I_BIAS = (2.0 - 1.25) / 33.333
    point = operating("single_ended_dc", 2.5, 50.0, 100.0, 2.0, 1.5)
    check("single_ended_dc", point, {"i_mod_a": 0.075, "i_bias_a": 0.0225, "vcc_min_v": 4.75, "p_dc_w": 0.463125})

    # 3.7: 4.75 * (0.0225 + 0.0375) + 1.8 * 0.0375
    second = operating("single_ended_dc", 2.5, 50.0, 100.0, 2.0, 1.5, v_dd=1.8)
    check("single_ended_dc with V_dd", second, {"i_mod_a": 0.075, "i_bias_a": 0.0225, "vcc_min_v": 4.75, "p_dc_w": 0.3525})


def test_single_ended_dc_is_symmetric_in_the_resistors():
    """Equations 3.3 to 3.7 hold R_L and R_BT only as a parallel pair, so no test can catch a swap here."""
    forward = operating("single_ended_dc", 2.5, 50.0, 100.0, 2.0, 1.5, v_dd=1.8)
    swapped = operating("single_ended_dc", 2.5, 100.0, 50.0, 2.0, 1.5, v_dd=1.8)
    print(f"R_L 50 / R_BT 100: {forward.p_dc_w:.6g} W, R_L 100 / R_BT 50: {swapped.p_dc_w:.6g} W")
    assert forward == swapped


def test_single_ended_dc_thesis_figures():
    # 5.2 V supply, 2.5 Vpp, 50 ohm back termination: 100 mA and 520 mW
    commercial = operating("single_ended_dc", 2.5, 50.0, 50.0, 1.25, 2.7)
    check("commercial driver", commercial, {"i_mod_a": 0.1, "i_bias_a": 0.0, "vcc_min_v": 5.2, "p_dc_w": 0.52})

    # Doubling R_BT from 50 to 100 ohm with V_dd = 1.8 V saves 25 %
    low = operating("single_ended_dc", 2.5, 50.0, 50.0, 1.25, 1.5, v_dd=1.8)
    high = operating("single_ended_dc", 2.5, 50.0, 100.0, 1.25, 1.5, v_dd=1.8)
    print(f"R_BT 50 ohm: {low.p_dc_w * 1e3:.2f} mW against 290 mW, 100 ohm: {high.p_dc_w * 1e3:.2f} mW against 217.5 mW")
    assert low.p_dc_w == pytest.approx(0.29, rel=1e-9)
    assert high.p_dc_w / low.p_dc_w == pytest.approx(0.75, rel=1e-9)


def test_single_ended_dc_bias_below_half_swing_fails():
    at_limit = operating("single_ended_dc", 2.5, 50.0, 100.0, 1.25, 1.5)
    print(f"V_BIAS 1.25 V: I_BIAS {at_limit.i_bias_a:.3g} A")
    assert at_limit.i_bias_a == 0.0
    with pytest.raises(ConfigurationError, match="negative I_BIAS") as caught:
        operating("single_ended_dc", 2.5, 50.0, 100.0, 1.24, 1.5)
    print(caught.value)


# Single-ended AC-coupled, equations 3.8 to 3.13

def test_single_ended_ac_hand_values():
    # V_cc = 2.5 * (1 + 100 / 100) + 1.5, P = 6.5 * (0.04 + 0.0375) + 1.8 * 0.0375
    point = operating("single_ended_ac", 2.5, 50.0, 100.0, 2.0, 1.5, v_dd=1.8)
    check("single_ended_ac R_L 50 R_BT 100", point,
          {"i_mod_a": 0.075, "i_bias_a": 0.04, "vcc_min_v": 6.5, "p_dc_w": 0.57125, "i_load_a": 0.025})

    # Swap the resistors: V_cc = 2.5 * (1 + 50 / 200) + 1.5, I_BIAS = 2.0 / 100
    swapped = operating("single_ended_ac", 2.5, 100.0, 50.0, 2.0, 1.5, v_dd=1.8)
    check("single_ended_ac R_L 100 R_BT 50", swapped,
          {"i_mod_a": 0.075, "i_bias_a": 0.02, "vcc_min_v": 4.625, "p_dc_w": 0.3334375, "i_load_a": 0.0125})

    # Leave V_dd out so the dummy arm sits on V_cc: 6.5 * (0.04 + 0.075)
    single = operating("single_ended_ac", 2.5, 50.0, 100.0, 2.0, 1.5)
    check("single_ended_ac on one supply", single,
          {"i_mod_a": 0.075, "i_bias_a": 0.04, "vcc_min_v": 6.5, "p_dc_w": 0.7475, "i_load_a": 0.025})


def test_optimum_ratio_single_ended_ac():
    # 3.13 at V_BIAS = 0: sqrt(2 * 5.8 / 2.5), so 107.7 ohm against R_L = 50 ohm (the thesis gives 107 ohm)
    ratio = optimum_ratio("single_ended_ac", 2.5, 1.5, 0.0, v_dd=1.8)
    print(f"3.13: {ratio:.6f} against {math.sqrt(4.64):.6f}, R_BT {ratio * 50:.2f} ohm")
    assert ratio == pytest.approx(2.1540659, rel=1e-7)
    biased = optimum_ratio("single_ended_ac", 2.5, 1.5, 1.0, v_dd=1.8)
    print(f"3.13 at V_BIAS 1 V: {biased:.6f} against {math.sqrt(11.6 / 4.5):.6f}")
    assert biased == pytest.approx(math.sqrt(11.6 / 4.5), rel=1e-12)

    # Confirm that the ratio is the least power of 3.8 to 3.11
    powers = [operating("single_ended_ac", 2.5, 50.0, 50.0 * ratio * scale, 0.0, 1.5, v_dd=1.8).p_dc_w
              for scale in (0.98, 1.0, 1.02)]
    print(f"P at 0.98, 1 and 1.02 of the optimum: {', '.join(f'{power * 1e3:.4f} mW' for power in powers)}")
    assert powers[1] < powers[0] and powers[1] < powers[2]


# Differential DC-coupled, equations 3.14 to 3.19

def test_differential_dc_worked_case():
    # Section 3.2.3, R_L = R_BT = 100 ohm: (2 R_BT + R_L) / (R_BT R_L) = 0.03 S
    point = operating("differential_dc", 2.5, 100.0, 100.0, 1.0, 1.5)
    check("differential_dc R_L 100 R_BT 100", point,
          {"i_mod_a": 0.0375, "i_bias_a": 0.03, "vcc_min_v": 6.0, "p_dc_w": 0.405, "v_l_v": 1.0})


def test_differential_dc_unequal_resistors():
    # 0.04 S, V_cc = 0.09 * (150 / 200) * 50 + 1.5, V_L = (50 / 200) * 50 * 0.04
    point = operating("differential_dc", 2.5, 100.0, 50.0, 1.0, 1.5)
    check("differential_dc R_L 100 R_BT 50", point,
          {"i_mod_a": 0.05, "i_bias_a": 0.04, "vcc_min_v": 4.875, "p_dc_w": 0.43875, "v_l_v": 0.5})

    # 0.05 S, V_cc = 0.1125 * (150 / 250) * 100 + 1.5, V_L = (100 / 250) * 100 * 0.05
    swapped = operating("differential_dc", 2.5, 50.0, 100.0, 1.0, 1.5)
    check("differential_dc R_L 50 R_BT 100", swapped,
          {"i_mod_a": 0.0625, "i_bias_a": 0.05, "vcc_min_v": 8.25, "p_dc_w": 0.928125, "v_l_v": 2.0})


def test_optimum_ratio_differential_dc():
    # 3.18: sqrt((1.25 + 1.5 + 1.0) / (2.0 + 2.5))
    ratio = optimum_ratio("differential_dc", 2.5, 1.5, 1.0)
    print(f"3.18: {ratio:.6f} against {math.sqrt(3.75 / 4.5):.6f}")
    assert ratio == pytest.approx(0.9128709, rel=1e-7)
    unbiased = optimum_ratio("differential_dc", 2.5, 1.5, 0.0)
    print(f"3.18 at V_BIAS 0: {unbiased:.6f} against {math.sqrt(1.1):.6f}")
    assert unbiased == pytest.approx(math.sqrt(1.1), rel=1e-12)

    # Confirm that the ratio is the least power of 3.14 to 3.17
    powers = [operating("differential_dc", 2.5, 100.0, 100.0 * ratio * scale, 1.0, 1.5).p_dc_w
              for scale in (0.98, 1.0, 1.02)]
    print(f"P at 0.98, 1 and 1.02 of the optimum: {', '.join(f'{power * 1e3:.4f} mW' for power in powers)}")
    assert powers[1] < powers[0] and powers[1] < powers[2]


def test_optimum_ratio_refuses_other_cases():
    for name in ("single_ended_dc", "differential_ac"):
        with pytest.raises(ConfigurationError, match="no optimum") as caught:
            optimum_ratio(name, 2.5, 1.5, 1.0)
        print(caught.value)
    with pytest.raises(ConfigurationError, match="needs the dummy-arm supply") as caught:
        optimum_ratio("single_ended_ac", 2.5, 1.5, 1.0)
    print(caught.value)


# Differential AC-coupled, equations 3.20 to 3.24

def test_differential_ac_hand_values():
    # 0.04 S, I_BIAS = 1.0 / 100, V_cc = 0.05 * (150 / 200) * 50 + 1.5
    point = operating("differential_ac", 2.5, 100.0, 50.0, 1.0, 1.5)
    check("differential_ac R_L 100 R_BT 50", point,
          {"i_mod_a": 0.05, "i_bias_a": 0.01, "vcc_min_v": 3.375, "p_dc_w": 0.2025})

    # 0.05 S, I_BIAS = 1.0 / 50, V_cc = 0.0625 * (150 / 250) * 100 + 1.5
    swapped = operating("differential_ac", 2.5, 50.0, 100.0, 1.0, 1.5)
    check("differential_ac R_L 50 R_BT 100", swapped,
          {"i_mod_a": 0.0625, "i_bias_a": 0.02, "vcc_min_v": 5.25, "p_dc_w": 0.433125})


def test_differential_ac_bias_source_headroom():
    # 3.22 gives 3.375 V, 3.24 gives 1.25 + 1.0 + V_xb, so they cross at V_xb = 1.125 V
    below = operating("differential_ac", 2.5, 100.0, 50.0, 1.0, 1.5, v_xb=1.1)
    check("V_xb 1.1 V", below, {"i_mod_a": 0.05, "i_bias_a": 0.01, "vcc_min_v": 3.375, "p_dc_w": 0.2025})
    above = operating("differential_ac", 2.5, 100.0, 50.0, 1.0, 1.5, v_xb=1.2)
    check("V_xb 1.2 V", above, {"i_mod_a": 0.05, "i_bias_a": 0.01, "vcc_min_v": 3.45, "p_dc_w": 0.207})

    # Large V_BIAS and V_xb: 1.25 + 2.0 + 1.5, P = 4.75 * (0.02 + 0.05)
    large = operating("differential_ac", 2.5, 100.0, 50.0, 2.0, 1.5, v_xb=1.5)
    check("V_BIAS 2 V, V_xb 1.5 V", large, {"i_mod_a": 0.05, "i_bias_a": 0.02, "vcc_min_v": 4.75, "p_dc_w": 0.3325})


def test_supplies_that_do_not_apply_fail():
    for name in ("differential_dc", "differential_ac"):
        with pytest.raises(ConfigurationError, match="no dummy arm") as caught:
            operating(name, 2.5, 100.0, 50.0, 1.0, 1.5, v_dd=1.8)
        print(caught.value)
    with pytest.raises(ConfigurationError, match="V_xb does not apply") as caught:
        operating("single_ended_ac", 2.5, 100.0, 50.0, 1.0, 1.5, v_xb=0.5)
    print(caught.value)


# Garbled input

@pytest.mark.parametrize("arguments, message", [
    (("single_ended", 2.5, 50.0, 100.0, 2.0, 1.5), "unknown output configuration 'single_ended'"),
    (("nokit", 2.5, 50.0, 100.0, 2.0, 1.5), "unknown output configuration 'nokit'"),
    (("differential_dc", -2.5, 50.0, 100.0, 1.0, 1.5), "output swing V_SW must be greater than 0"),
    (("differential_dc", 0.0, 50.0, 100.0, 1.0, 1.5), "output swing V_SW must be greater than 0"),
    (("differential_dc", 2.5, True, 100.0, 1.0, 1.5), "load resistance R_L must be a number"),
    (("differential_dc", 2.5, 50.0, "100", 1.0, 1.5), "back-termination resistance R_BT must be a number"),
    (("differential_dc", 2.5, 50.0, 0.0, 1.0, 1.5), "back-termination resistance R_BT must be greater than 0"),
    (("differential_dc", 2.5, 50.0, math.inf, 1.0, 1.5), "back-termination resistance R_BT must be finite"),
    (("differential_dc", 2.5, 50.0, 100.0, 1.0, -0.1), "headroom V_x must not be negative"),
    (("differential_dc", 2.5, 50.0, 100.0, math.nan, 1.5), "EAM reverse bias V_BIAS must be finite"),
])
def test_garbled_input_fails(arguments, message):
    with pytest.raises(ConfigurationError, match=message) as caught:
        operating(*arguments)
    print(caught.value)


def test_unknown_name_lists_the_known_ones():
    with pytest.raises(ConfigurationError) as caught:
        operating("nokit", 2.5, 50.0, 100.0, 2.0, 1.5)
    print(caught.value)
    for name in configurations.CONFIGURATIONS:
        assert name in str(caught.value)


# Nodal analysis

def loaded_divider(sink):
    return solve_dc(
        resistors=[("IN", "A", 1000.0), ("A", "0", 2000.0), ("A", "B", 1000.0), ("B", "0", 1000.0)],
        sinks=[sink],
        fixed={"IN": 12.0, "0": 0.0},
    )


def test_solve_dc_loaded_divider():
    # Draw 2 mA out of B: 12 = 2.5 A - B and A - B = B + 2 (in V with mA and kohm)
    drawn = loaded_divider(("B", "0", 2e-3))
    print(f"2 mA out of B: A {drawn['A']:.6f} V against 5.5 V, B {drawn['B']:.6f} V against 1.75 V")
    assert drawn["A"] == pytest.approx(5.5, rel=1e-12)
    assert drawn["B"] == pytest.approx(1.75, rel=1e-12)
    assert drawn["IN"] == 12.0 and drawn["0"] == 0.0

    # Push 2 mA into B instead: A - B + 2 = B
    pushed = loaded_divider(("0", "B", 2e-3))
    print(f"2 mA into B: A {pushed['A']:.6f} V against 6.5 V, B {pushed['B']:.6f} V against 4.25 V")
    assert pushed["A"] == pytest.approx(6.5, rel=1e-12)
    assert pushed["B"] == pytest.approx(4.25, rel=1e-12)


@pytest.mark.parametrize("resistors, sinks, fixed, message", [
    ([("IN", "A", 1e3), ("A", "0", 1e3), ("C", "D", 1e3)], [], {"IN": 1.0, "0": 0.0}, "C, D have no resistive path"),
    ([("IN", "A", 1e3), ("A", "0", 0.0)], [], {"IN": 1.0, "0": 0.0}, "resistance must be greater than 0"),
    ([("IN", "A", 1e3), ("A", "0", -1e3)], [], {"IN": 1.0, "0": 0.0}, "resistance must be greater than 0"),
    ([("IN", "A", 1e3), ("A", "0", math.inf)], [], {"IN": 1.0, "0": 0.0}, "resistance must be finite"),
    ([("IN", "A", 1e3), ("A", "0", 1e3)], [("X", "0", 1e-3)], {"IN": 1.0, "0": 0.0}, "sink node 'X' is in no resistor"),
    ([("VCC", "A", 1e3), ("A", "0", 1e3)], [], {"vcc": 1.0, "0": 0.0}, "named both fixed"),
    ([("IN", "A", 1e3), ("A", 0, 1e3)], [], {"IN": 1.0, "0": 0.0}, "must be a node name"),
    ([("IN", "A", 1e3), ("A", "A", 1e3)], [], {"IN": 1.0, "0": 0.0}, "both ends on one node"),
    ([("IN", "A", 1e3), ("A", "0", 1e3)], [("A", "0", math.nan)], {"IN": 1.0, "0": 0.0}, "current must be finite"),
])
def test_solve_dc_refuses_bad_networks(resistors, sinks, fixed, message):
    with pytest.raises(ConfigurationError, match=message) as caught:
        solve_dc(resistors, sinks, fixed)
    print(caught.value)


# V_L three ways

@pytest.mark.parametrize("r_l, r_bt, i_bias, v_l, outp, outn", [
    # I_BIAS = 1.0 V * 0.03 S; the far arm carries I_BIAS * 100 / 300
    (100.0, 100.0, 0.03, 1.0, 4.0, 3.0),
    # I_BIAS = 1.0 V * 0.05 S; the far arm carries I_BIAS * 100 / 250
    (50.0, 100.0, 0.05, 2.0, 3.0, 2.0),
])
def test_load_voltage_three_ways(tmp_path, shared_ngspice, r_l, r_bt, i_bias, v_l, outp, outn):
    found = recompute.load_voltage(r_l, r_bt, i_bias, tmp_path)
    print(f"R_L {r_l:g}, R_BT {r_bt:g}, I_BIAS {i_bias * 1e3:g} mA: equation {found['equation']:.6f} V, "
          f"nodal {found['nodal']:.6f} V, ngspice {found['ngspice']:.6f} V, hand {v_l:g} V")
    for way in ("equation", "nodal", "ngspice"):
        assert found[way] == pytest.approx(v_l, rel=0.01), way

    # Check the nodal levels and V_BIAS of 3.15, 1.0 V at both points
    voltages = recompute.load_network(r_l, r_bt, i_bias)
    print(f"  V(OUTP) {voltages['OUTP']:.6f} V against {outp:g} V, V(OUTN) {voltages['OUTN']:.6f} V against {outn:g} V")
    assert voltages["OUTP"] == pytest.approx(outp, rel=1e-9)
    assert voltages["OUTN"] == pytest.approx(outn, rel=1e-9)
    v_bias = configurations.operating("differential_dc", 2.5, r_l, r_bt, 1.0, 1.5).i_bias_a
    assert v_bias == pytest.approx(i_bias, rel=1e-12)
    assert voltages["OUTP"] - voltages["OUTN"] == pytest.approx(1.0, rel=1e-9)


def test_report_lines(tmp_path, shared_ngspice):
    lines = recompute.report_lines(100.0, 100.0, [0.0, 1.0], tmp_path)
    for line in lines:
        print(line)
    assert len(lines) == 5
    assert lines[2].split()[:2] == ["0.0000", "0.0000"]
    assert [float(word) for word in lines[3].split()] == pytest.approx([1.0, 30.0, 1.0, 1.0, 1.0, 1.0], rel=1e-6)
    assert "threefold" in lines[4] and "not threefold" not in lines[4]


def test_failed_ngspice_run_raises(tmp_path, monkeypatch):
    rendered = recompute.load_deck

    # Deliberate test bug: the deck no longer prints v_l
    monkeypatch.setattr(recompute, "load_deck", lambda *values: rendered(*values).replace("print v_l\n", ""))
    with pytest.raises(simulate.SimulationError, match="printed no value v_l") as caught:
        recompute.load_voltage(100.0, 100.0, 0.03, tmp_path / "silent")
    print(caught.value)

    # Deliberate test bug: OUTN keeps only the sink, a floating node that ngspice solves without complaint
    def floating(*values):
        lines = rendered(*values).splitlines(keepends=True)
        return "".join(line for line in lines if not line.startswith(("RBTN", "RL ")))

    monkeypatch.setattr(recompute, "load_deck", floating)
    with pytest.raises(simulate.SimulationError, match="not the intended network") as caught:
        recompute.load_voltage(100.0, 100.0, 0.03, tmp_path / "floating")
    print(caught.value)


# I_BIAS ratio

@pytest.mark.parametrize("r_l, r_bt, ratio, threefold", [
    (100.0, 100.0, 3.0, True),
    (50.0, 100.0, 2.5, False),
    # The matched R_BT = R_L / 2 of Figure 3.14
    (50.0, 25.0, 4.0, False),
])
def test_bias_ratio(r_l, r_bt, ratio, threefold):
    found = recompute.bias_ratio(r_l, r_bt)
    print(found.statement)
    assert found.ratio == pytest.approx(ratio, rel=1e-12)
    assert found.closed_form == pytest.approx(ratio, rel=1e-12)
    assert found.threefold is threefold
    assert ("not threefold" in found.statement) is not threefold
    assert "threefold" in found.statement
    assert f"{ratio:.3f} times" in found.statement
