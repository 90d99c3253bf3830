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
