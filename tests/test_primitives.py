# Netlists, drawings and LEF of the transistor primitives

import re

import klayout.db as db
import pytest

from conftest import gate_count, shapes_of
from rapt.layout.array import UNIT_GAP, RowSize, Unit, draw_rows
from rapt.layout.canvas import Canvas
from rapt.layout.devices import transistor
from rapt.layout.lef import pins
from rapt.primitives.base import Device
from rapt.primitives.cascode import Cascode
from rapt.primitives.cascode_stack import CascodeStack
from rapt.primitives.current_mirror import CurrentMirror, interleave
from rapt.primitives.diff_pair import DiffPair
from rapt.primitives.guard_ring import GuardRing
from rapt.primitives.push_pull import PushPullPair
from rapt.primitives.transistors import Group, draw_groups
from rapt.rules.guard_ring import check_cell
from rapt.sweep import CAP_ARRAYS, CASCODES, MIRRORS, PAIRS, PUSH_PULLS, RINGS, STACKS

TRANSISTORS = MIRRORS + PAIRS
FINGERED = STACKS + CASCODES + PUSH_PULLS


def devices(netlist: str) -> list[list[str]]:
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


def expected_count(primitive) -> int:
    """Transistor fingers that a primitive draws, dummies included."""
    if isinstance(primitive, CurrentMirror):
        return sum(primitive.ratios) + 2 * primitive.dummies
    if isinstance(primitive, DiffPair):
        return 2 * primitive.fingers + 4 * primitive.dummies
    if isinstance(primitive, CascodeStack):
        return primitive.count * (primitive.lower.fingers + primitive.upper.fingers)
    if isinstance(primitive, Cascode):
        return primitive.unit.fingers
    return primitive.nmos.fingers + primitive.pmos.fingers


@pytest.mark.parametrize("primitive", TRANSISTORS, ids=lambda p: p.name)
def test_netlist_ports_devices_and_sizes(primitive):
    print(f"netlist of {primitive.name}")
    text = primitive.subckt()
    head = text.splitlines()[0].split()
    assert head[:2] == [".subckt", primitive.name]
    assert head[2:] == list(primitive.ports)
    lines = devices(text)
    assert len(lines) == expected_count(primitive)
    width = primitive.w if isinstance(primitive, CurrentMirror) else primitive.finger_width
    model = "sg13_lv_nmos" if primitive.device == "n" else "sg13_lv_pmos"
    for line in lines:
        assert line[5] == model
        assert f"w={width:.3f}u" in line and f"l={primitive.l:.3f}u" in line
        assert not any(word.startswith("m=") for word in line)
    assert not re.search(r"\bm\s*=", text)


def test_mirror_netlist_ratio_and_dummies():
    mirror = CurrentMirror("n", 2.0, 1.0, (1, 4), dummies=2)
    lines = devices(mirror.subckt())
    drains = [line[1] for line in lines]
    assert drains.count("IN") == 1 and drains.count("OUT1") == 4
    dummies = [line for line in lines if line[1:4] == ["S", "S", "S"]]
    assert len(dummies) == 4
    assert lines[0][1:4] == ["S", "S", "S"] and lines[-1][1:4] == ["S", "S", "S"]


def test_interleave_spreads_each_group():
    print("interleaving of 1:4 and 2:2")
    assert interleave([1, 4]) == [1, 1, 0, 1, 1]
    assert interleave([2, 2]) == [0, 1, 0, 1]


def test_pair_rows_are_common_centroid():
    pair = DiffPair("p", 8.0, 1.0, 4)
    rows = pair.rows()
    sides = [[u.drain for u in row[1:-1]] for row in rows]
    assert sides[0] == ["D1", "D2", "D2", "D1"]
    assert sides[1] == ["D2", "D1", "D1", "D2"]
    for net in ("D1", "D2"):
        positions = [i for row in sides for i, d in enumerate(row) if d == net]
        assert sum(positions) / len(positions) == pytest.approx(1.5)


@pytest.mark.parametrize("primitive", TRANSISTORS + FINGERED, ids=lambda p: p.name)
def test_drawing_ring_ports_and_dummies(primitive, layout):
    print(f"drawing of {primitive.name}")
    cell = primitive.draw(layout)
    assert cell.name == primitive.name
    assert check_cell(layout, cell) == []
    assert sorted(pins(layout, cell)) == sorted(primitive.ports)
    assert gate_count(layout, cell) == expected_count(primitive)
    box = cell.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert len(layout.top_cells()) == 1


@pytest.mark.parametrize("ring", RINGS, ids=lambda p: p.name)
def test_ring_drawing_is_closed(ring, layout):
    cell = ring.draw(layout)
    assert check_cell(layout, cell) == []
    assert list(pins(layout, cell)) == ["B"]
    assert ring.subckt() == f".subckt {ring.name} B\n.ends {ring.name}\n"


@pytest.mark.parametrize("primitive", TRANSISTORS + FINGERED + CAP_ARRAYS + RINGS, ids=lambda p: p.name)
def test_lef_size_pins_and_obstructions(primitive, layout):
    print(f"LEF of {primitive.name}")
    text = primitive.lef()
    box = primitive.draw(layout).bbox()
    assert f"MACRO {primitive.name}" in text
    assert f"SIZE {box.width() / 1000:.3f} BY {box.height() / 1000:.3f} ;" in text
    assert sorted(re.findall(r"^  PIN (\S+)$", text, re.M)) == sorted(primitive.ports)
    assert "  OBS" in text and text.rstrip().endswith(f"END {primitive.name}")


