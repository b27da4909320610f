"""The least-area study: optuna proposes sizes, and the states and range benches judge them on the wired schematic."""

import concurrent.futures
import dataclasses
import fcntl
import math
import os
import threading
import tomllib
from pathlib import Path

from . import CELL, hand, kit, layout, netlist, runner, sizes as sizes_module, soa, table, wiring
from .errors import IlisizeError

BOUNDS = Path(f"sizes/{CELL}_bounds.toml")
SIZES = Path(f"sizes/{CELL}.toml")
LIMITS = kit.LIMITS
FOLDER = Path("build/optimise")
BENCHES = table.BENCHES
STATES_DECK = BENCHES / "states.sp"
RANGE_DECK = BENCHES / "range.sp"
POST = "python3 benches/states_post.py"
# the figures of the two benches that rows of the limits may name
BENCH_FIGURES = {"states": ("phase_rms_deg", "gain_rms_db", "peak_gain_db", "supply_ma"), "range": ("control_range_db",)}
AREA_FIGURE = f"{CELL}.area_um2"
# a constraint value that marks a trial whose figures could not be measured
UNMEASURED = 1e3
# The sign-off holds a row with mismatch samples over those samples at tt alone, and every other row over the corners,
# so a trial holds each row over its own seeds or over the corners in the same way.
SAMPLES, CORNERS = "samples", "corners"
# the constraint of the current an emitter, which no row of the limits names
EMITTER = "emitter_current"
# The hand calculation leaves out the DAC unit's mirror ratio. It read the quads 2.6% high for the sizes of commit
# 3b20ed3 and 3.0% low for those of trial 144 of the random study, whose sign-off read 3.007 mA at hbt_bcs_res_bcs
# against a hand 2.92 mA, so the constraint keeps 5% under the rating.
EMITTER_MARGIN = 0.05


@dataclasses.dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    step: float
    integer: bool

    def suggest(self, trial):
        if self.integer:
            return trial.suggest_int(self.name, int(self.low), int(self.high), step=int(self.step))
        return trial.suggest_float(self.name, self.low, self.high, step=self.step)


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    bound: str
    limit: float
    margin: float
    held_over: str = CORNERS

    def violation(self, value):
        """How far value lies past the limit less the margin; at most 0 where it holds."""
        if self.bound == "max":
            return value - (self.limit - self.margin)
        return (self.limit + self.margin) - value


@dataclasses.dataclass(frozen=True)
class Plan:
    variables: tuple
    rows: tuple
    seed: int
    samples: tuple
    corners: dict
    # the rows with the margins of the check of the chosen trial on 30 samples
    recheck_rows: tuple = ()


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def read_variables(table, where):
    found = []
    entries = table.get("variables")
    if not isinstance(entries, dict) or not entries:
        raise IlisizeError(f"{where} has no [variables] table")
    committed = sizes_module.load(SIZES)
    for name, entry in entries.items():
        section, _, key = name.partition(".")
        if section not in committed or key not in committed[section]:
            raise IlisizeError(f"{where}: variable {name} is not a size of {SIZES}")
        integer = isinstance(committed[section][key], int)
        if not isinstance(entry, dict) or "low" not in entry or "high" not in entry:
            raise IlisizeError(f"{where}: variable {name} needs a low and a high bound")
        low, high = entry["low"], entry["high"]
        step = entry.get("step", 1 if integer else None)
        if not all(_number(value) for value in (low, high, step)):
            raise IlisizeError(f"{where}: the bounds of {name} are not numbers: {entry!r}")
        if integer and not all(isinstance(value, int) for value in (low, high, step)):
            raise IlisizeError(f"{where}: {name} is a whole number, and its bounds are not: {entry!r}")
        if not 0 < low < high:
            raise IlisizeError(f"{where}: variable {name} runs from {low} to {high}, not from a positive low up to a "
                               "greater high")
        if step <= 0 or abs((high - low) / step - round((high - low) / step)) > 1e-6:
            raise IlisizeError(f"{where}: the step {step} of {name} does not divide its range {low} to {high}")
        found.append(Variable(name, low, high, step, integer))
    return tuple(found)


