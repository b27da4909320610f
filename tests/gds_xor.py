import json

import pya


def read(path):
    layout = pya.Layout()
    layout.read(path)
    top = layout.top_cell()
    regions, labels = {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = f"{info.layer}/{info.datatype}"
        regions[name] = pya.Region(top.begin_shapes_rec(index))
        labels[name] = sorted(str(text) for text in pya.Texts(top.begin_shapes_rec(index)).each())
    # A region read through a shape iterator stays tied to its layout and reads empty once the layout is gone, so
    # the layout goes back with its regions.
    return layout, regions, labels


# before, after and report come from -rd
files = {"before": read(before), "after": read(after)}  # noqa: F821
found = {key: {"polygons": {name: region.count() for name, region in regions.items()}, "labels": labels}
         for key, (_, regions, labels) in files.items()}
shared = sorted(set(files["before"][1]) & set(files["after"][1]))
found["xor"] = {name: (files["before"][1][name] ^ files["after"][1][name]).count() for name in shared}
with open(report, "w") as handle:  # noqa: F821
    json.dump(found, handle, indent=1, sort_keys=True)
