from pathlib import Path

import gdstk
import pytest

from ilisize import CELL, circuit, layout, sizes
from ilisize.errors import IlisizeError

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizes" / "vector_modulator.toml"


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / f"{CELL}.gds"
    layout.write(SIZES, path)
    library = gdstk.read_gds(str(path))
    top = next(cell for cell in library.cells if cell.name == CELL)
    return path, top


def test_floorplan_area_is_the_drawn_area(drawn):
    _, top = drawn
    (x0, y0), (x1, y1) = top.bounding_box()
    plan = layout.floorplan(sizes.load(SIZES))
    assert plan["width"] == pytest.approx(x1 - x0, abs=1e-3)
    assert plan["height"] == pytest.approx(y1 - y0, abs=1e-3)
    assert plan["area"] == pytest.approx((x1 - x0) * (y1 - y0), rel=1e-6)


def test_every_port_is_labelled_on_metal(drawn):
    _, top = drawn
    text_layers = {layer for layer in layout.TEXT.values()}
    pin_layers = {layer for layer in layout.PIN.values()}
    labels = {label.text: label for label in top.labels if (label.layer, label.texttype) in text_layers}
    pins = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) in pin_layers]
    ports = circuit.build(sizes.load(SIZES)).ports
    assert sorted(labels) == sorted(ports)
    for name in ports:
        x, y = labels[name].origin
        assert any(polygon.contain(x, y) for polygon in pins), f"label {name} is not on a pin shape"


def test_garbled_sizes_write_no_layout(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(SIZES.read_text().replace("[quad]", "[quad"))
    target = tmp_path / f"{CELL}.gds"
    target.write_text("left from an earlier build")
    with pytest.raises(IlisizeError):
        layout.write(garbled, target)
    assert not target.exists()


def test_sizes_without_a_section_write_no_layout(tmp_path):
    text = SIZES.read_text()
    start = text.index("[load]")
    end = text.index("[", start + 1)
    broken = tmp_path / "broken.toml"
    broken.write_text(text[:start] + text[end:])
    target = tmp_path / f"{CELL}.gds"
    with pytest.raises(IlisizeError):
        layout.write(broken, target)
    assert not target.exists()
