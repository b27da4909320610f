from pathlib import Path

import gdstk

from .. import CELL, circuit, sizes as sizes_module
from ..errors import IlisizeError
from .currents import currents, net_currents
from .geometry import BOUNDARY
from .parts import ROOT, Library, draw_pcells, pcell_job
from .placement import plan
from .rf import Drawing, check_paths, collector_links, input_feeds, output_feeds
from .router import Router
from .wiring import draw_wiring, instantiate, mirrored_from, output_wiring, place_ports, route_order, supply_wiring

GDS = ROOT / "build" / "gds" / f"{CELL}.gds"


def build(sizes):
    """The cell as gdstk cells, its outline and its RF wiring; raises IlisizeError when a device or a net can't be
    drawn."""
    design = circuit.build(sizes)
    flows = currents(sizes)
    placed, outline = plan(design, flows)
    draw_pcells([pcell_job(model, parameters) for item in placed for model, parameters in item.part.needs])
    placed, drawn_outline = plan(design, flows, Library())
    if drawn_outline != outline:
        raise IlisizeError("the drawn floorplan differs from the planned one")
    top = gdstk.Cell(CELL)
    router = Router(outline)
    cells, pins = instantiate(placed, top, router)
    tracks = output_wiring(placed, router, pins, flows, outline, top)
    rf = Drawing(top, router, placed)
    router.rf = rf
    input_feeds(rf, placed, outline)
    collector_links(rf, placed, flows)
    output_feeds(rf, placed, tracks, outline)
    rf.check_spacing()
    check_paths(rf)
    supply_wiring(placed, router, pins, flows, outline, top)
    ports = place_ports(design, router, pins, rf.ports)
    rf.pins = pins
    for net_pins in pins.values():
        for pin in net_pins:
            if pin.layer == 2:
                router.reserve(pin)
    flow = net_currents(design, flows)
    order = route_order(pins)
    for net in order:
        source = mirrored_from(net)
        if source in pins and router.mirror(source, net, pins[net]):
            continue
        problem = router.route(net, pins[net], flow.get(net, 0.0))
        if problem:
            raise IlisizeError(f"net {net} can't be routed: {problem}")
    draw_wiring(router, order, ports, top)
    top.add(gdstk.rectangle(outline[:2], outline[2:], layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    return top, cells, outline, rf


def write(sizes_path, gds_path=GDS):
    """Writes the layout of the sizes file to gds_path; returns the outline's width, height and area."""
    gds_path = Path(gds_path)
    # a failed build leaves no GDS behind, so that a stale one is never signed off
    gds_path.unlink(missing_ok=True)
    sizes = sizes_module.load(sizes_path)
    top, cells, outline, _ = build(sizes)
    library = gdstk.Library(CELL, unit=1e-6, precision=1e-9)
    library.add(top, *cells)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(gds_path))
    width, height = outline[2] - outline[0], outline[3] - outline[1]
    return {"width": round(width, 3), "height": round(height, 3), "area": round(width * height, 3)}
