"""Closed loop against differential evolution"""

import argparse
import copy
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from . import ROOT, loop, sizer, simulate

# I_MOD through the tail ratio, the output followers' current and the predriver pair's current
VARIABLES = ("i_mod", "follower", "pair")
SEED = 20261220
GENERATIONS = 30
POPULATION = 5
BOUNDS = (0.7, 1.4)


def adjust(engine, base, scales):
    """The sized design with the tail ratio, the output follower sinks and the pair sink scaled.

    The predriver load and the common-mode resistor scale against the pair current, so that the switch drive
    and the common-mode drop hold.
    """
    if sorted(scales) != sorted(VARIABLES):
        raise ValueError(f"the variables are {', '.join(VARIABLES)}, not {', '.join(sorted(scales))}")
    for name, value in scales.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"scale {name} must be a positive number, not {value!r}")
    design = copy.deepcopy(base)

    # tail ratio
    tail = design["output_stage"]["tail"]
    tail["ratio"] = max(1, round(base["output_stage"]["tail"]["ratio"] * scales["i_mod"]))
    tail["rows"] = sizer._rows(tail["ratio"] * tail["ref_fingers"], len(tail["rows"]))

    # output followers, then the pair with its loads against its current
    pre, before = design["predriver"], base["predriver"]
    pre["output_follower"]["sink_fingers"] = max(1, round(before["output_follower"]["sink_fingers"] * scales["follower"]))
    pre["pair"]["sink_fingers"] = max(1, round(before["pair"]["sink_fingers"] * scales["pair"]))
    actual = pre["pair"]["sink_fingers"] / before["pair"]["sink_fingers"]
    if actual != 1:
        for part in ("load", "common"):
            units = before[part].get("units", 1)
            ohm = engine.ohm(before[part]) / actual
            pre[part] = engine.parallel(ohm, before[part]["w_um"] * units, units) if units > 1 else \
                engine.resistor(ohm, before[part]["w_um"])
    return design


def evolve(engine, sizing, targets, folder, processes=None, report=print):
    """Differential evolution over the loop's three scales and benches, until every figure is within tolerance.

    Each member is one design from adjust, judged by the same dc and ac benches at typical. The
    population is simulated at once, so the run count is two for every member of every generation.
    """
    tolerance = math.log(1 + engine.flat["loop.tolerance"])
    corner = loop.typical_corner(engine)
    runs = [0]
    best = {"error": math.inf, "figures": None, "scales": None}

    def errors(population):
        designs = [adjust(engine, sizing.design, dict(zip(VARIABLES, member))) for member in population.T]
        jobs = []
        for slot, design in enumerate(designs):
            cells = loop.cells(design)
            jobs += [simulate.Job(name, loop.bench_deck(name, cells, *corner), values,
                                  Path(folder) / f"slot{slot}" / name, loop.SEED)
                     for name, values in loop.BENCHES.items()]
        found = simulate.run_all(jobs, processes)
        runs[0] += len(jobs)
        result = []
        for slot, member in enumerate(population.T):
            figures = loop.figures(found[2 * slot], found[2 * slot + 1])
            error = max(abs(math.log(figures[name] / targets[name])) for name in loop.FIGURES)
            if error < best["error"]:
                best.update(error=error, figures=figures, scales=dict(zip(VARIABLES, member)))
            result.append(error)
        return np.array(result)

    def stop(intermediate_result):
        report(f"generation: best {math.exp(intermediate_result.fun) - 1:.2%} off, {runs[0]} ngspice runs")
        if intermediate_result.fun <= tolerance:
            raise StopIteration

    result = differential_evolution(errors, [BOUNDS] * len(VARIABLES), seed=SEED, maxiter=GENERATIONS,
                                    popsize=POPULATION, polish=False, tol=0, atol=0, vectorized=True,
                                    updating="deferred", callback=stop)
    met = result.fun <= tolerance
    return {"met": bool(met), "runs": runs[0], "error": math.exp(result.fun) - 1, "figures": best["figures"],
            "scales": best["scales"], "generations": result.nit}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the closed loop and differential evolution on one design.")
    parser.add_argument("config")
    parser.add_argument("--runs", default=str(ROOT / "build" / "bench_loop"))
    parser.add_argument("--processes", type=int, default=None)
    args = parser.parse_args(argv)
    config = sizer.load_config(args.config)
    engine = sizer.Sizer(config, sizer.kit.Devices())
    sizing = engine.size()
    if sizing.infeasible:
        print("bench-loop: the sizing is infeasible", file=sys.stderr)
        return 1
    folder = Path(args.runs) / engine.flat["design"]
    report = lambda line: print(f"  {line}", flush=True)

    # the loop, then evolution from the first sizing to the figures that the loop reached
    print("bench-loop: closed loop", flush=True)
    closed = loop.close(engine, sizing, folder / "loop", args.processes, report)
    targets = closed.passes[-1].measured
    print("bench-loop: differential evolution", flush=True)
    evolved = evolve(engine, sizing, targets, folder / "evolution", args.processes, report)

    print(f"loop: {len(closed.passes)} passes, {closed.runs} ngspice runs, reached {loop.describe(targets)}")
    state = "met" if evolved["met"] else f"not met in {GENERATIONS} generations"
    print(f"differential evolution (seed {SEED}, population {POPULATION} x {len(VARIABLES)}, at most {GENERATIONS} "
          f"generations): {state} after {evolved['generations']} generations and {evolved['runs']} ngspice runs, "
          f"best {loop.describe(evolved['figures'], targets)}")
    print(f"ngspice runs, evolution over loop: {evolved['runs'] / closed.runs:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
