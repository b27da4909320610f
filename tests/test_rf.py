from pathlib import Path

import planted
import pytest

from ilisize import CELL, circuit, layout, sizes, wiring
from ilisize.errors import IlisizeError
from ilisize.layout import rf

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizes" / "vector_modulator.toml"
CASES = ROOT / "tests" / "cases"
PAIRS = [("INIP", "ININ"), ("INQP", "INQN"), ("OUTP", "OUTN"), ("i_collector_p", "i_collector_n"),
         ("q_collector_p", "q_collector_n")]
IMAGES = [("INIP", "INQP"), ("ININ", "INQN"), ("i_collector_p", "q_collector_p"), ("i_collector_n", "q_collector_n")]


@pytest.fixture(scope="module")
def built():
    return layout.build(sizes.load(SIZES))


def drawn(drawing, net):
    """The RF shapes of a net as (layer, width, height), and its cuts on each layer."""
    shapes = sorted((layer, round(box[2] - box[0], 3), round(box[3] - box[1], 3))
                    for one, layer, box in drawing.shapes if one == net)
    found = {layer: count for (one, layer), count in drawing.cuts.items() if one == net}
    return shapes, found


@pytest.mark.parametrize("first, second", PAIRS + IMAGES, ids=[f"{a}-{b}" for a, b in PAIRS + IMAGES])
def test_both_lines_of_a_pair_are_drawn_alike(built, first, second):
    drawing = built[3]
    shapes, cuts = drawn(drawing, first)
    assert shapes and cuts, f"{first} has no RF wiring"
    assert (shapes, cuts) == drawn(drawing, second)


def test_every_rf_layer_change_has_an_array_of_cuts(built):
    drawing = built[3]
    assert len(drawing.paths) == 22
    single = [(path.net, path.end, piece.label()) for path in drawing.paths for piece in path.pieces
              if piece.layers[0] in rf.CUT and piece.cuts < 4]
    assert single == []


def test_every_path_from_a_port_is_under_two_ohm(built):
    paths = [path for path in built[3].paths if path.start.startswith("port")]
    assert len(paths) == 14
    assert max(path.resistance() for path in paths) < rf.LIMIT


def test_both_quads_of_a_collector_see_the_same_link(built):
    links = {}
    for path in built[3].paths:
        if not path.start.startswith("port"):
            links.setdefault(path.start, []).append(path.signature())
    assert len(links) == 4
    for start, signatures in links.items():
        assert len(signatures) == 2 and signatures[0] == signatures[1], start


# The feed of qi_pair_p: TopMetal1 3.0 um wide from the top edge at y = 1.5 down to the middle of its column, from
# y = -23.2 to -16.3, is 21.25 um; the column less enclosure holds 3 by 7 TopVia1 and 7 by 14 of each of Via1 to Via4;
# the base pin runs on 0.195 um in Metal1 0.24 um wide.
def test_input_feed_resistance_by_hand(built):
    path = next(path for path in built[3].paths if path.end == "qi_pair_p.b")
    hand = 0.018 * 21.25 / 3.0 + 2.2 / 21 + 4 * 9.0 / 98 + 0.110 * 0.195 / 0.24
    assert path.resistance() == pytest.approx(hand, rel=0.01)
    assert path.resistance() == pytest.approx(0.690, abs=0.005)


def test_a_plain_wire_and_a_cut_array(tmp_path):
    assert rf.wire(rf.METAL3, 10.0, 2.0).resistance() == pytest.approx(0.44)
    assert rf.Piece((rf.METAL3, rf.METAL4), 10.0, 2.0).resistance() == pytest.approx(0.22)
    assert rf.cuts(rf.VIA2, 18).resistance() == pytest.approx(0.5)
    with pytest.raises(IlisizeError, match="holds no cut"):
        rf.cuts(rf.VIA2, 0).resistance()


def test_top_via_array_keeps_its_rules():
    cuts = rf.top_via_array((0.0, 0.0, 3.0, 6.9))
    assert len(cuts) == 21
    xs = sorted({box[0] for _, box in cuts})
    assert xs[0] >= 0.42 and xs[-1] + 0.42 <= 3.0 - 0.42 + 1e-9
    assert all(round(b - a, 3) >= 0.84 for a, b in zip(xs, xs[1:]))
    assert rf.top_via_array((0.0, 0.0, 1.25, 1.25)) == []


def test_no_rf_wire_overlaps_a_dac_array_or_the_decoupling(built):
    shapes = wiring.net_shapes(sizes.load(SIZES))
    placed, _ = layout.plan(*plan_arguments())
    keep_out = [item.box() for item in placed if item.part.name.startswith("dac_") or item.part.name.startswith("c_")]
    assert len(keep_out) == 2 + 3 + sizes.load(SIZES)["decoupling"]["supply_count"]
    crossing = []
    for net in [name for pair in PAIRS for name in pair]:
        assert shapes.get(net), f"{net} has no metal"
        for layer, box in shapes[net]:
            for other in keep_out:
                if rf.overlap(box, other) is not None:
                    crossing.append((net, layer, box, other))
    assert crossing == []


def plan_arguments():
    table = sizes.load(SIZES)
    return circuit.build(table), layout.currents(table)


def test_an_unreachable_port_fails_and_writes_no_gds(tmp_path, monkeypatch):
    gds = tmp_path / f"{CELL}.gds"
    gds.write_text("stale")
    monkeypatch.setattr(rf, "OUTPUT_OFFSET", 0.5)
    with pytest.raises(IlisizeError, match=r"port OUT[PN] can't be reached: its TopMetal1 comes within 1.64 um of net "
                                           r"OUT[PN]"):
        layout.write(SIZES, gds)
    assert not gds.exists()


# A single cut on a port path takes it over 2 Ohm, so the build itself refuses it before the test looks.
@pytest.mark.parametrize("patch, failing, message", [
    ("rf_single_top_via.patch", "test_every_rf_layer_change_has_an_array_of_cuts",
     "the path from port INIP to qi_pair_p.b is"),
    ("rf_p_line_longer.patch", "test_both_lines_of_a_pair_are_drawn_alike", "2 failed"),
])
def test_planted_rf_faults_fail_the_geometry_tests(patch, failing, message):
    done = planted.run_in_copy(CASES / patch, f"test_rf.py::{failing}")
    assert done.returncode == 1, done.stdout + done.stderr
    assert message in done.stdout, done.stdout
