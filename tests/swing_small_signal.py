# Swing ends from the small-signal gain

import math
import re
from pathlib import Path

from rapt.analysis.operating_point import models_folder, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/swing.sp"
NETLIST = ROOT / "build/blocks/opamp_ab.spice"

SUPPLY_V = 1.2
MID_INPUT = 0.5
INPUT_RANGE = (-0.3, 1.3)
ERROR_LIMIT = 0.01
STEPS = 12

# Quadrature part of the 1 Hz gain, relative to its real part, that still counts as DC
QUADRATURE_LIMIT = 1e-3

BEGIN = "swing point begin"
END = "swing point end"
SOURCE = re.compile(r"^(vin\s+in\s+0)\s+\S+$", re.IGNORECASE)
VALUE = re.compile(r"^(\w+) = (\S+)$")
NAMES = {"output", "gain", "quadrature"}


class ReadingError(Exception):
    pass


def bench_circuit(deck: str) -> str:
    """Element lines of the swing deck without its title and control block, with the input source
    set to the parameter swing_input and driven for AC."""
    lines = deck.splitlines()[1:]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() in (".control", ".end")]
    if not ends:
        raise ReadingError("the swing deck has neither a control block nor an .end line")
    body = lines[:ends[0]]

    # Replace the input source
    sources = [i for i, line in enumerate(body) if SOURCE.match(line.strip())]
    if len(sources) != 1:
        raise ReadingError(f"the swing deck has {len(sources)} lines 'Vin in 0 <value>', expected one")
    body[sources[0]] = SOURCE.sub(r"\1 dc {swing_input} ac 1", body[sources[0]].strip())
    return "\n".join(body)


def point_deck(circuit: str, netlist: str, vin: float, temperature: float) -> str:
    models = models_folder()
    return "\n".join([
        f"* swing point at {vin:.6f} V in, tt, {temperature:g} C",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        f".temp {temperature}",
        f".param vdd={SUPPLY_V} swing_input={vin:.9f}",
        netlist.strip(),
        circuit.strip(),
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        "ac lin 1 1 1",
        "let output = op1.v(out)",
        "let gain = -real(v(out) / v(in))",
        "let quadrature = imag(v(out) / v(in))",
        f"echo {BEGIN}",
        "print output gain quadrature",
        f"echo {END}",
        ".endc",
        ".end",
        "",
    ])


def parse_point(text: str) -> tuple[float, float]:
    """Output voltage and gain -v(out)/v(in) that point_deck prints."""
    lines = [line.strip() for line in text.splitlines()]
    if BEGIN not in lines or END not in lines[lines.index(BEGIN):]:
        raise ReadingError("ngspice output holds no complete swing point")

    # Read every line of the block
    values = {}
    start = lines.index(BEGIN) + 1
    for line in lines[start:lines.index(END, start)]:
        match = VALUE.match(line)
        if match is None or match[1] not in NAMES:
            raise ReadingError(f"unparsed line in the swing point: {line!r}")
        if match[1] in values:
            raise ReadingError(f"{match[1]} is printed twice in the swing point")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise ReadingError(f"not a number: {line!r}") from None
        if not math.isfinite(values[match[1]]):
            raise ReadingError(f"not a finite number: {line!r}")
    if set(values) != NAMES:
        raise ReadingError(f"the swing point lacks {', '.join(sorted(NAMES - set(values)))}")

    if abs(values["quadrature"]) > QUADRATURE_LIMIT * abs(values["gain"]):
        raise ReadingError(f"the 1 Hz gain has a quadrature part of {values['quadrature']:.3g}, "
                           f"so it is not a DC reading")
    return values["output"], values["gain"]


def point_reader(temperature: float, folder: Path):
    """A function that runs one operating point and AC run of the swing bench at a given input,
    each in a folder of its own under folder."""
    for path in (DECK, NETLIST):
        if not path.is_file():
            raise ReadingError(f"{path}: no such file")
    circuit = bench_circuit(DECK.read_text())
    netlist = NETLIST.read_text()
    runs = []

    def gain_at(vin: float) -> tuple[float, float]:
        runs.append(vin)
        deck = point_deck(circuit, netlist, vin, temperature)
        return parse_point(run_ngspice(deck, Path(folder) / f"point_{len(runs):02d}"))

    return gain_at


def limit_output(error_at, inside: float, outside: float, steps: int) -> float:
    """Output at which the gain error reaches the limit between an input inside the swing and one
    outside it."""
    if error_at(outside)[1] < ERROR_LIMIT:
        raise ReadingError(f"the gain error stays under {ERROR_LIMIT * 100:g} % out to {outside:g} V in")

    # Halve the interval, then interpolate across the last one
    for _ in range(steps):
        middle = (inside + outside) / 2
        if error_at(middle)[1] < ERROR_LIMIT:
            inside = middle
        else:
            outside = middle
    (vout_inside, error_inside), (vout_outside, error_outside) = error_at(inside), error_at(outside)
    fraction = (ERROR_LIMIT - error_inside) / (error_outside - error_inside)
    return vout_inside + fraction * (vout_outside - vout_inside)


def swing_ends(gain_at, steps: int = STEPS) -> tuple[float, float, int]:
    """Lowest and highest outputs at the gain error limit, and the count of points read.

    Bisection finds a crossing of the limit, which is the first one from mid-swing only if the
    error crosses once on each side. A second crossing would show as a mismatch with the bench.
    """
    readings: dict[float, tuple[float, float]] = {}

    def error_at(vin: float) -> tuple[float, float]:
        if vin not in readings:
            vout, gain = gain_at(vin)
            readings[vin] = (vout, abs(gain - 1))
            print(f"  {vin:.6f} V in: {vout:.5f} V out, gain error {readings[vin][1] * 100:.4f} %", flush=True)
        return readings[vin]

    # Start from mid-swing
    if error_at(MID_INPUT)[1] >= ERROR_LIMIT:
        raise ReadingError(f"the gain error is already {readings[MID_INPUT][1] * 100:.3f} % at mid-swing")
    low = limit_output(error_at, MID_INPUT, INPUT_RANGE[1], steps)
    high = limit_output(error_at, MID_INPUT, INPUT_RANGE[0], steps)
    return low, high, len(readings)
