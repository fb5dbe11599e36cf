# Two-stage class-AB op-amp

from dataclasses import dataclass, field

import klayout.db as db

from rapt.layout.lef import macro
from rapt.primitives.base import Device
from rapt.primitives.cap_array import CapArray
from rapt.primitives.cascode import Cascode
from rapt.primitives.cascode_stack import CascodeStack
from rapt.primitives.current_mirror import CurrentMirror
from rapt.primitives.diff_pair import DiffPair
from rapt.primitives.push_pull import PushPullPair

PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]

# Routing estimate: wiring capacitance in fF between two of the block's nets, which stands for the
# layout until the block is drawn. The benches run it beside the block on the block's inner nets,
# never inside it, and the datasheet never quotes a figure from it as extracted.
ROUTING_ESTIMATE_FF = {
    ("a", "VSS"): 40, ("b", "VSS"): 40, ("f1", "VSS"): 40, ("f2", "VSS"): 40,
    ("x", "VSS"): 30,
    ("xc", "VSS"): 20, ("vgn", "VSS"): 20, ("vgp", "VSS"): 20,
    ("OUT", "VSS"): 60, ("tail", "VSS"): 60,
    ("b", "OUT"): 10, ("a", "OUT"): 10, ("f2", "OUT"): 10,
}
# Instance name of the block in every bench deck, through which the estimate reaches its inner nets
BENCH_INSTANCE = "xdut"


