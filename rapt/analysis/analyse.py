# Hand figures of the op-amp beside ngspice

import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rapt.analysis.operating_point import (CAP_CORNERS, OperatingPointError, models_folder,
                                           run_ngspice, run_operating_point)
from rapt.analysis import supply
from rapt.analysis.capacitance import array_capacitance
from rapt.analysis.single_stage import two_stage, within
from rapt.blocks.opamp_ab import OpampAB

LOAD_F = 5e-12

# Tolerances: 20 % on gain and GBW, 30 % on figures of the non-dominant pair
TOLERANCES = {"dc_gain": 0.2, "gbw_hz": 0.2, "phase_margin_deg": 0.2, "loop_gain_f0": 0.3}

# The model lumps nodes A and B into node 1, but the floating class-AB pair keeps them apart
# at f0, so the op-amp's pair is far better damped than the model's. These figures are
# printed and not judged on the op-amp; two_stage is held to them on its own linear model.
UNJUDGED = {"phase_margin_deg", "loop_gain_f0"}


class AnalyseError(RuntimeError):
    """A figure could not be computed or simulated."""


@dataclass(frozen=True)
class Comparison:
    name: str
    hand: float
    simulated: float
    tolerance: float

    @property
    def error(self) -> float:
        return (self.hand - self.simulated) / self.simulated

    @property
    def passed(self) -> bool:
        return within(self.hand, self.simulated, self.tolerance)

    @property
    def judged(self) -> bool:
        return self.name not in UNJUDGED


def miller_capacitance(amplifier: OpampAB, corner: str) -> float:
    """Cc from the kit's cmim densities at the corner's cap case, both Miller arrays together.
    The direct array on the output PMOS gate counts in full, because node a follows b through the
    floating class-AB pair near f0 and during slewing."""
    case = CAP_CORNERS[corner]
    return array_capacitance(amplifier.miller, case) + array_capacitance(amplifier.miller_a, case)


def device_paths(amplifier: OpampAB, instance: str, drain: str | None = None) -> list[str]:
    """Devices of one placed primitive, optionally only those on one drain port."""
    for name, primitive, _ in amplifier.instances():
        if name == instance:
            lines = [line.split() for line in primitive.subckt().splitlines() if line.startswith("X")]
            return [f"xdut.{name}.{words[0]}".lower() for words in lines
                    if (drain is None or words[1] == drain) and not words[1] == words[2] == words[3]]
    raise AnalyseError(f"no instance {instance} in {amplifier.name}")


def bench(amplifier: OpampAB, corner: str, probe: bool = True) -> str:
    """The follower with its Tian probe, or with the loop closed by a plain 0 V source."""
    library = models_folder() / "cornerCAP.lib"
    sources = ["vprobe out inn dc 0 ac 1", "iprobe 0 inn dc 0 ac 0"] if probe else ["vprobe out inn 0"]
    return "\n".join([
        f".lib {library} {CAP_CORNERS[corner]}",
        amplifier.subckt(),
        "vdd vdd 0 1.2",
        "ibias vdd ibias 5u",
        "vinp inp 0 0.5",
        "xdut vdd 0 inp inn out ibias opamp_ab",
        "cload out 0 5p",
        *sources,
    ])


def hand_model(amplifier: OpampAB, points: dict, corner: str) -> dict[str, float]:
    """Small-signal values of the two-stage model from the operating point."""
    def total(paths, field):
        return sum(getattr(points[p], field) for p in paths)

    side = device_paths(amplifier, "XIN", drain="D2")
    cascode = device_paths(amplifier, "XFC", drain="D2")
    sink = device_paths(amplifier, "XFC", drain="M2")
    top = device_paths(amplifier, "XTOP", drain="OUT1")
    output = device_paths(amplifier, "XOUT")

    # Node 1 joins A and B, which the floating pair ties together at high frequency
    gmc = total(cascode, "gm")
    cascode_conductance = total(cascode, "gds") * (total(sink, "gds") + total(side, "gds")) / gmc
    return {
        "gm1": total(side, "gm"),
        "gm_out": total(output, "gm"),
        "gmc": gmc,
        "r1": 1 / (total(top, "gds") + cascode_conductance),
        "r2": 1 / total(output, "gds"),
        "cc": miller_capacitance(amplifier, corner),
        "c1": total(output, "cgs") + total(output, "cgd"),
        "cl": LOAD_F,
    }


