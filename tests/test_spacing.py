import klayout.db as db
import pytest

from ilisize import spacing
from ilisize.errors import IlisizeError
from ilisize.layout.geometry import METAL1, METAL2, METAL4


def written(path, boxes, cell="vector_modulator"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def found(path):
    return {rule: (count, least, places) for rule, count, least, places in spacing.check(path)}


def pair(layer, first_width, second_width, space, run=5.0):
    """Two lines along x, the second above the first."""
    return [(layer, (0, 0, run, first_width)), (layer, (0, first_width + space, run, first_width + space + second_width))]


@pytest.mark.parametrize("boxes, rule, count", [
    (pair(METAL2, 1.0, 1.0, 0.235), "M2.e", 1),
    (pair(METAL2, 1.0, 1.0, 0.24), "M2.e", 0),
    (pair(METAL2, 1.0, 0.3, 0.235), "M2.e", 1),
    (pair(METAL2, 0.3, 1.0, 0.235), "M2.e", 1),
    (pair(METAL2, 0.3, 0.3, 0.21), "M2.e", 0),
    (pair(METAL2, 0.4, 0.4, 0.235), "M2.e", 1),
    (pair(METAL2, 0.39, 0.39, 0.21), "M2.e", 0),
    (pair(METAL2, 1.0, 1.0, 0.21, run=1.0), "M2.e", 0),
    (pair(METAL2, 1.0, 1.0, 0.21, run=1.01), "M2.e", 1),
    (pair(METAL1, 1.0, 1.0, 0.215), "M1.e", 1),
    (pair(METAL1, 1.0, 1.0, 0.22), "M1.e", 0),
    (pair(METAL1, 0.31, 0.16, 0.215), "M1.e", 1),
    (pair(METAL4, 10.5, 10.5, 0.595, run=10.5), "M4.f", 1),
    (pair(METAL4, 10.5, 10.5, 0.6, run=10.5), "M4.f", 0),
    (pair(METAL4, 10.5, 10.5, 0.595, run=10.0), "M4.f", 0),
], ids=["wide pair just under", "wide pair at the space", "wide below narrow", "narrow below wide",
        "narrow pair at the plain space", "lines just over the width", "lines at the width", "run at the limit",
        "run just over", "Metal1 just under", "Metal1 at the space", "Metal1 narrow beside wide",
        "very wide just under", "very wide at the space", "very wide run at the limit"])
def test_each_case_counts_its_pairs(tmp_path, boxes, rule, count):
    result = found(written(tmp_path / "case.gds", boxes))
    assert result[rule][0] == count
    assert sum(entry[0] for name, entry in result.items() if name != rule) == 0


def test_least_space_and_place_are_those_drawn(tmp_path):
    result = found(written(tmp_path / "case.gds", pair(METAL2, 1.0, 1.1, 0.235)))
    count, least, places = result["M2.e"]
    assert least == pytest.approx(0.235, abs=1e-9)
    assert places == [(2.5, 1.1175)]


# the same two pairs, the closer one drawn first and then second
@pytest.mark.parametrize("first, second", [(0.215, 0.23), (0.23, 0.215)])
def test_the_least_of_two_spaces_is_reported(tmp_path, first, second):
    boxes = pair(METAL2, 1.0, 1.0, first) + [(layer, (x0 + 20, y0, x1 + 20, y1))
                                            for layer, (x0, y0, x1, y1) in pair(METAL2, 1.0, 1.0, second)]
    count, least, _ = found(written(tmp_path / "case.gds", boxes))["M2.e"]
    assert count == 2
    assert least == pytest.approx(0.215, abs=1e-9)


def test_the_drain_landings_of_the_earlier_mos_part_are_caught(tmp_path):
    # source landing, drain bus and gate landing 0.21 um apart, as the MOS part once drew them
    boxes = [(METAL2, (0, -1.6, 3.0, -0.5)), (METAL2, (0, -0.29, 4.31, 2.0)), (METAL2, (0, 2.21, 3.0, 3.31)),
             (METAL2, (3.21, -1.6, 4.31, 3.31))]
    count, least, _ = found(written(tmp_path / "case.gds", boxes))["M2.e"]
    assert count == 4
    assert least == pytest.approx(0.21, abs=1e-9)


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(IlisizeError, match="does not exist"):
        spacing.check(tmp_path / "none.gds")


def test_a_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(IlisizeError, match="can't be read"):
        spacing.check(path)


def test_a_layout_without_the_cell_fails(tmp_path):
    path = written(tmp_path / "other.gds", pair(METAL2, 1.0, 1.0, 0.3), cell="other")
    with pytest.raises(IlisizeError, match="has no cell vector_modulator"):
        spacing.check(path)
