# Start-up times of the follower from the supply ramp and the bias step

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import BenchError, read_table, report  # noqa: E402

RAMP_RECORD = "startup_ramp.dat"
RAMP_COLUMNS = ["time", "v(vdd)", "v(inp)", "v(out)"]
BIAS_RECORD = "startup_bias.dat"
BIAS_COLUMNS = ["time", "v(inp)", "v(out)", "@ibias[current]"]

# OUT is settled within 5 mV of INP
BAND = 5e-3

# Deadlines of the two rows, from the start of the VDD ramp and from the start of the IBIAS step
RAMP_DEADLINE = 5e-6
BIAS_DEADLINE = 2e-6

# Require each record to run 2 us past its deadline, so that OUT is seen to stay in its band
# after the time that the row judges
HOLD = 2e-6

# Take VDD or IBIAS as off below 1 % of its final level
OFF_FRACTION = 0.01


def progress(text: str) -> None:
    print(f"startup: {text}", file=sys.stderr, flush=True)


def read_record(path: Path, columns: list[str]) -> np.ndarray:
    table = read_table(path, columns, least=2)
    if not np.all(np.diff(table[:, 0]) > 0):
        raise BenchError(f"{path}: time does not rise through the record")
    return table


def settling_time(time: np.ndarray, error: np.ndarray, start: float, deadline: float, run: str) -> float:
    """Time from the start at which OUT last enters the band and stays in it to the end."""
    needed = start + deadline + HOLD
    if time[-1] < needed:
        raise BenchError(f"the {run} record ends at {time[-1] * 1e6:.4f} us, short of {needed * 1e6:.4f} us, "
                         f"{HOLD * 1e6:g} us past the deadline of {deadline * 1e6:g} us")

    # Refuse a record that ends with OUT outside the band
    outside = np.abs(error) > BAND
    if outside[-1]:
        after = time >= start
        if np.all(outside[after]):
            raise BenchError(f"OUT never enters its band of {BAND * 1e3:g} mV in the {run} record, and ends "
                             f"{error[-1] * 1e3:+.4g} mV from INP")
        inside = np.nonzero(~outside)[0][-1]
        raise BenchError(f"OUT leaves its band of {BAND * 1e3:g} mV at {time[inside + 1] * 1e6:.4f} us in the "
                         f"{run} record and never comes back, ending {error[-1] * 1e3:+.4g} mV from INP")

    # Interpolate the last entry on the side that OUT came from
    exits = np.nonzero(outside)[0]
    if len(exits) == 0:
        progress(f"{run}: OUT stays in its band through the whole record")
        return 0.0
    j = exits[-1]
    edge = BAND if error[j] > 0 else -BAND
    entry = time[j] + (error[j] - edge) / (error[j] - error[j + 1]) * (time[j + 1] - time[j])
    if entry <= start:
        progress(f"{run}: OUT enters its band at {entry * 1e6:.4f} us, before the start, and stays in it")
        return 0.0
    progress(f"{run}: OUT last enters its band at {entry * 1e6:.4f} us, from "
             f"{'above' if edge > 0 else 'below'}, and ends {error[-1] * 1e3:+.4f} mV from INP")
    return float(entry - start)


def ramp_startup(table: np.ndarray) -> float:
    """Start-up time from the start of the VDD ramp, which the deck puts at time 0."""
    time, supply = table[:, 0], table[:, 1]
    final = supply[-1]
    if final <= 0:
        raise BenchError(f"VDD ends at {final:.4g} V in the ramp record")
    if supply[0] > OFF_FRACTION * final:
        raise BenchError(f"VDD is {supply[0]:.4g} V at the start of the ramp record, at {time[0] * 1e6:.4f} us, "
                         f"so the record does not start from VDD off")
    reached = time[np.nonzero(supply >= (1 - OFF_FRACTION) * final)[0][0]]
    progress(f"ramp: VDD from {supply[0]:.4g} V to {final:.4g} V, 99 % reached at {reached * 1e6:.4f} us")
    return settling_time(time, table[:, 3] - table[:, 2], 0.0, RAMP_DEADLINE, "ramp")


def bias_startup(table: np.ndarray) -> float:
    """Start-up time from the start of the IBIAS step, the last point at which IBIAS is still off."""
    time, current = table[:, 0], table[:, 3]
    final = current[-1]
    if final <= 0:
        raise BenchError(f"IBIAS ends at {final * 1e6:.4g} uA in the bias record")
    on = current > OFF_FRACTION * final
    if on[0]:
        raise BenchError(f"IBIAS is {current[0] * 1e6:.4g} uA at the start of the bias record, so there is no step")
    first = int(np.argmax(on))
    if not np.all(on[first:]):
        raise BenchError(f"IBIAS falls back under {OFF_FRACTION:.0%} of its final {final * 1e6:.4g} uA after "
                         f"coming on at {time[first] * 1e6:.4f} us")
    start = time[first - 1]
    progress(f"bias: IBIAS steps from {current[0] * 1e6:.4g} to {final * 1e6:.4g} uA at {start * 1e6:.4f} us")
    return settling_time(time, table[:, 2] - table[:, 1], start, BIAS_DEADLINE, "bias")


def measure(folder: Path) -> dict[str, float]:
    ramp = read_record(folder / RAMP_RECORD, RAMP_COLUMNS)
    progress(f"ramp: {len(ramp)} points to {ramp[-1, 0] * 1e6:.4f} us")
    startup = ramp_startup(ramp)

    bias = read_record(folder / BIAS_RECORD, BIAS_COLUMNS)
    progress(f"bias: {len(bias)} points to {bias[-1, 0] * 1e6:.4f} us")
    return {"startup_us": startup * 1e6, "bias_startup_us": bias_startup(bias) * 1e6}


def main(argv: list[str] | None = None) -> int:
    return report("startup", measure, argv, 6)


if __name__ == "__main__":
    sys.exit(main())
