# The project's LU.b check

import math
from pathlib import Path

import klayout.db as db
import pytest

from conftest import fresh_layout
from rapt.cli import main
from rapt.layout.canvas import Box, Canvas, centred
from rapt.primitives.cap_array import CapArray
from rapt.primitives.guard_ring import GuardRing
from rapt.rules.gds import CheckError, read_top_cell
from rapt.rules.latch_up import TOLERANCE_NM, check_cell, report


def tie(canvas: Canvas, box: Box, contact: bool = True, metal: bool = True) -> None:
    """A substrate tie: p+ Activ with a contact under Metal1, unless told otherwise."""
    canvas.box("Activ", box)
    canvas.box("pSD", box.grow(100))
    if contact:
        canvas.box("Cont", centred(box.cx, box.cy, 160))
    if metal:
        canvas.box("Metal1", centred(box.cx, box.cy, 300))


def drawing(name: str = "lu") -> Canvas:
    return Canvas(fresh_layout(), name)


def judged(canvas: Canvas):
    results = check_cell(canvas.layout, canvas.cell)
    for result in results or []:
        print(f"  {result.distance / 1000:.4f} um at {result.where()}")
    return results


@pytest.mark.parametrize("far_edge, passes", [(19_900, True), (20_100, False)])
def test_straight_run_either_side_of_the_limit(far_edge, passes):
    print(f"N+ whose far edge is {far_edge / 1000} um from the tie's facing edge")
    canvas = drawing()
    tie(canvas, Box(-1000, 0, 0, 2000))
    canvas.box("Activ", Box(5000, 0, far_edge, 2000))
    worst = judged(canvas)[0]
    assert worst.passed is passes
    assert worst.distance == pytest.approx(far_edge, abs=TOLERANCE_NM)
    assert worst.x == pytest.approx(far_edge, abs=1)
    lines, violations = report(canvas.layout, canvas.cell)
    if passes:
        assert violations == [] and f"{far_edge / 1000:.3f} um at" in lines[0]
    else:
        assert violations == lines
        assert f"lies {far_edge / 1000:.3f} um from the nearest substrate tie" in violations[0]


@pytest.mark.parametrize("scale, passes", [(3980, True), (4020, False)])
def test_diagonal_distance_is_euclidean(scale, passes):
    print(f"N+ corner 3, 4 times {scale} nm from the tie's corner, {5 * scale / 1000:.1f} um away")
    canvas = drawing()
    tie(canvas, Box(-1000, -1000, 0, 0))
    canvas.box("Activ", Box(1000, 1000, 3 * scale, 4 * scale))
    worst = judged(canvas)[0]
    assert worst.distance == pytest.approx(5 * scale, abs=TOLERANCE_NM)
    assert (worst.x, worst.y) == pytest.approx((3 * scale, 4 * scale), abs=1)
    assert (worst.tie_x, worst.tie_y) == pytest.approx((0, 0), abs=1)
    assert worst.passed is passes


def test_farthest_point_inside_an_area_is_found():
    print("N+ between two ties 10 um apart: the farthest point is midway, on no corner")
    canvas = drawing()
    tie(canvas, Box(-1000, 0, 0, 1000))
    tie(canvas, Box(10_000, 0, 11_000, 1000))
    canvas.box("Activ", Box(1000, 0, 9000, 1000))
    worst = judged(canvas)[0]
    assert worst.distance == pytest.approx(5000, abs=TOLERANCE_NM)
    assert worst.x == pytest.approx(5000, abs=2)


def test_farthest_point_inside_a_ring_is_found():
    print("N+ inside a ring whose hole is 10 by 6 um: the farthest points lie on the hole's mid-line")
    canvas = drawing()
    ring = db.Region(db.Box(-400, -400, 10_400, 6400)) - db.Region(db.Box(0, 0, 10_000, 6000))
    canvas.cell.shapes(canvas.layer("Activ")).insert(ring)
    canvas.cell.shapes(canvas.layer("pSD")).insert(ring.sized(100))
    canvas.box("Cont", Box(-280, 3000, -120, 3160))
    canvas.box("Metal1", Box(-400, 2900, 0, 3300))
    canvas.box("Activ", Box(1000, 1000, 9000, 5000))
    worst = judged(canvas)[0]
    assert worst.distance == pytest.approx(3000, abs=TOLERANCE_NM)
    assert worst.y == pytest.approx(3000, abs=2) and 3000 - 2 <= worst.x <= 7000 + 2


@pytest.mark.parametrize("near_first", [True, False])
@pytest.mark.parametrize("near_on_left", [True, False])
def test_nearer_of_two_ties_sets_the_distance(near_first, near_on_left):
    print(f"a 1 um N+ square, ties 3 and 8 um away, near tie drawn {'first' if near_first else 'second'}, "
          f"on the {'left' if near_on_left else 'right'}")
    canvas = drawing()
    left, right = Box(-4000, 0, -3000, 1000), Box(9000, 0, 10_000, 1000)
    if not near_on_left:
        left, right = Box(-9000, 0, -8000, 1000), Box(4000, 0, 5000, 1000)
    near, far = (left, right) if near_on_left else (right, left)
    for box in (near, far) if near_first else (far, near):
        tie(canvas, box)
    canvas.box("Activ", Box(0, 0, 1000, 1000))

    # The farthest point is the side away from the near tie, 3 + 1 um from it
    worst = judged(canvas)[0]
    assert worst.distance == pytest.approx(4000, abs=TOLERANCE_NM)
    assert worst.x == pytest.approx(1000 if near_on_left else 0, abs=1)


