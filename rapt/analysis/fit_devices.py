# Fit of the MOS hand model's constants

import argparse
import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from rapt.analysis.devices import REFERENCE_C, DeviceModel, EarlyTable, gm_over_id, kelvin
from rapt.analysis.operating_point import OperatingPointError, run_operating_point
from rapt.analysis.single_stage import thermal_voltage

# Reference devices of a size no sweep pair uses, at the push-pull bench's drain voltage
WIDTH_UM = 10.0
LENGTH_UM = 1.0
DRAIN_V = 0.6
VDD = 1.2
CURRENTS = (0.1e-6, 0.3e-6, 1e-6, 3e-6, 10e-6, 30e-6)
BISECTIONS = 24
CURRENT_TOLERANCE = 1e-3

# Rows and columns of the Early-voltage table
EARLY_LENGTHS_UM = (0.13, 0.18, 0.25, 0.4, 0.5, 0.7, 1.0, 2.0, 4.0)
EARLY_INVERSION = (0.03, 0.1, 0.3, 1.0, 3.0, 10.0)

# Points between the rows and columns where the table is printed against fresh references, not fitted
CHECK_LENGTHS_UM = (0.3, 0.6, 1.4)
CHECK_INVERSION = (0.5, 2.0)

COMMAND = "PYTHONPATH=$PWD python3 -m rapt.analysis.fit_devices"
GOLDEN = (math.sqrt(5) - 1) / 2


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sample:
    gate_v: float
    drain_current: float
    gm: float
    gds: float


def reference_netlist(device: str, lengths_um: list[float], gates: list[float]) -> str:
    """One device for each length and gate voltage, drain at the bench's voltage, source and bulk on the rail."""
    lines = [f"vdd vdd 0 {VDD}"]
    for k, (length, gate) in enumerate(zip(lengths_um, gates)):
        if device == "n":
            lines += [f"vd{k} d{k} 0 {DRAIN_V}", f"vg{k} g{k} 0 {gate:.7f}",
                      f"XM{k} d{k} g{k} 0 0 sg13_lv_nmos w={WIDTH_UM}u l={length}u ng=1"]
        else:
            lines += [f"vd{k} d{k} 0 {VDD - DRAIN_V}", f"vg{k} g{k} 0 {VDD - gate:.7f}",
                      f"XM{k} d{k} g{k} vdd vdd sg13_lv_pmos w={WIDTH_UM}u l={length}u ng=1"]
    return "\n".join(lines) + "\n"


def simulate(device: str, points: list[tuple[float, float]], run_folder: Path) -> list[Sample]:
    """Find each (length, current) point by bisection on the gate voltage, all points in one run a step."""
    lengths = [length for length, _ in points]
    currents = [current for _, current in points]
    names = [f"xm{k}" for k in range(len(points))]
    low = [0.0] * len(points)
    high = [VDD] * len(points)
    for _ in range(BISECTIONS):
        gates = [(a + b) / 2 for a, b in zip(low, high)]
        found = run_operating_point(reference_netlist(device, lengths, gates), names, "tt", REFERENCE_C,
                                    run_folder)
        for k, (name, current) in enumerate(zip(names, currents)):
            if found[name].id < current:
                low[k] = gates[k]
            else:
                high[k] = gates[k]

    # Keep the last run's values, checked against the currents asked for
    samples = []
    for name, length, current, gate in zip(names, lengths, currents, gates):
        point = found[name]
        if abs(point.id / current - 1) > CURRENT_TOLERANCE:
            raise FitError(f"{device} {WIDTH_UM}/{length} um: {point.id:.4g} A at {gate:.4f} V, "
                           f"asked for {current:.4g} A")
        if point.gm <= 0 or point.gds <= 0:
            raise FitError(f"{device} {WIDTH_UM}/{length} um at {current:.4g} A: gm {point.gm}, gds {point.gds}")
        samples.append(Sample(gate, point.id, point.gm, point.gds))
    return samples


def golden_minimum(function, low: float, high: float, steps: int = 100) -> float:
    a, b = low, high
    c, d = b - GOLDEN * (b - a), a + GOLDEN * (b - a)
    fc, fd = function(c), function(d)
    for _ in range(steps):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - GOLDEN * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + GOLDEN * (b - a)
            fd = function(d)
    return (a + b) / 2


def fit_gm_over_id(samples: list[Sample], width_um: float, length_um: float) -> tuple[float, float]:
    """Slope factor and K' that give the least squared relative error in gm/ID over the samples."""
    if len(samples) < 2:
        raise FitError("the fit needs at least two samples")
    ut = thermal_voltage(kelvin(REFERENCE_C))

    def error(n: float, log_spec: float) -> float:
        spec = math.exp(log_spec)
        return sum((gm_over_id(s.drain_current / spec, n) * s.drain_current / s.gm - 1) ** 2 for s in samples)

    def best_spec(n: float) -> float:
        return golden_minimum(lambda log_spec: error(n, log_spec), math.log(1e-12), math.log(1e-1))

    n = golden_minimum(lambda n: error(n, best_spec(n)), 0.5, 3.0)
    spec = math.exp(best_spec(n))
    kprime = spec / (2 * n * ut ** 2 * width_um / length_um)
    return n, kprime


