# ngspice operating-point reader

import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from rapt.kit import KIT, NMOS, PMOS, KitError, pdk_root

CORNERS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}

# Capacitor case of each process corner, and the kit's cap_carea scale for it
CAP_CORNERS = {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs"}
CAP_SCALE = {"cap_typ": 1.0, "cap_wcs": 1.1, "cap_bcs": 0.9}
DEVICE_MODELS = (NMOS, PMOS)
TIMEOUT_S = 120

BEGIN = "rapt operating point begin"
END = "rapt operating point end"

# PSP 103 names of the values read, in the order they are printed
PARAMETERS = ("ids", "vgs", "vds", "vth", "vdss", "gm", "gds", "gmb",
              "cgs", "cgsol", "cgd", "cgdol", "cjd")
OPTIONAL = ("vdss",)

LINE = re.compile(r"^@n\.(?P<path>\S+)\.n(?:" + "|".join(DEVICE_MODELS) + r")\[(?P<name>\w+)\] = (?P<value>\S+)$")
ERROR = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|simulation interrupted|no simulations run",
                   re.IGNORECASE)


class OperatingPointError(RuntimeError):
    """ngspice did not give a usable operating point."""


@dataclass(frozen=True)
class OperatingPoint:
    """Values of one device as PSP reports them, so a PMOS in normal operation has positive
    id, vgs and vds like an NMOS."""

    id: float
    vgs: float
    vds: float
    vth: float
    vdsat: float | None
    gm: float
    gds: float
    gmb: float
    cgs: float
    cgd: float
    cdb: float


