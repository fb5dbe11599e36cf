# Crossings study table

import argparse
import csv
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

STUDY = Path("signoff/crossings.study.toml")
VALUES = Path("spec/values.csv")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
HEADER = (".. Written by make crossings (python3 -m rapt.study.crossings) from the runs named below;\n"
          "   change the study or the design, not this file\n")


class StudyError(Exception):
    """The study's runs can't be read into a table."""


@dataclass(frozen=True)
class Row:
    name: str
    unit: str
    low: float | None
    high: float | None
    at: dict[str, list[str]]
    stretch: bool
    samples: int = 0
    corners: tuple[str, ...] | None = None

    def passes(self, value: float) -> bool:
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def worse(self, value: float, other: float) -> bool:
        """Whether value lies further toward failing than other; a row without a limit keeps the greatest."""
        return value < other if self.low is not None else value > other

    def limit(self) -> str:
        if self.low is not None:
            return f"at least {self.low:g}"
        return f"at most {self.high:g}" if self.high is not None else "no limit"

    def runs_at(self, crossing: str) -> bool:
        return self.corners is None or crossing in self.corners

    def places(self) -> list[str]:
        """Every combination of the row's at, and every sample, as signoff writes it after the corner."""
        keys = sorted(self.at)
        places = [" ".join(f"{key}={value}" for key, value in zip(keys, values))
                  for values in itertools.product(*(self.at[key] for key in keys))]
        if self.samples:
            places = [f"{place} sample {k}".strip() for place in places for k in range(1, self.samples + 1)]
        return places


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float
    vdd: float
    cap: str


@dataclass(frozen=True)
class Figure:
    value: float
    place: str
    passed: bool
    others: tuple[tuple[float, str], ...] = ()
    count: int = 1


def _number(text: str) -> str:
    """A number as signoff spells it in a place, 100 and not 100.0; an expression as written."""
    try:
        value = float(text)
    except ValueError:
        return text
    return f"{value:g}" if math.isfinite(value) else text


def read_study(path: Path) -> tuple[list[Crossing], list[Row]]:
    try:
        study = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    try:
        crossings = [Crossing(corner["name"], corner["process"], float(corner["temp"]), float(corner["vdd"]),
                              corner.get("cap", "typ")) for corner in study.get("corner", [])]
        rows = []
        names = {crossing.name for crossing in crossings}
        for spec in study.get("spec", []):
            low, high = spec.get("min"), spec.get("max")
            stretch = bool(spec.get("stretch", False))
            if low is not None and high is not None or low is None and high is None and not stretch:
                raise StudyError(f"{path}: row {spec['name']} needs exactly one of min and max, "
                                 f"or neither on a stretch row")
            at = {key: [_number(str(value)) for value in (values if isinstance(values, list) else [values])]
                  for key, values in spec.get("at", {}).items()}
            corners = spec.get("corners")
            if corners is not None:
                unknown = sorted(set(corners) - names)
                if unknown:
                    raise StudyError(f"{path}: row {spec['name']} names {', '.join(unknown)}, which is no crossing")
                corners = tuple(corners)
            rows.append(Row(spec["name"], spec.get("unit", ""), low, high, at, stretch,
                            int(spec.get("samples", 0)), corners))
    except KeyError as error:
        raise StudyError(f"{path}: a corner or a row has no {error}") from None
    if not crossings or not rows:
        raise StudyError(f"{path}: the study has {len(crossings)} corners and {len(rows)} rows")
    return crossings, rows


