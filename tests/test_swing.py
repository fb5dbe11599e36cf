# The swing bench's reading of a DC sweep

import importlib.util
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import conftest
import swing_small_signal as small_signal
from conftest import printed_figures
from swing_small_signal import ReadingError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/swing.py"
CHECKED_TEMP = 27
AGREEMENT_V = 0.010

spec = importlib.util.spec_from_file_location("swing_post", SCRIPT)
swing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(swing)


def sweep(falling: bool = False) -> np.ndarray:
    vin = np.round(np.arange(-300, 1301) * 1e-3, 6)
    return vin[::-1] if falling else vin


def tanh_transfer(vin: np.ndarray, scale_low: float, scale_high: float) -> np.ndarray:
    """Gain of -1 at 0.5 V with error tanh^2, so the error is 1 % where the output is 0.1 scale from 0.5 V."""
    scale = np.where(vin > 0.5, scale_low, scale_high)
    return 0.5 - scale * np.tanh((vin - 0.5) / scale)


def transfer_with_error(vin: np.ndarray, error) -> np.ndarray:
    """Output whose gain error over each sweep step is exactly error(middle of the step)."""
    middle = (vin[1:] + vin[:-1]) / 2
    vout = np.concatenate([[0.0], np.cumsum(-(1 - error(middle)) * np.diff(vin))])
    centre = np.argmin(np.abs(vin - 0.5))
    return vout - vout[centre] + 0.5


def write_record(folder: Path, vin: np.ndarray, vout: np.ndarray, header: str = "v-sweep v(in) v(out) v(vdd)",
                 supply=1.2) -> Path:
    supply = np.broadcast_to(supply, vin.shape)
    lines = [header] + [f"{x:.10e} {x:.10e} {y:.10e} {s:.10e}" for x, y, s in zip(vin, vout, supply)]
    path = folder / "swing.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(folder: Path | None) -> subprocess.CompletedProcess:
    return conftest.run_post(SCRIPT, folder)


def figures(result: subprocess.CompletedProcess) -> dict[str, float]:
    return printed_figures(result)


# Known transfers

@pytest.mark.parametrize("falling", [False, True], ids=["sweep up", "sweep down"])
@pytest.mark.parametrize("scale_low, scale_high", [(3.5, 5.0), (5.0, 3.5)])
def test_tanh_transfer_gives_both_ends(tmp_path, falling, scale_low, scale_high):
    print(f"tanh transfer, scales {scale_low} and {scale_high}, sweep {'down' if falling else 'up'}")
    vin = sweep(falling)
    write_record(tmp_path, vin, tanh_transfer(vin, scale_low, scale_high))
    printed = figures(run_post(tmp_path))
    print(f"  {printed}")
    assert printed["out_low_v"] == pytest.approx(0.5 - 0.1 * scale_low, abs=1e-4)
    assert printed["out_high_v"] == pytest.approx(0.5 + 0.1 * scale_high, abs=1e-4)
    assert printed["high_below_vdd_v"] == pytest.approx(1.2 - 0.5 - 0.1 * scale_high, abs=1e-4)


@pytest.mark.parametrize("supply", [1.08, 1.32])
def test_high_end_is_read_from_the_supply_of_the_record(tmp_path, supply):
    print(f"the same transfer at VDD {supply} V: only the distance below VDD moves")
    vin = sweep()
    write_record(tmp_path, vin, tanh_transfer(vin, 3.5, 5.0), supply=supply)
    printed = figures(run_post(tmp_path))
    assert printed["out_high_v"] == pytest.approx(1.0, abs=1e-4)
    assert printed["high_below_vdd_v"] == pytest.approx(supply - 1.0, abs=1e-4)


def test_supply_moving_through_the_sweep_fails(tmp_path):
    vin = sweep()
    supply = np.full(vin.shape, 1.2)
    supply[800] = 1.2 + 2e-6
    write_record(tmp_path, vin, tanh_transfer(vin, 3.5, 5.0), supply=supply)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "the supply moves" in result.stderr


def test_first_crossing_from_the_middle_wins():
    print("an error that dips back under 1 % further out does not move the end")
    vin = sweep()

    def error(x):
        return np.where((x > 0.8) & (x < 0.85), 0.02, 0.002) + np.where(x < 0.1, 0.05, 0.0)

    low, high = swing.swing_ends(vin, transfer_with_error(vin, error))
    assert low == pytest.approx(0.5 - 0.998 * 0.3, abs=1.5e-3)
    assert high == pytest.approx(0.5 + 0.998 * 0.4, abs=1.5e-3)


