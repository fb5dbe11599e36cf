# Single-stage hand analysis against ngspice

import math
import re
from pathlib import Path

import pytest

from rapt.analysis.operating_point import run_ngspice, run_operating_point
from rapt.analysis.single_stage import (
    cascode_gain,
    common_source_gain,
    gbw,
    gds_lambda,
    gm_square_law,
    gm_weak,
    miller_poles,
    push_pull_gain,
    thermal_voltage,
    two_stage,
    within,
)
from rapt.kit import pdk_root

# Cascode-compensated two-stage point with a complex pair (damping 0.9)
TWO_STAGE = dict(gm1=40e-6, gm_out=2e-3, gmc=0.3e-3, r1=1e6, r2=50e3, cc=0.25e-12, c1=0.245e-12, cl=5e-12)


def measure(body: str, control: str, folder: Path, with_models: bool = True) -> dict[str, float]:
    """Run a deck (at tt if it has devices) and return the values its meas lines print."""
    models = pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    header = [f".lib {models} mos_tt"] if with_models else []
    deck = "\n".join(["* single-stage check", *header, body.strip(),
                      ".control", "set num_threads=1", control.strip(), ".endc", ".end", ""])
    text = run_ngspice(deck, folder)
    values = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+)\s+=\s+(\S+)", text, re.MULTILINE)}
    for line in control.splitlines():
        if line.startswith("meas ") and line.split()[2] not in values:
            raise AssertionError(f"no {line.split()[2]} in the ngspice output")
    return values


def report(name: str, hand: float, simulated: float) -> None:
    print(f"{name}: hand {hand:.4g}, ngspice {simulated:.4g}, {100 * (hand / simulated - 1):+.2f} %")


# Hand values

def test_formulas_against_hand_values():
    print("formulas against hand values")
    assert thermal_voltage(300.15) == pytest.approx(0.0258649, rel=1e-5)
    assert gm_square_law(200e-6, 10, 100e-6) == pytest.approx(6.32456e-4, rel=1e-5)
    assert gm_weak(1e-6, 1.5) == pytest.approx(2.57749e-5, rel=1e-5)
    assert gds_lambda(0.1, 50e-6) == pytest.approx(5e-6)
    assert gbw(1e-3, 1e-12) == pytest.approx(1.591549e8, rel=1e-6)
    assert common_source_gain(1e-3, 10e-6, 15e-6) == pytest.approx(-40)
    assert push_pull_gain(1e-3, 0.5e-3, 10e-6, 20e-6) == pytest.approx(-50)
    assert cascode_gain(1e-3, 2e-3, 10e-6, 1e-6) == pytest.approx(995.025, rel=1e-6)
    p_in, p_load = miller_poles(1e-5, 1e-4, 1e-3, 100e-15, 10e-15, 200e-15)
    assert p_in == pytest.approx(-4.76190e7, rel=1e-5)
    assert p_load == pytest.approx(-4.76190e8, rel=1e-5)


def test_two_stage_against_hand_values():
    print("two-stage figures against hand values")
    result = two_stage(**TWO_STAGE)
    assert result.dc_gain == pytest.approx(4000)
    assert result.dc_gain_db == pytest.approx(72.0412, rel=1e-5)
    assert result.dominant_pole_hz == pytest.approx(6.2393e3, rel=1e-4)
    assert result.unity_gain_hz == pytest.approx(2.54648e7, rel=1e-5)
    assert result.f0_hz == pytest.approx(1.11385e8, rel=1e-5)
    assert result.damping == pytest.approx(0.900187, rel=1e-5)
    assert result.zero_hz == pytest.approx(1.90986e8, rel=1e-5)
    assert result.loop_gain_f0 == pytest.approx(0.147002, rel=1e-5)
    assert result.gain_margin_db == pytest.approx(16.6535, rel=1e-5)
    assert result.phase_margin_deg == pytest.approx(74.1, abs=0.1)


@pytest.mark.parametrize("call", [
    lambda: gm_square_law(-200e-6, 10, 100e-6),
    lambda: gm_square_law(200e-6, 10, math.nan),
    lambda: gm_weak(1e-6, 0),
    lambda: gm_weak(1e-6, 1.5, temperature_k=-1),
    lambda: gbw(1e-3, 0),
    lambda: common_source_gain(1e-3, 0, 0),
    lambda: push_pull_gain(1e-3, math.inf, 1e-6, 1e-6),
    lambda: cascode_gain(1e-3, 2e-3, 10e-6, 0),
    lambda: miller_poles(1e-5, 1e-4, 1e-3, 100e-15, -10e-15, 200e-15),
    lambda: two_stage(**dict(TWO_STAGE, cc=0)),
], ids=["negative K'", "NaN current", "zero slope factor", "negative temperature", "zero load",
        "zero conductance", "infinite gm", "zero gds3", "negative cgd", "zero Cc"])
def test_bad_input_fails(call):
    with pytest.raises(ValueError):
        call()


