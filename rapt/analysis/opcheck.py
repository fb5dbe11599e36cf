# Op-amp headroom check

import argparse
import csv
import math
import sys
import tempfile
import time
from dataclasses import dataclass, replace
from pathlib import Path

from rapt.analysis.operating_point import (
    CAP_CORNERS,
    CORNERS as MOS_CORNERS,
    END,
    OperatingPointError,
    _logical_lines,
    device_kinds,
    models_folder,
    operating_point_deck,
    parse_operating_points,
    run_ngspice,
)
from rapt.kit import CMIM, NMOS, PMOS

TEMPERATURES = (-40.0, 27.0, 125.0)
# Load states: the sign of the DC current that OUT sources
STATES = {"rest": 0, "source": 1, "sink": -1}
LOAD_UA = 50.0
LIMIT_MV = 50.0

# Bench
BLOCK = "opamp_ab"
SUPPLY_V = 1.2
INPUT_V = 0.5
BIAS_CURRENT = "5u"
LOAD_CAPACITANCE = "5p"
BENCH_NETS = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "out", "out": "out", "ibias": "ibias"}

# Knee sweep
SWEEP_STOP_V = 0.9
SWEEP_STEP_V = 0.005
FIT_LOW_V = 0.5
FIT_HIGH_V = 0.9
KNEE_RATIO = 2.0
COPY_TOLERANCE = 0.01

# Roles
JUDGED = "judged"
DIODE = "diode"
TRIODE = "triode by design"
DUMMY = "dummy"

# Devices meant to run in triode, with the reason
TRIODE_BY_DESIGN = {
    "xcb.xl1": "lower device of the cascode bias stack, run in triode so that its drain voltage "
               "(cbm) sets the drain voltage of the fold sinks, as in a low-voltage cascode bias",
}

NODES_BEGIN = "rapt opcheck nodes begin"
NODES_END = "rapt opcheck nodes end"
KNEE_FILE = "knee.txt"


class OpcheckError(RuntimeError):
    """The headroom check could not be run to the end."""


@dataclass(frozen=True)
class Transistor:
    """One MOS device of the block, with its terminals on the block's nets."""

    path: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: str
    l: str
    parameters: str

    @property
    def polarity(self) -> int:
        return 1 if self.model == NMOS else -1


@dataclass(frozen=True)
class Bias:
    """Signed gate and bulk voltages of a device against its source, and its drain current."""

    device: Transistor
    vgs: float
    vbs: float
    current: float


@dataclass(frozen=True)
class Headroom:
    """Saturation margin of one device in one state. Only a judged device has a knee and a margin."""

    path: str
    model: str
    role: str
    vds: float
    knee: float | None = None
    current: float | None = None

    @property
    def margin(self) -> float | None:
        return None if self.knee is None else self.vds - self.knee


@dataclass(frozen=True)
class StateResult:
    corner: str
    temperature: float
    state: str
    rows: tuple[Headroom, ...]

    @property
    def worst(self) -> Headroom:
        return worst_margin(self.rows)


# Reading the netlist

