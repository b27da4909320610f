import math
import re
import struct
from pathlib import Path

import pytest

from ilisize import hand, kit, sizes, soa
from ilisize.errors import IlisizeError

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "tests/cases/soa_cell.spice"
STATES = ROOT / "tests/cases/soa_states.inc"
SCHEMATIC = ROOT / "cells/vector_modulator.spice"
# state 2 of tests/cases/soa_states.inc: both VGAs at code 90 and positive signs, the state of the hand calculation
HAND_STATE = 2
LOW_STATES = ROOT / "tests/cases/soa_low_states.inc"
LOW_STATE = 8


def hbt(name, emitters=2):
    return soa.Device(name, "hbt", {"c": f"{name}_c", "b": f"{name}_b", "e": f"{name}_e"}, emitters)


def mos(name):
    return soa.Device(name, "mos", {terminal: f"{name}_{terminal}" for terminal in "dgsb"})


def cell_of(*devices):
    return soa.Cell("cell", ("VDD", "VSS"), devices, {})


def result_of(devices, states, volts, currents=None):
    """A result whose nodes hold volts[device][terminal][k] and whose collector currents are currents[device][k]."""
    voltages = {}
    for device in devices:
        for terminal, node in device.nodes.items():
            voltages[node] = list(volts[device.name][terminal])
    return soa.Result(tuple(states), voltages, dict(currents or {}))


def hbt_volts(vce=1.0, vcb=0.2):
    # emitter at 0.5 V, so that VEB = VCB - VCE
    return {"c": [0.5 + vce], "b": [0.5 + vce - vcb], "e": [0.5]}


def margin(found, device, quantity):
    return next(f.margin_pct for f in found if f.device == device and f.quantity == quantity)


# ratings

@pytest.mark.parametrize("quantity", ["vce", "vcb", "veb", "ic_per_emitter"])
@pytest.mark.parametrize("past", [True, False])
def test_hbt_just_past_its_rating_fails_and_just_inside_passes(quantity, past):
    limit = soa.RATINGS[quantity].limit
    value = limit * (1.001 if past else 0.999)
    device = hbt("xq", emitters=2)
    volts = {"vce": hbt_volts(vce=value), "vcb": hbt_volts(vce=value - 1.0, vcb=value),
             "veb": hbt_volts(vce=0.1, vcb=0.1 + value), "ic_per_emitter": hbt_volts()}[quantity]
    current = 2 * value if quantity == "ic_per_emitter" else 1e-3
    found = soa.findings(cell_of(device), result_of([device], [7], {"xq": volts}, {"xq": [current]}))
    assert (margin(found, "xq", quantity) < 0) is past
    assert margin(found, "xq", quantity) == pytest.approx(-0.1 if past else 0.1, abs=1e-6)


@pytest.mark.parametrize("quantity, terminals", [("vgs", "gs"), ("vgd", "gd"), ("vgb", "gb"), ("vds", "ds"), ("vdb", "db"),
                                                 ("vsb", "sb")])
@pytest.mark.parametrize("past", [True, False])
def test_mos_terminal_just_past_its_rating_fails_and_just_inside_passes(quantity, terminals, past):
    value = soa.RATINGS[quantity].limit * (1.001 if past else 0.999)
    high, low = terminals
    # the pair at the value, every other terminal half way, so that no other pair passes the rating
    volts = {terminal: [value / 2] for terminal in "dgsb"}
    volts[high], volts[low] = [value + 0.3], [0.3]
    device = mos("xm")
    found = soa.findings(cell_of(device), result_of([device], [0], {"xm": volts}))
    assert (margin(found, "xm", quantity) < 0) is past
    assert [f.quantity for f in found if f.margin_pct < 0] == ([quantity] if past else [])


def test_mos_terminal_below_its_rating_by_its_magnitude_fails():
    device = mos("xm")
    volts = {"d": [0.0], "g": [-1.3], "s": [0.0], "b": [0.0]}
    found = soa.findings(cell_of(device), result_of([device], [0], {"xm": volts}))
    assert margin(found, "xm", "vgs") < 0


