# Extracted capacitance of the op-amp against a hand figure

import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, patched_copy
from rapt.analysis.net_caps import net_capacitance, read_capacitors
from rapt.cli import main

# Metal5 to substrate in the kit's Magic extraction rules (ngspice style), aF per um2 and per um
METAL5_AREA = 7.136
METAL5_EDGE = 27.527
GDS = ROOT / "build" / "blocks" / "opamp_ab.gds"
ROUTING_TABLE = ROOT / "doc" / "routing_table.rst"


@pytest.fixture(scope="module")
def extracted():
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing; run make views first")
    print("extracting opamp_ab with signoff extract")
    subprocess.run(["signoff", "extract", "signoff/opamp_ab.toml", "opamp_ab"], cwd=ROOT, check=True,
                   capture_output=True, text=True, timeout=300)
    return read_capacitors(ROOT / "build" / "extracted" / "opamp_ab.spice")


def array_plates_to_substrate_ff() -> float:
    """Both Miller arrays' Metal5, all of it on OUT, as plates over substrate with their edges."""
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    metal5 = db.Region(top.begin_shapes_rec(layout.find_layer(67, 0))).merged()
    arrays = db.Region()
    for instance in top.each_inst():
        if instance.cell.name.startswith("caparray_"):
            arrays.insert(instance.bbox())
    plates = metal5 & arrays
    return (plates.area() / 1e6 * METAL5_AREA + plates.perimeter() / 1e3 * METAL5_EDGE) / 1000


def test_out_to_ground_near_the_hand_figure_of_the_array_plates(extracted):
    hand = array_plates_to_substrate_ff()
    _, parts = net_capacitance(extracted, "OUT")
    print(f"OUT to VSS {parts['VSS']:.1f} fF extracted, array plates {hand:.1f} fF by hand")
    assert 0.6 < parts["VSS"] / hand < 1.4


def test_fold_nodes_carry_wiring(extracted):
    f1, _ = net_capacitance(extracted, "f1")
    f2, parts = net_capacitance(extracted, "f2")
    print(f"f1 {f1:.1f} fF, f2 {f2:.1f} fF with {parts['OUT']:.1f} fF of it to OUT")
    assert f2 > f1 > 20


def test_fold_nodes_match_without_the_branch_to_the_array(tmp_path):
    # On the copy whose array top plate is on a net of its own, f2 is drawn as in the design
    # but without its branch to the array
    copy = patched_copy(tmp_path, "miller_cap_open.patch")
    shutil.copytree(ROOT / "signoff", copy / "signoff")
    print("building and extracting the copy with the cascoded array's top plate on its own net")
    for command in ([sys.executable, "-m", "rapt.cli", "build", "opamp_ab", "--out", "build"],
                    ["signoff", "extract", "signoff/opamp_ab.toml", "opamp_ab"]):
        result = subprocess.run(command, cwd=copy, capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
    capacitors = read_capacitors(copy / "build" / "extracted" / "opamp_ab.spice")
    f1, _ = net_capacitance(capacitors, "f1")
    f2, parts = net_capacitance(capacitors, "f2")
    print(f"f1 {f1:.2f} fF, f2 {f2:.2f} fF without its branch, {100 * abs(f2 - f1) / f1:.1f} % apart")
    assert "f2_open" not in parts or parts["f2_open"] < 1
    assert abs(f2 - f1) < 0.1 * min(f1, f2)


def test_committed_routing_table_matches_a_fresh_extraction(tmp_path):
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing; run make views first")
    print(f"extracting opamp_ab into {tmp_path}")
    result = subprocess.run(["signoff", "extract", "signoff/opamp_ab.toml", "opamp_ab", "-j", "1",
                             "--out", str(tmp_path / "log"), "--to", str(tmp_path / "extracted")],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    # Regenerate the table and hold the committed one to it
    table = tmp_path / "routing_table.rst"
    assert main(["net-caps", "--estimate-table", str(tmp_path / "extracted" / "opamp_ab.spice"),
                 "--out", str(table)]) == 0
    assert table.read_text() == ROUTING_TABLE.read_text(), (
        "doc/routing_table.rst is stale; regenerate it from a fresh extraction with "
        "python3 -m rapt.cli net-caps --estimate-table NETLIST --out doc/routing_table.rst")
