import gdstk

from ..errors import IlisizeError
from .geometry import (METAL2, METAL3, METAL4, PAD, PIN, TEXT, VIA2, VIA3, centred, checked_vias,
                       inside, overlap, snap, snap_up, via_array, via_side, wire_width)
from .placement import output_track_y
from .router import Pin

# ports drawn on their planned wiring rather than placed on an edge by the router
SUPPLIES = ("VDD", "VSS")


def port_side(name):
    if name.startswith("DI") or name == "SI":
        return "left"
    return "right"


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
        # the track runs over the whole of the outermost landings, so that every collector gets the same cuts
        end = max(max(box[2] for box in landings), -min(box[0] for box in landings))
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
    # No other net runs between the two tracks. The RF stage draws the port plates there and straps each track
    # with Metal4.
    low, high = sorted((tracks["OUTP"], tracks["OUTN"]), key=lambda box: box[1])
    router.block(0, (low[0], low[3], low[2], high[1]))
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
    return tracks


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


def place_ports(design, router, pins, drawn=()):
    """Puts each port that is not drawn already on a Metal3 node one track inside the cell edge, near its net's
    wiring."""
    ports = {}
    taken = {(node[1], node[2]) for net_pins in pins.values() for pin in net_pins for node in pin.nodes}
    for name in design.ports:
        if name in SUPPLIES or name in drawn:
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
