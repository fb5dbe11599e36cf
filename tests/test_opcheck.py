# Op-amp headroom check

import csv
import math
import shutil
from pathlib import Path

import pytest

from rapt.analysis import opcheck
from rapt.analysis.opcheck import (
    DIODE,
    DUMMY,
    JUDGED,
    TRIODE,
    Headroom,
    OpcheckError,
    block_devices,
    find_knee,
    main,
    opamp_devices,
    output_conductance,
    parse_knee_sweep,
    passes,
    role,
    roles,
    run_point,
    run_state,
    worst_margin,
)
from rapt.analysis.operating_point import OperatingPointError
from rapt.blocks.opamp_ab import OpampAB

CASES = Path(__file__).parent / "cases" / "opcheck"
SWEEP = [k * 0.005 for k in range(181)]


def case(name: str) -> str:
    return (CASES / name).read_text()


def tiny():
    netlist = case("tiny.cir")
    return netlist, block_devices(netlist, "tiny")


def judged(path: str, margin_mv: float) -> Headroom:
    return Headroom(path, "sg13_lv_nmos", JUDGED, 0.3, 0.3 - margin_mv / 1000)


# Knee finder

def test_knee_where_gds_doubles():
    print("gds twice its saturated value up to 0.1525 V")
    gds = [1e-6 * (1 + math.exp((0.1525 - v) / 0.02)) for v in SWEEP]
    assert find_knee(SWEEP, gds) == pytest.approx(0.15)


def test_knee_of_a_step():
    print("gds three times its saturated value below 0.2 V")
    gds = [3e-6 if v < 0.2 else 1e-6 for v in SWEEP]
    assert find_knee(SWEEP, gds) == pytest.approx(0.195)


def test_no_knee_reads_zero():
    print("flat gds has no knee")
    assert find_knee(SWEEP, [1e-6] * len(SWEEP)) == 0.0


def test_rise_above_the_window_is_ignored():
    print("gds rising past the fit window does not move the knee")
    gds = [1e-6 if v <= 0.9 else 5e-6 for v in SWEEP]
    assert find_knee(SWEEP + [0.905, 0.91], gds + [5e-6, 5e-6]) == 0.0


def test_knee_follows_a_falling_saturation_trend():
    print("gds = 1 uS / (VDS - 0.01) in saturation, twice that trend up to 0.1725 V")
    gds = [1e-6 / max(v - 0.01, 0.005) * (1 + math.exp((0.1725 - v) / 0.01)) for v in SWEEP]
    assert find_knee(SWEEP, gds) == pytest.approx(0.17)


def test_old_reference_rule_would_misread_that_trend():
    print("the same curve doubles its 0.6 V value near 0.3 V, well past its triode edge")
    gds = [1e-6 / max(v - 0.01, 0.005) * (1 + math.exp((0.1725 - v) / 0.01)) for v in SWEEP]
    at_reference = gds[SWEEP.index(0.6)]
    assert max(v for v, g in zip(SWEEP, gds) if v < 0.6 and g >= 2 * at_reference) > 0.29


@pytest.mark.parametrize("change", ["nan", "inf", "short", "falling", "no window", "zero", "negative"])
def test_garbled_curve_fails(change):
    print(f"garbled gds curve: {change}")
    vds, gds = list(SWEEP), [1e-6] * len(SWEEP)
    if change == "nan":
        gds[40] = math.nan
    elif change == "inf":
        gds[40] = math.inf
    elif change == "short":
        gds = gds[:-1]
    elif change == "falling":
        vds[50], vds[51] = vds[51], vds[50]
    elif change == "no window":
        vds, gds = vds[:90], gds[:90]
    elif change == "zero":
        gds[120] = 0.0
    else:
        gds = [-g for g in gds]
    with pytest.raises(OpcheckError):
        find_knee(vds, gds)


def test_conductance_of_a_line():
    print("d|ID|/dVDS of a straight line and of a negative current")
    current = [-(2e-6 + 3e-6 * v) for v in SWEEP]
    assert output_conductance(SWEEP, current) == pytest.approx([3e-6] * len(SWEEP))
    with pytest.raises(OpcheckError):
        output_conductance(SWEEP, current[:-1])


# Judging