# Comparison helper

def test_within_just_inside_and_past():
    print("within: edges of a 20 % tolerance")
    assert within(1.19, 1.0, 0.2)
    assert not within(1.21, 1.0, 0.2)
    assert within(0.81, 1.0, 0.2)
    assert not within(0.79, 1.0, 0.2)
    assert within(-0.81, -1.0, 0.2)
    assert not within(1.0, -1.0, 0.2)
    assert within(1.0, 1.0, 0)


def test_within_is_relative_to_the_simulated_value():
    print("within: the two values in both orders")
    assert not within(1.0, 0.82, 0.2)
    assert within(0.82, 1.0, 0.2)
    assert within(1.0, 1.24, 0.2)
    assert not within(1.24, 1.0, 0.2)


@pytest.mark.parametrize("hand, simulated, tolerance", [
    (1.0, 0.0, 0.2), (1.0, math.nan, 0.2), (1.0, math.inf, 0.2), (1.0, 1.0, -0.01), (math.nan, 1.0, 0.2),
], ids=["zero simulated", "NaN simulated", "infinite simulated", "negative tolerance", "NaN hand"])
def test_within_refuses_bad_input(hand, simulated, tolerance):
    with pytest.raises(ValueError):
        within(hand, simulated, tolerance)


# Transconductance

def test_square_law_gm_against_strong_inversion(tmp_path: Path):
    print("square-law gm of a 10u/1u NMOS near VGS - Vth = 0.38 V")
    gates = (0.55, 0.60, 0.65)
    body = "vd d 0 0.8\n" + "\n".join(
        f"vg{i} g{i} 0 {v}\nXM{i} d g{i} 0 0 sg13_lv_nmos w=10u l=1u ng=1" for i, v in enumerate(gates))
    points = run_operating_point(body, ["xm0", "xm1", "xm2"], run_folder=tmp_path)
    low, middle, high = points["xm0"], points["xm1"], points["xm2"]
    assert middle.vgs - middle.vth == pytest.approx(0.38, abs=0.05)

    # Fit K' from the slope of sqrt(ID) against VGS
    slope = (math.sqrt(high.id) - math.sqrt(low.id)) / (gates[2] - gates[0])
    kprime = 2 * slope ** 2 / 10
    print(f"fitted K' = {kprime * 1e6:.1f} uA/V^2")
    hand = gm_square_law(kprime, 10, middle.id)
    report("gm", hand, middle.gm)
    assert within(hand, middle.gm, 0.2)


def test_weak_inversion_gm_against_subthreshold_device(tmp_path: Path):
    print("weak-inversion gm of a 20u/1u NMOS about 0.1 V below threshold")
    gates = (0.08, 0.10, 0.12)
    body = "vd d 0 0.6\n" + "\n".join(
        f"vg{i} g{i} 0 {v}\nXM{i} d g{i} 0 0 sg13_lv_nmos w=20u l=1u ng=1" for i, v in enumerate(gates))
    points = run_operating_point(body, ["xm0", "xm1", "xm2"], run_folder=tmp_path)
    low, middle, high = points["xm0"], points["xm1"], points["xm2"]
    assert middle.vgs < middle.vth - 0.05

    # Fit the slope factor from the subthreshold slope
    slope_factor = (gates[2] - gates[0]) / (thermal_voltage() * math.log(high.id / low.id))
    print(f"fitted n = {slope_factor:.3f}")
    hand = gm_weak(middle.id, slope_factor)
    report("gm", hand, middle.gm)
    assert within(hand, middle.gm, 0.2)


# Gain

# A huge inductor from the output to the gate sets the bias at DC and opens at 1 kHz,
# where the huge input capacitor is a short
SELF_BIAS = """vdd vdd 0 1.2
vin in 0 dc 0 ac 1
cin in g 1
lfb out g 1e9
"""
GAIN_AT_1K = "ac dec 10 100 1e4\nmeas ac gain find vr(out) at=1e3"


def test_common_source_gain_with_current_source_load(tmp_path: Path):
    print("common-source NMOS with a PMOS current-source load")
    body = SELF_BIAS + """vb b 0 0.7
XM1 out g 0 0 sg13_lv_nmos w=4u l=1u ng=1
XM2 out b vdd vdd sg13_lv_pmos w=8u l=1u ng=1
"""
    points = run_operating_point(body, ["xm1", "xm2"], run_folder=tmp_path / "op")
    driver, load = points["xm1"], points["xm2"]
    assert driver.vds > driver.vdsat and load.vds > load.vdsat
    simulated = measure(body, GAIN_AT_1K, tmp_path / "ac")["gain"]
    hand = common_source_gain(driver.gm, driver.gds, load.gds)
    report("gain", hand, simulated)
    assert within(hand, simulated, 0.2)


