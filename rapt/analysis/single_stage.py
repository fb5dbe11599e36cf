# Single-stage hand analysis
# After Basics of IC Design, Lecture 3: Single stage amplifiers (ELEC-E3510)

import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
ELECTRON_CHARGE = 1.602176634e-19


def _positive(name: str, value: float) -> float:
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r}: must be a positive finite number")
    return float(value)


def thermal_voltage(temperature_k: float = 300.15) -> float:
    return BOLTZMANN * _positive("temperature_k", temperature_k) / ELECTRON_CHARGE


def gm_square_law(kprime: float, w_over_l: float, drain_current: float) -> float:
    """Transconductance in strong inversion, with K' = mu Cox."""
    kprime = _positive("kprime", kprime)
    w_over_l = _positive("w_over_l", w_over_l)
    drain_current = _positive("drain_current", drain_current)
    return math.sqrt(2 * kprime * w_over_l * drain_current)


def gm_weak(drain_current: float, slope_factor: float, temperature_k: float = 300.15) -> float:
    """Transconductance in weak inversion."""
    drain_current = _positive("drain_current", drain_current)
    slope_factor = _positive("slope_factor", slope_factor)
    return drain_current / (slope_factor * thermal_voltage(temperature_k))


def gds_lambda(lam: float, drain_current: float) -> float:
    return _positive("lam", lam) * _positive("drain_current", drain_current)


def gbw(gm: float, load_capacitance: float) -> float:
    """Gain-bandwidth product in Hz."""
    return _positive("gm", gm) / (2 * math.pi * _positive("load_capacitance", load_capacitance))


def common_source_gain(gm: float, gds1: float, gds2: float) -> float:
    return -_positive("gm", gm) / (_positive("gds1", gds1) + _positive("gds2", gds2))


def push_pull_gain(gm1: float, gm2: float, gds1: float, gds2: float) -> float:
    gm = _positive("gm1", gm1) + _positive("gm2", gm2)
    return -gm / (_positive("gds1", gds1) + _positive("gds2", gds2))


def cascode_gain(gm1: float, gm2: float, gds1: float, gds3: float) -> float:
    gm1 = _positive("gm1", gm1)
    gm2 = _positive("gm2", gm2)
    gds1 = _positive("gds1", gds1)
    gds3 = _positive("gds3", gds3)

    # Return A0 as a positive number, since the lecture (Cascode amplifier) writes the
    # inversion into A(s) = -A0 (1 + s/z) / ...
    return gm1 / (gds1 + gm2) * gm2 / gds3


def miller_poles(source_conductance: float, load_conductance: float, gm: float,
                 cgs: float, cgd: float, load_capacitance: float) -> tuple[float, float]:
    """Input and load poles in rad/s (negative) by the Miller theorem."""
    source_conductance = _positive("source_conductance", source_conductance)
    load_conductance = _positive("load_conductance", load_conductance)
    gm = _positive("gm", gm)
    cgs = _positive("cgs", cgs)
    cgd = _positive("cgd", cgd)
    load_capacitance = _positive("load_capacitance", load_capacitance)

    p_in = -source_conductance / (cgs + (1 + gm / load_conductance) * cgd)
    p_load = -load_conductance / (load_capacitance + cgd)
    return p_in, p_load


@dataclass(frozen=True)
class TwoStage:
    dc_gain: float
    dc_gain_db: float
    dominant_pole_hz: float
    unity_gain_hz: float
    f0_hz: float
    damping: float
    zero_hz: float
    loop_gain_f0: float
    gain_margin_db: float
    phase_margin_deg: float


