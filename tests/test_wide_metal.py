# The project's wide-metal spacing check

import pytest

from conftest import fresh_layout
from rapt.layout.canvas import Box, Canvas
from rapt.rules.wide_metal import RULES, check_cell, report

STEP = 10  # past or short of a width or a spacing limit by this much, in nm
RUN_STEP = 100


def neighbour_width(rule) -> int:
    return 2000 if rule.layer == "TopMetal2" else 200


def wide_line_with_neighbour(rule, width: int, space: int, run: int) -> Canvas:
    """A line of the given width along x, and a narrow line above it that overlaps it by run."""
    canvas = Canvas(fresh_layout(), "wide")
    length = run + 4000
    canvas.box(rule.layer, Box(0, 0, length, width))
    canvas.box(rule.layer, Box(length - run, width + space, 2 * length - run, width + space + neighbour_width(rule)))
    return canvas


def violations_of(canvas: Canvas) -> list:
    results = check_cell(canvas.layout, canvas.cell) or []
    found = [gap for result in results for gap in result.violations]
    for gap in found:
        print(f"  {gap.rule.layer} {gap.rule.name}: {gap.space} nm over {gap.run} nm at {gap.where()}")
    return found


@pytest.mark.parametrize("rule", RULES, ids=lambda r: r.name)
def test_spacing_just_past_the_limit_fails(rule):
    print(f"{rule.describe()}: {rule.space_nm - STEP} nm beside a {rule.width_nm + STEP} nm line")
    canvas = wide_line_with_neighbour(rule, rule.width_nm + STEP, rule.space_nm - STEP, rule.run_nm + RUN_STEP)
    found = violations_of(canvas)
    assert [(gap.rule, gap.space, gap.run) for gap in found] == [(rule, rule.space_nm - STEP, rule.run_nm + RUN_STEP)]
    assert (found[0].box.left, found[0].box.bottom) == (4000, rule.width_nm + STEP)


@pytest.mark.parametrize("rule", RULES, ids=lambda r: r.name)
def test_spacing_just_inside_the_limit_passes(rule):
    canvas = wide_line_with_neighbour(rule, rule.width_nm + STEP, rule.space_nm + STEP, rule.run_nm + RUN_STEP)
    assert violations_of(canvas) == []
    result = next(r for r in check_cell(canvas.layout, canvas.cell) if r.rule == rule)
    assert result.gaps[0].space == rule.space_nm + STEP


@pytest.mark.parametrize("rule", RULES, ids=lambda r: r.name)
def test_line_just_narrow_enough_passes(rule):
    print(f"{rule.describe()}: a {rule.width_nm - STEP} nm line")
    canvas = wide_line_with_neighbour(rule, rule.width_nm - STEP, rule.space_nm - STEP, rule.run_nm + RUN_STEP)
    assert violations_of(canvas) == []


@pytest.mark.parametrize("rule", RULES, ids=lambda r: r.name)
def test_run_just_short_enough_passes(rule):
    print(f"{rule.describe()}: a run of {rule.run_nm - RUN_STEP} nm")
    canvas = wide_line_with_neighbour(rule, rule.width_nm + STEP, rule.space_nm - STEP, rule.run_nm - RUN_STEP)
    assert violations_of(canvas) == []


@pytest.mark.parametrize("closer_above", [True, False])
@pytest.mark.parametrize("closer_first", [True, False])
def test_worst_of_two_violations_is_reported_first(closer_above, closer_first):
    print(f"Metal1 neighbours 0.19 and 0.20 um from a 0.4 um line, the closer {'above' if closer_above else 'below'}, "
          f"drawn {'first' if closer_first else 'second'}")
    canvas = Canvas(fresh_layout(), "two")
    canvas.box("Metal1", Box(0, 0, 5000, 400))
    above = lambda gap: Box(0, 400 + gap, 5000, 600 + gap)
    below = lambda gap: Box(0, -200 - gap, 5000, -gap)
    neighbours = [above(190), below(200)] if closer_above else [below(190), above(200)]
    for box in neighbours if closer_first else neighbours[::-1]:
        canvas.box("Metal1", box)
    lines, violations = report(canvas.layout, canvas.cell)
    print(f"  {violations}")
    assert len(violations) == 2
    assert "spacing 0.190 um" in violations[0] and "spacing 0.200 um" in violations[1]
    assert lines[:2] == violations


@pytest.mark.parametrize("metal1_first", [True, False])
def test_largest_shortfall_leads_across_layers(metal1_first):
    print("0.23 um on Metal2 (0.01 short) and 0.20 um on Metal1 (0.02 short)")
    canvas = Canvas(fresh_layout(), "layers")
    shapes = [("Metal1", 400, 200), ("Metal2", 400, 230)]
    for layer, width, gap in shapes if metal1_first else shapes[::-1]:
        canvas.box(layer, Box(0, 0, 5000, width))
        canvas.box(layer, Box(0, width + gap, 5000, width + gap + 200))
    lines, violations = report(canvas.layout, canvas.cell)
    assert [v.split()[2:4] for v in violations] == [["Metal1", "M1.e"], ["Metal2", "M2.e"]]


def test_two_wide_lines_give_one_violation():
    print("two 0.4 um Metal1 lines 0.2 um apart, each wide")
    canvas = Canvas(fresh_layout(), "pair")
    canvas.box("Metal1", Box(0, 0, 5000, 400))
    canvas.box("Metal1", Box(0, 600, 5000, 1000))
    found = violations_of(canvas)
    assert [(gap.space, gap.run) for gap in found] == [(200, 5000)]


def test_notch_between_wide_arms_counts():
    print("a U of 0.4 um Metal1 arms with a 0.2 um notch")
    canvas = Canvas(fresh_layout(), "notch")
    for box in (Box(0, 0, 5000, 400), Box(0, 600, 5000, 1000), Box(0, 0, 400, 1000)):
        canvas.box("Metal1", box)
    assert [(gap.space, gap.run) for gap in violations_of(canvas)] == [(200, 4600)]


def test_narrow_metal_has_nothing_to_judge():
    canvas = Canvas(fresh_layout(), "narrow")
    canvas.box("Metal1", Box(0, 0, 5000, 300))
    canvas.box("Metal1", Box(0, 480, 5000, 640))
    canvas.box("Metal2", Box(0, 0, 5000, 390))
    assert check_cell(canvas.layout, canvas.cell) is None
    lines, violations = report(canvas.layout, canvas.cell)
    assert violations == []
    assert lines == ["wide metal: no line wide enough for any wide-metal rule, nothing to judge"]


def test_hand_measured_cell(tmp_path):
    print("pair_n_l1p0_w4p0_f4 against the spacing read from its drawn coordinates")
    from rapt.build import build_views
    from rapt.rules.gds import read_top_cell
    from rapt.sweep import by_name
    paths = build_views(by_name("pair_n_l1p0_w4p0_f4"), tmp_path)
    layout, cell = read_top_cell(paths["gds"])
    results = check_cell(layout, cell)
    assert [r.rule.name for r in results] == ["M1.e"]
    least = results[0].gaps[0]
    print(f"  {least.space} nm over {least.run} nm at {least.where()}")

    # The ring's inner left edge at x = 0.46 um and the first Metal1 column's left edge at 1.37 um
    assert least.space == 1370 - 460
    assert least.run == 6575 - 1605
