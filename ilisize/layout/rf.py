import dataclasses

import gdstk

from ..errors import IlisizeError
from .geometry import (CLEARANCE, METAL1, METAL2, METAL3, METAL4, METAL5, PIN, TEXT, TOPMETAL1, TOPVIA1, VIA1, VIA2,
                       VIA3, VIA4, LEF_NAMES, checked_vias, grown, overlap, snap, snap_up, via_array)

# Typical sheet resistance in ohm per square and resistance of one cut in ohm, from the IHP SG13G2 open source Process
# Specification, Rev. 1.2, sections 2.13 and 2.14. The kit's Magic extraction uses the same values.
SHEET = {METAL1: 0.110, METAL2: 0.088, METAL3: 0.088, METAL4: 0.088, METAL5: 0.088, TOPMETAL1: 0.018}
CUT = {VIA1: 9.0, VIA2: 9.0, VIA3: 9.0, VIA4: 9.0, TOPVIA1: 2.2}
# every path from a port to a device terminal stays under this, in ohm
LIMIT = 2.0

# TopVia1 size and space (TV1.a, TV1.b), its TopMetal1 enclosure (TV1.d), TopMetal1 width and space (TM1.a, TM1.b),
# from the IHP SG13G2 Open Source Layout Rules, Rev. 0.4, sections 5.21 and 5.22
TOP_VIA = 0.42
TOP_VIA_SPACE = 0.42
TOP_ENCLOSURE = 0.42
TOP_WIDTH = 1.64
TOP_SPACE = 1.64
# Metal5 space of wide lines (Mn.e, section 5.17)
WIDE_SPACE = CLEARANCE

OUTPUT_WIDTH = 6.0
# The OUTP and OUTN lines stand 4 um apart about the mirror axis rather than at the 1.64 um TopMetal1 space, which
# took their coupling in Magic's extraction from 5.02 to 4.34 fF.
OUTPUT_OFFSET = 2.0
COLUMN_WIDTH = 3.0
PIN_LENGTH = 1.0
STACK = (METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1)


@dataclasses.dataclass
class Piece:
    """A straight wire (length along the current, width across it) on one or two layers in parallel, or an array of
    cuts."""
    layers: tuple
    length: float = 0.0
    width: float = 0.0
    cuts: int = 0

    def resistance(self):
        if self.layers[0] in CUT:
            if self.cuts < 1:
                raise IlisizeError(f"an array of {LEF_NAMES[self.layers[0]]} holds no cut")
            return CUT[self.layers[0]] / self.cuts
        conductance = sum(1 / SHEET[layer] for layer in self.layers)
        return self.length / self.width / conductance

    def label(self):
        names = "+".join(LEF_NAMES[layer] for layer in self.layers)
        if self.cuts:
            return f"{names} x{self.cuts}"
        return f"{names} {self.length:.2f} x {self.width:.2f}"


@dataclasses.dataclass
class Path:
    """An RF path from a port or a device terminal to a device terminal; the boxes are (layer, box) in the cell."""
    net: str
    start: str
    end: str
    pieces: list
    start_box: tuple = None
    end_box: tuple = None
    # leading pieces that every path from the same start shares
    shared: int = 0

    def resistance(self):
        return sum(piece.resistance() for piece in self.pieces)

    def signature(self):
        """What the P and N paths of a pair, and the I and Q paths, must share."""
        return [(piece.layers, round(piece.length, 3), round(piece.width, 3), piece.cuts) for piece in self.pieces]


def wire(layer, length, width):
    return Piece((layer,), round(abs(length), 4), round(width, 4))


def cuts(layer, count):
    return Piece((layer,), cuts=count)


