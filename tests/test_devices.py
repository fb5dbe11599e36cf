# MOS hand model and its fit

import math
from pathlib import Path

import pytest

from rapt.analysis import fit_devices
from rapt.analysis.devices import NMOS, PMOS, DeviceModel, DeviceModelError, EarlyTable, gm_over_id, kelvin
from rapt.analysis.fit_devices import FitError, Sample, early_table, fit_gm_over_id, reference_current
from rapt.analysis.single_stage import thermal_voltage

# Constants of the worked example below, not of the kit; the corners hold VA = 4 L sqrt(IC)
PAPER_EARLY = EarlyTable((0.25, 1.0), (0.25, 4.0), ((0.5, 2.0), (2.0, 8.0)))
PAPER = DeviceModel(slope_factor=1.5, kprime=200e-6, early=PAPER_EARLY)


# Hand values

def test_one_device_on_paper():
    print("5/0.5 um device, n 1.5, K' 200 uA/V^2, VA = 4 L sqrt(IC), 8 uA at 27 C")

    # UT = 25.865 mV, I_spec = 2 (1.5) (200 uA/V^2) (25.865 mV)^2 (10) = 4.0140 uA, IC = 1.9930,
    # gm/ID = 2 / (1.5 (25.865 mV) (1 + sqrt(8.9722))) = 12.902 1/V, VA = 4 (0.5) sqrt(1.9930) = 2.8235 V
    assert PAPER.specific_current(5.0, 0.5) == pytest.approx(4.0140e-6, rel=1e-4)
    assert PAPER.inversion_coefficient(8e-6, 5.0, 0.5) == pytest.approx(1.9930, rel=1e-4)
    assert PAPER.gm(8e-6, 5.0, 0.5) == pytest.approx(103.22e-6, rel=1e-4)
    assert PAPER.early_voltage(8e-6, 5.0, 0.5) == pytest.approx(2.8235, rel=1e-4)
    assert PAPER.gds(8e-6, 5.0, 0.5) == pytest.approx(2.8334e-6, rel=1e-4)


def test_table_on_paper():
    print("log-log interpolation: corners exactly, a power law exactly, a cell's middle as the corners' mean")
    assert PAPER_EARLY(0.25, 4.0) == pytest.approx(2.0)
    assert PAPER_EARLY(1.0, 0.25) == pytest.approx(2.0)
    assert PAPER_EARLY(0.5, 1.0) == pytest.approx(2.0)
    assert PAPER_EARLY(0.7, 3.1) == pytest.approx(4 * 0.7 * math.sqrt(3.1))

    # Middle of the cell in log scale, (1 x 2 x 4 x 16)^(1/4) = 3.3636 V
    uneven = EarlyTable((0.25, 1.0), (0.25, 4.0), ((1.0, 2.0), (4.0, 16.0)))
    assert uneven(0.5, 1.0) == pytest.approx(3.3636, rel=1e-4)


def test_table_between_rows():
    print("three rows: each interval is read on its own")
    table = EarlyTable((0.1, 1.0, 10.0), (1.0, 10.0), ((1.0, 1.0), (2.0, 2.0), (20.0, 20.0)))
    assert table(math.sqrt(0.1), 5.0) == pytest.approx(math.sqrt(2.0))
    assert table(math.sqrt(10.0), 5.0) == pytest.approx(math.sqrt(40.0))
    assert table(1.0, 5.0) == pytest.approx(2.0)


@pytest.mark.parametrize("length, ic, inside", [
    (0.25, 1.0, True), (0.25 * (1 - 1e-6), 1.0, False), (1.0, 1.0, True), (1.0 * (1 + 1e-6), 1.0, False),
    (0.5, 0.25, True), (0.5, 0.25 * (1 - 1e-6), False), (0.5, 4.0, True), (0.5, 4.0 * (1 + 1e-6), False),
], ids=["shortest", "just past shortest", "longest", "just past longest", "lowest IC", "just past lowest IC",
        "highest IC", "just past highest IC"])
