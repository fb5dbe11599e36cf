# Primitives refuse parameters they can't be built with

import re
from pathlib import Path

import klayout.db as db
import pytest

from conftest import gate_count, shapes_of
from rapt.build import build_views
from rapt.layout.lef import pins
from rapt.primitives.base import Device, PrimitiveError, nm
from rapt.primitives.cap_array import CapArray
from rapt.primitives.cascode import Cascode
from rapt.primitives.cascode_stack import CascodeStack
from rapt.primitives.current_mirror import CurrentMirror
from rapt.primitives.diff_pair import DiffPair
from rapt.primitives.guard_ring import GuardRing
from rapt.primitives.push_pull import PushPullPair
from rapt.rules.guard_ring import check_gds

CASES = [
    ("mirror width below minimum", lambda: CurrentMirror("n", 0.14, 1.0, (1, 2)), "w", 0.14),
    ("mirror length below minimum", lambda: CurrentMirror("p", 1.0, 0.12, (1, 2)), "l", 0.12),
    ("mirror width just past the model's 10 um", lambda: CurrentMirror("p", 10.01, 1.0, (1, 2)), "w", 10.01),
    ("mirror length just past the model's 10 um", lambda: CurrentMirror("n", 1.0, 10.01, (1, 2)), "l", 10.01),
    ("mirror width off the 10 nm grid", lambda: CurrentMirror("n", 1.005, 1.0, (1, 2)), "w", 1.005),
    ("mirror unknown device", lambda: CurrentMirror("x", 1.0, 1.0, (1, 2)), "device", "x"),
    ("mirror zero ratio", lambda: CurrentMirror("n", 1.0, 1.0, (1, 0)), "ratios", (1, 0)),
    ("mirror zero diode", lambda: CurrentMirror("n", 1.0, 1.0, (0, 2)), "ratios", (0, 2)),
    ("pair odd fingers", lambda: DiffPair("n", 4.0, 1.0, 3), "fingers", 3),
    ("pair finger width off the grid", lambda: DiffPair("n", 1.01, 1.0, 2), "w / fingers", 0.505),
    ("pair finger width below minimum", lambda: DiffPair("p", 0.28, 1.0, 2), "w / fingers", 0.14),
    ("pair length below minimum", lambda: DiffPair("p", 4.0, 0.1, 2), "l", 0.1),
    ("pair unknown device", lambda: DiffPair("q", 4.0, 1.0, 2), "device", "q"),
    ("ring unknown kind", lambda: GuardRing("deep", 2.0, 2.0), "kind", "deep"),
    ("ring pitch below contact pitch", lambda: GuardRing("nwell", 2.0, 2.0, pitch=0.33), "pitch", 0.33),
    ("ring width below a contact and its Activ", lambda: GuardRing("nwell", 2.0, 2.0, width=0.29), "width", 0.29),
    ("ring inner width zero", lambda: GuardRing("nwell", 0.0, 2.0), "inner_width", 0.0),
    ("ring hole narrower than Act.b", lambda: GuardRing("nwell", 0.2, 1.0), "inner_width", 0.2),
    ("ring hole lower than Act.b", lambda: GuardRing("nwell", 1.0, 0.2), "inner_height", 0.2),
    ("ring hole under the Act.e area", lambda: GuardRing("nwell", 0.38, 0.38), "inner_width", 0.38),
    ("substrate pSD hole narrower than pSD.b", lambda: GuardRing("substrate", 0.5, 2.0), "inner_width", 0.5),
    ("substrate pSD hole lower than pSD.b", lambda: GuardRing("substrate", 2.0, 0.5), "inner_height", 0.5),
    ("substrate pSD hole under the pSD.l area", lambda: GuardRing("substrate", 0.51, 0.99), "inner_width", 0.51),
    ("device finger width off the grid", lambda: Device(1.0, 0.5, 3), "w / fingers", 1.0 / 3),
    ("device finger just past the model's 10 um", lambda: Device(20.02, 0.5, 2), "w / fingers", 10.01),
    ("pair finger just past the model's 10 um", lambda: DiffPair("p", 40.04, 1.0, 4), "w / fingers", 10.01),
    ("device zero fingers", lambda: Device(1.0, 0.5, 0), "fingers", 0),
    ("device length below minimum", lambda: Device(1.0, 0.12), "l", 0.12),
    ("stack unknown device", lambda: CascodeStack("x", Device(1, 1), Device(1, 1)), "device", "x"),
    ("stack split NMOS well", lambda: CascodeStack("n", Device(1, 1), Device(1, 1), split_well=True),
     "split_well", True),
    ("stack zero count", lambda: CascodeStack("n", Device(1, 1), Device(1, 1), count=0), "count", 0),
    ("stack count of two and a half", lambda: CascodeStack("p", Device(1, 1), Device(1, 1), count=2.5),
     "count", 2.5),
    ("stack count given as True", lambda: CascodeStack("n", Device(1, 1), Device(1, 1), count=True),
     "count", True),
    ("stack without an upper device", lambda: CascodeStack("n", Device(1, 1), None), "upper", None),
    ("cascode unknown device", lambda: Cascode("x", Device(1.0, 0.5)), "device", "x"),
    ("cascode without a device", lambda: Cascode("n", (12.0, 0.5)), "unit", (12.0, 0.5)),
    ("push-pull without a device", lambda: PushPullPair(Device(1, 1), (4.0, 0.5)), "pmos", (4.0, 0.5)),
    ("push-pull without an NMOS", lambda: PushPullPair("n", Device(1, 1)), "nmos", "n"),
    ("cap zero rows", lambda: CapArray(4.0, 4.0, 0, 2), "rows", 0),
    ("cap zero cols", lambda: CapArray(4.0, 4.0, 2, 0), "cols", 0),
    ("cap rows not a whole number", lambda: CapArray(4.0, 4.0, 1.5, 2), "rows", 1.5),
    ("cap w just below the least side", lambda: CapArray(1.13, 4.0, 2, 2), "w", 1.13),
    ("cap l just below the least side", lambda: CapArray(4.0, 1.13, 2, 2), "l", 1.13),
    ("cap w off the 10 nm grid", lambda: CapArray(4.005, 4.0, 2, 2), "w", 4.005),
    ("cap l off the 10 nm grid", lambda: CapArray(4.0, 4.015, 2, 2), "l", 4.015),
    ("cap two least sides under MIM.f", lambda: CapArray(1.14, 1.14, 2, 2), "w", 1.14),
    ("cap a MIM just over MIM.g", lambda: CapArray(75.0, 75.01, 1, 1), "w", 75.0),
    ("cap dummy_ring as a count", lambda: CapArray(4.0, 4.0, 2, 2, dummy_ring=1), "dummy_ring", 1),
    ("cap dummy_ring as a string", lambda: CapArray(4.0, 4.0, 2, 2, dummy_ring="yes"), "dummy_ring", "yes"),
    ("cap w not a number", lambda: CapArray("4", 4.0, 2, 2), "w", "4"),
]