def top_via_array(box):
    """TopVia1 cuts filling box less their TopMetal1 enclosure."""
    x0, y0, x1, y1 = grown(box, -TOP_ENCLOSURE)
    pitch = TOP_VIA + TOP_VIA_SPACE

    def starts(low, high):
        count = max(0, int((high - low + TOP_VIA_SPACE + 1e-6) // pitch))
        total = count * TOP_VIA + (count - 1) * TOP_VIA_SPACE
        first = snap_up(low + (high - low - total) / 2 + TOP_VIA / 2)
        return [round(first + index * pitch, 3) for index in range(count)]

    half = TOP_VIA / 2
    return [(TOPVIA1, (x - half, y - half, x + half, y + half)) for x in starts(x0, x1) for y in starts(y0, y1)]


class Drawing:
    """The RF wiring of the cell: its shapes on the layers that the router does not see, and its paths."""

    def __init__(self, top, router, placed):
        self.top = top
        self.router = router
        self.shapes = []
        self.paths = []
        self.ports = {}
        self.cuts = {}
        # metal of the parts on the upper layers, which the RF wiring must keep clear of
        self.obstacles = [(layer, item.transform.box(box)) for item in placed for layer, box in item.part.shapes
                          if layer in (METAL5, TOPMETAL1)]
        self.placed = placed
        self.pins = {}

    def add(self, net, layer, box):
        self.shapes.append((net, layer, box))
        self.top.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))

    def vias(self, net, array):
        for layer, box in array:
            self.top.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))
            self.cuts[net, layer] = self.cuts.get((net, layer), 0) + 1
        return len(array)

    def stack(self, net, box, low, high, name, current=0.0):
        """Joins box on layer low to layer high with an array of cuts at each layer change; returns the arrays."""
        levels = STACK[STACK.index(low):STACK.index(high) + 1]
        pieces = []
        for index in range(0, len(levels) - 2, 2):
            cut, upper = levels[index + 1], levels[index + 2]
            if cut == TOPVIA1:
                array = top_via_array(box)
            else:
                array = checked_vias(cut, box, current, name)
            if not array:
                raise IlisizeError(f"{name}: {LEF_NAMES[cut]} has no room in {box}")
            pieces.append(cuts(cut, self.vias(net, array)))
            if upper in (METAL3, METAL4):
                self.router.claim(net, 0 if upper == METAL3 else 1, box)
            elif upper in (METAL5, TOPMETAL1):
                self.add(net, upper, box)
        return pieces

    def port(self, name, line, outline):
        """Labels a port at the top end of its TopMetal1 line."""
        if line[3] < outline[3] - 1e-9:
            raise IlisizeError(f"port {name} can't be reached: its TopMetal1 line stops short of the top edge")
        pin = (line[0], snap(outline[3] - PIN_LENGTH), line[2], outline[3])
        self.top.add(gdstk.rectangle(pin[:2], pin[2:], layer=PIN[6][0], datatype=PIN[6][1]))
        self.top.add(gdstk.Label(name, (snap((line[0] + line[2]) / 2), snap(outline[3] - PIN_LENGTH / 2)),
                                 layer=TEXT[6][0], texttype=TEXT[6][1]))
        self.ports[name] = pin

    def check_spacing(self):
        """Every TopMetal1 and Metal5 shape keeps its layer's space to those of other nets and of the parts."""
        for layer, space in ((TOPMETAL1, TOP_SPACE), (METAL5, WIDE_SPACE)):
            own = [(net, box) for net, one, box in self.shapes if one == layer]
            others = own + [(None, box) for one, box in self.obstacles if one == layer]
            for net, box in own:
                if layer == TOPMETAL1 and min(box[2] - box[0], box[3] - box[1]) < TOP_WIDTH - 1e-9:
                    raise IlisizeError(f"the TopMetal1 of {net} is narrower than {TOP_WIDTH} um")
                for other, near in others:
                    if other == net:
                        continue
                    if overlap(grown(box, space - 1e-6), near) is not None:
                        who = f"port {net}" if net in self.ports else f"net {net}"
                        what = f"net {other}" if other else "the metal of a device"
                        raise IlisizeError(f"{who} can't be reached: its {LEF_NAMES[layer]} comes within {space} um "
                                           f"of {what}")


def terminal(item, pin):
    layer, box = item.part.terminals[pin]
    return layer, item.transform.box(box)


def input_feeds(drawing, placed, outline):
    """A TopMetal1 line from the top edge down to the base feed column of each input device, with its stack of cuts."""
    for item in placed:
        part = item.part
        if part.feed is None:
            continue
        net = part.nets["b"]
        column = item.transform.box(part.feed)
        base_via = len(via_array(VIA1, part.feed))
        pieces = drawing.stack(net, column, METAL2, TOPMETAL1, f"{part.name} base feed")
        line = (column[0], column[1], column[2], outline[3])
        drawing.add(net, TOPMETAL1, line)
        drawing.port(net, line, outline)
        middle = (column[1] + column[3]) / 2
        base = part.terminals["b"][1]
        path = [wire(TOPMETAL1, outline[3] - middle, column[2] - column[0]), *reversed(pieces), cuts(VIA1, base_via),
                wire(METAL1, part.feed[0] - base[2], base[3] - base[1])]
        drawing.paths.append(Path(net, f"port {net}", f"{part.name}.b", path, (TOPMETAL1, drawing.ports[net]),
                                  terminal(item, "b")))


