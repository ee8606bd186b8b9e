# Cuts each inductor2 spiral of a layout at its midpoint and labels the halves (run by eggstack.extract).
# Run: klayout -zz -r extract/cut.py -rd job=JOB.json
import json
import sys

import pya

TOPMETAL2 = (134, 0)
TOPVIA2 = (133, 0)
TOPMETAL1 = (126, 0)
MARKER = (27, 0)
LABEL = (134, 25)

# the PCell's own annotation texts, which Magic would read as labels
ANNOTATIONS = [(63, 0), (27, 25), (27, 2)]

# half-to-half area balance that still counts as the midpoint
BALANCE_LIMIT = 0.05


class CutError(Exception):
    pass


def region(cell, layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


def point_um(layout, xy):
    return pya.Point(round(xy[0] / layout.dbu), round(xy[1] / layout.dbu))


def inside(polygon, point):
    return polygon.inside(point) or any(edge.contains(point) for edge in polygon.each_edge())


def find_marker(markers, pins, name):
    found = [polygon for polygon in markers.each() if all(inside(polygon.sized(1000), pin) for pin in pins)]
    if len(found) != 1:
        raise CutError(f"{name}: {len(found)} IND markers (27/0) hold both terminals, not one")
    return pya.Region(found[0])


def axis_strip(pins, marker, gap):
    """The band of width gap along the perpendicular bisector of the two terminals."""
    (x0, y0), (x1, y1) = ((pin.x, pin.y) for pin in pins)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    length = ((x1 - x0) ** 2 + (y1 - y0) ** 2) ** 0.5
    if length == 0:
        raise CutError("the two terminals sit at one point")
    ux, uy = (x1 - x0) / length, (y1 - y0) / length
    vx, vy = -uy, ux
    box = marker.bbox()
    reach = box.width() + box.height()
    half = gap / 2
    corners = [(cx + side * half * ux + end * reach * vx, cy + side * half * uy + end * reach * vy)
               for side, end in ((-1, -1), (1, -1), (1, 1), (-1, 1))]
    return pya.Region(pya.Polygon([pya.Point(round(x), round(y)) for x, y in corners]))


def halves(spiral, topmetal1, vias, pins):
    """TopMetal2 polygons reached from each terminal through TopVia2 and TopMetal1."""
    upper = list(spiral.each())
    lower = list(topmetal1.each())
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    def join(a, b):
        parent[find(a)] = find(b)

    for via in vias.each():
        centre = via.bbox().center()
        tops = [("top", i) for i, polygon in enumerate(upper) if inside(polygon, centre)]
        bottoms = [("bottom", j) for j, polygon in enumerate(lower) if inside(polygon, centre)]
        for a in tops:
            for b in bottoms:
                join(a, b)

    roots = []
    for pin in pins:
        start = [("bottom", j) for j, polygon in enumerate(lower) if inside(polygon, pin)]
        start += [("top", i) for i, polygon in enumerate(upper) if inside(polygon, pin)]
        if not start:
            raise CutError(f"no TopMetal1 or TopMetal2 at the terminal ({pin.x}, {pin.y}) dbu")
        roots.append(find(start[0]))
    groups = [[polygon for i, polygon in enumerate(upper) if find(("top", i)) == root] for root in roots]
    floating = len(upper) - sum(len(group) for group in groups)
    return roots[0] == roots[1], groups, floating


def label_point(polygons):
    """A point well inside the largest trapezoid of the half, on a 10 nm grid."""
    pieces = [piece for polygon in polygons for piece in polygon.decompose_trapezoids()]
    for piece in sorted(pieces, key=lambda piece: -piece.area()):
        points = list(piece.each_point())
        x = round(sum(p.x for p in points) / len(points) / 10) * 10
        y = round(sum(p.y for p in points) / len(points) / 10) * 10
        point = pya.Point(x, y)
        if piece.inside(point):
            return point
    raise CutError("a spiral half has no room for a label")


def cut_coil(layout, cell, markers, coil):
    name = coil["name"]
    pins = [point_um(layout, (coil[side]["x_um"], coil[side]["y_um"])) for side in ("p", "m")]
    marker = find_marker(markers, pins, name)
    spiral = region(cell, layout, TOPMETAL2) & marker
    topmetal1 = region(cell, layout, TOPMETAL1).interacting(marker.sized(1000))
    vias = pya.Region()
    if layout.find_layer(*TOPVIA2) is not None:
        vias = pya.Region(cell.begin_shapes_rec(layout.find_layer(*TOPVIA2))) & marker
    if spiral.is_empty():
        raise CutError(f"{name}: no TopMetal2 inside its IND marker")

    joined, _, _ = halves(spiral.merged(), topmetal1, vias, pins)
    if not joined:
        raise CutError(f"{name}: the spiral does not join its two terminals before the cut")

    gap = round(coil["gap_um"] / layout.dbu)
    strip = axis_strip(pins, marker, gap)
    crossings = list((spiral & strip).merged().each())
    best = None
    for crossing in crossings:
        remaining = (spiral - pya.Region(crossing)).merged()
        joined, groups, floating = halves(remaining, topmetal1, vias, pins)
        if joined or floating:
            continue
        areas = [sum(polygon.area() for polygon in group) for group in groups]
        balance = abs(areas[0] - areas[1]) / sum(areas)
        if best is None or balance < best[0]:
            best = (balance, crossing, groups, areas)
    if best is None:
        raise CutError(f"{name}: none of the {len(crossings)} TopMetal2 crossings of the axis between its terminals separates them")
    balance, crossing, groups, areas = best
    if balance > BALANCE_LIMIT:
        raise CutError(f"{name}: the most even cut leaves {areas[0] * layout.dbu ** 2:.0f} and {areas[1] * layout.dbu ** 2:.0f} um2 of TopMetal2")

    labels = [label_point(group) for group in groups]
    return {
        "name": name,
        "marker": marker,
        "crossing": crossing,
        "labels": labels,
        "record": {
            "name": name,
            "crossings": len(crossings),
            "balance": balance,
            "cut_um": [[p.x * layout.dbu, p.y * layout.dbu] for p in crossing.each_point_hull()],
            "halves": {
                side: {"net": coil[side]["net"], "area_um2": area * layout.dbu ** 2,
                       "label_um": [label.x * layout.dbu, label.y * layout.dbu]}
                for side, area, label in zip(("p", "m"), areas, labels)
            },
        },
    }


def main(job_path):
    with open(job_path) as stream:
        job = json.load(stream)
    layout = pya.Layout()
    layout.read(job["gds"])
    tops = [cell for cell in layout.top_cells() if not cell.is_ghost_cell()]
    names = [cell.name for cell in tops]
    if job["cell"] not in names:
        raise CutError(f"{job['gds']} has no top cell {job['cell']} (top cells: {', '.join(names) or 'none'})")
    cell = layout.cell(job["cell"])
    cell.flatten(-1, True)
    markers = region(cell, layout, MARKER)

    cuts = [cut_coil(layout, cell, markers, coil) for coil in job["coils"]]
    everywhere = pya.Region()
    for cut in cuts:
        everywhere += cut["marker"]

    # cut copy
    upper = layout.layer(*TOPMETAL2)
    for cut in cuts:
        shapes = (pya.Region(cell.shapes(upper)) - pya.Region(cut["crossing"])).merged()
        cell.shapes(upper).clear()
        cell.shapes(upper).insert(shapes)
    for layer in ANNOTATIONS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        grown = list(everywhere.sized(1000).each())
        for shape in list(cell.shapes(index).each()):
            if shape.is_text() and any(inside(polygon, shape.text.trans.disp) for polygon in grown):
                cell.shapes(index).erase(shape)
    text_layer = layout.layer(*LABEL)
    for cut, coil in zip(cuts, job["coils"]):
        for side, point in zip(("p", "m"), cut["labels"]):
            cell.shapes(text_layer).insert(pya.Text(coil[side]["net"], pya.Trans(point)))
    layout.write(job["cut_gds"])

    # The cut spirals alone keep every layer inside their markers. The PCell's
    # nofill layers become Magic's obstruction types, which change the
    # capacitance that Magic finds, so the copy must hold them as the cell does.
    alone = pya.Layout()
    alone.dbu = layout.dbu
    alone_cell = alone.create_cell(job["cell"])
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = pya.Region(cell.shapes(index)) & everywhere
        if not shapes.is_empty():
            alone_cell.shapes(alone.layer(info.layer, info.datatype)).insert(shapes)
    alone_text = alone.layer(*LABEL)
    for cut, coil in zip(cuts, job["coils"]):
        for side, point in zip(("p", "m"), cut["labels"]):
            alone_cell.shapes(alone_text).insert(pya.Text(coil[side]["net"], pya.Trans(point)))
    alone.write(job["alone_gds"])

    with open(job["result"], "w") as stream:
        json.dump({"cell": job["cell"], "coils": [cut["record"] for cut in cuts]}, stream, indent=1)


try:
    main(job)  # noqa: F821, job comes from -rd
except CutError as error:
    print(f"CUT ERROR: {error}")
    sys.exit(1)
