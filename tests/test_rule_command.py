# The rapt check-rules command and its planted faults

import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, fresh_layout, patched_copy
from rapt.cli import main
from rapt.layout.canvas import Box, Canvas
from rapt.rules.gds import CheckError, read_top_cell


def write_cell(folder: Path, name: str, boxes: list[tuple[str, Box]]) -> Path:
    canvas = Canvas(fresh_layout(), name)
    for layer, box in boxes:
        canvas.box(layer, box)
    path = folder / f"{name}.gds"
    canvas.layout.write(str(path))
    return path


def test_sweep_passes_both_checks(capsys):
    print("every cell that make views built")
    folder = ROOT / "build" / "gds"
    assert main(["check-rules", str(folder)]) == 0
    output = capsys.readouterr().out
    for path in folder.glob("*.gds"):
        assert f"{path.name}: LU.b " in output
        assert f"{path.name}: wide metal" in output
    assert "violation" not in output


def test_one_bad_cell_fails_the_folder(tmp_path: Path, capsys):
    write_cell(tmp_path, "clean", [("Metal1", Box(0, 0, 5000, 400))])
    write_cell(tmp_path, "close", [("Metal1", Box(0, 0, 5000, 400)), ("Metal1", Box(0, 600, 5000, 800))])
    assert main(["check-rules", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    print(output)
    assert "close.gds: wide-metal violation: Metal1 M1.e spacing 0.200 um" in output
    assert "failed on 1 of 2 cells" in output


def test_missing_folder_fails(tmp_path: Path, capsys):
    assert main(["check-rules", str(tmp_path / "absent")]) == 2
    assert "no GDS files to check" in capsys.readouterr().err


def test_empty_folder_fails(tmp_path: Path, capsys):
    assert main(["check-rules", str(tmp_path)]) == 2
    assert "no GDS files to check" in capsys.readouterr().err


def test_missing_file_fails(tmp_path: Path):
    with pytest.raises(CheckError, match="no such file"):
        read_top_cell(tmp_path / "absent.gds")


def test_gds_without_top_cell_fails(tmp_path: Path, capsys):
    fresh_layout().write(str(tmp_path / "empty.gds"))
    assert main(["check-rules", str(tmp_path)]) == 2
    assert "expected one top cell, found 0" in capsys.readouterr().err


def test_gds_with_two_top_cells_fails(tmp_path: Path, capsys):
    layout = fresh_layout()
    layout.create_cell("one")
    layout.create_cell("two")
    layout.write(str(tmp_path / "two.gds"))
    assert main(["check-rules", str(tmp_path)]) == 2
    assert "expected one top cell, found 2" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path: Path, capsys):
    write_cell(tmp_path, "good", [("Metal1", Box(0, 0, 1000, 1000))])
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a GDS stream")
    assert main(["check-rules", str(tmp_path)]) == 2
    assert "garbled.gds: unreadable GDS" in capsys.readouterr().err


def build_in_copy(tmp_path: Path, patch: str | None, cells: list[str]) -> subprocess.CompletedProcess:
    """Build some cells of the sweep in a copy of rapt, patched or not, and run check-rules on them."""
    copy = patched_copy(tmp_path, patch)
    subprocess.run([sys.executable, "-m", "rapt.cli", "build", *cells, "--out", "out"], cwd=copy, check=True,
                   capture_output=True, timeout=300)
    result = subprocess.run([sys.executable, "-m", "rapt.cli", "check-rules", "out/gds"], cwd=copy,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout)
    return result


FAULT_CASES = [
    ("substrate_ties_removed.patch", ["cascode_n_w2p0l0p5", "mirror_n_l1p0_w2p0_r1x4"], "LU.b violation",
     "cascode_n_w2p0l0p5.gds: LU.b violation: N+ Activ at"),
    ("mirror_track_widened.patch", ["mirror_n_l1p0_w2p0_r1x4", "pair_n_l1p0_w4p0_f4"], "wide-metal violation",
     "mirror_n_l1p0_w2p0_r1x4.gds: wide-metal violation: Metal2 M2.e spacing 0.230 um"),
]


@pytest.mark.parametrize("patch, cells, says, line", FAULT_CASES, ids=[case[0] for case in FAULT_CASES])
def test_planted_fault_is_caught(tmp_path: Path, patch, cells, says, line):
    clean = build_in_copy(tmp_path / "clean", None, cells)
    assert clean.returncode == 0 and says not in clean.stdout
    faulty = build_in_copy(tmp_path / "faulty", patch, cells)
    assert faulty.returncode == 1
    assert line in faulty.stdout
    violations = [text for text in faulty.stdout.splitlines() if "violation" in text]
    assert all(text.startswith(f"{cells[0]}.gds:") for text in violations)