def reference_current(slope_factor: float, kprime: float, length_um: float, inversion_coefficient: float) -> float:
    """Drain current of a reference device at an inversion coefficient, from the fitted n and K'."""
    ut = thermal_voltage(kelvin(REFERENCE_C))
    return inversion_coefficient * 2 * slope_factor * kprime * ut ** 2 * WIDTH_UM / length_um


def early_table(samples: list[Sample], lengths_um: tuple[float, ...],
                inversion_coefficients: tuple[float, ...]) -> EarlyTable:
    """ID / gds of each sample, the samples given row by row (length outer, IC inner)."""
    if len(samples) != len(lengths_um) * len(inversion_coefficients):
        raise FitError(f"{len(samples)} samples for a table of {len(lengths_um)} by {len(inversion_coefficients)}")
    columns = len(inversion_coefficients)
    volts = [[s.drain_current / s.gds for s in samples[k:k + columns]] for k in range(0, len(samples), columns)]
    return EarlyTable(lengths_um, inversion_coefficients, volts)


def grid_points(slope_factor: float, kprime: float, lengths_um, inversion_coefficients) -> list[tuple[float, float]]:
    return [(length, reference_current(slope_factor, kprime, length, ic))
            for length in lengths_um for ic in inversion_coefficients]


def fit(device: str, run_folder: Path) -> DeviceModel:
    print(f"{device}: n and K' on {WIDTH_UM:g}/{LENGTH_UM:g} um, VA at {len(EARLY_LENGTHS_UM)} lengths "
          f"by {len(EARLY_INVERSION)} inversion levels")
    samples = simulate(device, [(LENGTH_UM, current) for current in CURRENTS], run_folder / f"{device}_gm")
    n, kprime = fit_gm_over_id(samples, WIDTH_UM, LENGTH_UM)

    # Tabulate the Early voltage at the table's inversion levels of the fitted model
    points = grid_points(n, kprime, EARLY_LENGTHS_UM, EARLY_INVERSION)
    table = early_table(simulate(device, points, run_folder / f"{device}_early"), EARLY_LENGTHS_UM, EARLY_INVERSION)
    model = DeviceModel(slope_factor=n, kprime=kprime, early=table)

    # Show how the fitted model tracks each reference point
    for s in samples:
        hand = model.gm(s.drain_current, WIDTH_UM, LENGTH_UM) / s.drain_current
        print(f"  {device} {s.gate_v:.2f} V, {s.drain_current * 1e6:7.3f} uA: gm/ID {s.gm / s.drain_current:6.2f} 1/V "
              f"(hand {hand:6.2f}), VA {s.drain_current / s.gds:6.2f} V")
    return model


def check_between(device: str, model: DeviceModel, run_folder: Path) -> float:
    """Print the table against references off its rows and columns; return the worst relative error."""
    grid = ([(length, ic) for length in CHECK_LENGTHS_UM for ic in EARLY_INVERSION]
            + [(length, ic) for length in EARLY_LENGTHS_UM for ic in CHECK_INVERSION])
    points = [(length, reference_current(model.slope_factor, model.kprime, length, ic)) for length, ic in grid]
    samples = simulate(device, points, run_folder / f"{device}_check")
    worst = 0.0
    for (length, ic), s in zip(grid, samples):
        simulated = s.drain_current / s.gds
        hand = model.early(length, ic)
        worst = max(worst, hand / simulated - 1, key=abs)
        print(f"  {device} L {length:g} um, IC {ic:.3g}: VA {simulated:6.3f} V (table {hand:6.3f}, "
              f"{100 * (hand / simulated - 1):+.1f} %)")
    return worst


def table_lines(name: str, model: DeviceModel) -> list[str]:
    lines = [f"{name} = DeviceModel(slope_factor={model.slope_factor:.4f}, kprime={model.kprime:.4e}, "
             "early=EarlyTable(EARLY_LENGTHS_UM, EARLY_INVERSION, ("]
    for length, row in zip(model.early.lengths_um, model.early.volts):
        lines.append(f"    ({', '.join(f'{value:.4g}' for value in row)}),  # {length:g} um")
    lines.append(")))")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="fit_devices", description="fit n, K' and the VA table of the lv devices")
    parser.add_argument("--run-folder", help="keep the ngspice runs here (default: a temporary folder)")
    args = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="rapt-fit-") as temporary:
        folder = Path(args.run_folder or temporary)
        try:
            print(f"reference devices {WIDTH_UM:g} um wide, one finger, at VDS {DRAIN_V} V, tt, {REFERENCE_C} C")
            models = {device: fit(device, folder) for device in ("n", "p")}

            # Print the table against references between its points
            for device in ("n", "p"):
                worst = check_between(device, models[device], folder)
                print(f"  {device}: worst {100 * worst:+.1f} % off the table's points")
        except (OperatingPointError, FitError) as error:
            print(f"fit_devices: {error}", file=sys.stderr)
            return 1

    print()
    print(f"# Fitted by {COMMAND} at tt, {REFERENCE_C:g} C and VDS {DRAIN_V} V")
    print(f"# on {WIDTH_UM:g} um wide single-finger references, n and K' at L = {LENGTH_UM:g} um")
    print(f"EARLY_LENGTHS_UM = {EARLY_LENGTHS_UM!r}")
    print(f"EARLY_INVERSION = {EARLY_INVERSION!r}")
    for device, name in (("n", "NMOS"), ("p", "PMOS")):
        print("\n".join(table_lines(name, models[device])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
