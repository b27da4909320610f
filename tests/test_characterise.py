import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from ilisize import characterise, kit, rf, runner
from ilisize.errors import IlisizeError

# the frequencies of the AC runs of benches/npn_ac.sp, 20 a decade from 1 GHz
FREQUENCIES = 1e9 * 10 ** (np.arange(67) / 20)
REDUCED = {"corners": ["tt"], "sizes": (4,), "voltages": (0.8, 1.2)}


def single_pole(ft, beta):
    return beta / (1 + 1j * FREQUENCIES * beta / ft)


@pytest.fixture(scope="module")
def reduced(tmp_path_factory):
    folder = tmp_path_factory.mktemp("characterise")
    rows, entries, _ = characterise.characterise(folder / "npn13g2.csv", folder / "npn13g2.png", workers=2,
                                                 root=folder / "runs", progress=None, **REDUCED)
    return {"folder": folder, "rows": rows, "entries": entries}


def nearest(rows, vce, density):
    return min((row for row in rows if row["vce_v"] == vce), key=lambda row: abs(math.log(row["j_ma_um2"] / density)))


def result_copy(reduced, tmp_path, vce=1.2):
    job = characterise.jobs(REDUCED["corners"], REDUCED["sizes"], (vce,))[0]
    folder = tmp_path / job.name
    shutil.copytree(reduced["folder"] / "runs" / job.name, folder)
    return runner.Result(job, folder, runner.figures((folder / "run.log").read_text()))


@pytest.mark.parametrize("ft, beta", [(30e9, 100), (300e9, 300), (300e9, 50)])
def test_single_pole_transit_frequency_within_one_percent(ft, beta):
    found, _ = rf.extrapolate(FREQUENCIES, single_pole(ft, beta))
    assert found == pytest.approx(ft, rel=0.01)


@pytest.mark.parametrize("beta, pole, low", [(300, 1.0, 0.005), (50, 1.0, 0.025), (50, 0.5, 0.045)])
def test_second_pole_near_transit_frequency_reads_low_by_at_most(beta, pole, low):
    # A second pole at pole x fT bends h21 on both sides of the 20 dB per decade region, and the point whose slope
    # is nearest -1 lies between the poles. There f |h21| reads 0.3% under fT at a current gain of 300 and 2% under
    # at 50 with the pole at fT, and 3.9% under at 50 with the pole at fT / 2. |h21| itself falls to 1 at only
    # 0.75 fT and 0.59 fT, so the figure is the extrapolated fT and not where the current gain ends.
    ft = 300e9
    gain = single_pole(ft, beta) / (1 + 1j * FREQUENCIES / (pole * ft))
    found, _ = rf.extrapolate(FREQUENCIES, gain)
    assert ft * (1 - low) <= found < ft
    unity = FREQUENCIES[np.argmin(np.abs(np.abs(gain) - 1))]
    assert unity < 0.76 * ft


@pytest.mark.parametrize("exponent, inside", [(1.01, True), (1.03, False), (0.97, False), (2.0, False)])
def test_slope_just_inside_and_past_the_region(exponent, inside):
    gain = (100e9 / FREQUENCIES) ** exponent
    if inside:
        found, _ = rf.extrapolate(FREQUENCIES, gain)
        assert found > 0
    else:
        with pytest.raises(IlisizeError, match="no 20 dB per decade region"):
            rf.extrapolate(FREQUENCIES, gain)


def test_unilateral_gain_of_a_unilateral_two_port():
    # y12 = 0: U = |y21|^2 / (4 g11 g22) = 0.1^2 / (4 x 2e-3 x 1e-3)
    assert rf.unilateral_gain(2e-3, 0, 0.1, 1e-3) == pytest.approx(1250)


def test_unilateral_gain_ignores_lossless_feedback():
    # Mason's U is unchanged by a lossless capacitor from base to collector; a U that added y12 to y21, not
    # subtracted it, would change.
    omega = 2 * np.pi * FREQUENCIES
    y11, y12, y21, y22 = 2e-3 + 1j * omega * 20e-15, 0 * omega, 0.1 + 0 * omega, 1e-3 + 1j * omega * 5e-15
    feedback = 1j * omega * 3e-15
    bare = rf.unilateral_gain(y11, y12, y21, y22)
    fed = rf.unilateral_gain(y11 + feedback, y12 - feedback, y21 - feedback, y22 + feedback)
    assert np.allclose(fed, bare, rtol=1e-9)