def read_values(path: Path) -> dict[tuple[str, str], float]:
    """Every value of a run by (row, place), where the place is the corner and the row's at."""
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        raise StudyError(f"{path}: line 1 must name the columns {','.join(COLUMNS)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise StudyError(f"{path}: line {number} has {len(line)} fields, not {len(COLUMNS)}")
        row, where, text = line[0], line[1], line[2]
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{path}: line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{path}: line {number}: {text!r} is not a finite number")
        if (row, where) in values:
            raise StudyError(f"{path}: line {number}: row {row} at {where} appears twice")
        values[(row, where)] = value
    return values


def judge(crossings: list[Crossing], rows: list[Row], values: dict[tuple[str, str], float],
          source: str) -> dict[tuple[str, str], Figure]:
    """The worst figure of each row at each crossing; every value the study asks for must be there."""
    table = {}
    used = set()
    for crossing in crossings:
        for row in rows:
            if not row.runs_at(crossing.name):
                continue
            found = []
            for place in row.places():
                where = f"{crossing.name} {place}".strip()
                if (row.name, where) not in values:
                    raise StudyError(f"{source}: no value of row {row.name} at {where}, so that run did not finish")
                used.add((row.name, where))
                found.append((values[(row.name, where)], place))

            # Keep the worst, and every other failing value
            worst = found[0]
            for value, place in found[1:]:
                if row.worse(value, worst[0]):
                    worst = (value, place)
            others = tuple((value, place) for value, place in found
                           if (value, place) != worst and not row.passes(value))
            table[(crossing.name, row.name)] = Figure(worst[0], worst[1], row.passes(worst[0]), others, len(found))
    extra = sorted(set(values) - used)
    if extra:
        row, where = extra[0]
        raise StudyError(f"{source}: {len(extra)} values that the study does not ask for, the first row {row} at {where}")
    return table


def run_date(path: Path) -> str:
    return datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")


def _cell(row: Row, figure: Figure | None) -> str:
    if figure is None:
        return "not run"
    text = f"{figure.value:.4g}"
    if figure.place:
        load = figure.place.split("=", 1)[1] if re.fullmatch(r"iload_ua=\S+", figure.place) else figure.place
        text += f" ({load})"
    if row.samples:
        failed = len(figure.others) + (not figure.passed)
        text += f", {failed} of {figure.count} miss" if failed else f", all {figure.count} meet"
    if not figure.passed:
        text = f"**{text} miss**"
    return text


def table_text(title: str, run: str, crossings: list[Crossing], rows: list[Row],
               table: dict[tuple[str, str], Figure]) -> str:
    lines = [title, "~" * len(title), "", run, "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Corner"]
    lines += [f"     - {row.name}{' (stretch)' if row.stretch else ''} ({row.unit}, {row.limit()})" for row in rows]
    for crossing in crossings:
        corner = f"{crossing.process}, {crossing.temp:g} C, {crossing.vdd:g} V, MIM {crossing.cap}"
        lines += [f"   * - {crossing.name}", f"     - {corner}"]
        lines += [f"     - {_cell(row, table.get((crossing.name, row.name)))}" for row in rows]
    return "\n".join(lines) + "\n"


def summary_text(crossings: list[Crossing], rows: list[Row],
                 tables: list[tuple[str, dict[tuple[str, str], Figure]]]) -> str:
    """One line a crossing and one column a run, naming the rows that miss."""
    title = "Misses by crossing"
    lines = [title, "~" * len(title), "",
             "Each column is one run of the study, as in the tables below it. A stretch row's miss is not named.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Crossing"]
    lines += [f"     - {label}" for label, _ in tables]
    for crossing in crossings:
        lines.append(f"   * - {crossing.name}")
        for _, table in tables:
            missed = [row.name for row in rows if not row.stretch and (crossing.name, row.name) in table
                      and not table[(crossing.name, row.name)].passed]
            lines.append(f"     - {', '.join(missed) if missed else 'none'}")
    return "\n".join(lines) + "\n"


def misses(crossings: list[Crossing], rows: list[Row], table: dict[tuple[str, str], Figure]) -> list[str]:
    found = []
    for crossing in crossings:
        for row in rows:
            figure = table.get((crossing.name, row.name))
            if figure is not None and not figure.passed and not row.stretch:
                where = f" at {figure.place}" if figure.place else ""
                also = "".join(f", {value:.4g} at {place}" for value, place in figure.others)
                found.append(f"{crossing.name} {row.name} {figure.value:.4g} {row.unit}{where}{also} ({row.limit()})")
    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rapt.study.crossings",
                                     description="table of the crossings study from its signoff sim runs")
    parser.add_argument("runs", nargs="+", help="LABEL=FOLDER of a signoff sim --out run, in table order")
    parser.add_argument("--study", default=str(STUDY), help="the study's configuration")
    parser.add_argument("--out", required=True, help="reStructuredText file to write")
    args = parser.parse_args(argv)
    try:
        crossings, rows = read_study(Path(args.study))
        parts, tables = [], []
        for run in args.runs:
            label, separator, folder = run.partition("=")
            if not separator or not label or not folder:
                raise StudyError(f"{run!r} is not LABEL=FOLDER")
            path = Path(folder) / VALUES
            table = judge(crossings, rows, read_values(path), str(path))
            tables.append((label, table))
            found = misses(crossings, rows, table)
            said = (f"Run with ``signoff sim`` on {run_date(path)} by ``make crossings`` ({label}, "
                    f"``{folder}``). Each cell is the worst value at that crossing, with the load in uA "
                    f"where the row has one, and the greatest where the row has no limit. A figure in bold "
                    f"marked miss misses its row, and every other figure meets it. A row of mismatch samples "
                    f"gives its worst sample and how many miss. {len(found)} {'miss' if len(found) == 1 else 'misses'}.")
            parts.append(table_text(f"The study, {label}", said, crossings, rows, table))
            for miss in found:
                print(f"{label}: miss {miss}")
        parts = [HEADER, summary_text(crossings, rows, tables), *parts]
    except StudyError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text("\n".join(parts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
