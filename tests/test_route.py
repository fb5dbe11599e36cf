# Block routing on Metal3 columns and Metal4 rows

import pytest

from conftest import fresh_layout
from rapt.layout.canvas import Box, Canvas
from rapt.layout.route import HALF, PITCH, SPACE, Pin, Router, RoutingError


def router(width: int = 30_000, height: int = 30_000) -> Router:
    canvas = Canvas(fresh_layout(), "routing")
    return Router(canvas, Box(0, 0, width, height), origin_x=0, origin_y=0)


def track(net: str, y: int, x0: int, x1: int, columns: int = 1) -> Pin:
    return Pin(net, "Metal2", y, x0, x1, columns, f"{net}@{y}")


def metal3(r: Router, net: str) -> list[Box]:
    return [b for b in r.routed.get(net, []) if b.width == 300 and b.height > 380]


def test_aligned_pins_share_one_column():
    r = router()
    assert r.connect("a", [track("a", 3000, 6000, 9000), track("a", 12_000, 7000, 12_000)]) is None
    columns = metal3(r, "a")
    assert len(columns) == 1 and 7000 <= columns[0].cx <= 9000
    assert not r.rows


def test_column_clear_at_the_least_space_and_taken_one_nm_closer():
    r = router()
    r.column("other", 10, 0, 5000)  # Metal3 from -150 to 5150
    edge = 5000 + HALF + SPACE
    assert r.column_free(10, edge, edge + 1000, "mine")
    assert not r.column_free(10, edge - 1, edge + 1000, "mine")
    assert r.column_free(10, 0, 5000, "other")


def test_row_clear_at_the_least_space_and_taken_one_nm_closer():
    r = router()
    r.row("other", 5, 0, 5000)
    edge = 5000 + HALF + SPACE
    assert r.row_free(5, edge, edge + 1000, "mine")
    assert not r.row_free(5, edge - 1, edge + 1000, "mine")


def test_blocked_box_keeps_other_nets_out():
    r = router()
    r.block("Metal3", Box(5850, 0, 6150, 20_000), "vdd")
    assert not r.column_free(10, 1000, 2000, "mine")
    assert r.column_free(10, 1000, 2000, "vdd")
    assert r.column_free(11, 1000, 2000, "mine")


def test_pins_apart_get_a_row_between_them():
    r = router()
    j = r.connect("n", [track("n", 3000, 1000, 2000), track("n", 15_000, 20_000, 21_000)])
    assert j is not None and 3000 <= r.y(j) <= 15_000
    assert len(metal3(r, "n")) == 2


def test_port_bus_reaches_the_left_side():
    r = router()
    j = r.connect("INP", [track("INP", 9000, 20_000, 22_000)], left_edge=True)
    bus = [b for b in r.routed["INP"] if b.height == 300 and b.width > 1000]
    assert bus and min(b.x0 for b in bus) == r.area.x0 and bus[0].cy == r.y(j)


def test_wide_bus_spans_its_rows():
    r = router()
    j = r.connect("OUT", [track("OUT", 3000, 1000, 5000), track("OUT", 20_000, 20_000, 25_000)], rows=4)
    assert all(any(low <= 10_000 < high for low, high, _ in r.rows[row]) for row in range(j, j + 4))
    assert j + 4 not in r.rows and j - 1 not in r.rows


def test_no_free_column_raises():
    r = router()
    r.block("Metal3", Box(0, 0, 30_000, 30_000), "wall")
    with pytest.raises(RoutingError, match="no free bus"):
        r.connect("n", [track("n", 3000, 1000, 2000), track("n", 15_000, 20_000, 21_000)])


def test_bad_pin_lists_raise():
    r = router()
    with pytest.raises(RoutingError, match="no pins"):
        r.connect("n", [])
    with pytest.raises(RoutingError, match="another net"):
        r.connect("n", [track("m", 3000, 1000, 2000)])


def test_rail_pin_lands_inside_the_rail():
    r = router()
    rail = Box(0, 25_000, 30_000, 29_000)
    pin = track("VDD", 10_000, 4000, 8000)
    r.to_rail(pin, rail)
    column = metal3(r, "VDD")[0]
    assert column.y0 < pin.y and rail.y0 < column.y1 <= rail.y1


def test_widen_adds_columns_up_to_the_asked_number_and_reports_fewer():
    r = router()
    wide = track("OUT", 3000, 1000, 1000 + 9 * PITCH, columns=4)
    narrow = track("OUT", 5000, 12_000, 12_000 + PITCH, columns=4)
    r.connect("OUT", [wide, narrow, track("OUT", 20_000, 20_000, 21_000)])
    counts = r.widen()
    assert counts[wide] == 4
    assert counts[narrow] == 2
