# Draw changes on an extracted netlist

import difflib
import subprocess
import sys
from pathlib import Path

import pytest

from rapt.study import draw
from rapt.study.draw import CHANGES, Change, DrawError, Selector

ROOT = Path(__file__).resolve().parent.parent

# Written by hand in the extractor's form: each selected device twice or more, with decoys that differ
# in one net, the gate, the bulk or one size, and the ends in both orders
NETLIST = """\
* opamp_ab, written for the draw tests
.subckt opamp_ab VDD VSS INP INN OUT IBIAS
Cw0 OUT VSS 6.89e-14
X0 x vgn xc VSS sg13_lv_nmos ad=0.684p pd=3.98u as=1.224p ps=7.88u w=3.6u l=0.5u pre_layout=0
X1 x vgn xc VSS sg13_lv_nmos ad=0.684p pd=3.98u as=0.684p ps=3.98u w=3.6u l=1u pre_layout=0
X2 xc vgn x VSS sg13_lv_nmos ad=0.684p pd=3.98u as=0.684p ps=3.98u w=3.6u l=0.5u pre_layout=0
X3 a OUT cap_cmim l=7.7u w=7.7u
X4 a OUT cap_cmim l=15.5u w=15.5u
X5 b vgn a VSS sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=4.91u l=0.4u pre_layout=0
X6 b vgp a a sg13_lv_pmos ad=1.0868p pd=6.1u as=1.9448p ps=12.12u w=5.72u l=0.6u pre_layout=0
X7 a vgp b a sg13_lv_pmos ad=1.0868p pd=6.1u as=1.0868p ps=6.1u w=5.72u l=0.6u pre_layout=0
X8 nm nm VSS VSS sg13_lv_nmos ad=1.003p pd=6.58u as=0.5605p ps=3.33u w=2.95u l=0.18u pre_layout=0
X9 VSS nm nm VSS sg13_lv_nmos ad=0.5605p pd=3.33u as=0.5605p ps=3.33u w=2.95u l=0.18u pre_layout=0
X10 vgn vgn nm VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1.6u l=0.7u pre_layout=0
X11 pm vgp vgp pm sg13_lv_pmos ad=1.045p pd=5.88u as=1.045p ps=5.88u w=5.5u l=0.5u pre_layout=0
X12 vgp vgp pm VDD sg13_lv_pmos ad=1.045p pd=5.88u as=1.045p ps=5.88u w=5.5u l=0.5u pre_layout=0
X13 vgp vgp pm pm sg13_lv_pmos ad=1.045p pd=5.88u as=1.045p ps=5.88u w=5.5u l=0.5u pre_layout=0
X14 pm pm VDD VDD sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4.8u l=0.6u pre_layout=0
.ends opamp_ab
"""

