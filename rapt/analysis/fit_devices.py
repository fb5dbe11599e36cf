# Fit of the MOS hand model's constants

import argparse
import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from rapt.analysis.devices import REFERENCE_C, DeviceModel, gm_over_id, kelvin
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

# Lengths at which the Early voltage is printed beside the fit, not fitted
SIDE_LENGTHS_UM = (0.25, 4.0)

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


def reference_netlist(device: str, length_um: float, gates: list[float]) -> str:
    """One device for each gate voltage, drain at the bench's voltage, source and bulk on the rail."""
    lines = [f"vdd vdd 0 {VDD}"]
    for k, gate in enumerate(gates):
        if device == "n":
            lines += [f"vd{k} d{k} 0 {DRAIN_V}", f"vg{k} g{k} 0 {gate:.7f}",
                      f"XM{k} d{k} g{k} 0 0 sg13_lv_nmos w={WIDTH_UM}u l={length_um}u ng=1"]
        else:
            lines += [f"vd{k} d{k} 0 {VDD - DRAIN_V}", f"vg{k} g{k} 0 {VDD - gate:.7f}",
                      f"XM{k} d{k} g{k} vdd vdd sg13_lv_pmos w={WIDTH_UM}u l={length_um}u ng=1"]
    return "\n".join(lines) + "\n"


def simulate(device: str, length_um: float, run_folder: Path) -> list[Sample]:
    """Find each reference current by bisection on the gate voltage, all currents in one run a step."""
    names = [f"xm{k}" for k in range(len(CURRENTS))]
    low = [0.0] * len(CURRENTS)
    high = [VDD] * len(CURRENTS)
    for _ in range(BISECTIONS):
        gates = [(a + b) / 2 for a, b in zip(low, high)]
        points = run_operating_point(reference_netlist(device, length_um, gates), names, "tt", REFERENCE_C,
                                     run_folder)
        for k, (name, current) in enumerate(zip(names, CURRENTS)):
            if points[name].id < current:
                low[k] = gates[k]
            else:
                high[k] = gates[k]

    # Keep the last run's values, checked against the currents asked for
    samples = []
    for name, current, gate in zip(names, CURRENTS, gates):
        point = points[name]
        if abs(point.id / current - 1) > CURRENT_TOLERANCE:
            raise FitError(f"{device} {WIDTH_UM}/{length_um} um: {point.id:.4g} A at {gate:.4f} V, "
                           f"asked for {current:.4g} A")
        if point.gm <= 0 or point.gds <= 0:
            raise FitError(f"{device} {WIDTH_UM}/{length_um} um at {current:.4g} A: gm {point.gm}, gds {point.gds}")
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


def early_per_um(samples: list[Sample], length_um: float) -> float:
    """Geometric mean of ID / gds over the samples, per um of channel."""
    logs = [math.log(s.drain_current / s.gds) for s in samples]
    return math.exp(sum(logs) / len(logs)) / length_um


def fit(device: str, run_folder: Path) -> DeviceModel:
    samples = simulate(device, LENGTH_UM, run_folder / f"{device}_l{LENGTH_UM}")
    n, kprime = fit_gm_over_id(samples, WIDTH_UM, LENGTH_UM)
    model = DeviceModel(slope_factor=n, kprime=kprime, early_per_um=early_per_um(samples, LENGTH_UM))

    # Show how the fitted model tracks each reference point
    for s in samples:
        hand = model.gm(s.drain_current, WIDTH_UM, LENGTH_UM) / s.drain_current
        print(f"  {device} {s.gate_v:.2f} V, {s.drain_current * 1e6:7.3f} uA: gm/ID {s.gm / s.drain_current:6.2f} 1/V "
              f"(hand {hand:6.2f}), VA {s.drain_current / s.gds:6.2f} V")
    return model


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="fit_devices", description="fit n, K' and VA per um of the lv devices")
    parser.add_argument("--run-folder", help="keep the ngspice runs here (default: a temporary folder)")
    args = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="rapt-fit-") as temporary:
        folder = Path(args.run_folder or temporary)
        try:
            print(f"reference devices {WIDTH_UM}/{LENGTH_UM} um at VDS {DRAIN_V} V, tt, {REFERENCE_C} C")
            models = {device: fit(device, folder) for device in ("n", "p")}

            # Print the Early voltage at other lengths to show how far VA = VA' L holds
            for device in ("n", "p"):
                for length in SIDE_LENGTHS_UM:
                    side = early_per_um(simulate(device, length, folder / f"{device}_l{length}"), length)
                    print(f"  {device} at L = {length} um: {side:.3g} V/um (fit {models[device].early_per_um:.3g})")
        except (OperatingPointError, FitError) as error:
            print(f"fit_devices: {error}", file=sys.stderr)
            return 1

    print()
    print(f"# Fitted by {COMMAND} (tt, {REFERENCE_C:g} C, {WIDTH_UM:g}/{LENGTH_UM:g} um references at VDS {DRAIN_V} V)")
    for device, name in (("n", "NMOS"), ("p", "PMOS")):
        model = models[device]
        print(f"{name} = DeviceModel(slope_factor={model.slope_factor:.4f}, kprime={model.kprime:.4e}, "
              f"early_per_um={model.early_per_um:.4f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