def test_names_follow_fields():
    assert CurrentMirror("n", 4.0, 1.0, (1, 4)).name == "mirror_n_l1p0_w4p0_r1x4"
    assert DiffPair("p", 20.0, 1.0, 4).name == "pair_p_l1p0_w20p0_f4"
    assert GuardRing("nwell", 5.0, 2.5).name == "ring_nw_w5p0_h2p5"


def rings_of(layout, cell) -> dict[str, int]:
    """Closed Activ rings of each kind, told apart by their implant."""
    activ = shapes_of(layout, cell, 1, 0)
    psd = shapes_of(layout, cell, 14, 0)
    count = {"substrate": 0, "nwell": 0}
    for polygon in activ.each():
        if polygon.holes() == 1:
            count["substrate" if (db.Region(polygon) - psd).is_empty() else "nwell"] += 1
    return count


@pytest.mark.parametrize("primitive", STACKS, ids=lambda p: p.name)
def test_split_well_gives_each_upper_device_a_ring(primitive, layout):
    rings = rings_of(layout, primitive.draw(layout))
    if primitive.device == "n":
        assert rings == {"substrate": 1, "nwell": 0}
    else:
        assert rings == {"substrate": 0, "nwell": 1 + (primitive.count if primitive.split_well else 0)}
    print(f"{primitive.name}: {rings}")


@pytest.mark.parametrize("primitive", PUSH_PULLS, ids=lambda p: p.name)
def test_push_pull_has_one_ring_of_each_kind(primitive, layout):
    cell = primitive.draw(layout)
    assert rings_of(layout, cell) == {"substrate": 1, "nwell": 1}
    ports = pins(layout, cell)
    assert [metal for metal, _ in ports["BN"]] == ["Metal1"] and [metal for metal, _ in ports["BP"]] == ["Metal1"]


def test_fingers_of_one_device_share_their_diffusion(layout):
    print("the output PMOS of opamp_ab: 22 fingers in one diffusion")
    pair = PushPullPair(Device(5.86, 0.18, 2), Device(88.0, 0.4, 22))
    cell = pair.draw(layout)
    pieces = [p for p in shapes_of(layout, cell, 1, 0).each() if p.holes() == 0]
    assert len(pieces) == 2
    shared = max(p.bbox().width() for p in pieces)

    # The same fingers as separate units would need the unit's active width and the unit gap each
    single = transistor(layout, "pmos", 4000, 400, 1).active.width
    apart = 22 * single + 21 * UNIT_GAP
    print(f"shared {shared} nm against {apart} nm apart")
    assert shared == 17460 and apart == 36360


def test_rows_of_different_sizes_need_their_gates_apart(layout):
    canvas = Canvas(layout, "clash")
    rows = [[Unit("G", "S", "M")], [Unit("G", "M", "D")]]
    with pytest.raises(ValueError, match="gate tracks"):
        draw_rows(canvas, "nmos", [RowSize(2000, 1000), RowSize(4000, 500)], rows, ["G", "S", "M", "D"])


def test_groups_need_rings_of_their_own(layout):
    group = Group("n", (RowSize(1000, 500),), ((Unit("G", "S", "D"),),), "B", ("G", "S", "D", "B"))
    with pytest.raises(ValueError, match="ring net of its own"):
        draw_groups(layout, "twice", [group, group], ["G", "S", "D", "B"])


def test_fold_sinks_interleave_in_one_diffusion(layout):
    print("the op-amp's fold: 2 stacks of 10-finger sinks")
    fold = CascodeStack("n", Device(80.0, 2.0, 10), Device(27.0, 0.5, 4), count=2)
    (unit,) = fold.lower_units()
    assert unit.drains == ("M1", "M2", "M2", "M1", "M1", "M2", "M2", "M1", "M1", "M2")
    for net in ("M1", "M2"):
        places = [k for k, drain in enumerate(unit.drains) if drain == net]
        print(f"{net}: drain strips {places}")
        assert len(places) == 5
    assert abs(sum(k for k, d in enumerate(unit.drains) if d == "M1") -
               sum(k for k, d in enumerate(unit.drains) if d == "M2")) <= 1

    # The lower row is one diffusion, the upper row one diffusion for each cascode
    pieces = [p for p in shapes_of(layout, fold.draw(layout), 1, 0).each() if p.holes() == 0]
    assert len(pieces) == 3


def test_odd_finger_sinks_stand_side_by_side():
    stack = CascodeStack("p", Device(4.0, 1.0), Device(8.0, 0.5, 2), count=2, split_well=True)
    assert not stack.interleaved
    assert [u.drain for u in stack.lower_units()] == ["M1", "M2"]


def test_drain_nets_must_fit_the_strips(layout):
    canvas = Canvas(layout, "short")
    unit = Unit("G", "S", "A", ("A", "B"))
    with pytest.raises(ValueError, match="2 drain nets for the 3 drain strips"):
        draw_rows(canvas, "nmos", [RowSize(6000, 500, 6)], [[unit]], ["G", "S", "A", "B"])
