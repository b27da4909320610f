import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit
from .errors import IlisizeError

RUNS = Path("build/runs")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^(\.include\s+)(['\"]?)([^'\"\s]+)\2\s*$", re.I)


@dataclasses.dataclass
class Job:
    name: str
    deck: Path
    netlist: Path
    corner: dict
    seed: int = None
    figures: tuple = ()
    post: str = ""


@dataclasses.dataclass
class Result:
    job: Job
    folder: Path
    figures: dict


def _deck_text(job):
    lines = Path(job.deck).read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise IlisizeError(f"deck {job.deck} has no title line")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match and not Path(match[3]).is_absolute():
            # the deck runs in its own folder, so its includes are read from the deck's folder
            line = f"{match[1]}{(Path(job.deck).parent / match[3]).resolve()}"
        body.append(line)
    return "\n".join([lines[0], kit.header(job.corner, job.seed), f".include {Path(job.netlist).resolve()}", *body]) + "\n"


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                found[match[1].lower()] = math.nan
    return found


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def environment(extra=None):
    """The environment of a single-threaded run on the kit."""
    return os.environ | {"PDK": kit.KIT, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"} | (extra or {})


def ngspice(folder, deck, log, extra=None):
    """Runs one deck of folder in one single-threaded ngspice beside the kit's start-up file; returns its output.

    A run that exits non-zero or prints an error fails, and its log stays in the folder.
    """
    folder = Path(folder)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as start:
        start.write("set num_threads=1\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment(extra), stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise IlisizeError("ngspice is not on PATH") from None
    (folder / log).write_text(done.stdout)
    found = errors(done.stdout)
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise IlisizeError(f"{reason}; see {folder}/{log}")
    return done.stdout


def run(job, root=RUNS):
    folder = Path(root) / job.name
    if folder.exists():
        shutil.rmtree(folder)
    text = _deck_text(job)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    extra = {"SIGNOFF_DIR": str(folder.resolve())}
    try:
        output = ngspice(folder, "deck.sp", "run.log", extra)
    except IlisizeError as error:
        raise IlisizeError(f"job {job.name} failed: {error}") from None
    values = figures(output)
    if job.post:
        post = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", job.post], cwd=Path.cwd(), env=environment(extra),
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (folder / "post.log").write_text(post.stdout)
        if post.returncode != 0:
            raise IlisizeError(f"job {job.name}: post script failed: {post.stdout.strip().splitlines()[-1:] or post.returncode}; "
                               f"see {folder}/post.log")
        values |= figures(post.stdout)
    missing = [name for name in job.figures if name not in values or not math.isfinite(values[name])]
    if missing:
        raise IlisizeError(f"job {job.name} printed no value for {', '.join(missing)}; see {folder}")
    return Result(job, folder, values)


def run_all(jobs, workers=None, root=RUNS):
    """Runs jobs side by side, one single-threaded ngspice each on the cores this process may use. Every failure is
    reported, none is dropped."""
    names = [job.name for job in jobs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise IlisizeError(f"more than one job is named {', '.join(repeated)}; each job needs a folder of its own, "
                           "so none was run")
    # seeds that ngspice can't take
    refused = []
    for job in jobs:
        try:
            kit.header(job.corner, job.seed)
        except IlisizeError as error:
            refused.append(f"job {job.name}: {error}")
    if refused:
        raise IlisizeError("; ".join(refused) + "; no job was run")
    workers = workers or len(os.sched_getaffinity(0))
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, job, root): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future].name] = future.result()
            except IlisizeError as error:
                failures.append(str(error))
            except Exception as error:
                failures.append(f"job {futures[future].name}: {type(error).__name__}: {error}")
    if failures:
        raise IlisizeError(f"{len(failures)} of {len(jobs)} jobs failed: " + "; ".join(sorted(failures)))
    return [results[job.name] for job in jobs]
