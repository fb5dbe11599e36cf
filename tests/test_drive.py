# Output drive bench against a slewing transient

import re
from pathlib import Path

import pytest

from rapt.analysis.operating_point import CAP_CORNERS, CORNERS, models_folder, run_ngspice
from rapt.blocks.opamp_ab import OpampAB

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "drive.sp"
LOW_V = 0.15
HEADROOM_V = 0.15

# A 1 nF load slews slowly enough that every inner node keeps up, so C dV/dt at a level is the
# current that the output gives there with the inputs steered as in the bench
SLEW_CAPACITANCE = 1e-9
BAND_V = 0.01
TOLERANCE = 0.10

FIGURE = re.compile(r"^(sink_ua|source_ua) = (\S+)$", re.M)


class DriveError(RuntimeError):
    """The drive figures could not be read."""


def header(corner: str, temperature: float) -> list[str]:
    return [
        f".lib {models_folder() / 'cornerMOSlv.lib'} {CORNERS[corner]}",
        f".lib {models_folder() / 'cornerCAP.lib'} {CAP_CORNERS[corner]}",
        f".temp {temperature}",
        OpampAB().subckt(),
    ]


def read_figures(text: str) -> dict[str, float]:
    """sink_ua and source_ua as the bench prints them; each must appear once as a number."""
    found: dict[str, float] = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise DriveError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise DriveError(f"{name} is not a number: {value!r}") from None
    missing = {"sink_ua", "source_ua"} - set(found)
    if missing:
        raise DriveError(f"the run printed no {', '.join(sorted(missing))}")
    return found


def bench_figures(corner: str, temperature: float, supply: float, folder: Path) -> dict[str, float]:
    """The bench deck as signoff runs it, with the models, the cells and the supply filled in."""
    body = DECK.read_text().replace("{vdd}", f"{supply}").splitlines()
    deck = "\n".join([body[0], *header(corner, temperature), *body[1:]]) + "\n"
    return read_figures(run_ngspice(deck, folder))


def slew_figures(corner: str, temperature: float, supply: float, folder: Path) -> dict[str, float]:
    """C dV/dt of two open-loop copies, one falling from VDD past 0.15 V, one rising from 0 past VDD - 0.15 V."""
    half = BAND_V / 2
    high = supply - HEADROOM_V
    lines = [
        "* output drive from the slew of a 1 nF load",
        *header(corner, temperature),
        f"vdd vdd 0 {supply}",
        "ibias1 vdd ibias1 5u",
        "vinp1 inp1 0 0.4",
        "vinn1 inn1 0 0.6",
        "xsink vdd 0 inp1 inn1 low ibias1 opamp_ab",
        f"cl1 low 0 {SLEW_CAPACITANCE}",
        "ibias2 vdd ibias2 5u",
        "vinp2 inp2 0 0.6",
        "vinn2 inn2 0 0.4",
        "xsource vdd 0 inp2 inn2 high ibias2 opamp_ab",
        f"cl2 high 0 {SLEW_CAPACITANCE}",
        f".ic v(low)={supply} v(high)=0",
        ".control",
        "set num_threads=1",
        "tran 2n 20u uic",
        f"meas tran fall_start when v(low)={LOW_V + half} fall=1",
        f"meas tran fall_end when v(low)={LOW_V - half} fall=1",
        f"meas tran rise_start when v(high)={high - half} rise=1",
        f"meas tran rise_end when v(high)={high + half} rise=1",
        f"let sink_ua = {SLEW_CAPACITANCE * BAND_V * 1e6} / (fall_end - fall_start)",
        f"let source_ua = {SLEW_CAPACITANCE * BAND_V * 1e6} / (rise_end - rise_start)",
        'echo "sink_ua = $&sink_ua"',
        'echo "source_ua = $&source_ua"',
        ".endc",
        ".end",
        "",
    ]
    return read_figures(run_ngspice("\n".join(lines), folder))


# The 1.08 V case holds OUT at 0.93 V, so a bench that kept 1.05 V would read far less there
@pytest.mark.parametrize("corner, temperature, supply", [("tt", 27.0, 1.2), ("ss", 125.0, 1.2), ("ss", 125.0, 1.08)])
def test_bench_agrees_with_the_slew_of_a_large_load(tmp_path, corner, temperature, supply):
    print(f"drive at {corner}, {temperature:g} C, {supply} V: forced output against C dV/dt")
    forced = bench_figures(corner, temperature, supply, tmp_path / "bench")
    slewed = slew_figures(corner, temperature, supply, tmp_path / "slew")
    for name in ("sink_ua", "source_ua"):
        print(f"  {name}: bench {forced[name]:.1f}, slew {slewed[name]:.1f}")
        assert forced[name] > 0
        assert abs(forced[name] - slewed[name]) <= TOLERANCE * slewed[name]


def test_reader_takes_both_figures():
    assert read_figures("sink_ua = 120.5\nsource_ua = 98\n") == {"sink_ua": 120.5, "source_ua": 98.0}


@pytest.mark.parametrize("text, says", [
    ("sink_ua = 120.5\n", "no source_ua"),
    ("", "no sink_ua, source_ua"),
    ("sink_ua = 1.2.3\nsource_ua = 98\n", "not a number"),
    ("sink_ua = 1\nsink_ua = 2\nsource_ua = 3\n", "printed twice"),
])
def test_reader_refuses_a_missing_or_garbled_figure(text, says):
    with pytest.raises(DriveError, match=says):
        read_figures(text)
