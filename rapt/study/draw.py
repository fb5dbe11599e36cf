# Draw changes on an extracted netlist

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Terminal count of each device model that a change may select
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
TOLERANCE_UM = 1e-4


class DrawError(Exception):
    """A change can't be applied to the netlist as given."""


@dataclass(frozen=True)
class Selector:
    """A device by its model, nets and size. ends holds a MOSFET's drain and source, or a capacitor's
    two plates; the extractor writes either end first, so both orders match."""

    model: str
    ends: tuple[str, str]
    w: float
    l: float
    gate: str | None = None
    bulk: str | None = None


@dataclass(frozen=True)
class Change:
    """What happens to the selected device: remove it, move the end on net onto net to, or scale
    its w or l by factor."""

    about: str
    selector: Selector
    action: str
    net: str = ""
    to: str = ""
    factor: float = 1.0


OPEN_NET = "draw_open"

CHANGES = {
    "draw_miller_direct_half": Change(
        "the direct Miller capacitor (XCA) at half its width",
        Selector("cap_cmim", ("a", "OUT"), 15.5, 15.5), "scale_w", factor=0.5),
    "draw_class_ab_pmos_finger_open": Change(
        "one finger of the floating class-AB PMOS (XAB) with its drain open",
        Selector("sg13_lv_pmos", ("b", "a"), 5.72, 0.6, gate="vgp", bulk="a"), "move", net="b", to=OPEN_NET),
    "draw_shield_drain_on_source": Change(
        "one finger of the shield cascode (XSH) with its drain on its source's net",
        Selector("sg13_lv_nmos", ("x", "xc"), 3.6, 0.5, gate="vgn", bulk="VSS"), "move", net="x", to="xc"),
    "draw_shield_finger_removed": Change(
        "one finger of the shield cascode (XSH) taken out",
        Selector("sg13_lv_nmos", ("x", "xc"), 3.6, 0.5, gate="vgn", bulk="VSS"), "remove"),
    "draw_nstack_lower_drain_on_source": Change(
        "one lower finger of the NMOS class-AB stack (XNS) with its drain on its source's net",
        Selector("sg13_lv_nmos", ("nm", "VSS"), 2.95, 0.18, gate="nm", bulk="VSS"), "move", net="nm", to="VSS"),
    "draw_pstack_upper_finger_wide": Change(
        "one upper finger of the PMOS class-AB stack (XPS) at twice its width",
        Selector("sg13_lv_pmos", ("vgp", "pm"), 5.5, 0.5, gate="vgp", bulk="pm"), "scale_w", factor=2.0),
    "draw_pstack_upper_finger_long": Change(
        "one upper finger of the PMOS class-AB stack (XPS) at twice its length",
        Selector("sg13_lv_pmos", ("vgp", "pm"), 5.5, 0.5, gate="vgp", bulk="pm"), "scale_l", factor=2.0),
}


@dataclass(frozen=True)
class Device:
    number: int
    nets: list[str]
    model: str
    parameters: dict[str, str]

    def ends(self) -> tuple[str, str]:
        return (self.nets[0], self.nets[2]) if len(self.nets) == 4 else (self.nets[0], self.nets[1])


def value_of(text: str) -> float:
    """A SPICE number with its scale letter, in SI units."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise DrawError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def spelled(value: float) -> str:
    """A length in metres as the extractor spells it, in um."""
    return f"{value * 1e6:.6g}u"


def read_device(line: str, number: int) -> Device:
    fields = line.split()
    positional = [field for field in fields if "=" not in field]
    if len(positional) < 3:
        raise DrawError(f"line {number} is not a device: {line}")
    parameters = {}
    for field in fields[len(positional):]:
        key, separator, value = field.partition("=")
        if not separator or not key or not value:
            raise DrawError(f"line {number} has a garbled parameter {field!r}: {line}")
        parameters[key] = value
    return Device(number, positional[1:-1], positional[-1], parameters)


def read_netlist(text: str) -> list[tuple[int, Device]]:
    """Every device line of one subcircuit, by its index in the text's lines."""
    lines = text.splitlines()
    opened = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    closed = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(opened) != 1 or len(closed) != 1 or closed[0] < opened[0]:
        raise DrawError("the netlist must hold exactly one .subckt ... .ends")
    devices = []
    for index in range(opened[0] + 1, closed[0]):
        line = lines[index].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise DrawError(f"line {index + 1} continues the line above, which this edit does not read")
        if line[0] in "Xx":
            device = read_device(line, index + 1)
            expected = TERMINALS.get(device.model)
            if expected is not None and len(device.nets) != expected:
                raise DrawError(f"line {index + 1} gives {device.model} {len(device.nets)} nets, not {expected}")
            devices.append((index, device))
    return devices


