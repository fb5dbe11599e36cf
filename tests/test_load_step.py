# The load-step bench's reading of a transient

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import conftest
import follower_figures
from conftest import printed_figures
from follower_figures import FigureError, bench_edges, read_impedance, step_droop
from rapt.analysis.single_stage import within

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

# Agreement of the bench with I_tail / Cc and with the droop from Z(j w)
SLEW_TOLERANCE = 0.2
DROOP_TOLERANCE = 0.3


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


# Droop from an output impedance

SWEEP = np.logspace(1, 10, 901)


def resonance(frequencies: np.ndarray, quality: float = 3.0, series: float = 10.0,
              centre_hz: float = 60e6) -> np.ndarray:
    """Z of 5 pF with a parallel R and L, behind a series resistance."""
    s = 2j * np.pi * frequencies
    centre = 2 * np.pi * centre_hz
    return series + (s / 5e-12) / (s ** 2 + s * centre / quality + centre ** 2)


def resonance_droop(current: float, rise_time: float, quality: float = 3.0, series: float = 10.0) -> float:
    """Exact peak departure of the 60 MHz resonance's voltage after a current ramp, on a 1 ps grid."""
    centre = 2 * np.pi * 60e6
    decay = centre / (2 * quality)
    ringing = centre * np.sqrt(1 - 1 / (4 * quality ** 2))
    time = np.arange(1, 100001) * 1e-12

    # Integrate exp(-a t) sin(w t) from zero
    def primitive(t):
        return (ringing - np.exp(-decay * t) * (decay * np.sin(ringing * t) + ringing * np.cos(ringing * t))) \
            / (decay ** 2 + ringing ** 2)

    if rise_time == 0:
        voltage = current * np.exp(-decay * time) * np.sin(ringing * time) / (5e-12 * ringing)
    else:
        voltage = primitive(time) - primitive(np.maximum(time - rise_time, 0))
        voltage *= current / (5e-12 * ringing * rise_time)
        voltage -= current * series * np.maximum(1 - time / rise_time, 0)
    return float(np.max(np.abs(voltage)))


@pytest.mark.parametrize("quality", [0.7, 3.0, 10.0])
@pytest.mark.parametrize("rise_time", [0.0, 10e-9])
def test_droop_of_a_known_resonance(quality, rise_time):
    print(f"parallel resonance at 60 MHz, Q = {quality:g}, 50 uA in {rise_time * 1e9:g} ns")
    droop, _ = step_droop(SWEEP, resonance(SWEEP, quality), 50e-6, rise_time)
    exact = resonance_droop(50e-6, rise_time, quality)
    print(f"  {droop * 1e3:.4f} mV against {exact * 1e3:.4f} mV exactly")
    assert droop == pytest.approx(exact, rel=2e-3)


@pytest.mark.parametrize("ratio, agrees", [(1.29, True), (1.31, False)])
def test_droop_just_inside_and_past_the_tolerance(ratio, agrees):
    exact = resonance_droop(50e-6, 10e-9)
    droop, _ = step_droop(SWEEP, resonance(SWEEP), 50e-6, 10e-9)
    print(f"droop from Z {droop * 1e3:.4f} mV against a bench droop of {exact / ratio * 1e3:.4f} mV")
    assert within(droop, exact / ratio, DROOP_TOLERANCE) == agrees


def test_droop_still_rising_at_the_end_of_the_window_fails():
    print("resonance at 2 MHz, whose first peak comes after 100 ns")
    with pytest.raises(FigureError, match="still grows"):
        step_droop(SWEEP, resonance(SWEEP, quality=20, series=0, centre_hz=2e6), 50e-6, 10e-9)


@pytest.mark.parametrize("damage, words", [
    ("nan", "not a finite number"),
    ("short", "must cover"),
    ("backwards", "must be positive and rise"),
])
def test_droop_refuses_a_bad_sweep(damage, words):
    frequencies, impedance = SWEEP.copy(), resonance(SWEEP)
    if damage == "nan":
        impedance[400] = np.nan
    elif damage == "short":
        frequencies, impedance = frequencies[:800], impedance[:800]
    else:
        frequencies[400] = frequencies[398]
    with pytest.raises(FigureError, match=words):
        step_droop(frequencies, impedance, 50e-6, 10e-9)


def write_impedance(folder: Path, lines: list[str]) -> Path:
    path = folder / "zout.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def impedance_lines() -> list[str]:
    z = resonance(SWEEP)
    return [" frequency       zre             zim"] + [f"{f:.6e} {v.real:.6e} {v.imag:.6e}" for f, v in zip(SWEEP, z)]