def test_gate_at_exactly_the_logic_level_stands_at_its_rating():
    device = mos("xm")
    volts = {"d": [0.3], "g": [1.2 + 3e-16], "s": [0.0], "b": [0.0]}
    found = soa.findings(cell_of(device), result_of([device], [0], {"xm": volts}))
    assert margin(found, "xm", "vgb") == 0
    assert soa.least(found).margin_pct == 0


def test_collector_current_is_divided_by_the_emitters():
    devices = [hbt("xq_two", emitters=2), hbt("xq_four", emitters=4)]
    volts = {device.name: hbt_volts() for device in devices}
    found = soa.findings(cell_of(*devices), result_of(devices, [0], volts, {"xq_two": [5e-3], "xq_four": [-5e-3]}))
    assert margin(found, "xq_two", "ic_per_emitter") == pytest.approx((3 - 2.5) / 3 * 100)
    assert margin(found, "xq_four", "ic_per_emitter") == pytest.approx((3 - 1.25) / 3 * 100)


# the worst device, state and quantity

@pytest.mark.parametrize("first", ["xq_low", "xq_high"])
def test_worst_device_is_found_in_either_order(first):
    devices = {"xq_low": hbt("xq_low"), "xq_high": hbt("xq_high")}
    ordered = [devices[first]] + [device for name, device in devices.items() if name != first]
    volts = {"xq_low": hbt_volts(vce=1.50), "xq_high": hbt_volts(vce=1.55)}
    currents = {"xq_low": [1e-3], "xq_high": [1e-3]}
    worst = soa.least(soa.findings(cell_of(*ordered), result_of(ordered, [3], volts, currents)))
    assert (worst.device, worst.quantity, worst.state) == ("xq_high", "vce", 3)
    assert worst.margin_pct == pytest.approx((1.6 - 1.55) / 1.6 * 100)


@pytest.mark.parametrize("order", [(4, 9), (9, 4)])
def test_worst_state_is_found_in_either_order(order):
    device = hbt("xq")
    vce = {4: 1.2, 9: 1.45}
    volts = {"c": [0.5 + vce[state] for state in order], "b": [1.2, 1.2], "e": [0.5, 0.5]}
    worst = soa.least(soa.findings(cell_of(device), result_of([device], order, {"xq": volts}, {"xq": [1e-3, 1e-3]})))
    assert (worst.state, worst.value) == (9, pytest.approx(1.45))


def test_report_names_the_least_margin_and_counts_the_states():
    devices = [hbt("xq"), mos("xm")]
    volts = {"xq": hbt_volts(vce=1.62), "xm": {"d": [0.5], "g": [1.0], "s": [0.0], "b": [0.0]}}
    found = soa.findings(cell_of(*devices), result_of(devices, [5], volts, {"xq": [1e-3]}))
    text = soa.report(found, [5])
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    assert figures["states_checked"] == "1"
    assert figures["devices_checked"] == "2"
    assert float(figures["least_margin_pct"]) == pytest.approx(-1.25)
    assert float(figures["mos_least_margin_pct"]) == pytest.approx(100 / 6, abs=1e-3)
    assert "least margin at xq, vce 1.6200 V against 1.6000 V, state 5" in text


# missing and garbled operating points

def write_raw(path, columns, points=None, cut=0):
    """A binary raw file as ngspice writes it, of the sweep and the given vectors."""
    names = ["v(v-sweep)"] + list(columns)
    count = len(next(iter(columns.values()))) if points is None else points
    rows = [[float(index)] + [values[index] for values in columns.values()] for index in range(count)]
    header = ["Title: test", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"{len(row)}d", *row) for row in rows)
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])


@pytest.fixture
def small_cell():
    return soa.read_cell(CELL.read_text(), "soa_cell")


def small_columns(small_cell, points=2, value=0.5):
    columns = {}
    for node, top in soa.node_map(small_cell).items():
        if top != "0":
            columns[f"v({top})"] = [value] * points
    for probe in soa.probes(small_cell).values():
        columns[f"i({probe})"] = [1e-3] * points
    return columns


