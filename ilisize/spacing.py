from pathlib import Path

import klayout.db as db

from . import CELL
from .errors import IlisizeError
from .layout.geometry import METAL1, METAL2, METAL3, METAL4, METAL5

# Wide-line spacing of the IHP SG13G2 Open Source Layout Rules, sections 5.16 and 5.17: a rule holds where at least
# one of two lines is wider than its width and they run side by side for more than its run.
# name: (layer, width, run, space) in um
RULES = {"M1.e": (METAL1, 0.3, 1.0, 0.22), "M1.f": (METAL1, 10.0, 10.0, 0.6)}
for number, layer in enumerate((METAL2, METAL3, METAL4, METAL5), start=2):
    RULES[f"M{number}.e"] = (layer, 0.39, 1.0, 0.24)
    RULES[f"M{number}.f"] = (layer, 10.0, 10.0, 0.6)
# places printed for each rule
SHOWN = 3


def read(path, cell=CELL):
    if not Path(path).is_file():
        raise IlisizeError(f"the layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise IlisizeError(f"the layout {path} can't be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise IlisizeError(f"the layout {path} has no cell {cell}")
    return layout, top


def violations(layout, top, rule):
    """Edge pairs closer than the rule's space, with a wide line on at least one side."""
    layer, width, run, space = (RULES[rule][0], *(round(value / layout.dbu) for value in RULES[rule][1:]))
    metal = db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
    wide = metal.sized(-(width // 2)).sized(width // 2) & metal
    # The kit's deck checks the layer against its wide part alone, which finds a narrow line beside a wide one but
    # not two wide lines, so the wide part is checked against itself as well.
    found = wide.space_check(space, False, db.Metrics.Euclidian, None, run + 1, None)
    found += metal.separation_check(wide, space, False, db.Metrics.Euclidian, None, run + 1, None)
    pairs = {}
    for pair in found.each():
        box = pair.bbox()
        pairs[(box.left, box.bottom, box.right, box.top)] = pair
    return [pairs[key] for key in sorted(pairs)]


def check(path, cell=CELL):
    """Each rule with its count of violations, least space and first places, in um."""
    layout, top = read(path, cell)
    found = []
    for rule in RULES:
        pairs = violations(layout, top, rule)
        least = min((pair.distance() * layout.dbu for pair in pairs), default=None)
        places = [pair.bbox().to_dtype(layout.dbu).center() for pair in pairs[:SHOWN]]
        found.append((rule, len(pairs), least, [(round(point.x, 4), round(point.y, 4)) for point in places]))
    return found


def table_text(found):
    lines = []
    for rule, count, least, places in found:
        space = RULES[rule][3]
        if count == 0:
            lines.append(f"{rule:6} met      none under {space:g} um")
            continue
        where = ", ".join(f"({x:g}, {y:g})" for x, y in places) + (f" and {count - len(places)} more"
                                                                    if count > len(places) else "")
        lines.append(f"{rule:6} missed   {count} under {space:g} um, the least {least:.3f} um, at {where}")
    return "\n".join(lines)