def read_rows(margins, where, limits=LIMITS):
    """The rows of the limits that the states and range benches measure, and the area row, with their margins. A row
    with mismatch samples in the limits is held over the trial's seeds, and any other over the corners."""
    try:
        text = Path(limits).read_text()
    except OSError as error:
        raise IlisizeError(f"limits file {limits} can't be read: {error.strerror}") from None
    rows = []
    for entry in tomllib.loads(text).get("spec", []):
        if entry.get("stretch") or "at" in entry:
            continue
        bench, _, figure = entry["figure"].partition(".")
        measured = figure in BENCH_FIGURES.get(bench, ()) or entry["figure"] == AREA_FIGURE
        if not measured:
            continue
        bounds = [bound for bound in ("max", "min") if bound in entry]
        if len(bounds) != 1:
            raise IlisizeError(f"{limits}: row {entry['name']} needs one limit, a min or a max, for the study")
        margin = margins.get(entry["name"])
        if not _number(margin) or margin < 0:
            raise IlisizeError(f"{where}: [margins] gives row {entry['name']} no margin of 0 or more")
        held_over = SAMPLES if entry.get("samples") else CORNERS
        rows.append(Row(entry["name"], entry["figure"], bounds[0], entry[bounds[0]], margin, held_over))
    unknown = sorted(set(margins) - {row.name for row in rows})
    if unknown:
        raise IlisizeError(f"{where}: [margins] names {', '.join(unknown)}, which the study does not measure")
    return tuple(rows)


