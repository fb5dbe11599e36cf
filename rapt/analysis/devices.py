# MOS hand model of the lv devices

import math
from dataclasses import dataclass

from rapt.analysis.single_stage import thermal_voltage

ZERO_CELSIUS_K = 273.15
REFERENCE_C = 27.0

# K' follows the phonon-limited mobility, K'(T) = K'(27 C) (T / 300.15 K)^-1.5; n and the
# Early voltage are held at their 27 C values
KPRIME_EXPONENT = -1.5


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


@dataclass(frozen=True)
class DeviceModel:
    """Slope factor n, K' = mu Cox at 27 C in A/V^2, and Early voltage in V per um of channel."""

    slope_factor: float
    kprime: float
    early_per_um: float

    def __post_init__(self):
        for name in ("slope_factor", "kprime", "early_per_um"):
            _positive(name, getattr(self, name))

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

    def early_voltage(self, l_um: float) -> float:
        return self.early_per_um * _positive("l_um", l_um)

    def gds(self, drain_current: float, l_um: float) -> float:
        return _positive("drain_current", drain_current) / self.early_voltage(l_um)


# Fitted by PYTHONPATH=$PWD python3 -m rapt.analysis.fit_devices (tt, 27 C, 10/1 um references at VDS 0.6 V)
NMOS = DeviceModel(slope_factor=1.2059, kprime=4.7306e-04, early_per_um=1.6609)
PMOS = DeviceModel(slope_factor=1.1852, kprime=1.1330e-04, early_per_um=18.8845)

MODELS = {"n": NMOS, "p": PMOS}
