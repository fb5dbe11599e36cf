# Cascode output resistance by hand

import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from rapt.analysis import operating_point
from rapt.analysis.operating_point import (CORNERS, OperatingPoint, OperatingPointError, check_output, run_ngspice,
                                           run_operating_point)
from rapt.sweep import CASCODES, STACKS

DECK = Path(__file__).resolve().parents[2] / "benches" / "cascode.sp"
SUPPLY_V = 1.2
TOLERANCE = 0.3

STACK_FIGURE = "rout_mohm"
CASCODE_FIGURE = "cascode_rout_mohm"
FIGURE = re.compile(rf"^({STACK_FIGURE}|{CASCODE_FIGURE}) = (\S*)\s*$", re.M)
PROBE = re.compile(r"^let (\w+) = mag\(v\((\w+)\)\) / 1e6$", re.M)
ECHO = re.compile(r'^echo "(\w+) = \$&(\w+)"$', re.M)


class CascodeError(RuntimeError):
    """The output resistance could not be read, estimated or compared."""


@dataclass(frozen=True)
class BenchCell:
    """One cell of the bench: its primitive, instance, nets and the figure that it prints."""

    primitive: object
    instance: str
    nets: dict[str, str]
    figure: str
    source_resistance: float | None = None

    @property
    def name(self) -> str:
        return self.primitive.name

    def devices(self) -> tuple[list[str], list[str]]:
        """Device paths of the lower and the upper device of stack 1, or of the cascode (upper)."""
        lower, upper = [], []
        for line in self.primitive.subckt().splitlines():
            words = line.split()
            if not words[0].startswith("X"):
                continue
            path = f"{self.instance}.{words[0]}".lower()
            if self.figure == CASCODE_FIGURE or words[1] == "D1":
                upper.append(path)
            elif words[1] == "M1":
                lower.append(path)
        return lower, upper

    @property
    def body_on_source(self) -> bool:
        """True when the bench ties the upper device's bulk to its own source, as a split well does."""
        for line in self.primitive.subckt().splitlines():
            words = line.split()
            if words[0].startswith("X") and words[1] in ("D1", "D"):
                return self.nets.get(words[3], words[3]) == self.nets.get(words[4], words[4])
        raise CascodeError(f"{self.name}: no upper device on the top drain")


@dataclass(frozen=True)
class Comparison:
    cell: str
    figure: str
    hand_mohm: float
    measured_mohm: float

    @property
    def error(self) -> float:
        return (self.hand_mohm - self.measured_mohm) / self.measured_mohm

    @property
    def passed(self) -> bool:
        return agrees(self.hand_mohm, self.measured_mohm)


def _positive(name: str, value) -> float:
    if value is None:
        raise CascodeError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CascodeError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise CascodeError(f"{name} = {value!r}: must be a positive finite number")
    return float(value)


def agrees(hand, measured, tolerance: float = TOLERANCE) -> bool:
    """True when the hand Rout lies within tolerance of the measured one."""
    hand = _positive("hand Rout", hand)
    measured = _positive("measured Rout", measured)
    return abs(hand - measured) <= tolerance * measured


def _sum(points: list[OperatingPoint], field: str, role: str) -> float:
    if not points:
        raise CascodeError(f"no operating point for the {role} device")
    return sum(getattr(point, field) for point in points)


def stack_rout(lower: list[OperatingPoint], upper: list[OperatingPoint], body_on_source: bool = False) -> float:
    """ro_u + ro_l + (gm_u + gmb_u) ro_u ro_l, with the fingers of each device summed."""
    ro_lower = 1 / _positive("gds of the lower device", _sum(lower, "gds", "lower"))
    ro_upper = 1 / _positive("gds of the upper device", _sum(upper, "gds", "upper"))

    # Drop gmb when the upper bulk sits on its source, because its VBS then never moves
    body = 0.0 if body_on_source else _sum(upper, "gmb", "upper")
    gain = _positive("gm + gmb of the upper device", _sum(upper, "gm", "upper") + body)
    return ro_upper + ro_lower + gain * ro_upper * ro_lower