@pytest.mark.parametrize("margin_mv, expected", [(49, False), (50, True), (51, True), (-10, False)])
def test_margin_against_limit(margin_mv, expected):
    print(f"margin {margin_mv} mV against 50 mV")
    assert passes(margin_mv / 1000, 50) is expected


def test_margin_from_a_difference():
    print("0.625 V minus a 0.575 V knee is exactly the limit")
    assert passes(0.625 - 0.575, 50)


@pytest.mark.parametrize("margin, limit", [(math.nan, 50), (0.1, math.nan)])
def test_margin_not_a_number_fails(margin, limit):
    print(f"margin {margin} V against {limit} mV")
    with pytest.raises(OpcheckError):
        passes(margin, limit)


def test_worst_in_either_order():
    print("worst of two unequal margins, given in both orders")
    low, high = judged("xa.xm1", 49), judged("xb.xm1", 51)
    diode = Headroom("xc.xm1", "sg13_lv_nmos", DIODE, 0.01)
    assert worst_margin([low, high, diode]).path == "xa.xm1"
    assert worst_margin([diode, high, low]).path == "xa.xm1"


def test_worst_of_equal_margins_is_stable():
    print("equal margins pick the same device in both orders")
    first, second = judged("xa.xm1", 60), judged("xb.xm1", 60)
    assert worst_margin([first, second]) == worst_margin([second, first])


def test_worst_without_judged_devices_fails():
    print("a result with a diode only")
    with pytest.raises(OpcheckError, match="no judged device"):
        worst_margin([Headroom("xc.xm1", "sg13_lv_nmos", DIODE, 0.3)])


# Reading the netlist

def test_roles_from_a_small_netlist():
    print("diode, dummy, judged and triode devices of the follower block")
    _, devices = tiny()
    by_path = {device.path: device for device in devices}
    assert by_path["xs.xm1"].drain == "out" and by_path["xs.xm1"].gate == "ibias"
    assert by_path["xf.xm1"].source == "out" and by_path["xf.xm1"].bulk == "vss"
    assert roles(devices, {}) == {"xd.xm1": DIODE, "xs.xm1": JUDGED, "xf.xm1": JUDGED, "xx.xm1": DUMMY}
    assert role(by_path["xs.xm1"], {"xs.xm1": "test"}) == TRIODE


def test_stale_triode_list_fails():
    print("triode list naming a device that is not there")
    _, devices = tiny()
    with pytest.raises(OpcheckError, match="xq.xm1"):
        roles(devices, {"xq.xm1": "gone"})


@pytest.mark.parametrize("old, new, message", [
    ("XS OUT IBIAS VSS VSS tiny_n", "XS OUT IBIAS VSS tiny_n", "3 nodes for the 4 ports"),
    ("sg13_lv_nmos w=2.000u l=0.500u", "sg13_lv_nmoz w=2.000u l=0.500u", "unknown model"),
    ("w=2.000u l=0.500u", "w=2.000u", "no l"),
    (".subckt tiny VDD", ".subckt tinz VDD", "no subcircuit tiny"),
], ids=["port count", "model", "length", "block"])
def test_garbled_netlist_fails(old, new, message):
    print(f"garbled netlist: {new}")
    text = case("tiny.cir")
    assert old in text
    with pytest.raises(OpcheckError, match=message):
        block_devices(text.replace(old, new, 1), "tiny")


def test_opamp_devices():
    print("devices of opamp_ab and their roles")
    devices = opamp_devices()
    kinds = roles(devices)
    by_path = {device.path: device for device in devices}
    counts = {name: list(kinds.values()).count(name) for name in (JUDGED, DIODE, TRIODE, DUMMY)}
    print(counts)
    placed = sum(sum(1 for line in primitive.subckt().splitlines() if " sg13_lv_" in line)
                 for _, primitive, _ in OpampAB().instances())
    assert len(devices) == placed

    # Diodes: the mirrors' diode units, both class-AB stacks, the cascode bias's upper device and
    # the cascode on IBIAS
    amplifier = OpampAB()
    diodes = (sum(mirror.ratios[0] for mirror in (amplifier.bias_n, amplifier.bias_p, amplifier.top))
              + sum(stack.lower.fingers + stack.upper.fingers for stack in (amplifier.stack_p, amplifier.stack_n))
              + amplifier.cascode_bias.upper.fingers + amplifier.ibias_cascode.unit.fingers)
    assert counts == {JUDGED: placed - diodes - 11, DIODE: diodes, TRIODE: 1, DUMMY: 10}
    sink = by_path["xfc.xl2_1"]
    assert (sink.drain, sink.gate, sink.source, sink.w, sink.l) == ("f2", "ib", "vss", "8.000u", "2.000u")
    floating = by_path["xab.xp_1"]
    assert (floating.drain, floating.gate, floating.source) == ("b", "vgp", "a")
    assert kinds["xcb.xl1"] == TRIODE and kinds["xcb.xu1"] == DIODE and kinds["xnb.xm2"] == DIODE
    assert kinds["xic.xm"] == DIODE and kinds["xnc.xm"] == JUDGED
    assert kinds["xin.xm1"] == DUMMY