# Small-signal model of the cascode-compensated two-stage amplifier
#
#   node 1:   i = -gm1 vin,  r1 and c1 to ground
#   output:   i = -gm_out v1,  r2 and cl to ground
#   cascode:  Cc from the output to the source node x of a common-gate device
#             (gmc, gate grounded) whose drain is node 1
#
# Solving the three node equations gives
#
#   H(s) = gm1 gm_out r1 r2 (gmc + s Cc) / D(s)
#   D(s) = gmc
#        + s (gm_out gmc r1 r2 Cc + gmc r2 (cl + Cc) + gmc r1 c1 + Cc)
#        + s^2 (r1 r2 c1 gmc (cl + Cc) + r1 c1 Cc + r2 cl Cc)
#        + s^3 r1 r2 c1 cl Cc
#
# so there is a left-half-plane zero at gmc / Cc and no right-half-plane zero.
# Above the dominant pole, dropping the terms in 1/r1 and 1/r2 leaves
#
#   D(s) ~ s gm_out gmc Cc r1 r2 (1 + 2 zeta s / w0 + s^2 / w0^2)
#   w0^2 = gm_out gmc / (c1 cl)
#   zeta = (1/2) (1 + cl / Cc) sqrt(gmc c1 / (gm_out cl))
#
# and at w0 the loop gain is (gm1 / gmc) cl / (cl + Cc) times |1 + j w0 Cc / gmc|.
# loop_gain_f0 keeps the zero factor. Without it the figure reads low whenever the pair
# is clearly complex, because zeta * f0 / zero_hz = (1 + Cc / cl) / 2 puts the zero near
# f0 (46 % low at zeta = 0.4).
#
# The phase margin is taken at wu = gm1 / Cc from the dominant pole, the pair and
# the zero:
#
#   PM = 180 - atan(wu / w1) - atan2(2 zeta x, 1 - x^2) + atan(wu Cc / gmc),  x = wu / w0


def two_stage(gm1: float, gm_out: float, gmc: float, r1: float, r2: float,
              cc: float, c1: float, cl: float) -> TwoStage:
    gm1 = _positive("gm1", gm1)
    gm_out = _positive("gm_out", gm_out)
    gmc = _positive("gmc", gmc)
    r1 = _positive("r1", r1)
    r2 = _positive("r2", r2)
    cc = _positive("cc", cc)
    c1 = _positive("c1", c1)
    cl = _positive("cl", cl)

    # Find the gain and the dominant pole
    dc_gain = gm1 * gm_out * r1 * r2
    w1 = 1 / (gm_out * r1 * r2 * cc + r2 * (cl + cc) + r1 * c1 + cc / gmc)
    wu = gm1 / cc

    # Place the non-dominant pair and the zero
    w0 = math.sqrt(gm_out * gmc / (c1 * cl))
    damping = 0.5 * (1 + cl / cc) * math.sqrt(gmc * c1 / (gm_out * cl))
    wz = gmc / cc

    # Estimate the margins
    loop_gain = gm1 / gmc * cl / (cl + cc) * math.hypot(1, w0 / wz)
    x = wu / w0
    phase = math.atan(wu / w1) + math.atan2(2 * damping * x, 1 - x * x) - math.atan(wu / wz)

    return TwoStage(
        dc_gain=dc_gain,
        dc_gain_db=20 * math.log10(dc_gain),
        dominant_pole_hz=w1 / (2 * math.pi),
        unity_gain_hz=wu / (2 * math.pi),
        f0_hz=w0 / (2 * math.pi),
        damping=damping,
        zero_hz=wz / (2 * math.pi),
        loop_gain_f0=loop_gain,
        gain_margin_db=-20 * math.log10(loop_gain),
        phase_margin_deg=180 - math.degrees(phase),
    )


def within(hand: float, simulated: float, tolerance: float) -> bool:
    """True when the hand figure lies within a relative tolerance of the simulated one."""
    if not math.isfinite(simulated) or simulated == 0:
        raise ValueError(f"simulated value {simulated!r} can't be compared against")
    if not math.isfinite(hand):
        raise ValueError(f"hand value {hand!r} is not a finite number")
    if not math.isfinite(tolerance) or tolerance < 0:
        raise ValueError(f"tolerance {tolerance!r} must be a finite number of zero or more")
    return abs(hand - simulated) / abs(simulated) <= tolerance