def cascode_rout(device: list[OperatingPoint], source_resistance: float) -> float:
    """ro (1 + (gm + gmb) Rs) + Rs, with the fingers summed."""
    rs = _positive("source resistance", source_resistance)
    ro = 1 / _positive("gds of the cascode", _sum(device, "gds", "cascode"))
    gain = _positive("gm + gmb of the cascode", _sum(device, "gm", "cascode") + _sum(device, "gmb", "cascode"))
    return ro * (1 + gain * rs) + rs


def spice_number(text: str) -> float:
    try:
        return operating_point.spice_number(text)
    except ValueError as error:
        raise CascodeError(str(error)) from error


# Reading the bench

def bench_cells(deck: str) -> list[BenchCell]:
    """The cells of the bench in the order in which it prints their figures."""
    primitives = {p.name: p for p in STACKS + CASCODES}
    lines = deck.splitlines()

    # Collect the instances of the sweep's cells
    instances = {}
    for line in lines:
        words = line.split()
        if words and words[0].upper().startswith("X") and words[-1] in primitives:
            primitive = primitives[words[-1]]
            if len(words) - 2 != len(primitive.ports):
                raise CascodeError(f"{words[0]}: {len(words) - 2} nets for the {len(primitive.ports)} ports "
                                   f"of {primitive.name}")
            instances[words[0].lower()] = (primitive, dict(zip(primitive.ports, words[1:-1])))
    if not instances:
        raise CascodeError("the bench instantiates no cell of the sweep")

    # Follow each printed figure to its probe node and the cell whose drain that is
    probes = dict(PROBE.findall(deck))
    cells = []
    for figure, vector in ECHO.findall(deck):
        if figure not in (STACK_FIGURE, CASCODE_FIGURE):
            continue
        if vector not in probes:
            raise CascodeError(f"{figure} prints {vector}, which no let line measures")
        drain = "D1" if figure == STACK_FIGURE else "D"
        owners = [(name, primitive, nets) for name, (primitive, nets) in instances.items()
                  if nets.get(drain) == probes[vector] and (drain == "D1") == (primitive in STACKS)]
        if len(owners) != 1:
            raise CascodeError(f"{figure} from v({probes[vector]}): {len(owners)} cells have it as {drain}")
        name, primitive, nets = owners[0]
        resistance = source_resistance(lines, nets["S"]) if figure == CASCODE_FIGURE else None
        cells.append(BenchCell(primitive, name, nets, figure, resistance))

    # Check that every instance prints exactly one figure
    printed = [cell.instance for cell in cells]
    unprinted = ", ".join(sorted(set(instances) - set(printed))) or "none"
    twice = ", ".join(sorted({name for name in printed if printed.count(name) > 1})) or "none"
    if unprinted != "none" or twice != "none":
        raise CascodeError(f"cells printed never: {unprinted}; twice: {twice}")
    return cells


def source_resistance(lines: list[str], node: str) -> float:
    """The bench resistor that stands for the node a cascode shields."""
    found = [line.split() for line in lines
             if line.split() and line.split()[0].upper().startswith("R") and node in line.split()[1:3]]
    if len(found) != 1:
        raise CascodeError(f"{len(found)} resistors on the cascode source {node}, expected one")
    if len(found[0]) < 4:
        raise CascodeError(f"resistor without a value: {' '.join(found[0])}")
    return spice_number(found[0][3])


def read_figures(text: str, cells: list[BenchCell]) -> list[float]:
    """The printed Rout of each cell, in MOhm; each figure must be printed once for each of its cells."""
    try:
        check_output(text)
    except OperatingPointError as error:
        raise CascodeError(str(error)) from error
    values = {STACK_FIGURE: [], CASCODE_FIGURE: []}
    for figure, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise CascodeError(f"{figure} is not a number: {value!r}") from None
        if not math.isfinite(number) or number <= 0:
            raise CascodeError(f"{figure} = {value}: not a positive finite number")
        values[figure].append(number)
    for figure, found in values.items():
        expected = sum(cell.figure == figure for cell in cells)
        if len(found) != expected:
            raise CascodeError(f"the run printed {len(found)} {figure}, expected {expected}")
    order = {figure: iter(found) for figure, found in values.items()}
    return [next(order[cell.figure]) for cell in cells]


# Running the bench

def _cells_text(netlists: dict[str, str] | None) -> str:
    netlists = netlists or {}
    unknown = set(netlists) - {p.name for p in STACKS + CASCODES}
    if unknown:
        raise CascodeError(f"not a cell of the bench: {', '.join(sorted(unknown))}")
    return "\n".join(netlists.get(p.name, p.subckt()) for p in STACKS + CASCODES)