def test_raw_file_read_back(folder, small_cell):
    write_raw(folder / "soa.raw", small_columns(small_cell))
    result = soa.result_of(soa.read_raw(folder / "soa.raw"), small_cell, [6, 2])
    assert result.order == (6, 2)
    assert result.voltages["mid"] == [0.5, 0.5]
    assert result.voltages["VSS"] == [0.0, 0.0]
    assert result.currents["xq_top"] == [1e-3, 1e-3]


def test_missing_state_fails(folder, small_cell):
    write_raw(folder / "soa.raw", small_columns(small_cell, points=1))
    with pytest.raises(IlisizeError, match="ran 1 of 2 points; states missing: 2"):
        soa.result_of(soa.read_raw(folder / "soa.raw"), small_cell, [6, 2])


def test_state_missing_from_the_result_fails(small_cell):
    device = hbt("xq")
    result = result_of([device], [0, 1], {"xq": {"c": [1, 1], "b": [0.5, 0.5], "e": [0, 0]}}, {"xq": [1e-3, 1e-3]})
    with pytest.raises(IlisizeError, match="no operating point for states 2"):
        soa.findings(cell_of(device), result, range(3))


@pytest.mark.parametrize("vector, cause", [("v(xdut.mid)", "saved no vector xdut.mid"),
                                           ("i(@q.xdut.xq_bottom.qnpn13g2[ic])", "saved no vector @q.xdut.xq_bottom")])
def test_missing_device_fails(folder, small_cell, vector, cause):
    columns = small_columns(small_cell)
    del columns[vector]
    write_raw(folder / "soa.raw", columns)
    with pytest.raises(IlisizeError, match=re.escape(cause)):
        soa.result_of(soa.read_raw(folder / "soa.raw"), small_cell, [6, 2])


def test_device_whose_node_has_no_voltage_fails():
    device = hbt("xq")
    result = soa.Result((0,), {"xq_c": [1.0], "xq_b": [0.5]}, {"xq": [1e-3]})
    with pytest.raises(IlisizeError, match="no voltage at node xq_e of xq"):
        soa.findings(cell_of(device), result)


@pytest.mark.parametrize("garble, cause", [
    ("nan", "holds nan at point 1, not a finite number"),
    ("cut", "bytes of values, not {size}"),
    ("text", "has no binary section"),
    ("count", "lists {count} vectors, not the {more} it announces"),
])
def test_garbled_operating_point_fails(folder, small_cell, garble, cause):
    columns = small_columns(small_cell)
    count = len(columns) + 1
    cause = cause.format(size=8 * count * 2, count=count, more=count + 1)
    path = folder / "soa.raw"
    if garble == "nan":
        columns["v(xdut.mid)"][1] = math.nan
    write_raw(path, columns, cut=8 if garble == "cut" else 0)
    if garble == "text":
        path.write_text(path.read_bytes().split(b"Binary:")[0].decode() + "Values:\n 0 0.5\n")
    if garble == "count":
        path.write_bytes(path.read_bytes().replace(f"No. Variables: {count}".encode(), f"No. Variables: {count + 1}".encode()))
    with pytest.raises(IlisizeError, match=re.escape(cause)):
        soa.result_of(soa.read_raw(path), small_cell, [6, 2])


def test_missing_raw_file_fails(folder):
    with pytest.raises(IlisizeError, match="can't be read"):
        soa.read_raw(folder / "soa.raw")


# the netlist

def test_cell_devices_and_terminals_come_from_their_lines(small_cell):
    assert [(d.name, d.kind, d.emitters) for d in small_cell.devices] == [("xq_top", "hbt", 2), ("xq_bottom", "hbt", 4),
                                                                          ("xm_switch", "mos", 1)]
    assert small_cell.devices[1].nodes == {"c": "mid", "b": "SQ", "e": "tail"}
    assert small_cell.devices[2].nodes == {"d": "tail", "g": "DI[0]", "s": "VSS", "b": "VSS"}
    assert small_cell.unchecked == {"sg13_hv_nmos": 1, "rppd": 1}
    assert soa.node_map(small_cell)["DI[0]"] == "di0"
    assert soa.node_map(small_cell)["VSS"] == "0"
    assert soa.node_map(small_cell)["mid"] == "xdut.mid"