def _subcircuits(netlist: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    subcircuits: dict[str, tuple[list[str], list[list[str]]]] = {}
    current = None
    for line in _logical_lines(netlist):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise OpcheckError(f"subcircuit without a name: {line!r}")
            current = tokens[1]
            ports = [t for t in tokens[2:] if "=" not in t and t != "params:"]
            subcircuits[current] = (ports, [])
        elif tokens[0] == ".ends":
            current = None
        elif current is not None:
            subcircuits[current][1].append(tokens)
    return subcircuits


def block_ports(netlist: str, block: str = BLOCK) -> list[str]:
    subcircuits = _subcircuits(netlist)
    if block not in subcircuits:
        raise OpcheckError(f"no subcircuit {block} in the netlist")
    return subcircuits[block][0]


def block_devices(netlist: str, block: str = BLOCK) -> list[Transistor]:
    """Every MOS device below the block, with paths and nets as seen from the block."""
    subcircuits = _subcircuits(netlist)
    if block not in subcircuits:
        raise OpcheckError(f"no subcircuit {block} in the netlist")
    devices: list[Transistor] = []

    def walk(name: str, nets: dict[str, str], prefix: str, depth: int) -> None:
        if depth > 20:
            raise OpcheckError(f"subcircuit {name} nests more than 20 deep")

        # Name a net of a subcircuit after its instance unless it is a port
        def block_net(net: str) -> str:
            return nets.get(net, f"{prefix}{net}" if prefix else net)

        for tokens in subcircuits[name][1]:
            if not tokens[0].startswith("x"):
                continue
            path = prefix + tokens[0]
            positional = [t for t in tokens[1:] if "=" not in t and t != "params:"]
            if not positional:
                raise OpcheckError(f"{path}: instance without a model")
            model, nodes = positional[-1], positional[:-1]
            if model in (NMOS, PMOS):
                if len(nodes) != 4:
                    raise OpcheckError(f"{path}: {len(nodes)} nodes on a MOS device, expected 4")
                values = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
                missing = [key for key in ("w", "l") if key not in values]
                if missing:
                    raise OpcheckError(f"{path}: no {' or '.join(missing)} on the device line")
                drain, gate, source, bulk = (block_net(node) for node in nodes)
                parameters = " ".join(t for t in tokens[1:] if "=" in t)
                devices.append(Transistor(path, model, drain, gate, source, bulk,
                                          values["w"], values["l"], parameters))
            elif model in subcircuits:
                ports = subcircuits[model][0]
                if len(nodes) != len(ports):
                    raise OpcheckError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
                walk(model, {port: block_net(node) for port, node in zip(ports, nodes)},
                     path + ".", depth + 1)
            elif model != CMIM:
                raise OpcheckError(f"{path}: unknown model {model}")

    walk(block, {port: port for port in subcircuits[block][0]}, "", 0)
    if not devices:
        raise OpcheckError(f"no MOS devices found in {block}")
    return devices


def opamp_devices(amplifier=None) -> list[Transistor]:
    """The op-amp's devices, read from its netlist."""
    from rapt.blocks.opamp_ab import OpampAB

    amplifier = amplifier or OpampAB()
    return block_devices(amplifier.subckt(), amplifier.name)


def role(device: Transistor, triode: dict[str, str] = TRIODE_BY_DESIGN) -> str:
    # A dummy has drain, gate and source tied, so no channel current flows whatever its bulk
    if device.drain == device.gate == device.source:
        return DUMMY
    if device.path in triode:
        return TRIODE
    if device.drain == device.gate:
        return DIODE
    return JUDGED


def roles(devices: list[Transistor], triode: dict[str, str] = TRIODE_BY_DESIGN) -> dict[str, str]:
    # Refuse a stale triode list, since a renamed device would then be judged without notice
    paths = {device.path for device in devices}
    stale = sorted(set(triode) - paths)
    if stale:
        raise OpcheckError(f"triode-by-design device {', '.join(stale)} is not in the netlist")
    return {device.path: role(device, triode) for device in devices}


# Knee and margin

def output_conductance(vds: list[float], current: list[float]) -> list[float]:
    """d|ID|/dVDS by central differences, one-sided at both ends."""
    if len(vds) != len(current) or len(vds) < 3:
        raise OpcheckError(f"{len(vds)} sweep points and {len(current)} currents, expected 3 or more of each")
    magnitude = [abs(value) for value in current]
    gds = []
    for k in range(len(vds)):
        low, high = max(k - 1, 0), min(k + 1, len(vds) - 1)
        step = vds[high] - vds[low]
        if step <= 0:
            raise OpcheckError(f"sweep not rising at {vds[k]!r} V")
        gds.append((magnitude[high] - magnitude[low]) / step)
    return gds


def saturated_conductance(vds: list[float], gds: list[float], low: float = FIT_LOW_V,
                          high: float = FIT_HIGH_V):
    """The saturation trend of gds, as a function of VDS fitted over [low, high].

    Channel-length modulation makes 1/gds close to a straight line in VDS, and PSP's PMOS gds
    keeps falling well past 0.6 V, so the saturated value is taken from that line at each VDS
    rather than from one reference point.
    """
    window = [(v, g) for v, g in zip(vds, gds) if low - 1e-9 <= v <= high + 1e-9]
    if len(window) < 3:
        raise OpcheckError(f"the sweep has fewer than 3 points between {low} and {high} V")
    if any(g <= 0 for _, g in window):
        raise OpcheckError(f"output conductance between {low} and {high} V is not positive")

    # Fit 1/gds = a + b VDS by least squares
    count = len(window)
    mean_v = sum(v for v, _ in window) / count
    mean_r = sum(1 / g for _, g in window) / count
    spread = sum((v - mean_v) ** 2 for v, _ in window)
    slope = sum((v - mean_v) * (1 / g - mean_r) for v, g in window) / spread
    intercept = mean_r - slope * mean_v
    floor = min(g for _, g in window)

    # Where the line would turn negative (gds rising fast with VDS), fall back to the least fitted gds
    def value(voltage: float) -> float:
        resistance = intercept + slope * voltage
        return 1 / resistance if resistance > 0 and 1 / resistance >= floor else floor

    return value


def find_knee(vds: list[float], gds: list[float], low: float = FIT_LOW_V, high: float = FIT_HIGH_V,
              ratio: float = KNEE_RATIO) -> float:
    """Largest swept |VDS| below the fit window at which gds is ratio times its saturated value there."""
    if len(vds) != len(gds) or len(vds) < 3:
        raise OpcheckError(f"{len(vds)} sweep points and {len(gds)} conductances, expected 3 or more of each")
    if not all(math.isfinite(value) for value in (*vds, *gds)):
        raise OpcheckError("the conductance curve holds a value that is not a finite number")
    if any(b <= a for a, b in zip(vds, vds[1:])):
        raise OpcheckError("the sweep voltages are not rising")
    saturated = saturated_conductance(vds, gds, low, high)
    below = [v for v, g in zip(vds, gds) if v < low - 1e-9 and g >= ratio * saturated(v)]
    return max(below) if below else 0.0


def current_at(vds: list[float], current: list[float], voltage: float) -> float:
    """|ID| of a swept copy at one VDS, linear between points and past the ends."""
    k = next((k for k in range(1, len(vds) - 1) if vds[k] >= voltage), len(vds) - 1)
    low, high = abs(current[k - 1]), abs(current[k])
    return low + (high - low) * (voltage - vds[k - 1]) / (vds[k] - vds[k - 1])


def passes(margin: float, limit_mv: float = LIMIT_MV) -> bool:
    if not math.isfinite(margin) or not math.isfinite(limit_mv):
        raise OpcheckError(f"margin {margin!r} V or limit {limit_mv!r} mV is not a finite number")

    # Round to a microvolt so that a margin of exactly the limit is not lost to a float difference
    return round(margin * 1000, 3) >= limit_mv


def worst_margin(rows) -> Headroom:
    judged = [row for row in rows if row.role == JUDGED]
    if not judged:
        raise OpcheckError("no judged device in the result")
    for row in judged:
        if row.margin is None or not math.isfinite(row.margin):
            raise OpcheckError(f"{row.path}: judged without a margin")
    return min(judged, key=lambda row: (row.margin, row.path))


# Decks

def cap_case(corner: str) -> str:
    """MIM case of a corner: the nine points' own, and typical at sf and fs, where no MIM corner is tied."""
    return CAP_CORNERS.get(corner, "cap_typ")


def _top_net(net: str) -> str:
    return BENCH_NETS.get(net, f"xdut.{net}")


def bench_netlist(netlist: str, corner: str, state: str, block: str = BLOCK, supply: float = SUPPLY_V,
                  load_ua: float = LOAD_UA) -> str:
    """The block as a unity-gain follower with its load, as a deck body."""
    if corner not in MOS_CORNERS:
        raise OpcheckError(f"unknown corner {corner!r}, expected one of {', '.join(MOS_CORNERS)}")
    if state not in STATES:
        raise OpcheckError(f"unknown state {state!r}, expected one of {', '.join(STATES)}")
    ports = [port.lower() for port in block_ports(netlist, block)]
    unknown = [port for port in ports if port not in BENCH_NETS]
    if unknown:
        raise OpcheckError(f"the bench has no net for port {', '.join(unknown)} of {block}")
    lines = [
        f".lib {models_folder() / 'cornerCAP.lib'} {cap_case(corner)}",
        netlist.strip(),
        f"Vdd vdd 0 {supply}",
        f"Ibias vdd ibias {BIAS_CURRENT}",
        f"Vinp inp 0 {INPUT_V}",
        f"Xdut {' '.join(BENCH_NETS[port] for port in ports)} {block}",
        f"Cload out 0 {LOAD_CAPACITANCE}",
    ]
    if STATES[state]:
        lines.append(f"Iload out 0 {STATES[state] * load_ua:g}u")
    return "\n".join(lines) + "\n"


def operating_deck(netlist: str, devices: list[Transistor], corner: str, temperature: float, state: str,
                   block: str = BLOCK, supply: float = SUPPLY_V, load_ua: float = LOAD_UA) -> str:
    body = bench_netlist(netlist, corner, state, block, supply, load_ua)
    kinds = device_kinds(body, [f"xdut.{device.path}" for device in devices])
    deck = operating_point_deck(body, kinds, corner, temperature)

    # Print the node voltages after the reader's block, which takes device lines only
    nets = sorted({_top_net(net) for device in devices
                   for net in (device.drain, device.gate, device.source, device.bulk)} - {"0"})
    marker = f"echo {END}\n"
    if marker not in deck:
        raise OpcheckError("the operating-point deck has no end marker to print the nodes after")
    nodes = [f"echo {NODES_BEGIN}", *(f"print v({net})" for net in nets), f"echo {NODES_END}"]
    return deck.replace(marker, marker + "\n".join(nodes) + "\n", 1)


def parse_nodes(text: str) -> dict[str, float]:
    lines = [line.strip() for line in text.splitlines()]
    if NODES_BEGIN not in lines or NODES_END not in lines[lines.index(NODES_BEGIN):]:
        raise OpcheckError("ngspice output holds no complete block of node voltages")
    start = lines.index(NODES_BEGIN) + 1
    voltages = {"0": 0.0}
    for line in lines[start:lines.index(NODES_END, start)]:
        name, equals, value = line.partition(" = ")
        if not equals or not (name.startswith("v(") and name.endswith(")")):
            raise OpcheckError(f"unparsed line among the node voltages: {line!r}")
        try:
            voltages[name[2:-1]] = float(value)
        except ValueError:
            raise OpcheckError(f"not a number: {line!r}") from None
        if not math.isfinite(voltages[name[2:-1]]):
            raise OpcheckError(f"not a finite number: {line!r}")
    return voltages


def knee_deck(biases: list[Bias], corner: str, temperature: float) -> str:
    """Copies of the devices at their own VGS and VBS, all drains on one swept source."""
    if corner not in MOS_CORNERS:
        raise OpcheckError(f"unknown corner {corner!r}")
    lines = [
        "* rapt opcheck knee sweep",
        f".lib {models_folder() / 'cornerMOSlv.lib'} {MOS_CORNERS[corner]}",
        f".temp {temperature}",
        "vsweep sweep 0 0",
    ]
    for k, bias in enumerate(biases):
        lines += [
            f"vg{k} g{k} 0 {bias.vgs:.6f}",
            f"vb{k} b{k} 0 {bias.vbs:.6f}",
            f"ed{k} d{k} 0 sweep 0 {bias.device.polarity}",
            f"xk{k} d{k} g{k} 0 b{k} {bias.device.model} {bias.device.parameters}",
        ]
    currents = " ".join(f"i(ed{k})" for k in range(len(biases)))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vsweep 0 {SWEEP_STOP_V} {SWEEP_STEP_V}",
        f"wrdata {KNEE_FILE} {currents}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse_knee_sweep(text: str, count: int) -> tuple[list[float], list[list[float]]]:
    """Swept voltages and the current of each copy from the wrdata file."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    expected = ["v-sweep"] + [f"i(ed{k})" for k in range(count)]
    if not rows or [name.lower() for name in rows[0]] != expected:
        raise OpcheckError(f"knee sweep header is not {' '.join(expected[:3])} ...")
    steps = round(SWEEP_STOP_V / SWEEP_STEP_V) + 1
    if len(rows) - 1 != steps:
        raise OpcheckError(f"knee sweep holds {len(rows) - 1} points, expected {steps}")
    vds: list[float] = []
    currents: list[list[float]] = [[] for _ in range(count)]
    for row in rows[1:]:
        if len(row) != count + 1:
            raise OpcheckError(f"knee sweep row with {len(row)} columns, expected {count + 1}")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise OpcheckError(f"unparsed knee sweep row: {' '.join(row)!r}") from None
        vds.append(values[0])
        for k in range(count):
            currents[k].append(values[k + 1])
    return vds, currents


# Runs

def run_state(netlist: str, devices: list[Transistor], corner: str, temperature: float, state: str,
              folder: Path, triode: dict[str, str] = TRIODE_BY_DESIGN, block: str = BLOCK,
              supply: float = SUPPLY_V, load_ua: float = LOAD_UA) -> StateResult:
    """Operating point of the bench in one state, then the knee of every judged device."""
    folder = Path(folder)
    kinds = roles(devices, triode)
    live = [device for device in devices if kinds[device.path] != DUMMY]

    # Read the operating point and the node voltages
    deck = operating_deck(netlist, live, corner, temperature, state, block, supply, load_ua)
    text = run_ngspice(deck, folder / "op")
    points = parse_operating_points(text, [f"xdut.{device.path}" for device in live])
    voltages = parse_nodes(text)

    # Check every device's bias from its nets against what the model reports
    rows = {}
    biases = []
    for device in live:
        point = points[f"xdut.{device.path}"]
        try:
            drain, gate, source, bulk = (voltages[_top_net(net)] for net in
                                         (device.drain, device.gate, device.source, device.bulk))
        except KeyError as error:
            raise OpcheckError(f"{device.path}: no voltage for node {error}") from None
        vgs, vds = device.polarity * (gate - source), device.polarity * (drain - source)
        if abs(vgs - point.vgs) > 1e-3 or abs(vds - point.vds) > 1e-3:
            raise OpcheckError(f"{device.path}: VGS {vgs:.4f} V and VDS {vds:.4f} V from its nets disagree "
                               f"with {point.vgs:.4f} V and {point.vds:.4f} V from the model")
        rows[device.path] = Headroom(device.path, device.model, kinds[device.path], vds, current=abs(point.id))
        if kinds[device.path] == JUDGED:
            biases.append(Bias(device, gate - source, bulk - source, point.id))

    # Sweep copies of the judged devices and find each knee
    if biases:
        sweep_file = folder / "knee" / KNEE_FILE
        sweep_file.unlink(missing_ok=True)
        run_ngspice(knee_deck(biases, corner, temperature), folder / "knee")
        if not sweep_file.is_file():
            raise OpcheckError(f"ngspice wrote no {sweep_file}")
        vds, currents = parse_knee_sweep(sweep_file.read_text(), len(biases))
        for bias, current in zip(biases, currents):
            device = bias.device
            where = f"{device.path} at {corner} {temperature:g} C {state}"

            # Refuse a copy that does not carry the current of the device in the circuit. A device
            # with its drain below its source is outside the sweep, and its margin fails anyway.
            operating = rows[device.path].vds
            copy = current_at(vds, current, operating)
            if operating >= 0 and abs(copy - abs(bias.current)) > COPY_TOLERANCE * abs(bias.current) + 1e-9:
                raise OpcheckError(f"{where}: the swept copy carries {copy:.4g} A at the operating VDS, "
                                   f"the circuit {bias.current:.4g} A")

            try:
                knee = find_knee(vds, output_conductance(vds, current))
            except OpcheckError as error:
                raise OpcheckError(f"{where}: {error}") from None
            rows[device.path] = replace(rows[device.path], knee=knee)
    return StateResult(corner, temperature, state, tuple(rows.values()))


def run_point(corner: str, temperature: float, states=tuple(STATES), folder: Path | None = None,
              amplifier=None, progress=print, supply: float = SUPPLY_V,
              load_ua: float = LOAD_UA) -> list[StateResult]:
    """Every state at one corner and temperature, each in its own run folder."""
    from rapt.blocks.opamp_ab import OpampAB

    amplifier = amplifier or OpampAB()
    netlist = amplifier.subckt()
    devices = block_devices(netlist, amplifier.name)
    with tempfile.TemporaryDirectory(prefix="rapt-opcheck-") as scratch:
        base = Path(folder) if folder is not None else Path(scratch)
        results = []
        for state in states:
            if progress:
                progress(f"running {corner} {temperature:g} C {state}")
            results.append(run_state(netlist, devices, corner, temperature, state,
                                     base / f"{corner}_{temperature:g}" / state, block=amplifier.name,
                                     supply=supply, load_ua=load_ua))
    return results


def run_all(corners=tuple(CAP_CORNERS), temperatures=TEMPERATURES, states=tuple(STATES),
            folder: Path | None = None, amplifier=None, progress=print, done=None,
            supply: float = SUPPLY_V, load_ua: float = LOAD_UA) -> list[StateResult]:
    """Every chosen point, one after another, handing each finished state to done."""
    results = []
    for corner in corners:
        for temperature in temperatures:
            for result in run_point(corner, temperature, states, folder, amplifier, progress, supply, load_ua):
                if done:
                    done(result)
                results.append(result)
    return results


# Command

def write_csv(path: Path, results: list[StateResult], limit_mv: float) -> None:
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "temperature_c", "state", "device", "model", "role",
                         "vds_v", "knee_v", "margin_mv", "result", "id_ua"])
        for result in results:
            for row in result.rows:
                judged = row.margin is not None
                writer.writerow([
                    result.corner, f"{result.temperature:g}", result.state, row.path, row.model, row.role,
                    f"{row.vds:.4f}", f"{row.knee:.3f}" if judged else "",
                    f"{row.margin * 1000:.1f}" if judged else "",
                    ("pass" if passes(row.margin, limit_mv) else "fail") if judged else "",
                    f"{row.current * 1e6:.3f}" if row.current is not None else "",
                ])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="rapt opcheck",
                                     description="saturation margin of every op-amp device over corners")
    parser.add_argument("--corner", action="append", choices=list(MOS_CORNERS),
                        help="process corner, repeatable (default: tt ss ff; sf and fs run with typical MIM)")
    parser.add_argument("--temp", action="append", type=float,
                        help="temperature in C, repeatable (default: -40 27 125)")
    parser.add_argument("--state", action="append", choices=list(STATES),
                        help="load state, repeatable (default: rest source sink)")
    parser.add_argument("--limit-mv", type=float, default=LIMIT_MV, help="least margin that passes")
    parser.add_argument("--out", help="CSV file for every device of every state")
    parser.add_argument("--runs", help="folder to keep the ngspice run folders in")
    parser.add_argument("--vdd", type=float, default=SUPPLY_V, help="supply voltage in V")
    parser.add_argument("--load-ua", type=float, default=LOAD_UA,
                        help="DC current in uA that OUT sources or sinks in those states")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return 0 if stop.code in (0, None) else 2
    corners = list(dict.fromkeys(args.corner or CAP_CORNERS))
    temperatures = list(dict.fromkeys(args.temp or TEMPERATURES))
    states = list(dict.fromkeys(args.state or STATES))
    started = time.monotonic()

    def show(result: StateResult) -> None:
        worst = result.worst
        verdict = "pass" if passes(worst.margin, args.limit_mv) else "FAIL"
        print(f"{result.corner} {result.temperature:>5g} C {result.state:<6}  worst {worst.path:<12} "
              f"{worst.margin * 1000:6.1f} mV  (vds {worst.vds:.3f} V, knee {worst.knee:.3f} V)  {verdict}",
              flush=True)

    try:
        if not math.isfinite(args.limit_mv):
            raise OpcheckError(f"--limit-mv {args.limit_mv!r} is not a number")
        if any(not math.isfinite(t) for t in temperatures):
            raise OpcheckError("every --temp must be a number")

        # List what is judged and what is not
        devices = opamp_devices()
        kinds = roles(devices)
        count = {name: list(kinds.values()).count(name) for name in (JUDGED, DIODE, TRIODE, DUMMY)}
        print(f"opcheck: {len(devices)} devices, {count[JUDGED]} judged, {count[DIODE]} diode, "
              f"{count[TRIODE]} triode by design, {count[DUMMY]} dummies skipped", flush=True)
        for path, kind in kinds.items():
            if kind == DIODE:
                print(f"  {path}: diode, not judged")
            elif kind == TRIODE:
                print(f"  {path}: triode by design ({TRIODE_BY_DESIGN[path]})")

        # Run every point and state
        runs = Path(args.runs) if args.runs else None
        if not 0 < args.vdd < 2:
            raise OpcheckError(f"--vdd {args.vdd!r} is not a supply voltage")
        if not 0 < args.load_ua < 10000:
            raise OpcheckError(f"--load-ua {args.load_ua!r} is not a load current")
        results = run_all(corners, temperatures, states, runs,
                          progress=lambda line: print(line, flush=True), done=show, supply=args.vdd,
                          load_ua=args.load_ua)
        if args.out:
            write_csv(Path(args.out), results, args.limit_mv)
    except (OpcheckError, OperatingPointError, OSError) as error:
        print(f"opcheck: cannot run: {error}", file=sys.stderr)
        return 2

    failed = [result for result in results if not passes(result.worst.margin, args.limit_mv)]
    worst = min(results, key=lambda result: (result.worst.margin, result.corner, result.temperature, result.state))
    where = f"{worst.worst.path} at {worst.corner} {worst.temperature:g} C {worst.state}"
    elapsed = time.monotonic() - started
    summary = (f"worst margin {worst.worst.margin * 1000:.1f} mV ({where}), limit {args.limit_mv:g} mV, "
               f"{len(results)} states in {elapsed:.0f} s")
    if failed:
        print(f"opcheck failed: {len(failed)} of {len(results)} states below the limit, {summary}")
        return 1
    print(f"opcheck passed: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