# Runs on captured output

def fake_ngspice(op_text: str, knee_text: str):
    def run(deck: str, folder: Path) -> str:
        folder.mkdir(parents=True, exist_ok=True)
        if folder.name == "knee":
            (folder / "knee.txt").write_text(knee_text)
            return ""
        return op_text
    return run


def test_captured_run(tmp_path, monkeypatch):
    print("follower block from captured ngspice output")
    netlist, devices = tiny()
    monkeypatch.setattr(opcheck, "run_ngspice", fake_ngspice(case("tiny_op.out"), case("tiny_knee.txt")))
    result = run_state(netlist, devices, "tt", 27.0, "rest", tmp_path, triode={}, block="tiny")
    rows = {row.path: row for row in result.rows}
    assert set(rows) == {"xd.xm1", "xs.xm1", "xf.xm1"}
    assert rows["xd.xm1"].margin is None
    assert rows["xs.xm1"].knee == pytest.approx(0.10)
    assert rows["xs.xm1"].margin == pytest.approx(0.064222)
    assert result.worst.path == "xs.xm1"


def test_missing_device_in_output_fails(tmp_path, monkeypatch):
    print("operating point without the mirror sink")
    netlist, devices = tiny()
    text = "\n".join(line for line in case("tiny_op.out").splitlines() if "xdut.xs.xm1" not in line)
    monkeypatch.setattr(opcheck, "run_ngspice", fake_ngspice(text, case("tiny_knee.txt")))
    with pytest.raises(OperatingPointError, match="xs.xm1: not in the ngspice output"):
        run_state(netlist, devices, "tt", 27.0, "rest", tmp_path, triode={}, block="tiny")


@pytest.mark.parametrize("old, new", [
    ("v(out) = 1.642220e-01", "v(out) = 1.6x2220e-01"),
    ("v(out) = 1.642220e-01\n", ""),
    ("v(out) = 1.642220e-01", "v(out) = 4.642220e-01"),
    ("rapt opcheck nodes end", ""),
    ("xs.xm1.nsg13_lv_nmos[ids] = 4.209452e-06", "xs.xm1.nsg13_lv_nmos[ids] = 9.209452e-06"),
], ids=["garbled node", "missing node", "node off the model", "no node end", "current off the copy"])
def test_garbled_op_output_fails(tmp_path, monkeypatch, old, new):
    print(f"garbled operating point: {old!r} to {new!r}")
    netlist, devices = tiny()
    text = case("tiny_op.out")
    assert old in text
    monkeypatch.setattr(opcheck, "run_ngspice", fake_ngspice(text.replace(old, new, 1), case("tiny_knee.txt")))
    with pytest.raises((OpcheckError, OperatingPointError)):
        run_state(netlist, devices, "tt", 27.0, "rest", tmp_path, triode={}, block="tiny")


