import math

from ..errors import IlisizeError
from .geometry import (CONT, GATPOLY, METAL1, METAL2, METAL3, PITCH, VIA, VIA1, VIA2, VIA3, centred, checked_vias,
                       current_limits, overlap, snap, snap_up, translation, via_array, via_row, via_side, wire_width)
from .parts import Part, check_finger, shapes_on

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
# Metal1 space, M1.b
METAL1_SPACE = 0.18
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
    # Each drain's Via1 pad hangs half a cut and its enclosure below its line, and the gate contact pad of the finger
    # sits under the channel, so a line low in a short finger would bring the two pads within the Metal1 space. The
    # lines rise together until every pad clears.
    def pad_bottom(bit):
        middle = (lines[bit][0] + lines[bit][1]) / 2
        return middle - (cuts[bit] - 1) / 2 * (VIA + 0.22) - VIA / 2 - 0.05

    rise = max(0.0, max(CONTACT_Y + 0.18 + METAL1_SPACE - pad_bottom(bit) for bit in lines))
    if rise:
        rise = snap_up(rise)
        lines = {bit: (round(low + rise, 3), round(high + rise, 3)) for bit, (low, high) in lines.items()}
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
