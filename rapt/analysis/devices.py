# MOS hand model of the lv devices

import bisect
import math
from dataclasses import dataclass

from rapt.analysis.single_stage import thermal_voltage

ZERO_CELSIUS_K = 273.15
REFERENCE_C = 27.0

# K' follows the phonon-limited mobility, K'(T) = K'(27 C) (T / 300.15 K)^-1.5; n and the
# Early-voltage table are held at their 27 C values
KPRIME_EXPONENT = -1.5

# Accept round-off at the table's edges, because an IC computed back from a current set at an edge
# can land a few ulp outside it
EDGE_SLACK = 1e-9


class DeviceModelError(ValueError):
    """A hand-model figure was asked for with a value it can't be computed from."""


def _positive(name: str, value: float) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DeviceModelError(f"{name} = {value!r}: must be a positive finite number")
    return float(value)


def kelvin(temperature_c: float) -> float:
    if isinstance(temperature_c, bool) or not isinstance(temperature_c, (int, float)) \
            or not math.isfinite(temperature_c):
        raise DeviceModelError(f"temperature {temperature_c!r} is not a number")
    return _positive("absolute temperature", temperature_c + ZERO_CELSIUS_K)


def gm_over_id(inversion_coefficient: float, slope_factor: float, temperature_c: float = REFERENCE_C) -> float:
    """EKV interpolation of gm/ID from weak to strong inversion, in 1/V."""
    ic = _positive("inversion_coefficient", inversion_coefficient)
    n = _positive("slope_factor", slope_factor)
    ut = thermal_voltage(kelvin(temperature_c))
    return 2 / (n * ut * (1 + math.sqrt(1 + 4 * ic)))


def _grid(name: str, points) -> tuple[float, ...]:
    if not isinstance(points, (tuple, list)):
        raise DeviceModelError(f"{name} = {points!r}: must be a tuple of numbers")
    points = tuple(_positive(name, value) for value in points)
    if len(points) < 2 or any(b <= a for a, b in zip(points, points[1:])):
        raise DeviceModelError(f"{name} {points!r}: must be two or more values in rising order")
    return points


def _between(points: tuple[float, ...], value: float, name: str) -> tuple[int, float]:
    """Interval of points that holds value, and how far across it value lies in log scale."""
    if not points[0] * (1 - EDGE_SLACK) <= value <= points[-1] * (1 + EDGE_SLACK):
        raise DeviceModelError(f"{name} = {value:g} lies outside the table's {points[0]:g} to {points[-1]:g}")
    value = min(max(value, points[0]), points[-1])
    k = min(bisect.bisect_right(points, value) - 1, len(points) - 2)
    return k, math.log(value / points[k]) / math.log(points[k + 1] / points[k])


@dataclass(frozen=True)
class EarlyTable:
    """Early voltage in V, one row per channel length in um and one column per inversion coefficient.

    log VA is interpolated linearly in log L and log IC between the table's points, and a point
    outside the table is refused rather than extrapolated.
    """

    lengths_um: tuple[float, ...]
    inversion_coefficients: tuple[float, ...]
    volts: tuple[tuple[float, ...], ...]

    def __post_init__(self):
        # Store every field as a checked tuple
        lengths = _grid("lengths_um", self.lengths_um)
        columns = _grid("inversion_coefficients", self.inversion_coefficients)
        rows = self.volts if isinstance(self.volts, (tuple, list)) else ()
        if len(rows) != len(lengths) or any(not isinstance(row, (tuple, list)) or len(row) != len(columns)
                                            for row in rows):
            raise DeviceModelError(f"volts must hold {len(lengths)} rows of {len(columns)} values")
        volts = tuple(tuple(_positive("Early voltage", value) for value in row) for row in self.volts)
        object.__setattr__(self, "lengths_um", lengths)
        object.__setattr__(self, "inversion_coefficients", columns)
        object.__setattr__(self, "volts", volts)

    def __call__(self, l_um: float, inversion_coefficient: float) -> float:
        i, u = _between(self.lengths_um, _positive("l_um", l_um), "l_um")
        j, v = _between(self.inversion_coefficients, _positive("inversion_coefficient", inversion_coefficient),
                        "inversion coefficient")
        logs = [[math.log(self.volts[i + a][j + b]) for b in (0, 1)] for a in (0, 1)]
        return math.exp((1 - u) * ((1 - v) * logs[0][0] + v * logs[0][1])
                        + u * ((1 - v) * logs[1][0] + v * logs[1][1]))


