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
SCRIPT = ROOT / "benches/states_post.py"
FREQUENCIES_GHZ = (57, 60, 63, 66)

specification = importlib.util.spec_from_file_location("states_post", SCRIPT)
post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(post)


def ideal():
    return [0.8 * cmath.exp(1j * math.radians(22.5 * state)) for state in range(16)]


def with_phase_rms(target_deg):
    # turning states 1 to 15 by the same angle x gives an RMS error of x * sqrt(15/16)
    turn = cmath.exp(1j * math.radians(target_deg / math.sqrt(15 / 16)))
    gains = ideal()
    return [gains[0]] + [gain * turn for gain in gains[1:]]


def data_text(bands):
    lines = [" frequency state gain_real gain_imag"]
    for state in range(16):
        for frequency in FREQUENCIES_GHZ:
            gain = bands[frequency][state]
            lines.append(f" {frequency * 1e9:.12e} {state:.12e} {gain.real:.12e} {gain.imag:.12e}")
    return "\n".join(lines) + "\n"


def run_script(folder, *arguments):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


@pytest.mark.parametrize("worst", [57, 66])
def test_worst_frequency_is_picked_wherever_it_lies(folder, worst):
    bands = {frequency: with_phase_rms(2.0) for frequency in FREQUENCIES_GHZ}
    bands[worst] = with_phase_rms(4.5)
    (folder / "band.dat").write_text(data_text(bands))
    done = run_script(folder, "band")
    assert done.returncode == 0, done.stderr
    found = figures(done)
    assert found["phase_rms_max_deg"] == pytest.approx(4.5, abs=1e-4)
    for frequency in FREQUENCIES_GHZ:
        assert found[f"phase_rms_{frequency}ghz_deg"] == pytest.approx(4.5 if frequency == worst else 2.0, abs=1e-4)


@pytest.mark.parametrize("target", [5.994, 6.006])
def test_figure_reads_just_past_and_just_inside_6_deg(target):
    bands = {frequency: ideal() for frequency in FREQUENCIES_GHZ}
    bands[63] = with_phase_rms(target)
    assert post.phase_rms_max_deg(bands) == pytest.approx(target, abs=1e-9)


@pytest.mark.parametrize("first, second", [(3.0, 1.0), (1.0, 3.0)])
def test_worst_of_two_unequal_frequencies_in_either_order(first, second):
    bands = {60: with_phase_rms(first), 63: with_phase_rms(second)}
    assert post.phase_rms_max_deg(bands) == pytest.approx(3.0)


def test_band_and_states_figures_stay_apart(folder):
    bands = {frequency: with_phase_rms(2.0) for frequency in FREQUENCIES_GHZ}
    (folder / "band.dat").write_text(data_text(bands))
    done = run_script(folder)
    assert done.returncode != 0
    assert "states.dat can't be read" in done.stderr


def swapped_frequencies(text):
    lines = text.splitlines(keepends=True)
    lines[1], lines[2] = lines[2], lines[1]
    return "".join(lines)


def garbled(text):
    lines = text.splitlines(keepends=True)
    lines[30] = lines[30][:25] + "\n"
    return "".join(lines)


def zero_gain(text):
    lines = text.splitlines(keepends=True)
    lines[30] = " ".join(lines[30].split()[:2] + ["0", "0"]) + "\n"
    return "".join(lines)


@pytest.mark.parametrize("change, arguments, cause", [
    (None, ["band"], "band.dat can't be read"),
    (lambda text: "", ["band"], "band.dat is empty"),
    (lambda text: "".join(text.splitlines(keepends=True)[:40]), ["band"], "holds 39 points, not 64"),
    (swapped_frequencies, ["band"], "line 2 is not 57 GHz, state 0 and two finite numbers"),
    (garbled, ["band"], "line 31 is not 60 GHz, state 7 and two finite numbers"),
    (zero_gain, ["band"], "state 7 has zero gain at 60 GHz"),
    (lambda text: text.replace("frequency", "freq", 1), ["band"], "does not start with the header"),
    (lambda text: text, ["bands"], "unknown arguments 'bands'"),
])
def test_bad_data_file_fails_with_its_cause(folder, change, arguments, cause):
    text = data_text({frequency: ideal() for frequency in FREQUENCIES_GHZ})
    if change:
        (folder / "band.dat").write_text(change(text))
    done = run_script(folder, *arguments)
    assert_fails_with(done, cause)


def test_stand_in_phase_follows_its_q_section(tmp_path):
    # tests/cases/vector_modulator_behavioural.spice delays the Q input through 200 ohm and 2 fF, which turns it by
    # -atan(2 pi f 0.4 ps) = -8.15, -8.58, -9.00 and -9.42 deg at 57, 60, 63 and 66 GHz. With the stand-in table's codes each
    # output is 2 * 40 mS / 127 * (s_i c_i + j s_q c_q / (1 + j w 0.4 ps)) across 25 ohm and 20 fF per side, and the
    # 16 states of code 0 give an RMS phase error of 5.220, 5.328, 5.448 and 5.578 deg.
    states = [row[3:] for row in table.read(STAND_IN_TABLE)[:16]]

    def gain(frequency_ghz, sign_i, code_i, sign_q, code_q):
        omega = 2 * math.pi * frequency_ghz * 1e9
        side = 1 / (1 / 50 + 1 / 50 + 1j * omega * 20e-15)
        quadrature = 1j / (1 + 1j * omega * 200 * 2e-15)
        return 2 * side * 40e-3 / 127 * ((1 - 2 * sign_i) * code_i + (1 - 2 * sign_q) * code_q * quadrature)

    expected = {frequency: post.phase_rms_deg([gain(frequency, *controls) for controls in states]) for frequency in FREQUENCIES_GHZ}
    assert [round(expected[frequency], 3) for frequency in FREQUENCIES_GHZ] == [5.183, 5.308, 5.442, 5.587]
    names = tuple(f"phase_rms_{frequency}ghz_deg" for frequency in FREQUENCIES_GHZ) + ("phase_rms_max_deg",)
    job = runner.Job("band_stand_in", bench_with_table(Path("benches/band.sp"), tmp_path),
                     Path("tests/cases/vector_modulator_behavioural.spice"),
                     kit.corners()["tt"], figures=names, post="python3 benches/states_post.py band")
    result = runner.run(job)
    gains = post.read_band(result.folder / "band.dat")
    for frequency in FREQUENCIES_GHZ:
        assert result.figures[f"phase_rms_{frequency}ghz_deg"] == pytest.approx(expected[frequency], abs=1e-3)
        for state, controls in enumerate(states):
            assert gains[frequency][state] == pytest.approx(gain(frequency, *controls), rel=1e-4), f"{frequency} GHz state {state}"
    assert result.figures["phase_rms_max_deg"] == pytest.approx(expected[66], abs=1e-3)
