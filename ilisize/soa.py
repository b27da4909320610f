"""The safe-operating-area check: every npn13G2 and lv MOS of the cell at every state, against the kit's ratings."""

import argparse
import array
import dataclasses
import math
import os
import re
import resource
import sys
from pathlib import Path

from . import CELL, runner
from .errors import IlisizeError

DECK = Path("benches/soa.sp")
STATES = Path("cells/vector_modulator_states.inc")
INSTANCE = "xdut"
LOGIC_HIGH_V = 1.2


@dataclasses.dataclass(frozen=True)
class Rating:
    limit: float
    unit: str
    source: str


SPECIFICATION = "SG13G2 Process Specification Rev. 1.2"
HBT_CARD = "sg13g2_hbt_mod.lib, npn13G2 model card"
# The process specification gives a minimum and a target for each breakdown voltage. The minimum is held, since
# a wafer that passes process control may break down there, except for BVCEO: it is the breakdown with the base
# open (measurement condition A.p), and every npn13G2 of the cell has its base driven, where the collector holds
# more. There the target, 1.6 V, is held, which is also the model card's stated maximum and its vce_max.
RATINGS = {
    "vce": Rating(1.6, "V", f"{SPECIFICATION}, section 3.1 npn13g2, NPN13G2_BVCEO target (minimum 1.4 V); "
                            f"{HBT_CARD}, maximum collector-to-emitter voltage and vce_max"),
    "vcb": Rating(3.8, "V", f"{SPECIFICATION}, section 3.1 npn13g2, NPN13G2_BVCBO minimum (target 4.8 V)"),
    "veb": Rating(1.0, "V", f"{SPECIFICATION}, section 3.1 npn13g2, NPN13G2_BVEBO minimum (target 1.6 V)"),
    # The model is valid below 3 mA an emitter, so no simulated figure of the cell holds beyond it. The process
    # specification's NPN13G2_ICMAX, 3.5 mA for one emitter, lies above.
    "ic_per_emitter": Rating(3e-3, "A", f"{HBT_CARD}, valid range ic < 0.003*Nx A; {SPECIFICATION}, "
                                        "section 3.1 npn13g2, NPN13G2_ICMAX 3.5 mA"),
}
# The thin gate oxide serves the 1.2 V logic (section 1, General Information), and section 2.1 measures the lv
# devices at 1.2 V. The lv model cards warn only past 1.6 V (VGS_MAX to VSB_MAX in sg13g2_moslv_parm.lib).
HBT_QUANTITIES = ("vce", "vcb", "veb", "ic_per_emitter")
MOS_QUANTITIES = ("vgs", "vgd", "vgb", "vds", "vdb", "vsb")
RATINGS |= {quantity: Rating(1.2, "V", f"{SPECIFICATION}, section 1 General Information, thin gate oxide for the "
                                      "1.2 V logic (model card limit 1.6 V)") for quantity in MOS_QUANTITIES}
HBT_MODELS = ("npn13g2",)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
HBT_TERMINALS = ("c", "b", "e")
MOS_TERMINALS = ("d", "g", "s", "b")
# the collector current of the VBIC device inside the kit's npn13G2 subcircuit
HBT_PROBE = "@q.{instance}.{device}.qnpn13g2[ic]"


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nodes: dict
    emitters: int = 1


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple
    unchecked: dict


