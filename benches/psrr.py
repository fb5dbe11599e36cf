# Supply rejection from the square-wave runs

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import BenchError, read_table, report  # noqa: E402

# Name, aggressor frequency (Hz), settling periods, measured periods
RUNS = [("10k", 1e4, 1, 2), ("1m", 1e6, 10, 10)]
TRAN_COLUMNS = ["time", "v(out)", "v(vdd)"]
AC_COLUMNS = ["frequency", "out_mag"]
SAMPLES_PER_PERIOD = 8192

# Take an output under 1e-12 of the supply's fundamental as none, since the DFT of a constant
# record rounds to about 1e-16 of its level rather than to zero
ZERO_OUTPUT = 1e-12


def progress(text: str) -> None:
    print(f"psrr: {text}", file=sys.stderr, flush=True)


def fundamental(time: np.ndarray, values: np.ndarray, frequency: float, start: float, periods: int) -> float:
    """Peak amplitude at the frequency, over whole periods from the start time."""
    period = 1 / frequency
    end = start + periods * period
    slack = 1e-9 * period
    if np.any(np.diff(time) < 0):
        raise BenchError("the time column runs backwards")
    if time[0] > start + slack or time[-1] < end - slack:
        raise BenchError(f"the record spans {time[0]:.9g} to {time[-1]:.9g} s, short of {periods} whole "
                         f"periods from {start:.9g} to {end:.9g} s")

    # Resample uniformly and take one DFT bin
    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) * (period / SAMPLES_PER_PERIOD)
    samples = np.interp(grid, time, values)
    phase = np.exp(-2j * np.pi * np.arange(count) / SAMPLES_PER_PERIOD)
    return float(2 * abs(np.dot(samples, phase)) / count)


def rejection_db(supply: float, output: float) -> float:
    """20 log10 of the supply fundamental over the output fundamental."""
    if not (math.isfinite(supply) and math.isfinite(output)):
        raise BenchError(f"a fundamental is not finite (supply {supply}, output {output})")
    if supply <= 0:
        raise BenchError("the supply carries no fundamental, so there is no aggressor")
    if output < ZERO_OUTPUT * supply:
        raise BenchError("the output holds no fundamental, so the rejection has no finite value")
    return 20 * math.log10(supply / output)


def tran_rejection_db(table: np.ndarray, frequency: float, settle: int, periods: int) -> tuple[float, float, float]:
    """Rejection, supply and output fundamentals of one transient record."""
    start = settle / frequency

    # Measure the supply as the circuit saw it, because ngspice may step across a pulse edge
    supply = fundamental(table[:, 0], table[:, 2], frequency, start, periods)
    output = fundamental(table[:, 0], table[:, 1], frequency, start, periods)
    return rejection_db(supply, output), supply, output


def ac_rejection_db(table: np.ndarray, frequency: float) -> float:
    """20 log10(1 / |v(out)|) with 1 V on the supply, at the frequency."""
    if len(table) != 1:
        raise BenchError(f"the AC record holds {len(table)} points, not one")
    written, magnitude = table[0]
    if abs(written - frequency) > 1e-9 * frequency:
        raise BenchError(f"the AC record is at {written:.9g} Hz, not {frequency:.9g} Hz")
    return rejection_db(1.0, magnitude)


def measure(folder: Path) -> dict[str, float]:
    figures = {}
    for name, frequency, settle, periods in RUNS:
        table = read_table(folder / f"psrr_{name}.dat", TRAN_COLUMNS)
        progress(f"{name}: {len(table)} points to {table[-1, 0]:.6g} s, "
                 f"measured over periods {settle + 1} to {settle + periods}")
        rejection, supply, output = tran_rejection_db(table, frequency, settle, periods)
        progress(f"{name}: supply {supply * 1e3:.4f} mV, output {output * 1e6:.4f} uV at the fundamental")
        figures[f"psrr_{name}_db"] = rejection

        ac = read_table(folder / f"psrr_ac_{name}.dat", AC_COLUMNS)
        figures[f"psrr_ac_{name}_db"] = ac_rejection_db(ac, frequency)
    return figures


def main(argv: list[str] | None = None) -> int:
    return report("psrr", measure, argv, 8)


if __name__ == "__main__":
    sys.exit(main())
