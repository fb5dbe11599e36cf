# Push-pull gain: hand model against the bench

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rapt.analysis.devices import DeviceModel, DeviceModelError, EarlyTable
from rapt.analysis.push_pull import (
    BENCH,
    GainMismatch,
    PushPullError,
    bench_pairs,
    compare,
    hand_gain,
    parse_gains,
    run_bench,
    spice_number,
)
from rapt.primitives.base import Device
from rapt.primitives.push_pull import PushPullPair
from rapt.sweep import AMPLIFIER, PUSH_PULLS, by_name

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "push_pull"
OUTPUT_STAGE = "pushpull_nw5p86l0p18f2_pw88p0l0p4f22"
PAPER = DeviceModel(slope_factor=1.5, kprime=200e-6,
                    early=EarlyTable((0.25, 1.0), (0.25, 4.0), ((0.5, 2.0), (2.0, 8.0))))
PAPER_MODELS = {"n": PAPER, "p": PAPER}


def captured() -> str:
    return (CASES / "bench_tt_27.out").read_text()


def schematics(*leave_out: str) -> str:
    return "".join(pair.subckt() for pair in PUSH_PULLS if pair.name not in leave_out)


# Hand gain

def test_hand_gain_on_paper():
    print("NMOS 5/0.5 um and PMOS 10/0.5 um at 8 uA with the worked-example constants, VA = 4 L sqrt(IC)")

    # gm 103.22 and 127.56 uA/V at IC 1.9930 and 0.99652, VA 2.8235 and 1.9965 V, so
    # gds 2.8334 and 4.0070 uA/V and the gain 230.78 / 6.8404 = 33.738
    pair = PushPullPair(Device(5.0, 0.5), Device(10.0, 0.5, 2))
    gain = hand_gain(pair, 8e-6, models=PAPER_MODELS)
    assert gain == pytest.approx(33.738, rel=1e-4)


def test_hand_gain_past_the_table_fails():
    print("PMOS at the table's longest length, then just past it")
    assert hand_gain(PushPullPair(Device(5.0, 1.0), Device(10.0, 1.0)), 8e-6, models=PAPER_MODELS) > 0
    with pytest.raises(DeviceModelError, match="l_um"):
        hand_gain(PushPullPair(Device(5.0, 1.0), Device(10.0, 1.01)), 8e-6, models=PAPER_MODELS)


@pytest.mark.parametrize("current", [0.0, -8e-6, math.nan], ids=["zero", "negative", "NaN"])
def test_hand_gain_at_a_garbled_current_fails(current):
    with pytest.raises(DeviceModelError):
        hand_gain(PushPullPair(Device(5.0, 0.5), Device(10.0, 0.5, 2)), current, models=PAPER_MODELS)


def test_output_stage_is_in_the_sweep():
    assert AMPLIFIER.output.name == OUTPUT_STAGE
    assert by_name(OUTPUT_STAGE) == AMPLIFIER.output


# Comparison

@pytest.mark.parametrize("hand, holds", [
    (1.1999, True), (1.2001, False), (0.8001, True), (0.7999, False), (1.0, True),
], ids=["just inside above", "just past above", "just inside below", "just past below", "equal"])
def test_compare_at_the_edges(hand, holds):
    comparison = compare(hand, 1.0)
    print(comparison)
    assert comparison.holds is holds


def test_compare_is_relative_to_the_simulated_gain():
    print("the two values in both orders")
    assert not compare(40.0, 33.0).holds
    assert compare(33.0, 40.0).holds
    assert compare(40.0, 49.0).holds
    assert not compare(49.0, 40.0).holds


def test_require_raises_past_the_tolerance():
    compare(10.0, 9.0).require()
    with pytest.raises(GainMismatch, match="outside 20 %"):
        compare(10.0, 37.6).require()


@pytest.mark.parametrize("hand, simulated", [
    (10.0, None), (10.0, math.nan), (10.0, math.inf), (10.0, 0.0), (math.nan, 10.0),
], ids=["missing", "NaN", "infinite", "zero", "NaN hand"])
def test_compare_refuses_bad_values(hand, simulated):
    with pytest.raises(PushPullError):
        compare(hand, simulated)


