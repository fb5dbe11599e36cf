# The primitive sweep that sign-off characterises

from rapt.primitives.current_mirror import CurrentMirror
from rapt.primitives.diff_pair import DiffPair
from rapt.primitives.guard_ring import GuardRing

MIRRORS = (
    CurrentMirror("n", 2.0, 1.0, (1, 4)),
    CurrentMirror("n", 4.0, 2.0, (1, 2, 5)),
    CurrentMirror("n", 1.0, 0.5, (2, 2), dummies=2),
    CurrentMirror("p", 2.0, 1.0, (1, 3)),
    CurrentMirror("p", 5.0, 0.5, (1, 1, 2)),
    CurrentMirror("p", 1.5, 2.0, (2, 4)),
)

PAIRS = (
    DiffPair("n", 4.0, 1.0, 4),
    DiffPair("n", 8.0, 0.5, 2),
    DiffPair("n", 2.0, 2.0, 2, dummies=2),
    DiffPair("p", 20.0, 1.0, 4),
    DiffPair("p", 8.0, 0.5, 2),
    DiffPair("p", 6.0, 2.0, 6),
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

SWEEP = MIRRORS + PAIRS + RINGS


def by_name(name: str):
    for primitive in SWEEP:
        if primitive.name == name:
            return primitive
    raise KeyError(f"no primitive named {name} in the sweep")
