# The supply rejection bench and its Fourier measurement

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import schematic_deck
from rapt.analysis.operating_point import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/psrr.py"

spec = importlib.util.spec_from_file_location("psrr", SCRIPT)
psrr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(psrr)

EDGE = 1e-9
SUPPLY_AMPLITUDE = 10e-3
GAINS = {"10k": 10 ** (-47.3 / 20), "1m": 10 ** (-44.4 / 20)}
AC_MAGNITUDES = {"10k": 10 ** (-47.2 / 20), "1m": 10 ** (-44.5 / 20)}


def square(time: np.ndarray, frequency: float) -> np.ndarray:
    """Unit square wave with 1 ns edges, rising at every period's start as the deck's pulse does."""
    period = 1 / frequency
    within = np.mod(time, period)
    half = period / 2
    return np.select([within < EDGE, within < half, within < half + EDGE],
                     [-1 + 2 * within / EDGE, 1.0, 1 - 2 * (within - half) / EDGE], -1.0)


def record_times(frequency: float, periods: int, aggressor: float | None = None) -> np.ndarray:
    """Steps of 1/200 period, with a point at both corners of every edge of the aggressor and one at the end."""
    end = periods / frequency
    half = 1 / (aggressor or frequency) / 2
    grid = np.arange(periods * 200) * (1 / frequency / 200)
    corners = np.arange(int(end / half) + 2) * half
    times = np.unique(np.concatenate([grid, corners, corners + EDGE]))
    return np.append(times[times < end * (1 - 1e-12)], end)


def follower_record(frequency: float, gain: float, aggressor: float | None = None,
                    amplitude: float = SUPPLY_AMPLITUDE) -> np.ndarray:
    """Supply and output of a follower whose output is the aggressor through a gain and a delay.

    The record spans the run at the frequency, and the aggressor runs at the run's frequency unless one is given.
    """
    settle, periods = next(run[2:] for run in psrr.RUNS if run[1] == frequency)
    aggressor = aggressor or frequency
    time = record_times(frequency, settle + periods, aggressor)
    supply = 1.2 + amplitude * square(time, aggressor)
    delayed = square(time - 0.137 / aggressor, aggressor)
    third = np.sin(6 * np.pi * aggressor * time)
    output = 0.5 + gain * amplitude * (delayed + 0.3 * third)
    return np.column_stack([time, output, supply])