@dataclass(frozen=True)
class DeviceModel:
    """Slope factor n, K' = mu Cox at 27 C in A/V^2, and the Early voltage as a table over L and IC."""

    slope_factor: float
    kprime: float
    early: EarlyTable

    def __post_init__(self):
        for name in ("slope_factor", "kprime"):
            _positive(name, getattr(self, name))
        if not isinstance(self.early, EarlyTable):
            raise DeviceModelError(f"early = {self.early!r}: must be an EarlyTable")

    def kprime_at(self, temperature_c: float = REFERENCE_C) -> float:
        ratio = kelvin(temperature_c) / kelvin(REFERENCE_C)
        return self.kprime * ratio ** KPRIME_EXPONENT

    def specific_current(self, w_um: float, l_um: float, temperature_c: float = REFERENCE_C) -> float:
        """I_spec = 2 n K' UT^2 W/L."""
        w_over_l = _positive("w_um", w_um) / _positive("l_um", l_um)
        ut = thermal_voltage(kelvin(temperature_c))
        return 2 * self.slope_factor * self.kprime_at(temperature_c) * ut ** 2 * w_over_l

    def inversion_coefficient(self, drain_current: float, w_um: float, l_um: float,
                              temperature_c: float = REFERENCE_C) -> float:
        return _positive("drain_current", drain_current) / self.specific_current(w_um, l_um, temperature_c)

    def gm(self, drain_current: float, w_um: float, l_um: float, temperature_c: float = REFERENCE_C) -> float:
        ic = self.inversion_coefficient(drain_current, w_um, l_um, temperature_c)
        return drain_current * gm_over_id(ic, self.slope_factor, temperature_c)

    def early_voltage(self, drain_current: float, w_um: float, l_um: float,
                      temperature_c: float = REFERENCE_C) -> float:
        return self.early(l_um, self.inversion_coefficient(drain_current, w_um, l_um, temperature_c))

    def gds(self, drain_current: float, w_um: float, l_um: float, temperature_c: float = REFERENCE_C) -> float:
        return drain_current / self.early_voltage(drain_current, w_um, l_um, temperature_c)


# Fitted by PYTHONPATH=$PWD python3 -m rapt.analysis.fit_devices at tt, 27 C and VDS 0.6 V
# on 10 um wide single-finger references, n and K' at L = 1 um
EARLY_LENGTHS_UM = (0.13, 0.18, 0.25, 0.4, 0.5, 0.7, 1.0, 2.0, 4.0)
EARLY_INVERSION = (0.03, 0.1, 0.3, 1.0, 3.0, 10.0)
NMOS = DeviceModel(slope_factor=1.2059, kprime=4.7306e-04, early=EarlyTable(EARLY_LENGTHS_UM, EARLY_INVERSION, (
    (0.7891, 0.8058, 0.8748, 1.13, 1.692, 2.668),  # 0.13 um
    (0.867, 0.8783, 0.9355, 1.16, 1.689, 2.668),  # 0.18 um
    (0.949, 0.9593, 1.016, 1.234, 1.743, 2.718),  # 0.25 um
    (1.083, 1.093, 1.155, 1.384, 1.908, 2.974),  # 0.4 um
    (1.151, 1.162, 1.227, 1.467, 2.01, 3.123),  # 0.5 um
    (1.262, 1.274, 1.346, 1.608, 2.189, 3.387),  # 0.7 um
    (1.39, 1.403, 1.486, 1.777, 2.413, 3.719),  # 1 um
    (1.676, 1.695, 1.802, 2.167, 2.94, 4.506),  # 2 um
    (2.022, 2.049, 2.189, 2.649, 3.597, 5.485),  # 4 um
)))
PMOS = DeviceModel(slope_factor=1.1852, kprime=1.1330e-04, early=EarlyTable(EARLY_LENGTHS_UM, EARLY_INVERSION, (
    (0.9778, 0.9694, 0.9844, 1.089, 1.326, 1.789),  # 0.13 um
    (2.298, 2.21, 2.14, 2.218, 2.538, 3.198),  # 0.18 um
    (5.045, 4.577, 4.059, 3.783, 4.007, 4.747),  # 0.25 um
    (13.55, 10.89, 8.279, 6.662, 6.478, 7.226),  # 0.4 um
    (20.15, 15.19, 10.81, 8.251, 7.82, 8.589),  # 0.5 um
    (33.13, 22.96, 15.11, 10.93, 10.12, 10.98),  # 0.7 um
    (49.76, 32.43, 20.3, 14.24, 13.04, 14.09),  # 1 um
    (87.11, 54.53, 33.06, 22.84, 20.84, 22.53),  # 2 um
    (131.1, 84.2, 51.49, 35.85, 32.91, 35.7),  # 4 um
)))

MODELS = {"n": NMOS, "p": PMOS}