def hand_response(model: dict[str, float], frequencies: np.ndarray) -> np.ndarray:
    """H(j w) of the cascoded Miller model that two_stage describes."""
    gm1, gm_out, gmc, r1, r2, cc, c1, cl = (model[k] for k in ("gm1", "gm_out", "gmc", "r1", "r2", "cc", "c1", "cl"))
    s = 2j * math.pi * frequencies
    numerator = gm1 * gm_out * r1 * r2 * (gmc + s * cc)
    denominator = (gmc + s * (gm_out * gmc * r1 * r2 * cc + gmc * r2 * (cl + cc) + gmc * r1 * c1 + cc)
                   + s ** 2 * (r1 * r2 * c1 * gmc * (cl + cc) + r1 * c1 * cc + r2 * cl * cc)
                   + s ** 3 * r1 * r2 * c1 * cl * cc)
    return numerator / denominator


def figures_of(frequencies: np.ndarray, response: np.ndarray, f0: float) -> dict[str, float]:
    """DC gain, last unity crossing, phase margin there, and the gain at the pair's frequency."""
    magnitude = np.abs(response)
    phase = np.degrees(np.unwrap(np.angle(response)))
    if not (np.all(np.isfinite(magnitude)) and np.all(np.isfinite(phase))):
        raise AnalyseError("the response holds a value that is not a number")
    above = np.where(magnitude >= 1)[0]
    if len(above) == 0 or above[-1] == len(frequencies) - 1:
        raise AnalyseError("the loop gain never falls through unity in the swept range")
    if not frequencies[0] < f0 < frequencies[-1]:
        raise AnalyseError(f"the pair's frequency {f0:.3g} Hz lies outside the swept range")
    k = above[-1]
    span = [np.log(magnitude[k]), np.log(magnitude[k + 1])]
    unity = float(np.exp(np.interp(0, span[::-1], np.log(frequencies[k:k + 2])[::-1])))
    return {
        "dc_gain": float(magnitude[0]),
        "gbw_hz": unity,
        "phase_margin_deg": 180 + float(np.interp(np.log(unity), np.log(frequencies), phase)),
        "loop_gain_f0": float(np.exp(np.interp(np.log(f0), np.log(frequencies), np.log(magnitude)))),
    }


