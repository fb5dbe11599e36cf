# Cascode bench against the hand output resistance

import math
import subprocess
import sys
from pathlib import Path

import pytest

from rapt.analysis import cascode
from rapt.analysis.cascode import CascodeError, agrees, bench_cells, cascode_rout, read_figures, stack_rout
from rapt.analysis.operating_point import OperatingPoint
from rapt.sweep import AMPLIFIER, CASCODES, STACKS

ROOT = Path(__file__).resolve().parent.parent
FOLD = AMPLIFIER.fold.name


def point(gm: float, gds: float, gmb: float) -> OperatingPoint:
    return OperatingPoint(id=10e-6, vgs=0.5, vds=0.4, vth=0.35, vdsat=0.1, gm=gm, gds=gds, gmb=gmb,
                          cgs=1e-15, cgd=1e-16, cdb=1e-16)


def printed(stacks: list[str], cascodes: list[str]) -> str:
    lines = [f"rout_mohm = {value}" for value in stacks] + [f"cascode_rout_mohm = {value}" for value in cascodes]
    return "\n".join(["Circuit: * cascode bench", *lines, ""])


CELLS = bench_cells(cascode.DECK.read_text())
GOOD = printed(["4.5"] * len(STACKS), ["1.8"] * len(CASCODES))


def extracted(cell: str) -> str:
    """The cell's extracted netlist, built and extracted as sign-off does."""
    target = ROOT / "build" / "extracted" / f"{cell}.spice"
    target.unlink(missing_ok=True)
    print(f"building {cell}")
    built = subprocess.run([sys.executable, "-m", "rapt.cli", "build", cell, "--out", "build"], cwd=ROOT,
                           capture_output=True, text=True, timeout=600)
    assert built.returncode == 0, built.stdout + built.stderr
    print(f"extracting {cell}")
    extraction = subprocess.run(["signoff", "extract", "signoff/primitives.toml", cell], cwd=ROOT,
                                capture_output=True, text=True, timeout=600)
    assert extraction.returncode == 0, extraction.stdout + extraction.stderr
    assert target.is_file(), f"signoff extract wrote no {target}"
    return target.read_text()


def report(comparisons) -> None:
    for item in comparisons:
        print(f"  {item.cell}: hand {item.hand_mohm:.4g} MOhm, bench {item.measured_mohm:.4g} MOhm, "
              f"{item.error * 100:+.1f} %")


# Bench against the hand figure

def test_extracted_fold_agrees_with_hand(tmp_path):
    print(f"extracted {FOLD} at tt, 27 C against the schematic's hand figure")
    netlist = extracted(FOLD)
    comparisons = cascode.compare("tt", 27.0, tmp_path, netlists={FOLD: netlist})
    fold = [item for item in comparisons if item.cell == FOLD]
    report(fold)
    assert len(fold) == 1
    assert fold[0].passed


def test_schematic_agrees_with_hand(tmp_path):
    print("every cell of the bench on the schematic at tt, 27 C")
    comparisons = cascode.compare("tt", 27.0, tmp_path)
    report(comparisons)
    assert [item.cell for item in comparisons] == [p.name for p in STACKS + CASCODES]
    assert all(item.passed for item in comparisons)


def test_missed_servo_stops_the_bench(tmp_path):
    print("a drain window of 0.1 mV, which every servo of gain 100 misses")
    deck = cascode.DECK.read_text()
    assert deck.count("> 0.02") == 2
    with pytest.raises(CascodeError, match="servo missed the drain voltage"):
        cascode.compare("tt", 27.0, tmp_path, deck=deck.replace("> 0.02", "> 0.0001"))


# Agreement limit

@pytest.mark.parametrize("hand, measured, expected", [
    (1.299, 1.0, True), (1.301, 1.0, False), (0.701, 1.0, True), (0.699, 1.0, False),
    (1.0, 1 / 1.299, True), (1.0, 1 / 1.301, False), (1.0, 1 / 0.701, True), (1.0, 1 / 0.699, False),
])
def test_agreement_limit(hand, measured, expected):
    assert agrees(hand, measured) is expected


@pytest.mark.parametrize("hand, measured", [
    (None, 1.0), (1.0, None), (math.nan, 1.0), (1.0, math.inf), (0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), ("1.0", 1.0),
])
def test_agreement_refuses_a_missing_or_bad_value(hand, measured):
    with pytest.raises(CascodeError):
        agrees(hand, measured)


# Hand figures on paper

def test_stack_on_paper():
    print("ro_u 100 kOhm, ro_l 200 kOhm, gm_u + gmb_u 110 uS: 0.3 + 2.2 = 2.5 MOhm")
    lower = [point(50e-6, 5e-6, 5e-6)]
    upper = [point(100e-6, 10e-6, 10e-6)]
    assert stack_rout(lower, upper) == pytest.approx(2.5e6)

    # Split the upper device into two fingers of half the values
    halves = [point(50e-6, 5e-6, 5e-6)] * 2
    assert stack_rout(lower, halves) == pytest.approx(2.5e6)

    # With its bulk on its source, only gm acts: 0.3 + 2.0 = 2.3 MOhm
    assert stack_rout(lower, upper, body_on_source=True) == pytest.approx(2.3e6)


