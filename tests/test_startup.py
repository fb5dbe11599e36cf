# The start-up bench and its reading of the two records

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import conftest
from conftest import refused, reported_figures
from rapt.analysis.operating_point import CAP_CORNERS, CORNERS, models_folder, run_ngspice
from rapt.blocks.opamp_ab import OpampAB

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/startup.py"
DECK = ROOT / "benches/startup.sp"

STEP = 2e-9
SUPPLY = 1.2
RAMP = 1e-6
RAMP_END = 10e-6
BIAS_AT = 1e-6
BIAS_EDGE = 10e-9
BIAS_END = 7e-6
BAND = 5e-3
FINAL = 0.2e-3

RAMP_HEADER = "time v(vdd) v(inp) v(out)"
BIAS_HEADER = "time v(inp) v(out) @ibias[current]"


def grid(end: float) -> np.ndarray:
    return np.arange(int(round(end / STEP)) + 1) * STEP


def approach(time: np.ndarray, start: float, level: float, entry: float, side: int) -> np.ndarray:
    """OUT from a level at the start on one straight line through the band's edge on one side at the
    entry, flat once it reaches FINAL from INP."""
    edge = 0.5 + side * BAND
    slope = (edge - level) / (entry - start)
    stop = entry + (0.5 + FINAL - edge) / slope
    return np.interp(time, [start, stop], [level, 0.5 + FINAL])


def ramp_record(entry: float = 0.9e-6, side: int = 1, end: float = RAMP_END, vdd_start: float = 0.0) -> dict:
    """VDD ramped in 1 us; OUT overshoots to 0.65 V at 0.6 us (side 1) or rises straight from 0 V (side -1)."""
    time = grid(end)
    vdd = np.interp(time, [0, RAMP], [vdd_start, SUPPLY])
    if side > 0:
        out = np.where(time < 0.6e-6, 0.65 * time / 0.6e-6, approach(time, 0.6e-6, 0.65, entry, 1))
    else:
        out = approach(time, 0.0, 0.0, entry, -1)
    return {"time": time, "v(vdd)": vdd, "v(inp)": np.full_like(time, 0.5), "v(out)": out}


def bias_record(entry: float = 1.3e-6, end: float = BIAS_END, step_at: float = BIAS_AT) -> dict:
    """IBIAS stepped to 5 uA; OUT held in its band before, thrown to 0.52 V 50 ns after the step, back through
    the band's top edge at the entry."""
    time = grid(end)
    current = np.interp(time, [step_at, step_at + BIAS_EDGE], [0.0, 5e-6])
    thrown = np.where(time < step_at + 50e-9, np.interp(time, [step_at, step_at + 50e-9], [0.5 + FINAL, 0.52]),
                      approach(time, step_at + 50e-9, 0.52, entry, 1))
    out = np.where(time < step_at, 0.5 + FINAL, thrown)
    return {"time": time, "v(inp)": np.full_like(time, 0.5), "v(out)": out, "@ibias[current]": current}


def bump(time: np.ndarray, start: float, peak: float, end: float, height: float) -> np.ndarray:
    return np.interp(time, [start, peak, end], [0.0, height, 0.0])


def write(folder: Path, name: str, record: dict, header: str) -> Path:
    path = folder / name
    columns = np.column_stack([record[column] for column in header.split()])
    np.savetxt(path, columns, fmt="%.12e", header=header, comments="")
    return path


def write_records(folder: Path, ramp: dict | None = None, bias: dict | None = None) -> Path:
    write(folder, "startup_ramp.dat", ramp_record() if ramp is None else ramp, RAMP_HEADER)
    write(folder, "startup_bias.dat", bias_record() if bias is None else bias, BIAS_HEADER)
    return folder


def run_post(folder: Path | None) -> subprocess.CompletedProcess:
    return conftest.run_post(SCRIPT, folder)


# Known settling

