import dataclasses
import functools
import math
from pathlib import Path

import gdstk

from .. import kit
from ..errors import IlisizeError

TECH_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")

GRID = 0.005
GATPOLY, CONT = (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
BOUNDARY = (189, 4)
PIN = {3: (30, 2), 4: (50, 2), 6: (126, 2)}
TEXT = {3: (30, 25), 4: (50, 25), 6: (126, 25)}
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


def inside(inner, outer):
    return (inner[0] >= outer[0] - 1e-6 and inner[1] >= outer[1] - 1e-6
            and inner[2] <= outer[2] + 1e-6 and inner[3] <= outer[3] + 1e-6)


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
