import re
from pathlib import Path

import gdstk
import planted
import pytest

from ilisize import CELL, circuit, layout, sizes, spacing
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


def test_drawn_cell_keeps_the_wide_line_spacing(drawn):
    path, _ = drawn
    assert [(rule, count, least) for rule, count, least, _ in spacing.check(path) if count] == []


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


def segmented(design, segment):
    """The design with its source fingers made segments of segment units from that bit up."""
    for device in design.devices:
        if "_source_" in device.name:
            device.parameters["ng"] = max(1, 2 ** int(device.name.rsplit("_", 1)[1]) // segment)
    return design


@pytest.fixture(scope="session", params=[1, 8], ids=["unit sources", "segment sources"])
def dac(request):
    table = sizes.load(SIZES)
    design = segmented(circuit.build(table), request.param)
    devices = {device.name: device for device in design.devices}
    return request.param, layout.dac_part("i", devices, layout.currents(table))


def test_every_dac_bit_is_centred_on_the_array(dac):
    segment, part = dac
    xs = sorted({x for x, _, _ in part.units})
    ys = sorted({y for _, y, _ in part.units})
    centre = ((xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2)
    bits = {}
    for x, y, bit in part.units:
        if bit is not None:
            bits.setdefault(bit, []).append((round(x - centre[0], 3), round(y - centre[1], 3)))
    assert sorted(bits) == list(range(7))
    small = segment.bit_length() - 1
    for bit, places in bits.items():
        assert len(places) == max(1, 2**bit // segment)
        if bit >= small:
            assert sorted(places) == sorted((-x, -y) for x, y in places), f"bit {bit} is not point-symmetric"
        else:
            assert places[0][1] == 0, f"bit {bit} is off the centre line"
    # the single fingers below a segment sit beside the centre with their joint centroid on it
    assert sum(2**bit * bits[bit][0][0] for bit in range(small)) == pytest.approx(0, abs=1e-6)


def test_dummies_end_every_row(dac):
    _, part = dac
    rows = {}
    for x, y, bit in part.units:
        rows.setdefault(y, []).append((x, bit))
    assert len({len(row) for row in rows.values()}) == 1
    for row in rows.values():
        row.sort()
        assert row[0][1] is None and row[-1][1] is None, "a row does not end in dummies"


def test_dac_fingers_off_the_segments_fail():
    table = sizes.load(SIZES)
    design = circuit.build(table)
    devices = {device.name: device for device in design.devices}
    devices["mi_source_5"].parameters["ng"] = 3
    with pytest.raises(IlisizeError, match="mi_source_5"):
        layout.dac_devices("i", devices)


@pytest.mark.parametrize("bits, rows, columns", [(1, 1, 1), (3, 1, 7), (5, 3, 11), (7, 5, 27), (8, 9, 29)])
def test_centroid_pattern_fills_each_bit_once(bits, rows, columns):
    pattern = layout.centroid_pattern(bits, rows, columns)
    assert pattern[(rows // 2, columns // 2)] == 0
    for bit in range(bits):
        slots = [slot for slot, found in pattern.items() if found == bit]
        assert len(slots) == 2**bit
        assert {(rows - 1 - row, columns - 1 - column) for row, column in slots} == set(slots)


def test_centroid_pattern_leaves_the_reserved_slots():
    reserved = {(0, 7), (0, 8), (0, 10), (0, 11)}
    pattern = layout.centroid_pattern(4, 1, 19, reserved)
    assert not reserved & set(pattern)
    assert len(pattern) == 15
    assert {(0, 18 - column): bit for (_, column), bit in pattern.items()} == pattern


def test_centroid_pattern_refuses_an_even_or_small_array():
    with pytest.raises(IlisizeError):
        layout.centroid_pattern(3, 2, 5)
    with pytest.raises(IlisizeError):
        layout.centroid_pattern(7, 3, 41)
    with pytest.raises(IlisizeError, match="point-symmetric"):
        layout.centroid_pattern(3, 1, 9, {(0, 3)})


@pytest.mark.parametrize("small", [1, 2, 3, 4])
def test_small_sources_take_symmetric_places_beside_the_centre(small):
    places, left_over = layout.small_places(small)
    taken = sorted(list(places.values()) + left_over)
    assert taken == sorted(-offset for offset in taken) and 0 not in taken
    assert abs(places[small - 1]) == 1


@pytest.mark.parametrize("current", [0.5, 0.3])
def test_finger_strips_carry_their_current(current):
    limit = layout.current_limits()[layout.METAL1]
    shapes = layout.finger_metal(current, 16.0, (9.0, 9.7), 0.07, 1.11)
    sources = sorted((box for _, box in shapes if box[0] == 0.07), key=lambda box: box[1])
    drains = sorted((box for _, box in shapes if box[2] == 1.11), key=lambda box: box[1])
    assert sources and drains, "finger_metal drew no strips"
    # each strip runs the height of the finger without a gap
    for strip in (sources, drains):
        assert strip[0][1] == 0.0 and strip[-1][3] == 16.0
        assert all(below[3] == above[1] for below, above in zip(strip, strip[1:]))
    for box in sources:
        assert (box[2] - box[0]) * limit >= current * (16.0 - box[1]) / 16.0 - 1e-9
    across = [box for box in drains if box[1] < 9.7 and box[3] > 9.0]
    assert across, "no drain band spans the via"
    for box in drains:
        if box[3] <= 9.0:
            assert (box[2] - box[0]) * limit >= current * box[3] / 16.0 - 1e-9
        elif box[1] >= 9.7:
            assert (box[2] - box[0]) * limit >= current * (16.0 - box[1]) / 16.0 - 1e-9
        else:
            # the larger of the currents from below and above the via meets there
            assert (box[2] - box[0]) * limit >= current * max(9.0, 16.0 - 9.7) / 16.0 - 1e-9
            assert box[2] - box[0] >= layout.PAD_WIDTH - 1e-9


@pytest.mark.parametrize("patch, expected", [
    ("layout_finger_metal_empty.patch", ["2 failed", "finger_metal drew no strips"]),
    ("layout_finger_drain_narrow_at_via.patch", ["1 failed", "test_finger_strips_carry_their_current[0.5] - "]),
])
def test_strip_test_fails_on_planted_strips(patch, expected):
    done = planted.run_in_copy(ROOT / "tests" / "cases" / patch, "test_layout.py::test_finger_strips_carry_their_current")
    assert done.returncode == 1, done.stdout + done.stderr
    for text in expected:
        assert text in done.stdout, done.stdout


def test_a_finger_without_room_for_its_current_fails():
    with pytest.raises(IlisizeError, match="no room"):
        layout.finger_metal(2.0, 16.0, (9.0, 9.7), 0.07, 1.11)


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
    _, part = dac
    limits = layout.current_limits()
    flows = layout.currents(sizes.load(SIZES))
    tail = [box for pin, _, box, _ in part.claims if pin == "tail"]
    straps = [box for pin, _, box, _ in part.claims if pin == "vss"]
    assert len(tail) == 1 and (tail[0][3] - tail[0][1]) * limits[layout.METAL3] >= flows.tail("i")
    assert sum(box[2] - box[0] for box in straps) * limits[layout.METAL3] >= flows.tail("i")


def test_a_device_without_a_place_fails():
    design = circuit.build(sizes.load(SIZES))
    design.devices.append(circuit.Device("r_spare", "rppd", {"1": "VDD", "2": "OUTP", "bn": "VSS"},
                                         {"w": 1.0, "l": 2.0, "b": 0}, "output"))
    with pytest.raises(IlisizeError, match="no place for r_spare"):
        layout.plan(design, layout.currents(sizes.load(SIZES)))


def off_grid_corners(top):
    found = []
    for polygon in top.get_polygons():
        for x, y in polygon.points:
            if abs(x / layout.GRID - round(x / layout.GRID)) > 1e-3 or abs(y / layout.GRID - round(y / layout.GRID)) > 1e-3:
                found.append((polygon.layer, round(x, 4), round(y, 4)))
    return found


def test_drawn_cell_is_on_the_grid(drawn):
    _, top = drawn
    assert off_grid_corners(top) == []


# A reference resistor of 52.5 or 52.7 um, the one of the first sizing, once gave some wires a width of an odd
# number of grid units, which drawn about a centre line on the grid put their edges half a unit off it (3.1 Offgrid in
# the kit's DRC), for example a Metal5 bridge 1.935 um wide from x = 9.1075 to 11.0425.
@pytest.mark.parametrize("length", [52.5, 52.7])
def test_reference_length_draws_on_the_grid(tmp_path, length):
    text = SIZES.read_text()
    found = re.search(r"^\[reference\]\n(?:.*\n)*?length = ([\d.]+)$", text, re.M)
    assert found, "the sizes give no reference length"
    changed = tmp_path / "sizes.toml"
    changed.write_text(text[:found.start(1)] + f"{length}" + text[found.end(1):])
    path = tmp_path / f"{CELL}.gds"
    layout.write(changed, path)
    top = next(cell for cell in gdstk.read_gds(str(path)).cells if cell.name == CELL)
    assert off_grid_corners(top) == []


# With an I DAC of 1.0 um units against 2.0 um in the Q one, the sizes of the planted fault tail_shrunk, the router's
# grid once spanned only the narrower half on both sides, so the Q pull-down at the wider edge held no node.
def test_dacs_of_unequal_units_build_with_their_ports_inside_the_outline(tmp_path):
    table = sizes.load(SIZES)
    table["dac"]["unit_width"]["i"] = 1.0
    path = tmp_path / "sizes.toml"
    path.write_text(sizes.text(table, ["# unequal DAC units"]))
    gds = tmp_path / f"{CELL}.gds"
    layout.write(path, gds)
    top = next(cell for cell in gdstk.read_gds(str(gds)).cells if cell.name == CELL)
    (x0, y0), (x1, y1) = top.bounding_box()
    labels = {label.text: label.origin for label in top.labels}
    assert {"INIP", "ININ", "INQP", "INQN"} <= set(labels)
    assert all(x0 < x < x1 and y0 < y < y1 for x, y in labels.values())


def test_a_klayout_run_keeps_its_temporary_files_to_itself(tmp_path, monkeypatch):
    # The kit's PCell library writes each module with #ifdef blocks, ptap1_code among them, preprocessed to a fixed
    # name in the temporary folder and deletes it after the import, so two klayout runs at once once failed with
    # FileNotFoundError. A directory of that name in the shared temporary folder stands in for the other run.
    shared = tmp_path / "shared"
    (shared / "ptap1_code_pre.py").mkdir(parents=True)
    monkeypatch.setenv("TMPDIR", str(shared))
    monkeypatch.setattr(layout.parts, "DEVICES", tmp_path / "devices")
    job = layout.pcell_job("rppd", {"w": 1.13, "l": 1.5})
    layout.draw_pcells([job])
    assert Path(job["gds"]).exists()
    assert [path.name for path in shared.iterdir()] == ["ptap1_code_pre.py"]


def test_switch_fingers_whose_strips_would_be_too_wide_are_refused():
    # With the 2 um units and 52.7 um reference of the first sizing, an inner strip of a switch of four-unit fingers
    # collects 2 x 4 units of about 61 uA, 0.487 mA, which at 1 mA/um needs 0.49 um of Metal1 in steps of 10 nm, past
    # the 0.3 um that the finger pitch leaves. Two-unit fingers need 0.25 um.
    table = sizes.load(SIZES)
    table["dac"]["unit_width"] = {"i": 2.0, "q": 2.0}
    table["reference"]["length"] = 52.7
    assert table["dac"]["segment_units"] == 2
    layout.floorplan(table)
    table["dac"]["segment_units"] = 4
    with pytest.raises(IlisizeError, match=r"switch fingers of bit 6 need Metal1 strips of 0\.49 um, wider than the 0\.3 um"):
        layout.floorplan(table)


# With DAC units of 1.2 um, those of trial 187 of the TPE study, the Via1 pad of a drain once hung 0.17 um above the
# gate contact pad of its finger, under the 0.18 um Metal1 space (M1.b), in 128 places.
def test_drain_pads_of_short_fingers_clear_the_gate_contact_pads(tmp_path):
    table = sizes.load(SIZES)
    table["dac"]["unit_width"] = {"i": 1.2, "q": 1.2}
    path = tmp_path / "sizes.toml"
    path.write_text(sizes.text(table, ["# short DAC fingers"]))
    gds = tmp_path / f"{CELL}.gds"
    layout.write(path, gds)
    top = next(cell for cell in gdstk.read_gds(str(gds)).cells if cell.name == CELL)
    boxes = [polygon.bounding_box() for polygon in top.copy("flat").flatten().polygons
             if (polygon.layer, polygon.datatype) == (8, 0)]
    pads = [box for box in boxes if abs(box[1][0] - box[0][0] - 0.26) < 1e-6 and abs(box[1][1] - box[0][1] - 0.36) < 1e-6]
    assert pads, "no gate contact pad of 0.26 um by 0.36 um on Metal1"
    close = []
    for (x0, y0), (x1, y1) in pads:
        for (a0, b0), (a1, b1) in boxes:
            if a0 < x1 - 1e-6 and a1 > x0 + 1e-6 and y1 + 1e-6 < b0 < y1 + 0.18 - 1e-6:
                close.append(((x0, y1), (a0, b0)))
    assert close == []
