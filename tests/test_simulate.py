"""Batch ngspice runs"""

import os
import stat
from concurrent.futures import Future

import pytest

from tupcml import ROOT, simulate


def divider(top_ohm, bottom_ohm, extra=""):
    return f"""* divider
V1 in 0 1
R1 in mid {top_ohm}
R2 mid 0 {bottom_ohm}
.control
op
print v(mid) i(v1)
{extra}
.endc
.end
"""


def test_divider_gives_hand_value(tmp_path):
    values = simulate.run("divider", divider(1000, 3000), ["v(mid)", "i(v1)"], folder=tmp_path / "divider")
    print(f"v(mid) = {values['v(mid)']} V against 0.75 V, i(v1) = {values['i(v1)']} A against -0.25 mA")
    assert values["v(mid)"] == pytest.approx(0.75, rel=1e-6)
    assert values["i(v1)"] == pytest.approx(-0.25e-3, rel=1e-6)
    spiceinit = (tmp_path / "divider" / ".spiceinit").read_text()
    assert spiceinit.splitlines()[-1] == "set num_threads=1"
    assert "osdi" in spiceinit


def test_default_folder_is_under_build():
    values = simulate.run("test_simulate_default", divider(2000, 2000), ["v(mid)"])
    folder = ROOT / "build" / "sim" / "test_simulate_default"
    print(f"ran in {folder}: v(mid) = {values['v(mid)']} V")
    assert (folder / "test_simulate_default.cir").is_file()
    assert values["v(mid)"] == pytest.approx(0.5, rel=1e-6)


def test_seed_is_written_after_title(tmp_path):
    simulate.run("seeded", divider(1000, 1000), ["v(mid)"], folder=tmp_path, seed=17)
    lines = (tmp_path / "seeded.cir").read_text().splitlines()
    print(f"deck begins {lines[:2]}")
    assert lines[:2] == ["* divider", ".option seed=17"]


@pytest.mark.parametrize("seed", [-1, True, False, 1.0, "7"])
def test_bad_seed_fails(seed):
    with pytest.raises(simulate.SimulationError, match="seed must be a whole number") as caught:
        simulate.with_seed(divider(1000, 1000), seed)
    print(f"seed {seed!r}: {caught.value}")


@pytest.mark.parametrize("seed", [0, 1, 12345])
def test_whole_seed_is_accepted(seed):
    lines = simulate.with_seed(divider(1000, 1000), seed).splitlines()
    print(f"seed {seed}: {lines[:2]}")
    assert lines[:2] == ["* divider", f".option seed={seed}"]


def test_garbled_deck_fails(tmp_path):
    deck = divider(1000, 3000).replace("R2 mid 0 3000", "Q2 mid in 0 nomodel")
    with pytest.raises(simulate.SimulationError, match="could not find a valid modelname") as caught:
        simulate.run("garbled", deck, ["v(mid)"], folder=tmp_path)
    print(caught.value)


def test_ignored_line_fails(tmp_path):
    """A device line that ngspice ignores leaves exit status 0, so the log decides."""
    deck = divider(1000, 3000).replace("R1 in mid 1000", "R1 in mid\nR3 in mid 1000")
    with pytest.raises(simulate.SimulationError, match="is not a valid resistor instance line") as caught:
        simulate.run("ignored", deck, ["v(mid)"], folder=tmp_path)
    print(caught.value)


def test_missing_value_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match=r"printed no value v\(out\)") as caught:
        simulate.run("missing", divider(1000, 3000), ["v(out)"], folder=tmp_path)
    print(caught.value)


def test_value_not_a_number_fails(tmp_path):
    deck = divider(1000, 3000, 'echo "gain = abc"')
    with pytest.raises(simulate.SimulationError, match="gain = abc is not a number") as caught:
        simulate.run("nan", deck, ["gain"], folder=tmp_path)
    print(caught.value)


def test_value_printed_twice_fails(tmp_path):
    deck = divider(1000, 3000, "print v(mid)")
    with pytest.raises(simulate.SimulationError, match="2 times") as caught:
        simulate.run("twice", deck, ["v(mid)"], folder=tmp_path)
    print(caught.value)


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(simulate.SimulationError, match="PDK_ROOT is not set") as caught:
        simulate.run("no_kit", divider(1000, 3000), ["v(mid)"], folder=tmp_path)
    print(caught.value)