def size_of(device: Device, key: str) -> float:
    if key not in device.parameters:
        raise DrawError(f"line {device.number} ({device.model}) has no {key}")
    return value_of(device.parameters[key]) * 1e6


def matches(selector: Selector, device: Device) -> bool:
    if device.model != selector.model:
        return False
    if sorted(device.ends()) != sorted(selector.ends):
        return False
    if selector.gate is not None and device.nets[1] != selector.gate:
        return False
    if selector.bulk is not None and device.nets[3] != selector.bulk:
        return False
    return (math.isclose(size_of(device, "w"), selector.w, abs_tol=TOLERANCE_UM)
            and math.isclose(size_of(device, "l"), selector.l, abs_tol=TOLERANCE_UM))


def changed_line(change: Change, device: Device, line: str) -> str | None:
    """The device's line after the change, or None where it goes."""
    fields = line.split()
    if change.action == "remove":
        return None
    if change.action == "move":
        positions = [1, 3] if len(device.nets) == 4 else [1, 2]
        found = [position for position in positions if fields[position] == change.net]
        if len(found) != 1:
            raise DrawError(f"line {device.number} has {len(found)} ends on {change.net}, not one")
        fields[found[0]] = change.to
        return " ".join(fields)
    if change.action in ("scale_w", "scale_l"):
        if not change.factor > 0:
            raise DrawError(f"a scale factor must be positive, not {change.factor}")
        # Scale the drain and source areas with the width, since the diffusion follows it
        keys = ["w", "ad", "as"] if change.action == "scale_w" else ["l"]
        for position, field in enumerate(fields):
            key, separator, value = field.partition("=")
            if separator and key in keys:
                scaled = value_of(value) * change.factor
                fields[position] = f"{key}={spelled(scaled) if key in ('w', 'l') else f'{scaled:.6g}'}"
        return " ".join(fields)
    raise DrawError(f"unknown action {change.action!r}")


def apply(text: str, change: Change) -> tuple[str, str]:
    """The netlist with the change made to the first device that its selector matches, and a note
    naming the line taken."""
    devices = read_netlist(text)
    if change.action == "move" and change.to == OPEN_NET:
        if any(OPEN_NET in device.nets for _, device in devices):
            raise DrawError(f"the netlist already has a net {OPEN_NET}")
    found = [(index, device) for index, device in devices if matches(change.selector, device)]
    if not found:
        selector = change.selector
        raise DrawError(f"no {selector.model} between {' and '.join(selector.ends)}"
                        f"{f' with gate {selector.gate}' if selector.gate else ''}, w={selector.w}u, "
                        f"l={selector.l}u in the netlist")
    lines = text.splitlines(keepends=True)
    index, device = found[0]
    before = lines[index].rstrip("\n")
    after = changed_line(change, device, before)
    ending = "\n" if lines[index].endswith("\n") else ""
    lines[index] = "" if after is None else after + ending
    note = f"line {index + 1} taken"
    if len(found) > 1:
        others = ", ".join(str(other + 1) for other, _ in found[1:])
        note += f", the first of {len(found)} that match (the others are lines {others})"
    note += f": {before}"
    note += " removed" if after is None else f" -> {after}"
    return "".join(lines), note


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rapt.study.draw",
                                     description="one device change of the random draw, on an extracted netlist")
    parser.add_argument("netlist", help="extracted netlist of the block")
    parser.add_argument("change", choices=sorted(CHANGES), help="the change, by its patch's name")
    parser.add_argument("--out", required=True, help="netlist to write")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        print(f"draw: {args.netlist}: {error}", file=sys.stderr)
        return 1
    change = CHANGES[args.change]
    try:
        edited, note = apply(text, change)
    except DrawError as error:
        print(f"draw: {args.netlist}: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(edited)
    print(f"{args.change}, {change.about}: {note}")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