@pytest.mark.parametrize("change, cause", [
    (("Nx=2", "Nx=two"), "Nx=two, not a number"),
    (("Nx=2", "Nx=1.5"), "not a whole number of emitters"),
    (("npn13G2 Nx=2", "npn13G2l Nx=2"), "is a npn13g2l, for which the check holds no rating"),
    (("Xm_switch tail DI[0] VSS VSS", "Xm_switch tail DI[0] VSS"), "has 3 nodes, not 4"),
    ((".subckt soa_cell", ".subckt other_cell"), "holds no subcircuit soa_cell"),
    (("R1 DQ[0] DQ[1] 1k", "Xinner DQ[0] DQ[1] soa_cell"), "reads a flat netlist only"),
    (("Xq_top VDD SI mid VSS npn13G2 Nx=2", "Q1 VDD SI mid npn"), "bare transistor"),
    ((".ends soa_cell", ""), "has no .ends"),
])
def test_garbled_netlist_fails(change, cause):
    text = CELL.read_text().replace(*change)
    with pytest.raises(IlisizeError, match=re.escape(cause)):
        soa.read_cell(text, "soa_cell")


def test_cell_without_a_rated_device_fails():
    text = "\n".join(line for line in CELL.read_text().splitlines() if "Xm_switch" not in line)
    with pytest.raises(IlisizeError, match="nothing to check"):
        soa.read_cell(text, "soa_cell")


def test_state_table_read():
    states = soa.read_states(STATES.read_text())
    assert len(states) == 16
    assert states[HAND_STATE] == (0, 90, 0, 90)


def test_garbled_state_table_fails():
    with pytest.raises(IlisizeError, match="state_code_q"):
        soa.read_states(STATES.read_text().replace("state_code_q", "state_code_z"))
    with pytest.raises(IlisizeError, match="not a number"):
        soa.read_states(STATES.read_text().replace(" 117 ", " 1l7 ", 1))


# the order of the sweep

def test_sweep_order_visits_every_state_once():
    states = soa.read_states((ROOT / "cells/vector_modulator_states.inc").read_text())
    order = soa.sweep_order(states)
    assert sorted(order) == list(range(len(states)))


def test_step_cost_marks_a_dac_turning_on_from_zero_and_a_large_rise():
    assert soa.step_cost((0, 8, 0, 8), (0, 16, 0, 8)) == soa.STEP_ITERATIONS
    assert soa.step_cost((0, 8, 0, 8), (0, 17, 0, 8)) == soa.STEP_ITERATIONS + soa.FAILED_ITERATIONS
    assert soa.step_cost((0, 0, 0, 8), (0, 1, 0, 8)) == soa.STEP_ITERATIONS + soa.FAILED_ITERATIONS
    assert soa.step_cost((0, 8, 0, 8), (1, 4, 0, 8)) == soa.STEP_ITERATIONS + soa.SIGN_ITERATIONS


# simulations of the schematic

@pytest.fixture(scope="module")
def stack(tmp_path_factory):
    folder = tmp_path_factory.mktemp("soa_stack")
    path = folder / "header.spice"
    path.write_text(kit.header(kit.corners()["tt"]))
    cell, result, _ = soa.sweep(SCHEMATIC, path, folder, states=[HAND_STATE], table=STATES)
    return soa.at_state(cell, result, HAND_STATE)


@pytest.fixture(scope="module")
def hand_stack():
    design = sizes.load(ROOT / "sizes/vector_modulator.toml")
    levels = hand.stack(design, code=90)
    # each input device carries half of its tail, and the conducting quad above it all of that
    levels["collector_a"] = hand.unit_current(design) * 90 / 2
    levels["quad_nx"], levels["pair_nx"] = design["quad"]["nx"], design["input_pair"]["nx"]
    return levels


