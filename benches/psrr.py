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

# Aggressor of the deck
AGGRESSOR_SWING = 20e-3
SQUARE_FUNDAMENTAL = 4 / math.pi * AGGRESSOR_SWING / 2

# Take a supply that swings under a tenth of the aggressor as carrying none
FLAT_SWING = 0.1 * AGGRESSOR_SWING

# Hold the supply's fundamental within 0.1 % of the square wave's both ways, because the figure is specified
# for a 20 mV aggressor. The deck's ideal source reads within 2e-6 of it (the 1 ns edges cost 1.6e-6 at 1 MHz),
# while a pulse level more than 0.1 % off, a duty 1.5 points off 50 % or edges of 25 ns at 1 MHz fall outside.
FUNDAMENTAL_TOLERANCE = 1e-3

# Hold the supply's frequency within 0.1 % of the run's. The crossings of the ideal source's edges come out exact
# to the record's 13 digits, and at 0.1 % off the fundamental over ten periods falls by under 0.02 %, so a wrong
# frequency is reported as such and not as a small fundamental.
FREQUENCY_TOLERANCE = 1e-3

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


def crossings(time: np.ndarray, values: np.ndarray, level: float) -> np.ndarray:
    """Times at which the values pass the level, interpolated between points."""
    above = values > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    return time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])


def check_aggressor(table: np.ndarray, frequency: float, settle: int, periods: int) -> tuple[float, float]:
    """Swing and frequency of the supply, which must carry the square wave at the run's frequency and size."""
    start = settle / frequency
    end = start + periods / frequency
    supply = fundamental(table[:, 0], table[:, 2], frequency, start, periods)

    # Cut the record to the measured periods
    inside = (table[:, 0] > start) & (table[:, 0] < end)
    time = np.concatenate([[start], table[inside, 0], [end]])
    values = np.concatenate([np.interp([start], table[:, 0], table[:, 2]), table[inside, 2],
                             np.interp([end], table[:, 0], table[:, 2])])

    # Refuse a flat supply
    swing = float(values.max() - values.min())
    if swing < FLAT_SWING:
        raise BenchError(f"v(vdd) swings {swing * 1e3:.4g} mV over the measured periods, under "
                         f"{FLAT_SWING * 1e3:g} mV, so the aggressor is missing")

    # Time the supply's passes through its mean, a whole period apart
    mean = float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / (2 * (end - start)))
    passes = crossings(time, values, mean)
    if len(passes) < 3:
        times = "time" if len(passes) == 1 else "times"
        raise BenchError(f"v(vdd) crosses its mean {len(passes)} {times} over the measured periods, where a "
                         f"{frequency:.7g} Hz aggressor crosses it {2 * periods} times, so the aggressor's "
                         f"frequency is wrong (far below {frequency:.7g} Hz)")
    found = float(1 / np.mean(passes[2:] - passes[:-2]))
    if abs(found / frequency - 1) > FREQUENCY_TOLERANCE:
        raise BenchError(f"v(vdd) runs at {found:.7g} Hz, not {frequency:.7g} Hz, so the aggressor's frequency "
                         f"is wrong (the tolerance is {FREQUENCY_TOLERANCE * 100:g} %)")

    # Hold the fundamental to the square wave's
    low, high = (1 - FUNDAMENTAL_TOLERANCE) * SQUARE_FUNDAMENTAL, (1 + FUNDAMENTAL_TOLERANCE) * SQUARE_FUNDAMENTAL
    if not low <= supply <= high:
        raise BenchError(f"the supply's fundamental is {supply * 1e3:.5f} mV, outside {low * 1e3:.5f} to "
                         f"{high * 1e3:.5f} mV for a {AGGRESSOR_SWING * 1e3:g} mV square wave")
    return swing, found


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
        try:
            swing, found = check_aggressor(table, frequency, settle, periods)
            progress(f"{name}: aggressor {swing * 1e3:.4f} mV peak to peak at {found:.7g} Hz")
            rejection, supply, output = tran_rejection_db(table, frequency, settle, periods)
        except BenchError as error:
            raise BenchError(f"{name} run: {error}") from None
        progress(f"{name}: supply {supply * 1e3:.4f} mV, output {output * 1e6:.4f} uV at the fundamental")
        figures[f"psrr_{name}_db"] = rejection

        ac = read_table(folder / f"psrr_ac_{name}.dat", AC_COLUMNS)
        figures[f"psrr_ac_{name}_db"] = ac_rejection_db(ac, frequency)
    return figures


def main(argv: list[str] | None = None) -> int:
    return report("psrr", measure, argv, 8)


if __name__ == "__main__":
    sys.exit(main())
