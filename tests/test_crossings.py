# Crossings study: its configuration, its table writer and the routing estimate

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from rapt.analysis.operating_point import models_folder, run_ngspice
from rapt.blocks.opamp_ab import OpampAB
from rapt.study import crossings
from rapt.study.crossings import StudyError

ROOT = Path(__file__).resolve().parent.parent

STUDY = """
kind = "analog"
[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40
cap = "wcs"
[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 125
[[spec]]
name = "gain"
figure = "loop.dc_gain_db"
min = 60
unit = "dB"
[[spec]]
name = "droop"
figure = "load_step.droop_mv"
max = 30
unit = "mV"
[[spec]]
name = "gain_margin"
figure = "loop.gain_margin_db"
min = 6
unit = "dB"
at = {iload_ua = [-100, 100]}
"""

PASSING = {
    ("gain", "slow"): 65.0, ("gain", "fast"): 64.0,
    ("droop", "slow"): 12.0, ("droop", "fast"): 14.0,
    ("gain_margin", "slow iload_ua=-100"): 20.0, ("gain_margin", "slow iload_ua=100"): 7.0,
    ("gain_margin", "fast iload_ua=-100"): 21.0, ("gain_margin", "fast iload_ua=100"): 8.0,
}


def write_run(folder: Path, values: dict[tuple[str, str], object], lines: list[str] | None = None) -> Path:
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = lines if lines is not None else [f"{row},{where},{value},x,schematic" for (row, where), value in values.items()]
    path.write_text("\n".join(["row,where,value,unit,netlist", *rows]) + "\n")
    return folder


def study_file(folder: Path) -> Path:
    path = folder / "study.toml"
    path.write_text(STUDY)
    return path


def judged(tmp_path: Path, values: dict) -> dict:
    corners, rows = crossings.read_study(study_file(tmp_path))
    run = write_run(tmp_path / "run", values)
    return crossings.judge(corners, rows, crossings.read_values(run / "spec/values.csv"), "run")


