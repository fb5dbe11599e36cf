# Operating-point reader

import math
import subprocess
from pathlib import Path

import pytest

from rapt.analysis import operating_point
from rapt.analysis.operating_point import (
    OperatingPointError,
    bench_deck,
    device_kinds,
    parse_operating_points,
    run_operating_point,
    spice_number,
)

CASES = Path(__file__).parent / "cases" / "analysis"
DEVICES = ["xm1", "x1.xm3"]


def case(name: str) -> str:
    return (CASES / name).read_text()


# Parsing captured output

def test_parse_captured_output():
    print("parsing the captured output of a PMOS and a subcircuit NMOS")
    points = parse_operating_points(case("op_two_devices.out"), DEVICES)
    pmos, nmos = points["xm1"], points["x1.xm3"]
    assert pmos.id == pytest.approx(2.559335e-05)
    assert (pmos.vgs, pmos.vds) == (pytest.approx(0.6), pytest.approx(0.6))
    assert pmos.vth == pytest.approx(0.3545237)
    assert pmos.vdsat == pytest.approx(0.2306875)
    assert pmos.gm == pytest.approx(1.913652e-04)
    assert pmos.gds == pytest.approx(1.767365e-06)
    assert pmos.gmb == pytest.approx(3.780223e-05)
    assert pmos.cgs == pytest.approx(6.914366e-14 + 5.187018e-15)
    assert pmos.cgd == pytest.approx(1.264099e-16 + 4.847755e-15)
    assert pmos.cdb == pytest.approx(2.947329e-15)
    assert nmos.id == pytest.approx(6.044185e-05)
    assert nmos.gm == pytest.approx(3.679939e-04)
    assert nmos.cgd == pytest.approx(6.866281e-17 + 1.015243e-15)


def test_missing_vdsat_reads_as_none():
    print("an output without vdss leaves vdsat empty")
    text = "\n".join(line for line in case("op_two_devices.out").splitlines() if "[vdss]" not in line)
    assert parse_operating_points(text, ["xm1"])["xm1"].vdsat is None


@pytest.mark.parametrize("old, new", [
    ("[gm] = 1.913652e-04", "[gm] = 1.9136x2e-04"),
    ("[gm] = 1.913652e-04", "[gm] = nan"),
    ("[gm] = 1.913652e-04", "[gm] ="),
    ("@n.xm1.nsg13_lv_pmos[gds]", "@n.xm1.sg13_lv_pmos[gds]"),
    ("@n.xm1.nsg13_lv_pmos[ids] = 2.559335e-05", "Warning: vector is not available"),
], ids=["garbled number", "NaN", "no value", "wrong device name", "stray line"])
def test_garbled_line_fails(old, new):
    print(f"garbled line: {new}")
    text = case("op_two_devices.out")
    assert old in text
    with pytest.raises(OperatingPointError):
        parse_operating_points(text.replace(old, new, 1), DEVICES)


def test_missing_device_fails():
    print("asking for a device that is not in the output")
    with pytest.raises(OperatingPointError, match="xm2: not in the ngspice output"):
        parse_operating_points(case("op_two_devices.out"), ["xm1", "xm2"])


def test_missing_parameter_fails():
    print("an output without gds")
    text = "\n".join(line for line in case("op_two_devices.out").splitlines() if "xm1.nsg13_lv_pmos[gds]" not in line)
    with pytest.raises(OperatingPointError, match="no gds"):
        parse_operating_points(text, ["xm1"])


@pytest.mark.parametrize("cut", ["", "end", "begin"])
def test_incomplete_output_fails(cut):
    print(f"output cut at {cut or 'the start'}")
    text = case("op_two_devices.out")
    text = text[:text.index(f"rapt operating point {cut}")] if cut else ""
    with pytest.raises(OperatingPointError):
        parse_operating_points(text, DEVICES)


def test_error_in_output_fails():
    print("captured output of a netlist with a misspelled model")
    with pytest.raises(OperatingPointError, match="unknown subckt"):
        parse_operating_points(case("op_unknown_model.out"), ["x1.xm3"])


# Reading the netlist

def test_device_kinds_follow_subcircuits():
    print("device paths through a subcircuit and a continuation line")
    kinds = device_kinds(case("op_two_devices.cir"), ["xm1", "X1.XM3"])
    assert kinds == {"xm1": "sg13_lv_pmos", "X1.XM3": "sg13_lv_nmos"}


@pytest.mark.parametrize("path, message", [
    ("xm9", "no instance xm9 in the top level"),
    ("x1.xm9", "no instance xm9 in subcircuit cell"),
    ("r1", "unknown device r element"),
    ("xm1.xm3", "not an instance of a subcircuit"),
], ids=["missing top level", "missing in subcircuit", "resistor", "device as subcircuit"])
def test_unknown_device_path_fails(path, message):
    print(f"unknown device path {path}")
    with pytest.raises(OperatingPointError, match=message):
        device_kinds(case("op_two_devices.cir"), [path])


