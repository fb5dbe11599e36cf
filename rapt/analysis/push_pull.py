# Hand gain of the push-pull pair

import math
import re
from dataclasses import dataclass
from pathlib import Path

from rapt.analysis.devices import MODELS, REFERENCE_C
from rapt.analysis import operating_point
from rapt.analysis.operating_point import OperatingPointError, check_output, run_ngspice

BENCH = Path(__file__).resolve().parents[2] / "benches" / "push_pull.sp"
TOLERANCE = 0.2
VDD = 1.2

INSTANCE = re.compile(r"^X(\d+) .* (\S+)$", re.M)
NMOS_CURRENT = re.compile(r"^In(\d+) 0 cn\d+ (\S+)$", re.M)
PMOS_CURRENT = re.compile(r"^Ip(\d+) cp\d+ 0 (\S+)$", re.M)
GAIN = re.compile(r"^gain = (\S+)$")


class PushPullError(RuntimeError):
    """The bench or its output can't give a gain to compare."""


class GainMismatch(Exception):
    """The hand gain lies outside the tolerance of the simulated one."""


def hand_gain(pair, drain_current: float, temperature_c: float = REFERENCE_C, models=MODELS) -> float:
    """(gm_n + gm_p) / (gds_n + gds_p) from the hand model, both devices at one drain current."""
    nmos, pmos = models["n"], models["p"]
    gm = (nmos.gm(drain_current, pair.nmos.w, pair.nmos.l, temperature_c)
          + pmos.gm(drain_current, pair.pmos.w, pair.pmos.l, temperature_c))
    gds = (nmos.gds(drain_current, pair.nmos.w, pair.nmos.l, temperature_c)
           + pmos.gds(drain_current, pair.pmos.w, pair.pmos.l, temperature_c))
    return gm / gds


def spice_number(text: str) -> float:
    try:
        return operating_point.spice_number(text)
    except ValueError as error:
        raise PushPullError(str(error)) from error


def bench_pairs(text: str) -> list[tuple[str, float]]:
    """Cell and set drain current of each pair in the bench, in the order it prints the gains."""
    cells = {int(k): cell for k, cell in INSTANCE.findall(text)}
    nmos = {int(k): spice_number(value) for k, value in NMOS_CURRENT.findall(text)}
    pmos = {int(k): spice_number(value) for k, value in PMOS_CURRENT.findall(text)}
    if not cells:
        raise PushPullError("the bench instantiates no pair")
    if set(nmos) != set(cells) or set(pmos) != set(cells):
        raise PushPullError("the bench does not set both currents of every pair")
    pairs = []
    for k in sorted(cells):
        if nmos[k] != pmos[k]:
            raise PushPullError(f"{cells[k]}: NMOS set to {nmos[k]:g} A and PMOS to {pmos[k]:g} A")
        pairs.append((cells[k], nmos[k]))
    return pairs


def parse_gains(text: str, count: int) -> list[float]:
    """The gains the bench printed, exactly count of them, each finite and above zero."""
    try:
        check_output(text)
    except OperatingPointError as error:
        raise PushPullError(str(error)) from error
    gains = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("gain"):
            continue
        match = GAIN.match(line)
        if match is None:
            raise PushPullError(f"unparsed gain line: {line!r}")
        try:
            value = float(match[1])
        except ValueError:
            raise PushPullError(f"not a number: {line!r}") from None
        if not math.isfinite(value):
            raise PushPullError(f"not a finite number: {line!r}")
        if value <= 0:
            raise PushPullError(f"gain {value:g} in line {len(gains) + 1}: a servo missed its current or the "
                                "output its mid-supply")
        gains.append(value)
    if len(gains) != count:
        raise PushPullError(f"{len(gains)} gains in the ngspice output, expected {count}")
    return gains


@dataclass(frozen=True)
class Comparison:
    hand: float
    simulated: float
    tolerance: float

    @property
    def deviation(self) -> float:
        return self.hand / self.simulated - 1

    @property
    def holds(self) -> bool:
        return abs(self.deviation) <= self.tolerance

    def __str__(self) -> str:
        verdict = "within" if self.holds else "outside"
        return (f"hand {self.hand:.5g}, simulated {self.simulated:.5g} V/V, {100 * self.deviation:+.2f} % "
                f"({verdict} {100 * self.tolerance:g} %)")

    def require(self) -> None:
        if not self.holds:
            raise GainMismatch(str(self))


def compare(hand: float, simulated: float | None, tolerance: float = TOLERANCE) -> Comparison:
    """Judge the hand gain against the simulated one, relative to the simulated."""
    if simulated is None:
        raise PushPullError("no simulated gain to compare against")
    if not isinstance(simulated, (int, float)) or not math.isfinite(simulated) or simulated == 0:
        raise PushPullError(f"simulated gain {simulated!r} can't be compared against")
    if not isinstance(hand, (int, float)) or not math.isfinite(hand):
        raise PushPullError(f"hand gain {hand!r} is not a finite number")
    if not math.isfinite(tolerance) or tolerance < 0:
        raise PushPullError(f"tolerance {tolerance!r} must be a finite number of zero or more")
    return Comparison(float(hand), float(simulated), float(tolerance))


def run_bench(subcircuits: str, run_folder: Path, corner: str = "tt", temperature_c: float = REFERENCE_C,
              bench: Path = BENCH) -> dict[str, tuple[float, float]]:
    """Set current and simulated gain of every pair in the bench, by cell name."""
    text = Path(bench).read_text()
    pairs = bench_pairs(text)
    try:
        deck = operating_point.bench_deck(text, subcircuits, corner, temperature_c, VDD)
        output = run_ngspice(deck, Path(run_folder))
    except OperatingPointError as error:
        raise PushPullError(str(error)) from error
    gains = parse_gains(output, len(pairs))
    return {cell: (current, gain) for (cell, current), gain in zip(pairs, gains)}