# Each change's line out and line in (none for a removal)
EXPECTED = {
    "draw_miller_direct_half": ("X4 a OUT cap_cmim l=15.5u w=15.5u", "X4 a OUT cap_cmim l=15.5u w=7.75u"),
    "draw_class_ab_pmos_finger_open": (
        "X6 b vgp a a sg13_lv_pmos ad=1.0868p pd=6.1u as=1.9448p ps=12.12u w=5.72u l=0.6u pre_layout=0",
        "X6 draw_open vgp a a sg13_lv_pmos ad=1.0868p pd=6.1u as=1.9448p ps=12.12u w=5.72u l=0.6u pre_layout=0"),
    "draw_shield_drain_on_source": (
        "X0 x vgn xc VSS sg13_lv_nmos ad=0.684p pd=3.98u as=1.224p ps=7.88u w=3.6u l=0.5u pre_layout=0",
        "X0 xc vgn xc VSS sg13_lv_nmos ad=0.684p pd=3.98u as=1.224p ps=7.88u w=3.6u l=0.5u pre_layout=0"),
    "draw_shield_finger_removed": (
        "X0 x vgn xc VSS sg13_lv_nmos ad=0.684p pd=3.98u as=1.224p ps=7.88u w=3.6u l=0.5u pre_layout=0", None),
    "draw_nstack_lower_drain_on_source": (
        "X8 nm nm VSS VSS sg13_lv_nmos ad=1.003p pd=6.58u as=0.5605p ps=3.33u w=2.95u l=0.18u pre_layout=0",
        "X8 VSS nm VSS VSS sg13_lv_nmos ad=1.003p pd=6.58u as=0.5605p ps=3.33u w=2.95u l=0.18u pre_layout=0"),
    "draw_pstack_upper_finger_wide": (
        "X11 pm vgp vgp pm sg13_lv_pmos ad=1.045p pd=5.88u as=1.045p ps=5.88u w=5.5u l=0.5u pre_layout=0",
        "X11 pm vgp vgp pm sg13_lv_pmos ad=2.09e-12 pd=5.88u as=2.09e-12 ps=5.88u w=11u l=0.5u pre_layout=0"),
    "draw_pstack_upper_finger_long": (
        "X11 pm vgp vgp pm sg13_lv_pmos ad=1.045p pd=5.88u as=1.045p ps=5.88u w=5.5u l=0.5u pre_layout=0",
        "X11 pm vgp vgp pm sg13_lv_pmos ad=1.045p pd=5.88u as=1.045p ps=5.88u w=5.5u l=1u pre_layout=0"),
}


def changed_lines(before: str, after: str) -> tuple[list[str], list[str]]:
    changes = [line for line in difflib.ndiff(before.splitlines(), after.splitlines()) if line[:2] in ("- ", "+ ")]
    return [line[2:] for line in changes if line[0] == "-"], [line[2:] for line in changes if line[0] == "+"]


def test_every_change_has_its_case():
    assert sorted(EXPECTED) == sorted(CHANGES)


def test_every_change_names_a_held_patch():
    for name in CHANGES:
        assert (ROOT / "tests" / "faults" / f"{name}.patch").is_file(), name


@pytest.mark.parametrize("name", sorted(CHANGES))
def test_change_edits_exactly_its_line(name):
    edited, note = draw.apply(NETLIST, CHANGES[name])
    print(f"{name}: {note}")
    out, put = EXPECTED[name]
    assert changed_lines(NETLIST, edited) == ([out], [] if put is None else [put])


def test_several_matches_take_the_first_and_say_so():
    _, note = draw.apply(NETLIST, CHANGES["draw_shield_finger_removed"])
    print(note)
    assert note.startswith("line 4 taken, the first of 2 that match (the others are lines 6)")


def test_first_match_is_taken_in_either_order():
    lines = NETLIST.splitlines(keepends=True)
    first, second = lines[9], lines[10]
    swapped = "".join(lines[:9] + [second, first] + lines[11:])
    for text, taken in ((NETLIST, "X6 "), (swapped, "X7 ")):
        edited, note = draw.apply(text, CHANGES["draw_class_ab_pmos_finger_open"])
        print(note)
        out, _ = changed_lines(text, edited)
        assert out[0].startswith(taken)


@pytest.mark.parametrize("width, found", [(5.72, True), (5.72005, True), (5.7202, False), (5.7198, False)])
def test_size_matches_within_its_tolerance(width, found):
    selector = Selector("sg13_lv_pmos", ("a", "b"), width, 0.6, gate="vgp", bulk="a")
    change = Change("test", selector, "remove")
    if found:
        draw.apply(NETLIST, change)
    else:
        with pytest.raises(DrawError, match="no sg13_lv_pmos"):
            draw.apply(NETLIST, change)


