# The overload bench's recovery and reversal readings

import importlib.util
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import conftest
from conftest import refused, reported_figures
from rapt.analysis.operating_point import CAP_CORNERS, CORNERS, models_folder, run_ngspice
from rapt.blocks.opamp_ab import OpampAB

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/overload.py"
DECK = ROOT / "benches/overload.sp"

spec = importlib.util.spec_from_file_location("overload", SCRIPT)
overload = importlib.util.module_from_spec(spec)
spec.loader.exec_module(overload)

STEP = 0.5e-9
END = 11e-6
EDGE = 5e-9
SUPPLY = 1.2
HEADER = "time v(inp) v(in) v(out) v(out_inv)"

# Input edges and levels as the deck draws them, and the settled outputs of a drawn op-amp
FOLLOWER_EDGES = [1e-6, 3e-6]
FOLLOWER_INPUTS = [0.5, 0.9, 0.5]
FOLLOWER_OUTPUTS = [0.5002, 0.915, 0.5002]
INVERTER_EDGES = [1e-6, 3e-6, 6e-6, 8e-6]
INVERTER_INPUTS = [0.6, 0.0, 0.6, 1.2, 0.6]
INVERTER_OUTPUTS = [0.6005, 1.19, 0.6005, 0.004, 0.6005]

# Every edge by setup and place, the figure of each return edge, and its input step
EDGES = [("follower", 0), ("follower", 1), ("inverter", 0), ("inverter", 1), ("inverter", 2), ("inverter", 3)]
RETURNS = {("follower", 1): "recover_follower_ns", ("inverter", 1): "recover_from_vdd_ns",
           ("inverter", 3): "recover_from_vss_ns"}
DELAY = 20e-9
TAUS = {("follower", 1): 10e-9, ("inverter", 1): 20e-9, ("inverter", 3): 30e-9}


def stepped(time: np.ndarray, starts: list[float], levels: list[float]) -> np.ndarray:
    points = [(0.0, levels[0])]
    for start, before, after in zip(starts, levels, levels[1:]):
        points += [(start, before), (start + EDGE, after)]
    points.append((END, levels[-1]))
    return np.interp(time, *zip(*points))


def bump(x: np.ndarray) -> np.ndarray:
    """Peak of 1 at x = 1."""
    x = np.maximum(x, 0.0)
    return x * np.exp(1 - x)


def responded(time: np.ndarray, starts: list[float], levels: list[float], taus: list[float]) -> np.ndarray:
    """Output that waits DELAY after each edge, then moves to its next level with a time constant."""
    output = np.full_like(time, levels[0])
    for start, before, after, tau in zip(starts, levels, levels[1:], taus):
        late = time > start + DELAY
        output[late] = after + (before - after) * np.exp(-(time[late] - start - DELAY) / tau)
    return output


def recovery_of(tau: float) -> float:
    """Time from the edge to 1 % of the step for the drawn output."""
    return DELAY + tau * math.log(100)


def build(taus: dict | None = None) -> dict[str, np.ndarray]:
    """Record of a clean op-amp, with recovery time constants by return edge."""
    taus = TAUS | (taus or {})
    time = np.arange(int(round(END / STEP)) + 1) * STEP
    follower = [10e-9, taus[("follower", 1)]]
    inverter = [10e-9, taus[("inverter", 1)], 10e-9, taus[("inverter", 3)]]
    return {
        "time": time,
        "v(inp)": stepped(time, FOLLOWER_EDGES, FOLLOWER_INPUTS),
        "v(in)": stepped(time, INVERTER_EDGES, INVERTER_INPUTS),
        "v(out)": responded(time, FOLLOWER_EDGES, FOLLOWER_OUTPUTS, follower),
        "v(out_inv)": responded(time, INVERTER_EDGES, INVERTER_OUTPUTS, inverter),
    }


def edge_of(setup: str, place: int) -> tuple[str, float, float, int]:
    """Output column, edge time, input step and the sense in which the output should move."""
    if setup == "follower":
        return "v(out)", FOLLOWER_EDGES[place], FOLLOWER_INPUTS[place + 1] - FOLLOWER_INPUTS[place], 1
    return "v(out_inv)", INVERTER_EDGES[place], INVERTER_INPUTS[place + 1] - INVERTER_INPUTS[place], -1


