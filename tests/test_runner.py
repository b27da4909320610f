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
