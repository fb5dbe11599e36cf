# The project's guard-ring check

from pathlib import Path

import klayout.db as db
import pytest

from conftest import fresh_layout
from rapt.layout.array import RowSize, Unit, draw_rows
from rapt.layout.canvas import Box, Canvas
from rapt.primitives.current_mirror import CurrentMirror
from rapt.primitives.diff_pair import DiffPair
from rapt.primitives.guard_ring import GuardRing, draw_ring
from rapt.rules.gds import CheckError
from rapt.rules.guard_ring import MAX_CONTACT_GAP_NM, check_block, check_cell, check_folder, check_gds


def erase(layout: db.Layout, cell: db.Cell, number: int, datatype: int, inside=None) -> None:
    """Delete the shapes of one layer in the top cell, or only those touching a box."""
    index = layout.find_layer(number, datatype)
    doomed = [s for s in cell.shapes(index).each() if inside is None or s.bbox().touches(inside)]
    for shape in doomed:
        cell.shapes(index).erase(shape)


def test_contact_gap_just_inside_limit_passes():
    # Pitch 1150 leaves 990 nm between contacts; the sizes put no remainder at the side ends
    layout = fresh_layout()
    ring = GuardRing("substrate", 8.78, 3.97, pitch=1.15)
    assert check_cell(layout, ring.draw(layout)) == []


def test_contact_gap_just_past_limit_fails():
    layout = fresh_layout()
    ring = GuardRing("substrate", 8.94, 4.03, pitch=1.17)
    problems = check_cell(layout, ring.draw(layout))
    assert problems and all(f"more than {MAX_CONTACT_GAP_NM} nm" in p for p in problems)


def test_taps_removed_from_one_side_fail():
    layout = fresh_layout()
    cell = CurrentMirror("n", 2.0, 1.0, (1, 4)).draw(layout)
    box = cell.bbox()
    erase(layout, cell, 6, 0, inside=db.Box(box.left, box.bottom, box.right, box.bottom + 500))
    assert any("no contact" in p for p in check_cell(layout, cell))


def test_ring_removed_fails():
    layout = fresh_layout()
    cell = DiffPair("n", 4.0, 1.0, 4).draw(layout)
    erase(layout, cell, 1, 0)
    problems = check_cell(layout, cell)
    assert "no closed guard ring" in problems
    assert "an NMOS gate lies outside every substrate ring" in problems


def test_opened_ring_fails():
    layout = fresh_layout()
    cell = GuardRing("nwell", 5.0, 3.0).draw(layout)
    box = cell.bbox()
    cut = db.Region(db.Box(box.center().x - 300, box.bottom, box.center().x + 300, box.top))
    index = layout.find_layer(1, 0)
    kept = db.Region(cell.shapes(index)) - cut
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)
    assert "no closed guard ring" in check_cell(layout, cell)


def test_metal_gap_fails():
    layout = fresh_layout()
    cell = GuardRing("substrate", 5.0, 3.0).draw(layout)
    index = layout.find_layer(8, 0)
    box = cell.bbox()
    kept = db.Region(cell.shapes(index)) - db.Region(db.Box(box.left, box.center().y, box.right, box.center().y + 200))
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)
    assert any("Metal1 does not cover" in p for p in check_cell(layout, cell))


def test_nmos_in_nwell_ring_fails():
    layout = fresh_layout()
    canvas = Canvas(layout, "wrong_kind")
    drawing = draw_rows(canvas, "nmos", [RowSize(1000, 1000)], [[Unit("G", "S", "D")]], ["G", "S", "D"])
    draw_ring(canvas, "nwell", drawing.extent.grow(700), 360, 360)
    problems = check_cell(layout, canvas.cell)
    assert problems == ["an NMOS gate lies outside every substrate ring"]