def _logical_lines(netlist: str) -> list[str]:
    lines = []
    for raw in netlist.splitlines():
        text = raw.split(";", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise OperatingPointError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return [re.sub(r"\s*=\s*", "=", line.lower()) for line in lines]


def _instance_model(line: str) -> str:
    tokens = [t for t in line.split() if t != "params:"]
    positional = [t for t in tokens if "=" not in t]
    if len(positional) < 3:
        raise OperatingPointError(f"instance line without nodes and a model: {line!r}")
    return positional[-1]


def device_kinds(netlist: str, devices: list[str]) -> dict[str, str]:
    """Model name (sg13_lv_nmos or sg13_lv_pmos) of each device path, found in the netlist."""
    scopes: dict[str, dict[str, str]] = {"": {}}
    scope = ""

    # Collect the instances of the top level and of every subcircuit
    for line in _logical_lines(netlist):
        first = line.split()[0]
        if first in (".end", ".control", ".endc"):
            raise OperatingPointError(f"the netlist must be a deck body without {first}")
        if first == ".subckt":
            if len(line.split()) < 2:
                raise OperatingPointError(f"subcircuit without a name: {line!r}")
            scope = line.split()[1]
            scopes[scope] = {}
        elif first == ".ends":
            scope = ""
        elif first.startswith("x"):
            scopes[scope][first] = _instance_model(line)
        elif not first.startswith("."):
            scopes[scope][first] = f"{first[0]} element"

    # Walk each path down through the subcircuits
    kinds = {}
    for path in devices:
        scope = ""
        names = path.lower().split(".")
        for depth, name in enumerate(names):
            model = scopes[scope].get(name)
            if model is None:
                where = f"subcircuit {scope}" if scope else "the top level"
                raise OperatingPointError(f"{path}: no instance {name} in {where}")
            if depth < len(names) - 1:
                if model not in scopes:
                    raise OperatingPointError(f"{path}: {name} is not an instance of a subcircuit in the netlist")
                scope = model
            elif model not in DEVICE_MODELS:
                raise OperatingPointError(f"{path}: unknown device {model}, expected {' or '.join(DEVICE_MODELS)}")
        kinds[path] = model
    return kinds


def _kit() -> Path:
    try:
        return pdk_root()
    except KitError as error:
        raise OperatingPointError(str(error)) from error


def models_folder() -> Path:
    """The kit's ngspice model libraries."""
    return _kit() / "libs.tech" / "ngspice" / "models"


def check_output(text: str) -> None:
    for line in text.splitlines():
        if ERROR.search(line):
            raise OperatingPointError(f"ngspice reported: {line.strip()}")


def run_ngspice(deck: str, run_folder: Path) -> str:
    """Run one deck in batch mode in its own folder and return what ngspice printed."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise OperatingPointError("ngspice is not on PATH")
    kit = _kit()

    # Prepare the run folder
    run_folder = Path(run_folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise OperatingPointError(f"{spiceinit} not found")
    shutil.copy(spiceinit, run_folder / ".spiceinit")
    (run_folder / "deck.sp").write_text(deck)

    # Run with the kit selected, since .spiceinit loads the OSDI models through $PDK
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit.parent))
    try:
        result = subprocess.run([executable, "-b", "deck.sp"], cwd=run_folder, env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise OperatingPointError(f"ngspice did not finish within {TIMEOUT_S} s in {run_folder}") from error
    (run_folder / "ngspice.log").write_text(result.stdout)

    # Check the result
    if result.returncode != 0:
        errors = [line.strip() for line in result.stdout.splitlines() if ERROR.search(line)]
        reason = errors[0] if errors else "no error message"
        raise OperatingPointError(f"ngspice exited with {result.returncode} in {run_folder}: {reason}")
    check_output(result.stdout)
    return result.stdout


# Scale suffixes of SPICE numbers, as powers of ten, and the unit words that may follow them
SPICE_SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(ohm|hz|[avhs])?")


def spice_number(text: str) -> float:
    """A SPICE value such as 60k, 1meg or 10kohm; anything else raises ValueError."""
    match = SPICE_NUMBER.fullmatch(text.lower())
    if match is None:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(Decimal(match[1]).scaleb(SPICE_SCALES.get(match[2], 0)))


def bench_deck(bench: str, cells: str, corner: str, temperature: float, supply: float = 1.2) -> str:
    """A bench deck as sign-off runs it: its title, the corner's MOS models, the temperature and
    the supply parameter, the cells, then the rest of the bench."""
    if corner not in CORNERS:
        raise OperatingPointError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    if not math.isfinite(temperature):
        raise OperatingPointError(f"temperature {temperature!r} is not a number")
    title, _, body = bench.partition("\n")
    if not title.startswith("*"):
        raise OperatingPointError("the bench does not start with a title line")
    header = [f".lib {models_folder() / 'cornerMOSlv.lib'} {CORNERS[corner]}", f".temp {temperature}",
              f".param vdd={supply}"]
    return "\n".join([title, *header, cells.strip(), body])


def operating_point_deck(netlist: str, kinds: dict[str, str], corner: str, temperature: float) -> str:
    if corner not in CORNERS:
        raise OperatingPointError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    if not math.isfinite(temperature):
        raise OperatingPointError(f"temperature {temperature!r} is not a number")
    models = models_folder() / "cornerMOSlv.lib"
    prints = []
    for path, model in kinds.items():
        device = f"@n.{path.lower()}.n{model}"
        prints.append("print " + " ".join(f"{device}[{name}]" for name in PARAMETERS))
    return "\n".join([
        "* rapt operating point",
        f".lib {models} {CORNERS[corner]}",
        f".temp {temperature}",
        netlist.strip(),
        ".control",
        "set num_threads=1",
        "op",
        f"echo {BEGIN}",
        *prints,
        f"echo {END}",
        ".endc",
        ".end",
        "",
    ])


def parse_operating_points(text: str, devices: list[str]) -> dict[str, OperatingPoint]:
    """Read the values that operating_point_deck prints from saved ngspice output."""
    check_output(text)
    lines = [line.strip() for line in text.splitlines()]
    if BEGIN not in lines or END not in lines[lines.index(BEGIN):]:
        raise OperatingPointError("ngspice output holds no complete operating-point block")

    # Read every line of the block
    values: dict[str, dict[str, float]] = {}
    start = lines.index(BEGIN) + 1
    for line in lines[start:lines.index(END, start)]:
        match = LINE.match(line)
        if match is None:
            raise OperatingPointError(f"unparsed line in the operating-point block: {line!r}")
        try:
            value = float(match["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise OperatingPointError(f"not a finite number: {line!r}")
        values.setdefault(match["path"], {})[match["name"]] = value

    # Collect each device asked for
    points = {}
    for path in devices:
        found = values.get(path.lower())
        if found is None:
            raise OperatingPointError(f"{path}: not in the ngspice output")
        missing = [name for name in PARAMETERS if name not in found and name not in OPTIONAL]
        if missing:
            raise OperatingPointError(f"{path}: no {', '.join(missing)} in the ngspice output")

        # PSP reports intrinsic, overlap and junction capacitance apart, so add the overlaps to
        # cgs and cgd and take the drain junction as cdb
        points[path] = OperatingPoint(
            id=found["ids"],
            vgs=found["vgs"],
            vds=found["vds"],
            vth=found["vth"],
            vdsat=found.get("vdss"),
            gm=found["gm"],
            gds=found["gds"],
            gmb=found["gmb"],
            cgs=found["cgs"] + found["cgsol"],
            cgd=found["cgd"] + found["cgdol"],
            cdb=found["cjd"],
        )
    return points


def run_operating_point(netlist: str, devices: list[str], corner: str = "tt", temperature: float = 27.0,
                        run_folder: Path | None = None) -> dict[str, OperatingPoint]:
    """Operating point of each device path (xm1, x1.xm3) by an ngspice .op run."""
    kinds = device_kinds(netlist, devices)
    deck = operating_point_deck(netlist, kinds, corner, temperature)
    if run_folder is not None:
        return parse_operating_points(run_ngspice(deck, Path(run_folder)), devices)
    with tempfile.TemporaryDirectory(prefix="rapt-op-") as folder:
        return parse_operating_points(run_ngspice(deck, Path(folder)), devices)