def collector_links(drawing, placed, flows):
    """Joins each input device's collector to the emitters of its two quad devices at the middle of the Metal5 bridge
    between them, so that both sign states see the same link.

    The collector rises on a Metal5 column beside the bridge. The input devices are wider than the quads, so each
    column meets its collector at another place; the Via4 and Metal5 over the collector keep to a window of the column
    as wide as the narrowest meeting, so that every link is drawn alike."""
    quads = [item for item in placed if "_quad_" in item.part.name]
    links = []
    for pair in (item for item in placed if item.part.feed is not None):
        net = pair.part.nets["c"]
        members = sorted((item for item in quads if item.part.nets["e"] == net),
                         key=lambda item: item.transform.box(item.part.landings["e"][0][1])[1])
        if len(members) != 2:
            raise IlisizeError(f"net {net} feeds {len(members)} quad devices, not two")
        emitters = [item.transform.box(item.part.landings["e"][0][1]) for item in members]
        lower, upper = emitters
        # the bridge spans what the two emitters share
        bridge = (max(lower[0], upper[0]), lower[1], min(lower[2], upper[2]), upper[3])
        if bridge[2] - bridge[0] < COLUMN_WIDTH / 2:
            raise IlisizeError(f"the quad devices of {net} do not stand in one column")
        middle = snap(((lower[1] + lower[3]) / 2 + (upper[1] + upper[3]) / 2) / 2)
        collector = pair.transform.box(pair.part.landings["c"][0][1])
        outward = 1 if (collector[0] + collector[2]) / 2 >= (bridge[0] + bridge[2]) / 2 else -1
        inner = snap(bridge[2] + WIDE_SPACE + 0.06) if outward > 0 else snap(bridge[0] - WIDE_SPACE - 0.06)
        low, high = sorted((inner, snap(inner + outward * COLUMN_WIDTH)))
        column = (low, collector[1], high, snap(middle + COLUMN_WIDTH / 2))
        meeting = overlap(column, collector)
        if meeting is None or meeting[2] - meeting[0] < COLUMN_WIDTH / 2 - 1e-9:
            raise IlisizeError(f"the collector of {pair.part.name} lies too far aside for its link to the quad bridge")
        links.append((pair, net, members, emitters, middle, bridge, collector, outward, column, meeting))
    narrowest = min(meeting[2] - meeting[0] for *_, meeting in links)
    for pair, net, members, emitters, middle, bridge, collector, outward, column, meeting in links:
        current = flows.side(pair.part.name[1])
        ends = [drawing.stack(net, box, METAL2, METAL5, f"{item.part.name} emitter", current)
                for item, box in zip(members, emitters)]
        drawing.add(net, METAL5, bridge)
        landing_vias = len(via_array(VIA1, pair.part.landings["c"][0][1]))
        source = drawing.stack(net, collector, METAL2, METAL4, f"{pair.part.name} collector", current)
        edge = column[2] if outward > 0 else column[0]
        low, high = sorted((edge, snap(edge - outward * narrowest)))
        window = (low, collector[1], high, collector[3])
        source += drawing.stack(net, window, METAL4, METAL5, f"{pair.part.name} collector", current)
        join = (min(column[0], bridge[0]), snap(middle - COLUMN_WIDTH / 2), max(column[2], bridge[2]), column[3])
        drawing.add(net, METAL5, column)
        drawing.add(net, METAL5, join)
        rise = wire(METAL5, middle - (collector[1] + collector[3]) / 2, COLUMN_WIDTH)
        across = wire(METAL5, ((column[0] + column[2]) - (bridge[0] + bridge[2])) / 2, COLUMN_WIDTH)
        for item, box, stack in zip(members, emitters, ends):
            half = wire(METAL5, middle - (box[1] + box[3]) / 2, bridge[2] - bridge[0])
            pieces = [cuts(VIA1, landing_vias), *source, rise, across, half, *reversed(stack)]
            drawing.paths.append(Path(net, f"{pair.part.name}.c", f"{item.part.name}.e", pieces, terminal(pair, "c"),
                                      terminal(item, "e"), shared=len(source) + 3))