def test_unknown_model_on_requested_device_fails():
    print("a requested device with a misspelled model")
    with pytest.raises(OperatingPointError, match="unknown device sg13_lv_pmoz"):
        device_kinds(case("op_unknown_model.cir"), ["xm1"])


def test_deck_control_lines_are_refused():
    with pytest.raises(OperatingPointError, match=".end"):
        device_kinds(case("op_two_devices.cir") + ".end\n", ["xm1"])


# Running ngspice

def test_run_matches_captured_output(tmp_path: Path):
    print("running the two-device netlist at tt, 27 C")
    points = run_operating_point(case("op_two_devices.cir"), DEVICES, "tt", 27.0, run_folder=tmp_path)
    captured = parse_operating_points(case("op_two_devices.out"), DEVICES)
    for path in DEVICES:
        for name, value in vars(captured[path]).items():
            assert getattr(points[path], name) == pytest.approx(value, rel=1e-5), f"{path} {name}"
    assert (tmp_path / ".spiceinit").is_file()
    assert "set num_threads=1" in (tmp_path / "deck.sp").read_text()
    assert "rapt operating point end" in (tmp_path / "ngspice.log").read_text()


def test_corner_and_temperature_reach_ngspice(tmp_path: Path):
    print("NMOS threshold at ss and ff, 85 C")
    slow = run_operating_point(case("op_two_devices.cir"), ["x1.xm3"], "ss", 85.0, run_folder=tmp_path / "ss")
    fast = run_operating_point(case("op_two_devices.cir"), ["x1.xm3"], "ff", 85.0, run_folder=tmp_path / "ff")
    print(f"vth ss {slow['x1.xm3'].vth:.4f} V, ff {fast['x1.xm3'].vth:.4f} V")
    assert slow["x1.xm3"].vth > fast["x1.xm3"].vth
    assert "TEMP = 85.000000" in (tmp_path / "ss" / "ngspice.log").read_text()


def test_unknown_model_in_netlist_fails(tmp_path: Path):
    print("ngspice run on a netlist with a misspelled model")
    with pytest.raises(OperatingPointError, match="exited with 1.*unknown subckt"):
        run_operating_point(case("op_unknown_model.cir"), ["x1.xm3"], run_folder=tmp_path)


def test_unknown_corner_fails(tmp_path: Path):
    with pytest.raises(OperatingPointError, match="unknown corner"):
        run_operating_point(case("op_two_devices.cir"), DEVICES, "typ", run_folder=tmp_path)


def test_missing_ngspice_fails(tmp_path: Path, monkeypatch):
    print("ngspice missing from PATH")
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(OperatingPointError, match="not on PATH"):
        run_operating_point(case("op_two_devices.cir"), DEVICES, run_folder=tmp_path / "run")


def test_missing_kit_fails(tmp_path: Path, monkeypatch):
    print("PDK_ROOT not set")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(OperatingPointError, match="PDK_ROOT"):
        run_operating_point(case("op_two_devices.cir"), DEVICES, run_folder=tmp_path)


def test_timeout_is_a_failure(tmp_path: Path, monkeypatch):
    print("ngspice running past its time-out")

    def stuck(*args, **kwargs):
        raise subprocess.TimeoutExpired(args[0], kwargs["timeout"])

    monkeypatch.setattr(operating_point.subprocess, "run", stuck)
    with pytest.raises(OperatingPointError, match="did not finish"):
        run_operating_point(case("op_two_devices.cir"), DEVICES, run_folder=tmp_path)


@pytest.mark.parametrize("text, value", [
    ("60k", 60e3), ("1meg", 1e6), ("2.5e3", 2.5e3), ("10kohm", 10e3), ("1M", 1e-3), ("50u", 50e-6),
    (".5m", 5e-4), ("1g", 1e9), ("3f", 3e-15),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["50x", "u", "1e", "5 u", "", "1kk", "2ohms"])
def test_garbled_spice_number_fails(text):
    print(f"garbled SPICE number {text!r}")
    with pytest.raises(ValueError):
        spice_number(text)


def test_bench_deck_puts_models_temperature_and_cells_after_the_title():
    deck = bench_deck("* a bench\nVdd vdd 0 {vdd}\n.end\n", ".subckt cell A\n.ends cell\n", "ss", 125.0)
    lines = deck.splitlines()
    print("\n".join(lines[:5]))
    assert lines[0] == "* a bench"
    assert lines[1].startswith(".lib ") and lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert lines[2:6] == [".temp 125.0", ".param vdd=1.2", ".subckt cell A", ".ends cell"]
    assert lines[6] == "Vdd vdd 0 {vdd}"


@pytest.mark.parametrize("bench, corner, temperature, says", [
    ("Vdd vdd 0 1.2\n", "tt", 27.0, "title line"),
    ("* a bench\n", "nokit", 27.0, "unknown corner"),
    ("* a bench\n", "tt", math.nan, "not a number"),
], ids=["no title", "unknown corner", "temperature not a number"])
def test_bench_deck_refuses_bad_input(bench, corner, temperature, says):
    with pytest.raises(OperatingPointError, match=says):
        bench_deck(bench, "", corner, temperature)
