# Supply rejection of the follower by hand

import math
import re
from dataclasses import dataclass
from pathlib import Path

from rapt.analysis.operating_point import models_folder, run_ngspice

SUPPLY_V = 1.2
SUPPLY_STEP_V = 0.01
RATIO_LIMIT = 1.5


class SupplyError(RuntimeError):
    """The supply figure could not be estimated or simulated."""


@dataclass(frozen=True)
class SupplyEstimate:
    """dVout/dVDD of the follower at DC, with each node's and each current's share per volt of VDD.

    The PMOS bias diode (pb) and the PMOS class-AB stack (vgp) hang from VDD, and the NMOS
    sources that feed them take more current as they rise, so vgp falls a little behind VDD and
    the PMOS bias currents grow. The source under pb sits below a cascode, which passes on only
    its gds over its gm of pb's rise, so that growth is small. The tail's extra current lowers
    the current of the top mirror's diode, so x rises a little more than VDD, while a follows
    vgp and falls behind. The top mirror's output sees its VSD grow by more than its diode's and
    gives the difference as extra current into a. A smaller part is the difference between the
    fold nodes: x and vgn move f1 through the shield and the diode-side cascode, b moves f2
    through the output-side cascode, and the sinks turn the difference into current. The loop
    cancels the sum with the input pair, so the output moves by the sum over gm1."""

    tail_rise: float
    x_rise: float
    a_rise: float
    b_rise: float
    vgn_rise: float
    mirror_current: float
    fold_current: float
    gm1: float

    @property
    def gain(self) -> float:
        return -(self.mirror_current + self.fold_current) / self.gm1


def _total(points: dict, paths: list[str], field: str) -> float:
    missing = [path for path in paths if path not in points]
    if not paths or missing:
        raise SupplyError(f"no operating point for {', '.join(missing) or 'an empty device group'}")
    return sum(getattr(points[path], field) for path in paths)


def _feedthrough(points: dict, paths: list[str]) -> float:
    """Share of a cascode's drain movement that reaches its source: gds / (gm + gmb)."""
    return _total(points, paths, "gds") / (_total(points, paths, "gm") + _total(points, paths, "gmb"))


def device_groups(amplifier) -> dict[str, list[str]]:
    """The device paths that the estimate reads, by role."""
    from rapt.analysis.analyse import device_paths

    return {
        "pair": device_paths(amplifier, "XIN", drain="D2"),
        "bias_diode": device_paths(amplifier, "XPB", drain="IN"),
        "tail": device_paths(amplifier, "XPB", drain="OUT1"),
        "vgn_feed": device_paths(amplifier, "XPB", drain="OUT2"),
        "vgp_sink": device_paths(amplifier, "XNB", drain="OUT1"),
        "pb_sink": device_paths(amplifier, "XNB", drain="OUT2"),
        "pb_cascode": device_paths(amplifier, "XNC"),
        "diode": device_paths(amplifier, "XTOP", drain="IN"),
        "mirror": device_paths(amplifier, "XTOP", drain="OUT1"),
        "stack_p_low": device_paths(amplifier, "XPS", drain="M1"),
        "stack_p_high": device_paths(amplifier, "XPS", drain="D1"),
        "stack_n_low": device_paths(amplifier, "XNS", drain="M1"),
        "stack_n_high": device_paths(amplifier, "XNS", drain="D1"),
        "floating_p": device_paths(amplifier, "XAB", drain="DP"),
        "shield": device_paths(amplifier, "XSH"),
        "cascode_x": device_paths(amplifier, "XFC", drain="D1"),
        "cascode_b": device_paths(amplifier, "XFC", drain="D2"),
        "sink": device_paths(amplifier, "XFC", drain="M1"),
        "output_n": device_paths(amplifier, "XOUT", drain="DN"),
        "output_p": device_paths(amplifier, "XOUT", drain="DP"),
    }


