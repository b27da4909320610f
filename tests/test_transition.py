import cmath
import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from post_scripts import assert_fails_with

from ilisize import kit, runner

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/transition_post.py"

specification = importlib.util.spec_from_file_location("transition_post", SCRIPT)
post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(post)

PERIOD = 1 / 60e9
SAMPLES = 32
PERIODS = 120
# the control step is centred on the middle of period 10, so period 10 mixes both states
MIDPOINT = 10.5 * PERIOD
FINAL = 0.03 * cmath.exp(1j * math.radians(22.5))


@pytest.fixture
def folder(request):
    # data files stay under build/, as every waveform of the project does
    path = ROOT / "build/tests" / request.node.path.stem / request.node.name
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


def waveform(hold_periods, excursion=1, initial=-FINAL, periods=PERIODS):
    """Rows of a step that holds FINAL times excursion until the end of period hold_periods - 1."""
    rows = []
    for index in range(periods * SAMPLES + 1):
        time = index * PERIOD / SAMPLES
        control = min(1.0, max(0.0, (time - MIDPOINT) / 20e-12 + 0.5))
        if time < MIDPOINT:
            amplitude = initial
        elif time < hold_periods * PERIOD:
            amplitude = FINAL * excursion
        else:
            amplitude = FINAL
        rows.append((time, control, (amplitude * cmath.exp(2j * math.pi * 60e9 * time)).real))
    return rows


def data_text(rows):
    lines = [" time control output"] + [f" {time:.12e} {control:.12e} {output:.12e}" for time, control, output in rows]
    return "\n".join(lines) + "\n"


def write(folder, first, second):
    (folder / "transition_0_8.dat").write_text(data_text(first))
    (folder / "transition_0_4.dat").write_text(data_text(second))


