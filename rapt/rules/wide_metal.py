# Spacing beside wide metal lines

from dataclasses import dataclass

import klayout.db as db

from rapt.rules.gds import region


@dataclass(frozen=True)
class WideRule:
    """At least space_nm beside a line wider than width_nm over a parallel run longer than run_nm."""

    layer: str
    name: str
    width_nm: int
    run_nm: int
    space_nm: int

    def describe(self) -> str:
        return (f"{self.layer} {self.name} beside a line wider than {self.width_nm / 1000:g} um over a run "
                f"above {self.run_nm / 1000:g} um")


RULES = (
    WideRule("Metal1", "M1.e", 300, 1000, 220),
    WideRule("Metal1", "M1.f", 10_000, 10_000, 600),
    *(WideRule(f"Metal{n}", f"M{n}.e", 390, 1000, 240) for n in range(2, 6)),
    *(WideRule(f"Metal{n}", f"M{n}.f", 10_000, 10_000, 600) for n in range(2, 6)),
    WideRule("TopMetal2", "TM2.bR", 5000, 50_000, 5000),
)

# Neighbours are looked for out to this many times the rule's spacing, to report the margin
REACH = 5


@dataclass(frozen=True)
class Gap:
    """The space between two facing edges, one of them on a wide line, in nm."""

    rule: WideRule
    space: int
    run: int
    box: db.Box

    @property
    def passed(self) -> bool:
        return self.space >= self.rule.space_nm

    def where(self) -> str:
        return f"({self.box.left / 1000:.3f}, {self.box.bottom / 1000:.3f}) um"


def wide_parts(metal: db.Region, rule: WideRule) -> db.Region:
    """The parts of the metal wider than the rule's width: an opening by half that width."""
    half = rule.width_nm // 2
    return metal.sized(-half).sized(half)


def gaps(metal: db.Region, rule: WideRule, reach: int) -> list[Gap]:
    """Every space under reach between a wide part and any metal, over a run above the rule's.

    The check runs without shielding, because the edges of the wide parts lie on the metal's
    own edges and would otherwise hide a gap between two wide lines. Each such gap is then found
    from both sides, so gaps are kept once for each place.
    """
    wide = wide_parts(metal, rule)
    pairs = metal.separation_check(wide, reach, False, db.Metrics.Projection, None, rule.run_nm + 1, None, False)
    found = {}
    for pair in pairs.each():
        box = pair.bbox()
        key = (box.left, box.bottom, box.right, box.top)
        found.setdefault(key, Gap(rule, pair.distance(), min(pair.first.length(), pair.second.length()), box))
    return sorted(found.values(), key=lambda gap: (gap.space, gap.box.left, gap.box.bottom))


@dataclass(frozen=True)
class RuleResult:
    """The gaps that one rule found in a cell that has a line wide enough for it."""

    rule: WideRule
    gaps: list[Gap]

    @property
    def violations(self) -> list[Gap]:
        return [gap for gap in self.gaps if not gap.passed]


def check_cell(layout: db.Layout, cell: db.Cell) -> list[RuleResult] | None:
    """Each rule's result where the cell has a line wide enough for it; None where no line in
    the cell is wide enough for any rule, so there is nothing to judge."""
    results = []
    metals = {}
    for rule in RULES:
        if rule.layer not in metals:
            metals[rule.layer] = region(layout, cell, rule.layer)
        metal = metals[rule.layer]
        if wide_parts(metal, rule).is_empty():
            continue
        results.append(RuleResult(rule, gaps(metal, rule, REACH * rule.space_nm)))
    return results or None


def violation_line(gap: Gap) -> str:
    rule = gap.rule
    return (f"wide-metal violation: {rule.layer} {rule.name} spacing {gap.space / 1000:.3f} um at {gap.where()} "
            f"beside a line wider than {rule.width_nm / 1000:g} um over a run of {gap.run / 1000:.3f} um, "
            f"below {rule.space_nm / 1000:g} um")


def report(layout: db.Layout, cell: db.Cell) -> tuple[list[str], list[str]]:
    """Lines to print for one cell, and the violations among them, worst first."""
    results = check_cell(layout, cell)
    if results is None:
        return ["wide metal: no line wide enough for any wide-metal rule, nothing to judge"], []
    violations = sorted((gap for result in results for gap in result.violations),
                        key=lambda gap: gap.space - gap.rule.space_nm)
    lines = [violation_line(gap) for gap in violations]
    for result in results:
        if result.violations:
            continue
        if result.gaps:
            least = result.gaps[0]
            lines.append(f"wide metal {result.rule.describe()}: least spacing {least.space / 1000:.3f} um at "
                         f"{least.where()}, at least {result.rule.space_nm / 1000:g} um")
        else:
            lines.append(f"wide metal {result.rule.describe()}: no neighbour within "
                         f"{REACH * result.rule.space_nm / 1000:g} um")
    return lines, [violation_line(gap) for gap in violations]
