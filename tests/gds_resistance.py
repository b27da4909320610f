import argparse
import json
from collections import deque

import klayout.db as db
import klayout.pex as pex
import numpy

# Typical values of the IHP SG13G2 open source Process Specification, Rev. 1.2, sections 2.13 and 2.14, in ohm per
# square and ohm a cut.
CONDUCTORS = {"Metal1": ((8, 0), 0.110), "Metal2": ((10, 0), 0.088), "Metal3": ((30, 0), 0.088),
              "Metal4": ((50, 0), 0.088), "Metal5": ((67, 0), 0.088), "TopMetal1": ((126, 0), 0.018)}
# name, layer, ohm a cut, cut side in um, conductor below, conductor above
VIAS = {"Via1": ((19, 0), 9.0, 0.19, "Metal1", "Metal2"), "Via2": ((29, 0), 9.0, 0.19, "Metal2", "Metal3"),
        "Via3": ((49, 0), 9.0, 0.19, "Metal3", "Metal4"), "Via4": ((66, 0), 9.0, 0.19, "Metal4", "Metal5"),
        "TopVia1": ((125, 0), 2.2, 0.42, "Metal5", "TopMetal1")}
IDS = {name: index for index, name in enumerate([*CONDUCTORS, *VIAS])}
# Triangles of at most this area in um2. Without a bound, KLayout 0.30 meshes a long strip with many cuts so coarsely
# that a 44 um Metal3 track reads less than half its square count.
TRIANGLE = 0.2


def terminal(values):
    layer = tuple(int(part) for part in values[0].split("/"))
    names = [name for name, (one, _) in CONDUCTORS.items() if one == layer]
    if not names:
        raise SystemExit(f"{values[0]} is not a conductor layer")
    return names[0], tuple(float(value) for value in values[1:])


