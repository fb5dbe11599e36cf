# Output swing from the inverting sweep
# The high end is also printed as its distance below VDD, because the swing rows are read from each
# rail at another supply (0.15 V above VSS, 0.15 V below VDD).

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import BenchError, read_table, report  # noqa: E402

RECORD = "swing.dat"
COLUMNS = ["v-sweep", "v(in)", "v(out)", "v(vdd)"]
SUPPLY_TOLERANCE_V = 1e-6
MID_INPUT = 0.5
ERROR_LIMIT = 0.01


def progress(text: str) -> None:
    print(f"swing: {text}", file=sys.stderr, flush=True)


def read_record(path: Path) -> tuple[np.ndarray, np.ndarray, float]:
    """Input and output voltages of the sweep, in the order the deck wrote them, and the supply."""
    data = read_table(path, COLUMNS, least=3)
    steps = np.diff(data[:, 1])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise BenchError(f"{path}: the input does not move one way through the sweep")
    supply = data[:, 3]
    if np.ptp(supply) > SUPPLY_TOLERANCE_V:
        raise BenchError(f"{path}: the supply moves from {supply.min():.6f} to {supply.max():.6f} V through the sweep")
    if not supply[0] > 0:
        raise BenchError(f"{path}: the supply is {supply[0]:.6f} V")
    return data[:, 1], data[:, 2], float(supply[0])


def gain_error(vin: np.ndarray, vout: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Input, output and |gain - 1| at the middle of every sweep step, with gain = -dVout/dVin."""
    gain = -np.diff(vout) / np.diff(vin)
    return (vin[1:] + vin[:-1]) / 2, (vout[1:] + vout[:-1]) / 2, np.abs(gain - 1)


def limit_output(middle: int, step: int, vin: np.ndarray, vout: np.ndarray, error: np.ndarray) -> float:
    """Output at which the error first reaches the limit, walking from the middle step by step."""
    k = middle
    while 0 <= k + step < len(error):
        k += step
        if error[k] >= ERROR_LIMIT:
            before = k - step
            fraction = (ERROR_LIMIT - error[before]) / (error[k] - error[before])
            return float(vout[before] + fraction * (vout[k] - vout[before]))
    raise BenchError(f"the gain error stays under {ERROR_LIMIT * 100:g} % out to the sweep's end at "
                     f"{vin[k]:.4f} V in, where it is {error[k] * 100:.3f} %, so the sweep must go wider")


def swing_ends(vin: np.ndarray, vout: np.ndarray) -> tuple[float, float]:
    """Lowest and highest outputs at the error limit."""
    vin_middle, vout_middle, error = gain_error(vin, vout)
    if not vin_middle.min() <= MID_INPUT <= vin_middle.max():
        raise BenchError(f"the sweep ({vin.min():.4f} to {vin.max():.4f} V) does not cross {MID_INPUT} V in")
    middle = int(np.argmin(np.abs(vin_middle - MID_INPUT)))
    if error[middle] >= ERROR_LIMIT:
        raise BenchError(f"the gain error is already {error[middle] * 100:.3f} % at mid-swing "
                         f"({vout_middle[middle]:.4f} V out)")
    progress(f"mid-swing error {error[middle] * 100:.3f} % at {vout_middle[middle]:.4f} V out")

    # Walk outward both ways
    ends = [limit_output(middle, step, vin_middle, vout_middle, error) for step in (1, -1)]
    return min(ends), max(ends)


def measure(folder: Path) -> dict[str, float]:
    vin, vout, supply = read_record(folder / RECORD)
    progress(f"{len(vin)} points from {vin[0]:.4f} to {vin[-1]:.4f} V in, VDD {supply:.4f} V")
    low, high = swing_ends(vin, vout)
    return {"out_low_v": low, "out_high_v": high, "high_below_vdd_v": supply - high}


def main(argv: list[str] | None = None) -> int:
    return report("swing", measure, argv, 5)


if __name__ == "__main__":
    sys.exit(main())
