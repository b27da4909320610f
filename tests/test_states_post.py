import cmath
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from post_scripts import assert_fails_with

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/states_post.py"

specification = importlib.util.spec_from_file_location("states_post", SCRIPT)
post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(post)


def ideal(sense=1, level_db=0.0):
    magnitude = 10 ** (level_db / 20)
    return [magnitude * cmath.exp(sense * 1j * math.radians(22.5 * state)) for state in range(16)]


def with_phase_rms(target_deg, level_db=0.0):
    # turning states 1 to 15 by the same angle x gives an RMS error of x * sqrt(15/16)
    turn = cmath.exp(1j * math.radians(target_deg / math.sqrt(15 / 16)))
    gains = ideal(level_db=level_db)
    return [gains[0]] + [gain * turn for gain in gains[1:]]


def with_gain_rms(target_db, level_db=0.0):
    # alternate states at +d and -d dB have a mean of 0 dB and an RMS error of d
    return [gain * 10 ** ((target_db if state % 2 else -target_db) / 20) for state, gain in enumerate(ideal(level_db=level_db))]


def ideal_codes():
    return [ideal(level_db=-2 * code) for code in range(16)]


def data_text(gains, currents=None):
    if currents is None:
        lines = [" state gain_real gain_imag"]
        lines += [f" {state:.12e} {gain.real:.12e} {gain.imag:.12e}" for state, gain in enumerate(gains)]
    else:
        lines = [" state gain_real gain_imag supply_ma"]
        lines += [f" {state:.12e} {gain.real:.12e} {gain.imag:.12e} {current:.12e}"
                  for state, (gain, current) in enumerate(zip(gains, currents))]
    return "\n".join(lines) + "\n"


def write(folder, gains, currents):
    (folder / "states.dat").write_text(data_text(gains, currents))


def write_range(folder, codes):
    (folder / "range.dat").write_text(data_text([gain for gains in codes for gain in gains]))


def run_script(folder, *arguments):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_ideal_rising_set_reads_no_error():
    gains = ideal()
    assert post.phase_rms_deg(gains) == pytest.approx(0, abs=1e-9)
    assert post.gain_rms_db(gains) == pytest.approx(0, abs=1e-9)


def test_falling_set_reads_the_reversed_sense():
    # e_k is -45k wrapped, so each group of eight holds 0, 45, 90, 135, 180, 135, 90, 45 degrees
    # RMS = sqrt(2 * (0 + 2 * 45**2 + 2 * 90**2 + 2 * 135**2 + 180**2) / 16) = sqrt(11137.5) = 105.53 deg
    assert post.phase_rms_deg(ideal(sense=-1)) == pytest.approx(105.53, abs=0.01)


def test_one_state_low_reads_its_rms_gain_error():
    # 15 states at 0 dB and one at -0.5 dB have a mean of -0.03125 dB
    # RMS = sqrt((15 * 0.03125**2 + 0.46875**2) / 16) = sqrt(0.234375 / 16) = 0.1210 dB
    gains = ideal()
    gains[5] *= 10 ** (-0.5 / 20)
    assert post.gain_rms_db(gains) == pytest.approx(0.1210, abs=1e-4)
    assert post.phase_rms_deg(gains) == pytest.approx(0, abs=1e-9)


def test_phase_error_wraps_into_half_open_range():
    assert post.wrap_deg(180) == 180
    assert post.wrap_deg(-180) == 180
    assert post.wrap_deg(181) == pytest.approx(-179)
    assert post.wrap_deg(-517.5) == pytest.approx(-157.5)


@pytest.mark.parametrize("gains", [[1.0, 0.5], [0.5, 1.0]])
def test_peak_gain_picks_the_least_of_two_states_in_either_order(gains):
    assert post.peak_gain_db(gains) == pytest.approx(20 * math.log10(0.5))


@pytest.mark.parametrize("low_state", [3, 12])
def test_peak_gain_picks_the_least_phase_state(low_state):
    gains = ideal(level_db=2.0)
    gains[low_state] *= 10 ** (-1.5 / 20)
    assert post.peak_gain_db(gains) == pytest.approx(0.5)


@pytest.mark.parametrize("build, measure", [(with_phase_rms, post.phase_rms_deg), (with_gain_rms, post.gain_rms_db)])
@pytest.mark.parametrize("target", [5.994, 6.006, 0.999, 1.001])
def test_built_sets_read_their_target(build, measure, target):
    assert measure(build(target, level_db=-10)) == pytest.approx(target)


@pytest.mark.parametrize("build, limit", [(with_phase_rms, 6.0), (with_gain_rms, 1.0)])
def test_code_just_past_a_limit_ends_the_control_range(build, limit):
    codes = ideal_codes()
    codes[5] = build(limit * 1.001, level_db=-10)
    assert post.control_range_db(codes, 6.0, 1.0) == pytest.approx(8.0)


@pytest.mark.parametrize("build, limit", [(with_phase_rms, 6.0), (with_gain_rms, 1.0)])
def test_code_just_inside_a_limit_keeps_the_control_range(build, limit):
    codes = ideal_codes()
    codes[5] = build(limit * 0.999, level_db=-10)
    assert post.control_range_db(codes, 6.0, 1.0) == pytest.approx(30.0)


def test_control_range_of_a_bench_that_stopped_at_the_first_miss():
    codes = ideal_codes()
    codes[5] = with_phase_rms(6.01, level_db=-10)
    assert post.control_range_db(codes[:6], 6.0, 1.0) == pytest.approx(8.0)