@dataclass(frozen=True)
class OpampAB:
    """The op-amp as placed primitives; each field is one primitive and its sizes."""

    bias_n: CurrentMirror = CurrentMirror("n", 8.0, 2.0, (2, 2, 2))
    ibias_cascode: Cascode = Cascode("n", Device(4.0, 1.0))
    pb_cascode: Cascode = Cascode("n", Device(8.0, 1.0))
    bias_p: CurrentMirror = CurrentMirror("p", 7.13, 1.0, (4, 21, 5, 5))
    cascode_bias: CascodeStack = CascodeStack("n", Device(1.5, 0.7), Device(5.25, 0.5))
    pair: DiffPair = DiffPair("p", 17.6, 0.5, 4)
    fold: CascodeStack = CascodeStack("n", Device(80.0, 2.0, 10), Device(27.0, 0.5, 4), count=2)
    shield: Cascode = Cascode("n", Device(10.8, 0.5, 3))
    top: CurrentMirror = CurrentMirror("p", 8.6, 1.5, (4, 4))
    stack_p: CascodeStack = CascodeStack("p", Device(9.6, 0.6, 2), Device(33.0, 0.5, 6), split_well=True)
    stack_n: CascodeStack = CascodeStack("n", Device(8.85, 0.18, 3), Device(1.6, 0.7))
    class_ab: PushPullPair = PushPullPair(Device(4.91, 0.4), Device(22.88, 0.6, 4))
    output: PushPullPair = PushPullPair(Device(5.86, 0.18, 2), Device(88.0, 0.4, 22))
    miller: CapArray = CapArray(7.7, 7.7, 4, 5)
    miller_a: CapArray = CapArray(15.5, 15.5, 1, 1, dummy_ring=False)
    name: str = field(default="opamp_ab")

    def primitives(self) -> list:
        return [self.bias_n, self.ibias_cascode, self.pb_cascode, self.bias_p, self.cascode_bias, self.pair,
                self.fold, self.shield, self.top, self.stack_p, self.stack_n, self.class_ab, self.output,
                self.miller, self.miller_a]

    def instances(self) -> list[tuple[str, object, list[str]]]:
        """Each placed primitive with the block's nets on its ports, in port order."""
        return [
            # Bias: 5 uA units from IBIAS, NMOS outputs to the P stack and the PMOS diode. IBIAS
            # enters through a diode-connected cascode, whose gate cascodes the output to the PMOS
            # diode, so the PMOS bias currents don't follow VDD through that output's drain.
            ("XIC", self.ibias_cascode, ["IBIAS", "IBIAS", "ib", "VSS"]),
            ("XNB", self.bias_n, ["ib", "vgp", "pbc", "VSS", "VSS"]),
            ("XNC", self.pb_cascode, ["pb", "IBIAS", "pbc", "VSS"]),
            ("XPB", self.bias_p, ["pb", "tail", "vgn", "vbc", "VDD", "VDD"]),
            ("XCB", self.cascode_bias, ["vbc", "cbm", "vbc", "vbc", "VSS", "VSS"]),
            # Input pair folded into the NMOS cascodes, PMOS mirror on top
            ("XIN", self.pair, ["INN", "INP", "f1", "f2", "tail", "tail"]),
            ("XFC", self.fold, ["xc", "b", "f1", "f2", "vbc", "ib", "VSS", "VSS"]),
            # Second cascode on the diode side, so that x, which follows VDD, stays off f1
            ("XSH", self.shield, ["x", "vgn", "xc", "VSS"]),
            ("XTOP", self.top, ["x", "a", "VDD", "VDD"]),
            # Class-AB control: diode stacks and the floating pair between A and B
            ("XPS", self.stack_p, ["vgp", "pm", "vgp", "pm", "VDD", "VDD", "pm"]),
            ("XNS", self.stack_n, ["vgn", "nm", "vgn", "nm", "VSS", "VSS"]),
            ("XAB", self.class_ab, ["a", "vgn", "b", "VSS", "b", "vgp", "a", "a"]),
            # Output stage, cascoded Miller compensation into the output-side fold node, and a
            # direct Miller array on the output PMOS gate, which damps the output stage while sourcing
            ("XOUT", self.output, ["OUT", "b", "VSS", "VSS", "OUT", "a", "VDD", "VDD"]),
            ("XCC", self.miller, ["f2", "OUT"]),
            ("XCA", self.miller_a, ["a", "OUT"]),
        ]

    def subckt(self) -> str:
        """The primitives' subcircuits, each once, then the block."""
        seen: dict[str, str] = {}
        for primitive in self.primitives():
            seen.setdefault(primitive.name, primitive.subckt())
        lines = [f".subckt {self.name} {' '.join(PORTS)}"]
        for name, primitive, nets in self.instances():
            if len(nets) != len(primitive.ports):
                raise ValueError(f"{name}: {len(nets)} nets for the {len(primitive.ports)} ports of {primitive.name}")
            lines.append(f"{name} {' '.join(nets)} {primitive.name}")
        lines.append(f".ends {self.name}")
        return "\n".join(seen.values()) + "\n".join(lines) + "\n"

    def draw(self, layout: db.Layout) -> db.Cell:
        """The block as one cell, each primitive placed as its own signed-off cell."""
        from rapt.blocks.opamp_layout import draw_block

        return draw_block(self, layout).cell

    def lef(self) -> str:
        layout = db.Layout()
        layout.dbu = 0.001
        return macro(layout, self.draw(layout))

    def routing_estimate(self, estimate: dict[tuple[str, str], float] | None = None) -> str:
        """The routing estimate as a cell of its own on the block's nets, and its instance beside the
        block in a bench, where the block is BENCH_INSTANCE with VSS on ground. For spice.include."""
        estimate = ROUTING_ESTIMATE_FF if estimate is None else estimate
        placed = {net for _, _, nets in self.instances() for net in nets}
        nets = sorted({net for pair in estimate for net in pair})
        unknown = [net for net in nets if net not in placed]
        if unknown:
            raise ValueError(f"the routing estimate names {', '.join(unknown)}, which no instance of {self.name} uses")
        cell = f"{self.name}_routing"
        lines = [f".subckt {cell} {' '.join(nets)}"]
        for number, ((one, other), femtofarads) in enumerate(estimate.items(), start=1):
            if not femtofarads > 0:
                raise ValueError(f"the routing estimate gives {femtofarads} fF between {one} and {other}")
            lines.append(f"C{number} {one} {other} {femtofarads}f")
        lines.append(f".ends {cell}")

        # Ports reach the bench's own nets, inner nets the block's through its instance name
        def bench_net(net: str) -> str:
            if net == "VSS":
                return "0"
            return net.lower() if net in PORTS else f"{BENCH_INSTANCE}.{net}"

        lines.append(f"Xrouting {' '.join(bench_net(net) for net in nets)} {cell}")
        return "\n".join(lines) + "\n"
