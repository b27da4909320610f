import subprocess
from pathlib import Path

import pytest
from planted import copy_tracked

from ilisize import CELL, circuit, extract, kit, layout, netlist, runner, sizes
from ilisize.errors import IlisizeError

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizes" / "vector_modulator.toml"


@pytest.fixture(scope="module")
def magic(tmp_path_factory):
    """Magic's netlist of the committed sizes, from signoff extract in a copy of the project."""
    folder = tmp_path_factory.mktemp("extract")
    copy_tracked(folder)
    layout.write(SIZES, folder / "build" / "gds" / f"{CELL}.gds")
    netlist.write(SIZES, folder / "cells" / f"{CELL}.spice")
    done = subprocess.run(["signoff", "extract", f"signoff/{CELL}.toml", "-D", "extracted="], cwd=folder,
                          capture_output=True, text=True)
    path = folder / "build" / "extracted" / f"{CELL}.spice"
    assert done.returncode == 0 and path.is_file(), done.stdout + done.stderr
    return path.read_text()


@pytest.fixture(scope="module")
def series():
    table = sizes.load(SIZES)
    return extract.wires(layout.build(table)[3], circuit.build(table))


def elements(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XRCLxrcl":
            found[words[0]] = words
    return found


def test_every_element_of_magic_is_kept_with_its_value(magic, series):
    own = elements(extract.inserted(magic, series, inductance=True))
    bipolar = 0
    for name, words in elements(magic).items():
        assert name in own, f"{name} of Magic's netlist is missing"
        if words[0].startswith("X") and words[5] == "npn13g2":
            bipolar += 1
            assert own[name][4:] == words[4:]
            continue
        assert own[name] == words
    assert bipolar == 16
    added = [name for name in own if name.startswith(("Rwire", "Lwire"))]
    assert len(added) == len(series) + sum(1 for wire in series if wire.inductance > 0)


def test_each_bipolar_terminal_gets_its_wire(magic, series):
    text = extract.inserted(magic, series, inductance=False)
    own = elements(text)
    assert own["Xqi_pair_p"][1:4] == ["qi_pair_p_c_wire", "qi_pair_p_b_wire", "qi_pair_p_e_wire"]
    wires = {words[2]: words for name, words in own.items() if name.startswith("Rwire")}
    assert wires["qi_pair_p_b_wire"][1] == "INIP"
    assert float(wires["qi_pair_p_b_wire"][3]) == pytest.approx(0.689, abs=0.001)
    # the output collectors hang from the tap after the shared feed
    assert wires["qi_quad_2_c_wire"][1] == "OUTP_tap"
    assert wires["OUTP_tap"][1] == "OUTP"


# The feed of qi_pair_p is a TopMetal1 bar 21.25 um long, 3 um wide and 2 um thick:
# 2e-7 H/m * 21.25 um * (ln(42.5 / 5) + 0.5 + 0.2235 * 5 / 21.25) = 11.44 pH. Its Metal1 strap into the base pin,
# 0.195 um long, 0.24 um wide and 0.42 um thick, adds 2e-7 H/m * 0.195 um * (ln(0.39 / 0.66) + 0.5 + 0.2235 * 0.66
# / 0.195) = 0.03 pH.
def test_one_bar_inductance_by_hand(series):
    assert extract.bar_inductance(21.25, 3.0, 2.0) * 1e12 == pytest.approx(11.44, rel=0.002)
    assert extract.bar_inductance(2 * 21.25, 3.0, 2.0) > 2 * 11.44e-12
    feed = next(wire for wire in series if wire.end == "qi_pair_p.b")
    assert feed.inductance * 1e12 == pytest.approx(11.47, rel=0.002)
    assert 0.0 < extract.bar_inductance(0.76, 6.0, 0.49) * 1e12 < 0.2
    assert extract.bar_inductance(0.0, 6.0, 0.49) == 0.0


def test_the_input_wire_resistance_is_its_path(series):
    feed = next(wire for wire in series if wire.end == "qi_pair_p.b")
    hand = 0.018 * 21.25 / 3.0 + 2.2 / 21 + 4 * 9.0 / 98 + 0.110 * 0.195 / 0.24
    assert feed.resistance == pytest.approx(hand, rel=0.01)


def test_every_signal_terminal_of_every_bipolar_has_a_wire(series):
    table = sizes.load(SIZES)
    terminals = {f"{device.name}.{pin}" for device in circuit.build(table).devices if device.model == "npn13G2"
                 for pin in "cbe" if device.pins[pin] not in ("VDD", "VSS")}
    assert terminals == {wire.end for wire in series if "." in wire.end}


def test_a_terminal_without_a_drawn_wire_fails(tmp_path):
    table = sizes.load(SIZES)
    drawing = layout.build(table)[3]
    drawing.paths = [path for path in drawing.paths if path.end != "qq_pair_n.b"]
    with pytest.raises(IlisizeError, match=r"no drawn wire reaches the npn13G2 terminal qq_pair_n\.b"):
        extract.wires(drawing, circuit.build(table))


@pytest.mark.parametrize("text, message", [
    ("", "no single subcircuit"),
    (".subckt vector_modulator VDD VSS\nXq1 a b\n.ends vector_modulator\n", "line 2 can't be read"),
    (".subckt vector_modulator VDD VSS\nXq1 a b c VSS npn13g2 nx=2\n+ more\n.ends vector_modulator\n", "continuation"),
])
def test_a_garbled_magic_netlist_writes_nothing(tmp_path, text, message):
    magic = tmp_path / "magic.spice"
    magic.write_text(text)
    outputs = [tmp_path / "rc.spice", tmp_path / "rlc.spice"]
    for path in outputs:
        path.write_text("stale")
    with pytest.raises(IlisizeError, match=message):
        extract.write(SIZES, magic, *outputs)
    assert not any(path.exists() for path in outputs)


def test_a_missing_magic_netlist_writes_nothing(tmp_path):
    outputs = [tmp_path / "rc.spice", tmp_path / "rlc.spice"]
    with pytest.raises(IlisizeError, match="can't be read"):
        extract.write(SIZES, tmp_path / "none.spice", *outputs)
    assert not any(path.exists() for path in outputs)


def test_a_terminal_on_another_net_than_its_wire_fails(magic):
    wire = extract.Series("i_tail", "qi_pair_p.b", 1.0)
    with pytest.raises(IlisizeError, match="Xqi_pair_p has its b on INIP, not on i_tail"):
        extract.inserted(magic, [wire], inductance=False)


# One emitter wire put in by the tool and the same wire written into the text of Magic's netlist read the same gains.
def test_states_bench_with_one_emitter_wire_matches_the_hand_edit(magic, tmp_path):
    line = "Xqi_pair_p i_collector_p INIP i_tail VSS npn13g2 nx=4"
    assert magic.count(line) == 1
    by_hand = magic.replace(line, "Xqi_pair_p i_collector_p INIP qi_pair_p_e_hand VSS npn13g2 nx=4\n"
                                  "Rhand i_tail qi_pair_p_e_hand 5")
    own = extract.inserted(magic, [extract.Series("i_tail", "qi_pair_p.e", 5.0)], inductance=False)
    netlists = {"hand": tmp_path / "hand.spice", "own": tmp_path / "own.spice", "magic": tmp_path / "magic.spice"}
    netlists["hand"].write_text(by_hand)
    netlists["own"].write_text(own)
    netlists["magic"].write_text(magic)
    corner = kit.corners()["tt"]
    jobs = [runner.Job(f"states_{name}", ROOT / "benches" / "states.sp", path, corner,
                       figures=("peak_gain_db", "phase_rms_deg"), post="python3 benches/states_post.py")
            for name, path in netlists.items()]
    results = {job.name: result.figures for job, result in zip(jobs, runner.run_all(jobs, root=tmp_path / "runs"))}
    assert results["states_own"]["peak_gain_db"] == pytest.approx(results["states_hand"]["peak_gain_db"], abs=0.05)
    assert results["states_own"]["phase_rms_deg"] == pytest.approx(results["states_hand"]["phase_rms_deg"], abs=0.05)
    # 5 Ohm of emitter wire costs more than 0.5 dB, so the comparison is not blind to the wire
    assert results["states_magic"]["peak_gain_db"] - results["states_own"]["peak_gain_db"] > 0.5