@dataclasses.dataclass(frozen=True)
class Finding:
    device: str
    quantity: str
    state: int
    value: float
    margin_pct: float


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise IlisizeError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cell(text, name=CELL):
    """The ports and the rated devices of one flat subcircuit, with each device's terminal nodes from its line."""
    lines = _logical_lines(text)
    defined = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1}
    start = next((index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(name)}(\s|$)", line)), None)
    if start is None:
        raise IlisizeError(f"the netlist holds no subcircuit {name}")
    ports = tuple(port for port in lines[start].split()[2:] if "=" not in port)
    devices, unchecked = [], {}
    for line in lines[start + 1:]:
        if re.match(r"(?i)\.ends\b", line):
            break
        words = line.split()
        first = words[0][0].lower()
        if first in "qmn":
            raise IlisizeError(f"device {words[0]} is a bare transistor, which the check can't rate: {line[:80]}")
        if first != "x":
            continue
        settings = [index for index, word in enumerate(words) if "=" in word]
        end = settings[0] if settings else len(words)
        if end < 3:
            raise IlisizeError(f"device line not understood: {line[:80]}")
        model, nodes = words[end - 1].lower(), words[1:end - 1]
        values = dict(word.lower().split("=", 1) for word in words[end:] if "=" in word)
        if model in defined:
            raise IlisizeError(f"instance {words[0]} of subcircuit {model}: the check reads a flat netlist only")
        if model in HBT_MODELS:
            if len(nodes) != 4:
                raise IlisizeError(f"npn13G2 {words[0]} has {len(nodes)} nodes, not 4: {line[:80]}")
            if float(values.get("m", "1")) != 1:
                raise IlisizeError(f"npn13G2 {words[0]} has m={values['m']}, which the check does not divide")
            emitters = _whole(values.get("nx", "1"), words[0])
            devices.append(Device(words[0].lower(), "hbt", dict(zip(HBT_TERMINALS, nodes)), emitters))
        elif model in MOS_MODELS:
            if len(nodes) != 4:
                raise IlisizeError(f"lv MOS {words[0]} has {len(nodes)} nodes, not 4: {line[:80]}")
            devices.append(Device(words[0].lower(), "mos", dict(zip(MOS_TERMINALS, nodes))))
        elif model.startswith("npn"):
            raise IlisizeError(f"device {words[0]} is a {model}, for which the check holds no rating")
        else:
            unchecked[model] = unchecked.get(model, 0) + 1
    else:
        raise IlisizeError(f"the subcircuit {name} has no .ends")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise IlisizeError(f"the subcircuit {name} names a device twice")
    if not any(device.kind == "hbt" for device in devices) or not any(device.kind == "mos" for device in devices):
        raise IlisizeError(f"the subcircuit {name} holds no npn13G2 or no lv MOS, so there is nothing to check")
    return Cell(name, ports, tuple(devices), unchecked)


def _whole(text, device):
    try:
        value = float(text)
    except ValueError:
        raise IlisizeError(f"npn13G2 {device} has Nx={text}, not a number") from None
    if value < 1 or value != int(value):
        raise IlisizeError(f"npn13G2 {device} has Nx={text}, not a whole number of emitters")
    return int(value)


def read_states(text):
    """The sign and code of each VGA for each state, from the compose lines of the state table."""
    vectors = {}
    for line in _logical_lines(text):
        words = line.split()
        if len(words) > 3 and words[0] == "compose" and words[2] == "values":
            try:
                vectors[words[1]] = [float(word) for word in words[3:]]
            except ValueError:
                raise IlisizeError(f"the state table's vector {words[1]} holds a word that is not a number") from None
    names = ("state_sign_i", "state_code_i", "state_sign_q", "state_code_q")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise IlisizeError(f"the state table lacks {', '.join(missing)}")
    counts = {len(vectors[name]) for name in names}
    if len(counts) != 1:
        raise IlisizeError(f"the state table's vectors differ in length: {sorted(counts)}")
    states = []
    for values in zip(*(vectors[name] for name in names)):
        if any(value != int(value) or value < 0 for value in values) or values[0] > 1 or values[2] > 1:
            raise IlisizeError(f"the state table holds a sign or code that is not a whole number in range: {values}")
        states.append(tuple(int(value) for value in values))
    return states


def control_ports(cell, states):
    """{port: (column of the state, bit or None)}: the two signs and the DAC bits of the cell."""
    lowered = {port.lower(): port for port in cell.ports}
    controls = {}
    for port in ("si", "sq"):
        if port not in lowered:
            raise IlisizeError(f"the cell has no port {port.upper()}")
        controls[lowered[port]] = (0 if port == "si" else 2, None)
    for path, column in (("i", 1), ("q", 3)):
        bits = sorted(int(match[1]) for port in lowered if (match := re.fullmatch(rf"d{path}\[(\d+)\]", port)))
        if not bits or bits != list(range(len(bits))):
            raise IlisizeError(f"the cell's D{path.upper()} ports are not bits 0 to N")
        largest = max(state[column] for state in states)
        if largest >= 2 ** len(bits):
            raise IlisizeError(f"code {largest} of the state table needs more than the {len(bits)} D{path.upper()} bits")
        for bit in bits:
            controls[lowered[f"d{path}[{bit}]"]] = (column, bit)
    return controls


# Newton iterations of one step of the sweep on the cell: about 10 for a change of DAC codes and 14 for a change of
# sign at 27 C. A step that fails is solved again from scratch by gmin stepping, about 150 iterations. Steps fail
# where a DAC turns on from code 0, at 125 C where a code rises four times or more, and at -40 and 125 C at most
# changes of sign.
STEP_ITERATIONS = 10
SIGN_ITERATIONS = 60
FAILED_ITERATIONS = 200
SAFE_RISE = 2
PHASES = 16


def step_cost(first, second):
    """The expected Newton iterations of a step of the sweep from one state (sign I, code I, sign Q, code Q) to another."""
    if first == second:
        return 0
    cost = STEP_ITERATIONS
    if first[0] != second[0] or first[2] != second[2]:
        cost += SIGN_ITERATIONS
    for before, after in ((first[1], second[1]), (first[3], second[3])):
        if after > before and (before == 0 or after > SAFE_RISE * before):
            cost += FAILED_ITERATIONS
    return cost


def sweep_order(states):
    """The order of the sweep: the phase states one after the other, each from the top amplitude code down or from the
    lowest up, alternately. Along a phase both codes move together by about 2 dB a step, so the solution of each
    step predicts the next. On the schematic at -40 C with the rounded table of commit 474bac6, an order that changes
    the fewest controls between neighbours had 218 states solved again from scratch, this walk 9. The walk either
    takes each phase whole, or takes the states of one quadrant of signs at a time, so that the signs change only
    three times. Of its rotations, directions and these two forms, the one with the fewest modelled iterations is
    taken."""
    if not states or len(states) % PHASES:
        raise IlisizeError(f"the state table holds {len(states)} states, not a whole number of {PHASES} phase states")
    amplitudes = len(states) // PHASES

    def walk(phases, inward, members):
        path = []
        for phase in phases:
            column = [code * PHASES + phase for code in range(amplitudes) if code * PHASES + phase in members]
            if column:
                path += column if inward else column[::-1]
                inward = not inward
        return path, inward

    everything = set(range(len(states)))
    candidates = []
    for first in range(PHASES):
        for turn in (1, -1):
            phases = [(first + turn * step) % PHASES for step in range(PHASES)]
            quadrants = list(dict.fromkeys((states[phase][0], states[phase][2]) for phase in phases))
            quadrants += [quadrant for quadrant in dict.fromkeys((state[0], state[2]) for state in states) if quadrant not in quadrants]
            for inward in (True, False):
                whole, _ = walk(phases, inward, everything)
                grouped, direction = [], inward
                for quadrant in quadrants:
                    members = {index for index in everything if (states[index][0], states[index][2]) == quadrant}
                    part, direction = walk(phases, direction, members)
                    grouped += part
                for path in (whole, grouped):
                    cost = sum(step_cost(states[a], states[b]) for a, b in zip(path, path[1:]))
                    candidates.append((cost, path))
    return min(candidates)[1]


def _table(levels, logic_high):
    """pwl points that hold each level at its own index and go straight to the next. ngspice takes the slope of the
    segment after a point, so the first Newton iteration of a step already sees the new level. With a flat table
    it saw the old one, and the steps took 6 to 13% more iterations on the schematic."""
    points, index = [], 0
    while index < len(levels):
        end = index
        while end + 1 < len(levels) and levels[end + 1] == levels[index]:
            end += 1
        volts = logic_high * levels[index]
        points += [(index, volts)] + ([(end, volts)] if end > index else [])
        index = end + 1
    # a point past the last, as pwl needs two
    points.append((len(levels), points[-1][1]))
    return ", ".join(f"{x:g},{y:g}" for x, y in points)


def _top_node(port):
    lowered = port.lower()
    return "0" if lowered == "vss" else re.sub(r"[\[\]]", "", lowered)


def node_map(cell):
    """{node of the cell: its name in the sweep}, for every node that a rated device touches."""
    ports = {port.lower(): _top_node(port) for port in cell.ports}
    found = {}
    for device in cell.devices:
        for node in device.nodes.values():
            found[node] = ports.get(node.lower(), f"{INSTANCE}.{node.lower()}")
    return found


def probes(cell):
    return {device.name: HBT_PROBE.format(instance=INSTANCE, device=device.name)
            for device in cell.devices if device.kind == "hbt"}


def states_include(cell, states, order, logic_high=LOGIC_HIGH_V, options=""):
    """The cell, its supply, the control sources of the states in sweep order, the saved vectors and the sweep."""
    ports = {port.lower() for port in cell.ports}
    if "vdd" not in ports or "vss" not in ports:
        raise IlisizeError("the cell has no port VDD or no port VSS")
    controls = control_ports(cell, states)
    lines = [f"{INSTANCE} {' '.join(_top_node(port) for port in cell.ports)} {cell.name}", "vdd vdd 0 {vdd}", "vstate state 0 0"]
    for port, (column, bit) in controls.items():
        levels = [states[index][column] if bit is None else states[index][column] >> bit & 1 for index in order]
        lines.append(f"b{_top_node(port)} {_top_node(port)} 0 v = pwl(v(state), {_table(levels, logic_high)})")
    saved = sorted({node for node in node_map(cell).values() if node != "0"}) 
    vectors = [f"v({node})" for node in saved] + list(probes(cell).values())
    lines += [".save " + " ".join(vectors[:8])] + ["+ " + " ".join(vectors[index:index + 8]) for index in range(8, len(vectors), 8)]
    if options:
        lines.append(f".option {options}")
    lines.append(f".dc vstate 0 {len(order) - 1} 1")
    return "\n".join(lines) + "\n"


def read_raw(path):
    """{vector name: values} of a binary ngspice raw file of real vectors."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise IlisizeError(f"raw file {path} can't be read: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise IlisizeError(f"raw file {path} has no binary section")
    header = data[:marker].decode("latin-1")
    fields = dict(re.findall(r"(?m)^(No\. Variables|No\. Points|Flags):\s*(.*)$", header))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise IlisizeError(f"raw file {path} does not give its number of vectors and points") from None
    if "complex" in fields.get("Flags", ""):
        raise IlisizeError(f"raw file {path} holds complex vectors, not an operating-point sweep")
    names = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[-1])
    if [int(index) for index, _ in names] != list(range(count)):
        raise IlisizeError(f"raw file {path} lists {len(names)} vectors, not the {count} it announces")
    values = array.array("d")
    body = data[marker + len("Binary:\n"):]
    if len(body) != 8 * count * points:
        raise IlisizeError(f"raw file {path} holds {len(body)} bytes of values, not {8 * count * points} "
                           f"for {count} vectors of {points} points")
    values.frombytes(body)
    columns = {}
    for index, (_, name) in enumerate(names):
        columns[_vector_key(name)] = values[index::count].tolist()
    return columns


def _vector_key(name):
    lowered = name.lower()
    match = re.fullmatch(r"[vi]\((.*)\)", lowered)
    return match[1] if match else lowered


@dataclasses.dataclass(frozen=True)
class Result:
    """The states in the order of the sweep, and for each node of a rated device and each collector current its
    values in that order."""
    order: tuple
    voltages: dict
    currents: dict


def result_of(columns, cell, order):
    """The sweep's vectors in the cell's names, refused when a point, a vector or a finite value is missing."""
    sweep = columns.get("v-sweep")
    if sweep is None:
        raise IlisizeError("the sweep wrote no vector v-sweep")
    if len(sweep) != len(order) or any(abs(value - index) > 1e-9 for index, value in enumerate(sweep)):
        done = set(order[:min(len(sweep), len(order))])
        missing = [state for state in order if state not in done]
        raise IlisizeError(f"the sweep ran {len(sweep)} of {len(order)} points; states missing: {_some(missing) or 'none'}")
    voltages, currents = {}, {}
    for node, top in node_map(cell).items():
        voltages[node] = [0.0] * len(order) if top == "0" else _column(columns, top)
    for device, probe in probes(cell).items():
        currents[device] = _column(columns, probe.lower())
    return Result(tuple(order), voltages, currents)


def _column(columns, name):
    values = columns.get(name)
    if values is None:
        raise IlisizeError(f"the sweep saved no vector {name}")
    bad = next((index for index, value in enumerate(values) if not math.isfinite(value)), None)
    if bad is not None:
        raise IlisizeError(f"the vector {name} holds {values[bad]} at point {bad}, not a finite number")
    return values


def _some(items, count=6):
    items = list(items)
    return ", ".join(map(str, items[:count])) + (f" and {len(items) - count} more" if len(items) > count else "")


def quantities(device, result):
    """{quantity: its values in the order of the sweep} of one device, each in the sense that its rating bounds."""
    try:
        volts = {terminal: result.voltages[node] for terminal, node in device.nodes.items()}
    except KeyError as error:
        raise IlisizeError(f"the sweep holds no voltage at node {error.args[0]} of {device.name}") from None
    if device.kind == "hbt":
        current = result.currents.get(device.name)
        if current is None:
            raise IlisizeError(f"the sweep holds no collector current of {device.name}")
        c, b, e = volts["c"], volts["b"], volts["e"]
        return {"vce": [x - y for x, y in zip(c, e)], "vcb": [x - y for x, y in zip(c, b)],
                "veb": [x - y for x, y in zip(e, b)], "ic_per_emitter": [abs(x) / device.emitters for x in current]}
    d, g, s, b = (volts[terminal] for terminal in MOS_TERMINALS)
    return {"vgs": [abs(x - y) for x, y in zip(g, s)], "vgd": [abs(x - y) for x, y in zip(g, d)],
            "vgb": [abs(x - y) for x, y in zip(g, b)], "vds": [abs(x - y) for x, y in zip(d, s)],
            "vdb": [abs(x - y) for x, y in zip(d, b)], "vsb": [abs(x - y) for x, y in zip(s, b)]}


def margin_pct(quantity, value):
    """The margin of a value to its rating in percent of the rating. A voltage is read to 1 uV, the node tolerance
    (vntol) of ngspice, so a gate driven at exactly the 1.2 V logic level stands at its rating."""
    rating = RATINGS[quantity]
    if rating.unit == "V":
        value = round(value, 6)
    return (rating.limit - value) / rating.limit * 100


def findings(cell, result, states=None):
    """The least margin of each device and quantity over the states, with the state where it lies."""
    if states is not None:
        missing = sorted(set(states) - set(result.order))
        if missing:
            raise IlisizeError(f"no operating point for states {_some(missing)}")
    found = []
    for device in cell.devices:
        for quantity, values in quantities(device, result).items():
            greatest = max(range(len(values)), key=values.__getitem__)
            found.append(Finding(device.name, quantity, result.order[greatest], values[greatest],
                                 margin_pct(quantity, values[greatest])))
    return found


def at_state(cell, result, state):
    """{device: {quantity: value}} at one state of the sweep."""
    if state not in result.order:
        raise IlisizeError(f"no operating point for state {state}")
    position = result.order.index(state)
    return {device.name: {quantity: values[position] for quantity, values in quantities(device, result).items()}
            for device in cell.devices}


def least(found):
    """The finding of least margin; of equal margins, the first device by name."""
    if not found:
        raise IlisizeError("no device was checked")
    order = {quantity: index for index, quantity in enumerate(HBT_QUANTITIES + MOS_QUANTITIES)}
    return min(found, key=lambda finding: (finding.margin_pct, finding.device, order[finding.quantity]))


def _cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sweep(netlist, header, folder, states=None, logic_high=LOGIC_HIGH_V, options="", deck=DECK, table=STATES, name=CELL):
    """Runs the sweep in folder and returns the cell, its result and ngspice's log."""
    netlist, header, folder = Path(netlist), Path(header), Path(folder)
    for path, what in ((netlist, "netlist"), (header, "model header"), (deck, "deck"), (table, "state table")):
        if not Path(path).is_file():
            raise IlisizeError(f"the {what} {path} is missing")
    cell = read_cell(netlist.read_text(), name)
    table_states = read_states(Path(table).read_text())
    chosen = set(range(len(table_states)) if states is None else states)
    if not chosen <= set(range(len(table_states))):
        raise IlisizeError(f"the state table holds states 0 to {len(table_states) - 1} only")
    order = [state for state in sweep_order(table_states) if state in chosen]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "soa.raw").unlink(missing_ok=True)
    (folder / "soa_states.inc").write_text(states_include(cell, table_states, order, logic_high, options))
    text = Path(deck).read_text()
    for included, path in (("header.spice", header), ("netlist.spice", netlist), ("soa_states.inc", folder / "soa_states.inc")):
        if f".include {included}" not in text:
            raise IlisizeError(f"the deck {deck} has no line .include {included}")
        text = text.replace(f".include {included}", f".include {path.resolve()}", 1)
    (folder / "soa.sp").write_text(text)
    # The sign-off names its own start-up file in SPICE_USERINIT_DIR, which ngspice reads instead of this one.
    try:
        output = runner.ngspice(folder, "soa.sp", "soa.log")
    except IlisizeError as error:
        raise IlisizeError(f"the sweep failed: {error}") from None
    if not (folder / "soa.raw").is_file():
        raise IlisizeError(f"the sweep wrote no soa.raw; see {folder}/soa.log")
    return cell, result_of(read_raw(folder / "soa.raw"), cell, order), output