def test_wrong_kit_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(simulate.SimulationError, match="not found") as caught:
        simulate.run("wrong_kit", divider(1000, 3000), ["v(mid)"], folder=tmp_path / "run")
    print(caught.value)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(simulate.SimulationError, match="ngspice is not on PATH") as caught:
        simulate.run("no_ngspice", divider(1000, 3000), ["v(mid)"], folder=tmp_path / "run")
    print(caught.value)


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    """Stand in for ngspice with a script that prints nothing and exits 3."""
    folder = tmp_path / "bin"
    folder.mkdir()
    stand_in = folder / "ngspice"
    stand_in.write_text("#!/bin/sh\nexit 3\n")
    stand_in.chmod(stand_in.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(simulate.SimulationError, match="exited with status 3") as caught:
        simulate.run("exit", divider(1000, 3000), ["v(mid)"], folder=tmp_path / "run")
    print(caught.value)


# One ngspice line for each entry of ERROR_PATTERNS
NGSPICE_ERRORS = [
    "ERROR, library file cornerMOSlv.lib, section definition nokit not found",
    "Fatal error(s) detected during BSIM4.6.0 parameter checking for m1 in model nmos",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node \"out\"",
    "Unable to open file \"deck.cir\": No such file or directory.",
    "Error: Could not find include file nokit.lib",
    "could not find a valid modelname",
    "warning, can't find model 'nomodel' from line",
    "Error: unknown subckt: x1 a b nosuch",
    "Warning: 'r1 in mid' is not a valid resistor instance line, ignored!",
    "run simulation(s) aborted",
    "Simulation interrupted due to error!",
    "doAnalyses: iteration limit reached",
    "Warning: no such vector v(out).",
    "Warning from checkvalid: vector v(out) is not available or has zero length.",
]
HARMLESS = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"


@pytest.mark.parametrize("line", NGSPICE_ERRORS)
def test_error_lines_are_found(line):
    text = f"Note: No compatibility mode selected!\n{line}\nNo. of Data Rows : 1\n"
    print(f"flagged: {simulate.error_lines(text)}")
    assert simulate.error_lines(text) == [line]


@pytest.mark.parametrize("pattern", simulate.ERROR_PATTERNS, ids=[p.pattern for p in simulate.ERROR_PATTERNS])
def test_every_error_pattern_finds_its_line(pattern):
    found = [line for line in NGSPICE_ERRORS if pattern.search(line)]
    print(f"{pattern.pattern}: {found}")
    assert found, f"{pattern.pattern} finds none of the ngspice error lines"
    assert not pattern.search(HARMLESS)


def test_error_table_has_a_line_a_pattern():
    assert len(NGSPICE_ERRORS) == len(simulate.ERROR_PATTERNS)


def test_benign_lines_are_not_errors():
    text = """Note: No compatibility mode selected!
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
The temperature limiting function received NaN.
v(out) = 1.628857e+00
"""
    assert simulate.error_lines(text) == []


def test_typical_corner_lines():
    text = simulate.corner_lines("mos_tt", "res_typ", "cap_typ", "hbt_typ", 27)
    print(text)
    models = simulate.models_folder()
    assert text.splitlines() == [
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        f".lib {models / 'cornerHBT.lib'} hbt_typ",
        ".temp 27",
    ]


def test_default_corner_is_typical_at_27():
    lines = simulate.corner_lines().splitlines()
    print(lines)
    assert lines[-1] == ".temp 27"
    assert [line.split()[-1] for line in lines[:-1]] == ["mos_tt", "res_typ", "cap_typ", "hbt_typ"]


def test_unknown_corner_section_fails():
    with pytest.raises(simulate.SimulationError, match="no section 'nokit'") as caught:
        simulate.corner_lines(mos="nokit")
    print(caught.value)


def test_corner_loads_in_ngspice(tmp_path):
    deck = "* corner\n" + simulate.corner_lines("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 70) + divider(1000, 3000).split("\n", 1)[1]
    values = simulate.run("corner", deck, ["v(mid)"], folder=tmp_path)
    log = (tmp_path / "corner.out").read_text()
    print(f"v(mid) = {values['v(mid)']} V at 70 degC")
    assert "TEMP = 70.000000" in log
    assert values["v(mid)"] == pytest.approx(0.75, rel=1e-6)


def test_pool_keeps_job_order(tmp_path):
    jobs = [
        simulate.Job("low", divider(3000, 1000), ("v(mid)",), tmp_path / "low"),
        simulate.Job("high", divider(1000, 3000), ("v(mid)",), tmp_path / "high"),
    ]
    results = simulate.run_all(jobs, processes=2)
    print(f"low {results[0]['v(mid)']} V, high {results[1]['v(mid)']} V")
    assert results[0]["v(mid)"] == pytest.approx(0.25, rel=1e-6)
    assert results[1]["v(mid)"] == pytest.approx(0.75, rel=1e-6)


def test_pool_reports_failed_job(tmp_path):
    jobs = [
        simulate.Job("good", divider(1000, 3000), ("v(mid)",), tmp_path / "good"),
        simulate.Job("bad", divider(1000, 3000), ("v(out)",), tmp_path / "bad"),
    ]
    with pytest.raises(simulate.SimulationError, match=r"1 of 2 runs failed:\nbad: ") as caught:
        simulate.run_all(jobs, processes=2)
    print(caught.value)


def test_pool_refuses_shared_folder(tmp_path):
    jobs = [
        simulate.Job("one", divider(1000, 3000), ("v(mid)",), tmp_path),
        simulate.Job("two", divider(1000, 3000), ("v(mid)",), tmp_path),
    ]
    with pytest.raises(simulate.SimulationError, match="share a run folder"):
        simulate.run_all(jobs, processes=2)


class RecordingPool:
    """Stands in for the process pool, keeping its worker count and returning each job's name."""

    workers = []

    def __init__(self, max_workers):
        RecordingPool.workers.append(max_workers)

    def __enter__(self):
        return self

    def __exit__(self, *details):
        return False

    def submit(self, function, job):
        future = Future()
        future.set_result({"name": job.name})
        return future


@pytest.mark.parametrize("cores, count, workers", [(3, 5, 3), (8, 2, 2), (None, 3, 1)])
def test_pool_size_defaults_to_cores(tmp_path, monkeypatch, cores, count, workers):
    monkeypatch.setattr(simulate.os, "cpu_count", lambda: cores)
    monkeypatch.setattr(simulate, "ProcessPoolExecutor", RecordingPool)
    monkeypatch.setattr(RecordingPool, "workers", [])
    jobs = [simulate.Job(f"job{index}", divider(1000, 1000), (), tmp_path / f"job{index}") for index in range(count)]
    results = simulate.run_all(jobs)
    print(f"{cores} cores, {count} jobs: pool of {RecordingPool.workers}")
    assert RecordingPool.workers == [workers]
    assert [result["name"] for result in results] == [job.name for job in jobs]