def kick(record: dict, setup: str, place: int, fraction: float, during_edge: bool = False) -> None:
    """Move the output against the input by a fraction of the reversal limit, 3 ns after the input's
    edge ends, or 2 ns into the edge."""
    column, at, step, gain = edge_of(setup, place)
    height = fraction * overload.REVERSAL_FRACTION * abs(step)
    shape = bump((record["time"] - at) / 2e-9) if during_edge else bump((record["time"] - at - EDGE) / 3e-9)
    record[column] -= np.sign(step) * gain * height * shape


def write_record(folder: Path, record: dict, header: str = HEADER) -> Path:
    columns = np.column_stack([record[name] for name in overload.COLUMNS])
    path = folder / overload.RECORD
    np.savetxt(path, columns, fmt="%.12e", header=header, comments="")
    return path


def run_post(folder: Path | None) -> subprocess.CompletedProcess:
    return conftest.run_post(SCRIPT, folder)


# Known responses

@pytest.mark.parametrize("order", ["follower fastest", "follower slowest"])
def test_clean_recovery_at_known_times(tmp_path, order):
    taus = TAUS if order == "follower fastest" else {("follower", 1): 30e-9, ("inverter", 1): 10e-9,
                                                      ("inverter", 3): 20e-9}
    print(f"drawn op-amp, {order}: time constants {[f'{tau * 1e9:g} ns' for tau in taus.values()]}")
    write_record(tmp_path, build(taus))
    printed = reported_figures(run_post(tmp_path))
    assert set(printed) == {*RETURNS.values(), "reversals", "kick_mv"}
    for edge, name in RETURNS.items():
        print(f"  {name}: {printed[name]:.4f} ns, drawn {recovery_of(taus[edge]) * 1e9:.4f} ns")
        assert printed[name] == pytest.approx(recovery_of(taus[edge]) * 1e9, abs=0.05)
    assert printed["reversals"] == 0


# Reversal on each edge alone, with every other edge clean, so both orders of each setup's edges are covered
@pytest.mark.parametrize("setup, place", EDGES)
@pytest.mark.parametrize("fraction, counted", [(1.01, 1), (0.99, 0)])
def test_reversal_just_past_and_inside_the_limit(tmp_path, setup, place, fraction, counted):
    print(f"{setup} edge {place + 1}: output kicked against the input by {fraction:g} of the limit")
    record = build()
    kick(record, setup, place, fraction)
    write_record(tmp_path, record)
    result = run_post(tmp_path)
    printed = reported_figures(result)
    assert printed["reversals"] == counted
    assert result.stderr.count("reversed") == counted
    if counted:
        at = edge_of(setup, place)[1]
        assert re.search(rf"{setup} input .* at {at * 1e6:.3f} us: .*, reversed", result.stderr)
    for edge, name in RETURNS.items():
        assert printed[name] == pytest.approx(recovery_of(TAUS[edge]) * 1e9, abs=0.05)


@pytest.mark.parametrize("setup, place", EDGES)
def test_kick_during_the_edge_is_printed_and_not_a_reversal(tmp_path, setup, place):
    print(f"{setup} edge {place + 1}: output kicked against the input by twice the limit while the input moves")
    record = build()
    kick(record, setup, place, 2.0, during_edge=True)
    write_record(tmp_path, record)
    printed = reported_figures(run_post(tmp_path))
    limit = overload.REVERSAL_FRACTION * abs(edge_of(setup, place)[2])
    assert printed["reversals"] == 0
    assert printed["kick_mv"] == pytest.approx(2 * limit * 1e3, rel=0.02)


def test_reversals_on_several_edges_add_up(tmp_path):
    record = build()
    for setup, place in [("follower", 1), ("inverter", 0), ("inverter", 3)]:
        kick(record, setup, place, 3.0)
    write_record(tmp_path, record)
    assert reported_figures(run_post(tmp_path))["reversals"] == 3


def test_largest_move_against_the_input_per_edge():
    print("kicks of 1 to 6 times the limit, a different one on every edge")
    record = build()
    for number, (setup, place) in enumerate(EDGES, start=1):
        kick(record, setup, place, float(number))
    found, _ = overload.responses(record)
    for number, ((setup, place), response) in enumerate(zip(EDGES, found), start=1):
        limit = overload.REVERSAL_FRACTION * abs(edge_of(setup, place)[2])
        print(f"  {setup} edge {place + 1}: {response.against * 1e3:.4f} mV against {number * limit * 1e3:.4f} mV")
        assert response.setup == setup
        assert response.against == pytest.approx(number * limit, rel=1e-3)


