# The op-amp netlist as composed from primitives

import re
from rapt.blocks.opamp_ab import PORTS, OpampAB
from rapt.primitives.cap_array import CapArray


def nets_of(amplifier: OpampAB) -> dict[str, tuple[object, dict[str, str]]]:
    return {name: (primitive, dict(zip(primitive.ports, nets))) for name, primitive, nets in amplifier.instances()}


def test_ports_and_no_multiplier():
    text = OpampAB().subckt()
    assert f".subckt opamp_ab {' '.join(PORTS)}" in text
    assert not re.search(r"\bm\s*=", text)


def test_each_subcircuit_is_defined_once():
    text = OpampAB().subckt()
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert len(names) == len(set(names))
    used = {line.split()[-1] for line in text.split(".subckt opamp_ab")[1].splitlines() if line.startswith("X")}
    assert used <= set(names)


def test_miller_arrays_on_the_fold_node_and_the_output_pmos_gate():
    print("cascoded array from OUT to the output-side fold node, direct array from OUT to the PMOS gate")
    placed = nets_of(OpampAB())
    arrays = {name: ports for name, (primitive, ports) in placed.items() if isinstance(primitive, CapArray)}
    assert sorted(arrays) == ["XCA", "XCC"]
    cascoded, direct = arrays["XCC"], arrays["XCA"]
    fold, output = placed["XFC"][1], placed["XOUT"][1]
    assert cascoded["MINUS"] == direct["MINUS"] == "OUT"
    assert cascoded["PLUS"] == fold["M2"] == placed["XIN"][1]["D2"]
    assert fold["D2"] == output["GN"]
    assert cascoded["PLUS"] != fold["M1"]
    assert direct["PLUS"] == output["GP"] == placed["XTOP"][1]["OUT1"]


def test_sinks_match_the_bias_unit():
    print("sink fingers equal the bias mirror's unit device, so the ratio holds in weak inversion")
    amplifier = OpampAB()
    unit, sink = amplifier.bias_n, amplifier.fold.lower
    assert sink.w / sink.fingers == unit.w and sink.l == unit.l


def test_follower_polarity():
    placed = nets_of(OpampAB())
    pair = placed["XIN"][1]
    assert pair["G2"] == "INP" and pair["D2"] == placed["XFC"][1]["M2"]
    assert pair["G1"] == "INN"



def test_shield_on_the_diode_side_only():
    print("second cascode between the top mirror's diode and the diode-side fold cascode")
    placed = nets_of(OpampAB())
    shield, fold, top = placed["XSH"][1], placed["XFC"][1], placed["XTOP"][1]
    assert shield["D"] == top["IN"] and shield["S"] == fold["D1"]
    assert shield["G"] == placed["XNS"][1]["D1"] and shield["B"] == "VSS"
    assert fold["D2"] == placed["XOUT"][1]["GN"] and top["OUT1"] == placed["XOUT"][1]["GP"]