def test_table_edges(length, ic, inside):
    print(f"L {length!r} um, IC {ic!r}")
    if inside:
        assert PAPER_EARLY(length, ic) > 0
    else:
        with pytest.raises(DeviceModelError, match="outside the table"):
            PAPER_EARLY(length, ic)


def test_current_past_the_table_fails():
    print("a drain current that puts the device just past the table's highest IC")
    edge = 4.0 * PAPER.specific_current(5.0, 0.5)
    assert PAPER.gds(edge, 5.0, 0.5) > 0
    with pytest.raises(DeviceModelError, match="inversion coefficient"):
        PAPER.gds(edge * (1 + 1e-6), 5.0, 0.5)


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
    print("UT and K' at 125 C, and the Early voltage read at the IC of that temperature")
    assert PAPER.kprime_at(125) == pytest.approx(200e-6 * (398.15 / 300.15) ** -1.5)
    assert PAPER.kprime_at(27) == pytest.approx(200e-6)
    spec_27, spec_125 = PAPER.specific_current(5.0, 0.5, 27), PAPER.specific_current(5.0, 0.5, 125)
    assert spec_125 / spec_27 == pytest.approx((398.15 / 300.15) ** 0.5)
    assert gm_over_id(1e-6, 1.5, 125) == pytest.approx(gm_over_id(1e-6, 1.5, 27) * 300.15 / 398.15)
    ic_125 = PAPER.inversion_coefficient(8e-6, 5.0, 0.5, 125)
    assert PAPER.early_voltage(8e-6, 5.0, 0.5, 125) == pytest.approx(2 * math.sqrt(ic_125))


@pytest.mark.parametrize("call", [
    lambda: PAPER.gm(-1e-6, 5.0, 0.5),
    lambda: PAPER.gm(math.nan, 5.0, 0.5),
    lambda: PAPER.gm(1e-6, 0, 0.5),
    lambda: PAPER.gds(1e-6, 5.0, -0.5),
    lambda: PAPER.gds(math.nan, 5.0, 0.5),
    lambda: PAPER.gm(1e-6, 5.0, 0.5, temperature_c=math.nan),
    lambda: PAPER.gm(1e-6, 5.0, 0.5, temperature_c=-300),
    lambda: gm_over_id(0, 1.3),
    lambda: gm_over_id(1.0, math.inf),
    lambda: PAPER_EARLY(math.nan, 1.0),
    lambda: PAPER_EARLY(0.5, "1"),
    lambda: DeviceModel(slope_factor=0, kprime=1e-4, early=PAPER_EARLY),
    lambda: DeviceModel(slope_factor=1.3, kprime=1e-4, early=5.0),
], ids=["negative current", "NaN current", "zero width", "negative length", "NaN current for gds",
        "NaN temperature", "below absolute zero", "zero IC", "infinite n", "NaN length in the table",
        "text IC", "zero n", "Early voltage not a table"])
def test_bad_input_fails(call):
    with pytest.raises(DeviceModelError):
        call()


@pytest.mark.parametrize("lengths, ics, volts", [
    ((1.0, 0.25), (0.25, 4.0), ((0.5, 2.0), (2.0, 8.0))),
    ((0.25, 0.25), (0.25, 4.0), ((0.5, 2.0), (2.0, 8.0))),
    ((0.25, 1.0), (4.0, 0.25), ((0.5, 2.0), (2.0, 8.0))),
    ((1.0,), (0.25, 4.0), ((0.5, 2.0),)),
    (1.0, (0.25, 4.0), ((0.5, 2.0),)),
    ((0.25, 1.0), (0.25, 4.0), ((0.5, 2.0),)),
    ((0.25, 1.0), (0.25, 4.0), ((0.5, 2.0), (2.0,))),
    ((0.25, 1.0), (0.25, 4.0), ((0.5, 2.0), (2.0, 8.0), (8.0, 32.0))),
    ((0.25, 1.0), (0.25, 4.0), ((0.5, 2.0), (2.0, math.nan))),
    ((0.25, 1.0), (0.25, 4.0), ((0.5, 0.0), (2.0, 8.0))),
    ((0.25, 1.0), (0.25, 4.0), ((0.5, 2.0), 8.0)),
    ((-0.25, 1.0), (0.25, 4.0), ((0.5, 2.0), (2.0, 8.0))),
    ((0.25, 1.0), (0.25, 4.0), None),
], ids=["falling lengths", "repeated length", "falling IC", "one length", "length not a tuple", "row missing",
        "short row", "extra row", "NaN voltage", "zero voltage", "row not a tuple", "negative length", "no volts"])