def parse_loop(text: str) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and complex loop gain from the printed table of the AC runs."""
    rows = []
    for line in text.splitlines():
        match = re.match(r"^\s*\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$", line)
        if match:
            try:
                rows.append([float(v) for v in match.groups()])
            except ValueError as error:
                raise AnalyseError(f"unparsed line of the loop table: {line.strip()!r}") from error
    if len(rows) < 10:
        raise AnalyseError("the ngspice output holds no loop-gain table")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def simulate_loop(amplifier: OpampAB, corner: str, temperature: float, folder: Path) -> tuple[np.ndarray, np.ndarray]:
    models = models_folder() / "cornerMOSlv.lib"
    deck = "\n".join([
        "* rapt analyse loop gain",
        f".lib {models} mos_{corner}",
        f".temp {temperature}",
        bench(amplifier, corner),
        ".control",
        "set num_threads=1",
        "set width=200",
        "ac dec 20 10 10g",
        "alter vprobe acmag=0",
        "alter iprobe acmag=1",
        "ac dec 20 10 10g",
        "let tv = -ac1.v(out) / ac1.v(inn)",
        "let ti = -ac2.i(vprobe) / (ac2.i(vprobe) + 1)",
        "let tloop = (tv * ti - 1) / (tv + ti + 2)",
        "let tre = real(tloop)",
        "let tim = imag(tloop)",
        "print tre tim",
        ".endc",
        ".end",
        "",
    ])
    return parse_loop(run_ngspice(deck, folder))


def analyse(amplifier: OpampAB, corner: str = "tt", temperature: float = 27.0,
            folder: Path | None = None) -> tuple[dict, list[Comparison]]:
    if corner not in CAP_CORNERS:
        raise AnalyseError(f"unknown corner {corner!r}, expected one of {', '.join(CAP_CORNERS)}")
    with tempfile.TemporaryDirectory(prefix="rapt-analyse-") as scratch:
        root = Path(folder) if folder is not None else Path(scratch)
        follower = bench(amplifier, corner, probe=False)
        paths = {p for i in ("XIN", "XFC", "XTOP", "XOUT") for p in device_paths(amplifier, i)}
        paths |= {p for group in supply.device_groups(amplifier).values() for p in group}
        points = run_operating_point(follower, sorted(paths), corner, temperature, root / "op")
        frequencies, loop = simulate_loop(amplifier, corner, temperature, root / "ac")
        supply_dc = supply.simulate(follower, corner, temperature, root / "dc")

    # Compare the model's figures with the simulated loop gain
    model = hand_model(amplifier, points, corner)
    hand = two_stage(**model)
    expected = figures_of(frequencies, hand_response(model, frequencies), hand.f0_hz)
    simulated = figures_of(frequencies, loop, hand.f0_hz)

    # Take the gain and GBW from two_stage itself, and the rest from its model's response
    expected.update(dc_gain=hand.dc_gain, gbw_hz=hand.unity_gain_hz)
    comparisons = [Comparison(name, expected[name], simulated[name], tolerance)
                   for name, tolerance in TOLERANCES.items()]
    figures = dict(model, f0_hz=hand.f0_hz, damping=hand.damping, zero_hz=hand.zero_hz,
                   gain_margin_db=hand.gain_margin_db, supply=supply.estimate(amplifier, points),
                   supply_dc=supply_dc)
    return figures, comparisons


def main(argv: list[str] | None = None) -> int:
    import argparse

    parser = argparse.ArgumentParser(prog="rapt analyse", description="hand figures of opamp_ab beside ngspice")
    parser.add_argument("cell", choices=["opamp_ab"])
    parser.add_argument("--corner", default="tt", choices=sorted(CAP_CORNERS))
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args(argv)
    print(f"analysing {args.cell} at {args.corner}, {args.temp:g} C")
    try:
        figures, comparisons = analyse(OpampAB(), args.corner, args.temp)
    except (AnalyseError, OperatingPointError, supply.SupplyError, ValueError) as error:
        print(f"rapt analyse: {error}", file=sys.stderr)
        return 2
    for name in ("gm1", "gm_out", "gmc", "r1", "r2", "cc", "c1", "f0_hz", "damping", "zero_hz"):
        print(f"  {name:16s} {figures[name]:.4g}")
    print(f"  {'figure':16s} {'hand':>12s} {'ngspice':>12s} {'error':>8s} {'limit':>6s}")
    for item in comparisons:
        verdict = ("ok" if item.passed else "OFF") if item.judged else "not judged"
        print(f"  {item.name:16s} {item.hand:12.4g} {item.simulated:12.4g} {item.error * 100:7.1f}% "
              f"{item.tolerance * 100:5.0f}%  {verdict}")
    failed = [c.name for c in comparisons if c.judged and not c.passed]

    # Supply rejection at DC, judged within a factor
    estimate, simulated = figures["supply"], figures["supply_dc"]
    agrees = supply.agrees(estimate.gain, simulated)
    print(f"  {'dvout_dvdd':16s} {estimate.gain:12.4g} {simulated:12.4g} {estimate.gain / simulated:7.2f}x "
          f"{supply.RATIO_LIMIT:5.1f}x  {'ok' if agrees else 'OFF'}")
    print(f"    mirror {estimate.mirror_current * 1e9:.1f} nA/V, fold nodes {estimate.fold_current * 1e9:.1f} nA/V, "
          f"x {estimate.x_rise:.4f}, a {estimate.a_rise:.4f}, b {estimate.b_rise:.4f} V/V")
    if not agrees:
        failed.append("dvout_dvdd")
    print("hand analysis agrees" if not failed else f"hand analysis off for {', '.join(failed)}")
    return 1 if failed else 0
