# Droop, settling and slew from the follower's transient

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import BenchError, read_table, report  # noqa: E402

RECORD = "load_step.dat"
COLUMNS = ["time", "v(inp)", "v(out)", "i(vsense)"]

# The settling band of a load edge is this fraction of its own droop, because the output level
# barely moves with the load (its final change is well under 1 mV). An input step's band is the
# same fraction of the step.
SETTLE_FRACTION = 0.01

# A level counts as settled when its last fifth stays in the band
TAIL_FRACTION = 0.2

# A droop under 1 uV is below what the simulation resolves, so the output has missed the load
LEAST_DROOP = 1e-6

SLEW_LOW = 0.2
SLEW_HIGH = 0.8
FOLLOW_LIMIT = 0.9


@dataclass
class Edge:
    start: int
    before: float
    after: float
    end: int


def progress(text: str) -> None:
    print(f"load_step: {text}", file=sys.stderr, flush=True)


def read_record(path: Path) -> dict[str, np.ndarray]:
    """Columns of the transient record by name."""
    data = read_table(path, COLUMNS, least=10)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise BenchError(f"{path}: time does not rise through the record")
    return dict(zip(COLUMNS, data.T))


def find_edges(signal: np.ndarray) -> list[Edge]:
    """Every place where a stimulus leaves one flat level for another."""
    span = np.ptp(signal)
    if span == 0:
        return []
    moving = np.abs(np.diff(signal)) > 1e-6 * span
    edges = []
    k = 0
    while k < len(moving):
        if not moving[k]:
            k += 1
            continue
        start = k
        while k < len(moving) and moving[k]:
            k += 1
        edges.append(Edge(start, float(signal[start]), float(signal[k]), k))
    return edges


def tail_of(time: np.ndarray, first: int, last: int) -> slice:
    """The last fifth of a window, by time."""
    cut = time[last] - TAIL_FRACTION * (time[last] - time[first])
    return slice(int(np.searchsorted(time, cut)), last + 1)


def settled_level(time: np.ndarray, vout: np.ndarray, first: int, last: int, band: float, where: str) -> float:
    """Mean of the window's last fifth, which must stay within the band of it."""
    tail = vout[tail_of(time, first, last)]
    level = float(np.mean(tail))
    spread = float(np.max(np.abs(tail - level)))
    if spread > band:
        raise BenchError(f"the output never settles {where}: it still moves {spread * 1e3:.4g} mV "
                         f"at the end of the level, against a band of {band * 1e3:.4g} mV")
    return level


def load_response(time: np.ndarray, vout: np.ndarray, first: int, last: int, where: str) -> tuple[float, float]:
    """Droop (V) and settling time (s) of one load edge, from the edge's start."""
    final = float(np.mean(vout[tail_of(time, first, last)]))
    deviation = np.abs(vout[first:last + 1] - final)
    droop = float(deviation.max())
    if droop < LEAST_DROOP:
        raise BenchError(f"the output does not move with the load {where} ({droop * 1e9:.3g} nV)")
    band = SETTLE_FRACTION * droop
    settled_level(time, vout, first, last, band, where)

    # Interpolate the last exit from the band
    j = np.where(deviation > band)[0][-1]
    fraction = (deviation[j] - band) / (deviation[j] - deviation[j + 1])
    leave = time[first + j] + fraction * (time[first + j + 1] - time[first + j])
    return droop, float(leave - time[first])


def crossing(time: np.ndarray, vout: np.ndarray, first: int, last: int, level: float, rising: bool) -> float | None:
    """First time after the window's start at which the output passes a level."""
    passed = vout[first:last + 1] >= level if rising else vout[first:last + 1] <= level
    hits = np.where(passed)[0]
    if len(hits) == 0 or hits[0] == 0:
        return None
    j = first + hits[0]
    fraction = (level - vout[j - 1]) / (vout[j] - vout[j - 1])
    return float(time[j - 1] + fraction * (time[j] - time[j - 1]))


