# Netlists of the cascode stack, push-pull pair and capacitor array

import re

import pytest

from rapt.primitives.base import Device
from rapt.primitives.cap_array import CapArray
from rapt.primitives.cascode import Cascode
from rapt.primitives.cascode_stack import CascodeStack
from rapt.primitives.push_pull import PushPullPair
from rapt.sweep import CASCODES, PUSH_PULLS, STACKS


def instances(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_cascode_stack_ports_and_fingers():
    print("two NMOS stacks with five-finger sinks")
    stack = CascodeStack("n", Device(20.0, 2.0, 5), Device(8.0, 0.5, 2), count=2)
    text = stack.subckt()
    assert text.splitlines()[0] == f".subckt {stack.name} D1 D2 M1 M2 GU GL S B"
    lines = instances(text)
    assert len(lines) == 2 * (5 + 2)
    lower = [words for words in lines if words[0].startswith("XL1")]
    assert all(words[1:5] == ["M1", "GL", "S", "B"] and "w=4.000u" in words for words in lower)
    upper = [words for words in lines if words[0].startswith("XU2")]
    assert all(words[1:5] == ["D2", "GU", "M2", "B"] for words in upper)
    assert not re.search(r"\bm\s*=", text)


def test_split_well_gives_the_upper_device_its_own_bulk():
    stack = CascodeStack("p", Device(5.0, 0.5), Device(5.0, 0.5), split_well=True)
    assert stack.ports[-1] == "BU1"
    upper = next(words for words in instances(stack.subckt()) if words[0] == "XU1")
    assert upper[4] == "BU1" and upper[5] == "sg13_lv_pmos"


def test_push_pull_devices():
    pair = PushPullPair(Device(4.0, 0.5, 2), Device(12.0, 0.5, 3))
    lines = instances(pair.subckt())
    assert [words[1:6] for words in lines].count(["DN", "GN", "SN", "BN", "sg13_lv_nmos"]) == 2
    assert [words[1:6] for words in lines].count(["DP", "GP", "SP", "BP", "sg13_lv_pmos"]) == 3


def test_cap_array_units_and_dummy_ring():
    array = CapArray(8.0, 8.0, 4, 4)
    lines = instances(array.subckt())
    active = [words for words in lines if words[1:3] == ["PLUS", "MINUS"]]
    dummies = [words for words in lines if words[1:3] == ["MINUS", "MINUS"]]
    assert len(active) == 16 and len(dummies) == 6 * 6 - 16
    assert all(words[3] == "cap_cmim" and "w=8.000u" in words for words in lines)
    assert CapArray(8.0, 8.0, 4, 4, dummy_ring=False).dummies == 0


def test_cascode_fingers_share_every_terminal():
    print("a three-finger NMOS cascode")
    cascode = Cascode("n", Device(12.0, 0.5, 3))
    text = cascode.subckt()
    assert text.splitlines()[0] == f".subckt {cascode.name} D G S B"
    lines = instances(text)
    assert len(lines) == 3
    assert all(words[1:6] == ["D", "G", "S", "B", "sg13_lv_nmos"] and "w=4.000u" in words for words in lines)
    assert not re.search(r"\bm\s*=", text)


def sized_devices(primitive) -> list[tuple[str, Device]]:
    """Each device of a sweep cell with its model, in the order the subcircuit writes them."""
    if isinstance(primitive, CascodeStack):
        model = "sg13_lv_nmos" if primitive.device == "n" else "sg13_lv_pmos"
        return [(model, primitive.lower), (model, primitive.upper)] * primitive.count
    if isinstance(primitive, Cascode):
        return [("sg13_lv_nmos" if primitive.device == "n" else "sg13_lv_pmos", primitive.unit)]
    return [("sg13_lv_nmos", primitive.nmos), ("sg13_lv_pmos", primitive.pmos)]


@pytest.mark.parametrize("primitive", STACKS + CASCODES + PUSH_PULLS, ids=lambda p: p.name)
def test_sweep_netlist_ports_devices_and_sizes(primitive):
    print(f"netlist of {primitive.name}")
    text = primitive.subckt()
    assert text.splitlines()[0].split() == [".subckt", primitive.name, *primitive.ports]
    lines = instances(text)
    expected = [(model, device) for model, device in sized_devices(primitive) for _ in range(device.fingers)]
    assert len(lines) == len(expected)
    for words, (model, device) in zip(lines, expected):
        assert words[5] == model
        assert f"w={device.w / device.fingers:.3f}u" in words and f"l={device.l:.3f}u" in words
    assert not re.search(r"\bm\s*=", text)