def test_cascode_on_paper():
    print("ro 100 kOhm, gm + gmb 110 uS over 50 kOhm: 100k (1 + 5.5) + 50k = 700 kOhm")
    assert cascode_rout([point(100e-6, 10e-6, 10e-6)], 50e3) == pytest.approx(700e3)
    assert cascode_rout([point(50e-6, 5e-6, 5e-6)] * 2, 50e3) == pytest.approx(700e3)


@pytest.mark.parametrize("lower, upper", [
    ([], [point(1e-4, 1e-5, 1e-5)]),
    ([point(1e-4, 0.0, 1e-5)], [point(1e-4, 1e-5, 1e-5)]),
], ids=["no lower device", "zero gds"])
def test_stack_refuses_a_missing_or_zero_value(lower, upper):
    with pytest.raises(CascodeError):
        stack_rout(lower, upper)


def test_cascode_refuses_a_missing_resistor():
    with pytest.raises(CascodeError, match="source resistance is missing"):
        cascode_rout([point(1e-4, 1e-5, 1e-5)], None)


# Reading the deck

def test_bench_holds_the_sweep():
    print(f"bench cells: {len(CELLS)}")
    assert [cell.name for cell in CELLS] == [p.name for p in STACKS + CASCODES]
    assert [cell.figure for cell in CELLS] == ["rout_mohm"] * len(STACKS) + ["cascode_rout_mohm"] * len(CASCODES)
    resistors = {cell.name: cell.source_resistance for cell in CELLS if cell.figure == "cascode_rout_mohm"}
    assert resistors[AMPLIFIER.shield.name] == pytest.approx(30e3)
    assert resistors["cascode_n_w2p0l0p5"] == pytest.approx(60e3)


def test_split_wells_sit_on_the_middle_nodes():
    tied = {cell.name for cell in CELLS if cell.figure == "rout_mohm" and cell.body_on_source}
    assert tied == {p.name for p in STACKS if p.split_well}


def test_fold_devices_are_stack_one():
    fold = next(cell for cell in CELLS if cell.name == FOLD)
    lower, upper = fold.devices()
    assert len(lower) == 10 and len(upper) == 4
    assert all(path.startswith(f"{fold.instance}.xl1_") for path in lower)
    assert all(path.startswith(f"{fold.instance}.xu1_") for path in upper)


@pytest.mark.parametrize("old, new, says", [
    ('echo "rout_mohm = $&r2"', 'echo "rout_mohm = $&r1"', "twice"),
    ('echo "rout_mohm = $&r2"', 'echo "rout_mohm = $&r99"', "no let line"),
    ("let r2 = mag(v(d2)) / 1e6", "let r2 = mag(v(m21)) / 1e6", "0 cells have it as D1"),
    ("Rs10 s10 0 60k", "Rs10 s10x 0 60k", "0 resistors on the cascode source"),
    ("Rs10 s10 0 60k", "Rs10 s10 0 6x0k", "not a SPICE number"),
], ids=["printed twice", "unmeasured vector", "not a drain", "no resistor", "garbled resistor"])
def test_deck_reader_refuses_a_broken_bench(old, new, says):
    deck = cascode.DECK.read_text()
    assert old in deck
    with pytest.raises(CascodeError, match=says):
        bench_cells(deck.replace(old, new, 1))


@pytest.mark.parametrize("text, value", [
    ("60k", 60e3), ("1meg", 1e6), ("2.5e3", 2.5e3), ("10kohm", 10e3), ("1M", 1e-3),
])
def test_spice_numbers(text, value):
    assert cascode.spice_number(text) == pytest.approx(value)


# Reading the run

def test_reader_takes_every_figure():
    values = read_figures(GOOD, CELLS)
    assert values == [4.5] * len(STACKS) + [1.8] * len(CASCODES)


@pytest.mark.parametrize("text, says", [
    ("", "printed 0 rout_mohm"),
    (GOOD.replace("rout_mohm = 4.5\n", "", 1), f"printed {len(STACKS) - 1} rout_mohm"),
    (GOOD + "cascode_rout_mohm = 1.8\n", f"printed {len(CASCODES) + 1} cascode_rout_mohm"),
    (GOOD.replace("rout_mohm = 4.5", "rout_mohm = 4.5.1", 1), "not a number"),
    (GOOD.replace("rout_mohm = 4.5", "rout_mohm = ", 1), "not a number"),
    (GOOD.replace("rout_mohm = 4.5", "rout_mohm = nan", 1), "not a positive finite number"),
    (GOOD.replace("rout_mohm = 4.5", "rout_mohm = 0", 1), "not a positive finite number"),
    (GOOD + "Error: no such vector d14\n", "ngspice reported"),
], ids=["empty", "one missing", "one extra", "garbled", "no value", "NaN", "zero", "error line"])
def test_reader_refuses_a_missing_or_garbled_run(text, says):
    with pytest.raises(CascodeError, match=says):
        read_figures(text, CELLS)