# Recovery band

@pytest.mark.parametrize("edge", RETURNS)
@pytest.mark.parametrize("fraction", [0.99, 1.01])
def test_late_excursion_just_inside_and_outside_the_band(tmp_path, edge, fraction):
    name = RETURNS[edge]
    column, at, _, _ = edge_of(*edge)
    print(f"{name}: {fraction:g} of the band from 1.0 to 1.2 us after the edge")
    record = build()
    final = record[column][-1]
    step = abs(final - record[column][int(round(at / STEP))])
    plateau = (record["time"] >= at + 1e-6) & (record["time"] <= at + 1.2e-6)
    record[column][plateau] = final + fraction * overload.RECOVER_FRACTION * step
    write_record(tmp_path, record)
    printed = reported_figures(run_post(tmp_path))
    expected = recovery_of(TAUS[edge]) * 1e9 if fraction < 1 else 1200.0
    print(f"  {printed[name]:.4f} ns, expected {expected:.4f} ns")
    assert printed[name] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("fraction", [0.99, 1.01])
def test_drift_at_the_end_of_the_hold_just_inside_and_past_the_band(tmp_path, fraction):
    print(f"inverter output drifts {fraction:g} of the band over the last tenth of the hold after VSS")
    record = build()
    time, output = record["time"], record["v(out_inv)"]
    step = abs(INVERTER_OUTPUTS[4] - INVERTER_OUTPUTS[3])
    tail = time >= END - overload.TAIL_FRACTION * (END - INVERTER_EDGES[3])
    output[tail] += fraction * overload.RECOVER_FRACTION * step * (time[tail] - time[tail][0]) / (END - time[tail][0])
    write_record(tmp_path, record)
    result = run_post(tmp_path)
    if fraction < 1:
        # The final level sits half the drift above the drawn level, which moves the band's near side closer
        band = overload.RECOVER_FRACTION
        shift = fraction * band / 2
        expected = DELAY - TAUS[("inverter", 3)] * math.log(band - (1 - band) * shift)
        assert reported_figures(result)["recover_from_vss_ns"] == pytest.approx(expected * 1e9, abs=0.05)
    else:
        assert refused(result, "never recovers after the inverter input 1.200 to 0.600 V at 8.000 us: it still moves")


def test_output_still_moving_at_the_end_of_the_hold_fails(tmp_path):
    record = build({("inverter", 3): 1e-6})
    write_record(tmp_path, record)
    assert refused(run_post(tmp_path), "never recovers after the inverter input 1.200 to 0.600 V at 8.000 us")


def test_record_cut_short_in_the_last_hold_fails(tmp_path):
    record = build()
    keep = record["time"] <= 8.1e-6
    write_record(tmp_path, {name: values[keep] for name, values in record.items()})
    assert refused(run_post(tmp_path), "never recovers after the inverter input 1.200 to 0.600 V at 8.000 us")


@pytest.mark.parametrize("follow, passes", [(0.51, True), (0.49, False)])
def test_return_just_inside_and_past_driving_the_output(tmp_path, follow, passes):
    print(f"follower output falls {follow:g} of the input step after the return edge")
    levels = [0.5002, 0.915, 0.915 - follow * 0.4]
    record = build()
    record["v(out)"] = responded(record["time"], FOLLOWER_EDGES, levels, [10e-9, 10e-9])
    write_record(tmp_path, record)
    result = run_post(tmp_path)
    if passes:
        assert reported_figures(result)["recover_follower_ns"] == pytest.approx(recovery_of(10e-9) * 1e9, abs=0.05)
    else:
        assert refused(result, "so the edge does not drive it")


def test_output_stuck_at_the_rail_fails(tmp_path):
    record = build()
    record["v(out_inv)"][record["time"] > 6.1e-6] = 0.004
    write_record(tmp_path, record)
    assert refused(run_post(tmp_path), "the output moves")


# Records without the deck's edges

def test_follower_that_never_returns_fails(tmp_path):
    record = build()
    record["v(inp)"][record["time"] > 1.1e-6] = 0.9
    write_record(tmp_path, record)
    assert refused(run_post(tmp_path), "the follower's input steps up, where the deck steps it up, down")


