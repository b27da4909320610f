import cmath
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from post_scripts import assert_fails_with, bench_with_table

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
# 20 mV peak of sin(2 pi f t), as the bench drives the I input
INPUT = -0.02j
GAIN = FINAL / INPUT
# the output is within 1 dB of its final value once 0.9 exp(-t / tau) <= 1 - 10^(-1/20)
SETTLE_TAUS = math.log(0.9 / (1 - 10 ** (-1 / 20)))


def rows_of(amplitude, periods=PERIODS, samples=SAMPLES):
    """Rows of a record whose output carrier is amplitude(time) times FINAL."""
    rows = []
    for index in range(periods * samples + 1):
        time = index * PERIOD / samples
        control = min(1.0, max(0.0, (time - MIDPOINT) / 20e-12 + 0.5))
        rotation = cmath.exp(2j * math.pi * 60e9 * time)
        rows.append((time, control, (INPUT * rotation).real, (FINAL * amplitude(time) * rotation).real))
    return rows


def waveform(hold_periods, excursion=1, initial=-1, periods=PERIODS):
    """A step that holds FINAL times excursion until the end of period hold_periods - 1."""
    def amplitude(time):
        if time < MIDPOINT:
            return initial
        return excursion if time < hold_periods * PERIOD else 1
    return rows_of(amplitude, periods)


def exponential(tau, periods, samples=SAMPLES):
    """An output that follows 1 - 0.9 exp(-t / tau) from the midpoint of the control step."""
    return rows_of(lambda time: 0.1 if time < MIDPOINT else 1 - 0.9 * math.exp(-(time - MIDPOINT) / tau), periods, samples)


def data_text(rows):
    lines = [" time control input output"]
    lines += [f" {time:.12e} {control:.12e} {value:.12e} {output:.12e}" for time, control, value, output in rows]
    return "\n".join(lines) + "\n"


def gain_text(gain=GAIN):
    return f" frequency gain_real gain_imag\n 6.000000000000e+10 {gain.real:.12e} {gain.imag:.12e}\n"


def write(folder, first, second, gain=GAIN):
    for target, rows in ((8, first), (4, second)):
        (folder / f"transition_0_{target}.dat").write_text(data_text(rows))
        (folder / f"transition_0_{target}_gain.dat").write_text(gain_text(gain))