@pytest.mark.parametrize("change", ["empty", "header", "row cut", "nan", "text", "points"])
def test_garbled_knee_sweep_fails(tmp_path, monkeypatch, change):
    print(f"garbled knee sweep: {change}")
    netlist, devices = tiny()
    lines = case("tiny_knee.txt").splitlines()
    if change == "empty":
        lines = []
    elif change == "header":
        lines[0] = lines[0].replace("i(ed1)", "i(ed2)")
    elif change == "row cut":
        lines[60] = " ".join(lines[60].split()[:2])
    elif change == "nan":
        lines[60] = lines[60].replace(lines[60].split()[2], "nan")
    elif change == "text":
        lines[60] = lines[60].replace(lines[60].split()[1], "1.0e-0x")
    else:
        lines = lines[:-5]
    knee_text = "\n".join(lines) + "\n"
    monkeypatch.setattr(opcheck, "run_ngspice", fake_ngspice(case("tiny_op.out"), knee_text))
    with pytest.raises(OpcheckError):
        run_state(netlist, devices, "tt", 27.0, "rest", tmp_path, triode={}, block="tiny")


def test_knee_sweep_not_written_fails(tmp_path, monkeypatch):
    print("ngspice leaves no knee sweep file")
    netlist, devices = tiny()
    monkeypatch.setattr(opcheck, "run_ngspice", lambda deck, folder: case("tiny_op.out"))
    with pytest.raises(OpcheckError, match="wrote no"):
        run_state(netlist, devices, "tt", 27.0, "rest", tmp_path, triode={}, block="tiny")


def test_parse_captured_sweep():
    print("captured knee sweep of two copies")
    vds, currents = parse_knee_sweep(case("tiny_knee.txt"), 2)
    assert len(vds) == 181 and vds[120] == pytest.approx(0.6)
    assert len(currents) == 2 and all(len(current) == 181 for current in currents)


# Running ngspice

def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    print("ngspice missing from PATH")
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    netlist, devices = tiny()
    with pytest.raises(OperatingPointError, match="not on PATH"):
        run_state(netlist, devices, "tt", 27.0, "rest", tmp_path / "run", triode={}, block="tiny")
    assert main(["--corner", "tt", "--temp", "27", "--state", "rest"]) == 2
    assert "not on PATH" in capsys.readouterr().err


def test_failed_ngspice_run_fails(tmp_path):
    print("a netlist with an instance of an unknown subcircuit")
    netlist, devices = tiny()
    netlist = netlist.replace(".ends tiny\n", "XZ OUT VSS no_such_cell\n.ends tiny\n")
    with pytest.raises(OperatingPointError, match="exited with"):
        run_state(netlist, devices, "tt", 27.0, "rest", tmp_path, triode={}, block="tiny")


def test_follower_block_matches_captured_output(tmp_path):
    print("follower block run at tt, 27 C")
    netlist, devices = tiny()
    result = run_state(netlist, devices, "tt", 27.0, "rest", tmp_path, triode={}, block="tiny")
    rows = {row.path: row for row in result.rows}
    assert rows["xs.xm1"].vds == pytest.approx(0.164222, abs=1e-5)
    assert rows["xs.xm1"].knee == pytest.approx(0.10)
    assert (tmp_path / "op" / ".spiceinit").is_file() and (tmp_path / "knee" / ".spiceinit").is_file()
    assert "set num_threads=1" in (tmp_path / "knee" / "deck.sp").read_text()


def test_bad_options_fail():
    print("unknown corner, temperature not a number, limit not a number")
    assert main(["--corner", "zz"]) == 2
    assert main(["--temp", "warm"]) == 2
    assert main(["--limit-mv", "nan", "--state", "rest", "--corner", "tt", "--temp", "27"]) == 2


@pytest.mark.parametrize("limit, code", [(-1000, 0), (1000, 1)])
def test_exit_code_follows_limit(tmp_path, limit, code):
    print(f"tt, 27 C at rest against {limit} mV")
    out = tmp_path / "margins.csv"
    assert main(["--corner", "tt", "--temp", "27", "--state", "rest", "--limit-mv", str(limit),
                 "--out", str(out)]) == code
    rows = list(csv.DictReader(out.open()))
    assert len(rows) == len(opamp_devices()) - 10
    assert {row["role"] for row in rows} == {JUDGED, DIODE, TRIODE}
    assert {row["result"] for row in rows if row["role"] == JUDGED} == {"pass" if code == 0 else "fail"}


# The op-amp