@pytest.mark.parametrize("selector", [
    Selector("sg13_lv_nmos", ("x", "xc"), 3.6, 0.5, gate="vgp", bulk="VSS"),
    Selector("sg13_lv_nmos", ("x", "xc"), 3.6, 0.5, gate="vgn", bulk="VDD"),
    Selector("sg13_lv_nmos", ("x", "f1"), 3.6, 0.5, gate="vgn", bulk="VSS"),
    Selector("sg13_lv_pmos", ("x", "xc"), 3.6, 0.5, gate="vgn", bulk="VSS"),
    Selector("cap_cmim", ("a", "OUT"), 15.5, 7.75),
])
def test_selector_that_matches_no_line_fails(selector):
    with pytest.raises(DrawError, match="no "):
        draw.apply(NETLIST, Change("test", selector, "remove"))


def test_move_of_a_net_on_no_end_fails():
    change = Change("test", CHANGES["draw_shield_finger_removed"].selector, "move", net="vgn", to="VSS")
    with pytest.raises(DrawError, match="0 ends on vgn"):
        draw.apply(NETLIST, change)


def test_open_net_already_in_use_fails():
    with pytest.raises(DrawError, match="already has a net draw_open"):
        draw.apply(NETLIST.replace("X14 pm pm", "X14 draw_open pm"), CHANGES["draw_class_ab_pmos_finger_open"])


@pytest.mark.parametrize("text, says", [
    ("", "exactly one .subckt"),
    (NETLIST.replace(".ends opamp_ab\n", ""), "exactly one .subckt"),
    (NETLIST + NETLIST, "exactly one .subckt"),
    (NETLIST.replace("X4 a OUT cap_cmim", "X4 a cap_cmim"), "gives cap_cmim 1 nets"),
    (NETLIST.replace("X0 x vgn xc VSS", "X0 x vgn xc"), "gives sg13_lv_nmos 3 nets"),
    (NETLIST.replace("w=3.6u l=0.5u pre_layout=0\nX1", "w=3.6u l=0.5u\n+ pre_layout=0\nX1"), "continues"),
    (NETLIST.replace("ad=0.684p pd=3.98u as=1.224p", "ad=0.684p pd=3.98u =1.224p"), "garbled parameter"),
    (NETLIST.replace("w=3.6u l=0.5u pre_layout=0\nX1", "w=3.6uu l=0.5u pre_layout=0\nX1"), "not a number"),
    (NETLIST.replace("w=3.6u l=0.5u pre_layout=0\nX1", "l=0.5u pre_layout=0\nX1"), "has no w"),
])
def test_garbled_netlist_fails(text, says):
    with pytest.raises(DrawError, match=says):
        draw.apply(text, CHANGES["draw_shield_finger_removed"])


def run_main(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "rapt.study.draw", *args], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def test_command_writes_the_edited_netlist(tmp_path):
    (tmp_path / "in.spice").write_text(NETLIST)
    result = run_main(str(tmp_path / "in.spice"), "draw_miller_direct_half", "--out", str(tmp_path / "out.spice"))
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "line 8 taken: X4 a OUT cap_cmim" in result.stdout
    assert (tmp_path / "out.spice").read_text() == NETLIST.replace("l=15.5u w=15.5u", "l=15.5u w=7.75u")


def test_command_fails_on_a_missing_or_garbled_netlist(tmp_path):
    missing = run_main(str(tmp_path / "none.spice"), "draw_miller_direct_half", "--out", str(tmp_path / "out.spice"))
    print(missing.stderr)
    assert missing.returncode != 0 and "none.spice" in missing.stderr
    (tmp_path / "garbled.spice").write_text("X0 a b\n")
    garbled = run_main(str(tmp_path / "garbled.spice"), "draw_miller_direct_half", "--out",
                       str(tmp_path / "out.spice"))
    print(garbled.stderr)
    assert garbled.returncode != 0 and "exactly one .subckt" in garbled.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_refuses_an_unknown_change(tmp_path):
    (tmp_path / "in.spice").write_text(NETLIST)
    result = run_main(str(tmp_path / "in.spice"), "draw_nothing", "--out", str(tmp_path / "out.spice"))
    assert result.returncode != 0 and "invalid choice" in result.stderr