def run_script(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def settle_ns(rows, gain=GAIN, path="data"):
    times, control, inputs, output = (list(column) for column in zip(*rows))
    samples = post.samples_per_period(times)
    final = post.final_value(times, inputs, gain, samples)
    return 1e9 * post.settle_time(post.periods(times, output, samples), final, post.midpoint(times, control), path)


def test_carrier_reads_amplitude_and_phase():
    times = [index * PERIOD / SAMPLES for index in range(SAMPLES)]
    values = [0.2 * math.cos(2 * math.pi * 60e9 * time + math.radians(30)) for time in times]
    assert post.carrier(times, values) == pytest.approx(0.2 * cmath.exp(1j * math.radians(30)))


def test_windows_are_one_period_long_and_one_sample_apart():
    times = [index * PERIOD / SAMPLES for index in range(3 * SAMPLES)]
    values = [0.2 * math.cos(2 * math.pi * 60e9 * time + math.radians(30)) for time in times]
    windows = post.periods(times, values, SAMPLES)
    assert len(windows) == 2 * SAMPLES + 1
    assert windows[0][0] == pytest.approx(PERIOD)
    assert windows[-1][0] == pytest.approx(3 * PERIOD)
    for _, amplitude in windows:
        assert amplitude == pytest.approx(0.2 * cmath.exp(1j * math.radians(30)))


def test_final_value_is_the_ac_gain_times_the_input_carrier():
    times, _, inputs, _ = (list(column) for column in zip(*waveform(40)))
    assert post.final_value(times, inputs, GAIN, SAMPLES) == pytest.approx(FINAL)


def test_midpoint_is_interpolated():
    times, control, _, _ = zip(*waveform(40))
    assert post.midpoint(times, control) == pytest.approx(MIDPOINT, abs=1e-16)


@pytest.mark.parametrize("excursion", [cmath.exp(1j * math.radians(6.01)), cmath.exp(-1j * math.radians(6.01)),
                                       10 ** (1.01 / 20), 10 ** (-1.01 / 20)])
def test_excursion_just_past_a_limit_counts(excursion):
    # the last window wholly inside the excursion ends at 40 periods, 29.5 periods after the midpoint
    assert settle_ns(waveform(40, excursion)) == pytest.approx(1e9 * 29.5 * PERIOD, abs=1e-6)


@pytest.mark.parametrize("excursion", [cmath.exp(1j * math.radians(5.99)), cmath.exp(-1j * math.radians(5.99)),
                                       10 ** (0.99 / 20), 10 ** (-0.99 / 20)])
def test_excursion_just_inside_the_limits_does_not_count(excursion):
    # only the windows that hold the step are outside, and the last of them ends within a period of the midpoint
    assert 0 < settle_ns(waveform(40, excursion)) <= 1e9 * PERIOD


@pytest.mark.parametrize("first, second", [(40, 70), (70, 40)])
def test_script_prints_the_worst_step_in_either_order(folder, first, second):
    excursion = 10 ** (-1.01 / 20)
    write(folder, waveform(first, excursion), waveform(second, excursion))
    done = run_script(folder)
    assert done.returncode == 0, done.stderr
    found = figures(done)
    assert found["settle_0_to_8_ns"] == pytest.approx(1e9 * (first - 10.5) * PERIOD, abs=1e-4)
    assert found["settle_0_to_4_ns"] == pytest.approx(1e9 * (second - 10.5) * PERIOD, abs=1e-4)
    assert found["settle_ns"] == pytest.approx(1e9 * 59.5 * PERIOD, abs=1e-4)
    for target in (8, 4):
        assert found[f"end_0_to_{target}_deg"] == pytest.approx(0, abs=1e-6)
        assert found[f"end_0_to_{target}_db"] == pytest.approx(0, abs=1e-6)


def test_slow_exponential_in_a_short_run_fails(folder):
    # 1 - 0.9 exp(-t / 10 ns) is still -12.1 dB from its final value at the end of a 2 ns run
    write(folder, exponential(10e-9, 120), waveform(40))
    assert_fails_with(run_script(folder), "transition_0_8.dat: the output is still")


def test_slow_exponential_inside_the_limits_but_still_moving_reads_its_settle_time(folder):
    # The run's last window is centred 29.8 ns after the step, where the output is 0.9 exp(-2.98) = 0.046 short of its
    # final value, -0.41 dB, and still moving. Against its own end it would read 18.0 ns, against the AC point it
    # reads 10 ns * ln(0.9 / 0.108749) = 21.13 ns.
    true_ns = 10 * SETTLE_TAUS
    write(folder, exponential(10e-9, 1800, samples=8), waveform(40))
    done = run_script(folder)
    assert done.returncode == 0, done.stderr
    found = figures(done)
    assert true_ns <= found["settle_0_to_8_ns"] <= true_ns + 1e9 * PERIOD
    middle = (1800 - 0.5) * PERIOD - MIDPOINT
    assert found["end_0_to_8_db"] == pytest.approx(20 * math.log10(1 - 0.9 * math.exp(-middle / 10e-9)), abs=1e-3)
    assert found["settle_ns"] == found["settle_0_to_8_ns"]


def test_fast_exponential_reads_its_settle_time_within_2_percent(folder):
    # The run ends 2.32 ns after the step, when the output is 0.9 exp(-2.32 / 0.473) = 0.0067 short.
    tau = 1e-9 / SETTLE_TAUS
    write(folder, waveform(40), exponential(tau, 150))
    done = run_script(folder)
    assert done.returncode == 0, done.stderr
    found = figures(done)
    assert found["settle_0_to_4_ns"] == pytest.approx(1.0, rel=0.02)
    assert found["settle_0_to_4_ns"] >= 1.0


@pytest.mark.parametrize("error_db, expected_ns", [(-0.5, 1.0), (0.5, math.log(0.9 / (1 - 10 ** (-0.5 / 20))) / SETTLE_TAUS)])
def test_later_reading_of_the_ac_point_and_the_end_of_the_run_is_taken(folder, error_db, expected_ns):
    # The output settles in 1 ns to its final value, and the AC point is 0.5 dB off it. 0.5 dB under, it would read
    # 0.82 ns, so the end of the run gives the time. 0.5 dB over, the output enters 1 dB of it only when it is
    # 0.5 dB short of its own end, 1.31 ns after the step, and that is the time.
    tau = 1e-9 / SETTLE_TAUS
    write(folder, waveform(40), exponential(tau, 600), gain=GAIN * 10 ** (error_db / 20))
    done = run_script(folder)
    assert done.returncode == 0, done.stderr
    found = figures(done)
    assert expected_ns <= found["settle_0_to_4_ns"] <= expected_ns + 1e9 * PERIOD
    assert found["end_0_to_4_db"] == pytest.approx(-error_db, abs=1e-3)


@pytest.mark.parametrize("excursion, cause", [
    (cmath.exp(1j * math.radians(6.01)), "output is still +6.01 deg"),
    (cmath.exp(-1j * math.radians(6.01)), "output is still -6.01 deg"),
    (10 ** (1.01 / 20), "deg and +1.010 dB from the final value of the AC point"),
    (10 ** (-1.01 / 20), "deg and -1.010 dB from the final value of the AC point"),
])
def test_output_beyond_the_limits_of_the_ac_point_at_the_end_fails(folder, excursion, cause):
    write(folder, waveform(PERIODS + 1, excursion), waveform(40))
    assert_fails_with(run_script(folder), cause)


@pytest.mark.parametrize("excursion", [cmath.exp(1j * math.radians(5.99)), cmath.exp(-1j * math.radians(5.99)),
                                       10 ** (0.99 / 20), 10 ** (-0.99 / 20)])
def test_output_just_inside_the_limits_of_the_ac_point_at_the_end_passes(excursion):
    # the output never reaches the AC final value, so it settles when the step's windows end
    assert 0 < settle_ns(waveform(PERIODS + 1, excursion)) <= 1e9 * PERIOD


def test_ac_point_of_the_initial_state_fails(folder):
    write(folder, waveform(40), waveform(40), gain=-GAIN)
    assert_fails_with(run_script(folder), "output is still +180.00 deg")


def test_output_that_never_moves_fails():
    with pytest.raises(post.DataError, match="never leaves 6 deg and 1 dB"):
        settle_ns(waveform(40, initial=1))


def test_output_that_settles_before_the_step_fails():
    rows = rows_of(lambda time: 10 ** (-2 / 20) if time < 5 * PERIOD else 1)
    with pytest.raises(post.DataError, match="reaches its final value before the control step"):
        settle_ns(rows)


def test_input_without_carrier_fails():
    rows = [(time, control, 0.0, output) for time, control, _, output in waveform(40)]
    with pytest.raises(post.DataError, match="the input has no carrier"):
        settle_ns(rows)


def uneven(text):
    lines = text.splitlines(keepends=True)
    fields = lines[100].split()
    lines[100] = " ".join([f"{float(fields[0]) * 1.01:.12e}"] + fields[1:]) + "\n"
    return "".join(lines)


def garbled(text):
    lines = text.splitlines(keepends=True)
    lines[500] = " 1.0e-10 0.0 0.0 -\n"
    return "".join(lines)


def not_a_number(text):
    lines = text.splitlines(keepends=True)
    lines[600] = " ".join(lines[600].split()[:3] + ["nan"]) + "\n"
    return "".join(lines)


@pytest.mark.parametrize("change, cause", [
    (None, "transition_0_8.dat can't be read"),
    (lambda text: "", "transition_0_8.dat is empty"),
    (lambda text: text.splitlines()[0] + "\n", "holds 0 time points"),
    (garbled, "line 501 is not 4 finite numbers"),
    (not_a_number, "line 601 is not 4 finite numbers"),
    (uneven, "not on a uniform rising time grid"),
    (lambda text: text.replace("control", "step", 1), "does not start with the header time control input output"),
    (lambda text: text.replace(" input", "", 1), "does not start with the header time control input output"),
    (lambda text: "".join(text.splitlines(keepends=True)[:300]), "control column does not step from 0 to 1"),
    (lambda text: "".join(text.splitlines(keepends=True)[:21]), "holds less than one carrier period"),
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


@pytest.mark.parametrize("change, cause", [
    (None, "transition_0_4_gain.dat can't be read"),
    (lambda text: "", "transition_0_4_gain.dat is empty"),
    (lambda text: text.splitlines()[0] + "\n", "holds 0 points, not the one AC point"),
    (lambda text: text + text.splitlines()[1] + "\n", "holds 2 points, not the one AC point"),
    (lambda text: text.replace("gain_imag", "gain", 1), "does not start with the header frequency gain_real gain_imag"),
    (lambda text: text.replace("6.000000000000e+10", "5.700000000000e+10"), "line 2 is not 60 GHz and two finite numbers"),
    (lambda text: text.rsplit(" ", 1)[0] + " nan\n", "line 2 is not 60 GHz and two finite numbers"),
    (lambda text: text.rsplit(" ", 1)[0] + "\n", "line 2 is not 60 GHz and two finite numbers"),
    (lambda text: gain_text(0j), "the AC gain of the target state is zero"),
])
def test_bad_gain_file_fails_with_its_cause(folder, change, cause):
    write(folder, waveform(40), waveform(40))
    path = folder / "transition_0_4_gain.dat"
    if change:
        path.write_text(change(path.read_text()))
    else:
        path.unlink()
    assert_fails_with(run_script(folder), cause)


def test_grid_without_whole_periods_fails():
    times = [index * PERIOD / 30.5 for index in range(200)]
    with pytest.raises(post.DataError, match="30.5000 samples per carrier period"):
        post.samples_per_period(times)


# Bounds of the stand-in's figures against the hand calculation at each number of points a carrier period. The Gear
# integration lags the carrier by about 0.13 deg and 0.01 dB at 32 points and 0.23 deg and 0.013 dB at 24, the
# committed setting (design document, section Transient benches).
STAND_IN_BOUNDS = {32: {"settle_ns": 0.01, "deg": 0.2, "db": 0.01}, 24: {"settle_ns": 0.02, "deg": 0.3, "db": 0.02}}


@pytest.mark.parametrize("points", sorted(STAND_IN_BOUNDS))
def test_stand_in_settles_as_its_control_filters(tmp_path, points):
    # tests/cases/vector_modulator_transient.spice filters the signs with 100 ps and the codes with 200 ps, and its
    # output is 2 * 40 mS * (25 ohm beside 20 fF) / 127 = (1.9314 - j0.3641) / 127 times the I input a code, as in the
    # compression test. The stand-in table gives state 0 the I code +124 and the Q code -1, state 8 -125 and +2, and state 4
    # +1 and +124, so the AC point gives state 8 -1.8953 + j0.3888 and state 4 0.3707 + j1.8829.
    # 0 to 8 turns both signs with u = exp(-t / 100 ps) and adds one code to each VGA with v = exp(-t / 200 ps), so
    # over its final value the output is (0.997 (2u - 1)(125 - v) + j(1 - 2u)(2 - v)) / (-125 + j2). The 20 mV drive
    # compresses the I path by 1 - 7.5 * 0.02^2 = 0.997, 0.026 dB under the AC gain. Worked on a 1 fs grid, it is
    # within 1 dB from 0.2953 ns, and its phase leaves 6 deg only before 0.07 ns.
    # 0 to 4 hands the code from I to Q, so over its final value the output is
    # (0.997 (1 + 123u) + j(1 - 2u^2)(124 - 123u)) / (1 + j124) with u = exp(-t / 200 ps), the Q sign turning with u^2.
    # Worked on a 1 fs grid, it is within 1 dB from 0.4639 ns and within 6 deg from 0.4731 ns.
    # The last window outside ends about half a period, 0.0083 ns, after the time at which its middle settles.
    # Near 6 deg the phase of this step moves by only 33 deg/ns. The reading of a one-period window ripples by about
    # 0.3 deg about the smooth envelope, since the envelope changes within the window, and the Gear integration lags
    # as in STAND_IN_BOUNDS, and the bounds of its settle time follow.
    # The run's last window is centred 0.982 ns after the step, where the 0 to 4 step is still u = 0.0074 from its end,
    # at -0.42 deg and -0.064 dB.
    deck = bench_with_table(Path("benches/transition.sp"), tmp_path, None if points == 24 else points)
    bounds = STAND_IN_BOUNDS[points]
    job = runner.Job(f"transition_stand_in_{points}", deck, Path("tests/cases/vector_modulator_transient.spice"),
                     kit.corners()["tt"], figures=("settle_ns", "settle_0_to_8_ns", "settle_0_to_4_ns"),
                     post="python3 benches/transition_post.py")
    result = runner.run(job)
    assert post.read_gain(result.folder / "transition_0_8_gain.dat") == pytest.approx(-1.8953 + 0.3888j, abs=2e-4)
    assert post.read_gain(result.folder / "transition_0_4_gain.dat") == pytest.approx(0.3707 + 1.8829j, abs=2e-4)
    assert result.figures["settle_0_to_8_ns"] == pytest.approx(0.2953 + 0.0083, abs=0.003)
    assert result.figures["settle_0_to_4_ns"] == pytest.approx(0.4731 + 0.0083, abs=bounds["settle_ns"])
    assert result.figures["settle_ns"] == result.figures["settle_0_to_4_ns"]
    assert result.figures["end_0_to_8_deg"] == pytest.approx(0, abs=bounds["deg"])
    assert result.figures["end_0_to_8_db"] == pytest.approx(20 * math.log10(0.997), abs=bounds["db"])
    assert result.figures["end_0_to_4_deg"] == pytest.approx(-0.42, abs=bounds["deg"])
    assert result.figures["end_0_to_4_db"] == pytest.approx(-0.064, abs=bounds["db"])
