"""Divider taps of the bias cell"""

import copy
import json

import numpy as np

from . import levels as kit, passives, tables

TAPS = ("VCP", "VTR", "VTI", "VTF")

# tap windows: probe step, a row follows a tap when its margin moves this much, least gap to a neighbouring tap,
# resolution and step count of an edge search, and the passes and settling of the derived taps
PROBE_V = 0.01
FOLLOW_V = 1e-4
GAP_V = 0.05
STEP_V = 0.05
RESOLUTION_V = 5e-4
SEARCH_STEPS = 40
SETTLED_V = 0.002
PASSES = 8
HALVINGS = 60
# A failing row that moves by less than half of the tap's step follows it only through a sink's output
# conductance, so it does not set the tap
DRIVEN = 0.5
NEIGHBOUR = "the neighbouring tap"

class TapError(ValueError):
    pass


def voltages(engine, divider):
    """Unloaded tap voltages of a divider at the typical sheet and 27 degC, from VCC down."""
    ohms = [passives.rppd_ohm(divider["w_um"], length, engine.sheet) for length in divider["l_um"]]
    return [engine.flat["output.supply_v"] * sum(ohms[index + 1:]) / sum(ohms) for index in range(len(TAPS))]


def _named(key):
    return f"{key[0]} {key[1]} at {key[2]}"