def read_plan(path=BOUNDS, limits=LIMITS):
    path = Path(path)
    try:
        table_ = tomllib.loads(path.read_text())
    except OSError as error:
        raise IlisizeError(f"bounds file {path} can't be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise IlisizeError(f"bounds file {path} is not valid TOML: {error}") from None
    study = table_.get("study", {})
    seed, samples = study.get("seed"), study.get("samples")
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 0:
        raise IlisizeError(f"{path}: study.seed is not a whole number of 0 or more")
    if not isinstance(samples, list) or not all(isinstance(sample, int) and not isinstance(sample, bool) for sample in samples):
        raise IlisizeError(f"{path}: study.samples is not a list of mismatch seeds")
    rows = read_rows(table_.get("margins", {}), path, limits)
    recheck = table_.get("recheck_margins", {})
    unknown = sorted(set(recheck) - {row.name for row in rows if row.held_over == SAMPLES})
    if unknown:
        raise IlisizeError(f"{path}: [recheck_margins] names {', '.join(unknown)}, which no study row holds over samples")
    for name, margin in recheck.items():
        if not _number(margin) or margin < 0:
            raise IlisizeError(f"{path}: [recheck_margins] gives row {name} no margin of 0 or more")
    recheck_rows = tuple(dataclasses.replace(row, margin=recheck[row.name]) if row.name in recheck else row for row in rows)
    return Plan(read_variables(table_, path), rows, seed, tuple(samples), kit.corners(limits), recheck_rows)


def sizes_of(params, base):
    """The base sizes with the trial's values; dac.unit_width sets the unit of both DACs."""
    found = {section: dict(values) for section, values in base.items()}
    found["dac"]["unit_width"] = dict(base["dac"]["unit_width"])
    for name, value in params.items():
        section, _, key = name.partition(".")
        if (section, key) == ("dac", "unit_width"):
            found["dac"]["unit_width"] = {"i": value, "q": value}
        else:
            found[section][key] = value
    return sizes_module.check(found, "trial sizes")


# evaluation


@dataclasses.dataclass
class Outcome:
    area: float
    constraints: list
    figures: dict
    reason: str = ""

    @property
    def feasible(self):
        return not self.reason and all(value <= 0 for value in self.constraints)


def worst(rows, found):
    """The constraint value of each row from the figures of the runs over which it is held, the worst run for each.
    found holds the area and, under SAMPLES and CORNERS, each figure's readings."""
    values = []
    for row in rows:
        if row.figure == AREA_FIGURE:
            readings = [found[AREA_FIGURE]]
        else:
            readings = found.get(row.held_over, {}).get(row.figure.partition(".")[2], [])
        if not readings:
            raise IlisizeError(f"no run over the {row.held_over} measured {row.figure}")
        values.append(max(row.violation(value) for value in readings))
    return values


class Trial:
    """One set of sizes through floorplan, wiring, its own state table and the two benches."""

    # PCells of new sizes are drawn into one cache, so only one trial at a time runs the geometry
    geometry = threading.Lock()

    def __init__(self, name, params, plan, folder, base, workers=1):
        self.name, self.params, self.plan = name, params, plan
        self.folder = Path(folder)
        self.base = base
        self.workers = workers

    def jobs(self, netlist_path, rows):
        """(kind, job) of each bench at each corner or seed over which some row of the plan is held."""
        decks = table.bench_copies(self.folder / "benches", rows, [STATES_DECK, RANGE_DECK])
        runs = {CORNERS: [(name, corner, None) for name, corner in self.plan.corners.items()],
                SAMPLES: [(f"sample_{seed}", self.plan.corners["tt"], seed) for seed in self.plan.samples]}
        found = []
        for kind, places in runs.items():
            benches = {row.figure.partition(".")[0] for row in self.plan.rows if row.held_over == kind}
            for where, corner, seed in places:
                for bench, deck in (("states", STATES_DECK), ("range", RANGE_DECK)):
                    if bench not in benches:
                        continue
                    post = POST if bench == "states" else f"{POST} range"
                    found.append((kind, runner.Job(f"{self.name}_{bench}_{where}", decks / deck.name, netlist_path,
                                                   corner, seed, BENCH_FIGURES[bench], post)))
        return found

    def evaluate(self):
        sizes = sizes_of(self.params, self.base)
        self.folder.mkdir(parents=True, exist_ok=True)
        sizes_path = self.folder / "sizes.toml"
        sizes_path.write_text(sizes_module.text(sizes, [f"# sizes of trial {self.name}, written by ilisize optimise"]))
        with Trial.geometry:
            area = layout.floorplan(sizes)["area"]
            wired = self.folder / f"{CELL}_wired.spice"
            try:
                wiring.write(sizes_path, wired)
            except IlisizeError as error:
                return Outcome(area, [UNMEASURED] * (len(self.plan.rows) + 1), {}, f"wiring: {error}")
        runs = self.folder / "runs"
        try:
            netlist.write(sizes_path, self.folder / f"{CELL}.spice")
            tt = self.plan.corners["tt"]
            swept = runner.run(table.sweep_job(wired, tt, f"{self.name}_sweep"), root=runs)
            curves = table.read_sweep(swept.folder / table.SWEEP_DATA, 2 ** sizes["dac"]["bits"])
            gain, first = table.first_rows(curves)
            check = runner.run(table.check_job(first, wired, tt, self.folder, f"{self.name}_check"), root=runs)
            rows = table.corrected_rows(curves, gain, first, table.measured_gains(check, first))[0]
            emitter = emitter_violation(sizes)
            jobs = self.jobs(wired, rows)
            kinds = {job.name: kind for kind, job in jobs}
            found = {AREA_FIGURE: area, CORNERS: {}, SAMPLES: {}}
            for result in self.results([job for _, job in jobs], runs):
                for name, value in result.figures.items():
                    found[kinds[result.job.name]].setdefault(name, []).append(value)
            return Outcome(area, worst(self.plan.rows, found) + [emitter], found)
        except IlisizeError as error:
            return Outcome(area, [UNMEASURED] * (len(self.plan.rows) + 1), {}, str(error))

    def results(self, jobs, root):
        if self.workers == 1:
            return [runner.run(job, root=root) for job in jobs]
        return runner.run_all(jobs, workers=self.workers, root=root)


def emitter_current(sizes):
    """The greatest current in A an emitter of the input pairs and quads at full scale, by the hand calculation at the
    lowest rppd sheet resistance. It read 1.76 mA for the quads of commit 3b20ed3, where the sign-off's
    safe-operating-area run read 1.72 mA at hbt_bcs_res_bcs."""
    found = []
    for path in ("i", "q"):
        half_tail = (2 ** sizes["dac"]["bits"] - 1) * hand.unit_current(sizes, "bcs", path) / 2
        found += [half_tail / sizes["input_pair"]["nx"], half_tail / sizes["quad"]["nx"]]
    return max(found)


def emitter_violation(sizes):
    """How far in mA the emitter current lies past the rating of the safe-operating-area check less EMITTER_MARGIN; at
    most 0 where it holds. The study's benches never reach it, so every trial holds it from the hand calculation."""
    return 1e3 * (emitter_current(sizes) - (1 - EMITTER_MARGIN) * soa.RATINGS["ic_per_emitter"].limit)


def best(trials):
    """The feasible trial of least area; trials are (number, Outcome) pairs. Ties go to the lower number."""
    feasible = [(outcome.area, number, outcome) for number, outcome in trials if outcome.feasible]
    if not feasible:
        return None
    area, number, outcome = min(feasible, key=lambda item: (item[0], item[1]))
    return number, outcome


# study


def storage(url, folder=FOLDER):
    """A journal file under folder by default, or any optuna storage URL; an RDB keeps heartbeats."""
    import optuna
    from optuna.storages import journal

    if url is None:
        folder.mkdir(parents=True, exist_ok=True)
        return optuna.storages.JournalStorage(journal.JournalFileBackend(str(folder / "study.log")))
    if url.startswith(("sqlite", "postgresql", "mysql")):
        return optuna.storages.RDBStorage(url, heartbeat_interval=60, grace_period=180)
    return url


def constraint_names(plan):
    return [row.name for row in plan.rows] + [EMITTER]


def constraints(frozen):
    return frozen.user_attrs.get("constraints", [UNMEASURED])


def make_study(name, sampler_kind, seed, worker, store):
    import optuna
    if sampler_kind == "tpe":
        sampler = optuna.samplers.TPESampler(seed=seed + worker)
    elif sampler_kind == "random":
        sampler = optuna.samplers.RandomSampler(seed=seed + worker)
    else:
        raise IlisizeError(f"no sampler {sampler_kind!r}; the study takes tpe or random")
    return optuna.create_study(study_name=name, storage=store, sampler=sampler, direction="minimize", load_if_exists=True)


class Heartbeat:
    """Records a heartbeat of a running trial in an RDB storage, so that the trial of a worker that died is failed."""

    def __init__(self, store, trial):
        self.storage, self.trial, self.stop = store, trial, threading.Event()
        self.interval = store.get_heartbeat_interval() if hasattr(store, "record_heartbeat") else None
        self.thread = None

    def __enter__(self):
        if self.interval:
            self.storage.record_heartbeat(self.trial._trial_id)
            self.thread = threading.Thread(target=self.beat, daemon=True)
            self.thread.start()
        return self

    def beat(self):
        while not self.stop.wait(self.interval):
            self.storage.record_heartbeat(self.trial._trial_id)

    def __exit__(self, *details):
        self.stop.set()
        if self.thread:
            self.thread.join()


def run_study(name, total, plan, sampler_kind="tpe", worker=0, url=None, folder=FOLDER, workers=None, progress=True):
    """Runs trials of the study until it holds total trials across all its workers; returns this worker's count.

    A trial is proposed and counted under a file lock beside the journal, so two workers on one machine never take
    the same last place, and a proposal that repeats the sizes of a trial already held is dropped before it runs.
    Workers on other machines share no lock, and the study may then overrun by one trial a worker."""
    import optuna
    from tqdm import tqdm

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    store = storage(url, folder)
    study = make_study(name, sampler_kind, plan.seed, worker, store)
    lock_path = folder / f"{name}.lock"
    base = sizes_module.load(SIZES)
    workers = workers or len(os.sched_getaffinity(0))
    bar = tqdm(total=total, desc=name, disable=not progress)
    held = (optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.FAIL, optuna.trial.TrialState.RUNNING)
    done = []

    def propose():
        with open(lock_path, "a") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            try:
                if url is not None:
                    optuna.storages.fail_stale_trials(study)
                while True:
                    trials = [frozen for frozen in study.get_trials(deepcopy=False, states=held)
                              if frozen.user_attrs.get("counted")]
                    if len(trials) >= total:
                        return None
                    trial = study.ask()
                    params = {variable.name: variable.suggest(trial) for variable in plan.variables}
                    if all(frozen.params != params for frozen in trials):
                        trial.set_user_attr("counted", True)
                        return trial, params
                    trial.set_user_attr("counted", False)
                    study.tell(trial, state=optuna.trial.TrialState.PRUNED)
            finally:
                fcntl.flock(lock, fcntl.LOCK_UN)

    def one():
        proposed = propose()
        if proposed is None:
            return False
        trial, params = proposed
        with Heartbeat(store, trial):
            try:
                outcome = Trial(f"{name}_{trial.number}", params, plan, folder / name / f"trial_{trial.number}",
                                base).evaluate()
            except IlisizeError as error:
                # sizes that the tool can't build have no area, so the trial fails rather than reading as any area
                trial.set_user_attr("reason", str(error))
                study.tell(trial, state=optuna.trial.TrialState.FAIL)
                return True
            trial.set_user_attr("constraints", outcome.constraints)
            for constraint, value in zip(constraint_names(plan), outcome.constraints):
                trial.set_constraint(constraint, value)
            trial.set_user_attr("reason", outcome.reason)
            trial.set_user_attr("figures", {key: value for key, value in outcome.figures.items() if key != AREA_FIGURE})
            study.tell(trial, outcome.area)
        return True

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        running = {pool.submit(one) for _ in range(workers)}
        while running:
            finished, running = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in finished:
                if future.result():
                    done.append(1)
                    bar.update(1)
                    running.add(pool.submit(one))
    bar.close()
    return len(done)


def outcomes(name, url=None, folder=FOLDER):
    """(number, Outcome) of every finished trial of a study, from its storage."""
    import optuna
    study = optuna.load_study(study_name=name, storage=storage(url, folder))
    found = []
    for frozen in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.FAIL)):
        # a trial whose sizes the generator can't build has no area and counts as infeasible
        reason = frozen.user_attrs.get("reason", "") or ("" if frozen.state == optuna.trial.TrialState.COMPLETE else "failed")
        found.append((frozen.number, Outcome(frozen.value, list(constraints(frozen)), frozen.user_attrs.get("figures", {}),
                                             reason)))
    return found


