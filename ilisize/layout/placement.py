import dataclasses

from .. import circuit
from ..errors import IlisizeError
from .currents import currents
from .dac import DAC_ROWS, dac_devices, dac_part
from .geometry import (BIPOLAR_GAP, FLIP_V, GAP, METAL2, METAL3, MIRROR_U, Transform, grown, snap, translation, union,
                       wire_width)
from .parts import NPN_EMITTER_Y, NPN_FOOTPRINT_Y, TRACK_OFFSET, TRACK_WIDTH, Part, part_for, tap_part, tap_width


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
            quad.planned = {"c", "e"}
        quad_height = row_height(upper_quads + lower_quads)
        # both rows share their column starts, so that quads of unequal size still stand one above the other
        widths = [max(row_width([one]), row_width([other])) for one, other in zip(upper_quads, lower_quads)]
        starts = [load_half, load_half + widths[0] + BIPOLAR_GAP]
        for quad, start in zip(upper_quads, starts):
            floor.put(quad, start, -quad_height, FLIP_V)
        for quad, start in zip(lower_quads, starts):
            floor.put(quad, start, -2 * quad_height - BIPOLAR_GAP)
        upper = lower = starts[1] + widths[1] - load_half
        v = -2 * quad_height - 2 * BIPOLAR_GAP
        pair = [part(f"q{path}_pair_p"), part(f"q{path}_pair_n")]
        for device in pair:
            device.planned = {"b", "c"}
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
    width = wire_width(max(flows.side("i"), flows.side("q")), METAL3, least=TRACK_WIDTH)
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
