import dataclasses
import functools
import heapq
import json
import math
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import gdstk
import numpy

from . import CELL, circuit, hand, kit, sizes as sizes_module
from .errors import IlisizeError

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "devices"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
PCELL_SCRIPT = Path(__file__).resolve().parent / "pcells.py"
TECH_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")

GRID = 0.005
GATPOLY, CONT = (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
BOUNDARY = (189, 4)
PIN = {3: (30, 2), 4: (50, 2)}
TEXT = {3: (30, 25), 4: (50, 25)}
LEF_NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4", METAL5: "Metal5",
             TOPMETAL1: "TopMetal1", VIA1: "Via1", VIA2: "Via2", VIA3: "Via3", VIA4: "Via4", TOPVIA1: "TopVia1"}

# router grid: 0.3 um wires on a 0.65 um pitch leave 0.35 um between neighbours
PITCH = 0.65
WIRE = 0.3
PAD = 0.38
VIA = 0.19
LANDING = 1.1

# wide-metal spacing of Metal2 to Metal5 (M2.e to M5.e)
CLEARANCE = 0.24
# A wide wire may reach this far past the centres of its outer tracks beyond a thin wire's half width, so that
# two wide wires on neighbouring tracks still keep CLEARANCE.
SLACK = 0.055
# no wire of another net may centre a track this close to a planned shape
RING = WIRE / 2 + SLACK + CLEARANCE

# device spacing
GAP = 0.8
BIPOLAR_GAP = 1.0

# the longest straight rppd segment; longer resistors are folded into equal segments in series
SEGMENT_MAX = 24.0

# widths and via counts carry 10 % over the hand calculation's currents
MARGIN = 1.1


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def rect(x0, y0, x1, y1):
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def union(rects):
    rects = list(rects)
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def overlap(first, second):
    box = (max(first[0], second[0]), max(first[1], second[1]), min(first[2], second[2]), min(first[3], second[3]))
    return box if box[0] < box[2] and box[1] < box[3] else None