@pytest.mark.parametrize("peak, reached", [(0.0101, True), (0.0099, False)])
def test_error_just_past_and_just_under_one_percent(tmp_path, peak, reached):
    print(f"error rising to {peak:.2%} at the sweep's low end")
    vin = sweep()

    reach = 0.7995

    def error(x):
        return np.where(x > 0.5, 0.002 + (peak - 0.002) * ((x - 0.5) / reach) ** 2, 0.002 + 0.1 * (0.5 - x) ** 2)

    write_record(tmp_path, vin, transfer_with_error(vin, error))
    result = run_post(tmp_path)
    if reached:
        # Integrate the gain from mid-swing to where the error is 1 %
        u = reach * np.sqrt(0.008 / (peak - 0.002))
        expected = 0.5 - u + 0.002 * u + (peak - 0.002) * u ** 3 / (3 * reach ** 2)
        assert figures(result)["out_low_v"] == pytest.approx(expected, abs=1e-4)
    else:
        assert result.returncode != 0
        assert "stays under 1 %" in result.stderr and "wider" in result.stderr


@pytest.mark.parametrize("middle, passes", [(0.0099, True), (0.0101, False)])
def test_mid_swing_error_just_under_and_just_past_one_percent(tmp_path, middle, passes):
    print(f"mid-swing error {middle:.2%}")
    vin = sweep()
    write_record(tmp_path, vin, transfer_with_error(vin, lambda x: middle + 0.2 * (x - 0.5) ** 2))
    result = run_post(tmp_path)
    if passes:
        printed = figures(result)
        assert printed["out_low_v"] < 0.5 < printed["out_high_v"]
    else:
        assert result.returncode != 0
        assert "already" in result.stderr and "mid-swing" in result.stderr


def test_error_never_reaching_one_percent_on_the_high_side_fails(tmp_path):
    vin = sweep()
    write_record(tmp_path, vin, transfer_with_error(vin, lambda x: np.where(x > 0.5, 0.05 * (x - 0.5), 0.003)))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "-0.2995 V in" in result.stderr


# Missing and garbled input

def test_missing_record_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "swing.dat: no such file" in result.stderr