# Bench and its output

def test_bench_holds_every_pair_once_at_one_current():
    pairs = bench_pairs(BENCH.read_text())
    for cell, current in pairs:
        print(f"{cell}: {current * 1e6:g} uA")
    assert [cell for cell, _ in pairs] == [pair.name for pair in PUSH_PULLS]
    assert dict(pairs)[OUTPUT_STAGE] == pytest.approx(50e-6)


def test_bench_with_unequal_currents_fails():
    text = BENCH.read_text().replace("Ip5 cp5 0 50u", "Ip5 cp5 0 40u")
    with pytest.raises(PushPullError, match="NMOS set to"):
        bench_pairs(text)


def test_bench_without_a_current_fails():
    text = BENCH.read_text().replace("In3 0 cn3 20u\n", "")
    with pytest.raises(PushPullError, match="both currents"):
        bench_pairs(text)


@pytest.mark.parametrize("text, value", [("50u", 50e-6), ("2U", 2e-6), ("1.5e-6", 1.5e-6), (".5m", 5e-4)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["50x", "u", "1e", "5 u", ""])
def test_garbled_spice_number_fails(text):
    with pytest.raises(PushPullError):
        spice_number(text)


def test_parse_captured_output():
    print("captured ngspice output of the bench at tt, 27 C")
    gains = parse_gains(captured(), 5)
    assert gains == [42.6158, 55.9405, 18.1349, 42.8166, 37.5799]


@pytest.mark.parametrize("old, new", [
    ("gain = 18.1349", "gain = 18.13x9"),
    ("gain = 18.1349", "gain = nan"),
    ("gain = 18.1349", "gain ="),
    ("gain = 18.1349", "gain = 0"),
    ("gain = 18.1349", "gain = -18.1349"),
    ("gain = 18.1349\n", ""),
    ("gain = 18.1349", "gain = 18.1349\ngain = 18.1349"),
    ("No. of Data Rows : 1\ngain", "Error: no such vector o3\ngain"),
], ids=["garbled number", "NaN", "no value", "servo missed", "negative", "missing line", "extra line",
        "ngspice error"])
def test_garbled_output_fails(old, new):
    print(f"garbled output: {new!r}")
    text = captured()
    assert old in text
    with pytest.raises(PushPullError):
        parse_gains(text.replace(old, new, 1), 5)


def test_empty_output_fails():
    with pytest.raises(PushPullError, match="0 gains"):
        parse_gains("", 5)


def test_missing_ngspice_fails(tmp_path: Path, monkeypatch):
    print("ngspice not on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PushPullError, match="not on PATH"):
        run_bench(schematics(), tmp_path / "run")


# Simulation

def test_schematic_gains_beside_the_hand_model(tmp_path: Path):
    print("bench on the schematic at tt, 27 C")
    results = run_bench(schematics(), tmp_path)
    assert list(results) == [pair.name for pair in PUSH_PULLS]
    for cell, (current, gain) in results.items():
        print(f"{cell} at {current * 1e6:g} uA: {compare(hand_gain(by_name(cell), current), gain)}")
        assert gain > 1


def run_step(command: list[str], what: str) -> None:
    print(" ".join(command))
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        pytest.fail(f"{what} failed ({result.returncode}):\n{result.stdout}{result.stderr}")


LONG_CHANNEL = "pushpull_nw4p0l1p0f2_pw12p0l1p0f3"


@pytest.mark.parametrize("cell", [LONG_CHANNEL, OUTPUT_STAGE])
def test_extracted_pair_against_hand_gain(tmp_path: Path, cell):
    print(f"{cell} extracted, tt, 27 C")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")

    # Build and extract the cell
    run_step([sys.executable, "-m", "rapt.cli", "build", cell, "--out", "build"], "build")
    run_step(["signoff", "extract", "signoff/primitives.toml", cell], "signoff extract")
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} was not written")

    # Run the bench with the extracted cell and compare
    results = run_bench(schematics(cell) + netlist.read_text(), tmp_path)
    current, simulated = results[cell]
    comparison = compare(hand_gain(by_name(cell), current), simulated)
    print(comparison)
    comparison.require()
