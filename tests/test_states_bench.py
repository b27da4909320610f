import importlib.util
import math
from pathlib import Path

import planted
import pytest
from post_scripts import STAND_IN_TABLE, bench_with_table

from ilisize import kit, runner, table

ROOT = Path(__file__).resolve().parents[1]

specification = importlib.util.spec_from_file_location("states_post", ROOT / "benches/states_post.py")
post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(post)

# values of tests/cases/vector_modulator_behavioural.spice
OMEGA = 2 * math.pi * 60e9
TRANSCONDUCTANCE = 40e-3
FULL_CODE = 127
PULLUP = 50.0
Q_RESISTOR = 200.0
Q_CAPACITOR = 2e-15
SUPPLY_RESISTOR = 330.0
SUPPLY_PER_CODE_MA = 1.0 / FULL_CODE
SIGN_LOAD = 12e3
LOGIC = 1.2
VDD = 3.3


def expected_gain(sign_i, code_i, sign_q, code_q, sense=1):
    # each output sees the pull-up, the bench's 50 ohm and 20 fF, and half the differential current
    side = 1 / (1 / PULLUP + 1 / 50 + 1j * OMEGA * 20e-15)
    # the drive puts j times the I voltage on the Q input (sense -1 is Q lagging), and the section delays it
    quadrature = sense * 1j / (1 + 1j * OMEGA * Q_RESISTOR * Q_CAPACITOR)
    current = TRANSCONDUCTANCE / FULL_CODE * ((1 - 2 * sign_i) * code_i + (1 - 2 * sign_q) * code_q * quadrature)
    return 2 * side * current


def expected_supply_ma(sign_i, code_i, sign_q, code_q):
    return 1000 * VDD / SUPPLY_RESISTOR + SUPPLY_PER_CODE_MA * (code_i + code_q) + 1000 * LOGIC * sign_i / SIGN_LOAD


@pytest.fixture(scope="module")
def states():
    return [row[3:] for row in table.read(STAND_IN_TABLE)]


def run(folder, bench, figures, arguments=""):
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        job = runner.Job(f"{bench}_behavioural", bench_with_table(Path(f"benches/{bench}.sp"), folder),
                         Path("tests/cases/vector_modulator_behavioural.spice"),
                         kit.corners()["tt"], figures=figures, post=f"python3 benches/states_post.py {arguments}".rstrip())
        return runner.run(job, root=folder)


@pytest.fixture(scope="module")
def states_result(tmp_path_factory):
    return run(tmp_path_factory.mktemp("runs"), "states", ("phase_rms_deg", "gain_rms_db", "peak_gain_db", "supply_ma"))


@pytest.fixture(scope="module")
def range_result(tmp_path_factory):
    return run(tmp_path_factory.mktemp("runs"), "range", ("control_range_db",), "range")


def test_hand_calculation_of_state_zero():
    # 2 * 40 mS / (1/50 + 1/50 + j * 2 pi * 60 GHz * 20 fF) = 1.9314 - j0.3641, 5.867 dB
    gain = expected_gain(0, 127, 0, 0)
    assert gain.real == pytest.approx(1.9314, abs=1e-4)
    assert gain.imag == pytest.approx(-0.3641, abs=1e-4)


def test_states_bench_runs_the_16_phase_states_as_the_hand_calculation(states_result, states):
    gains, currents = post.read(states_result.folder / "states.dat")
    assert len(gains) == 16
    for state, (gain, current, controls) in enumerate(zip(gains, currents, states)):
        assert gain == pytest.approx(expected_gain(*controls), rel=1e-4), f"state {state}"
        assert current == pytest.approx(expected_supply_ma(*controls), abs=1e-4), f"state {state}"


def test_states_figures_match_the_hand_calculation(states_result):
    # The hand gains of the 16 states of code 0, with the Q input turned by -atan(2 pi 60 GHz 0.4 ps) = -8.58 deg,
    # give an RMS phase error of 5.308 deg and levels from 2.673 dB (112.5 deg, 1.329 dB RMS about their mean). The
    # stand-in's gain grows as its code, and the table gives the codes of a VGA whose gain grows more slowly.
    # The largest supply is 10 mA + (127 + 32) / 127 mA + 0.1 mA in the sign load at 157.5 deg, 11.352 mA.
    assert states_result.figures["phase_rms_deg"] == pytest.approx(5.308, abs=1e-3)
    assert states_result.figures["gain_rms_db"] == pytest.approx(1.329, abs=1e-3)
    assert states_result.figures["peak_gain_db"] == pytest.approx(2.673, abs=1e-3)
    assert states_result.figures["supply_ma"] == pytest.approx(11.352, abs=1e-3)


def test_range_bench_stops_after_the_first_code_that_misses(range_result, states):
    gains = post.read_range(range_result.folder / "range.dat")
    # the stand-in misses gain_rms at code 0 already, 1.329 dB, so the bench stops after it
    assert len(gains) == 16
    for state, (gain, controls) in enumerate(zip(gains, states)):
        assert gain == pytest.approx(expected_gain(*controls), rel=1e-4), f"state {state}"


def test_range_figure_matches_the_hand_calculation(range_result):
    # no code meets both limits, so the range is 0
    assert range_result.figures["control_range_db"] == pytest.approx(0.000, abs=1e-3)


def test_hand_figures_tell_a_reversed_sense(states):
    codes = post.by_code([expected_gain(*controls) for controls in states])
    reversed_codes = post.by_code([expected_gain(*controls, sense=-1) for controls in states])
    assert post.phase_rms_deg(codes[0]) < 6 < post.phase_rms_deg(reversed_codes[0])


def test_figures_test_fails_on_a_planted_post_script_bug():
    done = planted.run_in_copy(ROOT / "tests/cases/states_post_peak_greatest.patch",
                               "test_states_bench.py::test_states_figures_match_the_hand_calculation")
    assert done.returncode == 1, done.stdout + done.stderr
    assert "1 failed" in done.stdout
