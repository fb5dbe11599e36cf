# Supply rejection by hand against a DC run

import pytest

from rapt.analysis import supply
from rapt.analysis.analyse import analyse
from rapt.analysis.operating_point import OperatingPoint
from rapt.blocks.opamp_ab import OpampAB


def test_hand_estimate_agrees_with_the_dc_run(tmp_path):
    print("dVout/dVDD of the follower at tt, 27 C")
    figures, _ = analyse(OpampAB(), "tt", 27.0, tmp_path)
    estimate, simulated = figures["supply"], figures["supply_dc"]
    print(f"  hand {estimate.gain * 1e3:.3f} mV/V, DC run {simulated * 1e3:.3f} mV/V")
    print(f"  mirror {estimate.mirror_current * 1e9:.1f} nA/V, fold nodes {estimate.fold_current * 1e9:.1f} nA/V")
    assert simulated < 0
    assert supply.agrees(estimate.gain, simulated)


@pytest.mark.parametrize("hand, simulated, expected", [
    (1.49, 1.0, True), (1.51, 1.0, False), (1.0, 1.49, True), (1.0, 1.51, False),
    (-1.49, -1.0, True), (-1.0, -1.51, False), (-1.0, 1.0, False), (0.0, 1.0, False), (1.0, 0.0, False),
])
def test_agreement_limit(hand, simulated, expected):
    assert supply.agrees(hand, simulated) is expected


def test_sweep_slope():
    text = "Index   v-sweep         v(out)\n0\t1.200000e+00\t5.003000e-01\n1\t1.210000e+00\t5.002900e-01\n"
    assert supply.parse_sweep(text) == pytest.approx(-1e-3)


@pytest.mark.parametrize("text, says", [
    ("", "printed 0 points"),
    ("0\t1.2\t0.5\n", "printed 1 points"),
    ("0\t1.2\t0.5\n1\t1.21\tnan0x\n", "unparsed"),
    ("0\t1.21\t0.5\n1\t1.2\t0.5\n", "does not rise"),
    ("0\t1.2\t0.5\n1\t1.21\tnan\n", "not a finite number"),
])
def test_sweep_refuses_a_short_or_garbled_run(text, says):
    with pytest.raises(supply.SupplyError, match=says):
        supply.parse_sweep(text)


def test_missing_device_fails():
    point = OperatingPoint(1e-6, 0.5, 0.5, 0.4, 0.1, 1e-5, 1e-7, 1e-6, 1e-15, 1e-16, 1e-16)
    amplifier = OpampAB()
    points = {path: point for group in supply.device_groups(amplifier).values() for path in group}
    assert supply.estimate(amplifier, points).gm1 > 0
    points.pop(sorted(points)[0])
    with pytest.raises(supply.SupplyError, match="no operating point"):
        supply.estimate(amplifier, points)