@pytest.mark.parametrize("device", ["xqi_quad_1", "xqi_quad_3", "xqq_quad_1", "xqq_quad_3"])
def test_conducting_quad_against_the_hand_calculation(stack, hand_stack, device):
    # SI and SQ low put the high drive on SIP and SQP, the bases of quads 1 and 3
    figures = stack[device]
    assert figures["vce"] == pytest.approx(hand_stack["output_v"] - hand_stack["collector_v"], abs=0.07)
    assert figures["vcb"] == pytest.approx(hand_stack["output_v"] - hand_stack["sign_high_v"], abs=0.07)
    assert figures["veb"] == pytest.approx(hand_stack["collector_v"] - hand_stack["sign_high_v"], abs=0.07)
    assert figures["ic_per_emitter"] == pytest.approx(hand_stack["collector_a"] / hand_stack["quad_nx"], rel=0.1)


@pytest.mark.parametrize("device", ["xqi_pair_p", "xqi_pair_n", "xqq_pair_p", "xqq_pair_n"])
def test_input_pair_against_the_hand_calculation(stack, hand_stack, device):
    figures = stack[device]
    assert figures["vce"] == pytest.approx(hand_stack["collector_v"] - hand_stack["tail_v"], abs=0.07)
    assert figures["veb"] == pytest.approx(hand_stack["tail_v"] - hand_stack["bias_v"], abs=0.07)
    assert figures["ic_per_emitter"] == pytest.approx(hand_stack["collector_a"] / hand_stack["pair_nx"], rel=0.1)


def test_lv_mos_terminals_against_the_hand_calculation(stack, hand_stack):
    # code 90 turns on bits 6, 4, 3 and 1; a switch that is on has its gate at the 1.2 V logic level and its drain
    # on the tail, and the keeper has its gate on VREF and its drain on the tail
    switch, keeper = stack["xmi_switch_6"], stack["xmi_keeper"]
    assert switch["vgb"] == pytest.approx(hand.LOGIC_HIGH_V, abs=1e-6)
    assert switch["vdb"] == pytest.approx(hand_stack["tail_v"], abs=0.07)
    assert switch["vgd"] == pytest.approx(hand.LOGIC_HIGH_V - hand_stack["tail_v"], abs=0.07)
    assert keeper["vgs"] == pytest.approx(hand.REFERENCE_GATE_V, abs=0.05)
    assert keeper["vds"] == pytest.approx(hand_stack["tail_v"], abs=0.07)
    assert keeper["vgd"] == pytest.approx(hand_stack["tail_v"] - hand.REFERENCE_GATE_V, abs=0.07)
    assert stack["xmi_switch_5"]["vgb"] == pytest.approx(0, abs=1e-6)


def test_quad_with_its_drive_low_carries_nothing(stack, hand_stack):
    assert stack["xqi_quad_2"]["ic_per_emitter"] < 1e-6
    swing = hand_stack["sign_high_v"] - hand_stack["sign_low_v"]
    assert stack["xqi_quad_2"]["veb"] == pytest.approx(stack["xqi_quad_1"]["veb"] + swing, abs=0.05)


@pytest.mark.parametrize("corner_temp", [27, -40])
def test_sweep_gives_the_operating_point_of_a_cold_start(tmp_path_factory, corner_temp):
    folder = tmp_path_factory.mktemp("soa_cold")
    path = folder / "header.spice"
    path.write_text(kit.header(kit.corners()["tt"] | {"temp": corner_temp}))
    chosen = [0, 2, 4, 9, 12]
    cell, swept, _ = soa.sweep(SCHEMATIC, path, folder / "sweep", states=chosen, table=STATES)
    assert sorted(swept.order) == chosen
    for state in (2, 12):
        _, cold, _ = soa.sweep(SCHEMATIC, path, folder / f"cold_{state}", states=[state], table=STATES)
        position = swept.order.index(state)
        differences = [abs(values[position] - cold.voltages[node][0]) for node, values in swept.voltages.items()]
        assert len(differences) > 50
        assert max(differences) < 1e-3


def ngspice_warnings(log):
    """{(instance, quantity): value} of ngspice's safe-operating-area warnings."""
    found = {}
    for instance, quantity, value in re.findall(r"Instance: (\S+).*?\|?(Vce|Vbe|Vbc)\|?=(\S+) has exceeded", log, re.S):
        found[(instance.lower(), quantity.lower())] = float(value)
    return found


