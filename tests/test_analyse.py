# Hand analysis of the op-amp beside ngspice

import numpy as np
import pytest

from rapt.analysis import analyse as module
from rapt.analysis.analyse import (AnalyseError, Comparison, analyse, device_paths, figures_of, main,
                                   miller_capacitance, parse_loop)
from rapt.analysis.supply import SupplyEstimate
from rapt.blocks.opamp_ab import OpampAB

FREQUENCIES = np.logspace(1, 10, 400)


def single_pole(gain: float, pole_hz: float) -> np.ndarray:
    return gain / (1 + 1j * FREQUENCIES / pole_hz)


def test_figures_of_a_single_pole_loop():
    print("single-pole loop: GBW = A0 fp, phase margin 90 degrees")
    figures = figures_of(FREQUENCIES, single_pole(1000, 1e4), 1e8)
    assert figures["dc_gain"] == pytest.approx(1000, rel=1e-3)
    assert figures["gbw_hz"] == pytest.approx(1e7, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(90, abs=1)


def test_figures_take_the_last_unity_crossing():
    print("a resonance that rises above unity again moves the crossing to the last one")
    peaked = single_pole(1000, 1e4) * (1 / (1 - (FREQUENCIES / 3e7) ** 2 + 0.04j * FREQUENCIES / 3e7))
    figures = figures_of(FREQUENCIES, peaked, 3e7)
    assert figures["gbw_hz"] > 3e7


def test_figures_refuse_a_loop_that_never_crosses_unity():
    with pytest.raises(AnalyseError, match="never falls through unity"):
        figures_of(FREQUENCIES, np.full(len(FREQUENCIES), 10 + 0j), 1e8)


def test_figures_refuse_a_pair_outside_the_sweep():
    with pytest.raises(AnalyseError, match="outside the swept range"):
        figures_of(FREQUENCIES, single_pole(1000, 1e4), 1e12)


def test_figures_refuse_nan():
    response = single_pole(1000, 1e4)
    response[5] = np.nan
    with pytest.raises(AnalyseError, match="not a number"):
        figures_of(FREQUENCIES, response, 1e8)


def test_comparison_just_inside_and_past_its_tolerance():
    print("comparison edges at 20 %")
    assert Comparison("gbw_hz", 1.19e7, 1e7, 0.2).passed
    assert not Comparison("gbw_hz", 1.21e7, 1e7, 0.2).passed
    assert not Comparison("dc_gain", -1000, 1000, 0.2).passed
    assert Comparison("dc_gain", 1000, 1000, 0.2).judged
    assert not Comparison("phase_margin_deg", 48, 88, 0.2).judged


def test_loop_table_parses_and_refuses_garbage():
    rows = "\n".join(f"{i}\t{f:e}\t{1000 / (1 + f / 1e4):e}\t{-f / 1e4:e}" for i, f in enumerate(FREQUENCIES[:20]))
    frequencies, loop = parse_loop("Index   frequency   tre   tim\n" + rows)
    assert len(frequencies) == 20 and loop[0].real == pytest.approx(1000, rel=1e-3)
    with pytest.raises(AnalyseError, match="no loop-gain table"):
        parse_loop("no table here")
    with pytest.raises(AnalyseError, match="unparsed line"):
        parse_loop(rows + "\n21\t1e9\tgarbage\t0")


def test_unknown_instance_fails():
    with pytest.raises(AnalyseError, match="no instance XNONE"):
        device_paths(OpampAB(), "XNONE")


def test_miller_capacitance_follows_the_cap_case():
    print("20 units of 7.7 by 7.7 um and one of 15.5 by 15.5 um; only the area density moves with the cap case")
    # At cap_typ: 20 (1.5 fF x 59.29 + 0.04 fF x 30.8) + (1.5 fF x 240.25 + 0.04 fF x 62) = 2166.195 fF
    assert miller_capacitance(OpampAB(), "tt") == pytest.approx(2.166195e-12, rel=1e-9, abs=0)
    assert miller_capacitance(OpampAB(), "ss") == pytest.approx(2.3801025e-12, rel=1e-9, abs=0)
    assert miller_capacitance(OpampAB(), "ff") == pytest.approx(1.9522875e-12, rel=1e-9, abs=0)


def test_unknown_corner_fails():
    with pytest.raises(AnalyseError, match="unknown corner"):
        analyse(OpampAB(), "nokit")


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert main(["opamp_ab"]) == 2
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_op_amp_gain_and_gbw_agree_at_tt(tmp_path, capsys):
    print("rapt analyse opamp_ab at tt, 27 C")
    figures, comparisons = analyse(OpampAB(), "tt", 27.0, tmp_path)
    judged = {c.name: c for c in comparisons if c.judged}
    for item in comparisons:
        print(f"  {item.name}: hand {item.hand:.4g}, ngspice {item.simulated:.4g}, {item.error * 100:+.1f} %")
    assert sorted(judged) == ["dc_gain", "gbw_hz"]
    assert all(c.passed for c in judged.values())


@pytest.mark.xfail(strict=True, reason="listed miss: two_stage lumps nodes A and B, which the floating "
                                       "class-AB pair keeps apart, so its pair reads far less damped")
def test_op_amp_phase_margin_agrees_at_tt(tmp_path):
    _, comparisons = analyse(OpampAB(), "tt", 27.0, tmp_path)
    margin = next(c for c in comparisons if c.name == "phase_margin_deg")
    assert margin.passed


def test_main_reports_and_passes(monkeypatch, capsys):
    assert main(["opamp_ab", "--corner", "ss", "--temp", "125"]) == 0
    text = capsys.readouterr().out
    assert "dc_gain" in text and "not judged" in text and "hand analysis agrees" in text


def stub_figures(supply_ratio: float) -> dict:
    """Printed figures of a stand-in run whose supply estimate is supply_ratio times the DC run."""
    estimate = SupplyEstimate(1e-5, 1.05, 0.93, 0.11, 0.05, 1.5e-7, 1e-8, 1.6e-4)
    names = ("gm1", "gm_out", "gmc", "r1", "r2", "cc", "c1", "f0_hz", "damping", "zero_hz")
    figures = {name: 1.0 for name in names}
    return dict(figures, supply=estimate, supply_dc=estimate.gain / supply_ratio)


def test_main_fails_when_a_judged_figure_is_off(monkeypatch, capsys):
    run = (stub_figures(1.0), [Comparison("gbw_hz", 2e7, 1e7, 0.2)])
    monkeypatch.setattr(module, "analyse", lambda *args, **kwargs: run)
    assert main(["opamp_ab"]) == 1
    assert "hand analysis off for gbw_hz" in capsys.readouterr().out


@pytest.mark.parametrize("ratio, code", [(1.49, 0), (1.51, 1), (1 / 1.49, 0), (1 / 1.51, 1), (-1.0, 1)])
def test_main_judges_the_supply_estimate(monkeypatch, capsys, ratio, code):
    print(f"supply estimate {ratio:.4f} times the DC run")
    run = (stub_figures(ratio), [Comparison("gbw_hz", 1e7, 1e7, 0.2)])
    monkeypatch.setattr(module, "analyse", lambda *args, **kwargs: run)
    assert main(["opamp_ab"]) == code
    assert ("hand analysis off for dvout_dvdd" in capsys.readouterr().out) == bool(code)


def test_gbw_budget_holds_ten_percent_at_ss_hot(tmp_path):
    print("gm1 / Cc sized 10 % above the GBW row at ss, 125 C with cap wcs")
    figures, comparisons = analyse(OpampAB(), "ss", 125.0, tmp_path)
    gbw = next(c for c in comparisons if c.name == "gbw_hz")
    print(f"  hand {gbw.hand / 1e6:.2f} MHz, simulated {gbw.simulated / 1e6:.2f} MHz")
    assert gbw.hand >= 11e6 and gbw.simulated >= 11e6
