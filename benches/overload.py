# Recovery and reversal of the overloaded follower and inverter

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from load_step import Edge, find_edges  # noqa: E402
from records import BenchError, read_table, report  # noqa: E402

RECORD = "overload.dat"
COLUMNS = ["time", "v(inp)", "v(in)", "v(out)", "v(out_inv)"]

# The output has recovered once it stays within this fraction of the edge's output step around its
# final level, and it has reversed once it moves against the input by this fraction of the input step
# while the input holds. A kick against the input during the input's own edge is capacitive
# feedthrough, not a reversal, so it is printed as kick_mv and judged by no row.
RECOVER_FRACTION = 0.01
REVERSAL_FRACTION = 0.01

# The final level is the mean over the last tenth of the hold after a return edge, where the output
# must move less than its band
TAIL_FRACTION = 0.1
LEAST_TAIL_POINTS = 3

# A return edge must move the output at least half the input step, the right way, or the output was
# never driven and its band would be meaningless
LEAST_FOLLOW = 0.5

# A return edge ends within this fraction of the input's span of the level that the input left
RETURN_TOLERANCE = 1e-3


@dataclass
class Setup:
    name: str
    input: str
    output: str
    gain: int
    directions: list[int]
    figures: dict[int, str]


# Input edges as the deck makes them, and the figure of each return edge by its place
SETUPS = [
    Setup("follower", "v(inp)", "v(out)", 1, [1, -1], {1: "recover_follower_ns"}),
    Setup("inverter", "v(in)", "v(out_inv)", -1, [-1, 1, 1, -1], {1: "recover_from_vdd_ns", 3: "recover_from_vss_ns"}),
]


@dataclass
class Response:
    setup: str
    at: float
    before: float
    after: float
    kick: float
    against: float
    reversed: bool
    recovery: float | None = None


def progress(text: str) -> None:
    print(f"overload: {text}", file=sys.stderr, flush=True)


def read_record(path: Path) -> dict[str, np.ndarray]:
    """Columns of the transient record by name."""
    data = read_table(path, COLUMNS, least=10)

    # Allow equal times, because ngspice steps below the printed digits just after a source's corner
    backwards = np.nonzero(np.diff(data[:, 0]) < 0)[0]
    if len(backwards):
        raise BenchError(f"{path}: time runs backwards at line {backwards[0] + 3}")
    return dict(zip(COLUMNS, data.T))


def words(directions: list[int]) -> str:
    return ", ".join("up" if direction > 0 else "down" for direction in directions)


def setup_edges(setup: Setup, vin: np.ndarray, time: np.ndarray) -> list[Edge]:
    """The input's edges, which must be those of the deck, each return ending where its overload began."""
    edges = find_edges(vin)
    found = [1 if edge.after > edge.before else -1 for edge in edges]
    if found != setup.directions:
        raise BenchError(f"the {setup.name}'s input steps {words(found) or 'nowhere'}, where the deck steps it "
                         f"{words(setup.directions)}")

    # Hold each return edge to the level that the input left
    tolerance = RETURN_TOLERANCE * np.ptp(vin)
    for k in setup.figures:
        edge, start = edges[k], edges[k - 1]
        if abs(edge.after - start.before) > tolerance:
            raise BenchError(f"the {setup.name}'s input edge at {time[edge.start] * 1e6:.3f} us ends at "
                             f"{edge.after:.4g} V, not at the {start.before:.4g} V that it left at "
                             f"{time[start.start] * 1e6:.3f} us")
    return edges


def largest_against(vout: np.ndarray, first: int, last: int, sense: int) -> float:
    """Greatest move of the output against the sense of the input edge, from its level at first."""
    moved = vout[first:last + 1] - vout[first]
    return float(max(0.0, np.max(-sense * moved)))


def final_level(time: np.ndarray, vout: np.ndarray, first: int, last: int, where: str) -> tuple[float, slice]:
    """Mean by time over the last tenth of the hold, and the stretch that it covers."""
    cut = time[last] - TAIL_FRACTION * (time[last] - time[first])
    tail = slice(int(np.searchsorted(time, cut)), last + 1)
    if tail.stop - tail.start < LEAST_TAIL_POINTS or time[last] <= time[tail.start]:
        raise BenchError(f"the record holds too few points {where} to find the final level")
    level = float(np.trapezoid(vout[tail], time[tail]) / (time[last] - time[tail.start]))
    return level, tail


