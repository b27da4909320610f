import dataclasses
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from . import CELL, circuit, kit, layout, runner, sizes as sizes_module
from .errors import IlisizeError
from .layout import rf
from .layout.geometry import METAL1, METAL2, METAL3, METAL4, METAL5, PITCH, TOPMETAL1, VIA2, VIA3, via_array
from .layout.router import capacity_width

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "extracted"
MAGIC = FOLDER / f"{CELL}.spice"
CONFIG = ROOT / "signoff" / f"{CELL}.toml"
LIMITS = ROOT / "signoff" / f"{CELL}.limits.toml"
BENCHES = ROOT / "benches"
# tt, and the corner of the least peak gain in the sign-off
CHECK_CORNERS = ("tt", "hbt_wcs_res_wcs")

# layer thickness in um, from the IHP SG13G2 open source Process Specification, Rev. 1.2, section 2.16
THICKNESS = {METAL1: 0.42, METAL2: 0.49, METAL3: 0.49, METAL4: 0.49, METAL5: 0.49, TOPMETAL1: 2.0}
MU0 = 4e-7 * math.pi
PINS = {"c": 1, "b": 2, "e": 3}
SUPPLIES = ("VDD", "VSS")


def bar_inductance(length, width, thickness):
    """Partial self-inductance in H of a straight bar of rectangular section, in um, whose return current is taken
    at infinity: L = mu0 l / 2 pi (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l).

    The formula is meant for a bar much longer than its section. For a short wide bar, such as a port plate, it gives a
    small positive value, under 0.2 pH for the plates that the cell draws."""
    if length <= 0:
        return 0.0
    side = width + thickness
    return MU0 * length * 1e-6 / (2 * math.pi) * (math.log(2 * length / side) + 0.5 + 0.2235 * side / length)


def piece_inductance(piece):
    if piece.cuts:
        return 0.0
    # a strapped track is one bar as thick as both layers
    thickness = sum(THICKNESS[layer] for layer in piece.layers)
    return bar_inductance(piece.length, piece.width, thickness)


@dataclasses.dataclass
class Series:
    """A wire put in series: from a node of Magic's netlist, a tap of the project, or the node a device terminal was on,
    to a device terminal or a tap."""
    start: str
    end: str
    resistance: float
    inductance: float = 0.0
    via: str = ""


def route_resistance(router, net, pin):
    """The resistance in Ohm of a routed pin: its landing cuts and the route that starts at it, if any."""
    # a light landing is reached by one Via2
    resistance = rf.CUT[VIA2] if pin.layer == 2 else 0.0
    nodes = set(pin.nodes) | ({pin.reserved} if pin.reserved else set())
    for route in router.routes.get(net, []):
        # a wide route may start up to its radius along a row or a column from the pin
        layer, i, j = route.nodes[0]
        reach = range(-route.radius, route.radius + 1)
        if not any((layer, i + step, j) in nodes or (layer, i, j + step) in nodes for step in reach):
            continue
        for previous, node in zip(route.nodes, route.nodes[1:]):
            if previous[0] == node[0]:
                resistance += rf.SHEET[(METAL3, METAL4)[node[0]]] * PITCH / route.width
            elif route.radius == 0:
                resistance += rf.CUT[VIA3]
            else:
                pad = capacity_width(route.radius)
                resistance += rf.CUT[VIA3] / len(via_array(VIA3, (0, 0, pad, pad)))
        break
    return resistance


def heavy_landing(drawing, name):
    """Cuts of the Via2 and Via3 arrays under a heavy pin's landing, which join it to the router's patch."""
    device, pin = name.split(".")
    item = next(item for item in drawing.placed if item.part.name == device)
    boxes = [box for _, box in item.part.landings[pin]]
    return sum(rf.CUT[layer] / len(via_array(layer, box)) for box in boxes[:1] for layer in (VIA2, VIA3))


def joined(start, end, pieces):
    """The pieces of a path as one wire in series from start to end."""
    return Series(start, end, sum(piece.resistance() for piece in pieces), sum(piece_inductance(piece) for piece in pieces))


def wires(drawing, design):
    """Every wire to an npn13G2 terminal, as Series, with the taps that paths from one start share."""
    found, taps = [], {}
    bipolar = {device.name: device for device in design.devices if device.model == "npn13G2"}
    done = set()
    for path in drawing.paths:
        device, pin = path.end.split(".")
        if device not in bipolar:
            continue
        shared, own = path.pieces[:path.shared], path.pieces[path.shared:]
        if path.start.startswith("port"):
            tap = f"{path.net}_tap" if shared else path.net
            if shared and tap not in taps:
                taps[tap] = joined(path.net, tap, shared)
            found.append(joined(tap, path.end, own))
        else:
            if path.start not in done:
                found.append(joined(path.net, path.start, shared))
                done.add(path.start)
            found.append(joined(path.net, path.end, own))
        done.add(path.end)
    router = drawing.router
    for net, pins in drawing.pins.items():
        if net in SUPPLIES:
            continue
        for pin in pins:
            if pin.name.startswith("port") or pin.name in done:
                continue
            device, terminal = pin.name.split(".")
            if device not in bipolar or terminal not in PINS:
                continue
            resistance = route_resistance(router, net, pin)
            if pin.layer == 3:
                resistance += heavy_landing(drawing, pin.name)
            found.append(Series(net, pin.name, resistance))
            done.add(pin.name)
    missing = sorted(f"{name}.{pin}" for name, device in bipolar.items() for pin in PINS
                     if device.pins[pin] not in SUPPLIES and f"{name}.{pin}" not in done)
    if missing:
        raise IlisizeError(f"no drawn wire reaches the npn13G2 terminal {', '.join(missing)}")
    return list(taps.values()) + found