def output_feeds(drawing, placed, tracks, outline):
    """Brings OUTP and OUTN to the top edge as two equal TopMetal1 lines beside the mirror axis, and doubles each
    output track with Metal4 away from the plates and the collector links.

    Each line drops onto its own track through a plate that reaches from the middle between the tracks to the far
    side of its track, so the OUTN plate is the image of the OUTP plate about that middle and both lines share one
    length, width and cut count."""
    upper_net, lower_net = sorted(tracks, key=lambda net: -tracks[net][1])
    upper, lower = tracks[upper_net], tracks[lower_net]
    middle = (upper[1] + lower[3]) / 2
    reach = snap((upper[1] - lower[3]) / 2 - CLEARANCE)
    offset = OUTPUT_OFFSET
    sides = {"OUTP": -1, "OUTN": 1}
    straps = {}
    # Both straps stop short of both plates: their own plate's cuts join the track there, and beside the other plate
    # a strap couples the two outputs. They also stop under every collector link that crosses either track, so that
    # they stay alike. Straps under the links took the coupling of each collector to the outputs in Magic's extraction
    # from 3.5 to 4.5 fF to 4.9 to 6.8 fF and phase_rms in the sign-off from 3.67 to 4.38 deg.
    links = [box for net, layer, box in drawing.shapes if layer == METAL5 and net.endswith(("_collector_p", "_collector_n"))]
    blocked = sorted([(box[0] - CLEARANCE, box[2] + CLEARANCE) for box in links
                      if any(box[1] <= track[1] and box[3] >= track[3] for track in tracks.values())]
                     + [tuple(sorted((side * (offset - CLEARANCE), side * (offset + OUTPUT_WIDTH + CLEARANCE))))
                        for side in sides.values()])
    for net, track in tracks.items():
        pieces, start = [], track[0]
        for low, high in blocked + [(track[2], track[2])]:
            if low - start >= 1.0:
                pieces.append((snap_up(start), track[1], snap(low), track[3]))
            start = max(start, high)
        straps[net] = pieces
    plates = {}
    for net, side in sides.items():
        track = tracks[net]
        x0, x1 = sorted((side * offset, side * (offset + OUTPUT_WIDTH)))
        plate = (x0, snap(middle - reach), x1, track[3]) if net == upper_net else (x0, track[1], x1, snap(middle + reach))
        plates[net] = plate
        line = (x0, lower[1], x1, outline[3])
        drawing.router.claim(net, 1, plate)
        landing = checked_vias(VIA3, overlap(plate, track), 0.0, f"{net} port")
        pieces = [cuts(VIA3, drawing.vias(net, landing))]
        pieces.append(cuts(VIA4, drawing.vias(net, checked_vias(VIA4, plate, 0.0, f"{net} port"))))
        drawing.add(net, METAL5, plate)
        pieces.append(cuts(TOPVIA1, drawing.vias(net, top_via_array(plate))))
        drawing.add(net, TOPMETAL1, line)
        drawing.port(net, line, outline)
        for strap in straps[net]:
            drawing.router.claim(net, 1, strap)
            drawing.vias(net, checked_vias(VIA3, strap, 0.0, f"{net} strap"))
        plate_middle = (plate[1] + plate[3]) / 2
        feed = [wire(TOPMETAL1, outline[3] - plate_middle, OUTPUT_WIDTH), pieces[2], pieces[1],
                wire(METAL4, plate_middle - (track[1] + track[3]) / 2, OUTPUT_WIDTH), pieces[0]]
        tap = (x0 + x1) / 2
        for item in placed:
            name = item.part.name
            if "_quad_" in name and item.part.nets["c"] == net:
                landing = item.transform.box(item.part.landings["c"][0][1])
                crossing = overlap(landing, track)
                below = len(via_array(VIA1, item.part.landings["c"][0][1]))
                end = [cuts(VIA2, len(via_array(VIA2, crossing))), cuts(VIA1, below)]
            elif name.startswith("r_load_") and item.part.nets["2"] == net:
                landing = item.transform.box(item.part.landings["2"][0][1])
                end = [cuts(VIA2, len(via_array(VIA2, overlap(landing, track) or landing)))]
            else:
                continue
            along = track_pieces(tap, (landing[0] + landing[2]) / 2, track, straps[net])
            finish = terminal(item, "c") if "_quad_" in name else (METAL2, landing)
            drawing.paths.append(Path(net, f"port {net}", f"{name}.{'c' if '_quad_' in name else '2'}",
                                      feed + along + end, (TOPMETAL1, drawing.ports[net]), finish, shared=len(feed)))
    return plates


def track_pieces(start, end, track, straps):
    """The track from start to end in x, on Metal3 alone and doubled with Metal4 where it is strapped."""
    low, high = sorted((start, end))
    doubled = sum(max(0.0, min(high, strap[2]) - max(low, strap[0])) for strap in straps)
    width = track[3] - track[1]
    pieces = []
    if high - low - doubled > 1e-6:
        pieces.append(wire(METAL3, high - low - doubled, width))
    if doubled > 1e-6:
        pieces.append(Piece((METAL3, METAL4), round(doubled, 4), round(width, 4)))
    return pieces


def check_paths(drawing):
    for path in drawing.paths:
        if path.start.startswith("port") and path.resistance() >= LIMIT:
            raise IlisizeError(f"the path from {path.start} to {path.end} is {path.resistance():.2f} Ohm, "
                               f"over the {LIMIT} Ohm that an RF path may have")


def table_text(drawing):
    lines = [f"{'net':14} {'from':16} {'to':16} {'ohm':>6}  wires and cuts"]
    for path in drawing.paths:
        pieces = ", ".join(piece.label() for piece in path.pieces)
        lines.append(f"{path.net:14} {path.start:16} {path.end:16} {path.resistance():6.3f}  {pieces}")
    return "\n".join(lines)
