import json
import subprocess
import sys

import pytest

from ilisize import kit, runner
from ilisize.errors import IlisizeError

CASES = "tests/cases"


def job(name, deck, figures=("half",)):
    return runner.Job(name, f"{CASES}/{deck}", f"{CASES}/empty.cir", kit.corners()["tt"], figures=figures)


def test_divider_against_hand_calculation(tmp_path):
    result = runner.run(job("divider", "divider.sp"), root=tmp_path)
    # 3.3 V * 1k / (2k + 1k)
    assert result.figures["half"] == pytest.approx(1.1, rel=1e-6)
    assert (result.folder / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")


def test_ngspice_error_fails_and_keeps_the_folder(tmp_path):
    with pytest.raises(IlisizeError, match="job broken failed"):
        runner.run(job("broken", "broken.sp"), root=tmp_path)
    assert (tmp_path / "broken" / "run.log").exists()


def test_unprinted_figure_fails(tmp_path):
    with pytest.raises(IlisizeError, match="printed no value for quarter"):
        runner.run(job("divider", "divider.sp", figures=("half", "quarter")), root=tmp_path)


def test_deck_without_title_fails(tmp_path):
    deck = tmp_path / "untitled.sp"
    deck.write_text(".control\nop\n.endc\n.end\n")
    with pytest.raises(IlisizeError, match="no title line"):
        runner.run(runner.Job("untitled", deck, f"{CASES}/empty.cir", kit.corners()["tt"]), root=tmp_path)


def test_pool_reports_every_failure(tmp_path):
    jobs = [job("good", "divider.sp"), job("bad", "broken.sp"), job("worse", "broken.sp")]
    with pytest.raises(IlisizeError, match="2 of 3 jobs failed"):
        runner.run_all(jobs, workers=2, root=tmp_path)


def test_wrong_kit_in_limits_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\nkit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n')
    with pytest.raises(IlisizeError, match="kit 'nokit'"):
        kit.corners(limits)


def test_corner_sections_follow_the_corner():
    text = kit.header(kit.corners()["hbt_wcs_res_bcs"], seed=3)
    assert "hbt_wcs_mismatch" in text and "res_bcs_mismatch" in text and "mos_ss_mismatch" in text
    assert ".option seed=3" in text


def test_jobs_named_alike_are_refused_before_any_runs(tmp_path):
    jobs = [job("first", "divider.sp"), job("twice", "divider.sp"), job("twice", "broken.sp")]
    with pytest.raises(IlisizeError, match="twice"):
        runner.run_all(jobs, workers=2, root=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_missing_deck_beside_a_broken_one_reports_both(tmp_path):
    jobs = [job("good", "divider.sp"), job("missing", "runner_no_such_deck.sp"), job("broken", "broken.sp")]
    with pytest.raises(IlisizeError, match="2 of 3 jobs failed") as failure:
        runner.run_all(jobs, workers=2, root=tmp_path)
    assert "job missing" in str(failure.value) and "runner_no_such_deck.sp" in str(failure.value)
    assert "job broken failed" in str(failure.value)


@pytest.mark.parametrize("seed", [1, 2**31 - 1])
def test_seed_reaches_the_deck_as_given(tmp_path, seed):
    result = runner.run(runner.Job("seeded", f"{CASES}/divider.sp", f"{CASES}/empty.cir", kit.corners()["tt"], seed=seed,
                                   figures=("half",)), root=tmp_path)
    assert f".option seed={seed}\n" in (result.folder / "deck.sp").read_text()
    assert "Cannot convert" not in (result.folder / "run.log").read_text()


# ngspice 45 skips seed 0, negative seeds and seeds from 2**31 to 2**32 - 1 with a warning and runs them at seed 1,
# and wraps larger seeds into that range
@pytest.mark.parametrize("seed", [0, -1, 2**31, 2**32 + 7, 1.5, "7", True])
def test_seed_ngspice_cannot_take_is_refused_before_any_runs(tmp_path, seed):
    jobs = [job("plain", "divider.sp"), runner.Job("seeded", f"{CASES}/divider.sp", f"{CASES}/empty.cir",
                                                   kit.corners()["tt"], seed=seed, figures=("half",))]
    with pytest.raises(IlisizeError, match=f"seed {seed!r} .*1 to 2147483647"):
        runner.run_all(jobs, workers=2, root=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_job_without_a_seed_runs_the_typical_models():
    text = kit.header(kit.corners()["tt"])
    assert "_mismatch" not in text and ".option seed=1\n" in text


ONE_CORE = """
import concurrent.futures, json, os, sys, threading
os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})
from ilisize import kit, runner

pools, running, peak, lock = [], [0], [0], threading.Lock()


class Pool(concurrent.futures.ThreadPoolExecutor):
    def __init__(self, max_workers=None):
        pools.append(max_workers)
        super().__init__(max_workers)


def counted(job, root):
    with lock:
        running[0] += 1
        peak[0] = max(peak[0], running[0])
    try:
        return plain(job, root)
    finally:
        with lock:
            running[0] -= 1


concurrent.futures.ThreadPoolExecutor = Pool
plain, runner.run = runner.run, counted
jobs = [runner.Job(f"divider{index}", "tests/cases/divider.sp", "tests/cases/empty.cir", kit.corners()["tt"],
                   figures=("half",)) for index in range(3)]
results = runner.run_all(jobs, root=sys.argv[1])
print(json.dumps({"cores": len(os.sched_getaffinity(0)), "pools": pools, "peak": peak[0], "results": len(results)}))
"""


def test_runner_under_one_core_runs_one_job_at_a_time(tmp_path):
    done = subprocess.run([sys.executable, "-c", ONE_CORE, str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    seen = json.loads(done.stdout.splitlines()[-1])
    assert seen == {"cores": 1, "pools": [1], "peak": 1, "results": 3}
