import dataclasses
import heapq
import math

import numpy

from ..errors import IlisizeError
from .geometry import (METAL3, METAL4, PAD, PITCH, RING, SLACK, VIA, VIA2, VIA3, WIRE, centred, checked_vias,
                       current_limits, grown, snap, snap_up_even, thin_current, union, via_array)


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