def report(found, states):
    """The figures and the place of the least margin, as the sign-off reads them."""
    worst = least(found)
    lines = [f"states_checked = {len(states)}",
             f"devices_checked = {len({finding.device for finding in found})}",
             f"least_margin_pct = {worst.margin_pct:.4f}"]
    for kind, names in (("hbt", HBT_QUANTITIES), ("mos", MOS_QUANTITIES)):
        lines.append(f"{kind}_least_margin_pct = {least([f for f in found if f.quantity in names]).margin_pct:.4f}")
    lines.append(f"least margin at {worst.device}, {worst.quantity} {_show(worst.quantity, worst.value)} "
                 f"against {_show(worst.quantity, RATINGS[worst.quantity].limit)}, state {worst.state}")
    for quantity in HBT_QUANTITIES + MOS_QUANTITIES:
        top = least([finding for finding in found if finding.quantity == quantity])
        lines.append(f"  {quantity}: greatest {_show(quantity, top.value)} at {top.device}, state {top.state}, "
                     f"margin {top.margin_pct:.2f}% of {_show(quantity, RATINGS[quantity].limit)}")
    return "\n".join(lines)


def _show(quantity, value):
    return f"{value * 1e3:.4f} mA" if RATINGS[quantity].unit == "A" else f"{value:.4f} V"


