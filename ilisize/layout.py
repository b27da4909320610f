import dataclasses
import heapq
import json
import math
import os
import shutil
import subprocess
from pathlib import Path

import gdstk
import numpy

from . import CELL, circuit, sizes as sizes_module
from .errors import IlisizeError

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "devices"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
PCELL_SCRIPT = Path(__file__).resolve().parent / "pcells.py"

GRID = 0.005
GATPOLY, CONT = (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
BOUNDARY = (189, 4)
PIN = {3: (30, 2), 4: (50, 2)}
TEXT = {3: (30, 25), 4: (50, 25)}

# router grid: 0.3 um wires on a 0.65 um pitch leave 0.35 um between neighbours
PITCH = 0.65
WIRE = 0.3
PAD = 0.38
VIA = 0.19
LANDING = 1.1

# device spacing
GAP = 0.8
BIPOLAR_GAP = 1.0

# the longest straight rppd segment; longer resistors are folded into equal segments in series
SEGMENT_MAX = 24.0

# nets widened by a parallel track wherever the grid is free once every net is routed
POWER = ("VSS", "VDD")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(x0, y0, x1, y1):
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def union(rects):
    rects = list(rects)
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def centred(x, y, width, height=None):
    height = width if height is None else height
    return (x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def micro(value):
    return f"{value:g}u"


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

    Landings are Metal2 or Metal4 rectangles that the router reaches, keyed by the device pin.
    """
    name: str
    footprint: tuple
    cells: list = dataclasses.field(default_factory=list)
    shapes: list = dataclasses.field(default_factory=list)
    landings: dict = dataclasses.field(default_factory=dict)
    nets: dict = dataclasses.field(default_factory=dict)
    gap: float = GAP
    needs: list = dataclasses.field(default_factory=list)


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
    jobs_file = DEVICES / "jobs.json"
    # draw into temporary names so that a failed run leaves no half-written cache entry
    pending = []
    for job in missing.values():
        pending.append(dict(job, gds=job["gds"][: -len(".gds")] + ".partial.gds"))
    jobs_file.write_text(json.dumps(pending, indent=1))
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path))
    run = subprocess.run(["klayout", "-zz", "-r", str(PCELL_SCRIPT), "-rd", f"jobs={jobs_file}"],
                         env=environment, capture_output=True, text=True)
    jobs_file.unlink()
    for job in pending:
        part = Path(job["gds"])
        if run.returncode != 0 or not part.exists():
            for leftover in pending:
                Path(leftover["gds"]).unlink(missing_ok=True)
            tail = (run.stdout + run.stderr).strip().splitlines()[-5:]
            raise IlisizeError(f"klayout could not draw {job['cell']} {job['parameters']}: " + " | ".join(tail))
        part.rename(job["gds"][: -len(".partial.gds")] + ".gds")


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


# parts


def npn_part(device, library=None):
    nx = device.parameters["Nx"]
    pitch = 1.85
    footprint = (-3.35, -3.33, 3.35 + pitch * (nx - 1), 3.78)
    part = Part(device.name, footprint, nets=dict(device.pins), gap=BIPOLAR_GAP,
                needs=[(device.model, device.parameters)])
    if library is None:
        return part
    cell = library.cell(device.model, device.parameters)
    part.cells.append((cell, Transform()))
    pins = shapes_on(cell, (8, 2))
    texts = dict((text, origin) for text, origin in labels_on(cell, (63, 0)))
    collector = next(box for box in pins if box[1] < texts["C"][1] < box[3])
    base = next(box for box in pins if box[1] < texts["B"][1] < box[3])
    emitter = shapes_on(cell, METAL2)[0]
    y = (collector[1] + collector[3]) / 2
    part.shapes += via_row(VIA1, collector[0], collector[2], y)
    part.landings["c"] = [(2, (collector[0], collector[1], collector[2], collector[1] + LANDING))]
    y = (base[1] + base[3]) / 2
    part.shapes += via_row(VIA1, base[0], base[2], y)
    part.landings["b"] = [(2, (base[0], base[3] - LANDING, base[2], base[3]))]
    part.landings["e"] = [(2, emitter)]
    for _, box in part.landings["c"] + part.landings["b"]:
        part.shapes.append((METAL2, box))
    return part


def mos_part(device, library=None):
    width, length, fingers = device.parameters["w"], device.parameters["l"], device.parameters["ng"]
    height = snap(width / fingers)
    # the kit's PCell rounds a finger off the grid, and draws one under 0.3 um off the 10 nm grid without contacts
    step = 0.01 if height < 0.3 else GRID
    if abs(width / fingers - round(width / fingers / step) * step) > 1e-9:
        raise IlisizeError(f"{device.name}: finger width {width / fingers:g} um is off the {step * 1000:g} nm grid")
    pitch = length + 0.38
    drawn = fingers * pitch + 0.3
    reach = max(drawn, LANDING)
    left = -0.27 if device.model == "sg13_hv_nmos" else 0.0
    footprint = (left, -1.6, reach + 0.21 + LANDING, height + 0.21 + LANDING)
    part = Part(device.name, footprint, nets=dict(device.pins),
                gap=BIPOLAR_GAP if device.model == "sg13_hv_nmos" else GAP, needs=[(device.model, device.parameters)])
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


def rppd_part(device, library=None):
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
    part = Part(device.name, footprint, nets=dict(device.pins), needs=[("rppd", {"w": width, "l": piece, "b": 0})])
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
        part.shapes += via_row(VIA1, pad[0] + offset, pad[2] + offset, middle, margin=0.06)
        mid_x = offset + centre
        if pad is low:
            landing = (mid_x - reach / 2, pad[3] - 1.2, mid_x + reach / 2, pad[3])
        else:
            landing = (mid_x - reach / 2, pad[1], mid_x + reach / 2, pad[1] + 1.2)
        part.shapes.append((METAL2, landing))
        part.landings[pin] = [(2, landing)]
    return part


def cap_part(device, library=None):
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


def tap_part(name, width, library=None):
    footprint = (-0.03, -0.1, width + 0.03, 1.1)
    part = Part(name, footprint, nets={"tap": "VSS"}, needs=[("ptap1", {"w": width, "l": 1.0})])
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


def part_for(device, library=None):
    if device.model == "npn13G2":
        return npn_part(device, library)
    if device.model in ("sg13_lv_nmos", "sg13_hv_nmos"):
        return mos_part(device, library)
    if device.model == "rppd":
        return rppd_part(device, library)
    if device.model == "cap_cmim":
        return cap_part(device, library)
    raise IlisizeError(f"{device.name}: no layout for model {device.model}")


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
    """Joins each grounded MOS source landing to the substrate tie strip drawn under its row."""
    for part in row:
        if part.nets.get("s") == "VSS" and "s" in part.landings:
            landing = part.landings.pop("s")[0][1]
            part.shapes.append((METAL2, (landing[0], landing[1] - GAP - 0.1, landing[2], landing[1])))


def plan(design, library=None):
    """Places every part; returns the placed parts and the outline."""
    devices = {device.name: device for device in design.devices}

    def part(name):
        return part_for(devices[name], library)

    loads = [part("r_load_p"), part("r_load_n")]
    bias = [part("r_bias_top"), part("r_bias_middle"), part("r_bias_bottom"), part("r_reference"), part("m_reference")]
    load_half = row_width(loads) / 2 + BIPOLAR_GAP
    bias_half = row_width(bias) / 2 + GAP
    channel = 2.6
    halves = {}
    for path in ("i", "q"):
        floor = Floor()
        # quads 1 and 2 flipped over quads 3 and 4, so that all collectors face the output channel
        quads = [part(f"q{path}_quad_{index}") for index in (1, 2, 3, 4)]
        quad_height = row_height(quads)
        upper, _ = floor.row(quads[:2], load_half, -quad_height, orientations=[FLIP_V, FLIP_V])
        lower, _ = floor.row(quads[2:], load_half, -2 * quad_height - channel)
        v = -2 * quad_height - channel - BIPOLAR_GAP
        pair = [part(f"q{path}_pair_p"), part(f"q{path}_pair_n")]
        v -= row_height(pair)
        pair_width, _ = floor.row(pair, load_half, v)
        v -= GAP + 1.2
        floor.put(tap_part(f"tap_{path}_pair", tap_width(pair_width), library), load_half, v)
        inner = load_half + max(upper, lower, pair_width)
        # sign driver and base resistors beside them
        u = inner + BIPOLAR_GAP
        rows = [[part(f"q{path}_follower_p"), part(f"q{path}_follower_n")],
                [part(f"m{path}_sign_cascode_p"), part(f"m{path}_sign_cascode_n"), part(f"m{path}_sign_tail")],
                [part(f"m{path}_sign_on"), part(f"m{path}_sign_off"), part(f"r{path}_sign_load_p"),
                 part(f"r{path}_sign_load_n"), part(f"r{path}_base_p"), part(f"r{path}_base_n")]]
        outer = u
        top = 0.0
        for row in rows:
            top -= row_height(row)
            width, _ = floor.row(row, u, top)
            outer = max(outer, u + width)
            top -= BIPOLAR_GAP
        top -= 1.2
        floor.put(tap_part(f"tap_{path}_sign", tap_width(outer - u), library), u, top)
        bottom = min(v, top) - GAP
        # DAC rows with a substrate tie under each
        dac = [part(name) for name, device in devices.items() if device.group == f"dac_{path}"]
        widest = max(p.footprint[2] - p.footprint[0] for p in dac)
        dac_width = max(widest, outer - bias_half)
        v = bottom
        for index, row in enumerate(shelves(dac, dac_width)):
            v -= row_height(row)
            floor.row(row, bias_half, v)
            tie_sources(row)
            v -= GAP + 1.2
            floor.put(tap_part(f"tap_{path}_dac_{index}", tap_width(dac_width), library), bias_half, v)
            v -= GAP
        # pull-downs on the outer edge of the DAC band
        pulls = [part(f"r{path}_pulldown_p"), part(f"r{path}_pulldown_n")]
        edge = max(outer, bias_half + dac_width) + GAP
        floor.row(pulls, edge, bottom - row_height(pulls))
        floor.put(tap_part(f"tap_{path}_edge", 1.2, library), edge, bottom - row_height(pulls) - 1.2 - GAP)
        halves[path] = (floor, min(v, bottom - row_height(pulls) - 1.2 - GAP))

    centre = Floor()
    quad_height = part("qi_quad_1").footprint[3] - part("qi_quad_1").footprint[1]
    centre.row(loads, -row_width(loads) / 2, -quad_height - channel / 2 - row_height(loads) / 2)
    pair_bottom = -2 * quad_height - channel - BIPOLAR_GAP - row_height([part("qi_pair_p")]) - GAP - 1.2
    v = min(pair_bottom - GAP, -quad_height - channel / 2 - row_height(loads) / 2 - GAP) - row_height(bias)
    centre.row(bias, -row_width(bias) / 2, v)
    tie_sources(bias)
    v -= GAP + 1.2
    centre.put(tap_part("tap_centre", tap_width(row_width(bias)), library), -tap_width(row_width(bias)) / 2, v)
    bottom = min(v, halves["i"][1], halves["q"][1]) - GAP

    placed = list(centre.placed)
    for path, (floor, _) in halves.items():
        for item in floor.placed:
            transform = item.transform.then(MIRROR_U) if path == "i" else item.transform
            placed.append(Placed(item.part, transform))
    span = union(item.box() for item in placed)

    # decoupling band across the whole width
    caps = [part(name) for name, device in devices.items() if device.group == "decoupling"]
    cap_floor = Floor()
    v = bottom
    for row in shelves(caps, span[2] - span[0]):
        height = row_height(row)
        v -= height
        cap_floor.row(row, -row_width(row) / 2, v, align="top", height=height)
        v -= 1.7
    placed += cap_floor.placed
    outline = grown(union(item.box() for item in placed), 1.5)
    outline = (snap(outline[0]), snap(outline[1]), snap(outline[2]), snap(outline[3]))
    return placed, outline


def floorplan(sizes):
    """Width, height and area in um of the cell as write() draws it."""
    design = circuit.build(sizes)
    _, outline = plan(design)
    width, height = outline[2] - outline[0], outline[3] - outline[1]
    return {"width": round(width, 3), "height": round(height, 3), "area": round(width * height, 3)}


# routing on Metal3 and Metal4


@dataclasses.dataclass
class Pin:
    net: str
    layer: int
    nodes: list
    name: str
    reserved: tuple = None


class Router:
    """A maze router on a square grid over Metal3 (layer 0) and Metal4 (layer 1)."""

    COST = ((1, 3), (3, 1))
    VIA_COST = 4

    def __init__(self, outline, margin=1.0):
        # a column on x = 0 makes the grid its own mirror image, so the Q half can copy the I half
        half = int((min(-outline[0], outline[2]) - margin) // PITCH)
        self.x0 = snap(-half * PITCH)
        self.y0 = snap(outline[1] + margin)
        self.columns = 2 * half + 1
        self.rows = int((outline[3] - margin - self.y0) // PITCH) + 1
        self.owner = numpy.full((2, self.columns, self.rows), -1, dtype=numpy.int32)
        self.nets = []
        self.paths = {}
        self.vias = {}
        self.seeds = {}

    def position(self, i, j):
        return (snap(self.x0 + i * PITCH), snap(self.y0 + j * PITCH))

    def index(self, name):
        if name not in self.nets:
            self.nets.append(name)
            self.paths[name] = []
            self.vias[name] = set()
        return self.nets.index(name)

    def nodes_in(self, box):
        i0 = max(0, math.ceil((box[0] - self.x0) / PITCH - 1e-9))
        i1 = min(self.columns - 1, math.floor((box[2] - self.x0) / PITCH + 1e-9))
        j0 = max(0, math.ceil((box[1] - self.y0) / PITCH - 1e-9))
        j1 = min(self.rows - 1, math.floor((box[3] - self.y0) / PITCH + 1e-9))
        return [(i, j) for i in range(i0, i1 + 1) for j in range(j0, j1 + 1)]

    def pin(self, net, layer, box, name):
        """A landing: on Metal2 it is reached by a via at a Metal3 node, on Metal4 directly."""
        number = self.index(net)
        if layer == 2:
            nodes = [(0, i, j) for i, j in self.nodes_in(grown(box, -0.15))]
        else:
            nodes = [(1, i, j) for i, j in self.nodes_in(grown(box, 0.1))]
            for i, j in self.nodes_in(grown(box, 0.4)):
                if (1, i, j) not in nodes and self.owner[1, i, j] != number:
                    self.owner[1, i, j] = -2
            for _, i, j in nodes:
                self.owner[1, i, j] = number
        return Pin(net, layer, nodes, name)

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

    def free_mask(self, number):
        return (self.owner == -1) | (self.owner == number)

    def search(self, sources, targets, free, box):
        """A* from any source node to any target node; returns the node list or None."""
        columns, rows = self.columns, self.rows
        best = {}
        heap = []
        for node in sources:
            if free[node]:
                best[node] = 0
                heapq.heappush(heap, (self.estimate(node, box), 0, node, None))
        came = {}
        while heap:
            _, cost, node, parent = heapq.heappop(heap)
            if node in came:
                continue
            came[node] = parent
            if node in targets:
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
                if following in came or not free[following]:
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

    def occupy(self, number, path):
        for node in path:
            self.owner[node] = number

    def seed(self, net, path, vias):
        """Wiring drawn before routing, which the net's pins then join."""
        number = self.index(net)
        for node in path:
            if self.owner[node] not in (-1, number):
                raise IlisizeError(f"wiring of {net} crosses another net at node {node}")
            self.owner[node] = number
        self.paths[net].append(list(path))
        self.vias[net].update(vias)
        self.seeds.setdefault(net, set()).update(path)

    def mirror(self, source, net, pins):
        """Copies the wiring of source, mirrored about x = 0, to net; returns False where it collides."""
        number = self.index(net)
        flip = self.columns - 1

        def image(node):
            return (node[0], flip - node[1], node[2])

        paths = [[image(node) for node in path] for path in self.paths[source]]
        vias = {image(node) for node in self.vias[source]}
        nodes = {node for path in paths for node in path} | vias
        if any(self.owner[node] not in (-1, number) for node in nodes):
            return False
        for pin in pins:
            reach = vias if pin.layer == 2 else nodes
            if not any(node in reach for node in pin.nodes):
                return False
        for node in nodes:
            self.owner[node] = number
        self.paths[net] = paths
        self.vias[net] = vias
        return True

    def route(self, net, pins):
        number = self.index(net)
        free = self.free_mask(number)
        if net in self.seeds:
            tree = set(self.seeds[net])
            remaining = list(pins)
        else:
            first = pins[0]
            start = first.reserved or next((node for node in first.nodes if free[node]), None)
            if start is None or not free[start]:
                return f"{first.name} has no free node"
            tree = {start}
            self.occupy(number, [start])
            if first.layer == 2:
                self.vias[net].add(start)
            remaining = list(pins[1:])
        box = (min(node[1] for node in tree), min(node[2] for node in tree),
               max(node[1] for node in tree), max(node[2] for node in tree))
        while remaining:
            remaining.sort(key=lambda pin: min(self.estimate(node, box) for node in pin.nodes))
            pin = remaining.pop(0)
            reached = [node for node in pin.nodes if node in tree]
            if reached:
                if pin.layer == 2:
                    self.vias[net].add(reached[0])
                continue
            free = self.free_mask(number)
            path = self.search(pin.nodes, tree, free, box)
            if path is None:
                return f"{pin.name} can't be reached"
            if pin.layer == 2:
                self.vias[net].add(path[0])
            self.paths[net].append(path)
            self.occupy(number, path)
            tree.update(path)
            for _, i, j in path:
                box = (min(box[0], i), min(box[1], j), max(box[2], i), max(box[3], j))
        return None

    def widen(self, net):
        """Adds a parallel track on each side of the net's wiring wherever the grid is still free."""
        number = self.index(net)
        layers = (METAL3, METAL4)
        fills = []
        for path in self.paths[net]:
            for previous, node in zip(path, path[1:]):
                if previous[0] != node[0]:
                    continue
                layer = node[0]
                across = (0, 1) if previous[2] == node[2] else (1, 0)
                for sign in (1, -1):
                    di, dj = across[0] * sign, across[1] * sign
                    side = [(layer, previous[1] + di, previous[2] + dj), (layer, node[1] + di, node[2] + dj)]
                    if not all(0 <= n[1] < self.columns and 0 <= n[2] < self.rows for n in side):
                        continue
                    if all(self.owner[n] in (-1, number) for n in side):
                        for n in side:
                            self.owner[n] = number
                        points = [self.position(*n[1:]) for n in (previous, node, *side)]
                        fills.append((layers[layer], union(centred(x, y, WIRE) for x, y in points)))
        return fills

    def shapes(self, net):
        half = WIRE / 2
        layers = (METAL3, METAL4)
        drawn = []
        for path in self.paths[net]:
            for previous, node in zip(path, path[1:]):
                (x0, y0), (x1, y1) = self.position(*previous[1:]), self.position(*node[1:])
                if previous[0] == node[0]:
                    drawn.append((layers[node[0]], union([centred(x0, y0, 2 * half), centred(x1, y1, 2 * half)])))
                    continue
                for layer in layers:
                    drawn.append((layer, centred(x1, y1, PAD)))
                drawn.append((VIA3, centred(x1, y1, VIA)))
        for node in self.vias[net]:
            x, y = self.position(*node[1:])
            drawn.append((METAL3, centred(x, y, PAD)))
            drawn.append((VIA2, centred(x, y, VIA)))
        return drawn


PORT_SIDES = {"VDD": "top", "VSS": "bottom", "OUTP": "top", "OUTN": "top"}


def port_side(name):
    if name in PORT_SIDES:
        return PORT_SIDES[name]
    if name.startswith(("DI", "INI")) or name == "SI":
        return "left"
    return "right"


def build(sizes):
    """The cell as gdstk cells; raises IlisizeError when a device or a net can't be drawn."""
    design = circuit.build(sizes)
    placed, outline = plan(design)
    draw_pcells([pcell_job(model, parameters) for item in placed for model, parameters in item.part.needs])
    placed, drawn_outline = plan(design, Library())
    if drawn_outline != outline:
        raise IlisizeError("the drawn floorplan differs from the planned one")
    top = gdstk.Cell(CELL)
    router = Router(outline)
    cells, pins = instantiate(placed, top, router)
    output_wiring(placed, router, pins, top)
    ports = place_ports(design, router, pins)
    for net_pins in pins.values():
        for pin in net_pins:
            if pin.layer == 2:
                router.reserve(pin)
    order = route_order(pins)
    for net in order:
        source = mirrored_from(net)
        if source in pins and router.mirror(source, net, pins[net]):
            continue
        problem = router.route(net, pins[net])
        if problem:
            raise IlisizeError(f"net {net} can't be routed: {problem}")
    draw_wiring(router, order, ports, top)
    top.add(gdstk.rectangle(outline[:2], outline[2:], layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    return top, cells, outline


def inside(inner, outer):
    return (inner[0] >= outer[0] - 1e-6 and inner[1] >= outer[1] - 1e-6
            and inner[2] <= outer[2] + 1e-6 and inner[3] <= outer[3] + 1e-6)


def instantiate(placed, top, router):
    """Adds the PCell instances and device wiring to top; returns the PCell cells and each net's pins."""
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
        for pin, landings in part.landings.items():
            net = part.nets[pin]
            nodes, layer = [], None
            for level, box in landings:
                found = router.pin(net, level, item.transform.box(box), f"{part.name}.{pin}")
                nodes += [node for node in found.nodes if node not in nodes]
                layer = level
            if not nodes:
                raise IlisizeError(f"landing of {part.name}.{pin} on net {net} holds no router node")
            pins.setdefault(net, []).append(Pin(net, layer, nodes, f"{part.name}.{pin}"))
    return list(cells.values()), pins


def draw_wiring(router, order, ports, top):
    """Adds the routed Metal3 and Metal4 wiring, merged per layer, and the port pins and labels."""
    wiring = {METAL3: [], METAL4: []}
    for net in POWER:
        for layer, box in router.widen(net):
            wiring[layer].append(gdstk.rectangle(box[:2], box[2:]))
    vias = []
    for net in order:
        for layer, box in router.shapes(net):
            shape = gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1])
            if layer in wiring:
                wiring[layer].append(shape)
            else:
                vias.append(shape)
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


def output_wiring(placed, router, pins, top):
    """Draws OUTP and OUTN as two Metal3 tracks through the channel between the quad rows.

    Each quad collector drops a Metal2 stub to its track, so both VGAs see the same output wiring.
    """
    quads = {item.part.name: item for item in placed if "_quad_" in item.part.name}
    upper = [item for name, item in quads.items() if name.endswith(("_1", "_2"))]
    lower = [item for name, item in quads.items() if name.endswith(("_3", "_4"))]
    channel_top = min(item.box()[1] for item in upper)
    channel_bottom = max(item.box()[3] for item in lower)
    rows = [j for j in range(router.rows) if channel_bottom + 0.4 <= router.position(0, j)[1] <= channel_top - 0.4]
    if len(rows) < 2:
        raise IlisizeError("the channel between the quad rows holds fewer than two tracks")
    middle = len(rows) // 2
    track = {"OUTP": rows[max(0, middle - 1)], "OUTN": rows[min(len(rows) - 1, middle + 1)]}
    stubs = {"OUTP": [], "OUTN": []}
    for name, item in quads.items():
        net = item.part.nets["c"]
        box = item.transform.box(item.part.landings["c"][0][1])
        columns = [i for i in range(router.columns)
                   if box[0] + PAD / 2 <= router.position(i, 0)[0] <= box[2] - PAD / 2]
        if len(columns) < 2:
            raise IlisizeError(f"{name}: collector landing too narrow for its output stub")
        # upper quads take the column nearest the centre line and lower ones the farthest, so stubs never meet
        by_distance = sorted(columns, key=lambda i: abs(router.position(i, 0)[0]))
        column = by_distance[0] if item in upper else by_distance[-1]
        x, _ = router.position(column, 0)
        _, y = router.position(column, track[net])
        stub = union([box, centred(x, y, PAD)])
        stub = (x - PAD / 2, stub[1], x + PAD / 2, stub[3])
        top.add(gdstk.rectangle(stub[:2], stub[2:], layer=METAL2[0], datatype=METAL2[1]))
        stubs[net].append((0, column, track[net]))
        pins[net] = [pin for pin in pins[net] if pin.name != f"{name}.c"]
    for net, nodes in stubs.items():
        columns = [node[1] for node in nodes]
        path = [(0, i, track[net]) for i in range(min(columns), max(columns) + 1)]
        router.seed(net, path, nodes)


def place_ports(design, router, pins):
    """Puts each port on a Metal3 node one track inside the cell edge, near its net's landings."""
    ports = {}
    taken = {(node[1], node[2]) for net_pins in pins.values() for pin in net_pins for node in pin.nodes}
    for name in design.ports:
        side = port_side(name)
        centres = [node for pin in pins.get(name, []) for node in pin.nodes]
        if not centres:
            raise IlisizeError(f"port {name} has no device landing")
        mean_i = sum(node[1] for node in centres) / len(centres)
        mean_j = sum(node[2] for node in centres) / len(centres)
        if side in ("left", "right"):
            i = 1 if side == "left" else router.columns - 2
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
        pins[name].insert(0, Pin(name, 3, [node], f"port {name}"))
    return ports


def route_order(pins):
    """Critical nets first; each Q net right after its I net, so that its mirror image is still free."""
    critical = ["OUTP", "OUTN", "i_collector_p", "i_collector_n", "i_tail", "SIP", "SIN"]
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
