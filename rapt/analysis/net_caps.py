# Wiring capacitance of the nets of an extracted netlist

import re
from pathlib import Path

# Suffix of a SPICE capacitance to the factor that gives fF
TO_FF = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")


class NetlistError(ValueError):
    """An extracted netlist could not be read, or lacks a net that was asked for."""


def femtofarads(text: str) -> float:
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"capacitance {text!r} is not a number")
    number, suffix = float(match.group(1)), match.group(2).lower()
    if not suffix:
        return number * 1e15
    if suffix[:1] not in TO_FF or suffix[1:] not in ("", "f"):
        raise NetlistError(f"capacitance {text!r} has a unit other than a, f, p, n or u farad")
    return number * TO_FF[suffix[:1]]


def read_capacitors(path: Path) -> list[tuple[str, str, float]]:
    """Every capacitor line of a netlist as (net, net, fF); device lines of other kinds are left out."""
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise NetlistError(f"{path}:{number}: capacitor line with fewer than four fields: {line!r}")
        found.append((fields[1], fields[2], femtofarads(fields[3])))
    if not found:
        raise NetlistError(f"{path}: no capacitor lines, so not an extraction with parasitics")
    return found


def net_capacitance(capacitors: list[tuple[str, str, float]], net: str) -> tuple[float, dict[str, float]]:
    """The total on a net and its part to each other net, in fF; a capacitor from the net to
    itself adds nothing."""
    parts: dict[str, float] = {}
    for one, other, value in capacitors:
        if one == other:
            continue
        if one == net:
            parts[other] = parts.get(other, 0.0) + value
        elif other == net:
            parts[one] = parts.get(one, 0.0) + value
    if not parts:
        raise NetlistError(f"net {net} has no capacitor in the netlist")
    return sum(parts.values()), parts


def report(path: Path, nets: list[str], largest: int = 5) -> list[str]:
    capacitors = read_capacitors(path)
    lines = []
    for net in nets:
        total, parts = net_capacitance(capacitors, net)
        ranked = sorted(parts.items(), key=lambda item: (-item[1], item[0]))[:largest]
        shown = ", ".join(f"{value:.2f} to {other}" for other, value in ranked)
        lines.append(f"{net}: {total:.2f} fF ({shown})")
    return lines


# Table of the routing estimate beside an extraction, for the sizing page
TABLE_HEADER = (".. Written by python3 -m rapt.cli net-caps --estimate-table NETLIST --out doc/routing_table.rst,"
                " not to be edited by hand")


def estimate_totals(estimate: dict[tuple[str, str], float]) -> dict[str, float]:
    """Each net of a routing estimate but VSS, in the estimate's order, with the sum of its entries in fF."""
    totals: dict[str, float] = {}
    for pair, value in estimate.items():
        for net in pair:
            if net != "VSS":
                totals[net] = totals.get(net, 0.0) + value
    return totals


def estimate_table(path: Path, estimate: dict[tuple[str, str], float]) -> str:
    capacitors = read_capacitors(path)

    # Refuse a netlist whose ground has another name, which would read as 0 fF to VSS
    if not any("VSS" in (one, other) for one, other, _ in capacitors):
        raise NetlistError(f"{path}: no capacitor to VSS")

    lines = [TABLE_HEADER, "", ".. list-table::", "   :header-rows: 1", ""]
    columns = ["Net", "Estimate (fF)", "Extracted (fF)", "To VSS (fF)", "To other nets (fF)", "Extracted / estimate"]
    lines += [f"   {'*' if number == 0 else ' '} - {column}" for number, column in enumerate(columns)]
    for net, estimated in estimate_totals(estimate).items():
        total, parts = net_capacitance(capacitors, net)
        ground = parts.get("VSS", 0.0)
        cells = [net, f"{estimated:.1f}", f"{total:.1f}", f"{ground:.1f}", f"{total - ground:.1f}",
                 f"{total / estimated:.2f}"]
        lines += [f"   {'*' if number == 0 else ' '} - {cell}" for number, cell in enumerate(cells)]
    return "\n".join(lines) + "\n"