def test_pmos_in_substrate_ring_fails():
    layout = fresh_layout()
    canvas = Canvas(layout, "wrong_kind")
    drawing = draw_rows(canvas, "pmos", [RowSize(1000, 1000)], [[Unit("G", "S", "D")]], ["G", "S", "D"])
    draw_ring(canvas, "substrate", drawing.extent.grow(700), 360, 360)
    assert "a PMOS gate lies outside every N-well ring" in check_cell(layout, canvas.cell)


def test_ring_of_mixed_kind_fails():
    layout = fresh_layout()
    canvas = Canvas(layout, "mixed")
    outer = draw_ring(canvas, "substrate", Box(0, 0, 4000, 3000), 360, 360)
    canvas.box("NWell", Box(outer.x0, outer.y0, outer.cx, outer.y1))
    assert any("neither" in p for p in check_cell(layout, canvas.cell))


def test_missing_file_cannot_be_checked(tmp_path: Path):
    with pytest.raises(CheckError, match="no such file"):
        check_gds(tmp_path / "absent.gds")


def test_garbled_file_cannot_be_checked(tmp_path: Path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a GDS stream")
    with pytest.raises(CheckError):
        check_gds(path)


def test_empty_folder_cannot_be_checked(tmp_path: Path):
    with pytest.raises(CheckError, match="no GDS files"):
        check_folder(tmp_path)


def test_folder_reports_each_file(tmp_path: Path):
    for primitive in (CurrentMirror("p", 1.0, 1.0, (1, 1)), GuardRing("substrate", 2.0, 2.0)):
        layout = fresh_layout()
        primitive.draw(layout)
        layout.write(str(tmp_path / f"{primitive.name}.gds"))
    results = check_folder(tmp_path)
    assert sorted(results) == ["mirror_p_l1p0_w1p0_r1x1.gds", "ring_sub_w2p0_h2p0.gds"]
    assert all(problems == [] for problems in results.values())


def test_cell_without_activ_has_nothing_to_judge(tmp_path: Path, capsys):
    print("a plate of Metal5 and MIM with no Activ")
    layout = fresh_layout()
    canvas = Canvas(layout, "plates")
    canvas.box("Metal5", Box(0, 0, 8000, 8000))
    canvas.box("MIM", Box(600, 600, 7400, 7400))
    assert check_cell(layout, canvas.cell) is None
    layout.write(str(tmp_path / "plates.gds"))

    # The command passes and says why
    from rapt.cli import main
    assert main(["check-rings", str(tmp_path)]) == 0
    assert "plates.gds: no Activ and no GatPoly, so no transistor and no ring to judge" in capsys.readouterr().out


def test_loose_activ_without_ring_still_fails():
    layout = fresh_layout()
    canvas = Canvas(layout, "loose")
    canvas.box("Activ", Box(0, 0, 2000, 1000))
    assert check_cell(layout, canvas.cell) == ["no closed guard ring"]


def test_gates_left_without_activ_still_fail():
    print("a transistor cell that lost every Activ shape keeps its GatPoly")
    layout = fresh_layout()
    cell = CurrentMirror("n", 2.0, 1.0, (1, 4)).draw(layout)
    erase(layout, cell, 1, 0)
    for child in cell.each_child_cell():
        erase(layout, layout.cell(child), 1, 0)
    assert check_cell(layout, cell) == ["no closed guard ring"]


def draw_block(layout: db.Layout, name: str = "block") -> tuple[Canvas, Box]:
    """Two mirrors as subcells, and a substrate ring of the block's own drawn 1 um clear of both."""
    nmos = CurrentMirror("n", 2.0, 1.0, (1, 4)).draw(layout)
    pmos = CurrentMirror("p", 2.0, 1.0, (1, 2)).draw(layout)
    canvas = Canvas(layout, name)
    canvas.place(nmos, 0, 0)
    canvas.place(pmos, 0, nmos.bbox().top + 2600)
    inner = canvas.bbox().grow(1000)
    draw_ring(canvas, "substrate", inner, 360, 360)
    return canvas, inner


def test_whole_block_passes():
    layout = fresh_layout()
    canvas, _ = draw_block(layout)
    assert check_block(layout, canvas.cell) == []


def test_block_without_outer_ring_fails():
    print("the mirrors keep their own rings")
    layout = fresh_layout()
    canvas, _ = draw_block(layout)
    erase(layout, canvas.cell, 1, 0)
    assert check_cell(layout, canvas.cell) == []
    assert check_block(layout, canvas.cell) == ["no closed substrate ring around the whole block"]


def test_outer_ring_without_contacts_fails():
    layout = fresh_layout()
    canvas, _ = draw_block(layout)
    erase(layout, canvas.cell, 6, 0)
    problems = check_block(layout, canvas.cell)
    assert problems and all(f"no contact for more than {MAX_CONTACT_GAP_NM} nm" in p for p in problems)


def test_primitive_outside_outer_ring_fails():
    layout = fresh_layout()
    canvas, inner = draw_block(layout)
    spare = CurrentMirror("n", 1.0, 1.0, (1, 1)).draw(layout)
    canvas.place(spare, inner.x1 + 360 + 600, 0)
    assert check_block(layout, canvas.cell) == ["no closed substrate ring around the whole block"]


@pytest.mark.parametrize("overshoot", [0, 5])
def test_nwell_reaching_the_outer_ring(overshoot: int):
    print(f"an NWell edge {overshoot} nm past the left side of the hole")
    layout = fresh_layout()
    canvas, inner = draw_block(layout)
    canvas.box("NWell", Box(inner.x0 - overshoot, inner.y0 + 500, inner.x0 + 800, inner.y0 + 1500))
    problems = check_block(layout, canvas.cell)
    if overshoot:
        assert "no closed substrate ring around the whole block" in problems
    else:
        assert problems == []


@pytest.mark.parametrize("layer", ["Activ", "GatPoly", "NWell"])
def test_lone_shape_outside_outer_ring_fails(layer: str):
    print(f"a {layer} box 5 nm left of the outer ring")
    layout = fresh_layout()
    canvas, inner = draw_block(layout)
    outer = inner.grow(360)
    canvas.box(layer, Box(outer.x0 - 805, inner.y0, outer.x0 - 5, inner.y0 + 800))
    assert "no closed substrate ring around the whole block" in check_block(layout, canvas.cell)


def test_block_without_transistors_fails():
    layout = fresh_layout()
    canvas = Canvas(layout, "plates")
    canvas.box("Metal5", Box(0, 0, 8000, 8000))
    canvas.box("MIM", Box(600, 600, 7400, 7400))
    assert check_block(layout, canvas.cell) == ["no Activ and no GatPoly, but a block must hold transistors"]


def test_block_command_needs_a_folder(tmp_path: Path, capsys):
    from rapt.cli import main
    assert main(["check-rings", "--block", str(tmp_path / "absent")]) == 2
    assert "no GDS files to check" in capsys.readouterr().err

    print("a garbled file beside a good block")
    layout = fresh_layout()
    draw_block(layout)
    layout.write(str(tmp_path / "good.gds"))
    (tmp_path / "garbled.gds").write_bytes(b"this is not a GDS stream")
    assert main(["check-rings", "--block", str(tmp_path)]) == 2
    assert "garbled.gds: unreadable GDS" in capsys.readouterr().err


def test_block_command_reports_each_block(tmp_path: Path, capsys):
    from rapt.cli import main
    for name in ("good", "bad"):
        layout = fresh_layout()
        canvas, _ = draw_block(layout, name)
        if name == "bad":
            erase(layout, canvas.cell, 1, 0)
        layout.write(str(tmp_path / f"{name}.gds"))
    assert main(["check-rings", "--block", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    print(output)
    assert "good.gds: rings whole" in output
    assert "bad.gds: no closed substrate ring around the whole block" in output
    assert "guard-ring check failed on 1 cells" in output

    # Check the same files as plain cells, where the mirrors' own rings are enough
    assert main(["check-rings", str(tmp_path)]) == 0
