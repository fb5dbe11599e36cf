# MOS hand model and its fit

import math
from pathlib import Path

import pytest

from rapt.analysis import fit_devices
from rapt.analysis.devices import NMOS, PMOS, DeviceModel, DeviceModelError, gm_over_id, kelvin
from rapt.analysis.fit_devices import FitError, Sample, early_per_um, fit_gm_over_id
from rapt.analysis.single_stage import thermal_voltage

# Constants of the worked example below, not of the kit
PAPER = DeviceModel(slope_factor=1.5, kprime=200e-6, early_per_um=5.0)


# Hand values

def test_one_device_on_paper():
    print("5/0.5 um device, n 1.5, K' 200 uA/V^2, 5 V/um, 8 uA at 27 C")

    # UT = 25.865 mV, I_spec = 2 (1.5) (200 uA/V^2) (25.865 mV)^2 (10) = 4.0140 uA, IC = 1.9930,
    # gm/ID = 2 / (1.5 (25.865 mV) (1 + sqrt(8.9722))) = 12.902 1/V, VA = 2.5 V
    assert PAPER.specific_current(5.0, 0.5) == pytest.approx(4.0140e-6, rel=1e-4)
    assert PAPER.inversion_coefficient(8e-6, 5.0, 0.5) == pytest.approx(1.9930, rel=1e-4)
    assert PAPER.gm(8e-6, 5.0, 0.5) == pytest.approx(103.22e-6, rel=1e-4)
    assert PAPER.early_voltage(0.5) == pytest.approx(2.5)
    assert PAPER.gds(8e-6, 0.5) == pytest.approx(3.2e-6)


def test_gm_over_id_in_weak_inversion():
    print("gm/ID tends to 1 / (n UT) in weak inversion")
    limit = 1 / (1.3 * thermal_voltage(kelvin(27)))
    assert gm_over_id(1e-6, 1.3) == pytest.approx(limit, rel=1e-5)
    assert gm_over_id(1e-2, 1.3) < limit
    assert gm_over_id(1e-2, 1.3) == pytest.approx(limit, rel=0.01)


def test_gm_over_id_in_strong_inversion():
    print("gm/ID tends to the square law in strong inversion")
    ut = thermal_voltage(kelvin(27))
    assert gm_over_id(1e6, 1.3) == pytest.approx(1 / (1.3 * ut * 1e3), rel=1e-3)

    # gm = sqrt(2 (K' / n) (W/L) ID) at IC = 1e4
    current = 1e4 * PAPER.specific_current(5.0, 0.5)
    square_law = math.sqrt(2 * PAPER.kprime / PAPER.slope_factor * 10 * current)
    assert PAPER.gm(current, 5.0, 0.5) == pytest.approx(square_law, rel=0.01)
    assert PAPER.gm(current, 5.0, 0.5) < square_law


def test_temperature_law():
    print("UT and K' at 125 C")
    assert PAPER.kprime_at(125) == pytest.approx(200e-6 * (398.15 / 300.15) ** -1.5)
    assert PAPER.kprime_at(27) == pytest.approx(200e-6)
    spec_27, spec_125 = PAPER.specific_current(5.0, 0.5, 27), PAPER.specific_current(5.0, 0.5, 125)
    assert spec_125 / spec_27 == pytest.approx((398.15 / 300.15) ** 0.5)
    assert gm_over_id(1e-6, 1.5, 125) == pytest.approx(gm_over_id(1e-6, 1.5, 27) * 300.15 / 398.15)


@pytest.mark.parametrize("call", [
    lambda: PAPER.gm(-1e-6, 5.0, 0.5),
    lambda: PAPER.gm(math.nan, 5.0, 0.5),
    lambda: PAPER.gm(1e-6, 0, 0.5),
    lambda: PAPER.gds(1e-6, -0.5),
    lambda: PAPER.gm(1e-6, 5.0, 0.5, temperature_c=math.nan),
    lambda: PAPER.gm(1e-6, 5.0, 0.5, temperature_c=-300),
    lambda: gm_over_id(0, 1.3),
    lambda: gm_over_id(1.0, math.inf),
    lambda: DeviceModel(slope_factor=0, kprime=1e-4, early_per_um=1.0),
    lambda: DeviceModel(slope_factor=1.3, kprime=1e-4, early_per_um=math.nan),
], ids=["negative current", "NaN current", "zero width", "negative length", "NaN temperature",
        "below absolute zero", "zero IC", "infinite n", "zero n", "NaN Early voltage"])
def test_bad_input_fails(call):
    with pytest.raises(DeviceModelError):
        call()


# Fit

def test_fit_recovers_known_constants():
    print("fit on samples drawn from a known model")
    truth = DeviceModel(slope_factor=1.25, kprime=300e-6, early_per_um=4.0)
    samples = [Sample(0.0, i, truth.gm(i, 10.0, 1.0), truth.gds(i, 1.0)) for i in fit_devices.CURRENTS]
    n, kprime = fit_gm_over_id(samples, 10.0, 1.0)
    print(f"n {n:.5f}, K' {kprime * 1e6:.3f} uA/V^2")
    assert n == pytest.approx(1.25, rel=1e-4)
    assert kprime == pytest.approx(300e-6, rel=1e-4)
    assert early_per_um(samples, 1.0) == pytest.approx(4.0)


def test_early_voltage_is_the_geometric_mean():
    print("VA per um from two samples, 2 V and 8 V at 0.5 um")
    samples = [Sample(0.0, 1e-6, 1e-5, 0.5e-6), Sample(0.0, 4e-6, 4e-5, 0.5e-6)]
    assert early_per_um(samples, 0.5) == pytest.approx(8.0)
    assert early_per_um(samples[::-1], 0.5) == pytest.approx(8.0)


def test_fit_needs_two_samples():
    with pytest.raises(FitError):
        fit_gm_over_id([Sample(0.0, 1e-6, 2e-5, 1e-7)], 10.0, 1.0)


def test_committed_constants_are_the_fit(tmp_path: Path):
    print("fresh fit on the 10/1 um references against the constants in rapt/analysis/devices.py")
    for device, committed in (("n", NMOS), ("p", PMOS)):
        fitted = fit_devices.fit(device, tmp_path)
        print(f"{device}: fitted {fitted}, committed {committed}")
        assert fitted.slope_factor == pytest.approx(committed.slope_factor, rel=1e-3)
        assert fitted.kprime == pytest.approx(committed.kprime, rel=1e-3)
        assert fitted.early_per_um == pytest.approx(committed.early_per_um, rel=1e-3)
