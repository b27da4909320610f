import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ilisize import kit, optimise, sizes, table
from ilisize.errors import IlisizeError

ROOT = Path(__file__).resolve().parents[1]
BOUNDS = ROOT / "sizes" / "vector_modulator_bounds.toml"


def variables():
    return optimise.read_variables(tomllib.loads(BOUNDS.read_text()), "test")


def plan(samples=(), corners=None):
    rows = optimise.read_rows({name: 0 for name in MEASURED}, "test", ROOT / kit.LIMITS)
    return optimise.Plan(variables(), rows, 7, tuple(samples), corners or kit.corners(ROOT / kit.LIMITS))


MEASURED = ("phase_rms", "gain_rms", "peak_gain", "control_range", "supply_current", "core_area")


# constraints

@pytest.mark.parametrize("bound, limit, margin, value, holds", [
    ("max", 6.0, 0.5, 5.4999, True), ("max", 6.0, 0.5, 5.5001, False),
    ("min", 20.0, 2.0, 22.0001, True), ("min", 20.0, 2.0, 21.9999, False),
])
def test_a_figure_just_past_its_limit_and_margin_is_infeasible(bound, limit, margin, value, holds):
    row = optimise.Row("row", "states.figure", bound, limit, margin)
    assert (row.violation(value) <= 0) == holds


def test_the_worst_run_sets_each_constraint_in_either_order():
    rows = (optimise.Row("phase_rms", "states.phase_rms_deg", "max", 6, 0, optimise.SAMPLES),
            optimise.Row("control_range", "range.control_range_db", "min", 20, 0, optimise.SAMPLES),
            optimise.Row("peak_gain", "states.peak_gain_db", "min", -3, 0))
    for phases, ranges, peaks in (([1.0, 7.0], [25.0, 19.0], [-1.0, -4.0]), ([7.0, 1.0], [19.0, 25.0], [-4.0, -1.0])):
        found = {optimise.SAMPLES: {"phase_rms_deg": phases, "control_range_db": ranges},
                 optimise.CORNERS: {"peak_gain_db": peaks}}
        assert optimise.worst(rows, found) == pytest.approx([1.0, 1.0, 1.0])


def test_each_row_is_held_over_its_own_runs_alone():
    # the sign-off holds phase_rms over the samples only and peak_gain over the corners only
    rows = (optimise.Row("phase_rms", "states.phase_rms_deg", "max", 6, 0, optimise.SAMPLES),
            optimise.Row("peak_gain", "states.peak_gain_db", "min", -3, 0))
    found = {optimise.SAMPLES: {"phase_rms_deg": [2.0], "peak_gain_db": [-9.0]},
             optimise.CORNERS: {"phase_rms_deg": [9.0], "peak_gain_db": [1.0]}}
    assert optimise.worst(rows, found) == pytest.approx([-4.0, -4.0])


def test_rows_with_samples_in_the_limits_are_held_over_the_seeds():
    rows = {row.name: row.held_over for row in optimise.read_rows({name: 0 for name in MEASURED}, "test", ROOT / kit.LIMITS)}
    assert rows == {"phase_rms": optimise.SAMPLES, "gain_rms": optimise.SAMPLES, "control_range": optimise.SAMPLES,
                    "peak_gain": optimise.CORNERS, "supply_current": optimise.CORNERS, "core_area": optimise.CORNERS}


def test_a_figure_that_no_run_measured_fails():
    rows = (optimise.Row("phase_rms", "states.phase_rms_deg", "max", 6, 0, optimise.SAMPLES),)
    with pytest.raises(IlisizeError, match="no run over the samples measured states.phase_rms_deg"):
        optimise.worst(rows, {optimise.CORNERS: {"phase_rms_deg": [1.0]}})


