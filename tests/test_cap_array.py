# Capacitor arrays: netlist, drawing, LEF, bad input, hand capacitance and bench

import ast
import operator
import re

import klayout.db as db
import pytest

from conftest import ROOT, shapes_of
from rapt.analysis.analyse import miller_capacitance
from rapt.analysis.capacitance import CapacitanceError, array_capacitance
from rapt.blocks.opamp_ab import OpampAB
from rapt.layout.lef import pins
from rapt.primitives.cap_array import MIN_SIDE_UM, CapArray
from rapt.sweep import CAP_ARRAYS

BENCH = ROOT / "benches" / "cap_array.sp"
MIM = (36, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)


def instances(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("array", CAP_ARRAYS, ids=lambda a: a.name)
def test_netlist_ports_and_unit_counts(array):
    print(f"netlist of {array.name}")
    text = array.subckt()
    assert text.splitlines()[0].split() == [".subckt", array.name, "PLUS", "MINUS"]
    assert array.ports == ["PLUS", "MINUS"]
    lines = instances(text)
    assert sum(words[1:3] == ["PLUS", "MINUS"] for words in lines) == array.units
    assert sum(words[1:3] == ["MINUS", "MINUS"] for words in lines) == array.dummies
    assert len(lines) == array.units + array.dummies
    assert all(words[3] == "cap_cmim" and f"w={array.w:.3f}u" in words for words in lines)
    assert not re.search(r"\bm\s*=", text)


def mims_by_plate(layout: db.Layout, cell: db.Cell) -> tuple[list[db.Polygon], list[db.Polygon]]:
    """MIMs under the TopMetal1 that carries the PLUS label, and the rest."""
    label = next(text for text in pins_texts(layout, cell) if text.string == "PLUS")
    point = db.Point(label.x, label.y)
    plus = [p for p in shapes_of(layout, cell, *TOPMETAL1).each() if p.inside(point)]
    assert len(plus) == 1
    plus_region = db.Region(plus[0])
    mims = list(shapes_of(layout, cell, *MIM).each())
    active = [m for m in mims if not (db.Region(m) & plus_region).is_empty()]
    return active, [m for m in mims if m not in active]


def pins_texts(layout: db.Layout, cell: db.Cell) -> list[db.Text]:
    found = []
    for index in layout.layer_indexes():
        found += [shape.text for shape in cell.shapes(index).each() if shape.is_text()]
    return found


@pytest.mark.parametrize("array", CAP_ARRAYS, ids=lambda a: a.name)
def test_drawing_units_dummies_ports_and_origin(array, layout):
    print(f"drawing of {array.name}")
    cell = array.draw(layout)
    assert cell.name == array.name
    box = cell.bbox()
    assert (box.left, box.bottom) == (0, 0)

    # Count the units from the MIM shapes
    mims = list(shapes_of(layout, cell, *MIM).each())
    assert len(mims) == array.units + array.dummies
    assert {(m.bbox().width(), m.bbox().height()) for m in mims} == {(round(array.w * 1000), round(array.l * 1000))}

    # PLUS on TopMetal1 and MINUS on Metal5
    ports = pins(layout, cell)
    assert sorted(ports) == ["MINUS", "PLUS"]
    assert {metal for metal, _ in ports["PLUS"]} == {"TopMetal1"}
    assert {metal for metal, _ in ports["MINUS"]} == {"Metal5"}

    # Only the active units share the PLUS plate; each dummy goes down through its own TopVia1
    active, dummies = mims_by_plate(layout, cell)
    assert len(active) == array.units and len(dummies) == array.dummies
    assert shapes_of(layout, cell, *TOPVIA1).count() == array.dummies


@pytest.mark.parametrize("ring", [True, False])
def test_dummy_ring_surrounds_the_units_only_when_asked(ring, layout):
    array = CapArray(4.0, 4.0, 2, 3, dummy_ring=ring)
    print(f"{array.name}: dummy ring {'asked' if ring else 'not asked'}")
    active, dummies = mims_by_plate(layout, array.draw(layout))
    if not ring:
        assert dummies == []
        return
    inner = db.Region(active).bbox()
    outer = db.Region(dummies).bbox()
    assert outer.left < inner.left and outer.bottom < inner.bottom
    assert outer.right > inner.right and outer.top > inner.top
    assert len(dummies) == 2 * (array.rows + array.cols) + 4
    assert (db.Region(dummies) & db.Region(inner)).is_empty()


@pytest.mark.parametrize("array", CAP_ARRAYS, ids=lambda a: a.name)
def test_lef_pins_on_their_plates(array):
    print(f"LEF pins of {array.name}")
    text = array.lef()
    plus = text[text.index("PIN PLUS"):text.index("END PLUS")]
    minus = text[text.index("PIN MINUS"):text.index("END MINUS")]
    assert "LAYER TopMetal1 ;" in plus and "LAYER Metal5 ;" in minus


def test_least_legal_units_build():
    print("units at the least side and the least area")
    assert CapArray(MIN_SIDE_UM, 1.15, 1, 1).w == MIN_SIDE_UM
    assert CapArray(1.15, 1.15, 1, 1, dummy_ring=False).dummies == 0
    assert CapArray(75.0, 75.0, 1, 1).units == 1


def test_hand_capacitance_on_paper():
    print("hand capacitance of 2 x 3 units of 10 x 5 um, in fF")
    array = CapArray(10.0, 5.0, 2, 3)

    # 6 x (1.5 fF x 50 + 40 aF x 30) = 6 x 76.2 fF
    assert array_capacitance(array) * 1e15 == pytest.approx(457.2, rel=1e-9, abs=0)
    assert array_capacitance(array, "cap_typ") * 1e15 == pytest.approx(457.2, rel=1e-9, abs=0)

    # Only the area term moves: 6 x (1.65 fF x 50 + 1.2 fF) and 6 x (1.35 fF x 50 + 1.2 fF)
    assert array_capacitance(array, "cap_wcs") * 1e15 == pytest.approx(502.2, rel=1e-9, abs=0)
    assert array_capacitance(array, "cap_bcs") * 1e15 == pytest.approx(412.2, rel=1e-9, abs=0)


@pytest.mark.parametrize("case", ["cap_wc", "CAP_TYP", "typ", "tt", ""])
def test_garbled_cap_case_fails(case):
    with pytest.raises(CapacitanceError, match="unknown cap case"):
        array_capacitance(CapArray(4.0, 4.0, 1, 1), case)


def test_miller_capacitance_takes_the_hand_function():
    amplifier = OpampAB()
    for corner, case in (("tt", "cap_typ"), ("ss", "cap_wcs"), ("ff", "cap_bcs")):
        both = array_capacitance(amplifier.miller, case) + array_capacitance(amplifier.miller_a, case)
        assert miller_capacitance(amplifier, corner) == both
    with pytest.raises(KeyError):
        miller_capacitance(amplifier, "tx")


# The bench's nominals are read back with only numbers, names and + - * /
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(text: str, names: dict[str, float]) -> float:
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise ValueError(f"unexpected part of a .param expression: {ast.dump(node)}")

    return walk(ast.parse(text, mode="eval"))


def bench_params(text: str) -> dict[str, str]:
    params = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(.+?)\s*$", text, re.M):
        params[name] = value[1:-1] if value.startswith("{") and value.endswith("}") else value
    return params


def test_bench_instantiates_every_array_with_its_hand_nominal():
    print(f"reading {BENCH.relative_to(ROOT)}")
    text = BENCH.read_text()
    assert text.startswith("*")
    cells = {words[0][1:]: words[-1] for words in (line.split() for line in text.splitlines()) if words
             and words[0].startswith("X")}
    assert sorted(cells.values()) == sorted(a.name for a in CAP_ARRAYS)

    params = bench_params(text)
    names = {"carea": evaluate(params["carea"], {}), "cjsw": evaluate(params["cjsw"], {})}
    for index, name in cells.items():
        array = next(a for a in CAP_ARRAYS if a.name == name)
        nominal = evaluate(params[f"hand{index}"], names)
        print(f"  {name}: {nominal:.6g} F in the deck")
        assert nominal == pytest.approx(array_capacitance(array, "cap_typ"), rel=1e-9, abs=0)
        assert re.search(rf"^let r{index} = abs\(i\(Vm{index}\)\) / \(2 \* pi \* 1e6\) / hand{index}$", text, re.M)
    assert len(re.findall(r'^echo "cap_ratio = \$&r\d+"$', text, re.M)) == len(CAP_ARRAYS)


def test_bench_reader_refuses_an_unknown_expression():
    with pytest.raises(ValueError, match="unexpected part"):
        evaluate("carea ** 2", {"carea": 1.0})
    with pytest.raises(KeyError):
        evaluate("area * 2", {"carea": 1.0})