def test_garbled_table_fails(lengths, ics, volts):
    with pytest.raises(DeviceModelError):
        EarlyTable(lengths, ics, volts)


# Fit

def test_fit_recovers_known_constants():
    print("fit on samples drawn from a known model")
    truth = DeviceModel(slope_factor=1.25, kprime=300e-6, early=PAPER_EARLY)
    samples = [Sample(0.0, i, truth.gm(i, 10.0, 1.0), i / 2.0) for i in fit_devices.CURRENTS]
    n, kprime = fit_gm_over_id(samples, 10.0, 1.0)
    print(f"n {n:.5f}, K' {kprime * 1e6:.3f} uA/V^2")
    assert n == pytest.approx(1.25, rel=1e-4)
    assert kprime == pytest.approx(300e-6, rel=1e-4)


def test_early_table_from_samples():
    print("table rebuilt from samples drawn at its own grid, edges included")
    truth = DeviceModel(slope_factor=1.25, kprime=300e-6, early=PAPER_EARLY)
    samples = []
    for length in PAPER_EARLY.lengths_um:
        for ic in PAPER_EARLY.inversion_coefficients:
            current = reference_current(1.25, 300e-6, length, ic)
            samples.append(Sample(0.0, current, 1.0, truth.gds(current, fit_devices.WIDTH_UM, length)))
    table = early_table(samples, PAPER_EARLY.lengths_um, PAPER_EARLY.inversion_coefficients)
    for row, expected in zip(table.volts, PAPER_EARLY.volts):
        assert row == pytest.approx(expected)


def test_early_table_with_a_sample_missing_fails():
    samples = [Sample(0.0, 1e-6, 1e-5, 1e-7)] * 3
    with pytest.raises(FitError, match="3 samples"):
        early_table(samples, (0.25, 1.0), (0.25, 4.0))


def test_fit_needs_two_samples():
    with pytest.raises(FitError):
        fit_gm_over_id([Sample(0.0, 1e-6, 2e-5, 1e-7)], 10.0, 1.0)


def test_committed_constants_are_the_fit(tmp_path: Path):
    print("fresh fit on the 10 um wide references against the constants in rapt/analysis/devices.py")
    for device, committed in (("n", NMOS), ("p", PMOS)):
        fitted = fit_devices.fit(device, tmp_path)
        print(f"{device}: n {fitted.slope_factor:.4f} (committed {committed.slope_factor:.4f}), "
              f"K' {fitted.kprime:.4e} (committed {committed.kprime:.4e})")
        assert fitted.slope_factor == pytest.approx(committed.slope_factor, rel=1e-3)
        assert fitted.kprime == pytest.approx(committed.kprime, rel=1e-3)
        assert fitted.early.lengths_um == committed.early.lengths_um
        assert fitted.early.inversion_coefficients == committed.early.inversion_coefficients
        for length, row, expected in zip(fitted.early.lengths_um, fitted.early.volts, committed.early.volts):
            print(f"  L {length:g} um: VA {', '.join(f'{value:.4g}' for value in row)} V")
            assert row == pytest.approx(expected, rel=1e-3)