def test_unset_run_folder_fails():
    result = run_post(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("garble", ["0.1 0.1 abc 1.2", "0.1 0.1 1.2", "0.1 0.1 0.5 1.2 0.2", "0.1 0.1 nan 1.2", ""])
def test_garbled_line_fails(tmp_path, garble):
    vin = sweep()
    path = write_record(tmp_path, vin, tanh_transfer(vin, 3.5, 5.0))
    lines = path.read_text().splitlines()
    lines[700] = garble
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "line 701" in result.stderr


@pytest.mark.parametrize("header", ["v-sweep v(out) v(in) v(vdd)", "v-sweep v(in) v(out)", ""])
def test_wrong_columns_fail(tmp_path, header):
    vin = sweep()
    write_record(tmp_path, vin, tanh_transfer(vin, 3.5, 5.0), header)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "line 1" in result.stderr


def test_empty_record_fails(tmp_path):
    (tmp_path / "swing.dat").write_text("")
    assert run_post(tmp_path).returncode != 0


def test_input_doubling_back_fails(tmp_path):
    vin = sweep()
    vin[900] = vin[898]
    write_record(tmp_path, vin, tanh_transfer(vin, 3.5, 5.0))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "one way" in result.stderr


def test_sweep_missing_mid_swing_fails(tmp_path):
    vin = np.arange(600, 1301) * 1e-3
    write_record(tmp_path, vin, tanh_transfer(vin, 3.5, 5.0))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "does not cross" in result.stderr


# Small-signal reading

POINT = """swing point begin
output = 1.4042212980e-01
gain = 9.9041434000e-01
quadrature = 1.3903270000e-07
swing point end
"""


def fake_reader(error_low, error_high):
    """Gain at each input for an output of 1 - vin, with the given errors either side of mid-swing."""
    def gain_at(vin):
        return 1 - vin, 1 + (error_low(vin) if vin > 0.5 else error_high(vin))
    return gain_at


def test_small_signal_tanh_transfer_gives_both_ends():
    print("small-signal search on a tanh transfer, scales 3.5 and 5.0")

    def gain_at(vin):
        scale = 3.5 if vin > 0.5 else 5.0
        return 0.5 - scale * np.tanh((vin - 0.5) / scale), 1 - np.tanh((vin - 0.5) / scale) ** 2

    low, high, runs = small_signal.swing_ends(gain_at)
    assert low == pytest.approx(0.15, abs=1e-4)
    assert high == pytest.approx(1.0, abs=1e-4)
    assert runs == 3 + 2 * small_signal.STEPS


@pytest.mark.parametrize("peak, reached", [(0.0101, True), (0.0099, False)])
def test_small_signal_error_just_past_and_just_under_one_percent(peak, reached):
    print(f"small-signal search, error rising to {peak:.2%} at the input's high end")
    gain_at = fake_reader(lambda x: 0.002 + (peak - 0.002) * ((x - 0.5) / 0.8) ** 2,
                          lambda x: 0.003 + 0.1 * (0.5 - x) ** 2)
    if reached:
        crossing = 0.5 + 0.8 * np.sqrt(0.008 / (peak - 0.002))
        low, high, _ = small_signal.swing_ends(gain_at)
        assert low == pytest.approx(1 - crossing, abs=1e-5)
        assert high == pytest.approx(1 - (0.5 - np.sqrt(0.07)), abs=1e-5)
    else:
        with pytest.raises(ReadingError, match="stays under 1 % out to 1.3 V in"):
            small_signal.swing_ends(gain_at)


def test_small_signal_error_past_one_percent_at_mid_swing_fails():
    with pytest.raises(ReadingError, match="already 1.010 % at mid-swing"):
        small_signal.swing_ends(fake_reader(lambda x: 0.0101, lambda x: 0.0101))


def test_point_is_read():
    assert small_signal.parse_point(POINT) == (pytest.approx(0.1404221298), pytest.approx(0.99041434))


@pytest.mark.parametrize("old, new", [
    ("= 9.9041434000e-01", "= 9.90x1434000e-01"),
    ("= 9.9041434000e-01", "= nan"),
    ("gain = 9.9041434000e-01\n", ""),
    ("gain = 9.9041434000e-01\n", "gain = 9.9041434000e-01\ngain = 9.9041434000e-01\n"),
    ("gain = ", "Warning: gain = "),
    ("swing point end\n", ""),
    ("= 1.3903270000e-07", "= 1.0e-02"),
], ids=["garbled number", "NaN", "missing gain", "gain twice", "stray line", "no end", "quadrature"])
def test_garbled_point_fails(old, new):
    print(f"garbled point: {new.strip()!r}")
    with pytest.raises(ReadingError):
        small_signal.parse_point(POINT.replace(old, new))


def test_bench_circuit_drives_the_input_source():
    circuit = small_signal.bench_circuit(small_signal.DECK.read_text()).splitlines()
    assert "Vin in 0 dc {swing_input} ac 1" in circuit
    assert "Rload out mid 10k" in circuit
    assert not any(line.startswith(("* opamp_ab output swing", ".control", "dc ")) for line in circuit)


@pytest.mark.parametrize("deck", [
    "* title\nRin in inn 100k\n.end\n",
    "* title\nVin in 0 0.5\nVin in 0 0.6\n.end\n",
    "* title\nVin in 0 0.5\n",
], ids=["no source", "two sources", "no end"])
def test_deck_without_one_input_source_fails(deck):
    with pytest.raises(ReadingError):
        small_signal.bench_circuit(deck)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(small_signal, "NETLIST", tmp_path / "opamp_ab.spice")
    with pytest.raises(ReadingError, match="opamp_ab.spice: no such file"):
        small_signal.point_reader(CHECKED_TEMP, tmp_path)


# Bench on the op-amp

def test_bench_on_the_schematic_at_tt(tmp_path):
    print("signoff sim swing at tt, -40, 27 and 125 C")
    result = subprocess.run(["signoff", "sim", "signoff/opamp_ab.toml", "swing", "--schematic", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    runs = re.findall(r"^swing tt temp=(\S+): out_low_v=(\S+), out_high_v=(\S+), high_below_vdd_v=(\S+)$",
                      result.stdout, re.M)
    assert sorted(float(temp) for temp, _, _, _ in runs) == [-40, 27, 125], result.stdout + result.stderr
    bench = {float(temp): (float(low), float(high)) for temp, low, high, _ in runs}
    for _, _, high, below in runs:
        assert float(below) == pytest.approx(1.2 - float(high), abs=1e-4)

    # Read both ends again from operating points
    print(f"small-signal reading at tt, {CHECKED_TEMP} C")
    low, high, count = small_signal.swing_ends(small_signal.point_reader(CHECKED_TEMP, tmp_path))
    print(f"{count} operating points")
    for name, sweep, reading in [("out_low_v", bench[CHECKED_TEMP][0], low), ("out_high_v", bench[CHECKED_TEMP][1], high)]:
        print(f"{name}: bench {sweep:.5f} V, small-signal {reading:.5f} V, "
              f"difference {(sweep - reading) * 1e3:+.3f} mV")
    assert bench[CHECKED_TEMP][0] == pytest.approx(low, abs=AGREEMENT_V), "out_low_v"
    assert bench[CHECKED_TEMP][1] == pytest.approx(high, abs=AGREEMENT_V), "out_high_v"

    # Check the other temperatures loosely
    for temp in (-40, 125):
        assert 0.02 < bench[temp][0] < 0.3, f"out_low_v at {temp} C"
        assert 0.95 < bench[temp][1] < 1.18, f"out_high_v at {temp} C"