@pytest.mark.parametrize("title, make, field, value", CASES, ids=[c[0] for c in CASES])
def test_error_names_field_and_value(title, make, field, value):
    print(f"bad input: {title}")
    with pytest.raises(PrimitiveError) as caught:
        make()
    assert caught.value.field == field
    assert caught.value.value == pytest.approx(value) if isinstance(value, float) else caught.value.value == value
    assert field in str(caught.value)


def test_widest_finger_and_longest_channel_of_the_model_are_accepted():
    print("fingers of exactly 10 um and channels of exactly 10 um build")
    assert Device(20.0, 10.0, 2).w == 20.0
    assert CurrentMirror("p", 10.0, 10.0, (1, 1)).w == 10.0
    assert DiffPair("n", 40.0, 1.0, 4).fingers == 4


# Each ring sits exactly at one of its hole limits, with the narrowest legal ring width
SMALLEST = [
    CurrentMirror("n", 0.15, 0.13, (1, 1)),
    DiffPair("p", 0.3, 0.13, 2),
    GuardRing("nwell", 0.39, 0.39, width=0.3),
    GuardRing("nwell", 0.21, 0.72, width=0.3),
    GuardRing("substrate", 0.7, 0.7, width=0.3),
    GuardRing("substrate", 0.51, 1.01, width=0.3),
]


@pytest.mark.parametrize("primitive", SMALLEST, ids=lambda p: f"{p.name}_{p.width}" if isinstance(p, GuardRing) else p.name)
def test_smallest_accepted_sizes_build(tmp_path: Path, primitive):
    print(f"smallest legal sizes: {primitive!r}")
    paths = build_views(primitive, tmp_path)
    assert check_gds(paths["gds"]) == []
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    cell = layout.top_cell()
    assert sorted(pins(layout, cell)) == sorted(primitive.ports)
    assert sorted(re.findall(r"^  PIN (\S+)$", paths["lef"].read_text(), re.M)) == sorted(primitive.ports)
    if isinstance(primitive, GuardRing):
        activ = shapes_of(layout, cell, 1, 0)
        hole = activ.holes()
        assert activ.count() == 1 and hole.count() == 1
        assert (hole.bbox().width(), hole.bbox().height()) == (nm(primitive.inner_width), nm(primitive.inner_height))
        assert activ.bbox().width() == hole.bbox().width() + 2 * nm(primitive.width)
        return

    # Every device at the kit's least width and length
    devices = [line.split() for line in paths["spice"].read_text().splitlines() if line.startswith("X")]
    assert len(devices) == gate_count(layout, cell) == (4 if isinstance(primitive, CurrentMirror) else 8)
    assert all("w=0.150u" in words and "l=0.130u" in words for words in devices)


def test_failed_writer_leaves_no_file(tmp_path: Path, monkeypatch):
    mirror = CurrentMirror("n", 1.0, 1.0, (1, 2))

    def broken(self):
        raise RuntimeError("LEF writer stopped")

    monkeypatch.setattr(CurrentMirror, "lef", broken)
    with pytest.raises(RuntimeError):
        build_views(mirror, tmp_path)
    assert [p for p in tmp_path.rglob("*") if p.is_file()] == []


def test_writer_writes_three_views(tmp_path: Path):
    paths = build_views(CurrentMirror("n", 1.0, 1.0, (1, 2)), tmp_path)
    assert sorted(paths) == ["gds", "lef", "spice"]
    assert all(p.is_file() for p in paths.values())
    assert not list(tmp_path.rglob(".*part*"))