def run_script(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def settle_ns(rows, path="data"):
    times, control, output = (list(column) for column in zip(*rows))
    windows = post.periods(times, output, post.samples_per_period(times))
    return 1e9 * post.settle_time(windows, post.midpoint(times, control), path)


def test_carrier_reads_amplitude_and_phase():
    times = [index * PERIOD / SAMPLES for index in range(SAMPLES)]
    values = [0.2 * math.cos(2 * math.pi * 60e9 * time + math.radians(30)) for time in times]
    assert post.carrier(times, values) == pytest.approx(0.2 * cmath.exp(1j * math.radians(30)))


def test_midpoint_is_interpolated():
    times, control, _ = zip(*waveform(40))
    assert post.midpoint(times, control) == pytest.approx(MIDPOINT, abs=1e-16)


@pytest.mark.parametrize("excursion", [cmath.exp(1j * math.radians(6.01)), cmath.exp(-1j * math.radians(6.01)),
                                       10 ** (1.01 / 20), 10 ** (-1.01 / 20)])
def test_excursion_just_past_a_limit_counts(excursion):
    # the last period outside ends at 40 periods, 29.5 periods after the midpoint
    assert settle_ns(waveform(40, excursion)) == pytest.approx(1e9 * 29.5 * PERIOD, abs=1e-6)


@pytest.mark.parametrize("excursion", [cmath.exp(1j * math.radians(5.99)), cmath.exp(-1j * math.radians(5.99)),
                                       10 ** (0.99 / 20), 10 ** (-0.99 / 20)])
def test_excursion_just_inside_the_limits_does_not_count(excursion):
    # only the period that holds the step is outside, and it ends half a period after the midpoint
    assert settle_ns(waveform(40, excursion)) == pytest.approx(1e9 * 0.5 * PERIOD, abs=1e-6)


@pytest.mark.parametrize("first, second", [(40, 70), (70, 40)])
def test_script_prints_the_worst_step_in_either_order(folder, first, second):
    excursion = 10 ** (-2 / 20)
    write(folder, waveform(first, excursion), waveform(second, excursion))
    done = run_script(folder)
    assert done.returncode == 0, done.stderr
    found = figures(done)
    assert found["settle_0_to_8_ns"] == pytest.approx(1e9 * (first - 10.5) * PERIOD, abs=1e-4)
    assert found["settle_0_to_4_ns"] == pytest.approx(1e9 * (second - 10.5) * PERIOD, abs=1e-4)
    assert found["settle_ns"] == pytest.approx(1e9 * 59.5 * PERIOD, abs=1e-4)


def test_output_still_moving_at_the_end_fails():
    with pytest.raises(post.DataError, match="still settling in the last 10 carrier periods"):
        settle_ns(waveform(PERIODS - 5, 10 ** (-2 / 20)))


def test_output_that_never_moves_fails():
    with pytest.raises(post.DataError, match="never leaves 6 deg and 1 dB"):
        settle_ns(waveform(40, initial=FINAL))


def uneven(text):
    lines = text.splitlines(keepends=True)
    fields = lines[100].split()
    lines[100] = " ".join([f"{float(fields[0]) * 1.01:.12e}"] + fields[1:]) + "\n"
    return "".join(lines)


def garbled(text):
    lines = text.splitlines(keepends=True)
    lines[500] = " 1.0e-10 0.0 -\n"
    return "".join(lines)


def not_a_number(text):
    lines = text.splitlines(keepends=True)
    lines[600] = " ".join(lines[600].split()[:2] + ["nan"]) + "\n"
    return "".join(lines)


@pytest.mark.parametrize("change, cause", [
    (None, "transition_0_8.dat can't be read"),
    (lambda text: "", "transition_0_8.dat is empty"),
    (lambda text: text.splitlines()[0] + "\n", "holds 0 time points"),
    (garbled, "line 501 is not 3 finite numbers"),
    (not_a_number, "line 601 is not 3 finite numbers"),
    (uneven, "not on a uniform rising time grid"),
    (lambda text: text.replace("control", "step", 1), "does not start with the header time control output"),
    (lambda text: "".join(text.splitlines(keepends=True)[:300]), "control column does not step from 0 to 1"),
])
def test_bad_data_file_fails_with_its_cause(folder, change, cause):
    text = data_text(waveform(40, 10 ** (-2 / 20)))
    write(folder, waveform(40), waveform(40))
    if change:
        (folder / "transition_0_8.dat").write_text(change(text))
    else:
        (folder / "transition_0_8.dat").unlink()
    done = run_script(folder)
    assert_fails_with(done, cause)


def test_grid_without_whole_periods_fails():
    times = [index * PERIOD / 30.5 for index in range(200)]
    with pytest.raises(post.DataError, match="30.5000 samples per carrier period"):
        post.samples_per_period(times)


def test_stand_in_settles_as_its_control_filters():
    # tests/cases/vector_modulator_transient.spice filters the signs with 100 ps and the codes with 200 ps.
    # 0 to 8 turns the I sign, so the output is 1 - 2u with u = exp(-t / 100 ps), and it is within
    # 1 dB once 1 - 2u >= 10^(-1/20) = 0.891251, u <= 0.054375, t = 100 ps * ln(18.3909) = 0.2912 ns.
    # 0 to 4 hands the code from I to Q, so the output is u + j(1 - u) with u = exp(-t / 200 ps), and it is
    # within 6 deg once u / (1 - u) <= tan(6 deg) = 0.105104, u <= 0.095108, t = 200 ps * ln(10.5143) = 0.4705 ns.
    # Its magnitude is within 1 dB earlier, at u <= 0.1163. Each figure is read to within half a period.
    job = runner.Job("transition_stand_in", Path("benches/transition.sp"), Path("tests/cases/vector_modulator_transient.spice"),
                     kit.corners()["tt"], figures=("settle_ns", "settle_0_to_8_ns", "settle_0_to_4_ns"),
                     post="python3 benches/transition_post.py")
    result = runner.run(job)
    assert result.figures["settle_0_to_8_ns"] == pytest.approx(0.2912, abs=0.012)
    assert result.figures["settle_0_to_4_ns"] == pytest.approx(0.4705, abs=0.012)
    assert result.figures["settle_ns"] == result.figures["settle_0_to_4_ns"]