def write_tran(path: Path, table: np.ndarray) -> None:
    lines = [" time                v(out)              v(vdd)"]
    lines += ["".join(f" {value: .12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def write_ac(path: Path, frequency: float, magnitude: float) -> None:
    path.write_text(f" frequency           out_mag\n {frequency:.12e}  {magnitude:.12e}\n")


@pytest.fixture
def records(tmp_path: Path) -> Path:
    for name, frequency, _, _ in psrr.RUNS:
        write_tran(tmp_path / f"psrr_{name}.dat", follower_record(frequency, GAINS[name]))
        write_ac(tmp_path / f"psrr_ac_{name}.dat", frequency, AC_MAGNITUDES[name])
    return tmp_path


def run_script(*arguments: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


def run_of(name: str) -> tuple[float, int, int]:
    """Frequency, settling periods and measured periods of the named run."""
    return next(entry[1:] for entry in psrr.RUNS if entry[0] == name)


def assert_refused(result: subprocess.CompletedProcess, *texts: str) -> None:
    print(result.stderr)
    assert result.returncode != 0
    for text in texts:
        assert text in result.stderr
    assert " = " not in result.stdout


def assert_reported(result: subprocess.CompletedProcess, name: str) -> None:
    print(result.stderr)
    assert result.returncode == 0, result.stderr
    printed = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    assert printed[f"psrr_{name}_db"] == pytest.approx(-20 * math.log10(GAINS[name]), abs=0.1)


def test_square_wave_through_a_known_gain():
    for name, frequency, settle, periods in psrr.RUNS:
        expected = -20 * math.log10(GAINS[name])
        rejection, supply, _ = psrr.tran_rejection_db(follower_record(frequency, GAINS[name]), frequency,
                                                      settle, periods)
        print(f"{name}: {rejection:.4f} dB, expected {expected:.4f} dB")
        assert supply == pytest.approx(4 / math.pi * SUPPLY_AMPLITUDE, rel=1e-3)
        assert rejection == pytest.approx(expected, abs=0.1)


def test_both_frequencies_are_reported(records: Path):
    result = run_script(str(records))
    assert result.returncode == 0, result.stderr
    printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    print(printed)
    assert set(printed) == {"psrr_10k_db", "psrr_1m_db", "psrr_ac_10k_db", "psrr_ac_1m_db"}
    for name in GAINS:
        assert printed[f"psrr_{name}_db"] == pytest.approx(-20 * math.log10(GAINS[name]), abs=0.1)
        assert printed[f"psrr_ac_{name}_db"] == pytest.approx(-20 * math.log10(AC_MAGNITUDES[name]), abs=1e-3)


def test_record_of_exactly_the_whole_periods_passes_and_one_sample_short_fails():
    print("200 samples a period, settling and measured periods exactly, then one sample fewer")
    _, frequency, settle, periods = psrr.RUNS[0]
    period = 1 / frequency
    time = np.arange((settle + periods) * 200 + 1) * (period / 200)
    table = np.column_stack([time, 0.5 + 1e-4 * np.sin(2 * np.pi * frequency * time), 1.2 + square(time, frequency)])
    psrr.tran_rejection_db(table, frequency, settle, periods)
    with pytest.raises(psrr.BenchError, match="short of 2 whole periods"):
        psrr.tran_rejection_db(table[:-1], frequency, settle, periods)


def test_output_fundamental_just_above_and_below_zero():
    print("an output under 1e-12 of the supply's fundamental counts as none")
    assert psrr.rejection_db(1.0, 2e-12) == pytest.approx(233.98, abs=0.01)
    with pytest.raises(psrr.BenchError, match="no fundamental"):
        psrr.rejection_db(1.0, 0.5e-12)
    with pytest.raises(psrr.BenchError, match="no fundamental"):
        psrr.rejection_db(1.0, 0.0)


def test_constant_output_fails(records: Path):
    table = psrr.read_table(records / "psrr_10k.dat", psrr.TRAN_COLUMNS)
    table[:, 1] = 0.5
    write_tran(records / "psrr_10k.dat", table)
    result = run_script(str(records))
    print(result.stderr)
    assert result.returncode != 0
    assert "no fundamental" in result.stderr


@pytest.mark.parametrize("name", ["psrr_10k.dat", "psrr_1m.dat", "psrr_ac_10k.dat", "psrr_ac_1m.dat"])
def test_missing_file_fails(records: Path, name: str):
    (records / name).unlink()
    result = run_script(str(records))
    print(result.stderr)
    assert result.returncode != 0
    assert f"{name}: no such file" in result.stderr
    assert " = " not in result.stdout


GARBLED = [
    ("letters in a number", " 1.0e-07  4.99x-01  1.21e+00", "line 40 is not 3 numbers"),
    ("a column missing", " 1.0e-07  4.99e-01", "line 40 is not 3 numbers"),
    ("not a number", " 1.0e-07  nan  1.21e+00", "line 40 holds a value that is not finite"),
    ("infinite", " 1.0e-07  4.99e-01  -inf", "line 40 holds a value that is not finite"),
]


@pytest.mark.parametrize("title, replacement, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_line_fails(records: Path, title: str, replacement: str, message: str):
    print(f"garbled record: {title}")
    path = records / "psrr_1m.dat"
    lines = path.read_text().splitlines()
    lines[39] = replacement
    path.write_text("\n".join(lines) + "\n")
    result = run_script(str(records))
    assert result.returncode != 0
    assert message in result.stderr


def test_wrong_columns_fail(records: Path):
    path = records / "psrr_10k.dat"
    path.write_text(path.read_text().replace("v(vdd)", "v(rail)", 1))
    result = run_script(str(records))
    assert result.returncode != 0
    assert "line 1 must name the columns" in result.stderr


def test_time_running_backwards_fails(records: Path):
    table = psrr.read_table(records / "psrr_10k.dat", psrr.TRAN_COLUMNS)
    table[[20, 21], 0] = table[[21, 20], 0]
    with pytest.raises(psrr.BenchError, match="runs backwards"):
        psrr.tran_rejection_db(table, 1e4, 1, 2)


def test_ac_record_at_another_frequency_fails(records: Path):
    write_ac(records / "psrr_ac_10k.dat", 1e5, AC_MAGNITUDES["10k"])
    result = run_script(str(records))
    assert result.returncode != 0
    assert "not 10000 Hz" in result.stderr


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert psrr.main([]) == 1


@pytest.mark.parametrize("name", ["10k", "1m"])
@pytest.mark.parametrize("output", ["1 uV", "flat"])
def test_flat_supply_fails(records: Path, name: str, output: str):
    print(f"{name}: v(vdd) held at 1.2 V, output {output}")
    frequency = run_of(name)[0]
    table = follower_record(frequency, GAINS[name])
    table[:, 2] = 1.2
    table[:, 1] = 0.5
    if output == "1 uV":
        table[:, 1] += 1e-6 * np.sin(2 * np.pi * frequency * table[:, 0])
    write_tran(records / f"psrr_{name}.dat", table)
    assert_refused(run_script(str(records)), f"{name} run: v(vdd) swings 0 mV", "the aggressor is missing")


@pytest.mark.parametrize("name", ["10k", "1m"])
@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_supply_swing_just_under_and_past_the_flat_limit(records: Path, name: str, factor: float):
    print(f"{name}: aggressor swing {factor} of the {psrr.FLAT_SWING * 1e3:g} mV taken as flat")
    table = follower_record(run_of(name)[0], GAINS[name], amplitude=factor * psrr.FLAT_SWING / 2)
    write_tran(records / f"psrr_{name}.dat", table)
    result = run_script(str(records))
    if factor < 1:
        assert_refused(result, f"{name} run:", "the aggressor is missing")
    else:
        assert_refused(result, f"{name} run: the supply's fundamental is")
        assert "missing" not in result.stderr


# Scale the aggressor a tenth of the tolerance either side of each end of the band
BAND_EDGES = [(1 - psrr.FUNDAMENTAL_TOLERANCE) * (1 - 1e-4), (1 - psrr.FUNDAMENTAL_TOLERANCE) * (1 + 1e-4),
              (1 + psrr.FUNDAMENTAL_TOLERANCE) * (1 - 1e-4), (1 + psrr.FUNDAMENTAL_TOLERANCE) * (1 + 1e-4)]


@pytest.mark.parametrize("name", ["10k", "1m"])
@pytest.mark.parametrize("scale, passes", list(zip(BAND_EDGES, [False, True, True, False])))
def test_supply_fundamental_just_inside_and_past_the_band(records: Path, name: str, scale: float, passes: bool):
    print(f"{name}: aggressor {scale:.6f} of 20 mV, {'inside' if passes else 'outside'} the band")
    table = follower_record(run_of(name)[0], GAINS[name], amplitude=scale * SUPPLY_AMPLITUDE)
    write_tran(records / f"psrr_{name}.dat", table)
    result = run_script(str(records))
    if passes:
        assert_reported(result, name)
    else:
        assert_refused(result, f"{name} run: the supply's fundamental is", "outside 12.71966 to 12.74513 mV")


WRONG_FREQUENCIES = [
    ("10k", 2e4, "v(vdd) runs at 20000 Hz, not 10000 Hz"),
    ("10k", 5e3, "so the aggressor's frequency is wrong (far below 10000 Hz)"),
    ("1m", 2e6, "v(vdd) runs at 2000000 Hz, not 1000000 Hz"),
    ("1m", 5e5, "v(vdd) runs at 500000 Hz, not 1000000 Hz"),
]


@pytest.mark.parametrize("name, aggressor, message", WRONG_FREQUENCIES)
def test_aggressor_at_the_wrong_frequency_fails(records: Path, name: str, aggressor: float, message: str):
    print(f"{name}: aggressor at {aggressor:g} Hz")
    table = follower_record(run_of(name)[0], GAINS[name], aggressor=aggressor)
    write_tran(records / f"psrr_{name}.dat", table)
    assert_refused(run_script(str(records)), f"{name} run:", "frequency is wrong", message)


@pytest.mark.parametrize("name", ["10k", "1m"])
@pytest.mark.parametrize("offset", [-1.01, -0.99, 0.99, 1.01])
def test_aggressor_frequency_just_inside_and_past_the_tolerance(records: Path, name: str, offset: float):
    frequency = run_of(name)[0]
    aggressor = frequency * (1 + offset * psrr.FREQUENCY_TOLERANCE)
    print(f"{name}: aggressor at {aggressor:.7g} Hz, {offset} of the tolerance off")
    write_tran(records / f"psrr_{name}.dat", follower_record(frequency, GAINS[name], aggressor=aggressor))
    result = run_script(str(records))
    if abs(offset) < 1:
        assert_reported(result, name)
        assert f"{name}: aggressor 20.0000 mV peak to peak at {aggressor:.7g} Hz" in result.stderr
    else:
        assert_refused(result, f"{name} run: v(vdd) runs at {aggressor:.7g} Hz, not {frequency:.7g} Hz, "
                       "so the aggressor's frequency is wrong")


@pytest.mark.parametrize("name", ["10k", "1m"])
@pytest.mark.parametrize("kept", ["all but the last point", "half the record"])
def test_record_cut_short_in_time_fails(records: Path, name: str, kept: str):
    print(f"{name}: record cut to {kept}")
    periods = run_of(name)[2]
    table = psrr.read_table(records / f"psrr_{name}.dat", psrr.TRAN_COLUMNS)
    table = table[:-1] if kept == "all but the last point" else table[:len(table) // 2]
    write_tran(records / f"psrr_{name}.dat", table)
    assert_refused(run_script(str(records)), f"{name} run: the record spans", f"short of {periods} whole periods")


# Keep the last line up to a cut in each column, and one short of its last digit
CUTS = [("in the time", 10), ("in v(out)", 30), ("in v(vdd)", 50), ("before the last digit", 59)]


@pytest.mark.parametrize("name", ["10k", "1m"])
@pytest.mark.parametrize("title, kept", CUTS, ids=[cut[0] for cut in CUTS])
def test_last_line_cut_part_way_fails(records: Path, name: str, title: str, kept: int):
    path = records / f"psrr_{name}.dat"
    lines = path.read_text().splitlines()
    print(f"{name}: last line cut {title}: {lines[-1][:kept]!r}")
    path.write_text("\n".join(lines[:-1] + [lines[-1][:kept]]))
    assert_refused(run_script(str(records)), f"psrr_{name}.dat: the last line ends without a newline")


def test_bench_on_the_schematic_agrees_with_ac():
    print("psrr bench on the op-amp schematic at tt, -40, 27 and 125 C")
    netlist = ROOT / "build/blocks/opamp_ab.spice"
    assert netlist.is_file(), f"{netlist} is missing, so run make views first"
    result = subprocess.run(["signoff", "sim", "signoff/opamp_ab.toml", "psrr", "--schematic", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    points = re.findall(r"^psrr tt temp=(\S+): (.*)$", result.stdout, re.M)
    assert len(points) == 3, result.stdout + result.stderr
    for temperature, text in points:
        figures = dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", text))
        print(f"  {temperature} C: {figures}")
        tran, ac = float(figures["psrr_10k_db"]), float(figures["psrr_ac_10k_db"])
        assert abs(tran - ac) < 2, f"at {temperature} C the transient gives {tran} dB and AC {ac} dB"


def test_bench_with_a_sunk_load_agrees_with_ac(tmp_path: Path):
    print("psrr bench on the op-amp schematic at ss, -40 C, 1.08 V with 100 uA sunk")
    deck = schematic_deck(ROOT / "benches/psrr.sp", "ss", -40, 1.08, {"iload_ua": "-100"})
    run_ngspice(deck, tmp_path)
    figures = psrr.measure(tmp_path)
    print(f"  square wave {figures['psrr_10k_db']:.3f} dB, AC {figures['psrr_ac_10k_db']:.3f} dB")
    assert abs(figures["psrr_10k_db"] - figures["psrr_ac_10k_db"]) < 0.5