def test_inverter_without_the_low_rail_fails(tmp_path):
    record = build()
    record["v(in)"][record["time"] > 5e-6] = 0.6
    write_record(tmp_path, record)
    assert refused(run_post(tmp_path), "the inverter's input steps down, up, where the deck steps it down, up, up, down")


def test_inverter_driven_to_the_rails_in_the_other_order_fails(tmp_path):
    record = build()
    record["v(in)"] = SUPPLY - record["v(in)"]
    write_record(tmp_path, record)
    assert refused(run_post(tmp_path), "the inverter's input steps up, down, down, up")


def test_flat_input_fails(tmp_path):
    record = build()
    record["v(inp)"][:] = 0.5
    write_record(tmp_path, record)
    assert refused(run_post(tmp_path), "the follower's input steps nowhere")


def test_return_to_another_level_fails(tmp_path):
    record = build()
    record["v(inp)"] = stepped(record["time"], FOLLOWER_EDGES, [0.5, 0.9, 0.45])
    write_record(tmp_path, record)
    assert refused(run_post(tmp_path), "edge at 3.000 us ends at 0.45 V, not at the 0.5 V that it left at 1.000 us")


@pytest.mark.parametrize("fraction, passes", [(0.99, True), (1.01, False)])
def test_return_just_inside_and_past_the_level_it_left(tmp_path, fraction, passes):
    miss = fraction * overload.RETURN_TOLERANCE * (0.9 - 0.5)
    print(f"follower input returns {miss * 1e3:.4f} mV above 0.5 V")
    record = build()
    record["v(inp)"] = stepped(record["time"], FOLLOWER_EDGES, [0.5, 0.9, 0.5 + miss])
    write_record(tmp_path, record)
    result = run_post(tmp_path)
    if passes:
        assert reported_figures(result)["recover_follower_ns"] == pytest.approx(recovery_of(10e-9) * 1e9, abs=0.05)
    else:
        assert refused(result, "edge at 3.000 us ends at 0.5004 V, not at the 0.5 V that it left")


def test_too_few_points_at_the_end_of_the_hold_fail(tmp_path):
    print("no point between 8.5 us and the last at 11 us")
    record = build()
    keep = (record["time"] <= 8.5e-6) | (record["time"] >= END)
    write_record(tmp_path, {name: values[keep] for name, values in record.items()})
    assert refused(run_post(tmp_path), "too few points after the follower input 0.900 to 0.500 V at 3.000 us")


# Missing and garbled input

def test_missing_record_fails(tmp_path):
    assert refused(run_post(tmp_path), "overload.dat: no such file")


def test_unset_run_folder_fails():
    assert refused(run_post(None), "SIGNOFF_DIR")


@pytest.mark.parametrize("garble", ["1e-6 0.5 0.6 0.5", "1e-6 0.5 0.6 0.5 x", "1e-6 0.5 0.6 nan 0.6", ""])
def test_garbled_line_fails(tmp_path, garble):
    path = write_record(tmp_path, build())
    lines = path.read_text().splitlines()
    lines[5000] = garble
    path.write_text("\n".join(lines) + "\n")
    assert refused(run_post(tmp_path), "line 5001")


def test_last_line_cut_part_way_fails(tmp_path):
    path = write_record(tmp_path, build())
    path.write_text(path.read_text()[:-30])
    assert refused(run_post(tmp_path), "the last line ends without a newline")


def test_wrong_columns_fail(tmp_path):
    write_record(tmp_path, build(), header="time v(inp) v(in) v(out_inv) v(out)")
    assert refused(run_post(tmp_path), "line 1 must name the columns")


def test_time_running_backwards_fails(tmp_path):
    record = build()
    record["time"][3000] = record["time"][2998]
    write_record(tmp_path, record)
    assert refused(run_post(tmp_path), "time runs backwards at line 3002")


def test_repeated_time_passes(tmp_path):
    print("ngspice prints steps below its digits after a corner as equal times")
    record = build()
    k = int(round(FOLLOWER_EDGES[1] / STEP))
    record["time"][k + 1] = record["time"][k]
    write_record(tmp_path, record)
    assert reported_figures(run_post(tmp_path))["recover_follower_ns"] == pytest.approx(recovery_of(10e-9) * 1e9, abs=0.05)


# The deck on the schematic

