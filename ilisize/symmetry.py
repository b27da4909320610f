import re
from pathlib import Path

import gdstk

from . import CELL
from .errors import IlisizeError
from .layout.geometry import METAL5, TOPMETAL1, TOPVIA1, VIA4
from .netlist import ORDER

MIM = (36, 0)
RF_PORTS = ("INIP", "ININ", "INQP", "INQN", "OUTP", "OUTN")
# the P and N halves of a VGA core and of its sign driver, by device name after the path prefix
CORE = {"pair_p": "pair_n", "quad_1": "quad_3", "quad_2": "quad_4", "base_p": "base_n"}
SIGN = {"sign_on": "sign_off", "sign_cascode_p": "sign_cascode_n", "sign_keeper_p": "sign_keeper_n",
        "sign_load_p": "sign_load_n", "follower_p": "follower_n", "pulldown_p": "pulldown_n", "sign_tail": "sign_tail"}
# a capacitor's own Metal5 reaches this far from its MIM
CAPACITOR_REACH = 3.5


def read_netlist(path):
    """The devices of the cell's subcircuit: name to (model, pins, parameters)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise IlisizeError(f"the netlist {path} can't be read: {error.strerror}") from None
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {CELL}")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(f".ends {CELL}")]
    if len(heads) != 1 or len(ends) != 1 or heads[0] > ends[0]:
        raise IlisizeError(f"the netlist {path} holds no single subcircuit {CELL}")
    devices = {}
    for number in range(heads[0] + 1, ends[0]):
        words = lines[number].split()
        if not words or words[0].startswith("*"):
            continue
        model = next((word for word in words[1:] if word in ORDER), None)
        if not words[0].lower().startswith("x") or model is None:
            raise IlisizeError(f"{path} line {number + 1} is no device of the kit: {lines[number]!r}")
        at = words.index(model)
        pins = ORDER[model]
        if at - 1 != len(pins) or not all("=" in word for word in words[at + 1:]):
            raise IlisizeError(f"{path} line {number + 1} can't be read as {model}: {lines[number]!r}")
        name = words[0][1:]
        if name in devices:
            raise IlisizeError(f"{path} holds device {name} twice")
        devices[name] = (model, dict(zip(pins, words[1:at])), dict(word.split("=", 1) for word in words[at + 1:]))
    if not devices:
        raise IlisizeError(f"the netlist {path} holds no device")
    return devices


def i_to_q(name):
    """The Q name of an I device or net; other names are shared and stay."""
    for old, new in (("qi_", "qq_"), ("mi_", "mq_"), ("ri_", "rq_"), ("i_", "q_")):
        if name.startswith(old):
            return new + name[len(old):]
    if name in ("INIP", "ININ"):
        return "INQ" + name[3:]
    if name in ("SI", "SIP", "SIN") or re.fullmatch(r"DI\[\d+\]", name):
        return name[0] + "Q" + name[2:]
    return name


def p_to_n(path, halves):
    """The device and net maps that exchange the P and N halves of the VGA core or the sign driver of one path."""
    prefixes = (f"q{path}_", f"m{path}_", f"r{path}_")
    upper = path.upper()
    if halves is CORE:
        nets = {f"IN{upper}P": f"IN{upper}N", f"{path}_collector_p": f"{path}_collector_n", "OUTP": "OUTN"}
    else:
        # the sign pair compares its input with VLOGIC
        nets = {f"S{upper}P": f"S{upper}N", f"S{upper}": "VLOGIC", f"{path}_sign_cascode_p": f"{path}_sign_cascode_n",
                f"{path}_sign_drive_p": f"{path}_sign_drive_n"}
    nets |= {value: key for key, value in nets.items()}
    devices = {}
    for one, other in halves.items():
        for prefix in prefixes:
            devices[prefix + one] = prefix + other
            devices[prefix + other] = prefix + one
    return devices, nets


def connections(model, pins, rename):
    found = {pin: rename(net) for pin, net in pins.items()}
    # source and drain of a MOS, and the two ends of a resistor, make one device whichever way round
    for ends in (("d", "s"), ("1", "2")):
        if all(end in found for end in ends):
            found["/".join(ends)] = tuple(sorted(found.pop(end) for end in ends))
    return found


def compare(devices, domain, device_map, net_map, what):
    """The first difference between each device of domain and its image, or None."""
    images = set()
    for name in sorted(domain):
        image = device_map(name)
        images.add(image)
        if image not in devices:
            return f"{name} has no image {image} in {what}"
        model, pins, parameters = devices[name]
        other_model, other_pins, other_parameters = devices[image]
        if model != other_model:
            return f"{name} is {model} where {image} is {other_model} ({what})"
        if parameters != other_parameters:
            changed = sorted(key for key in set(parameters) | set(other_parameters)
                             if parameters.get(key) != other_parameters.get(key))
            return (f"{name} has {', '.join(f'{key}={parameters.get(key)}' for key in changed)} where {image} has "
                    f"{', '.join(f'{key}={other_parameters.get(key)}' for key in changed)} ({what})")
        mine, theirs = connections(model, pins, net_map), connections(other_model, other_pins, lambda net: net)
        if mine != theirs:
            pin = next(pin for pin in mine if mine[pin] != theirs.get(pin))
            return f"{name} pin {pin} maps to {mine[pin]} where {image} has {theirs.get(pin)} ({what})"
    return None


def check_netlist(devices):
    """Every difference that the I to Q and the P to N maps find, as a list of one line each."""
    found = []
    i_side = {name for name in devices if name.startswith(("qi_", "mi_", "ri_"))}
    q_side = {name for name in devices if name.startswith(("qq_", "mq_", "rq_"))}
    if not i_side or not q_side:
        found.append("the netlist holds no I or no Q VGA")
        return found
    problem = compare(devices, i_side, i_to_q, i_to_q, "the I to Q map")
    if problem:
        found.append(problem)
    extra = sorted(q_side - {i_to_q(name) for name in i_side})
    if extra:
        found.append(f"{extra[0]} is in the Q VGA with no I device that maps onto it")
    for path in ("i", "q"):
        for halves, what in ((CORE, "VGA"), (SIGN, "sign driver")):
            device_map, nets = p_to_n(path, halves)
            domain = {name for name in devices if name in device_map}
            if not domain:
                found.append(f"the {path.upper()} {what} holds no device of its P and N halves")
                continue
            problem = compare(devices, domain, lambda name: device_map[name], lambda net: nets.get(net, net),
                              f"the P to N map of the {path.upper()} {what}")
            if problem:
                found.append(problem)
    return found


def merged(polygons):
    return gdstk.boolean(polygons, [], "or", precision=1e-4)


def layer_polygons(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def inside(polygon, cuts):
    return [cut for cut in cuts if polygon.contain(*cut.bounding_box()[0]) and polygon.contain(*cut.bounding_box()[1])]


def shape(polygon):
    """The outline of a polygon as its points from its lower-left corner, to the 5 nm grid."""
    (x0, y0), _ = polygon.bounding_box()
    return tuple(sorted((round((x - x0) * 200), round((y - y0) * 200)) for x, y in polygon.points))


def congruent(first, second):
    """Whether two polygons are one shape, moved or turned over about either axis."""
    images = [[(x, y) for x, y in second.points], [(-x, y) for x, y in second.points],
              [(x, -y) for x, y in second.points], [(-x, -y) for x, y in second.points]]
    return any(shape(first) == shape(gdstk.Polygon(points)) for points in images)


def read_gds(path):
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise IlisizeError(f"the GDS {path} can't be read: {error}") from None
    tops = [cell for cell in library.top_level() if cell.name == CELL]
    if not tops:
        raise IlisizeError(f"the GDS {path} has no top cell {CELL}")
    return tops[0].copy(CELL + "_flat").flatten()


def drawn_paths(cell):
    """The upper part of each RF port's path, traced from its TopMetal1 label: its TopMetal1 line, its TopVia1 cut
    count, the Metal5 that those cuts reach and their Via4 cut count."""
    labels = {label.text: label.origin for label in cell.labels if (label.layer, label.texttype) == (126, 25)}
    lines = merged(layer_polygons(cell, TOPMETAL1))
    tops = layer_polygons(cell, TOPVIA1)
    plates = merged(layer_polygons(cell, METAL5))
    fours = layer_polygons(cell, VIA4)
    found = {}
    for port in RF_PORTS:
        if port not in labels:
            raise IlisizeError(f"the GDS has no TopMetal1 label of port {port}, so its RF path can't be compared")
        line = [polygon for polygon in lines if polygon.contain(*labels[port])]
        if len(line) != 1:
            raise IlisizeError(f"the label of port {port} lies on no TopMetal1 line")
        upper = inside(line[0], tops)
        reached = [plate for plate in plates if any(plate.contain(*cut.bounding_box()[0]) for cut in upper)]
        if not upper or len(reached) != 1:
            raise IlisizeError(f"the TopMetal1 line of port {port} reaches no single Metal5 shape through TopVia1")
        found[port] = (line[0], len(upper), reached[0], len(inside(reached[0], fours)))
    return found, plates, fours


def check_drawn(cell):
    found = []
    paths, plates, fours = drawn_paths(cell)
    for first, second in (("INIP", "ININ"), ("INQP", "INQN"), ("OUTP", "OUTN"), ("INIP", "INQP"), ("ININ", "INQN")):
        one, other = paths[first], paths[second]
        same = (congruent(one[0], other[0]), one[1] == other[1], congruent(one[2], other[2]), one[3] == other[3])
        for what, alike in zip(("TopMetal1 line", "TopVia1 cut count", "Metal5", "Via4 cut count"), same):
            if not alike:
                found.append(f"the {what} of port {first} differs from that of port {second}")
                break
    # the collector links are the Metal5 that neither a port nor a capacitor holds
    mims = layer_polygons(cell, MIM)
    ported = [entry[2] for entry in paths.values()]
    near = [grown_box(mim.bounding_box(), CAPACITOR_REACH) for mim in mims]
    links = [plate for plate in plates if not any(plate is one for one in ported)
             and not any(overlapping(plate, box) for box in near)]
    if len(links) != 4:
        found.append(f"the GDS holds {len(links)} Metal5 shapes of collector links, not four")
        return found
    counts = [len(inside(plate, fours)) for plate in links]
    if len(set(counts)) != 1 or not all(congruent(links[0], plate) for plate in links[1:]):
        found.append("the Metal5 and Via4 of the four collector links differ")
    return found


def grown_box(box, margin):
    (x0, y0), (x1, y1) = box
    return gdstk.rectangle((x0 - margin, y0 - margin), (x1 + margin, y1 + margin))


def overlapping(first, second):
    return bool(gdstk.boolean(first, second, "and", precision=1e-4))


def check(netlist_path, gds_path):
    """Every difference between the I and Q VGAs and the P and N halves, in the netlist and in the drawn RF paths."""
    return check_netlist(read_netlist(netlist_path)) + check_drawn(read_gds(gds_path))
