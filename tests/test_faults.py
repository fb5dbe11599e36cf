# Planted faults of the op-amp, applied to a copy

import json
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, patched_copy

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
    print(bench_figures(sys.argv[1], float(sys.argv[2]), 1.2, Path(folder))["sink_ua"])
"""


def run_in_copy(copy: Path, script: str, *args: str) -> str:
    """The last line that a script prints when run in the copy, which imports the copy's rapt."""
    result = subprocess.run([sys.executable, "-c", script, *args], cwd=copy, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip().splitlines()[-1]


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


@pytest.mark.xfail(strict=True, reason="listed miss: halving the output NMOS raises the DC gain by 0.20 to "
                                       "0.55 dB at the nine points, so the gain row cannot catch it")
def test_output_nmos_halved_breaks_gain(tmp_path):
    figures = measure(patched_copy(tmp_path, "output_nmos_halved.patch"), "ff", 125.0)
    print(f"  {figures}")
    assert figures["dc_gain_db"] < 60


def sink_current(copy: Path, corner: str, temperature: float) -> float:
    return float(run_in_copy(copy, DRIVE, corner, str(temperature), str(ROOT / "tests")))


@pytest.mark.xfail(strict=True, reason="listed miss: with the output NMOS halved, OUT still sinks 339 uA at 0.15 V "
                                       "at ss, 125 C (678 uA before) against the 85 uA row")
def test_output_nmos_halved_breaks_sink(tmp_path):
    print("output NMOS halved, at ss, 125 C where the sink current is least")
    current = sink_current(patched_copy(tmp_path, "output_nmos_halved.patch"), "ss", 125.0)
    print(f"  sink {current:.1f} uA")
    assert current < 85


def test_clean_copy_sinks_the_row(tmp_path):
    current = sink_current(patched_copy(tmp_path, None), "ss", 125.0)
    print(f"clean copy at ss, 125 C: sink {current:.1f} uA")
    assert current >= 85