def test_bench_that_stopped_at_a_code_that_meets_both_limits_fails():
    with pytest.raises(post.DataError, match="stopped after code 5"):
        post.control_range_db(ideal_codes()[:6], 6.0, 1.0)


def test_control_range_is_zero_when_code_zero_fails():
    codes = ideal_codes()
    codes[0] = with_phase_rms(6.01)
    assert post.control_range_db(codes, 6.0, 1.0) == 0.0


def test_supply_picks_the_largest_state():
    assert post.supply_ma([9.0, 11.5, 10.0]) == 11.5
    assert post.supply_ma([11.5, 9.0, 10.0]) == 11.5


def test_limits_come_from_the_rows():
    assert post.limits(ROOT / "signoff/vector_modulator.limits.toml") == (6.0, 1.0)


def test_states_script_prints_the_figures(tmp_path):
    gains = with_gain_rms(0.5, level_db=3.0)
    currents = [10.0] * 16
    currents[7] = 12.25
    write(tmp_path, gains, currents)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    # alternate states at 3.5 and 2.5 dB
    assert figures(done) == pytest.approx({"phase_rms_deg": 0, "gain_rms_db": 0.5, "peak_gain_db": 2.5, "supply_ma": 12.25})


def test_range_script_prints_the_range_of_all_codes(tmp_path):
    write_range(tmp_path, ideal_codes())
    done = run_script(tmp_path, "range")
    assert done.returncode == 0, done.stderr
    assert figures(done) == pytest.approx({"control_range_db": 30})


def test_range_script_reads_a_run_that_stopped_early(tmp_path):
    codes = ideal_codes()
    codes[3] = with_gain_rms(1.01, level_db=-6)
    write_range(tmp_path, codes[:4])
    done = run_script(tmp_path, "range")
    assert done.returncode == 0, done.stderr
    assert figures(done) == pytest.approx({"control_range_db": 4})


def test_range_script_refuses_a_run_that_stopped_at_a_code_that_meets_both(tmp_path):
    write_range(tmp_path, ideal_codes()[:4])
    assert_fails_with(run_script(tmp_path, "range"), "stopped after code 3, which meets both limits")


@pytest.mark.parametrize("count", [15, 17, 32])
def test_states_file_of_other_than_16_states_fails(tmp_path, count):
    gains = (ideal() * 2)[:count]
    write(tmp_path, gains, [10.0] * count)
    assert_fails_with(run_script(tmp_path), f"holds {count} states, not the 16 phase states of the top code")


def cut(text):
    lines = text.splitlines(keepends=True)
    lines[10] = lines[10][:30] + "\n"
    return "".join(lines)


def not_a_number(text):
    lines = text.splitlines(keepends=True)
    lines[10] = " ".join(lines[10].split()[:2] + ["nan", "10.0"]) + "\n"
    return "".join(lines)


def out_of_order(text):
    lines = text.splitlines(keepends=True)
    lines[10], lines[11] = lines[11], lines[10]
    return "".join(lines)


@pytest.mark.parametrize("change, cause", [
    (None, "states.dat can't be read"),
    (lambda text: "", "states.dat is empty"),
    (lambda text: text.splitlines(keepends=True)[0], "holds 0 states"),
    (cut, "line 11 is not state 9"),
    (not_a_number, "line 11 is not state 9"),
    (out_of_order, "line 11 is not state 9"),
    (lambda text: text.replace("gain_imag", "gain_phase"), "does not start with the header"),
    (lambda text: text.replace(" supply_ma", ""), "does not start with the header"),
])
def test_bad_states_file_fails_with_its_cause(tmp_path, change, cause):
    text = data_text(ideal(), [10.0] * 16)
    if change:
        (tmp_path / "states.dat").write_text(change(text))
    assert_fails_with(run_script(tmp_path), cause)


def short(text):
    return "".join(text.splitlines(keepends=True)[:200])


def range_cut(text):
    lines = text.splitlines(keepends=True)
    lines[40] = lines[40][:30] + "\n"
    return "".join(lines)


@pytest.mark.parametrize("change, cause", [
    (None, "range.dat can't be read"),
    (lambda text: "", "range.dat is empty"),
    (lambda text: text.splitlines(keepends=True)[0], "holds 0 states, not whole amplitude codes"),
    (short, "holds 199 states, not whole amplitude codes"),
    (range_cut, "line 41 is not state 39"),
    (lambda text: text + text.splitlines(keepends=True)[-1], "line 258 is not state 256"),
    (lambda text: text.replace(" state", " index", 1), "does not start with the header"),
])
def test_bad_range_file_fails_with_its_cause(tmp_path, change, cause):
    text = data_text([gain for gains in ideal_codes() for gain in gains])
    if change:
        (tmp_path / "range.dat").write_text(change(text))
    assert_fails_with(run_script(tmp_path, "range"), cause)


@pytest.mark.parametrize("arguments, name", [((), "states.dat"), (("range",), "range.dat")])
def test_zero_gain_fails(tmp_path, arguments, name):
    gains = ideal()
    gains[7] = 0j
    if arguments:
        write_range(tmp_path, [gains])
    else:
        write(tmp_path, gains, [10.0] * 16)
    assert_fails_with(run_script(tmp_path, *arguments), "state 7 has zero gain")


def test_unknown_arguments_fail(tmp_path):
    assert_fails_with(run_script(tmp_path, "ranges"), "unknown arguments 'ranges'")