def test_a_trial_runs_the_range_bench_at_the_seeds_alone(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    trial = optimise.Trial("jobs", {}, plan(samples=(3, 5)), tmp_path / "trial", sizes.load(ROOT / "sizes/vector_modulator.toml"))
    jobs = trial.jobs(tmp_path / "wired.spice", table.read(ROOT / "cells/vector_modulator_states.csv"))
    names = {job.name: kind for kind, job in jobs}
    corners = kit.corners(ROOT / kit.LIMITS)
    assert names == {**{f"jobs_states_{corner}": optimise.CORNERS for corner in corners},
                     **{f"jobs_{bench}_sample_{seed}": optimise.SAMPLES for bench in ("states", "range") for seed in (3, 5)}}
    assert {job.seed for kind, job in jobs if kind == optimise.SAMPLES} == {3, 5}


# the best trial

def outcome(area, constraints, reason=""):
    return optimise.Outcome(area, constraints, {}, reason)


def test_best_is_the_least_feasible_area_in_either_order():
    first, second = (3, outcome(12000.0, [-1.0])), (8, outcome(11000.0, [-0.1]))
    assert optimise.best([first, second])[0] == 8
    assert optimise.best([second, first])[0] == 8


def test_an_infeasible_trial_of_less_area_is_never_best():
    trials = [(1, outcome(9000.0, [0.01])), (2, outcome(15000.0, [-1.0])), (3, outcome(8000.0, [-1.0], "ngspice failed"))]
    assert optimise.best(trials)[0] == 2
    assert optimise.best(trials[:1]) is None


def test_convergence_and_first_feasible():
    trials = [(0, outcome(9000.0, [1.0])), (1, outcome(15000.0, [-1.0])), (2, outcome(14000.0, [-1.0])),
              (3, outcome(12000.0, [0.5]))]
    assert optimise.convergence(trials) == [None, 15000.0, 14000.0, 14000.0]
    assert optimise.first_feasible(trials) == 2
    assert optimise.first_feasible(trials[:1]) is None


# a trial whose run fails

def test_a_trial_whose_ngspice_run_fails_is_infeasible_with_its_reason(tmp_path, monkeypatch):
    def failing(job, root=None):
        raise IlisizeError(f"job {job.name} failed: Error: planted in this test")

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(optimise.runner, "run", failing)
    found = optimise.Trial("failing", {}, plan(), tmp_path / "trial", sizes.load(ROOT / "sizes/vector_modulator.toml")).evaluate()
    assert not found.feasible
    assert "planted in this test" in found.reason
    assert found.area > 1000
    assert all(value > 0 for value in found.constraints)


# the bounds file

def bounds_text(change):
    return change(BOUNDS.read_text())


@pytest.mark.parametrize("change, cause", [
    (lambda text: text.replace('"quad.nx" = {low = 1, high = 4}\n', ""), None),
    (lambda text: text.replace('"load.length" = {low = 1.2, high = 3.0, step = 0.02}',
                               '"load.length" = {low = 3.0, high = 1.2, step = 0.02}'), "not from a positive low up to a greater high"),
    (lambda text: text.replace('"load.length" = {low = 1.2, high = 3.0, step = 0.02}', '"load.length" = {low = 1.2}'),
     "needs a low and a high bound"),
    (lambda text: text.replace('"load.length" = {low = 1.2, high = 3.0, step = 0.02}', '"load.length" = {low = 1.2, high = x}'),
     "not valid TOML"),
    (lambda text: text.replace('"input_pair.nx" = {low = 2, high = 6}', '"input_pair.nx" = {low = 2.5, high = 6}'),
     "is a whole number"),
    (lambda text: text.replace('"load.length" = {low = 1.2, high = 3.0, step = 0.02}',
                               '"load.length" = {low = 1.2, high = 3.0, step = 0.07}'), "does not divide its range"),
    (lambda text: text.replace('"quad.nx"', '"quad.emitters"'), "is not a size of"),
])
def test_a_bad_bounds_file_fails_with_its_cause(tmp_path, change, cause):
    path = tmp_path / "bounds.toml"
    path.write_text(bounds_text(change))
    if cause is None:
        # a variable left out is held at its committed size, which is not an error
        assert "quad.nx" not in [variable.name for variable in optimise.read_variables(tomllib.loads(path.read_text()), path)]
        return
    with pytest.raises(IlisizeError, match=cause):
        optimise.read_plan(path)


def test_a_missing_bounds_file_fails(tmp_path):
    with pytest.raises(IlisizeError, match="can't be read"):
        optimise.read_plan(tmp_path / "none.toml")


@pytest.mark.parametrize("recheck, cause", [("peak_gain = 0.1", "no study row holds over samples"),
                                             ("phase_rms = -0.1", "gives row phase_rms no margin of 0 or more"),
                                             ("settle = 0.1", "names settle")])
def test_a_bad_recheck_margin_fails(tmp_path, recheck, cause):
    path = tmp_path / "bounds.toml"
    path.write_text(BOUNDS.read_text().split("[recheck_margins]")[0] + f"[recheck_margins]\n{recheck}\n")
    with pytest.raises(IlisizeError, match=cause):
        optimise.read_plan(path, ROOT / kit.LIMITS)


def test_the_recheck_holds_its_own_margins_on_the_rows_over_samples():
    found = optimise.read_plan(BOUNDS, ROOT / kit.LIMITS)
    margins = tomllib.loads(BOUNDS.read_text())
    for study, recheck in zip(found.rows, found.recheck_rows):
        assert study.name == recheck.name
        expected = margins["recheck_margins"].get(study.name, margins["margins"][study.name])
        assert recheck.margin == expected


def test_a_margin_is_needed_for_every_measured_row(tmp_path):
    with pytest.raises(IlisizeError, match="gives row gain_rms no margin"):
        optimise.read_rows({"phase_rms": 0.5}, "test", ROOT / kit.LIMITS)
    with pytest.raises(IlisizeError, match="names settle, which the study does not measure"):
        optimise.read_rows({name: 0 for name in MEASURED} | {"settle": 1}, "test", ROOT / kit.LIMITS)


def test_trial_sizes_keep_every_other_size():
    base = sizes.load(ROOT / "sizes/vector_modulator.toml")
    found = optimise.sizes_of({"dac.unit_width": 1.5, "quad.nx": 3}, base)
    assert found["dac"]["unit_width"] == {"i": 1.5, "q": 1.5}
    assert found["quad"]["nx"] == 3
    assert found["load"] == base["load"]
    with pytest.raises(IlisizeError, match="outside the 1 to 10 emitters"):
        optimise.sizes_of({"quad.nx": 11}, base)


# two workers on one journal file

WORKER = """
import json, sys, tomllib
sys.path.insert(0, {root!r})
from ilisize import optimise
from pathlib import Path

def evaluate(self):
    area = 10000 + 1000 * self.params["quad.nx"] + 100 * self.params["load.length"]
    return optimise.Outcome(area, [-1.0] * len(self.plan.rows), {{}})

optimise.Trial.evaluate = evaluate
rows = optimise.read_rows({{name: 0 for name in {measured!r}}}, "test", {limits!r})
variables = tuple(variable for variable in optimise.read_variables(tomllib.loads(Path({bounds!r}).read_text()), "test")
                  if variable.name in ("quad.nx", "load.length"))
plan = optimise.Plan(variables, rows, 7, (), {{}})
done = optimise.run_study("two_workers", {total}, plan, "tpe", int(sys.argv[1]), None, Path(sys.argv[2]), workers=2,
                          progress=False)
print(json.dumps(done))
"""


def test_two_workers_hold_the_total_and_never_repeat_a_trial(tmp_path):
    import optuna
    total = 12
    script = tmp_path / "worker.py"
    script.write_text(WORKER.format(root=str(ROOT), measured=MEASURED, limits=str(ROOT / kit.LIMITS), bounds=str(BOUNDS),
                                    total=total))
    folder = tmp_path / "study"
    workers = [subprocess.Popen([sys.executable, str(script), str(index), str(folder)], cwd=ROOT, stdout=subprocess.PIPE,
                                stderr=subprocess.PIPE, text=True, env=os.environ | {"PYTHONPATH": str(ROOT)})
               for index in range(2)]
    counts = []
    for worker in workers:
        out, err = worker.communicate(timeout=600)
        assert worker.returncode == 0, err
        counts.append(json.loads(out.strip().splitlines()[-1]))
    assert sum(counts) == total
    study = optuna.load_study(study_name="two_workers", storage=optimise.storage(None, folder))
    ran = [trial for trial in study.trials if trial.state != optuna.trial.TrialState.PRUNED]
    assert len(ran) == total
    assert len({trial.number for trial in ran}) == total
    assert len({tuple(sorted(trial.params.items())) for trial in ran}) == total


# a short study of real trials

def test_short_study_runs_real_trials(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    corners = kit.corners(ROOT / kit.LIMITS)
    short = plan(samples=(1,), corners={"tt": corners["tt"]})
    done = optimise.run_study("short", 2, short, "tpe", 0, None, tmp_path, workers=2, progress=False)
    assert done == 2
    found = optimise.outcomes("short", None, tmp_path)
    assert len(found) == 2
    for _, result in found:
        # A trial whose sizes the generator can't route is infeasible with its reason and keeps its floorplan area, and
        # one that it can't even plan has no area at all. Neither reads as a small area.
        if result.reason:
            assert not result.feasible
            assert result.area is None or result.area > 1000
        else:
            assert result.area > 1000
            assert set(result.figures[optimise.CORNERS]) == {"phase_rms_deg", "gain_rms_db", "peak_gain_db", "supply_ma"}
            assert set(result.figures[optimise.SAMPLES]) == {"phase_rms_deg", "gain_rms_db", "peak_gain_db", "supply_ma",
                                                             "control_range_db"}


def test_a_trial_of_the_committed_sizes_measures_every_row(tmp_path, monkeypatch):
    # the short study's trials may all stop in the layout generator, so one trial of the committed sizes runs here
    monkeypatch.chdir(ROOT)
    corners = kit.corners(ROOT / kit.LIMITS)
    found = optimise.Trial("committed", {}, plan(samples=(1,), corners={"tt": corners["tt"]}), tmp_path / "trial",
                           sizes.load(ROOT / "sizes/vector_modulator.toml")).evaluate()
    assert found.reason == ""
    assert found.area == pytest.approx(optimise.layout.floorplan(sizes.load(ROOT / "sizes/vector_modulator.toml"))["area"])
    assert len(found.constraints) == len(MEASURED) + 1
    assert found.constraints[-1] == pytest.approx(optimise.emitter_violation(sizes.load(ROOT / "sizes/vector_modulator.toml")))
    assert set(found.figures[optimise.SAMPLES]) == {"phase_rms_deg", "gain_rms_db", "peak_gain_db", "supply_ma",
                                                    "control_range_db"}
    assert found.figures[optimise.CORNERS]["peak_gain_db"][0] > 0


def test_an_rdb_storage_keeps_heartbeats(tmp_path):
    store = optimise.storage(f"sqlite:///{tmp_path / 'study.db'}")
    assert store.get_heartbeat_interval() == 60
    journal = optimise.storage(None, tmp_path / "journal")
    assert not hasattr(journal, "record_heartbeat")


# the emitter current

def trial_144():
    """The committed sizes with the DAC, reference and quads of trial 144 of the random study."""
    design = sizes.load(ROOT / "sizes/vector_modulator.toml")
    design["dac"]["unit_width"] = {"i": 2.4, "q": 2.4}
    design["reference"]["length"] = 76.3
    design["quad"]["nx"] = 1
    return design


def test_emitter_current_by_hand():
    # 127 units of (3.3 V - 0.57 V) / R_ref(bcs) x 2.4 / 8 each, half of the tail through the one-emitter quad: 2.92 mA
    design = trial_144()
    unit = optimise.hand.unit_current(design, "bcs", "i")
    assert unit == pytest.approx((3.3 - optimise.hand.REFERENCE_GATE_V) / optimise.hand.rppd_ohm(1.0, 76.3, "bcs") * 2.4 / 8)
    assert optimise.emitter_current(design) == pytest.approx(127 * unit / 2)
    assert optimise.emitter_current(design) == pytest.approx(2.92e-3, abs=0.005e-3)


@pytest.mark.parametrize("scale, holds", [(0.999, True), (1.001, False)])
def test_an_emitter_current_just_past_its_rating_and_margin_is_infeasible(scale, holds):
    # the unit width that puts the quad's emitter at 95% of the 3 mA rating, and a tenth of a percent either side
    design = trial_144()
    width = 2.4 * (1 - optimise.EMITTER_MARGIN) * 3e-3 / optimise.emitter_current(design) * scale
    design["dac"]["unit_width"] = {"i": width, "q": width}
    assert (optimise.emitter_violation(design) <= 0) == holds


def test_the_greater_emitter_current_of_the_two_paths_in_either_order():
    design = trial_144()
    for widths in ({"i": 1.0, "q": 2.0}, {"i": 2.0, "q": 1.0}):
        design["dac"]["unit_width"] = widths
        expected = 127 * optimise.hand.unit_current(design, "bcs", "i" if widths["i"] > 1 else "q") / 2
        assert optimise.emitter_current(design) == pytest.approx(expected)


def test_the_chosen_trial_meets_the_emitter_rating_even_from_an_older_study(tmp_path, monkeypatch):
    # trial 1 is smaller but its one-emitter quads carry 3.9 mA, so write_best takes trial 0
    import optuna
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "study"
    study = optuna.create_study(study_name="older", storage=optimise.storage(None, folder))
    distributions = {"dac.unit_width": optuna.distributions.FloatDistribution(1.0, 3.2, step=0.1),
                     "reference.length": optuna.distributions.FloatDistribution(30.0, 80.0, step=0.1),
                     "quad.nx": optuna.distributions.IntDistribution(1, 4)}
    for width, area in ((1.6, 12000.0), (3.2, 11000.0)):
        trial = optuna.trial.create_trial(params={"dac.unit_width": width, "reference.length": 76.3, "quad.nx": 1},
                                          distributions=distributions, value=area,
                                          user_attrs={"constraints": [-1.0] * 6, "reason": ""})
        study.add_trial(trial)
    checked = []

    def evaluate(self):
        checked.append(self.params)
        raise IlisizeError("stopped after the choice in this test")

    monkeypatch.setattr(optimise.Trial, "evaluate", evaluate)
    with pytest.raises(IlisizeError, match="stopped after the choice"):
        optimise.write_best("older", optimise.read_plan(BOUNDS, ROOT / kit.LIMITS), None, folder, tmp_path / "sizes.toml")
    assert checked == [{"dac.unit_width": 1.6, "reference.length": 76.3, "quad.nx": 1}]
    assert not (tmp_path / "sizes.toml").exists()


def one_trial_study(folder):
    import optuna
    study = optuna.create_study(study_name="one", storage=optimise.storage(None, folder))
    distributions = {"dac.unit_width": optuna.distributions.FloatDistribution(1.0, 3.2, step=0.1)}
    study.add_trial(optuna.trial.create_trial(params={"dac.unit_width": 1.6}, distributions=distributions, value=12000.0,
                                              user_attrs={"constraints": [-1.0] * 6, "reason": ""}))


@pytest.mark.parametrize("constraints, reason, cause", [
    ([-1.0, -1.0, -1.0, 0.5, -1.0, -1.0, -1.0], "", "misses control_range on 30 mismatch samples"),
    ([1000.0] * 7, "job one_0_recheck_range_sample_23 failed: planted in this test",
     "could not be checked on 30 mismatch samples: job one_0_recheck_range_sample_23 failed: planted in this test"),
])
def test_a_trial_that_fails_its_check_writes_no_sizes(tmp_path, monkeypatch, constraints, reason, cause):
    monkeypatch.chdir(ROOT)
    one_trial_study(tmp_path / "study")
    monkeypatch.setattr(optimise.Trial, "evaluate", lambda self: optimise.Outcome(12000.0, constraints, {}, reason))
    with pytest.raises(IlisizeError, match=cause):
        optimise.write_best("one", optimise.read_plan(BOUNDS, ROOT / kit.LIMITS), None, tmp_path / "study",
                            tmp_path / "sizes.toml")
    assert not (tmp_path / "sizes.toml").exists()
