# The load-step bench's reading of a transient

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import conftest
from conftest import printed_figures

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/load_step.py"

STEP = 0.5e-9
END = 15e-6
LOAD_STARTS = [1e-6, 3e-6, 5e-6, 7e-6]
LOAD_LEVELS = [0.0, 50e-6, 0.0, -50e-6, 0.0]
INPUT_STARTS = [9e-6, 11e-6, 13e-6]
INPUT_LEVELS = [0.5, 0.1, 0.65, 0.1]
OFFSET = -0.6e-3
RESISTANCE = 10.0


def stepped(time: np.ndarray, starts: list[float], levels: list[float], edge: float) -> np.ndarray:
    points = [(0.0, levels[0])]
    for start, before, after in zip(starts, levels, levels[1:]):
        points += [(start, before), (start + edge, after)]
    points.append((END, levels[-1]))
    return np.interp(time, *zip(*points))


def bump(x: np.ndarray) -> np.ndarray:
    """Peak of 1 at x = 1."""
    return np.where(x > 0, x * np.exp(1 - x), 0.0)


def settle_of_bump() -> float:
    """The x beyond the peak where the bump falls to 1 %."""
    low, high = 1.0, 30.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if middle * np.exp(1 - middle) > 0.01 else (low, middle)
    return low


def build(droops, delays, rise_slew, fall_slew, follow=1.0, pre_slew=1e6, resistance=RESISTANCE):
    """Record with a bump of known height and width at each load edge and straight ramps on the input steps."""
    time = np.arange(int(round(END / STEP)) + 1) * STEP
    load = stepped(time, LOAD_STARTS, LOAD_LEVELS, 10e-9)
    vin = stepped(time, INPUT_STARTS, INPUT_LEVELS, 1e-9)

    # Follower with 10 Ohm out, and a bump against each load change
    vout = 0.5 + OFFSET - resistance * load
    for start, before, after, droop, delay in zip(LOAD_STARTS, LOAD_LEVELS, LOAD_LEVELS[1:], droops, delays):
        vout -= np.sign(after - before) * droop * bump((time - start) / delay)

    # Ramp the output after each input step
    levels = [0.5 + OFFSET + follow * (level - 0.5) for level in INPUT_LEVELS]
    for start, before, after, slew in zip(INPUT_STARTS, levels, levels[1:], [pre_slew, rise_slew, fall_slew]):
        late = time >= start
        moved = np.minimum(slew * np.maximum(time[late] - start - 5e-9, 0), abs(after - before))
        vout[late] = before + np.sign(after - before) * moved
    return {"time": time, "v(inp)": vin, "v(out)": vout, "i(vsense)": load}


def write_record(folder: Path, record: dict, header: str = "time v(inp) v(out) i(vsense)") -> Path:
    columns = np.column_stack([record[name] for name in ("time", "v(inp)", "v(out)", "i(vsense)")])
    path = folder / "load_step.dat"
    np.savetxt(path, columns, fmt="%.12e", header=header, comments="")
    return path


def run_post(folder: Path | None) -> subprocess.CompletedProcess:
    return conftest.run_post(SCRIPT, folder)


def figures(result: subprocess.CompletedProcess) -> dict[str, float]:
    return printed_figures(result)


def fails(result: subprocess.CompletedProcess, words: str) -> bool:
    print(f"  {result.stderr.strip().splitlines()[-1] if result.stderr.strip() else '(no message)'}")
    return result.returncode != 0 and words in result.stderr


# Known responses

CASES = {
    "worst droop first, slow rise": ([12e-3, 9e-3, 10e-3, 11e-3], [10e-9, 25e-9, 15e-9, 12e-9], 11e6, 18e6),
    "worst droop last, slow fall": ([9e-3, 11e-3, 10e-3, 12.5e-3], [22e-9, 10e-9, 15e-9, 12e-9], 18e6, 11e6),
    "worst on the sinking edges": ([9e-3, 10e-3, 13e-3, 11e-3], [10e-9, 12e-9, 15e-9, 30e-9], 14e6, 13e6),
}


@pytest.mark.parametrize("case", CASES.keys())
def test_known_response(tmp_path, case):
    print(f"synthetic follower: {case}")
    droops, delays, rise, fall = CASES[case]
    write_record(tmp_path, build(droops, delays, rise, fall))
    printed = figures(run_post(tmp_path))
    print(f"  {printed}")
    assert printed["droop_mv"] == pytest.approx(max(droops) * 1e3, rel=1e-3)
    assert printed["settle_ns"] == pytest.approx(max(delays) * settle_of_bump() * 1e9, rel=2e-3)
    assert printed["slew_v_per_us"] == pytest.approx(min(rise, fall) / 1e6, rel=1e-3)


def test_slow_first_input_move_is_not_the_step(tmp_path):
    print("the move from 0.5 V down to the step's base is slower than the step and is left out")
    write_record(tmp_path, build([12e-3] * 4, [10e-9] * 4, 11e6, 18e6, pre_slew=0.5e6))
    assert figures(run_post(tmp_path))["slew_v_per_us"] == pytest.approx(11, rel=1e-3)


@pytest.mark.parametrize("ripple, settles", [(0.0099, True), (0.0101, False)])
def test_ripple_just_inside_and_past_the_band(tmp_path, ripple, settles):
    print(f"ripple of {ripple:.2%} of the droop at the end of the second load level")
    record = build([12e-3] * 4, [10e-9] * 4, 11e6, 18e6)
    time = record["time"]
    late = np.where((time >= 4.5e-6) & (time < 5e-6))[0]
    record["v(out)"][late] += ripple * 12e-3 * np.where(late % 2 == 0, 1, -1)
    write_record(tmp_path, record)
    result = run_post(tmp_path)
    if settles:
        assert figures(result)["settle_ns"] == pytest.approx(10 * settle_of_bump(), rel=2e-3)
    else:
        assert fails(result, "never settles after the load edge at 3.000 us")


