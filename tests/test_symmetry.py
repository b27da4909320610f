import re
from pathlib import Path

import gdstk
import pytest

from ilisize import CELL, layout, netlist, symmetry
from ilisize.errors import IlisizeError

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizes" / "vector_modulator.toml"


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("symmetry") / f"{CELL}.spice"
    netlist.write(SIZES, path)
    return path.read_text()


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("symmetry_gds") / f"{CELL}.gds"
    layout.write(SIZES, path)
    return path


def edited(text, device, change):
    lines = text.splitlines()
    at = next(index for index, line in enumerate(lines) if line.startswith(f"x{device} "))
    words = lines[at].split()
    if change == "size":
        words = [re.sub(r"^(Nx|w)=(\d+)", lambda match: f"{match[1]}={int(match[2]) * 2}", word) for word in words]
    elif change == "terminals":
        # drain and gate of a MOS, collector and emitter of an npn13G2, one end and the body of a resistor
        other = 2 if "nmos" in lines[at] else 3
        words[1], words[other] = words[other], words[1]
    elif change == "missing":
        del lines[at]
        return "\n".join(lines)
    elif change == "extra":
        lines.insert(at + 1, " ".join([words[0] + "_extra"] + words[1:]))
        return "\n".join(lines)
    lines[at] = " ".join(words)
    return "\n".join(lines)


def differences(text, tmp_path):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(text)
    return symmetry.check_netlist(symmetry.read_netlist(path))


def test_the_committed_cell_is_symmetric(schematic, gds, tmp_path):
    assert differences(schematic, tmp_path) == []
    assert symmetry.check_drawn(symmetry.read_gds(gds)) == []


# one device of the I VGA, one of the Q VGA, one of a P half and one of an N half
@pytest.mark.parametrize("device", ["qi_quad_1", "qq_quad_2", "qi_pair_p", "qq_pair_n", "mi_sign_keeper_p",
                                    "rq_base_n"])
@pytest.mark.parametrize("change", ["size", "terminals", "missing", "extra"])
def test_a_one_sided_change_fails(schematic, tmp_path, device, change):
    if change == "size" and device.startswith(("m", "r")):
        device = "qq_follower_n"
    found = differences(edited(schematic, device, change), tmp_path)
    assert found, f"{change} of {device} passed"


# A change made to a device and to each of its images keeps the cell symmetric.
@pytest.mark.parametrize("change", ["size", "terminals", "missing"])
def test_the_same_change_on_every_side_passes(schematic, tmp_path, change):
    devices = ["qi_quad_1", "qi_quad_2", "qi_quad_3", "qi_quad_4", "qq_quad_1", "qq_quad_2", "qq_quad_3", "qq_quad_4"]
    if change == "terminals":
        devices = ["mi_keeper", "mq_keeper"]
    text = schematic
    for device in devices:
        text = edited(text, device, change)
    assert differences(text, tmp_path) == []


def test_an_extra_device_on_both_vgas_passes(schematic, tmp_path):
    text = edited(edited(schematic, "mi_keeper", "extra"), "mq_keeper", "extra")
    assert differences(text, tmp_path) == []


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(IlisizeError, match="can't be read"):
        symmetry.read_netlist(tmp_path / "none.spice")


@pytest.mark.parametrize("text, message", [
    ("", "no single subcircuit"),
    (f".subckt {CELL} VDD\nxq1 a b c npn13G2 Nx=2\n.ends {CELL}\n", "can't be read as npn13G2"),
    (f".subckt {CELL} VDD\nxq1 a b c d npx Nx=2\n.ends {CELL}\n", "no device of the kit"),
    (f".subckt {CELL} VDD\n.ends {CELL}\n", "holds no device"),
])
def test_a_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(IlisizeError, match=message):
        symmetry.read_netlist(path)


def rewritten(gds, tmp_path, change):
    library = gdstk.read_gds(str(gds))
    top = next(cell for cell in library.top_level() if cell.name == CELL)
    change(top)
    path = tmp_path / "changed.gds"
    library.write_gds(str(path))
    return symmetry.read_gds(path)


def test_a_gds_without_the_rf_labels_fails(gds, tmp_path):
    def unlabel(top):
        for label in [label for label in top.labels if (label.layer, label.texttype) == (126, 25)]:
            top.remove(label)
    with pytest.raises(IlisizeError, match="no TopMetal1 label of port INIP"):
        symmetry.check_drawn(rewritten(gds, tmp_path, unlabel))


def test_a_gds_without_the_rf_lines_fails(gds, tmp_path):
    def strip(top):
        for polygon in [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (126, 0)]:
            top.remove(polygon)
    with pytest.raises(IlisizeError, match="lies on no TopMetal1 line"):
        symmetry.check_drawn(rewritten(gds, tmp_path, strip))


def test_a_p_line_one_percent_longer_fails(gds, tmp_path):
    def longer(top):
        labels = {label.text: label.origin for label in top.labels if (label.layer, label.texttype) == (126, 25)}
        line = next(polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (126, 0)
                    and polygon.contain(*labels["INIP"]))
        (x0, y0), (x1, y1) = line.bounding_box()
        top.add(gdstk.rectangle((x0, y0 - 0.01 * (y1 - y0)), (x1, y0 + 0.1), layer=126, datatype=0))
    found = symmetry.check_drawn(rewritten(gds, tmp_path, longer))
    assert found == ["the TopMetal1 line of port INIP differs from that of port ININ",
                     "the TopMetal1 line of port INIP differs from that of port INQP"]
