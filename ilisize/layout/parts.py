import dataclasses
import json
import math
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import gdstk

from ..errors import IlisizeError
from .currents import pin_currents
from .geometry import (BIPOLAR_GAP, CLEARANCE, CONT, GAP, GATPOLY, GRID, LANDING, METAL1, METAL2, METAL4, METAL5,
                       TOPMETAL1, TOPVIA1, VIA1, VIA4, Transform, centred, checked_vias, current_limits, overlap, snap,
                       translation, via_array, via_column, via_row)

ROOT = Path(__file__).resolve().parents[2]
DEVICES = ROOT / "build" / "devices"
PCELL_SCRIPT = Path(__file__).resolve().parents[1] / "pcells.py"

# the longest straight rppd segment; longer resistors are folded into equal segments in series
SEGMENT_MAX = 24.0


def micro(value):
    return f"{value:g}u"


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
    feed: tuple = None
    terminals: dict = dataclasses.field(default_factory=dict)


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


# npn13G2 geometry that the floorplan needs before any PCell is drawn
NPN_FOOTPRINT_Y = (-3.33, 3.78)
NPN_EMITTER_Y = (-0.785, 0.77)
# An output track keeps this far from the emitter patch beside it. Moving it out from the least spacing,
# 0.24 um, took about 1 fF off each output in the extracted netlist.
TRACK_OFFSET = 0.63
# An output track is never narrower than this, so that the path from an output port to its farthest collector stays
# under the 2 Ohm of an RF path when the DAC currents are small. A collector landing covers that width of its track.
TRACK_WIDTH = 2.0
# An input device's base is fed through a column of stacked cut arrays beside its collector and emitter, FEED_SPACE
# clear of them by the wide-metal spacing, FEED_WIDTH wide and as tall as the device.
FEED_SPACE = 0.245
FEED_WIDTH = 3.0


def fed(device):
    """Whether the device's base is an RF input of the cell, fed from above by the RF stage."""
    return device.model == "npn13G2" and device.pins["b"].startswith("IN")


def npn_part(device, library=None, flows=None):
    nx = device.parameters["Nx"]
    pitch = 1.85
    right = 3.35 + pitch * (nx - 1)
    feed = (snap(right - 2.425 + FEED_SPACE), NPN_FOOTPRINT_Y[0] + 0.13, snap(right - 2.425 + FEED_SPACE + FEED_WIDTH),
            NPN_FOOTPRINT_Y[1] - 0.08)
    if fed(device):
        right = feed[2] + 0.05
    footprint = (-3.35, NPN_FOOTPRINT_Y[0], right, NPN_FOOTPRINT_Y[1])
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
    landing = (collector[0], collector[1], collector[2], NPN_EMITTER_Y[1] + TRACK_OFFSET + TRACK_WIDTH)
    part.shapes.append((METAL1, landing))
    part.shapes += checked_vias(VIA1, landing, part.currents.get("c", 0.0), f"{device.name} collector")
    part.landings["c"] = [(2, landing)]
    y = (base[1] + base[3]) / 2
    part.shapes += via_row(VIA1, base[0], base[2], y)
    # the base landing keeps the wide-metal spacing from the emitter's Metal2 above it
    base_top = NPN_EMITTER_Y[0] - CLEARANCE
    part.landings["b"] = [(2, (base[0], base_top - LANDING, base[2], base_top))]
    part.landings["e"] = [(2, emitter)]
    part.terminals = {"c": (METAL1, collector), "b": (METAL1, base), "e": (METAL2, emitter)}
    for _, box in part.landings["c"] + part.landings["b"]:
        part.shapes.append((METAL2, box))
    if fed(device):
        if feed[0] < max(collector[2], emitter[2]) + FEED_SPACE - 1e-9:
            raise IlisizeError(f"{device.name}: the npn13G2 PCell no longer leaves room for the base feed")
        # the base pin and its landing run on into the feed column
        part.shapes.append((METAL1, (base[2] - 0.2, base[1], feed[0] + 0.2, base[3])))
        part.shapes.append((METAL2, (base[0], base_top - LANDING, feed[0] + 0.2, base_top)))
        part.shapes += [(METAL1, feed), (METAL2, feed)] + via_array(VIA1, feed)
        part.feed = feed
    return part


def mos_part(device, library=None, flows=None):
    width, length, fingers = device.parameters["w"], device.parameters["l"], device.parameters["ng"]
    height = snap(width / fingers)
    check_finger(device.name, width, fingers)
    pitch = length + 0.38
    drawn = fingers * pitch + 0.3
    reach = max(drawn, LANDING)
    left = -0.27 if device.model == "sg13_hv_nmos" else 0.0
    footprint = (left, -1.6, reach + CLEARANCE + LANDING, height + 0.21 + LANDING)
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
    # drain strips up through vias to a Metal2 bus, which keeps the wide-metal spacing from both landings
    gate_landing = (0.0, top + 0.21, reach, top + 0.21 + LANDING)
    drain_bus = (0.0, source_landing[3] + CLEARANCE, reach + CLEARANCE + LANDING, gate_landing[1] - CLEARANCE)
    drain_block = (reach + CLEARANCE, -1.6, reach + CLEARANCE + LANDING, gate_landing[3])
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