# Output, edge, end of its hold and the sense in which the output moves, for every edge of the deck
DECK_EDGES = [("out", 1e-6, 3e-6, 1), ("out", 3e-6, 11e-6, -1), ("out_inv", 1e-6, 3e-6, 1),
              ("out_inv", 3e-6, 6e-6, -1), ("out_inv", 6e-6, 8e-6, -1), ("out_inv", 8e-6, 11e-6, 1)]
DECK_RETURNS = {1: "recover_follower_ns", 3: "recover_from_vdd_ns", 5: "recover_from_vss_ns"}
MEASURED = re.compile(r"^(meas_\w+) = (\S+)$", re.M)


def meas_lines() -> list[str]:
    """ngspice measures of each edge's largest move against the input, and of each return's last entry into its band."""
    lines = []
    for k, (output, at, until, sense) in enumerate(DECK_EDGES):
        extreme = "min" if sense > 0 else "max"
        held = at + EDGE
        # meas leaves out a point that lies exactly at its end, so the kick's window runs 1 ps past the
        # input's corner, which the record holds as a point of its own
        lines += [f"meas tran edge{k} find v({output}) at={at}",
                  f"meas tran kick{k} {extreme} v({output}) from={at} to={held + 1e-12}",
                  f"let kicked{k} = ({-sense}) * (kick{k} - edge{k})",
                  f'echo "meas_kick{k} = $&kicked{k}"',
                  f"meas tran held{k} find v({output}) at={held}",
                  f"meas tran extreme{k} {extreme} v({output}) from={held} to={until}",
                  f"let against{k} = ({-sense}) * (extreme{k} - held{k})",
                  f'echo "meas_against{k} = $&against{k}"']
        if k in DECK_RETURNS:
            tail = until - overload.TAIL_FRACTION * (until - at)
            lines += [f"meas tran final{k} avg v({output}) from={tail} to={until}",
                      f"let line{k} = final{k} - ({sense}) * {overload.RECOVER_FRACTION} * abs(final{k} - edge{k})",
                      f"meas tran enter{k} when v({output})=$&line{k} cross=LAST from={at} to={until}",
                      f"let recovery{k} = (enter{k} - {at}) * 1e9",
                      f'echo "meas_recovery{k} = $&recovery{k}"']
    return lines


def test_deck_on_the_schematic_agrees_with_meas(tmp_path):
    print("overload deck on the op-amp schematic at tt, 27 C, 1.2 V, with ngspice measures added")
    body = DECK.read_text().splitlines()
    header = [f".lib {models_folder() / 'cornerMOSlv.lib'} {CORNERS['tt']}",
              f".lib {models_folder() / 'cornerCAP.lib'} {CAP_CORNERS['tt']}",
              ".temp 27", f".param vdd={SUPPLY}", OpampAB().subckt()]
    end = body.index(".endc")
    deck = "\n".join([body[0], *header, *body[1:end], *meas_lines(), *body[end:]]) + "\n"
    measured = {name: float(value) for name, value in MEASURED.findall(run_ngspice(deck, tmp_path))}
    assert len(measured) == 2 * len(DECK_EDGES) + len(DECK_RETURNS), measured

    # Figures of the post script
    printed = reported_figures(run_post(tmp_path))
    assert set(printed) == {*DECK_RETURNS.values(), "reversals", "kick_mv"}
    assert printed["reversals"] == int(printed["reversals"]) >= 0
    for k, name in DECK_RETURNS.items():
        print(f"  {name}: post script {printed[name]:.3f} ns, meas {measured[f'meas_recovery{k}']:.3f} ns")
        assert printed[name] > 0
        assert printed[name] == pytest.approx(measured[f"meas_recovery{k}"], abs=0.5)

    # Largest move against the input of each edge
    found, _ = overload.responses(overload.read_record(tmp_path / overload.RECORD))
    for k, response in enumerate(found):
        print(f"  {response.setup} edge at {response.at * 1e6:.3f} us: post script {response.against * 1e3:.4f} mV "
              f"against the input, meas {measured[f'meas_against{k}'] * 1e3:.4f} mV")
        assert response.against == pytest.approx(max(0.0, measured[f"meas_against{k}"]), abs=1e-5)
        print(f"    kick during the edge: post script {response.kick * 1e3:.4f} mV, "
              f"meas {measured[f'meas_kick{k}'] * 1e3:.4f} mV")
        assert response.kick == pytest.approx(max(0.0, measured[f"meas_kick{k}"]), abs=1e-4)
    assert printed["reversals"] == sum(response.reversed for response in found)
