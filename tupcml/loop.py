"""Closed sizing loop"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, bandwidth, netlist, simulate, sizer

FIGURES = sizer.CALIBRATED
UNITS = {"swing_vppd": "Vppd", "supply_ma": "mA", "bandwidth_ghz": "GHz"}
BENCHES = {"dc": ("swing_vppd", "icc_ma"), "ac": ("bw_ghz",)}
# ngspice draws a seed of its own for a run without one, and the driver's operating point then moves by a few
# parts in a thousand from run to run
SEED = 1


class LoopError(RuntimeError):
    def __init__(self, message, passes=()):
        super().__init__(message)
        self.passes = list(passes)


@dataclass
class Pass:
    number: int
    calibration: dict
    predicted: dict
    measured: dict


@dataclass
class Closed:
    sizing: object
    first: dict
    passes: list
    runs: int


# Prediction

def model(engine, design):
    """Swing, supply current and bandwidth at the typical corner from the sizer's own model, uncalibrated."""
    levels = engine.evaluate(design, [engine.typical])[0]
    try:
        estimate = bandwidth.estimate(engine.devices, design, levels)
    except bandwidth.BandwidthError as error:
        raise LoopError(f"bandwidth estimate: {error}") from None
    return {"swing_vppd": levels.figures["swing_model_vppd"], "supply_ma": levels.currents["supply_a"] * 1e3,
            "bandwidth_ghz": estimate.bandwidth_hz / 1e9}


def predict(engine, design):
    """The model's figures with the calibration that the loop has learned so far."""
    return {name: value * engine.calibration[name] for name, value in model(engine, design).items()}


# ngspice at the typical corner

def typical_corner(engine):
    """Model lines and supply of the limits' typical corner."""
    flat = engine.flat
    limits = Path(flat["limits"])
    limits = limits if limits.is_absolute() else ROOT / limits
    corners = tomllib.loads(limits.read_text())["corner"]
    corner = next(corner for corner in corners if corner["name"] == flat["typical"])
    lines = simulate.corner_lines(f"mos_{corner['process']}", f"res_{corner.get('res', 'typ')}",
                                  f"cap_{corner.get('cap', 'typ')}", f"hbt_{corner.get('hbt', 'typ')}",
                                  float(corner["temp"]))
    return lines, float(corner["vdd"])


def bench_deck(name, cells, models, vdd):
    title, _, rest = (ROOT / "benches" / f"{name}.sp").read_text().partition("\n")
    # Keep the bench's title first, because ngspice reads the first line as the title
    return f"{title}\n.param vdd={vdd!r}\n{models}{cells}{rest}"


def cells(design):
    return "".join(netlist.render(cell, design) for cell in netlist.CELLS)


def figures(dc, ac):
    return {"swing_vppd": dc["swing_vppd"], "supply_ma": dc["icc_ma"], "bandwidth_ghz": ac["bw_ghz"]}


def measure(design, corner, folder, processes=None):
    """Swing, supply current and bandwidth of a design from the dc and ac benches."""
    models, vdd = corner
    text = cells(design)
    folder = Path(folder)
    jobs = [simulate.Job(name, bench_deck(name, text, models, vdd), values, folder / name, SEED)
            for name, values in BENCHES.items()]
    return figures(*simulate.run_all(jobs, processes))


def describe(found, against=None):
    words = []
    for figure in FIGURES:
        text = f"{figure.split('_')[0]} {found[figure]:.4g} {UNITS[figure]}"
        if against:
            text += f" ({found[figure] / against[figure]:.4f})"
        words.append(text)
    return ", ".join(words)


# The loop

def agree(predicted, measured, tolerance):
    return all(abs(measured[figure] / predicted[figure] - 1) <= tolerance for figure in FIGURES)


def close(engine, sizing, folder, processes=None, report=print):
    """Measure at typical, correct the model by what ngspice measured, and size again, until the two agree.

    The calibrated swing moves I_MOD through the tail's window, the calibrated sink current moves the follower
    and pair sink fingers, and the calibrated bandwidth raises the output followers' current wherever a case
    falls short of the specification. A sizing that leaves the netlists as they were ends the loop, because its
    corrected prediction is then the measurement itself.
    """
    flat = engine.flat
    limit, tolerance = flat["loop.passes"], flat["loop.tolerance"]
    corner = typical_corner(engine)
    if engine.calibration != dict.fromkeys(FIGURES, 1.0):
        raise LoopError("the loop starts from an uncalibrated sizing")
    first = predict(engine, sizing.design)
    report(f"first prediction at {flat['typical']}: {describe(first)}")
    passes = []
    runs = 0
    for number in range(1, limit + 1):
        predicted = predict(engine, sizing.design)
        measured = measure(sizing.design, corner, Path(folder) / f"pass{number}", processes)
        runs += len(BENCHES)
        passes.append(Pass(number, dict(engine.calibration), predicted, measured))
        report(f"pass {number}: ngspice {describe(measured, predicted)} of the prediction")
        if agree(predicted, measured, tolerance):
            return Closed(sizing, first, passes, runs)
        if number == limit:
            break

        # correct the model and size again
        raw = model(engine, sizing.design)
        engine.calibration = {figure: measured[figure] / raw[figure] for figure in FIGURES}
        report("calibration " + ", ".join(f"{name} {value:.4f}" for name, value in engine.calibration.items()))
        resized = engine.size()
        if resized.infeasible:
            raise LoopError("the sizing with the corrected model breaks a rule: " + "; ".join(resized.infeasible),
                            passes)
        unchanged = cells(resized.design) == cells(sizing.design)
        sizing = resized
        if unchanged:
            report("the corrected model leaves the netlists as they were")
            return Closed(sizing, first, passes, runs)
    raise LoopError(f"ngspice still differs from the prediction by more than {tolerance:.0%} after {limit} passes",
                    passes)


# Record

def rounded(found):
    return {name: float(f"{value:.5g}") for name, value in found.items()}


def summary(closed, engine):
    """The record's fields of the loop."""
    flat = engine.flat
    return {
        "passes": len(closed.passes),
        "bandwidth_hz": float(f"{predict(engine, closed.sizing.design)['bandwidth_ghz'] * 1e9:.5g}"),
        "prediction": rounded(closed.first),
        "loop": {
            "corner": flat["typical"],
            "tolerance": flat["loop.tolerance"],
            "pass_limit": flat["loop.passes"],
            "ngspice_runs": closed.runs,
            "calibration": rounded(engine.calibration),
            "passes": [{"pass": done.number, "calibration": rounded(done.calibration),
                        "predicted": rounded(done.predicted), "measured": rounded(done.measured)}
                       for done in closed.passes],
            "measured": rounded(closed.passes[-1].measured),
        },
    }


def resize(engine, sizing, folder, processes=None, report=print):
    """The design record of a sizing whose model the loop has held to ngspice."""
    closed = close(engine, sizing, folder, processes, report)
    report(f"{len(closed.passes)} passes, {closed.runs} ngspice runs")
    command = f"make resize DESIGN={engine.flat['design']}"
    return sizer.record(closed.sizing, command, summary(closed, engine))
