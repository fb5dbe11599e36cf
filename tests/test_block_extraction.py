# Extracted capacitance of the op-amp against a hand figure

import subprocess

import klayout.db as db
import pytest

from conftest import ROOT
from rapt.analysis.net_caps import net_capacitance, read_capacitors

# Metal5 to substrate in the kit's Magic extraction rules (ngspice style), aF per um2 and per um
METAL5_AREA = 7.136
METAL5_EDGE = 27.527
GDS = ROOT / "build" / "blocks" / "opamp_ab.gds"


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