@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_of_two_violations_is_reported_first(worse_first):
    print(f"N+ areas 20.5 and 21.5 um from one tie, the worse drawn {'first' if worse_first else 'second'}")
    canvas = drawing()
    tie(canvas, Box(-500, 0, 500, 2000))
    areas = [Box(-22_000, 0, -2500, 2000), Box(2500, 0, 21_000, 2000)]
    if not worse_first:
        areas.reverse()
    for box in areas:
        canvas.box("Activ", box)
    results = judged(canvas)
    assert [round(r.distance) for r in results] == [21_500, 20_500]
    lines, violations = report(canvas.layout, canvas.cell)
    assert len(violations) == 2
    assert "21.500 um" in violations[0] and "20.500 um" in violations[1]


@pytest.mark.parametrize("worse_on_left", [True, False])
def test_worst_of_two_passing_areas_is_the_summary(worse_on_left):
    canvas = drawing()
    tie(canvas, Box(-500, 0, 500, 2000))
    near, far = Box(2500, 0, 12_000, 2000), Box(2500, 0, 15_000, 2000)
    mirror = (lambda b: Box(-b.x1, b.y0, -b.x0, b.y1))
    canvas.box("Activ", mirror(far) if worse_on_left else far)
    canvas.box("Activ", near if worse_on_left else mirror(near))
    lines, violations = report(canvas.layout, canvas.cell)
    print(f"  {lines}")
    assert violations == []
    assert lines == [f"LU.b farthest N+ Activ from a substrate tie 14.500 um at "
                     f"({'-15.000' if worse_on_left else '15.000'}, 0.000) um, within 20 um"]


@pytest.mark.parametrize("case", ["no contact", "no Metal1", "in an N-well"])
def test_p_plus_that_is_no_tie_does_not_count(case):
    print(f"p+ Activ 2 um from the N+, {case}")
    canvas = drawing()
    tie(canvas, Box(-1000, 0, 0, 1000), contact=case != "no contact", metal=case != "no Metal1")
    if case == "in an N-well":
        canvas.box("NWell", Box(-1500, -500, 500, 1500))
    canvas.box("Activ", Box(2000, 0, 3000, 1000))
    worst = judged(canvas)[0]
    assert math.isinf(worst.distance) and not worst.passed
    lines, violations = report(canvas.layout, canvas.cell)
    assert violations == ["LU.b violation: N+ Activ at (2.000, 0.000) um has no substrate tie in the cell"]


def test_n_plus_inside_an_n_well_is_not_judged():
    canvas = drawing()
    canvas.box("Activ", Box(0, 0, 1000, 1000))
    canvas.box("NWell", Box(-400, -400, 1400, 1400))
    assert check_cell(canvas.layout, canvas.cell) is None


def test_n_plus_off_the_axes_cannot_be_judged():
    canvas = drawing()
    tie(canvas, Box(-1000, 0, 0, 1000))
    canvas.cell.shapes(canvas.layer("Activ")).insert(db.Polygon([db.Point(1000, 0), db.Point(2000, 0),
                                                                  db.Point(1000, 1000)]))
    with pytest.raises(CheckError, match="off the axes"):
        check_cell(canvas.layout, canvas.cell)


@pytest.mark.parametrize("primitive", [GuardRing("nwell", 5.0, 3.0), CapArray(4.0, 4.0, 2, 2)],
                         ids=lambda p: p.name)
def test_cells_with_nothing_to_judge_pass_and_say_so(tmp_path: Path, capsys, primitive):
    print(f"{primitive.name}: no N+ Activ outside an N-well")
    layout = fresh_layout()
    cell = primitive.draw(layout)
    assert check_cell(layout, cell) is None
    layout.write(str(tmp_path / f"{primitive.name}.gds"))
    assert main(["check-rules", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert f"{primitive.name}.gds: LU.b no N+ Activ outside an N-well, nothing to judge" in output


def test_hand_measured_cell(tmp_path: Path):
    print("pair_n_l1p0_w4p0_f4 against the distance read from its drawn coordinates")
    from rapt.build import build_views
    from rapt.sweep import by_name
    paths = build_views(by_name("pair_n_l1p0_w4p0_f4"), tmp_path)
    layout, cell = read_top_cell(paths["gds"])
    worst = check_cell(layout, cell)[0]
    print(f"  {worst.distance / 1000:.4f} um at {worst.where()}")

    # The lower row's top edge at y = 4.44 um over the ring's inner bottom edge at 0.46 um
    assert worst.distance == pytest.approx(4440 - 460, abs=TOLERANCE_NM)
    assert (worst.x, worst.y) == pytest.approx((4930, 4440), abs=1)