def test_both_figures_are_reported(tmp_path):
    printed = reported_figures(run_post(write_records(tmp_path)))
    assert set(printed) == {"startup_us", "bias_startup_us"}
    assert printed["startup_us"] == pytest.approx(0.9, abs=1e-6)
    assert printed["bias_startup_us"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("entry", [4.99e-6, 5.01e-6, 4.9993e-6])
@pytest.mark.parametrize("side", [1, -1])
def test_ramp_settling_just_inside_and_past_the_deadline(tmp_path, entry, side):
    print(f"OUT enters its band from {'above' if side > 0 else 'below'} at {entry * 1e6:g} us")
    printed = reported_figures(run_post(write_records(tmp_path, ramp=ramp_record(entry, side))))
    assert printed["startup_us"] == pytest.approx(entry * 1e6, abs=1e-6)
    assert (printed["startup_us"] < 5) == (entry < 5e-6)


@pytest.mark.parametrize("entry", [2.99e-6, 3.01e-6])
def test_bias_settling_just_inside_and_past_the_deadline(tmp_path, entry):
    print(f"OUT enters its band {(entry - BIAS_AT) * 1e6:g} us after the IBIAS step")
    printed = reported_figures(run_post(write_records(tmp_path, bias=bias_record(entry))))
    assert printed["bias_startup_us"] == pytest.approx((entry - BIAS_AT) * 1e6, abs=1e-6)
    assert (printed["bias_startup_us"] < 2) == (entry < 3e-6)


def test_bias_step_is_timed_from_the_record(tmp_path):
    print("IBIAS steps at 1.5 us, OUT enters its band at 2.2 us")
    printed = reported_figures(run_post(write_records(tmp_path, bias=bias_record(2.2e-6, step_at=1.5e-6))))
    assert printed["bias_startup_us"] == pytest.approx(0.7, abs=1e-6)


def test_output_in_its_band_through_the_bias_step_reads_zero(tmp_path):
    bias = bias_record()
    bias["v(out)"][:] = 0.5 + FINAL
    result = run_post(write_records(tmp_path, bias=bias))
    assert reported_figures(result)["bias_startup_us"] == 0.0
    assert "bias: OUT stays in its band through the whole record" in result.stderr


# A bump of 20 mV above or below INP after OUT first settles, whose falling edge sets the later entry
@pytest.mark.parametrize("side, height", [(1, 20e-3), (-1, -20e-3), (1, -20e-3), (-1, 20e-3)])
def test_output_leaving_and_coming_back_gives_the_later_entry(tmp_path, side, height):
    print(f"OUT enters from {'above' if side > 0 else 'below'} at 1.5 us, then a bump of {height * 1e3:+g} mV "
          "from 3 to 4.5 us")
    ramp = ramp_record(1.5e-6, side)
    ramp["v(out)"] += bump(ramp["time"], 3e-6, 3.5e-6, 4.5e-6, height)
    edge = BAND - FINAL if height > 0 else BAND + FINAL
    later = 4.5e-6 - edge / abs(height) * 1e-6
    assert reported_figures(run_post(write_records(tmp_path, ramp=ramp)))["startup_us"] == pytest.approx(later * 1e6, abs=1e-6)


def test_later_excursion_in_the_bias_record_gives_the_later_entry(tmp_path):
    bias = bias_record(1.3e-6)
    bias["v(out)"] += bump(bias["time"], 2e-6, 2.2e-6, 2.6e-6, -20e-3)
    later = 2.6e-6 - (BAND + FINAL) / 20e-3 * 0.4e-6
    printed = reported_figures(run_post(write_records(tmp_path, bias=bias)))
    assert printed["bias_startup_us"] == pytest.approx((later - BIAS_AT) * 1e6, abs=1e-6)


# Output outside its band at the end

@pytest.mark.parametrize("record", ["ramp", "bias"])
@pytest.mark.parametrize("level", [0.52, 0.48])
def test_output_leaving_for_good_fails(tmp_path, record, level):
    print(f"{record}: OUT settles, then moves to {level} V at 6 us and stays there")
    ramp, bias = ramp_record(), bias_record()
    target = ramp if record == "ramp" else bias
    target["v(out)"] = np.where(target["time"] < 5.999e-6, target["v(out)"], level)
    assert refused(run_post(write_records(tmp_path, ramp, bias)), f"OUT leaves its band of 5 mV at 6.0000 us in the "
                 f"{record} record and never comes back")


@pytest.mark.parametrize("record", ["ramp", "bias"])
@pytest.mark.parametrize("level", [0.48, 0.53])
def test_output_never_entering_fails(tmp_path, record, level):
    print(f"{record}: OUT ends at {level} V and was never within 5 mV of INP")
    ramp, bias = ramp_record(), bias_record()
    target = ramp if record == "ramp" else bias
    target["v(out)"] = np.where(target["time"] > 0, level, 0.0)
    assert refused(run_post(write_records(tmp_path, ramp, bias)), f"OUT never enters its band of 5 mV in the {record}")


@pytest.mark.parametrize("record", ["ramp", "bias"])
@pytest.mark.parametrize("end_mv", [4.99, 5.01, -4.99, -5.01])
def test_output_just_inside_and_past_the_band_at_the_end(tmp_path, record, end_mv):
    print(f"{record}: OUT drifts over the last microsecond to {end_mv:+} mV from INP")
    ramp, bias = ramp_record(), bias_record()
    target = ramp if record == "ramp" else bias
    end = target["time"][-1]
    target["v(out)"] = np.where(target["time"] < end - 1e-6, target["v(out)"],
                                np.interp(target["time"], [end - 1e-6, end], [0.5 + FINAL, 0.5 + end_mv * 1e-3]))
    result = run_post(write_records(tmp_path, ramp, bias))
    if abs(end_mv) < 5:
        printed = reported_figures(result)
        assert printed["startup_us"] == pytest.approx(0.9, abs=1e-6)
        assert printed["bias_startup_us"] == pytest.approx(0.3, abs=1e-6)
    else:
        assert refused(result, f"in the {record} record and never comes back, ending {end_mv:+.4g} mV from INP")


# Stimulus and record length

@pytest.mark.parametrize("end, passes", [(7.01e-6, True), (6.99e-6, False)])
def test_ramp_record_just_past_and_short_of_the_hold(tmp_path, end, passes):
    print(f"ramp record to {end * 1e6:g} us, against 5 us and 2 us held")
    result = run_post(write_records(tmp_path, ramp=ramp_record(end=end)))
    if passes:
        assert reported_figures(result)["startup_us"] == pytest.approx(0.9, abs=1e-6)
    else:
        assert refused(result, "the ramp record ends at 6.9900 us, short of 7.0000 us, 2 us past the deadline of 5 us")


@pytest.mark.parametrize("end, passes", [(5.01e-6, True), (4.99e-6, False)])
def test_bias_record_just_past_and_short_of_the_hold(tmp_path, end, passes):
    print(f"bias record to {end * 1e6:g} us, against the step at 1 us, 2 us and 2 us held")
    result = run_post(write_records(tmp_path, bias=bias_record(end=end)))
    if passes:
        assert reported_figures(result)["bias_startup_us"] == pytest.approx(0.3, abs=1e-6)
    else:
        assert refused(result, "the bias record ends at 4.9900 us, short of 5.0000 us")


@pytest.mark.parametrize("fraction, passes", [(0.0099, True), (0.0101, False)])
def test_vdd_just_under_and_past_off_at_the_start(tmp_path, fraction, passes):
    print(f"VDD starts at {fraction:.2%} of its final level")
    result = run_post(write_records(tmp_path, ramp=ramp_record(vdd_start=fraction * SUPPLY)))
    if passes:
        assert reported_figures(result)["startup_us"] == pytest.approx(0.9, abs=1e-6)
    else:
        assert refused(result, "so the record does not start from VDD off")


@pytest.mark.parametrize("damage, words", [
    ("on from the start", "so there is no step"),
    ("never on", "IBIAS ends at 0 uA"),
    ("falls back", "IBIAS falls back under 1% of its final 5 uA after coming on at 1.0020 us"),
])
def test_bias_current_without_a_clean_step_fails(tmp_path, damage, words):
    print(f"IBIAS {damage}")
    bias = bias_record()
    current = bias["@ibias[current]"]
    if damage == "on from the start":
        current[:] = 5e-6
    elif damage == "never on":
        current[:] = 0.0
    else:
        current[(bias["time"] > 2e-6) & (bias["time"] < 2.1e-6)] = 0.0
    assert refused(run_post(write_records(tmp_path, bias=bias)), words)


def test_vdd_ending_at_zero_fails(tmp_path):
    ramp = ramp_record()
    ramp["v(vdd)"][:] = 0.0
    assert refused(run_post(write_records(tmp_path, ramp=ramp)), "VDD ends at 0 V")


# Missing and garbled input

@pytest.mark.parametrize("name", ["startup_ramp.dat", "startup_bias.dat"])
def test_missing_record_fails(tmp_path, name):
    (write_records(tmp_path) / name).unlink()
    assert refused(run_post(tmp_path), f"{name}: no such file")


def test_unset_run_folder_fails():
    assert refused(run_post(None), "SIGNOFF_DIR")


@pytest.mark.parametrize("name", ["startup_ramp.dat", "startup_bias.dat"])
@pytest.mark.parametrize("garble", ["1e-6 0.5 0.5", "1e-6 0.5 0.5 x", "1e-6 0.5 nan 0.5", ""])
def test_garbled_line_fails(tmp_path, name, garble):
    path = write_records(tmp_path) / name
    lines = path.read_text().splitlines()
    lines[1999] = garble
    path.write_text("\n".join(lines) + "\n")
    assert refused(run_post(tmp_path), f"{name}: line 2000")


@pytest.mark.parametrize("name, header", [("startup_ramp.dat", "time v(vdd) v(out) v(inp)"),
                                          ("startup_bias.dat", "time v(inp) v(out) i(vbias)")])
def test_wrong_columns_fail(tmp_path, name, header):
    path = write_records(tmp_path) / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join([header] + lines[1:]) + "\n")
    assert refused(run_post(tmp_path), f"{name}: line 1 must name the columns")