class Search:
    """Windows of the divider taps of a sizer's designs, over its cases or some of them."""

    def __init__(self, engine, cases=None):
        self.engine = engine
        self.cases = cases
        self.cache = {}
        self.nearest = {}

    def derive(self, design):
        """Set each divider tap to the middle of its window, the others held, until no tap moves."""
        self.cache = {}
        for _ in range(PASSES):
            windows, moved = {}, False
            for index, tap in enumerate(TAPS):
                taps = voltages(self.engine, design["bias"]["divider"])
                window = self.window(design, taps, index)
                windows[tap] = window
                middle = (window["low_v"] + window["high_v"]) / 2
                if abs(middle - taps[index]) > SETTLED_V:
                    taps[index] = middle
                    design["bias"]["divider"] = self.engine.divider(taps)
                    moved = True
            if not moved:
                self.cache = {}
                return windows
        raise TapError(f"the divider taps did not settle within {SETTLED_V * 1e3:g} mV in {PASSES} passes")

    def settle(self, design):
        """Derive the taps, then balance the replica and size the predriver loads again on them, until neither
        moves. The tail ratio and every finger and emitter count are held."""
        engine = self.engine
        seen = []
        for _ in range(PASSES):
            before = copy.deepcopy(design)
            seen.append(json.dumps(design, sort_keys=True))
            windows = self.derive(design)
            all_levels = engine.evaluate(design)
            engine.size_predriver_loads(design, all_levels, engine.typical_levels(all_levels))
            engine.choose_replica(design, engine.evaluate(design))
            after = json.dumps(design, sort_keys=True)
            if after == seen[-1]:
                return windows

            # The loads can swap between two lengths 0.01 um apart, one just short of the drive; keep the longer
            if len(seen) > 1 and after == seen[-2]:
                if before["predriver"]["load"]["l_um"] > design["predriver"]["load"]["l_um"]:
                    design.clear()
                    design.update(before)
                return self.derive(design)
        raise TapError(f"the taps, the replica and the predriver loads did not settle in {PASSES} passes")

    def windows(self, design):
        """Range of each divider tap, the others held, over which the rules that follow it hold in both states."""
        self.cache = {}
        taps = voltages(self.engine, design["bias"]["divider"])
        found = {tap: self.window(design, taps, index) for index, tap in enumerate(TAPS)}
        self.cache = {}
        return found

    def margins_at(self, design, taps, index, value):
        """Margins with one tap moved; None where the levels have no solution, which breaks every rule."""
        moved = list(taps)
        moved[index] = value
        trial = copy.deepcopy(design)
        trial["bias"]["divider"] = self.engine.divider(moved)
        key = (json.dumps(trial, sort_keys=True), tuple(case.name for case in self.cases or self.engine.cases))
        if key not in self.cache:
            try:
                self.cache[key] = self.engine.margins(trial, self.cases, self.nearest)
            except (kit.LevelError, passives.PassiveError, tables.TableError):
                self.cache[key] = None
        return self.cache[key]

    def window(self, design, taps, index):
        """Window of one tap with the others held, and the rule or neighbour that sets each end."""
        margins_at = lambda value: self.margins_at(design, taps, index, value)

        # rows that move with the tap, and how fast
        present = margins_at(taps[index])
        probe = margins_at(taps[index] - PROBE_V)
        if present is None or probe is None:
            raise TapError(f"the driver's levels have no solution with {TAPS[index]} at {taps[index]:.3f} V")
        slopes = {key: (margin - probe[key]) / PROBE_V for key, margin in present.items()
                  if abs(margin - probe[key]) > FOLLOW_V}
        upper = self.engine.flat["output.supply_v"] if index == 0 else taps[index - 1]
        lower = 0.0 if index == len(taps) - 1 else taps[index + 1]
        limits = (lower + GAP_V, upper - GAP_V)
        window = {"tap_v": taps[index]}

        # A failing rule that the tap cannot mend between its neighbours does not set it, and its own row reports it
        slopes = {key: slope for key, slope in slopes.items() if present[key] >= 0 or (
            abs(slope) >= DRIVEN and max(present[key] + slope * (limit - taps[index]) for limit in limits) >= 0)}
        if not slopes:
            window.update(low_v=limits[0], low_set_by=NEIGHBOUR, high_v=limits[1], high_set_by=NEIGHBOUR)
            return window

        # a tap that breaks a rule first moves to where the rows that follow it hold, if there is such a place
        start, margins = self.feasible(margins_at, slopes, taps[index], present, limits)
        least = min(slopes, key=lambda key: margins[key])
        if margins[least] < 0:
            for side, sense in (("low", 1), ("high", -1)):
                pulling = [key for key, slope in slopes.items() if sense * slope > 0]
                key = min(pulling, key=lambda item: margins[item], default=None)
                edge = start - margins[key] / slopes[key] if key and margins[key] < 0 else start
                window[f"{side}_v"] = min(max(edge, limits[0]), limits[1])
                window[f"{side}_set_by"] = _named(key) if key else NEIGHBOUR
            return window
        for side, limit, sense in (("low", limits[0], -1), ("high", limits[1], 1)):
            window[f"{side}_v"], window[f"{side}_set_by"] = self.edge(margins_at, slopes, start, margins, limit, sense)
        return window
    @staticmethod
    def feasible( margins_at, slopes, start, margins, limits):
        """Tap voltage nearest to the best of the lines that the following rows give, refined by evaluation."""
        position = start
        for _ in range(SEARCH_STEPS):
            if min(margins[key] for key in slopes) >= 0:
                return position, margins

            # The least of the rows' lines is concave, so halve towards the side that its binding line rises to;
            # its top lies on a limit or where a rising row crosses a falling one
            lines = np.array([(margins[key], slope) for key, slope in slopes.items()])
            low, high = limits[0] - position, limits[1] - position
            for _ in range(HALVINGS):
                middle = (low + high) / 2
                binding = lines[np.argmin(lines[:, 0] + lines[:, 1] * middle), 1]
                if binding == 0:
                    low = high = middle
                elif binding > 0:
                    low = middle
                else:
                    high = middle
            offset = (low + high) / 2
            if abs(offset) < RESOLUTION_V / 2:
                break
            moved = margins_at(position + offset)
            if moved is None:
                break
            position, margins = position + offset, moved
        return position, margins

    @staticmethod
    def edge( margins_at, slopes, start, margins, limit, sense):
        """Edge of a window, from a tap at which the following rows hold towards a limit, to within the resolution.
        Each step aims just past or just short of the zero of the binding row's line, and falls back to halving the
        bracket."""
        reach = sense * (limit - start)
        if reach <= 0:
            return start, NEIGHBOUR
        falling = [margins[key] / -(sense * slope) for key, slope in slopes.items() if sense * slope < 0]
        aim = min(falling, default=reach) - 0.4 * RESOLUTION_V
        held, broken, found = 0.0, None, None
        for _ in range(SEARCH_STEPS):
            if broken is not None and broken - held <= RESOLUTION_V:
                return start + sense * held, _named(found) if found else "no solution of the levels past it"
            top = reach if broken is None else broken
            point = min(aim, top)
            if not held < point <= top or (broken is not None and point >= broken):
                point = (held + top) / 2

            # A row whose probe slope came from a step in the tables aims far too short, so the search must not
            # creep. Without a bracket each step at least doubles the ground held, and with one it keeps to the
            # middle four fifths of the bracket
            if broken is None:
                point = min(max(point, 2 * held, held + RESOLUTION_V), top)
            elif not held + 0.1 * (broken - held) <= point <= broken - 0.1 * (broken - held):
                point = (held + broken) / 2
            values = margins_at(start + sense * point)
            if values is None:
                broken, found, aim = point, None, (held + point) / 2
                continue
            key = min(slopes, key=lambda item: values[item])
            margin = values[key]
            if margin >= 0:
                held = point
                if broken is None and point >= reach:
                    return limit, NEIGHBOUR
            else:
                broken, found = point, key
            rate = -sense * slopes[key]
            if rate > 0:
                aim = point + margin / rate + (0.4 if margin >= 0 else -0.4) * RESOLUTION_V
            else:
                aim = point + STEP_V if margin >= 0 else (held + point) / 2
        raise TapError(f"no edge of a divider tap within {SEARCH_STEPS} steps from {start:.4f} V")