def measure(record: dict[str, np.ndarray]) -> dict[str, float]:
    time, vin, vout = record["time"], record["v(inp)"], record["v(out)"]
    loads = find_edges(record["i(vsense)"])
    steps = find_edges(vin)
    edges = sorted(loads + steps, key=lambda edge: edge.start)
    if not any(edge.after > edge.before for edge in loads) or not any(edge.after < edge.before for edge in loads):
        raise BenchError("the load current must step both up and down in the record")

    # Each edge owns the record up to the next edge
    windows = {}
    for k, edge in enumerate(edges):
        previous = edges[k - 1].start if k > 0 else 0
        last = edges[k + 1].start if k + 1 < len(edges) else len(time) - 1
        windows[edge.start] = (previous, last)

    # Load edges
    droops, settles = [], []
    for edge in loads:
        first = edge.start
        _, last = windows[first]
        where = f"after the load edge at {time[first] * 1e6:.3f} us"
        droop, settle = load_response(time, vout, first, last, where)
        progress(f"load {edge.before * 1e6:.4g} to {edge.after * 1e6:.4g} uA at {time[first] * 1e6:.3f} us: "
                 f"droop {droop * 1e3:.3f} mV, settled in {settle * 1e9:.1f} ns")
        droops.append(droop)
        settles.append(settle)

    # Largest rising input step and the step back down
    rises = [edge for edge in steps if edge.after > edge.before]
    if not rises:
        raise BenchError("the input never steps up in the record")
    rise = max(rises, key=lambda edge: edge.after - edge.before)
    tolerance = 1e-6 * np.ptp(vin)
    backs = [edge for edge in steps if edge.start > rise.start
             and abs(edge.before - rise.after) <= tolerance and abs(edge.after - rise.before) <= tolerance]
    if not backs:
        raise BenchError(f"the input never steps back from {rise.after:.4g} to {rise.before:.4g} V "
                         f"after its rise at {time[rise.start] * 1e6:.3f} us")

    slews = []
    for edge in (rise, backs[0]):
        first = edge.start
        previous, last = windows[first]
        at = f"the input step at {time[first] * 1e6:.3f} us"
        where = f"after {at}"
        step = edge.after - edge.before
        band = SETTLE_FRACTION * abs(step)
        start_level = settled_level(time, vout, previous, first, band, f"before {at}")
        end_level = settled_level(time, vout, first, last, band, where)
        swing = end_level - start_level
        if swing * step <= 0 or abs(swing) < FOLLOW_LIMIT * abs(step):
            raise BenchError(f"the output moves {swing * 1e3:.4g} mV for an input step of "
                             f"{step * 1e3:.4g} mV {where}")

        # Time between the 20 % and 80 % points
        rising = swing > 0
        low = crossing(time, vout, first, last, start_level + SLEW_LOW * swing, rising)
        high = crossing(time, vout, first, last, start_level + SLEW_HIGH * swing, rising)
        if low is None or high is None or high <= low:
            raise BenchError(f"the 20 % and 80 % points of the output are not found {where}")
        slew = (SLEW_HIGH - SLEW_LOW) * abs(swing) / (high - low)
        progress(f"input {edge.before:.4g} to {edge.after:.4g} V at {time[first] * 1e6:.3f} us: "
                 f"output {start_level:.4f} to {end_level:.4f} V, {slew / 1e6:.3f} V/us")
        slews.append(slew)

    return {"droop_mv": max(droops) * 1e3, "settle_ns": max(settles) * 1e9, "slew_v_per_us": min(slews) / 1e6}


def measure_folder(folder: Path) -> dict[str, float]:
    record = read_record(folder / RECORD)
    progress(f"{len(record['time'])} points to {record['time'][-1] * 1e6:.3f} us")
    return measure(record)


def main(argv: list[str] | None = None) -> int:
    return report("load_step", measure_folder, argv, 5)


if __name__ == "__main__":
    sys.exit(main())
