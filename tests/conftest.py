"""Shared sizings, loop runs, netlists and ngspice runs"""

import json
from dataclasses import dataclass
from pathlib import Path

import pytest

from tupcml import ROOT, loop, netlist, simulate, sizer
from tupcml import levels as kit

# The real runners, taken before any test puts the shared ones in their place
RUN, RUN_ALL = simulate.run, simulate.run_all


@pytest.fixture(scope="session")
def devices():
    """The characterisation tables, read once a session."""
    return kit.Devices()


@pytest.fixture(scope="session")
def sizings(devices):
    """One sizing of each committed configuration, made on first use and shared by every test."""
    found = {}

    def sized(design):
        if design not in found:
            print(f"sizing configs/{design}.toml")
            engine = sizer.Sizer(sizer.load_config(ROOT / "configs" / f"{design}.toml"), devices)
            found[design] = engine, engine.size()
        return found[design]

    return sized


@pytest.fixture(scope="session")
def netlists():
    """The rendered cells of each design record that the tests simulate, by cell."""
    found = {}

    def rendered(design):
        key = json.dumps(design, sort_keys=True)
        if key not in found:
            found[key] = {cell: netlist.render(cell, design) for cell in netlist.CELLS}
        return dict(found[key])

    return rendered


# ngspice runs

@dataclass(frozen=True)
class Run:
    folder: Path
    values: dict


class SharedRuns:
    """ngspice runs by name, deck, seed and input files, each made once in a folder of its own."""

    def __init__(self, factory):
        self.factory = factory
        self.made = {}

    def run(self, name, deck, values=(), seed=None, files=None):
        """The folder and values of one run, with the given files written beside the deck first."""
        return self.runs([(name, deck, values, seed, files)])[0]

    def run_values(self, name, deck, values=(), folder=None, seed=None):
        """simulate.run in the shared runs' folders, whatever folder is asked for."""
        return self.run(name, deck, values, seed).values

    def run_all(self, jobs, processes=None):
        """simulate.run_all in the shared runs' folders, whatever folders the jobs name."""
        requests = [(job.name, job.deck, job.values, job.seed, None) for job in jobs]
        return [found.values for found in self.runs(requests, processes)]

    def runs(self, requests, processes=None):
        requests = [(name, deck, (values,) if isinstance(values, str) else tuple(values), seed, files)
                    for name, deck, values, seed, files in requests]
        keys = [(name, deck, seed, tuple(sorted((files or {}).items()))) for name, deck, _, seed, files in requests]

        # make the runs not made yet, each asked for every value that any request wants of it
        fresh = {}
        for key, (name, deck, values, seed, files) in zip(keys, requests):
            if key not in self.made:
                wanted = fresh.setdefault(key, (name, deck, seed, files, []))[4]
                wanted += [value for value in values if value not in wanted]
        if fresh:
            self.make(fresh, processes)

        # answer every request from its run
        found = []
        for key, (name, _, values, _, _) in zip(keys, requests):
            made = self.made[key]
            if key not in fresh:
                print(f"ngspice {name}: shared run in {made.folder}")
            missing = [value for value in values if value.lower() not in made.values]
            if missing:
                raise simulate.SimulationError(f"{name}: ngspice printed no value {missing[0]} "
                                               f"(log {made.folder / f'{name}.out'})")
            found.append(Run(made.folder, dict(made.values)))
        return found

    def make(self, fresh, processes):
        jobs = []
        for name, deck, seed, files, values in fresh.values():
            folder = self.factory.mktemp(name)
            for file, text in (files or {}).items():
                (folder / file).write_text(text)
            print(f"ngspice {name}: run in {folder}")
            jobs.append(simulate.Job(name, deck, tuple(values), folder, seed))

        # A pool worker calls simulate.run, which a test may have replaced by the shared one, so the real one
        # goes back in place while the runs are made
        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(simulate, "run", RUN)
            if len(jobs) == 1:
                results = [RUN(jobs[0].name, jobs[0].deck, jobs[0].values, jobs[0].folder, jobs[0].seed)]
            else:
                results = RUN_ALL(jobs, processes)
        for key, job, values in zip(fresh, jobs, results):
            self.made[key] = Run(job.folder, values)


@pytest.fixture(scope="session")
def ngspice_runs(tmp_path_factory):
    """Every ngspice run that two tests make alike, made once a session."""
    return SharedRuns(tmp_path_factory)


@pytest.fixture
def shared_ngspice(ngspice_runs, monkeypatch):
    """simulate.run and simulate.run_all answered from the shared runs for one test."""
    monkeypatch.setattr(simulate, "run", ngspice_runs.run_values)
    monkeypatch.setattr(simulate, "run_all", ngspice_runs.run_all)


# Closed loop

@pytest.fixture(scope="session")
def loop_records(sizings, devices, ngspice_runs, tmp_path_factory):
    """The record that the closed loop writes from each committed configuration's shared sizing, and its text."""
    found = {}

    def run(design):
        if design not in found:
            shared, sizing = sizings(design)
            print(f"closing the loop on {design}")

            # calibrate an engine of its own, so that the shared sizing's engine stays uncalibrated
            engine = sizer.Sizer(shared.config, devices)
            folder = tmp_path_factory.mktemp(f"loop_{design}")
            with pytest.MonkeyPatch.context() as patch:
                patch.setattr(simulate, "run_all", ngspice_runs.run_all)
                record = loop.resize(engine, sizing, folder, processes=2, report=lambda line: print(f"  {line}"))
            text = sizer.dumps(record) + "\n"
            (folder / f"{design}.json").write_text(text)
            found[design] = record, text
        return found[design]

    return run