def test_impedance_table_reads_back(tmp_path):
    frequencies, impedance = read_impedance(write_impedance(tmp_path, impedance_lines()))
    assert len(frequencies) == 901 and impedance[0].real == pytest.approx(10, rel=1e-4)


@pytest.mark.parametrize("garble", ["1e6 5", "1e6 5 x", "1e6 nan 0", ""])
def test_garbled_impedance_line_fails(tmp_path, garble):
    lines = impedance_lines()
    lines[300] = garble
    with pytest.raises(FigureError, match="line 301"):
        read_impedance(write_impedance(tmp_path, lines))


def test_impedance_table_without_its_columns_fails(tmp_path):
    with pytest.raises(FigureError, match="line 1"):
        read_impedance(write_impedance(tmp_path, impedance_lines()[1:]))


def test_missing_impedance_table_fails(tmp_path):
    with pytest.raises(FigureError, match="no such file"):
        read_impedance(tmp_path / "zout.dat")


# Edges that the post script prints

def test_bench_edges_read_back(tmp_path):
    droops = [12e-3, 9e-3, 10e-3, 11e-3]
    write_record(tmp_path, build(droops, [10e-9, 25e-9, 15e-9, 12e-9], 11e6, 18e6))
    loads, slews = bench_edges(run_post(tmp_path).stderr)
    print(f"  {loads}, {slews}")
    assert [before for before, _, _ in loads] == pytest.approx([0, 50e-6, 0, -50e-6])
    assert [droop for _, _, droop in loads] == pytest.approx(droops, rel=1e-3)
    assert slews["rising"] == pytest.approx(11e6, rel=1e-3)
    assert slews["falling"] == pytest.approx(18e6, rel=1e-3)


@pytest.mark.parametrize("damage, words", [
    ("garbled slew", "unparsed line"),
    ("no falling step", "no slew for the falling"),
    ("three load edges", "3 load edges"),
])
def test_bench_edges_refuse_a_damaged_report(tmp_path, damage, words):
    write_record(tmp_path, build([12e-3] * 4, [10e-9] * 4, 11e6, 18e6))
    lines = run_post(tmp_path).stderr.splitlines()
    if damage == "garbled slew":
        lines = [line.replace("V/us", "V per us") for line in lines]
    elif damage == "no falling step":
        lines = [line for line in lines if "input 0.65 to 0.1" not in line]
    else:
        lines = [line for line in lines if "uA at 1.000 us" not in line]
    with pytest.raises(FigureError, match=words):
        bench_edges("\n".join(lines))


# Bench on the op-amp

NETLIST = ROOT / "build/blocks/opamp_ab.spice"
TEMPERATURES = [-40.0, 27.0, 125.0]
BENCH_LINE = re.compile(r"^load_step tt temp=(\S+): droop_mv=(\S+), settle_ns=(\S+), slew_v_per_us=(\S+)$", re.M)

# Load step of the deck, which ramps in 10 ns
LOAD_STEP = 50e-6
LOAD_EDGE = 10e-9


