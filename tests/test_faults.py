# Planted faults of the op-amp, applied to a copy

import difflib
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT, patched_copy
from rapt.blocks.opamp_ab import OpampAB

# Runs in the patched copy, so it imports the patched rapt
MEASURE = """
import json, sys, tempfile
from pathlib import Path
import numpy as np
from rapt.analysis.analyse import bench, figures_of, simulate_loop
from rapt.analysis.operating_point import models_folder, run_ngspice
from rapt.blocks.opamp_ab import OpampAB
corner, temperature = sys.argv[1], float(sys.argv[2])
amplifier = OpampAB()
with tempfile.TemporaryDirectory() as folder:
    frequencies, loop = simulate_loop(amplifier, corner, temperature, Path(folder) / "ac")
    models = models_folder() / "cornerMOSlv.lib"
    deck = "\\n".join(["* supply current", f".lib {models} mos_{corner}", f".temp {temperature}",
                      bench(amplifier, corner, probe=False), ".control", "op",
                      "print -i(vdd)", ".endc", ".end", ""])
    text = run_ngspice(deck, Path(folder) / "op")
iq = float(text.split("-i(vdd) = ")[1].split()[0]) * 1e6
figures = figures_of(frequencies, loop, 1e8)
print(json.dumps({"iq_ua": iq, "phase_margin_deg": figures["phase_margin_deg"], "dc_gain_db": 20 * np.log10(figures["dc_gain"])}))
"""


# The drive bench of tests/test_drive.py, run in the copy so that it reads the patched netlist
DRIVE = """
import sys, tempfile
from pathlib import Path
sys.path.append(sys.argv[3])
from test_drive import bench_figures
with tempfile.TemporaryDirectory() as folder:
    print(bench_figures(sys.argv[1], float(sys.argv[2]), float(sys.argv[4]), Path(folder))["sink_ua"])
"""

# The block's netlist as the copy writes it
NETLIST = """
from rapt.blocks.opamp_ab import OpampAB
print(OpampAB().subckt(), end="")
"""