def test_maximum_oscillation_frequency_of_a_known_gain():
    # a two-port whose U = (500 GHz / f)^2 has fmax = 500 GHz
    omega = 2 * np.pi * FREQUENCIES
    g = 1e-3
    y21 = 2 * g * 500e9 / FREQUENCIES
    found, _ = rf.maximum_oscillation_frequency(FREQUENCIES, g + 0 * omega, 0 * omega, y21, g + 0 * omega)
    assert found == pytest.approx(500e9, rel=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_peak_is_the_greater_of_two_points_in_either_order(order):
    points = [{"j_ma_um2": 10.0, "ft_ghz": 300.0}, {"j_ma_um2": 20.0, "ft_ghz": 310.0}]
    assert characterise.peak([points[index] for index in order], "ft_ghz")["j_ma_um2"] == 20.0


def test_peak_refuses_a_figure_that_is_not_a_number():
    with pytest.raises(IlisizeError, match="not a number"):
        characterise.peak([{"j_ma_um2": 10.0, "ft_ghz": 300.0}, {"j_ma_um2": 20.0, "ft_ghz": math.nan}], "ft_ghz")


@pytest.mark.parametrize("figures, found", [((100, 200, 150), True), ((100, 150, 200), False), ((200, 150, 100), False)])
def test_peak_at_the_end_of_the_sweep_fails(figures, found):
    rows = [{"corner": "tt", "nx": 4, "vce_v": 1.2, "j_ma_um2": density, "ft_ghz": figure, "fmax_ghz": 150.0 + (density == 2)}
            for density, figure in zip((1, 2, 4), figures)]
    if found:
        assert characterise.peaks(rows)[0]["ft_j_ma_um2"] == 2
    else:
        with pytest.raises(IlisizeError, match="end of the sweep"):
            characterise.peaks(rows)


def test_current_density_of_one_milliampere_at_four_emitters():
    # 1 mA over 4 x 0.07 um x 0.9 um
    assert characterise.density(1e-3, 4) == pytest.approx(1 / 0.252)


def test_reduced_sweep_covers_its_points(reduced):
    assert len(reduced["rows"]) == 2 * characterise.POINTS
    assert {(entry["corner"], entry["nx"], entry["vce_v"]) for entry in reduced["entries"]} == {("tt", 4, 0.8), ("tt", 4, 1.2)}
    table = characterise.read_table(reduced["folder"] / "npn13g2.csv")
    assert len(table) == len(reduced["rows"])
    assert (reduced["folder"] / "npn13g2.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_transit_frequency_against_hand_calculation(reduced):
    # fT = gm / 2 pi (Cbe + Cbc) at the operating point. It leaves out the charging of Cbc through re and rc, which
    # grows with current, so it is taken near 2 mA/um2, where the simulation reads about 10% under it.
    row = nearest(reduced["rows"], 1.2, 2.0)
    hand = row["gm_ms"] * 1e-3 / (2 * math.pi * (row["cbe_ff"] + row["cbc_ff"]) * 1e-15) / 1e9
    assert 0.85 * hand <= row["ft_ghz"] <= hand


def test_maximum_oscillation_frequency_against_hand_calculation(reduced, tmp_path):
    # fmax = sqrt(fT / 8 pi rb Cbc), with the outer base resistance rbx over the whole base-collector junction
    # under it and the inner one, 1 / gx, over the intrinsic part.
    result = result_copy(reduced, tmp_path)
    operating = np.loadtxt(result.folder / "operating_points.data", skiprows=1)
    rows = [row for row in reduced["rows"] if row["vce_v"] == 1.2]
    index = rows.index(nearest(reduced["rows"], 1.2, 2.0))
    _, _, _, _, _, _, _, cbc, cbcx, cbep, gx = operating[index]
    charge = result.figures["rbx"] * (cbc + cbcx + cbep) + cbc / gx
    hand = math.sqrt(rows[index]["ft_ghz"] * 1e9 / (8 * math.pi * charge)) / 1e9
    assert 0.8 * hand <= rows[index]["fmax_ghz"] <= hand


def test_peak_against_the_process_specification(reduced):
    # SG13G2 Process Specification, section 3.1: fT of at least 300 GHz and fmax of at least 400 GHz at
    # 4 x (0.07 x 0.9) um2 and VCE = 1.2 V, typical targets 350 and 450 GHz
    entry = next(entry for entry in reduced["entries"] if entry["vce_v"] == 1.2)
    assert 300 <= entry["ft_ghz"] <= 400
    assert 400 <= entry["fmax_ghz"] <= 500


def test_committed_table_covers_every_size_voltage_and_corner():
    lines = characterise.TABLE.read_text().splitlines()
    assert lines[0].startswith("# generated by ilisize/characterise.py") and "ilisize characterise" in lines[0]
    groups = characterise.groups(characterise.read_table(characterise.TABLE))
    expected = {(corner, nx, vce) for corner in kit.corners() for nx in characterise.SIZES
                for vce in characterise.COLLECTOR_EMITTER_V}
    assert set(groups) == expected
    assert all(len(group) == characterise.POINTS for group in groups.values())


def test_committed_table_matches_the_reduced_sweep(reduced):
    committed = [row for row in characterise.read_table(characterise.TABLE) if row["corner"] == "tt" and row["nx"] == 4]
    assert len(committed) == len(reduced["rows"])
    for old, new in zip(committed, reduced["rows"]):
        for name in characterise.COLUMNS:
            assert old[name] == (new[name] if name in characterise.TEXT_COLUMNS else pytest.approx(new[name], rel=1e-4))


def test_reading_a_good_copy_gives_its_rows(reduced, tmp_path):
    assert len(characterise.read(result_copy(reduced, tmp_path))) == characterise.POINTS


@pytest.mark.parametrize("scale, passes", [(1.0005, True), (1.002, False)])
def test_collector_current_just_inside_and_past_its_tolerance(reduced, tmp_path, scale, passes):
    result = result_copy(reduced, tmp_path)
    path = result.folder / "operating_points.data"
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[1] = f"{float(fields[1]) * scale:.12e}"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    if passes:
        assert len(characterise.read(result)) == characterise.POINTS
    else:
        with pytest.raises(IlisizeError, match="point 4 is biased at"):
            characterise.read(result)


def garble(folder):
    path = folder / "operating_points.data"
    path.write_text(path.read_text().replace("e-", "e-x", 1))


def truncate(folder):
    path = folder / "base_7.data"
    path.write_text("\n".join(path.read_text().splitlines()[:30]) + "\n")


def remove(folder):
    (folder / "collector_3.data").unlink()


def non_finite(folder):
    path = folder / "collector_9.data"
    lines = path.read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:-1] + ["nan"])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, message", [(garble, "is not a row of numbers"), (truncate, "holds 29 rows, not 67"),
                                             (remove, "collector_3.data is missing"),
                                             (non_finite, "does not hold 5 finite numbers")])
