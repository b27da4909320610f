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


@pytest.fixture(scope="session")
def dac():
    design = circuit.build(sizes.load(SIZES))
    devices = {device.name: device for device in design.devices}
    return layout.dac_part("i", devices, layout.currents(sizes.load(SIZES)))


def test_every_dac_bit_is_symmetric_about_the_array_centre(dac):
    xs = sorted({x for x, _, _ in dac.units})
    ys = sorted({y for _, y, _ in dac.units})
    centre = ((xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2)
    bits = {}
    for x, y, bit in dac.units:
        if bit is not None:
            bits.setdefault(bit, []).append((round(x - centre[0], 3), round(y - centre[1], 3)))
    assert sorted(bits) == list(range(7))
    for bit, places in bits.items():
        assert len(places) == 2**bit
        assert sorted(places) == sorted((-x, -y) for x, y in places), f"bit {bit} is not point-symmetric"


def test_dummies_ring_the_array(dac):
    xs = sorted({x for x, _, _ in dac.units})
    ys = sorted({y for _, y, _ in dac.units})
    assert len(dac.units) == len(xs) * len(ys)
    for x, y, bit in dac.units:
        if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1]):
            assert bit is None, f"unit of bit {bit} on the edge of the array"


@pytest.mark.parametrize("bits, rows, columns", [(1, 1, 1), (3, 1, 7), (5, 3, 11), (7, 5, 27), (8, 9, 29)])
def test_centroid_pattern_fills_each_bit_once(bits, rows, columns):
    pattern = layout.centroid_pattern(bits, rows, columns)
    assert pattern[(rows // 2, columns // 2)] == 0
    for bit in range(bits):
        slots = [slot for slot, found in pattern.items() if found == bit]
        assert len(slots) == 2**bit
        assert {(rows - 1 - row, columns - 1 - column) for row, column in slots} == set(slots)


def test_centroid_pattern_refuses_an_even_or_small_array():
    with pytest.raises(IlisizeError):
        layout.centroid_pattern(3, 2, 5)
    with pytest.raises(IlisizeError):
        layout.centroid_pattern(7, 3, 41)


def test_branches_never_carry_more_than_their_wires(tmp_path):
    router = layout.Router((-20.0, -20.0, 20.0, 20.0))
    router.claim("N", 0, (-18.0, -18.0, 18.0, -15.0), trunk=True)
    pins = []
    for index, x in enumerate((-12.0, -6.0, 0.0, 6.0, 12.0)):
        nodes = router.claim("N", 0, (x, 12.0, x + 1.0, 13.0), metal=False)
        pins.append(layout.Pin("N", 3, nodes, f"pin {index}", 0.3))
    assert router.route("N", pins, 1.5) is None
    routes = router.routes["N"]
    assert sum(route.current for route in routes if route.parent is None) == pytest.approx(1.5)
    for route in routes:
        assert route.current <= router.capacity(route) + 1e-9


def test_a_current_too_large_for_the_grid_fails():
    router = layout.Router((-20.0, -20.0, 20.0, 20.0))
    with pytest.raises(IlisizeError):
        router.radius(1e6)


@pytest.mark.parametrize("text", ["LAYER Metal3\n  TYPE ROUTING ;\nEND Metal3\n",
                                  "LAYER Metal3\n  DCCURRENTDENSITY AVERAGE many ;\nEND Metal3\n"])
def test_tech_lef_without_a_current_limit_fails(tmp_path, monkeypatch, text):
    lef = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    lef.parent.mkdir(parents=True)
    lef.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    layout.current_limits.cache_clear()
    try:
        with pytest.raises(IlisizeError):
            layout.current_limits()
    finally:
        layout.current_limits.cache_clear()


def test_dac_bars_carry_their_currents(dac):
    limits = layout.current_limits()
    flows = layout.currents(sizes.load(SIZES))
    tail = [box for pin, _, box, _ in dac.claims if pin == "tail"]
    straps = [box for pin, _, box, _ in dac.claims if pin == "vss"]
    assert len(tail) == 1 and (tail[0][3] - tail[0][1]) * limits[layout.METAL3] >= flows.tail("i")
    assert sum(box[2] - box[0] for box in straps) * limits[layout.METAL3] >= flows.tail("i")


def test_a_device_without_a_place_fails():
    design = circuit.build(sizes.load(SIZES))
    design.devices.append(circuit.Device("r_spare", "rppd", {"1": "VDD", "2": "OUTP", "bn": "VSS"},
                                         {"w": 1.0, "l": 2.0, "b": 0}, "output"))
    with pytest.raises(IlisizeError, match="no place for r_spare"):
        layout.plan(design, layout.currents(sizes.load(SIZES)))
