"""Batch ngspice"""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ROOT

KIT = "ihp-sg13g2"
CORNER_FILES = {"mos": "cornerMOSlv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib", "hbt": "cornerHBT.lib"}
ERROR_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error\b",
        r"fatal error",
        r"timestep too small",
        r"unable to open",
        r"could not find include file",
        r"could not find a valid modelname",
        r"can't find model",
        r"unknown subckt",
        r"is not a valid .* line",
        r"simulation\(s\) aborted",
        r"interrupted due to error",
        r"iteration limit reached",
        r"no such vector",
        r"is not available or has zero length",
    )
]
VALUE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


@dataclass
class Job:
    name: str
    deck: str
    values: tuple = ()
    folder: str | Path | None = None
    seed: int | None = None


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models and .spiceinit cannot be found")
    folder = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise SimulationError(f"kit {KIT} not found: {folder / '.spiceinit'} is missing")
    return folder


def models_folder():
    return kit_folder() / "models"


def sections(library):
    """List the .LIB section names of a kit corner file."""
    names = []
    for line in Path(library).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            names.append(words[1].lower())
    return names


def corner_lines(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", temperature=27.0):
    """Return the model and temperature lines of one corner; a part given as None is left out."""
    if isinstance(temperature, bool) or not isinstance(temperature, (int, float)) or not math.isfinite(temperature):
        raise SimulationError(f"corner temperature must be a number of degC, not {temperature!r}")
    folder = models_folder()
    lines = []
    for part, section in (("mos", mos), ("res", res), ("cap", cap), ("hbt", hbt)):
        if section is None:
            continue
        library = folder / CORNER_FILES[part]
        if not library.is_file():
            raise SimulationError(f"corner file {library} is missing")
        if str(section).lower() not in sections(library):
            raise SimulationError(f"{CORNER_FILES[part]} has no section {section!r} for the {part} corner")
        lines.append(f".lib {library} {section}")
    lines.append(f".temp {temperature:g}")
    return "\n".join(lines) + "\n"


def with_seed(deck, seed):
    if seed is None:
        return deck
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise SimulationError(f"seed must be a whole number of 0 or more, not {seed!r}")
    # Keep the first line in place, because ngspice reads it as the title.
    title, _, rest = deck.partition("\n")
    return f"{title}\n.option seed={seed}\n{rest}"


def error_lines(text):
    return [line.strip() for line in text.splitlines() if any(pattern.search(line) for pattern in ERROR_PATTERNS)]


def printed_values(text):
    """Collect every 'name = value' line, the value as text, per lower-case name."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))
    return found


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def run_output(name, deck, folder=None, seed=None):
    """Run one deck with ngspice -b in its own folder and return what it printed."""
    if not name or "/" in name or name in (".", ".."):
        raise SimulationError(f"run name {name!r} must be a plain folder name")
    kit = kit_folder()
    folder = Path(folder) if folder is not None else ROOT / "build" / "sim" / name
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    ngspice = shutil.which("ngspice", path=environment.get("PATH", ""))
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")

    # Write the deck and the kit's .spiceinit with one thread
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = (kit / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\nset num_threads=1\n")
    deck_path = folder / f"{name}.cir"
    deck_path.write_text(with_seed(deck, seed))
    log_path = folder / f"{name}.out"

    # Run ngspice in batch mode
    try:
        result = subprocess.run(
            [ngspice, "-b", deck_path.name], cwd=folder, env=environment,
            stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace",
        )
    except OSError as error:
        raise SimulationError(f"{name}: ngspice could not be started: {error}") from None
    output = result.stdout + "\n" + result.stderr
    log_path.write_text(output)

    # Check the run and collect the values
    errors = error_lines(output)
    if errors:
        shown = "\n  ".join(errors[:5])
        raise SimulationError(f"{name}: ngspice reported errors (log {log_path}):\n  {shown}")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with status {result.returncode} (log {log_path})")
    return output


def run(name, deck, values=(), folder=None, seed=None):
    """Run one deck with ngspice -b in its own folder and return its printed values."""
    if isinstance(values, str):
        values = (values,)
    folder = Path(folder) if folder is not None else ROOT / "build" / "sim" / name
    log_path = folder / f"{name}.out"
    output = run_output(name, deck, folder, seed)
    found = printed_values(output)
    measured = {}
    for key, texts in found.items():
        value = number(texts[-1])
        if value is not None:
            measured[key] = value
    for wanted in values:
        texts = found.get(wanted.lower())
        if not texts:
            raise SimulationError(f"{name}: ngspice printed no value {wanted} (log {log_path})")
        if len(texts) > 1:
            raise SimulationError(f"{name}: ngspice printed {wanted} {len(texts)} times (log {log_path})")
        if number(texts[0]) is None:
            raise SimulationError(f"{name}: {wanted} = {texts[0]} is not a number (log {log_path})")
    return measured


def run_job(job):
    return run(job.name, job.deck, job.values, job.folder, job.seed)


def run_all(jobs, processes=None):
    """Run jobs in a process pool, one ngspice thread each, and return their values in job order."""
    jobs = list(jobs)
    folders = [Path(job.folder) if job.folder is not None else ROOT / "build" / "sim" / job.name for job in jobs]
    resolved = [folder.resolve() for folder in folders]
    if len(set(resolved)) != len(resolved):
        raise SimulationError("two jobs share a run folder; each run needs its own")
    if not jobs:
        return []
    processes = processes or os.cpu_count() or 1
    with ProcessPoolExecutor(max_workers=min(processes, len(jobs))) as pool:
        futures = [pool.submit(run_job, job) for job in jobs]
        outcomes = []
        for future in futures:
            try:
                outcomes.append(future.result())
            except SimulationError as error:
                outcomes.append(error)
    failures = [str(outcome) for outcome in outcomes if isinstance(outcome, Exception)]
    if failures:
        raise SimulationError(f"{len(failures)} of {len(jobs)} runs failed:\n" + "\n".join(failures))
    return outcomes
