# Shared test fixtures

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def fresh_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


@pytest.fixture
def layout() -> db.Layout:
    return fresh_layout()


def shapes_of(layout: db.Layout, cell: db.Cell, number: int, datatype: int) -> db.Region:
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def gate_count(layout: db.Layout, cell: db.Cell) -> int:
    """Transistors in a drawing, counted as separate pieces of GatPoly over Activ."""
    gates = shapes_of(layout, cell, 1, 0) & shapes_of(layout, cell, 5, 0)
    return gates.merged().count()


def run_post(script: Path, folder: Path | None) -> subprocess.CompletedProcess:
    """Run a bench's post script as sign-off does, with SIGNOFF_DIR set to folder (or unset)."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def printed_figures(result: subprocess.CompletedProcess) -> dict[str, float]:
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def reported_figures(result: subprocess.CompletedProcess) -> dict[str, float]:
    """The figures of a post script's run, after its progress lines."""
    print(result.stderr)
    return printed_figures(result)


def refused(result: subprocess.CompletedProcess, words: str) -> bool:
    """Whether a post script failed, saying the words, and printed no figure."""
    print(result.stderr)
    return result.returncode != 0 and words in result.stderr and " = " not in result.stdout


def patched_copy(tmp_path: Path, patch: str | None) -> Path:
    """A copy of rapt under tmp_path, with a planted fault from tests/faults applied if one is named."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rapt", copy / "rapt", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        text = (FAULTS / patch).read_text()
        assert text.splitlines()[0].startswith("Deliberate test bug")
        subprocess.run(["patch", "-p1", "--quiet"], input=text, text=True, cwd=copy, check=True)
    return copy


def schematic_deck(deck: Path, corner: str, temperature: float, supply: float,
                   parameters: dict[str, str] | None = None) -> str:
    """A bench deck on the op-amp's schematic at one point, with its own .param lines set as given."""
    from rapt.analysis.operating_point import CAP_CORNERS, CORNERS, models_folder
    from rapt.blocks.opamp_ab import OpampAB

    body = deck.read_text().replace("{vdd}", f"{supply}")
    for name, value in (parameters or {}).items():
        line = re.search(rf"^\.param {name} = \S+$", body, re.M)
        assert line, f"{deck.name} sets no .param {name}"
        body = body.replace(line.group(0), f".param {name} = {value}")
    title, rest = body.split("\n", 1)
    header = [f".lib {models_folder() / 'cornerMOSlv.lib'} {CORNERS[corner]}",
              f".lib {models_folder() / 'cornerCAP.lib'} {CAP_CORNERS.get(corner, 'cap_typ')}",
              f".temp {temperature}", f".param vdd = {supply}", OpampAB().subckt()]
    return "\n".join([title, *header, rest])
