import cmath
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from post_scripts import STAND_IN_TABLE, assert_fails_with, bench_with_table

from ilisize import kit, runner, table

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/compression_post.py"


def load(name):
    # compression_post imports transition_post from its own folder, as it does when signoff runs it
    specification = importlib.util.spec_from_file_location(name, ROOT / f"benches/{name}.py")
    module = importlib.util.module_from_spec(specification)
    sys.modules[name] = module
    specification.loader.exec_module(module)
    return module


load("transition_post")
post = load("compression_post")

PERIOD = 1 / 60e9
SAMPLES = 32
PERIODS = 10
GAIN = 1.6 * cmath.exp(-1j * math.radians(70))


def amplitude(power_dbm):
    return math.sqrt(2 * 100 * 1e-3 * 10 ** (power_dbm / 10))


def block(power_dbm, compression_db, drift_db=0.0):
    """One level's rows, with the gain compression_db below GAIN and drift_db more in the second half."""
    rows = []
    for index in range(PERIODS * SAMPLES + 1):
        time = (10 * SAMPLES + index) * PERIOD / SAMPLES
        carrier = amplitude(power_dbm) * cmath.exp(2j * math.pi * 60e9 * time)
        loss = compression_db + (drift_db if index >= PERIODS * SAMPLES / 2 else 0)
        rows.append((time, carrier.real, (GAIN * 10 ** (-loss / 20) * carrier).real))
    return rows


def data_text(levels):
    lines = []
    for power_dbm, compression_db, *drift in levels:
        lines.append(" time input output")
        lines += [f" {time:.12e} {value:.12e} {output:.12e}" for time, value, output in block(power_dbm, compression_db, *drift)]
    return "\n".join(lines) + "\n"