def test_damaged_output_fails(reduced, tmp_path, damage, message):
    result = result_copy(reduced, tmp_path)
    damage(result.folder)
    with pytest.raises(IlisizeError, match=message):
        characterise.read(result)


def test_fewer_points_than_asked_fail(reduced, tmp_path):
    result = result_copy(reduced, tmp_path)
    result.figures["points"] = characterise.POINTS - 1
    with pytest.raises(IlisizeError, match=f"ran {characterise.POINTS - 1} of its {characterise.POINTS} points"):
        characterise.read(result)


def test_truncated_output_writes_no_table(tmp_path, monkeypatch):
    simulate = runner.run

    def run_and_truncate(job, root):
        result = simulate(job, root)
        truncate(result.folder)
        return result

    monkeypatch.setattr(runner, "run", run_and_truncate)
    with pytest.raises(IlisizeError, match="1 of 1 jobs failed, so no table was written.*base_7.data holds 29 rows"):
        characterise.characterise(tmp_path / "npn13g2.csv", tmp_path / "npn13g2.png", ["tt"], (4,), (1.2,), 1,
                                  root=tmp_path / "runs", progress=None)
    assert not (tmp_path / "npn13g2.csv").exists() and not (tmp_path / "npn13g2.png").exists()


def test_failing_ngspice_run_writes_no_table(tmp_path):
    with pytest.raises(IlisizeError, match="1 of 1 jobs failed, so no table was written.*no such device"):
        characterise.characterise(tmp_path / "npn13g2.csv", None, ["tt"], (4,), (1.2,), 1, root=tmp_path / "runs",
                                  progress=None, deck="tests/cases/characterise_fails.sp")
    assert not (tmp_path / "npn13g2.csv").exists()


def test_missing_kit_model_file_writes_no_table(tmp_path, monkeypatch):
    # a kit with every ngspice model file but the HBT model card, which cornerHBT.lib includes
    source = kit.root() / "libs.tech/ngspice"
    target = tmp_path / "kit" / kit.KIT / "libs.tech/ngspice"
    (target / "models").mkdir(parents=True)
    os.symlink(source / ".spiceinit", target / ".spiceinit")
    os.symlink(source / "osdi", target / "osdi")
    for path in (source / "models").iterdir():
        if path.name != "sg13g2_hbt_mod.lib":
            shutil.copy(path, target / "models")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(IlisizeError, match="Could not find include file sg13g2_hbt_mod.lib"):
        characterise.characterise(tmp_path / "npn13g2.csv", None, ["tt"], (4,), (1.2,), 1, root=tmp_path / "runs",
                                  progress=None)
    assert not (tmp_path / "npn13g2.csv").exists()


def test_unknown_corner_fails_before_any_run():
    with pytest.raises(IlisizeError, match="corner nocorner is not in"):
        characterise.jobs(["nocorner"])