def printed_in_copy(copy: Path, script: str, *args: str) -> str:
    """All that a script prints when run in the copy, which imports the copy's rapt."""
    result = subprocess.run([sys.executable, "-c", script, *args], cwd=copy, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr
    return result.stdout


def run_in_copy(copy: Path, script: str, *args: str) -> str:
    """The last line that a script prints when run in the copy."""
    return printed_in_copy(copy, script, *args).strip().splitlines()[-1]


def measure(copy: Path, corner: str, temperature: float) -> dict[str, float]:
    return json.loads(run_in_copy(copy, MEASURE, corner, str(temperature)))


def test_clean_copy_meets_the_rows(tmp_path):
    print("clean copy at ss, -40 C")
    figures = measure(patched_copy(tmp_path, None), "ss", -40.0)
    print(f"  {figures}")
    assert figures["iq_ua"] <= 150 and figures["phase_margin_deg"] >= 55


def test_class_ab_bias_widened_breaks_iq(tmp_path):
    print("class-AB devices widened 8 times, at ss, -40 C where Iq is least")
    figures = measure(patched_copy(tmp_path, "class_ab_bias_widened.patch"), "ss", -40.0)
    print(f"  {figures}")
    assert figures["iq_ua"] > 150


def test_miller_cap_open_breaks_phase_margin(tmp_path):
    print("Miller array opened, at tt, 27 C")
    figures = measure(patched_copy(tmp_path, "miller_cap_open.patch"), "tt", 27.0)
    print(f"  {figures}")
    assert figures["phase_margin_deg"] < 55


@pytest.mark.xfail(strict=True, reason="listed miss: halving the output NMOS raises the DC gain by 0.16 to "
                                       "0.61 dB at the nine points, so the gain row cannot catch it")
def test_output_nmos_halved_breaks_gain(tmp_path):
    figures = measure(patched_copy(tmp_path, "output_nmos_halved.patch"), "ff", 125.0)
    print(f"  {figures}")
    assert figures["dc_gain_db"] < 60


def sink_current(copy: Path, corner: str, temperature: float, supply: float) -> float:
    return float(run_in_copy(copy, DRIVE, corner, str(temperature), str(ROOT / "tests"), str(supply)))


def sink_row() -> float:
    """The sink row's limit in uA, as signoff/opamp_ab.toml gives it."""
    specs = tomllib.loads((ROOT / "signoff/opamp_ab.toml").read_text())["spec"]
    return next(spec["min"] for spec in specs if spec["name"] == "sink")


def test_output_nmos_halved_breaks_sink(tmp_path):
    print("output NMOS halved, at ss, 125 C and 1.2 V, where the sink current is least at 1.2 V")
    current = sink_current(patched_copy(tmp_path, "output_nmos_halved.patch"), "ss", 125.0, 1.2)
    print(f"  sink {current:.1f} uA against the {sink_row():g} uA row")
    assert current < sink_row()


def test_clean_copy_sinks_the_row(tmp_path):
    current = sink_current(patched_copy(tmp_path, None), "ss", 125.0, 1.08)
    print(f"clean copy at ss, 125 C, 1.08 V, where the sink current is least: sink {current:.1f} uA "
          f"against the {sink_row():g} uA row")
    assert current >= sink_row()


# The random draws' single-device changes that failed no row when drawn, written as patches, and the
# joined-net reading of two of them. They measure the specification's reach and gate nothing (each
# patch's header gives its figures), so these tests hold only that each patch changes the netlist
# where its name says: the lines it takes out, and the lines it puts in.
DRAW = {
    "draw_shield_drain_on_source.patch": (
        ["XM_1 D G S B sg13_lv_nmos w=3.600u l=0.500u ng=1"],
        ["XM_1 S G S B sg13_lv_nmos w=3.600u l=0.500u ng=1"]),
    "draw_shield_bypassed.patch": (
        ["XFC xc b f1 f2 vbc ib VSS VSS stack_n_w80p0l2p0f10_w27p0l0p5f4_x2",
         "XSH x vgn xc VSS cascode_n_w10p8l0p5f3"],
        ["XFC x b f1 f2 vbc ib VSS VSS stack_n_w80p0l2p0f10_w27p0l0p5f4_x2",
         "XSH x vgn x VSS cascode_n_w10p8l0p5f3"]),
    "draw_nstack_lower_drain_on_source.patch": (
        ["XL1_1 M1 GL S B sg13_lv_nmos w=2.950u l=0.180u ng=1"],
        ["XL1_1 S GL S B sg13_lv_nmos w=2.950u l=0.180u ng=1"]),
    "draw_nstack_lower_shorted.patch": (
        ["XNS vgn nm vgn nm VSS VSS stack_n_w8p85l0p18f3_w1p6l0p7_x1"],
        ["XNS vgn VSS vgn VSS VSS VSS stack_n_w8p85l0p18f3_w1p6l0p7_x1"]),
    "draw_nstack_lower_finger_off.patch": (
        ["XL1_1 M1 GL S B sg13_lv_nmos w=2.950u l=0.180u ng=1"],
        ["XL1_1 M1 S S B sg13_lv_nmos w=2.950u l=0.180u ng=1"]),
    "draw_nstack_lower_finger_removed.patch": (
        ["XL1_1 M1 GL S B sg13_lv_nmos w=2.950u l=0.180u ng=1"],
        []),
    "draw_nstack_lower_finger_wide.patch": (
        ["XL1_1 M1 GL S B sg13_lv_nmos w=2.950u l=0.180u ng=1"],
        ["XL1_1 M1 GL S B sg13_lv_nmos w=5.900u l=0.180u ng=1"]),
    "draw_pstack_lower_finger_long.patch": (
        ["XL1_1 M1 GL S B sg13_lv_pmos w=4.800u l=0.600u ng=1"],
        ["XL1_1 M1 GL S B sg13_lv_pmos w=4.800u l=1.200u ng=1"]),
    "draw_pstack_upper_finger_wide.patch": (
        ["XU1_1 D1 GU M1 BU1 sg13_lv_pmos w=5.500u l=0.500u ng=1"],
        ["XU1_1 D1 GU M1 BU1 sg13_lv_pmos w=11.000u l=0.500u ng=1"]),
    "draw_pstack_upper_finger_long.patch": (
        ["XU1_1 D1 GU M1 BU1 sg13_lv_pmos w=5.500u l=0.500u ng=1"],
        ["XU1_1 D1 GU M1 BU1 sg13_lv_pmos w=5.500u l=1.000u ng=1"]),
    "draw_miller_direct_half.patch": (
        ["XC1 PLUS MINUS cap_cmim w=15.500u l=15.500u"],
        ["XC1 PLUS MINUS cap_cmim w=7.750u l=15.500u"]),
    "draw_class_ab_pmos_finger_open.patch": (
        ["XP_1 DP GP SP BP sg13_lv_pmos w=5.720u l=0.600u ng=1"],
        ["XP_1 DOPEN GP SP BP sg13_lv_pmos w=5.720u l=0.600u ng=1"]),
    "draw_shield_finger_removed.patch": (
        ["XM_1 D G S B sg13_lv_nmos w=3.600u l=0.500u ng=1"],
        []),
}


def netlist_change(before: str, after: str) -> tuple[list[str], list[str]]:
    """The lines that after takes out of before, and the lines that it puts in, in order."""
    changes = [line for line in difflib.ndiff(before.splitlines(), after.splitlines()) if line[:2] in ("- ", "+ ")]
    return [line[2:] for line in changes if line[0] == "-"], [line[2:] for line in changes if line[0] == "+"]


@pytest.mark.parametrize("patch", sorted(DRAW))
def test_draw_patch_changes_its_device(tmp_path, patch):
    removed, added = netlist_change(OpampAB().subckt(), printed_in_copy(patched_copy(tmp_path, patch), NETLIST))
    print(f"{patch}: out {removed}, in {added}")
    assert (removed, added) == DRAW[patch]


def test_every_draw_patch_is_held():
    assert sorted(path.name for path in (ROOT / "tests" / "faults").glob("draw_*.patch")) == sorted(DRAW)


def test_netlist_change_reads_both_senses():
    assert netlist_change("a\nb\nc", "a\nB\nc") == (["b"], ["B"])
    assert netlist_change("a\nb\nc", "a\nc") == (["b"], [])
    assert netlist_change("a\nc", "a\nb\nc") == ([], ["b"])