def net_shapes(layout, top, start, without):
    """The shapes on the conductor and cut layers that connect to the start terminal, per layer name."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (layer, _) in CONDUCTORS.items():
        layers[name] = extractor.make_layer(layout.layer(*layer), name)
        extractor.connect(layers[name])
    for name, (layer, _, _, below, above) in VIAS.items():
        if name in without:
            continue
        layers[name] = extractor.make_layer(layout.layer(*layer), name)
        extractor.connect(layers[name])
        extractor.connect(layers[name], layers[below])
        extractor.connect(layers[name], layers[above])
    extractor.extract_netlist()
    name, box = start
    centre = db.DPoint((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    net = extractor.probe_net(layers[name], centre)
    if net is None:
        raise SystemExit(f"no {name} shape at the start terminal {box}")
    return {name: extractor.shapes_of_net(net, layer, True) for name, layer in layers.items()}


def network(shapes, dbu, start, end):
    tech = pex.RExtractorTech()
    # series resistors stay apart so that the power in each one tells its layer
    tech.skip_simplify = True
    for name, (_, sheet) in CONDUCTORS.items():
        conductor = pex.RExtractorTechConductor()
        conductor.layer = IDS[name]
        conductor.resistance = sheet
        conductor.algorithm = pex.Algorithm.Tesselation
        conductor.triangulation_max_area = TRIANGLE
        tech.add_conductor(conductor)
    for name, (_, cut, side, below, above) in VIAS.items():
        if name not in shapes:
            continue
        via = pex.RExtractorTechVia()
        via.cut_layer = IDS[name]
        via.bottom_conductor = IDS[below]
        via.top_conductor = IDS[above]
        # the extractor takes an area resistance, so the kit's value for one cut is scaled by the cut area
        via.resistance = cut * side * side
        tech.add_via(via)
    ports = {}
    for name, box in (start, end):
        ports.setdefault(IDS[name], []).append(db.DBox(*box).to_itype(dbu))
    ports = {layer: [db.Polygon(box) for box in boxes] for layer, boxes in ports.items()}
    geometry = {IDS[name]: region for name, region in shapes.items()}
    return pex.RNetExtractor(dbu).extract(tech, geometry, {}, ports)


def solve(extracted, start, end):
    """The resistance between two ports and the share of it that each layer dissipates, or None where they do not
    connect."""
    nodes, ports = {}, {}
    for node in extracted.each_node():
        index = nodes.setdefault(node.object_id(), len(nodes))
        if node.type() == pex.RNode.PolygonPort:
            ports[(node.layer(), node.port_index())] = index
    if start not in ports or end not in ports:
        return None, {}
    # the extractor joins touching parts of a polygon by shorts, whose nodes are merged here
    merged = list(range(len(nodes)))

    def root(node):
        while merged[node] != node:
            merged[node] = merged[merged[node]]
            node = merged[node]
        return node

    elements = []
    for element in extracted.each_element():
        a, b = root(nodes[element.a().object_id()]), root(nodes[element.b().object_id()])
        if element.resistance() == 0:
            merged[a] = b
        else:
            elements.append((element, a, b))
    elements = [(root(a), root(b), element.a().layer(), element.b().layer(), 1 / element.resistance())
                for element, a, b in elements]
    ports = {key: root(node) for key, node in ports.items()}
    links = {}
    for a, b, *_ in elements:
        links.setdefault(a, []).append(b)
        links.setdefault(b, []).append(a)
    # nodes that the start port reaches
    first, last = ports[start], ports[end]
    reached, queue = {first}, deque([first])
    while queue:
        for other in links.get(queue.popleft(), []):
            if other not in reached:
                reached.add(other)
                queue.append(other)
    if last not in reached:
        return None, {}
    # one ampere into the start port with the end port grounded
    order = {node: index for index, node in enumerate(sorted(reached - {last}))}
    matrix = numpy.zeros((len(order), len(order)))
    for a, b, _, _, conductance in elements:
        if a not in reached or a == b:
            continue
        for one, other in ((a, b), (b, a)):
            if one in order:
                matrix[order[one], order[one]] += conductance
                if other in order:
                    matrix[order[one], order[other]] -= conductance
    current = numpy.zeros(len(order))
    current[order[first]] = 1.0
    solution = numpy.linalg.solve(matrix, current)
    voltage = {node: solution[index] for node, index in order.items()} | {last: 0.0}
    names = {index: name for name, index in IDS.items()}
    cuts = {frozenset((IDS[VIAS[name][3]], IDS[VIAS[name][4]])): name for name in VIAS}
    shares = {}
    for a, b, one, other, conductance in elements:
        if a not in reached:
            continue
        name = names[one] if one == other else cuts[frozenset((one, other))]
        shares[name] = shares.get(name, 0.0) + (voltage[a] - voltage[b]) ** 2 * conductance
    return float(voltage[first]), {name: float(value) for name, value in shares.items()}


parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("report")
parser.add_argument("--start", nargs=5, required=True, metavar=("LAYER", "X0", "Y0", "X1", "Y1"))
parser.add_argument("--end", nargs=5, required=True, metavar=("LAYER", "X0", "Y0", "X1", "Y1"))
parser.add_argument("--without", action="append", default=[], choices=sorted(VIAS))
options = parser.parse_args()
start, end = terminal(options.start), terminal(options.end)

layout = db.Layout()
layout.read(options.gds)
top = layout.top_cell()
top.flatten(True)
shapes = net_shapes(layout, top, start, set(options.without))

# terminals on the net
found = {"start": start[0], "end": end[0], "without": sorted(options.without)}
for key, (name, box) in (("start", start), ("end", end)):
    region = db.Region(db.DBox(*box).to_itype(layout.dbu))
    found[f"{key}_covered"] = (shapes[name] & region).area() / region.area()
found["cuts"] = {name: shapes[name].count() for name in VIAS if name in shapes}

# an end terminal that no shape of the net reaches is open
found["resistance"], found["layers"] = None, {}
if found["end_covered"] > 0:
    extracted = network(shapes, layout.dbu, start, end)
    same = start[0] == end[0]
    found["nodes"] = extracted.num_nodes()
    found["elements"] = extracted.num_elements()
    found["resistance"], found["layers"] = solve(extracted, (IDS[start[0]], 0), (IDS[end[0]], 1 if same else 0))
found["open"] = found["resistance"] is None
with open(options.report, "w") as handle:
    json.dump(found, handle, indent=1, sort_keys=True)