# report

COUNTS = (25, 50, 100, 200)


def convergence(found):
    """The least feasible area after each trial in the order of their numbers, None before the first feasible one."""
    least, curve = None, []
    for _, outcome in sorted(found, key=lambda item: item[0]):
        if outcome.feasible and (least is None or outcome.area < least):
            least = outcome.area
        curve.append(least)
    return curve


def first_feasible(found):
    """The count of trials up to and including the first feasible one, or None."""
    for index, area in enumerate(convergence(found), start=1):
        if area is not None:
            return index
    return None


def report_text(studies):
    """studies maps a study name to its (number, Outcome) pairs."""
    lines = [f"{'study':<28}{'trials':>7}{'first feasible':>16}" + "".join(f"{f'best after {count}':>17}" for count in COUNTS)]
    for name, found in studies.items():
        curve = convergence(found)
        first = first_feasible(found)
        cells = []
        for count in COUNTS:
            area = curve[count - 1] if count <= len(curve) else None
            cells.append(f"{'-' if area is None else f'{area:.0f} um2':>17}")
        lines.append(f"{name:<28}{len(found):>7}{'none' if first is None else first:>16}" + "".join(cells))
    return "\n".join(lines)


def plot(studies, path, command):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, found in studies.items():
        curve = convergence(found)
        axes.step(range(1, len(curve) + 1), [math.nan if area is None else area for area in curve], where="post", label=name)
    axes.set_xlabel("trial")
    axes.set_ylabel("least feasible floorplan area (um2)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.text(0.01, 0.01, f"made by {command}", fontsize=6)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)


# the chosen trial

RECHECK_SAMPLES = tuple(range(1, 31))


def write_best(name, plan, url=None, folder=FOLDER, out=SIZES):
    """Checks the study's best feasible trial again on 30 mismatch samples, and writes its sizes if it holds. The sizes
    that the study does not vary come from the committed sizes, as in the study."""
    import optuna
    trials = optuna.load_study(study_name=name, storage=storage(url, folder)).trials
    base = sizes_module.load(SIZES)
    # a study run before the emitter constraint holds it only here, from each trial's sizes
    held = [(number, outcome) for number, outcome in outcomes(name, url, folder)
            if emitter_violation(sizes_of(trials[number].params, base)) <= 0]
    chosen = best(held)
    if chosen is None:
        raise IlisizeError(f"study {name} has no feasible trial; no sizes were written")
    number, _ = chosen
    params = trials[number].params
    recheck = dataclasses.replace(plan, samples=RECHECK_SAMPLES, rows=plan.recheck_rows or plan.rows)
    outcome = Trial(f"{name}_{number}_recheck", params, recheck, folder / name / f"trial_{number}_recheck",
                    sizes_module.load(SIZES), workers=len(os.sched_getaffinity(0))).evaluate()
    if outcome.reason:
        raise IlisizeError(f"trial {number} of study {name} could not be checked on {len(RECHECK_SAMPLES)} mismatch "
                           f"samples: {outcome.reason}; no sizes were written")
    if not outcome.feasible:
        failed = [constraint for constraint, value in zip(constraint_names(plan), outcome.constraints) if value > 0]
        raise IlisizeError(f"trial {number} of study {name} misses {', '.join(failed)} on {len(RECHECK_SAMPLES)} "
                           "mismatch samples; no sizes were written")
    sizes = sizes_of(params, base)
    header = [f"# generated by ilisize optimise write from trial {number} of study {name}, checked again on "
              f"{len(RECHECK_SAMPLES)} mismatch samples (design document, section Optimiser).",
              "# Lengths and widths are in micrometres."]
    Path(out).write_text(sizes_module.text(sizes, header))
    return number, outcome
