"""Draws kit PCells of library SG13_dev into one GDS file each, for ilisize.layout.

KLayout runs it with the jobs file given as -rd jobs=PATH, a list of
{"gds": path, "cell": PCell name, "name": top cell, "parameters": {...}}.
"""

import json

import pya

LIBRARY = "SG13_dev"


def draw(job):
    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        raise RuntimeError(f"library {LIBRARY} is not loaded; is KLAYOUT_PATH set to the kit's klayout folder?")
    declaration = library.layout().pcell_declaration(job["cell"])
    if declaration is None:
        raise RuntimeError(f"{LIBRARY} has no PCell {job['cell']}")
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = set(job["parameters"]) - known
    if unknown:
        raise RuntimeError(f"PCell {job['cell']} has no parameter {', '.join(sorted(unknown))}")
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    device = layout.create_cell(job["cell"], LIBRARY, job["parameters"])
    top = layout.create_cell(job["name"])
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        raise RuntimeError(f"PCell {job['cell']} with {job['parameters']} drew nothing")
    layout.write(job["gds"])


for entry in json.loads(open(jobs).read()):  # noqa: F821, jobs comes from -rd
    draw(entry)
    print(f"drew {entry['gds']}")