def run_main(tmp_path: Path, values: dict) -> subprocess.CompletedProcess:
    run = write_run(tmp_path / "run", values)
    return subprocess.run(["python3", "-m", "rapt.study.crossings", "--study", str(study_file(tmp_path)),
                           "--out", str(tmp_path / "table.rst"), f"schematic={run}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# Verdicts at the limits

@pytest.mark.parametrize("row, where, value, passed", [
    ("gain", "slow", 60.0, True), ("gain", "slow", 59.99, False),
    ("droop", "fast", 30.0, True), ("droop", "fast", 30.01, False),
    ("gain_margin", "fast iload_ua=100", 6.0, True), ("gain_margin", "fast iload_ua=100", 5.99, False),
])
def test_figure_at_and_just_past_its_limit(tmp_path, row, where, value, passed):
    print(f"{row} at {where}: {value}")
    table = judged(tmp_path, {**PASSING, (row, where): value})
    assert table[(where.split()[0], row)].passed is passed


# Worst of several loads, in both orders

@pytest.mark.parametrize("sunk, sourced, worst, place", [(5.0, 9.0, 5.0, "iload_ua=-100"),
                                                        (9.0, 5.0, 5.0, "iload_ua=100")])
def test_least_margin_of_the_loads_is_kept(tmp_path, sunk, sourced, worst, place):
    table = judged(tmp_path, {**PASSING, ("gain_margin", "slow iload_ua=-100"): sunk,
                              ("gain_margin", "slow iload_ua=100"): sourced})
    figure = table[("slow", "gain_margin")]
    assert (figure.value, figure.place, figure.passed) == (worst, place, False)


@pytest.mark.parametrize("first, second", [(31.0, 33.0), (33.0, 31.0)])
def test_greatest_of_a_max_row_is_kept(tmp_path, first, second):
    study = STUDY.replace('max = 30\nunit = "mV"', 'max = 30\nunit = "mV"\nat = {temp = [1, 2]}')
    (tmp_path / "study.toml").write_text(study)
    corners, rows = crossings.read_study(tmp_path / "study.toml")
    values = {key: value for key, value in PASSING.items() if key[0] != "droop"}
    values.update({("droop", "slow temp=1"): first, ("droop", "slow temp=2"): second,
                   ("droop", "fast temp=1"): 1.0, ("droop", "fast temp=2"): 2.0})
    run = write_run(tmp_path / "run", values)
    table = crossings.judge(corners, rows, crossings.read_values(run / "spec/values.csv"), "run")
    assert table[("slow", "droop")].value == 33.0
    assert table[("fast", "droop")].value == 2.0


def test_command_writes_the_table_and_lists_each_miss(tmp_path):
    result = run_main(tmp_path, {**PASSING, ("gain_margin", "fast iload_ua=100"): 3.85, ("droop", "slow"): 31.5,
                                 ("gain_margin", "fast iload_ua=-100"): 5.5})
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "schematic: miss fast gain_margin 3.85 dB at iload_ua=100, 5.5 at iload_ua=-100 (at least 6)" in result.stdout
    assert "schematic: miss slow droop 31.5 mV (at most 30)" in result.stdout
    table = (tmp_path / "table.rst").read_text()
    assert "**3.85 (100) miss**" in table
    assert "2 misses" in table


# Rows without a limit, rows of mismatch samples and rows at some crossings only

SAMPLED = STUDY + """
[[spec]]
name = "recover"
figure = "overload.recover_ns"
unit = "ns"
stretch = true
at = {vout = ["0.15", "vdd-0.15"]}
[[spec]]
name = "iq_mismatch"
figure = "loop.iq_ua"
max = 150
unit = "uA"
samples = 3
corners = ["fast"]
"""


def judged_sampled(tmp_path: Path, values: dict) -> dict:
    (tmp_path / "study.toml").write_text(SAMPLED)
    corners, rows = crossings.read_study(tmp_path / "study.toml")
    run = write_run(tmp_path / "run", values)
    return crossings.judge(corners, rows, crossings.read_values(run / "spec/values.csv"), "run")


def sampled_values(recover: tuple[float, float] = (40.0, 50.0), iq: tuple[float, ...] = (140.0, 145.0, 149.0)) -> dict:
    values = dict(PASSING)
    for crossing in ("slow", "fast"):
        values[("recover", f"{crossing} vout=0.15")] = recover[0]
        values[("recover", f"{crossing} vout=vdd-0.15")] = recover[1]
    values.update({("iq_mismatch", f"fast sample {k}"): value for k, value in enumerate(iq, start=1)})
    return values


@pytest.mark.parametrize("low, high, greatest, place", [(40.0, 50.0, 50.0, "vout=vdd-0.15"),
                                                        (50.0, 40.0, 50.0, "vout=0.15")])
def test_row_without_a_limit_keeps_the_greatest_and_never_misses(tmp_path, low, high, greatest, place):
    table = judged_sampled(tmp_path, sampled_values(recover=(low, high)))
    figure = table[("slow", "recover")]
    print(f"recover {low} and {high}: {figure}")
    assert (figure.value, figure.place, figure.passed) == (greatest, place, True)


@pytest.mark.parametrize("iq, failed", [((140.0, 150.0, 149.0), 0), ((140.0, 150.01, 149.0), 1),
                                        ((151.0, 150.5, 120.0), 2)])
def test_samples_give_the_worst_and_the_count_that_miss(tmp_path, iq, failed):
    table = judged_sampled(tmp_path, sampled_values(iq=iq))
    figure = table[("fast", "iq_mismatch")]
    cell = crossings._cell(crossings.read_study(tmp_path / "study.toml")[1][-1], figure)
    print(f"samples {iq}: {cell}")
    assert figure.value == max(iq) and figure.count == 3
    assert (f"{failed} of 3 miss" in cell) if failed else ("all 3 meet" in cell)
    assert ("slow", "iq_mismatch") not in table


def test_sample_missing_at_its_crossing_fails(tmp_path):
    values = sampled_values()
    values.pop(("iq_mismatch", "fast sample 2"))
    with pytest.raises(StudyError, match="no value of row iq_mismatch at fast sample 2"):
        judged_sampled(tmp_path, values)


def test_row_at_an_unknown_crossing_fails(tmp_path):
    (tmp_path / "study.toml").write_text(SAMPLED.replace('corners = ["fast"]', 'corners = ["nowhere"]'))
    with pytest.raises(StudyError, match="nowhere, which is no crossing"):
        crossings.read_study(tmp_path / "study.toml")


def test_row_without_a_limit_must_be_a_stretch_row(tmp_path):
    (tmp_path / "study.toml").write_text(SAMPLED.replace('stretch = true\n', ''))
    with pytest.raises(StudyError, match="neither on a stretch row"):
        crossings.read_study(tmp_path / "study.toml")


def test_summary_names_the_misses_of_each_run(tmp_path):
    (tmp_path / "study.toml").write_text(SAMPLED)
    first = write_run(tmp_path / "first", sampled_values(iq=(140.0, 151.0, 149.0)))
    second = write_run(tmp_path / "second", {**sampled_values(), ("droop", "slow"): 31.0})
    result = subprocess.run(["python3", "-m", "rapt.study.crossings", "--study", str(tmp_path / "study.toml"),
                             "--out", str(tmp_path / "table.rst"), f"one={first}", f"two={second}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    table = (tmp_path / "table.rst").read_text()
    summary = table[table.index("Misses by crossing"):table.index("The study, one")]
    assert "   * - slow\n     - none\n     - droop\n" in summary
    assert "   * - fast\n     - iq_mismatch\n     - none\n" in summary


# Missing and garbled runs

@pytest.mark.parametrize("change, says", [
    (lambda values: values.pop(("gain_margin", "fast iload_ua=-100")), "no value of row gain_margin at fast iload_ua=-100"),
    (lambda values: values.update({("gain", "fast"): "abc"}), "is not a number"),
    (lambda values: values.update({("gain", "fast"): "nan"}), "not a finite number"),
    (lambda values: values.update({("gain", "tt"): 61.0}), "does not ask for"),
], ids=["missing", "garbled", "nan", "unknown corner"])
def test_incomplete_or_garbled_run_fails(tmp_path, change, says):
    values = dict(PASSING)
    change(values)
    result = run_main(tmp_path, values)
    assert result.returncode != 0
    assert says in result.stderr


def test_value_twice_fails(tmp_path):
    lines = [f"{row},{where},{value},x,schematic" for (row, where), value in PASSING.items()]
    write_run(tmp_path / "run", {}, lines + [lines[0]])
    with pytest.raises(StudyError, match="appears twice"):
        crossings.read_values(tmp_path / "run/spec/values.csv")


@pytest.mark.parametrize("text", ["", "row,where,value\n", "row,where,value,unit,netlist\ngain,slow,65\n"])
def test_bad_header_or_short_line_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(StudyError):
        crossings.read_values(path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(StudyError, match="no such file"):
        crossings.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("study, says", [(None, "No such file"), ("kind = 'analog'\n", "0 corners and 0 rows"),
                                         (STUDY.replace("max = 30", "max = 30\nmin = 1"), "exactly one of min and max"),
                                         ("[[corner]\n", "Expected"),
                                         (STUDY.replace("temp = 125\n", ""), "no 'temp'")],
                         ids=["missing", "empty", "two limits", "garbled", "no temperature"])
def test_missing_or_garbled_study_fails(tmp_path, study, says):
    path = tmp_path / "study.toml"
    if study is not None:
        path.write_text(study)
    with pytest.raises(StudyError, match=says):
        crossings.read_study(path)


def test_run_not_named_fails(tmp_path):
    result = subprocess.run(["python3", "-m", "rapt.study.crossings", "--study", str(study_file(tmp_path)),
                             "--out", str(tmp_path / "table.rst"), str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "LABEL=FOLDER" in result.stderr


# The study's own configuration

@pytest.mark.parametrize("name", ["crossings", "crossings_routed", "crossings_extracted", "crossings.study"])
def test_signoff_reads_the_study(name):
    result = subprocess.run(["signoff", "validate", f"signoff/{name}.toml"], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == 0


# Rows of the study alone, each with the limit of the row it repeats under mismatch or elsewhere
STUDY_ONLY = {"iq_mismatch": "iq", "gain_margin_mismatch": "gain_margin", "phase_margin_mismatch": "phase_margin"}
# A phase reversal is a miss at any count
OWN_LIMITS = {"overload_reversal": (None, 0)}


def test_study_rows_carry_the_specification_limits():
    print("each study row against the locked row or the datasheet row of the same name")
    locked = tomllib.loads((ROOT / "signoff/opamp_ab.limits.toml").read_text())["spec"]
    datasheet = tomllib.loads((ROOT / "signoff/opamp_ab.toml").read_text())["spec"]
    limits = {spec["name"]: (spec.get("min"), spec.get("max")) for spec in locked + datasheet}
    _, rows = crossings.read_study(ROOT / crossings.STUDY)
    for row in rows:
        if row.name == "swing_high_from_vdd":
            # Read from VDD: 1.05 V at 1.2 V is 0.15 V below VDD
            assert row.high == pytest.approx(1.2 - limits["swing_high"][0])
        elif row.low is None and row.high is None:
            assert row.stretch, row.name
        elif row.name in OWN_LIMITS:
            assert (row.low, row.high) == OWN_LIMITS[row.name]
        else:
            assert (row.low, row.high) == limits[STUDY_ONLY.get(row.name, row.name)], row.name


def test_study_runs_every_crossing_of_the_plan():
    corners, _ = crossings.read_study(ROOT / crossings.STUDY)
    points = {(c.process, c.temp, c.vdd, c.cap) for c in corners}
    assert len(points) == len(corners) == 21
    for cap in ("bcs", "wcs"):
        assert {("ss", -40.0, 1.08, cap), ("ss", -40.0, 1.2, cap), ("ff", 125.0, 1.08, cap)} <= points
    assert {("ss", 125.0, 1.2, "bcs"), ("ff", -40.0, 1.2, "wcs"), ("ff", 125.0, 1.2, "wcs"),
            ("ff", -40.0, 1.32, "bcs"), ("ff", 125.0, 1.32, "bcs"), ("tt", 27.0, 1.08, "typ"), ("tt", 27.0, 1.32, "typ")} <= points
    for process in ("sf", "fs"):
        for temp in (-40.0, 125.0):
            for vdd in (1.08, 1.32):
                assert (process, temp, vdd, "typ") in points


# Routing estimate

def test_routing_estimate_reaches_the_block_nets():
    text = OpampAB().routing_estimate()
    print(text)
    instance = [line for line in text.splitlines() if line.startswith("Xrouting")]
    assert instance == ["Xrouting out 0 xdut.a xdut.b xdut.f1 xdut.f2 xdut.tail xdut.vgn xdut.vgp xdut.x xdut.xc "
                        "opamp_ab_routing"]
    capacitors = re.findall(r"^C\d+ (\S+) (\S+) (\S+)$", text, re.M)
    assert len(capacitors) == 13
    assert ("b", "OUT", "10f") in capacitors and ("tail", "VSS", "60f") in capacitors


@pytest.mark.parametrize("estimate, says", [({("a", "VSS"): 40, ("nowhere", "VSS"): 10}, "nowhere"),
                                             ({("a", "VSS"): 0}, "0 fF")])
def test_routing_estimate_refuses_an_unknown_net_or_no_capacitance(estimate, says):
    with pytest.raises(ValueError, match=says):
        OpampAB().routing_estimate(estimate)


def loop_figures(config: str, at: str, out: Path) -> dict[str, dict[str, float]]:
    result = subprocess.run(["signoff", "sim", config, "loop", "--schematic", "--corner", "tt", "--at", at, "-j", "2",
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout[-3000:])
    runs = {}
    for where, figures in re.findall(r"^loop (.+?): (.+)$", result.stdout, re.M):
        runs[where] = {name: float(value) for name, value in re.findall(r"(\w+)=(\S+?)(?:,|$)", figures)}
    assert runs, result.stdout + result.stderr
    return runs


def test_load_current_has_the_sense_of_its_name(tmp_path):
    print("iq at tt, 27 C with 100 uA sourced, none, and 100 uA sunk")
    runs = loop_figures("signoff/opamp_ab.toml", "iload_ua=-100,0,100", tmp_path / "sim")
    iq = {}
    for where, figures in runs.items():
        load = re.fullmatch(r"tt iload_ua=(\S+) temp=27", where)
        if load:
            iq[round(float(load.group(1)))] = figures["iq_ua"]
    print(iq)

    # Sourced current comes from VDD, less the output NMOS's standing current that it turns off
    assert 70 < iq[100] - iq[0] < 110
    assert iq[-100] < iq[0] + 5


def loop_at_tt(folder: Path, where: str) -> dict[str, float]:
    """The loop deck at tt, 27 C with no estimate, the estimate beside the block, or inside a copy of it."""
    amplifier = OpampAB()
    netlist, beside = amplifier.subckt(), ""
    estimate = amplifier.routing_estimate()
    if where == "inside":
        capacitors = [line for line in estimate.splitlines() if line.startswith("C")]
        netlist = netlist.replace(".ends opamp_ab\n", "\n".join(capacitors) + "\n.ends opamp_ab\n")
    elif where == "beside":
        beside = estimate
    body = (ROOT / "benches/loop.sp").read_text().replace("{vdd}", "1.2").splitlines()
    models = models_folder()
    deck = "\n".join([body[0], f".lib {models / 'cornerMOSlv.lib'} mos_tt", f".lib {models / 'cornerCAP.lib'} cap_typ",
                      ".temp 27", netlist, beside, *body[1:]]) + "\n"
    text = run_ngspice(deck, folder / where)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_estimate_beside_the_block_equals_the_same_capacitors_inside_it(tmp_path):
    print("loop at tt, 27 C: no estimate, estimate beside the block, the same capacitors inside a copy")
    runs = {where: loop_at_tt(tmp_path, where) for where in ("none", "beside", "inside")}
    for where, figures in runs.items():
        print(f"  {where}: phase margin {figures['phase_margin_deg']:.3f} deg, "
              f"gain margin {figures['gain_margin_db']:.3f} dB, GBW {figures['gbw_mhz']:.3f} MHz")
    for name in ("phase_margin_deg", "gain_margin_db", "gbw_mhz"):
        assert runs["beside"][name] == pytest.approx(runs["inside"][name], rel=1e-4), name

    # The estimate must move the loop, or it reached no inner net
    assert runs["none"]["phase_margin_deg"] - runs["beside"]["phase_margin_deg"] > 1.0