def estimate(amplifier, points: dict) -> SupplyEstimate:
    """The hand figure from ID, gm, gmb and gds of the follower's operating point at rest."""
    groups = device_groups(amplifier)

    def total(group, field):
        return _total(points, groups[group], field)

    def stack(low, high):
        return 1 / total(low, "gm") + 1 / total(high, "gm")

    # Growth of the PMOS bias currents: the NMOS source under pb takes more as its drain rises,
    # which the cascode between them passes on only as its gds over its gm
    diode_growth = total("pb_sink", "gds") * _feedthrough(points, groups["pb_cascode"])
    tail_rise = total("tail", "gds") + diode_growth * total("tail", "id") / total("bias_diode", "id")
    vgn_feed = total("vgn_feed", "gds") + diode_growth * total("vgn_feed", "id") / total("bias_diode", "id")

    # Node movements per volt of VDD
    x_rise = 1 + tail_rise / (2 * total("diode", "gm"))
    vgp_rise = 1 / (1 + total("vgp_sink", "gds") * stack("stack_p_low", "stack_p_high"))
    vgn_rise = vgn_feed * stack("stack_n_low", "stack_n_high")

    # a trails vgp as the floating PMOS's VDS (a - b) grows, and b rises so that the output NMOS
    # takes the output PMOS's extra current; both hold at once
    trail = total("floating_p", "gds") / total("floating_p", "gm")
    gm_p, gm_n = total("output_p", "gm"), total("output_n", "gm")
    b_rise = (total("output_p", "gds") + gm_p * (1 - (1 - trail) * vgp_rise)) / (gm_n + trail * gm_p)
    a_rise = vgp_rise - trail * (vgp_rise - b_rise)

    # Currents into a per volt of VDD. Both sides of the top mirror see the same change of VSG,
    # 1 - x_rise, and the output's own VSD change; their gm differ as their VSD do.
    mirror = ((total("mirror", "gm") - total("diode", "gm")) * (1 - x_rise)
              + total("mirror", "gds") * (1 - a_rise) - total("diode", "gds") * (1 - x_rise))
    xc_rise = x_rise * _feedthrough(points, groups["shield"]) + vgn_rise
    f1_rise = xc_rise * _feedthrough(points, groups["cascode_x"])
    f2_rise = b_rise * _feedthrough(points, groups["cascode_b"])
    fold = total("sink", "gds") * (f1_rise - f2_rise)
    return SupplyEstimate(tail_rise, x_rise, a_rise, b_rise, vgn_rise, mirror, fold, total("pair", "gm"))


def simulate(bench: str, corner: str, temperature: float, folder: Path) -> float:
    """dVout/dVDD of the follower from two DC points, VDD and VDD plus 10 mV."""
    deck = "\n".join([
        "* rapt supply rejection at DC",
        f".lib {models_folder() / 'cornerMOSlv.lib'} mos_{corner}",
        f".temp {temperature}",
        bench,
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"dc vdd {SUPPLY_V} {SUPPLY_V + SUPPLY_STEP_V} {SUPPLY_STEP_V}",
        "print v(out)",
        ".endc",
        ".end",
        "",
    ])
    return parse_sweep(run_ngspice(deck, folder))


def parse_sweep(text: str) -> float:
    """Slope of v(out) over the two supply points of the printed sweep."""
    rows = re.findall(r"^\s*\d+\s+(\S+)\s+(\S+)\s*$", text, re.M)
    try:
        values = [(float(supply), float(out)) for supply, out in rows]
    except ValueError:
        raise SupplyError("unparsed line in the supply sweep") from None
    if len(values) != 2:
        raise SupplyError(f"the supply sweep printed {len(values)} points, expected 2")
    (low, out_low), (high, out_high) = values
    if not all(math.isfinite(value) for value in (low, out_low, high, out_high)):
        raise SupplyError("the supply sweep holds a value that is not a finite number")
    if not high > low:
        raise SupplyError(f"the supply sweep does not rise: {low} V then {high} V")
    return (out_high - out_low) / (high - low)


def agrees(hand: float, simulated: float, limit: float = RATIO_LIMIT) -> bool:
    """Same sign, and within limit times either way."""
    if hand == 0 or simulated == 0 or (hand > 0) != (simulated > 0):
        return False
    ratio = hand / simulated
    return 1 / limit <= ratio <= limit