@pytest.mark.parametrize("name", ["startup_ramp.dat", "startup_bias.dat"])
def test_time_running_backwards_fails(tmp_path, name):
    path = write_records(tmp_path) / name
    lines = path.read_text().splitlines()
    lines[1500], lines[1501] = lines[1501], lines[1500]
    path.write_text("\n".join(lines) + "\n")
    assert refused(run_post(tmp_path), f"{name}: time does not rise")


def test_record_cut_part_way_through_its_last_line_fails(tmp_path):
    path = write_records(tmp_path) / "startup_bias.dat"
    path.write_text(path.read_text()[:-20])
    assert refused(run_post(tmp_path), "the last line ends without a newline")


# Bench on the op-amp

SETTLING_MEASURES = {
    "wrdata startup_ramp.dat": [
        "meas tran ramp_upper when v(out)=0.505 cross=last",
        "meas tran ramp_lower when v(out)=0.495 cross=last",
    ],
    "wrdata startup_bias.dat": [
        "let bias_error = abs(v(out) - v(inp))",
        "meas tran bias_entry when bias_error=5m cross=last",
    ],
}


def deck_with_measures(corner: str, temperature: float, supply: float) -> str:
    """The bench deck as sign-off runs it, with a meas of the settling after each record is written."""
    lines = DECK.read_text().splitlines()
    header = [
        f".lib {models_folder() / 'cornerMOSlv.lib'} {CORNERS[corner]}",
        f".lib {models_folder() / 'cornerCAP.lib'} {CAP_CORNERS[corner]}",
        f".temp {temperature}",
        f".param vdd={supply}",
        OpampAB().subckt(),
    ]
    body = []
    for line in lines[1:]:
        body.append(line)
        body += next((measures for start, measures in SETTLING_MEASURES.items() if line.startswith(start)), [])
    assert len(body) == len(lines) - 1 + 4, "the deck no longer writes both records"
    return "\n".join([lines[0], *header, *body]) + "\n"