def run_script(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def ip1db(folder, levels):
    (folder / "compression.dat").write_text(data_text(levels))
    done = run_script(folder)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert figures["small_signal_gain_db"] == pytest.approx(20 * math.log10(abs(GAIN)), abs=1e-6)
    return figures["ip1db_dbm"]


def test_power_is_that_of_the_differential_voltage_into_100_ohm():
    # 0.1 V peak across 100 ohm is 0.1^2 / 200 = 50 uW, -13.01 dBm
    assert post.power_dbm(0.1) == pytest.approx(-13.0103, abs=1e-4)


def test_level_reads_power_and_gain():
    times, inputs, outputs = (list(column) for column in zip(*block(-20, 0.25)))
    power, gain, first_half, second_half = post.level(times, inputs, outputs, "level")
    assert power == pytest.approx(-20, abs=1e-9)
    for value in (gain, first_half, second_half):
        assert value == pytest.approx(20 * math.log10(abs(GAIN)) - 0.25, abs=1e-9)


def test_compression_point_is_interpolated_between_levels(folder):
    # 0.5 dB at -20 dBm and 1.5 dB at -10 dBm put 1 dB halfway, at -15 dBm
    assert ip1db(folder, [(-40, 0), (-35, 0.01), (-20, 0.5), (-10, 1.5)]) == pytest.approx(-15.0, abs=1e-4)


@pytest.mark.parametrize("compression_db, expected", [(1.01, -15.01), (0.99, -14.99)])
def test_figure_just_past_and_just_inside_the_row(folder, compression_db, expected):
    # the level at -15 dBm holds the 1 dB point, and the next one is 1 dB more compressed per dBm
    levels = [(-40, 0), (-35, 0), (-16, compression_db - 1), (-15, compression_db), (-14, compression_db + 1)]
    assert ip1db(folder, levels) == pytest.approx(expected, abs=1e-4)


def test_level_just_past_1_db_is_the_crossing(folder):
    # 1.001 dB at -12 dBm crosses there, and the later recovery does not move it
    figure = ip1db(folder, [(-40, 0), (-35, 0), (-13, 0.5), (-12, 1.001), (-11, 0.2)])
    assert figure == pytest.approx(-13 + 0.5 / 0.501, abs=1e-4)
    assert figure < -12


def test_level_just_inside_1_db_is_not_the_crossing(folder):
    # 0.999 dB at -12 dBm does not cross, so 1 dB lies between -12 and -11 dBm
    figure = ip1db(folder, [(-40, 0), (-35, 0), (-13, 0.5), (-12, 0.999), (-11, 1.5)])
    assert figure == pytest.approx(-12 + 0.001 / 0.501, abs=1e-4)
    assert figure > -12


def test_gain_that_never_falls_1_db_fails():
    levels = [(-40, 0, 0, 0), (-35, 0, 0, 0), (-10, -0.999, -0.999, -0.999)]
    with pytest.raises(post.DataError, match="stays within 1 dB of its small-signal value up to -10.00 dBm"):
        post.ip1db_dbm(levels)


@pytest.mark.parametrize("step_db", [0.06, -0.06])
def test_sweep_that_starts_out_of_small_signal_fails(step_db):
    levels = [(-40, 0, 0, 0), (-35, -step_db, -step_db, -step_db), (-10, -2, -2, -2)]
    with pytest.raises(post.DataError, match="first level is not small-signal"):
        post.ip1db_dbm(levels)


def test_unsettled_level_fails(folder):
    (folder / "compression.dat").write_text(data_text([(-40, 0), (-35, 0), (-20, 0.5, 0.06), (-10, 1.5)]))
    done = run_script(folder)
    assert done.returncode != 0
    assert "the gain at -20.00 dBm moves -0.060 dB between the halves of its record" in done.stderr


def test_falling_levels_fail():
    levels = [(-40, 0, 0, 0), (-35, 0, 0, 0), (-36, -2, -2, -2)]
    with pytest.raises(post.DataError, match="do not rise"):
        post.ip1db_dbm(levels)


def garbled(text):
    lines = text.splitlines(keepends=True)
    lines[400] = " 1.0e-10 0.0 -\n"
    return "".join(lines)


def empty_level(text):
    lines = text.splitlines(keepends=True)
    return "".join(lines[:322] + [" time input output\n"] + lines[322:])


@pytest.mark.parametrize("change, cause", [
    (None, "compression.dat can't be read"),
    (lambda text: "", "compression.dat is empty"),
    (lambda text: text.replace("input", "drive", 1), "does not start with the header time input output"),
    (garbled, "line 401 is not 3 finite numbers"),
    (lambda text: text.replace(text.splitlines()[700], " 1 2 nan", 1), "line 701 is not 3 finite numbers"),
    (empty_level, "level 2 holds no time points"),
    (lambda text: "".join(text.splitlines(keepends=True)[:1000]), "level 4 holds less than two carrier periods"),
])
def test_bad_data_file_fails_with_its_cause(folder, change, cause):
    text = data_text([(-40, 0), (-35, 0), (-20, 0.5), (-10, 1.5)])
    if change:
        (folder / "compression.dat").write_text(change(text))
    done = run_script(folder)
    assert_fails_with(done, cause)


def stand_in_fundamental(cubic, power_dbm):
    """Fundamental of the stand-in's output at state 0 of the stand-in table, in codes times the I input. The I path compresses
    as v - cubic v^3, whose fundamental for v = A cos wt is (1 - 0.75 cubic A^2) of its small-signal gain, and the Q
    input, j times the I input, passes uncompressed."""
    sign_i, code_i, sign_q, code_q = table.read(STAND_IN_TABLE)[0][3:]
    return ((1 - 2 * sign_i) * code_i * (1 - 0.75 * cubic * amplitude(power_dbm) ** 2)
            + 1j * (1 - 2 * sign_q) * code_q)


def stand_in_compression_db(cubic, power_dbm):
    """Compression of the stand-in with cubic in place of its 10, against its gain at -40 dBm."""
    return -20 * math.log10(abs(stand_in_fundamental(cubic, power_dbm)) / abs(stand_in_fundamental(cubic, -40)))


# Bounds of the stand-in's small-signal gain and figure against the hand calculation at each number of points a
# carrier period. The Gear integration reads every level about 0.03 dB low at 32 points, and the small-signal gain
# 0.014 dB and the figure 0.052 dB low at 24, the committed setting (design document, section Transient benches).
STAND_IN_BOUNDS = {32: {"gain_db": 0.01, "ip1db_db": 0.05}, 24: {"gain_db": 0.02, "ip1db_db": 0.08}}


def stand_in_deck(points, folder):
    return bench_with_table(Path("benches/compression.sp"), folder, None if points == 24 else points)


@pytest.mark.parametrize("points", sorted(STAND_IN_BOUNDS))
def test_stand_in_compresses_as_its_cubic(tmp_path, points):
    # tests/cases/vector_modulator_transient.spice gives the I path 40 mS / 127 a code * (1 - 10 v^2) v, and state 0 of
    # the stand-in table is the I code +124 and the Q code -1. The fundamental is 124 (1 - 7.5 A^2) - j1 codes, which falls
    # 1 dB below its gain at -40 dBm at A^2 = 0.014519, 72.6 uW, -11.391 dBm.
    # The bench steps in 1 dB and interpolates between -12 dBm (0.862 dB) and -11 dBm (1.100 dB), which reads -11.42 dBm.
    def compression_db(power_dbm):
        return stand_in_compression_db(10, power_dbm)

    interpolated = -12 + (1 - compression_db(-12)) / (compression_db(-11) - compression_db(-12))
    assert interpolated == pytest.approx(-11.42, abs=0.005)
    # 2 * 40 mS * 25 ohm against 20 fF at 60 GHz gives 1.9314 - j0.3641 at 127 codes, as in the states bench test,
    # and |124 - j1| codes of it is 5.660 dB
    side = 1 / (1 / 50 + 1 / 50 + 2j * math.pi * 60e9 * 20e-15)
    small_signal_db = 20 * math.log10(abs(2 * side * 40e-3 / 127 * stand_in_fundamental(10, -40)))
    assert small_signal_db == pytest.approx(5.660, abs=1e-3)
    job = runner.Job(f"compression_stand_in_{points}", stand_in_deck(points, tmp_path),
                     Path("tests/cases/vector_modulator_transient.spice"), kit.corners()["tt"],
                     figures=("ip1db_dbm", "small_signal_gain_db"), post="python3 benches/compression_post.py")
    result = runner.run(job)
    bounds = STAND_IN_BOUNDS[points]
    assert result.figures["small_signal_gain_db"] == pytest.approx(small_signal_db, abs=bounds["gain_db"])
    assert result.figures["ip1db_dbm"] == pytest.approx(interpolated, abs=bounds["ip1db_db"])
    assert result.figures["ip1db_dbm"] == pytest.approx(-11.391, abs=0.1)
    # -11 dBm is the first level compressed by more than 1.02 dB, so the sweep ends there
    assert len(post.read(result.folder / "compression.dat")) == 6


@pytest.mark.parametrize("points", sorted(STAND_IN_BOUNDS))
@pytest.mark.parametrize("cubic, levels", [(11.6, 6), (11.85, 5)])
def test_sweep_ends_after_the_first_level_past_1_02_db(folder, cubic, levels, points):
    # At -12 dBm the stand-in with cubic 11.6 is compressed by 1.008 dB, which ends no sweep, and with 11.85
    # by 1.031 dB, which does. Both cross 1 dB there, so the figure is the same with or without -11 dBm.
    # The figure is held to the bounds of the test above.
    compression_12 = stand_in_compression_db(cubic, -12)
    assert (compression_12 > 1.02) == (levels == 5)
    assert 1 < compression_12 < 1.04
    netlist = folder / "stand_in.spice"
    text = (ROOT / "tests/cases/vector_modulator_transient.spice").read_text()
    assert text.count("(1 - 10 * v(INIP, ININ) * v(INIP, ININ))") == 1
    netlist.write_text(text.replace("(1 - 10 * v(INIP, ININ)", f"(1 - {cubic} * v(INIP, ININ)"))
    job = runner.Job("compression_stop", stand_in_deck(points, folder), netlist, kit.corners()["tt"],
                     figures=("ip1db_dbm",), post="python3 benches/compression_post.py")
    result = runner.run(job, root=folder / "runs")
    assert len(post.read(result.folder / "compression.dat")) == levels
    compression_13 = stand_in_compression_db(cubic, -13)
    expected = -13 + (1 - compression_13) / (compression_12 - compression_13)
    assert result.figures["ip1db_dbm"] == pytest.approx(expected, abs=STAND_IN_BOUNDS[points]["ip1db_db"])
