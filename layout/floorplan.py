"""Clearance rules around the coils of a layout, on plain coordinates.

A coil is its marker polygon; every other part is a box. Parts must keep a
minimum distance from each coil marker, and the coils from each other. A feed
route may touch a marker but must not enter it. The layout script collects the
shapes and the tests build their own, so this module needs no KLayout.
"""

import math

TOUCH = 1e-6  # closer than this counts as touching


class FloorplanError(ValueError):
    pass


def _polygon(points, what):
    try:
        points = [(float(x), float(y)) for x, y in points]
    except (TypeError, ValueError):
        raise FloorplanError(f"{what} is not a list of (x, y) points") from None
    if len(points) < 3:
        raise FloorplanError(f"{what} has {len(points)} points, fewer than three")
    if any(not math.isfinite(value) for point in points for value in point):
        raise FloorplanError(f"{what} has a coordinate that is not a finite number")
    return points


def box_points(box, what="a box"):
    try:
        x0, y0, x1, y1 = (float(value) for value in box)
    except (TypeError, ValueError):
        raise FloorplanError(f"{what} is not four numbers (x0, y0, x1, y1)") from None
    if not (x0 < x1 and y0 < y1):
        raise FloorplanError(f"{what} ({x0:g}, {y0:g}, {x1:g}, {y1:g}) is empty or inverted")
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


def _segment_point(a, b, p):
    dx, dy = b[0] - a[0], b[1] - a[1]
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((p[0] - a[0]) * dx + (p[1] - a[1]) * dy) / length))
    return math.hypot(a[0] + t * dx - p[0], a[1] + t * dy - p[1])


def _side(o, a, b):
    """Which side of the line o-a the point b lies on: -1, 0 (on it, within TOUCH) or 1."""
    length = math.hypot(a[0] - o[0], a[1] - o[1])
    if length == 0:
        return 0
    offset = ((a[0] - o[0]) * (b[1] - o[1]) - (a[1] - o[1]) * (b[0] - o[0])) / length
    return 0 if abs(offset) < TOUCH else (1 if offset > 0 else -1)


def _segments_cross(a, b, c, d):
    """True where the segments cross at a point inside both; touching does not count."""
    return _side(a, b, c) * _side(a, b, d) < 0 and _side(c, d, a) * _side(c, d, b) < 0


def _inside(point, polygon):
    """Strictly inside, by ray casting; a point on an edge counts as outside."""
    if any(_segment_point(polygon[i - 1], polygon[i], point) < TOUCH for i in range(len(polygon))):
        return False
    x, y = point
    inside = False
    for i in range(len(polygon)):
        (x0, y0), (x1, y1) = polygon[i - 1], polygon[i]
        if (y0 > y) != (y1 > y) and x < x0 + (y - y0) * (x1 - x0) / (y1 - y0):
            inside = not inside
    return inside


def distance(first, second):
    """Distance between two simple polygons; zero where they touch or overlap."""
    edges = [[(polygon[i - 1], polygon[i]) for i in range(len(polygon))] for polygon in (first, second)]
    if any(_segments_cross(*one, *other) for one in edges[0] for other in edges[1]):
        return 0.0
    if _inside(first[0], second) or _inside(second[0], first):
        return 0.0
    return min(min(_segment_point(*edge, point) for edge in edges[0] for point in second),
               min(_segment_point(*edge, point) for edge in edges[1] for point in first))


def enters(polygon, box):
    """True where the box overlaps the polygon's inside by more than a touch."""
    points = box_points(box)
    if any(_inside(point, polygon) for point in points) or any(_inside(point, points) for point in polygon):
        return True
    edges = [(polygon[i - 1], polygon[i]) for i in range(len(polygon))]
    sides = [(points[i - 1], points[i]) for i in range(4)]
    if any(_segments_cross(*edge, *side) for edge in edges for side in sides):
        return True
    # a box that covers the polygon's centre without a crossing edge
    centre = (sum(x for x, _ in polygon) / len(polygon), sum(y for _, y in polygon) / len(polygon))
    return _inside(centre, points)


def clearance(coils, parts, feeds=()):
    """(least distance, what it was measured between) over every coil and part, and every pair of coils.

    coils: {name: marker polygon}; parts and feeds: [(name, box)]. Feeds are
    left out of the distance and must only not enter a marker.
    """
    if not coils:
        raise FloorplanError("no coil marker was given")
    markers = {name: _polygon(points, f"the marker of {name}") for name, points in coils.items()}
    least, between = math.inf, None
    for name, box in parts:
        points = box_points(box, name)
        for coil, marker in markers.items():
            gap = distance(marker, points)
            if gap < least:
                least, between = gap, f"{coil} and {name}"
    names = sorted(markers)
    for i, one in enumerate(names):
        for other in names[i + 1:]:
            gap = distance(markers[one], markers[other])
            if gap < least:
                least, between = gap, f"{one} and {other}"
    for name, box in feeds:
        for coil, marker in markers.items():
            if enters(marker, box):
                return 0.0, f"{coil} and {name}, which enters it"
    return least, between


def problems(coils, parts, feeds, minimum):
    """Lines on every rule that the floorplan breaks, empty when it keeps them all."""
    least, between = clearance(coils, parts, feeds)
    if least < minimum:
        return [f"{between} are {least:g} apart, less than {minimum:g}"]
    return []