def element_lines(text):
    """The lines of the one subcircuit of the netlist, as (index, words) of its elements."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or heads[0] > ends[0] or lines[heads[0]].split()[1] != CELL:
        raise IlisizeError(f"Magic's netlist holds no single subcircuit {CELL}")
    if any(line.startswith("+") for line in lines):
        raise IlisizeError("Magic's netlist has continuation lines, which its reading does not take")
    return lines, heads[0], ends[0]


def inserted(text, series, inductance):
    """Magic's netlist with each wire of series put in series at its device terminal, every element kept."""
    lines, head, last = element_lines(text)
    bipolar = {}
    for index in range(head + 1, last):
        words = lines[index].split()
        if not words or words[0].startswith("*"):
            continue
        least = {"X": 4, "R": 4, "C": 4}.get(words[0][0].upper())
        if least is None or len(words) < least:
            raise IlisizeError(f"Magic's netlist line {index + 1} can't be read: {lines[index]!r}")
        if words[0][0] in "Xx" and len(words) >= 6 and words[5].lower() == "npn13g2":
            bipolar[words[0][1:]] = (index, words)
    nodes = {}
    cards = []
    for number, wire in enumerate(series):
        if "." in wire.end:
            device, pin = wire.end.split(".")
            if device not in bipolar:
                raise IlisizeError(f"Magic's netlist has no npn13g2 instance X{device}")
            index, words = bipolar[device]
            start, origin = nodes.get(wire.start, (words[PINS[pin]], wire.start))
            if origin.lower() != words[PINS[pin]].lower():
                raise IlisizeError(f"X{device} has its {pin} on {words[PINS[pin]]}, not on {origin}")
            end = f"{device}_{pin}_wire"
            words[PINS[pin]] = end
            lines[index] = " ".join(words)
        else:
            start, end = wire.start, wire.end
            nodes[wire.end] = (end, wire.start)
        name = re.sub(r"\W", "_", wire.end)
        if inductance and wire.inductance > 0:
            middle = f"{end}_series"
            cards.append(f"Rwire{number}_{name} {start} {middle} {wire.resistance:.6g}")
            cards.append(f"Lwire{number}_{name} {middle} {end} {wire.inductance:.6g}")
        else:
            cards.append(f"Rwire{number}_{name} {start} {end} {max(wire.resistance, 1e-3):.6g}")
    title = (f"* generated by ilisize extract: the netlist of signoff extract with, in series at each npn13G2 terminal, "
             f"the resistance{' and inductance' if inductance else ''} of its drawn wire")
    return "\n".join([title] + lines[:last] + cards + lines[last:]) + "\n"


def magic(config=CONFIG):
    if shutil.which("signoff") is None:
        raise IlisizeError("signoff is not on PATH; it extracts the cell with Magic")
    MAGIC.unlink(missing_ok=True)
    # the configuration names the project's own netlist in a variable, which is emptied here because that netlist
    # is made from this extraction
    done = subprocess.run(["signoff", "extract", str(config), "-D", "extracted="], cwd=ROOT, capture_output=True,
                          text=True)
    if done.returncode != 0 or not MAGIC.is_file():
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise IlisizeError("signoff extract failed: " + " | ".join(tail))
    return MAGIC


def write(sizes_path, magic_path, out_rc, out_rlc):
    """Writes the extracted netlist with wire resistance, and a second with wire inductance as well."""
    outputs = [Path(out_rc), Path(out_rlc)]
    for path in outputs:
        path.unlink(missing_ok=True)
    try:
        text = Path(magic_path).read_text()
    except OSError as error:
        raise IlisizeError(f"Magic's netlist {magic_path} can't be read: {error.strerror}") from None
    sizes = sizes_module.load(sizes_path)
    drawing = layout.build(sizes)[3]
    series = wires(drawing, circuit.build(sizes))
    texts = [inserted(text, series, inductance) for inductance in (False, True)]
    for path, body in zip(outputs, texts):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(body)
    return series


def rows(limits=LIMITS):
    """The rows of the specification that the states and range benches print at a plain corner, by figure."""
    table = tomllib.loads(Path(limits).read_text())
    found = {}
    for row in table.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if bench in ("states", "range") and not row.get("stretch") and "at" not in row:
            found[row["figure"]] = row
    if not found:
        raise IlisizeError(f"{limits} holds no row of the states or range bench")
    return found


def check(netlist, corners=CHECK_CORNERS, root=runner.RUNS):
    """Runs the states and range benches on netlist at each corner and holds each figure to its row; returns
    (corner, row, value, limit, met) for every figure."""
    if not Path(netlist).is_file():
        raise IlisizeError(f"the netlist {netlist} is missing; make extract writes it")
    table = rows()
    known = kit.corners()
    jobs = []
    for corner in corners:
        for bench, post in (("states", ""), ("range", " range")):
            figures = tuple(figure.split(".")[1] for figure in table if figure.startswith(bench + "."))
            jobs.append(runner.Job(f"inductance_{bench}_{corner}", BENCHES / f"{bench}.sp", Path(netlist), known[corner],
                                   figures=figures, post=f"python3 {BENCHES.relative_to(ROOT)}/states_post.py{post}"))
    found = []
    for job, result in zip(jobs, runner.run_all(jobs, root=root)):
        bench = job.name.split("_")[1]
        corner = job.name.split("_", 2)[2]
        for name in job.figures:
            row = table[f"{bench}.{name}"]
            value = result.figures[name]
            if "max" in row:
                found.append((corner, row["name"], value, f"at most {row['max']:g}", value <= row["max"]))
            else:
                found.append((corner, row["name"], value, f"at least {row['min']:g}", value >= row["min"]))
    return found