@pytest.mark.parametrize("follow, passes", [(0.91, True), (0.89, False)])
def test_output_just_inside_and_past_following_the_step(tmp_path, follow, passes):
    print(f"output moves {follow:.0%} of the input step")
    write_record(tmp_path, build([12e-3] * 4, [10e-9] * 4, 11e6, 18e6, follow=follow))
    result = run_post(tmp_path)
    if passes:
        assert figures(result)["slew_v_per_us"] == pytest.approx(11, rel=1e-3)
    else:
        assert fails(result, "the output moves")


def test_output_still_ramping_at_the_end_fails(tmp_path):
    write_record(tmp_path, build([12e-3] * 4, [10e-9] * 4, 11e6, 0.2e6))
    assert fails(run_post(tmp_path), "never settles after the input step at 13.000 us")


def test_output_drifting_after_a_load_edge_fails(tmp_path):
    record = build([12e-3] * 4, [10e-9] * 4, 11e6, 18e6)
    time = record["time"]
    level = (time >= 1e-6) & (time < 3e-6)
    record["v(out)"][level] -= 5e-3 * (time[level] - 1e-6) / 2e-6
    write_record(tmp_path, record)
    assert fails(run_post(tmp_path), "never settles after the load edge at 1.000 us")


@pytest.mark.parametrize("droop, passes", [(1.1e-6, True), (0.9e-6, False)])
def test_droop_just_past_and_under_the_least(tmp_path, droop, passes):
    print(f"droop of {droop * 1e9:.0f} nV with no load regulation")
    write_record(tmp_path, build([droop] * 4, [10e-9] * 4, 11e6, 18e6, resistance=0.0))
    result = run_post(tmp_path)
    if passes:
        assert figures(result)["droop_mv"] == pytest.approx(droop * 1e3, rel=1e-3)
    else:
        assert fails(result, "does not move with the load after the load edge at 1.000 us")


def test_output_deaf_to_the_load_fails(tmp_path):
    record = build([12e-3] * 4, [10e-9] * 4, 11e6, 18e6)
    record["v(out)"][record["time"] < 9e-6] = 0.5 + OFFSET
    write_record(tmp_path, record)
    assert fails(run_post(tmp_path), "does not move with the load after the load edge at 1.000 us")


def test_record_without_the_step_back_fails(tmp_path):
    record = build([12e-3] * 4, [10e-9] * 4, 11e6, 18e6)
    keep = record["time"] < 12.9e-6
    write_record(tmp_path, {name: values[keep] for name, values in record.items()})
    assert fails(run_post(tmp_path), "never steps back from 0.65 to 0.1 V")


def test_record_without_an_input_rise_fails(tmp_path):
    record = build([12e-3] * 4, [10e-9] * 4, 11e6, 18e6)
    keep = record["time"] < 10.9e-6
    write_record(tmp_path, {name: values[keep] for name, values in record.items()})
    assert fails(run_post(tmp_path), "never steps up")


def test_load_stepping_one_way_only_fails(tmp_path):
    record = build([12e-3] * 4, [10e-9] * 4, 11e6, 18e6)
    record["i(vsense)"] = np.where(record["time"] > 1e-6, 50e-6, 0.0)
    write_record(tmp_path, record)
    assert fails(run_post(tmp_path), "load current must step both up and down")


# Missing and garbled input

def test_missing_record_fails(tmp_path):
    assert fails(run_post(tmp_path), "load_step.dat: no such file")


def test_unset_run_folder_fails():
    assert fails(run_post(None), "SIGNOFF_DIR")


@pytest.mark.parametrize("garble", ["1e-6 0.5 0.5", "1e-6 0.5 0.5 x", "1e-6 0.5 inf 0", ""])
def test_garbled_line_fails(tmp_path, garble):
    path = write_record(tmp_path, build([12e-3] * 4, [10e-9] * 4, 11e6, 18e6))
    lines = path.read_text().splitlines()
    lines[5000] = garble
    path.write_text("\n".join(lines) + "\n")
    assert fails(run_post(tmp_path), "line 5001")


def test_wrong_columns_fail(tmp_path):
    write_record(tmp_path, build([12e-3] * 4, [10e-9] * 4, 11e6, 18e6), header="time v(out) v(inp) i(vsense)")
    assert fails(run_post(tmp_path), "line 1")


def test_time_running_backwards_fails(tmp_path):
    record = build([12e-3] * 4, [10e-9] * 4, 11e6, 18e6)
    record["time"][3000] = record["time"][2998]
    write_record(tmp_path, record)
    assert fails(run_post(tmp_path), "time does not rise")


# Bench on the op-amp

def test_bench_on_the_schematic_at_tt():
    print("signoff sim load_step at tt, -40, 27 and 125 C")
    result = subprocess.run(["signoff", "sim", "signoff/opamp_ab.toml", "load_step", "--schematic", "--corner", "tt",
                             "--at", "temp=-40,27,125"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    runs = re.findall(r"^load_step tt temp=(\S+): droop_mv=(\S+), settle_ns=(\S+), slew_v_per_us=(\S+)$",
                      result.stdout, re.M)
    assert sorted(float(run[0]) for run in runs) == [-40, 27, 125], result.stdout + result.stderr
    for temp, droop, settle, slew in runs:
        assert 3 < float(droop) < 40, f"droop_mv at {temp} C"
        assert 20 < float(settle) < 1000, f"settle_ns at {temp} C"
        assert 3 < float(slew) < 40, f"slew_v_per_us at {temp} C"
