# The loop bench's measurement against a known loop

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import schematic_deck
from rapt.analysis.operating_point import run_ngspice

ROOT = Path(__file__).resolve().parent.parent


def exact_figures() -> dict[str, float]:
    """Figures of 1000 / ((1 + jf/10k) (1 + jf/100M)^2 (1 + jf 2 pi 100 Ohm 6 pF)) on a fine grid."""
    f = np.logspace(0, 10, 200001)
    loop = 1000 / ((1 + 1j * f / 1e4) * (1 + 1j * f / 1e8) ** 2 * (1 + 2j * np.pi * f * 100 * 6e-12))
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    unity = f[np.where(magnitude >= 1)[0][-1]]
    f180 = f[np.where(phase <= -180)[0][0]]
    return {"dc_gain_db": 60.0, "gbw_mhz": unity / 1e6,
            "phase_margin_deg": 180 + np.interp(unity, f, phase),
            "gain_margin_db": -20 * np.log10(np.interp(f180, f, magnitude))}


def run_bench(tmp_path: Path, model: str) -> dict[str, str]:
    deck = (ROOT / "benches/loop.sp").read_text().replace("{vdd}", "1.2")
    deck = deck.replace("\n.end\n", "\n" + model + "\n.end\n")
    (tmp_path / "loop.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return dict(re.findall(r"^(\w+) = (\S*)$", result.stdout, re.M))


def test_loop_bench_reads_a_known_loop(tmp_path: Path):
    print("loop bench on a linear three-pole stand-in")
    printed = run_bench(tmp_path, (ROOT / "tests/cases/linear_opamp.sp").read_text())
    expected = exact_figures()
    for name, value in expected.items():
        print(f"  {name}: bench {printed[name]}, exact {value:.4g}")
    assert float(printed["dc_gain_db"]) == pytest.approx(expected["dc_gain_db"], abs=0.05)
    assert float(printed["gbw_mhz"]) == pytest.approx(expected["gbw_mhz"], rel=0.01)
    assert float(printed["phase_margin_deg"]) == pytest.approx(expected["phase_margin_deg"], abs=0.5)
    assert float(printed["gain_margin_db"]) == pytest.approx(expected["gain_margin_db"], abs=0.2)


def test_loop_bench_draws_the_supply_current(tmp_path: Path):
    printed = run_bench(tmp_path, (ROOT / "tests/cases/linear_opamp.sp").read_text())
    # 1.2 V across 1 MOhm, plus the 5 uA bias source, which the bench draws from VDD too
    assert float(printed["iq_ua"]) == pytest.approx(1.2 + 5.0, rel=1e-3)


def test_loop_bench_without_a_unity_crossing_prints_no_gbw(tmp_path: Path):
    print("a loop below unity everywhere leaves gbw_mhz empty, which sign-off refuses")
    model = (ROOT / "tests/cases/linear_opamp.sp").read_text().replace("G1 VSS n1 INP INN 1m", "G1 VSS n1 INP INN 0.1u")
    printed = run_bench(tmp_path, model)
    assert printed.get("gbw_mhz", "") == ""


def test_output_level_source_leaves_the_loop_as_the_follower_at_that_input(tmp_path: Path):
    print("loop bench at ss, -40 C with 100 uA sourced: OUT held at 0.15 V by the series source, "
          "against the follower with its input at 0.15 V")
    figures = {}
    for label, parameters in [("series source", {"vout": "0.15"}), ("input at 0.15 V", {"vin": "0.15", "vout": "0.15"})]:
        deck = schematic_deck(ROOT / "benches/loop.sp", "ss", -40, 1.2, {"iload_ua": "100", **parameters})
        printed = dict(re.findall(r"^(\w+) = (\S*)$", run_ngspice(deck, tmp_path / label.replace(" ", "_")), re.M))
        figures[label] = {name: float(printed[name]) for name in ("out_v", "gain_margin_db", "phase_margin_deg")}
        print(f"  {label}: {figures[label]}")
    for label in figures:
        assert figures[label]["out_v"] == pytest.approx(0.15, abs=2e-3)
    assert abs(figures["series source"]["gain_margin_db"] - figures["input at 0.15 V"]["gain_margin_db"]) < 0.5