def test_bench_on_the_schematic_agrees_with_meas(tmp_path):
    print("startup deck at tt, 27 C, 1.2 V on the op-amp schematic, with meas of the last band crossings")
    output = run_ngspice(deck_with_measures("tt", 27.0, 1.2), tmp_path)
    measured = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", output, re.M)
                if name in ("ramp_upper", "ramp_lower", "bias_entry")}
    assert len(measured) == 3, output[-2000:]
    printed = reported_figures(run_post(tmp_path))

    # Compare the later of the two last crossings, and the bias entry from the deck's step at 1 us
    ramp_entry = max(measured["ramp_upper"], measured["ramp_lower"])
    bias_entry = measured["bias_entry"] - BIAS_AT
    print(f"  startup_us: reader {printed['startup_us']:.6f}, meas {ramp_entry * 1e6:.6f} "
          f"(last crossings of 0.505 V at {measured['ramp_upper'] * 1e6:.6f} us, "
          f"0.495 V at {measured['ramp_lower'] * 1e6:.6f} us)")
    print(f"  bias_startup_us: reader {printed['bias_startup_us']:.6f}, meas {bias_entry * 1e6:.6f}")
    assert printed["startup_us"] == pytest.approx(ramp_entry * 1e6, abs=1e-3)
    assert printed["bias_startup_us"] == pytest.approx(bias_entry * 1e6, abs=1e-3)
    assert 0 < printed["startup_us"] < 5
    assert 0 < printed["bias_startup_us"] < 2
