# Follower figures beside the load-step bench

import math
import re
import sys
from pathlib import Path

import numpy as np

from rapt.analysis.analyse import bench, device_paths, miller_capacitance
from rapt.analysis.operating_point import CAP_CORNERS, CORNERS, models_folder, run_ngspice, run_operating_point
from rapt.blocks.opamp_ab import OpampAB

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from records import BenchError, read_table  # noqa: E402

# Sweep of the output impedance, and the least span that the droop needs from it
SWEEP = "ac dec 100 10 10g"
LOWEST_HZ = 100.0
HIGHEST_HZ = 2e9

# Integrate on the sweep's own points up to SPLIT_HZ, and on a linear grid above it, where sin(w t)
# turns too fast for a logarithmic grid
SPLIT_HZ = 1e6
LINEAR_STEP_HZ = 200e3

TIME_STEP = 0.05e-9
WINDOW = 100e-9

LOAD_LINE = re.compile(r"^load_step: load (\S+) to (\S+) uA at \S+ us: droop (\S+) mV, settled in \S+ ns$")
INPUT_LINE = re.compile(r"^load_step: input (\S+) to (\S+) V at \S+ us: output \S+ to \S+ V, (\S+) V/us$")


class FigureError(RuntimeError):
    """A figure could not be computed from the runs or read from the bench."""


def tail_current(corner: str, temperature: float, folder: Path) -> float:
    """Drain current of the input pair's tail, the PMOS bias mirror's wide output, in the follower at rest."""
    paths = device_paths(OpampAB(), "XPB", drain="OUT1")
    points = run_operating_point(bench(OpampAB(), corner, probe=False), paths, corner, temperature, folder)
    current = sum(points[path].id for path in paths)
    if not current > 0:
        raise FigureError(f"the tail carries {current!r} A")
    return current


def hand_slew(tail: float, corner: str) -> float:
    """SR = I_tail / Cc in V/s, with Cc from the kit's cmim densities."""
    return tail / miller_capacitance(OpampAB(), corner)


def read_impedance(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and complex Z from a wrdata file of the columns frequency, zre and zim."""
    try:
        data = read_table(path, ["frequency", "zre", "zim"], least=10)
    except BenchError as error:
        raise FigureError(str(error)) from None
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def output_impedance(corner: str, temperature: float, folder: Path) -> tuple[np.ndarray, np.ndarray]:
    """Closed-loop Z at OUT of the follower at rest with its 5 pF, from 1 A of AC current into OUT."""
    if corner not in CAP_CORNERS:
        raise FigureError(f"unknown corner {corner!r}, expected one of {', '.join(CAP_CORNERS)}")
    deck = "\n".join([
        "* follower output impedance",
        f".lib {models_folder() / 'cornerMOSlv.lib'} {CORNERS[corner]}",
        f".temp {temperature}",
        bench(OpampAB(), corner, probe=False),
        "itest 0 out dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        SWEEP,
        "let zre = real(v(out))",
        "let zim = imag(v(out))",
        "wrdata zout.dat zre zim",
        ".endc",
        ".end",
        "",
    ])
    run_ngspice(deck, Path(folder))
    return read_impedance(Path(folder) / "zout.dat")


def step_droop(frequencies: np.ndarray, impedance: np.ndarray, current: float,
               rise_time: float) -> tuple[float, float]:
    """Peak departure of OUT from its final level (V) and its time (s) after a load current
    ramps by current over rise_time, by the sine transform of Re Z(j w)."""
    frequencies = np.asarray(frequencies, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequencies.shape != impedance.shape or len(frequencies) < 10:
        raise FigureError("the sweep needs at least 10 points with one impedance each")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(impedance))):
        raise FigureError("the sweep holds a value that is not a finite number")
    if not np.all(np.diff(frequencies) > 0) or frequencies[0] <= 0:
        raise FigureError("the sweep's frequencies must be positive and rise")
    if frequencies[0] > LOWEST_HZ or frequencies[-1] < HIGHEST_HZ:
        raise FigureError(f"the sweep runs from {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, "
                          f"but must cover {LOWEST_HZ:.3g} to {HIGHEST_HZ:.3g} Hz")
    if not (math.isfinite(rise_time) and rise_time >= 0):
        raise FigureError(f"rise time {rise_time!r} must be a finite number of zero or more")

    # Shape the step into the bench's ramp
    omega = 2 * np.pi * frequencies
    if rise_time > 0:
        impedance = impedance * (1 - np.exp(-1j * omega * rise_time)) / (1j * omega * rise_time)
    real = impedance.real

    # Build the integration grid and the weights of Re Z sin(w t) / w on it
    low = frequencies <= SPLIT_HZ
    high = np.arange(frequencies[low][-1], HIGHEST_HZ, LINEAR_STEP_HZ)[1:]
    grid = 2 * np.pi * np.concatenate([frequencies[low], high])
    values = np.interp(np.log(grid), np.log(omega), real) / grid
    weights = np.zeros(len(grid))
    weights[1:] += np.diff(grid) / 2
    weights[:-1] += np.diff(grid) / 2

    # Integrate at each time of the window
    times = np.arange(1, int(round(WINDOW / TIME_STEP)) + 1) * TIME_STEP
    response = np.array([np.sum(weights * values * np.sin(grid * time)) for time in times])

    # Add the span below the sweep, where Re Z holds its lowest value and Si(w t) is w t
    response += real[0] * omega[0] * times
    response *= 2 / np.pi * current

    # Find the peak, which must lie inside the window
    departure = np.abs(response - current * real[0])
    k = int(np.argmax(departure))
    if k >= len(times) - 10:
        raise FigureError(f"the response still grows at the end of its {WINDOW * 1e9:.0f} ns window")
    return float(departure[k]), float(times[k])


def bench_edges(text: str) -> tuple[list[tuple[float, float, float]], dict[str, float]]:
    """Each load edge as (from, to in A, droop in V), and the rising and falling slews in V/s,
    from the progress lines that the load-step post script prints."""
    loads, slews = [], {}
    for line in text.splitlines():
        line = line.strip()
        if not (line.startswith("load_step: load ") or line.startswith("load_step: input ")):
            continue
        match = LOAD_LINE.match(line) or INPUT_LINE.match(line)
        try:
            values = [float(value) for value in match.groups()] if match else []
        except ValueError:
            values = []
        if not values or not all(math.isfinite(value) for value in values):
            raise FigureError(f"unparsed line of the bench: {line!r}")
        if match.re is LOAD_LINE:
            loads.append((values[0] * 1e-6, values[1] * 1e-6, values[2] * 1e-3))
        else:
            edge = "rising" if values[1] > values[0] else "falling"
            if edge in slews:
                raise FigureError(f"a second {edge} input step: {line!r}")
            slews[edge] = values[2] * 1e6
    if len(loads) != 4:
        raise FigureError(f"the bench printed {len(loads)} load edges, not 4")
    missing = [edge for edge in ("rising", "falling") if edge not in slews]
    if missing:
        raise FigureError(f"the bench printed no slew for the {' or '.join(missing)} input step")
    return loads, slews
