"""Section 3.2.3 recomputations"""

import math
from dataclasses import dataclass
from pathlib import Path

from . import configurations, netlist, simulate

SOURCE = 'section 3.2.3 of "High-Speed Low-Power Modulator Driver Arrays for Medium-Reach Optical Networks"'
TEMPLATE = "recompute_load_voltage.sp.j2"
SEED = 1
SUPPLY_TOLERANCE = 1e-6

# V_L and the I_BIAS ratio are differences and ratios, so any supply, swing and headroom serve
SUPPLY_V = 5.0
SWING_V = 2.5
HEADROOM_V = 1.5
BIAS_V = 1.0


@dataclass(frozen=True)
class BiasRatio:
    r_l_ohm: float
    r_bt_ohm: float
    ratio: float
    closed_form: float
    threefold: bool
    statement: str


def checked(r_l, r_bt, i_bias):
    return (
        configurations.positive("load resistance R_L", r_l),
        configurations.positive("back-termination resistance R_BT", r_bt),
        configurations.not_negative("bias current I_BIAS", i_bias),
    )


def load_network(r_l, r_bt, i_bias):
    """Solve the differential DC-coupled load with I_BIAS drawn out of OUTN."""
    r_l, r_bt, i_bias = checked(r_l, r_bt, i_bias)
    return configurations.solve_dc(
        resistors=[("VCC", "OUTP", r_bt), ("VCC", "OUTN", r_bt), ("OUTP", "OUTN", r_l)],
        sinks=[("OUTN", "0", i_bias)],
        fixed={"VCC": SUPPLY_V, "0": 0.0},
    )


def load_deck(r_l, r_bt, i_bias):
    template = netlist.environment().get_template(TEMPLATE)
    return template.render(r_l=f"{r_l:.12g}", r_bt=f"{r_bt:.12g}", i_bias=f"{i_bias:.12g}", vcc=f"{SUPPLY_V:.12g}")


def load_voltage(r_l, r_bt, i_bias, folder):
    """Return V_L from equation 3.19, from nodal analysis and from ngspice, in V."""
    r_l, r_bt, i_bias = checked(r_l, r_bt, i_bias)
    equation = configurations.back_termination_drop(r_l, r_bt, i_bias)

    # Take V_L on the arm whose R_BT does not carry I_BIAS directly
    voltages = load_network(r_l, r_bt, i_bias)
    nodal = voltages["VCC"] - voltages["OUTP"]

    # Run the same network in its own folder
    name = "load_voltage"
    run_folder = Path(folder) / f"{name}_rl{r_l:g}_rbt{r_bt:g}_ibias{i_bias:.6g}"
    values = simulate.run(name, load_deck(r_l, r_bt, i_bias), ["v_l", "i_supply"], folder=run_folder, seed=SEED)

    # Refuse a run whose supply does not deliver I_BIAS, because ngspice solves a floating node without a word
    supplied = values["i_supply"]
    if not math.isclose(supplied, i_bias, rel_tol=SUPPLY_TOLERANCE, abs_tol=1e-12):
        raise simulate.SimulationError(
            f"{name}: the supply delivers {supplied:.6g} A against I_BIAS {i_bias:.6g} A, "
            f"so the deck in {run_folder} is not the intended network"
        )
    return {"equation": equation, "nodal": nodal, "ngspice": values["v_l"]}


def bias_ratio(r_l, r_bt):
    """Compare I_BIAS of differential_dc (3.15) with single_ended_ac (3.9) at one V_BIAS."""
    differential = configurations.operating("differential_dc", SWING_V, r_l, r_bt, BIAS_V, HEADROOM_V)
    single = configurations.operating("single_ended_ac", SWING_V, r_l, r_bt, BIAS_V, HEADROOM_V)
    ratio = differential.i_bias_a / single.i_bias_a
    closed_form = 2 + float(r_l) / float(r_bt)
    threefold = math.isclose(ratio, 3.0, rel_tol=1e-9)

    # Phrase the finding against the thesis's factor of 3
    head = (
        f"I_BIAS of differential_dc is {ratio:.3f} times that of single_ended_ac at R_L = {float(r_l):g} ohm, "
        f"R_BT = {float(r_bt):g} ohm (2 + R_L/R_BT = {closed_form:.3f})"
    )
    if threefold:
        statement = f"{head}, threefold as {SOURCE} states for R_L = R_BT"
    else:
        statement = f"{head}, not threefold, because the factor 3 in {SOURCE} holds only where R_L = R_BT"
    return BiasRatio(float(r_l), float(r_bt), ratio, closed_form, threefold, statement)


def report_lines(r_l, r_bt, v_bias_values, folder):
    """Tabulate V_L three ways per V_BIAS, then the I_BIAS ratio."""
    lines = [
        f"V_L three ways, differential_dc, R_L = {float(r_l):g} ohm, R_BT = {float(r_bt):g} ohm",
        f"{'V_BIAS (V)':>10}  {'I_BIAS (mA)':>11}  {'eq. 3.19 (V)':>12}  {'nodal (V)':>10}  {'ngspice (V)':>11}  {'nodal V_BIAS (V)':>16}",
    ]
    for v_bias in v_bias_values:
        i_bias = configurations.operating("differential_dc", SWING_V, r_l, r_bt, v_bias, HEADROOM_V).i_bias_a
        found = load_voltage(r_l, r_bt, i_bias, folder)
        voltages = load_network(r_l, r_bt, i_bias)
        lines.append(
            f"{float(v_bias):>10.4f}  {i_bias * 1e3:>11.4f}  {found['equation']:>12.6f}  {found['nodal']:>10.6f}"
            f"  {found['ngspice']:>11.6f}  {voltages['OUTP'] - voltages['OUTN']:>16.6f}"
        )
    lines.append(bias_ratio(r_l, r_bt).statement)
    return lines
