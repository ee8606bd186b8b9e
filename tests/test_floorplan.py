import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
from floorplan import FloorplanError, clearance, enters, problems  # noqa: E402

# an octagonal coil marker with its terminal edge on x = 0, body to the right
OCTAGON = [(0, -60), (0, 60), (100, 160), (220, 160), (320, 60), (320, -60), (220, -160), (100, -160)]


def mirrored(points):
    return [(-x, y) for x, y in points]


def test_part_at_the_clearance_passes():
    assert problems({"L": OCTAGON}, [("cap", (-50, -20, -30, 20))], [], 30) == []


def test_part_just_inside_the_clearance_fails():
    lines = problems({"L": OCTAGON}, [("cap", (-50, -20, -29.995, 20))], [], 30)
    assert len(lines) == 1 and "L and cap" in lines[0]


def test_part_beside_a_chamfer_is_measured_to_the_slanted_edge():
    # inside the marker's bounding box, but 70 / sqrt(2) from the edge (0, 60) to (100, 160)
    least, between = clearance({"L": OCTAGON}, [("via", (10, 150, 20, 170))])
    assert least == pytest.approx(70 / 2 ** 0.5)
    assert between == "L and via"
    assert clearance({"L": OCTAGON}, [("via", (40, 150, 50, 170))])[0] == pytest.approx(40 / 2 ** 0.5)


def test_metal_over_the_marker_fails():
    lines = problems({"L": OCTAGON}, [("metal", (150, -10, 170, 10))], [], 30)
    assert lines and "0 apart" in lines[0]


def test_part_covering_the_marker_fails():
    assert clearance({"L": OCTAGON}, [("plate", (-10, -200, 400, 200))])[0] == 0


def test_least_clearance_in_both_orders():
    near, far = ("near", (-45, -10, -40, 10)), ("far", (-90, -10, -80, 10))
    assert clearance({"L": OCTAGON}, [near, far]) == (40, "L and near")
    assert clearance({"L": OCTAGON}, [far, near]) == (40, "L and near")


def test_coils_closer_than_the_clearance_fail():
    right = [(x + 29.99, y) for x, y in OCTAGON]
    left = mirrored(OCTAGON)
    assert problems({"P": left, "N": right}, [], [], 30)
    assert problems({"P": left, "N": [(x + 30, y) for x, y in OCTAGON]}, [], [], 30) == []


def test_feed_route_touching_the_marker_passes():
    feed = [("route", (-30, -31, 0, -21))]
    assert problems({"L": OCTAGON}, [], feed, 30) == []
    assert not enters(OCTAGON, (-30, -31, 0, -21))


def test_feed_route_entering_the_marker_fails():
    feed = [("route", (-30, -31, 0.005, -21))]
    lines = problems({"L": OCTAGON}, [], feed, 30)
    assert lines and "enters" in lines[0]


def test_feed_route_touching_a_vertex_does_not_enter():
    assert not enters(OCTAGON, (-30, 60, 0, 70))


def test_garbled_marker_fails():
    with pytest.raises(FloorplanError, match="fewer than three"):
        clearance({"L": [(0, 0), (1, 1)]}, [])
    with pytest.raises(FloorplanError, match="not a list"):
        clearance({"L": [(0, "x"), (1, 1), (2, 0)]}, [])


def test_inverted_box_fails():
    with pytest.raises(FloorplanError, match="empty or inverted"):
        clearance({"L": OCTAGON}, [("cap", (10, 0, 0, 5))])


def test_no_coil_fails():
    with pytest.raises(FloorplanError, match="no coil"):
        clearance({}, [("cap", (0, 0, 1, 1))])
