# The primitive sweep that sign-off characterises

from rapt.blocks.opamp_ab import OpampAB
from rapt.primitives.base import Device
from rapt.primitives.cap_array import CapArray
from rapt.primitives.cascode import Cascode
from rapt.primitives.cascode_stack import CascodeStack
from rapt.primitives.current_mirror import CurrentMirror
from rapt.primitives.diff_pair import DiffPair
from rapt.primitives.guard_ring import GuardRing
from rapt.primitives.push_pull import PushPullPair

AMPLIFIER = OpampAB()

MIRRORS = (
    CurrentMirror("n", 2.0, 1.0, (1, 4)),
    CurrentMirror("n", 4.0, 2.0, (1, 2, 5)),
    CurrentMirror("n", 1.0, 0.5, (2, 2), dummies=2),
    CurrentMirror("p", 2.0, 1.0, (1, 3)),
    CurrentMirror("p", 5.0, 0.5, (1, 1, 2)),
    CurrentMirror("p", 1.5, 2.0, (2, 4)),
    AMPLIFIER.bias_n,
    AMPLIFIER.bias_p,
    AMPLIFIER.top,
)

PAIRS = (
    DiffPair("n", 4.0, 1.0, 4),
    DiffPair("n", 8.0, 0.5, 2),
    DiffPair("n", 2.0, 2.0, 2, dummies=2),
    DiffPair("p", 20.0, 1.0, 4),
    DiffPair("p", 8.0, 0.5, 2),
    DiffPair("p", 6.0, 2.0, 6),
    AMPLIFIER.pair,
)

STACKS = (
    CascodeStack("n", Device(4.0, 1.0), Device(4.0, 0.5)),
    CascodeStack("n", Device(8.0, 2.0, 2), Device(4.0, 0.5, 2), count=3),
    CascodeStack("p", Device(3.0, 0.5), Device(3.0, 0.5)),
    CascodeStack("p", Device(6.0, 1.0, 2), Device(6.0, 0.5, 2), count=2),
    CascodeStack("p", Device(4.0, 1.0), Device(8.0, 0.5, 2), count=2, split_well=True),
    AMPLIFIER.cascode_bias,
    AMPLIFIER.fold,
    AMPLIFIER.stack_p,
    AMPLIFIER.stack_n,
)

CASCODES = (
    Cascode("n", Device(2.0, 0.5)),
    Cascode("p", Device(8.0, 1.0, 2)),
    Cascode("p", Device(3.0, 0.3)),
    AMPLIFIER.shield,
    AMPLIFIER.ibias_cascode,
    AMPLIFIER.pb_cascode,
)

PUSH_PULLS = (
    PushPullPair(Device(1.0, 0.5), Device(2.0, 0.5)),
    PushPullPair(Device(4.0, 1.0, 2), Device(12.0, 1.0, 3)),
    PushPullPair(Device(2.0, 0.13), Device(6.0, 0.13, 2)),
    AMPLIFIER.class_ab,
    AMPLIFIER.output,
)

CAP_ARRAYS = (
    CapArray(4.0, 4.0, 2, 2),
    CapArray(10.0, 5.0, 2, 3),
    CapArray(6.0, 6.0, 1, 1, dummy_ring=False),
    AMPLIFIER.miller,
    AMPLIFIER.miller_a,
)

RINGS = (
    GuardRing("substrate", 2.0, 2.0),
    GuardRing("substrate", 5.0, 3.0),
    GuardRing("substrate", 20.0, 8.0),
    GuardRing("nwell", 2.0, 2.0),
    GuardRing("nwell", 5.0, 3.0),
    GuardRing("nwell", 20.0, 8.0),
    GuardRing("substrate", 0.51, 1.01),
    GuardRing("nwell", 0.39, 0.39),
)

SWEEP = MIRRORS + PAIRS + STACKS + CASCODES + PUSH_PULLS + CAP_ARRAYS + RINGS


def by_name(name: str):
    for primitive in SWEEP:
        if primitive.name == name:
            return primitive
    raise KeyError(f"no primitive named {name} in the sweep")