@pytest.fixture(scope="module")
def bench_runs(tmp_path_factory) -> dict[float, dict]:
    """The bench at tt and each temperature, with I_tail / Cc and the droop from Z(j w) of the same follower."""
    assert NETLIST.is_file(), f"{NETLIST} is missing, so run make views first"
    print(f"signoff sim load_step at tt, {', '.join(f'{t:g}' for t in TEMPERATURES)} C")
    result = subprocess.run(["signoff", "sim", "signoff/opamp_ab.toml", "load_step", "--schematic", "--corner", "tt",
                             "--at", "temp=" + ",".join(f"{t:g}" for t in TEMPERATURES)],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    printed = {float(temp): [float(value) for value in values] for temp, *values in BENCH_LINE.findall(result.stdout)}
    assert sorted(printed) == TEMPERATURES, result.stdout + result.stderr
    found = re.search(r"runs in (\S+)$", result.stdout, re.M)
    assert found, result.stdout

    runs = {}
    for temperature in TEMPERATURES:
        print(f"  {temperature:g} C: post script again, operating point and output impedance")
        folder = ROOT / found[1] / "load_step" / f"tt_temp_{temperature}"
        assert folder.is_dir(), f"{folder} is not the run folder of {temperature:g} C"

        # Read each edge from the post script, whose figures must match what sign-off printed
        post = run_post(folder)
        again = figures(post)
        names = ["droop_mv", "settle_ns", "slew_v_per_us"]
        assert [again[name] for name in names] == pytest.approx(printed[temperature]), post.stderr
        loads, slews = bench_edges(post.stderr)

        # Run the operating point and the AC sweep
        scratch = tmp_path_factory.mktemp(f"follower{temperature:g}")
        tail = follower_figures.tail_current("tt", temperature, scratch / "op")
        frequencies, impedance = follower_figures.output_impedance("tt", temperature, scratch / "ac")
        predicted, peak = step_droop(frequencies, impedance, LOAD_STEP, LOAD_EDGE)
        droop, settle, slew = printed[temperature]
        runs[temperature] = {"droop": droop * 1e-3, "settle": settle * 1e-9, "slew": slew * 1e6, "loads": loads,
                             "slews": slews, "tail": tail, "hand_slew": follower_figures.hand_slew(tail, "tt"),
                             "predicted": predicted, "peak": peak}
    return runs


def report_slew(run: dict, edge: str) -> None:
    hand, simulated = run["hand_slew"], run["slews"][edge]
    print(f"  {edge} slew {simulated / 1e6:.3f} V/us, I_tail / Cc = {run['tail'] * 1e6:.3f} uA / "
          f"{run['tail'] / hand * 1e12:.4f} pF = {hand / 1e6:.3f} V/us ({(hand - simulated) / simulated:+.1%})")


@pytest.mark.parametrize("temperature", TEMPERATURES)
def test_bench_on_the_schematic_at_tt(bench_runs, temperature):
    run = bench_runs[temperature]
    print(f"load_step at tt, {temperature:g} C")

    # Compare the falling edge, on which the tail node holds still, with I_tail / Cc
    report_slew(run, "falling")
    assert within(run["hand_slew"], run["slews"]["falling"], SLEW_TOLERANCE), f"falling slew at {temperature:g} C"
    assert run["slew"] == pytest.approx(min(run["slews"].values()), rel=1e-4)

    # Compare the sourcing load edges with the 50 uA ramp through Z(j w) at rest
    check_droops(run, temperature, sourcing=True)
    assert run["droop"] == pytest.approx(max(droop for _, _, droop in run["loads"]), rel=1e-4)
    assert 20e-9 < run["settle"] < 1000e-9, f"settle_ns at {temperature:g} C"


def check_droops(run: dict, temperature: float, sourcing: bool) -> None:
    """Droop of each load edge of one kind against the 50 uA ramp through Z(j w) at rest."""
    edges = [edge for edge in run["loads"] if (edge[0] + edge[1] > 0) == sourcing]
    assert len(edges) == 2, f"{len(edges)} {'sourcing' if sourcing else 'sinking'} edges"
    for before, after, droop in edges:
        error = (run["predicted"] - droop) / droop
        print(f"  load {before * 1e6:.0f} to {after * 1e6:.0f} uA: droop {droop * 1e3:.3f} mV, from Z(j w) "
              f"{run['predicted'] * 1e3:.3f} mV at {run['peak'] * 1e9:.2f} ns ({error:+.1%})")
        assert within(run["predicted"], droop, DROOP_TOLERANCE), f"droop at {temperature:g} C"


SINKING_MISS = pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="listed miss: the ramp through Z(j w) at rest reads 22 to 46 % above the sinking edges' droop at "
           "-40, 27 and 125 C, because the output NMOS takes the whole 50 uA step and its gm grows with its "
           "current, which the impedance at rest does not show")


@pytest.mark.parametrize("temperature", [pytest.param(t, marks=SINKING_MISS) for t in TEMPERATURES])
def test_sinking_droop_against_impedance_at_rest(bench_runs, temperature):
    print(f"sinking load edges at tt, {temperature:g} C")
    check_droops(bench_runs[temperature], temperature, sourcing=False)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the rising edge, which the bench reports, is held back by the tail, "
                          "whose node must climb with OUT, so I_tail / Cc reads 24 to 26 % high there")
@pytest.mark.parametrize("temperature", TEMPERATURES)
def test_lesser_slew_against_tail_over_cc(bench_runs, temperature):
    run = bench_runs[temperature]
    report_slew(run, "rising")
    assert within(run["hand_slew"], run["slews"]["rising"], SLEW_TOLERANCE), f"rising slew at {temperature:g} C"
