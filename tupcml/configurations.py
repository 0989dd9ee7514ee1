"""Output-stage configurations"""

import math
import numbers
from collections import deque
from dataclasses import dataclass

import numpy as np

CONFIGURATIONS = ("single_ended_dc", "single_ended_ac", "differential_dc", "differential_ac")


class ConfigurationError(ValueError):
    pass


@dataclass(frozen=True)
class Operating:
    i_mod_a: float
    i_bias_a: float
    vcc_min_v: float
    p_dc_w: float
    i_load_a: float | None = None
    v_l_v: float | None = None


# Input checks

def real(label, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ConfigurationError(f"{label} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ConfigurationError(f"{label} must be finite, not {value!r}")
    return value


def positive(label, value):
    value = real(label, value)
    if value <= 0:
        raise ConfigurationError(f"{label} must be greater than 0, not {value!r}")
    return value


def not_negative(label, value):
    value = real(label, value)
    if value < 0:
        raise ConfigurationError(f"{label} must not be negative, not {value!r}")
    return value


def known(name):
    if not isinstance(name, str) or name not in CONFIGURATIONS:
        raise ConfigurationError(
            f"unknown output configuration {name!r}; the known ones are {', '.join(CONFIGURATIONS)}"
        )
    return name


def parallel(first, second):
    return first * second / (first + second)


def back_termination_drop(r_l, r_bt, i_bias):
    """Equation 3.19: the DC drop that I_BIAS puts on the far arm's back termination."""
    r_l = positive("R_L", r_l)
    r_bt = positive("R_BT", r_bt)
    i_bias = not_negative("I_BIAS", i_bias)
    return r_bt / (2 * r_bt + r_l) * r_bt * i_bias


# Equations 3.3 to 3.24

def operating(name, v_sw, r_l, r_bt, v_bias, v_x, v_dd=None, v_xb=None):
    """Return the minimum operating point of one output configuration."""
    known(name)
    v_sw = positive("output swing V_SW", v_sw)
    r_l = positive("load resistance R_L", r_l)
    r_bt = positive("back-termination resistance R_BT", r_bt)
    v_bias = not_negative("EAM reverse bias V_BIAS", v_bias)
    v_x = not_negative("headroom V_x", v_x)
    if v_dd is not None:
        if not name.startswith("single_ended"):
            raise ConfigurationError(f"{name} has no dummy arm, so a second supply V_dd does not apply")
        v_dd = positive("dummy-arm supply V_dd", v_dd)
    if v_xb is not None:
        if name != "differential_ac":
            raise ConfigurationError(f"{name} has no separate bias source, so V_xb does not apply")
        v_xb = not_negative("bias-source headroom V_xb", v_xb)

    if name == "single_ended_dc":
        # Refuse a bias below half the swing, because a sink cannot push current
        if v_bias < v_sw / 2:
            raise ConfigurationError(
                f"single_ended_dc needs V_BIAS of at least V_SW / 2 = {v_sw / 2:g} V, "
                f"because V_BIAS = {v_bias:g} V would need a negative I_BIAS"
            )
        i_mod = v_sw / parallel(r_bt, r_l)
        i_bias = (v_bias - v_sw / 2) / parallel(r_bt, r_l)
        vcc = v_bias + v_sw / 2 + v_x
        if v_dd is None:
            power = vcc * (i_bias + i_mod)
        else:
            power = vcc * (i_bias + i_mod / 2) + v_dd * i_mod / 2
        return Operating(i_mod, i_bias, vcc, power)

    if name == "single_ended_ac":
        i_mod = v_sw / parallel(r_bt, r_l)
        i_bias = v_bias / r_l
        vcc = v_sw * (1 + r_bt / (2 * r_l)) + v_x
        dummy = vcc if v_dd is None else v_dd
        power = vcc * (i_bias + i_mod / 2) + dummy * i_mod / 2
        return Operating(i_mod, i_bias, vcc, power, i_load_a=v_sw / (2 * r_l))

    conductance = (2 * r_bt + r_l) / (r_bt * r_l)
    i_mod = v_sw / 2 * conductance
    share = (r_bt + r_l) / (2 * r_bt + r_l) * r_bt

    if name == "differential_dc":
        i_bias = v_bias * conductance
        vcc = (i_bias + i_mod) * share + v_x
        power = vcc * (i_bias + i_mod)
        return Operating(i_mod, i_bias, vcc, power, v_l_v=back_termination_drop(r_l, r_bt, i_bias))

    i_bias = v_bias / r_l
    vcc = i_mod * share + v_x
    if v_xb is not None:
        vcc = max(vcc, v_sw / 2 + v_bias + v_xb)
    return Operating(i_mod, i_bias, vcc, vcc * (i_bias + i_mod))


def optimum_ratio(name, v_sw, v_x, v_bias, v_dd=None):
    """Return the R_BT / R_L of least power, equation 3.13 or 3.18."""
    known(name)
    v_sw = positive("output swing V_SW", v_sw)
    v_x = not_negative("headroom V_x", v_x)
    v_bias = not_negative("EAM reverse bias V_BIAS", v_bias)
    if name == "single_ended_ac":
        if v_dd is None:
            raise ConfigurationError("the optimum ratio of single_ended_ac (equation 3.13) needs the dummy-arm supply V_dd")
        v_dd = positive("dummy-arm supply V_dd", v_dd)
        return math.sqrt(2 * (v_sw + v_x + v_dd) / (2 * v_bias + v_sw))
    if name == "differential_dc":
        if v_dd is not None:
            raise ConfigurationError("differential_dc has no dummy arm, so a second supply V_dd does not apply")
        return math.sqrt((v_sw / 2 + v_x + v_bias) / (2 * v_bias + v_sw))
    raise ConfigurationError(
        f"{name} has no optimum R_BT / R_L; only single_ended_ac (equation 3.13) and differential_dc (equation 3.18) have one"
    )


# Nodal analysis

def node_name(label, node):
    if not isinstance(node, str) or not node or any(character.isspace() for character in node):
        raise ConfigurationError(f"{label} must be a node name without spaces, not {node!r}")
    return node


def entries(label, items, size):
    try:
        rows = [tuple(item) for item in items]
    except TypeError:
        raise ConfigurationError(f"{label} must be a list of {size}-tuples, not {items!r}") from None
    for row in rows:
        if len(row) != size:
            raise ConfigurationError(f"{label} entry {row!r} must have {size} parts")
    return rows


def two_terminals(kind, joint, quantity, items, check):
    """Check the nodes and value of each resistor or sink."""
    found = []
    for first, second, value in items:
        node_name(f"{kind} node", first)
        node_name(f"{kind} node", second)
        label = f"{kind} {first}{joint}{second}"
        if first == second:
            raise ConfigurationError(f"{label} has both ends on one node")
        found.append((first, second, check(f"{label} {quantity}", value)))
    return found


def solve_dc(resistors, sinks, fixed):
    """Solve a linear resistor network for every node voltage."""
    if not isinstance(fixed, dict):
        raise ConfigurationError(f"fixed must be a dict of node name to volts, not {fixed!r}")
    resistors = entries("resistors", resistors, 3)
    sinks = entries("sinks", sinks, 3)

    # Check the values and collect the nodes
    supplies = {node_name("fixed node", node): real(f"fixed voltage of {node}", volts) for node, volts in fixed.items()}
    branches = two_terminals("resistor", "-", "resistance", resistors, positive)
    currents = two_terminals("sink", "->", "current", sinks, real)

    # Refuse names that differ only in case, because SPICE reads them as one node
    nodes = list(supplies)
    for node_a, node_b, _ in branches:
        for node in (node_a, node_b):
            if node not in nodes:
                nodes.append(node)
    spellings = {}
    for node in nodes:
        spellings.setdefault(node.lower(), []).append(node)
    for names in spellings.values():
        if len(names) > 1:
            fixed_names = [name for name in names if name in supplies]
            free_names = [name for name in names if name not in supplies]
            if fixed_names and free_names:
                raise ConfigurationError(
                    f"node {free_names[0]!r} is named both fixed (as {fixed_names[0]!r}) and free"
                )
            raise ConfigurationError(f"node names {', '.join(map(repr, names))} differ only in case")
    for node_from, node_to, _ in currents:
        for node in (node_from, node_to):
            if node not in nodes:
                raise ConfigurationError(f"sink node {node!r} is in no resistor and not fixed")

    # Walk from the fixed nodes to find floating ones
    neighbours = {node: [] for node in nodes}
    for node_a, node_b, _ in branches:
        neighbours[node_a].append(node_b)
        neighbours[node_b].append(node_a)
    reached = set(supplies)
    queue = deque(supplies)
    while queue:
        for other in neighbours[queue.popleft()]:
            if other not in reached:
                reached.add(other)
                queue.append(other)
    floating = [node for node in nodes if node not in reached]
    if floating:
        raise ConfigurationError(f"node(s) {', '.join(floating)} have no resistive path to a fixed node")

    # Stamp the conductances and sinks, then solve
    free = [node for node in nodes if node not in supplies]
    index = {node: position for position, node in enumerate(free)}
    matrix = np.zeros((len(free), len(free)))
    injected = np.zeros(len(free))
    for node_a, node_b, ohms in branches:
        conductance = 1.0 / ohms
        for here, there in ((node_a, node_b), (node_b, node_a)):
            if here not in index:
                continue
            matrix[index[here], index[here]] += conductance
            if there in index:
                matrix[index[here], index[there]] -= conductance
            else:
                injected[index[here]] += conductance * supplies[there]
    for node_from, node_to, amps in currents:
        if node_from in index:
            injected[index[node_from]] -= amps
        if node_to in index:
            injected[index[node_to]] += amps
    solution = np.linalg.solve(matrix, injected) if free else np.zeros(0)
    if not np.all(np.isfinite(solution)):
        raise ConfigurationError("the nodal solution is not finite")

    voltages = dict(supplies)
    voltages.update({node: float(solution[index[node]]) for node in free})
    return voltages