def recovery_time(time: np.ndarray, vin: np.ndarray, vout: np.ndarray, edge: Edge, last: int, gain: int,
                  where: str) -> tuple[float, float, float]:
    """Time (s) from the input's edge until the output stays in its band, the final level and the band."""
    first = edge.start
    level, tail = final_level(time, vout, first, last, where)
    step = level - vout[first]
    input_step = edge.after - edge.before
    if step * gain * input_step <= 0 or abs(step) < LEAST_FOLLOW * abs(input_step):
        raise BenchError(f"the output moves {step * 1e3:.4g} mV for an input step of {input_step * 1e3:.4g} mV "
                         f"{where}, so the edge does not drive it")
    band = RECOVER_FRACTION * abs(step)

    # Refuse an output still moving at the end of the hold
    drift = float(np.ptp(vout[tail]))
    if drift > band:
        raise BenchError(f"the output never recovers {where}: it still moves {drift * 1e3:.4g} mV over the last "
                         f"tenth of the hold, against a band of {band * 1e3:.4g} mV")

    # Interpolate the last exit from the band
    deviation = np.abs(vout[first:last + 1] - level)
    j = int(np.nonzero(deviation > band)[0][-1])
    fraction = (deviation[j] - band) / (deviation[j] - deviation[j + 1])
    leave = time[first + j] + fraction * (time[first + j + 1] - time[first + j])
    return float(leave - time[first]), level, band


def responses(record: dict[str, np.ndarray]) -> tuple[list[Response], dict[str, float]]:
    """Every input edge's largest move against the input, and the recovery after each return edge."""
    time = record["time"]
    found, figures = [], {}
    for setup in SETUPS:
        vin, vout = record[setup.input], record[setup.output]
        edges = setup_edges(setup, vin, time)
        for k, edge in enumerate(edges):
            first = edge.start
            last = edges[k + 1].start if k + 1 < len(edges) else len(time) - 1
            input_step = edge.after - edge.before
            at = f"{setup.name} input {edge.before:.3f} to {edge.after:.3f} V at {time[first] * 1e6:.3f} us"

            # Movement against the input during its edge, and while it holds
            sense = int(np.sign(input_step)) * setup.gain
            kick = largest_against(vout, first, edge.end, sense)
            against = largest_against(vout, edge.end, last, sense)
            response = Response(setup.name, float(time[first]), edge.before, edge.after, kick, against,
                                against > REVERSAL_FRACTION * abs(input_step))
            text = (f"{at}: output {vout[first]:.4f} V at the edge, kick against the input during the edge "
                    f"{kick * 1e3:.3f} mV, largest move against the input while it holds {against * 1e3:.3f} mV "
                    f"(limit {REVERSAL_FRACTION * abs(input_step) * 1e3:.3f} mV)")
            if response.reversed:
                text += ", reversed"

            # Recovery after a return edge
            if k in setup.figures:
                recovery, level, band = recovery_time(time, vin, vout, edge, last, setup.gain, f"after the {at}")
                response.recovery = recovery
                figures[setup.figures[k]] = recovery * 1e9
                text += f", within {band * 1e3:.3f} mV of {level:.4f} V after {recovery * 1e9:.2f} ns"
            progress(text)
            found.append(response)
    return found, figures


def measure(record: dict[str, np.ndarray]) -> dict[str, float]:
    found, figures = responses(record)
    figures["reversals"] = float(sum(response.reversed for response in found))
    figures["kick_mv"] = max(response.kick for response in found) * 1e3
    return figures


def measure_folder(folder: Path) -> dict[str, float]:
    record = read_record(folder / RECORD)
    progress(f"{len(record['time'])} points to {record['time'][-1] * 1e6:.3f} us")
    return measure(record)


def main(argv: list[str] | None = None) -> int:
    return report("overload", measure_folder, argv, 5)


if __name__ == "__main__":
    sys.exit(main())