def test_push_pull_gain_at_switching_point(tmp_path: Path):
    print("CMOS inverter biased at its switching point")
    body = SELF_BIAS + """XM1 out g 0 0 sg13_lv_nmos w=2u l=1u ng=1
XM2 out g vdd vdd sg13_lv_pmos w=4u l=1u ng=1
"""
    points = run_operating_point(body, ["xm1", "xm2"], run_folder=tmp_path / "op")
    nmos, pmos = points["xm1"], points["xm2"]
    assert nmos.vds > nmos.vdsat and pmos.vds > pmos.vdsat
    simulated = measure(body, GAIN_AT_1K, tmp_path / "ac")["gain"]
    hand = push_pull_gain(nmos.gm, pmos.gm, nmos.gds, pmos.gds)
    report("gain", hand, simulated)
    assert within(hand, simulated, 0.2)


# Poles

@pytest.mark.parametrize("source_resistance, load_capacitance", [(200e3, 50e-15), (1e3, 5e-12)],
                         ids=["input pole dominant", "load pole dominant"])
def test_miller_poles_against_resistive_load(tmp_path: Path, source_resistance, load_capacitance):
    print(f"resistively loaded common source, Rs = {source_resistance:g}, CL = {load_capacitance:g}")
    load_resistance = 10e3
    body = f"""vdd vdd 0 1.2
vin in 0 dc 0.4 ac 1
rs in g {source_resistance}
XM1 out g 0 0 sg13_lv_nmos w=10u l=1u ng=1
rl vdd out {load_resistance}
cl out 0 {load_capacitance}
"""
    device = run_operating_point(body, ["xm1"], run_folder=tmp_path / "op")["xm1"]
    assert device.vds > device.vdsat
    control = """ac dec 50 1e3 1e11
meas ac a0 find vdb(out) at=1e3
let target = a0 - 3
meas ac f3db when vdb(out)=target"""
    simulated = measure(body, control, tmp_path / "ac")["f3db"]

    # Take the dominant pole as the -3 dB frequency
    p_in, p_load = miller_poles(1 / source_resistance, 1 / load_resistance + device.gds, device.gm,
                                device.cgs, device.cgd, load_capacitance + device.cdb)
    print(f"input pole {-p_in / (2 * math.pi):.4g} Hz, load pole {-p_load / (2 * math.pi):.4g} Hz")
    hand = min(-p_in, -p_load) / (2 * math.pi)
    report("-3 dB frequency", hand, simulated)
    assert within(hand, simulated, 0.3)


# Two-stage model

def test_two_stage_against_linear_model(tmp_path: Path):
    print("cascode-compensated two-stage model against its own linear deck")
    v = TWO_STAGE
    body = f"""vin in 0 dc 0 ac 1
g1 n1 0 in 0 {v['gm1']}
r1 n1 0 {v['r1']}
c1 n1 0 {v['c1']}
gout out 0 n1 0 {v['gm_out']}
r2 out 0 {v['r2']}
cl out 0 {v['cl']}
cc out x {v['cc']}
gc n1 x 0 x {v['gmc']}
"""
    hand = two_stage(**v)

    # Find the poles
    text = run_ngspice(f"* two-stage poles\n{body}.control\nset num_threads=1\npz in 0 out 0 vol pol\nprint all\n.endc\n.end\n",
                       tmp_path / "pz")
    poles = [complex(float(m[1]), float(m[2]))
             for m in re.finditer(r"^pole\(\d+\) = (\S+),(\S+)$", text, re.MULTILINE)]
    assert len(poles) == 3, text
    dominant, *pair = sorted(poles, key=abs)
    assert pair[0].imag != 0
    w0 = math.sqrt(abs(pair[0] * pair[1]))
    f0 = w0 / (2 * math.pi)
    damping = -(pair[0] + pair[1]).real / (2 * w0)

    # Measure gain, unity-gain frequency and phase
    control = f"""ac dec 100 0.1 1e10
meas ac a0 find vm(out) at=1
meas ac fu when vdb(out)=0
meas ac phase find vp(out) at=fu
meas ac loop find vm(out) at={f0}"""
    values = measure(body, control, tmp_path / "ac", with_models=False)
    phase_margin = 180 + math.degrees(values["phase"])
    gain_margin = -20 * math.log10(values["loop"])

    checks = [
        ("dc gain", hand.dc_gain, values["a0"], 0.2),
        ("dominant pole", hand.dominant_pole_hz, abs(dominant) / (2 * math.pi), 0.2),
        ("unity-gain frequency", hand.unity_gain_hz, values["fu"], 0.2),
        ("f0", hand.f0_hz, f0, 0.3),
        ("damping", hand.damping, damping, 0.2),
        ("loop gain at f0", hand.loop_gain_f0, values["loop"], 0.2),
        ("gain margin", hand.gain_margin_db, gain_margin, 0.2),
        ("phase margin", hand.phase_margin_deg, phase_margin, 0.2),
    ]
    for name, estimate, simulated, tolerance in checks:
        report(name, estimate, simulated)
    assert all(within(estimate, simulated, tolerance) for _, estimate, simulated, tolerance in checks)