def write_table(path, found):
    lines = ["device,quantity,state,value,rating,margin_pct"]
    lines += [f"{f.device},{f.quantity},{f.state},{f.value:.6g},{RATINGS[f.quantity].limit:g},{f.margin_pct:.4f}"
              for f in sorted(found, key=lambda f: (f.margin_pct, f.device, f.quantity))]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilisize.soa", description=__doc__)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default $SIGNOFF_NETLIST")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="default $SIGNOFF_HEADER")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="default $SIGNOFF_DIR")
    parser.add_argument("--table", default=STATES, help=f"the state table, default {STATES}")
    arguments = parser.parse_args(argv)
    try:
        for value, option in ((arguments.netlist, "--netlist"), (arguments.header, "--header"), (arguments.folder, "--folder")):
            if not value:
                raise IlisizeError(f"{option} is not given, and the sign-off set no value for it")
        try:
            logic_high = float(os.environ.get("SIGNOFF_LOGIC_HIGH", LOGIC_HIGH_V))
        except ValueError:
            raise IlisizeError(f"SIGNOFF_LOGIC_HIGH={os.environ['SIGNOFF_LOGIC_HIGH']} is not a number") from None
        cpu = _cpu_seconds()
        cell, result, log = sweep(arguments.netlist, arguments.header, arguments.folder, logic_high=logic_high,
                                  table=arguments.table)
        cpu = _cpu_seconds() - cpu
        states = len(read_states(Path(arguments.table).read_text()))
        found = findings(cell, result, range(states))
        write_table(Path(arguments.folder) / "soa.csv", found)
        text = report(found, result.order)
    except IlisizeError as error:
        print(f"soa: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"sweep_cpu_s = {cpu:.2f}")
    # Newton iterations of the sweep, and the states that ngspice solved again from scratch
    iterations = re.search(r"Total iterations = (\d+)", log)
    print(f"sweep_iterations = {iterations[1] if iterations else 'none'}")
    print(f"sweep_restarts = {log.count('Starting dynamic gmin stepping')}")
    if cell.unchecked:
        print("not rated here: " + ", ".join(f"{count} {model}" for model, count in sorted(cell.unchecked.items())))
    for quantity in HBT_QUANTITIES + MOS_QUANTITIES:
        print(f"rating of {quantity}: {_show(quantity, RATINGS[quantity].limit)}, {RATINGS[quantity].source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
