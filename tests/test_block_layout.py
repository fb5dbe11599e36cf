# The op-amp's layout

import shutil
import subprocess
import sys
from dataclasses import replace
from itertools import combinations

import pytest

from conftest import ROOT, fresh_layout, patched_copy
from rapt.blocks.opamp_ab import PORTS, OpampAB
from rapt.blocks.opamp_layout import GAP, draw_block
from rapt.layout.lef import macro, pins
from rapt.primitives.base import Device
from rapt.primitives.push_pull import PushPullPair

# Sizes of the planted fault that widens both floating class-AB devices 8 times
WIDENED = PushPullPair(Device(39.28, 0.4, 4), Device(183.04, 0.6, 32))


@pytest.fixture(scope="module")
def drawing():
    print("drawing opamp_ab")
    return draw_block(OpampAB(), fresh_layout())


def separation(one, other) -> int:
    return max(other.x0 - one.x1, one.x0 - other.x1, other.y0 - one.y1, one.y0 - other.y1)


def assert_apart(drawing) -> None:
    for (name, one), (other_name, other) in combinations(drawing.placed.items(), 2):
        assert separation(one.box, other.box) >= GAP, f"{name} and {other_name} are closer than {GAP} nm"


def test_every_port_labelled_on_metal(drawing):
    found = pins(drawing.cell.layout(), drawing.cell)
    assert sorted(found) == sorted(PORTS)


def test_cells_keep_their_gap(drawing):
    assert_apart(drawing)


def test_area_under_target(drawing):
    box = drawing.cell.bbox()
    area = box.width() * box.height() / 1e6
    print(f"opamp_ab is {area:.0f} um2")
    assert area < 40_000


def test_fold_columns_mirror_about_the_axis(drawing):
    router = drawing.router
    axis = router.origin_x
    f1 = [b.cx for b in router.routed["f1"] if b.height > 1000 and b.width == 300]
    f2 = [b.cx for b in router.routed["f2"] if b.height > 1000 and b.width == 300]
    assert f1 == [axis - 2 * 600]
    assert axis + 2 * 600 in f2


def test_heavy_pins_get_every_column(drawing):
    assert drawing.widened and all(count == pin.columns for pin, count in drawing.widened.items())


def test_widened_class_ab_moves_its_neighbours():
    print("drawing opamp_ab with the class-AB pair 8 times wider")
    wide = draw_block(replace(OpampAB(), class_ab=WIDENED), fresh_layout())
    assert_apart(wide)
    assert wide.placed["XAB"].box.width > 30_000
    assert sorted(pins(wide.cell.layout(), wide.cell)) == sorted(PORTS)


def test_lef_marks_the_supplies():
    layout = fresh_layout()
    text = macro(layout, OpampAB().draw(layout))
    assert "PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;" in text
    assert "PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;" in text
    assert "USE SIGNAL" in text.split("PIN OUT")[1].split("END OUT")[0]


@pytest.mark.parametrize("patch", ["class_ab_bias_widened.patch", "output_nmos_halved.patch",
                                   "miller_cap_open.patch"])
def test_circuit_fault_copy_is_clean_in_drc_and_lvs(tmp_path, patch):
    copy = patched_copy(tmp_path, patch)
    shutil.copytree(ROOT / "signoff", copy / "signoff")
    print(f"building the copy with {patch} and running DRC and LVS on it")
    build = subprocess.run([sys.executable, "-m", "rapt.cli", "build", "opamp_ab", "--out", "build"], cwd=copy,
                           capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["signoff", "run", "signoff/opamp_ab.toml", "--only", "drc,lvs"], cwd=copy,
                         capture_output=True, text=True, timeout=600)
    lines = run.stdout.splitlines()
    print("\n".join(lines[-4:]))
    assert any(line.startswith("PASS  drc") for line in lines)
    assert any(line.startswith("PASS  lvs") for line in lines)