def centred(x, y, width, height=None):
    height = width if height is None else height
    return (x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def micro(value):
    return f"{value:g}u"


# kit current limits


def tech_lef_statements():
    """The path of the kit's tech LEF and each statement inside a LAYER block, as (layer, words, line)."""
    path = kit.root() / TECH_LEF
    try:
        text = path.read_text()
    except OSError as error:
        raise IlisizeError(f"the kit's tech LEF {path} can't be read: {error.strerror}") from None
    statements, layer = [], None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("LAYER") and len(words) >= 2:
            layer = words[1]
        elif line.startswith("END"):
            layer = None
        elif layer:
            statements.append((layer, words, line))
    return path, statements


def thin_current():
    """The most current in mA that one Via2, one Via3 and a least-width Metal3 or Metal4 wire carry, below which the
    router lands a pin with one via and draws its branch one track wide."""
    limits = current_limits()
    return min(WIRE * min(limits[METAL3], limits[METAL4]), limits[VIA3], limits[VIA2])


@functools.cache
def current_limits():
    """The kit's DC current limits: mA per um of width on a metal, mA per cut on a via.

    The tech LEF states no temperature for its DCCURRENTDENSITY values; they are taken as the limits at 125 C.
    """
    path, statements = tech_lef_statements()
    found = {}
    for layer, words, line in statements:
        if words[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
            try:
                found[layer] = float(words[2])
            except (IndexError, ValueError):
                raise IlisizeError(f"{path}: can't read the DC current density of {layer}: {line.strip()}") from None
    limits = {}
    for key, name in LEF_NAMES.items():
        if name not in found:
            raise IlisizeError(f"{path} gives no DC current density for {name}")
        limits[key] = found[name]
    return limits


def snap_up_even(value):
    """value rounded up to a whole number of two grid units, so that a wire of that width centred on a grid point
    keeps its edges on the grid."""
    return round(2 * snap_up(value / 2), 3)


def wire_width(current, layer, least=WIRE):
    """The narrowest wire of a layer that carries current in mA."""
    return max(least, snap_up_even(current / current_limits()[layer]))


def via_array(layer, box, enclosure=0.06, end=None):
    """Cuts filling box less enclosure; arrays over 3 by 3 keep 0.29 between rows (V1.b1 to V4.b1).

    end, when given, is the enclosure along y instead.
    """
    end = enclosure if end is None else end
    x0, y0, x1, y1 = box[0] + enclosure, box[1] + end, box[2] - enclosure, box[3] - end

    def count(length, space):
        return max(0, int((length + space + 1e-6) // (VIA + space)))

    columns, rows, space = count(x1 - x0, 0.22), count(y1 - y0, 0.22), 0.22
    if columns > 3 and rows > 3:
        rows, space = count(y1 - y0, 0.29), 0.29

    def starts(low, high, number, gap):
        total = number * VIA + (number - 1) * gap
        first = snap_up(low + (high - low - total) / 2 + VIA / 2)
        return [round(first + index * (VIA + gap), 3) for index in range(number)]

    if not columns or not rows:
        return []
    return [(layer, centred(x, y, VIA)) for x in starts(x0, x1, columns, 0.22) for y in starts(y0, y1, rows, space)]


def checked_vias(layer, box, current, name, **margins):
    cuts = via_array(layer, box, **margins)
    if len(cuts) * current_limits()[layer] < current - 1e-9:
        raise IlisizeError(f"{name}: {len(cuts)} cuts of {LEF_NAMES[layer]} can't carry {current:.2f} mA")
    return cuts


def via_side(current, layer):
    """Side of the smallest square whose via array carries current."""
    count = max(1, math.ceil(current / current_limits()[layer] - 1e-9))
    per_side = math.ceil(math.sqrt(count))
    space = 0.22 if per_side <= 3 else 0.29
    return snap_up(per_side * VIA + (per_side - 1) * space + 0.12)


def via_row(layer, x0, x1, y, size=VIA, space=0.22, margin=0.06):
    """Vias of one layer centred on y, spread over x0..x1 less margin, on the grid."""
    length = x1 - x0 - 2 * margin
    count = max(1, int((length + space) // (size + space)))
    if count == 1:
        return [(layer, centred(snap((x0 + x1) / 2), snap(y), size))]
    step = math.floor((length - size) / (count - 1) / GRID + 1e-6) * GRID
    start = snap(x0 + margin + size / 2)
    return [(layer, centred(round(start + index * step, 3), snap(y), size)) for index in range(count)]


def via_column(layer, x, y0, y1, size=VIA, space=0.22, margin=0.06):
    return [(layer, (box[1], box[0], box[3], box[2])) for layer, box in via_row(layer, y0, y1, x, size, space, margin)]


# currents


@dataclasses.dataclass
class Currents:
    """The largest DC currents in mA, margin included."""
    unit: dict
    bits: int
    reference: float
    sign: float
    divider: float
    pulldown: float
    supply: float
    output: float
    # mirror current per square of a VREF-gated device, W/L, in saturation
    per_square: float

    def tail(self, path):
        return self.unit[path] * (2**self.bits - 1)

    def side(self, path):
        return self.tail(path) / 2

    def bit(self, path, bit):
        return self.unit[path] * 2**bit


def currents(sizes):
    """DC currents of the hand calculation at the corner where rppd is lowest, which draws the most current."""
    corner = min(hand.RPPD_SHEET, key=hand.RPPD_SHEET.get)
    bits = sizes["dac"]["bits"]
    # the 45 degree states draw the most supply current and put the most into one load
    diagonal = round((2**bits - 1) / math.sqrt(2))
    scale = 1e3 * MARGIN
    unit = {path: hand.unit_current(sizes, corner, path) * scale for path in ("i", "q")}
    sign = sizes["sign"]
    high = hand.stack(sizes, diagonal, corner)["sign_high_v"]
    pulldown = high / hand.rppd_ohm(sign["pulldown_width"], sign["pulldown_length"], corner) * scale
    return Currents(unit=unit, bits=bits, reference=hand.reference_current(sizes, corner) * scale,
                    sign=hand.sign_current(sizes, corner) * scale,
                    divider=hand.divider(sizes, corner)["current"] * scale,
                    pulldown=pulldown, supply=hand.supply_current(sizes, diagonal, corner) * scale,
                    output=(unit["i"] + unit["q"]) / 2 * diagonal,
                    per_square=hand.reference_current(sizes, corner) * scale * sizes["dac"]["unit_length"]
                    / sizes["reference"]["diode_width"])


def pin_currents(device, flows):
    """The largest DC current in mA through each pin of a device, known by its name in the circuit."""
    name = device.name
    path = name[1] if name[:2] in ("qi", "qq", "mi", "mq", "ri", "rq") and name[2:3] == "_" else None
    kind = name[3:] if path else name
    if device.model == "cap_cmim" or kind.startswith("base_"):
        value = 0.0
    elif kind.startswith(("source_", "switch_")):
        value = flows.bit(path, int(kind.rsplit("_", 1)[1]))
    elif kind.startswith(("pair_", "quad_")):
        value = flows.side(path)
    elif kind.startswith(("follower_", "pulldown_")):
        value = flows.pulldown
    elif "keeper" in kind:
        value = flows.per_square * device.parameters["w"] / device.parameters["l"]
    elif kind.startswith("sign_"):
        value = flows.sign
    elif kind.startswith("r_load_"):
        value = flows.output
    elif kind in ("r_reference", "m_reference"):
        value = flows.reference
    elif kind.startswith("r_bias_"):
        value = flows.divider
    else:
        raise IlisizeError(f"no DC current is known for device {name}")
    carrying = {"npn13G2": ("c", "e"), "rppd": ("1", "2"), "sg13_lv_nmos": ("d", "s"), "sg13_hv_nmos": ("d", "s")}
    return {pin: (value if pin in carrying.get(device.model, ()) else 0.0) for pin in device.pins}


def net_currents(design, flows):
    """The largest DC current in mA that any wire of a net carries."""
    known = {"VDD": flows.supply, "VSS": flows.supply, "OUTP": flows.output, "OUTN": flows.output}
    for path in ("i", "q"):
        known[f"{path}_tail"] = flows.tail(path)
        known[f"{path}_collector_p"] = known[f"{path}_collector_n"] = flows.side(path)
        for bit in range(flows.bits):
            known[f"{path}_dac_{bit}"] = flows.bit(path, bit)
    found = {}
    for device in design.devices:
        for pin, value in pin_currents(device, flows).items():
            net = device.pins[pin]
            found[net] = found.get(net, 0.0) + value / 2
    found.update(known)
    return found


@dataclasses.dataclass
class Transform:
    """x' = a x + b y + dx, y' = c x + d y + dy, with a b c d from {-1, 0, 1}."""
    a: int = 1
    b: int = 0
    c: int = 0
    d: int = 1
    dx: float = 0.0
    dy: float = 0.0

    def point(self, x, y):
        return (self.a * x + self.b * y + self.dx, self.c * x + self.d * y + self.dy)

    def box(self, box):
        x0, y0 = self.point(box[0], box[1])
        x1, y1 = self.point(box[2], box[3])
        return rect(snap(x0), snap(y0), snap(x1), snap(y1))

    def then(self, other):
        """This transform followed by other."""
        return Transform(other.a * self.a + other.b * self.c, other.a * self.b + other.b * self.d,
                         other.c * self.a + other.d * self.c, other.c * self.b + other.d * self.d,
                         other.a * self.dx + other.b * self.dy + other.dx,
                         other.c * self.dx + other.d * self.dy + other.dy)

    def reference(self, cell):
        # gdstk reflects about the x axis before it rotates, so the first column gives the angle either way
        reflected = self.a * self.d - self.b * self.c < 0
        rotation = math.atan2(self.c, self.a)
        return gdstk.Reference(cell, (snap(self.dx), snap(self.dy)), rotation=rotation, x_reflection=reflected)


def translation(dx, dy):
    return Transform(dx=dx, dy=dy)


MIRROR_U = Transform(a=-1)
FLIP_V = Transform(d=-1)


@dataclasses.dataclass
class Part:
    """A drawn device: kit PCell instances, the wiring that makes its terminals, and its landings.

    Landings are Metal2 or Metal4 rectangles that the router reaches, keyed by the device pin. Claims are planned
    Metal3 and Metal4 shapes of a pin's net: "trunk" ones carry the net's current and take branches, "pin" ones
    are reached like a landing, and "metal" ones only keep other nets away. Planned pins are joined by wiring
    drawn after placement, not by the router.
    """
    name: str
    footprint: tuple
    cells: list = dataclasses.field(default_factory=list)
    shapes: list = dataclasses.field(default_factory=list)
    landings: dict = dataclasses.field(default_factory=dict)
    nets: dict = dataclasses.field(default_factory=dict)
    gap: float = GAP
    needs: list = dataclasses.field(default_factory=list)
    currents: dict = dataclasses.field(default_factory=dict)
    claims: list = dataclasses.field(default_factory=list)
    planned: set = dataclasses.field(default_factory=set)
    units: list = dataclasses.field(default_factory=list)


def pcell_key(model, parameters):
    def text(value):
        return f"{value:g}".replace(".", "p").replace("-", "m")
    if model == "npn13G2":
        return f"npn13G2_nx{parameters['Nx']}"
    if model == "rppd":
        return f"rppd_w{text(parameters['w'])}_l{text(parameters['l'])}"
    if model in ("sg13_lv_nmos", "sg13_hv_nmos"):
        kind = "nmos" if model == "sg13_lv_nmos" else "nmosHV"
        return f"{kind}_w{text(parameters['w'])}_l{text(parameters['l'])}_ng{parameters['ng']}"
    if model == "cap_cmim":
        return f"cmim_w{text(parameters['w'])}_l{text(parameters['l'])}"
    if model == "ptap1":
        return f"ptap1_w{text(parameters['w'])}_l{text(parameters['l'])}"
    raise IlisizeError(f"no layout for model {model}")


def pcell_job(model, parameters):
    key = pcell_key(model, parameters)
    if model == "npn13G2":
        cell, given = "npn13G2", {"Nx": parameters["Nx"]}
    elif model == "rppd":
        cell, given = "rppd", {"w": micro(parameters["w"]), "l": micro(parameters["l"]), "b": "0"}
    elif model in ("sg13_lv_nmos", "sg13_hv_nmos"):
        cell = "nmos" if model == "sg13_lv_nmos" else "nmosHV"
        given = {"w": micro(parameters["w"]), "l": micro(parameters["l"]), "ng": str(parameters["ng"])}
    elif model == "cap_cmim":
        cell, given = "cmim", {"w": micro(parameters["w"]), "l": micro(parameters["l"])}
    else:
        cell, given = "ptap1", {"w": micro(parameters["w"]), "l": micro(parameters["l"])}
    return {"gds": str(DEVICES / f"{key}.gds"), "cell": cell, "name": key, "parameters": given}


def draw_pcells(jobs):
    """Draws every missing PCell in one KLayout run."""
    missing = {}
    for job in jobs:
        if not Path(job["gds"]).exists():
            missing[job["gds"]] = job
    if not missing:
        return
    if shutil.which("klayout") is None:
        raise IlisizeError("klayout is not on PATH; it draws the kit's PCells")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise IlisizeError("PDK_ROOT is not set; the kit's PCells are under $PDK_ROOT/ihp-sg13g2")
    klayout_path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not klayout_path.is_dir():
        raise IlisizeError(f"{klayout_path} is missing")
    DEVICES.mkdir(parents=True, exist_ok=True)
    # draw into temporary names so that a failed run leaves no half-written cache entry
    pending = []
    for job in missing.values():
        pending.append(dict(job, gds=job["gds"][: -len(".gds")] + f".{os.getpid()}.partial.gds"))
    # The kit's PCell library writes each of its modules, preprocessed, to a file of a fixed name in the temporary
    # folder and deletes it after the import, so two klayout runs at once broke each other. Each run therefore gets
    # a temporary folder of its own, which also holds its jobs file.
    with tempfile.TemporaryDirectory(prefix="ilisize-klayout-") as private:
        jobs_file = Path(private) / "jobs.json"
        jobs_file.write_text(json.dumps(pending, indent=1))
        environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path), TMPDIR=private)
        run = subprocess.run(["klayout", "-zz", "-r", str(PCELL_SCRIPT), "-rd", f"jobs={jobs_file}"],
                             env=environment, capture_output=True, text=True)
    for job in pending:
        part = Path(job["gds"])
        if run.returncode != 0 or not part.exists():
            for leftover in pending:
                Path(leftover["gds"]).unlink(missing_ok=True)
            tail = (run.stdout + run.stderr).strip().splitlines()[-5:]
            raise IlisizeError(f"klayout could not draw {job['cell']} {job['parameters']}: " + " | ".join(tail))
        part.rename(job["gds"][: -len(f".{os.getpid()}.partial.gds")] + ".gds")


class Library:
    """The cached PCell cells, read once per build."""

    def __init__(self):
        self.cells = {}

    def cell(self, model, parameters):
        key = pcell_key(model, parameters)
        if key not in self.cells:
            path = DEVICES / f"{key}.gds"
            library = gdstk.read_gds(str(path))
            tops = [cell for cell in library.top_level() if cell.name == key]
            if not tops:
                raise IlisizeError(f"{path} has no cell {key}")
            self.cells[key] = tops[0]
        return self.cells[key]


def shapes_on(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return found


def labels_on(cell, layer):
    return [(label.text, label.origin) for label in cell.labels if (label.layer, label.texttype) == layer]


# parts

# npn13G2 geometry that the floorplan needs before any PCell is drawn
NPN_FOOTPRINT_Y = (-3.33, 3.78)
NPN_EMITTER_Y = (-0.785, 0.77)
# An output track keeps this far from the emitter patch beside it. Moving it out from the least spacing,
# 0.24 um, took about 1 fF off each output in the extracted netlist.
TRACK_OFFSET = 0.63


def npn_part(device, library=None, flows=None):
    nx = device.parameters["Nx"]
    pitch = 1.85
    footprint = (-3.35, NPN_FOOTPRINT_Y[0], 3.35 + pitch * (nx - 1), NPN_FOOTPRINT_Y[1])
    part = Part(device.name, footprint, nets=dict(device.pins), gap=BIPOLAR_GAP,
                needs=[(device.model, device.parameters)], currents=pin_currents(device, flows) if flows else {})
    if library is None:
        return part
    cell = library.cell(device.model, device.parameters)
    part.cells.append((cell, Transform()))
    pins = shapes_on(cell, (8, 2))
    texts = dict((text, origin) for text, origin in labels_on(cell, (63, 0)))
    collector = next(box for box in pins if box[1] < texts["C"][1] < box[3])
    base = next(box for box in pins if box[1] < texts["B"][1] < box[3])
    emitter = shapes_on(cell, METAL2)[0]
    if (emitter[1], emitter[3]) != NPN_EMITTER_Y:
        raise IlisizeError(f"{device.name}: the npn13G2 PCell no longer has the emitter that the floorplan expects")
    # the collector's Metal1 and landing reach out to where the output track runs
    landing = (collector[0], collector[1], collector[2], NPN_EMITTER_Y[1] + TRACK_OFFSET + 1.5)
    part.shapes.append((METAL1, landing))
    part.shapes += checked_vias(VIA1, landing, part.currents.get("c", 0.0), f"{device.name} collector")
    part.landings["c"] = [(2, landing)]
    y = (base[1] + base[3]) / 2
    part.shapes += via_row(VIA1, base[0], base[2], y)
    part.landings["b"] = [(2, (base[0], base[3] - LANDING, base[2], base[3]))]
    part.landings["e"] = [(2, emitter)]
    for _, box in part.landings["c"] + part.landings["b"]:
        part.shapes.append((METAL2, box))
    return part


def mos_part(device, library=None, flows=None):
    width, length, fingers = device.parameters["w"], device.parameters["l"], device.parameters["ng"]
    height = snap(width / fingers)
    check_finger(device.name, width, fingers)
    pitch = length + 0.38
    drawn = fingers * pitch + 0.3
    reach = max(drawn, LANDING)
    left = -0.27 if device.model == "sg13_hv_nmos" else 0.0
    footprint = (left, -1.6, reach + 0.21 + LANDING, height + 0.21 + LANDING)
    part = Part(device.name, footprint, nets=dict(device.pins),
                gap=BIPOLAR_GAP if device.model == "sg13_hv_nmos" else GAP,
                needs=[(device.model, device.parameters)], currents=pin_currents(device, flows) if flows else {})
    if library is None:
        return part
    cell = library.cell(device.model, device.parameters)
    part.cells.append((cell, Transform()))
    strips = sorted((box for box in shapes_on(cell, METAL1) if box[3] - box[1] > 0.2), key=lambda box: box[0])
    gates = sorted((box for box in shapes_on(cell, GATPOLY)), key=lambda box: box[0])
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise IlisizeError(f"{device.name}: PCell {pcell_key(device.model, device.parameters)} has "
                           f"{len(strips)} contact strips and {len(gates)} gates for ng = {fingers}")
    top = max(box[3] for box in strips)
    shapes = part.shapes
    # source strips down to a Metal1 bus
    sources = strips[0::2]
    for box in sources:
        shapes.append((METAL1, (box[0], -0.5, box[2], box[1])))
    bus = (sources[0][0], -0.9, max(sources[-1][2], sources[0][0] + 0.4), -0.5)
    shapes.append((METAL1, bus))
    shapes += via_row(VIA1, bus[0], bus[2], -0.7)
    source_landing = (0.0, -1.6, reach, -0.5)
    shapes.append((METAL2, source_landing))
    # drain strips up through vias to a Metal2 bus
    drain_bus = (0.0, -0.29, reach + 0.21 + LANDING, top)
    drain_block = (reach + 0.21, -1.6, reach + 0.21 + LANDING, top + 0.21 + LANDING)
    for box in strips[1::2]:
        centre = (box[0] + box[2]) / 2
        # a short finger's pad reaches below the channel, for the Metal1 minimum area
        pad = (centre - 0.105, min(box[1] + 0.005, box[3] - 0.45), centre + 0.105, box[3] - 0.005)
        shapes.append((METAL1, pad))
        shapes += via_column(VIA1, centre, pad[1], pad[3], margin=0.055)
    shapes.append((METAL2, drain_bus))
    shapes.append((METAL2, drain_block))
    # gate bar in poly, contacts, Metal1 bar, vias
    gate_low, gate_high = top + 0.13, top + 0.48
    first, last = gates[0], gates[-1]
    extra = max(0.0, (0.3 - length) / 2)
    shapes.append((GATPOLY, (first[0] - extra, gate_low, last[2] + extra, gate_high)))
    contact_y = top + 0.33
    for box in gates:
        centre = (box[0] + box[2]) / 2
        shapes.append((CONT, centred(centre, contact_y, 0.16)))
    centres = [(box[0] + box[2]) / 2 for box in gates]
    metal = (min(centres) - 0.13, top + 0.2, max(centres) + 0.13, top + 0.46)
    if metal[2] - metal[0] < 0.4:
        middle = (metal[0] + metal[2]) / 2
        metal = (middle - 0.2, metal[1], middle + 0.2, metal[3])
    shapes.append((METAL1, metal))
    shapes += via_row(VIA1, metal[0], metal[2], contact_y, margin=0.055)
    gate_landing = (0.0, top + 0.21, reach, top + 0.21 + LANDING)
    shapes.append((METAL2, gate_landing))
    part.landings = {"s": [(2, source_landing)], "d": [(2, drain_block), (2, drain_bus)], "g": [(2, gate_landing)]}
    return part


def check_finger(name, width, fingers):
    # the kit's PCell rounds a finger off the grid, and draws one under 0.3 um off the 10 nm grid without contacts
    finger = width / fingers
    step = 0.01 if finger < 0.3 else GRID
    if abs(finger - round(finger / step) * step) > 1e-9:
        raise IlisizeError(f"{name}: finger width {finger:g} um is off the {step * 1000:g} nm grid")


def resistor_segments(length):
    """Equal straight segments of at most SEGMENT_MAX on the 10 nm grid, in series."""
    count = max(1, math.ceil(length / SEGMENT_MAX - 1e-9))
    while True:
        piece = length / count
        if abs(piece * 100 - round(piece * 100)) < 1e-6:
            return [round(piece, 3)] * count
        count += 1
        if count > 50:
            raise IlisizeError(f"rppd l = {length} can't be cut into equal 10 nm segments")


def rppd_part(device, library=None, flows=None):
    width, length = device.parameters["w"], device.parameters["l"]
    segments = resistor_segments(length)
    spacing = 0.9
    column = width + 0.4 + spacing
    piece = segments[0]
    reach = max(width, LANDING)
    centre = width / 2
    count = len(segments)
    x_low = min(-0.2, centre - reach / 2)
    x_high = (count - 1) * column + max(width + 0.2, centre + reach / 2)
    footprint = (x_low, -1.33, x_high, piece + 1.33)
    part = Part(device.name, footprint, nets=dict(device.pins), needs=[("rppd", {"w": width, "l": piece, "b": 0})],
                currents=pin_currents(device, flows) if flows else {})
    if library is None:
        return part
    cell = library.cell(*part.needs[0])
    pads = sorted(shapes_on(cell, (8, 2)), key=lambda box: box[1])
    if len(pads) != 2:
        raise IlisizeError(f"{device.name}: rppd PCell has {len(pads)} terminal pads")
    low, high = pads
    for index in range(count):
        part.cells.append((cell, translation(index * column, 0)))
    # fold: join the ends of neighbouring segments, alternately at the top and the bottom
    for index in range(count - 1):
        pad = high if index % 2 == 0 else low
        part.shapes.append((METAL1, (pad[0] + index * column, pad[1], pad[2] + (index + 1) * column, pad[3])))
    ends = [("1", low, 0)]
    last = count - 1
    ends.append(("2", high if last % 2 == 0 else low, last * column))
    for pin, pad, offset in ends:
        middle = (pad[1] + pad[3]) / 2
        mid_x = offset + centre
        if pad is low:
            landing = (mid_x - reach / 2, pad[3] - 1.2, mid_x + reach / 2, pad[3])
        else:
            landing = (mid_x - reach / 2, pad[1], mid_x + reach / 2, pad[1] + 1.2)
        current = part.currents.get(pin, 0.0)
        row = via_row(VIA1, pad[0] + offset, pad[2] + offset, middle, margin=0.06)
        if len(row) * current_limits()[VIA1] >= current:
            part.shapes += row
        else:
            # a heavy end grows its Metal1 outward over the landing for more rows of Via1
            metal = (pad[0] + offset, min(pad[1], landing[1]), pad[2] + offset, max(pad[3], landing[3]))
            part.shapes.append((METAL1, metal))
            part.shapes += checked_vias(VIA1, overlap(metal, landing), current, f"{device.name} pin {pin}")
        part.shapes.append((METAL2, landing))
        part.landings[pin] = [(2, landing)]
    return part


def cap_part(device, library=None, flows=None):
    side, height = device.parameters["w"], device.parameters["l"]
    footprint = (-0.6, -2.1, side + 0.6, height + 3.0)
    part = Part(device.name, footprint, nets=dict(device.pins), gap=1.7, needs=[(device.model, device.parameters)])
    if library is None:
        return part
    cell = library.cell(device.model, device.parameters)
    part.cells.append((cell, Transform()))
    shapes = part.shapes
    # bottom plate: a Metal5 tab below the plate with vias down to a Metal4 landing
    tab = (-0.6, -2.1, side + 0.6, -0.6)
    shapes.append((METAL5, tab))
    shapes += via_row(VIA4, 0.0, side, -1.4, margin=0.3, space=0.5)
    bottom_landing = (0.0, -2.1, side, -0.7)
    shapes.append((METAL4, bottom_landing))
    # top plate: a TopMetal1 tab over a Metal5 island above the plate
    middle = side / 2
    shapes.append((TOPMETAL1, (middle - 1.0, height - 0.55, middle + 1.0, height + 3.0)))
    shapes.append((METAL5, (middle - 1.0, height + 0.9, middle + 1.0, height + 3.0)))
    shapes.append((TOPVIA1, centred(middle, height + 2.2, 0.42)))
    shapes += via_row(VIA4, middle - 1.0, middle + 1.0, height + 1.25, margin=0.2, space=0.4)
    top_landing = (middle - 1.0, height + 0.9, middle + 1.0, height + 3.0)
    shapes.append((METAL4, top_landing))
    part.landings = {"PLUS": [(4, top_landing)], "MINUS": [(4, bottom_landing)]}
    return part


def tap_part(name, width, library=None, current=0.0):
    footprint = (-0.03, -0.1, width + 0.03, 1.1)
    part = Part(name, footprint, nets={"tap": "VSS"}, needs=[("ptap1", {"w": width, "l": 1.0})],
                currents={"tap": current})
    if library is None:
        return part
    cell = library.cell(*part.needs[0])
    part.cells.append((cell, Transform()))
    metal = min(shapes_on(cell, (8, 2)), key=lambda box: box[0])
    part.shapes += via_row(VIA1, metal[0], metal[2], 0.5, margin=0.1, space=0.6)
    landing = (metal[0], -0.1, metal[2], 1.1) if metal[2] - metal[0] >= LANDING else (-0.03, -0.1, width + 0.03, 1.1)
    part.shapes.append((METAL2, landing))
    part.landings = {"tap": [(2, landing)]}
    return part


def tap_width(width):
    return max(1.2, snap(math.floor(width * 10) / 10))


def part_for(device, library=None, flows=None):
    if device.model == "npn13G2":
        return npn_part(device, library, flows)
    if device.model in ("sg13_lv_nmos", "sg13_hv_nmos"):
        return mos_part(device, library, flows)
    if device.model == "rppd":
        return rppd_part(device, library, flows)
    if device.model == "cap_cmim":
        return cap_part(device, library, flows)
    raise IlisizeError(f"{device.name}: no layout for model {device.model}")


# the current DAC: a common-centroid row of source fingers under a row of switches

# rows of the array, from the bottom of a row's substrate tie
TIE_LENGTH = 0.6
TIE_METAL = (0.1, 0.5)
BAR = (0.7, 1.17)
CONTACT_Y = 0.935
CHANNEL_Y = 1.3
LINE_SPACE = 0.24
LEAST_LINE = 0.22
COLLECTOR_SPACE = 0.3
PIECE_GAP = 0.6
# Metal1 space beside a line wider than 0.3 um (M1.e)
WIDE_SPACE = 0.22
# the strips of a source finger are widened in bands of this height, each for the current it carries there
BAND = 2.0
# a Via1 pad on a drain strip, flush with the strip's outer edge
PAD_WIDTH = 0.21
# switch row, from the bottom of the switch channels
GATE_LANDING = (-1.43, -0.23)
SOURCE_BUS = (-2.0, -1.7)
SOURCE_TOP = -1.67
DRAIN_BUS = (0.25, 0.75)
# the widest switch strip that keeps the Metal1 space of 0.18 um at the 0.51 um finger pitch, and no
# wider than 0.3 um, beside which the space grows (M1.e)
SWITCH_STRIP_MOST = 0.3
HANGING = 1.0
DAC_ROWS = range(1, 16, 2)


def trailing_zeros(value):
    return (value & -value).bit_length() - 1


def centroid_pattern(bits, rows, columns, reserved=()):
    """Levels of the slots of a rows by columns array, point-symmetric about its centre.

    Level 0 takes the centre slot. The other slots are taken in mirror pairs, in serpentine order over the half
    array, and the t-th pair goes to level (bits - 1 - trailing zeros of t), which spreads every level evenly.
    Reserved slots, a point-symmetric set, are left out for the caller. Spare slots hold dummies at row ends.
    """
    if rows % 2 == 0 or columns % 2 == 0:
        raise IlisizeError(f"a common-centroid array needs odd rows and columns, not {rows} by {columns}")
    middle = (rows // 2, columns // 2)
    reserved = set(reserved)
    if middle in reserved or any((rows - 1 - row, columns - 1 - column) not in reserved for row, column in reserved):
        raise IlisizeError(f"the reserved slots {sorted(reserved)} are not point-symmetric about the centre")
    units = 2**bits - 1
    if rows * columns - len(reserved) < units:
        raise IlisizeError(f"{rows} by {columns} slots less {len(reserved)} reserved can't hold {units} units")
    half = []
    for row in range(rows // 2):
        order = range(columns) if row % 2 == 0 else reversed(range(columns))
        half += [(row, column) for column in order]
    order = range(columns // 2) if middle[0] % 2 == 0 else reversed(range(columns // 2))
    half += [(middle[0], column) for column in order]
    half = [slot for slot in half if slot not in reserved]
    spares = len(half) - (units - 1) // 2
    pattern = {middle: 0}
    for index, slot in enumerate(half[spares:], start=1):
        bit = bits - 1 - trailing_zeros(index)
        pattern[slot] = bit
        pattern[(rows - 1 - slot[0], columns - 1 - slot[1])] = bit
    return pattern


def small_places(small):
    """Column offsets from the centre of the middle row for the single-finger sources 0 to small - 1.

    The largest goes next to the centre, and each next one takes the nearest free place on the side that brings
    the joint centroid of the small sources back to the centre. Returns the places by bit and the places left
    over, which hold dummies so that the reserved places stay point-symmetric.
    """
    free = [offset for step in range(1, (small + 1) // 2 + 1) for offset in (-step, step)]
    places, moment = {}, 0
    for bit in reversed(range(small)):
        side = 1 if moment < 0 else -1
        offset = min((place for place in free if place * side > 0), key=abs, default=None)
        if offset is None:
            offset = min(free, key=abs)
        free.remove(offset)
        places[bit] = offset
        moment += offset * 2**bit
    return places, free


def dac_devices(path, devices):
    """The sources and switches of one DAC by bit, and the units in a source segment, the finger of the upper bits."""
    sources, switches = {}, {}
    for device in devices.values():
        for kind, found in (("source", sources), ("switch", switches)):
            prefix = f"m{path}_{kind}_"
            if device.name.startswith(prefix):
                found[int(device.name[len(prefix):])] = device
    bits = len(sources)
    if not bits or sorted(sources) != list(range(bits)) or sorted(switches) != list(range(bits)):
        raise IlisizeError(f"the {path.upper()} DAC has sources {sorted(sources)} and switches {sorted(switches)}")
    sources, switches = [sources[bit] for bit in range(bits)], [switches[bit] for bit in range(bits)]
    # sources and switches may each have their own segment
    segments = []
    for group in (sources, switches):
        top = group[-1].parameters["ng"]
        segment = 2 ** (bits - 1) // top
        if segment * top != 2 ** (bits - 1):
            raise IlisizeError(f"{group[-1].name}: ng = {top} does not divide the {2 ** (bits - 1)} units of its bit")
        for bit, device in enumerate(group):
            fingers = max(1, 2**bit // segment)
            if device.parameters["ng"] != fingers:
                raise IlisizeError(f"{device.name}: a DAC bit {bit} device needs ng = {fingers}")
            check_finger(device.name, device.parameters["w"], fingers)
            if (abs(device.parameters["w"] - group[0].parameters["w"] * 2**bit) > 1e-6
                    or device.parameters["l"] != group[0].parameters["l"]):
                raise IlisizeError(f"{device.name} has another unit size than {group[0].name}")
        segments.append(segment)
    for source, switch in zip(sources, switches):
        if switch.pins["s"] != source.pins["d"] or switch.pins["d"] != switches[0].pins["d"]:
            raise IlisizeError(f"{switch.name} is not in series with {source.name} into the tail")
    return sources, switches, segments[0]


def array_shape(bits, segment, rows):
    """Columns of a rows-high array that holds the segments and, in its middle row, the small sources."""
    small = trailing_zeros(segment)
    reserved = 2 * ((small + 1) // 2)
    columns = math.ceil((2 ** (bits - small) - 1 + reserved) / rows)
    columns += 1 - columns % 2
    return max(columns, reserved + 1)


def dac_part(path, devices, flows, library=None, rows=None):
    """The DAC of one VGA with the given rows, or else the array shape with the least area of its own."""
    sources, _, segment = dac_devices(path, devices)
    if rows is not None:
        return dac_layout(path, devices, flows, rows, array_shape(len(sources), segment, rows), library)
    best = None
    for rows in DAC_ROWS:
        columns = array_shape(len(sources), segment, rows)
        part = dac_layout(path, devices, flows, rows, columns)
        box = part.footprint
        area = (box[2] - box[0]) * (box[3] - box[1])
        if best is None or area < best[0] - 1e-9:
            best = (area, rows, columns)
    return dac_layout(path, devices, flows, best[1], best[2], library)


def finger_metal(current, height, via, source_edge, drain_edge):
    """Metal1 over the strips of one source finger, widened band by band for the current each carries there.

    The source strip feeds the channel from its lower end and the drain strip carries the channel current to the
    via column that spans via. Boxes are relative to the finger. The drain is widest along the via column, at least
    as wide as its Via1 pad, so that it narrows steadily away from it and leaves no notch.
    """
    limit = current_limits()[METAL1]
    steps = {0.0, height, *via} | {round(step * BAND, 3) for step in range(1, math.ceil(height / BAND))}
    edges = sorted(step for step in steps if 0.0 <= step <= height)
    shapes = []
    for low, high in zip(edges, edges[1:]):
        source = current * (height - low) / height
        if high <= via[0] + 1e-9:
            drain = current * high / height
        elif low >= via[1] - 1e-9:
            drain = current * (height - low) / height
        else:
            drain = current * max(via[0], height - via[1]) / height
        source_width = max(0.16, snap_up(source / limit))
        drain_width = max(0.16 if high <= via[0] + 1e-9 or low >= via[1] - 1e-9 else PAD_WIDTH, snap_up(drain / limit))
        if source_edge + source_width + WIDE_SPACE > drain_edge - drain_width + 1e-9:
            raise IlisizeError(f"a DAC finger of {height:g} um has no room for the strips that carry {current:.2f} mA")
        shapes.append((METAL1, (source_edge, low, source_edge + source_width, high)))
        shapes.append((METAL1, (drain_edge - drain_width, low, drain_edge, high)))
    return shapes


def dac_layout(path, devices, flows, rows, columns, library=None):
    sources, switches, segment = dac_devices(path, devices)
    bits = len(sources)
    small = trailing_zeros(segment)
    length = sources[0].parameters["l"]
    switch_length = switches[0].parameters["l"]
    unit = flows.unit[path]
    limits = current_limits()
    finger_current = {bit: unit * min(2**bit, segment) for bit in range(bits)}
    height = {bit: snap(sources[bit].parameters["w"] / sources[bit].parameters["ng"]) for bit in range(bits)}
    full = height[bits - 1]
    nets = {"vref": sources[0].pins["g"], "vss": sources[0].pins["s"], "tail": switches[0].pins["d"]}
    for bit in range(bits):
        nets[f"bit{bit}"] = sources[bit].pins["d"]
        nets[f"gate{bit}"] = switches[bit].pins["g"]
    part = Part(f"dac_{path}", (0, 0, 0, 0), nets=nets, currents={f"gate{bit}": 0.0 for bit in range(bits)})
    shapes, claims = part.shapes, part.claims

    # slots: segments by level above the small bits, the small sources beside the centre of the middle row
    places, left_over = small_places(small)
    if len(places) + len(left_over) >= columns:
        raise IlisizeError(f"DAC {path}: {columns} columns can't hold the {small} small sources beside the centre")
    middle_row, middle_column = rows // 2, columns // 2
    inner = {(middle_row, middle_column + offset): bit for bit, offset in places.items()}
    reserved = set(inner) | {(middle_row, middle_column + offset) for offset in left_over}
    pattern = {slot: level + small for slot, level in centroid_pattern(bits - small, rows, columns, reserved).items()}
    pattern.update(inner)

    # finger geometry as the kit's nmos PCell draws it
    span = snap(length + 0.68)
    source_strip = (0.07, 0.23)
    drain_strip = (span - 0.23, span - 0.07)
    gate = (0.34, snap(0.34 + length))
    gate_middle = snap(0.34 + length / 2)
    dummy_contact = max(gate_middle, 0.54)
    # an active finger's gate contact sits under its drain strip, which leaves room for the widened source
    active_contact = snap((drain_strip[0] + drain_strip[1]) / 2)
    pitch = snap_up(span + 0.22)

    # lines over each row
    counts = {}
    for (row, _), bit in pattern.items():
        counts[bit, row] = counts.get((bit, row), 0) + 1
    heaviest_line = {bit: max(counts.get((bit, row), 0) for row in range(rows)) * finger_current[bit]
                     for bit in range(bits)}
    cuts = {bit: math.ceil(finger_current[bit] / limits[VIA1] - 1e-9) for bit in range(bits)}
    line_width = {bit: max(wire_width(heaviest_line[bit], METAL2, least=LEAST_LINE),
                           snap_up(cuts[bit] * VIA + (cuts[bit] - 1) * 0.22 + 0.03)) for bit in range(bits)}

    def space(first, second):
        return LINE_SPACE if max(line_width[first], line_width[second]) > 0.39 else 0.21

    if small:
        # the small bits at the middle of the row, where their short fingers reach, the segments outside
        order = list(range(small)) + list(reversed(range(small, bits)))
        centre = CHANNEL_Y + full / 2
        first = order[0]
        low = snap(centre - line_width[first] / 2)
        lines = {first: (low, round(low + line_width[first], 3))}
        above = below = first
        for index, bit in enumerate(order[1:]):
            if index % 2 == 0:
                low = round(lines[above][1] + space(above, bit), 3)
                lines[bit], above = (low, round(low + line_width[bit], 3)), bit
            else:
                high = round(lines[below][0] - space(below, bit), 3)
                lines[bit], below = (round(high - line_width[bit], 3), high), bit
    else:
        # every finger is alike, so the lines stack up from the channel, widest first, and the drains reach them
        lines, y = {}, CHANNEL_Y
        for bit in reversed(range(bits)):
            lines[bit] = (y, round(y + line_width[bit], 3))
            y = round(lines[bit][1] + (space(bit, bit - 1) if bit else 0.0), 3)
    lift = {bit: snap((full - height[bit]) / 2) for bit in range(bits)}
    for bit, (low, high) in lines.items():
        reach = CHANNEL_Y + lift[bit] + height[bit] if bit < small else math.inf
        if low < CHANNEL_Y + lift[bit] - 1e-9 or high > reach + 1e-9:
            raise IlisizeError(f"DAC {path}: the line of bit {bit} misses its fingers of {height[bit]:g} um")
    strip_top = max(CHANNEL_Y + full, max(high for _, high in lines.values()) + 0.05)
    row_height = snap_up(max(CHANNEL_Y + full + 0.33, strip_top + 0.2))

    # collectors: the most significant bit farthest from the array
    collector = {}
    x = 0.0
    for bit in reversed(range(bits)):
        current = unit * 2**bit
        # wide enough for the bit's current and for the Via2 that take its heaviest line
        width = wire_width(current, METAL3)
        while (len(via_array(VIA2, (0, 0, width, line_width[bit]), enclosure=0.06, end=0.005)) * limits[VIA2]
               < heaviest_line[bit] - 1e-9):
            width = snap(width + 0.05)
        side = width if bit == bits - 1 else max(width, via_side(current, VIA3))
        collector[bit] = (snap(x + side / 2), width, side)
        x += side + COLLECTOR_SPACE
    # wider than the routing pitch, so that the router finds a node on it
    vref_width = snap_up(PITCH + 0.05)
    vref_x = snap(x + vref_width / 2)
    array_x = snap(x + vref_width + COLLECTOR_SPACE + 0.2)

    # one dummy at each end of every row
    total_columns = columns + 2
    bases = [snap(row * row_height) for row in range(rows + 1)]
    array_top = bases[-1]
    tie_start = snap(array_x - 0.2)
    tie_length = snap((total_columns - 1) * pitch + span + 0.4)
    tie = {"w": tie_length, "l": TIE_LENGTH}
    cells = {"segment": ("sg13_lv_nmos", {"w": full, "l": length, "ng": 1})}
    for bit in range(small):
        cells[f"small{bit}"] = ("sg13_lv_nmos", dict(sources[bit].parameters))
    part.needs += list(cells.values()) + [("ptap1", tie)]

    # substrate straps: enough that a row's tie, Metal1 under Metal2, carries its fingers' current to the nearest
    tie_capacity = (TIE_METAL[1] - TIE_METAL[0]) * (limits[METAL1] + limits[METAL2])
    heaviest_finger = max(finger_current.values())
    per_strap = max(1, math.floor(2 * tie_capacity / heaviest_finger))
    straps = max(2, math.ceil(total_columns / per_strap))
    strap_current = unit * (2**bits - 1) / straps
    strap_width = max(0.72, wire_width(strap_current * 1.25, METAL3))
    strap_xs = [snap(tie_start + (index + 0.5) * tie_length / straps) for index in range(straps)]

    vref_top = 0.0
    low_row = {}
    for row in range(rows):
        base = bases[row]
        active = []
        for column in range(total_columns):
            bit = pattern.get((row, column - 1)) if 1 <= column <= columns else None
            x0 = snap(array_x + column * pitch)
            finger = full if bit is None else height[bit]
            channel = snap(base + CHANNEL_Y + (0.0 if bit is None else lift[bit]))
            part.cells.append(("segment" if bit is None or bit >= small else f"small{bit}",
                               translation(x0, channel)))
            part.units.append((snap(x0 + span / 2), snap(channel + finger / 2), bit))
            if bit is None:
                # a shorted dummy: gate, drain and source on one Metal1 bar to the tie
                shapes.append((METAL1, (x0 + source_strip[0], base + TIE_METAL[1] - 0.05, x0 + source_strip[1],
                                        channel + 0.1)))
                contact = (snap(x0 + dummy_contact), snap(base + CONTACT_Y))
                shapes.append((CONT, centred(*contact, 0.16)))
                half = max(0.15, length / 2)
                shapes.append((GATPOLY, (x0 + gate_middle - half, base + BAR[0], x0 + gate_middle + half,
                                         channel - 0.1)))
                if dummy_contact != gate_middle:
                    shapes.append((GATPOLY, (x0 + gate_middle - half, base + BAR[0], contact[0] + 0.15,
                                             base + BAR[1])))
                shapes.append((METAL1, (x0 + source_strip[0], contact[1] - 0.17, x0 + drain_strip[1],
                                        contact[1] + 0.17)))
                shapes.append((METAL1, (x0 + drain_strip[0], contact[1], x0 + drain_strip[1], channel + 0.1)))
                continue
            active.append((x0, bit))
            current = finger_current[bit]
            # source from the tie, as wide as the finger's current
            source_width = max(0.16, snap_up(current / limits[METAL1]))
            shapes.append((METAL1, (x0 + source_strip[0], base + TIE_METAL[1] - 0.05,
                                    x0 + source_strip[0] + source_width, channel + 0.1)))
            if lift[bit]:
                shapes.append((GATPOLY, (x0 + gate[0], base + BAR[0], x0 + gate[1], channel - 0.1)))
            contact = (snap(x0 + active_contact), snap(base + CONTACT_Y))
            shapes.append((CONT, centred(*contact, 0.16)))
            shapes.append((METAL1, centred(*contact, 0.26, 0.36)))
            shapes.append((VIA1, centred(*contact, VIA)))
            # drain to the bit's line through a column of Via1
            low, high = lines[bit]
            via = (round(base + low - channel, 3), round(base + high - channel, 3))
            if current > 0.16 * limits[METAL1]:
                for layer, box in finger_metal(current, finger, via, source_strip[0], drain_strip[1]):
                    shapes.append((layer, (x0 + box[0], channel + box[1], x0 + box[2], channel + box[3])))
            if via[1] > finger:
                reach = max(0.16, snap_up(current / limits[METAL1]))
                shapes.append((METAL1, (x0 + drain_strip[1] - reach, channel + finger - 0.1, x0 + drain_strip[1],
                                        base + strip_top)))
            strip_x = snap(x0 + drain_strip[1] - PAD_WIDTH / 2)
            middle = base + (low + high) / 2
            ys = [snap(middle + (index - (cuts[bit] - 1) / 2) * (VIA + 0.22)) for index in range(cuts[bit])]
            shapes.append((METAL1, (strip_x - PAD_WIDTH / 2, ys[0] - VIA / 2 - 0.05, strip_x + PAD_WIDTH / 2,
                                    ys[-1] + VIA / 2 + 0.05)))
            shapes += [(VIA1, centred(strip_x, y, VIA)) for y in ys]
        if active:
            # gate bars in poly, broken at an inner dummy
            runs = [[active[0][0]]]
            for (previous, _), (x0, _) in zip(active, active[1:]):
                if x0 - previous > pitch + 1e-6:
                    runs.append([])
                runs[-1].append(x0)
            for run in runs:
                end = run[-1] + max(gate[1], active_contact + 0.15)
                shapes.append((GATPOLY, (run[0] + gate[0], base + BAR[0], end, base + BAR[1])))
            last = active[-1][0]
            vref_y = snap(base + CONTACT_Y)
            shapes.append((METAL2, (vref_x - 0.15, vref_y - 0.11, last + active_contact + 0.2, vref_y + 0.11)))
            shapes.append((VIA2, centred(vref_x, vref_y, VIA)))
            vref_top = max(vref_top, vref_y + 0.2)
            for bit in sorted({bit for _, bit in active}):
                end = max(x0 for x0, found in active if found == bit) + drain_strip[1] + 0.1
                centre_x, width, _ = collector[bit]
                line = (centre_x - width / 2, base + lines[bit][0], end, base + lines[bit][1])
                shapes.append((METAL2, line))
                crossing = (centre_x - width / 2, line[1], centre_x + width / 2, line[3])
                shapes += checked_vias(VIA2, crossing, counts[bit, row] * finger_current[bit],
                                       f"DAC {path} bit {bit} row {row}", enclosure=0.06, end=0.005)
                low_row.setdefault(bit, line[1])
        part.cells.append(("tie", translation(tie_start, base)))
        tie_metal = (tie_start + 0.16, base + TIE_METAL[0], tie_start + tie_length - 0.16, base + TIE_METAL[1])
        shapes.append((METAL1, tie_metal))
        shapes.append((METAL2, tie_metal))
        tie_vias = via_row(VIA1, tie_metal[0], tie_metal[2], (tie_metal[1] + tie_metal[3]) / 2)
        if len(tie_vias) * limits[VIA1] < total_columns * heaviest_finger - 1e-9:
            raise IlisizeError(f"DAC {path}: the tie of row {row} has too few Via1 for its fingers")
        shapes += tie_vias
        for strap_x in strap_xs:
            pad = (strap_x - strap_width / 2, base, strap_x + strap_width / 2, base + 0.58)
            shapes.append((METAL2, pad))
            shapes += via_array(VIA2, pad, enclosure=0.06, end=0.05)
    for strap_x in strap_xs:
        claims.append(("vss", 0, (strap_x - strap_width / 2, -HANGING, strap_x + strap_width / 2,
                                  bases[rows - 1] + 0.58), "trunk"))
    claims.append(("vref", 0, (vref_x - vref_width / 2, -HANGING, vref_x + vref_width / 2, vref_top), "pin"))

    # staircase from the collectors up to the switch sources, one level per bit below the most significant
    levels, y = {}, array_top + COLLECTOR_SPACE
    for bit in range(bits - 1):
        side = collector[bit][2]
        levels[bit] = snap(y + side / 2)
        y += side + COLLECTOR_SPACE
    source_bottom = snap_up(y)
    heaviest = unit * 2 ** (bits - 1)
    source_height = max(1.2, wire_width(heaviest, METAL2))
    switch_y = snap(source_bottom + source_height - SOURCE_TOP)

    # switch row, most significant bit innermost; each piece is one PCell with the bit's fingers
    finger_pitch = snap(switch_length + 0.38)
    switch_height = {bit: snap(switches[bit].parameters["w"] / switches[bit].parameters["ng"]) for bit in range(bits)}
    tallest = max(switch_height.values())
    drain_top = switch_y + tallest + DRAIN_BUS[1]
    x = 0.0
    drains = []
    for bit in reversed(range(bits)):
        fingers = switches[bit].parameters["ng"]
        # An inner strip collects the current of the fingers on both sides of it, so it is widened
        # over the kit PCell's 0.16 um Metal1 for that current, up to the width that keeps the Metal1
        # space to the next strip.
        strip_width = wire_width(2 * unit * 2**bit / fingers, METAL1, least=0.16)
        if strip_width > SWITCH_STRIP_MOST + 1e-9:
            raise IlisizeError(f"DAC {path}: the switch fingers of bit {bit} need Metal1 strips of {strip_width:g} um, "
                               f"wider than the {SWITCH_STRIP_MOST:g} um that their pitch leaves")
        centre_x, width, side = collector[bit]
        if bit < bits - 1:
            # a piece starts no further left than the staircase from its collector rises
            x = max(x, snap_up(centre_x - side / 2 - 0.1))
        # a short piece still gets landings that hold a router node
        piece = max(snap(fingers * finger_pitch + 0.3), snap_up(PITCH + 0.45))
        part.needs.append(("sg13_lv_nmos", dict(switches[bit].parameters)))
        part.cells.append((f"switch{bit}", translation(x, switch_y)))
        for strip in range(fingers + 1):
            left = x + strip * finger_pitch + 0.07
            middle = left + 0.08
            if strip % 2:
                drains.append(middle)
                shapes.append((METAL1, (left, switch_y + switch_height[bit] - 0.1, left + 0.16, drain_top)))
                if strip_width > 0.16:
                    shapes.append((METAL1, (middle - strip_width / 2, switch_y, middle + strip_width / 2, drain_top)))
                via_y = switch_y + tallest + sum(DRAIN_BUS) / 2
                shapes.append((METAL1, centred(middle, via_y, 0.21, 0.29)))
                shapes.append((VIA1, centred(middle, via_y, VIA)))
                contact = (middle, switch_y - 0.38)
                shapes.append((CONT, centred(*contact, 0.16)))
                shapes.append((METAL1, centred(*contact, 0.26, 0.36)))
                shapes.append((VIA1, centred(*contact, VIA)))
            else:
                shapes.append((METAL1, (left, switch_y + SOURCE_BUS[0], left + 0.16, switch_y + 0.1)))
                if strip_width > 0.16:
                    shapes.append((METAL1, (middle - strip_width / 2, switch_y + SOURCE_BUS[0],
                                            middle + strip_width / 2, switch_y + switch_height[bit])))
        last_gate = x + (fingers - 1) * finger_pitch + 0.34 + switch_length
        last_contact = x + (fingers if fingers % 2 else fingers - 1) * finger_pitch + 0.15
        shapes.append((GATPOLY, (x + 0.34, switch_y - 0.6, max(last_gate, last_contact + 0.15), switch_y - 0.13)))
        bus = (x, switch_y + SOURCE_BUS[0], x + piece, switch_y + SOURCE_BUS[1])
        shapes.append((METAL1, bus))
        source = (x, source_bottom, x + piece, switch_y + SOURCE_TOP)
        shapes.append((METAL2, source))
        current = unit * 2**bit
        shapes += checked_vias(VIA1, bus, current, f"DAC {path} switch {bit} source", enclosure=0.06, end=0.05)
        gate_landing = (x, switch_y + GATE_LANDING[0], x + piece, switch_y + GATE_LANDING[1])
        shapes.append((METAL2, gate_landing))
        part.landings[f"gate{bit}"] = [(2, gate_landing)]
        # the source landing is a patch on Metal3 and Metal4 that the staircase reaches
        claims.append((f"bit{bit}", 0, source, "metal"))
        claims.append((f"bit{bit}", 1, source, "metal"))
        shapes += checked_vias(VIA2, source, current, f"DAC {path} switch {bit} source")
        shapes += checked_vias(VIA3, source, current, f"DAC {path} switch {bit} source")
        low = low_row.get(bit)
        if low is None:
            raise IlisizeError(f"DAC {path}: bit {bit} has no finger in the array")
        if bit == bits - 1:
            if not (x <= centre_x - width / 2 and centre_x + width / 2 <= x + piece):
                raise IlisizeError(f"DAC {path}: the collector of bit {bit} misses its switch")
            claims.append((f"bit{bit}", 0, (centre_x - width / 2, low - 0.1, centre_x + width / 2, source[3]),
                           "metal"))
        else:
            level = levels[bit]
            landing_x = snap(x + side / 2 + 0.1)
            if landing_x + width / 2 > x + piece + 1e-9:
                raise IlisizeError(f"DAC {path}: the staircase of bit {bit} is wider than its switch")
            corner = centred(centre_x, level, side)
            claims.append((f"bit{bit}", 0, (centre_x - width / 2, low - 0.1, centre_x + width / 2, corner[3]),
                           "metal"))
            claims.append((f"bit{bit}", 0, corner, "metal"))
            claims.append((f"bit{bit}", 1, corner, "metal"))
            shapes += checked_vias(VIA3, corner, current, f"DAC {path} bit {bit} staircase")
            run = (corner[0], level - width / 2, landing_x + width / 2, level + width / 2)
            claims.append((f"bit{bit}", 1, run, "metal"))
            claims.append((f"bit{bit}", 1, (landing_x - width / 2, run[1], landing_x + width / 2, source[3]), "metal"))
        x = snap(x + piece + PIECE_GAP)
    row_end = snap(x - PIECE_GAP)
    drain_y = switch_y + tallest
    drain_bus = (min(drains) - 0.15, drain_y + DRAIN_BUS[0], max(drains) + 0.15, drain_y + DRAIN_BUS[1])
    shapes.append((METAL2, drain_bus))
    tail_width = wire_width(flows.tail(path), METAL3)
    tail_bottom = max(switch_y + 0.25, snap(drain_bus[3] - tail_width))
    tail = (0.0, tail_bottom, row_end, snap(tail_bottom + tail_width))
    if overlap(drain_bus, tail) is None:
        raise IlisizeError(f"DAC {path}: the tail bar misses the drain bus")
    claims.append(("tail", 0, tail, "trunk"))
    shapes += checked_vias(VIA2, overlap(drain_bus, tail), flows.tail(path), f"DAC {path} tail",
                           enclosure=0.06, end=0.05)
    right = max(row_end, tie_start + tie_length)
    # the outer side stays clear for the ports of the switch gates, which line up on the cell edge beside it
    part.footprint = (-0.3, -HANGING, snap_up(right + 2.5), snap_up(max(tail[3], drain_bus[3]) + 0.3))
    if library is not None:
        named = {key: library.cell(*cell) for key, cell in cells.items()}
        named["tie"] = library.cell("ptap1", tie)
        check_strips(named["segment"], [source_strip[0], drain_strip[0]], full)
        for bit in range(small):
            check_strips(named[f"small{bit}"], [source_strip[0], drain_strip[0]], height[bit])
        for bit in range(bits):
            cell = library.cell("sg13_lv_nmos", switches[bit].parameters)
            strips = range(switches[bit].parameters["ng"] + 1)
            check_strips(cell, [snap(strip * finger_pitch + 0.07) for strip in strips], switch_height[bit])
            named[f"switch{bit}"] = cell
        part.cells = [(named[key], transform) for key, transform in part.cells]
    return part


def check_strips(cell, lefts, width):
    """Raises unless the PCell's contact strips start at lefts and span its finger width, as the DAC draws on."""
    strips = sorted(box for box in shapes_on(cell, METAL1) if box[3] - box[1] > 0.2)
    found = [(round(box[0], 3), round(box[1], 3), round(box[3], 3)) for box in strips]
    expected = [(round(left, 3), 0.0, round(width, 3)) for left in lefts]
    if found != expected:
        raise IlisizeError(f"PCell {cell.name} has contact strips at {found}, not at {expected} as the DAC expects")


# placement


@dataclasses.dataclass
class Placed:
    part: Part
    transform: Transform

    def box(self):
        return self.transform.box(self.part.footprint)


def oriented(part, orientation):
    """Transform that turns part and puts its footprint's lower-left corner at the origin."""
    turn = orientation
    box = turn.box(part.footprint)
    return turn.then(translation(-box[0], -box[1])), (box[2] - box[0], box[3] - box[1])


class Floor:
    """Places parts in a half plane: u runs outward from the centre line, v upward."""

    def __init__(self):
        self.placed = []

    def put(self, part, u, v, orientation=Transform()):
        transform, size = oriented(part, orientation)
        self.placed.append(Placed(part, transform.then(translation(u, v))))
        return size

    def row(self, parts, u, v, orientations=None, align="bottom", height=None):
        """Places parts left to right from (u, v); returns the row's width and height."""
        sizes = []
        for index, part in enumerate(parts):
            orientation = orientations[index] if orientations else Transform()
            sizes.append(oriented(part, orientation)[1])
        tallest = height if height is not None else max(size[1] for size in sizes)
        cursor = u
        for index, part in enumerate(parts):
            orientation = orientations[index] if orientations else Transform()
            offset = tallest - sizes[index][1] if align == "top" else 0.0
            self.put(part, cursor, v + offset, orientation)
            cursor += sizes[index][0] + max(part.gap, parts[index + 1].gap if index + 1 < len(parts) else 0)
        return cursor - u, tallest


def shelves(parts, width):
    """First-fit decreasing rows of parts no wider than width."""
    rows = []
    for part in sorted(parts, key=lambda part: -(part.footprint[2] - part.footprint[0])):
        size = part.footprint[2] - part.footprint[0]
        for row in rows:
            if row[0] + size + GAP <= width:
                row[1].append(part)
                row[0] += size + GAP
                break
        else:
            rows.append([size, [part]])
    return [row[1] for row in rows]


def row_width(parts):
    return sum(part.footprint[2] - part.footprint[0] for part in parts) + sum(
        max(a.gap, b.gap) for a, b in zip(parts, parts[1:]))


def row_height(parts):
    return max(part.footprint[3] - part.footprint[1] for part in parts)


def tie_sources(row):
    """Joins each grounded MOS source landing to the substrate tie strip drawn under its row; returns their current."""
    total = 0.0
    for part in row:
        if part.nets.get("s") == "VSS" and "s" in part.landings:
            landing = part.landings.pop("s")[0][1]
            total += part.currents.get("s", 0.0)
            part.shapes.append((METAL2, (landing[0], landing[1] - GAP - 0.1, landing[2], landing[1])))
    return total


def plan(design, flows, library=None, dac_rows=None):
    """Places every part; returns the placed parts and the outline.

    Without dac_rows the DAC takes the number of rows that gives the least outline.
    """
    if dac_rows is None:
        outlines = []
        for rows in DAC_ROWS:
            _, outline = plan(design, flows, dac_rows=rows)
            outlines.append(((outline[2] - outline[0]) * (outline[3] - outline[1]), rows))
        dac_rows = min(outlines)[1]
    devices = {device.name: device for device in design.devices}
    used = set()

    def part(name):
        used.add(name)
        return part_for(devices[name], library, flows)

    loads = [part("r_load_p"), part("r_load_n")]
    for load in loads:
        load.planned = {"1", "2"}
    bias = [part(name) for name, device in devices.items() if device.group == "bias"]
    load_half = row_width(loads) / 2 + BIPOLAR_GAP
    bias_half = row_width(bias) / 2 + GAP
    halves = {}
    for path in ("i", "q"):
        floor = Floor()
        # one quad row per output, collectors facing the gap between the rows; the quads that share an emitter
        # net stand in one column above the input device that feeds it
        upper_quads = [part(f"q{path}_quad_2"), part(f"q{path}_quad_3")]
        lower_quads = [part(f"q{path}_quad_1"), part(f"q{path}_quad_4")]
        for quad in upper_quads + lower_quads:
            quad.planned = {"c"}
        quad_height = row_height(upper_quads)
        upper, _ = floor.row(upper_quads, load_half, -quad_height, orientations=[FLIP_V, FLIP_V])
        lower, _ = floor.row(lower_quads, load_half, -2 * quad_height - BIPOLAR_GAP)
        v = -2 * quad_height - 2 * BIPOLAR_GAP
        pair = [part(f"q{path}_pair_p"), part(f"q{path}_pair_n")]
        v -= row_height(pair)
        pair_width, _ = floor.row(pair, load_half, v)
        v -= GAP + 1.2
        floor.put(tap_part(f"tap_{path}_pair", tap_width(pair_width), library), load_half, v)
        inner = load_half + max(upper, lower, pair_width)
        # sign driver and base resistors beside them, the pull-downs outside
        u = inner + BIPOLAR_GAP
        rows = [[part(f"q{path}_follower_p"), part(f"q{path}_follower_n")],
                [part(f"m{path}_sign_cascode_p"), part(f"m{path}_sign_cascode_n"), part(f"m{path}_sign_tail")],
                [part(f"m{path}_sign_on"), part(f"m{path}_sign_off"), part(f"r{path}_sign_load_p"),
                 part(f"r{path}_sign_load_n"), part(f"r{path}_base_p"), part(f"r{path}_base_n")]]
        pulls = [part(f"r{path}_pulldown_p"), part(f"r{path}_pulldown_n")]
        dac = dac_part(path, devices, flows, library, dac_rows)
        used.update(device.name for group in dac_devices(path, devices)[:2] for device in group)
        # any other device of this VGA, such as the keepers, fills a gap in those rows or a row of its own
        others = [part(name) for name, device in devices.items()
                  if device.group in (f"vga_{path}", f"sign_{path}", f"dac_{path}") and name not in used]
        widest = max(max(row_width(row) for row in rows),
                     bias_half + dac.footprint[2] - dac.footprint[0] - u - GAP - row_width(pulls))
        for other in sorted(others, key=lambda item: item.footprint[0] - item.footprint[2]):
            room = [row for row in rows if row_width(row + [other]) <= widest and row_height([other]) <= row_height(row)]
            if room:
                room[-1].append(other)
            else:
                rows.append([other])
        outer = u
        top = 0.0
        for row in rows:
            top -= row_height(row)
            width, _ = floor.row(row, u, top)
            outer = max(outer, u + width)
            top -= BIPOLAR_GAP
        top -= 1.2
        floor.put(tap_part(f"tap_{path}_sign", tap_width(outer - u), library), u, top)
        _, pull_height = floor.row(pulls, outer + GAP, -row_height(pulls))
        floor.put(tap_part(f"tap_{path}_edge", 1.2, library), outer + GAP, -pull_height - 1.2 - GAP)
        bottom = min(v, top, -pull_height - 1.2 - GAP) - GAP
        height = dac.footprint[3] - dac.footprint[1]
        floor.put(dac, bias_half, bottom - height)
        halves[path] = (floor, bottom - height)

    centre = Floor()
    quad_height = part("qi_quad_2").footprint[3] - part("qi_quad_2").footprint[1]
    # the loads stand on the track of OUTP with their supply ends up
    track = output_track_y(-quad_height, flows, upper=True)
    centre.row(loads, -row_width(loads) / 2, track[0], orientations=[FLIP_V, FLIP_V])
    pair_bottom = -2 * quad_height - 2 * BIPOLAR_GAP - row_height([part("qi_pair_p")]) - GAP - 1.2
    v = pair_bottom - GAP - row_height(bias)
    centre.row(bias, -row_width(bias) / 2, v)
    reference = tie_sources(bias)
    v -= GAP + 1.2
    tie = tap_width(row_width(bias))
    centre.put(tap_part("tap_centre", tie, library, reference), -tie / 2, v)
    bottom = min(v, halves["i"][1], halves["q"][1]) - GAP

    placed = list(centre.placed)
    for path, (floor, _) in halves.items():
        for item in floor.placed:
            transform = item.transform.then(MIRROR_U) if path == "i" else item.transform
            placed.append(Placed(item.part, transform))
    span = union(item.box() for item in placed)

    # decoupling band across the whole width, bottom plates down on the supply strap
    caps = [part(name) for name, device in devices.items() if device.group == "decoupling"]
    cap_floor = Floor()
    v = bottom
    for row in shelves(caps, span[2] - span[0]):
        height = row_height(row)
        v -= height
        cap_floor.row(row, -row_width(row) / 2, v, height=height)
        v -= 1.7
    placed += cap_floor.placed
    missing = sorted(set(devices) - used)
    if missing:
        raise IlisizeError(f"the floorplan has no place for {', '.join(missing)}")
    outline = grown(union(item.box() for item in placed), 1.5)
    outline = (snap(outline[0]), snap(outline[1]), snap(outline[2]), snap(outline[3]))
    return placed, outline


def output_track_y(row_bottom, flows, upper):
    """The y range of the output track along a quad row whose footprint starts at row_bottom.

    The track runs over the collector landings, TRACK_OFFSET clear of the emitter patches.
    """
    width = wire_width(max(flows.side("i"), flows.side("q")), METAL3)
    if upper:
        edge = row_bottom + NPN_FOOTPRINT_Y[1] - NPN_EMITTER_Y[1]
        return (snap(edge - TRACK_OFFSET - width), snap(edge - TRACK_OFFSET))
    edge = row_bottom - NPN_FOOTPRINT_Y[0] + NPN_EMITTER_Y[1]
    return (snap(edge + TRACK_OFFSET), snap(edge + TRACK_OFFSET + width))


def floorplan(sizes):
    """Width, height and area in um of the cell as write() draws it."""
    design = circuit.build(sizes)
    _, outline = plan(design, currents(sizes))
    width, height = outline[2] - outline[0], outline[3] - outline[1]
    return {"width": round(width, 3), "height": round(height, 3), "area": round(width * height, 3)}


# routing on Metal3 and Metal4


@dataclasses.dataclass
class Pin:
    """What the router connects: layer 2 is a Metal2 landing reached by one via at a reserved node, layer 3 a
    planned Metal3 or Metal4 shape reached directly, layer 4 a Metal4 landing."""
    net: str
    layer: int
    nodes: list
    name: str
    current: float = 0.0
    reserved: tuple = None


@dataclasses.dataclass
class Route:
    """A routed wire: the nodes on its centre line, its radius and width, and the current that it carries to
    the route it branches off (parent, an index into the net's routes) or to the trunk (parent None)."""
    nodes: list
    radius: int
    width: float
    trunk: bool
    current: float = 0.0
    parent: int = None


def eroded(mask, radius):
    """Nodes whose square of the given radius lies wholly inside mask and inside the grid."""
    if radius == 0:
        return mask.copy()
    blocked = numpy.pad(~mask, ((0, 0), (radius, radius), (radius, radius)), constant_values=True).astype(numpy.int32)
    total = numpy.pad(blocked.cumsum(1).cumsum(2), ((0, 0), (1, 0), (1, 0)))
    size = 2 * radius + 1
    window = total[:, size:, size:] - total[:, :-size, size:] - total[:, size:, :-size] + total[:, :-size, :-size]
    return window == 0


def reached(mask, radius):
    """Nodes within radius of mask along a row or a column of one layer."""
    found = mask.copy()
    for step in range(1, radius + 1):
        found[:, step:, :] |= mask[:, :-step, :]
        found[:, :-step, :] |= mask[:, step:, :]
        found[:, :, step:] |= mask[:, :, :-step]
        found[:, :, :-step] |= mask[:, :, step:]
    return found


def capacity_width(radius):
    """The widest wire that a net of this radius may draw."""
    return WIRE if radius == 0 else round(2 * radius * PITCH + WIRE + 2 * SLACK, 3)


class Router:
    """A maze router on a square grid over Metal3 (layer 0) and Metal4 (layer 1).

    A net of radius r owns the square of 2r + 1 tracks around each node of its wiring, so its wires may be up to
    capacity_width(r) wide.
    """

    COST = ((1, 3), (3, 1))
    VIA_COST = 4

    def __init__(self, outline, margin=1.0):
        # A column on x = 0 makes the grid its own mirror image, so the Q half can copy the I half. The grid spans the
        # wider half on both sides, and the columns past the narrower half are blocked, so that pins at the edge of
        # the wider half still hold nodes when the two DACs differ.
        half = int((max(-outline[0], outline[2]) - margin) // PITCH)
        self.x0 = snap(-half * PITCH)
        self.y0 = snap(outline[1] + margin)
        self.columns = 2 * half + 1
        self.rows = int((outline[3] - margin - self.y0) // PITCH) + 1
        self.owner = numpy.full((2, self.columns, self.rows), -1, dtype=numpy.int32)
        inside = [column for column in range(self.columns)
                  if outline[0] + margin - 1e-9 <= self.x0 + column * PITCH <= outline[2] - margin + 1e-9]
        self.edges = (inside[0], inside[-1])
        for column in range(self.columns):
            if column not in inside:
                self.owner[:, column, :] = -2
        self.nets = []
        self.routes = {}
        self.vias = {}
        self.metal = {}
        self.trunk = {}
        self.branches = {}
        self.shaped = {}
        self.owners = {}
        self.planned = []
        limits = current_limits()
        self.density = min(limits[METAL3], limits[METAL4])
        self.via_limit = limits[VIA3]
        self.thin = thin_current()

    def position(self, i, j):
        return (snap(self.x0 + i * PITCH), snap(self.y0 + j * PITCH))

    def index(self, name):
        if name not in self.nets:
            self.nets.append(name)
            self.routes[name] = []
            self.vias[name] = set()
            self.metal[name] = set()
            self.trunk[name] = set()
            self.branches[name] = set()
            self.shaped[name] = set()
            self.owners[name] = {}
        return self.nets.index(name)

    def nodes_in(self, box):
        i0 = max(0, math.ceil((box[0] - self.x0) / PITCH - 1e-9))
        i1 = min(self.columns - 1, math.floor((box[2] - self.x0) / PITCH + 1e-9))
        j0 = max(0, math.ceil((box[1] - self.y0) / PITCH - 1e-9))
        j1 = min(self.rows - 1, math.floor((box[3] - self.y0) / PITCH + 1e-9))
        return [(i, j) for i in range(i0, i1 + 1) for j in range(j0, j1 + 1)]

    def radius(self, current):
        if current <= self.thin + 1e-9:
            return 0
        for radius in range(1, 20):
            side = capacity_width(radius)
            if side * self.density >= current and len(via_array(VIA3, (0, 0, side, side))) * self.via_limit >= current:
                return radius
        raise IlisizeError(f"no wire on the routing grid carries {current:.2f} mA")

    def claim(self, net, level, box, trunk=False, metal=True):
        """A planned shape on Metal3 (level 0) or Metal4 (level 1); returns the nodes inside it.

        A shape that is not metal of the net yet is a pin that routing has still to reach."""
        number = self.index(net)
        inside = [(level, i, j) for i, j in self.nodes_in(box)]
        if not inside and not metal:
            raise IlisizeError(f"planned wiring of {net} at {box} holds no router node to reach it by")
        for node in inside:
            holder = self.owner[node]
            if holder >= 0 and holder != number and node in self.shaped[self.nets[holder]]:
                raise IlisizeError(f"planned wiring of {net} at {box} overlaps {self.nets[holder]}")
            self.owner[node] = number
        chosen = set(inside)
        self.shaped[net].update(chosen)
        for i, j in self.nodes_in(grown(box, RING)):
            node = (level, i, j)
            if node in chosen:
                continue
            holder = self.owner[node]
            if holder == -1:
                self.owner[node] = number
            elif holder not in (number, -2) and node not in self.shaped[self.nets[holder]]:
                self.owner[node] = -2
        if metal:
            self.metal[net].update(inside)
        if trunk:
            self.trunk[net].update(inside)
        self.planned.append(((METAL3, METAL4)[level], box))
        return inside

    def block(self, level, box):
        """Keeps every net's wiring off the free nodes of a box."""
        for i, j in self.nodes_in(box):
            if self.owner[level, i, j] == -1:
                self.owner[level, i, j] = -2

    def keep(self, net, level, box):
        """Leaves the free nodes of a box to one net."""
        number = self.index(net)
        for i, j in self.nodes_in(box):
            if self.owner[level, i, j] == -1:
                self.owner[level, i, j] = number

    def pin(self, net, layer, box, name, current=0.0):
        """A landing: on Metal2 it is reached by a via at a Metal3 node, or through a patch when one via is too few."""
        number = self.index(net)
        if layer == 2 and current > self.thin:
            nodes = self.claim(net, 0, box, metal=False) + self.claim(net, 1, box, metal=False)
            self.planned += checked_vias(VIA2, box, current, name) + checked_vias(VIA3, box, current, name)
            return Pin(net, 3, nodes, name, current)
        if layer == 2:
            nodes = [(0, i, j) for i, j in self.nodes_in(grown(box, -0.15))]
        else:
            nodes = [(1, i, j) for i, j in self.nodes_in(box)]
            for i, j in self.nodes_in(grown(box, RING)):
                if (1, i, j) not in nodes and self.owner[1, i, j] != number:
                    self.owner[1, i, j] = -2
            for _, i, j in nodes:
                self.owner[1, i, j] = number
        return Pin(net, layer, nodes, name, current)

    def reserve(self, pin):
        """Keeps one node of each Metal2 landing for its own net."""
        number = self.index(pin.net)
        free = [node for node in pin.nodes if self.owner[node] in (-1, number)]
        if not free:
            raise IlisizeError(f"every router node over {pin.name} ({pin.net}) is taken")
        centre = numpy.mean([node[1:] for node in pin.nodes], axis=0)
        best = min(free, key=lambda node: (node[1] - centre[0]) ** 2 + (node[2] - centre[1]) ** 2)
        self.owner[best] = number
        pin.reserved = best

    def square(self, node, radius):
        layer, i, j = node
        return [(layer, a, b) for a in range(max(0, i - radius), min(self.columns, i + radius + 1))
                for b in range(max(0, j - radius), min(self.rows, j + radius + 1))]

    def record(self, net, route, vias=(), reached_nodes=()):
        number = self.index(net)
        for node in route.nodes:
            for covered in self.square(node, route.radius):
                self.owner[covered] = number
                if not route.trunk:
                    self.branches[net].add(covered)
        self.routes[net].append(route)
        index = len(self.routes[net]) - 1
        self.metal[net].update(route.nodes)
        if route.trunk:
            self.trunk[net].update(route.nodes)
            self.trunk[net].update(reached_nodes)
        else:
            for node in list(route.nodes) + list(reached_nodes):
                self.owners[net].setdefault(node, index)
        self.metal[net].update(reached_nodes)
        self.vias[net].update(vias)

    def capacity(self, route):
        if route.radius == 0:
            return self.thin
        pad = capacity_width(route.radius)
        return min(route.width * self.density, len(via_array(VIA3, (0, 0, pad, pad))) * self.via_limit)

    def spare(self, net, index):
        """What more current the chain from a route to the trunk can carry."""
        routes = self.routes[net]
        least = float("inf")
        while index is not None:
            least = min(least, self.capacity(routes[index]) - routes[index].current)
            index = routes[index].parent
        return least

    def eligible(self, net, flow):
        """Nodes that a branch of this current may end on, with the route each belongs to (None on the trunk)."""
        found = {node: None for node in self.trunk[net]}
        for node, index in self.owners[net].items():
            if node not in found and self.spare(net, index) >= flow - 1e-9:
                found[node] = index
        return found

    def width(self, current, radius):
        needed = snap_up_even(current / self.density) if current > 0 else WIRE
        return min(max(WIRE, needed), capacity_width(radius))

    def route(self, net, pins, current):
        """Connects pins to the net's wiring.

        A net above the thin limit has a trunk sized for its full current: its planned trunk, or else the wire
        between its two heaviest pins. Every other pin that carries current branches off the trunk, or off a
        branch whose chain to the trunk still has room for its current, so no wire carries more than it was sized
        for. Pins without current join the nearest wiring.
        """
        number = self.index(net)
        heavy = current > self.thin
        ordered = sorted(pins, key=lambda pin: (-pin.current, pin.name))
        if not ordered:
            return None
        if not self.metal[net]:
            first = ordered.pop(0)
            if first.layer == 2:
                start = first.reserved or next((node for node in first.nodes if self.owner[node] in (-1, number)), None)
                if start is None:
                    return f"{first.name} has no free node"
                self.owner[start] = number
                self.vias[net].add(start)
                anchor = [start]
            else:
                anchor = first.nodes
            self.metal[net].update(anchor)
            self.trunk[net].update(anchor)
            if heavy and ordered:
                second = ordered.pop(0)
                radius = self.radius(current)
                problem = self.connect(net, second, radius, self.width(current, radius), current, trunk=True)
                if problem:
                    return problem
        for pin in ordered:
            if heavy and pin.current > 0:
                flow = min(pin.current, current)
                radius = self.radius(flow)
                problem = self.connect(net, pin, radius, self.width(flow, radius), flow)
            else:
                problem = self.connect(net, pin, 0, WIRE, None)
            if problem:
                return problem
        return None

    def connect(self, net, pin, radius, width, flow, trunk=False):
        """Wires a pin to the net; flow is the current it carries, or None for a pin that carries none."""
        number = self.index(net)
        if trunk:
            targets = {node: None for node in self.trunk[net]}
        elif flow is None:
            targets = {node: self.owners[net].get(node) for node in self.metal[net]}
        else:
            targets = self.eligible(net, flow)
        touching = [node for node in pin.nodes if node in targets]
        if touching:
            if pin.layer == 2:
                self.vias[net].add(touching[0])
            else:
                self.metal[net].update(pin.nodes)
            if flow:
                self.carry(net, targets[touching[0]], flow)
            return None
        free = (self.owner == -1) | (self.owner == number)
        if flow is not None:
            # a branch with current may not run through wiring of its own net that it does not end on
            for node in self.branches[net]:
                free[node] = False
            for node in list(pin.nodes) + [node for node, index in targets.items() if index is not None]:
                free[node] = self.owner[node] in (-1, number)
        usable = eroded(free, radius)
        goal = numpy.zeros_like(free)
        for node in targets:
            goal[node] = True
        goal = reached(goal, radius) & usable
        if pin.layer == 2:
            if radius:
                return f"{pin.name} carries {pin.current:.2f} mA through a single via"
            sources = [pin.reserved] if pin.reserved else [node for node in pin.nodes if usable[node]]
        else:
            mask = numpy.zeros_like(free)
            for node in pin.nodes:
                mask[node] = True
            mask = reached(mask, radius) & usable
            sources = [tuple(int(value) for value in node) for node in numpy.argwhere(mask)]
        sources = [node for node in sources if usable[node]]
        if not sources:
            return f"{pin.name} has no free node for a wire of radius {radius}"
        if not goal.any():
            return f"{pin.name}: the wiring of {net} has no free node for a wire of radius {radius}"
        path = self.search(sources, goal, usable)
        if path is None:
            return f"{pin.name} can't be reached with a wire of radius {radius}"
        end = path[-1]
        parent = targets.get(end) if end in targets else self.nearest(targets, end, radius)
        reached_nodes = pin.nodes if pin.layer != 2 else ()
        self.record(net, Route(path, radius, width, trunk, flow or 0.0, parent), [path[0]] if pin.layer == 2 else (),
                    reached_nodes)
        if flow:
            self.carry(net, parent, flow)
        return None

    @staticmethod
    def nearest(targets, end, radius):
        """The route of the target that a wide wire ending near it overlaps."""
        layer, i, j = end
        for step in range(radius + 1):
            for node in ((layer, i + step, j), (layer, i - step, j), (layer, i, j + step), (layer, i, j - step)):
                if node in targets:
                    return targets[node]
        return None

    def carry(self, net, index, flow):
        routes = self.routes[net]
        while index is not None:
            routes[index].current += flow
            index = routes[index].parent

    def search(self, sources, goal, usable):
        """A* from any source node to any goal node; returns the node list or None."""
        found = numpy.argwhere(goal)
        box = (found[:, 1].min(), found[:, 2].min(), found[:, 1].max(), found[:, 2].max())
        columns, rows = self.columns, self.rows
        best = {}
        heap = []
        for node in sources:
            best[node] = 0
            heapq.heappush(heap, (self.estimate(node, box), 0, node, None))
        came = {}
        while heap:
            _, cost, node, parent = heapq.heappop(heap)
            if node in came:
                continue
            came[node] = parent
            if goal[node]:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            layer, i, j = node
            steps = ((layer, i + 1, j, self.COST[layer][0]), (layer, i - 1, j, self.COST[layer][0]),
                     (layer, i, j + 1, self.COST[layer][1]), (layer, i, j - 1, self.COST[layer][1]),
                     (1 - layer, i, j, self.VIA_COST))
            for next_layer, ni, nj, step in steps:
                if not (0 <= ni < columns and 0 <= nj < rows):
                    continue
                following = (next_layer, ni, nj)
                if following in came or not usable[following]:
                    continue
                total = cost + step
                if total < best.get(following, 1e18):
                    best[following] = total
                    heapq.heappush(heap, (total + self.estimate(following, box), total, following, node))
        return None

    @staticmethod
    def estimate(node, box):
        _, i, j = node
        return max(box[0] - i, 0, i - box[2]) + max(box[1] - j, 0, j - box[3])

    def mirror(self, source, net, pins):
        """Copies the wiring of source, mirrored about x = 0, to net; returns False where it collides."""
        number = self.index(net)
        flip = self.columns - 1

        def image(node):
            return (node[0], flip - node[1], node[2])

        if self.routes[net]:
            return False
        routes = [Route([image(node) for node in route.nodes], route.radius, route.width, route.trunk, route.current,
                        route.parent) for route in self.routes[source]]
        vias = {image(node) for node in self.vias[source]}
        covered = {node for route in routes for centre in route.nodes for node in self.square(centre, route.radius)}
        if any(self.owner[node] not in (-1, number) for node in covered | vias):
            return False
        for pin in pins:
            reach = vias if pin.layer == 2 else covered | self.metal[net]
            if not any(node in reach for node in pin.nodes):
                return False
        for route in routes:
            self.record(net, route)
        self.vias[net].update(vias)
        for node in vias:
            self.owner[node] = number
        return True

    def shapes(self, net):
        layers = (METAL3, METAL4)
        vias = {0: VIA3}
        drawn = []
        for route in self.routes[net]:
            half = route.width / 2
            pad = PAD if route.radius == 0 else capacity_width(route.radius)
            nodes = route.nodes
            for previous, node in zip(nodes, nodes[1:]):
                (x0, y0), (x1, y1) = self.position(*previous[1:]), self.position(*node[1:])
                if previous[0] == node[0]:
                    drawn.append((layers[node[0]], union([centred(x0, y0, 2 * half), centred(x1, y1, 2 * half)])))
                    continue
                for layer in layers:
                    drawn.append((layer, centred(x1, y1, pad)))
                if route.radius == 0:
                    drawn.append((VIA3, centred(x1, y1, VIA)))
                else:
                    drawn += via_array(vias[0], centred(x1, y1, pad))
            if route.radius:
                for end in (nodes[0], nodes[-1]):
                    x, y = self.position(*end[1:])
                    drawn.append((layers[end[0]], centred(x, y, pad)))
        for node in self.vias[net]:
            x, y = self.position(*node[1:])
            drawn.append((METAL3, centred(x, y, PAD)))
            drawn.append((VIA2, centred(x, y, VIA)))
        return drawn


PORT_SIDES = {"OUTP": "top", "OUTN": "top"}
# ports drawn on their planned wiring rather than placed on an edge by the router
SUPPLIES = ("VDD", "VSS")


def port_side(name):
    if name in PORT_SIDES:
        return PORT_SIDES[name]
    if name.startswith(("DI", "INI")) or name == "SI":
        return "left"
    return "right"


def build(sizes):
    """The cell as gdstk cells; raises IlisizeError when a device or a net can't be drawn."""
    design = circuit.build(sizes)
    flows = currents(sizes)
    placed, outline = plan(design, flows)
    draw_pcells([pcell_job(model, parameters) for item in placed for model, parameters in item.part.needs])
    placed, drawn_outline = plan(design, flows, Library())
    if drawn_outline != outline:
        raise IlisizeError("the drawn floorplan differs from the planned one")
    top = gdstk.Cell(CELL)
    router = Router(outline)
    cells, pins = instantiate(placed, top, router)
    output_wiring(placed, router, pins, flows, outline, top)
    supply_wiring(placed, router, pins, flows, outline, top)
    ports = place_ports(design, router, pins)
    for net_pins in pins.values():
        for pin in net_pins:
            if pin.layer == 2:
                router.reserve(pin)
    flow = net_currents(design, flows)
    order = route_order(pins)
    for net in order:
        source = mirrored_from(net)
        if source in pins and router.mirror(source, net, pins[net]):
            continue
        problem = router.route(net, pins[net], flow.get(net, 0.0))
        if problem:
            raise IlisizeError(f"net {net} can't be routed: {problem}")
    draw_wiring(router, order, ports, top)
    top.add(gdstk.rectangle(outline[:2], outline[2:], layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    return top, cells, outline


def inside(inner, outer):
    return (inner[0] >= outer[0] - 1e-6 and inner[1] >= outer[1] - 1e-6
            and inner[2] <= outer[2] + 1e-6 and inner[3] <= outer[3] + 1e-6)


def instantiate(placed, top, router):
    """Adds the PCell instances, device wiring and planned claims to top; returns the PCell cells and the pins."""
    cells = {}
    pins = {}
    for item in placed:
        part = item.part
        for cell, local in part.cells:
            cells[cell.name] = cell
            transform = local.then(item.transform)
            top.add(transform.reference(cell))
            (x0, y0), (x1, y1) = cell.bounding_box()
            if not inside(transform.box((x0, y0, x1, y1)), item.box()):
                raise IlisizeError(f"{part.name}: PCell {cell.name} reaches outside the planned footprint")
        for layer, box in part.shapes:
            box = item.transform.box(box)
            top.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))
        for pin, level, box, role in part.claims:
            net = part.nets[pin]
            box = item.transform.box(box)
            if not inside(box, item.box()):
                raise IlisizeError(f"{part.name}: planned wiring of {net} reaches outside the footprint")
            nodes = router.claim(net, level, box, trunk=role == "trunk", metal=role != "pin")
            if role == "pin":
                pins.setdefault(net, []).append(Pin(net, 3, nodes, f"{part.name}.{pin}", part.currents.get(pin, 0.0)))
        for pin, landings in part.landings.items():
            if pin in part.planned:
                continue
            net = part.nets[pin]
            current = part.currents.get(pin, 0.0)
            if current > router.thin:
                found = [router.pin(net, level, item.transform.box(box), f"{part.name}.{pin}", current)
                         for level, box in landings]
                nodes = [node for one in found for node in one.nodes]
                pins.setdefault(net, []).append(Pin(net, 3, nodes, f"{part.name}.{pin}", current))
                continue
            nodes, layer = [], None
            for level, box in landings:
                found = router.pin(net, level, item.transform.box(box), f"{part.name}.{pin}")
                nodes += [node for node in found.nodes if node not in nodes]
                layer = level
            if not nodes:
                raise IlisizeError(f"landing of {part.name}.{pin} on net {net} holds no router node")
            pins.setdefault(net, []).append(Pin(net, layer, nodes, f"{part.name}.{pin}", current))
    return list(cells.values()), pins


def add_shapes(top, shapes):
    for layer, box in shapes:
        top.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))


def drop(pins, net, names):
    pins[net] = [pin for pin in pins.get(net, []) if pin.name not in names]


def output_wiring(placed, router, pins, flows, outline, top):
    """Draws OUTP and OUTN as one Metal3 track along each quad row, joins the load resistors to them, and brings
    VDD down to the loads from the top edge on a Metal3 bar that is also the VDD pin."""
    items = {item.part.name: item for item in placed}
    quads = [item for name, item in items.items() if "_quad_" in name]
    tracks = {}
    for net in ("OUTP", "OUTN"):
        members = [item for item in quads if item.part.nets["c"] == net]
        landings = [item.transform.box(item.part.landings["c"][0][1]) for item in members]
        emitters = [item.transform.box(item.part.landings["e"][0][1]) for item in members]
        flipped = landings[0][1] < emitters[0][1]
        row_bottom = min(item.box()[1] for item in members)
        low, high = output_track_y(row_bottom, flows, upper=flipped)
        side = max(flows.side("i"), flows.side("q"))
        # the track reaches only as far into the outermost landings as its vias need
        outermost = max((box for box in landings if box[0] > 0), key=lambda box: box[0])
        rows = (max(low, outermost[1]), min(high, outermost[3]))
        reach = 0.31
        while len(via_array(VIA2, (0, rows[0], reach, rows[1]))) * current_limits()[VIA2] < side:
            reach = snap(reach + 0.1)
        end = snap(outermost[0] + reach)
        track = (-end, low, end, high)
        if track[3] - track[1] < wire_width(side, METAL3) - 1e-9:
            raise IlisizeError(f"the {net} track is too narrow for {side:.2f} mA")
        router.claim(net, 0, track, trunk=True)
        tracks[net] = track
        for item, landing in zip(members, landings):
            crossing = overlap(landing, track)
            if crossing is None:
                raise IlisizeError(f"{item.part.name}: the {net} track misses its collector")
            add_shapes(top, checked_vias(VIA2, crossing, side, f"{item.part.name} collector"))
        drop(pins, net, {f"{item.part.name}.c" for item in members})
    # No other net runs between the two tracks or over them. Metal4 over both is left to the net of the lower
    # track, so that its port wire can cross the upper track on its way down.
    low, high = sorted((tracks["OUTP"], tracks["OUTN"]), key=lambda box: box[1])
    router.block(0, (low[0], low[3], low[2], high[1]))
    router.keep(next(net for net, track in tracks.items() if track == low), 1, grown(union([low, high]), RING))
    # The two quads on one emitter net stand in one column, one per row. A Metal5 bridge joins their emitters
    # over both tracks, since by the kit's extraction rules Metal4 over Metal3 couples about three times as much.
    for item in quads:
        box = item.transform.box(item.part.landings["e"][0][1])
        if box[1] < low[1]:
            continue
        net = item.part.nets["e"]
        other = next(one for one in quads if one is not item and one.part.nets["e"] == net
                     and abs(one.transform.box(one.part.landings["e"][0][1])[0] - box[0]) < 1e-6)
        below = other.transform.box(other.part.landings["e"][0][1])
        current = max(item.part.currents["e"], other.part.currents["e"])
        width = max(wire_width(current, METAL5), via_side(current, VIA4))
        middle = snap((box[0] + box[2]) / 2)
        add_shapes(top, [(METAL5, (middle - width / 2, below[1], middle + width / 2, box[3]))])
        for end in (box, below):
            add_shapes(top, checked_vias(VIA4, overlap(end, (middle - width / 2, end[1], middle + width / 2, end[3])),
                                      current, f"{item.part.name} emitter bridge"))
        drop(pins, net, {f"{item.part.name}.e"})
    supply = []
    for name in ("r_load_p", "r_load_n"):
        item = items[name]
        net, landing = item.part.nets["2"], item.transform.box(item.part.landings["2"][0][1])
        track = tracks[net]
        crossing = overlap(landing, track)
        if crossing is None:
            # the other load crosses under the first track to reach its own, no wider than its current needs
            half = max(wire_width(flows.output, METAL2), via_side(flows.output, VIA2)) / 2
            middle = snap((landing[0] + landing[2]) / 2)
            stub = (middle - half, min(landing[1], track[1]), middle + half, max(landing[3], track[3]))
            add_shapes(top, [(METAL2, stub)])
            crossing = overlap(stub, track)
        add_shapes(top, checked_vias(VIA2, crossing, flows.output, f"{name} output"))
        drop(pins, net, {f"{name}.2"})
        supply.append(item.transform.box(item.part.landings["1"][0][1]))
        drop(pins, "VDD", {f"{name}.1"})
    bar = (min(box[0] for box in supply), min(box[1] for box in supply), max(box[2] for box in supply), outline[3])
    if bar[2] - bar[0] < wire_width(flows.supply, METAL3) - 1e-9:
        raise IlisizeError(f"the VDD bar over the loads is too narrow for {flows.supply:.2f} mA")
    router.claim("VDD", 0, bar, trunk=True)
    for box in supply:
        add_shapes(top, checked_vias(VIA2, box, flows.output, "load supply"))
    top.add(gdstk.rectangle(bar[:2], bar[2:], layer=PIN[3][0], datatype=PIN[3][1]))
    label = (snap((bar[0] + bar[2]) / 2), snap(bar[3] - 0.5))
    top.add(gdstk.Label("VDD", label, layer=TEXT[3][0], texttype=TEXT[3][1]))


def supply_wiring(placed, router, pins, flows, outline, top):
    """Draws the VSS strap under the decoupling band, which is also the VSS pin, the bottom plates on it, and the
    DAC straps down to it."""
    caps = [item for item in placed if item.part.nets.get("MINUS") == "VSS"]
    landings = {item.part.name: item.transform.box(item.part.landings["MINUS"][0][1]) for item in caps}
    low = min(box[1] for box in landings.values())
    width = wire_width(flows.supply, METAL3)
    strap = (outline[0], low, outline[2], snap_up(low + width))
    router.claim("VSS", 0, strap, trunk=True)
    for name, box in landings.items():
        crossing = overlap(box, strap)
        if crossing is not None and crossing[3] - crossing[1] >= box[3] - box[1] - 1e-9:
            add_shapes(top, via_array(VIA3, crossing))
            drop(pins, "VSS", {f"{name}.MINUS"})
    for item in placed:
        for pin, level, box, role in item.part.claims:
            if item.part.nets[pin] != "VSS" or role != "trunk":
                continue
            box = item.transform.box(box)
            if box[1] <= strap[3]:
                continue
            router.claim("VSS", level, (box[0], strap[3] - 0.5, box[2], box[1] + 0.5), trunk=True)
    top.add(gdstk.rectangle(strap[:2], strap[2:], layer=PIN[3][0], datatype=PIN[3][1]))
    top.add(gdstk.Label("VSS", (snap((strap[0] + strap[2]) / 2), snap((strap[1] + strap[3]) / 2)),
                        layer=TEXT[3][0], texttype=TEXT[3][1]))


def draw_wiring(router, order, ports, top):
    """Adds the planned and routed Metal3 and Metal4 wiring, merged per layer, and the port pins and labels."""
    wiring = {METAL3: [], METAL4: []}
    vias = []
    for layer, box in router.planned:
        shape = gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1])
        (wiring[layer] if layer in wiring else vias).append(shape)
    for net in order:
        for layer, box in router.shapes(net):
            shape = gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1])
            (wiring[layer] if layer in wiring else vias).append(shape)
    for name, node in ports.items():
        x, y = router.position(*node[1:])
        box = centred(x, y, PAD)
        wiring[METAL3].append(gdstk.rectangle(box[:2], box[2:]))
        top.add(gdstk.rectangle(box[:2], box[2:], layer=PIN[3][0], datatype=PIN[3][1]))
        top.add(gdstk.Label(name, (x, y), layer=TEXT[3][0], texttype=TEXT[3][1]))
    for layer, polygons in wiring.items():
        top.add(*gdstk.boolean(polygons, [], "or", precision=1e-4, layer=layer[0], datatype=layer[1]))
    top.add(*vias)


def mirrored_from(net):
    """The I net whose wiring the Q net copies, or None."""
    if net.startswith("q_"):
        return "i_" + net[2:]
    names = {"SQP": "SIP", "SQN": "SIN", "SQ": "SI", "INQP": "INIP", "INQN": "ININ"}
    if net in names:
        return names[net]
    if net.startswith("DQ["):
        return "DI[" + net[3:]
    return None


def place_ports(design, router, pins):
    """Puts each port on a Metal3 node one track inside the cell edge, near its net's wiring."""
    ports = {}
    taken = {(node[1], node[2]) for net_pins in pins.values() for pin in net_pins for node in pin.nodes}
    for name in design.ports:
        if name in SUPPLIES:
            continue
        side = port_side(name)
        centres = [node for pin in pins.get(name, []) for node in pin.nodes] or sorted(router.metal.get(name, ()))
        if not centres:
            raise IlisizeError(f"port {name} has no device landing")
        mean_i = sum(node[1] for node in centres) / len(centres)
        mean_j = sum(node[2] for node in centres) / len(centres)
        if side in ("left", "right"):
            i = router.edges[0] + 1 if side == "left" else router.edges[1] - 1
            candidates = [(0, i, j) for j in range(1, router.rows - 1)]
            candidates.sort(key=lambda node: abs(node[2] - mean_j))
        else:
            j = 1 if side == "bottom" else router.rows - 2
            candidates = [(0, i, j) for i in range(1, router.columns - 1)]
            candidates.sort(key=lambda node: abs(node[1] - mean_i))
        for node in candidates:
            near = {(node[1] + di, node[2] + dj) for di in range(-2, 3) for dj in range(-2, 3)}
            if not near & taken and router.owner[node] == -1:
                break
        else:
            raise IlisizeError(f"no room on the {side} edge for port {name}")
        taken.add((node[1], node[2]))
        number = router.index(name)
        router.owner[node] = number
        ports[name] = node
        pins.setdefault(name, []).insert(0, Pin(name, 3, [node], f"port {name}"))
    return ports


def route_order(pins):
    """Heavy and critical nets first; each Q net right after its I net, so that its mirror image is still free."""
    critical = ["i_collector_p", "i_collector_n", "i_tail", "OUTP", "OUTN", "SIP", "SIN"]
    first = [net for net in critical if net in pins]
    rest = sorted((net for net in pins if net not in first), key=lambda net: (len(pins[net]), net))
    order = []
    for net in first + rest:
        if net in order or mirrored_from(net) in pins:
            continue
        order.append(net)
        image = next((other for other in pins if mirrored_from(other) == net), None)
        if image:
            order.append(image)
    missing = set(pins) - set(order)
    return order + sorted(missing)


def write(sizes_path, gds_path=GDS):
    """Writes the layout of the sizes file to gds_path; returns the outline's width, height and area."""
    gds_path = Path(gds_path)
    # a failed build leaves no GDS behind, so that a stale one is never signed off
    gds_path.unlink(missing_ok=True)
    sizes = sizes_module.load(sizes_path)
    top, cells, outline = build(sizes)
    library = gdstk.Library(CELL, unit=1e-6, precision=1e-9)
    library.add(top, *cells)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(gds_path))
    width, height = outline[2] - outline[0], outline[3] - outline[1]
    return {"width": round(width, 3), "height": round(height, 3), "area": round(width * height, 3)}