@pytest.fixture(scope="module")
def tt_27(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return run_point("tt", 27.0, folder=tmp_path_factory.mktemp("tt_27"))


@pytest.fixture(scope="module")
def ff_125_source(tmp_path_factory):
    return run_point("ff", 125.0, ["source"], folder=tmp_path_factory.mktemp("ff_125"))[0]


def below(result, limit_mv=50.0) -> list[str]:
    return [f"{row.path} {row.margin * 1000:.1f} mV" for row in result.rows
            if row.role == JUDGED and not passes(row.margin, limit_mv)]


def test_every_device_gets_a_margin(tt_27):
    print("tt, 27 C: every judged device has a knee, the others none")
    for result in tt_27:
        for row in result.rows:
            assert (row.knee is not None) == (row.role == JUDGED), row.path
        fingers = {row.margin for row in result.rows if row.path.startswith("xfc.xl2_")}
        assert len(fingers) == 1


def test_tt_27_margins_meet_limit(tt_27):
    for result in tt_27:
        print(f"tt, 27 C {result.state}: worst {result.worst.path} {result.worst.margin * 1000:.1f} mV")
    failures = {result.state: below(result) for result in tt_27 if below(result)}
    assert not failures, f"margins below 50 mV: {failures}"


def test_ff_125_source_worst_meets_limit(ff_125_source):
    worst = ff_125_source.worst
    print(f"ff, 125 C source: worst {worst.path} {worst.margin * 1000:.1f} mV")
    assert passes(worst.margin, 50), f"margins below 50 mV: {below(ff_125_source)}"


def test_ss_125_sink_meets_limit(tmp_path):
    print("ss, 125 C sinking: the tail sources have the least room")
    result = run_point("ss", 125.0, ["sink"], folder=tmp_path)[0]
    print(f"  worst {result.worst.path} {result.worst.margin * 1000:.1f} mV")
    assert not below(result)


def test_ss_sinking_meets_limit(tmp_path):
    print("ss, -40 C and 27 C sinking: the floating class-AB PMOS")
    failures = {}
    for temperature in (-40.0, 27.0):
        result = run_point("ss", temperature, ["sink"], folder=tmp_path / f"t{temperature:g}")[0]
        print(f"  {temperature:g} C: worst {result.worst.path} {result.worst.margin * 1000:.1f} mV")
        if below(result):
            failures[temperature] = below(result)
    assert not failures, f"margins below 50 mV: {failures}"


def test_supply_reaches_the_bench():
    print("VDD lowered by the aggressor's 10 mV reaches the bench deck")
    netlist = OpampAB().subckt()
    assert "Vdd vdd 0 1.19" in opcheck.bench_netlist(netlist, "ss", "rest", supply=1.19)
    assert main(["--vdd", "nan", "--corner", "tt", "--temp", "27", "--state", "rest"]) == 2


def test_load_current_reaches_the_bench():
    print("100 uA sourced and sunk; none at rest")
    netlist = OpampAB().subckt()
    assert "Iload out 0 100u" in opcheck.bench_netlist(netlist, "tt", "source", load_ua=100)
    assert "Iload out 0 -100u" in opcheck.bench_netlist(netlist, "tt", "sink", load_ua=100)
    assert "Iload" not in opcheck.bench_netlist(netlist, "tt", "rest", load_ua=100)
    for load in ("0", "nan", "-50"):
        assert main(["--load-ua", load, "--corner", "tt", "--temp", "27", "--state", "rest"]) == 2


def test_skewed_corner_takes_typical_mim():
    netlist = OpampAB().subckt()
    assert "cap_typ" in opcheck.bench_netlist(netlist, "sf", "rest")
    assert "cap_wcs" in opcheck.bench_netlist(netlist, "ss", "rest")


def test_output_currents_carry_the_load(tmp_path):
    print("tt, 27 C sourcing 100 uA: output PMOS less output NMOS current is the load")
    out = tmp_path / "margins.csv"
    main(["--corner", "tt", "--temp", "27", "--state", "source", "--load-ua", "100", "--out", str(out)])
    rows = list(csv.DictReader(out.open()))
    assert all(float(row["id_ua"]) >= 0 for row in rows)
    pmos = sum(float(row["id_ua"]) for row in rows if row["device"].startswith("xout.xp_"))
    nmos = sum(float(row["id_ua"]) for row in rows if row["device"].startswith("xout.xn_"))
    print(f"  PMOS {pmos:.2f} uA, NMOS {nmos:.2f} uA")
    assert pmos - nmos == pytest.approx(100, abs=0.5)