def _body(deck: str) -> list[str]:
    lines = deck.replace("{vdd}", f"{SUPPLY_V}").splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CascodeError("the bench must begin with a title line")
    return lines


def bench_deck(deck: str, corner: str, temperature: float, netlists: dict[str, str] | None = None) -> str:
    """The bench as signoff runs it, with models, temperature and cells filled in."""
    return operating_point.bench_deck(deck, _cells_text(netlists), corner, temperature, SUPPLY_V) + "\n"


def operating_netlist(deck: str) -> str:
    """The bench without its title, control block and .end, on the schematic cells."""
    kept, inside = [], False
    for line in _body(deck)[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and word != ".end":
            kept.append(line)
    return _cells_text(None) + "\n" + "\n".join(kept) + "\n"


def hand_figures(cells: list[BenchCell], points: dict[str, OperatingPoint]) -> list[float]:
    """Hand Rout of each cell in MOhm."""
    figures = []
    for cell in cells:
        lower, upper = cell.devices()
        missing = [path for path in lower + upper if path not in points]
        if missing:
            raise CascodeError(f"{cell.name}: no operating point for {', '.join(missing)}")
        if cell.figure == STACK_FIGURE:
            rout = stack_rout([points[p] for p in lower], [points[p] for p in upper], cell.body_on_source)
        else:
            rout = cascode_rout([points[p] for p in upper], cell.source_resistance)
        figures.append(rout / 1e6)
    return figures


def compare(corner: str, temperature: float, folder: Path, netlists: dict[str, str] | None = None,
            deck: str | None = None) -> list[Comparison]:
    """Hand Rout from the schematic's operating point against the bench's, whose cells may be
    replaced by other netlists (an extraction)."""
    deck = DECK.read_text() if deck is None else deck
    cells = bench_cells(deck)
    folder = Path(folder)

    # Run the schematic's operating point, then the bench
    paths = sorted({path for cell in cells for group in cell.devices() for path in group})
    try:
        points = run_operating_point(operating_netlist(deck), paths, corner, temperature, folder / "op")
        text = run_ngspice(bench_deck(deck, corner, temperature, netlists), folder / "ac")
    except OperatingPointError as error:
        raise CascodeError(str(error)) from error

    # Pair the measured and hand figures cell by cell
    measured = read_figures(text, cells)
    hand = hand_figures(cells, points)
    return [Comparison(cell.name, cell.figure, h, m) for cell, h, m in zip(cells, hand, measured)]


def main(argv: list[str] | None = None) -> int:
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m rapt.analysis.cascode",
                                     description="hand Rout of the cascode bench's cells beside the bench")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--extracted", nargs="*", default=[], metavar="CELL",
                        help="cells to take from build/extracted/CELL.spice instead of the schematic")
    parser.add_argument("--runs", help="keep the ngspice runs in this folder")
    args = parser.parse_args(argv)
    print(f"cascode bench at {args.corner}, {args.temp:g} C")
    try:
        netlists = {}
        for name in args.extracted:
            path = Path("build") / "extracted" / f"{name}.spice"
            if not path.is_file():
                raise CascodeError(f"{path} not found; run signoff extract first")
            netlists[name] = path.read_text()
        with tempfile.TemporaryDirectory(prefix="rapt-cascode-") as scratch:
            comparisons = compare(args.corner, args.temp, Path(args.runs or scratch), netlists)
    except CascodeError as error:
        print(f"rapt cascode: {error}", file=sys.stderr)
        return 2

    # Print the table
    print(f"  {'cell':40s} {'hand (MOhm)':>12s} {'bench (MOhm)':>13s} {'error':>8s}")
    for item in comparisons:
        source = " (extracted)" if item.cell in netlists else ""
        print(f"  {item.cell:40s} {item.hand_mohm:12.4g} {item.measured_mohm:13.4g} {item.error * 100:7.1f}%  "
              f"{'ok' if item.passed else 'OFF'}{source}")
    failed = [item.cell for item in comparisons if not item.passed]
    print(f"hand Rout agrees within {TOLERANCE:.0%}" if not failed else f"hand Rout off for {', '.join(failed)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
