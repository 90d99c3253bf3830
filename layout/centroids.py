"""Where the matched devices of a drawn block sit, read from its GDS with KLayout's Python module."""

from pathlib import Path

import klayout.db as db


class LayoutError(RuntimeError):
    pass


def read(gds):
    path = Path(gds)
    if not path.is_file():
        raise LayoutError(f"{path} is missing: run make layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} is no readable GDS: {error}") from None
    return layout


def placements(gds, names, top=None):
    """The box (x0, y0, x1, y1) in um of every placement of each named cell below the top cell,
    through every level of hierarchy and every array element. A name that is never placed is an error."""
    layout = read(gds)
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{gds} has {len(tops)} top cells; name the one to read")
        top_cell = tops[0]
    else:
        top_cell = layout.cell(top)
        if top_cell is None:
            raise LayoutError(f"{gds} has no cell {top}")

    indices = {}
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"{gds} has no cell {name}")
        if cell.bbox().empty():
            raise LayoutError(f"cell {name} in {gds} is empty")
        indices[cell.cell_index()] = name

    found = {name: [] for name in names}
    walk = db.RecursiveInstanceIterator(layout, top_cell)
    walk.targets = list(indices)
    while not walk.at_end():
        name = indices[walk.inst_cell().cell_index()]
        box = walk.inst_cell().dbbox().transformed(walk.dtrans() * walk.inst_dtrans())
        found[name].append((box.left, box.bottom, box.right, box.top))
        walk.next()
    missing = [name for name, boxes in found.items() if not boxes]
    if missing:
        raise LayoutError(f"{gds}: no placement of {', '.join(missing)} below {top_cell.name}")
    return found


def centre(box):
    return 0.5 * (box[0] + box[2]), 0.5 * (box[1] + box[3])


def centroid(boxes):
    """Mean of the box centres."""
    if not boxes:
        raise LayoutError("a centroid needs at least one placement")
    centres = [centre(box) for box in boxes]
    return sum(x for x, _ in centres) / len(centres), sum(y for _, y in centres) / len(centres)


def array_centre(groups):
    """Centre of the bounding box of every placement in every group."""
    boxes = [box for group in groups for box in group]
    if not boxes:
        raise LayoutError("an array centre needs at least one placement")
    return centre((min(b[0] for b in boxes), min(b[1] for b in boxes),
                   max(b[2] for b in boxes), max(b[3] for b in boxes)))


# sky130 GDS layers that carry a MOS gate and its connections, up to met3
LAYERS = {
    "poly": (66, 20), "poly_resistor": (66, 13), "diff": (65, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}


def gates(gds, top):
    """Every MOS gate finger of the top cell, flattened, as (x, y, gate net, left net, right net) in
    um, where left and right are the diffusions either side of the finger. Nets are named by the
    labels in the layout and otherwise get KLayout's own names."""
    layout = read(gds)
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{gds} has no cell {top}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    l2n.threads = 1
    shapes = {name: l2n.make_polygon_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    labels = {name: l2n.make_text_layer(layout.layer(*spec), f"{name}_label") for name, spec in LABELS.items()}

    # resistor poly conducts nothing here, so a string does not join its two ends
    poly = shapes["poly"] - shapes["poly_resistor"]
    gate = poly & shapes["diff"]
    source_drain = shapes["diff"] - poly
    nsd = source_drain & shapes["nsdm"]
    psd = source_drain & shapes["psdm"]
    for region, name in ((poly, "gate_poly"), (gate, "gate"), (nsd, "nsd"), (psd, "psd")):
        l2n.register(region, name)

    stack = [poly, nsd, psd, shapes["licon"], shapes["li"], shapes["mcon"], shapes["m1"],
             shapes["via1"], shapes["m2"], shapes["via2"], shapes["m3"]]
    for layer in stack:
        l2n.connect(layer)
    for lower in (poly, nsd, psd):
        l2n.connect(lower, shapes["licon"])
    for lower, upper in zip(stack[3:], stack[4:]):
        l2n.connect(lower, upper)
    for name, text in labels.items():
        l2n.connect(shapes[name], text)
    l2n.extract_netlist()

    def net_at(layers, x, y):
        for layer in layers:
            net = l2n.probe_net(layer, db.DPoint(x, y))
            if net is not None:
                return net.expanded_name()
        return None

    found = []
    dbu = layout.dbu
    for finger in gate.each_merged():
        box = finger.bbox()
        x, y = box.center().x * dbu, box.center().y * dbu
        reach = box.width() * dbu / 2 + 0.1
        found.append((x, y, net_at([poly], x, y),
                      net_at([nsd, psd], x - reach, y), net_at([nsd, psd], x + reach, y)))
    return found
