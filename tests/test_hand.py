import pytest

from ilisize import hand, kit, runner, sizes


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    job = runner.Job("stack_tt", "benches/stack.sp", "cells/vector_modulator.spice", kit.corners()["tt"], figures=("supply_ma",))
    return runner.run(job, root=tmp_path_factory.mktemp("runs")).figures


@pytest.fixture(scope="module")
def design():
    return sizes.load("sizes/vector_modulator.toml")


def test_rppd_resistance_of_the_load():
    # 260 ohm/sq * 1.6 um / 4.006 um plus two heads of 35e-6 ohm m / 4 um
    assert hand.rppd_ohm(4.0, 1.6) == pytest.approx(260 * 1.6 / 4.006 + 2 * 8.75)


@pytest.mark.parametrize("node, tolerance", [("output_v", 0.02), ("collector_v", 0.05),
                                             ("tail_v", 0.05),
                                             ("bias_v", 0.04), ("logic_v", 0.04), ("sign_high_v", 0.05),
                                             ("sign_low_v", 0.1)])
def test_stack_against_simulation(simulated, design, node, tolerance):
    assert simulated[node] == pytest.approx(hand.stack(design)[node], abs=tolerance)


def test_supply_current_against_simulation(simulated, design):
    assert simulated["supply_ma"] == pytest.approx(hand.supply_current(design) * 1e3, rel=0.03)