def test_ngspice_warnings_name_the_same_devices_past_vce_max(tmp_path):
    # At -40 C and the lowest code, the I quads of state 8 (I at code 4, Q off) sit past 1.6 V. ngspice reads
    # vce_max of the model card, 1.6 V as the check holds.
    path = tmp_path / "header.spice"
    path.write_text(kit.header(kit.corners()["tt"] | {"temp": -40}))
    cell, result, log = soa.sweep(SCHEMATIC, path, tmp_path, states=[LOW_STATE], table=LOW_STATES, options="warn=1 maxwarns=100")
    found = [f for f in soa.findings(cell, result) if f.quantity == "vce"]
    over = {f.device: f.value for f in found if f.margin_pct < 0}
    warned = {instance: value for (instance, quantity), value in ngspice_warnings(log).items() if quantity == "vce"}
    assert over, "no quad passed 1.6 V, so nothing was compared"
    assert set(warned) == {f"q.xdut.{device}.qnpn13g2" for device in over}
    for device, value in over.items():
        assert warned[f"q.xdut.{device}.qnpn13g2"] == pytest.approx(value, abs=1e-3)


def test_psp_warnings_name_the_same_gates_past_vgb_max(tmp_path):
    # With the logic at 1.7 V the gates of the switches that are on (bits 6, 4, 3 and 1 of code 90) pass 1.6 V, the lv model cards' VGB_MAX, which
    # PSP reports once SWSOA is set. It reports every Newton iteration, so its last value for an instance is the one
    # at the solution.
    path = tmp_path / "header.spice"
    path.write_text(kit.header(kit.corners()["tt"]) + ".param SWSOA=1\n")
    cell, result, log = soa.sweep(SCHEMATIC, path, tmp_path, states=[HAND_STATE], table=STATES, logic_high=1.7)
    over = {f.device: f.value for f in soa.findings(cell, result) if f.quantity == "vgb" and f.value > 1.6}
    warned = {}
    for instance, value in re.findall(r"n\.xdut\.(\S+)\.nsg13_lv_nmos: PSP103VA: Vgb=(\S+) has exceeded", log):
        warned[instance] = float(value)
    assert sorted(over) == ["xmi_switch_1", "xmi_switch_3", "xmi_switch_4", "xmi_switch_6",
                            "xmq_switch_1", "xmq_switch_3", "xmq_switch_4", "xmq_switch_6"]
    assert set(warned) == set(over)
    for device, value in over.items():
        assert warned[device] == pytest.approx(value, abs=1e-3)


# the command

def test_command_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "header.spice"
    path.write_text(kit.header(kit.corners()["tt"]))
    code = soa.main(["--netlist", str(SCHEMATIC), "--header", str(path), "--folder", str(tmp_path / "run"),
                     "--table", str(STATES)])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", captured.out))
    assert figures["states_checked"] == "16"
    assert figures["devices_checked"] == "57"
    assert math.isfinite(float(figures["least_margin_pct"]))
    assert float(figures["hbt_least_margin_pct"]) > 0
    assert (tmp_path / "run/soa.csv").read_text().startswith("device,quantity,state,value,rating,margin_pct")


def test_command_fails_when_the_simulation_fails(tmp_path, capsys):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(SCHEMATIC.read_text().replace(".ends vector_modulator", "xbroken VDD VSS nokit_device\n.ends vector_modulator"))
    path = tmp_path / "header.spice"
    path.write_text(kit.header(kit.corners()["tt"]))
    code = soa.main(["--netlist", str(netlist), "--header", str(path), "--folder", str(tmp_path / "run"),
                     "--table", str(STATES)])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert captured.err.startswith("soa: the sweep failed")
    assert len(captured.err.splitlines()) == 1


def test_command_fails_without_a_netlist(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    code = soa.main(["--header", str(tmp_path / "header.spice"), "--folder", str(tmp_path)])
    assert code == 1
    assert "--netlist is not given" in capsys.readouterr().err
